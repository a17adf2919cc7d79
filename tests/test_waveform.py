"""Waveform measurement tests"""

import math

import numpy
import pytest

from tone_measure import waveform
from tone_measure.waveform import MeasureError


def sine(frequency=1.0e6, amplitude=0.05, offset=1.65, cycles=60, points=200, phase=0.3):
    t = numpy.linspace(0, cycles / frequency, cycles * points + 1)
    return t, offset + amplitude * numpy.sin(2 * math.pi * frequency * t + phase)


def bandpass(f0=1.0e6, q=3.0, gain_db=0.0, points=801):
    f = numpy.logspace(5, 7, points)
    x = f / f0
    h = 1 / numpy.sqrt(1 + q * q * (x - 1 / x) ** 2)
    return f, gain_db + 20 * numpy.log10(h)


# Frequency

def test_frequency_of_known_sine():
    t, v = sine(frequency=1.234e6)
    assert waveform.frequency(t, v, 1.65) == pytest.approx(1.234e6, rel=1e-4)


def test_frequency_window_excludes_early_cycles():
    t1, v1 = sine(frequency=0.5e6, cycles=20)
    t2, v2 = sine(frequency=1.0e6, cycles=40)
    t = numpy.concatenate([t1, t1[-1] + t2[1:]])
    v = numpy.concatenate([v1, v2[1:]])
    assert waveform.frequency(t, v, 1.65, start=t1[-1] + 1e-6) == pytest.approx(1.0e6, rel=1e-3)


def test_crossings_rising_and_falling_differ_by_half_period():
    t, v = sine(frequency=1.0e6, phase=0.0)
    up = waveform.crossings(t, v, 1.65, rising=True)
    down = waveform.crossings(t, v, 1.65, rising=False)
    assert up[0] - down[0] == pytest.approx(0.5e-6, rel=1e-3)
    assert numpy.all(numpy.diff(up) == pytest.approx(1e-6, rel=1e-3))


def test_frequency_needs_enough_cycles():
    t, v = sine(cycles=3)
    with pytest.raises(MeasureError):
        waveform.frequency(t, v, 1.65)


def test_frequency_of_flat_line_fails():
    t = numpy.linspace(0, 1e-5, 100)
    with pytest.raises(MeasureError):
        waveform.frequency(t, numpy.full_like(t, 1.65), 1.65)


