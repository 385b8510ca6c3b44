import os
from pathlib import Path

import pytest

from cfdmeas import MeasureError
from cfdmeas.kitcell import functional_model, instantiated, models, write

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# The kit's layout of one cell: the model with supply pins, the functional one without, and the
# timing one, each behind its own guard
LIBRARY = """
`ifndef SKY130_FD_SC_HD__INV_1_FUNCTIONAL_PP_V
module sky130_fd_sc_hd__inv_1 (Y, A, VPWR, VGND);
    not not0 (Y, A);
endmodule
`endif
`ifndef SKY130_FD_SC_HD__INV_1_FUNCTIONAL_V
module sky130_fd_sc_hd__inv_1 (Y, A);
    output Y;
    input  A;
    sky130_fd_sc_hd__udp_pwrgood$l_pp$PG pg0 (Y, A);
endmodule
`endif
`ifndef SKY130_FD_SC_HD__INV_1_V
module sky130_fd_sc_hd__inv_1 (Y, A);
specify
    (A => Y) = (0:0:0, 0:0:0);
endspecify
endmodule
`endif
"""
PRIMITIVES = """
primitive sky130_fd_sc_hd__udp_pwrgood$l_pp$PG (UDP_OUT, UDP_IN);
    output UDP_OUT;
    input  UDP_IN;
    table
        0 : 1 ;
        1 : 0 ;
    endtable
endprimitive
"""


def test_instantiated_cells_in_order_without_comments():
    rtl = """
  // sky130_fd_sc_hd__buf_1 spare (.A(a), .X(x));
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(CLK), .GATE(TEST), .GCLK(clock));
  sky130_fd_sc_hd__inv_1 first (.A(a), .Y(y));
  sky130_fd_sc_hd__dlclkp_1 second_gate (.CLK(CLK), .GATE(KEEP), .GCLK(other));
"""
    assert instantiated(rtl) == ["sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__inv_1"]


def test_functional_model_is_the_one_without_supplies():
    model = functional_model(LIBRARY, "sky130_fd_sc_hd__inv_1")
    assert model.startswith("module sky130_fd_sc_hd__inv_1 (Y, A);")
    assert "specify" not in model and "VPWR" not in model


def test_models_put_each_primitive_before_its_cell():
    parts = models("  sky130_fd_sc_hd__inv_1 first (.A(a), .Y(y));\n", LIBRARY, PRIMITIVES)
    assert len(parts) == 2
    assert parts[0].startswith("primitive sky130_fd_sc_hd__udp_pwrgood$l_pp$PG")
    assert parts[1].startswith("module sky130_fd_sc_hd__inv_1")


def test_rtl_without_kit_cells_gives_no_models():
    assert models("module plain; endmodule\n", LIBRARY, PRIMITIVES) == []


def test_a_cell_the_kit_lacks_fails():
    with pytest.raises(MeasureError, match="no functional model"):
        models("  sky130_fd_sc_hd__nokit_1 one (.A(a));\n", LIBRARY, PRIMITIVES)


def test_a_primitive_the_kit_lacks_fails():
    with pytest.raises(MeasureError, match="no sky130_fd_sc_hd__udp_pwrgood"):
        models("  sky130_fd_sc_hd__inv_1 first (.A(a), .Y(y));\n", LIBRARY, "")


def test_the_logic_takes_the_kit_clock_gate_and_its_latch(tmp_path):
    if not (KIT_VERILOG / "sky130_fd_sc_hd.v").is_file():
        pytest.fail(f"the kit's Verilog is missing from {KIT_VERILOG}")
    output = tmp_path / "kit_cells.v"
    write(ROOT / "rtl" / "cfd_trim.sv", KIT_VERILOG, output)
    text = output.read_text()
    assert "primitive sky130_fd_sc_hd__udp_dlatch$P (" in text
    assert "module sky130_fd_sc_hd__dlclkp_1 (" in text
    assert "specify" not in text
