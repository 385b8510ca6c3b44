"""Write the routed logic's own LVS schematic: the flow's gates as kit cells in the level cfd_logic."""
import argparse
import re
import sys

from channel_netlist import logic_level, read_cells, read_verilog


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog", help="the flow's final netlist")
    parser.add_argument("cells", help="the kit's cell netlists")
    parser.add_argument("behaviour", help="the logic's behavioural level, for its pin order")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    _, ports, instances = read_verilog(args.verilog)
    cells, order = read_cells(args.cells, {cell for cell, _, _ in instances})
    header = re.search(r"^\.subckt\s+cfd_logic\s+(.*)$", open(args.behaviour).read(), re.M)
    if not header:
        sys.exit(f"{args.behaviour}: no cfd_logic level")

    with open(args.output, "w") as out:
        out.write(f"* Written by layout/logic_netlist.py from {args.verilog}\n")
        for cell in sorted(cells):
            out.writelines(cells[cell])
        out.writelines(logic_level(ports, instances, order, header.group(1).split()))


if __name__ == "__main__":
    main()
