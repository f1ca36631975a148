"""Own layout checks on planted and generated cells."""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from putra.checks import centroid, dummies, ring_closed, run

ROOT = Path(__file__).resolve().parents[1]
PITCH = 1600
CHECKS = {"centroid": centroid, "dummies": dummies, "ring": ring_closed}
SIDES = ("left", "right", "bottom", "top")


def device(x, y=0, drain=None, width=1000):
    """One single-finger device in nm, centred on y; no drain makes a dummy."""
    return {"x": x, "y": y, "drain": drain, "width": width}


def row(names, y=0, shifts=None, widths=None):
    """Devices at one pitch, shifted in x or (x, y) by index."""
    shifts, widths = shifts or {}, widths or {}
    devices = []
    for index, name in enumerate(names):
        if name is None:
            continue
        shift = shifts.get(index, 0)
        dx, dy = shift if isinstance(shift, tuple) else (shift, 0)
        devices.append(device(index * PITCH + dx, y + dy, None if name == "dummy" else name,
                              widths.get(index, 1000)))
    return devices


def um(*values):
    return [value / 1000 for value in values]


def draw_device(cell, unit, kind):
    x, y, w = unit["x"], unit["y"], unit["width"]
    low, high = y - w // 2, y + w - w // 2

    # Diffusion, gate and contacts
    cell.add(gdstk.rectangle(um(x, low), um(x + 1200, high), layer=1))
    cell.add(gdstk.rectangle(um(x + 400, low - 200), um(x + 800, high + 700), layer=5))
    for left in (x + 120, x + 920):
        cell.add(gdstk.rectangle(um(left, y - 80), um(left + 160, y + 80), layer=6))
    cell.add(gdstk.rectangle(um(x + 520, high + 420), um(x + 680, high + 580), layer=6))
    if kind == "pmos":
        cell.add(gdstk.rectangle(um(x - 200, low - 200), um(x + 1400, high + 200), layer=14))

    # Metal1 tie of a dummy
    if unit["drain"] is None:
        for left in (x + 100, x + 900):
            cell.add(gdstk.rectangle(um(left, y - 100), um(left + 200, high + 600), layer=8))
        cell.add(gdstk.rectangle(um(x + 100, high + 400), um(x + 1100, high + 600), layer=8))
        return

    # Source down to the bus, labelled drain and gate
    cell.add(gdstk.rectangle(um(x + 100, y - 2000), um(x + 300, y + 100), layer=8))
    cell.add(gdstk.rectangle(um(x + 105, y - 1895), um(x + 295, y - 1705), layer=19))
    cell.add(gdstk.rectangle(um(x + 900, y - 100), um(x + 1100, y + 100), layer=8))
    cell.add(gdstk.rectangle(um(x + 500, high + 400), um(x + 700, high + 600), layer=8))
    if unit["drain"] != "unlabelled":
        cell.add(gdstk.Label(unit["drain"], um(x + 1000, y), layer=8, texttype=25))
    cell.add(gdstk.Label("G" + unit["drain"].removeprefix("D"), um(x + 600, high + 500), layer=8, texttype=25))


def bounds(devices):
    left = min(unit["x"] for unit in devices) - 200
    right = max(unit["x"] for unit in devices) + 1400
    bottom = min(unit["y"] for unit in devices) - 2100
    top = max(unit["y"] + unit["width"] for unit in devices) + 800
    return left, bottom, right, top


