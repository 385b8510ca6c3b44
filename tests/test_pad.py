import re
from pathlib import Path

import pytest

from cfdmeas import MeasureError
from cfdmeas.pad import main, pad_subcircuit, read_pad, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/pad_extracted.spice"


def case_pad():
    return read_pad(CASE.read_text(), "P_CORE", "VDDIO", "VSSIO")


# NUMBERS
@pytest.mark.parametrize("text, value", [("5m", 5e-3), ("0.34699p", 0.34699e-12), ("1.02e+08", 1.02e8),
                                         ("20f", 20e-15), ("2Meg", 2e6), ("-465.5k", -465.5e3)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p", "1.2.3", "5x"])
def test_a_garbled_number_fails(text):
    with pytest.raises(MeasureError):
        spice_number(text)


# THE CASE'S DIODES AND WIRING
def test_diodes_are_merged_by_kind_in_micrometres():
    diodes = {(model, first, second): (count, area, perim) for model, first, second, count, area, perim
              in case_pad()["diodes"]}
    # 0.005 um a unit: 2e6 and 1e6 units are 50 and 25 um2, 20400 and 10200 units 102 and 51 um
    count, area, perim = diodes[("sky130_fd_pr__diode_pw2nd_11v0", "VSSIO", "PAD")]
    assert count == 2 and area == pytest.approx(75) and perim == pytest.approx(153)
    count, area, perim = diodes[("sky130_fd_pr__diode_pd2nw_11v0", "PAD", "VDDIO")]
    assert count == 2 and area == pytest.approx(200) and perim == pytest.approx(80)
    assert len(diodes) == 2


def test_wiring_counts_both_halves_of_the_pad_and_not_between_them():
    pad = case_pad()
    assert pad["rails"]["VDDIO"] == pytest.approx(320e-15)
    assert pad["rails"]["VSSIO"] == pytest.approx(250e-15)
    assert pad["rails"]["VSSA"] == pytest.approx(10e-15)
    assert pad["rails"]["VCCD"] == pytest.approx(5e-15)
    # 3 fF in series with the fragment's own 6 fF
    assert pad["through_fragments"] == pytest.approx(2e-15)


def test_subcircuit_holds_the_merged_diodes_and_two_capacitors():
    text = pad_subcircuit(case_pad(), "the case")
    assert ".subckt cfd_pad PAD VDDIO VSSIO" in text
    assert re.search(r"^XD\d VSSIO PAD sky130_fd_pr__diode_pw2nd_11v0 area=75 perim=153 rs_int=0$", text, re.MULTILINE)
    assert re.search(r"^XD\d PAD VDDIO sky130_fd_pr__diode_pd2nw_11v0 area=200 perim=80 rs_int=0$", text, re.MULTILINE)
    assert re.search(r"^CVDDIO PAD VDDIO 320f$", text, re.MULTILINE)
    assert re.search(r"^CVSSIO PAD VSSIO 267f$", text, re.MULTILINE)
    assert text.rstrip().endswith(".ends cfd_pad")


def test_the_command_writes_the_subcircuit(tmp_path, capsys):
    output = tmp_path / "cfd_pad.spice"
    assert main([str(CASE), str(output)]) == 0
    assert "CVDDIO PAD VDDIO 320f" in output.read_text()
    assert "2 x sky130_fd_pr__diode_pw2nd_11v0 from VSSIO to PAD" in capsys.readouterr().out


# NETLISTS THAT MUST FAIL
def edited(old, new):
    text = CASE.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("text, message", [
    (edited(".option scale=5m\n", ""), "no .option scale"),
    (edited("X2 P_CORE VDDIO", "X2 VSSA VDDIO"), "one end on P_CORE"),
    (edited("X2 P_CORE VDDIO", "X2 P_CORE VSSA"), "not to VDDIO or VSSIO"),
    (edited("X3 P_PAD VDDIO sky130_fd_pr__diode_pd2nw_11v0 perim=8000 area=4e+06",
            "X3 P_PAD VDDIO sky130_fd_pr__diode_pd2nw_11v0 area=4e+06"), "needs area and perim"),
    (edited("C8 VDDIO VSSIO 1.2p", "M0 P_CORE VSSIO VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1"),
     "unexpected device"),
    (edited("R0 P_CORE P_PAD sky130_fd_pr__res_generic_m5", "R0 P_CORE VDDIO sky130_fd_pr__res_generic_m5"),
     "joined to a supply"),
    ("", "no .option scale"),
])
def test_a_garbled_pad_fails(text, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        read_pad(text, "P_CORE", "VDDIO", "VSSIO")


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


# EVERY CHANNEL BENCH CARRIES THE PAD AT IN AND VBL
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INPUT_BLOCKS = {"cfd_channel", "cfd_channel_held", "walk_channel", "noise_channel", "cfd_shaper", "cfd_arm", "cfd_core"}
PAD_DECKS = ["bench/channel.sp", "bench/trim.sp", "bench/keep.sp", "bench/keep_pulse.sp", "bench/arm_edge.sp",
             "bench/channel_held.sp", "bench/walk.sp", "bench/noise.sp", "bench/array.sp", "bench/array_scan.sp",
             "bench/arming.sp", "bench/inputs.sp", "bench/jitter.sp", "bench/channel_lumped.sp",
             "bench/jitter_lumped.sp", "bench/model_transistors.spice", "bench/model_ramps.spice"]


def deck_lines(path, seen=None):
    """A deck's lines with the bench files that it includes, in order."""
    seen = set() if seen is None else seen
    if path in seen or not (ROOT / path).is_file():
        return []
    seen.add(path)
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
        match = INCLUDE.match(line)
        if match and match[1].startswith("bench/"):
            lines += deck_lines(match[1], seen)
    return lines


def input_nodes_and_pads(lines):
    """The nodes on the input blocks' IN and VBL pins, each taken back through any voltage source
    in series with it (the arming bench's edge shift), and the pads by their node."""
    inputs, pads, series = set(), {}, {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0][0].lower() == "v" and len(words) > 3 and "0" not in words[1:3]:
            series[words[1]], series[words[2]] = words[2], words[1]
        if not words[0].lower().startswith("x"):
            continue
        if words[-1] in INPUT_BLOCKS or words[-1] == "cfd_channel_lumped":
            inputs |= {words[1], words[2]}
        elif words[-1] == "cfd_pad":
            pads[words[1]] = words[2:-1]
    missing = {node for node in inputs if node not in pads and series.get(node) not in pads}
    return inputs, pads, missing


@pytest.mark.parametrize("deck", PAD_DECKS)
def test_the_pad_sits_on_every_in_and_vbl(deck):
    lines = deck_lines(deck)
    inputs, pads, missing = input_nodes_and_pads(lines)
    assert inputs, f"{deck} holds no block with IN and VBL"
    assert not missing, f"{deck}: no pad on {sorted(missing)}"
    assert all(nodes == ["vddio", "0"] for nodes in pads.values())
    assert sum(line.strip() == ".include bench/pad.spice" for line in lines) == 1


def test_a_bench_without_its_vbl_pad_is_found():
    lines = ["xpad_in in vddio 0 cfd_pad", "Vedge ina in 0", "xarm ina vbl arm cfd_arm",
             "xdut in vbl out clk test cfd_channel"]
    assert input_nodes_and_pads(lines)[2] == {"vbl"}


def test_the_pad_file_takes_the_built_subcircuit():
    text = (ROOT / "bench/pad.spice").read_text()
    assert re.search(r"^\.include build/pad/cfd_pad\.spice$", text, re.MULTILINE)
    assert re.search(r"^Vddio vddio 0 \{vddio\}$", text, re.MULTILINE)
