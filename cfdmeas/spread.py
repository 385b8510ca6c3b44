import csv
import math
import re
import sys
from dataclasses import dataclass

from cfdmeas import MeasureError

WHERE = re.compile(r"^\s*(\S+) sample (\d+)\s*$")


@dataclass
class Spread:
    count: int
    mean: float
    sigma: float  # sample standard deviation, n - 1
    lowest: tuple  # (value, sample)
    highest: tuple


def read_samples(lines, row):
    """Values of one row in a values.csv of signoff, by corner and sample number."""
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise MeasureError("not a values table: no row, where and value columns")
    samples = {}
    for record in reader:
        if record["row"] != row:
            continue
        match = WHERE.match(record["where"] or "")
        if not match:
            continue  # the nominal chip
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{row} at {record['where']}: unreadable value {record['value']!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{row} at {record['where']}: value is not finite")
        corner, sample = match[1], int(match[2])
        if sample in samples.setdefault(corner, {}):
            raise MeasureError(f"{row} at {record['where']} appears twice")
        samples[corner][sample] = value
    return samples


def spread(values):
    if len(values) < 2:
        raise MeasureError("a spread needs two samples or more")
    numbers = list(values.values())
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1))
    lowest = min(values.items(), key=lambda item: (item[1], item[0]))
    highest = max(values.items(), key=lambda item: (item[1], -item[0]))
    return Spread(len(numbers), mean, sigma, (lowest[1], lowest[0]), (highest[1], highest[0]))


def table(text, threshold_row, release_row, corners):
    lines = text.splitlines()
    thresholds = read_samples(lines, threshold_row)
    releases = read_samples(lines, release_row)
    rows = []
    for corner in corners:
        if corner not in thresholds or corner not in releases:
            raise MeasureError(f"no samples of {threshold_row} and {release_row} at {corner}")
        if set(thresholds[corner]) != set(releases[corner]):
            raise MeasureError(f"{threshold_row} and {release_row} have different samples at {corner}")
        rows.append((corner, spread(thresholds[corner]), spread(releases[corner])))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m cfdmeas.spread VALUES_CSV CORNER[,CORNER...]", file=sys.stderr)
        return 2
    try:
        with open(argv[0], newline="") as handle:
            rows = table(handle.read(), "arming", "release", argv[1].split(","))
    except (OSError, MeasureError) as error:
        print(f"cfdmeas.spread: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':8} {'seeds':>5} {'mean_mv':>8} {'sigma_mv':>8} {'lowest_mv':>16} {'highest_mv':>16} {'lowest_release_mv':>18}")
    for corner, threshold, release in rows:
        low = f"{threshold.lowest[0]:.3f} (seed {threshold.lowest[1]})"
        high = f"{threshold.highest[0]:.3f} (seed {threshold.highest[1]})"
        weakest = f"{release.lowest[0]:.3f} (seed {release.lowest[1]})"
        print(f"{corner:8} {threshold.count:5d} {threshold.mean:8.3f} {threshold.sigma:8.3f} {low:>16} {high:>16} {weakest:>18}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
