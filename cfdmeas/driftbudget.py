import argparse
import csv
import math
import re
import subprocess
from pathlib import Path

from cfdmeas import MeasureError
from cfdmeas.cli import environment, run, supply_voltage

# Threshold mismatch coefficients of the kit (sw_mm_vth0_*, V·µm) and the poly body's sheet
# mismatch (sw_mm_*_res_high_po, over the root of the body's area in µm²)
VT_COEFFICIENT = {
    "sky130_fd_pr__pfet_01v8_lvt": 10.89e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
}
RES_COEFFICIENT = {"sky130_fd_pr__res_high_po": 2.06e-2}

# Stages of the zero-crossing chain, in signal order, as spice/cfd_zcc.spice names them
STAGES = ("cfd_zcc_pre", "cfd_gain", "cfd_d2s")
VT_STEP = 0.1e-3
RES_STEP = 0.1e-2
SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8


def subckt_bodies(text):
    """Lines of each .subckt in a flat netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    bodies, name = {}, None
    for line in joined:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif head == ".ends":
            name = None
        elif name is not None and not head.startswith("*"):
            bodies[name].append(line)
    return bodies


def number(text):
    text = text.strip("'{}")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"device size {text!r} is not a plain number") from None


def devices(bodies, cell):
    """Matched devices of one cell: (name, model, kind, sigma), sigma in V or as a fraction."""
    if cell not in bodies:
        raise MeasureError(f"the netlist holds no {cell}")
    found = []
    for line in bodies[cell]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        sizes = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line)}
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model in VT_COEFFICIENT:
            area = number(sizes["w"]) * number(sizes["l"]) * number(sizes.get("mult", "1"))
            found.append((words[0].lower(), model, "vt", VT_COEFFICIENT[model] / math.sqrt(area)))
        elif model in RES_COEFFICIENT:
            width, length = number(sizes["w"]), number(sizes["l"])
            area = width * (length + 0.247) * number(sizes.get("mult", "1"))
            found.append((words[0].lower(), model, "res", RES_COEFFICIENT[model] / math.sqrt(area)))
    if not found:
        raise MeasureError(f"{cell} holds no MOSFET or poly resistor of the kit")
    return found


def chain(zcc_text):
    """Instances of the chain in cfd_zcc, in signal order: (instance, cell)."""
    stages = []
    for line in zcc_text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in STAGES:
            stages.append((words[0].lower(), words[-1].lower()))
    if not stages:
        raise MeasureError("spice/cfd_zcc.spice instantiates no stage of the chain")
    return stages


def probe(instance, device, model, kind):
    if kind == "vt":
        return f"@m.xzcc.{instance}.{device}.m{model}[delvto]"
    return f"@r.xzcc.{instance}.{device}.rbody[resistance]"


def control_block(cases, temp, vdd):
    """Balances at the search's temperature and supply and at the corner, for each case.

    Case 0 is the nominal chip at code 32 and case 1 the same at code 33, whose difference
    is the code step at each condition; every later case moves one device at code 32. Each
    balance is the mean of the two ramp directions, which takes out the chain's delay.
    """
    conditions = (("search", SEARCH_TEMP, SEARCH_VDD), ("corner", temp, vdd))
    lines = [".control", "set wr_singlescale", "set numdgt=10"]
    for index, (path, kind) in enumerate(cases):
        if path:
            moved = f"base + {VT_STEP}" if kind == "vt" else f"base * {1 + RES_STEP}"
            lines += [f"let base = {path}", f"let moved = {moved}", f"alter {path} = $&moved"]
        for label, case_temp, case_vdd in conditions:
            lsb = case_vdd if kind == "code" else 0
            lines += [f"option temp={case_temp}", f"alter vsup dc = {case_vdd}",
                      f"alter vc5 dc = {case_vdd}", f"alter vc0 dc = {lsb}",
                      "tran 1n $&tramp 0 1n",
                      "let shaped = v(frac) - v(del)",
                      f"let level = {case_vdd} / 2",
                      "meas tran up find shaped when v(zc)=level rise=1 from=0.45u",
                      "meas tran down find shaped when v(zc)=level fall=1 from=0.45u",
                      "let balance = (up + down) / 2",
                      f"echo case {index} {label} $&balance", "destroy"]
        if path:
            lines += [f"alter {path} = $&base"]
    lines += [".endc"]
    return "\n".join(lines)


def balances(log, count):
    found = {}
    for match in re.finditer(r"^case (\d+) (search|corner) (\S+)", log, re.MULTILINE):
        found[(int(match[1]), match[2])] = float(match[3])
    missing = [(index, label) for index in range(count) for label in ("search", "corner")
               if (index, label) not in found]
    if missing:
        raise MeasureError(f"no balance for case {missing[0][0]} at the {missing[0][1]}")
    return found


def budget(cases, found):
    """Each device's share of the offset at 27 C and of the drift of a trimmed chip."""
    base_search, base_corner = found[(0, "search")], found[(0, "corner")]
    step_search = found[(1, "search")] - base_search
    step_corner = found[(1, "corner")] - base_corner
    if step_search == 0:
        raise MeasureError("code 33 balances where code 32 does, so the DAC does not step")
    ratio = step_corner / step_search
    rows = []
    for index, (stage, device, kind, sigma) in enumerate(cases[2:], start=2):
        size = VT_STEP if kind == "vt" else RES_STEP
        search = (found[(index, "search")] - base_search) / size * sigma
        corner = (found[(index, "corner")] - base_corner) / size * sigma
        # The code fused at 27 C cancels the search's share, scaled by the step at the corner
        rows.append(dict(stage=stage, device=device, sigma=sigma,
                         offset_mv=search * 1e3, drift_mv=(corner - search * ratio) * 1e3))
    return rows, ratio, (base_corner - base_search) * 1e3