def draw_ring(cell, box, kind, gap=None, margin=1000, width=500):
    """Four abutting tap bars; gap=(side, nm) cuts one of them."""
    left, bottom, right, top = box
    left, bottom, right, top = left - margin, bottom - margin, right + margin, top + margin
    bars = {
        "bottom": (left - width, bottom - width, right + width, bottom),
        "top": (left - width, top, right + width, top + width),
        "left": (left - width, bottom, left, top),
        "right": (right, bottom, right + width, top),
    }
    for side, (x1, y1, x2, y2) in bars.items():
        pieces = [(x1, y1, x2, y2)]
        if gap and gap[0] == side:
            if side in ("left", "right"):
                middle = (y1 + y2) // 2
                pieces = [(x1, y1, x2, middle), (x1, middle + gap[1], x2, y2)]
            else:
                middle = (x1 + x2) // 2
                pieces = [(x1, y1, middle, y2), (middle + gap[1], y1, x2, y2)]
        for x1, y1, x2, y2 in pieces:
            cell.add(gdstk.rectangle(um(x1, y1), um(x2, y2), layer=1))
            if kind == "nmos":
                cell.add(gdstk.rectangle(um(x1 - 100, y1 - 100), um(x2 + 100, y2 + 100), layer=14))
    return left - width, bottom - width, right + width, top + width


