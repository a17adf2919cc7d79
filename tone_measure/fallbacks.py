"""Run figures of a plain deck: operating-point fallbacks, Newton iterations and CPU seconds"""

from .bench import cpu_seconds, main, newton_iterations, op_fallbacks, report, run_log


def measure(folder):
    log = run_log(folder)
    report("op_fallbacks", op_fallbacks(log))
    report("newton_iterations", newton_iterations(log))
    # A deck that reads its own CPU time prints it already.
    if "cpu_s =" not in log:
        report("cpu_s", cpu_seconds(log))


if __name__ == "__main__":
    main(measure)
