"""Mirrored route check on planted cells."""

import klayout.db as db
import pytest

from putra.checks.layout import CheckError
from putra.checks.routes import has_routes, mirror_routes
from unreadable import garbled, no_cell, two_tops

METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA2, VIA3, VIA4, ODD = (29, 0), (49, 0), (66, 0), (63, 0)
METAL1_TEXT, METAL3_TEXT, METAL4_TEXT, METAL5_TEXT = (8, 25), (30, 25), (50, 25), (67, 25)
BOUNDARY_LAYER = (189, 4)

BOUNDARY = (1000, -4000, 41000, 16000)
AXIS = 21000
MIRROR = db.Trans(db.Trans.M90, db.Vector(2 * AXIS, 0))
SHIFT = db.Trans(db.Vector(700, -300))
PAIRS = (("FP", "FN", 0), ("OUTP", "OUTN", 6000))
SIDES = {"A": "FP$FN", "B": "FN$FP"}


def pair_route(net, y):
    """Left-hand route in nm: Metal3 east, Via2, Metal2 north, Via2, Metal3 east to the axis side."""
    return {
        "shapes": [(METAL3, (4000, y, 9000, y + 400)),
                   (VIA2, (8705, y + 105, 8895, y + 295)),
                   (METAL2, (8600, y, 9000, y + 3000)),
                   (VIA2, (8705, y + 2705, 8895, y + 2895)),
                   (METAL3, (8600, y + 2600, 15000, y + 3000))],
        "labels": [(METAL3_TEXT, net, 5000, y + 200)],
        "trans": SHIFT,
    }


def mirrored(route, net):
    """The route reflected about the axis, labelled with the partner net."""
    shapes = [(layer, (2 * AXIS - right, bottom, 2 * AXIS - left, top))
              for layer, (left, bottom, right, top) in route["shapes"]]
    labels = [(layer, net, 2 * AXIS - x, y) for layer, _, x, y in route["labels"]]
    return {"shapes": shapes, "labels": labels, "trans": MIRROR}


def upper_route(net, y):
    """Left-hand route in nm: Metal3 east, Via3, Metal4 north, Via4, Metal5 east to the axis side."""
    return {
        "shapes": [(METAL3, (4000, y, 6000, y + 400)),
                   (VIA3, (5705, y + 105, 5895, y + 295)),
                   (METAL4, (5600, y, 6000, y + 3000)),
                   (VIA4, (5705, y + 2705, 5895, y + 2895)),
                   (METAL5, (5600, y + 2600, 15000, y + 3000))],
        "labels": [(METAL5_TEXT, net, 10000, y + 2800)],
        "trans": SHIFT,
    }


def tail_route():
    """A Metal3 bar across the axis with a Metal2 drop on it, symmetric by itself."""
    return {
        "shapes": [(METAL3, (15000, 12000, 27000, 12400)),
                   (VIA2, (20905, 12105, 21095, 12295)),
                   (METAL2, (20800, 9000, 21200, 12400))],
        "labels": [(METAL3_TEXT, "TAIL", AXIS, 12200)],
        "trans": SHIFT,
    }


def lone_route():
    return {"shapes": [(METAL1, (30000, 14000, 35000, 14200))],
            "labels": [(METAL1_TEXT, "VB", 31000, 14100)], "trans": SHIFT}


def routes(pairs=PAIRS, tail=True, lone=True):
    """Route cells by the name part after $route$."""
    result = {}
    for plus, minus, y in pairs:
        left = pair_route(plus, y)
        result[f"{plus}${minus}"] = left
        result[f"{minus}${plus}"] = mirrored(left, minus)
    if tail:
        result["TAIL$TAIL"] = tail_route()
    if lone:
        result["VB"] = lone_route()
    return result


