"""Write the results tables of README.md and doc/datasheet.md from one whole signoff run."""
import argparse
import csv
import fnmatch
import json
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lumped_plots import lobe_depth, shaped_pulse  # noqa: E402
from plots import figures  # noqa: E402

from cfdmeas import MeasureError  # noqa: E402
from cfdmeas.walkcurve import curve, read_delays  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = re.compile(r"^<!-- results\.py: (\S+) -->$")
END = "<!-- results.py: end -->"
SAMPLE = re.compile(r"\bsample (\d+)\b")
CORNER = re.compile(r"\w+")
DRAWN = ["cfd_ladder", "cfd_divider", "cfd_lumped", "cfd_zcc_pre", "cfd_arm_pre", "cfd_trimdac", "cfd_gain", "cfd_d2s",
         "cfd_arm_gain", "cfd_arm_d2s", "cfd_delay", "cfd_latch", "cfd_testsw", "cfd_bias", "cfd_decap", "cfd_core",
         "cfd_channel", "cfd_logic"]


class ResultsError(Exception):
    pass


# ROWS OF THE TABLES
# (configuration, row, label); a row's limits, unit and statistic come from its configuration
SPECIFICATION = [
    ("cfd", "function", "pulse errors, sweep 5 to 500 mV and steady baseline"),
    ("cfd", "walk", "time walk, nine steps, code found at 27 °C and 1.8 V"),
    ("cfd", "jitter", "rms jitter at 5 mV, σv/K from .noise (estimate)"),
    ("cfd", "offset", "input offset before trim, 30 seeds"),
    ("cfd_zcc_pre", "offset_pre", "first-stage offset alone, 30 seeds"),
    ("cfd", "residual", "residual offset after the search at 27 °C and 1.8 V, 20 seeds"),
    ("cfd_trimdac", "dac_step", "DAC step error, 20 seeds"),
    ("cfd", "arming", "arming threshold in pulse terms, 20 seeds"),
    ("cfd_arm_pre", "arming_pre", "arming preamplifier threshold alone, 20 seeds"),
    ("cfd_gain", "function_gain", "pulse errors with the drawn gain stage alone"),
    ("cfd_d2s", "function_d2s", "pulse errors with the drawn d2s stage alone"),
    ("cfd_arm_gain", "arming_gain", "arming threshold with the drawn arming gain stage alone, 20 seeds"),
    ("cfd_arm_d2s", "arming_d2s", "arming threshold with the drawn arming d2s stage alone, 20 seeds"),
    ("cfd_delay", "function_delay", "pulse errors with the drawn fixed delay alone"),
    ("cfd_latch", "function_latch", "pulse errors with the drawn latch alone"),
    ("cfd_testsw", "function_testsw", "pulse errors after the search through the drawn test switches alone"),
    ("cfd_core", "function_core", "pulse errors with the analog core drawn as one macro"),
    ("cfd_bias", "startup_bias", "start-up of the drawn bias alone, ramps of 100 ns and 10 µs"),
    ("cfd", "supply", "supply current at a steady baseline"),
    ("cfd", "startup", "bias start-up, ramps of 100 ns and 10 µs"),
    ("cfd", "model", "model against transistors, OUT edge over the nine steps"),
    ("cfd", "logic_bench", "logic bench failures, noiseless cases"),
    ("cfd", "logic_reset", "unknown outputs after reset, Icarus"),
    ("cfd", "flow_routed", "routing violations of cfd_trim"),
    ("cfd", "slack_slow", "worst slack, slow corner, 5 % derate"),
    ("cfd", "slack_fast", "worst slack, fast corner, 5 % derate"),
    ("cfd_ladder", "no_supply", "supply current of the ladder"),
    ("cfd_divider", "no_supply", "supply current of the divider"),
    ("cfd_lumped", "no_supply", "supply current of the lumped shaper"),
    ("cfd_lumped_channel", "function", "lumped shaper's channel, pulse errors"),
    ("cfd_lumped_channel", "walk", "lumped shaper's channel, time walk, code found at 27 °C and 1.8 V"),
    ("cfd_lumped_channel", "jitter", "lumped shaper's channel, rms jitter at 5 mV"),
    ("cfd", "walk_stretch", "time walk within 150 ps, code found at 27 °C and 1.8 V (stretch)"),
    ("cfd", "jitter_stretch", "rms jitter within 150 ps (stretch)"),
]

