import argparse
from dataclasses import dataclass

import numpy as np

from cfdmeas import MeasureError
from cfdmeas.cli import data_file, run, seconds, seconds_pair, supply_voltage
from cfdmeas.edges import (as_waveform, crossings, first_crossing, first_settled, lobe_crossing, settled_crossings,
                            settled_side)
from cfdmeas import edges
from cfdmeas.report import emit
from cfdmeas.table import read_table

SPACING = 200e-9
RUN_ORDER = (0, 8, 1, 7, 2, 6, 3, 5, 4)  # amplitude index k of each pulse in turn
STEPS = len(RUN_ORDER)
SMALLEST = RUN_ORDER.index(0)


def amplitude_mv(k):
    return 5.0 * 10 ** (k / 4)


def pulse_starts(first, spacing=SPACING):
    return [first + number * spacing for number in range(STEPS)]


@dataclass
class PulseTiming:
    errors: int
    edge_counts: list  # OUT rises in each pulse window, in run order
    baseline_edges: int
    delays: list  # first OUT rise after each start (s), None without one
    walk: float | None  # largest deviation of the delay from its mean (s)


def check_windows(t, starts, spacing):
    if spacing <= 0:
        raise MeasureError("pulse spacing must be positive")
    # Rounding slack, so that a window may close exactly where the next opens or the record ends
    slack = 1e-9 * spacing
    if np.any(np.diff(starts) < spacing - slack):
        raise MeasureError("pulse windows overlap")
    end = starts[-1] + spacing
    if t[0] > starts[0] or t[-1] < end - slack:
        raise MeasureError(f"record {t[0]:.6g} to {t[-1]:.6g} s does not reach the last window end {end:.6g} s")


def pulse_timing(t, out, threshold, starts, baseline, spacing=SPACING):
    t, out = as_waveform(t, out)
    starts = list(starts)
    check_windows(t, starts, spacing)
    quiet_from, quiet_to = baseline
    if not quiet_from < quiet_to:
        raise MeasureError("baseline window is empty")
    if quiet_to > starts[0]:
        raise MeasureError("baseline window runs into the first pulse")
    if quiet_from < t[0]:
        raise MeasureError("baseline window starts before the record")

    rises = crossings(t, out, threshold, "rise")
    baseline_edges = int(np.count_nonzero((rises >= quiet_from) & (rises < quiet_to)))

    edge_counts = []
    delays = []
    for start in starts:
        inside = rises[(rises >= start) & (rises < start + spacing)]
        edge_counts.append(int(inside.size))
        delays.append(float(inside[0] - start) if inside.size else None)
    errors = baseline_edges + sum(count != 1 for count in edge_counts)

    walk = None
    if all(count == 1 for count in edge_counts):
        spread = np.array(delays)
        walk = float(np.max(np.abs(spread - spread.mean())))
    return PulseTiming(errors, edge_counts, baseline_edges, delays, walk)


def crossing_time(t, frac, delayed, start, spacing=SPACING):
    t, frac = as_waveform(t, frac)
    t, delayed = as_waveform(t, delayed)
    shaped = frac - delayed
    check_windows(t, [start], spacing)

    # The switching of ZC, ZCD, ARM_D and OUT kicks FRAC - DEL through the supplies by more
    # than the 5 mV lobe's depth, so neither its minimum nor its first crossing is the pulse's
    when = lobe_crossing(t, shaped, start, start + spacing)
    return None if when is None else when - start


def lobe_depth(t, frac, delayed, start, spacing=SPACING):
    """Depth of the negative lobe of FRAC - DEL below its value at the start, up to the lobe's
    own crossing; None without that crossing."""
    t, frac = as_waveform(t, frac)
    t, delayed = as_waveform(t, delayed)
    shaped = frac - delayed
    check_windows(t, [start], spacing)
    return edges.lobe_depth(t, shaped, start, start + spacing)


# ZC, ZCD, ARM_D and ARMS are read by their edges held for LOGIC_HOLD, so a supply glitch is no
# edge. OUT is the product's output, and every one of its rises counts.

def arm_lead(t, zcd, armd, threshold, start, spacing=SPACING):
    t, zcd = as_waveform(t, zcd)
    check_windows(t, [start], spacing)
    zcd_rise = first_settled(t, zcd, threshold, "rise", after=start, before=start + spacing)
    armd_rise = first_settled(t, armd, threshold, "rise", after=start, before=start + spacing)
    if zcd_rise is None or armd_rise is None:
        return None
    return zcd_rise - armd_rise


def armd_hold(t, zcd, armd, threshold, start, spacing=SPACING):
    """ARM_D still high when ZCD rises: time from ZCD's first rise to ARM_D's next fall, or
    to the window's end if ARM_D stays high; negative by the time ARM_D has been low when
    ZCD rises, so the latch's set meets a cleared arming decision."""
    t, zcd = as_waveform(t, zcd)
    t, armd = as_waveform(t, armd)
    check_windows(t, [start], spacing)
    end = start + spacing
    zcd_rise = first_settled(t, zcd, threshold, "rise", after=start, before=end)
    if zcd_rise is None:
        return None
    if settled_side(t, armd, threshold, zcd_rise):
        fall = first_settled(t, armd, threshold, "fall", after=zcd_rise, before=end)
        return (end if fall is None else fall) - zcd_rise
    falls = settled_crossings(t, armd, threshold, "fall")
    falls = falls[(falls >= start) & (falls < zcd_rise)]
    return -(zcd_rise - (float(falls[-1]) if falls.size else start))


