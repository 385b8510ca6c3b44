import importlib.util
import struct
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("core_netlist", Path(__file__).parents[1] / "layout" / "core_netlist.py")
core_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core_netlist)

ZCC = """.subckt cfd_zcc INP INN ZC VDD VSS
* first stage and one gain stage
xpre INP INN o1p o1n VDD VSS cfd_zcc_pre
xg1 o1p o1n ZC
+ VDD VSS cfd_gain
CW_zcc_o1p o1p VSS 15f
.ends cfd_zcc
"""
CORE = """.subckt cfd_core IN ZC VDDA VSSA
xbias VBP VDDA VSSA cfd_bias
xzcc IN VBP ZC VDDA VSSA cfd_zcc
CW_core_vbp VBP VSSA 100f
.ends cfd_core
"""


def test_levels_expand_into_leaf_instances_in_netlist_order():
    ports, lines = core_netlist.leaf_core([ZCC, CORE])
    assert ports == ["IN", "ZC", "VDDA", "VSSA"]
    assert lines == ["xbias VBP VDDA VSSA cfd_bias",
                     "xzcc_xpre IN VBP xzcc_o1p xzcc_o1n VDDA VSSA cfd_zcc_pre",
                     "xzcc_xg1 xzcc_o1p xzcc_o1n ZC VDDA VSSA cfd_gain",
                     "CW_zcc_o1p_xzcc xzcc_o1p VSSA 15f",
                     "CW_core_vbp VBP VSSA 100f"]


def test_estimated_wires_can_be_left_out():
    _, lines = core_netlist.leaf_core([ZCC, CORE], wires=False)
    assert not any(line.startswith("C") for line in lines)
    assert len(lines) == 3


@pytest.mark.parametrize("texts, message", [
    ([ZCC], "no cfd_core"),
    ([ZCC, ZCC, CORE], "defined twice"),
    ([ZCC.replace("xg1 o1p", "Rbad o1p"), CORE], "only leaf instances"),
    ([ZCC, CORE.replace("xzcc IN VBP ZC", "xzcc IN ZC")], "nets for"),
    ([ZCC, CORE.replace(".ends cfd_core\n", "")], "no .ends"),
])
def test_garbled_levels_fail(texts, message):
    with pytest.raises(ValueError, match=message):
        core_netlist.leaf_core(texts)


# MACRO
# A stage pair whose flat extraction holds each stage's own capacitors and the wires between
# them, with one wire over an inner net of the first stage
STAGE = """* stage, extracted by Magic
.subckt stage INP OUTP VDD VSS
X0 OUTP INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
X1 OUTP mid VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
Cw0 INP OUTP 1f
Cw1 OUTP VSS 2f
Cw2 mid VSS 0.5f
.ends stage
"""
PAIR = """.subckt cfd_core IN OUT VDDA VSSA
xone IN xmid VDDA VSSA stage
xtwo xmid OUT VDDA VSSA stage
CW_estimate xmid VSSA 50f
.ends cfd_core
"""
FLAT = """* cfd_core, extracted by Magic
.subckt cfd_core IN OUT VDDA VSSA
X0 xmid IN VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
X1 xmid xone_mid VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
X2 OUT xmid VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
X3 OUT xtwo_mid VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
Cw0 IN xmid 1.02e-15
Cw1 xmid VSSA 9e-15
Cw2 xmid OUT 1e-15
Cw3 OUT VSSA 2e-15
Cw4 xone_mid VSSA 0.5e-15
Cw5 xtwo_mid VSSA 0.5e-15
Cw6 xmid xone_mid 0.3e-15
Cw7 xmid VDDA 4e-15
Cw8 xone_mid xtwo_mid 0.01e-15
.ends cfd_core
"""


def macro_split(flat=FLAT):
    core = core_netlist.Core(PAIR, [STAGE])
    _, capacitance, _ = core_netlist.flat_extraction(flat)
    return core, capacitance, core_netlist.split_wires(core, capacitance)


