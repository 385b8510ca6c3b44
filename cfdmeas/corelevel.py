"""Bench copies of the analog core and of the channel level around it."""
import re

from cfdmeas import MeasureError

CORE = "cfd_core"
SUPPLY_PORTS = ("VDDA", "VSSA", "VDDD", "VSSD", "SGND")
CORE_LINE = re.compile(r"^(xcore\s.*\s)cfd_core\s*$", re.IGNORECASE)


def core_variant(text, name, pattern, edit, ports=()):
    """The cfd_core of a netlist as NAME, with PORTS added and the one line that matches PATTERN
    replaced by the lines that EDIT returns for its match."""
    # the leaves' subcircuits that a netlist may hold after the core are left out
    lines, found = [], {"subckt": 0, "line": 0, "ends": 0}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", CORE]:
            if any(port in words[2:] for port in ports):
                raise MeasureError(f"{CORE} has {' or '.join(ports)} as a port already")
            lines.append(" ".join([".subckt", name] + words[2:] + list(ports)))
            found["subckt"] += 1
            inside = True
        elif not inside:
            continue
        elif words[:1] == [".ends"]:
            lines.append(f".ends {name}")
            found["ends"] += 1
            inside = False
        elif match := re.match(pattern, line, re.IGNORECASE):
            found["line"] += 1
            lines.extend(edit(match))
        else:
            lines.append(line)
    if found != {"subckt": 1, "line": 1, "ends": 1}:
        raise MeasureError(f"expected one {CORE} with one line of {pattern!r}, found {found['subckt']} "
                           f"subcircuits and {found['line']} lines")
    return lines


def channel_on(lines, name, nets=()):
    """Channel-level lines with the core instance on subcircuit NAME, NETS added before it."""
    result, found = [], 0
    for line in lines:
        match = CORE_LINE.match(line)
        if match:
            found += 1
            line = match[1] + "".join(f"{net} " for net in nets) + name
        result.append(line)
    if found != 1:
        raise MeasureError(f"expected one xcore instance of {CORE} in the channel level, found {found}")
    return result


def channel_level(lines, old, new, ports):
    """Lines of the channel level OLD as NEW, with PORTS added before its supply ports."""
    result, found = [], {"subckt": 0, "ends": 0}
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", old]:
            if tuple(words[-5:]) != SUPPLY_PORTS or any(port in words for port in ports):
                raise MeasureError(f"{old} does not end its ports with {' '.join(SUPPLY_PORTS)}, or has "
                                   f"{' or '.join(ports)} as a port")
            line = " ".join([".subckt", new] + words[2:-5] + list(ports) + words[-5:])
            found["subckt"] += 1
        elif words[:1] == [".ends"]:
            line = f".ends {new}"
            found["ends"] += 1
        result.append(line)
    if found != {"subckt": 1, "ends": 1}:
        raise MeasureError(f"expected one {old}")
    return result