def write_case(path, devices, kind="pmos", ring="closed", gap=None, outside=(), reverse=False, name="case"):
    """A planted cell: devices with source buses per row, a tap ring, and devices outside it."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    ordered = list(reversed(devices)) if reverse else list(devices)
    for unit in ordered:
        draw_device(cell, unit, kind)

    # Source bus per row
    for y in sorted({unit["y"] for unit in devices if unit["drain"]}):
        members = [unit for unit in devices if unit["drain"] and unit["y"] == y]
        left = min(unit["x"] for unit in members)
        right = max(unit["x"] for unit in members) + 400
        cell.add(gdstk.rectangle(um(left, y - 2000), um(right, y - 1600), layer=10))
        cell.add(gdstk.Label("S", um(left + 200, y - 1800), layer=10, texttype=25))

    # Well and tap rings
    if devices and kind == "pmos":
        left, bottom, right, top = bounds(devices)
        cell.add(gdstk.rectangle(um(left - 5000, bottom - 5000), um(right + 5000, top + 5000), layer=31))
    if devices and ring in ("closed", "double"):
        outer = draw_ring(cell, bounds(devices), kind, gap)
        if ring == "double":
            draw_ring(cell, outer, kind, margin=2000)

    # Devices beyond the ring, each in its own well
    for unit in outside:
        draw_device(cell, unit, kind)
        if kind == "pmos":
            left, bottom, right, top = bounds([unit])
            cell.add(gdstk.rectangle(um(left - 500, bottom - 500), um(right + 500, top + 500), layer=31))
    library.write_gds(str(path))
    return path


def check(name, path):
    """The named check on a planted cell, which must fail nothing else."""
    results = {other: function(path) for other, function in CHECKS.items()}
    for result in results.values():
        print(result)
    others = [str(result) for other, result in results.items() if other != name and not result.passed]
    assert not others, "the case fails more than one check: " + "; ".join(others)
    return results[name]


PAIR = ["dummy", "DA", "DB", "DB", "DA", "dummy"]


# Centroid

def test_centroid_passes_on_a_mirrored_pair(tmp_path):
    result = check("centroid", write_case(tmp_path / "pair.gds", row(PAIR)))
    assert result.passed
    assert "worst DA-DB 0.000 nm" in result.message


@pytest.mark.parametrize("shift, passed, distance", [
    (1, True, "0.500"), (2, True, "1.000"), (3, False, "1.500"),
    (-3, False, "1.500"), ((0, 1), True, "0.500"), ((0, -3), False, "1.500"),
])
def test_centroid_limit_is_one_nm(tmp_path, shift, passed, distance):
    result = check("centroid", write_case(tmp_path / "shift.gds", row(PAIR, shifts={1: shift})))
    assert result.passed is passed
    assert f"DA-DB {distance} nm" in result.message


@pytest.mark.parametrize("shift_a, shift_b, worst", [
    (6, 2, "DA-DC 3.000"), (2, 6, "DB-DC 3.000"), (3, -3, "DA-DB 3.000"),
])
def test_centroid_reports_the_worst_pair(tmp_path, shift_a, shift_b, worst):
    names = ["dummy", "DA", "DB", "DC", "DC", "DB", "DA", "dummy"]
    result = check("centroid", write_case(tmp_path / "three.gds", row(names, shifts={1: shift_a, 2: shift_b})))
    assert not result.passed
    assert f"worst {worst} nm over 3 groups" in result.message


@pytest.mark.parametrize("shift, passed, distance", [(0, True, "0.000"), (4, True, "1.000"), (5, False, "1.250")])
def test_centroid_takes_groups_of_unequal_size(tmp_path, shift, passed, distance):
    names = ["dummy", "DB", "DA", "DB", "DB", "DA", "DB", "dummy"]
    result = check("centroid", write_case(tmp_path / "ratio.gds", row(names, shifts={3: shift})))
    assert result.passed is passed
    assert f"DA-DB {distance} nm" in result.message


@pytest.mark.parametrize("wide, passed, distance", [(2000, True, "0.000"), (1000, False, "1600.000")])
def test_centroid_weights_by_gate_area(tmp_path, wide, passed, distance):
    names = ["dummy", "DB", "DA", None, "DA", None, None, "DB", "dummy"]
    result = check("centroid", write_case(tmp_path / "weights.gds", row(names, widths={1: wide})))
    assert result.passed is passed
    assert f"DA-DB {distance} nm" in result.message


def test_centroid_fails_on_one_group(tmp_path):
    result = check("centroid", write_case(tmp_path / "one.gds", row(["dummy", "DA", "DA", "dummy"])))
    assert not result.passed
    assert "found 1 drain group" in result.message


def test_centroid_fails_on_an_unlabelled_drain(tmp_path):
    result = check("centroid", write_case(tmp_path / "unlabelled.gds", row(["dummy", "DA", "unlabelled", "dummy"])))
    assert not result.passed
    assert "has no label" in result.message


# Dummies

@pytest.mark.parametrize("reverse", [False, True])
def test_dummies_pass_with_both_ends(tmp_path, reverse):
    result = check("dummies", write_case(tmp_path / "ends.gds", row(PAIR), reverse=reverse))
    assert result.passed
    assert "1 row," in result.message


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("side, names", [("left", PAIR[1:]), ("right", PAIR[:-1])])
def test_dummies_fail_on_a_missing_end(tmp_path, side, names, reverse):
    result = check("dummies", write_case(tmp_path / "end.gds", row(names), reverse=reverse))
    other = "right" if side == "left" else "left"
    assert not result.passed
    assert f"row 1 {side} end" in result.message
    assert f"{other} end" not in result.message


def test_dummies_name_the_row(tmp_path):
    devices = row(PAIR) + row(PAIR[:-1], y=6000)
    result = check("dummies", write_case(tmp_path / "rows.gds", devices))
    assert not result.passed
    assert "row 2 right end" in result.message
    assert "row 1" not in result.message


@pytest.mark.parametrize("rise, passed", [(999, True), (1000, False)])
def test_dummies_rows_join_on_y_overlap(tmp_path, rise, passed):
    devices = row(PAIR[:-1]) + [device(len(PAIR) * PITCH, rise)]
    result = check("dummies", write_case(tmp_path / "overlap.gds", devices))
    assert result.passed is passed
    if not passed:
        assert "row 1 right end" in result.message


def test_dummies_judge_nmos_too(tmp_path):
    assert check("dummies", write_case(tmp_path / "nmos.gds", row(PAIR), kind="nmos")).passed
    result = check("dummies", write_case(tmp_path / "nmos_left.gds", row(PAIR[1:]), kind="nmos"))
    assert not result.passed
    assert "row 1 left end" in result.message


# Ring

@pytest.mark.parametrize("kind, tap", [("pmos", "ntap"), ("nmos", "ptap")])
def test_ring_passes_when_closed(tmp_path, kind, tap):
    result = check("ring", write_case(tmp_path / "ring.gds", row(PAIR), kind=kind))
    assert result.passed
    assert f"{tap} loop holds 6" in result.message


@pytest.mark.parametrize("kind, tap", [("pmos", "ntap"), ("nmos", "ptap")])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("gap, passed", [(0, True), (1, False)])
def test_ring_gap_on_each_side(tmp_path, kind, tap, side, gap, passed):
    result = check("ring", write_case(tmp_path / "gap.gds", row(PAIR), kind=kind, gap=(side, gap)))
    assert result.passed is passed
    if not passed:
        assert f"{tap} loop is open" in result.message


@pytest.mark.parametrize("kind, tap", [("pmos", "ntap"), ("nmos", "ptap")])
def test_ring_fails_without_taps(tmp_path, kind, tap):
    result = check("ring", write_case(tmp_path / "bare.gds", row(PAIR), kind=kind, ring=None))
    assert not result.passed
    assert f"no {tap}" in result.message


def test_ring_fails_on_two_loops(tmp_path):
    result = check("ring", write_case(tmp_path / "double.gds", row(PAIR), ring="double"))
    assert not result.passed
    assert "ntap is split into 2 pieces, 2 of them loops" in result.message


@pytest.mark.parametrize("kind, tap", [("pmos", "ntap"), ("nmos", "ptap")])
def test_ring_fails_on_a_device_outside(tmp_path, kind, tap):
    outside = [device(0, 12000)]
    result = check("ring", write_case(tmp_path / "outside.gds", row(PAIR), kind=kind, outside=outside))
    assert not result.passed
    assert f"1 of 7 {kind.upper()} gates lie outside the {tap} loop" in result.message


# Inputs a check cannot judge

def garbled(path):
    path.write_bytes(b"this is not a GDS stream\n" * 8)
    return path


def truncated(path):
    data = write_case(path, row(PAIR)).read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def empty_cell(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("metal_only")
    cell.add(gdstk.rectangle((0, 0), (5, 1), layer=8))
    library.write_gds(str(path))
    return path


def two_tops(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("first", "second"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (5, 1), layer=8))
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("name", CHECKS)
@pytest.mark.parametrize("make, reason", [
    (lambda path: path, "no such file"),
    (garbled, "cannot read"),
    (truncated, "cannot read"),
    (empty_cell, "no MOS devices"),
    (two_tops, "2 top cells"),
])
def test_unjudgeable_input_fails(tmp_path, name, make, reason):
    result = CHECKS[name](make(tmp_path / "bad.gds"))
    print(result)
    assert not result.passed
    assert result.check == name
    assert reason in result.message


def test_command_line_reports_each_check(tmp_path):
    good = write_case(tmp_path / "good.gds", row(PAIR))
    missing = tmp_path / "missing.gds"
    done = subprocess.run([sys.executable, "-m", "putra.checks", str(good), str(missing)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    lines = done.stdout.splitlines()
    assert done.returncode == 1
    assert "Traceback" not in done.stderr
    for name in CHECKS:
        assert any(line.startswith(f"PASS {name} case:") for line in lines)
        assert any(line.startswith(f"FAIL {name} missing:") for line in lines)


# Gallery cells

@pytest.fixture(scope="module")
def gallery():
    from putra.primitives.gallery import GALLERY

    # Build the gallery and require a fresh file per cell
    paths = {name: ROOT / "build" / "gds" / f"{name}.gds" for name in GALLERY}
    before = {name: path.stat().st_mtime_ns if path.exists() else None for name, path in paths.items()}
    print("building the gallery")
    done = subprocess.run([sys.executable, "-m", "putra.primitives.gallery"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    for name, path in paths.items():
        assert path.is_file(), f"the gallery did not write {path}"
        assert path.stat().st_mtime_ns != before[name], f"the gallery did not rewrite {path}"
    return paths


def test_gallery_cells_pass(gallery):
    failed = []
    for name, path in gallery.items():
        results = run(path)
        for result in results:
            print(result)
        assert [result.check for result in results] == list(CHECKS)
        failed += [str(result) for result in results if not result.passed]
    assert not failed, "\n".join(failed)


def test_command_line_passes_the_gallery(gallery):
    done = subprocess.run([sys.executable, "-m", "putra.checks", *map(str, gallery.values())],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert sum(line.startswith("PASS ") for line in done.stdout.splitlines()) == 3 * len(gallery)
