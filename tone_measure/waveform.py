"""Waveform and frequency-response measurements"""

import math
from pathlib import Path

import numpy


class MeasureError(Exception):
    """A measurement that cannot give a figure from its input."""


def read_columns(path, count):
    """Read an ngspice wrdata file: pairs of x and y columns, count signals."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if len(values) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * count}")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    x = table[:, 0]
    if numpy.any(numpy.diff(x) < 0):
        raise MeasureError(f"{path}: the first column is not sorted")
    return x, [table[:, 2 * index + 1] for index in range(count)]


def read_point(path, count):
    """Read an ngspice wrdata file of an operating point: one row of count x and y pairs."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.split()]
    if len(rows) != 1 or len(rows[0]) != 2 * count:
        raise MeasureError(f"{path}: expected one row of {2 * count} columns")
    try:
        values = [float(word) for word in rows[0]]
    except ValueError:
        raise MeasureError(f"{path}: not a number in {' '.join(rows[0])[:60]!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path} holds a value that is not finite")
    return values[1::2]


def _checked(t, v):
    t, v = numpy.asarray(t, float), numpy.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 3:
        raise MeasureError("time and value must be equal 1-D arrays of three or more points")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise MeasureError("a time or value is not finite")
    return t, v


def crossings(t, v, level, rising=True):
    """Interpolated times at which v passes level, upward (rising) or downward."""
    t, v = _checked(t, v)
    above = v - level
    if rising:
        index = numpy.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = numpy.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    share = above[index] / (above[index] - above[index + 1])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None, least_cycles=4):
    """Mean frequency over the whole cycles between start and stop, from rising crossings."""
    times = crossings(t, v, level)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    if len(times) < least_cycles + 1:
        raise MeasureError(f"{len(times)} rising crossings of {level:g}, {least_cycles + 1} needed")
    return (len(times) - 1) / (times[-1] - times[0])


def cycle_peaks(t, v, center):
    """Time and height above center of the highest point of each cycle, cycles cut at rising crossings."""
    t, v = _checked(t, v)
    times = crossings(t, v, center)
    peaks = []
    for first, last in zip(times[:-1], times[1:]):
        inside = (t >= first) & (t < last)
        if numpy.any(inside):
            at = numpy.argmax(numpy.where(inside, v, -numpy.inf))
            peaks.append((t[at], v[at] - center))
    if not peaks:
        raise MeasureError("no whole cycle about the center level")
    return numpy.array(peaks)


def settle_time(t, v, center, start, share=0.1, final_cycles=10):
    """Time after start from which every cycle peak lies within share of the final amplitude.

    The final amplitude is the mean peak of the last final_cycles cycles.
    """
    peaks = cycle_peaks(t, v, center)
    if len(peaks) < final_cycles + 2:
        raise MeasureError(f"{len(peaks)} cycles, too few to tell the final amplitude")
    last = peaks[-final_cycles:, 1]
    final = numpy.mean(last)
    if final <= 0:
        raise MeasureError("the final amplitude is not positive")
    if numpy.ptp(last) > share * final / 2:
        raise MeasureError("the amplitude still moves over the last cycles of the run")
    outside = numpy.nonzero(numpy.abs(peaks[:, 1] - final) > share * final)[0]
    if len(outside) == 0:
        settled = peaks[0, 0]
    elif outside[-1] >= len(peaks) - final_cycles:
        raise MeasureError("the amplitude has not settled by the end of the run")
    else:
        settled = peaks[outside[-1] + 1, 0]
    return max(settled - start, 0.0), final


