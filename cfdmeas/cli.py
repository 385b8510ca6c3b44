import math
import os
import sys
from pathlib import Path

from cfdmeas import MeasureError


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def data_file(stem):
    return Path(environment("SIGNOFF_DIR")) / f"{stem}.dat"


def supply_voltage():
    text = environment("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"SIGNOFF_VDD must be positive: {text!r}")
    return vdd


def seconds(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def seconds_pair(text):
    parts = text.split(",")
    if len(parts) != 2:
        raise ValueError(text)
    return seconds(parts[0]), seconds(parts[1])


def run(main, name):
    try:
        return main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