def zcd_delay(t, zc, zcd, threshold, start, spacing=SPACING):
    """The fixed delay seen in a window: first ZCD rise less the last ZC rise before it."""
    t, zc = as_waveform(t, zc)
    t, zcd = as_waveform(t, zcd)
    check_windows(t, [start], spacing)
    zcd_rise = first_settled(t, zcd, threshold, "rise", after=start, before=start + spacing)
    if zcd_rise is None:
        return None
    rises = settled_crossings(t, zc, threshold, "rise")
    rises = rises[(rises >= start) & (rises < zcd_rise)]
    return zcd_rise - float(rises[-1]) if rises.size else None


def lobe_time(t, zc, out, threshold, start, spacing=SPACING):
    """How long ZC is low before the rise that times OUT; 0 if it never fell after the start."""
    t, zc = as_waveform(t, zc)
    check_windows(t, [start], spacing)
    out_rise = first_crossing(t, out, threshold, "rise", after=start, before=start + spacing)
    if out_rise is None:
        return None
    rises = settled_crossings(t, zc, threshold, "rise")
    rises = rises[(rises >= start) & (rises <= out_rise)]
    if not rises.size:
        return 0.0
    timing_rise = float(rises[-1])
    falls = settled_crossings(t, zc, threshold, "fall")
    falls = falls[falls < timing_rise]
    low_from = max(float(falls[-1]), start) if falls.size else start
    return timing_rise - low_from


def pin_fraction(t, pin, start, amplitude, spacing=SPACING):
    """Deepest IN - VBL in the window over the source's step."""
    if not amplitude > 0:
        raise MeasureError("pulse amplitude must be positive")
    t, pin = as_waveform(t, pin)
    check_windows(t, [start], spacing)
    window = (t >= start) & (t < start + spacing)
    return float(-pin[window].min()) / amplitude


def walk_reason(timing):
    for window, count in enumerate(timing.edge_counts):
        if count != 1:
            k = RUN_ORDER[window]
            return f"{count} OUT rises after the {amplitude_mv(k):.3g} mV pulse"
    return "no walk"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.channel")
    parser.add_argument("--first", type=seconds, required=True, help="start of the first pulse (s)")
    parser.add_argument("--baseline", type=seconds_pair, required=True, help="steady baseline window T1,T2 (s)")
    parser.add_argument("--spacing", type=seconds, default=SPACING, help="pulse spacing (s)")
    args = parser.parse_args(argv)
    spacing = args.spacing

    threshold = supply_voltage() / 2
    data = read_table(data_file("channel"), ["out", "zc", "zcd", "armd", "frac", "del", "pin", "arms"])
    t = data["time"]
    starts = pulse_starts(args.first, spacing)

    # PULSE WINDOWS
    timing = pulse_timing(t, data["out"], threshold, starts, args.baseline, spacing)
    emit("pulse_errors", timing.errors)
    emit("walk_ps", timing.walk, 1e12, reason=walk_reason(timing))
    for k in range(STEPS):
        window = RUN_ORDER.index(k)
        emit(f"delay_k{k}_ns", timing.delays[window], 1e9,
             reason=f"no OUT rise after the {amplitude_mv(k):.3g} mV pulse")

    # SMALLEST PULSE
    start = starts[SMALLEST]
    emit("crossing_ns", crossing_time(t, data["frac"], data["del"], start, spacing), 1e9,
         reason="FRAC - DEL has no rising zero crossing held for 1 ns after a negative lobe")
    emit("lobe_mv", lobe_depth(t, data["frac"], data["del"], start, spacing), 1e3,
         reason="FRAC - DEL has no rising zero crossing held for 1 ns after a negative lobe")
    emit("arm_lead_ns", arm_lead(t, data["zcd"], data["armd"], threshold, start, spacing), 1e9,
         reason="ZCD or ARM_D does not rise after the 5 mV pulse")
    # The latch sets only while ARM_D and the held arming ARMS are both high
    armed = np.minimum(data["armd"], data["arms"])
    emit("armd_hold_ns", armd_hold(t, data["zcd"], armed, threshold, start, spacing), 1e9,
         reason="ZCD does not rise after the 5 mV pulse")
    emit("delta_ns", zcd_delay(t, data["zc"], data["zcd"], threshold, start, spacing), 1e9,
         reason="ZCD does not rise after a ZC rise in the 5 mV window")
    emit("lobe_ns", lobe_time(t, data["zc"], data["out"], threshold, start, spacing), 1e9,
         reason="OUT does not rise after the 5 mV pulse")
    emit("pin_fraction", pin_fraction(t, data["pin"], start, amplitude_mv(0) * 1e-3, spacing))
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.channel"))
