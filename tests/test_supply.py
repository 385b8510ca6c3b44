import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.supply import mean_over

T = np.arange(0.0, 4e-6, 7e-9)


def test_mean_of_a_line():
    y = 3e-3 + 500.0 * T
    t1, t2 = 1.0005e-6, 3.0013e-6
    assert mean_over(T, y, t1, t2) == pytest.approx(3e-3 + 500.0 * (t1 + t2) / 2, rel=1e-12)


def test_mean_is_time_weighted():
    t = np.array([0.0, 0.999e-6, 1.001e-6, 1.5e-6, 4e-6])
    y = np.array([1e-3, 1e-3, 3e-3, 3e-3, 3e-3])
    assert mean_over(t, y, 0.5e-6, 2.5e-6) == pytest.approx(2.5e-3, rel=1e-12)
    assert mean_over(t, y, 0.0, 1e-6) == pytest.approx(1e-3 + 2e-3 * 0.25e-3, rel=1e-9)


def test_window_outside_record_fails():
    y = np.ones_like(T)
    with pytest.raises(MeasureError, match="does not span"):
        mean_over(T, y, 1e-6, 5e-6)
    with pytest.raises(MeasureError, match="does not span"):
        mean_over(T, y, -1e-6, 1e-6)
    with pytest.raises(MeasureError, match="empty"):
        mean_over(T, y, 2e-6, 1e-6)
