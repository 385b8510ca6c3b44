import sys

from cfdmeas.cli import run
from cfdmeas.model import bench, records

COMMANDS = {"walk": records.walk, "jitter": records.jitter}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in COMMANDS:
        return COMMANDS[argv[0]](argv[1:])
    return bench.main(argv)


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.model"))
