"""Step bench figure: filter ringing after an input step"""

from . import waveform
from .bench import cpu_seconds, main, newton_iterations, op_fallbacks, report, run_log


def measure(folder):
    log = run_log(folder)
    step = waveform.log_value(log, "step_us") * 1e-6
    t, (node,) = waveform.read_columns(folder / "step_tran.txt", 1)
    if t[-1] < step + 25e-6:
        raise waveform.MeasureError("the run ends less than 25 us after the step")

    # settled level from the last 5 us, before the step as a check
    final = float(node[t >= t[-1] - 5e-6].mean())
    before = float(node[(t >= step - 5e-6) & (t < step)].mean())
    report("ring_pct", waveform.ringing_pct(t, node, final, step, 10e-6))
    report("level_shift_mv", (final - before) * 1e3)
    report("op_fallbacks", op_fallbacks(log))
    report("newton_iterations", newton_iterations(log))
    report("cpu_s", cpu_seconds(log))


if __name__ == "__main__":
    main(measure)
