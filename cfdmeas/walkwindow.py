import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from cfdmeas import MeasureError
from cfdmeas.cli import run
from cfdmeas.corelevel import channel_level, channel_on, core_variant

CORNERS = ("tt", "ss_cold", "ff_hot")
STATES = range(12)
WALK_LIMIT = 300.0
CHANNEL = "spice/cfd_channel.spice"
CORE = "build/extracted/cfd_core.merged.spice"
FOLDER = Path("build/walk_window")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STATE_FOLDER = re.compile(r"^(\w+?)_state_([0-9.]+)$")


# CHANNEL LEVEL

def walk_channel(channel, core):
    """cfd_channel as walk_channel on a copy of the core whose DAC takes RND and WADJ apart from
    the logic's, all four as ports of their own."""
    def edit(match):
        words = match[0].split()
        if words.count("RND") != 1 or words.count("WADJ") != 1:
            raise MeasureError("the DAC instance does not take RND and WADJ once each")
        return [" ".join({"RND": "RND_DAC", "WADJ": "WADJ_DAC"}.get(word, word) for word in words)]

    lines = core_variant(core, "walk_core", r"^xzcc_xdac\s.*\scfd_trimdac\s*$", edit, ports=("RND_DAC", "WADJ_DAC"))
    level = channel_level(channel.splitlines(), "cfd_channel", "walk_channel", ("RND", "WADJ", "RND_DAC", "WADJ_DAC"))
    return "\n".join(lines + channel_on(level, "walk_core", nets=("RND_DAC", "WADJ_DAC"))) + "\n"


# STATES

def state_units(state):
    """Code shift, RND and WADJ of a state of bench/walk.sp."""
    if state not in STATES:
        raise MeasureError(f"state {state} is not one of 0 to 11")
    return 1 - state // 4, state // 2 % 2, state % 2


def injected(state, step, wadj_step):
    """Balance moved by a state against normal operation (fused code, RND low, WADJ high).

    One code more lowers the balance by a step, RND raises it by half a step, and WADJ low
    takes the adjustment's own step back out."""
    for name, value in (("step", step), ("wadj_step", wadj_step)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"{name} is not a finite number")
    if not step > 0:
        raise MeasureError("the code step must be positive")
    shift, rnd, wadj = state_units(state)
    return -shift * step + rnd * 0.5 * step + (wadj - 1) * wadj_step


# FIGURES

def figures(text):
    """Every value printed as 'name = number' in a log, by name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found.setdefault(match.group(1), []).append(value)
    return found


def pick(values, name, folder, required=True):
    """The one value of a figure; a figure printed twice with another value is an error, since
    a failed meas keeps its old value."""
    printed = values.get(name, [])
    if not printed:
        if required:
            raise MeasureError(f"{folder} printed no {name}")
        return None
    if len(set(printed)) > 1:
        raise MeasureError(f"{folder} printed {name} twice with different values")
    return printed[0]


def run_figures(folder):
    """Figures of a run: its deck's log and, for a bench with a post script, that script's log."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    if (Path(folder) / "post.log").is_file():
        text += "\n" + (Path(folder) / "post.log").read_text()
    return figures(text)


def one_figure(folder, name):
    return pick(run_figures(folder), name, folder)


# WINDOW

def crossing(low, high, limit=WALK_LIMIT):
    """b where the walk reaches the limit between a passing and a failing point (b, walk).
    A failing point without a walk puts the edge at the passing point."""
    (b_pass, walk_pass), (b_fail, walk_fail) = low, high
    if walk_fail is None:
        return b_pass
    if walk_fail == walk_pass:
        return b_pass
    return b_pass + (limit - walk_pass) * (b_fail - b_pass) / (walk_fail - walk_pass)


def passes(walk, errors, limit=WALK_LIMIT):
    return walk is not None and errors == 0 and abs(walk) <= limit


