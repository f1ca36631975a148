"""Kit handling, floorplans and the diff_pair generator."""

import re

import pytest

from putra.kit import KitError, kit
from putra.primitives.diff_pair import diff_pair, plan, subcircuit
from putra.primitives.floorplan import FloorplanError, centroid, centroid_rows


def test_kit_found():
    print("reading the installed kit")
    assert kit().name == "ihp-sg13g2"


def test_wrong_kit_refused():
    with pytest.raises(KitError, match="nokit"):
        kit("nokit")


def test_missing_pdk_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit()


def test_wrong_kit_writes_nothing(tmp_path):
    print("asking diff_pair for the kit nokit")
    with pytest.raises(KitError):
        diff_pair("dp_nokit", "pmos", 10, 0.5, 8, kit="nokit", build=tmp_path)
    assert not any(tmp_path.rglob("*"))


@pytest.mark.parametrize("groups,units,rows", [(["A", "B"], 4, 1), (["A", "B"], 20, 5),
                                               (["A1", "B1", "A2", "B2"], 10, 5), (["A", "B"], 8, 2)])
def test_rows_share_centroid(groups, units, rows):
    order = centroid_rows(groups, units, rows)
    assert len(order) == rows
    places = [centroid(order, group) for group in groups]
    for group in groups:
        assert sum(row.count(group) for row in order) == units
    assert all(place == places[0] for place in places)


def test_abba_order():
    assert centroid_rows(["A", "B"], 4, 2) == [["A", "B", "B", "A"], ["B", "A", "A", "B"]]


@pytest.mark.parametrize("units,rows", [(3, 1), (6, 2), (4, 3)])
def test_unmirrorable_rows_refused(units, rows):
    with pytest.raises(FloorplanError):
        centroid_rows(["A", "B"], units, rows)


def test_missing_group_refused():
    with pytest.raises(FloorplanError):
        centroid([["A", "B", "B", "A"]], "C")


@pytest.mark.parametrize("arguments", [dict(kind="pmos", w=10, l=0.5, fingers=7),
                                       dict(kind="pmos", w=10, l=0.5, fingers=8, dummies=0),
                                       dict(kind="pmos", w=2, l=0.5, fingers=8),
                                       dict(kind="pmos", w=10.005, l=0.5, fingers=2),
                                       dict(kind="pmos", w=10, l=0.125, fingers=8),
                                       dict(kind="nfet", w=10, l=0.5, fingers=8)])
def test_bad_sizes_refused(arguments):
    with pytest.raises(FloorplanError):
        plan(**arguments)


def test_every_row_has_end_dummies():
    floorplan = plan("pmos", 100, 0.5, 40, rows=5)
    assert all(row[0] == row[-1] == "dummy" for row in floorplan["rows"])
    assert all(row.count("A") == row.count("B") == 4 for row in floorplan["rows"])


def test_subcircuit_sizes_and_no_multiplier():
    floorplan = plan("pmos", 100, 0.5, 40, rows=5, split=True)
    text, ports = subcircuit("dp", "pmos", 100, 0.5, 40, floorplan)
    print(text)
    assert ports == ["DA1", "DB1", "DA2", "DB2", "GA", "GB", "S"]
    assert "XMA1 DA1 GA S S sg13_lv_pmos w=50u l=0.5u ng=20" in text
    assert " m=" not in text


def test_nmos_body_is_vss():
    floorplan = plan("nmos", 10, 1.0, 8, rows=2)
    text, ports = subcircuit("dp", "nmos", 10, 1.0, 8, floorplan)
    assert ports[-1] == "VSS"
    assert "XMA DA GA S VSS sg13_lv_nmos w=10u l=1u ng=8" in text


def test_draws_cell(tmp_path):
    print("drawing a small pair in KLayout")
    cell = diff_pair("dp_small", "nmos", 4, 0.5, 4, rows=1, build=tmp_path)
    assert cell.gds.stat().st_size > 1000
    pins = {line.split()[0] for line in cell.pins.read_text().splitlines()}
    assert pins == {"DA", "DB", "GA", "GB", "S", "VSS"}
    assert ".subckt dp_small DA DB GA GB S VSS" in cell.spice.read_text()


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_guard_ring_is_one_loop(tmp_path, kind):
    import klayout.db as db
    from putra.primitives.guard_ring import guard_ring

    print(f"drawing an {kind} ring")
    cell = guard_ring(f"ring_{kind}", (0, 0, 10, 6), kind, "TIE", build=tmp_path)
    layout = db.Layout()
    layout.read(str(cell.gds))
    taps = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(1, 0))).merged()
    assert taps.count() == 1
    assert next(taps.each()).holes() == 1
    assert "TIE Metal1" in cell.pins.read_text()


def test_guard_ring_wrong_kit_writes_nothing(tmp_path):
    from putra.primitives.guard_ring import guard_ring

    with pytest.raises(KitError):
        guard_ring("ring", (0, 0, 10, 6), "ntap", "TIE", kit="nokit", build=tmp_path)
    assert not any(tmp_path.rglob("*"))


@pytest.mark.parametrize("value, least, refused", [(0.3, 0.3, False), (0.29, 0.3, True), (0.305, 0.3, True),
                                                   (2.4, 2.4, False), (2.39, 2.4, True), (12.34, 2.4, False)])
def test_size_grid(value, least, refused):
    from putra.primitives.floorplan import check_size

    if refused:
        with pytest.raises(FloorplanError):
            check_size(value, least, "side")
    else:
        check_size(value, least, "side")


# A width per side