PROJECT = [
    ("cfd", "seeds_function", "pulse errors, 20 seeds"),
    ("cfd", "seeds_walk", "walk, code found at 27 °C and 1.8 V, worst seed"),
    ("cfd", "seeds_arm_lead", "arming lead at 5 mV, worst seed"),
    ("cfd", "seeds_lobe", "ZC low before the 5 mV crossing, worst seed"),
    ("cfd", "residual_corners", "residual at the corner, code found at 27 °C and 1.8 V, walk adjustment included"),
    ("cfd", "drift", "drift of the fused code from 27 °C and 1.8 V"),
    ("cfd", "dispersion", "walk of the nominal chip, code found at 27 °C and 1.8 V (dispersion)"),
    ("cfd", "gain_flat", "stage gains against their tt values, nominal chip"),
    ("cfd", "wadj_step", "walk-adjustment step, nominal chip"),
    ("cfd", "search_bias", "search bias at code 32, nominal chip"),
    ("cfd", "step_corners", "code step against 27 °C and 1.8 V, nominal chip"),
    ("cfd", "arming_corners", "arming threshold in pulse terms, every seed"),
    ("cfd", "arming_sigma", "arming threshold sigma in pulse terms"),
    ("cfd", "release", "arming release below the baseline, worst seed"),
    ("cfd", "startup_tail", "start-up of the tails' constant-gm reference"),
    ("cfd", "startup_gain", "start-up of the gain stages' constant-gm reference"),
    ("cfd", "bias_line", "reference's unit current at 1.67 V against 1.71 V, flavour cases 0 to 4"),
    ("cfd", "function_noise", "pulse errors with seeded noise at the comparator input, at its .noise level"),
    ("cfd", "noise_level", "rms of that noise at rest over its .noise level"),
    ("cfd", "model_error_corners", "model against transistors, OUT edge over the nine steps, at ss_cold and ff_hot"),
    ("cfd", "model_pulse_errors", "model's pulse errors over the nine steps"),
    ("cfd", "model_arm_lead", "model's arming lead at 5 mV, nominal chip"),
    ("cfd", "arm_edge_threshold", "arming threshold at the −3σ and +3σ edges, nominal chip"),
    ("cfd", "arm_edge_release", "release at the −3σ and +3σ edges"),
    ("cfd", "arm_edge_function", "pulse errors at the −3σ and +3σ edges"),
    ("cfd", "arm_edge_lead", "arming lead at 5 mV at the −3σ and +3σ edges"),
    ("cfd", "arm_edge_armd", "ARM_D still high after ZCD at 5 mV, −3σ and +3σ edges"),
    ("cfd", "arm_edge_walk", "walk at the −3σ and +3σ edges, code found at 27 °C and 1.8 V"),
    ("cfd", "flavour_threshold", "arming threshold, nominal chip, flavour cases 1 to 4"),
    ("cfd", "flavour_release", "arming release, flavour cases 1 to 4"),
    ("cfd", "flavour_step", "code step at 27 °C and 1.8 V, flavour cases 1 to 4"),
    ("cfd", "flavour_step_corner", "code step at the corner, flavour cases 1 to 4"),
    ("cfd", "flavour_span_low", "code 0 against code 32 at 27 °C and 1.8 V, flavour cases 1 to 4"),
    ("cfd", "flavour_span_high", "code 63 against code 32 at 27 °C and 1.8 V, flavour cases 1 to 4"),
    ("cfd", "flavour_span_low_corner", "code 0 against code 32 at the corner, flavour cases 1 to 4"),
    ("cfd", "flavour_span_high_corner", "code 63 against code 32 at the corner, flavour cases 1 to 4"),
    ("cfd", "flavour_gain", "stage gains against their tt values, flavour cases 1 to 4"),
    ("cfd", "flavour_function", "pulse errors, code 32 held, flavour cases 1 to 4"),
    ("cfd", "flavour_lead", "arming lead at 5 mV, code 32 held, flavour cases 1 to 4"),
    ("cfd", "flavour_walk", "walk of the nominal chip, code 32 held, flavour cases 1 to 4"),
    ("cfd", "keep_kept", "calibration mode, code found at the corner, 10 seeds: kept code less the code shifted out"),
    ("cfd", "keep_function", "calibration mode, code found at the corner, 10 seeds: pulse errors"),
    ("cfd", "keep_walk", "calibration mode, code found at the corner, 10 seeds: walk, worst seed"),
    ("cfd", "keep_arm_lead", "calibration mode, code found at the corner, 10 seeds: arming lead at 5 mV, worst seed"),
    ("cfd", "keep_residual", "calibration mode, code found at the corner, 10 seeds: residual there"),
    ("cfd", "keep_pulse_code", "calibration mode: kept code after a 50 mV pulse on bit 5's sample, less the quiet code"),
    ("cfd", "array_function", "four nominal channels on shared supply bonds: pulse errors"),
    ("cfd", "crosstalk", "four nominal channels on shared supply bonds: shift of a 5 mV edge by three 500 mV neighbours at five offsets, against two references"),
    ("cfd", "logic_noise", "seeded noisy chips within 0.094 mV after the search"),
    ("cfd", "noisy_search_bench", "self-checking failures of the search on those chips"),
    ("cfd", "arm_lead", "arming lead at 5 mV, nominal chip (stretch)"),
    ("cfd", "crossing", "crossing of FRAC − DEL at 5 mV (stretch)"),
    ("cfd", "threshold_corners", "arming threshold, nominal chip (stretch)"),
    ("cfd_trimdac", "dac_step_corners", "DAC step error at every corner, 20 seeds"),
    ("cfd_arm_pre", "arming_pre_corners", "arming preamplifier threshold at every corner, 20 seeds"),
    ("cfd_arm_pre", "arming_pre_sigma", "arming preamplifier threshold sigma"),
    ("cfd_arm_pre", "arming_pre_release", "arming preamplifier release"),
    ("cfd_decap", "decap_capacitance", "decoupling cell's capacitance at 10 MHz"),
    ("cfd_decap", "decap_resistance", "decoupling cell's series resistance at 300 MHz"),
    ("cfd", "flow_clock_gate", "flops of cfd_trim clocked outside the clock gate"),
    ("cfd_channel", "function_channel", "the channel's layout: pulse errors"),
    ("cfd_channel", "walk_channel", "the channel's layout: walk, code found at 27 °C and 1.8 V"),
    ("cfd_channel", "code_channel", "the channel's layout: code found"),
    ("cfd_logic", "idle_current", "routed logic alone, TEST low, CLK at 10 MHz: mean supply current"),
    ("cfd_delay", "delay_push", "fixed delay alone: ZCD's shift for a 10 mV, 1 ns supply dip"),
]

