"""The analog core as one subcircuit of leaf instances, from the levels of spice/."""
import argparse
import re
import struct
import sys
from pathlib import Path

CORE = "cfd_core"


# PARSING

def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments and blanks left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(texts):
    """Each .subckt of the texts as (ports, body lines), by name."""
    found = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current:
                    raise ValueError(f"{words[1]} starts inside {current[0]}")
                if words[1] in found:
                    raise ValueError(f"{words[1]} is defined twice")
                current = (words[1], words[2:], [])
            elif head == ".ends":
                if not current:
                    raise ValueError(".ends outside a subcircuit")
                found[current[0]] = (current[1], current[2])
                current = None
            elif current:
                current[2].append(line)
            elif not head.startswith("."):
                raise ValueError(f"element outside a subcircuit: {line!r}")
    if current:
        raise ValueError(f"{current[0]} has no .ends")
    return found


# FLATTENING

def instance(line):
    """Name, nets and subcircuit of an X line (no parameters)."""
    words = line.split()
    if any("=" in word for word in words):
        raise ValueError(f"parameters on a level's instance: {line!r}")
    return words[0], words[1:-1], words[-1]


def capacitor(line):
    words = line.split()
    if len(words) != 4:
        raise ValueError(f"not a two-node capacitor: {line!r}")
    return words


def expand_level(name, nets, level, ports):
    """A level's body with its nets mapped: ports to the nets it is placed on, its own nets to
    INSTANCE_NET, its instances to INSTANCE_CHILD."""
    level_ports, body = level
    if len(level_ports) != len(ports):
        raise ValueError(f"{name} has {len(ports)} nets for {len(level_ports)} ports")
    mapping = dict(zip(level_ports, ports))

    def net(node):
        return mapping.get(node, f"{name}_{node}")

    lines = []
    for line in body:
        kind = line[0].lower()
        if kind == "x":
            child, child_nets, cell = instance(line)
            lines.append(" ".join([f"{name}_{child}"] + [net(node) for node in child_nets] + [cell]))
        elif kind == "c":
            element, first, second, value = capacitor(line)
            lines.append(f"{element}_{name} {net(first)} {net(second)} {value}")
        else:
            raise ValueError(f"{name}: only leaf instances and wire loads are expected, not {line!r}")
    return lines


def leaf_core(texts, wires=True):
    """cfd_core with every level between it and the leaves expanded one step, in netlist order,
    with or without the estimated wire loads."""
    found = subcircuits(texts)
    if CORE not in found:
        raise ValueError(f"no {CORE} in the levels")
    ports, body = found[CORE]
    lines = []
    for line in body:
        kind = line[0].lower()
        if kind == "x":
            name, nets, cell = instance(line)
            lines.extend(expand_level(name, nets, found[cell], nets) if cell in found else [line])
        elif kind == "c":
            capacitor(line)
            lines.append(line)
        else:
            raise ValueError(f"{CORE}: only instances and wire loads are expected, not {line!r}")
    if not wires:
        lines = [line for line in lines if not re.match(r"CW", line, re.IGNORECASE)]
    return ports, lines


def write_core(ports, lines, sources, note):
    head = [f"* Written by layout/core_netlist.py from {', '.join(sources)}: {note}",
            f".subckt {CORE} {' '.join(ports)}"]
    return "\n".join(head + lines + [f".ends {CORE}"]) + "\n"


# MACRO
# The macro's wires are what its flat extraction holds beyond the leaves' own extractions, pair
# of nets by pair of nets, with each leaf's nets mapped through its instance

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUPPLIES = ("VDDA", "VSSA", "VDDD", "VSSD", "SGND")
LEAF_GROUND = "VSS"
RESOLUTION = 1e-18     # below Magic's printed digits
SWITCHING = ("ZC", "ZCD", "OUT", "ARM", "TEST", "CODE5", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0", "RND", "WADJ")
VICTIMS = ("FRAC", "DEL", "xzcc_o1p", "xzcc_o1n", "xzcc_trp", "xzcc_trn")
BUDGET_FF = 0.05


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?\S*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def pair(first, second):
    return (first, second) if first <= second else (second, first)


def capacitances(body):
    """The C elements of a subcircuit's body summed by pair of nets, shorted ones left out."""
    found = {}
    for line in body:
        if line[0].lower() != "c":
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"not a two-node capacitor: {line!r}")
        if words[1] != words[2]:
            key = pair(words[1], words[2])
            found[key] = found.get(key, 0.0) + value(words[3])
    return found


