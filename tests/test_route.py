"""Router: widths from branch currents, routes between pins, mirrored pairs."""

import klayout.db as db
import pytest

from conftest import command_line
from putra.kit import LAYERS, KitError
from putra.primitives import Cell
from putra.route import Block, RouteError, branch_current, via_count, wire_width


# Widths

@pytest.mark.parametrize("layer, current, width", [
    ("Metal1", 79, 0.16), ("Metal1", 80, 0.16), ("Metal1", 81, 0.17),
    ("Metal2", 199, 0.20), ("Metal2", 200, 0.20), ("Metal2", 201, 0.21),
    ("Metal3", 200, 0.20), ("Metal3", 201, 0.21),
])
def test_width_leaves_the_minimum_where_twice_the_current_reaches_the_density(layer, current, width):
    print(layer, current, "uA ->", float(wire_width(layer, [current])), "um")
    assert float(wire_width(layer, [current])) == pytest.approx(width)


@pytest.mark.parametrize("currents", [[120, 240], [240, 120], [240.0, 0, 120]])
def test_width_follows_the_largest_branch_in_any_order(currents):
    assert float(wire_width("Metal2", currents)) == pytest.approx(0.24)
    assert via_count(currents) == 2


@pytest.mark.parametrize("current, count", [(0, 1), (199, 1), (200, 1), (201, 2), (400, 2), (401, 3)])
def test_via_count_steps_at_half_the_cut_limit(current, count):
    assert via_count([current]) == count


@pytest.mark.parametrize("currents", [None, [], [-1], [120, -0.5], [float("nan")], [float("inf")], ["120"], [True], "120"])
def test_bad_currents_are_refused(currents):
    with pytest.raises(RouteError):
        branch_current(currents)
    with pytest.raises(RouteError):
        wire_width("Metal2", currents)


def test_width_on_other_layers_is_refused():
    with pytest.raises(RouteError, match="TopMetal1"):
        wire_width("TopMetal1", [10])


# A fake primitive with two Metal3 straps and its subcircuit

def fake(tmp_path, name="fake", left=(1.0, 1.5), right=(8.5, 9.0), width=10.0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, width, 10))
    for net, (low, high) in (("A", left), ("B", right)):
        box = db.DBox(low, 2, high, 8)
        for layer in ("Metal3", "Metal3.pin"):
            top.shapes(layout.layer(*LAYERS[layer])).insert(box)
        top.shapes(layout.layer(*LAYERS["Metal3.text"])).insert(db.DText(net, box.center().x, box.center().y))
    gds, spice = tmp_path / f"{name}.gds", tmp_path / f"{name}.spice"
    layout.write(str(gds))
    spice.write_text(f".subckt {name} A B\n.ends {name}\n")
    return Cell(name, gds, spice, tmp_path / f"{name}.pins")


def layer_boxes(path, name, cell=None):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell) if cell else layout.top_cells()[0]
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    return sorted((box.left, box.bottom, box.right, box.top) for box in
                  (polygon.bbox().to_dtype(layout.dbu) for polygon in db.Region(top.begin_shapes_rec(index)).each()))


def test_wrong_kit_is_refused(tmp_path):
    with pytest.raises(KitError):
        Block("nothing", kit="nokit")
    assert not any(tmp_path.iterdir())


