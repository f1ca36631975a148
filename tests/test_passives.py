"""Capacitor and resistor arrays."""

import pytest

from putra.kit import KitError
from putra.primitives import cap_array, res_array
from putra.primitives.floorplan import FloorplanError, centroid


def core_rows(floorplan):
    return [row for row in floorplan["rows"] if set(row) != {"dummy"}]


# Refuse the wrong kit

@pytest.mark.parametrize("generator,arguments", [(cap_array.cap_array, (10, 10, 4)),
                                                 (res_array.res_array, (0.5, 20, 2))])
def test_wrong_kit_writes_nothing(tmp_path, generator, arguments):
    print(f"asking {generator.__name__} for the kit nokit")
    with pytest.raises(KitError, match="nokit"):
        generator("nokit_cell", *arguments, kit="nokit", build=tmp_path)
    assert not any(tmp_path.rglob("*"))


# Check the size limits

@pytest.mark.parametrize("arguments", [dict(unit_w=2.39, unit_l=10, units=4),
                                       dict(unit_w=10, unit_l=2.39, units=4),
                                       dict(unit_w=10.005, unit_l=10, units=4),
                                       dict(unit_w=75.01, unit_l=75, units=4),
                                       dict(unit_w=10, unit_l=10, units=0),
                                       dict(unit_w=10, unit_l=10, units=3),
                                       dict(unit_w=10, unit_l=10, units=4, dummy_ring=0)])
def test_cap_bad_sizes_refused(arguments):
    print(f"planning a capacitor array of {arguments}")
    with pytest.raises(FloorplanError):
        cap_array.plan(**arguments)


@pytest.mark.parametrize("arguments", [dict(unit_w=2.4, unit_l=2.4, units=2),
                                       dict(unit_w=75, unit_l=75, units=2),
                                       dict(unit_w=10, unit_l=10, units=2)])
def test_cap_sizes_at_the_limits_accepted(arguments):
    assert cap_array.plan(**arguments)["rows"]


@pytest.mark.parametrize("arguments", [dict(unit_w=0.49, unit_l=10, units=2),
                                       dict(unit_w=0.5, unit_l=0.49, units=2),
                                       dict(unit_w=0.505, unit_l=10, units=2),
                                       dict(unit_w=0.5, unit_l=10, units=0),
                                       dict(unit_w=0.5, unit_l=10, units=5),
                                       dict(unit_w=0.5, unit_l=10, units=2, dummies=0)])
def test_res_bad_sizes_refused(arguments):
    print(f"planning a resistor array of {arguments}")
    with pytest.raises(FloorplanError):
        res_array.plan(**arguments)


def test_res_sizes_at_the_limits_accepted():
    assert res_array.plan(0.5, 0.5, 2)["order"]


# Check the capacitor floorplans

@pytest.mark.parametrize("unit_w,unit_l,units,dummy_ring", [(10, 10, 2, 1), (10, 10, 4, 1), (10, 10, 8, 1),
                                                            (6, 12, 4, 2), (40, 10, 8, 1), (10, 40, 8, 1)])
def test_cap_centroid_and_dummy_ring(unit_w, unit_l, units, dummy_ring):
    floorplan = cap_array.plan(unit_w, unit_l, units, dummy_ring)
    rows = floorplan["rows"]
    print(f"{units} units of {unit_w} x {unit_l} um:", *(" ".join(name[0] for name in row) for row in rows), sep="\n  ")
    assert centroid(rows, "A") == centroid(rows, "B")
    assert sum(row.count("A") for row in rows) == sum(row.count("B") for row in rows) == units
    assert all(len(row) == len(rows[0]) for row in rows)
    for depth in range(dummy_ring):
        assert set(rows[depth]) == set(rows[-1 - depth]) == {"dummy"}
        assert all(row[depth] == row[-1 - depth] == "dummy" for row in rows)


def test_cap_rows_follow_the_unit_shape():
    wide = core_rows(cap_array.plan(40, 10, 8))
    tall = core_rows(cap_array.plan(10, 40, 8))
    print(f"wide units: {len(wide)} rows; tall units: {len(tall)} rows")
    assert (len(wide), len(tall)) == (4, 2)


def test_cap_subcircuit_top_plate_first():
    floorplan = cap_array.plan(10, 10, 4)
    text, ports = cap_array.subcircuit("cap", 10, 10, floorplan)
    assert ports == ["AT", "AB", "BT", "BB", "VSS"]
    assert text.count(" AT AB cap_cmim w=10u l=10u") == text.count(" BT BB cap_cmim w=10u l=10u") == 4
    assert text.count(" VSS VSS cap_cmim") == 4 * 6 - 8
    assert " m=" not in text


# Check the resistor floorplans

