"""Gallery cells signed off beside the OTA."""

import sys
from concurrent.futures import ThreadPoolExecutor

from putra.primitives.diff_pair import diff_pair

GALLERY = {
    "dp_p100": dict(kind="pmos", w=100, l=0.5, fingers=40, rows=5),
    "dp_p100_split": dict(kind="pmos", w=100, l=0.5, fingers=40, rows=5, split=True),
    "dp_n_cmfb": dict(kind="nmos", w=10, l=1.0, fingers=8, rows=2),
    "dp_p40": dict(kind="pmos", w=40, l=1.0, fingers=16, rows=2),
}

GENERATORS = {"dp": diff_pair}


def build(names=None, jobs=4):
    names = names or list(GALLERY)

    def one(name):
        cell = diff_pair(name, **GALLERY[name])
        print(f"built {name}: {cell.gds.name}, {cell.spice.name}, {cell.pins.name}", flush=True)
        return cell

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, names))


if __name__ == "__main__":
    build(sys.argv[1:] or None)
