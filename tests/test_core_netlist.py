import importlib.util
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
