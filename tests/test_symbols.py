import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
FAULTS = ROOT / "tests" / "faults"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "sky130A" / "libs.tech" / "xschem" / "xschemrc"

CELLS = ["cfd_ladder", "cfd_lumped", "cfd_divider", "cfd_testsw", "cfd_zcc_pre", "cfd_gain",
         "cfd_d2s", "cfd_delay", "cfd_arm_pre", "cfd_arm_gain", "cfd_arm_d2s", "cfd_latch",
         "cfd_trimdac", "cfd_bias", "cfd_decap"]

# planted symbol faults and the cell each one breaks
SYMBOL_FAULTS = {
    "symbol_pin_missing": "cfd_latch",
    "symbol_pins_swapped": "cfd_zcc_pre",
    "symbol_pin_direction": "cfd_delay",
}

SUBCKT = re.compile(r"^\**\.subckt\s+(\S+)(.*)$", re.M)
PIN_COMMENT = re.compile(r"^\*\.(ipin|opin|iopin)\s+(\S+)", re.M)
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", re.M)
OPEN_NET = re.compile(r"(Error: undriven node|Warning: open net): \S+$")
SYMBOL_MESSAGE = re.compile(r"Error: Symbol (?:\S*/)?(\w+)\.sym\b")
DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}
PITCH = 400                  # between instances in the scratch schematic


# HELPERS

def run_xschem(schematic):
    """Netlist one schematic into its own folder as the Makefile does: its text, exit code and log."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    (Path(os.environ["HOME"]) / ".xschem").mkdir(parents=True, exist_ok=True)
    folder = schematic.parent
    log = folder / f"{schematic.stem}.log"
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
         "--tcl", "set undo_type memory", "-o", str(folder), "-l", str(log), schematic.name],
        cwd=folder, capture_output=True, text=True, timeout=120)
    netlist = folder / f"{schematic.stem}.spice"
    messages = log.read_text() if log.is_file() else result.stdout + result.stderr
    if not netlist.is_file() or netlist.stat().st_size == 0:
        pytest.fail(f"xschem gave no netlist of {schematic.name}:\n{messages}")
    return netlist.read_text(), result.returncode, messages


def reported(messages):
    return [line for line in messages.splitlines() if re.match(r"(Error|Warning)\b", line)]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_pins(text, cell):
    for name, pins in SUBCKT.findall(text):
        if name == cell:
            return pins.split()
    raise AssertionError(f"no .subckt line of {cell}")


def symbol_pins(symbol):
    """(name, direction, x, y) of every pin box, in the order of the file."""
    pins = []
    for x1, y1, x2, y2, attributes in PIN_BOX.findall(symbol.read_text()):
        fields = dict(re.findall(r"(\w+)=(\S+)", attributes))
        x = (float(x1) + float(x2)) / 2
        y = (float(y1) + float(y2)) / 2
        pins.append((fields.get("name"), fields.get("dir"), x, y))
    return pins


def copy_leaves(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        shutil.copy(XSCHEM / f"{cell}.sch", folder)
        shutil.copy(XSCHEM / f"{cell}.sym", folder)
    return folder


def plant(folder, fault):
    """Apply a deliberate test bug from tests/faults to the copy of xschem/ in folder."""
    patch = FAULTS / f"{fault}.patch"
    result = subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder.parent), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} does not apply:\n{result.stdout}{result.stderr}"


def scratch_schematic(folder):
    """A schematic that places every symbol of folder once, each pin on a net named CELL_PIN."""
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, cell in enumerate(CELLS):
        origin_y = index * PITCH
        lines.append(f"C {{{cell}.sym}} 0 {origin_y} 0 0 {{name=x{cell}}}")
        for number, (pin, _, x, y) in enumerate(symbol_pins(folder / f"{cell}.sym")):
            lines.append(f"C {{lab_pin.sym}} {x:g} {origin_y + y:g} 0 0 "
                         f"{{name=l_{cell}_{number} lab={cell}_{pin}}}")
    schematic = folder / "symbols_placed.sch"
    schematic.write_text("\n".join(lines) + "\n")
    return schematic


def instance_pins(netlist, cell):
    """Pins of the netlisted instance of cell, read back from the nets it was wired to."""
    for line in joined_lines(netlist):
        fields = line.split()
        if fields and fields[0].lower() == f"x{cell}":
            if fields[-1] != cell:
                raise AssertionError(f"instance of {cell} calls {fields[-1]}")
            prefix = f"{cell}_"
            return [node[len(prefix):] if node.startswith(prefix) else f"?{node}" for node in fields[1:-1]]
    return None


def reference_pins(folder):
    """Each leaf's .subckt pins and directions, netlisted from its schematic with no symbol beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    pins = {}
    for cell in CELLS:
        shutil.copy(XSCHEM / f"{cell}.sch", folder)
        text, code, messages = run_xschem(folder / f"{cell}.sch")
        assert code == 0, f"xschem exited {code} on {cell}.sch alone:\n{messages}"
        directions = {name: DIRECTIONS[kind] for kind, name in PIN_COMMENT.findall(text)}
        pins[cell] = [(name, directions.get(name)) for name in subckt_pins(text, cell)]
    return pins