def window_edges(points, limit=WALK_LIMIT):
    """Lower and upper b at which the walk crosses the limit, from (b, walk, pulse_errors) points,
    each side walked out from the best point. None where the range ends inside the window."""
    if len(points) < 2:
        raise MeasureError("need two or more points")
    points = sorted(points, key=lambda point: point[0])
    for b, walk, errors in points:
        if not math.isfinite(b) or (walk is not None and not math.isfinite(walk)):
            raise MeasureError("a point is not finite")
    good = [index for index, (_, walk, errors) in enumerate(points) if passes(walk, errors, limit)]
    if not good:
        raise MeasureError(f"no point walks within {limit:g} ps")
    best = min(good, key=lambda index: abs(points[index][1]))
    edges = []
    for direction in (-1, 1):
        index, edge = best, None
        while 0 <= index + direction < len(points):
            nxt = index + direction
            if not passes(points[nxt][1], points[nxt][2], limit):
                walk = points[nxt][1] if points[nxt][2] == 0 else None
                edge = crossing(points[index][:2], (points[nxt][0], walk), limit)
                break
            index = nxt
        edges.append(edge)
    return tuple(edges)


def intersection(windows):
    """The b range inside every corner's window; None for a side that some corner leaves open."""
    lows = [low for low, _ in windows.values()]
    highs = [high for _, high in windows.values()]
    low = None if None in lows else max(lows)
    high = None if None in highs else min(highs)
    if low is not None and high is not None and low >= high:
        raise MeasureError(f"the corners' windows do not overlap ({low:.4f} to {high:.4f} mV)")
    return low, high


# RUNS

def signoff(arguments):
    command = ["signoff", "sim", "signoff/cfd.toml"] + arguments
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command)

    # signoff sim exits 1 when a row of these benches is missed (step_corners is pending), so
    # only a worse exit stops here, and a run that printed nothing fails when it is read
    if result.returncode not in (0, 1):
        raise MeasureError(f"signoff sim exited with {result.returncode}")


def corner_folders(spec, bench):
    """Run folders of a bench by corner and state."""
    folders = {}
    root = Path(spec) / bench
    if not root.is_dir():
        raise MeasureError(f"{root}: no such folder")
    for folder in sorted(root.iterdir()):
        match = STATE_FOLDER.match(folder.name)
        if match:
            folders[(match.group(1), int(float(match.group(2))))] = folder
    return folders


def nominal_folder(spec, bench, corner):
    root = Path(spec) / bench
    for name in (corner, f"{corner}_sample_0"):
        if (root / name).is_dir():
            return root / name
    raise MeasureError(f"{root}: no run at {corner}")


def table(spec_reference, spec_walk, corners):
    results = {}
    for corner in corners:
        step = one_figure(nominal_folder(spec_reference, "step", corner), "step_corner_mv")
        wadj_step = one_figure(nominal_folder(spec_reference, "wadj", corner), "wadj_step_mv")
        residual = one_figure(nominal_folder(spec_reference, "trim", corner), "residual_mv")
        folders = corner_folders(spec_walk, "walk_window")
        rows = []
        for state in STATES:
            if (corner, state) not in folders:
                raise MeasureError(f"no walk_window run at {corner} in state {state}")
            folder = folders[(corner, state)]
            values = run_figures(folder)
            shift, rnd, wadj = state_units(state)
            code, fused = pick(values, "code", folder), pick(values, "fused", folder)
            if fused != code + shift:
                raise MeasureError(f"{folder}: code {code:g} shifted by {shift} gave {fused:g}, "
                                   "off the DAC's range")
            for name, level in (("rnd_level", rnd), ("wadj_level", wadj)):
                if abs(pick(values, name, folder) - level) > 0.05:
                    raise MeasureError(f"{folder}: {name} is not {level}")
            rows.append({"b_mv": residual + injected(state, step, wadj_step),
                         "walk_ps": pick(values, "walk_ps", folder, required=False),
                         "lobe_ns": pick(values, "lobe_ns", folder, required=False),
                         "arm_lead_ns": pick(values, "arm_lead_ns", folder, required=False),
                         "pulse_errors": int(pick(values, "pulse_errors", folder)), "state": state})
        rows.sort(key=lambda row: row["b_mv"])
        results[corner] = {"step_mv": step, "wadj_step_mv": wadj_step, "residual_mv": residual, "rows": rows}
    return results