def blocks(text):
    """Each .subckt of a file as its own lines, unchanged, by name."""
    found = {}
    current = None
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt":
            current = (words[1], [raw])
        elif current:
            current[1].append(raw)
            if words and words[0].lower() == ".ends":
                found[current[0]] = "\n".join(current[1])
                current = None
    return found


class Core:
    """The core of leaf instances and the leaves' own extractions."""

    def __init__(self, leaves_text, cell_texts, name=CORE):
        found = subcircuits([leaves_text])
        if name not in found:
            raise ValueError(f"no {name} in the leaf instances")
        self.name = name
        self.ports, body = found[name]
        self.instances = [instance(line) for line in body if line[0].lower() == "x"]
        self.cells, self.texts = {}, {}
        for text in cell_texts:
            for cell, (ports, cell_body) in subcircuits([text]).items():
                if cell in self.cells:
                    raise ValueError(f"{cell} is given twice")
                self.cells[cell] = (ports, cell_body)
                self.texts[cell] = blocks(text)[cell]
        self.top = set(self.ports)
        self.grounds = {}
        for name, nets, cell in self.instances:
            if cell not in self.cells:
                raise ValueError(f"{name}: no extraction of {cell} is given")
            ports = self.cells[cell][0]
            if len(ports) != len(nets):
                raise ValueError(f"{name} has {len(nets)} nets for {len(ports)} ports of {cell}")
            if LEAF_GROUND not in ports:
                raise ValueError(f"{cell} has no {LEAF_GROUND} port")
            self.top.update(nets)
            self.grounds[name] = nets[ports.index(LEAF_GROUND)]
        self.prefixes = sorted((name.lower() for name, _, _ in self.instances), key=len, reverse=True)
        self.spelling = {net.lower(): net for net in self.top}

    def owner(self, net):
        """None for a net of the core's own level, or the instance whose inner net it is."""
        if net in self.top:
            return None
        for name in self.prefixes:
            if net.lower().startswith(name + "_"):
                return name
        return ""

    def leaf_capacitance(self):
        """Every leaf's own capacitors mapped through its instance, summed by pair of nets."""
        total = {}
        for name, nets, cell in self.instances:
            ports, body = self.cells[cell]
            mapping = dict(zip(ports, nets))
            for (first, second), farads in capacitances(body).items():
                key = pair(mapping.get(first, f"{name}_{first}".lower()), mapping.get(second, f"{name}_{second}".lower()))
                if key[0] != key[1]:
                    total[key] = total.get(key, 0.0) + farads
        return total

    def used_cells(self):
        return list(dict.fromkeys(cell for _, _, cell in self.instances))

    def inner_nets(self, name, cell):
        ports, body = self.cells[cell]
        return sorted(f"{name}_{net}".lower() for net in body_nets(body) - set(ports))

    def naming(self, flat_nets, places=None, boxes=None):
        """Each net of the flat extraction under the name that the leaves give it, and the nets
        left unnamed. SPICE names are read without case, as netgen writes the core's own nets in
        lower case. Nets that signoff names by a point (net_X_Y) are named through the placement:
        a leaf's own point names map through its instance, and a lone unnamed net within an
        instance takes that instance's lone missing inner net."""
        names, unknown = {}, []
        for net in flat_nets:
            lower = net.lower()
            if lower in self.spelling:
                names[net] = self.spelling[lower]
            elif self.owner(lower):
                names[net] = lower
            else:
                unknown.append(net)
        if places is None:
            return names, unknown
        present = set(names.values())
        missing = {name: [net for net in self.inner_nets(name, cell) if net not in present]
                   for name, _, cell in self.instances}
        for name, nets in missing.items():
            for net in list(nets):
                node = net[len(name) + 1:]
                for x, y in points(node):
                    placed = point_name(*transform(places[name], x, y))
                    if placed in unknown:
                        names[placed] = net
                        unknown.remove(placed)
                        nets.remove(net)
                        break
        inside = {}
        for net in unknown:
            owners = {name for x, y in points(net) for name, _, cell in self.instances
                      if cell in boxes and contains(placed_box(places[name], boxes[cell]), x, y)}
            if len(owners) == 1:
                inside.setdefault(owners.pop(), []).append(net)
        for name, nets in inside.items():
            if len(nets) == 1 and len(missing[name]) == 1:
                names[nets[0]] = missing[name].pop()
                unknown.remove(nets[0])
        return names, unknown


