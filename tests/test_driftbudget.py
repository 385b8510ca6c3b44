import math

import pytest

from cfdmeas import MeasureError
from cfdmeas.driftbudget import RES_STEP, VT_STEP, balances, budget, chain, devices, subckt_bodies

NETLIST = """\
* two cells
.subckt cfd_gain INP INN OUTP OUTN VBP VDD VSS
XM0 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=25 m=25
XM1 OUTN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=100 nf=4 mult=1 m=1
XR1 VSS OUTN VSS sky130_fd_pr__res_high_po W=4 L=43.1 mult=1 m=1
C1 OUTN VSS 10f
.ends
.subckt cfd_d2s INP INN OUT VBP VDD VSS
XM3 X X VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 mult=1 m=1
.ends
"""


def test_devices_and_their_sigma():
    found = devices(subckt_bodies(NETLIST), "cfd_gain")
    assert [name for name, *_ in found] == ["xm0", "xm1", "xr1"]
    assert found[0][3] == pytest.approx(5.856e-3 / math.sqrt(4 * 1 * 25))
    assert found[1][3] == pytest.approx(10.89e-3 / math.sqrt(100 * 0.35))
    assert found[2][2] == "res"
    assert found[2][3] == pytest.approx(2.06e-2 / math.sqrt(4 * (43.1 + 0.247)))


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no cfd_zcc_pre"):
        devices(subckt_bodies(NETLIST), "cfd_zcc_pre")


def test_size_that_is_an_expression_fails():
    text = NETLIST.replace("L=0.35 W=100", "L=0.35 W='2*50'")
    with pytest.raises(MeasureError, match="not a plain number"):
        devices(subckt_bodies(text), "cfd_gain")


def test_chain_in_signal_order():
    text = "xpre a b c cfd_zcc_pre\nxdac d e cfd_trimdac\nxg1 c d cfd_gain\nxd2s d e cfd_d2s\n"
    assert chain(text) == [("xpre", "cfd_zcc_pre"), ("xg1", "cfd_gain"), ("xd2s", "cfd_d2s")]
    with pytest.raises(MeasureError):
        chain("xdac d e cfd_trimdac\n")


def test_missing_balance_fails():
    log = "case 0 search 1e-6\ncase 0 corner 2e-6\ncase 1 search 3e-6\n"
    with pytest.raises(MeasureError, match="case 1 at the corner"):
        balances(log, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_budget_arithmetic(order):
    # Code 33 steps 0.125 mV at 27 C and 0.130 mV at the corner, so the ratio is 1.04
    found = {(0, "search"): 0.0, (0, "corner"): 10e-6,
             (1, "search"): -125e-6, (1, "corner"): 10e-6 - 130e-6,
             # a device whose shift is 0.4 of its step at 27 C and 0.5 at the corner
             (2, "search"): order * 0.4 * VT_STEP, (2, "corner"): 10e-6 + order * 0.5 * VT_STEP,
             # a resistor with the same share at both, which only the step ratio moves
             (3, "search"): -order * 0.1e-3, (3, "corner"): 10e-6 - order * 0.1e-3}
    cases = [("nominal", "", "", 0), ("code", "", "", 0),
             ("xpre", "xm1a", "vt", 2e-3), ("xpre", "xr1a", "res", 0.01)]
    rows, ratio, nominal = budget(cases, found)
    assert ratio == pytest.approx(1.04)
    assert nominal == pytest.approx(0.010)
    assert rows[0]["offset_mv"] == pytest.approx(order * 0.4 * 2.0)
    assert rows[0]["drift_mv"] == pytest.approx(order * (0.5 - 0.4 * 1.04) * 2.0)
    share = -order * 0.1 / RES_STEP * 0.01
    assert rows[1]["offset_mv"] == pytest.approx(share)
    assert rows[1]["drift_mv"] == pytest.approx(share - share * 1.04)


def test_budget_without_a_step_fails():
    found = {(0, "search"): 0.0, (0, "corner"): 0.0, (1, "search"): 0.0, (1, "corner"): 0.0}
    with pytest.raises(MeasureError, match="does not step"):
        budget([("nominal", "", "", 0), ("code", "", "", 0)], found)
