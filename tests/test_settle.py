import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.settle import reference_value, settle_time

TARGET = 20e-6
TAU = 1e-6
T = np.arange(0.0, 20e-6, 1e-9)


def exponential(target=TARGET, start=0.0):
    return target * (1 - np.exp(-np.clip(T - start, 0.0, None) / TAU))


def excursion(peak):
    """Reaches the target at 1 us, leaves it from 5 to 6 us through the given peak."""
    return np.interp(T, [0.0, 1e-6, 5e-6, 5.5e-6, 6e-6], [0.0, TARGET, TARGET, peak, TARGET])


def test_exponential_settling():
    assert settle_time(T, exponential(), 0.0, TARGET) == pytest.approx(TAU * np.log(50), rel=1e-4)
    assert settle_time(T, exponential(), 0.0, TARGET, tolerance=0.01) == pytest.approx(TAU * np.log(100), rel=1e-4)


def test_time_counts_from_start():
    y = exponential(start=2e-6)
    assert settle_time(T, y, 2e-6, TARGET) == pytest.approx(TAU * np.log(50), rel=1e-4)
    assert settle_time(T, y, 3e-6, TARGET) == pytest.approx(TAU * np.log(50) - 1e-6, rel=1e-4)


def test_negative_target():
    assert settle_time(T, -exponential(), 0.0, -TARGET) == pytest.approx(TAU * np.log(50), rel=1e-4)


@pytest.mark.parametrize("peak", [1.1 * TARGET, 0.9 * TARGET])
def test_late_excursion_above_or_below(peak):
    assert settle_time(T, excursion(peak), 0.0, TARGET) == pytest.approx(5.9e-6, abs=1e-12)


def test_excursion_inside_band_is_ignored():
    expected = 1e-6 * 0.98
    assert settle_time(T, excursion(1.01 * TARGET), 0.0, TARGET) == pytest.approx(expected, abs=1e-12)


def test_settled_at_start_is_zero():
    assert settle_time(T, excursion(TARGET), 7e-6, TARGET) == 0.0


def test_never_near_target_has_no_value():
    assert settle_time(T, 0.5 * exponential(), 0.0, TARGET) is None


def test_not_settled_at_end_has_no_value():
    y = np.interp(T, [0.0, 1e-6, 19e-6], [0.0, TARGET, 0.9 * TARGET])
    assert settle_time(T, y, 0.0, TARGET) is None


def test_bad_arguments_fail():
    with pytest.raises(MeasureError):
        settle_time(T, exponential(), 0.0, 0.0)
    with pytest.raises(MeasureError):
        settle_time(T, exponential(), 25e-6, TARGET)
    with pytest.raises(MeasureError):
        settle_time(T, exponential(), 0.0, TARGET, tolerance=0.3)


# FORCED-START REFERENCE
def test_reference_is_the_final_value():
    assert reference_value(T, exponential()) == pytest.approx(TARGET, rel=1e-6)
    assert reference_value(T, -exponential()) == pytest.approx(-TARGET, rel=1e-6)


def test_reference_that_still_moves_fails():
    with pytest.raises(MeasureError, match="not steady"):
        reference_value(T, np.interp(T, [0.0, 20e-6], [10e-6, 20e-6]))


def test_reference_without_current_fails():
    with pytest.raises(MeasureError, match="no current"):
        reference_value(T, np.full_like(T, 1e-9))


def test_reference_on_a_short_record_fails():
    with pytest.raises(MeasureError, match="shorter"):
        reference_value(T[:500], exponential()[:500])