def write_csv(path, rows):
    def text(value):
        return "" if value is None else f"{value:.6g}"
    lines = ["b_mv,walk_ps,lobe_ns,arm_lead_ns"]
    lines += [",".join(text(row[key]) for key in ("b_mv", "walk_ps", "lobe_ns", "arm_lead_ns")) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def edge_text(value, side):
    return f"{value:+.4f} mV" if value is not None else f"beyond the {side} end of the range"


def adjustment_window(results, windows):
    """Range of the adjustment's own step over which a chip trimmed to its balance at 27 C stays
    in every corner's window: each window less the corner's nominal residual without the
    adjustment, which every chip shares."""
    shifted = {}
    for corner, (low, high) in windows.items():
        own = results[corner]["residual_mv"] - results[corner]["wadj_step_mv"]
        shifted[corner] = (None if low is None else low - own, None if high is None else high - own)
    return intersection(shifted)


def report(results, folder):
    windows = {}
    for corner, result in results.items():
        rows = result["rows"]
        write_csv(Path(folder) / f"{corner}.csv", rows)
        print(f"\n{corner}: step {result['step_mv']:.4f} mV, walk adjustment {result['wadj_step_mv']:+.4f} mV, "
              f"nominal residual {result['residual_mv']:+.4f} mV")
        print(f"{'b_mv':>9} {'walk_ps':>8} {'lobe_ns':>8} {'lead_ns':>8} {'errors':>6}")
        for row in rows:
            cells = [f"{row[key]:8.2f}" if row[key] is not None else f"{'-':>8}"
                     for key in ("walk_ps", "lobe_ns", "arm_lead_ns")]
            print(f"{row['b_mv']:+9.4f} {' '.join(cells)} {row['pulse_errors']:6d}")
        low, high = window_edges([(row["b_mv"], row["walk_ps"], row["pulse_errors"]) for row in rows])
        windows[corner] = (low, high)
        print(f"window at {corner}: {edge_text(low, 'lower')} to {edge_text(high, 'upper')}")
    low, high = intersection(windows)
    print(f"\nwindow at every corner: {edge_text(low, 'lower')} to {edge_text(high, 'upper')}")
    if low is not None and high is not None:
        print(f"centre {0.5 * (low + high):+.4f} mV, width {high - low:.4f} mV")

    # The rounding spreads a trimmed chip over half a step either side of its adjustment
    low, high = adjustment_window(results, windows)
    print(f"\nadjustment plus rounding within every window: {edge_text(low, 'lower')} to {edge_text(high, 'upper')}")
    if low is not None and high is not None:
        centre, half_step = 0.5 * (low + high), 0.5 * results[next(iter(results))]["step_mv"]
        print(f"adjustment at the centre {centre:+.4f} mV, margin beyond the rounding "
              f"{0.5 * (high - low) - half_step:+.4f} mV either side")
    return windows, (low, high)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.walkwindow")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--report-only", action="store_true", help="read the runs already in the folder")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time, one thread each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    corners = [corner for corner in args.corners.split(",") if corner]
    folder = Path(args.folder)
    if not (Path.cwd() / CHANNEL).is_file():
        raise MeasureError(f"{Path.cwd()} is not the project root")
    if not (Path.cwd() / CORE).is_file():
        raise MeasureError(f"{CORE} is missing (make layout)")
    folder.mkdir(parents=True, exist_ok=True)
    reference, walks = folder / "sim-reference", folder / "sim-walk"

    if not args.report_only:
        (folder / "walk_channel.spice").write_text(walk_channel(Path(CHANNEL).read_text(), Path(CORE).read_text()))
        signoff(["step", "wadj", "trim", "--corner", ",".join(corners), "--samples", "0", "-j", str(args.jobs),
                 "--out", str(reference)])
        signoff(["walk_window", "--corner", ",".join(corners), "--at",
                 "state=" + ",".join(str(state) for state in STATES), "-j", str(args.jobs), "--out", str(walks)])

    report(table(reference / "spec", walks / "spec", corners), folder)
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.walkwindow"))
