"""Deliberate test bugs from tests/faults, each built by a copy of the generators and judged by its own check."""

import os
import shutil
import subprocess
import sys

from putra.checks import centroid, ring_closed
from putra.checks.kit_rules import latchup
from putra.checks.straps import mirror_straps
from conftest import ROOT

GALLERY = ("import sys\n"
           "from putra.primitives.gallery import gallery\n"
           "cells = gallery()\n"
           "for name in sys.argv[2:]:\n"
           "    generator, arguments = cells[name]\n"
           "    generator(name, build=sys.argv[1], **arguments)\n"
           "    print('built', name, flush=True)\n")

# An NMOS array 50 um wide and 52 um tall, whose middle lies about 24 um from its ring
TALL = ("import sys\n"
        "from putra.primitives.device_array import device_array\n"
        "devices = {side: dict(w=4.0, l=1.0, d='D' + side, g='G' + side, s='VSS', units=24) for side in 'AB'}\n"
        "device_array('da_n_tall', 'nmos', devices, [['A', 'B', 'B', 'A', 'A', 'B', 'B', 'A']] * 6, 'VSS',\n"
        "             partners=(('DA', 'DB'), ('GA', 'GB')), build=sys.argv[1])\n"
        "print('built da_n_tall', flush=True)\n")


def build(tmp_path, patch, script, names=()):
    """Run a script under a copy of the generators with a deliberate test bug applied, or none."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "putra", copy / "putra", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        print(f"applying tests/faults/{patch}")
        subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True)
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path / "build"), *names], cwd=copy,
                          env=dict(os.environ, PYTHONPATH=str(copy)), capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def test_a_one_sided_strap_move_fails_the_strap_check(tmp_path):
    assert build(tmp_path, "strap_one_sided.patch", GALLERY, ["cm_p_diff"]).returncode == 0
    result = mirror_straps(tmp_path / "build" / "gds" / "cm_p_diff.gds")
    print(result)
    assert not result.passed
    assert result.message.startswith("Metal3 at x -")
    assert "has no equal Metal3 at its mirror image" in result.message


def test_a_tall_array_without_tap_bars_fails_the_latchup_check(tmp_path):
    # The array as drawn holds every device within LU.b
    assert build(tmp_path / "clean", None, TALL).returncode == 0
    result = latchup(tmp_path / "clean" / "build" / "gds" / "da_n_tall.gds")
    print(result)
    assert result.passed

    # Without its tap bars the latch-up check fails, and the generator refuses the cell with its message
    done = build(tmp_path / "planted", "tap_bars_left_out.patch", TALL)
    assert done.returncode != 0
    assert "da_n_tall is refused: LU.b: worst N+ Activ " in done.stderr
    assert not (tmp_path / "planted" / "build" / "gds" / "da_n_tall.gds").exists()


def test_a_raised_sink_unit_fails_the_centroid_check_with_its_offset(tmp_path):
    assert build(tmp_path, "sink_unit_raised.patch", GALLERY, ["cm_p_diff"]).returncode == 0
    result = centroid(tmp_path / "build" / "gds" / "cm_p_diff.gds")
    print(result)
    assert not result.passed

    # By hand: cm_p_diff has four B sink units, so one raised by 500 nm lifts B's centroid by 125 nm
    assert "PMOS G: worst DR-XB 125.000 nm over 3 groups" in result.message


def test_ring_broken_fault_is_caught(tmp_path):
    """The planted ring_broken fault, built into a copy of the generators, fails the ring check."""
    names = ["da_n_small", "dp_n_cmfb"]
    assert build(tmp_path, "ring_broken.patch", GALLERY, names).returncode == 0
    for name in names:
        result = ring_closed(tmp_path / "build" / "gds" / f"{name}.gds")
        print(result)
        assert not result.passed

        # A cut level with a tap bar leaves the lower loop closed and the rows above it outside every loop
        assert result.message.startswith("ptap loop is open: ") or " lie outside the ptap loop, " in result.message
