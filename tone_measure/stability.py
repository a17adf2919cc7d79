"""Stability bench figures: loop margins of the vcm buffers"""

import math

import numpy

from . import deck, waveform
from .bench import main, newton_iterations, op_fallbacks, report, run_log

# buffer name, data file and its place in that file; each buffer's response is written
# as two real vectors, its real and imaginary parts
BUFFERS = (
    ("osc", "stability_vcm.txt", 0),
    ("bp", "stability_vcm.txt", 1),
    ("start", "stability_start.txt", 0),
)


def loop_gain(closed):
    """Loop gain T = H / (1 - H) of a unity-gain follower from its response H = out / in."""
    closed = numpy.asarray(closed, complex)
    if closed.ndim != 1 or closed.size < 3:
        raise waveform.MeasureError("the response must be a 1-D array of three or more points")
    if not numpy.all(numpy.isfinite(closed)):
        raise waveform.MeasureError("the response holds a value that is not finite")
    if numpy.any(closed == 1):
        raise waveform.MeasureError("the response is exactly 1 at some frequency")
    return closed / (1 - closed)


def _checked(frequencies, loop):
    f = numpy.asarray(frequencies, float)
    loop = numpy.asarray(loop, complex)
    if f.ndim != 1 or f.shape != loop.shape or f.size < 3:
        raise waveform.MeasureError("frequencies and loop gain must be equal 1-D arrays of three or more points")
    if not (numpy.all(numpy.isfinite(f)) and numpy.all(numpy.isfinite(loop))):
        raise waveform.MeasureError("a frequency or loop gain is not finite")
    if numpy.any(f <= 0) or numpy.any(numpy.diff(f) <= 0):
        raise waveform.MeasureError("the frequencies must be positive and rising")
    if numpy.any(loop == 0):
        raise waveform.MeasureError("the loop gain is zero at some frequency")
    return f, loop


def _gain_and_phase(frequencies, loop):
    """Gain in dB and phase in degrees, unwrapped, with the first point's phase in (-180, 180]."""
    f, loop = _checked(frequencies, loop)
    gain = 20 * numpy.log10(numpy.abs(loop))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    phase -= 360 * math.ceil((phase[0] - 180) / 360)
    return f, gain, phase


def _interpolate(f, values, index, share):
    """Value and log-interpolated frequency at a share of the way from point index to the next."""
    frequency = math.exp(math.log(f[index]) + share * (math.log(f[index + 1]) - math.log(f[index])))
    return frequency, values[index] + share * (values[index + 1] - values[index])


def phase_margin(frequencies, loop):
    """Smallest phase margin over every unity crossing of the loop gain, and its frequency."""
    f, gain, phase = _gain_and_phase(frequencies, loop)
    if gain[0] <= 0:
        raise waveform.MeasureError("the loop gain is below unity at the start of the sweep")
    above = gain > 0
    index = numpy.nonzero(above[:-1] != above[1:])[0]
    if len(index) == 0:
        raise waveform.MeasureError("the loop gain never crosses unity in the sweep")
    found = []
    for point in index:
        share = gain[point] / (gain[point] - gain[point + 1])
        frequency, angle = _interpolate(f, phase, point, share)
        found.append((180 + angle, frequency))
    return min(found)


def gain_margin(frequencies, loop):
    """Smallest gain margin in dB over every crossing of the phase through -180 (mod 360), and its frequency."""
    f, gain, phase = _gain_and_phase(frequencies, loop)
    # Distance from the nearest odd multiple of 180 degrees, wrapped to (-180, 180].
    offset = (phase + 180) % 360
    offset = numpy.where(offset > 180, offset - 360, offset)
    above = offset > 0
    index = numpy.nonzero((above[:-1] != above[1:]) & (numpy.abs(numpy.diff(offset)) < 180))[0]
    if len(index) == 0:
        raise waveform.MeasureError("the phase never reaches -180 degrees in the sweep")
    found = []
    for point in index:
        share = offset[point] / (offset[point] - offset[point + 1])
        frequency, level = _interpolate(f, gain, point, share)
        found.append((-level, frequency))
    return min(found)


def read_responses(folder):
    """Frequencies and closed-loop response of each buffer, from the bench's data files."""
    files = {}
    for _, path, place in BUFFERS:
        files[path] = max(files.get(path, 0), place + 1)
    tables = {path: waveform.read_columns(folder / path, 2 * count) for path, count in files.items()}
    responses = {}
    for buffer, path, place in BUFFERS:
        f, columns = tables[path]
        responses[buffer] = (f, columns[2 * place] + 1j * columns[2 * place + 1])
    return responses


def measure(folder):
    log = run_log(folder)
    for buffer, (f, closed) in read_responses(folder).items():
        print(f"measuring the {buffer} buffer's loop")
        loop = loop_gain(closed)
        margin, crossover = phase_margin(f, loop)
        gain, _ = gain_margin(f, loop)
        report(f"phase_margin_{buffer}_deg", margin)
        report(f"crossover_{buffer}_mhz", crossover / 1e6)
        report(f"gain_margin_{buffer}_db", gain)
    report("op_fallbacks", op_fallbacks(log))
    report("newton_iterations", newton_iterations(log))


if __name__ == "__main__":
    main(deck.command("stability.sp", measure))
