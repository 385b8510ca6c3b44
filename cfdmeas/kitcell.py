"""Write the kit's own functional Verilog of the standard cells that an RTL file instantiates."""
import argparse
import re
import sys
from pathlib import Path

from cfdmeas import MeasureError

KIT = "sky130_fd_sc_hd"
INSTANCE = re.compile(rf"^\s*({KIT}__[a-z0-9_]+)\s+\w+\s*\(", re.M)
PRIMITIVE = re.compile(rf"\b({KIT}__udp_[\w$]+)\s+\w+\s*\(")


def instantiated(rtl):
    """The kit cells that the RTL instantiates, in order of first use."""
    text = re.sub(r"//[^\n]*", "", rtl)
    cells = []
    for cell in INSTANCE.findall(text):
        if cell not in cells:
            cells.append(cell)
    return cells


def functional_model(library, cell):
    """The cell's functional model without supply pins, which the kit guards as CELL_FUNCTIONAL_V."""
    guard = f"`ifndef {cell.upper()}_FUNCTIONAL_V"
    start = library.find(guard)
    if start < 0:
        raise MeasureError(f"the kit's Verilog has no functional model of {cell}")
    match = re.compile(rf"^module\s+{cell}\s*\(.*?^endmodule\b", re.M | re.S).search(library, start)
    if not match:
        raise MeasureError(f"the functional model of {cell} has no module")
    model = match.group(0)
    if re.search(r"\b(specify|VPWR|VGND)\b", model):
        raise MeasureError(f"the model of {cell} found is not the functional one without supplies")
    return model


def primitive(primitives, name):
    match = re.compile(rf"^primitive\s+{re.escape(name)}\s*\(.*?^endprimitive\b", re.M | re.S).search(primitives)
    if not match:
        raise MeasureError(f"the kit's primitives have no {name}")
    return match.group(0)


def models(rtl, library, primitives):
    """Every primitive that the cells use, then the cells; empty where the RTL holds no kit cell."""
    cells = [functional_model(library, cell) for cell in instantiated(rtl)]
    used = []
    for model in cells:
        for name in PRIMITIVE.findall(model):
            if name not in used:
                used.append(name)
    return [primitive(primitives, name) for name in used] + cells


def write(rtl_path, folder, output):
    folder = Path(folder)
    parts = models(Path(rtl_path).read_text(), (folder / f"{KIT}.v").read_text(),
                   (folder / "primitives.v").read_text())
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w") as out:
        out.write(f"// Written by python3 -m cfdmeas.kitcell from {rtl_path} and the kit's Verilog in {folder}\n")
        for part in parts:
            out.write(f"\n{part}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.kitcell")
    parser.add_argument("rtl", help="the RTL file whose kit cells are wanted")
    parser.add_argument("--library", required=True, help=f"the kit's Verilog folder, with {KIT}.v and primitives.v")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        write(args.rtl, args.library, args.output)
    except (MeasureError, OSError) as error:
        print(f"cfdmeas.kitcell: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
