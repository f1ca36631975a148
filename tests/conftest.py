"""Shared test fixtures."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def gallery():
    """Every gallery cell built once, each file freshly written."""
    from putra.primitives.gallery import gallery as cells

    paths = {name: ROOT / "build" / "gds" / f"{name}.gds" for name in cells()}
    before = {name: path.stat().st_mtime_ns if path.exists() else None for name, path in paths.items()}
    print("building the gallery")
    done = subprocess.run([sys.executable, "-m", "putra.primitives.gallery"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    for name, path in paths.items():
        assert path.is_file(), f"the gallery did not write {path}"
        assert path.stat().st_mtime_ns != before[name], f"the gallery did not rewrite {path}"
    return paths


@pytest.fixture(scope="session")
def routed():
    """Every routed gallery cell built once, each file freshly written."""
    from putra.route.gallery import GALLERY

    paths = {name: ROOT / "build" / "gds" / f"{name}.gds" for name in GALLERY}
    before = {name: path.stat().st_mtime_ns if path.exists() else None for name, path in paths.items()}
    print("building the routed gallery")
    done = subprocess.run([sys.executable, "-m", "putra.route.gallery"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    for name, path in paths.items():
        assert path.is_file(), f"the routed gallery did not write {path}"
        assert path.stat().st_mtime_ns != before[name], f"the routed gallery did not rewrite {path}"
    return paths
