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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="core_netlist.py")
    commands = parser.add_subparsers(dest="command", required=True)
    leaves = commands.add_parser("leaves", help="the core of leaf instances with the levels' estimated wire loads")
    leaves.add_argument("levels", type=Path, nargs="+", help="spice/cfd_core.spice and the levels below it")
    leaves.add_argument("--output", type=Path, required=True)
    leaves.add_argument("--no-wires", action="store_true", help="leave the estimated wire loads out")
    arguments = parser.parse_args(argv)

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
