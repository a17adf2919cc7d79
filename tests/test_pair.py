"""Pair bench measurement tests"""

import math

import numpy
import pytest

from tone_measure.pair import difference_pct, ripple_pp
from tone_measure.waveform import MeasureError


def ripple(amplitude=0.4e-3, frequency=1.0e6, cycles=20, points=100, drift=0.0):
    t = numpy.linspace(0, cycles / frequency, cycles * points + 1)
    return t, 1.65 + drift * t + amplitude * numpy.sin(2 * math.pi * frequency * t + 0.2)


# Ripple

def test_ripple_of_known_sine_is_twice_its_amplitude():
    t, v = ripple(amplitude=0.4e-3)
    assert ripple_pp(t, v, 1.0e6, 2e-6, 18e-6) == pytest.approx(0.8e-3, rel=1e-3)


def test_ripple_ignores_slow_drift():
    # 10 mV over the 20 us run, 0.5 mV a period
    t, v = ripple(amplitude=0.4e-3, drift=500.0)
    assert ripple_pp(t, v, 1.0e6, 2e-6, 18e-6) == pytest.approx(0.8e-3, abs=0.6e-3)
    assert ripple_pp(t, v, 1.0e6, 2e-6, 18e-6) < 10e-3 / 4


def test_ripple_takes_the_largest_period_in_either_order():
    t, v = ripple(amplitude=0.2e-3)
    early = v.copy()
    early[(t > 3.2e-6) & (t < 3.3e-6)] += 1e-3
    late = v.copy()
    late[(t > 15.2e-6) & (t < 15.3e-6)] += 1e-3
    assert ripple_pp(t, early, 1.0e6, 2e-6, 18e-6) == pytest.approx(ripple_pp(t, late, 1.0e6, 2e-6, 18e-6), rel=1e-2)
    assert ripple_pp(t, early, 1.0e6, 2e-6, 18e-6) > 1e-3


def test_ripple_needs_three_periods_inside_the_run():
    t, v = ripple(cycles=20)
    with pytest.raises(MeasureError):
        ripple_pp(t, v, 1.0e6, 17e-6, 19e-6)
    with pytest.raises(MeasureError):
        ripple_pp(t, v, 1.0e6, 15e-6, 25e-6)


def test_ripple_of_garbled_input_fails():
    t, v = ripple()
    v[50] = float("nan")
    with pytest.raises(MeasureError):
        ripple_pp(t, v, 1.0e6, 2e-6, 18e-6)
    with pytest.raises(MeasureError):
        ripple_pp(t[:-1], ripple()[1], 1.0e6, 2e-6, 18e-6)
    with pytest.raises(MeasureError):
        ripple_pp(t, ripple()[1], 0.0, 2e-6, 18e-6)


def test_ripple_needs_enough_points_a_period():
    t, v = ripple(points=4)
    with pytest.raises(MeasureError):
        ripple_pp(t, v, 1.0e6, 2e-6, 18e-6)


# Difference of the two .ac readings

def test_difference_in_either_order():
    assert difference_pct(1.000e6, 1.002e6) == pytest.approx(0.2)
    assert difference_pct(1.002e6, 1.000e6) == pytest.approx(0.2 / 1.002)


def test_difference_is_in_percent_of_the_reference():
    assert difference_pct(2.0e6, 1.0e6) == pytest.approx(50.0)


def test_difference_of_garbled_input_fails():
    with pytest.raises(MeasureError):
        difference_pct(0.0, 1.0e6)
    with pytest.raises(MeasureError):
        difference_pct(1.0e6, float("nan"))
