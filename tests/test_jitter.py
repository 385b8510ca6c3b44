import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.jitter import jitter_ps, slope_at

# 0.2 mV/ns up from 0.6 V for 5 ns, then 0.5 mV/ns down
T = np.arange(0.0, 10e-9, 10e-12)
Y = 0.6 + np.interp(T, [0.0, 5e-9, 7e-9], [0.0, 1e-3, 0.0])


def test_slope_on_each_edge():
    assert slope_at(T, Y, 0.6005, "rise", 0.5e-9) == pytest.approx(0.2e-3 / 1e-9, rel=1e-9)
    assert slope_at(T, Y, 0.6005, "fall", 0.5e-9) == pytest.approx(-0.5e-3 / 1e-9, rel=1e-9)


def test_slope_with_noise_is_a_fit():
    noise = np.random.default_rng(7).normal(0.0, 2e-6, T.size)
    assert slope_at(T, Y + noise, 0.6005, "rise", 2e-9) == pytest.approx(2e5, rel=0.02)


def test_slope_needs_crossing_and_samples():
    with pytest.raises(MeasureError, match="never crosses"):
        slope_at(T, Y, 0.7, "rise", 1e-9)
    with pytest.raises(MeasureError, match="three samples"):
        slope_at(T, Y, 0.6005, "rise", 5e-12)


def test_jitter_is_sigma_over_slope():
    assert jitter_ps(50e-6, 0.2e-3 / 1e-9) == pytest.approx(250.0, rel=1e-12)
    assert jitter_ps(50e-6, -0.5e-3 / 1e-9) == pytest.approx(100.0, rel=1e-12)


@pytest.mark.parametrize("sigma, slope", [(50e-6, 0.0), (50e-6, np.nan), (50e-6, np.inf), (-1e-6, 2e5), (np.nan, 2e5)])
def test_bad_jitter_inputs_fail(sigma, slope):
    with pytest.raises(MeasureError):
        jitter_ps(sigma, slope)
