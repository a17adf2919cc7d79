"""Trim bench figures: filter f0 against the code"""

import numpy

from . import waveform
from .bench import cpu_seconds, main, newton_iterations, op_fallbacks, report, run_log

CODES = 32


def code_steps(centres):
    """Relative steps between adjacent codes, in percent."""
    centres = numpy.asarray(centres, float)
    if len(centres) < 2 or not numpy.all(centres > 0):
        raise waveform.MeasureError("two or more positive centre frequencies are needed")
    return numpy.diff(centres) / centres[:-1] * 100


def measure(folder):
    log = run_log(folder)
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
    report("op_fallbacks", op_fallbacks(log))
    report("newton_iterations", newton_iterations(log))
    report("cpu_s", cpu_seconds(log))


if __name__ == "__main__":
    main(measure)
