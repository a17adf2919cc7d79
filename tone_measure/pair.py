"""Pair bench figures: oscillator against filter"""

import math

import numpy

from . import deck, waveform
from .bench import main, newton_iterations, op_fallbacks, report, run_log

START_WINDOW = 5e-6
# The held offset is read over the last HELD_WINDOW before the first release.
HELD_WINDOW = 0.2e-6
# The .ac's operating point must be the running IP that the transient ends in: vbias within
# 1% and vcm within 1 mV of their values over the transient's last 20 us.
VBIAS_OP_PCT = 1.0
VCM_OP_V = 1e-3
# The live .ac must run at the held .ac's operating point. A running oscillation of 50 mV
# or more cannot keep both quadrature nodes within 5 mV of the held point.
LIVE_VBIAS_PCT = 0.1
LIVE_VCM_V = 1e-4
LIVE_NODE_V = 5e-3


def ripple_pp(t, v, frequency, start, stop):
    """Largest peak-to-peak swing of v within one period, over the whole periods in [start, stop].
    Taken a period at a time, so that a slow drift of v does not count as ripple."""
    t, v = numpy.asarray(t, float), numpy.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1:
        raise waveform.MeasureError("time and value must be equal 1-D arrays")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise waveform.MeasureError("a time or value is not finite")
    if not (math.isfinite(frequency) and frequency > 0):
        raise waveform.MeasureError("the ripple frequency must be positive")
    period = 1 / frequency
    cycles = int((stop - start) / period)
    if len(t) == 0 or start < t[0] or stop > t[-1] or cycles < 3:
        raise waveform.MeasureError("the window holds fewer than three whole periods of the run")
    swings = []
    for index in range(cycles):
        inside = (t >= start + index * period) & (t <= start + (index + 1) * period)
        if numpy.count_nonzero(inside) < 8:
            raise waveform.MeasureError("a period holds fewer than eight points")
        swings.append(numpy.max(v[inside]) - numpy.min(v[inside]))
    return float(max(swings))


def difference_pct(reference, value):
    """Distance of value from reference, in percent of reference."""
    if not (math.isfinite(reference) and math.isfinite(value) and reference > 0):
        raise waveform.MeasureError("the reference must be positive and both values finite")
    return abs(value - reference) / reference * 100


def held_offsets(t, node_i, node_q, vcm, release, enable):
    """Offsets of nodes i and q from vcm while held, just before the first release after enable."""
    t = numpy.asarray(t, float)
    edges = waveform.crossings(t, release, float(numpy.max(release)) / 2)
    edges = edges[edges > enable]
    if len(edges) == 0:
        raise waveform.MeasureError("release never rises after enable")
    inside = (t >= edges[0] - HELD_WINDOW) & (t < edges[0])
    if numpy.count_nonzero(inside) < 3:
        raise waveform.MeasureError("too few points before the release")
    offset_i = float(numpy.mean(node_i[inside] - vcm[inside]))
    offset_q = float(numpy.mean(node_q[inside] - vcm[inside]))
    return offset_i, offset_q, float(edges[0] - enable)


