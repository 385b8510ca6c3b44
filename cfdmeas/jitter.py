import math

import numpy as np
from scipy.stats import linregress

from cfdmeas import MeasureError
from cfdmeas.edges import as_waveform, first_crossing


def slope_at(t, y, level, edge, span):
    t, y = as_waveform(t, y)
    if not (math.isfinite(span) and span > 0):
        raise MeasureError("fit span must be positive")
    when = first_crossing(t, y, level, edge)
    if when is None:
        raise MeasureError(f"signal never crosses {level:.6g} on a {edge}")
    return slope_near(t, y, when, span)


def slope_near(t, y, when, span):
    """Slope of a line fitted to y within span of when."""
    t, y = as_waveform(t, y)
    if not (math.isfinite(span) and span > 0):
        raise MeasureError("fit span must be positive")
    near = np.abs(t - when) <= span
    if np.count_nonzero(near) < 3:
        raise MeasureError("fewer than three samples within the fit span")
    return float(linregress(t[near] - when, y[near]).slope)


def jitter_ps(sigma_v, slope_v_per_s):
    if not (math.isfinite(sigma_v) and sigma_v >= 0):
        raise MeasureError("noise sigma must be finite and not negative")
    if not (math.isfinite(slope_v_per_s) and slope_v_per_s != 0):
        raise MeasureError("slope must be finite and non-zero")
    return sigma_v / abs(slope_v_per_s) * 1e12
