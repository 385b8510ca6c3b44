"""Write the channel's LVS schematic: the core's, the routed logic's gates as kit cells, and the channel level."""
import argparse
import re
import sys

# the kit's cell netlists give sizes in microns with a stray "u"
KIT_SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)u\b")

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def flat(name):
    """A Verilog net or bit as a SPICE node: brackets and escapes dropped."""
    name = name.strip().lstrip("\\").strip()
    return re.sub(r"\[(\d+)\]$", r"\1", name).replace("[", "_").replace("]", "_").replace("$", "_")


def read_verilog(path):
    text = re.sub(r"//[^\n]*", "", open(path).read())
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not module:
        sys.exit(f"{path}: no module")
    body = module.group(3)

    ports = set()
    for direction, width, names in re.findall(r"\b(input|output|inout)\b\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);", body):
        for name in (part.strip() for part in names.split(",")):
            if width:
                high, low = map(int, re.findall(r"\d+", width))
                ports.update(f"{name}{bit}" for bit in range(min(high, low), max(high, low) + 1))
            else:
                ports.add(name)

    if re.search(r"\bassign\b", body):
        sys.exit(f"{path}: assign statements are not supported")

    instances = []
    pattern = re.compile(r"\b(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S)
    for cell, name, connections in pattern.findall(body):
        pins = {pin: net.strip() for pin, net in re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+\s)?[^()]*?)\s*\)", connections)}
        instances.append((cell, flat(name), pins))
    if not instances:
        sys.exit(f"{path}: no kit cells")
    return module.group(1), ports, instances


def read_cells(path, wanted):
    cells, order, current = {}, {}, None
    for line in open(path):
        match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.I)
        if match and match.group(1) in wanted:
            current = match.group(1)
            order[current] = match.group(2).split()
            cells[current] = [line]
        elif current:
            cells[current].append(KIT_SIZE.sub(lambda m: f"{m.group(1)}={float(m.group(2)) * 1e-6:g}", line))
            if re.match(r"\.ends", line, re.I):
                current = None
    missing = wanted - set(cells)
    if missing:
        sys.exit(f"{path}: no subcircuit for {' '.join(sorted(missing))}")
    return cells, order


def logic_level(ports, instances, order, level_ports):
    """The gates as one level with the behavioural logic's name and pins."""
    signal_ports = [port for port in level_ports if port not in ("VDD", "VSS")]
    if set(signal_ports) != ports:
        sys.exit(f"ports differ: netlist {sorted(ports)} against level {sorted(signal_ports)}")
    lines = [f".subckt cfd_logic {' '.join(level_ports)}\n"]
    spare = 0
    for cell, name, pins in instances:
        nodes = []
        for pin in order[cell]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pins.get(pin):
                nodes.append(flat(pins[pin]))
            else:
                spare += 1
                nodes.append(f"open_{spare}")
        lines.append(f"X{name} {' '.join(nodes)} {cell}\n")
    lines.append(".ends cfd_logic\n")
    return lines


def logic_netlist(verilog, cells_path, behaviour):
    """The kit cells that the flow's final netlist uses, then the level cfd_logic with the
    behavioural level's pin order."""
    _, ports, instances = read_verilog(verilog)
    cells, order = read_cells(cells_path, {cell for cell, _, _ in instances})
    header = re.search(r"^\.subckt\s+cfd_logic\s+(.*)$", open(behaviour).read(), re.M)
    if not header:
        sys.exit(f"{behaviour}: no cfd_logic level")
    lines = []
    for cell in sorted(cells):
        lines.extend(cells[cell])
    return lines + logic_level(ports, instances, order, header.group(1).split())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("core", help="the core's LVS schematic")
    parser.add_argument("verilog", help="the flow's final netlist")
    parser.add_argument("cells", help="the kit's cell netlists")
    parser.add_argument("behaviour", help="the logic's level, for its pin order")
    parser.add_argument("channel", help="the channel level")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    logic = logic_netlist(args.verilog, args.cells, args.behaviour)

    with open(args.output, "w") as out:
        out.write(f"* Written by layout/channel_netlist.py from {args.core}, {args.verilog} and {args.channel}\n")
        out.write(open(args.core).read())
        out.writelines(logic)
        out.write(open(args.channel).read())


if __name__ == "__main__":
    main()