def test_route_width_and_vias_against_a_hand_calculation(tmp_path):
    # A 240 uA branch drawn with twice the kit's limits: Metal2 2 x 0.24 mA / (2 mA/um) = 0.24 um,
    # Metal3 the same, and ceil(2 x 0.24 mA / 0.4 mA) = 2 cuts at each Via2
    print("drawing a 240 uA route Metal3, Metal2, Metal3")
    block = Block("hand")
    block.route("TAIL", [(-5, 0), (0, 0), (0, 6), (5, 6)], ["Metal3", "Metal2", "Metal3"], [240],
                ends=("Metal3", "Metal3"))
    gds = tmp_path / "hand.gds"
    block.write(gds)
    wire = [box for box in layer_boxes(gds, "Metal2") if box[3] - box[1] > 3]
    assert len(wire) == 1 and wire[0][2] - wire[0][0] == pytest.approx(0.24)
    upper = [box for box in layer_boxes(gds, "Metal3") if box[2] - box[0] > 3]
    assert [round(top - bottom, 3) for _, bottom, _, top in upper] == [0.24, 0.24]
    cuts = layer_boxes(gds, "Via2")
    print(len(cuts), "cuts:", cuts)
    assert len(cuts) == 4
    assert sum(1 for box in cuts if box[1] < 3) == 2
    assert all(box[2] - box[0] == pytest.approx(0.19) for box in cuts)


@pytest.mark.parametrize("points, layers, reason", [
    ([(0, 0), (3, 3)], ["Metal3"], "neither horizontal nor vertical"),
    ([(0, 0), (3, 0)], ["Metal2"], "runs vertically"),
    ([(0, 0), (0, 3)], ["Metal1"], "runs horizontally"),
    ([(0, 0), (0, 3)], ["TopMetal1"], "not Metal1 to Metal5"),
    ([(0, 0), (0, 3)], ["Metal5"], "runs horizontally"),
    ([(0, 0), (3, 0)], ["Metal4"], "runs vertically"),
    ([(0, 0), (0, 0)], ["Metal2"], "no length"),
    ([(0, 0), (0, 3), (2, 3)], ["Metal2"], "need 2 layers"),
])
def test_bad_paths_are_refused(points, layers, reason):
    with pytest.raises(RouteError, match=reason):
        Block("bad").route("N", points, layers, [10], ends=("Metal2", "Metal2"))


def test_route_ends_must_lie_on_pins(tmp_path):
    block = Block("ends")
    block.place("f", fake(tmp_path), {"A": "NA", "B": "NB"}, 0.0)
    with pytest.raises(RouteError, match="no pin of NA"):
        block.route("NA", [(0.0, 5.0), (0.0, 12.0)], ["Metal2"], [10])


def test_every_pin_needs_a_net(tmp_path):
    with pytest.raises(RouteError, match="pins B"):
        Block("open").place("f", fake(tmp_path), {"A": "NA"}, 0.0)


def test_mirrored_route_lands_on_the_partner(tmp_path):
    print("routing NA and mirroring it onto NB")
    block = Block("pair")
    placed = block.place("f", fake(tmp_path), {"A": "NA", "B": "NB"}, 0.0)
    pin = next(pin for pin in placed.pins if pin.name == "A")
    assert pin.box.center().x == pytest.approx(-3.75)
    start = pin.end("top")
    block.route("NA", [start, (start[0], 12.0), (-8.0, 12.0)], ["Metal2", "Metal3"], [10], partner="NB",
                ends=("pin", "Metal3"))
    block.port("NA")
    block.port("NB")
    gds = tmp_path / "pair.gds"
    block.write(gds)
    first = layer_boxes(gds, "Metal2", "pair$route$NA$NB")
    second = layer_boxes(gds, "Metal2", "pair$route$NB$NA")
    assert first and second == sorted((-right, bottom, -left, top) for left, bottom, right, top in first)
    assert layer_boxes(gds, "prBoundary")[0][0] == pytest.approx(-layer_boxes(gds, "prBoundary")[0][2])
    text = block.subcircuit("test")
    assert ".subckt pair NA NB" in text and "Xf NA NB fake" in text


@pytest.mark.parametrize("right", [(8.0, 8.5), (8.5, 9.1)])
def test_pins_that_are_not_mirror_images_are_refused(tmp_path, right):
    block = Block("skew")
    placed = block.place("f", fake(tmp_path, right=right), {"A": "NA", "B": "NB"}, 0.0)
    pin = next(pin for pin in placed.pins if pin.name == "A")
    start = pin.end("top")
    with pytest.raises(RouteError) as error:
        block.route("NA", [start, (start[0], 12.0)], ["Metal2"], [10], partner="NB", ends=("pin", "Metal2"))
    print(error.value)
    assert "not mirror images" in str(error.value)
    assert "f.A (NA" in str(error.value) and "f.B (NB" in str(error.value)


