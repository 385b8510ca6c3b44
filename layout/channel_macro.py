"""The channel macro as it is simulated: the core macro, the routed logic's kit cells as transistors and the channel's own wires."""
import argparse
import re
import sys
from pathlib import Path

from core_netlist import body_nets, capacitances, femto, instance, pair, subcircuits, value

CHANNEL = "cfd_channel"
CORE = "cfd_core"
LOGIC = "cfd_logic"
RESOLUTION = 1e-18     # below Magic's printed digits


# READING

def level_instances(body):
    return [instance(line) for line in body if line[0].lower() == "x"]


def device(line):
    """Name, nets, model and parameters of a device line of a kit cell or an extraction."""
    words = line.split()
    model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
    if model is None:
        raise ValueError(f"not a device of the kit: {line!r}")
    params = dict(word.lower().split("=", 1) for word in words[model + 1:])
    return words[0], words[1:model], words[model], params


def is_fet(model, nets):
    return "fet_" in model and len(nets) == 4


def flat_name(*path):
    """A hierarchical net as signoff's flat extraction names it: x1/n becomes x1_n, in lower case."""
    return re.sub(r"[^\w!\[\]]+", "_", "/".join(path).replace("-", "n")).strip("_").lower()


def size(params, name):
    return f"{value(params[name]):.6g}"


class Channel:
    """The channel level, the logic's gates and the kit cells of the channel's LVS schematic."""

    def __init__(self, schematic):
        found = subcircuits([schematic])
        for name in (CHANNEL, CORE, LOGIC):
            if name not in found:
                raise ValueError(f"no {name} in the channel's schematic")
        self.ports, body = found[CHANNEL]
        placed = {cell: (name, nets) for name, nets, cell in level_instances(body)}
        if set(placed) != {CORE, LOGIC} or len(body) != 2:
            raise ValueError(f"{CHANNEL} must hold one {CORE} and one {LOGIC} and nothing else")
        self.core_line = body[[line.split()[-1] for line in body].index(CORE)]
        self.core_name, self.core_nets = placed[CORE]
        self.logic_name, logic_nets = placed[LOGIC]
        logic_ports, logic_body = found[LOGIC]
        self.logic_map = dict(zip(logic_ports, logic_nets))
        self.gates = level_instances(logic_body)
        self.cells = {cell: found[cell] for _, _, cell in self.gates}
        self.level_nets = {net.lower(): net for net in self.ports + self.core_nets + logic_nets}
        self.core_ports = found[CORE][0]

    def logic_net(self, net):
        """A net of the logic level under the name that the flat extraction gives it."""
        if net in self.logic_map:
            return self.logic_map[net].lower()
        return flat_name(self.logic_name, net)

    def devices(self):
        """Every device of every gate as (name, nets, model, w, l), MOSFETs as drain, gate, source and body."""
        found = []
        for gate, pins, cell in self.gates:
            ports, body = self.cells[cell]
            if len(ports) != len(pins):
                raise ValueError(f"{gate} has {len(pins)} nets for {len(ports)} pins of {cell}")
            mapping = {port: self.logic_net(net) for port, net in zip(ports, pins)}
            for line in body:
                if line[0].lower() != "x":
                    raise ValueError(f"{cell}: only devices are expected, not {line!r}")
                name, nets, model, params = device(line)
                if set(params) != {"w", "l"}:
                    raise ValueError(f"{cell}: unexpected parameters in {line!r}")
                ends = [mapping.get(net) or flat_name(self.logic_name, gate, net) for net in nets]
                found.append((f"{gate}_{name}", ends, model, size(params, "w"), size(params, "l")))
        return found


