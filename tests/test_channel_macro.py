import importlib.util
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))
SPEC = importlib.util.spec_from_file_location("channel_macro", LAYOUT / "channel_macro.py")
channel_macro = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(channel_macro)

# A channel of one core leaf and one kit inverter, as the LVS schematic, the core's and the
# channel's flat extractions, and the core macro's netlist give them
SCHEMATIC = """* Written by layout/channel_netlist.py
.subckt stage A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt cfd_core IN ZC VDDA VSSA VDDD VSSD
xstage IN ZC VDDA VSSA stage
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt cfd_logic ZC CODE VDD VSS
X_1_ ZC VSS VSS VDD VDD _5_ sky130_fd_sc_hd__inv_1
X_2_ _5_ VSS VSS VDD VDD CODE sky130_fd_sc_hd__inv_1
.ends cfd_logic
.subckt cfd_channel IN OUT VDDA VSSA VDDD VSSD
xcore IN ZC VDDA VSSA VDDD VSSD cfd_core
xlogic ZC OUT VDDD VSSD cfd_logic
.ends cfd_channel
"""
CORE_FLAT = """* cfd_core, extracted by Magic
.subckt cfd_core IN ZC VDDA VSSA VDDD VSSD
X0 ZC IN VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
C0 ZC VSSA 2e-15
C1 xstage_n net_1_5_2 1e-15
.ends
"""
CHANNEL_FLAT = """* cfd_channel, extracted by Magic
.subckt cfd_channel IN OUT VDDA VSSA VDDD VSSD
X0 zc IN VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
X1 VSSD zc xlogic__5 VSSD sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.2 ps=1.2 w=0.65 l=0.15
X2 xlogic__5 zc VDDD VDDD sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1.3 as=0.4 ps=1.4 w=1 l=0.15
X3 VSSD zc xlogic_x_1__a_27_47 VSSD sky130_fd_pr__nfet_01v8 ad=0.5 pd=1.5 as=0.6 ps=1.6 w=0.42 l=0.15
X4 VSSD xlogic__5 OUT VSSD sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.2 ps=1.2 w=0.65 l=0.15
X5 VDDD xlogic__5 OUT VDDD sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1.3 as=0.4 ps=1.4 w=1 l=0.15
X6 VSSD xlogic__5 xlogic_x_2__a_27_47 VSSD sky130_fd_pr__nfet_01v8 ad=0.5 pd=1.5 as=0.6 ps=1.6 w=0.42 l=0.15
C0 zc VSSA 2.5e-15
C1 xcore_xstage_n net_1_5_2 1e-15
C2 xlogic__5 VSSD 0.7e-15
C3 xlogic_x_1__a_27_47 xlogic__5 0.1e-15
C4 VDDD VSSA 3e-15
.ends
"""
MACRO = """* Written by layout/core_netlist.py
.subckt cfd_core IN ZC VDDA VSSA VDDD VSSD
xstage IN ZC VDDA VSSA stage
Cm0 ZC VSSA 2f
.ends cfd_core
.subckt stage A Y VDD VSS
XM0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
.ends stage
"""


def write(tmp_path, channel_flat=CHANNEL_FLAT, core_flat=CORE_FLAT):
    paths = {}
    for name, text in (("flat", channel_flat), ("schematic", SCHEMATIC), ("core", core_flat), ("macro", MACRO)):
        paths[name] = tmp_path / f"{name}.spice"
        paths[name].write_text(text)
    return paths


def build(tmp_path, **texts):
    paths = write(tmp_path, **texts)
    output, level = tmp_path / "out.spice", tmp_path / "level.spice"
    assert channel_macro.main([str(paths["flat"]), str(paths["schematic"]), str(paths["core"]), str(paths["macro"]),
                               "--output", str(output), "--level", str(level)]) == 0
    return output.read_text().splitlines(), level.read_text().splitlines()


