import argparse
import csv
import json
import math
import re
from pathlib import Path

import numpy as np

from cfdmeas import MeasureError
from cfdmeas.jitter import jitter_ps, slope_at
from cfdmeas.model.runs import (CHANNEL_COLUMNS, FIRST, OSDI, SPACING, Simulator, channel_edges, model_cards,
                                pulse_source, starts)
from cfdmeas.table import read_table


# FILES

def read_fit(folder):
    folder = Path(folder)
    path = folder / "model_parameters.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (run the model bench first)")
    try:
        fit = json.loads(path.read_text())
        vdd = float(fit["vdd"])
        corner = str(fit["corner"])
        parameters = fit["parameters"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"{path}: supply is not a positive number")
    return corner, vdd, model_cards(parameters)


def walk_rows(data, amplitudes, vdd):
    """One row an amplitude: delay, crossing, comparator delay, arming lead and slope at the crossing."""
    timing, rows = channel_edges(data, vdd, len(amplitudes))
    if timing.errors:
        reason = f"{timing.errors} pulse errors in the model run"
        raise MeasureError(reason)
    shaped = data["frac"] - data["del"]
    records = []
    mean = float(np.mean([row["out"] for row in rows]))
    for start, amplitude, row in zip(starts(len(amplitudes)), amplitudes, rows):
        if row["crossing"] is None or row["lead"] is None or row["zc"] is None:
            raise MeasureError(f"an edge is missing at {amplitude * 1e3:.4g} mV")
        window = (data["time"] >= start + row["crossing"] - 1e-9) & (data["time"] < start + row["crossing"] + 1e-9)
        slope = slope_at(data["time"][window], shaped[window], 0.0, "rise", 0.1e-9)
        records.append({"amplitude_mv": amplitude * 1e3, "delay_ns": row["out"] * 1e9,
                        "walk_ps": (row["out"] - mean) * 1e12, "crossing_ns": row["crossing"] * 1e9,
                        "comparator_ns": (row["zc"] - row["crossing"]) * 1e9, "arm_lead_ns": row["lead"] * 1e9,
                        "slope_mv_ns": slope * 1e-6})
    return records


def write_csv(path, records, note):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=list(records[0]))
        writer.writeheader()
        for record in records:
            writer.writerow({key: f"{value:.6g}" for key, value in record.items()})


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    table = {}
    for column in columns:
        try:
            table[column] = np.array([float(row[column]) for row in rows])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: column {column} is missing or not a number") from None
        if not np.all(np.isfinite(table[column])):
            raise MeasureError(f"{path}: column {column} holds NaN or infinite values")
    return table


# WALK

def walk(argv):
    parser = argparse.ArgumentParser(prog="cfdmeas.model walk")
    parser.add_argument("--fit", required=True, help="run folder of the model bench at the corner")
    parser.add_argument("--csv", required=True, help="walk curve to write")
    parser.add_argument("--points", type=int, default=200)
    parser.add_argument("--low", type=float, default=5.0, help="smallest amplitude (mV)")
    parser.add_argument("--high", type=float, default=500.0, help="largest amplitude (mV)")
    args = parser.parse_args(argv)
    if not (args.points >= 2 and 0 < args.low < args.high):
        raise MeasureError("need two or more points and 0 < low < high")
    corner, vdd, cards = read_fit(args.fit)
    root = Path.cwd()
    folder = Path(args.csv).with_suffix("")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_cards.spice").write_text(cards)
    amplitudes = list(np.geomspace(args.low, args.high, args.points) * 1e-3)
    tstop = FIRST + len(amplitudes) * SPACING
    simulator = Simulator(root, folder)
    run_folder = simulator.run("walk", "bench/model_channel.spice",
                               extra=f".param vdd={vdd:.6g}\n.include {(folder / 'model_cards.spice').resolve()}\n"
                               + pulse_source(amplitudes) + f".param tstop={tstop:.9g}\n",
                               osdi=[root / "build" / "model" / f"{name}.osdi" for name in OSDI],
                               transistors=False)
    data = read_table(run_folder / "channel.dat", CHANNEL_COLUMNS)
    records = walk_rows(data, amplitudes, vdd)
    write_csv(args.csv, records, f"Generated by python3 -m cfdmeas.model walk from the model fitted at {corner}")
    walks = np.array([record["walk_ps"] for record in records])
    leads = np.array([record["arm_lead_ns"] for record in records])
    print(f"corner {corner}: {len(records)} amplitudes from {args.low:g} to {args.high:g} mV, model")
    print(f"walk_ps = {np.max(np.abs(walks)):.6g}")
    print(f"walk_span_ps = {np.ptp(walks):.6g}")
    print(f"delay_mean_ns = {np.mean([record['delay_ns'] for record in records]):.6g}")
    print(f"arm_lead_min_ns = {leads.min():.6g}")
    return 0


# JITTER

SIGMA = re.compile(r"^\s*sigma_uv\s*=\s*(\S+)\s*$", re.MULTILINE)


def noise_sigma(text):
    """sigma_uv as the jitter bench prints it, exactly once."""
    found = SIGMA.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the jitter bench log holds {len(found)} sigma_uv lines, not one")
    try:
        sigma = float(found[0])
    except ValueError:
        raise MeasureError(f"unreadable sigma_uv: {found[0]!r}") from None
    if not (math.isfinite(sigma) and sigma > 0):
        raise MeasureError(f"sigma_uv must be positive: {found[0]!r}")
    return sigma * 1e-6


def jitter(argv):
    parser = argparse.ArgumentParser(prog="cfdmeas.model jitter")
    parser.add_argument("--walk", required=True, help="walk curve of the model at the corner")
    parser.add_argument("--noise", required=True, help="log of the jitter bench at the corner")
    parser.add_argument("--csv", required=True, help="jitter estimate to write")
    args = parser.parse_args(argv)
    path = Path(args.noise)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    sigma = noise_sigma(path.read_text())
    table = read_csv(args.walk, ["amplitude_mv", "slope_mv_ns"])
    records = []
    for amplitude, slope in zip(table["amplitude_mv"], table["slope_mv_ns"]):
        records.append({"amplitude_mv": amplitude, "slope_mv_ns": slope, "sigma_uv": sigma * 1e6,
                        "jitter_ps": jitter_ps(sigma, slope * 1e6)})
    write_csv(args.csv, records, "Generated by python3 -m cfdmeas.model jitter: sigma_v of the transistors' "
              ".noise over the model's slope at the crossing, an estimate")
    values = np.array([record["jitter_ps"] for record in records])
    print(f"estimate: sigma_v from .noise of the transistors, slope from the model")
    print(f"sigma_uv = {sigma * 1e6:.6g}")
    print(f"jitter_smallest_ps = {values[np.argmin(table['amplitude_mv'])]:.6g}")
    print(f"jitter_largest_ps = {values[np.argmax(table['amplitude_mv'])]:.6g}")
    return 0
