"""Latch-up and wide-metal rules on planted and generated cells."""

import warnings
from pathlib import Path

import gdstk
import pytest

from putra.checks.kit_rules import KIT_RULES, latchup, wide_metal
from putra.checks.layout import Design
from unreadable import garbled, no_cell, two_tops

ROOT = Path(__file__).resolve().parents[1]
CHECKS = {"latchup": latchup, "wide_metal": wide_metal}

ACTIV, CONT, PSD, NWELL, GATPOLY, IND = (1, 0), (6, 0), (14, 0), (31, 0), (5, 0), (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
UPPER = ("Metal2", "Metal3", "Metal4", "Metal5")


def write(path, shapes, name="case"):
    """A one-cell GDS of (layer, left, bottom, right, top) rectangles in um."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for (layer, datatype), left, bottom, right, top in shapes:
        cell.add(gdstk.rectangle((left, bottom), (right, top), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def judge(check, path):
    result = check(path)
    print(result)
    return result


def worst_place(result):
    """The x and y after the worst distance, in um."""
    words = result.message.split("worst ")[1].split(" at x ")[1].split()
    return float(words[0]), float(words[2].rstrip(","))


# Latch-up cells

def tie(x, y, contacted=True, well=False):
    """A 1 um p+ tie with its lower left corner at x, y."""
    shapes = [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    if contacted:
        shapes.append((CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    if well:
        shapes.append((NWELL, x - 1, y - 1, x + 2, y + 2))
    return shapes


def nplus(x, y, width=1, height=1):
    return [(ACTIV, x, y, x + width, y + height)]


@pytest.mark.parametrize("gap, passed", [(19.99, True), (20.0, True), (20.01, False)])
@pytest.mark.parametrize("side", ["right", "left", "top", "bottom"])
def test_latchup_limit_on_each_side(tmp_path, gap, passed, side):
    x, y = {"right": (gap, 0), "left": (-gap, 0), "top": (0, gap), "bottom": (0, -gap)}[side]
    result = judge(latchup, write(tmp_path / "lu.gds", tie(0, 0) + nplus(x, y)))
    assert result.passed is passed
    assert f"worst N+ Activ {gap:.3f} um" in result.message


@pytest.mark.parametrize("step, passed, distance", [(14.135, True, 19.990), (14.15, False, 20.011)])
def test_latchup_limit_on_the_diagonal(tmp_path, step, passed, distance):
    result = judge(latchup, write(tmp_path / "lu.gds", tie(0, 0) + nplus(step, step)))
    assert result.passed is passed
    measured = float(result.message.split("worst N+ Activ ")[1].split(" um")[0])
    assert measured == pytest.approx(distance, abs=0.002)


@pytest.mark.parametrize("gap, passed", [(39.98, True), (40.02, False)])
def test_latchup_finds_the_middle_between_two_ties(tmp_path, gap, passed):
    shapes = tie(0, 0) + tie(1 + gap, 0) + nplus(1.5, 0, gap - 1)
    result = judge(latchup, write(tmp_path / "lu.gds", shapes))
    assert result.passed is passed
    assert f"worst N+ Activ {gap / 2:.3f} um" in result.message
    assert worst_place(result)[0] == pytest.approx(1 + gap / 2, abs=0.002)


@pytest.mark.parametrize("reverse", [False, True])
def test_latchup_reports_the_farthest_island(tmp_path, reverse):
    islands = [nplus(21, 0), nplus(-26, 0)]
    if reverse:
        islands.reverse()
    result = judge(latchup, write(tmp_path / "lu.gds", tie(0, 0) + islands[0] + islands[1]))
    assert not result.passed
    assert "worst N+ Activ 26.000 um" in result.message
    assert worst_place(result) == pytest.approx((-26, 0.5), abs=0.002)


def test_latchup_counts_gates(tmp_path):
    shapes = tie(0, 0) + nplus(2, 0, 21) + [(GATPOLY, 21.5, -0.5, 23.5, 1.5)]
    result = judge(latchup, write(tmp_path / "lu.gds", shapes))
    assert not result.passed
    assert "worst N+ Activ 22.000 um" in result.message


@pytest.mark.parametrize("kind, shapes", [
    ("uncontacted", tie(0, 0, contacted=False) + nplus(3, 0)),
    ("in an n-well", tie(0, 0, well=True) + nplus(3, 0)),
])
def test_latchup_needs_a_contacted_tie_outside_the_well(tmp_path, kind, shapes):
    result = judge(latchup, write(tmp_path / "lu.gds", shapes))
    assert not result.passed
    assert "no contacted substrate tie for the N+ Activ at x 3.500 y 0.500" in result.message


def test_latchup_passes_without_nplus(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0) + [(NWELL, 39, -1, 42, 2), (METALS["Metal1"], 0, 0, 5, 1)]
    result = judge(latchup, write(tmp_path / "lu.gds", shapes))
    assert result.passed
    assert result.message == "no N+ Activ outside an n-well, nothing to judge"


def test_latchup_ignores_psd_activ(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0) + [(PSD, 39, -1, 42, 2)]
    result = judge(latchup, write(tmp_path / "lu.gds", shapes))
    assert result.passed
    assert "nothing to judge" in result.message


# Wide-metal cells

def pair(layer, width, space, run=None, length=None, neighbour=0.2, x=0.0, y=0.0):
    """A wide line and a neighbour to its right whose parallel run is run."""
    length = length or run
    shift = length - run
    return [(METALS[layer], x, y, x + width, y + length),
            (METALS[layer], x + width + space, y + shift, x + width + space + neighbour, y + shift + length)]


def space_of(result, rule):
    return float(result.message.split(f"{rule}: ")[1].split("least ")[1].split(" um")[0])


@pytest.mark.parametrize("width, space, passed", [
    (0.35, 0.21, False), (0.35, 0.22, True), (0.35, 0.23, True), (0.29, 0.21, True), (0.30, 0.21, True),
    (0.31, 0.21, False),
])
def test_metal1_wide_space(tmp_path, width, space, passed):
    result = judge(wide_metal, write(tmp_path / "m.gds", pair("Metal1", width, space, run=2)))
    assert result.passed is passed
    if not passed:
        assert "M1.e: 1 space under 0.22 um beside Metal1" in result.message
        assert space_of(result, "M1.e") == pytest.approx(space)


@pytest.mark.parametrize("layer", UPPER)
@pytest.mark.parametrize("width, space, passed", [
    (0.45, 0.23, False), (0.45, 0.24, True), (0.45, 0.25, True), (0.38, 0.23, True), (0.39, 0.23, True),
    (0.40, 0.23, False),
])
def test_upper_metal_wide_space(tmp_path, layer, width, space, passed):
    result = judge(wide_metal, write(tmp_path / "m.gds", pair(layer, width, space, run=2)))
    assert result.passed is passed
    rule = f"M{layer[-1]}.e"
    if not passed:
        assert f"{rule}: 1 space under 0.24 um beside {layer}" in result.message
        assert space_of(result, rule) == pytest.approx(space)


@pytest.mark.parametrize("layer", ["Metal1", *UPPER])
@pytest.mark.parametrize("space, passed", [(0.59, False), (0.60, True), (0.61, True)])
def test_very_wide_space(tmp_path, layer, space, passed):
    shapes = pair(layer, 10.5, space, run=11, neighbour=10.5)
    result = judge(wide_metal, write(tmp_path / "m.gds", shapes))
    assert result.passed is passed
    rule = f"M{layer[-1]}.f"
    if not passed:
        assert f"{rule}: 1 space under 0.60 um" in result.message
        assert space_of(result, rule) == pytest.approx(space)


@pytest.mark.parametrize("width, space, passed", [(5.5, 4.9, False), (5.5, 5.0, True), (5.5, 5.1, True),
                                                  (4.9, 4.9, True)])
def test_topmetal2_wide_space(tmp_path, width, space, passed):
    result = judge(wide_metal, write(tmp_path / "m.gds", pair("TopMetal2", width, space, run=52, neighbour=2)))
    assert result.passed is passed
    if not passed:
        assert "TM2.bR: 1 space under 5.00 um beside TopMetal2" in result.message
        assert space_of(result, "TM2.bR") == pytest.approx(space)


@pytest.mark.parametrize("layer, rule, width, space, limit, neighbour", [
    ("Metal1", "M1.e", 0.35, 0.21, 1.0, 0.2),
    ("Metal3", "M3.e", 0.45, 0.23, 1.0, 0.2),
    ("Metal1", "M1.f", 10.5, 0.59, 10.0, 10.5),
    ("Metal4", "M4.f", 10.5, 0.59, 10.0, 10.5),
    ("TopMetal2", "TM2.bR", 5.5, 4.9, 50.0, 2.0),
])
@pytest.mark.parametrize("excess, passed", [(-0.01, True), (0.0, True), (0.01, False)])
def test_run_length_threshold(tmp_path, layer, rule, width, space, limit, neighbour, excess, passed):
    shapes = pair(layer, width, space, run=limit + excess, length=limit + 5, neighbour=neighbour)
    result = judge(wide_metal, write(tmp_path / "m.gds", shapes))
    assert (f"{rule}:" not in result.message) is passed


@pytest.mark.parametrize("reverse", [False, True])
def test_wide_metal_reports_the_least_space(tmp_path, reverse):
    lines = [pair("Metal1", 0.35, 0.19, run=2), pair("Metal1", 0.35, 0.21, run=2, x=10)]
    if reverse:
        lines.reverse()
    result = judge(wide_metal, write(tmp_path / "m.gds", lines[0] + lines[1]))
    assert not result.passed
    assert "M1.e: 2 spaces under 0.22 um" in result.message
    assert "least 0.190 um at x 0.445 y 1.000" in result.message
    assert "worst M1.e 0.190 um, 0.030 um short, at x 0.445 y 1.000" in result.message


@pytest.mark.parametrize("metal1, metal2, worst", [
    (0.18, 0.22, "worst M1.e 0.180 um, 0.040 um short"),
    (0.20, 0.20, "worst M2.e 0.200 um, 0.040 um short"),
])
def test_wide_metal_worst_across_rules(tmp_path, metal1, metal2, worst):
    shapes = pair("Metal1", 0.35, metal1, run=2) + pair("Metal2", 0.45, metal2, run=2, x=10)
    result = judge(wide_metal, write(tmp_path / "m.gds", shapes))
    assert not result.passed
    assert "M1.e: 1 space" in result.message and "M2.e: 1 space" in result.message
    assert worst in result.message


def test_wide_metal_counts_two_wide_lines_once(tmp_path):
    result = judge(wide_metal, write(tmp_path / "m.gds", pair("Metal2", 0.45, 0.23, run=2, neighbour=0.45)))
    assert not result.passed
    assert "M2.e: 1 space under" in result.message


def test_wide_metal_finds_a_notch(tmp_path):
    shapes = [(METALS["Metal1"], 0, 0, 0.35, 3), (METALS["Metal1"], 0, 0, 1, 0.35),
              (METALS["Metal1"], 0.56, 0, 0.76, 3)]
    result = judge(wide_metal, write(tmp_path / "m.gds", shapes))
    assert not result.passed
    assert "M1.e: 1 space under 0.22 um" in result.message
    assert space_of(result, "M1.e") == pytest.approx(0.21)


def test_topmetal2_rule_skips_inductors(tmp_path):
    shapes = pair("TopMetal2", 5.5, 4.9, run=52, neighbour=2) + [(IND, -1, -1, 14, 53)]
    result = judge(wide_metal, write(tmp_path / "m.gds", shapes))
    assert result.passed


def test_wide_metal_passes_without_metal(tmp_path):
    result = judge(wide_metal, write(tmp_path / "m.gds", tie(0, 0)))
    assert result.passed
    assert result.message == "no metal on Metal1 to TopMetal2, nothing to judge"


# Inputs the checks cannot judge

def truncated(path):
    data = write(path, tie(0, 0) + nplus(3, 0) + pair("Metal1", 0.35, 0.21, run=2)).read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def empty_cell(path):
    return write(path, [])


@pytest.mark.parametrize("name", CHECKS)
@pytest.mark.parametrize("make, reason", [
    (lambda path: path, "no such file"),
    (garbled, "cannot read"),
    (truncated, "cannot read"),
    (empty_cell, "has no shapes"),
    (no_cell, "0 top cells"),
    (two_tops, "2 top cells"),
])
def test_unjudgeable_input_fails(tmp_path, name, make, reason):
    result = judge(CHECKS[name], make(tmp_path / "bad.gds"))
    assert not result.passed
    assert result.check == name
    assert reason in result.message


# Gallery cells

def test_gallery_cells_are_judged(gallery):
    assert gallery
    for name, path in gallery.items():

        # Run unguarded so that an unread file or a crash fails here
        cell = Design(path)
        for check in KIT_RULES:
            result = check.__wrapped__(cell)
            print(result)
            assert result.cell == name
            if not result.passed:
                warnings.warn(str(result))