def symbol_problems(folder, reference):
    """Every cell whose placed symbol does not netlist exactly as its leaf's .subckt line."""
    netlist, code, messages = run_xschem(scratch_schematic(folder))
    problems = {}

    # xschem exits with its count of errors and warnings. The scratch schematic leaves every
    # net on one pin, which it reports as open or undriven, and it names a symbol whose pins
    # differ from its schematic's.
    lines = reported(messages)
    if code != 0 and not lines:
        pytest.fail(f"xschem exited {code} on the scratch schematic:\n{messages}")
    for line in lines:
        if OPEN_NET.match(line):
            continue
        match = SYMBOL_MESSAGE.match(line)
        if not match:
            pytest.fail(f"xschem reported on the scratch schematic: {line}")
        problems.setdefault(match.group(1), []).append(line)

    for cell in CELLS:
        expected = [name for name, _ in reference[cell]]
        placed = instance_pins(netlist, cell)
        if placed is None:
            problems.setdefault(cell, []).append("no instance in the netlist")
            continue
        missing = [name for name in expected if name not in placed]
        extra = [name for name in placed if name not in expected]
        if missing or extra:
            problems.setdefault(cell, []).append(f"instance pins missing {missing}, extra {extra}")
        elif placed != expected:
            problems.setdefault(cell, []).append(f"instance pin order {placed}, .subckt order {expected}")
        else:
            directions = {name: direction for name, direction, _, _ in symbol_pins(folder / f"{cell}.sym")}
            wrong = [name for name, direction in reference[cell] if directions[name] != direction]
            if wrong:
                problems.setdefault(cell, []).append(f"pin direction differs from the schematic on {wrong}")
    return problems


# FIXTURES

@pytest.fixture(scope="module", autouse=True)
def writable_home(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patcher:
        home = os.environ.get("HOME", "")
        if not home or not os.access(home, os.W_OK):
            patcher.setenv("HOME", str(tmp_path_factory.mktemp("home")))
        yield


@pytest.fixture(scope="module")
def reference(tmp_path_factory, writable_home):
    return reference_pins(tmp_path_factory.mktemp("schematics_alone"))


# TESTS

def test_every_leaf_has_a_symbol():
    assert sorted(path.stem for path in XSCHEM.glob("*.sch")) == sorted(CELLS)
    for cell in CELLS:
        assert (XSCHEM / f"{cell}.sym").is_file(), f"xschem/{cell}.sym is missing"


def test_symbols_are_the_generator_output(tmp_path):
    subprocess.run([sys.executable, str(XSCHEM / "symbols.py"), "--out", str(tmp_path)], check=True)
    for cell in CELLS:
        written = (tmp_path / f"{cell}.sym").read_text()
        assert (XSCHEM / f"{cell}.sym").read_text() == written, \
            f"xschem/{cell}.sym differs from what xschem/symbols.py writes"


def test_symbol_format():
    for cell in CELLS:
        text = (XSCHEM / f"{cell}.sym").read_text()
        assert "type=subcircuit" in text
        assert 'format="@name @pinlist @symname"' in text
        assert 'template="name=x1"' in text
        assert "{@symname}" in text and "{@name}" in text


def test_placed_symbols_match_the_subckt_lines(tmp_path, reference):
    assert symbol_problems(copy_leaves(tmp_path / "xschem"), reference) == {}


# xschem takes a top cell's .subckt order from a symbol beside its schematic, so the
# build's leaf netlists are held to the order of the schematics alone
def test_build_netlists_keep_the_schematic_order(reference):
    for cell in CELLS:
        netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not netlist.is_file():
            pytest.fail(f"{netlist.relative_to(ROOT)} is missing: run make netlists")
        built = subckt_pins(netlist.read_text(), cell)
        assert built == [name for name, _ in reference[cell]], f"{cell}: .subckt order of the build"


@pytest.mark.parametrize("fault", sorted(SYMBOL_FAULTS))
def test_planted_symbol_fault_is_caught(tmp_path, reference, fault):
    folder = copy_leaves(tmp_path / "xschem")
    plant(folder, fault)
    problems = symbol_problems(folder, reference)
    assert list(problems) == [SYMBOL_FAULTS[fault]], problems

    # the check of the instance must see it, whatever xschem reports
    assert any(not line.startswith("Error:") for line in problems[SYMBOL_FAULTS[fault]]), problems
