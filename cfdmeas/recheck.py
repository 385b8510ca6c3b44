import argparse
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

from cfdmeas import MeasureError
from cfdmeas.cli import run

# Modules whose readings come from the waveforms of a run folder
MODULES = ("cfdmeas.channel", "cfdmeas.ramp", "cfdmeas.interval", "cfdmeas.wadj")
QUOTED = re.compile(r"-c '(.*)'\s*$", re.DOTALL)
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE | re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def post_commands(folder):
    """The waveform readings among the post lines that signoff ran in a folder."""
    path = Path(folder) / "post.log.cmd"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    match = QUOTED.search(path.read_text())
    if not match:
        raise MeasureError(f"{path}: no bash -c '...' command")
    commands = []
    for line in match.group(1).splitlines():
        words = shlex.split(line)
        if words[:2] == ["python3", "-m"] and len(words) > 2 and words[2] in MODULES:
            commands.append(words)
    return commands


def folder_supply(folder):
    deck = Path(folder) / "run.sp"
    found = SUPPLY.search(deck.read_text()) if deck.is_file() else None
    if not found:
        raise MeasureError(f"{deck}: no .param vdd line")
    return found.group(1)


def readings(folder, tree):
    """Figures printed by the folder's readings with the cfdmeas of tree; None where one failed."""
    environment = dict(os.environ, SIGNOFF_DIR=str(Path(folder).resolve()), SIGNOFF_VDD=folder_supply(folder),
                       PYTHONPATH=str(Path(tree).resolve()), OMP_NUM_THREADS="1",
                       OPENBLAS_NUM_THREADS="1")
    figures = {}
    for words in post_commands(folder):
        result = subprocess.run(words, env=environment, capture_output=True, text=True, cwd=tree)
        if result.returncode != 0:
            figures[words[2]] = "failed: " + result.stderr.strip().splitlines()[-1][:80]
            continue
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    figures[match.group(1)] = None
    return figures


def compare(folders, old, new):
    rows = []
    for folder in folders:
        rows.append((folder, readings(folder, old), readings(folder, new)))
    return rows


def largest_differences(rows):
    """Per figure: largest |new - old|, its folder, and the folders where only one side read it."""
    worst, one_sided = {}, {}
    for folder, before, after in rows:
        for name in sorted(set(before) | set(after)):
            a, b = before.get(name), after.get(name)
            a, b = (value if isinstance(value, float) else None for value in (a, b))
            if a is None or b is None:
                if (a is None) != (b is None):
                    one_sided.setdefault(name, []).append(str(folder))
                continue
            if name not in worst or abs(b - a) > worst[name][0]:
                worst[name] = (abs(b - a), str(folder))
    return worst, one_sided


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.recheck",
                                     description="read run folders again with two versions of cfdmeas")
    parser.add_argument("--old", required=True, type=Path, help="tree that holds the old cfdmeas")
    parser.add_argument("--new", required=True, type=Path, help="tree that holds the new cfdmeas")
    parser.add_argument("--each", action="store_true", help="print every folder's readings side by side")
    parser.add_argument("folders", nargs="+", type=Path)
    args = parser.parse_args(argv)

    rows = compare(args.folders, args.old, args.new)
    if args.each:
        for folder, before, after in rows:
            print(f"\n{folder}")
            for name in list(after) + [name for name in before if name not in after]:
                print(f"  {name:18} {before.get(name)!s:>14} {after.get(name)!s:>14}")
    worst, one_sided = largest_differences(rows)
    print(f"\n{len(rows)} folders")
    for name, (difference, folder) in worst.items():
        print(f"{name:18} largest difference {difference:.6g} in {folder}")
    for name, folders in one_sided.items():
        print(f"{name:18} read by one version only in {', '.join(folders)}")
    return 0


if __name__ == "__main__":
    sys.exit(run(main, "cfdmeas.recheck"))