# PLACEMENT

def real8(data):
    mantissa = int.from_bytes(bytes([0]) + data[1:], "big") / 2 ** 56
    return (-1 if data[0] & 0x80 else 1) * mantissa * 16.0 ** ((data[0] & 0x7F) - 64)


def placements(data, top=CORE):
    """Each subcell instance of the top cell of a GDS file: cell, reflection, angle and offset in um,
    by the instance name that Magic keeps in property 61."""
    found, current, structure, scale = {}, None, None, 1e-3
    index = 0
    while index + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[index:index + 3])
        if length < 4:
            break
        body = data[index + 4:index + length]
        index += length
        if kind == 0x03:
            scale = real8(body[8:16]) / 1e-6
        elif kind == 0x06:
            structure = body.rstrip(b"\0").decode()
        elif kind == 0x0A and structure == top:
            current = {"reflect": False, "angle": 0.0}
        elif current is not None:
            if kind == 0x12:
                current["cell"] = body.rstrip(b"\0").decode()
            elif kind == 0x1A:
                current["reflect"] = bool(body[0] & 0x80)
            elif kind == 0x1C:
                current["angle"] = real8(body)
            elif kind == 0x10:
                current["x"], current["y"] = (value * scale for value in struct.unpack(">ii", body[:8]))
            elif kind == 0x2C:
                current["name"] = body.rstrip(b"\0").decode()
            elif kind == 0x11:
                if "name" in current:
                    found[current["name"]] = current
                current = None
    return found


def transform(place, x, y):
    if place["reflect"]:
        y = -y
    turns = round(place["angle"] / 90) % 4
    for _ in range(turns):
        x, y = -y, x
    return place["x"] + x, place["y"] + y


def lef_box(text):
    """A LEF macro's name and box in its own coordinates."""
    name = re.search(r"^MACRO\s+(\S+)", text, re.MULTILINE)
    origin = re.search(r"ORIGIN\s+(\S+)\s+(\S+)\s*;", text)
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text)
    if not (name and origin and size):
        raise ValueError("a LEF file without a macro, an origin and a size")
    x0, y0 = -float(origin.group(1)), -float(origin.group(2))
    return name.group(1), (x0, y0, x0 + float(size.group(1)), y0 + float(size.group(2)))


def placed_box(place, box):
    corners = [transform(place, x, y) for x in box[0::2] for y in box[1::2]]
    xs, ys = [corner[0] for corner in corners], [corner[1] for corner in corners]
    return min(xs), min(ys), max(xs), max(ys)


def contains(box, x, y, margin=0.01):
    return box[0] - margin <= x <= box[2] + margin and box[1] - margin <= y <= box[3] + margin


def points(net):
    """Every point that a net named net_X_Y can stand for, since signoff writes the decimal point
    of each coordinate as an underscore too (net_0_4_n13_96 is 0.4, -13.96)."""
    match = re.fullmatch(r"net_((?:n?\d+)(?:_\d+|_n\d+)*)", net.lower())
    if not match:
        return []
    words = match.group(1).split("_")
    found = []
    for cut in range(1, len(words)):
        halves = (words[:cut], words[cut:])
        if all(1 <= len(half) <= 2 and all(word.isdigit() for word in half[1:]) for half in halves):
            found.append(tuple(coordinate(half) for half in halves))
    return found


def coordinate(words):
    sign = -1.0 if words[0].startswith("n") else 1.0
    return sign * float(".".join([words[0].lstrip("n")] + words[1:]))