def measure(folder):
    log = run_log(folder)
    enables = [waveform.log_value(log, name) * 1e-6 for name in ("enable_us", "reenable_us")]
    enable = enables[-1]
    t, (node, vcm, filtered, vin, vbias, vcm_filter, vcm_oscillator, node_q, release) = waveform.read_columns(folder / "pair_tran.txt", 9)
    stop = t[-1]
    window = stop - 20e-6
    if window <= enable:
        raise waveform.MeasureError("the run ends too soon after enable")

    # oscillator frequency and start-up after the last enable
    centre = float(node[t >= window].mean())
    f_osc = waveform.frequency(t, node, centre, start=window)
    start, amplitude = waveform.settle_time(t, node, centre, start=enable)

    # start-up transient after each enable, the first from the disabled operating point
    settled = float(vbias[t >= window].mean())
    peak = max(waveform.overshoot_pct(t, vbias, settled, edge, edge + START_WINDOW) for edge in enables)
    excursion_i = max(waveform.excursion(t, node, vcm, edge, edge + START_WINDOW) for edge in enables)
    excursion_bp = max(waveform.excursion(t, filtered, vcm, edge, edge + START_WINDOW) for edge in enables)
    held_i, held_q, release_after = held_offsets(t, node, node_q, vcm, release, enable)

    # the .ac's operating point against the end of the transient
    vbias_op = waveform.log_value(log, "vbias_op")
    vbias_shift = (vbias_op / settled - 1) * 100
    vcm_shift = waveform.log_value(log, "vcm_op") - float(vcm[t >= window].mean())
    if abs(vbias_shift) > VBIAS_OP_PCT or abs(vcm_shift) > VCM_OP_V:
        raise waveform.MeasureError(f"the .ac's operating point is not the running IP: vbias {vbias_shift:.3g}%, vcm {vcm_shift * 1e3:.3g} mV off the transient")

    # ripple on the buffered copies of vcm
    vcm_ripple = ripple_pp(t, vcm_filter, f_osc, window, stop)
    vcm_ripple_oscillator = ripple_pp(t, vcm_oscillator, f_osc, window, stop)

    # filter response with the oscillator held
    frequencies, (gain,) = waveform.read_columns(folder / "pair_ac.txt", 1)
    f0, peak_gain, q = waveform.quality(frequencies, gain)

    # filter response beside the live oscillator
    live_vbias_shift = (waveform.log_value(log, "vbias_live_op") / vbias_op - 1) * 100
    live_vcm_shift = waveform.log_value(log, "vcm_live_op") - waveform.log_value(log, "vcm_op")
    live_node_shift = max(abs(waveform.log_value(log, f"node_{name}_live_op") - waveform.log_value(log, f"node_{name}_op")) for name in "iq")
    if abs(live_vbias_shift) > LIVE_VBIAS_PCT or abs(live_vcm_shift) > LIVE_VCM_V or live_node_shift > LIVE_NODE_V:
        raise waveform.MeasureError(f"the live .ac's operating point is not the held one: vbias {live_vbias_shift:.3g}%, vcm {live_vcm_shift * 1e3:.3g} mV, oscillator nodes {live_node_shift * 1e3:.3g} mV off")
    frequencies_live, (gain_live,) = waveform.read_columns(folder / "pair_ac_live.txt", 1)
    f0_live, _, q_live = waveform.quality(frequencies_live, gain_live)

    # tone through the filter, large signal
    tone_in = waveform.tone_amplitude(t, vin, f_osc, window)
    tone_out = waveform.tone_amplitude(t, filtered, f_osc, window)
    if tone_in <= 0:
        raise waveform.MeasureError("no tone reaches the filter input")
    tone_gain = 20 * waveform.math.log10(tone_out / tone_in)

    report("f_osc_mhz", f_osc / 1e6)
    report("f0_mhz", f0 / 1e6)
    report("track_pct", abs(f_osc - f0) / f0 * 100)
    report("q", q)
    report("peak_gain_db", peak_gain)
    report("tone_gain_db", tone_gain)
    report("tone_loss_db", peak_gain - tone_gain)
    report("tone_loss_ac_db", peak_gain - waveform.gain_at(frequencies, gain, f_osc))
    report("start_us", start * 1e6)
    report("amp_mv", amplitude * 1e3)
    report("tone_in_mv", tone_in * 1e3)
    # A vbias that stays under its settled value has no overshoot; the signed peak is kept too.
    report("vbias_overshoot_pct", max(0.0, peak))
    report("vbias_peak_pct", peak)
    report("excursion_i_mv", excursion_i * 1e3)
    report("excursion_bp_mv", excursion_bp * 1e3)
    report("vcm_ripple_mv", vcm_ripple * 1e3)
    report("vcm_ripple_osc_mv", vcm_ripple_oscillator * 1e3)
    report("f0_live_mhz", f0_live / 1e6)
    report("q_live", q_live)
    report("live_ac_diff_pct", difference_pct(f0, f0_live))
    report("live_op_node_shift_mv", live_node_shift * 1e3)
    report("buffer_offset_osc_mv", waveform.log_value(log, "buffer_offset_osc_v") * 1e3)
    report("buffer_offset_bp_mv", waveform.log_value(log, "buffer_offset_bp_v") * 1e3)
    report("buffer_current_osc_ua", waveform.log_value(log, "buffer_current_osc_a") * 1e6)
    report("buffer_current_bp_ua", waveform.log_value(log, "buffer_current_bp_a") * 1e6)
    report("vbias_op_shift_pct", vbias_shift)
    report("vcm_op_shift_mv", vcm_shift * 1e3)
    report("held_i_mv", held_i * 1e3)
    report("held_q_mv", held_q * 1e3)
    report("release_us", release_after * 1e6)
    report("op_fallbacks", op_fallbacks(log))
    report("newton_iterations", newton_iterations(log))


if __name__ == "__main__":
    main(deck.command("pair.sp", measure))