# Digits and display unit of a figure: (unit shown, scale, decimals)
UNITS = {
    "ps": ("ps", 1.0, 0), "ns": ("ns", 1.0, 2), "us": ("µs", 1.0, 2), "mA": ("mA", 1.0, 2),
    "%": ("%", 1.0, 1), "LSB": ("LSB", 1.0, 3), "nA": ("nA", 1.0, 3), "uA": ("µA", 1.0, 3), "uV": ("µV", 1.0, 1),
    "mV/ns": ("mV/ns", 1.0, 3), "pF": ("pF", 1.0, 1), "ohm": ("Ω", 1.0, 2), None: ("", 1.0, 0),
}
DIGITS = {
    "residual": 3, "residual_corners": 3, "drift": 3, "keep_residual": 3, "wadj_step": 4,
    "offset": 2, "offset_pre": 2, "step_corners": 2, "gain_flat": 1, "model": 1, "model_error_corners": 1,
    "arming": 2, "arming_corners": 2, "arming_pre": 2, "arming_pre_corners": 2, "threshold_corners": 2,
    "release": 2, "arming_pre_release": 2, "arm_edge_threshold": 2, "arm_edge_release": 2,
    "noise_level": 3, "flavour_threshold": 2, "flavour_release": 2, "flavour_step": 4, "flavour_step_corner": 4,
    "flavour_span_low": 2, "flavour_span_high": 2, "flavour_span_low_corner": 2, "flavour_span_high_corner": 2,
}
DISPLAY = {"search_bias": ("µV", 1e3, 4)}


# READING A RUN

def read_values(run, config):
    path = run / config / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise ResultsError(f"{path}: unreadable record {record}") from None
            corner = CORNER.match(record["where"])
            if not corner:
                raise ResultsError(f"{path}: record with no corner {record}")
            sample = SAMPLE.search(record["where"])
            values.setdefault(record["row"], []).append({
                "corner": corner[0], "where": record["where"], "value": value,
                "sample": int(sample[1]) if sample else None, "netlist": record["netlist"]})
    return values


