import numpy as np

from cfdmeas import MeasureError

EDGES = ("rise", "fall")


def as_waveform(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("time and signal must be one-dimensional and of equal length")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, y


def crossings(t, y, level, edge):
    if edge not in EDGES:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    if not np.isfinite(level):
        raise MeasureError("crossing level is not finite")
    t, y = as_waveform(t, y)

    # A sample exactly at the level counts as below it, so a touch from below is no crossing
    above = y > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def first_crossing(t, y, level, edge, after=None, before=None):
    times = crossings(t, y, level, edge)
    if after is not None:
        times = times[times >= after]
    if before is not None:
        times = times[times < before]
    return float(times[0]) if times.size else None


def value_at(t, y, when):
    t, y = as_waveform(t, y)
    when = np.asarray(when, dtype=float)
    if not np.all(np.isfinite(when)) or np.any(when < t[0]) or np.any(when > t[-1]):
        raise MeasureError(f"time outside the record {t[0]:.6g} to {t[-1]:.6g} s")
    result = np.interp(when, t, y)
    return float(result) if result.ndim == 0 else result
