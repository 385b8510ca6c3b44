import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases" / "matching").glob("*.toml"))
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# Cells whose layout note gives no matched group: the shaper's sections and units only need
# equal values, since a constant fraction or delay error moves every amplitude alike, and the
# decoupling cell's units only add up. The core and the channel place the leaves and the logic,
# whose groups are their leaves' own, and the routed logic's own cell holds only the kit's cells.
NO_GROUPS = {"cfd_ladder", "cfd_divider", "cfd_lumped", "cfd_delay", "cfd_latch", "cfd_decap", "cfd_core", "cfd_channel",
             "cfd_logic"}


def run(cell, *extra):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing (make layout)"
    case = ROOT / "tests" / "cases" / "matching" / f"{cell}.toml"
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "matching.py"), str(gds), str(case), *extra],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode in (0, 1), result.stderr
    verdicts = {}
    for line in result.stdout.splitlines():
        name, _, rest = line.partition(": ")
        verdicts[name] = rest.endswith(" met")
    return verdicts


def groups(case):
    with open(case, "rb") as handle:
        return tomllib.load(handle)["group"]


def test_every_drawn_cell_has_its_groups():
    drawn = {path.stem for path in (ROOT / "layout").glob("cfd_*.tcl")}
    listed = {case.stem for case in CASES}
    assert drawn - NO_GROUPS <= listed, sorted(drawn - NO_GROUPS - listed)


@pytest.mark.parametrize("case", CASES, ids=lambda case: case.stem)
def test_groups_share_their_centroid(case):
    verdicts = run(case.stem)
    misses = []
    for group in groups(case):
        assert group["name"] in verdicts, f"no verdict for {group['name']}"
        if "miss" in group:
            # a listed miss stays printed; once it is met its mark has to go
            assert not verdicts[group["name"]], f"{group['name']} is met now: remove its miss"
            misses.append(f"{group['name']}: {group['miss']}")
        else:
            assert verdicts[group["name"]], f"{group['name']} misses its tolerance"
    if misses:
        pytest.xfail("; ".join(misses))


@pytest.mark.parametrize("case", CASES, ids=lambda case: case.stem)
def test_group_moved_by_one_finger_fails(case):
    verdicts = run(case.stem, "--moved")
    for group in groups(case):
        assert not verdicts[group["name"]], f"{group['name']} still passes with one device moved by a finger"
