import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.currents import (END, START, labels, measure, probe_file, probe_names, probed_levels, replace_between,
                              run_figures, table_text)

CHANNEL = """.subckt cfd_channel IN OUT VDD VSS
xbias VBP VDD VSS cfd_bias
xzcc IN OUT VBP VDD VSS cfd_zcc
CW_channel_vbp VBP VSS 100f
.ends cfd_channel
"""
ZCC = """.subckt cfd_zcc INP ZC VBP VDD VSS
xpre INP o1 VBP VDD VSS cfd_zcc_pre
xg1 o1 o2 VBP VDD VSS cfd_gain
xg2 o2 ZC VBP VDD VSS cfd_gain
xladder INP o3 VSS cfd_ladder
.ends cfd_zcc
"""


# PROBED LEVELS

def test_every_leaf_with_vdd_gets_its_own_source():
    written, probes = probed_levels([CHANNEL, ZCC])
    text = "\n".join(written)
    assert "Vprobe_xbias VDD VDD_xbias 0\nxbias VBP VDD_xbias VSS cfd_bias" in text
    assert "Vprobe_xg2 VDD VDD_xg2 0\nxg2 o2 ZC VBP VDD_xg2 VSS cfd_gain" in text
    # the level instance keeps VDD, and a leaf without VDD gets no source
    assert "xzcc IN OUT VBP VDD VSS cfd_zcc_probed" in text
    assert ".subckt cfd_zcc_probed INP ZC VBP VDD VSS" in text
    assert "xladder INP o3 VSS cfd_ladder" in text
    assert "CW_channel_vbp VBP VSS 100f" in text
    assert probes == [("xbias", "cfd_bias"), ("xzcc.xpre", "cfd_zcc_pre"), ("xzcc.xg1", "cfd_gain"),
                      ("xzcc.xg2", "cfd_gain")]


def test_repeated_cells_are_numbered_and_unknown_cells_keep_their_name():
    named = labels([("xbias", "cfd_bias"), ("xzcc.xg1", "cfd_gain"), ("xzcc.xg2", "cfd_gain"), ("xbg", "cfd_bandgap")])
    assert [name for _, name in named] == ["bias", "gain stage 1", "gain stage 2", "cfd_bandgap"]


def test_probes_are_listed_in_signal_order():
    channel = CHANNEL.replace("xbias VBP VDD VSS cfd_bias", "xlatch A B VDD VSS cfd_latch\nxbias VBP VDD VSS cfd_bias")
    assert list(probe_names(probe_file([channel, ZCC])).values()) == ["bias", "first stage", "gain stage 1",
                                                                       "gain stage 2", "latch"]


def test_a_tiny_negative_current_reads_zero(tmp_path):
    folder = runs_folder(tmp_path)
    log = folder / "corners" / "spec" / "currents" / "ss_cold" / "post.log"
    log.write_text(log.read_text().replace("i_xbias_ua = 90.0", "i_xbias_ua = -0.004"))
    assert "| bias | 100.0 | 0.0 | 120.0 |" in table_text(run_figures(folder), NAMES, 4.4, "run")


def test_probe_file_saves_and_writes_every_probe():
    text = probe_file([CHANNEL, ZCC])
    assert ".save i(v.xdut.vprobe_xbias) i(v.xdut.xzcc.vprobe_xpre)" in text
    assert "let i_xzcc_xg1 = i(v.xdut.xzcc.vprobe_xg1)" in text
    assert "wrdata blocks.dat i_xbias i_xzcc_xpre i_xzcc_xg1 i_xzcc_xg2" in text
    assert probe_names(text) == {"i_xbias": "bias", "i_xzcc_xpre": "first stage", "i_xzcc_xg1": "gain stage 1",
                                 "i_xzcc_xg2": "gain stage 2"}


@pytest.mark.parametrize("texts, message", [
    ([ZCC], "no .subckt cfd_channel"),
    ([CHANNEL, ZCC, ZCC], "defined twice"),
    ([CHANNEL.replace(".ends cfd_channel\n", ""), ZCC], "inside|no .ends"),
    ([CHANNEL.replace("IN OUT VDD VSS\n", "IN OUT VSS\n", 1), ZCC], "no supply port"),
])
def test_garbled_levels_fail(texts, message):
    with pytest.raises(MeasureError, match=message):
        probed_levels(texts)


def test_a_garbled_probes_line_fails():
    with pytest.raises(MeasureError, match="probes line"):
        probe_names("* no probes here\n")
    with pytest.raises(MeasureError, match="KEY=NAME"):
        probe_names("* probes: i_xbias=bias, first stage\n")


