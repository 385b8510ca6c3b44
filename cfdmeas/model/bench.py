import argparse
import json
import re
from pathlib import Path

import numpy as np

from cfdmeas import MeasureError
from cfdmeas.channel import RUN_ORDER, STEPS
from cfdmeas.cli import environment, supply_voltage
from cfdmeas.model.fit import RECORD, STAGE_RECORD, fit_channel
from cfdmeas.model.runs import (CHANNEL_COLUMNS, FIRST, OSDI, SPACING, Simulator, channel_edges, fit_amplitudes,
                                model_cards, pulse_source, step_amplitudes)
from cfdmeas.report import emit
from cfdmeas.table import read_table


# CHANNEL DECK

def held_channel(text):
    """cfd_channel with its logic left out and the code nets brought out as ports."""
    lines = []
    found = {"subckt": 0, "logic": 0, "ends": 0}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "cfd_channel"]:
            if words[2:] != ["IN", "VBL", "OUT", "CLK", "TEST", "KEEP", "TRIM5", "TRIM4", "TRIM3", "TRIM2",
                             "TRIM1", "TRIM0", "SDO", "VDDA", "VSSA", "VDDD", "VSSD", "SGND"]:
                raise MeasureError("cfd_channel has other ports than IN VBL OUT CLK TEST KEEP TRIM5..0 SDO "
                                   "VDDA VSSA VDDD VSSD SGND")
            line = (".subckt cfd_channel_held IN VBL OUT TEST CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ "
                    "VDDA VSSA VDDD VSSD SGND")
            found["subckt"] += 1
        elif words and words[0].lower() == "xlogic":
            found["logic"] += 1
            continue
        elif words[:1] == [".ends"]:
            line = ".ends cfd_channel_held"
            found["ends"] += 1
        lines.append(line)
    if found != {"subckt": 1, "logic": 1, "ends": 1}:
        raise MeasureError("spice/cfd_channel.spice does not hold one cfd_channel with one xlogic instance")
    return "\n".join(lines) + "\n"


# NETLIST SOURCES

DRAWN = ("cfd_ladder", "cfd_divider", "cfd_zcc_pre")


EXTRACTED = re.compile(r"^\*\s*(\w+), extracted\b")


def cell_sources(text):
    """Each cell of the netlist as 'layout' or 'schematic', from the comments that signoff writes."""
    extracted = set()
    sources = {}
    for line in text.splitlines():
        match = EXTRACTED.match(line)
        if match:
            extracted.add(match.group(1))
        elif line.lower().startswith(".subckt"):
            name = line.split()[1]
            sources[name] = "layout" if name in extracted else "schematic"
    return sources


def netlist_label(sources):
    if not sources:
        raise MeasureError("the netlist holds no cells")
    extracted = [name for name in sources if sources[name] == "layout"]
    if not extracted:
        return "schematic of every block"
    if len(extracted) == len(sources):
        return "extracted layout of every block"
    names = ", ".join(extracted[:-1]) + " and " + extracted[-1] if len(extracted) > 1 else extracted[0]
    return f"extracted layout of {names}, schematic of the other blocks"


# AGREEMENT

def largest_difference(model, transistors):
    """Largest |model - transistors| over the steps and the step where it falls."""
    if len(model) != len(transistors) or not model:
        raise MeasureError("model and transistors give different numbers of steps")
    if any(value is None for value in list(model) + list(transistors)):
        raise MeasureError("an edge is missing in the model or in the transistors")
    differences = np.asarray(model, dtype=float) - np.asarray(transistors, dtype=float)
    worst = int(np.argmax(np.abs(differences)))
    return float(abs(differences[worst])), worst, differences


def by_step(values):
    """Values in run order, returned in step order k = 0 to 8."""
    return [values[RUN_ORDER.index(k)] for k in range(STEPS)]


# FIGURES

def figure(name, value, scale, source, reason="not measured"):
    emit(name, value, scale, reason=reason)
    print(f"# {name}: {source}", flush=True)


def print_parameters(parameters, source):
    for card, values in parameters.items():
        block = card.replace("_fit", "").replace("cfd_", "")
        for key in sorted(values):
            value = values[key]
            if key.startswith("tau") or key.startswith("feed"):
                name, scale = f"{block}_{key}_ns", 1e9
            elif key.startswith("c_"):
                name, scale = f"{block}_{key}_pf", 1e12
            elif key.startswith("r_"):
                name, scale = f"{block}_{key}_ohm", 1
            elif key == "vos":
                name, scale = f"{block}_{key}_uv", 1e6
            elif key in ("lsb", "wadj_step", "threshold", "hysteresis") and block != "delay":
                name, scale = f"{block}_{key}_mv", 1e3
            elif key.startswith("vlim"):
                name, scale = f"{block}_{key}_mv", 1e3
            else:
                name, scale = f"{block}_{key}", 1
            figure(f"fit_{name}", value, scale, source)


# BENCH