def peak(frequencies, gains_db):
    """Frequency and gain of the highest point of a response, refined by a parabola in log frequency."""
    f, g = _checked(frequencies, gains_db)
    if numpy.any(f <= 0) or numpy.any(numpy.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    at = int(numpy.argmax(g))
    if at == 0 or at == len(f) - 1:
        raise MeasureError("the peak lies at an end of the sweep")
    x = numpy.log(f[at - 1:at + 2])
    a, b, c = numpy.polyfit(x, g[at - 1:at + 2], 2)
    if a >= 0:
        return f[at], g[at]
    top = -b / (2 * a)
    return math.exp(top), c - b * b / (4 * a)


def gain_at(frequencies, gains_db, at):
    """Gain at one frequency, interpolated linearly in log frequency."""
    f, g = _checked(frequencies, gains_db)
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(numpy.interp(math.log(at), numpy.log(f), g))


def quality(frequencies, gains_db):
    """Centre frequency, peak gain and Q, from the -3 dB points either side of the peak."""
    f, g = _checked(frequencies, gains_db)
    centre, top = peak(f, g)
    level = top - 10 * math.log10(2)
    below = crossings(numpy.log(f), g, level, rising=True)
    above = crossings(numpy.log(f), g, level, rising=False)
    low = below[numpy.exp(below) < centre]
    high = above[numpy.exp(above) > centre]
    if len(low) == 0 or len(high) == 0:
        raise MeasureError("the sweep does not reach 3 dB below the peak on both sides")
    return centre, top, centre / (math.exp(high[0]) - math.exp(low[-1]))


def _window(t, start, stop):
    if not t[0] <= start < stop:
        raise MeasureError("the window must start inside the run and end after it starts")
    inside = (t >= start) & (t <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError("the window holds fewer than two points")
    return inside


def overshoot_pct(t, v, settled, start, stop):
    """Highest point of v over [start, stop] above its settled value, in percent of that value."""
    t, v = _checked(t, v)
    if not math.isfinite(settled) or settled <= 0:
        raise MeasureError("the settled value must be positive")
    inside = _window(t, start, stop)
    return float((numpy.max(v[inside]) / settled - 1) * 100)


def excursion(t, v, reference, start, stop):
    """Largest distance of v from reference over [start, stop]; reference is a number or a waveform on t."""
    t, v = _checked(t, v)
    if numpy.ndim(reference) == 0:
        if not math.isfinite(reference):
            raise MeasureError("the reference is not finite")
        reference = numpy.full_like(v, reference)
    else:
        reference = _checked(t, reference)[1]
    inside = _window(t, start, stop)
    return float(numpy.max(numpy.abs(v[inside] - reference[inside])))


def worst_deviation_pct(values, reference):
    """Largest deviation of any value from reference, in percent of reference."""
    values = numpy.asarray(values, float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)) or not math.isfinite(reference) or reference == 0:
        raise MeasureError("values and a non-zero reference are needed")
    return float(numpy.max(numpy.abs(values - reference)) / abs(reference) * 100)


def span_pct(values):
    """Spread of values from lowest to highest, in percent of their mean."""
    values = numpy.asarray(values, float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise MeasureError("two or more finite values are needed")
    return float((values.max() - values.min()) / abs(values.mean()) * 100)


def ringing_pct(t, v, final, step_time, after):
    """Largest deviation from final, later than after seconds past the step, as a share of the first peak's."""
    t, v = _checked(t, v)
    late = t >= step_time + after
    early = (t >= step_time) & ~late
    if not numpy.any(late) or not numpy.any(early):
        raise MeasureError("the run does not cover the step and the time after it")
    first = numpy.max(numpy.abs(v[early] - final))
    if first == 0:
        raise MeasureError("the output never moved")
    return float(numpy.max(numpy.abs(v[late] - final)) / first * 100)


def tone_amplitude(t, v, frequency, start, stop=None):
    """Peak amplitude of the component of v at frequency, by a least-squares fit over [start, stop]."""
    t, v = _checked(t, v)
    stop = t[-1] if stop is None else stop
    if frequency <= 0 or stop - start < 2 / frequency:
        raise MeasureError("the window holds fewer than two cycles of the tone")
    grid = numpy.linspace(start, stop, max(int((stop - start) * frequency * 64), 256))
    samples = numpy.interp(grid, t, v)
    phase = 2 * math.pi * frequency * grid
    basis = numpy.column_stack([numpy.sin(phase), numpy.cos(phase), numpy.ones_like(grid)])
    (a, b, _), *_ = numpy.linalg.lstsq(basis, samples, rcond=None)
    return math.hypot(a, b)


def log_value(text, name):
    """The last number printed as 'name = number' in an ngspice log."""
    found = None
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                found = float(words[2])
            except ValueError:
                raise MeasureError(f"{name} is printed as {words[2]!r}") from None
    if found is None:
        raise MeasureError(f"the log prints no {name}")
    return found


def average(t, v, start, stop):
    """Time average of v over [start, stop], trapezoidal on the given points."""
    t, v = _checked(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("the window lies outside the run")
    grid = numpy.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
    values = numpy.interp(grid, t, v)
    return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(grid)) / (stop - start))
