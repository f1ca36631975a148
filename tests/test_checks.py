"""Own layout checks on planted and generated cells."""

import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from putra.checks import centroid, dummies, ring_closed, run
from putra.checks.__main__ import main
from putra.checks.kit_rules import latchup, wide_metal
from putra.checks.layout import Net
from putra.checks.routes import mirror_routes
from putra.checks.rules import Member, paired
from conftest import command_line
from unreadable import garbled, two_tops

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


def draw_ring(cell, box, kind, gap=None, margin=1000, width=500, bars=()):
    """Four abutting tap bars; gap=(side, nm) cuts one of them.

    bars lists (y, nm) for a bar across the ring at y that stops nm short of it at both ends.
    """
    left, bottom, right, top = box
    left, bottom, right, top = left - margin, bottom - margin, right + margin, top + margin
    sides = {
        "bottom": (left - width, bottom - width, right + width, bottom),
        "top": (left - width, top, right + width, top + width),
        "left": (left - width, bottom, left, top),
        "right": (right, bottom, right + width, top),
    }
    for number, (y, short) in enumerate(bars):
        sides[f"bar {number}"] = (left + short, y, right - short, y + width)
    for side, (x1, y1, x2, y2) in sides.items():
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


def write_case(path, devices, kind="pmos", ring="closed", gap=None, outside=(), reverse=False, name="case", bars=()):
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
        outer = draw_ring(cell, bounds(devices), kind, gap, bars=bars)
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


def write_ring_alone(path, gap=None):
    """A ptap ring with no device inside, as guard_ring draws it."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw_ring(library.new_cell("ring_alone"), (0, 0, 8000, 4000), "nmos", gap)
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("gap, passed, message", [
    (None, True, "ptap loop holds no devices"),
    (("top", 200), False, "ptap loop is open: 1 of 1 piece has no hole, the first at x 4.000 y 2.000"),
])
def test_ring_judges_a_ring_alone(tmp_path, gap, passed, message):
    path = write_ring_alone(tmp_path / "ring.gds", gap)
    result = ring_closed(path)
    print(result)
    assert result.passed is passed
    assert result.message == message

    # The centroid and dummy checks have nothing to judge in a ring alone, so they fail
    for check in (centroid, dummies):
        assert not check(path).passed
        assert check(path).message == "no MOS devices, MIM plates or resistor bodies found"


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


TWO_ROWS = row(PAIR) + row(PAIR, y=6000)
BAR = 2300


@pytest.mark.parametrize("kind, tap", [("pmos", "ntap"), ("nmos", "ptap")])
def test_ring_passes_with_a_tap_bar_across(tmp_path, kind, tap):
    result = check("ring", write_case(tmp_path / "bar.gds", TWO_ROWS, kind=kind, bars=[(BAR, 0)]))
    assert result.passed
    assert result.message == f"{tap} loop holds 12 {kind.upper()} gates in 2 holes"


@pytest.mark.parametrize("short, passed", [(0, True), (1, False)])
def test_ring_fails_on_a_bar_that_misses_the_ring(tmp_path, short, passed):
    result = check("ring", write_case(tmp_path / "bar.gds", TWO_ROWS, bars=[(BAR, short)]))
    assert result.passed is passed
    if not passed:
        assert result.message.startswith("ntap loop is open: 1 of 2 pieces has no hole, the first at x 4.600 y 2.550")


@pytest.mark.parametrize("gap, passed", [(0, True), (1, False)])
def test_ring_fails_on_a_cut_beside_a_bar(tmp_path, gap, passed):
    # The right side's cut lies above the bar, so the ring keeps one hole and the upper row lies outside it
    result = check("ring", write_case(tmp_path / "cut.gds", TWO_ROWS, gap=("right", gap), bars=[(BAR, 0)]))
    assert result.passed is passed
    if not passed:
        assert result.message.startswith("6 of 12 PMOS gates lie outside the ntap loop, the first at x 0.600 y 6.000")


def write_parts(path, rings, outside=()):
    """Pairs side by side, each in a ring of its own; rings lists a gap (side, nm) or None and a rise in nm."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("parts")
    for index, (gap, rise) in enumerate(rings):
        devices = row(PAIR, y=rise)
        for unit in devices:
            unit["x"] += index * 20000
            draw_device(cell, unit, "nmos")
        left, bottom, right, top = bounds(devices)
        cell.add(gdstk.rectangle(um(left, rise - 2000), um(right, rise - 1600), layer=10))
        cell.add(gdstk.Label("S", um(left + 200, rise - 1800), layer=10, texttype=25))
        draw_ring(cell, (left, bottom, right, top), "nmos", gap)
    for unit in outside:
        draw_device(cell, unit, "nmos")
    library.write_gds(str(path))
    return path


def test_ring_passes_on_a_loop_per_part(tmp_path):
    result = ring_closed(write_parts(tmp_path / "parts.gds", [(None, 0), (None, 0)]))
    print(result)
    assert result.passed
    assert result.message == "2 ptap loops hold 12 NMOS gates in 2 holes"


CUT = ("left", 1)


@pytest.mark.parametrize("rings, first", [
    ([(CUT, 0), (None, 0)], "x 4.600 y -0.150"),
    ([(None, 0), (CUT, 0)], "x 24.600 y -0.150"),
    ([(CUT, 0), (CUT, -100)], "x 24.600 y -0.250"),
    ([(CUT, -100), (CUT, 0)], "x 4.600 y -0.250"),
])
def test_ring_names_the_lowest_open_part(tmp_path, rings, first):
    result = ring_closed(write_parts(tmp_path / "parts.gds", rings))
    print(result)
    opened = sum(gap is not None for gap, _ in rings)
    assert not result.passed
    verb = "has" if opened == 1 else "have"
    assert result.message == f"ptap loop is open: {opened} of 2 pieces {verb} no hole, the first at {first}"


@pytest.mark.parametrize("left, right, first", [(12000, 11000, "x 20.600 y 11.000"), (11000, 12000, "x 0.600 y 11.000"),
                                               (12000, 12000, "x 0.600 y 12.000")])
def test_ring_fails_on_devices_outside_every_part(tmp_path, left, right, first):
    outside = [device(0, left), device(20000, right)]
    result = ring_closed(write_parts(tmp_path / "parts.gds", [(None, 0), (None, 0)], outside=outside))
    print(result)
    assert not result.passed
    assert result.message == f"2 of 14 NMOS gates lie outside every ptap loop, the first at {first}"


# Cascode mirrors

MIRROR_ROW = 4000
MIRRORS = {
    "1:1": ["dummy", "R", "O1", "O1", "R", "dummy"],
    "1:2": ["dummy", "O1", "R", "O1", "O1", "R", "O1", "dummy"],
    "1:3": ["dummy", "O1", "O1", "R", "O1", "O1", "R", "O1", "O1", "dummy"],
}


def draw_mos(cell, x, y, kind, gate_below):
    """Diffusion, gate and contacts of one device centred on y, its gate contact below or above."""
    cell.add(gdstk.rectangle(um(x, y - 500), um(x + 1200, y + 500), layer=1))
    if gate_below:
        cell.add(gdstk.rectangle(um(x + 400, y - 1200), um(x + 800, y + 700), layer=5))
        cell.add(gdstk.rectangle(um(x + 520, y - 1080), um(x + 680, y - 920), layer=6))
    else:
        cell.add(gdstk.rectangle(um(x + 400, y - 700), um(x + 800, y + 1200), layer=5))
        cell.add(gdstk.rectangle(um(x + 520, y + 920), um(x + 680, y + 1080), layer=6))
    for left in (x + 120, x + 920):
        cell.add(gdstk.rectangle(um(left, y - 80), um(left + 160, y + 80), layer=6))
    if kind == "pmos":
        cell.add(gdstk.rectangle(um(x - 200, y - 700), um(x + 1400, y + 700), layer=14))