def write(path, cells, boundaries=(BOUNDARY,), twice=(), nowhere=(), inside=()):
    """A routed top cell with one primitive; route shapes are given in top-cell nm and placed by their trans.

    A boundary is a box (left, bottom, right, top) or a list of polygon points.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota")
    for shape in boundaries:
        drawn = db.Box(*shape) if len(shape) == 4 else db.Polygon([db.Point(x, y) for x, y in shape])
        top.shapes(layout.layer(*BOUNDARY_LAYER)).insert(drawn)

    # Primitive with its own prBoundary, which must not count
    primitive = layout.create_cell("diff_pair")
    primitive.shapes(layout.layer(*BOUNDARY_LAYER)).insert(db.Box(0, 0, 3000, 2000))
    primitive.shapes(layout.layer(*METAL1)).insert(db.Box(100, 100, 600, 300))
    top.insert(db.CellInstArray(primitive.cell_index(), db.Trans(db.Vector(4000, -3500))))

    # Route cells, drawn in their own coordinates
    for name, route in cells.items():
        cell = layout.create_cell(f"ota$route${name}")
        local = route["trans"].inverted()
        for layer, box in route["shapes"]:
            cell.shapes(layout.layer(*layer)).insert(db.Box(*box).transformed(local))
        for layer, text, x, y in route["labels"]:
            cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(db.Vector(x, y))).transformed(local))
        if name in nowhere:
            continue
        parent = primitive if name in inside else top
        parent.insert(db.CellInstArray(cell.cell_index(), route["trans"]))
        if name in twice:
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(0, 20000)) * route["trans"]))
    layout.write(str(path))
    return path


def judge(path):
    result = mirror_routes(path)
    print(result)
    return result


def failed(path, *words):
    result = judge(path)
    assert not result.passed
    for word in words:
        assert word in result.message
    return result


def moved(route, index, dx=0, dy=0):
    layer, (left, bottom, right, top) = route["shapes"][index]
    route["shapes"][index] = (layer, (left + dx, bottom + dy, right + dx, top + dy))


def widened(route, index, step):
    layer, (left, bottom, right, top) = route["shapes"][index]
    route["shapes"][index] = (layer, (left, bottom, right + step, top))


# Exact mirror

def test_mirror_routes_pass_on_an_exact_mirror(tmp_path):
    result = judge(write(tmp_path / "ota.gds", routes()))
    assert result.passed
    assert result.check == mirror_routes.check == "mirror_routes"
    assert result.cell == "ota"
    assert result.message == "2 pairs and 1 self-mirrored route match about x 21.0000 um; 1 lone route not judged"


def test_mirror_routes_find_the_axis_from_the_boundary(tmp_path):
    boundary = (BOUNDARY[0] + 10, BOUNDARY[1], BOUNDARY[2] + 10, BOUNDARY[3])
    failed(write(tmp_path / "ota.gds", routes(), boundaries=(boundary,)), "FN/FP: ", "OUTN/OUTP: ")


def test_has_routes(tmp_path):
    assert has_routes(write(tmp_path / "ota.gds", routes()))
    assert not has_routes(two_tops(tmp_path / "plain.gds"))
    with pytest.raises(CheckError):
        has_routes(garbled(tmp_path / "garbled.gds"))
    with pytest.raises(CheckError):
        has_routes(tmp_path / "missing.gds")


# Geometric faults on either side

FAULTS = {
    "Metal2 moved 5 nm in x": (lambda route: moved(route, 2, dx=5), "Metal2 at"),
    "Metal2 moved 1 nm in x": (lambda route: moved(route, 2, dx=1), "Metal2 at"),
    "Metal3 moved 5 nm in y": (lambda route: moved(route, 4, dy=5), "Metal3 at"),
    "Metal3 moved 1 nm in y": (lambda route: moved(route, 4, dy=1), "Metal3 at"),
    "Metal2 10 nm wider": (lambda route: widened(route, 2, 10), "Metal2 at"),
    "Via2 missing": (lambda route: route["shapes"].pop(1), "Via2 at"),
    "extra Metal4": (lambda route: route["shapes"].append((METAL4, (5000, -1000, 6000, -800))), "Metal4 at"),
    "extra odd layer": (lambda route: route["shapes"].append((ODD, (5000, -1000, 6000, -800))), "63/0 at"),
}


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("fault", FAULTS)
def test_mirror_routes_fail_on_a_shape_fault(tmp_path, side, fault):
    change, words = FAULTS[fault]
    cells = routes()
    change(cells[SIDES[side]])
    result = failed(write(tmp_path / "ota.gds", cells), "FN/FP: ", words)
    assert "OUTN/OUTP" not in result.message


@pytest.mark.parametrize("side, has, lacks", [("A", "FN", "FP"), ("B", "FP", "FN")])
def test_mirror_routes_name_both_places_of_a_missing_via(tmp_path, side, has, lacks):
    cells = routes()
    cells[SIDES[side]]["shapes"].pop(1)
    failed(write(tmp_path / "ota.gds", cells), f"FN/FP: {has} has Via2 at x {33.2 if has == 'FN' else 8.8:.3f} y 0.200 "
           f"that {lacks} lacks at x {8.8 if has == 'FN' else 33.2:.3f} y 0.200")


@pytest.mark.parametrize("order", [(5, 50), (50, 5)])
def test_mirror_routes_list_faulty_pairs_in_name_order(tmp_path, order):
    """Every faulty pair is listed in name order, not by the size of its fault, so FN/FP always leads."""
    cells = routes()
    moved(cells["FP$FN"], 2, dx=order[0])
    moved(cells["OUTP$OUTN"], 2, dx=order[1])
    result = failed(write(tmp_path / "ota.gds", cells), "FN/FP: ", "OUTN/OUTP: ")
    assert result.message.startswith("FN/FP: ")


def test_mirror_routes_fail_on_an_asymmetric_tail(tmp_path):
    cells = routes()
    moved(cells["TAIL$TAIL"], 2, dx=5)
    failed(write(tmp_path / "ota.gds", cells), "TAIL self-mirrored: TAIL has Metal2 at", "its mirror image lacks")


# Routes on Metal4 and Metal5

UPPER = {"A": "GP$GN", "B": "GN$GP"}


def upper_routes(label=None):
    """The planted routes and a GP/GN pair on Metal3 to Metal5; label replaces the left route's labels."""
    cells = routes()
    left = upper_route("GP", -3500)
    if label is not None:
        left["labels"] = label
    cells["GP$GN"] = left
    cells["GN$GP"] = mirrored(left, "GN")
    return cells