def test_a_primitive_off_the_grid_middle_is_refused(tmp_path):
    with pytest.raises(RouteError, match="cannot be centred"):
        Block("odd").place("f", fake(tmp_path, width=10.001), {"A": "NA", "B": "NB"}, 0.0)


@pytest.mark.parametrize("layer, currents, pitch", [
    ("Metal2", [10], 0.61), ("Metal3", [200], 0.61), ("Metal1", [10], 0.58), ("Metal2", [240], 0.91), ("Metal2", [201], 0.91),
])
def test_tracks_keep_via_landings_apart(layer, currents, pitch):
    # A single cut lands on a 0.40 um pad and two cuts side by side on 2 x 0.19 + 0.22 + 2 x 0.05 = 0.70 um,
    # and the kit's space is 0.21 um on Metal2 and Metal3 and 0.18 um on Metal1
    found = Block("tracks").tracks(1.0, 3, layer, currents)
    print(layer, currents, found)
    assert found == pytest.approx([1.0, 1.0 + pitch, 1.0 + 2 * pitch])
    assert Block("tracks").tracks(1.0, 2, layer, currents, step=-1) == pytest.approx([1.0, 1.0 - pitch])


def test_tracks_on_other_layers_are_refused():
    with pytest.raises(RouteError, match="TopMetal1"):
        Block("tracks").tracks(0.0, 2, "TopMetal1", [10])


# Routed gallery

def test_routed_gallery_passes_every_own_check(routed):
    lines = command_line(routed.values())
    for name in routed:
        assert any(line.startswith(f"PASS mirror_routes {name}: ") and " 0 pairs and 0 " not in line for line in lines)


def test_the_tail_is_drawn_wider_than_the_minimum(routed):
    # The tail carries 240 uA, so its Metal2 is 2 x 0.24 mA / (2 mA/um) = 0.24 um wide, and each half
    # changes layer twice (strap to Metal2, Metal2 to Metal3) with 2 cuts a via: 8 cuts in all
    path = routed["rt_fold"]
    cell = "rt_fold$route$TAIL$TAIL"
    widths = {round(box[2] - box[0], 3) for box in layer_boxes(path, "Metal2", cell) if box[3] - box[1] > 2}
    cuts = layer_boxes(path, "Via2", cell)
    print(cell, widths, len(cuts), "cuts")
    assert widths == {0.24}
    assert len(cuts) == 8


def test_a_jog_is_the_route_through_its_corners(tmp_path):
    first, second = Block("jog"), Block("route")
    for block in (first, second):
        block.place("f", fake(tmp_path), {"A": "NA", "B": "NB"}, 0.0)
    start = next(pin for pin in first.pins if pin.name == "A").end("top")
    end = (-8.0, 14.0)
    jogged = first.jog("NA", start, end, 12.0, [10], ends=("pin", "Metal2"))
    routed = second.route("NA", [start, (start[0], 12.0), (-8.0, 12.0), end], ["Metal2", "Metal3", "Metal2"], [10],
                          ends=("pin", "Metal2"))
    assert jogged == routed


def test_the_folded_pair_refuses_sides_of_two_lengths(tmp_path):
    from putra.route import gallery

    text = (gallery.DESIGN).read_text()
    start = text.index("[devices.P_IN_N]")
    design = tmp_path / "fc_ota.toml"
    design.write_text(text[:start] + text[start:].replace("l = 0.5", "l = 1.0", 1))
    with pytest.raises(RouteError, match="differ in width alone"):
        gallery.fold(build=tmp_path / "build", design=design)