def read_rows(config):
    rows = {}
    files = [ROOT / "signoff" / f"{config}.toml"]
    included = tomllib.loads(files[0].read_text()).get("include")
    if included:
        files.append(ROOT / included)
    for path in files:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_pending():
    keys = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def verdict(run, config):
    path = run / config / "report.json"
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    return json.loads(path.read_text())


def printed(folder):
    if not folder.is_dir():
        raise ResultsError(f"{folder}: no such folder")
    return figures(folder)


def need(found, name, folder):
    if name not in found:
        raise ResultsError(f"{folder}: no figure {name}")
    return found[name]


# FORMATTING

def number(value, decimals, signed=False):
    text = f"{value:+.{decimals}f}" if signed else f"{value:.{decimals}f}"
    if float(text) == 0:
        text = text.lstrip("+-")
    return text.replace("-", "−")


def display(spec):
    name = spec["name"]
    if name in DISPLAY:
        return DISPLAY[name]
    unit, scale, decimals = UNITS.get(spec.get("unit"), (spec.get("unit", ""), 1.0, 3))
    return unit, scale, DIGITS.get(name, decimals)


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(spec):
    unit, scale, _ = display(spec)
    low, high = spec.get("min"), spec.get("max")

    def fit(value):
        return f"{value * scale:g}".replace("-", "−")

    if spec.get("statistic") == "sigma":
        return with_unit(f"σ ≤ {fit(high)}", unit)
    if low is not None and high is not None:
        if low == -high:
            return with_unit(f"±{fit(high)}", unit)
        return with_unit(f"{fit(low)} to {fit(high)}", unit)
    if high == 0 and not unit:
        return "0"
    if high is not None:
        return with_unit(f"≤ {fit(high)}", unit)
    if low is not None:
        return with_unit(f"≥ {fit(low)}", unit)
    return "none"


def within(spec, value):
    low, high = spec.get("min"), spec.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def cell(spec, entries):
    """One corner's figure: the value, the values of each point, the sigma, the spread or the worst seed."""
    if not entries:
        return ""
    unit, scale, decimals = display(spec)
    values = [entry["value"] for entry in entries]
    two_sided = spec.get("min") is not None and spec.get("max") is not None
    signed = two_sided and spec["min"] < 0 < spec["max"]
    if spec.get("statistic") == "sigma":
        if len(values) != 1:
            raise ResultsError(f"row {spec['name']} has {len(values)} sigmas at one corner")
        return with_unit(f"σ {number(values[0] * scale, decimals)}", unit)
    if entries[0]["sample"] is None:
        return with_unit(", ".join(number(v * scale, decimals, signed) for v in values), unit)
    if two_sided:
        low, high = min(values), max(values)
        return with_unit(f"{number(low * scale, decimals, signed)} to {number(high * scale, decimals, signed)}", unit)
    worst = max(entries, key=lambda entry: entry["value"]) if spec.get("min") is None else \
        min(entries, key=lambda entry: entry["value"])
    text = with_unit(number(worst["value"] * scale, decimals), unit)
    return text if not unit else f"{text} (seed {worst['sample']})"


def status(config, spec, entries, pending):
    key = f"{config}:spec:{spec['name']}"
    if any(fnmatch.fnmatchcase(key, pattern) or fnmatch.fnmatchcase(f"{config}:spec", pattern) for pattern in pending):
        state = "pending"
    else:
        state = "met" if all(within(spec, entry["value"]) for entry in entries) else "missed"
    return f"stretch, {state}" if spec.get("stretch") else state


CHANNELS = ("cfd", "cfd_lumped_channel")
COMMAND_BENCHES = ("logic", "noisy_search", "flow")
# benches that hold one block on its own pins: its leaves' extractions with the macro's wires on its nets
BLOCK_BENCHES = ("offset", "arming", "step", "interval", "wadj", "gains", "startup", "bias_line")