def flat_devices(body):
    """The extraction's MOSFETs by model, size, gate, body and ends, each with its junctions."""
    found = {}
    for line in body:
        if line[0].lower() != "x":
            continue
        _, nets, model, params = device(line)
        if not is_fet(model, nets):
            continue
        drain, gate, source, bulk = (net.lower() for net in nets)
        key = (model, size(params, "w"), size(params, "l"), gate, bulk, tuple(sorted((drain, source))))
        junctions = {"drain": drain, "ad": params["ad"], "pd": params["pd"], "as": params["as"], "ps": params["ps"]}
        found.setdefault(key, []).append(junctions)
    return found


# THE CHANNEL'S OWN WIRES
# What the channel's flat extraction holds beyond the core's, pair of nets by pair of nets. The
# core sits at the channel's origin, so a net that signoff names by a point keeps its name.

def core_capacitance(core_flat, channel):
    ports, body = subcircuits([core_flat])[CORE]
    if ports != channel.core_ports:
        raise ValueError("the core's extraction has other ports than its schematic")
    mapping = {port: net.lower() for port, net in zip(ports, channel.core_nets)}
    inner = {net for net in body_nets(body) if net not in mapping}

    def net(node):
        return mapping.get(node, f"{channel.core_name}_{node}".lower())

    total = {}
    for (first, second), farads in capacitances(body).items():
        key = pair(net(first), net(second))
        total[key] = total.get(key, 0.0) + farads
    return total, {node.lower() for node in inner if node.lower().startswith("net_")}


def channel_wires(channel_body, core, points, core_name):
    def net(node):
        lower = node.lower()
        return f"{core_name}_{lower}" if lower in points else lower

    flat = {}
    for (first, second), farads in capacitances(channel_body).items():
        key = pair(net(first), net(second))
        if key[0] != key[1]:
            flat[key] = flat.get(key, 0.0) + farads
    wires, negative, core_changed = {}, {}, {}
    for key in set(flat) | set(core):
        farads = flat.get(key, 0.0) - core.get(key, 0.0)
        if abs(farads) <= max(RESOLUTION, 1e-5 * max(flat.get(key, 0.0), core.get(key, 0.0))):
            continue
        if any(node.startswith(f"{core_name}_") for node in key):
            core_changed[key] = farads
        elif farads < 0:
            negative[key] = farads
        else:
            wires[key] = farads
    return flat, wires, negative, core_changed


# THE CORE, FLAT
# signoff reads the node xdut.x1.n of a deck as xdut.x1_n once its cell is extracted, so the
# channel's netlist holds the core macro's leaves and wires in the channel's own level

def flat_core(macro_text, channel):
    """The core macro's leaf devices and wires as lines of the channel level, each net under the
    name that the flat extraction gives it."""
    found = subcircuits([macro_text])
    if CORE not in found:
        raise ValueError(f"no {CORE} in the core macro's netlist")
    ports, body = found[CORE]
    if ports != channel.core_ports:
        raise ValueError("the core macro has other ports than the core's schematic")
    outer = dict(zip(ports, channel.core_nets))

    def core_net(node):
        return outer[node] if node in outer else flat_name(channel.core_name, node)

    lines = []
    for line in body:
        words = line.split()
        if line[0].lower() == "c":
            element, first, second, farads = words
            lines.append(f"{element}_{channel.core_name} {core_net(first)} {core_net(second)} {farads}")
            continue
        leaf, nets, cell = instance(line)
        if cell not in found:
            raise ValueError(f"the core macro's netlist holds no {cell}")
        leaf_ports, leaf_body = found[cell]
        if len(leaf_ports) != len(nets):
            raise ValueError(f"{leaf} has {len(nets)} nets for {len(leaf_ports)} ports of {cell}")
        mapping = {port: core_net(net) for port, net in zip(leaf_ports, nets)}

        def leaf_net(node):
            return mapping.get(node) or flat_name(channel.core_name, leaf, node)

        for element in leaf_body:
            words = element.split()
            if element[0].lower() == "c":
                lines.append(f"{words[0]}_{channel.core_name}_{leaf} {leaf_net(words[1])} {leaf_net(words[2])} {words[3]}")
                continue
            name, nodes, model, _ = device(element)
            rest = words[1 + len(nodes):]
            lines.append(" ".join([f"{name}_{channel.core_name}_{leaf}"] + [leaf_net(node) for node in nodes] + rest))
    return lines