def test_mirror_routes_pass_on_upper_metals(tmp_path):
    result = judge(write(tmp_path / "ota.gds", upper_routes()))
    assert result.passed
    assert result.message == "3 pairs and 1 self-mirrored route match about x 21.0000 um; 1 lone route not judged"


def test_mirror_routes_take_a_label_on_metal4(tmp_path):
    result = judge(write(tmp_path / "ota.gds", upper_routes([(METAL4_TEXT, "GP", 5800, -2000)])))
    assert result.passed


UPPER_FAULTS = {
    "Metal4 moved 1 nm in x": (lambda route: moved(route, 2, dx=1), "Metal4 at"),
    "Metal5 moved 1 nm in y": (lambda route: moved(route, 4, dy=1), "Metal5 at"),
    "Metal5 1 nm wider": (lambda route: widened(route, 4, 1), "Metal5 at"),
    "Via3 missing": (lambda route: route["shapes"].pop(1), "Via3 at"),
    "Via4 missing": (lambda route: route["shapes"].pop(3), "Via4 at"),
    "extra Metal5": (lambda route: route["shapes"].append((METAL5, (5000, 15000, 6000, 15200))), "Metal5 at"),
}


@pytest.mark.parametrize("side", UPPER)
@pytest.mark.parametrize("fault", UPPER_FAULTS)
def test_mirror_routes_fail_on_an_upper_shape_fault(tmp_path, side, fault):
    change, words = UPPER_FAULTS[fault]
    cells = upper_routes()
    change(cells[UPPER[side]])
    result = failed(write(tmp_path / "ota.gds", cells), "GN/GP: ", words)
    assert "FN/FP" not in result.message and "OUTN/OUTP" not in result.message


