"""Checks on generated GDS."""

import argparse
import sys
from pathlib import Path

from putra.checks import run

GDS = Path(__file__).resolve().parents[2] / "build" / "gds"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m putra.checks",
                                     description="Run the centroid, dummies and ring checks on GDS files.")
    parser.add_argument("gds", nargs="*", help=f"GDS files (default: every {GDS}/*.gds)")
    arguments = parser.parse_args(argv)
    paths = arguments.gds or sorted(GDS.glob("*.gds"))
    if not paths:
        print(f"FAIL checks: no GDS files in {GDS}", flush=True)
        return 1

    # Check each file in turn
    failed = 0
    for path in paths:
        for result in run(path):
            print(result, flush=True)
            failed += not result.passed
    print(f"{failed} of {3 * len(paths)} checks failed on {len(paths)} files", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