def point_name(x, y):
    def part(value):
        text = f"{abs(value):.3f}".rstrip("0").rstrip(".").replace(".", "_")
        return ("n" if value < -5e-4 else "") + text
    return f"net_{part(x)}_{part(y)}"


def flat_extraction(text, name=CORE):
    found = subcircuits([text])
    if name not in found:
        raise ValueError(f"no {name} in the extraction")
    ports, body = found[name]
    return ports, capacitances(body), set(ports) | body_nets(body)


def body_nets(body):
    """The nets of a subcircuit's capacitors and devices (up to the model or the first parameter)."""
    nets = set()
    for line in body:
        words = line.split()
        if line[0].lower() == "c":
            nets.update(words[1:3])
            continue
        for word in words[1:]:
            if "=" in word or word.startswith("sky130_fd_pr__"):
                break
            nets.add(word)
    return nets


def renamed(capacitance, names):
    found = {}
    for (first, second), farads in capacitance.items():
        key = pair(names.get(first, first), names.get(second, second))
        if key[0] != key[1]:
            found[key] = found.get(key, 0.0) + farads
    return found


def read_flat(core, arguments):
    """The flat extraction's ports, capacitors and nets under the leaves' names, and the nets
    that stay unnamed."""
    ports, capacitance, nets = flat_extraction(arguments.flat.read_text(), arguments.cell)
    places = boxes = None
    if arguments.layout:
        places = placements(arguments.layout.read_bytes(), arguments.cell)
        boxes = dict(lef_box(path.read_text()) for path in arguments.abstracts)
        absent = [name for name, _, _ in core.instances if name not in places]
        if absent:
            raise ValueError(f"not placed in {arguments.layout}: {', '.join(absent)}")
    names, unknown = core.naming(nets, places, boxes)
    nets = {names.get(net, net) for net in nets}
    return ports, renamed(capacitance, names), nets, unknown


def split_wires(core, flat, supplies=SUPPLIES):
    """The flat extraction less the leaves' own: capacitance between the core's own nets, coupling
    from them into a leaf's inner nets (moved to that leaf's ground), what is left between inner
    nets, what came out negative, and the capacitance that the flat extraction puts on another
    supply than the leaf's own extraction did.

    The macro's substrate islands keep SGND and VSSD apart for LVS, but the flat extraction still
    writes the substrate capacitance of the leaves on them to VSSA. For every net that is not a
    supply, what it loses to some supplies is taken off what it gains to others, so the leaf's
    own ground keeps it."""
    leaves = core.leaf_capacitance()
    rest = {}
    for key in set(flat) | set(leaves):
        farads = flat.get(key, 0.0) - leaves.get(key, 0.0)
        if abs(farads) > max(RESOLUTION, 1e-5 * max(flat.get(key, 0.0), leaves.get(key, 0.0))):
            rest[key] = farads

    by_net = {}
    for key, farads in rest.items():
        for net, other in (key, key[::-1]):
            if other in supplies and net not in supplies:
                by_net.setdefault(net, []).append(key)
    shifted = {}
    for net, keys in by_net.items():
        lost = -sum(rest[key] for key in keys if rest[key] < 0)
        gained = sum(rest[key] for key in keys if rest[key] > 0)
        shift = min(lost, gained)
        if shift <= RESOLUTION:
            continue
        for key in keys:
            rest[key] *= (1 - shift / gained) if rest[key] > 0 else (1 - shift / lost)
        shifted[net] = shift

    wires, inner, between, negative = {}, [], [], []
    for key in sorted(rest):
        farads = rest[key]
        if abs(farads) <= RESOLUTION:
            continue
        owners = [core.owner(net) for net in key]
        if farads < 0:
            negative.append((key, farads))
        elif owners == [None, None]:
            wires[key] = farads
        elif None in owners:
            top, net = key if owners[0] is None else key[::-1]
            leaf = owners[1] if owners[0] is None else owners[0]
            inner.append((top, net, leaf, core.grounds.get(leaf), farads))
        else:
            between.append((key, owners, farads))
    return wires, inner, between, negative, shifted