# MEANS

T = np.linspace(0.0, 3e-6, 3001)


def test_means_over_the_window():
    supply = {"time": T, "idd": np.where(T < 1e-6, 0.0, 4e-3), "iref": np.full_like(T, 10e-6)}
    blocks = {"time": T, "i_a": np.where(T < 2e-6, 1e-3, 3e-3), "i_b": np.full_like(T, 0.5e-3)}
    means, reason = measure(supply, blocks, 1.5e-6, 2.5e-6, [("iref", 10e-6)], 0.2)
    assert reason is None
    assert means["idd"] == pytest.approx(4e-3)
    assert means["i_a"] == pytest.approx(2e-3, rel=1e-3)
    assert means["i_b"] == pytest.approx(0.5e-3)


def test_a_bias_off_its_target_gives_no_means():
    supply = {"time": T, "idd": np.full_like(T, 4e-3), "iref": np.full_like(T, 1e-6)}
    means, reason = measure(supply, {"time": T}, 1e-6, 2e-6, [("iref", 10e-6)], 0.2)
    assert means is None
    assert "iref" in reason


# TABLE

NAMES = {"i_xbias": "bias", "i_xzcc_xg1": "gain stage 1"}
SUPPLIES = {"tt": 1.8, "ss_cold": 1.71, "ff_hot": 1.89}


def runs_folder(tmp_path, skip=()):
    values = {("tt", None): (100.0, 300.0), ("ss_cold", None): (90.0, 250.0), ("ff_hot", None): (120.0, 350.0),
              ("tt", 1.71): (95.0, 290.0), ("tt", 1.89): (105.0, 310.0)}
    for (corner, supply), (bias, gain) in values.items():
        if (corner, supply) in skip:
            continue
        group = "corners" if supply is None else "supplies"
        name = corner if supply is None else f"{corner}_vdd_{supply}"
        run = tmp_path / group / "spec" / "currents" / name
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"idd_ua = {bias + gain + 1}\ni_xbias_ua = {bias}\ni_xzcc_xg1_ua = {gain}\n")
    return tmp_path


def test_table_puts_each_block_in_its_column(tmp_path):
    text = table_text(run_figures(runs_folder(tmp_path)), NAMES, 4.4, "From a run.")
    assert "| bias | 100.0 | 90.0 | 120.0 | 95.0 | 105.0 |" in text
    assert "| gain stage 1 | 300.0 | 250.0 | 350.0 | 290.0 | 310.0 |" in text
    assert "| sum of the blocks | 400.0 | 340.0 | 470.0 | 385.0 | 415.0 |" in text
    assert "| VDDA and VDDD pins | 401.0 | 341.0 | 471.0 | 386.0 | 416.0 |" in text
    assert "≤ 4400 at tt" in text
    assert text.startswith(START) and text.endswith(END) and "From a run." in text


def test_table_needs_every_column(tmp_path):
    with pytest.raises(MeasureError, match="1.89 V"):
        table_text(run_figures(runs_folder(tmp_path, skip=[("tt", 1.89)])), NAMES, 4.4, "run")


def test_table_needs_every_block(tmp_path):
    with pytest.raises(MeasureError, match="i_xdelay_ua"):
        table_text(run_figures(runs_folder(tmp_path)), dict(NAMES, i_xdelay="delay"), 4.4, "run")


def test_table_replaces_only_between_the_markers():
    document = f"# Head\n\n{START}\nold\n{END}\n\n## Tail\n"
    assert replace_between(document, f"{START}\nnew\n{END}") == f"# Head\n\n{START}\nnew\n{END}\n\n## Tail\n"
    with pytest.raises(MeasureError, match="markers"):
        replace_between("# no markers\n", "table")


def test_a_leaf_on_two_supplies_gets_a_probe_on_each():
    channel = """.subckt cfd_channel IN OUT VDDA VSSA VDDD VSSD
xd2s IN OUT VBP VDDA VSSA VDDD VSSD cfd_d2s
xdelay OUT OUT2 VDDD VSSD cfd_delay
.ends cfd_channel
"""
    written, probes = probed_levels([channel])
    text = "\n".join(written)
    assert "Vprobe_xd2s VDDA VDDA_xd2s 0\nVprobe_xd2s_vddd VDDD VDDD_xd2s_vddd 0" in text
    assert "xd2s IN OUT VBP VDDA_xd2s VSSA VDDD_xd2s_vddd VSSD cfd_d2s" in text
    assert probes == [("xd2s", "cfd_d2s"), ("xd2s_vddd", "cfd_d2s"), ("xdelay", "cfd_delay")]
