"""Lookups in gm/ID tables."""

import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from putra.gmid.sweep import ARRAYS, KINDS, TableError, table_name
from putra.kit import kit as find_kit

AXES = ("l", "vsb", "vds", "vgs")

# Round-off allowed at a range edge, in V or um
EDGE = 1e-9


class TableRangeError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    vgs: float
    vds: float
    vsb: float
    l: float
    id_w: float
    gm_id: float
    gm_gds: float
    vdss: float
    vth: float
    cgg_w: float
    cdd_w: float


class Table:
    """One table file: a kind, corner and temperature over l, vsb, vds and vgs."""

    def __init__(self, path, kit_name):
        self.path = Path(path)
        self.name = self.path.stem
        if not self.path.is_file():
            raise TableError(f"table {self.path} is missing: build it with python3 -m putra.gmid")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                contents = {key: data[key] for key in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"table {self.path} is garbled: {error}") from None

        # Check the contents before any lookup trusts them
        needed = ("kit", "kind", "corner", "temp", "w", "ng") + AXES + ARRAYS
        missing = [key for key in needed if key not in contents]
        if missing:
            raise TableError(f"table {self.path} is garbled: it lacks {', '.join(missing)}")
        if str(contents["kit"]) != kit_name:
            raise TableError(f"table {self.path} was swept for kit {contents['kit']}, not {kit_name}")
        self.kind = str(contents["kind"])
        expected = table_name(self.kind, str(contents["corner"]), float(contents["temp"]))
        if expected != self.name:
            raise TableError(f"table {self.path} holds {expected}")
        self.axes = {}
        for axis in AXES:
            values = np.asarray(contents[axis], dtype=float)
            if values.ndim != 1 or not values.size or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
                raise TableError(f"table {self.path} is garbled: axis {axis} is not a rising list of numbers")
            self.axes[axis] = values
        shape = tuple(len(self.axes[axis]) for axis in AXES)
        self.arrays = {}
        for name in ARRAYS:
            values = np.asarray(contents[name], dtype=float)
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise TableError(f"table {self.path} is garbled: {name} is not a finite array of shape {shape}")
            self.arrays[name] = values
        if not np.all(self.arrays["id_w"] > 0):
            raise TableError(f"table {self.path} is garbled: id_w is not positive everywhere")
        self.w = float(contents["w"])
        self.ng = int(contents["ng"])
        self.log_id_w = np.log(self.arrays["id_w"])

    def check(self, axis, value, unit):
        values = self.axes[axis]
        if not values[0] - EDGE <= value <= values[-1] + EDGE:
            raise TableRangeError(f"{axis} {value:g} {unit} is outside the swept range "
                                  f"{values[0]:g} to {values[-1]:g} {unit} of {self.name}")

    def length_index(self, l):
        lengths = self.axes["l"]
        matches = np.flatnonzero(np.abs(lengths - l) <= EDGE)
        if not matches.size:
            raise TableRangeError(f"l {l:g} um is not a swept length of {self.name}: "
                                  f"use one of {', '.join(f'{value:g}' for value in lengths)} um")
        return int(matches[0])

    def weights(self, axis, value, unit):
        """Neighbouring grid indices and linear weights for a value on one axis."""
        self.check(axis, value, unit)
        values = self.axes[axis]
        if len(values) == 1:
            return [(0, 1.0)]
        i = int(np.clip(np.searchsorted(values, value, side="right") - 1, 0, len(values) - 2))
        fraction = float(np.clip((value - values[i]) / (values[i + 1] - values[i]), 0.0, 1.0))
        return [(i, 1.0 - fraction), (i + 1, fraction)]

    def curves(self, l, vds, vsb):
        """Every quantity against vgs at one length, blended linearly in vds and vsb."""
        length = self.length_index(l)
        vds_weights = self.weights("vds", vds, "V")
        vsb_weights = self.weights("vsb", vsb, "V")
        curves = {}

        # Interpolate the current density on a log scale, because it is exponential in weak inversion
        sources = dict(self.arrays, id_w=self.log_id_w)
        for name, values in sources.items():
            curves[name] = sum(a * b * values[length, j, i] for j, a in vsb_weights for i, b in vds_weights)
        return curves

    def point(self, curves, l, vds, vsb, vgs):
        self.check("vgs", vgs, "V")
        grid = self.axes["vgs"]
        values = {name: float(np.interp(vgs, grid, curve)) for name, curve in curves.items()}
        values["id_w"] = float(np.exp(values["id_w"]))
        return Point(vgs=float(vgs), vds=float(vds), vsb=float(vsb), l=float(self.axes["l"][self.length_index(l)]),
                     **values)


