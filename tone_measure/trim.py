"""Trim bench figures: filter f0 against the code"""

import numpy

from . import waveform
from .bench import cpu_seconds, main, report, run_log, transient_ops

CODES = 32
# Largest change of vcm at code 31's operating point between a 150 us and a 300 us
# transient fallback. vcm settles last, so a larger change means that the codes whose
# operating point is the end of a 150 us fallback had not settled.
VCM_SETTLED = 1e-3


def code_steps(centres):
    """Relative steps between adjacent codes, in percent."""
    centres = numpy.asarray(centres, float)
    if len(centres) < 2 or not numpy.all(centres > 0):
        raise waveform.MeasureError("two or more positive centre frequencies are needed")
    return numpy.diff(centres) / centres[:-1] * 100


def measure(folder):
    log = run_log(folder, transient_op=True)
    short = waveform.read_point(folder / "trim_op_150", 4)[0]
    long = waveform.read_point(folder / "trim_op_300", 4)[0]
    settle = abs(short - long)
    if settle > VCM_SETTLED:
        raise waveform.MeasureError(f"vcm moved {settle * 1e3:.3g} mV from 150 to 300 us: the operating points had not settled")
    centres = []
    for code in range(CODES):
        frequencies, (gain,) = waveform.read_columns(folder / f"trim_ac_{code}", 1)
        centres.append(waveform.peak(frequencies, gain)[0])
    steps = code_steps(centres)
    report("f_code0_mhz", centres[0] / 1e6)
    report("f_code14_mhz", centres[14] / 1e6)
    report("f_code31_mhz", centres[-1] / 1e6)
    report("step_max_pct", float(numpy.max(numpy.abs(steps))))
    report("step_min_pct", float(numpy.min(steps)))
    report("transient_ops", transient_ops(log))
    report("vcm_settle_mv", settle * 1e3)
    report("cpu_s", cpu_seconds(log))


if __name__ == "__main__":
    main(measure)