def source(config, spec, entries):
    """Where the figure comes from, from signoff's own netlist label: the channel configurations
    name every leaf's merged extraction and cfd's the core macro's netlist, which signoff labels
    "configured", and a drawn cell's own configuration holds that cell's extraction alone."""
    labels = sorted({entry["netlist"] for entry in entries})
    bench = spec["figure"].split(".")[0]
    if labels == ["configured"] and config == "cfd" and bench in BLOCK_BENCHES:
        return "extracted leaves, macro wires"
    if labels == ["configured"] and config == "cfd" and bench == "model":
        return "extracted macro, model"
    if labels == ["configured"] and config == "cfd" and bench not in COMMAND_BENCHES:
        return "extracted macro"
    if config == "cfd_core" and labels in (["configured"], ["layout"]):
        return "cfd_core macro extracted"
    if labels == ["configured"] and config in CHANNELS and bench not in COMMAND_BENCHES:
        return "extracted leaves, estimated wires"
    if config == "cfd_channel" and labels in (["configured"], ["layout"]):
        return "channel macro extracted, logic as transistors"
    if labels == ["layout"] and config in DRAWN:
        return f"{config} extracted" + (", other leaves schematic" if bench in ("channel", "arming") else "")
    return ", ".join(labels)


# TABLES

def row_table(run, rows, pending):
    configs = {config for config, _, _ in rows}
    values = {config: read_values(run, config) for config in configs}
    specs = {config: read_rows(config) for config in configs}
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |", "|---|---|---|---|---|---|---|"]
    for config, name, label in rows:
        if name not in specs[config]:
            raise ResultsError(f"signoff/{config}.toml has no row {name}")
        spec = specs[config][name]
        entries = values[config].get(name)
        if not entries and status(config, spec, [], pending) != "pending":
            raise ResultsError(f"{run / config}: no value of row {name}")
        if not entries:
            lines.append(f"| {label} | {limit_text(spec)} | no value | no value | no value | none | pending |")
            continue
        corners = [cell(spec, [entry for entry in entries if entry["corner"] == corner]) for corner in CORNERS]
        lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(corners)
                     + f" | {source(config, spec, entries)} | {status(config, spec, entries, pending)} |")
    return lines


def layout_table(run):
    lines = ["| Cell | Area | DRC | LVS | LEF | Verdict |", "|---|---|---|---|---|---|"]
    for config in DRAWN:
        report = verdict(run, config)
        checks = report["checks"]
        states = []
        for check in ("drc", "lvs", "lef"):
            if check not in checks:
                raise ResultsError(f"{run / config}/report.json: no {check} check")
            states.append("clean" if checks[check]["status"] == "pass" else checks[check]["status"])
        area = need(report["figures"], f"{config}.area_um2", run / config)
        lines.append(f"| {config} | {area:,.0f} µm² | " + " | ".join(states) + f" | SIGNOFF {report['verdict']} |")
    return lines


def walk_table(run):
    path = run / "cfd" / "spec" / "channel" / "tt" / "post.log"
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    try:
        rows = curve(read_delays(path.read_text()))
    except MeasureError as error:
        raise ResultsError(f"{path}: {error}") from None
    mean = sum(delay for _, delay, _ in rows) / len(rows)
    amplitudes = [f"{amplitude:.3g}" for amplitude, _, _ in rows]
    amplitudes[0] += " mV"
    amplitudes[-1] += " mV"
    return [f"The mean delay is {mean:.3f} ns.", "",
            "| Amplitude | " + " | ".join(amplitudes) + " |",
            "|---|" + "---|" * len(rows),
            "| delay (ns) | " + " | ".join(f"{delay:.3f}" for _, delay, _ in rows) + " |",
            "| walk (ps) | " + " | ".join(number(walk, 0, True) for _, _, walk in rows) + " |"]


CHANNEL = [
    ("walk_ps", "walk over the nine steps", "ps", 1.0, 0),
    ("crossing_ns", "crossing of FRAC − DEL after the start of the 5 mV pulse", "ns", 1.0, 2),
    ("lobe_ns", "ZC low before the 5 mV crossing", "ns", 1.0, 2),
    ("arm_lead_ns", "arming lead at 5 mV, ZCD after ARM_D", "ns", 1.0, 2),
    ("armd_hold_ns", "ARM_D still high after ZCD at 5 mV", "ns", 1.0, 2),
    ("delta_ns", "fixed delay Δ", "ns", 1.0, 2),
    ("pin_fraction", "fraction at the comparator's pins", "", 1.0, 3),
    ("code", "code found by the search at 27 °C and 1.8 V", "", 1.0, 0),
]