@pytest.mark.parametrize("sides", [("A", "B"), ("B", "A")])
def test_mirror_routes_name_the_lower_layer_first(tmp_path, sides):
    cells = upper_routes()
    moved(cells[UPPER[sides[0]]], 4, dy=1)
    moved(cells[UPPER[sides[1]]], 2, dx=1)
    result = failed(write(tmp_path / "ota.gds", cells), "(4 differing pieces on 2 layers)")
    assert result.message.startswith("GN/GP: G")
    assert result.message.split(" at ")[0].endswith("has Metal4")


@pytest.mark.parametrize("side", UPPER)
@pytest.mark.parametrize("layer, name", [(METAL4_TEXT, "Metal4.text"), (METAL5_TEXT, "Metal5.text")])
def test_mirror_routes_fail_on_a_moved_upper_label(tmp_path, side, layer, name):
    cells = upper_routes([(layer, "GP", 5800, -2000)] if layer == METAL4_TEXT else None)
    _, text, x, y = cells[UPPER[side]]["labels"][0]
    cells[UPPER[side]]["labels"][0] = (layer, text, x, y + 1)
    failed(write(tmp_path / "ota.gds", cells), "GN/GP: ", f"label on {name} at", "at its mirror image")


def test_mirror_routes_fail_on_a_metal4_label_off_metal4(tmp_path):
    cells = upper_routes([(METAL4_TEXT, "GP", 10000, -700)])
    failed(write(tmp_path / "ota.gds", cells), "GN/GP: GP label on Metal4.text at x 10.000 y -0.700 "
           "lies on no Metal4 shape of ota$route$GP$GN")


@pytest.mark.parametrize("side", UPPER)
def test_mirror_routes_fail_on_an_unlabelled_upper_route(tmp_path, side):
    cells = upper_routes()
    net = UPPER[side].split("$")[0]
    cells[UPPER[side]]["labels"].clear()
    failed(write(tmp_path / "ota.gds", cells), f"ota$route${UPPER[side]} holds no {net} label on "
           "Metal1.text, Metal2.text, Metal3.text, Metal4.text, Metal5.text")


# Labels

@pytest.mark.parametrize("side", SIDES)
def test_mirror_routes_fail_on_a_moved_label(tmp_path, side):
    cells = routes()
    layer, text, x, y = cells[SIDES[side]]["labels"][0]
    cells[SIDES[side]]["labels"][0] = (layer, text, x + 5, y)
    failed(write(tmp_path / "ota.gds", cells), "FN/FP: ", "label on Metal3.text at", "at its mirror image")


@pytest.mark.parametrize("side", SIDES)
def test_mirror_routes_fail_on_an_unlabelled_route(tmp_path, side):
    cells = routes()
    net = SIDES[side].split("$")[0]
    cells[SIDES[side]]["labels"].clear()
    failed(write(tmp_path / "ota.gds", cells), f"ota$route${SIDES[side]} holds no {net} label")


def test_mirror_routes_fail_on_a_label_of_the_wrong_net(tmp_path):
    cells = routes()
    cells["FN$FP"]["labels"] = [(METAL3_TEXT, "FP", 37000, 200)]
    failed(write(tmp_path / "ota.gds", cells), "ota$route$FN$FP holds no FN label")


def test_mirror_routes_fail_on_a_label_off_its_shapes(tmp_path):
    cells = routes()
    for name, x in (("FP$FN", 5000), ("FN$FP", 2 * AXIS - 5000)):
        layer, text, _, y = cells[name]["labels"][0]
        cells[name]["labels"][0] = (layer, text, x, y + 1000)
    failed(write(tmp_path / "ota.gds", cells), "FN/FP: FN label on Metal3.text at x 37.000 y 1.200 "
           "lies on no Metal3 shape of ota$route$FN$FP")