def tie_dummy(cell, x, y, gate_y):
    """Metal1 joining the gate, source and drain of a dummy."""
    low, high = min(y, gate_y) - 100, max(y, gate_y) + 100
    cell.add(gdstk.rectangle(um(x + 100, gate_y - 100), um(x + 1100, gate_y + 100), layer=8))
    for left in (x + 100, x + 900):
        cell.add(gdstk.rectangle(um(left, low), um(left + 200, high), layer=8))


def mirror_unit(cell, x):
    """A mirror unit's gate pad on G, its source down to the S bus and its drain up to the cascode row."""
    cell.add(gdstk.rectangle(um(x + 500, -1100), um(x + 700, -900), layer=8))
    cell.add(gdstk.Label("G", um(x + 600, -1000), layer=8, texttype=25))
    cell.add(gdstk.rectangle(um(x + 100, -2000), um(x + 300, 100), layer=8))
    cell.add(gdstk.rectangle(um(x + 105, -1895), um(x + 295, -1705), layer=19))
    cell.add(gdstk.rectangle(um(x + 900, -100), um(x + 1100, MIRROR_ROW + 100), layer=8))


def write_mirror(path, names, kind="nmos", moves=None, missing=(), rows=("mirror", "cascode")):
    """A planted cascode mirror; moves maps (row, index) to a shift in nm, missing lists (row, index) to leave out."""
    moves = moves or {}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("mirror")
    active = [index for index, group in enumerate(names) if group != "dummy"]

    # Mirror row on G and the S bus, each drain carried up to its cascode
    for index, group in enumerate(names):
        if "mirror" not in rows or ("mirror", index) in missing:
            continue
        x = index * PITCH + moves.get(("mirror", index), 0)
        draw_mos(cell, x, 0, kind, gate_below=True)
        if group == "dummy":
            tie_dummy(cell, x, 0, -1000)
            continue
        mirror_unit(cell, x)
    if "mirror" in rows:
        left, right = min(active) * PITCH, max(active) * PITCH + 400
        cell.add(gdstk.rectangle(um(left, -2000), um(right, -1600), layer=10))
        cell.add(gdstk.Label("S", um(left + 200, -1800), layer=10, texttype=25))

    # Cascode row on GC, each drain labelled
    for index, group in enumerate(names):
        if "cascode" not in rows or ("cascode", index) in missing:
            continue
        x = index * PITCH + moves.get(("cascode", index), 0)
        draw_mos(cell, x, MIRROR_ROW, kind, gate_below=False)
        if group == "dummy":
            tie_dummy(cell, x, MIRROR_ROW, MIRROR_ROW + 1000)
            continue
        cell.add(gdstk.rectangle(um(x + 500, MIRROR_ROW + 900), um(x + 700, MIRROR_ROW + 1100), layer=8))
        cell.add(gdstk.Label("GC", um(x + 600, MIRROR_ROW + 1000), layer=8, texttype=25))
        cell.add(gdstk.rectangle(um(x + 100, MIRROR_ROW - 100), um(x + 300, MIRROR_ROW + 100), layer=8))
        cell.add(gdstk.Label("D_" + group, um(x + 200, MIRROR_ROW), layer=8, texttype=25))

    # Well and tap ring
    box = (-300, -2200, len(names) * PITCH, MIRROR_ROW + 1300)
    if kind == "pmos":
        cell.add(gdstk.rectangle(um(box[0] - 5000, box[1] - 5000), um(box[2] + 5000, box[3] + 5000), layer=31))
    draw_ring(cell, box, kind)
    library.write_gds(str(path))
    return path


def mirror_message(kind, distances=("0.000", "0.000"), groups=2):
    upper = kind.upper()
    return (f"{upper} G: worst (D_O1)-(D_R) {distances[0]} nm over {groups} groups; "
            f"{upper} GC: worst D_O1-D_R {distances[1]} nm over {groups} groups")


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("ratio", MIRRORS)
def test_centroid_passes_on_a_cascode_mirror(tmp_path, kind, ratio):
    result = check("centroid", write_mirror(tmp_path / "mirror.gds", MIRRORS[ratio], kind))
    assert result.passed
    assert result.message == mirror_message(kind)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("ratio", MIRRORS)
