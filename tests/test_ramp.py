import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.ramp import level_at_edge

VDD = 1.8


def comparator_on_ramp(threshold=2.5e-3, release=2.0e-3, peak=10e-3, rate=5e3):
    """A 5 mV/us triangle and an output that switches over 0.1 mV around each level."""
    t = np.arange(0.0, 2 * peak / rate, 1e-9)
    x = np.minimum(rate * t, 2 * peak - rate * t)
    rising = t < peak / rate
    level = np.where(rising, threshold, release)
    y = VDD * np.clip((x - level) / 0.1e-3 + 0.5, 0.0, 1.0)
    return t, x, y


def test_threshold_and_release():
    t, x, y = comparator_on_ramp()
    assert level_at_edge(t, x, y, VDD / 2, "rise") == pytest.approx(2.5e-3, abs=1e-9)
    assert level_at_edge(t, x, y, VDD / 2, "fall") == pytest.approx(2.0e-3, abs=1e-9)


def test_inverted_output_swaps_the_edges():
    t, x, y = comparator_on_ramp(threshold=3.0e-3, release=1.5e-3)
    assert level_at_edge(t, x, VDD - y, VDD / 2, "fall") == pytest.approx(3.0e-3, abs=1e-9)
    assert level_at_edge(t, x, VDD - y, VDD / 2, "rise") == pytest.approx(1.5e-3, abs=1e-9)


def test_negative_offset():
    t, x, y = comparator_on_ramp()
    x = x - 5e-3
    assert level_at_edge(t, x, y, VDD / 2, "rise") == pytest.approx(-2.5e-3, abs=1e-9)


def test_output_that_never_switches_fails():
    t, x, y = comparator_on_ramp(threshold=20e-3, release=19e-3)
    with pytest.raises(MeasureError, match="never crosses"):
        level_at_edge(t, x, y, VDD / 2, "rise")
