import re
import sys

from cfdmeas import MeasureError
from cfdmeas.channel import STEPS, amplitude_mv

FIGURE = re.compile(r"^\s*(delay_k(\d)_ns)\s*=\s*(\S+)\s*$")


def read_delays(text):
    delays = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                delays[int(match[2])] = float(match[3])
            except ValueError:
                raise MeasureError(f"unreadable figure: {line.strip()}") from None
    missing = [k for k in range(STEPS) if k not in delays]
    if missing:
        raise MeasureError(f"no delay for the steps {missing}")
    return [delays[k] for k in range(STEPS)]


def curve(delays):
    mean = sum(delays) / len(delays)
    return [(amplitude_mv(k), delay, (delay - mean) * 1e3) for k, delay in enumerate(delays)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m cfdmeas.walkcurve POST_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            rows = curve(read_delays(handle.read()))
    except (OSError, MeasureError) as error:
        print(f"cfdmeas.walkcurve: {error}", file=sys.stderr)
        return 1
    print(f"{'amplitude_mv':>12} {'delay_ns':>10} {'walk_ps':>9}")
    for amplitude, delay, walk in rows:
        print(f"{amplitude:12.3g} {delay:10.4f} {walk:9.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