# WRITING

def channel_lines(channel, devices, junctions, wires, probed=False, core=None):
    """The channel level's lines, with the core as its instance or as the lines of flat_core.
    Probed, the logic's devices and its wires to its own supplies are on nodes of their own, each
    joined to its supply through a 0 V source."""
    supplies = {channel.logic_net(port): f"{channel.logic_name}_{port}".lower() for port in ("VDD", "VSS")} if probed else {}
    logic = f"{channel.logic_name}_"

    def spelled(net):
        return channel.level_nets.get(net, net)

    lines = [f".subckt {CHANNEL} {' '.join(channel.ports)}"]
    lines += [channel.core_line] if core is None else ["* CORE MACRO"] + [" ".join(spelled(word) if index and "=" not in word else word
                                                                                for index, word in enumerate(line.split()))
                                                                       for line in core]
    if probed:
        lines += ["* THE LOGIC'S SUPPLY CURRENT"]
        lines += [f"V{node} {spelled(supply)} {node} 0" if node.endswith("vdd") else f"V{node} {node} {spelled(supply)} 0"
                  for supply, node in supplies.items()]
    lines.append("* LOGIC")
    for (name, nets, model, width, length), drawn in zip(devices, junctions):
        sizes = f" ad={drawn[0]} as={drawn[2]} pd={drawn[1]} ps={drawn[3]}" if drawn else ""
        nodes = " ".join(spelled(supplies.get(net, net)) for net in nets)
        lines.append(f"X{channel.logic_name}_{name} {nodes} {model} w={width} l={length}{sizes}")
    lines.append("* CHANNEL WIRES")
    for index, ((first, second), farads) in enumerate(sorted(wires.items())):
        if first.startswith(logic) or second.startswith(logic):
            first, second = supplies.get(first, first), supplies.get(second, second)
        lines.append(f"Cc{index} {spelled(first)} {spelled(second)} {femto(farads)}")
    lines.append(f".ends {CHANNEL}")
    return lines


def write(channel, devices, junctions, wires, macro_text, sources):
    head = (f"* Written by layout/channel_macro.py from {', '.join(sources)}: the core macro's leaves and wires, the "
            "logic's kit cells as transistors with the drawn junctions, and the channel's wires beyond the core's own, "
            "as one flat level")
    core = flat_core(macro_text, channel)
    return "\n".join([head] + channel_lines(channel, devices, junctions, wires, core=core)) + "\n"


def write_level(channel, devices, junctions, wires, sources):
    head = (f"* Written by layout/channel_macro.py from {', '.join(sources)}: the channel level of the "
            f"extracted macro for benches that take {CORE} from the core macro's netlist, with the logic's "
            "supply current through 0 V sources")
    return "\n".join([head] + channel_lines(channel, devices, junctions, wires, probed=True)) + "\n"


def drawn_junctions(devices, flat):
    """Each kit MOSFET's junctions from the drawn device with its model, size, gate, body and
    ends, drain and source as the kit writes them; None for the other devices."""
    found, missing = [], []
    for name, nets, model, width, length in devices:
        if not is_fet(model, nets):
            found.append(None)
            continue
        drain, gate, source, bulk = nets
        candidates = flat.get((model, width, length, gate, bulk, tuple(sorted((drain, source)))))
        if not candidates:
            missing.append(name)
            found.append(None)
            continue
        drawn = candidates.pop(0)
        if drawn["drain"] == drain:
            found.append((drawn["ad"], drawn["pd"], drawn["as"], drawn["ps"]))
        else:
            found.append((drawn["as"], drawn["ps"], drawn["ad"], drawn["pd"]))
    if missing:
        raise ValueError(f"{len(missing)} kit transistors have no drawn device, the first {', '.join(missing[:5])}")
    return found


