"""Device sweeps in ngspice."""

import os
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from putra import ngspice
from putra.kit import kit as find_kit

KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-25, 27, 85)
LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0, 3.0, 4.0)
VSBS = (0.0, 0.2, 0.4, 0.6)
WIDTH = 5.0
FINGERS = 2
STEP = 0.01
VGS = np.round(np.arange(133) * STEP, 6)
VDS = np.round(0.05 + np.arange(128) * STEP, 6)

# Operating-point values read from the PSP instance inside the kit's subcircuit
QUANTITIES = ("ids", "gm", "gds", "vth", "vdss", "cgg", "cgsol", "cgdol", "cdd", "cjd")
ARRAYS = ("id_w", "gm_id", "gm_gds", "vdss", "vth", "cgg_w", "cdd_w")


class TableError(RuntimeError):
    pass


class SweepError(TableError):
    pass


@dataclass(frozen=True)
class Run:
    kind: str
    corner: str
    temp: float
    l: float
    vsb: float

    @property
    def table(self):
        return table_name(self.kind, self.corner, self.temp)

    @property
    def folder_name(self):
        return f"{self.table}_l{self.l:g}_vsb{self.vsb:g}"


def table_name(kind, corner, temp):
    return f"{kind}_{corner}_{temp:g}"


def deck(run):
    """Nested DC sweep of one device, written so that every swept value is a magnitude."""
    device = KINDS[run.kind]
    instance = f"@n.xm1.n{device}"
    vectors = " ".join(["v(g)", "v(d)"] + [f"{instance}[{name}]" for name in QUANTITIES])

    # Wire the PMOS sources upside down, so that positive sweep values give negative gate and drain
    # and a body above the source, while the NMOS body sits below its source.
    if run.kind == "nmos":
        sources = f"vg g 0 0\nvd d 0 0\nvb 0 b {run.vsb:g}"
    else:
        sources = f"vg 0 g 0\nvd 0 d 0\nvb b 0 {run.vsb:g}"
    return f"""* {run.folder_name}
.lib cornerMOSlv.lib mos_{run.corner}
.temp {run.temp:g}
{sources}
xm1 d g 0 b {device} w={WIDTH:g}u l={run.l:g}u ng={FINGERS}
.control
set num_threads=1
save {vectors}
dc vg {VGS[0]:g} {VGS[-1]:g} {STEP:g} vd {VDS[0]:g} {VDS[-1]:g} {STEP:g}
set wr_singlescale
set wr_vecnames
wrdata sweep.txt {vectors}
quit
.endc
.end
"""


def run_ngspice(text, folder, kit_name="ihp-sg13g2"):
    """Run one deck in a fresh folder and return the ngspice log."""
    try:
        return ngspice.run(folder, text, kit_name=kit_name)
    except ngspice.NgspiceError as error:
        raise SweepError(str(error)) from None