@pytest.mark.parametrize("units,dummies", [(2, 1), (8, 1), (32, 1), (4, 2)])
def test_res_centroid_and_end_dummies(units, dummies):
    floorplan = res_array.plan(0.5, 10, units, dummies)
    order = floorplan["order"]
    print(f"{units} units, {dummies} dummies:", " ".join(name[0] for name in order))
    assert centroid([order], "A") == centroid([order], "B")
    assert order[:dummies] == order[-dummies:] == ["dummy"] * dummies
    core = order[dummies:-dummies]
    assert core == core[::-1]
    assert all(core[index] != core[index + 1] for index in range(units - 1))
    for group in ("A", "B"):
        columns = floorplan["chains"][group]["columns"]
        assert columns == sorted(columns) and len(columns) == units
        assert all(order[column] == group for column in columns)


def test_res_subcircuit_chains():
    floorplan = res_array.plan(0.5, 20, 2)
    text, ports = res_array.subcircuit("res", 0.5, 20, floorplan)
    assert ports == ["A1", "A2", "B1", "B2", "VSS"]
    for line in ("XRA1 A1 A_1 VSS rppd w=0.5u l=20u", "XRA2 A_1 A2 VSS rppd w=0.5u l=20u",
                 "XRB2 B_1 B2 VSS rppd w=0.5u l=20u", "XRD2 VSS VSS VSS rppd w=0.5u l=20u"):
        assert line in text
    assert " m=" not in text


# Draw small cells

def test_cap_draws_cell(tmp_path):
    print("drawing the smallest capacitor pair in KLayout")
    cell = cap_array.cap_array("cap_small", 2.4, 2.4, 2, build=tmp_path)
    pins = {line.split()[0]: line.split()[1] for line in cell.pins.read_text().splitlines()}
    assert pins == {"AT": "Metal3", "AB": "Metal3", "BT": "Metal3", "BB": "Metal3", "VSS": "Metal1"}
    assert ".subckt cap_small AT AB BT BB VSS" in cell.spice.read_text()


def test_res_draws_cell(tmp_path):
    print("drawing a small resistor pair in KLayout")
    cell = res_array.res_array("res_small", 0.5, 2, 2, build=tmp_path)
    pins = {line.split()[0]: line.split()[1] for line in cell.pins.read_text().splitlines()}
    assert pins == {"A1": "Metal2", "A2": "Metal2", "B1": "Metal2", "B2": "Metal2", "VSS": "Metal1"}
    assert ".subckt res_small A1 A2 B1 B2 VSS" in cell.spice.read_text()


# Measure drawn values

def test_cap_drawn_value(tmp_path):
    arguments = cap_array.GALLERY["cap_u4_10"]
    cell = cap_array.cap_array("cap_u4_10", **arguments, build=tmp_path)
    values = cap_array.drawn_value("cap_u4_10", **arguments, build=tmp_path)
    hand = 4 * 10 * 10 * 1.5
    print(f"{cell.name}: A {values['A']:.1f} fF, B {values['B']:.1f} fF, by hand {hand:.1f} fF")
    assert values["A"] == pytest.approx(hand, rel=0.02)
    assert values["B"] == pytest.approx(hand, rel=0.02)


def test_res_drawn_value(tmp_path):
    arguments = res_array.GALLERY["res_u8_10_w1"]
    cell = res_array.res_array("res_u8_10_w1", **arguments, build=tmp_path)
    values = res_array.drawn_value("res_u8_10_w1", **arguments, build=tmp_path)
    hand = 260 * 10 / 1.0 * 8
    print(f"{cell.name}: A {values['A']:.0f} Ohm, B {values['B']:.0f} Ohm, by hand {hand:.0f} Ohm")
    assert values["A"] == pytest.approx(hand, rel=0.02)
    assert values["B"] == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("module,arguments", [(cap_array, (10, 10, 4)), (res_array, (0.5, 20, 2))])
def test_drawn_value_of_missing_gds_fails(tmp_path, module, arguments):
    print(f"reading a missing GDS with {module.__name__}")
    with pytest.raises(ValueError, match="can't read"):
        module.drawn_value("absent", *arguments, build=tmp_path)


@pytest.mark.parametrize("module,arguments", [(cap_array, (10, 10, 4)), (res_array, (0.5, 20, 2))])
def test_drawn_value_of_garbled_gds_fails(tmp_path, module, arguments):
    print(f"reading a garbled GDS with {module.__name__}")
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(ValueError, match="can't read"):
        module.drawn_value("garbled", *arguments, build=tmp_path)


def test_drawn_value_of_other_cell_fails(tmp_path):
    print("reading a 2-unit resistor pair as an 8-unit one")
    res_array.res_array("res_other", 0.5, 2, 2, build=tmp_path)
    with pytest.raises(ValueError, match="PolyRes bodies"):
        res_array.drawn_value("res_other", 0.5, 2, 8, build=tmp_path)