@pytest.mark.parametrize("row", ["mirror", "cascode"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("extra, passed", [(-1, True), (0, True), (1, False)])
def test_centroid_limit_on_a_mirror_unit(tmp_path, kind, ratio, row, sign, extra, passed):
    names = MIRRORS[ratio]
    outputs = names.count("O1")

    # Move one output unit by its group's size in nm to move the group by 1 nm
    shift = outputs + extra
    path = write_mirror(tmp_path / "moved.gds", names, kind, moves={(row, names.index("O1")): sign * shift})
    result = check("centroid", path)
    distance = f"{shift / outputs:.3f}"
    assert result.passed is passed
    assert result.message == mirror_message(kind, (distance, "0.000") if row == "mirror" else ("0.000", distance))


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("ratio", MIRRORS)
def test_centroid_fails_on_a_swapped_mirror_column(tmp_path, kind, ratio):
    names = list(MIRRORS[ratio])
    first = names.index("R")
    names[first], names[first + 1] = names[first + 1], names[first]
    references = [index for index, group in enumerate(names) if group == "R"]
    outputs = [index for index, group in enumerate(names) if group == "O1"]
    distance = abs(sum(references) / len(references) - sum(outputs) / len(outputs)) * PITCH
    result = check("centroid", write_mirror(tmp_path / "swapped.gds", names, kind))
    assert not result.passed
    assert result.message == mirror_message(kind, (f"{distance:.3f}", f"{distance:.3f}"))


@pytest.mark.parametrize("first, second, worst", [(6, 2, "D_O2-D_R 3.000"), (2, 6, "D_O1-D_R 3.000")])
def test_centroid_reports_the_worst_mirror_pair(tmp_path, first, second, worst):
    names = ["dummy", "O2", "R", "O1", "O1", "R", "O2", "dummy"]
    result = check("centroid", write_mirror(tmp_path / "three.gds", names,
                                            moves={("cascode", 1): first, ("cascode", 3): second}))
    assert not result.passed
    assert "NMOS G: worst (D_O1)-(D_O2) 0.000 nm over 3 groups" in result.message
    assert f"NMOS GC: worst {worst} nm over 3 groups" in result.message


def test_centroid_takes_a_cascode_row_alone(tmp_path):
    result = check("centroid", write_mirror(tmp_path / "cascode.gds", MIRRORS["1:2"], rows=("cascode",)))
    assert result.passed
    assert result.message == "worst D_O1-D_R 0.000 nm over 2 groups"


def test_centroid_fails_on_a_mirror_row_alone(tmp_path):
    result = check("centroid", write_mirror(tmp_path / "mirror.gds", MIRRORS["1:1"], rows=("mirror",)))
    assert not result.passed
    assert "drain net $" in result.message
    assert "has no label" in result.message


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_dummies_pass_on_a_cascode_mirror(tmp_path, kind):
    result = check("dummies", write_mirror(tmp_path / "mirror.gds", MIRRORS["1:3"], kind))
    assert result.passed
    assert result.message == "2 rows, each with a dummy at both ends"


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("row, number", [("mirror", 1), ("cascode", 2)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_dummies_fail_on_a_mirror_row_end(tmp_path, kind, row, number, side):
    names = MIRRORS["1:1"]
    end = 0 if side == "left" else len(names) - 1
    result = check("dummies", write_mirror(tmp_path / "end.gds", names, kind, missing=[(row, end)]))
    other = "right" if side == "left" else "left"
    assert not result.passed
    assert f"row {number} {side} end" in result.message
    assert f"{other} end" not in result.message
    assert f"row {3 - number}" not in result.message


# Differential cascode mirrors

DIFFERENTIAL = ["dummy", "A", "B", "B", "A", "dummy"]


def write_differential(path, names, moves=None, gates=None):
    """A planted sink row on G with a cascode over each sink.

    gates maps an index to its cascode's gate CN, whose drain is then DN, or to None for no cascode.
    """
    moves, gates = moves or {}, gates or {}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("differential")
    active = [index for index, side in enumerate(names) if side != "dummy"]

    # Sinks on G and the S bus, each drain labelled with its side's inner node and carried up to its cascode
    for index, side in enumerate(names):
        x = index * PITCH + moves.get(("sink", index), 0)
        draw_mos(cell, x, 0, "nmos", gate_below=True)
        if side == "dummy":
            tie_dummy(cell, x, 0, -1000)
            continue
        mirror_unit(cell, x)
        cell.add(gdstk.Label("X" + side, um(x + 1000, 0), layer=8, texttype=25))
    left, right = min(active) * PITCH, max(active) * PITCH + 400
    cell.add(gdstk.rectangle(um(left, -2000), um(right, -1600), layer=10))
    cell.add(gdstk.Label("S", um(left + 200, -1800), layer=10, texttype=25))

    # Cascodes with a gate of their own side, each drain labelled
    for index, side in enumerate(names):
        gate = gates.get(index, "C" + side)
        if gate is None:
            continue
        x = index * PITCH + moves.get(("cascode", index), 0)
        draw_mos(cell, x, MIRROR_ROW, "nmos", gate_below=False)
        if side == "dummy":
            tie_dummy(cell, x, MIRROR_ROW, MIRROR_ROW + 1000)
            continue
        cell.add(gdstk.rectangle(um(x + 500, MIRROR_ROW + 900), um(x + 700, MIRROR_ROW + 1100), layer=8))
        cell.add(gdstk.Label(gate, um(x + 600, MIRROR_ROW + 1000), layer=8, texttype=25))
        cell.add(gdstk.rectangle(um(x + 100, MIRROR_ROW - 100), um(x + 300, MIRROR_ROW + 100), layer=8))
        cell.add(gdstk.Label("D" + gate[1:], um(x + 200, MIRROR_ROW), layer=8, texttype=25))
    draw_ring(cell, (-300, -2200, len(names) * PITCH, MIRROR_ROW + 1300), "nmos")
    library.write_gds(str(path))
    return path


def differential_message(cascodes="0.000", sinks="0.000"):
    return f"NMOS CA/CB: worst DA/XA-DB/XB {cascodes} nm over 2 groups; NMOS G: worst XA-XB {sinks} nm over 2 groups"


def test_centroid_pairs_the_cascodes_of_two_sides(tmp_path):
    result = check("centroid", write_differential(tmp_path / "pair.gds", DIFFERENTIAL))
    assert result.passed
    assert result.message == differential_message()


@pytest.mark.parametrize("side", ["A", "B"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("extra, passed", [(-1, True), (0, True), (1, False)])
def test_centroid_limit_on_a_cascode_of_one_side(tmp_path, side, sign, extra, passed):
    # Move one of the side's two cascodes by twice the limit, plus or minus 1 nm
    shift = 2 + extra
    moves = {("cascode", DIFFERENTIAL.index(side)): sign * shift}
    result = check("centroid", write_differential(tmp_path / "moved.gds", DIFFERENTIAL, moves))
    assert result.passed is passed
    assert result.message == differential_message(cascodes=f"{shift / 2:.3f}")


@pytest.mark.parametrize("cascode, sink, value", [(6, 2, 3.0), (2, 6, 3.0), (4, 2, 2.0), (2, 4, 2.0)])
def test_centroid_reports_the_worse_of_sinks_and_cascodes(tmp_path, cascode, sink, value):
    moves = {("cascode", 1): cascode, ("sink", 2): sink}
    result = check("centroid", write_differential(tmp_path / "both.gds", DIFFERENTIAL, moves))
    assert not result.passed
    assert result.message == differential_message(f"{cascode / 2:.3f}", f"{sink / 2:.3f}")
    assert result.value == pytest.approx(value)


@pytest.mark.parametrize("first, second, worst", [(6, 2, "DA/XA-DC/XC 3.000"), (2, 6, "DB/XB-DC/XC 3.000")])
def test_centroid_reports_the_worst_cascode_pair(tmp_path, first, second, worst):
    names = ["dummy", "A", "B", "C", "C", "B", "A", "dummy"]
    moves = {("cascode", 1): first, ("cascode", 2): second}
    result = check("centroid", write_differential(tmp_path / "three.gds", names, moves))
    assert not result.passed
    assert result.message == f"NMOS CA/CB/CC: worst {worst} nm over 3 groups; NMOS G: worst XA-XB 0.000 nm over 3 groups"


def test_centroid_fails_on_a_lone_cascode_set(tmp_path):
    gates = {index: None for index, side in enumerate(DIFFERENTIAL) if side == "B"}
    result = check("centroid", write_differential(tmp_path / "lone.gds", DIFFERENTIAL, gates=gates))
    assert not result.passed
    assert result.message == "NMOS CA: found 1 drain group, need two or more: all 2 active devices lie between DA and XA"


def test_centroid_keeps_two_cascode_sets_of_one_side_apart(tmp_path):
    # CA and CC share XA, so they form a set of their own, and CB is left alone
    names = ["dummy", "A", "A", "B", "B", "A", "A", "dummy"]
    result = check("centroid", write_differential(tmp_path / "same.gds", names, gates={2: "CC", 5: "CC"}))
    assert not result.passed
    assert result.message == "NMOS CB: found 1 drain group, need two or more: all 2 active devices lie between DB and XB"


def members(*ends):
    return [Member([index], {key: Net(key, index, key) for key in keys}) for index, keys in enumerate(ends)]


def labels(parts):
    return sorted(sorted(key for member in part for key in member.ends) for part in parts)


SINKS = members(("S", "XA"), ("S", "XB"), ("S", "XA"), ("S", "XB"))


@pytest.mark.parametrize("hanging, joined", [
    ([("XA", "DA"), ("XB", "DB")], True),
    ([("XB", "DB"), ("XA", "DA")], True),
    ([("XA", "DA")], False),
    ([("XA", "DA"), ("XA", "DC")], False),
    ([("XA", "XB"), ("XB", "DB")], False),
])
def test_paired_joins_one_set_on_each_group(hanging, joined):
    parts = [SINKS] + [members(ends, ends) for ends in hanging]
    found = paired(parts)
    print(labels(found))
    cascodes = [part for part in found if part is not SINKS]
    assert any(part is SINKS for part in found)
    assert len(cascodes) == (1 if joined else len(hanging))


def test_paired_leaves_two_sets_on_one_group_apart():
    # The matched set's groups hold two nets each, so two sets can hang on one group through different nets
    matched = members(("XA", "DA"), ("XB", "DB"))
    parts = [matched, members(("XA", "Y"), ("XA", "Y")), members(("DA", "Z"), ("DA", "Z")),
             members(("XB", "W"), ("XB", "W"))]
    found = paired(parts)
    print(labels(found))
    assert len(found) == 4
    found = paired(parts[:2] + parts[3:])
    print(labels(found))
    assert labels(found) == [["DA", "DB", "XA", "XB"], ["W", "W", "XA", "XA", "XB", "XB", "Y", "Y"]]


# Capacitor arrays

CAP_PITCH = (4500, 3500)
CAP_RING = [["dummy"] * 6, ["dummy", "C1", "C2", "C2", "C1", "dummy"],
            ["dummy", "C2", "C1", "C1", "C2", "dummy"], ["dummy"] * 6]


def draw_plate(cell, cx, cy, top, height=2000, plate=True, text=30):
    """One MIM unit on its own Metal5 plate; top None ties the plates together as a dummy.

    text is the metal layer number of the labels: 30, 50 or 67 puts them on Metal3, Metal4 or Metal5.
    """
    left, right, bottom, high = cx - 1000, cx + 1000, cy - height // 2, cy + height // 2
    cell.add(gdstk.rectangle(um(left, bottom), um(right, high), layer=36))
    if plate:
        cell.add(gdstk.rectangle(um(left - 300, bottom - 300), um(right + 300, high + 300), layer=67))
    cell.add(gdstk.rectangle(um(cx - 200, cy - 200), um(cx + 200, cy + 200), layer=129))
    cell.add(gdstk.rectangle(um(left, bottom), um(right, high), layer=126))

    # Short a dummy through a top via on its own bottom plate
    if top is None:
        cell.add(gdstk.rectangle(um(right, cy - 200), um(right + 250, cy + 200), layer=126))
        cell.add(gdstk.rectangle(um(right + 50, cy - 100), um(right + 200, cy + 100), layer=125))
        return

    # Top plate down to a Metal3 pin beside the unit
    cell.add(gdstk.rectangle(um(right, cy - 200), um(right + 1300, cy + 200), layer=126))
    cell.add(gdstk.rectangle(um(right + 1000, cy - 100), um(right + 1200, cy + 100), layer=125))
    for layer in (67, 50, 30):
        cell.add(gdstk.rectangle(um(right + 900, cy - 200), um(right + 1300, cy + 200), layer=layer))
    for layer in (66, 49):
        cell.add(gdstk.rectangle(um(right + 1000, cy - 100), um(right + 1200, cy + 100), layer=layer))
    cell.add(gdstk.Label(top, um(right + 1100, cy), layer=text, texttype=25))

    # Bottom plate down to the common pin
    for layer in (50, 30):
        cell.add(gdstk.rectangle(um(right, bottom - 300), um(right + 300, bottom), layer=layer))
    for layer in (66, 49):
        cell.add(gdstk.rectangle(um(right + 50, bottom - 250), um(right + 250, bottom - 50), layer=layer))
    cell.add(gdstk.Label("CB", um(right + 150, bottom - 150), layer=text, texttype=25))


def write_caps(path, grid, moves=None, heights=None, bare=(), gap=None, text=30):
    """A planted MIM array, rows from the bottom; None leaves a place empty, moves shift (row, column) by (dx, dy) nm."""
    moves, heights = moves or {}, heights or {}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("caps")
    for number, names in enumerate(grid):
        for index, name in enumerate(names):
            if name is None:
                continue
            dx, dy = moves.get((number, index), (0, 0))
            draw_plate(cell, index * CAP_PITCH[0] + dx, number * CAP_PITCH[1] + dy, None if name == "dummy" else name,
                       heights.get((number, index), 2000), (number, index) not in bare, text)
    columns = max(len(names) for names in grid)
    draw_ring(cell, (-1500, -2600, (columns - 1) * CAP_PITCH[0] + 2500, (len(grid) - 1) * CAP_PITCH[1] + 2500), "nmos", gap)
    library.write_gds(str(path))
    return path


def test_centroid_passes_on_a_ringed_cap_array(tmp_path):
    result = check("centroid", write_caps(tmp_path / "caps.gds", CAP_RING))
    assert result.passed
    assert result.message == "worst C1-C2 0.000 nm over 2 groups"


@pytest.mark.parametrize("move, passed, distance", [
    ((2, 0), True, "0.500"), ((4, 0), True, "1.000"), ((5, 0), False, "1.250"),
    ((-5, 0), False, "1.250"), ((0, 4), True, "1.000"), ((0, -5), False, "1.250"),
])
def test_centroid_limit_on_a_cap_unit(tmp_path, move, passed, distance):
    result = check("centroid", write_caps(tmp_path / "moved.gds", CAP_RING, moves={(1, 1): move}))
    assert result.passed is passed
    assert result.message == f"worst C1-C2 {distance} nm over 2 groups"


def test_centroid_fails_on_a_swapped_cap_unit(tmp_path):
    grid = [list(row) for row in CAP_RING]
    grid[1][1], grid[1][2] = grid[1][2], grid[1][1]
    result = check("centroid", write_caps(tmp_path / "swapped.gds", grid))
    assert not result.passed
    assert result.message == "worst C1-C2 2250.000 nm over 2 groups"


@pytest.mark.parametrize("shift_a, shift_b, worst", [
    (6, 2, "C1-C3 3.000"), (2, 6, "C2-C3 3.000"), (3, -3, "C1-C2 3.000"),
])
def test_centroid_reports_the_worst_cap_pair(tmp_path, shift_a, shift_b, worst):
    grid = [["dummy", "C1", "C2", "C3", "C3", "C2", "C1", "dummy"]]
    result = check("centroid", write_caps(tmp_path / "three.gds", grid, moves={(0, 1): (shift_a, 0), (0, 2): (shift_b, 0)}))
    assert not result.passed
    assert result.message == f"worst {worst} nm over 3 groups"


@pytest.mark.parametrize("tall, passed, distance", [(4000, True, "0.000"), (2000, False, "4500.000")])
def test_centroid_weights_caps_by_area(tmp_path, tall, passed, distance):
    grid = [["dummy", "C2", "C1", None, "C1", None, None, "C2", "dummy"]]
    result = check("centroid", write_caps(tmp_path / "weights.gds", grid, heights={(0, 1): tall}))
    assert result.passed is passed
    assert result.message == f"worst C1-C2 {distance} nm over 2 groups"


CAP_SINGLE = [["dummy"] * 4, ["dummy", "C1", "C2", "dummy"], ["dummy"] * 4]


def single_message(distance="4500.000", error="0.000"):
    return (f"one unit per group, judged as mirror images about x 6.750 um: "
            f"C1-C2 {distance} nm apart, mirror error {error} nm")


@pytest.mark.parametrize("text", [50, 67])
def test_centroid_reads_labels_on_upper_metals(tmp_path, text):
    result = check("centroid", write_caps(tmp_path / "upper.gds", CAP_RING, text=text))
    assert result.passed
    assert result.message == "worst C1-C2 0.000 nm over 2 groups"


def test_centroid_fails_on_an_upper_label_beside_its_metal(tmp_path):
    path = write_caps(tmp_path / "beside.gds", CAP_RING, text=50)
    layout = db.Layout()
    layout.read(str(path))
    for shape in layout.top_cell().shapes(layout.layer(50, 25)).each():
        if shape.text.string == "C2":
            shape.text = shape.text.moved(db.Vector(0, 1000))
    layout.write(str(path))
    result = check("centroid", path)
    assert not result.passed
    assert "plate net $" in result.message and "has no label" in result.message


def test_centroid_judges_single_units_as_mirror_images(tmp_path):
    result = check("centroid", write_caps(tmp_path / "single.gds", CAP_SINGLE))
    assert result.passed
    assert result.message == single_message()
    assert result.value == pytest.approx(4500.0)


@pytest.mark.parametrize("place, move, passed, distance, error", [
    ((1, 1), (1, 0), True, "4499.000", "1.000"),
    ((1, 2), (-1, 0), True, "4499.000", "1.000"),
    ((1, 1), (0, 1), True, "4500.000", "1.000"),
    ((1, 2), (0, -1), True, "4500.000", "1.000"),
    ((1, 1), (1, 1), False, "4499.000", "1.414"),
    ((1, 2), (1, 1), False, "4501.000", "1.414"),
    ((1, 1), (-2, 0), False, "4502.000", "2.000"),
])
def test_centroid_mirror_limit_on_single_units(tmp_path, place, move, passed, distance, error):
    result = check("centroid", write_caps(tmp_path / "moved.gds", CAP_SINGLE, moves={place: move}))
    assert result.passed is passed
    assert result.message == single_message(distance, error)


@pytest.mark.parametrize("place", [(1, 1), (1, 2)])
def test_centroid_fails_on_single_units_of_two_sizes(tmp_path, place):
    result = check("centroid", write_caps(tmp_path / "sizes.gds", CAP_SINGLE, heights={place: 2002}))
    assert not result.passed
    assert result.message.endswith("; the C1 and C2 plates differ in size")


def test_dummies_pass_on_cap_arrays(tmp_path):
    result = check("dummies", write_caps(tmp_path / "ring.gds", CAP_RING))
    assert result.passed
    assert result.message == "4 rows, each with a dummy at both ends; CMIM first and last rows all dummies"
    plain = [["dummy", "C1", "C2", "C2", "C1", "dummy"]] * 3
    result = check("dummies", write_caps(tmp_path / "plain.gds", plain))
    assert result.passed
    assert result.message == "3 rows, each with a dummy at both ends"


@pytest.mark.parametrize("side, index", [("left", 0), ("right", 5)])
@pytest.mark.parametrize("number", [1, 2, 3, 4])
def test_dummies_fail_on_a_missing_cap_end(tmp_path, side, index, number):
    grid = [list(row) for row in CAP_RING]
    grid[number - 1][index] = None
    result = check("dummies", write_caps(tmp_path / "end.gds", grid))
    other = "right" if side == "left" else "left"
    assert not result.passed
    assert f"row {number} {side} end" in result.message
    assert f"{other} end" not in result.message


@pytest.mark.parametrize("filled", [1, 4])
def test_dummies_fail_on_an_active_ring_row(tmp_path, filled):
    grid = [list(row) for row in CAP_RING]
    grid[filled - 1] = ["dummy", "C1", "C2", "C2", "C1", "dummy"]
    result = check("dummies", write_caps(tmp_path / "filled.gds", grid))
    assert not result.passed
    assert result.message.startswith(f"row {filled} of the dummy ring holds 4 active units, first at ")
    assert f"row {5 - filled}" not in result.message


# Resistor arrays

RES_PITCH = 1500


def draw_body(cell, cx, dy, width, dummy, heads=2):
    """One rppd unit with a Metal1 pad on each head; a dummy's heads share one Metal1 strip."""
    left, right = cx - width // 2, cx + width // 2
    cell.add(gdstk.rectangle(um(left, dy), um(right, dy + 2000), layer=128))
    for bottom in (-430, 2000)[:heads]:
        cell.add(gdstk.rectangle(um(left, dy + bottom), um(right, dy + bottom + 430), layer=5))
        cell.add(gdstk.rectangle(um(left + 70, dy + bottom + 70), um(right - 70, dy + bottom + 230), layer=6))
        cell.add(gdstk.rectangle(um(left + 20, dy + bottom), um(right - 20, dy + bottom + 300), layer=8))
    if dummy:
        cell.add(gdstk.rectangle(um(left + 20, dy - 430), um(right - 20, dy + 2430), layer=8))


def write_resistors(path, names, moves=None, widths=None, unlabelled=(), headless=(), taps=(), gap=None):
    """A planted rppd row: each group a series chain on Metal2 links, from COM to a pin named after the group.

    taps lists (group, link) pairs whose Metal2 link gets the label TAP.
    """
    moves, widths = moves or {}, widths or {}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("resistors")
    centers = {}
    for index, name in enumerate(names):
        if name is None:
            continue
        dx, dy = moves.get(index, (0, 0))
        centers[index] = (index * RES_PITCH + dx, dy)
        draw_body(cell, *centers[index], widths.get(index, 500), name == "dummy", 1 if index in headless else 2)

    # Chain each group with links alternating above and below the row
    tracks = {"top": 0, "bottom": 0}
    for group in sorted({name for name in names if name not in (None, "dummy")}):
        chain = [index for index, name in enumerate(names) if name == group]
        for number, (first, second) in enumerate(zip(chain, chain[1:])):
            side = "top" if number % 2 == 0 else "bottom"
            y = 3130 + 600 * tracks[side] if side == "top" else -1130 - 600 * tracks[side]
            tracks[side] += 1
            for index in (first, second):
                cx, dy = centers[index]
                pad = dy + (2280 if side == "top" else -280)
                cell.add(gdstk.rectangle(um(cx - 100, min(pad, y)), um(cx + 100, max(pad, y)), layer=8))
                cell.add(gdstk.rectangle(um(cx - 95, y - 95), um(cx + 95, y + 95), layer=19))
            cell.add(gdstk.rectangle(um(centers[first][0] - 150, y - 150), um(centers[second][0] + 150, y + 150), layer=10))
            if (group, number) in taps:
                cell.add(gdstk.Label("TAP", um(centers[first][0], y), layer=10, texttype=25))

        # Label the free head at each end of the chain
        last = "bottom" if len(chain) % 2 == 0 else "top"
        for index, side, text in ((chain[0], "bottom", "COM"), (chain[-1], last, group)):
            if text in unlabelled:
                continue
            cx, dy = centers[index]
            cell.add(gdstk.Label(text, um(cx, dy + (2280 if side == "top" else -280)), layer=8, texttype=25))
    rise = max(dy for _, dy in centers.values())
    top = max(2430 + rise, 3130 + 600 * tracks["top"])
    draw_ring(cell, (-1000, -1130 - 600 * tracks["bottom"], (len(names) - 1) * RES_PITCH + 1000, top), "nmos", gap)
    library.write_gds(str(path))
    return path


RES_PAIR = ["dummy", "B", "A", "B", "B", "A", "B", "dummy"]


def test_centroid_passes_on_a_resistor_array(tmp_path):
    result = check("centroid", write_resistors(tmp_path / "resistors.gds", RES_PAIR))
    assert result.passed
    assert result.message == "worst A-B 0.000 nm over 2 groups"


@pytest.mark.parametrize("move, passed, distance", [
    ((3, 0), True, "0.750"), ((4, 0), True, "1.000"), ((5, 0), False, "1.250"),
    ((-5, 0), False, "1.250"), ((0, 4), True, "1.000"), ((0, -5), False, "1.250"),
])
def test_centroid_limit_on_a_resistor_unit(tmp_path, move, passed, distance):
    result = check("centroid", write_resistors(tmp_path / "moved.gds", RES_PAIR, moves={1: move}))
    assert result.passed is passed
    assert result.message == f"worst A-B {distance} nm over 2 groups"


def test_centroid_fails_on_a_swapped_resistor_unit(tmp_path):
    names = list(RES_PAIR)
    names[1], names[2] = names[2], names[1]
    result = check("centroid", write_resistors(tmp_path / "swapped.gds", names))
    assert not result.passed
    assert result.message == "worst A-B 1125.000 nm over 2 groups"


@pytest.mark.parametrize("shift_a, shift_b, worst", [
    (6, 2, "A-C 3.000"), (2, 6, "B-C 3.000"), (3, -3, "A-B 3.000"),
])
def test_centroid_reports_the_worst_resistor_pair(tmp_path, shift_a, shift_b, worst):
    names = ["dummy", "A", "B", "C", "C", "B", "A", "dummy"]
    result = check("centroid", write_resistors(tmp_path / "three.gds", names, moves={1: (shift_a, 0), 2: (shift_b, 0)}))
    assert not result.passed
    assert result.message == f"worst {worst} nm over 3 groups"


@pytest.mark.parametrize("wide, passed, distance", [(1000, True, "0.000"), (500, False, "1500.000")])
def test_centroid_weights_resistors_by_area(tmp_path, wide, passed, distance):
    names = ["dummy", "B", "A", None, "A", None, None, "B", "dummy"]
    result = check("centroid", write_resistors(tmp_path / "weights.gds", names, widths={1: wide}))
    assert result.passed is passed
    assert result.message == f"worst A-B {distance} nm over 2 groups"


def test_centroid_splits_a_chain_at_a_labelled_link(tmp_path):
    result = check("centroid", write_resistors(tmp_path / "tapped.gds", RES_PAIR, taps=[("B", 1)]))
    assert not result.passed
    assert result.message == "worst B/TAP-COM/TAP 4500.000 nm over 3 groups"


def test_centroid_fails_on_an_unlabelled_chain_end(tmp_path):
    result = check("centroid", write_resistors(tmp_path / "unlabelled.gds", RES_PAIR, unlabelled={"B"}))
    assert not result.passed
    assert "resistor net $" in result.message
    assert "has no label" in result.message


def test_dummies_pass_on_a_resistor_array(tmp_path):
    result = check("dummies", write_resistors(tmp_path / "resistors.gds", RES_PAIR))
    assert result.passed
    assert result.message == "1 row, each with a dummy at both ends"


@pytest.mark.parametrize("side, names", [("left", [None] + RES_PAIR[1:]), ("right", RES_PAIR[:-1] + [None])])
def test_dummies_fail_on_a_missing_resistor_end(tmp_path, side, names):
    result = check("dummies", write_resistors(tmp_path / "end.gds", names))
    other = "right" if side == "left" else "left"
    assert not result.passed
    assert f"row 1 {side} end" in result.message
    assert f"{other} end" not in result.message


@pytest.mark.parametrize("rise, passed", [(1999, True), (2000, False)])
def test_dummies_resistor_rows_join_on_y_overlap(tmp_path, rise, passed):
    names = RES_PAIR[:-1] + [None, "dummy"]
    result = check("dummies", write_resistors(tmp_path / "overlap.gds", names, moves={len(names) - 1: (0, rise)}))
    assert result.passed is passed
    if not passed:
        assert "row 1 right end" in result.message


PASSIVES = {
    "CMIM": lambda path, **options: write_caps(path, CAP_RING, **options),
    "RPPD": lambda path, **options: write_resistors(path, RES_PAIR, **options),
}


@pytest.mark.parametrize("kind", PASSIVES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("gap, passed", [(0, True), (1, False)])
def test_ring_around_passive_units(tmp_path, kind, side, gap, passed):
    result = check("ring", PASSIVES[kind](tmp_path / "ring.gds", gap=(side, gap)))
    assert result.passed is passed
    if passed:
        assert result.message.startswith("ptap loop holds ")
        assert result.message.endswith(f" {kind} units")
    else:
        assert "ptap loop is open" in result.message


# Mirror-image rows

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_centroid_judges_barred_mirror_rows_by_nets(tmp_path, kind):
    result = check("centroid", write_case(tmp_path / "mirror.gds", TWO_ROWS, kind=kind, bars=[(BAR, 0)]))
    assert result.passed
    assert result.message == ("12 gates in mirror-image rows about x 4.600 um, judged by nets: no partner sets, "
                              "and 2 device sets are their own mirror images")
    assert result.value is None


PARTNER_ROW = ["dummy", "DA", "DA", "DB", "DB", "dummy"]


def test_centroid_names_partner_sets_of_mirror_rows(tmp_path):
    devices = row(PARTNER_ROW) + row(PARTNER_ROW, y=6000)
    result = check("centroid", write_case(tmp_path / "partners.gds", devices, bars=[(BAR, 0)]))
    assert result.passed

    # By hand: DA's gates centre on x = 1.5 pitches + 0.6 um, DB's on 3.5 pitches + 0.6 um, 3.2 um apart
    assert result.message == ("12 gates in mirror-image rows about x 4.600 um, judged by nets: "
                              "1 pair of partner sets (DA/GA-DB/GB 3.200 um apart), and 0 device sets are their "
                              "own mirror images")


def test_centroid_fails_on_mirror_rows_whose_nets_do_not_mirror(tmp_path):
    devices = row(PARTNER_ROW) + row(["dummy", "DA", "DB", "DB", "DA", "dummy"], y=6000)
    result = check("centroid", write_case(tmp_path / "crossed.gds", devices, bars=[(BAR, 0)]))
    assert not result.passed
    assert result.message == ("12 gates in mirror-image rows about x 4.600 um: the 4 gates on gate GA, ends DA/S "
                              "(first at x 2.200 y 0.000) have no mirror image on one set of devices")


@pytest.mark.parametrize("shift", [-1, 1])
def test_centroid_judges_barred_rows_off_their_mirror_image(tmp_path, shift):
    devices = row(PAIR) + row(PAIR, y=6000, shifts={1: shift})
    result = check("centroid", write_case(tmp_path / "moved.gds", devices, bars=[(BAR, 0)]))
    assert result.passed
    assert result.message == "worst DA-DB 0.250 nm over 2 groups"


def test_centroid_judges_mirror_rows_without_a_bar(tmp_path):
    result = check("centroid", write_case(tmp_path / "plain.gds", TWO_ROWS))
    assert result.passed
    assert result.message == "worst DA-DB 0.000 nm over 2 groups"


# Chips of placed parts

METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
TEXT_LEVELS = {(8, 25): 0, (10, 25): 1, (30, 25): 2}


def paste(source, target):
    """Every shape of a planted file's one cell into target; its labels are returned, not pasted."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cells()[0]
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = target.shapes(target.layout().layer(info))
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.append(((info.layer, info.datatype), shape.text))
            else:
                shapes.insert(shape.polygon)
    return labels


def stack(cell, level, point):
    """Pads from the labelled metal up to Metal5 at a point, with a via between each two."""
    layout = cell.layout()
    for number in range(level, len(METALS)):
        cell.shapes(layout.layer(*METALS[number])).insert(db.Box(-150, -150, 150, 150).moved(point))
        if number < len(VIAS):
            cell.shapes(layout.layer(*VIAS[number])).insert(db.Box(-95, -95, 95, 95).moved(point))


def write_chip(path, parts, loose=None):
    """A chip of planted parts, each moved by (dx, dy) nm under a cell of its own that holds the planted cell.

    parts maps a part name to (GDS, (dx, dy), names). The parts' own labels are dropped, and each is drawn
    again on Metal5.text over a via stack in a route cell, renamed by names; a name of None leaves it out.
    loose is a planted GDS whose shapes go straight into the top.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("chip")
    spots = {}
    for name, (source, (dx, dy), names) in parts.items():
        part = layout.create_cell(name)
        core = layout.create_cell(f"{name}_core")
        part.insert(db.CellInstArray(core.cell_index(), db.Trans()))
        place = db.Trans(db.Vector(dx, dy))
        top.insert(db.CellInstArray(part.cell_index(), place))
        for layer, text in paste(source, core):
            net = names.get(text.string, text.string)
            if net is not None and layer in TEXT_LEVELS:
                spots.setdefault(net, []).append((TEXT_LEVELS[layer], place * db.Point(text.x, text.y)))
    for net, points in spots.items():
        route = layout.create_cell(f"chip$route${net}")
        top.insert(db.CellInstArray(route.cell_index(), db.Trans()))
        for level, point in points:
            stack(route, level, point)
            route.shapes(layout.layer(67, 25)).insert(db.Text(net, db.Trans(point)))
    if loose:
        paste(loose, top)
    layout.write(str(path))
    return path


SIDES_NAMES = {"DA": "OUTN", "DB": "OUTP"}


def pair_part(path, shift=0):
    return write_case(path, row(PAIR, shifts={1: shift}), kind="nmos")


def judge_chip(path):
    result = centroid(path)
    print(result)
    return result


def test_centroid_judges_each_part_with_the_chip_names(tmp_path):
    parts = {"upper": (pair_part(tmp_path / "upper.gds"), (0, 20000), SIDES_NAMES),
             "lower": (pair_part(tmp_path / "lower.gds"), (0, 0), {"DA": "FN", "DB": "FP"})}
    result = judge_chip(write_chip(tmp_path / "chip.gds", parts))
    assert result.passed
    assert result.cell == "chip"
    assert result.message == ("lower: worst FN-FP 0.000 nm over 2 groups; "
                              "upper: worst OUTN-OUTP 0.000 nm over 2 groups; "
                              "mirrors split between parts: none")


@pytest.mark.parametrize("shift, passed", [(2, True), (3, False)])
def test_centroid_limit_holds_within_a_part(tmp_path, shift, passed):
    parts = {"upper": (pair_part(tmp_path / "upper.gds", shift), (0, 20000), SIDES_NAMES),
             "lower": (pair_part(tmp_path / "lower.gds"), (0, 0), SIDES_NAMES)}
    result = judge_chip(write_chip(tmp_path / "chip.gds", parts))
    assert result.passed is passed
    assert f"upper: worst OUTN-OUTP {shift / 2:.3f} nm over 2 groups" in result.message


@pytest.mark.parametrize("upper, lower, value", [(6, 2, 3.0), (2, 6, 3.0), (4, 0, 2.0), (0, 4, 2.0)])
def test_centroid_reports_the_worst_part(tmp_path, upper, lower, value):
    parts = {"upper": (pair_part(tmp_path / "upper.gds", upper), (0, 20000), SIDES_NAMES),
             "lower": (pair_part(tmp_path / "lower.gds", lower), (0, 0), SIDES_NAMES)}
    result = judge_chip(write_chip(tmp_path / "chip.gds", parts))
    assert not result.passed
    assert result.message == (f"lower: worst OUTN-OUTP {lower / 2:.3f} nm over 2 groups; "
                              f"upper: worst OUTN-OUTP {upper / 2:.3f} nm over 2 groups; "
                              "mirrors split between parts: none")
    assert result.value == pytest.approx(value)


def test_centroid_fails_on_a_part_net_the_chip_leaves_unnamed(tmp_path):
    parts = {"pair": (pair_part(tmp_path / "pair.gds"), (0, 0), {"DA": "OUTN", "DB": None})}
    result = judge_chip(write_chip(tmp_path / "chip.gds", parts))
    assert not result.passed
    assert result.message.startswith("pair: worst ")
    assert "drain net $" in result.message and "has no label" in result.message


def test_centroid_fails_on_a_device_outside_every_part(tmp_path):
    parts = {"pair": (pair_part(tmp_path / "pair.gds"), (0, 0), SIDES_NAMES)}
    loose = write_case(tmp_path / "loose.gds", [device(30000, 0, "DA")], kind="nmos", ring=None)
    result = judge_chip(write_chip(tmp_path / "chip.gds", parts, loose))
    assert not result.passed
    assert result.message == ("pair: worst OUTN-OUTP 0.000 nm over 2 groups; "
                              "1 device body outside every part, the first at x 30.600 y 0.000; "
                              "mirrors split between parts: none")


def test_centroid_reports_mirror_parts_and_single_caps(tmp_path):
    mirror = write_case(tmp_path / "mirror.gds", TWO_ROWS, kind="nmos", bars=[(BAR, 0)])
    caps = write_caps(tmp_path / "caps.gds", CAP_SINGLE)
    parts = {"bias": (mirror, (0, 40000), {}), "caps": (caps, (0, 0), {"C1": "OUTP", "C2": "OUTN"})}
    result = judge_chip(write_chip(tmp_path / "chip.gds", parts))
    assert result.passed
    assert result.message == ("bias: 12 gates in mirror-image rows about x 4.600 um, judged by nets: no partner "
                              "sets, and 2 device sets are their own mirror images; "
                              "caps: one unit per group, judged as mirror images about x 6.750 um: "
                              "OUTN-OUTP 4500.000 nm apart, mirror error 0.000 nm; "
                              "mirrors split between parts: none")


def test_centroid_fails_on_a_part_it_cannot_judge(tmp_path):
    parts = {"pair": (pair_part(tmp_path / "pair.gds"), (0, 30000), SIDES_NAMES),
             "res": (write_resistors(tmp_path / "res.gds", RES_PAIR, headless=[2]), (0, 0), {})}
    result = judge_chip(write_chip(tmp_path / "chip.gds", parts))
    assert not result.passed
    assert result.message == ("pair: worst OUTN-OUTP 0.000 nm over 2 groups; "
                              "res: resistor body at x 3.000 y 1.000 touches 1 poly head, not two; "
                              "mirrors split between parts: none")


def test_centroid_reports_a_mirror_split_between_parts(tmp_path):
    reference = pair_part(tmp_path / "reference.gds")
    copies = pair_part(tmp_path / "copies.gds")
    parts = {"bias": (reference, (3000, 20000), {"DA": "VB", "GA": "VB", "DB": "X", "GB": "VB"}),
             "pair": (copies, (0, 0), {"DA": "OUTN", "DB": "OUTP", "GA": "VB", "GB": "VB"})}
    result = judge_chip(write_chip(tmp_path / "chip.gds", parts))
    assert result.passed

    # By hand: the diodes DA centre on x 4.6 um in their part and the copies on x 4.6 um in theirs,
    # so the part offset (3, 20) um is the distance, 20.224 um
    assert result.message.endswith("; mirrors split between parts: "
                                   "VB reference in bias, 4 copy gates in pair 20.224 um away")


# Inputs a check cannot judge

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


def truncated_copy(write):
    def make(path):
        data = write(path).read_bytes()
        path.write_bytes(data[:len(data) // 2])
        return path

    return make


@pytest.mark.parametrize("name", CHECKS)
@pytest.mark.parametrize("make, reason", [
    (lambda path: path, "no such file"),
    (garbled, "cannot read"),
    (truncated, "cannot read"),
    (truncated_copy(lambda path: write_mirror(path, MIRRORS["1:2"])), "cannot read"),
    (truncated_copy(lambda path: write_differential(path, DIFFERENTIAL)), "cannot read"),
    (truncated_copy(lambda path: write_caps(path, CAP_RING)), "cannot read"),
    (truncated_copy(lambda path: write_resistors(path, RES_PAIR)), "cannot read"),
    (empty_cell, "no MOS devices"),
    (two_tops, "2 top cells"),
    (lambda path: write_caps(path, CAP_RING, bare=[(1, 1)]), "MIM plate at x 4.500 y 3.500 lies on 0 Metal5 nets, not one"),
    (lambda path: write_resistors(path, RES_PAIR, headless=[2]), "resistor body at x 3.000 y 1.000 touches 1 poly head, not two"),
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


def test_command_line_judges_the_project_cells_alone(tmp_path, capsys):
    stray = write_case(tmp_path / "stray.gds", row(PAIR))
    code = main([], module="putra.checks.kit_rules", folder=tmp_path)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert code == 1
    assert lines[0] == f"note: 1 other file in {tmp_path} not judged, since the project builds no such cell: stray.gds"
    assert "FAIL centroid dp_p100: no such file " + str(tmp_path / "dp_p100.gds") in lines
    assert "FAIL centroid fc_ota: no such file " + str(tmp_path / "fc_ota.gds") in lines
    assert not any(" stray:" in line for line in lines)
    assert stray.is_file()

    # A project cell without the subcircuit that names its generator fails the mirror-strap check
    assert any(line.startswith("FAIL mirror_straps cm_n_fold: no subcircuit ") for line in lines)


def test_command_line_notes_a_named_file_without_a_subcircuit(tmp_path, capsys):
    good = write_case(tmp_path / "good.gds", row(PAIR))
    code = main([str(good)], module="putra.checks.kit_rules")
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert code == 0
    assert f"note: no subcircuit {tmp_path.parent / 'cells' / 'good.spice'}, so the mirror-strap check did not run on good.gds" in lines
    assert not any("mirror_straps" in line for line in lines if line.startswith(("PASS", "FAIL")))


# Kit rules on the command line

def kit_module(tmp_path, monkeypatch, text):
    """A kit-rules module of a name no other test uses, importable from tmp_path."""
    name = "planted_kit_rules_" + "".join(character for character in tmp_path.name if character.isalnum())
    (tmp_path / f"{name}.py").write_text(text)
    monkeypatch.syspath_prepend(str(tmp_path))
    return name


PASSING_RULE = """
from putra.checks import Result

def even(path):
    return Result("even", "case", True, "fine")
"""


def run_main(capsys, paths, module):
    code = main([str(path) for path in paths], module=module)
    output = capsys.readouterr().out
    print(output)
    return code, output.splitlines()


def test_kit_rules_may_be_missing(tmp_path, capsys):
    good = write_case(tmp_path / "good.gds", row(PAIR))
    code, lines = run_main(capsys, [good], "planted_kit_rules_that_do_not_exist")
    assert code == 0
    assert lines[0].startswith("note: planted_kit_rules_that_do_not_exist is missing")
    assert lines[-1] == "0 of 3 checks failed on 1 files"


def test_kit_rules_without_a_tuple_are_skipped(tmp_path, monkeypatch, capsys):
    good = write_case(tmp_path / "good.gds", row(PAIR))
    code, lines = run_main(capsys, [good], kit_module(tmp_path, monkeypatch, "RULES = ()\n"))
    assert code == 0
    assert "defines no KIT_RULES" in lines[0]


@pytest.mark.parametrize("rules, passed, line", [
    ("(even,)", True, "PASS even case: fine"),
    ("(even, odd)", False, "FAIL odd case: 3 is odd"),
    ("(even, broken)", False, "FAIL broken good: ZeroDivisionError in the kit rule: division by zero"),
    ("(even, silent)", False, "FAIL silent good: the kit rule returned None, not a Result"),
])
def test_kit_rules_run_on_each_file(tmp_path, monkeypatch, capsys, rules, passed, line):
    text = PASSING_RULE + f"""
def odd(path):
    return Result("odd", "case", False, "3 is odd")

def broken(path):
    return 1 / 0

def silent(path):
    return None

KIT_RULES = {rules}
"""
    good = write_case(tmp_path / "good.gds", row(PAIR))
    code, lines = run_main(capsys, [good, good], kit_module(tmp_path, monkeypatch, text))
    count = len([name for name in rules.strip("()").split(",") if name.strip()])
    assert code == (0 if passed else 1)
    assert lines.count(line) == 2
    assert lines.count("PASS even case: fine") == 2
    assert lines[-1] == f"{0 if passed else 2} of {2 * (3 + count)} checks failed on 2 files"


@pytest.mark.parametrize("text, reason", [
    ("raise RuntimeError('half written')\n", "RuntimeError: half written"),
    ("import putra.no_such_module\n", "ModuleNotFoundError"),
    ("KIT_RULES = [print]\n", "KIT_RULES must be a tuple of functions"),
    ("KIT_RULES = (1,)\n", "KIT_RULES must be a tuple of functions"),
])
def test_broken_kit_rules_fail(tmp_path, monkeypatch, capsys, text, reason):
    good = write_case(tmp_path / "good.gds", row(PAIR))
    module = kit_module(tmp_path, monkeypatch, text)
    code, lines = run_main(capsys, [good], module)
    assert code == 1
    assert lines[0].startswith(f"FAIL kit_rules: cannot load {module}: ")
    assert reason in lines[0]
    assert lines[-1] == "1 of 4 checks failed on 1 files"


# Gallery cells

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
    lines = command_line(gallery.values())
    assert sum(line.startswith(f"PASS {name} ") for line in lines for name in CHECKS) == 3 * len(gallery)



# The OTA

@pytest.fixture(scope="module")
def ota(tmp_path_factory):
    from putra.layout.fc_ota import fc_ota

    print("drawing fc_ota")
    return fc_ota(build=tmp_path_factory.mktemp("ota")).gds


@pytest.mark.parametrize("name", ["dummies", "ring", "latchup", "wide_metal", "mirror_routes"])
def test_ota_passes(ota, name):
    checks = {"dummies": dummies, "ring": ring_closed, "latchup": latchup, "wide_metal": wide_metal,
              "mirror_routes": mirror_routes}
    result = checks[name](ota)
    print(result)
    assert result.passed


def test_centroid_judges_the_ota_part_by_part(ota):
    result = centroid(ota)
    print(result)
    parts = ("fc_ota_bias_n", "fc_ota_bias_p", "fc_ota_boost", "fc_ota_caps", "fc_ota_deg", "fc_ota_fold",
             "fc_ota_pair", "fc_ota_res", "fc_ota_top", "fc_ota_track")
    assert [result.message.index(f"{part}: ") for part in parts] == sorted(result.message.index(f"{part}: ")
                                                                        for part in parts)
    assert "fc_ota_bias_n: 52 gates in mirror-image rows about x 0.000 um, judged by nets: 4 pairs " in result.message
    assert "CMA/CMTA/SENSE-CMB/CMTB/VCM 3.660 um apart, CMTA-CMTB 5.670 um apart" in result.message
    assert "fc_ota_boost: 38 gates in mirror-image rows about x 0.000 um, judged by nets: 1 pair of partner sets " \
           "(GN-GP 5.670 um apart)" in result.message
    assert "fc_ota_bias_p: 216 gates in mirror-image rows about x 0.000 um, judged by nets: 1 pair " in result.message
    assert "fc_ota_track: 42 gates in mirror-image rows about x 0.000 um, judged by nets: 1 pair of partner sets " \
           "(FN/GN-FP/GP 5.320 um apart)" in result.message
    assert result.message.endswith("; mirrors split between parts: VBN reference in fc_ota_fold, 12 copy gates in "
                                   "fc_ota_boost 52.485 um away, VBPC reference in fc_ota_bias_p, 96 copy gates in "
                                   "fc_ota_top 30.630 um away, VBT reference in fc_ota_bias_p, 24 copy gates in "
                                   "fc_ota_track 131.743 um away")
    assert "fc_ota_caps: one unit per group, judged as mirror images about x 31.220 um: OUTN-OUTP " in result.message
    assert "fc_ota_pair: worst FN-FP 0.000 nm over 2 groups" in result.message
    assert "has no label" not in result.message
    assert "outside every part" not in result.message


def test_centroid_passes_on_the_ota(ota):
    result = centroid(ota)
    print(result)
    assert result.passed