def write_deck(folder, root, header, netlist, body, control):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                       f"setcs sourcepath = ( $sourcepath '{root}' )\n")
    (folder / "run.sp").write_text("\n".join(["lightpulse-cfd drift budget", f".include {header}",
                                              f".include {netlist}", f".include {body}", control, ".end"]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.driftbudget")
    parser.parse_args(argv)
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = supply_voltage()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")

    bodies = subckt_bodies(netlist.read_text())
    cases = [("nominal", "", "", 0.0), ("code", "", "", 0.0)]
    paths = [("", ""), ("", "code")]
    for instance, cell in chain((root / "spice" / "cfd_zcc.spice").read_text()):
        for device, model, kind, sigma in devices(bodies, cell):
            cases.append((instance, device, kind, sigma))
            paths.append((probe(instance, device, model, kind), kind))

    write_deck(folder, root, header, netlist, root / "bench" / "drift_budget.spice", control_block(paths, temp, vdd))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    failed = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed: {failed[0].strip() if failed else result.returncode}")

    rows, ratio, nominal = budget(cases, balances(log, len(cases)))
    with open(folder / "drift_budget.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # STAGE SUMS
    for stage in dict.fromkeys(row["stage"] for row in rows):
        shares = [row for row in rows if row["stage"] == stage]
        print(f"{stage}_offset_mv = {math.sqrt(sum(r['offset_mv'] ** 2 for r in shares)):.6g}")
        print(f"{stage}_drift_mv = {math.sqrt(sum(r['drift_mv'] ** 2 for r in shares)):.6g}")
    print(f"step_ratio = {ratio:.6g}")
    print(f"nominal_drift_mv = {nominal:.6g}")
    print(f"offset_sigma_mv = {math.sqrt(sum(r['offset_mv'] ** 2 for r in rows)):.6g}")
    print(f"drift_sigma_mv = {math.sqrt(sum(r['drift_mv'] ** 2 for r in rows)):.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.driftbudget"))