def test_wires_are_the_flat_extraction_less_the_leaves():
    _, _, (wires, inner, between, negative, _) = macro_split()
    assert wires.keys() == {("IN", "xmid"), ("VSSA", "xmid"), ("VDDA", "xmid")}
    assert wires[("VSSA", "xmid")] == pytest.approx(7e-15)
    assert wires[("IN", "xmid")] == pytest.approx(0.02e-15)
    assert wires[("VDDA", "xmid")] == pytest.approx(4e-15)
    assert [entry[:4] for entry in inner] == [("xmid", "xone_mid", "xone", "VSSA")]
    assert inner[0][4] == pytest.approx(0.3e-15)
    assert [entry[0] for entry in between] == [("xone_mid", "xtwo_mid")]
    assert negative == []


def test_coupling_into_a_leaf_goes_to_its_ground():
    _, _, (_, inner, _, _, _) = macro_split()
    assert core_netlist.moved_wires(inner) == {("VSSA", "xmid"): pytest.approx(0.3e-15)}


def test_a_leaf_shielded_by_a_wire_comes_out_negative():
    _, _, (wires, _, _, negative, _) = macro_split(FLAT.replace("Cw4 xone_mid VSSA 0.5e-15", "Cw4 xone_mid VSSA 0.4e-15"))
    assert [key for key, _ in negative] == [("VSSA", "xone_mid")]
    assert negative[0][1] == pytest.approx(-0.1e-15)
    assert ("VSSA", "xone_mid") not in wires


# A leaf's substrate capacitance that the flat extraction puts on another supply stays on the
# leaf's own, and adds nothing between the two supplies
def test_a_net_moved_to_another_supply_keeps_its_own():
    _, _, (wires, inner, _, negative, shifted) = macro_split(FLAT.replace("Cw4 xone_mid VSSA 0.5e-15", "Cw4 xone_mid VDDA 0.5e-15"))
    assert shifted == {"xone_mid": pytest.approx(0.5e-15)}
    assert negative == []
    assert [entry[:2] for entry in inner] == [("xmid", "xone_mid")]


def test_net_names_are_read_without_case():
    core, capacitance, (wires, _, _, _, _) = macro_split(FLAT.replace("xmid", "XMID"))
    _, _, nets = core_netlist.flat_extraction(FLAT.replace("xmid", "XMID"))
    names, unknown = core.naming(nets)
    assert names["XMID"] == "xmid"
    assert unknown == []
    assert core_netlist.renamed(capacitance, names)[("VSSA", "xmid")] == pytest.approx(9e-15)


def test_macro_netlist_keeps_the_instances_and_holds_the_leaves(tmp_path):
    for name, text in (("flat.spice", FLAT), ("pair.spice", PAIR), ("stage.spice", STAGE)):
        (tmp_path / name).write_text(text)
    output = tmp_path / "macro.spice"
    assert core_netlist.main(["macro", str(tmp_path / "flat.spice"), str(tmp_path / "pair.spice"),
                              str(tmp_path / "stage.spice"), "--output", str(output)]) == 0
    text = output.read_text()
    lines = text.splitlines()
    assert lines[1] == ".subckt cfd_core IN OUT VDDA VSSA"
    assert lines[2:4] == ["xone IN xmid VDDA VSSA stage", "xtwo xmid OUT VDDA VSSA stage"]
    assert "CW_estimate" not in text
    assert "Cm2 VSSA xmid 7f" in lines
    assert "Cl0 VSSA xmid 0.3f" in lines
    assert text.count(".subckt stage ") == 1
    assert STAGE.split("\n", 1)[1].rstrip() in text


def test_macro_needs_every_leaf():
    with pytest.raises(ValueError, match="no extraction of stage"):
        core_netlist.Core(PAIR, [])


def test_macro_refuses_other_ports(tmp_path):
    for name, text in (("flat.spice", FLAT.replace("IN OUT VDDA VSSA\nX0", "IN OUT VDDA\nX0")),
                       ("pair.spice", PAIR), ("stage.spice", STAGE)):
        (tmp_path / name).write_text(text)
    with pytest.raises(ValueError, match="ports"):
        core_netlist.main(["macro", str(tmp_path / "flat.spice"), str(tmp_path / "pair.spice"),
                           str(tmp_path / "stage.spice"), "--output", str(tmp_path / "macro.spice")])


