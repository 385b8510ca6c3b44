import argparse
import re
import sys
from pathlib import Path

from cfdmeas import MeasureError

SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
            ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
METAL_RESISTOR = re.compile(r"sky130_fd_pr__res_generic_m[1-5]$")
DIODE = re.compile(r"sky130_fd_pr__diode_\w+$")


def spice_number(text):
    """A SPICE value with its scale suffix, such as 5m, 0.34699p or 1.02e+08."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    value, suffix = float(match[1]), match[2]
    for name, factor in SUFFIXES:
        if suffix.startswith(name):
            return value * factor
    if suffix:
        raise MeasureError(f"unknown scale suffix in {text!r}")
    return value


def statements(text):
    """The netlist's lines with continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise MeasureError(f"expected NAME=VALUE, found {word!r}")
        values[name.lower()] = spice_number(value)
    return values


# EXTRACTED PAD

class Nodes:
    """Nets joined by the pad's metal resistors, which carry no resistance worth a node."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def fragment(name):
    """An unlabelled piece of metal that Magic names by its cell path or position."""
    return "/" in name or name.endswith("#")


def read_pad(text, pad, vddio, vssio):
    """Diodes and capacitance of the pad node from Magic's flat netlist of the pad.

    Returns a dict with the merged diodes (model, anode, cathode, count, area in um2, perimeter
    in um) and the capacitance from the pad node to VDDIO, to VSSIO and to every other rail.
    """
    scale = None
    nodes = Nodes()
    diodes, capacitors = [], []
    for line in statements(text):
        words = line.split()
        kind = words[0][0].lower()
        if words[0].lower() == ".option":
            for name, value in parameters(words[1:]).items():
                if name == "scale":
                    scale = value
        elif words[0].startswith("."):
            continue
        elif kind == "r" and len(words) >= 4 and METAL_RESISTOR.match(words[3]):
            nodes.join(words[1], words[2])
        elif kind == "x" and len(words) >= 4 and DIODE.match(words[3]):
            size = parameters(words[4:])
            if set(size) != {"area", "perim"}:
                raise MeasureError(f"diode {words[0]} needs area and perim, found {sorted(size)}")
            diodes.append((words[3], words[1], words[2], size["area"], size["perim"]))
        elif kind == "c" and len(words) == 4:
            capacitors.append((words[1], words[2], spice_number(words[3])))
        else:
            raise MeasureError(f"unexpected device in the pad's netlist: {line}")
    if scale is None:
        raise MeasureError("the netlist has no .option scale, so the diodes' units are unknown")
    if not diodes:
        raise MeasureError("the netlist holds no diode")

    # Magic gives scale in micrometres, the unit of the kit's diode subcircuits
    unit_um = scale
    root = nodes.find(pad)
    supplies = {nodes.find(vddio): vddio, nodes.find(vssio): vssio}
    if root in supplies:
        raise MeasureError(f"the pad node {pad} is joined to a supply")

    merged = {}
    for model, anode, cathode, area, perim in diodes:
        ends = (nodes.find(anode), nodes.find(cathode))
        if ends.count(root) != 1:
            raise MeasureError(f"diode {model} from {anode} to {cathode} does not have one end on {pad}")
        other = ends[1] if ends[0] == root else ends[0]
        if other not in supplies:
            raise MeasureError(f"diode {model} on {pad} goes to {other}, not to {vddio} or {vssio}")
        terminals = ("PAD", supplies[other]) if ends[0] == root else (supplies[other], "PAD")
        entry = merged.setdefault((model,) + terminals, [0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += area * unit_um ** 2
        entry[2] += perim * unit_um

    # Capacitance to a floating fragment reaches the rails in series with that fragment's own
    rails, to_fragment, fragment_rest = {}, {}, {}
    for a, b, value in capacitors:
        a, b = nodes.find(a), nodes.find(b)
        if a == b:
            continue
        if b == root:
            a, b = b, a
        if a == root:
            if fragment(b):
                to_fragment[b] = to_fragment.get(b, 0.0) + value
            else:
                rails[b] = rails.get(b, 0.0) + value
        else:
            for end in (a, b):
                if fragment(end):
                    fragment_rest[end] = fragment_rest.get(end, 0.0) + value
    through_fragments = 0.0
    for name, value in to_fragment.items():
        rest = fragment_rest.get(name, 0.0)
        if value + rest > 0:
            through_fragments += value * rest / (value + rest)

    return {
        "diodes": [(model, first, second, count, area, perim)
                   for (model, first, second), (count, area, perim) in sorted(merged.items())],
        "rails": {supplies.get(name, name): value for name, value in sorted(rails.items())},
        "through_fragments": through_fragments,
        "scale_um": unit_um,
    }


# SUBCIRCUIT FOR THE BENCHES

def pad_subcircuit(pad, source):
    rails = dict(pad["rails"])
    to_vddio = rails.pop("VDDIO", 0.0)
    to_vssio = rails.pop("VSSIO", 0.0)
    others = sum(rails.values()) + pad["through_fragments"]
    total = to_vddio + to_vssio + others
    if total <= 0:
        raise MeasureError("the pad node has no capacitance to any rail")
    lines = [f"* Written by python3 -m cfdmeas.pad from {source}, Magic's extraction of the kit's",
             "* analog pad with ESD: its diodes merged by kind, and the pad node's wiring capacitance,",
             "* with every rail other than VDDIO taken to VSSIO as an AC ground. Do not edit.",
             "*"]
    for model, first, second, count, area, perim in pad["diodes"]:
        lines.append(f"* {count} x {model} from {first} to {second}, {area:.6g} um2 and {perim:.6g} um in all")
    lines.append(f"* wiring {total * 1e15:.6g} fF: {to_vddio * 1e15:.6g} to VDDIO, {to_vssio * 1e15:.6g} to VSSIO, "
                 f"{others * 1e15:.6g} to the other rails")
    lines.append("* rs_int=0 drops the kit's series resistance, a few picoohms at these areas, whose")
    lines.append("* stiff inner node made a channel run more than ten times slower (pad capacitance note)")
    lines.append(".subckt cfd_pad PAD VDDIO VSSIO")
    for index, (model, first, second, count, area, perim) in enumerate(pad["diodes"], start=1):
        lines.append(f"XD{index} {first} {second} {model} area={area:.6g} perim={perim:.6g} rs_int=0")
    lines.append(f"CVDDIO PAD VDDIO {to_vddio * 1e15:.6g}f")
    lines.append(f"CVSSIO PAD VSSIO {(to_vssio + others) * 1e15:.6g}f")
    lines.append(".ends cfd_pad")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.pad")
    parser.add_argument("extracted", type=Path, help="Magic's flat netlist of the pad, written with ext2spice scale on")
    parser.add_argument("output", type=Path)
    parser.add_argument("--pad", default="P_CORE", help="the pad node on the core side")
    parser.add_argument("--vddio", default="VDDIO")
    parser.add_argument("--vssio", default="VSSIO")
    args = parser.parse_args(argv)
    try:
        pad = read_pad(args.extracted.read_text(), args.pad, args.vddio, args.vssio)
        text = pad_subcircuit(pad, args.extracted.as_posix())
    except (MeasureError, OSError) as error:
        print(f"cfdmeas.pad: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    for line in text.splitlines():
        if " x sky130_" in line or line.startswith("* wiring"):
            print(line[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
