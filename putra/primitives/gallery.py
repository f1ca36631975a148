"""Gallery cells signed off beside the OTA."""

import importlib
import sys
from concurrent.futures import ThreadPoolExecutor

# Each generator module lists its own gallery cells in GALLERY
MODULES = ("diff_pair", "cascode_mirror", "differential_mirror", "device_array", "cap_array", "res_array")


def gallery():
    """Every gallery cell as name -> (generator, arguments)."""
    cells = {}
    for name in MODULES:
        module = importlib.import_module(f"putra.primitives.{name}")
        for cell, arguments in module.GALLERY.items():
            if cell in cells:
                raise ValueError(f"gallery cell {cell} is listed twice")
            cells[cell] = (getattr(module, name), arguments)
    return cells


def build(names=None, jobs=4, cells=None):
    """Build the named cells, or all, of cells (name -> (generator, arguments), the gallery by default)."""
    cells = cells or gallery()
    names = names or list(cells)

    def one(name):
        generator, arguments = cells[name]
        cell = generator(name, **arguments)
        print(f"built {name}: {cell.gds.name}, {cell.spice.name}, {cell.pins.name}", flush=True)
        return cell

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, names))


if __name__ == "__main__":
    build(sys.argv[1:] or None)