# COUPLING TABLE

def test_coupling_table_reads_the_flat_extraction():
    core, capacitance, _ = macro_split()
    _, _, nets = core_netlist.flat_extraction(FLAT)
    table, over = core_netlist.coupling_table(core, capacitance, nets, ["xmid", "OUT"], ["IN", "VSSA"], 0.05)
    rows = table.splitlines()
    assert rows[0] == "| Net | IN | VSSA | Worst (fF) | Within budget |"
    assert rows[2] == "| xmid | **1.020** | **9.000** | 9.000 | no |"
    assert rows[3] == "| OUT | 0.000 | **2.000** | 2.000 | no |"
    assert "xmid to IN: 1.000 fF" in table
    assert over


def test_coupling_table_within_budget():
    _, capacitance, _ = macro_split()
    _, _, nets = core_netlist.flat_extraction(FLAT)
    table, over = core_netlist.coupling_table(None, capacitance, nets, ["OUT"], ["IN"], 0.05)
    assert "| OUT | 0.000 | 0.000 | yes |" in table
    assert not over


def test_coupling_table_fails_on_a_missing_net(tmp_path, capsys):
    (tmp_path / "flat.spice").write_text(FLAT)
    with pytest.raises(ValueError, match="not in the extraction: ZC"):
        core_netlist.main(["coupling", str(tmp_path / "flat.spice"), "--switching", "ZC,OUT", "--victims", "IN"])


# NETS NAMED BY A POINT

def test_a_point_name_reads_both_ways():
    assert core_netlist.points("net_0_4_n13_96") == [(0.4, -13.96)]
    assert core_netlist.point_name(12.525, 327.425) == "net_12_525_327_425"
    assert core_netlist.point_name(-3.0, 5.5) == "net_n3_5_5"
    assert sorted(core_netlist.points("net_n3_5_5")) == [(-3.5, 5.0), (-3.0, 5.5)]
    assert core_netlist.points("xone_mid") == []


def gds_record(kind, data=b"", datatype=0):
    return struct.pack(">HBB", len(data) + 4, kind, datatype) + data


def gds_real(value):
    if value == 0:
        return bytes(8)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(value * 2 ** 56).to_bytes(7, "big")


def test_placements_read_from_a_gds():
    data = gds_record(0x03, gds_real(1e-3) + gds_real(1e-9), 5)
    data += gds_record(0x05, bytes(24)) + gds_record(0x06, b"cfd_core")
    data += gds_record(0x0A) + gds_record(0x12, b"stage\0") + gds_record(0x1A, b"\x80\x00")
    data += gds_record(0x1C, gds_real(90.0), 5) + gds_record(0x10, struct.pack(">ii", 10000, 2500), 3)
    data += gds_record(0x2B, struct.pack(">h", 61)) + gds_record(0x2C, b"xone") + gds_record(0x11)
    data += gds_record(0x07)
    places = core_netlist.placements(data)
    assert places["xone"]["cell"] == "stage"
    assert places["xone"]["reflect"] and places["xone"]["angle"] == pytest.approx(90.0)
    assert core_netlist.transform(places["xone"], 1.0, 2.0) == pytest.approx((12.0, 3.5))


def test_a_net_named_by_a_point_takes_its_leaf_name():
    place = {"reflect": False, "angle": 0.0, "x": 100.0, "y": 50.0, "cell": "stage"}
    stage = STAGE.replace("mid", "net_1_5_n2")
    flat = FLAT.replace("xone_mid", "net_101_5_48").replace("xtwo_mid", "net_301_5_48")
    core = core_netlist.Core(PAIR, [stage])
    _, _, nets = core_netlist.flat_extraction(flat)
    places = {"xone": place, "xtwo": dict(place, x=300.0)}
    boxes = {"stage": (0.0, -5.0, 10.0, 5.0)}
    names, unknown = core.naming(nets, places, boxes)
    assert names["net_101_5_48"] == "xone_net_1_5_n2"
    assert names["net_301_5_48"] == "xtwo_net_1_5_n2"
    assert unknown == []


