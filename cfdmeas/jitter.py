import argparse
import math

import numpy as np
from scipy.stats import linregress

from cfdmeas import MeasureError
from cfdmeas.cli import data_file, run, seconds
from cfdmeas.edges import SHAPED_HOLD, as_waveform, crossings, first_crossing, first_settled, lobe_crossing
from cfdmeas.report import emit
from cfdmeas.table import read_table

# The stage is timed over +-5 mV: at ff_hot a +-20 mV secant spans 1 ns of a curving waveform
SHAPED_SPAN = 20e-6
STAGE_SPAN = 5e-3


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


# EDGES AROUND THE PULSE'S OWN CROSSING
# A supply kick during the lobe or after the crossing crosses the slope's levels too, so each
# secant is taken on the rise that brackets the pulse's own crossing of zero.

def bracket(t, y, low, high, when):
    """Last rise through low at or before when and first rise through high at or after it."""
    rises = crossings(t, y, low, "rise")
    rises = rises[rises <= when]
    after = crossings(t, y, high, "rise")
    after = after[after >= when]
    if not (rises.size and after.size):
        return None
    return float(rises[-1]), float(after[0])


def slope_times(t, shaped, stage, start, shaped_span=SHAPED_SPAN, stage_span=STAGE_SPAN):
    """tin1, tin2, tout1 and tout2: FRAC - DEL and then the stage through -span and +span, on
    the rises that bracket the lobe's crossing of FRAC - DEL and the stage's next held rise."""
    t, shaped = as_waveform(t, shaped)
    t, stage = as_waveform(t, stage)
    crossing = lobe_crossing(t, shaped, start, t[-1])
    if crossing is None:
        raise MeasureError("FRAC - DEL has no rising zero crossing held for 1 ns after a negative lobe")
    inside = bracket(t, shaped, -shaped_span, shaped_span, crossing)
    if inside is None:
        raise MeasureError(f"FRAC - DEL does not rise through -{shaped_span * 1e6:g} and +{shaped_span * 1e6:g} uV "
                           f"around its crossing at {crossing:.6g} s")

    # The stage follows FRAC - DEL about 2 ns later and then stays at its limit, so its rise
    # is read with the same 1 ns hold
    stage_crossing = first_settled(t, stage, 0.0, "rise", after=crossing, hold=SHAPED_HOLD)
    if stage_crossing is None:
        raise MeasureError(f"the stage has no rising zero crossing held for 1 ns after {crossing:.6g} s")
    outside = bracket(t, stage, -stage_span, stage_span, stage_crossing)
    if outside is None:
        raise MeasureError(f"the stage does not rise through -{stage_span * 1e3:g} and +{stage_span * 1e3:g} mV "
                           f"around its crossing at {stage_crossing:.6g} s")
    return inside + outside


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.jitter")
    parser.add_argument("--start", type=seconds, required=True, help="start of the 5 mV pulse (s)")
    args = parser.parse_args(argv)

    data = read_table(data_file("jitter"), ["shaped", "stage", "sigma_out"])
    sigma = data["sigma_out"]
    if np.ptp(sigma) > 1e-9 * abs(sigma[0]):
        raise MeasureError("the noise column sigma_out is not constant")
    sigma_out = float(sigma[0])
    tin1, tin2, tout1, tout2 = slope_times(data["time"], data["shaped"], data["stage"], args.start)

    # FIGURES AS THE DECK PRINTED THEM
    slope_in = 2 * SHAPED_SPAN / (tin2 - tin1)
    slope_out = 2 * STAGE_SPAN / (tout2 - tout1)
    for name, value in (("tin1", tin1), ("tin2", tin2), ("tout1", tout1), ("tout2", tout2)):
        emit(name, value)
    emit("jitter_ps", jitter_ps(sigma_out, slope_out))
    emit("sigma_uv", sigma_out * slope_in / slope_out, 1e6)
    emit("slope_mv_ns", slope_in, 1e-6)
    emit("sigma_out_uv", sigma_out, 1e6)
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.jitter"))
