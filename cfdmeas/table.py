import re
from pathlib import Path

import numpy as np

from cfdmeas import MeasureError

# Python's float() also takes "1_0" and padded text, so every line is matched first
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
LINE = re.compile(rf"\s*{NUMBER}(?:\s+{NUMBER})*\s*", re.ASCII)
FIELD = re.compile(NUMBER, re.ASCII)
NOT_FINITE = {"nan", "inf", "infinity"}


def bad_field(fields):
    for field in fields:
        if not FIELD.fullmatch(field):
            if field.lstrip("+-").lower() in NOT_FINITE:
                return "NaN or infinite value"
            return f"field {field!r} is not a number"
    return "line is not a list of numbers"


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # HEADER
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: header must start with time (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in header")
    wanted = ["time"] + [name for name in columns if name != "time"]
    for name in wanted:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data lines")

    # DATA LINES
    width = len(header)
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {width}")
        if not LINE.fullmatch(line):
            raise MeasureError(f"{path}:{number}: {bad_field(fields)}")
    data = np.loadtxt(lines[1:], dtype=float, comments=None, ndmin=2)
    overflow = ~np.all(np.isfinite(data), axis=1)
    if np.any(overflow):
        raise MeasureError(f"{path}:{int(np.argmax(overflow)) + 2}: NaN or infinite value")

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{number}: time does not increase")

    return {name: data[:, header.index(name)] for name in wanted}