def moved_wires(inner):
    """Coupling into a leaf's inner net as a capacitor from the core's net to that leaf's ground,
    unless the core's net is that ground, or the leaf is not known."""
    moved = {}
    for top, _, _, ground, farads in inner:
        if ground and ground != top:
            key = pair(top, ground)
            moved[key] = moved.get(key, 0.0) + farads
    return moved


def femto(farads):
    return f"{farads * 1e15:.6g}f"


def write_macro(core, wires, moved, sources):
    lines = [f"* Written by layout/core_netlist.py from {', '.join(sources)}: the leaves' instances, "
             "the macro's wires from its extraction and every leaf's own extraction",
             f".subckt {core.name} {' '.join(core.ports)}"]
    lines += [" ".join([name] + nets + [cell]) for name, nets, cell in core.instances]
    lines.append("* MACRO WIRES")
    lines += [f"Cm{index} {first} {second} {femto(farads)}" for index, ((first, second), farads) in enumerate(sorted(wires.items()))]
    lines.append("* COUPLING INTO THE LEAVES, TO EACH LEAF'S GROUND")
    lines += [f"Cl{index} {first} {second} {femto(farads)}" for index, ((first, second), farads) in enumerate(sorted(moved.items()))]
    lines.append(f".ends {core.name}")
    lines += [core.texts[cell] for cell in core.used_cells()]
    return "\n".join(lines) + "\n"


def net_totals(wires, moved, supplies=SUPPLIES):
    """Each net's wire capacitance: to the supplies, to other nets and moved from the leaves."""
    totals = {}
    for group, found in (("supplies", wires), ("moved", moved)):
        for (first, second), farads in found.items():
            for net, other in ((first, second), (second, first)):
                kind = group if group == "moved" else ("supplies" if other in supplies else "nets")
                entry = totals.setdefault(net, {"supplies": 0.0, "nets": 0.0, "moved": 0.0})
                entry[kind] += farads
    return totals


def macro_report(flat, leaves, wires, inner, between, negative, moved, supplies=SUPPLIES, unknown=(), shifted=None):
    out = []
    if unknown:
        touching = sum(farads for key, farads in flat.items() if set(key) & set(unknown))
        out += [f"Nets of the extraction that no leaf net matched: {', '.join(sorted(unknown))}, "
                f"with {touching * 1e15:.2f} fF on them.", ""]
    out += ["| Part | fF |", "|---|---:|"]
    rows = [("flat extraction", sum(flat.values())),
            ("leaves' own extractions", sum(leaves.values())),
            ("macro wires between the core's nets", sum(wires.values())),
            ("coupling into leaves, moved to their ground", sum(moved.values())),
            ("coupling into leaves, left out (onto the leaf's ground itself or an unknown leaf)",
             sum(entry[4] for entry in inner) - sum(moved.values())),
            ("between inner nets, left out", sum(entry[2] for entry in between)),
            ("negative, left out", sum(entry[1] for entry in negative)),
            ("put on another supply by the flat extraction, kept on the leaf's own", sum((shifted or {}).values()))]
    out += [f"| {name} | {farads * 1e15:.2f} |" for name, farads in rows]

    out += ["", "| Net | To supplies (fF) | To other nets (fF) | Into leaves (fF) | Largest into a leaf |",
            "|---|---:|---:|---:|---|"]
    totals = net_totals(wires, moved, supplies)
    largest = {}
    into = {}
    for top, net, _, ground, farads in inner:
        into[top] = into.get(top, 0.0) + farads
        if farads > largest.get(top, ("", "", 0.0))[2]:
            largest[top] = (net, ground or "left out", farads)
    for net in sorted(set(totals) | set(into)):
        if net in supplies:
            continue
        entry = totals.get(net, {"supplies": 0.0, "nets": 0.0})
        big = largest.get(net)
        text = f"{big[0]} {big[2] * 1e15:.3f} fF, to {big[1]}" if big else ""
        out.append(f"| {net} | {entry['supplies'] * 1e15:.3f} | {entry['nets'] * 1e15:.3f} | "
                   f"{into.get(net, 0.0) * 1e15:.3f} | {text} |")

    for title, entries in (("Largest left out between inner nets", [(key, farads) for key, _, farads in between]),
                           ("Largest negative, left out", negative),
                           ("Largest kept on the leaf's own supply", [((net, "its leaf's supply"), farads) for net, farads in (shifted or {}).items()])):
        if entries:
            out += ["", f"| {title} | fF |", "|---|---:|"]
            ranked = sorted(entries, key=lambda entry: -abs(entry[1]))[:8]
            out += [f"| {first} to {second} | {farads * 1e15:.3f} |" for (first, second), farads in ranked]
    return "\n".join(out) + "\n"


