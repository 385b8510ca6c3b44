import math
import re
import subprocess
from pathlib import Path

import numpy as np

from cfdmeas import MeasureError
from cfdmeas.channel import STEPS, amplitude_mv, arm_lead, crossing_time, pulse_timing
from cfdmeas.edges import settled_crossings

FIRST = 0.3e-6      # first pulse of a channel run, 0.2 us after TEST clears the latch
SPACING = 100e-9
BASELINE = (0.15e-6, 0.29e-6)
ARM_WINDOW = SPACING - 5e-9  # arming edges are looked for within one pulse window


def fit_amplitudes():
    """Half a step between the nine steps, and half a step below the smallest (V)."""
    return [5e-3 * 10 ** ((2 * k - 1) / 8) for k in range(STEPS)]


def step_amplitudes():
    return [amplitude_mv(k) * 1e-3 for k in range(STEPS)]


def starts(count, first=FIRST, spacing=SPACING):
    return [first + number * spacing for number in range(count)]


# STIMULI

def pulse_source(amplitudes, first=FIRST, spacing=SPACING, baseline=0.6, node="pulse"):
    """PWL source of the bench pulse: linear to -A in 5 ns and back in 15 ns."""
    if not amplitudes:
        raise MeasureError("no pulse amplitudes")
    points = [(0.0, baseline)]
    for start, amplitude in zip(starts(len(amplitudes), first, spacing), amplitudes):
        if not (math.isfinite(amplitude) and amplitude > 0):
            raise MeasureError(f"pulse amplitude must be positive: {amplitude!r}")
        points += [(start, baseline), (start + 5e-9, baseline - amplitude), (start + 20e-9, baseline)]
    pairs = [f"{time:.9g} {value:.9g}" for time, value in points]
    lines = [f"Vpulse {node} 0 pwl("]
    for number in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[number:number + 6]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def source_waveform(t, amplitudes, first=FIRST, spacing=SPACING, baseline=0.6):
    wave = np.full_like(np.asarray(t, dtype=float), baseline)
    for start, amplitude in zip(starts(len(amplitudes), first, spacing), amplitudes):
        wave -= np.interp(t - start, [0.0, 5e-9, 20e-9], [0.0, amplitude, 0.0], left=0.0, right=0.0)
    return wave


# NGSPICE

class Simulator:
    def __init__(self, root, folder, header=None, netlist=None):
        self.root = Path(root)
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist

    def run(self, name, body, extra="", osdi=(), transistors=True):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
            f"setcs sourcepath = ( $sourcepath '{self.root}' )\n")
        lines = [f"lightpulse-cfd model bench: {name}"]
        if osdi:
            lines += [".control"] + [f"pre_osdi {Path(path).resolve()}" for path in osdi] + [".endc"]
        if transistors:
            lines += [f".include {self.header}", f".include {self.netlist}"]
        lines += [extra.rstrip("\n"), f".include {self.root / body}", ".end"]
        (folder / "run.sp").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        failed = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
                  or "simulation(s) aborted" in line or "Transient solution failed" in line]
        if result.returncode != 0 or failed:
            reason = failed[0].strip() if failed else f"exit status {result.returncode}"
            raise MeasureError(f"ngspice run {name} failed: {reason} (see {folder / 'run.log'})")
        return folder


# MODEL CARDS

CARDS = {
    "cfd_ladder_fit": "cfd_ladder_model",
    "cfd_divider_fit": "cfd_divider_model",
    "cfd_zcc_fit": "cfd_zcc_model",
    "cfd_arm_fit": "cfd_arm_model",
    "cfd_delay_fit": "cfd_delay_model",
    "cfd_latch_fit": "cfd_latch_model",
}


def model_cards(parameters):
    """SPICE .model lines for the fitted parameters, one card a block."""
    lines = []
    for card, module in CARDS.items():
        values = parameters.get(card)
        if not values:
            raise MeasureError(f"no fitted parameters for {card}")
        lines.append(f".model {card} {module}")
        for key in sorted(values):
            value = values[key]
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise MeasureError(f"{card}.{key} is not a finite number")
            lines.append(f"+ {key}={value:.9g}")
    return "\n".join(lines) + "\n"


# CHANNEL RUNS

OSDI = ("cfd_ladder", "cfd_divider", "cfd_zcc", "cfd_arm", "cfd_delay", "cfd_latch")
CHANNEL_COLUMNS = ["out", "zc", "zcd", "armd", "frac", "del", "pin", "vbl"]


def channel_edges(data, vdd, count=STEPS, first=FIRST, spacing=SPACING):
    """Per pulse in run order: OUT delay, timing ZC edge, crossing of FRAC - DEL and arming lead (s)."""
    t = data["time"]
    pulse_starts = starts(count, first, spacing)
    timing = pulse_timing(t, data["out"], 0.5 * vdd, pulse_starts, BASELINE, spacing)
    rises = settled_crossings(t, data["zc"], 0.5 * vdd, "rise")
    rows = []
    for start, delay in zip(pulse_starts, timing.delays):
        row = {"out": delay, "zc": None, "crossing": None, "lead": None}
        if delay is not None:
            before = rises[(rises >= start) & (rises <= start + delay)]
            row["zc"] = float(before[-1] - start) if before.size else None
        row["crossing"] = crossing_time(t, data["frac"], data["del"], start, spacing)
        row["lead"] = arm_lead(t, data["zcd"], data["armd"], 0.5 * vdd, start, spacing)
        rows.append(row)
    return timing, rows
