"""Bias bench figures: ZTC margins, gm drift with the feed held, overshoot and code step"""

import math
from pathlib import Path

import numpy

from . import waveform
from .bench import main, newton_iterations, op_fallbacks, report, run_log
from .waveform import MeasureError

MARGIN_TEMPERATURES = (-20, 27, 85)
HOLD_MATCH_V = 0.5e-3
TEMPERATURE_COLUMNS = ("temp", "vx", "vbias", "gm_live", "gm_held", "vx_held", "feed")

# One ota's gm at code 14 on the bias bench at tt, 27 C, 3.3 V (printed there as gm_corner,
# run build/bias_m2_tt with the base of 14 units)
GM_TT = 29.904e-6


def ztc_gate_voltage(vgs, current_cold, current_hot):
    """Gate voltage where the hot and cold drain currents cross, hot falling below cold."""
    vgs = numpy.asarray(vgs, float)
    difference = numpy.asarray(current_hot, float) - numpy.asarray(current_cold, float)
    found = waveform.crossings(vgs, difference, 0.0, rising=False)
    if len(found) != 1:
        raise MeasureError(f"the hot and cold currents cross {len(found)} times, expected once")
    return float(found[0])


def dip_and_recovery(t, v, step_time, share=0.01, quiet=1e-6):
    """Depth of the dip after a step below the final value, and the time after the step at
    which v last leaves a band of share around that value. The final value is the mean of
    the last quiet seconds, which must follow the recovery and hold within a quarter of the band."""
    t, v = waveform._checked(t, v)
    if not t[0] < step_time < t[-1] - quiet:
        raise MeasureError("the run must cover the step and a quiet stretch after it")
    tail = v[t >= t[-1] - quiet]
    final = float(tail.mean())
    if final <= 0:
        raise MeasureError("the final value must be positive")
    if tail.max() - tail.min() > share * final / 4:
        raise MeasureError("v still moves at the end of the run")
    after = t >= step_time
    dip = final - float(v[after].min())
    outside = after & (numpy.abs(v - final) > share * final)
    if not numpy.any(outside):
        return dip, 0.0
    last = float(t[outside][-1])
    if last > t[-1] - quiet:
        raise MeasureError("v has not settled before the end of the run")
    return dip, last - step_time


def read_temperatures(path):
    """Rows of the bench's temperature table, by temperature; every value must be a positive number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != TEMPERATURE_COLUMNS:
        raise MeasureError(f"{path}: the header is not {' '.join(TEMPERATURE_COLUMNS)}")
    rows = {}
    for words in lines[1:]:
        if len(words) != len(TEMPERATURE_COLUMNS):
            raise MeasureError(f"{path}: a row holds {len(words)} values")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) and value > 0 for value in values[1:]):
            raise MeasureError(f"{path}: a failed or negative value at {words[0]} C")
        rows[values[0]] = dict(zip(TEMPERATURE_COLUMNS[1:], values[1:]))
    for needed in MARGIN_TEMPERATURES:
        if needed not in rows:
            raise MeasureError(f"{path} has no row at {needed} C")
    return rows


def ztc_margins(rows, ztc12, ztc13):
    """Worst margins in volts: M12's ZTC Vgs above its operating Vgs, and M13's operating Vgs above its ZTC Vgs."""
    m12 = min(ztc12 - (rows[temp]["vx"] - rows[temp]["vbias"]) for temp in MARGIN_TEMPERATURES)
    m13 = min(rows[temp]["vx"] - ztc13 for temp in MARGIN_TEMPERATURES)
    return m12, m13


def gm_ratio(gm):
    """gm at a corner's own temperature and supply against its value at tt."""
    if not (math.isfinite(gm) and gm > 0):
        raise MeasureError(f"gm at the corner is {gm}, not a positive number")
    return gm / GM_TT


def measure(folder):
    log = run_log(folder)

    # ZTC points of the lone devices
    vgs, (m12_cold, m13_cold) = waveform.read_columns(folder / "bias_ztc_cold.txt", 2)
    vgs_hot, (m12_hot, m13_hot) = waveform.read_columns(folder / "bias_ztc_hot.txt", 2)
    if len(vgs) != len(vgs_hot) or numpy.any(vgs != vgs_hot):
        raise MeasureError("the cold and hot sweeps differ")
    ztc12 = ztc_gate_voltage(vgs, m12_cold, m12_hot)
    ztc13 = ztc_gate_voltage(vgs, m13_cold, m13_hot)
    report("m12_ztc_v", ztc12)
    report("m13_ztc_v", ztc13)

    # margins and drift over temperature
    rows = read_temperatures(folder / "bias_temps.txt")
    if abs(rows[27]["vx_held"] - rows[27]["vx"]) > HOLD_MATCH_V:
        raise MeasureError("the held feed does not reproduce the live vx at 27 C")
    m12, m13 = ztc_margins(rows, ztc12, ztc13)
    report("m12_ztc_margin_mv", m12 * 1e3)
    report("m13_ztc_margin_mv", m13 * 1e3)
    temps = sorted(rows)
    held = [rows[temp]["gm_held"] for temp in temps]
    live = [rows[temp]["gm_live"] for temp in temps]
    feed = [rows[temp]["feed"] for temp in temps]
    report("gm_drift_pct", waveform.worst_deviation_pct(held, rows[27]["gm_held"]))
    report("gm_drift_live_pct", waveform.worst_deviation_pct(live, rows[27]["gm_live"]))
    report("feed_drift_pct", waveform.worst_deviation_pct(feed, rows[27]["feed"]))
    report("feed_ua", rows[27]["feed"] * 1e6)

    # process tracking at the corner's own conditions
    report("gm_ratio", gm_ratio(waveform.log_value(log, "gm_corner")))

    # overshoot after enable and the code step
    enable = waveform.log_value(log, "enable_at_us") * 1e-6
    step = waveform.log_value(log, "code_step_at_us") * 1e-6
    t, (vbias, vtail) = waveform.read_columns(folder / "bias_tran.txt", 2)
    settled = waveform.average(t, vbias, step - 5e-6, step)
    report("vbias_overshoot_pct", waveform.overshoot_pct(t, vbias, settled, enable, step))

    # the code step as the tail gates see it
    dip, recovery = dip_and_recovery(t, vtail, step)
    report("code_dip_mv", dip * 1e3)
    report("code_recovery_us", recovery * 1e6)
    report("op_fallbacks", op_fallbacks(log))
    report("newton_iterations", newton_iterations(log))


if __name__ == "__main__":
    main(measure)
