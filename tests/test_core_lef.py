import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
BUILT = ROOT / "build" / "layout" / "cfd_core.lef"
CASE = ROOT / "tests" / "cases" / "core_lef.lef"

# The channel macros abut north and south, so only signal wires may cross those edges
CLEARANCE = 1.0        # um from the north and south edges
TOUCH = 0.005          # um, a pin on an edge
KEPT_OFF_ROWS = ("SGND", "VBL", "VDDA", "VSSA", "VDDD", "VSSD")
EAST = ("CODE5", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0", "RND", "WADJ", "TEST", "ZC", "ARM")
WEST = ("IN", "VBL", "SGND")


def read_lef(text):
    """The first macro's box and each pin's shapes as (layer, x0, y0, x1, y1)."""
    words = re.sub(r"#.*", "", text).replace(";", " ; ").split()
    name = origin = size = pin = layer = None
    pins = {}

    def statement(index):
        end = words.index(";", index)
        return words[index + 1:end], end + 1

    index = 0
    while index < len(words):
        word = words[index]
        if word == "MACRO" and name is None:
            name, index = words[index + 1], index + 2
        elif word == "PIN" and name:
            pin, index = words[index + 1], index + 2
            pins.setdefault(pin, [])
        elif word == "END" and index + 1 < len(words) and pin and words[index + 1] == pin:
            pin, layer, index = None, None, index + 2
        elif word == "END" and index + 1 < len(words) and words[index + 1] == name:
            break
        elif word in ("PORT", "END", "OBS"):
            index += 1
        else:
            values, index = statement(index)
            if word == "ORIGIN":
                origin = (float(values[0]), float(values[1]))
            elif word == "SIZE":
                size = (float(values[0]), float(values[2]))
            elif word == "LAYER":
                layer = values[0]
            elif word in ("RECT", "POLYGON") and pin:
                numbers = [float(value) for value in values if value not in ("MASK", "ITERATE")]
                if values[:1] == ["MASK"]:
                    numbers = numbers[1:]
                xs, ys = numbers[0::2], numbers[1::2]
                pins[pin].append((layer, min(xs), min(ys), max(xs), max(ys)))
    if name is None or origin is None or size is None:
        raise ValueError("no macro with an origin and a size")
    x0, y0 = -origin[0], -origin[1]
    return name, (x0, y0, x0 + size[0], y0 + size[1]), pins


def problems(text):
    _, (left, bottom, right, top), pins = read_lef(text)
    found = []
    for name in sorted(set(KEPT_OFF_ROWS + EAST + WEST)):
        if not pins.get(name):
            found.append(f"{name}: no pin shape")
    for name in KEPT_OFF_ROWS:
        for layer, _, y0, _, y1 in pins.get(name, []):
            if y1 > top - CLEARANCE:
                found.append(f"{name}: {layer} shape at y = {y1:.3f} within {CLEARANCE} um of the north edge")
            if y0 < bottom + CLEARANCE:
                found.append(f"{name}: {layer} shape at y = {y0:.3f} within {CLEARANCE} um of the south edge")
    for names, edge, side in ((EAST, 3, "east"), (WEST, 1, "west")):
        for name in names:
            shapes = pins.get(name, [])
            if shapes and not any(abs(shape[edge] - (right if side == "east" else left)) <= TOUCH for shape in shapes):
                found.append(f"{name}: not on the {side} edge")
    return found


def test_the_case_passes():
    assert problems(CASE.read_text()) == []


def test_the_case_reads_its_box_and_pins():
    name, box, pins = read_lef(CASE.read_text())
    assert name == "cfd_core"
    assert box == (-10.0, -5.0, 290.0, 195.0)
    assert pins["VSSD"] == [("met4", 250.0, 0.0, 270.0, 190.0)]


@pytest.mark.parametrize("old, new, problem", [
    ("RECT 240.000 0.000 245.000 190.000", "RECT 240.000 0.000 245.000 194.500", "VDDD: met4 shape at y = 194.500 within 1.0 um of the north edge"),
    ("RECT -10.000 80.000 -8.000 81.000", "RECT -10.000 -5.000 -8.000 81.000", "VBL: met3 shape at y = -5.000 within 1.0 um of the south edge"),
    ("RECT -7.000 20.000 30.000 23.000", "RECT -7.000 20.000 30.000 194.200", "SGND: met4 shape at y = 194.200 within 1.0 um of the north edge"),
    ("270.000 190.000 250.000 190.000", "270.000 195.000 250.000 195.000", "VSSD: met4 shape at y = 195.000 within 1.0 um of the north edge"),
    ("RECT 288.000 120.000 290.000 120.500", "RECT 287.000 120.000 289.000 120.500", "ZC: not on the east edge"),
    ("RECT -10.000 100.000 -8.000 101.000", "RECT 288.000 100.000 290.000 101.000", "IN: not on the west edge"),
    ("  PIN WADJ\n", "  PIN WADJX\n", "WADJ: no pin shape"),
])
def test_a_fault_in_the_case_is_found(old, new, problem):
    text = CASE.read_text()
    assert old in text
    assert problem in problems(text.replace(old, new, 1))


# Every other test of a built file runs after make, so a missing abstract fails
def test_the_built_macro():
    assert BUILT.exists(), f"{BUILT.relative_to(ROOT)} is missing: make layout"
    name, _, _ = read_lef(BUILT.read_text())
    assert name == "cfd_core"
    assert problems(BUILT.read_text()) == []
