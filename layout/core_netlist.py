"""The analog core as one subcircuit of leaf instances, from the levels of spice/."""
import argparse
import re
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
            for name, (ports, cell_body) in subcircuits([text]).items():
                if name in self.cells:
                    raise ValueError(f"{name} is given twice")
                self.cells[name] = (ports, cell_body)
                self.texts[name] = blocks(text)[name]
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
        self.names = sorted((name for name, _, _ in self.instances), key=len, reverse=True)

    def owner(self, net):
        """None for a net of the core's own level, or the instance whose inner net it is."""
        if net in self.top:
            return None
        for name in self.names:
            if net.startswith(name + "_"):
                return name
        return ""

    def leaf_capacitance(self):
        """Every leaf's own capacitors mapped through its instance, summed by pair of nets."""
        total = {}
        for name, nets, cell in self.instances:
            ports, body = self.cells[cell]
            mapping = dict(zip(ports, nets))
            for (first, second), farads in capacitances(body).items():
                key = pair(mapping.get(first, f"{name}_{first}"), mapping.get(second, f"{name}_{second}"))
                if key[0] != key[1]:
                    total[key] = total.get(key, 0.0) + farads
        return total

    def used_cells(self):
        return list(dict.fromkeys(cell for _, _, cell in self.instances))


def flat_extraction(text, name=CORE):
    found = subcircuits([text])
    if name not in found:
        raise ValueError(f"no {name} in the extraction")
    ports, body = found[name]
    nets = set(ports)
    for line in body:
        nets.update(word for word in line.split()[1:] if "=" not in word)
    return ports, capacitances(body), nets


def split_wires(core, flat):
    """The flat extraction less the leaves' own: capacitance between the core's own nets, coupling
    from them into a leaf's inner nets (moved to that leaf's ground), what is left between inner
    nets, and what came out negative."""
    leaves = core.leaf_capacitance()
    wires, inner, between, negative = {}, [], [], []
    for key in sorted(set(flat) | set(leaves)):
        rest = flat.get(key, 0.0) - leaves.get(key, 0.0)
        if abs(rest) <= max(RESOLUTION, 1e-5 * max(flat.get(key, 0.0), leaves.get(key, 0.0))):
            continue
        owners = [core.owner(net) for net in key]
        if rest < 0:
            negative.append((key, rest))
        elif owners == [None, None]:
            wires[key] = wires.get(key, 0.0) + rest
        elif None in owners:
            top, net = key if owners[0] is None else key[::-1]
            leaf = owners[1] if owners[0] is None else owners[0]
            ground = core.grounds.get(leaf)
            inner.append((top, net, leaf, ground, rest))
        else:
            between.append((key, owners, rest))
    return wires, inner, between, negative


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


def macro_report(flat, leaves, wires, inner, between, negative, moved, supplies=SUPPLIES):
    out = ["| Part | fF |", "|---|---:|"]
    rows = [("flat extraction", sum(flat.values())),
            ("leaves' own extractions", sum(leaves.values())),
            ("macro wires between the core's nets", sum(wires.values())),
            ("coupling into leaves, moved to their ground", sum(moved.values())),
            ("coupling into leaves, left out (onto the leaf's ground itself or an unknown leaf)",
             sum(entry[4] for entry in inner) - sum(moved.values())),
            ("between inner nets, left out", sum(entry[2] for entry in between)),
            ("negative, left out", sum(entry[1] for entry in negative))]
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
                           ("Largest negative, left out", negative)):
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
    coupling = commands.add_parser("coupling", help="the switching nets' coupling to the quiet nets, as a Markdown table")
    coupling.add_argument("flat", type=Path, help="signoff's flat extraction of the macro")
    coupling.add_argument("--leaves", type=Path, help="the core of leaf instances, to tell the leaves' own share")
    coupling.add_argument("--cells", type=Path, nargs="+", default=[], help="each leaf's own extraction")
    coupling.add_argument("--switching", default=",".join(SWITCHING))
    coupling.add_argument("--victims", default=",".join(VICTIMS))
    coupling.add_argument("--budget", type=float, default=BUDGET_FF, help="fF for each pair")
    coupling.add_argument("--cell", default=CORE)
    arguments = parser.parse_args(argv)

    if arguments.command == "macro":
        core = Core(arguments.leaves.read_text(), [path.read_text() for path in arguments.cells], arguments.cell)
        ports, flat, _ = flat_extraction(arguments.flat.read_text(), arguments.cell)
        if sorted(ports) != sorted(core.ports):
            raise ValueError(f"the extraction's ports {' '.join(ports)} are not the core's")
        wires, inner, between, negative = split_wires(core, flat)
        moved = moved_wires(inner)
        sources = [str(arguments.flat), str(arguments.leaves), "the leaves' extractions"]
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(write_macro(core, wires, moved, sources))
        print(macro_report(flat, core.leaf_capacitance(), wires, inner, between, negative, moved,
                           arguments.supplies.split(",")), end="")
        return 0

    if arguments.command == "coupling":
        core = None
        if arguments.leaves:
            core = Core(arguments.leaves.read_text(), [path.read_text() for path in arguments.cells], arguments.cell)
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
