"""Write the routed logic's own LVS schematic: the flow's gates as kit cells in the level cfd_logic."""
import argparse

from channel_netlist import logic_netlist


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog", help="the flow's final netlist")
    parser.add_argument("cells", help="the kit's cell netlists")
    parser.add_argument("behaviour", help="the logic's behavioural level, for its pin order")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    logic = logic_netlist(args.verilog, args.cells, args.behaviour)

    with open(args.output, "w") as out:
        out.write(f"* Written by layout/logic_netlist.py from {args.verilog}\n")
        out.writelines(logic)


if __name__ == "__main__":
    main()