def channel_run(simulator, name, body, amplitudes, extra="", columns=CHANNEL_COLUMNS, **options):
    order = [amplitudes[k] for k in RUN_ORDER]
    tstop = FIRST + len(order) * SPACING
    folder = simulator.run(name, body, extra=extra + pulse_source(order) + f".param tstop={tstop:.9g}\n", **options)
    return read_table(folder / "channel.dat", columns)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.model")
    parser.parse_args(argv)
    root = Path.cwd()
    if not (root / "spice" / "cfd_channel.spice").is_file():
        raise MeasureError(f"{root} is not the project root")
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    corner = environment("SIGNOFF_CORNER")
    vdd = supply_voltage()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    for name in OSDI:
        if not (root / "build" / "model" / f"{name}.osdi").is_file():
            raise MeasureError(f"build/model/{name}.osdi is missing (make model)")
    sources = cell_sources(netlist.read_text())
    for cell in DRAWN:
        if cell not in sources:
            raise MeasureError(f"the netlist holds no {cell}")
    transistors = netlist_label(sources)
    simulator = Simulator(root, folder, header, netlist)

    # BLOCK RUNS
    held = folder / "cfd_channel_held.spice"
    held.write_text(held_channel((root / "spice" / "cfd_channel.spice").read_text()))
    ramps = read_table(simulator.run("ramps", "bench/model_ramps.spice") / "ramps.dat",
                       ["source", "pin", "vbl", "frac", "del", "zc", "arm"] + STAGE_RECORD)
    delay = read_table(simulator.run("delay", "bench/model_delay.spice") / "delay.dat",
                       ["test", "arm", "zc", "zcd", "out", "armd", "node"])
    # Both channel runs are in normal operation, with WADJ high, where the comparator idles
    # off its test-mode balance by the adjustment's step
    pulses = channel_run(simulator, "pulses", "bench/model_transistors.spice", fit_amplitudes(),
                         extra=f".include {held}\n.param adjust=1\n", columns=RECORD + STAGE_RECORD)

    # FIT
    parameters, errors, extras = fit_channel(pulses, ramps, delay, vdd)
    cards = folder / "model_cards.spice"
    cards.write_text(model_cards(parameters))

    # TRANSISTORS AND MODEL ON THE NINE STEPS
    measured = channel_run(simulator, "channel", "bench/model_transistors.spice", step_amplitudes(),
                           extra=f".include {held}\n.param adjust=1\n")
    modelled = channel_run(simulator, "model", "bench/model_channel.spice", step_amplitudes(),
                           extra=f".param vdd={vdd:.6g}\n.include {cards}\n",
                           osdi=[root / "build" / "model" / f"{name}.osdi" for name in OSDI], transistors=False)
    report(measured, modelled, parameters, errors, extras, vdd, transistors)

    # The long records read the fit from here, so it is written only once the bench has run through
    (folder / "model_parameters.json").write_text(json.dumps(
        {"corner": corner, "vdd": vdd, "transistors": transistors, "parameters": parameters}, indent=1))
    return 0


def report(measured, modelled, parameters, errors, extras, vdd, transistors):
    timing_tr, rows_tr = channel_edges(measured, vdd)
    timing_model, rows_model = channel_edges(modelled, vdd)
    both = f"model against transistors ({transistors})"

    # AGREEMENT
    for name, key in (("error_ps", "out"), ("zc_error_ps", "zc")):
        try:
            worst, _, differences = largest_difference([row[key] for row in rows_model], [row[key] for row in rows_tr])
        except MeasureError as error:
            figure(name, None, 1, both, reason=str(error))
            continue
        figure(name, worst, 1e12, both)
        if key == "out":
            for k, difference in enumerate(by_step(list(differences))):
                figure(f"edge_difference_k{k}_ps", difference, 1e12, both)

    # OWN FIGURES
    for label, timing, rows, source in (("model", timing_model, rows_model, "model"),
                                        ("transistor", timing_tr, rows_tr, f"transistors ({transistors})")):
        figure(f"{label}_pulse_errors", timing.errors, 1, source)
        figure(f"{label}_walk_ps", timing.walk, 1e12, source, reason="an edge is missing")
        smallest = rows[RUN_ORDER.index(0)]
        figure(f"{label}_crossing_ns", smallest["crossing"], 1e9, source, reason="no crossing at 5 mV")
        figure(f"{label}_arm_lead_ns", smallest["lead"], 1e9, source, reason="ZCD or ARM_D missing at 5 mV")
        for k, row in enumerate(by_step(rows)):
            figure(f"{label}_delay_k{k}_ns", row["out"], 1e9, source, reason="no OUT rise")

    # FITTED PARAMETERS
    fitted = f"fit to block runs of the transistors ({transistors})"
    print_parameters(parameters, fitted)
    figure("fit_zcc_time_scale", extras["zcc_scale"], 1, fitted)
    figure("fit_arm_time_scale", extras["arm_scale"], 1, fitted)
    # Which fitted parameters, the time scales among them, ended on their bound (cfdmeas.model.bounds)
    ended = extras["ledger"].on_bound()
    for name, side, value, low, high, rule in ended:
        print(f"# on its {side} bound: {name} = {value:.6g} within {low:.6g} to {high:.6g} (rule {rule})", flush=True)
    figure("fit_on_bound_count", len(ended), 1, fitted)
    # A fall that the transistors and the model both lack is NaN and is no residual
    for name, values in errors.items():
        values = np.abs(np.asarray(values, dtype=float))
        figure(f"fit_{name}_residual_ps", float(np.nanmax(values)) if np.any(np.isfinite(values)) else None,
               1e12, fitted, reason="no edge to compare")