def test_garbled_arrays_fail():
    with pytest.raises(MeasureError):
        waveform.frequency([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        waveform.frequency([0, 1, 2, 3], [0, float("nan"), 1, 0], 0.5)


# Envelope and start-up

def growing(start_amplitude=0.01, final=0.06, tau=5e-6, enable=10e-6, stop=120e-6):
    t = numpy.linspace(0, stop, int(stop / 5e-9) + 1)
    after = numpy.clip(t - enable, 0, None)
    amplitude = final / (1 + (final / start_amplitude - 1) * numpy.exp(-after / tau))
    return t, 1.65 + amplitude * numpy.sin(2 * math.pi * 1e6 * t)


def test_settle_time_of_logistic_envelope():
    t, v = growing()
    settled, final = waveform.settle_time(t, v, 1.65, start=10e-6)
    # Amplitude reaches 90% of final where exp(-x/tau) = (1/0.9 - 1)/(final/start - 1)
    expected = -5e-6 * math.log((1 / 0.9 - 1) / (0.06 / 0.01 - 1))
    assert final == pytest.approx(0.06, rel=1e-3)
    assert settled == pytest.approx(expected, abs=1.2e-6)


def test_settle_time_scales_with_growth():
    slow, _ = waveform.settle_time(*growing(tau=10e-6, stop=200e-6), 1.65, start=10e-6)
    fast, _ = waveform.settle_time(*growing(tau=5e-6), 1.65, start=10e-6)
    assert slow / fast == pytest.approx(2.0, rel=0.15)


def test_settle_time_fails_when_still_growing():
    t, v = growing(tau=40e-6, stop=60e-6)
    with pytest.raises(MeasureError):
        waveform.settle_time(t, v, 1.65, start=10e-6)


# Start-up transient

def kick(peak=1.2, settled=1.0, enable=5e-6, stop=30e-6):
    t = numpy.linspace(0, stop, 3001)
    after = numpy.clip(t - enable, 0, None)
    return t, numpy.where(t < enable, 0.0, settled + (peak - settled) * numpy.exp(-after / 1e-6))


def test_overshoot_of_known_peak():
    t, v = kick(peak=1.2, settled=1.0)
    assert waveform.overshoot_pct(t, v, 1.0, 5e-6, 10e-6) == pytest.approx(20.0, abs=0.1)


def test_overshoot_below_settled_is_negative():
    t, v = kick(peak=0.9, settled=1.0)
    assert waveform.overshoot_pct(t, v, 1.0, 5e-6, 10e-6) == pytest.approx(0.0, abs=0.1)
    t, v = kick(peak=0.9, settled=0.9)
    assert waveform.overshoot_pct(t, v, 1.0, 5e-6, 10e-6) == pytest.approx(-10.0, abs=0.1)


def test_overshoot_needs_a_settled_value_and_a_window():
    t, v = kick()
    with pytest.raises(MeasureError):
        waveform.overshoot_pct(t, v, 0.0, 5e-6, 10e-6)
    with pytest.raises(MeasureError):
        waveform.overshoot_pct(t, v, float("nan"), 5e-6, 10e-6)
    with pytest.raises(MeasureError):
        waveform.overshoot_pct(t, v, 1.0, 10e-6, 5e-6)
    with pytest.raises(MeasureError):
        waveform.overshoot_pct(t, v, 1.0, 40e-6, 50e-6)


def test_excursion_takes_either_sign_against_a_moving_reference():
    t = numpy.linspace(0, 10e-6, 1001)
    reference = 1.65 + 0.01 * t / 10e-6
    down = reference - 0.08 * numpy.exp(-((t - 3e-6) / 0.2e-6) ** 2)
    up = reference + 0.05 * numpy.exp(-((t - 4e-6) / 0.2e-6) ** 2)
    assert waveform.excursion(t, down, reference, 0, 10e-6) == pytest.approx(0.08, rel=1e-3)
    assert waveform.excursion(t, up, reference, 0, 10e-6) == pytest.approx(0.05, rel=1e-3)
    assert waveform.excursion(t, up, 1.65, 0, 10e-6) == pytest.approx(0.05 + 0.004, rel=0.02)


def test_excursion_ignores_what_lies_outside_the_window():
    t = numpy.linspace(0, 10e-6, 1001)
    v = 1.65 + 0.5 * (t > 8e-6)
    assert waveform.excursion(t, v, 1.65, 0, 5e-6) == pytest.approx(0.0, abs=1e-12)


def test_excursion_refuses_garbled_input():
    t = numpy.linspace(0, 10e-6, 101)
    v = numpy.full_like(t, 1.65)
    with pytest.raises(MeasureError):
        waveform.excursion(t, v, v[:50], 0, 5e-6)
    with pytest.raises(MeasureError):
        waveform.excursion(t, v, float("nan"), 0, 5e-6)
    bad = v.copy()
    bad[3] = float("inf")
    with pytest.raises(MeasureError):
        waveform.excursion(t, bad, 1.65, 0, 5e-6)


# Frequency response

def test_quality_of_known_bandpass():
    f, g = bandpass(f0=0.97e6, q=3.0, gain_db=-1.5)
    centre, top, q = waveform.quality(f, g)
    assert centre == pytest.approx(0.97e6, rel=2e-3)
    assert top == pytest.approx(-1.5, abs=0.01)
    assert q == pytest.approx(3.0, rel=5e-3)


def test_quality_tells_q_apart():
    f, g = bandpass(q=1.5)
    assert waveform.quality(f, g)[2] == pytest.approx(1.5, rel=5e-3)


def test_gain_at_off_centre():
    f, g = bandpass(f0=1.0e6, q=3.0)
    x = 1.04
    expected = -10 * math.log10(1 + 9 * (x - 1 / x) ** 2)
    assert waveform.gain_at(f, g, 1.04e6) == pytest.approx(expected, abs=0.005)
    assert waveform.gain_at(f, g, 1 / 1.04 * 1e6) == pytest.approx(expected, abs=0.005)


def test_gain_outside_sweep_fails():
    f, g = bandpass()
    with pytest.raises(MeasureError):
        waveform.gain_at(f, g, 2e7)


def test_peak_at_sweep_end_fails():
    f = numpy.logspace(5, 6, 50)
    with pytest.raises(MeasureError):
        waveform.peak(f, numpy.linspace(-10, 0, 50))


def test_quality_needs_both_sides():
    f, g = bandpass()
    keep = f < 1.1e6
    with pytest.raises(MeasureError):
        waveform.quality(f[keep], g[keep])


# Worst cases

def test_worst_deviation_in_both_orders():
    assert waveform.worst_deviation_pct([0.97, 1.02], 1.0) == pytest.approx(3.0)
    assert waveform.worst_deviation_pct([1.02, 0.97], 1.0) == pytest.approx(3.0)
    assert waveform.worst_deviation_pct([1.03, 0.99], 1.0) == pytest.approx(3.0)
    assert waveform.worst_deviation_pct([0.99, 1.03], 1.0) == pytest.approx(3.0)


def test_span_in_both_orders():
    assert waveform.span_pct([0.95, 1.05]) == pytest.approx(10.0)
    assert waveform.span_pct([1.05, 0.95]) == pytest.approx(10.0)


def test_worst_needs_values():
    with pytest.raises(MeasureError):
        waveform.worst_deviation_pct([], 1.0)
    with pytest.raises(MeasureError):
        waveform.worst_deviation_pct([1.0], 0.0)
    with pytest.raises(MeasureError):
        waveform.span_pct([1.0])


def test_ringing_of_decaying_sine():
    t = numpy.linspace(0, 30e-6, 30001)
    step = 5e-6
    after = numpy.clip(t - step, 0, None)
    tau = 4e-6
    v = 1.2 + numpy.where(t >= step, 0.02 * numpy.exp(-after / tau) * numpy.sin(2 * math.pi * 1e6 * after), 0)
    ring = waveform.ringing_pct(t, v, 1.2, step, 10e-6)
    first = 0.02 * math.exp(-0.25e-6 / tau)
    assert ring == pytest.approx(100 * 0.02 * math.exp(-10.25e-6 / tau) / first, rel=0.05)


# Files

def test_read_columns(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("0 1 0 3\n1e-9 1.5 1e-9 2.5\n2e-9 2 2e-9 2\n")
    x, (a, b) = waveform.read_columns(path, 2)
    assert list(x) == [0, 1e-9, 2e-9]
    assert list(a) == [1, 1.5, 2] and list(b) == [3, 2.5, 2]


def test_read_columns_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read_columns(tmp_path / "none.txt", 1)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1 x\n2 3\n")
    with pytest.raises(MeasureError):
        waveform.read_columns(bad, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n1 2 1\n2 3 2\n")
    with pytest.raises(MeasureError):
        waveform.read_columns(short, 2)


def test_tone_amplitude_picks_its_frequency():
    t = numpy.linspace(0, 40e-6, 80001)
    v = 1.65 + 0.05 * numpy.sin(2 * math.pi * 1e6 * t + 1.0) + 0.02 * numpy.sin(2 * math.pi * 3e6 * t)
    assert waveform.tone_amplitude(t, v, 1e6, 10e-6) == pytest.approx(0.05, rel=1e-3)
    assert waveform.tone_amplitude(t, v, 3e6, 10e-6) == pytest.approx(0.02, rel=1e-3)


def test_tone_amplitude_needs_cycles():
    t = numpy.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        waveform.tone_amplitude(t, numpy.sin(2 * math.pi * 1e6 * t), 1e6, 0.0)


def test_log_value():
    text = "noise\nenable_us = 15\nx = 2\nenable_us = 16\n"
    assert waveform.log_value(text, "enable_us") == 16
    with pytest.raises(MeasureError):
        waveform.log_value(text, "missing")
    with pytest.raises(MeasureError):
        waveform.log_value("a = b\n", "a")


def test_code_steps_and_worst_in_both_orders():
    from tone_measure.trim import code_steps
    rising = [1.00, 1.02, 1.03]
    steps = code_steps(rising)
    assert steps == pytest.approx([2.0, 100 * 0.01 / 1.02])
    assert max(abs(code_steps(rising[::-1]))) == pytest.approx(100 * 0.02 / 1.02)
    assert min(code_steps([1.0, 0.99, 1.01])) < 0
    with pytest.raises(MeasureError):
        code_steps([1.0])


def test_nearest_code_follows_segment_law():
    from tone_measure.drift import nearest_code
    calls = []

    def die(f14):
        def frequency_at(code):
            calls.append(code)
            return f14 * (56 + code) / 70
        return frequency_at

    assert nearest_code(die(1.0e6))[0] == 14
    assert nearest_code(die(0.85e6))[0] == 26
    assert nearest_code(die(1.15e6))[0] == 5
    assert nearest_code(die(0.70e6))[0] == 31
    assert len(calls) <= 12


def test_nearest_code_in_both_directions():
    from tone_measure.drift import nearest_code
    # a die whose law is off, so the first guess must be corrected either way
    up = nearest_code(lambda code: 0.9e6 * (54 + code) / 70)
    down = nearest_code(lambda code: 0.9e6 * (58 + code) / 70)
    assert abs(0.9e6 * (54 + up[0]) / 70 - 1e6) <= 0.9e6 / 70 / 2 + 1
    assert abs(0.9e6 * (58 + down[0]) / 70 - 1e6) <= 0.9e6 / 70 / 2 + 1


def test_average_weights_time_not_points():
    # dense points in a short high stretch must not pull the average up
    t = numpy.concatenate([numpy.linspace(0, 1e-6, 1000, endpoint=False), [1e-6, 10e-6]])
    v = numpy.concatenate([numpy.full(1000, 2.0), [0.0, 0.0]])
    assert waveform.average(t, v, 0, 10e-6) == pytest.approx(0.2, abs=0.01)
    with pytest.raises(MeasureError):
        waveform.average(t, v, 0, 20e-6)


def test_code_at_reads_lsb_first():
    from tone_measure.system import code_at
    high, low = numpy.array([1.2]), numpy.array([0.0])
    assert code_at([low, high, high, high, low], -1, 1.2) == 14
    assert code_at([high, low, low, low, high], -1, 1.2) == 17


# Run logs

def test_run_log_reads_a_run_and_needs_the_file(tmp_path):
    from tone_measure.bench import run_log
    with pytest.raises(MeasureError):
        run_log(tmp_path)
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    assert "completed" in run_log(tmp_path)


def test_fallbacks_are_counted(tmp_path):
    from tone_measure.bench import op_fallbacks
    assert op_fallbacks("Note: Transient op started\nNote: Transient op started\n") == 2
    assert op_fallbacks("Note: Dynamic gmin stepping completed\n") == 0


def test_newton_iterations_take_the_last_total_and_need_one():
    from tone_measure.bench import newton_iterations
    assert newton_iterations("Total iterations = 120\nTotal iterations = 4711\n") == 4711
    with pytest.raises(MeasureError):
        newton_iterations("Total analysis time (seconds) = 3.2\n")


def test_read_point_takes_the_values_of_one_row(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 3.0 1.4997 3.0 0.9846\n")
    assert waveform.read_point(path, 2) == [1.4997, 0.9846]


def test_read_point_refuses_missing_garbled_and_long_files(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read_point(tmp_path / "none.txt", 1)
    cases = {"garbled": "3.0 nan\n", "word": "3.0 x\n", "short": "3.0\n", "rows": "3.0 1.5\n3.0 1.5\n"}
    for name, text in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(MeasureError):
            waveform.read_point(path, 1)

