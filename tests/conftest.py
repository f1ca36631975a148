"""Shared test fixtures."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def command_line(paths):
    """Run the own checks' command line on paths; it must pass them all. Returns its lines."""
    done = subprocess.run([sys.executable, "-m", "putra.checks", *map(str, paths)], cwd=ROOT, capture_output=True,
                          text=True)
    print(done.stdout, done.stderr)
    lines = done.stdout.splitlines()
    assert done.returncode == 0
    assert not [line for line in lines if line.startswith("FAIL ")]
    return lines


def patched_copy(folder, paths, patch):
    """A copy of some project files with a planted bug from tests/cases applied to it."""
    for path in paths:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, folder / path)
    print(f"applying {patch}")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "cases" / patch)], cwd=folder, check=True)
    return folder


def built(module, names, what):
    """Run a gallery module once and return its cells' GDS paths, each freshly written."""
    paths = {name: ROOT / "build" / "gds" / f"{name}.gds" for name in names}
    before = {name: path.stat().st_mtime_ns if path.exists() else None for name, path in paths.items()}
    print(f"building the {what}")
    done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    for name, path in paths.items():
        assert path.is_file(), f"the {what} did not write {path}"
        assert path.stat().st_mtime_ns != before[name], f"the {what} did not rewrite {path}"
    return paths


@pytest.fixture(scope="session")
def gallery():
    """Every gallery cell built once."""
    from putra.primitives.gallery import gallery as cells

    return built("putra.primitives.gallery", cells(), "gallery")


@pytest.fixture(scope="session")
def routed():
    """Every routed gallery cell built once."""
    from putra.route.gallery import GALLERY

    return built("putra.route.gallery", GALLERY, "routed gallery")