def crossing(grid, curve, target):
    """Grid value where a curve first reaches the target, interpolated between samples."""
    above = curve >= target
    for i in range(len(curve) - 1):
        if above[i] != above[i + 1] or curve[i] == target:
            if curve[i] == curve[i + 1]:
                return float(grid[i])
            return float(grid[i] + (target - curve[i]) / (curve[i + 1] - curve[i]) * (grid[i + 1] - grid[i]))
    return float(grid[-1])


class Tables:
    """The table files in one folder, loaded as they are first asked for."""

    def __init__(self, folder, kit_name="ihp-sg13g2"):
        self.kit = find_kit(kit_name)
        self.folder = Path(folder)
        self.loaded = {}

    def table(self, kind, corner, temp):
        if kind not in KINDS:
            raise TableError(f"unknown device kind {kind!r}, expected one of {sorted(KINDS)}")
        name = table_name(kind, corner, float(temp))
        if name not in self.loaded:
            self.loaded[name] = Table(self.folder / f"{name}.npz", self.kit.name)
        return self.loaded[name]

    def at_vgs(self, kind, corner, temp, l, vds, vsb, vgs):
        table = self.table(kind, corner, temp)
        return table.point(table.curves(l, vds, vsb), l, vds, vsb, vgs)

    def at_gm_id(self, kind, corner, temp, l, vds, vsb, gm_id):
        table = self.table(kind, corner, temp)
        curves = table.curves(l, vds, vsb)
        grid = table.axes["vgs"]

        # Search only above the gm/ID peak, where gm/ID falls with vgs
        peak = int(np.argmax(curves["gm_id"]))
        branch = curves["gm_id"][peak:]
        where = f"{table.name} at l {l:g} um, vds {vds:g} V, vsb {vsb:g} V"
        if gm_id > branch[0]:
            raise TableRangeError(f"gm_id {gm_id:g} 1/V is above the peak {branch[0]:.4g} 1/V of {where}")
        if gm_id < branch[-1]:
            raise TableRangeError(f"gm_id {gm_id:g} 1/V is below {branch[-1]:.4g} 1/V, its value at the top "
                                  f"vgs {grid[-1]:g} V of {where}")
        vgs = crossing(grid[peak:], branch, gm_id)
        return table.point(curves, l, vds, vsb, vgs)

    def at_id_w(self, kind, corner, temp, l, vds, vsb, id_w):
        table = self.table(kind, corner, temp)
        curves = table.curves(l, vds, vsb)
        grid = table.axes["vgs"]
        where = f"{table.name} at l {l:g} um, vds {vds:g} V, vsb {vsb:g} V"
        low, high = np.exp(curves["id_w"][0]), np.exp(curves["id_w"][-1])
        if not low * (1 - EDGE) <= id_w <= high * (1 + EDGE):
            raise TableRangeError(f"id_w {id_w:g} A/um is outside the range {low:.4g} to {high:.4g} A/um "
                                  f"swept over vgs {grid[0]:g} to {grid[-1]:g} V in {where}")
        target = float(np.clip(np.log(id_w), curves["id_w"][0], curves["id_w"][-1]))
        vgs = crossing(grid, curves["id_w"], target)
        return table.point(curves, l, vds, vsb, vgs)
