"""Pair bench figures: oscillator against filter"""

from . import waveform
from .bench import cpu_seconds, main, report, run_log, transient_ops

START_WINDOW = 5e-6
# The .ac's operating point must be the running IP that the transient ends in: vbias within
# 1% and vcm within 1 mV of their values over the transient's last 20 us.
VBIAS_OP_PCT = 1.0
VCM_OP_V = 1e-3


def measure(folder):
    log = run_log(folder, transient_op=True)
    enable = waveform.log_value(log, "enable_us") * 1e-6
    t, (node, vcm, filtered, vin, vbias) = waveform.read_columns(folder / "pair_tran.txt", 5)
    stop = t[-1]
    window = stop - 20e-6
    if window <= enable:
        raise waveform.MeasureError("the run ends too soon after enable")

    # oscillator frequency and start-up
    centre = float(node[t >= window].mean())
    f_osc = waveform.frequency(t, node, centre, start=window)
    start, amplitude = waveform.settle_time(t, node, centre, start=enable)

    # start-up transient after enable
    settled = float(vbias[t >= window].mean())
    early = enable + START_WINDOW
    overshoot = waveform.overshoot_pct(t, vbias, settled, enable, early)
    excursion_i = waveform.excursion(t, node, vcm, enable, early)
    excursion_bp = waveform.excursion(t, filtered, vcm, enable, early)

    # the .ac's operating point against the end of the transient
    vbias_op = waveform.log_value(log, "vbias_op")
    vbias_shift = (vbias_op / settled - 1) * 100
    vcm_shift = waveform.log_value(log, "vcm_op") - float(vcm[t >= window].mean())
    if abs(vbias_shift) > VBIAS_OP_PCT or abs(vcm_shift) > VCM_OP_V:
        raise waveform.MeasureError(f"the .ac's operating point is not the running IP: vbias {vbias_shift:.3g}%, vcm {vcm_shift * 1e3:.3g} mV off the transient")

    # filter response
    frequencies, (gain,) = waveform.read_columns(folder / "pair_ac.txt", 1)
    f0, peak_gain, q = waveform.quality(frequencies, gain)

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
    report("vbias_overshoot_pct", overshoot)
    report("excursion_i_mv", excursion_i * 1e3)
    report("excursion_bp_mv", excursion_bp * 1e3)
    report("vbias_op_shift_pct", vbias_shift)
    report("vcm_op_shift_mv", vcm_shift * 1e3)
    report("transient_ops", transient_ops(log))
    report("cpu_s", cpu_seconds(log))


if __name__ == "__main__":
    main(measure)