def test_a_lone_unnamed_net_in_a_leaf_takes_its_missing_net():
    place = {"reflect": False, "angle": 0.0, "x": 100.0, "y": 50.0, "cell": "stage"}
    core = core_netlist.Core(PAIR, [STAGE])
    _, _, nets = core_netlist.flat_extraction(FLAT.replace("xone_mid", "net_104_51"))
    names, unknown = core.naming(nets, {"xone": place, "xtwo": dict(place, x=300.0)}, {"stage": (0.0, -5.0, 10.0, 5.0)})
    assert names["net_104_51"] == "xone_mid"
    assert unknown == []


# THE BLOCKS WITH THE MACRO'S WIRES
# The core of ZCC and CORE above, as write_macro gives it: a wire from the level's own net o1p
# to VDDA (the level's VDD port), one to the core's net VBP (its port INP here), one to ZC's
# neighbour ARM that the level has no port for, and one between two of the core's own nets
MACRO = """* Written by layout/core_netlist.py
.subckt cfd_core IN ZC VDDA VSSA
xbias VBP VDDA VSSA cfd_bias
xzcc_xpre IN VBP xzcc_o1p xzcc_o1n VDDA VSSA cfd_zcc_pre
xzcc_xg1 xzcc_o1p xzcc_o1n ZC VDDA VSSA cfd_gain
* MACRO WIRES
Cm0 VDDA xzcc_o1p 2f
Cm1 VBP xzcc_o1p 0.1f
Cm2 xzcc_o1n xzcc_o1p 1f
Cm3 VBP VSSA 30f
* COUPLING INTO THE LEAVES, TO EACH LEAF'S GROUND
Cl0 IN VSSA 0.5f
.ends cfd_core
"""


def test_a_level_keeps_the_macros_wires_on_its_own_nets():
    texts, own, between = core_netlist.wired_levels([ZCC, CORE], MACRO)
    assert own == ["IN", "ZC", "VDDA", "VSSA", "VBP"]
    assert between == ["Cw0 VBP VSSA 30f", "Cw1 IN VSSA 0.5f"]
    lines = texts["cfd_zcc"].splitlines()
    assert lines[0] == ".subckt cfd_zcc INP INN ZC VDD VSS"
    assert "xpre INP INN o1p o1n VDD VSS cfd_zcc_pre" in lines
    assert not any(line.startswith("CW") for line in lines)
    wires = {tuple(line.split()[1:3]): line.split()[3] for line in lines if line.startswith("Cm")}
    assert wires == {("VDD", "o1p"): "2f", ("INN", "o1p"): "0.1f", ("o1n", "o1p"): "1f"}


def test_a_wire_to_a_net_the_level_lacks_goes_to_its_ground():
    macro = MACRO.replace("Cm1 VBP xzcc_o1p 0.1f", "Cm1 ARM xzcc_o1p 0.1f")
    core = CORE.replace("xbias VBP VDDA VSSA cfd_bias", "xbias VBP VDDA VSSA cfd_bias\nxlatch ARM ZC VDDA VSSA cfd_latch")
    macro = macro.replace("xbias VBP VDDA VSSA cfd_bias", "xbias VBP VDDA VSSA cfd_bias\nxlatch ARM ZC VDDA VSSA cfd_latch")
    texts, own, _ = core_netlist.wired_levels([ZCC, core], macro)
    assert "ARM" in own
    assert "Cm1 VSS o1p 0.1f" in texts["cfd_zcc"].splitlines()


@pytest.mark.parametrize("old, new, message", [
    ("xzcc_xg1 xzcc_o1p xzcc_o1n ZC", "xzcc_xg1 xzcc_o1n xzcc_o1p ZC", "is not xzcc's xg1"),
    ("Cm2 xzcc_o1n xzcc_o1p 1f", "Cm2 xzcc_nowhere xzcc_o1p 1f", "neither the core's nor a level's own"),
    (".subckt cfd_core IN ZC VDDA VSSA", ".subckt cfd_core ZC IN VDDA VSSA", "ports are not"),
])
def test_a_macro_that_does_not_match_its_levels_fails(old, new, message):
    with pytest.raises(ValueError, match=message):
        core_netlist.wired_levels([ZCC, CORE], MACRO.replace(old, new))