def coupling_table(core, flat, nets, switching, victims, budget_ff):
    missing = [net for net in list(switching) + list(victims) if net not in nets]
    if missing:
        raise ValueError(f"not in the extraction: {', '.join(missing)}")
    leaves = core.leaf_capacitance() if core else {}
    out = ["| Net | " + " | ".join(victims) + " | Worst (fF) | Within budget |",
           "|---|" + "---:|" * (len(victims) + 1) + "---|"]
    inside = []
    over = False
    for net in switching:
        cells = []
        worst = 0.0
        for victim in victims:
            femtos = flat.get(pair(net, victim), 0.0) * 1e15
            worst = max(worst, femtos)
            cells.append(f"**{femtos:.3f}**" if femtos > budget_ff else f"{femtos:.3f}")
            own = leaves.get(pair(net, victim), 0.0) * 1e15
            if own > 0:
                inside.append(f"{net} to {victim}: {own:.3f} fF")
        over |= worst > budget_ff
        out.append(f"| {net} | " + " | ".join(cells) + f" | {worst:.3f} | {'yes' if worst <= budget_ff else 'no'} |")
    out.append("")
    out.append(f"Budget {budget_ff:g} fF for each pair; values over it are in bold.")
    if core:
        out.append("Of these, inside a leaf's own geometry (from its own extraction): "
                   + ("; ".join(inside) if inside else "none") + ".")
    return "\n".join(out) + "\n", over


# THE BLOCKS WITH THE MACRO'S WIRES
# The block benches hold one level of the core (cfd_zcc, cfd_arm, cfd_shaper) or the bias alone,
# each on its own pins. Their wires come from the macro's netlist: a level's own nets keep what the
# extraction puts on them, and whatever they meet outside the level goes to the level's port on
# that net, or to its ground where the level has no such port; the wires between the core's own
# nets are one subcircuit of their own, which a bench places on the nets it has.

WIRES = "cfd_core_wires"


def macro_body(text, name=CORE):
    """The macro's instances and capacitors, from the netlist that write_macro gives."""
    found = subcircuits([text])
    if name not in found:
        raise ValueError(f"no {name} in the macro's netlist")
    ports, body = found[name]
    instances = {}
    wires = []
    for line in body:
        kind = line[0].lower()
        if kind == "x":
            child, nets, cell = instance(line)
            instances[child.lower()] = (nets, cell)
        elif kind == "c":
            element, first, second, farads = capacitor(line)
            wires.append((first, second, farads))
        else:
            raise ValueError(f"{name}: not an instance or a wire: {line!r}")
    return ports, instances, wires


