import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Blocks that draw supply current, with the number of supply pins that end their port list
POWERED = {"cfd_channel": 5, "walk_channel": 5, "cfd_channel_held": 5, "noise_channel": 5, "cfd_shaper": 3, "cfd_arm": 5,
           "cfd_zcc": 4, "cfd_bias": 2, "cfd_zcc_pre": 2, "cfd_gain": 2, "cfd_trimdac": 2,
           "cfd_delay": 2, "cfd_latch": 2}
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# The Verilog-A channel runs on the board's supply (comment in bench/model_channel.spice)
BOARD_SUPPLY = {"bench/model_channel.spice"}


def deck_text(path, seen=None):
    """A deck with the bench files that it includes, in order."""
    seen = set() if seen is None else seen
    if path in seen or not (ROOT / path).is_file():
        return ""
    seen.add(path)
    text = (ROOT / path).read_text()
    parts = [text]
    for name in INCLUDE.findall(text):
        if name.startswith("bench/"):
            parts.append(deck_text(name, seen))
    return "\n".join(parts)


def unpackaged(text):
    """Instances of a powered block with a supply pin on the board's ground, and whether the deck
    feeds its pins through cfd_package."""
    found = []
    packaged = False
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if words[-1] in ("cfd_package", "cfd_shared_bonds"):
            packaged = True
        pins = POWERED.get(words[-1])
        if pins and "0" in words[-1 - pins:-1]:
            found.append(line.strip())
    return found, packaged


def bench_decks():
    decks = set()
    for config in (ROOT / "signoff").glob("*.toml"):
        if config.name.endswith(".limits.toml"):
            continue
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            if "deck" in bench:
                decks.add(bench["deck"])
    decks |= {f"bench/{name}" for name in ("model_transistors.spice", "model_ramps.spice", "model_delay.spice")}
    return sorted(decks)


# EVERY BENCH OF A POWERED BLOCK
@pytest.mark.parametrize("deck", bench_decks())
def test_supply_pins_reach_the_board_through_the_package(deck):
    text = deck_text(deck)
    grounded, packaged = unpackaged(text)
    assert not grounded, f"{deck}: supply pins on the board's ground: {grounded}"
    powered = any(line.split() and line.split()[-1] in POWERED for line in text.splitlines()
                  if line.split() and line.split()[0].lower().startswith("x"))
    if powered:
        assert packaged, f"{deck} powers the channel's blocks without bench/package.spice"


def test_the_model_channel_alone_runs_on_the_board_supply():
    assert BOARD_SUPPLY == {"bench/model_channel.spice"}
    text = (ROOT / "bench/model_channel.spice").read_text()
    assert "cfd_package" not in text


# THE CHECK ITSELF
def test_a_channel_on_node_0_is_found():
    text = ".include bench/package.spice\nxpackage vddb vdd vss vddd vssd sgnd cfd_package\n" \
           "xdut in vbl out clk test keep t5 t4 t3 t2 t1 t0 sdo vdd vss vddd 0 sgnd cfd_channel\n"
    grounded, packaged = unpackaged(text)
    assert packaged and len(grounded) == 1


def test_a_deck_without_the_package_is_found():
    grounded, packaged = unpackaged("xzcc frac del zc c5 c4 c3 c2 c1 c0 rnd wadj vbp vbq vbg vdd vss cfd_zcc\n")
    assert not grounded and not packaged


def test_the_package_has_each_pin_through_1_nH_and_0_2_ohm():
    text = (ROOT / "bench/package.spice").read_text()
    assert re.search(r"^\.subckt cfd_package VDDB VDDA VSSA VDDD VSSD SGND$", text, re.MULTILINE)
    for pin in ("vdda", "vssa", "vddd", "vssd", "sgnd"):
        assert re.search(rf"^L{pin} \S+ {pin}_lead 1n$", text, re.MULTILINE | re.IGNORECASE)
        assert re.search(rf"^R{pin} {pin}_lead {pin.upper()} 0\.2$", text, re.MULTILINE | re.IGNORECASE)


def test_the_shared_bonds_have_each_pair_through_1_nH_and_0_2_ohm():
    text = (ROOT / "bench/package.spice").read_text()
    body = text.split(".subckt cfd_shared_bonds VDDB VDDA VSSA VDDD VSSD\n")[1].split(".ends")[0]
    for pin in ("vdda", "vssa", "vddd", "vssd"):
        assert re.search(rf"^L{pin} \S+ {pin}_lead 1n$", body, re.MULTILINE | re.IGNORECASE)
        assert re.search(rf"^R{pin} {pin}_lead {pin.upper()} 0\.2$", body, re.MULTILINE | re.IGNORECASE)


# THE COMPARATORS' OUTPUT INVERTERS ON THE SWITCHING PAIR
def level_cells():
    """Each .subckt of the core's level files as name: (ports, instance lines)."""
    cells = {}
    for name in ("cfd_core", "cfd_zcc", "cfd_arm"):
        text = (ROOT / "spice" / f"{name}.spice").read_text()
        for block in text.split(".subckt ")[1:]:
            lines = block.split(".ends")[0].splitlines()
            words = lines[0].split()
            instances = [line.split() for line in lines[1:] if line[:1].lower() == "x"]
            cells[words[0]] = (words[1:], instances)
    return cells


def symbol_pins(cell):
    text = (ROOT / "xschem" / f"{cell}.sym").read_text()
    return re.findall(r"\{name=(\S+) dir=", text)


@pytest.mark.parametrize("level, cell", [("cfd_zcc", "cfd_d2s"), ("cfd_arm", "cfd_arm_d2s")])
def test_the_output_inverter_reaches_vddd_and_vssd(level, cell):
    cells = level_cells()
    pins = symbol_pins(cell)
    assert pins[-4:] == ["VDD", "VSS", "VDDO", "VSSO"]
    ports, instances = cells[level]
    (d2s,) = [words for words in instances if words[-1] == cell]
    nodes = dict(zip(pins, d2s[1:-1]))
    core_ports, core_instances = cells["cfd_core"]
    (upper,) = [words for words in core_instances if words[-1] == level]
    upper_nodes = dict(zip(ports, upper[1:-1]))
    assert [upper_nodes[nodes[pin]] for pin in ("VDD", "VSS", "VDDO", "VSSO")] == ["VDDA", "VSSA", "VDDD", "VSSD"]


@pytest.mark.parametrize("cell", ["cfd_d2s", "cfd_arm_d2s"])
def test_only_the_inverter_sits_on_the_output_pair(cell):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    labels = re.findall(r"lab=(VDDO|VSSO)\}", text)
    assert sorted(labels) == ["VDDO", "VDDO", "VDDO", "VSSO", "VSSO"]