def channel_table(run):
    lines = ["| Figure | tt | ss_cold | ff_hot |", "|---|---|---|---|"]
    folders = {corner: run / "cfd" / "spec" / "channel" / corner for corner in CORNERS}
    found = {corner: printed(folder) for corner, folder in folders.items()}
    for name, label, unit, scale, decimals in CHANNEL:
        values = [with_unit(number(need(found[c], name, folders[c]) * scale, decimals), unit) for c in CORNERS]
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    return lines


def shaper_table(run):
    """The ladder against the lumped shaper: the channel bench, the jitter bench and the drawn areas."""
    shapers = {"ladder": "cfd", "lumped": "cfd_lumped_channel"}
    figures = [("jitter_ps", "jitter at 5 mV", "ps", 1.0, 0, "jitter"),
               ("sigma_uv", "σv at the crossing", "µV", 1.0, 1, "jitter"),
               ("slope_mv_ns", "slope at 5 mV", "mV/ns", 1.0, 3, "jitter"),
               ("walk_ps", "walk, code found at 27 °C and 1.8 V", "ps", 1.0, 0, "channel"),
               ("crossing_ns", "crossing at 5 mV", "ns", 1.0, 3, "channel"),
               ("lobe", "negative lobe at 5 mV", "mV", 1e3, 3, "channel")]
    lines = ["| Figure | Shaper | tt | ss_cold | ff_hot |", "|---|---|---|---|---|"]
    for name, label, unit, scale, decimals, bench in figures:
        for index, (shaper, config) in enumerate(shapers.items()):
            values = []
            for corner in CORNERS:
                folder = run / config / "spec" / bench / corner
                if name == "lobe":
                    value = lobe_depth(*shaped_pulse(folder))
                else:
                    value = need(printed(folder), name, folder)
                values.append(with_unit(number(value * scale, decimals), unit))
            lines.append(f"| {label if index == 0 else ''} | {shaper} | " + " | ".join(values) + " |")
    areas = {}
    for shaper, cell_name in (("ladder", "cfd_ladder"), ("lumped", "cfd_lumped"), ("divider", "cfd_divider")):
        areas[shaper] = need(verdict(run, cell_name)["figures"], f"{cell_name}.area_um2", run / cell_name)
    for shaper in ("ladder", "lumped"):
        lines.append(f"| {'drawn area with the divider' if shaper == 'ladder' else ''} | {shaper} | "
                     f"{areas[shaper] + areas['divider']:,.0f} µm² | | |")
    return lines


TABLES = {
    "specification": lambda run, pending: row_table(run, SPECIFICATION, pending),
    "project": lambda run, pending: row_table(run, PROJECT, pending),
    "layout": lambda run, pending: layout_table(run),
    "walk": lambda run, pending: walk_table(run),
    "channel": lambda run, pending: channel_table(run),
    "shapers": lambda run, pending: shaper_table(run),
}


# WRITING

def fill(text, run, name, pending):
    """Every block between a begin marker and the end marker, written anew from the run."""
    lines = text.splitlines()
    out = []
    index = 0
    while index < len(lines):
        match = BEGIN.match(lines[index])
        out.append(lines[index])
        index += 1
        if not match:
            continue
        table = match[1]
        if table not in TABLES:
            raise ResultsError(f"unknown table {table}")
        while index < len(lines) and lines[index] != END:
            index += 1
        if index == len(lines):
            raise ResultsError(f"table {table} has no end marker")
        out += ["", f"Generated by doc/results.py from {name}; edit the script, not the table.", ""]
        out += TABLES[table](run, pending)
        out += [""]
        out.append(END)
        index += 1
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/results.py")
    parser.add_argument("--run", required=True, help="the build/signoff folder of a whole signoff run")
    parser.add_argument("--name", required=True, help="the run, as the tables name it")
    parser.add_argument("files", nargs="*", default=["README.md", "doc/datasheet.md"])
    args = parser.parse_args(argv)
    pending = read_pending()
    try:
        written = {path: fill((ROOT / path).read_text(), Path(args.run), args.name, pending) for path in args.files}
    except (ResultsError, OSError) as error:
        print(f"doc/results.py: {error}", file=sys.stderr)
        return 1
    for path, text in written.items():
        (ROOT / path).write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