def test_side_b_takes_its_own_width():
    floorplan = plan("pmos", 20, 1.0, 16, rows=2, w_b=40)
    text, _ = subcircuit("dp", "pmos", 20, 1.0, 16, floorplan, w_b=40)
    print(text)
    assert floorplan["finger_w"] == 1.25 and floorplan["finger_w_b"] == 2.5
    assert "XMA DA GA S S sg13_lv_pmos w=20u" in text and "XMB DB GB S S sg13_lv_pmos w=40u" in text
    assert "XMDUMMY S S S S sg13_lv_pmos w=10u" in text


@pytest.mark.parametrize("arguments, reason", [
    (dict(w_b=4.64), "side B finger width"),
    (dict(w_b=20.005), "side B finger width"),
    (dict(w_b=40, split=True), "one width for both sides"),
])
def test_bad_side_b_widths_are_refused(arguments, reason):
    with pytest.raises(FloorplanError, match=reason):
        plan("pmos", 20, 1.0, 16, rows=2, **arguments)


def test_least_side_b_width_is_taken():
    assert plan("pmos", 20, 1.0, 16, rows=2, w_b=4.8)["finger_w_b"] == 0.3


# Refusals that name the value as given

@pytest.mark.parametrize("arguments, reason", [
    (dict(fingers=0), "fingers 0 must be a whole number of 2 or more"),
    (dict(fingers=8.0), "fingers 8.0 must be a whole number"),
    (dict(fingers=7), "fingers 7 is odd"),
    (dict(rows=1.0), "rows 1.0 must be a whole number"),
    (dict(dummies=0), "dummies at each row end 0"),
    (dict(w=float("nan")), "width nan is not a size"),
    (dict(w="10"), "width '10' is not a size"),
    (dict(w=156.85, fingers=2), "finger width 78.425 um must be a multiple of 10 nm"),
    (dict(l=0.355), "length 0.355 um must be a multiple of 10 nm, so that its half"),
])
def test_refusals_name_the_value_as_given(arguments, reason):
    given = dict(kind="pmos", w=10, l=0.5, fingers=8)
    given.update(arguments)
    with pytest.raises(FloorplanError, match=reason.replace("(", r"\(").replace(".", r"\.")):
        plan(**given)


@pytest.mark.parametrize("name", ["", "bad t6", "6t", "dp/x", "dp.gds", None, "pär"])
def test_a_bad_cell_name_is_refused_before_anything_is_written(name, tmp_path):
    with pytest.raises(FloorplanError, match="cell name"):
        diff_pair(name, "pmos", 10, 0.5, 8, build=tmp_path)
    assert not any(tmp_path.rglob("*"))


@pytest.mark.parametrize("box, kind, net, reason", [
    ((0, 0, 10.0025, 6), "ntap", "TIE", "10.0025 um, off the kit's 5 nm grid"),
    ((0, 0, 10), "ntap", "TIE", "must be left, bottom, right and top"),
    ((0, 0, "10", 6), "ntap", "TIE", "holds '10', not a coordinate"),
    ((0, 0, 0, 6), "ntap", "TIE", "is empty"),
    ((0, 0, 10, 6), "nwell", "TIE", "neither ntap nor ptap"),
    ((0, 0, 10, 6), "ptap", "V SS", "ring net 'V SS'"),
])
def test_a_bad_guard_ring_is_refused_before_anything_is_written(tmp_path, box, kind, net, reason):
    from putra.primitives.guard_ring import guard_ring

    with pytest.raises(ValueError, match=re.escape(reason)):
        guard_ring("ring", box, kind, net, build=tmp_path)
    assert not any(tmp_path.rglob("*"))


# Arrays too tall or wide for their ring

LATCHUP_CASES = {
    "dm_20_1": ("differential_mirror", dict(kind="nmos", w=20, l=1.0, ratio=(2, 16), rows=4, second=None,
                                            cascode=dict(w=20, l=0.5, units=4))),
    "dp_64_2": ("diff_pair", dict(kind="nmos", w=64, l=2.0, fingers=64, rows=8)),
    "dp_192_1": ("diff_pair", dict(kind="nmos", w=192, l=1.0, fingers=96, rows=6)),
}


@pytest.mark.parametrize("name", sorted(LATCHUP_CASES))
def test_an_array_beyond_the_latchup_reach_is_refused(name, tmp_path):
    import importlib

    from putra.primitives import DrawError

    module, arguments = LATCHUP_CASES[name]
    generator = getattr(importlib.import_module(f"putra.primitives.{module}"), module)
    print(f"drawing {name}")
    with pytest.raises(DrawError, match=r"is refused: LU\.b: worst N\+ Activ 2[0-9.]+ um .* over 20 um"):
        generator(name, build=tmp_path, **arguments)
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


def test_a_tall_differential_mirror_gets_tap_fingers_until_every_row_is_in_reach(tmp_path):
    # Eight sink rows of 2 um units: one pair of fingers by the middle left rows 20 to 24 um from a tie,
    # and the generator refused the array; it now adds a pair beside the farthest row until all are in reach
    from putra.checks.kit_rules import latchup
    from putra.primitives.differential_mirror import differential_mirror

    print("drawing dm_8_2")
    cell = differential_mirror("dm_8_2", "nmos", w=8, l=2.0, ratio=(2, 32), rows=8, second=None,
                               cascode=dict(w=8, l=0.5, units=4), build=tmp_path)
    assert cell.gds.is_file() and cell.spice.is_file()
    result = latchup(cell.gds)
    print(result)
    assert result.passed and "within 20 um" in result.message


@pytest.mark.parametrize("drains, expected", [
    (["DA", "DB"], ["DA", None, "S", None, "DB"]),
    (["DA1", "DA2", "DB1", "DB2"], ["DA1", "DA2", None, "S", None, "DB2", "DB1"]),
])
def test_the_source_bus_keeps_an_empty_track_to_each_drain(drains, expected):
    from putra.primitives.drawing import nested

    assert nested(drains, "S") == expected
