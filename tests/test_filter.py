"""The loop-filter sizing: a designed filter crosses over where it was asked to, with the margin of its zero and pole."""
import math

import pytest

from tilehop.model import filter as loopfilter


def test_crossover_and_margin_are_the_asked_ones():
    parts = loopfilter.design(60e-6, 5e9, 24, 10e6, b=4)
    fc, pm = loopfilter.crossover(60e-6, 5e9, 24, **parts)
    assert fc == pytest.approx(10e6, rel=1e-3)
    assert pm == pytest.approx(math.degrees(math.atan(4) - math.atan(0.25)), abs=0.05)


def test_values_of_the_plan():
    # The plan's example: 60 uA, Kvco/N about 210 MHz/V, 10 MHz: about 5 kohm, 13 pF, 0.8 pF.
    parts = loopfilter.design(60e-6, 5e9, 24, 10e6)
    assert parts["r1"] == pytest.approx(5.36e3, rel=0.01)
    assert parts["c1"] == pytest.approx(11.87e-12, rel=0.01)
    assert parts["c2"] == pytest.approx(0.79e-12, rel=0.01)


def test_twice_the_gain_crosses_higher():
    parts = loopfilter.design(60e-6, 5e9, 24, 10e6)
    low, _ = loopfilter.crossover(60e-6, 5e9, 24, **parts)
    high, _ = loopfilter.crossover(120e-6, 5e9, 24, **parts)
    assert 1.6 < high / low < 2.4


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loopfilter.crossover(1e-15, 1.0, 24, 1.0, 1e-3, 1e-4)