def wired_levels(level_texts, macro_text, core_name=CORE):
    """Each level of the core with the macro's wires on its own nets, and the wires between the
    core's own nets, as (level texts by cell, the wires' ports, the wires' lines)."""
    levels = subcircuits(level_texts)
    if core_name not in levels:
        raise ValueError(f"no {core_name} in the levels")
    core_ports, core_body = levels[core_name]
    ports, instances, wires = macro_body(macro_text, core_name)
    if ports != core_ports:
        raise ValueError("the macro's ports are not the core level's")
    placed = []
    own = list(core_ports)
    for line in core_body:
        if line[0].lower() != "x":
            continue
        name, nets, cell = instance(line)
        own += [net for net in nets if net not in own]
        if cell in levels:
            placed.append((name, nets, cell))
    own_lower = {net.lower(): net for net in own}

    inner = {}
    for name, nets, cell in placed:
        formals, body = levels[cell]
        for line in body:
            if line[0].lower() != "x":
                continue
            child, child_nets, child_cell = instance(line)
            mapping = dict(zip(formals, nets))
            expected = [mapping.get(node, f"{name}_{node}").lower() for node in child_nets]
            found = instances.get(f"{name}_{child}".lower())
            if not found or [net.lower() for net in found[0]] != expected or found[1] != child_cell:
                raise ValueError(f"{name}_{child} in the macro is not {name}'s {child} on {' '.join(expected)}")
        inner[name] = {net.lower() for net in body_nets(body)} - {net.lower() for net in formals}

    def owner(net):
        lower = net.lower()
        if lower in own_lower:
            return None, own_lower[lower]
        for name, _, _ in placed:
            if lower.startswith(name.lower() + "_") and lower[len(name) + 1:] in inner[name]:
                return name, lower[len(name) + 1:]
        raise ValueError(f"the macro's net {net} is neither the core's nor a level's own")

    # each level's port on a core net, by that net, and its ground for the nets it has no port on
    back, ground, cells = {}, {}, {}
    for name, nets, cell in placed:
        formals = levels[cell][0]
        cells[name] = cell
        back[name] = {actual.lower(): formal for formal, actual in reversed(list(zip(formals, nets)))}
        ground[name] = LEAF_GROUND if LEAF_GROUND in formals else None

    texts, between = {}, []
    level_wires = {name: {} for name, _, _ in placed}
    for first, second, farads in wires:
        ends = (owner(first), owner(second))
        if ends[0][0] is None and ends[1][0] is None:
            between.append((ends[0][1], ends[1][1], farads))
            continue
        for (level, net), (other_level, other) in (ends, ends[::-1]):
            # a wire between two of one level's own nets is counted once
            if level is None or (level == other_level and net > other):
                continue
            far = other if other_level == level else back[level].get(other.lower(), ground[level])
            if far is None:
                raise ValueError(f"{cells[level]} has no {LEAF_GROUND} port")
            key = pair(net, far)
            level_wires[level][key] = level_wires[level].get(key, 0.0) + value(farads)
    for name, nets, cell in placed:
        formals, body = levels[cell]
        lines = [f".subckt {cell} {' '.join(formals)}"]
        lines += [line for line in body if line[0].lower() == "x"]
        lines.append(f"* THE MACRO'S WIRES ON {name}'S OWN NETS; WHAT THEY MEET OUTSIDE IT ON ITS PORT, OR ON {LEAF_GROUND}")
        lines += [f"Cm{index} {first} {second} {femto(farads)}"
                  for index, ((first, second), farads) in enumerate(sorted(level_wires[name].items()))]
        lines.append(f".ends {cell}")
        texts[cell] = "\n".join(lines) + "\n"
    wire_lines = [f"Cw{index} {first} {second} {farads}" for index, (first, second, farads) in enumerate(between)]
    return texts, own, wire_lines


