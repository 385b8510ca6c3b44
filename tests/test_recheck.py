import pytest

from cfdmeas import MeasureError
from cfdmeas.recheck import folder_supply, largest_differences, post_commands


def test_post_commands_keep_the_waveform_readings(tmp_path):
    (tmp_path / "post.log.cmd").write_text(
        "cd /repo && bash -e -o pipefail -c 'python3 -m cfdmeas.channel --first 0.6e-6 --spacing 100e-9\n"
        "python3 -m cfdmeas.settle --column idd\n"
        "python3 -m cfdmeas.ramp --input vdiff --output zcout --mean residual_mv'\n")
    commands = post_commands(tmp_path)
    assert [words[2] for words in commands] == ["cfdmeas.channel", "cfdmeas.ramp"]
    assert commands[1][-2:] == ["--mean", "residual_mv"]


def test_supply_from_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param vdd=1.89\n.param vdd=1.8\n")
    assert folder_supply(tmp_path) == "1.89"
    (tmp_path / "run.sp").write_text("title\n")
    with pytest.raises(MeasureError, match="vdd"):
        folder_supply(tmp_path)


def test_largest_differences_and_one_sided_readings():
    rows = [("a", {"x": 1.0, "y": 2.0}, {"x": 1.5, "y": 2.0}),
            ("b", {"x": 1.0, "y": 2.0}, {"x": 0.0, "y": "failed: no edge"})]
    worst, one_sided = largest_differences(rows)
    assert worst["x"] == (1.0, "b")
    assert worst["y"] == (0.0, "a")
    assert one_sided == {"y": ["b"]}
