import math
import re

from cfdmeas import MeasureError

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def emit(name, value, unit_scale=1, reason="not measured"):
    if not NAME.fullmatch(name):
        raise MeasureError(f"figure name {name!r} is not an identifier")

    # A missing figure goes out as a comment, which signoff does not read as a number
    if value is None:
        text = " ".join(str(reason).replace("=", " ").split())
        print(f"# {name}: no value ({text})", flush=True)
        return

    scaled = float(value) * unit_scale
    if not math.isfinite(scaled):
        raise MeasureError(f"{name}: value is not finite")
    print(f"{name} = {scaled:.6g}", flush=True)