def report(channel, flat, core, wires, negative, core_changed, count):
    logic = f"{channel.logic_name}_"

    def share(test):
        return sum(farads for key, farads in wires.items() if test(key)) * 1e15

    rows = [("channel's flat extraction", sum(flat.values()) * 1e15),
            ("core macro's own extraction", sum(core.values()) * 1e15),
            ("logic, between its own nets", share(lambda key: all(node.startswith(logic) for node in key))),
            ("logic, to the channel's nets and supplies", share(lambda key: sum(node.startswith(logic) for node in key) == 1)),
            ("between the channel's nets and supplies", share(lambda key: not any(node.startswith(logic) for node in key))),
            ("negative, left out", sum(negative.values()) * 1e15),
            ("on the core's inner nets, left out", sum(core_changed.values()) * 1e15)]
    out = [f"{count} kit devices of the logic, each MOSFET with its drawn junctions.", "",
           "| Part | fF |", "|---|---:|"]
    out += [f"| {name} | {femtos:.2f} |" for name, femtos in rows]
    top = {}
    for key, farads in wires.items():
        if any(node.startswith(logic) for node in key):
            continue
        top[key] = farads
    out += ["", "| Largest between the channel's nets and supplies | fF |", "|---|---:|"]
    out += [f"| {channel.level_nets.get(first, first)} to {channel.level_nets.get(second, second)} | {farads * 1e15:.3f} |"
            for (first, second), farads in sorted(top.items(), key=lambda item: -item[1])[:12]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="channel_macro.py")
    parser.add_argument("flat", type=Path, help="signoff's flat extraction of the channel")
    parser.add_argument("schematic", type=Path, help="the channel's LVS schematic")
    parser.add_argument("core_flat", type=Path, help="signoff's flat extraction of the core macro")
    parser.add_argument("macro", type=Path, help="the core macro's netlist as it is simulated")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--level", type=Path, help="also the channel level alone, the logic's supply probed")
    arguments = parser.parse_args(argv)

    channel = Channel(arguments.schematic.read_text())
    found = subcircuits([arguments.flat.read_text()])
    if CHANNEL not in found:
        raise ValueError(f"no {CHANNEL} in {arguments.flat}")
    flat_ports, flat_body = found[CHANNEL]
    if [port.lower() for port in flat_ports] != [port.lower() for port in channel.ports]:
        raise ValueError("the channel's extraction has other ports than its schematic")

    core, points = core_capacitance(arguments.core_flat.read_text(), channel)
    flat, wires, negative, core_changed = channel_wires(flat_body, core, points, channel.core_name)
    if sum(abs(farads) for farads in core_changed.values()) > 1e-15:
        raise ValueError(f"the channel's extraction changes the core's inner nets by "
                         f"{sum(core_changed.values()) * 1e15:.3f} fF")

    devices = channel.devices()
    junctions = drawn_junctions(devices, flat_devices(flat_body))

    known = set(channel.level_nets) | {net for entry in devices for net in entry[1]}
    unknown = sorted({node for key in wires for node in key} - known)
    if unknown:
        raise ValueError(f"{len(unknown)} nets of the extraction are neither the channel's nor the logic's, "
                         f"the first {', '.join(unknown[:5])}")

    macro_text = arguments.macro.read_text()
    if not re.search(rf"^\.subckt\s+{CORE}\s", macro_text, re.MULTILINE):
        raise ValueError(f"no {CORE} in {arguments.macro}")
    sources = [str(arguments.flat), str(arguments.schematic), str(arguments.core_flat), str(arguments.macro)]
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(write(channel, devices, junctions, wires, macro_text, sources))
    if arguments.level:
        arguments.level.parent.mkdir(parents=True, exist_ok=True)
        arguments.level.write_text(write_level(channel, devices, junctions, wires, sources))
    print(report(channel, flat, core, wires, negative, core_changed, len(devices)), end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        sys.exit(f"channel_macro.py: {error}")
