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


# EDGES THAT BELONG TO A PULSE OR A RAMP
# The package's supply bounce puts spikes of a few mV on FRAC - DEL and can put glitches on the
# logic nodes, at every switching of the channel's own blocks, so the readings below skip them.

# The package's supply ring has a period of about 0.45 ns, so its glitches are shorter than
# this. Every logic pulse that a row reads is longer than 0.5 ns (ZC's lobe row), and a real
# pulse shorter than the hold reads as no pulse, which still fails that row.
LOGIC_HOLD = 0.3e-9

# The positive part of FRAC - DEL lasts over 15 ns at 5 mV, and the ring after a kick crosses
# zero every 0.2 to 0.35 ns, so a crossing held for 1 ns is the pulse's own. The negative
# lobe before it lasts 2 to 4 ns, and ZC's fall cuts it with a kick no earlier than 1.4 ns.
SHAPED_HOLD = 1e-9
LOBE_HOLD = 0.5e-9

# A ramp's trend is fitted over 30 ns that end 5 ns before the edge, because the comparator's
# later stages switch and kick their input from about 2 ns before the output's edge
TREND_SPAN = 30e-9
TREND_GUARD = 5e-9


def settled_edges(t, y, level, hold=LOGIC_HOLD):
    """Times and directions (True for a rise) of the crossings after which y stays on the new
    side for hold, each one a change of the side that y last held for hold; a glitch shorter
    than hold is no edge."""
    if not (np.isfinite(hold) and hold >= 0):
        raise MeasureError("hold time must be finite and not negative")
    t, y = as_waveform(t, y)
    rises = crossings(t, y, level, "rise")
    falls = crossings(t, y, level, "fall")
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times, kind="stable")
    times, rising = times[order], rising[order]

    # Crossings alternate, so a crossing is held when the next one comes hold later or never
    held = np.diff(np.append(times, np.inf)) >= hold
    high = bool(y[0] > level)
    found, ups = [], []
    for when, up in zip(times[held], rising[held]):
        if up != high:
            high = up
            found.append(when)
            ups.append(up)
    return np.array(found, dtype=float), np.array(ups, dtype=bool)


def settled_crossings(t, y, level, edge, hold=LOGIC_HOLD):
    """The rises or the falls among settled_edges."""
    if edge not in EDGES:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    times, rising = settled_edges(t, y, level, hold)
    return times[rising == (edge == "rise")]


def first_settled(t, y, level, edge, after=None, before=None, hold=LOGIC_HOLD):
    times = settled_crossings(t, y, level, edge, hold)
    if after is not None:
        times = times[times >= after]
    if before is not None:
        times = times[times < before]
    return float(times[0]) if times.size else None


def settled_side(t, y, level, when, hold=LOGIC_HOLD):
    """True when y last settled above level at or before when."""
    t, y = as_waveform(t, y)
    times, rising = settled_edges(t, y, level, hold)
    before = times <= when
    if not np.any(before):
        return bool(y[0] > level)
    return bool(rising[before][-1])


def lobe_crossing(t, shaped, start, stop, hold=SHAPED_HOLD, lobe=LOBE_HOLD):
    """Rising zero crossing of FRAC - DEL that ends a pulse's negative lobe.

    The first rise in [start, stop) after which the signal stays positive for hold, and before
    which it stayed negative for lobe at a stretch after the start. A spike of any size that
    is shorter than hold is passed over, whichever side it swings to.
    """
    t, shaped = as_waveform(t, shaped)
    rises = crossings(t, shaped, 0.0, "rise")
    falls = crossings(t, shaped, 0.0, "fall")
    negative_from = start if value_at(t, shaped, start) <= 0 else None
    lobe_seen = False
    for rise in rises[(rises > start) & (rises < stop)]:
        earlier = falls[(falls >= start) & (falls < rise)]
        if earlier.size:
            negative_from = float(earlier[-1])
        if negative_from is not None and rise - negative_from >= lobe:
            lobe_seen = lobe_seen or bool(np.any(shaped[(t > negative_from) & (t < rise)] < 0))
        later = falls[falls > rise]
        if lobe_seen and (not later.size or later[0] - rise >= hold):
            return float(rise)
    return None


def lobe_depth(t, shaped, start, stop):
    """How far FRAC - DEL falls below its value at start before the lobe's own crossing in
    [start, stop); None without that crossing."""
    t, shaped = as_waveform(t, shaped)
    when = lobe_crossing(t, shaped, start, stop)
    if when is None:
        return None
    inside = (t > start) & (t < when)
    low = min(shaped[inside].min(initial=np.inf), value_at(t, shaped, when))
    return value_at(t, shaped, start) - low


def trend_at(t, x, when, span=TREND_SPAN, guard=TREND_GUARD):
    """Value and slope at when of a line fitted to x over span, ending guard before when."""
    t, x = as_waveform(t, x)
    inside = (t >= when - guard - span) & (t <= when - guard)

    # ngspice steps a slow ramp by up to 20 ns, so a sparse record gives its last three samples
    if np.count_nonzero(inside) < 3:
        inside = np.flatnonzero(t <= when - guard)[-3:]
    times, values = t[inside], x[inside]

    # A turn of the ramp within the span would bend the line, so the fit starts at the
    # input's last extreme, which is the span's first sample on a straight ramp
    if times.size >= 3:
        recent = values[times >= times[-1] - (times[-1] - times[0]) / 3]
        if recent.size < 2:
            recent = values[-2:]
        turn = int(np.argmin(values) if recent[-1] >= recent[0] else np.argmax(values))
        times, values = times[turn:], values[turn:]
    if times.size < 3:
        raise MeasureError(f"fewer than three samples of one ramp in the {span * 1e9:g} ns before {when:.6g} s "
                           "to fit its trend")
    slope, offset = np.polyfit((times - when) / span, values, 1)
    return float(offset), float(slope / span)