def test_mirror_routes_fail_on_a_label_on_the_wrong_metal(tmp_path):
    cells = routes()
    for name in ("FP$FN", "FN$FP"):
        _, text, x, y = cells[name]["labels"][0]
        cells[name]["labels"][0] = (METAL1_TEXT, text, x, y)
    failed(write(tmp_path / "ota.gds", cells), "lies on no Metal1 shape")


# Declarations and placements

@pytest.mark.parametrize("kept, missing", [("FP$FN", "FN$FP"), ("FN$FP", "FP$FN")])
def test_mirror_routes_fail_on_a_one_way_pair(tmp_path, kept, missing):
    cells = routes()
    del cells[missing]
    failed(write(tmp_path / "ota.gds", cells), f"FN/FP: ota$route${kept} is declared one way only",
           f"...$route${missing}")


def test_mirror_routes_fail_when_the_partner_is_lone(tmp_path):
    cells = routes()
    cells["FN"] = cells.pop("FN$FP")
    failed(write(tmp_path / "ota.gds", cells), "ota$route$FP$FN is declared one way only")


def test_mirror_routes_fail_on_a_net_routed_twice(tmp_path):
    cells = routes()
    cells["FP$FX"] = lone_route()
    failed(write(tmp_path / "ota.gds", cells), "FP is routed by two cells")


@pytest.mark.parametrize("name", ["FN$FP", "VB"])
def test_mirror_routes_fail_on_a_route_placed_twice(tmp_path, name):
    failed(write(tmp_path / "ota.gds", routes(), twice=(name,)), f"ota$route${name} is placed 2 times")


def test_mirror_routes_fail_on_a_route_placed_nowhere(tmp_path):
    failed(write(tmp_path / "ota.gds", routes(), nowhere=("FN$FP",)), "has 2 top cells (ota, ota$route$FN$FP)")


def test_mirror_routes_fail_on_a_route_placed_in_a_primitive(tmp_path):
    failed(write(tmp_path / "ota.gds", routes(), inside=("FN$FP",)),
           "ota$route$FN$FP is placed in diff_pair, not in the top cell")


# Boundary and pairs

@pytest.mark.parametrize("boundaries, words", [((), "0 prBoundary shapes"),
                                               ((BOUNDARY, BOUNDARY), "2 prBoundary shapes")])
def test_mirror_routes_need_one_boundary(tmp_path, boundaries, words):
    failed(write(tmp_path / "ota.gds", routes(), boundaries=boundaries), words)


def test_mirror_routes_need_a_boundary_box(tmp_path):
    corners = [(1000, -4000), (41000, -4000), (41000, 16000), (20000, 16000), (20000, 12000), (1000, 12000)]
    failed(write(tmp_path / "ota.gds", routes(), boundaries=(corners,)), "the prBoundary of ota", "is not a box")


@pytest.mark.parametrize("lone", [True, False])
def test_mirror_routes_fail_without_a_pair(tmp_path, lone):
    cells = routes(pairs=(), tail=False, lone=lone)
    failed(write(tmp_path / "ota.gds", cells), "declares no mirrored pair")


def test_mirror_routes_pass_on_a_tail_alone(tmp_path):
    result = judge(write(tmp_path / "ota.gds", routes(pairs=(), lone=False)))
    assert result.passed
    assert result.message.startswith("0 pairs and 1 self-mirrored route match")


# Unreadable files

@pytest.mark.parametrize("make, words", [
    (lambda path: path, "no such file"),
    (garbled, "cannot read"),
    (no_cell, "0 top cells"),
    (two_tops, "2 top cells"),
])
def test_mirror_routes_fail_on_an_unreadable_file(tmp_path, make, words):
    result = failed(make(tmp_path / "bad.gds"), words)
    assert result.cell == "bad"