# Arrays drawn for mirrored routes

def pin_table(cell):
    table = {}
    for line in cell.pins.read_text().splitlines():
        net, layer, x, y = line.split()
        table.setdefault(net, []).append((layer, float(x), float(y)))
    return table


def test_one_capacitor_unit_each_sits_as_mirror_images():
    floorplan = cap_array.plan(12.91, 12.91, 1)
    print(floorplan["rows"])
    assert core_rows(floorplan) == [["dummy", "A", "B", "dummy"]]


def test_mirrored_capacitor_pins_are_mirror_images(tmp_path):
    cell = cap_array.cap_array("cap_mirrored", 12.91, 12.91, 1, mirrored=True, build=tmp_path)
    pins = pin_table(cell)
    print(pins)
    straps = sorted(x for net in ("AT", "AB", "BT", "BB") for _, x, _ in pins[net])
    middle = (straps[0] + straps[-1]) / 2
    for first, second in (("AT", "BT"), ("AB", "BB")):
        (layer_a, x_a, y_a), (layer_b, x_b, y_b) = pins[first][0], pins[second][0]
        assert (layer_a, layer_b) == ("Metal4", "Metal4") and y_a == y_b
        assert x_a < middle < x_b and x_a + x_b == pytest.approx(2 * middle, abs=1e-3)


def test_mirrored_resistor_ends_sit_at_opposite_ends(tmp_path):
    arguments = dict(unit_w=0.5, unit_l=10, units=8, mirrored=True)
    floorplan = res_array.plan(**arguments)
    assert centroid([floorplan["order"]], "A") == centroid([floorplan["order"]], "B")
    cell = res_array.res_array("res_mirrored", build=tmp_path, **arguments)
    pins = pin_table(cell)
    print(pins)
    pitch = floorplan["pitch"]
    (_, a1, a1_y), (_, b1, b1_y) = pins["A1"][0], pins["B1"][0]
    (_, a2, _), (_, b2, _) = pins["A2"][0], pins["B2"][0]
    middle = (a1 + a2 + b1 + b2) / 4
    assert a1_y == b1_y
    assert a1 < b2 < middle < b1 < a2
    assert abs((a1 + b1) / 2 - middle) == pytest.approx(pitch / 2, abs=1e-3)
    assert len(pins["VSS"]) == 2


@pytest.mark.parametrize("module, arguments, reason", [
    ("cap_array", dict(unit_w=6, unit_l=6, units=2.0), "units per capacitor 2.0 must be a whole number"),
    ("cap_array", dict(unit_w=6, unit_l=6, units=2, dummy_ring=0), "dummy ring width 0"),
    ("res_array", dict(unit_w=0.5, unit_l=10, units=0), "units per resistor 0 must be a whole number of 2"),
    ("res_array", dict(unit_w=0.5, unit_l=10, units=4, dummies=1.0), "dummies at each row end 1.0"),
])
def test_counts_that_are_not_whole_numbers_are_refused(module, arguments, reason):
    import importlib

    from putra.primitives.floorplan import FloorplanError

    plan = importlib.import_module(f"putra.primitives.{module}").plan
    with pytest.raises(FloorplanError, match=reason.replace(".", r"\.")):
        plan(**arguments)


def test_mirrored_capacitor_buses_stop_at_their_last_unit(tmp_path):
    """A's top-plate bus runs from its left strap to A's unit only, never over B's half of the array."""
    import klayout.db as db

    from putra.kit import LAYERS

    cell = cap_array.cap_array("cap_stops", 12.91, 12.91, 1, mirrored=True, build=tmp_path)
    pins = pin_table(cell)
    layout = db.Layout()
    layout.read(str(cell.gds))
    top = layout.top_cells()[0]
    top.flatten(-1, True)
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Metal3"]))).merged()
    middle = (pins["AT"][0][1] + pins["BT"][0][1]) / 2

    # Every Metal3 bus that leaves one of A's straps ends left of the middle, and B's right of it; the
    # VSS buses of the dummy rows still run from strap to strap
    lefts = {round((pins[net][0][1] - 0.25) * 1000) for net in ("AT", "AB")}
    rights = {round((pins[net][0][1] + 0.25) * 1000) for net in ("BT", "BB")}
    from_a = [piece.bbox() for piece in metal3.each() if piece.bbox().left in lefts]
    from_b = [piece.bbox() for piece in metal3.each() if piece.bbox().right in rights]
    print(from_a, from_b)
    assert len(from_a) == len(from_b) == 2
    assert all(box.right < middle * 1000 for box in from_a)
    assert all(box.left > middle * 1000 for box in from_b)
