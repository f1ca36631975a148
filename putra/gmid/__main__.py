"""Build gm/ID tables."""

import argparse
import os
import sys
from pathlib import Path

from putra.gmid import build

OUT = Path(__file__).resolve().parents[2] / "build" / "gmid"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m putra.gmid",
                                     description="Sweep the SG13G2 low-voltage devices and write gm/ID tables.")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs (default: all cores)")
    parser.add_argument("--out", type=Path, default=OUT, help=f"table folder (default: {OUT})")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    build(arguments.out, jobs=arguments.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