def read_sweep(path, kind):
    """Read the wrdata file of one sweep into arrays of shape (vds, vgs)."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"ngspice wrote no sweep file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SweepError(f"sweep file {path} is garbled: {error}") from None

    # Check the columns and the grid
    names = ["v-sweep", "v(g)", "v(d)"] + [f"@n.xm1.n{KINDS[kind]}[{name}]" for name in QUANTITIES]
    if header != names:
        raise SweepError(f"sweep file {path} has columns {header}, expected {names}")
    shape = (len(VDS), len(VGS))
    if data.shape != (shape[0] * shape[1], len(names)) or not np.all(np.isfinite(data)):
        raise SweepError(f"sweep file {path} holds {data.shape} values, expected {shape[0] * shape[1]} finite rows")
    sign = 1.0 if kind == "nmos" else -1.0
    columns = {name: data[:, i].reshape(shape) for i, name in enumerate(["sweep", "vg", "vd"] + list(QUANTITIES))}
    if (np.abs(sign * columns["vg"] - VGS[None, :]).max() > 1e-6
            or np.abs(sign * columns["vd"] - VDS[:, None]).max() > 1e-6):
        raise SweepError(f"sweep file {path} is not on the expected vgs and vds grid")
    return columns


def tabulate(columns, run):
    """Turn one sweep into per-width design quantities and check their signs."""
    ids = columns["ids"]
    values = {
        "id_w": ids / WIDTH,
        "gm_id": columns["gm"] / ids,
        "gm_gds": columns["gm"] / columns["gds"],
        "vdss": columns["vdss"],
        "vth": columns["vth"],
        # PSP reports intrinsic charges only: add the overlaps to the gate, and the drain overlap
        # and junction to the drain, to get what a circuit sees.
        "cgg_w": (columns["cgg"] + columns["cgsol"] + columns["cgdol"]) / WIDTH,
        "cdd_w": (columns["cdd"] + columns["cgdol"] + columns["cjd"]) / WIDTH,
    }

    # Refuse any sign that would mean a wiring or unit error. Near vgs 0 a small negative gm is real:
    # gate-induced drain leakage falls as the gate opens, so gm is checked from vgs 0.2 V up.
    if not np.all(columns["gm"][:, VGS >= 0.2] > 0):
        raise SweepError(f"{run.folder_name}: gm is not positive above vgs 0.2 V")
    for name in ("ids", "gds"):
        if not np.all(columns[name] > 0):
            raise SweepError(f"{run.folder_name}: {name} is not positive everywhere (min {columns[name].min():.3g})")
    for name in ("vdss", "vth", "cgg_w", "cdd_w"):
        if not np.all(values[name] > 0):
            raise SweepError(f"{run.folder_name}: {name} is not positive everywhere (min {values[name].min():.3g})")
    return values


def sweep(run, runs_folder, kit_name):
    """Sweep one device and return its arrays."""
    folder = Path(runs_folder) / run.folder_name
    run_ngspice(deck(run), folder, kit_name)
    values = tabulate(read_sweep(folder / "sweep.txt", run.kind), run)

    # Drop the raw sweep, which is many times larger than its share of the table
    (folder / "sweep.txt").unlink()
    return run, values


def write_table(path, runs, results, kit_name):
    """Write one table file from the finished runs of one kind, corner and temperature."""
    lengths = sorted({run.l for run in runs})
    vsbs = sorted({run.vsb for run in runs})
    arrays = {name: np.empty((len(lengths), len(vsbs), len(VDS), len(VGS))) for name in ARRAYS}
    for run in runs:
        for name in ARRAYS:
            arrays[name][lengths.index(run.l), vsbs.index(run.vsb)] = results[run][name]
    first = runs[0]

    # Store single precision, which halves the files and keeps more digits than the models hold
    arrays = {name: values.astype(np.float32) for name, values in arrays.items()}
    temporary = path.with_name(path.stem + ".partial.npz")
    np.savez(temporary, kit=kit_name, kind=first.kind, corner=first.corner, temp=float(first.temp),
             w=WIDTH, ng=FINGERS, l=np.array(lengths), vsb=np.array(vsbs), vds=VDS, vgs=VGS, **arrays)
    temporary.replace(path)


def build(out, kinds=tuple(KINDS), corners=CORNERS, temps=TEMPS, lengths=LENGTHS, vsbs=VSBS, jobs=None,
          kit_name="ihp-sg13g2"):
    """Sweep every device and write one table file per kind, corner and temperature."""
    find_kit(kit_name)
    for kind in kinds:
        if kind not in KINDS:
            raise ValueError(f"unknown device kind {kind!r}, expected one of {sorted(KINDS)}")
    for corner in corners:
        if corner not in CORNERS:
            raise ValueError(f"unknown corner {corner!r}, expected one of {list(CORNERS)}")
    for name, values in (("temps", temps), ("lengths", lengths), ("vsbs", vsbs)):
        if len({float(value) for value in values}) != len(values):
            raise ValueError(f"{name} must not repeat")
    out = Path(out)
    runs_folder = out / "runs"
    runs_folder.mkdir(parents=True, exist_ok=True)
    jobs = jobs or os.cpu_count()

    # List the runs of each table
    tables = {}
    for kind in kinds:
        for corner in corners:
            for temp in temps:
                runs = [Run(kind, corner, temp, float(l), float(vsb)) for l in lengths for vsb in vsbs]
                tables[table_name(kind, corner, temp)] = runs
    total = sum(len(runs) for runs in tables.values())
    print(f"sweeping {total} devices for {len(tables)} tables on {jobs} workers", flush=True)

    # Run the sweeps and write each table as soon as its last run is in
    start = time.monotonic()
    results = {}
    written = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(sweep, run, runs_folder, kit_name) for runs in tables.values() for run in runs}
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                if future.exception():
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                run, values = future.result()
                results[run] = values
                runs = tables[run.table]
                if all(other in results for other in runs):
                    path = out / f"{run.table}.npz"
                    write_table(path, runs, results, kit_name)
                    for other in runs:
                        del results[other]
                    written.append(path)
                    print(f"wrote {path} ({len(runs)} runs, {len(written)} of {len(tables)} tables, "
                          f"{time.monotonic() - start:.1f} s)", flush=True)
    seconds = time.monotonic() - start
    print(f"done: {total} runs, {len(written)} tables in {seconds:.1f} s", flush=True)
    return written
