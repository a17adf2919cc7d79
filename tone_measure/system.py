"""System bench figures: the oscillator before and after the search"""

import re

import numpy

from . import waveform
from .bench import main, report

SETTLE = 4e-6
AFTER_DONE = 20e-6


def code_at(bits, index, high):
    """The code read from five bit waveforms at one sample, LSB first."""
    return sum(1 << position for position, bit in enumerate(bits) if bit[index] > high / 2)


def iterations(log):
    """Newton iterations of the run, as rusage prints them."""
    found = re.findall(r"Total iterations = (\d+)", log)
    if not found:
        raise waveform.MeasureError("the log has no rusage iteration count")
    return int(found[-1])


def measure(folder):
    path = folder / "run.log"
    if not path.is_file():
        raise waveform.MeasureError(f"{path} is missing")
    log = path.read_text(errors="replace")

    # operating points from the transient fallback, which the deck turns off
    fallbacks = log.count("Transient op started")
    report("op_fallbacks", fallbacks)
    if fallbacks:
        raise waveform.MeasureError("an operating point is ngspice's transient fallback, not a converged solution")

    enable = waveform.log_value(log, "enable_us") * 1e-6
    t, (node, done, error, *rest) = waveform.read_columns(folder / "system_tran.txt", 9)
    bits, supply = rest[:5], rest[5]
    high = float(max(numpy.max(done), numpy.max(bits[0]), numpy.max(bits[1]), 0.6))

    # search end
    finished = waveform.crossings(t, done, high / 2)
    if len(finished) == 0:
        raise waveform.MeasureError("done never rose")
    end = finished[0]
    if t[-1] < end + AFTER_DONE:
        raise waveform.MeasureError(f"the run ends {(t[-1] - end) * 1e6:.1f} us after done, {AFTER_DONE * 1e6:.0f} us needed")
    if error[-1] > high / 2:
        raise waveform.MeasureError("the search ended with error set")
    code = code_at(bits, -1, high)

    # first trial: the earliest change of any code bit after enable
    moved = [waveform.crossings(t, bit, high / 2, rising=rising) for bit in bits for rising in (True, False)]
    changes = [times[times > enable] for times in moved]
    first = min((times[0] for times in changes if len(times)), default=None)
    if first is None or first > end:
        raise waveform.MeasureError("the code never moved before done")

    # frequencies around the search
    centre = float(node[t >= end].mean())
    before = waveform.frequency(t, node, centre, start=first - 16e-6, stop=first)
    after = waveform.frequency(t, node, centre, start=end + SETTLE, stop=end + AFTER_DONE)

    # supply current over whole oscillator cycles after done
    cycles = waveform.crossings(t, node, centre)
    cycles = cycles[(cycles >= end + SETTLE) & (cycles <= end + AFTER_DONE)]
    current = -waveform.average(t, supply, cycles[0], cycles[-1])

    report("f_before_mhz", before / 1e6)
    report("f_trimmed_mhz", after / 1e6)
    report("f_error_pct", abs(after - 1.0e6) / 1.0e6 * 100)
    report("code", code)
    report("search_us", (end - enable) * 1e6)
    report("idd_ua", current * 1e6)
    report("newton_iterations", iterations(log))


if __name__ == "__main__":
    main(measure)
