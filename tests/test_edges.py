import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.edges import crossings, first_crossing, value_at

# Triangle 0 -> 1 V at t = 1 s -> 0 at t = 3 s, sampled every 0.1 s
T = np.linspace(0.0, 3.0, 31)
Y = np.interp(T, [0.0, 1.0, 3.0], [0.0, 1.0, 0.0])


def test_rise_and_fall_are_told_apart():
    np.testing.assert_allclose(crossings(T, Y, 0.25, "rise"), [0.25], rtol=1e-12)
    np.testing.assert_allclose(crossings(T, Y, 0.25, "fall"), [2.5], rtol=1e-12)


def test_interpolates_between_samples():
    np.testing.assert_allclose(crossings(T, Y, 0.37, "rise"), [0.37], rtol=1e-12)
    np.testing.assert_allclose(crossings(T, Y, 0.37, "fall"), [1.0 + 2 * 0.63], rtol=1e-12)


def test_sample_on_level_counts_once():
    t = np.arange(5.0)
    y = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    np.testing.assert_array_equal(crossings(t, y, 0.5, "rise"), [1.0])
    np.testing.assert_array_equal(crossings(t, y, 0.5, "fall"), [3.0])


def test_several_crossings_in_order():
    t = np.arange(9.0)
    y = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0], dtype=float)
    np.testing.assert_allclose(crossings(t, y, 0.5, "rise"), [0.5, 2.5, 4.5, 6.5])
    assert first_crossing(t, y, 0.5, "rise", after=1.0) == 2.5
    assert first_crossing(t, y, 0.5, "fall", after=2.0, before=3.0) is None


def test_no_crossing_is_empty():
    assert crossings(T, Y, 2.0, "rise").size == 0


@pytest.mark.parametrize("edge", ["up", "Rise", "", None])
def test_unknown_edge_fails(edge):
    with pytest.raises(MeasureError, match="rise or fall"):
        crossings(T, Y, 0.5, edge)


def test_bad_waveforms_fail():
    with pytest.raises(MeasureError):
        crossings(T, Y[:-1], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings(T[::-1], Y, 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings(T, np.where(T > 1, np.nan, Y), 0.5, "rise")


def test_value_at():
    assert value_at(T, Y, 0.42) == pytest.approx(0.42, rel=1e-12)
    assert value_at(T, Y, 2.0) == pytest.approx(0.5, rel=1e-12)
    np.testing.assert_allclose(value_at(T, Y, [0.5, 2.5]), [0.5, 0.25])


def test_value_outside_record_fails():
    with pytest.raises(MeasureError, match="outside the record"):
        value_at(T, Y, 3.5)
    with pytest.raises(MeasureError, match="outside the record"):
        value_at(T, Y, -0.1)