def test_the_logic_is_its_kit_cells_with_the_drawn_junctions(tmp_path):
    lines, _ = build(tmp_path)
    assert lines[1] == ".subckt cfd_channel IN OUT VDDA VSSA VDDD VSSD"
    logic = [line for line in lines if line.startswith("Xxlogic_")]
    assert len(logic) == 6
    # the kit writes the nfet's drain on VSSD where Magic put it on the output, so the junctions swap
    assert logic[0] == "Xxlogic_X_1__X0 VSSD ZC xlogic__5 VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 as=0.2 pd=1.1 ps=1.2"
    assert logic[1] == "Xxlogic_X_1__X1 VDDD ZC xlogic__5 VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.4 as=0.3 pd=1.4 ps=1.3"
    assert logic[2].startswith("Xxlogic_X_1__X2 VSSD ZC xlogic_x_1__a_27_47 VSSD")


def test_the_wires_are_the_channel_less_the_core(tmp_path):
    lines, _ = build(tmp_path)
    wires = [line for line in lines if line.startswith("Cc")]
    assert wires == ["Cc0 VDDD VSSA 3f", "Cc1 VSSA ZC 0.5f", "Cc2 VSSD xlogic__5 0.7f", "Cc3 xlogic__5 xlogic_x_1__a_27_47 0.1f"]



# signoff reads xdut.xcore.xstage.n as xdut.xcore_xstage_n once the channel is extracted
def test_the_core_macro_is_flat_in_the_channel_level(tmp_path):
    lines, _ = build(tmp_path)
    assert [line for line in lines if line.startswith(".subckt")] == [".subckt cfd_channel IN OUT VDDA VSSA VDDD VSSD"]
    assert "XM0_xcore_xstage ZC IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1" in lines
    assert "Cm0_xcore ZC VSSA 2f" in lines


def test_the_probed_level_feeds_the_logic_through_its_own_sources(tmp_path):
    _, level = build(tmp_path)
    assert "xcore IN ZC VDDA VSSA VDDD VSSD cfd_core" in level
    assert "Vxlogic_vdd VDDD xlogic_vdd 0" in level
    assert "Vxlogic_vss xlogic_vss VSSD 0" in level
    assert not any(line.startswith(".subckt cfd_core") for line in level)
    assert "Cc2 xlogic_vss xlogic__5 0.7f" in level
    assert "Cc0 VDDD VSSA 3f" in level
    assert [line for line in level if line.startswith("Xxlogic_X_1__X1 ")][0].split()[1:5] == [
        "xlogic_vdd", "ZC", "xlogic__5", "xlogic_vdd"]


def test_a_kit_transistor_with_no_drawn_device_fails(tmp_path):
    flat = CHANNEL_FLAT.replace("X6 VSSD xlogic__5 xlogic_x_2__a_27_47 VSSD", "X6 VSSD xlogic__5 xlogic_x_2__a_27_48 VSSD")
    paths = write(tmp_path, channel_flat=flat)
    with pytest.raises(ValueError, match="1 kit transistors have no drawn device, the first X_2__X2"):
        channel_macro.main([str(paths["flat"]), str(paths["schematic"]), str(paths["core"]), str(paths["macro"]),
                            "--output", str(tmp_path / "out.spice")])


def test_a_change_on_the_core_s_inner_nets_fails(tmp_path):
    paths = write(tmp_path, channel_flat=CHANNEL_FLAT.replace("C1 xcore_xstage_n net_1_5_2 1e-15", "C1 xcore_xstage_n net_1_5_2 3e-15"))
    with pytest.raises(ValueError, match="changes the core's inner nets by 2.000 fF"):
        channel_macro.main([str(paths["flat"]), str(paths["schematic"]), str(paths["core"]), str(paths["macro"]),
                            "--output", str(tmp_path / "out.spice")])


def test_a_net_of_neither_level_fails(tmp_path):
    paths = write(tmp_path, channel_flat=CHANNEL_FLAT.replace("C4 VDDD VSSA 3e-15", "C4 VDDD stray 3e-15"))
    with pytest.raises(ValueError, match="neither the channel's nor the logic's, the first stray"):
        channel_macro.main([str(paths["flat"]), str(paths["schematic"]), str(paths["core"]), str(paths["macro"]),
                            "--output", str(tmp_path / "out.spice")])


def test_flat_names_follow_signoff():
    assert channel_macro.flat_name("xlogic", "_197_") == "xlogic__197"
    assert channel_macro.flat_name("xlogic", "X_212_", "a_113_47#") == "xlogic_x_212__a_113_47"
    assert channel_macro.flat_name("xlogic", "clknet_2_0__leaf_CLK") == "xlogic_clknet_2_0__leaf_clk"