def write_wired(texts, own, wire_lines, sources, directory):
    head = f"* Written by layout/core_netlist.py from {', '.join(sources)}"
    for cell, text in texts.items():
        (directory / f"{cell}.wired.spice").write_text(
            f"{head}: {cell} with the macro's wires on its own nets, for the block benches\n" + text)
    (directory / f"{CORE}.wires.spice").write_text(
        f"{head}: the macro's wires between the core's own nets, for the block benches; a bench "
        "places it on the nets it has and ties the others to a quiet net\n"
        f".subckt {WIRES} {' '.join(own)}\n" + "\n".join(wire_lines) + f"\n.ends {WIRES}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="core_netlist.py")
    commands = parser.add_subparsers(dest="command", required=True)
    leaves = commands.add_parser("leaves", help="the core of leaf instances with the levels' estimated wire loads")
    leaves.add_argument("levels", type=Path, nargs="+", help="spice/cfd_core.spice and the levels below it")
    leaves.add_argument("--output", type=Path, required=True)
    leaves.add_argument("--no-wires", action="store_true", help="leave the estimated wire loads out")
    macro = commands.add_parser("macro", help="the drawn macro's netlist: the leaf instances and the wires of its extraction")
    macro.add_argument("flat", type=Path, help="signoff's flat extraction of the macro")
    macro.add_argument("leaves", type=Path, help="the core of leaf instances")
    macro.add_argument("cells", type=Path, nargs="+", help="each leaf's own extraction as it is simulated")
    macro.add_argument("--output", type=Path, required=True)
    macro.add_argument("--cell", default=CORE)
    macro.add_argument("--supplies", default=",".join(SUPPLIES), help="nets that the report counts as supplies")
    macro.add_argument("--layout", type=Path, help="the macro's GDS, to name the nets that signoff names by a point")
    macro.add_argument("--abstracts", type=Path, nargs="*", default=[], help="the leaves' LEF files, with --layout")
    coupling = commands.add_parser("coupling", help="the switching nets' coupling to the quiet nets, as a Markdown table")
    coupling.add_argument("flat", type=Path, help="signoff's flat extraction of the macro")
    coupling.add_argument("--leaves", type=Path, help="the core of leaf instances, to tell the leaves' own share")
    coupling.add_argument("--cells", type=Path, nargs="+", default=[], help="each leaf's own extraction")
    coupling.add_argument("--switching", default=",".join(SWITCHING))
    coupling.add_argument("--victims", default=",".join(VICTIMS))
    coupling.add_argument("--budget", type=float, default=BUDGET_FF, help="fF for each pair")
    coupling.add_argument("--cell", default=CORE)
    coupling.add_argument("--layout", type=Path, help="the macro's GDS, as for macro")
    coupling.add_argument("--abstracts", type=Path, nargs="*", default=[])
    wired = commands.add_parser("blocks", help="the core's levels and its own nets with the macro's wires, for the block benches")
    wired.add_argument("macro", type=Path, help="the macro's netlist from macro")
    wired.add_argument("levels", type=Path, nargs="+", help="spice/cfd_core.spice and the levels below it")
    wired.add_argument("--output", type=Path, required=True, help="a folder")
    arguments = parser.parse_args(argv)

    if arguments.command == "blocks":
        texts, own, wire_lines = wired_levels([path.read_text() for path in arguments.levels], arguments.macro.read_text())
        arguments.output.mkdir(parents=True, exist_ok=True)
        write_wired(texts, own, wire_lines, [str(arguments.macro)] + [str(path) for path in arguments.levels], arguments.output)
        return 0

    if arguments.command == "macro":
        core = Core(arguments.leaves.read_text(), [path.read_text() for path in arguments.cells], arguments.cell)
        ports, flat, _, unknown = read_flat(core, arguments)
        if sorted(ports) != sorted(core.ports):
            raise ValueError(f"the extraction's ports {' '.join(ports)} are not the core's")
        supplies = arguments.supplies.split(",")
        wires, inner, between, negative, shifted = split_wires(core, flat, supplies)
        moved = moved_wires(inner)
        sources = [str(arguments.flat), str(arguments.leaves), "the leaves' extractions"]
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(write_macro(core, wires, moved, sources))
        print(macro_report(flat, core.leaf_capacitance(), wires, inner, between, negative, moved,
                           supplies, unknown, shifted), end="")
        return 0

    if arguments.command == "coupling":
        core = None
        if arguments.leaves:
            core = Core(arguments.leaves.read_text(), [path.read_text() for path in arguments.cells], arguments.cell)
            _, flat, nets, _ = read_flat(core, arguments)
        else:
            _, flat, nets = flat_extraction(arguments.flat.read_text(), arguments.cell)
        table, _ = coupling_table(core, flat, nets, arguments.switching.split(","), arguments.victims.split(","), arguments.budget)
        print(table, end="")
        return 0

    sources = [str(path) for path in arguments.levels]
    ports, lines = leaf_core([path.read_text() for path in arguments.levels], wires=not arguments.no_wires)
    note = "the leaves' instances" + (" alone" if arguments.no_wires else " and the estimated wires between them")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(write_core(ports, lines, sources, note))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        sys.exit(f"core_netlist.py: {error}")
