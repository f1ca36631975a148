"""Layout primitives: each writes GDS, a SPICE subcircuit and a pin list."""

import json
import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from putra.kit import kit as find_kit
from putra.primitives.floorplan import check_name

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"


@dataclass
class Cell:
    name: str
    gds: Path
    spice: Path
    pins: Path


class DrawError(RuntimeError):
    pass


def paths(name, build=BUILD):
    check_name(name)
    build = Path(build)
    return Cell(name, build / "gds" / f"{name}.gds", build / "cells" / f"{name}.spice", build / "cells" / f"{name}.pins")


def draw(job, kit_name, cell):
    """Run the drawing job in KLayout, which holds the kit's PCells."""
    kit = find_kit(kit_name)
    cell.gds.parent.mkdir(parents=True, exist_ok=True)
    job = dict(job, gds=str(cell.gds), name=cell.name)
    with tempfile.TemporaryDirectory() as folder:
        job_file = Path(folder) / "job.json"
        job_file.write_text(json.dumps(job))
        # Give each run its own TMPDIR, because the kit's PCell library writes and deletes
        # fixed-name files there while it loads, and parallel runs would race on them.
        environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path), PYTHONPATH=str(ROOT), TMPDIR=folder,
                           PYTHONPYCACHEPREFIX=str(Path(folder) / "pycache"))
        if cell.gds.exists():
            cell.gds.unlink()
        result = subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).with_name("klayout_main.py")),
                                 "-rd", f"job={job_file}", "-rd", f"root={ROOT}"], env=environment, capture_output=True, text=True)
    if result.returncode or not cell.gds.is_file() or "Traceback" in result.stderr + result.stdout:
        raise DrawError(f"KLayout failed to draw {cell.name}:\n{result.stdout}\n{result.stderr}")

    # Refuse an array too tall or wide for its ring, and take back what was written
    from putra.checks.kit_rules import latchup
    verdict = latchup(cell.gds)
    if not verdict.passed:
        for path in (cell.gds, cell.pins):
            path.unlink(missing_ok=True)
        raise DrawError(f"{cell.name} is refused: {verdict.message}; draw it in fewer rows or fewer units per row")
    return cell
