"""Stability bench measurement tests"""

import math

import numpy
import pytest

from tone_measure import stability
from tone_measure.stability import gain_margin, loop_gain, phase_margin
from tone_measure.waveform import MeasureError

FREQUENCIES = numpy.logspace(3, 10, 1401)


def poles(gain, *frequencies):
    s = 2j * math.pi * FREQUENCIES
    loop = numpy.full_like(s, gain)
    for pole in frequencies:
        loop = loop / (1 + s / (2 * math.pi * pole))
    return loop


def shaped(points):
    """A loop gain through (frequency, dB, degrees) points, straight in log frequency between them."""
    f, gain, phase = zip(*points)
    logs = numpy.log(FREQUENCIES)
    level = numpy.interp(logs, numpy.log(f), gain)
    angle = numpy.interp(logs, numpy.log(f), phase)
    return 10 ** (level / 20) * numpy.exp(1j * numpy.radians(angle))


# Known loops

def test_second_order_loop_has_its_known_margin():
    print("checking a two-pole loop against its analytic margin")
    dc, first, second = 1e4, 1e3, 10e6
    loop = poles(dc, first, second)
    # unity crossing from |T|^2 = 1, a quadratic in w^2
    b = first ** 2 + second ** 2
    c = first ** 2 * second ** 2 * (1 - dc ** 2)
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    margin, frequency = phase_margin(FREQUENCIES, loop)
    assert margin == pytest.approx(expected, abs=0.05)
    assert frequency == pytest.approx(crossing, rel=2e-3)
    assert 50 < margin < 60


def test_margin_from_the_closed_loop_response():
    print("checking T = H / (1 - H) on a follower's response")
    loop = poles(1e4, 1e3, 10e6)
    closed = loop / (1 + loop)
    assert phase_margin(FREQUENCIES, loop_gain(closed))[0] == pytest.approx(phase_margin(FREQUENCIES, loop)[0], abs=1e-6)


def test_third_order_loop_has_its_known_gain_margin():
    print("checking a three-pole loop against its analytic gain margin")
    # -180 degrees where each pole gives 60, at sqrt(3) times the pole, and |T| = dc / 8
    loop = poles(4.0, 1e6, 1e6, 1e6)
    margin, frequency = gain_margin(FREQUENCIES, loop)
    assert margin == pytest.approx(20 * math.log10(8 / 4.0), abs=0.01)
    assert frequency == pytest.approx(math.sqrt(3) * 1e6, rel=5e-3)


# Worst of several crossings

def test_worst_unity_crossing_in_either_order():
    print("checking that the smallest phase margin is taken, first or last")
    worst_last = shaped([(1e3, 40, -90), (1e6, 0, -100), (2e6, -3, -110), (3e6, 0, -110), (4e6, 3, -130), (6e6, 0, -150), (1e7, -20, -170)])
    worst_first = shaped([(1e3, 40, -90), (1e6, 0, -150), (2e6, -3, -110), (3e6, 0, -110), (4e6, 3, -100), (6e6, 0, -100), (1e7, -20, -170)])
    margin, frequency = phase_margin(FREQUENCIES, worst_last)
    assert margin == pytest.approx(30, abs=0.5) and frequency == pytest.approx(6e6, rel=1e-2)
    margin, frequency = phase_margin(FREQUENCIES, worst_first)
    assert margin == pytest.approx(30, abs=0.5) and frequency == pytest.approx(1e6, rel=1e-2)


def test_worst_phase_crossing_in_either_order():
    print("checking that the smallest gain margin is taken, first or last")
    worst_last = shaped([(1e3, 40, -90), (1e7, -20, -170), (2e7, -20, -190), (4e7, -12, -170), (8e7, -12, -190), (1e9, -40, -200)])
    worst_first = shaped([(1e3, 40, -90), (1e7, -12, -170), (2e7, -12, -190), (4e7, -20, -170), (8e7, -20, -190), (1e9, -40, -200)])
    assert gain_margin(FREQUENCIES, worst_last)[0] == pytest.approx(12, abs=0.1)
    assert gain_margin(FREQUENCIES, worst_first)[0] == pytest.approx(12, abs=0.1)


# Garbled or missing input

def test_garbled_response_fails():
    print("checking that garbled responses are refused")
    loop = poles(1e4, 1e3, 10e6)
    broken = loop.copy()
    broken[100] = complex("nan")
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCIES, broken)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCIES[:-1], loop)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCIES[::-1], loop)
    with pytest.raises(MeasureError):
        loop_gain(numpy.ones(10))


def test_loop_without_crossings_fails():
    print("checking loops that never cross unity or -180 degrees")
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCIES, poles(0.5, 1e3))
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCIES, numpy.full(FREQUENCIES.shape, 100.0 + 0j))
    with pytest.raises(MeasureError):
        gain_margin(FREQUENCIES, poles(1e4, 1e3, 10e6))


def write_response(path, frequencies, responses):
    columns = []
    for response in responses:
        columns += [frequencies, response.real, frequencies, response.imag]
    numpy.savetxt(path, numpy.column_stack(columns))


RUSAGE = "Total iterations = 4100\nTotal analysis time (seconds) = 12.5\n"


def run_folder(tmp_path, log=RUSAGE):
    loop = poles(1e4, 1e3, 10e6, 200e6)
    closed = loop / (1 + loop)
    write_response(tmp_path / "stability_vcm.txt", FREQUENCIES, [closed, closed])
    write_response(tmp_path / "stability_start.txt", FREQUENCIES, [closed])
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_bench_prints_every_buffer_and_the_fallback_count(tmp_path, capsys):
    print("checking the figures printed from a run folder")
    folder = run_folder(tmp_path, "Transient op started\nTransient op started\n" + RUSAGE)
    stability.measure(folder)
    printed = capsys.readouterr().out
    for buffer in ("osc", "bp", "start"):
        assert f"phase_margin_{buffer}_deg = " in printed
        assert f"crossover_{buffer}_mhz = " in printed
        assert f"gain_margin_{buffer}_db = " in printed
    assert "op_fallbacks = 2" in printed
    assert "newton_iterations = 4100" in printed


def test_missing_or_short_data_fails(tmp_path):
    print("checking that a run folder with missing data is refused")
    folder = run_folder(tmp_path)
    (folder / "stability_start.txt").unlink()
    with pytest.raises(MeasureError):
        stability.measure(folder)
    folder = run_folder(tmp_path)
    text = (folder / "stability_vcm.txt").read_text().splitlines()
    (folder / "stability_vcm.txt").write_text("\n".join(line.rsplit(" ", 2)[0] for line in text) + "\n")
    with pytest.raises(MeasureError):
        stability.measure(folder)
