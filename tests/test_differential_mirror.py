"""Differential cascode mirror generator."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from putra.kit import KitError
from putra.primitives.differential_mirror import (BUS_WIDTH, GALLERY, PARTNER_SPACE, Rise, channel, check_partners,
                                                  differential_mirror, own_stack, plan, subcircuit)
from putra.primitives.floorplan import FloorplanError

ROOT = Path(__file__).resolve().parents[1]
FOLD = GALLERY["cm_n_fold"]


def arguments(**changes):
    return dict(FOLD, **changes)


def centre(order, group):
    places = [index for index, name in enumerate(order) if name == group]
    return sum(places) / len(places)


# Floorplan

@pytest.mark.parametrize("values", [FOLD, GALLERY["cm_p_diff"],
                                    arguments(ratio=(4, 16), second=dict(w=4, l=1.0, ratio=(2, 4))),
                                    arguments(ratio=(3, 12), rows=3, second=None)])
def test_every_group_of_a_row_shares_the_middle(values):
    floorplan = plan(**values)
    for row in floorplan["rows"] + [{"group": "C", "order": floorplan["cascode"]}]:
        order = row["order"]
        print(row["group"], " ".join(order))
        assert order == order[::-1]
        assert order[0] == order[-1] == "dummy"
        middle = (len(order) - 1) / 2
        assert all(centre(order, group) == middle for group in set(order))


def test_the_fold_rows():
    floorplan = plan(**FOLD)
    rows = floorplan["rows"]
    assert [row["group"] for row in rows] == ["G", "G", "H", "G", "G"]
    assert [row["flipped"] for row in rows] == [False, True, False, False, True]
    assert [row["order"].count("R") for row in rows] == [0, 1, 3, 1, 0]
    assert [row["order"].count("A") for row in rows] == [8, 8, 6, 8, 8]
    assert len({len(row["order"]) for row in rows if row["group"] == "G"}) == 1
    assert floorplan["cascode"][1:-1] == ["A", "B", "A", "B", "A", "B", "B", "A", "B", "A", "B", "A"]
    assert floorplan["straps"] == {"left": ["XA", "CA", "DA", "G", "DR", "H", "HR", "S"],
                                   "right": ["XB", "CB", "DB", "G", "DR", "H", "HR", "S"]}


@pytest.mark.parametrize("rows, references, holders", [
    (4, 2, [1, 2]), (4, 4, [0, 1, 2, 3]), (2, 2, [0, 1]), (3, 1, [1]), (3, 2, [0, 2]), (3, 3, [0, 1, 2]),
    (6, 2, [2, 3]), (6, 4, [1, 2, 3, 4]),
])
def test_references_spread_about_the_middle(rows, references, holders):
    floorplan = plan(**arguments(ratio=(references, 4 * rows), rows=rows, second=None))
    found = [index for index, row in enumerate(floorplan["rows"]) if "R" in row["order"]]
    print(rows, references, found)
    assert found == holders
    for row in floorplan["rows"]:
        middle = len(row["order"]) // 2
        assert row["order"][middle] == ("R" if "R" in row["order"] else "dummy")


@pytest.mark.parametrize("changes, reason", [
    (dict(ratio=(2, 20)), "5 sink units per side in a row is odd"),
    (dict(ratio=(2, 30)), "30 sink units per side do not split into 4 rows"),
    (dict(ratio=(2, 24), rows=3), "the second group's row sits in the middle"),
    (dict(ratio=(1, 32)), "1 reference units can't sit symmetrically in 4 rows"),
    (dict(ratio=(3, 32)), "3 reference units can't sit symmetrically in 4 rows"),
    (dict(ratio=(5, 32)), "5 reference units need a row each, and there are 4 rows"),
    (dict(ratio=(3, 24), rows=2, second=None), "3 reference units need a row each, and there are 2 rows"),
    (dict(ratio=(0, 32)), "must be \\(reference units, units per side\\)"),
    (dict(ratio=(2, 32, 32)), "must be \\(reference units, units per side\\)"),
    (dict(second=dict(w=9.28, l=1.0, ratio=(3, 5))), "5 second-group units per side is odd"),
    (dict(second=dict(w=9.28, l=1.0)), "second needs exactly the keys w, l, ratio"),
    (dict(cascode=dict(w=11.32, l=0.5, units=7)), "7 cascode units per side must be a positive even number"),
    (dict(cascode=dict(w=11.32, l=0.5)), "cascode needs exactly the keys w, l, units"),
    (dict(w=0.5), "sink width 0.5 um must be 0.6 um or more"),
    (dict(l=0.125), "sink length 0.125 um"),
    (dict(second=dict(w=9.285, l=1.0, ratio=(3, 6))), "second group width 9.285 um must be a multiple of 10 nm"),
    (dict(cascode=dict(w=11.32, l=0.1, units=6)), "cascode length 0.1 um"),
    (dict(kind="nfet"), "neither pmos nor nmos"),
    (dict(dummies=0), "dummies at each row end 0 must be a whole number"),
    (dict(rows=0), "rows must be a positive integer"),
])
def test_bad_floorplans_refused(changes, reason):
    with pytest.raises(FloorplanError, match=reason):
        plan(**arguments(**changes))


# Buses

@pytest.mark.parametrize("lower, upper", [(dict(order=["A", "R", "A"]), dict(order=["A", "dummy", "A"])),
                                          (dict(order=["A", "dummy", "A"]), dict(order=["A", "R", "A"])),
                                          (dict(order=["A", "R", "A"]), dict(order=["A", "R", "A"])),
                                          (dict(order=["A", "dummy", "A"]), dict(order=["A", "dummy", "A"]))])
def test_buses_keep_partners_apart(lower, upper):
    lower, upper = dict(lower, group="G"), dict(upper, group="G")
    for nets in (channel(lower, upper), own_stack(lower), own_stack(upper)):
        print(nets)
        index = nets.index("XA"), nets.index("XB")
        assert "S" in nets[min(index):max(index)]

    # Put the reference drain beside the row that holds it, past the other row's centre dummy on S
    nets = channel(lower, upper)
    if "R" in lower["order"] and "R" not in upper["order"]:
        assert nets.index("DR") < nets.index("S")
    if "R" in upper["order"] and "R" not in lower["order"]:
        assert nets.index("DR") > nets.index("S")


def test_cascode_buses_mirror_the_sides():
    swap = {"A": "B", "B": "A"}
    below = [(net[0] + swap.get(net[1:], net[1:]), offset) for net, offset in Rise.CASCODE_BELOW]
    print(Rise.CASCODE_BELOW, Rise.CASCODE_ABOVE)
    assert below == Rise.CASCODE_ABOVE
    assert [net for net, _ in Rise.CASCODE_BELOW] == ["CA", "XA", "S", "DB"]


@pytest.mark.parametrize("nets, pitch, passed", [
    (["XA", "XB"], 0.8, False), (["XA", "S", "XB"], 0.8, True), (["XA", "DR", "XB"], 0.8, True),
    (["DA", "DB"], BUS_WIDTH + PARTNER_SPACE, True), (["DB", "DA"], BUS_WIDTH + PARTNER_SPACE - 0.01, False),
    (["CA", "XA", "S", "XB", "CB"], 0.8, True), (["CB", "CA"], 0.8, False), (["XB", "XA"], 1.59, False),
])
def test_partner_buses_refused_side_by_side(nets, pitch, passed):
    buses = [(net, index * pitch, 10.0) for index, net in enumerate(nets)]
    if passed:
        check_partners(buses)
        check_partners(buses[::-1])
    else:
        with pytest.raises(RuntimeError, match="no S bus between them"):
            check_partners(buses)
        with pytest.raises(RuntimeError, match="no S bus between them"):
            check_partners(buses[::-1])


# Subcircuit

def test_subcircuit_of_the_fold():
    floorplan = plan(**FOLD)
    text, ports = subcircuit("fold", FOLD["kind"], FOLD["w"], FOLD["l"], FOLD["second"], FOLD["cascode"], floorplan)
    print(text)
    assert ports == ["DA", "DB", "XA", "XB", "CA", "CB", "G", "DR", "H", "HR", "S"]
    lines = text.splitlines()
    assert lines[1] == ".subckt fold DA DB XA XB CA CB G DR H HR S"
    assert lines[2:-1] == [
        "XMA XA G S S sg13_lv_nmos w=212.48u l=2u ng=64",
        "XMB XB G S S sg13_lv_nmos w=212.48u l=2u ng=64",
        "XMR DR G S S sg13_lv_nmos w=13.28u l=2u ng=4",
        "XMHA XA H S S sg13_lv_nmos w=55.68u l=1u ng=12",
        "XMHB XB H S S sg13_lv_nmos w=55.68u l=1u ng=12",
        "XMHR HR H S S sg13_lv_nmos w=27.84u l=1u ng=6",
        "XMCA DA CA XA S sg13_lv_nmos w=67.92u l=0.5u ng=12",
        "XMCB DB CB XB S sg13_lv_nmos w=67.92u l=0.5u ng=12",
        "XMDUMMY S S S S sg13_lv_nmos w=66.4u l=2u ng=20",
        "XMHDUMMY S S S S sg13_lv_nmos w=18.56u l=1u ng=4",
        "XMCDUMMY S S S S sg13_lv_nmos w=22.64u l=0.5u ng=4",
    ]
    assert lines[-1] == ".ends fold"
    assert " m=" not in text


def test_subcircuit_without_a_second_group():
    values = GALLERY["cm_p_diff"]
    floorplan = plan(**values)
    text, ports = subcircuit("small", values["kind"], values["w"], values["l"], None, values["cascode"], floorplan)
    print(text)
    assert ports == ["DA", "DB", "XA", "XB", "CA", "CB", "G", "DR", "S"]
    assert "XMR DR G S S sg13_lv_pmos w=10u l=1u ng=4" in text
    assert "XMCB DB CB XB S sg13_lv_pmos w=20u l=0.5u ng=8" in text
    assert "XMDUMMY S S S S sg13_lv_pmos w=20u l=1u ng=8" in text
    assert "XMH" not in text and " m=" not in text


def test_wrong_kit_writes_nothing(tmp_path):
    with pytest.raises(KitError):
        differential_mirror("fold", kit="nokit", build=tmp_path, **FOLD)
    assert not any(tmp_path.rglob("*"))


# Drawn cell

def pin_boxes(path):
    """Metal3 pin boxes by net, in um, and the cell's middle in x."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    boxes = {}
    texts = db.Texts(top.begin_shapes_rec(layout.layer(30, 25)))
    names = [(text.string, text.position()) for text in texts.each()]
    for shape in top.each_shape(layout.layer(30, 2)):
        box = shape.dbbox()
        labels = [name for name, place in names if box.contains(db.DPoint(place.x * layout.dbu, place.y * layout.dbu))]
        assert len(labels) == 1, f"pin box {box} holds the labels {labels}"
        boxes.setdefault(labels[0], []).append(box)
    return boxes, top.dbbox().center().x


def test_draws_mirror_image_pins(tmp_path):
    print("drawing the PMOS gallery cell in KLayout")
    cell = differential_mirror("small", build=tmp_path, **GALLERY["cm_p_diff"])
    assert ".subckt small DA DB XA XB CA CB G DR S" in cell.spice.read_text()
    lines = [line.split() for line in cell.pins.read_text().splitlines()]
    pins = {}
    for net, layer, x, y in lines:
        assert layer == "Metal3"
        pins.setdefault(net, []).append((float(x), float(y)))
    assert {net: len(places) for net, places in pins.items()} == {
        "DA": 1, "DB": 1, "XA": 1, "XB": 1, "CA": 1, "CB": 1, "G": 2, "DR": 2, "S": 2}

    # Compare each strap with its mirror image about the cell's middle
    boxes, middle = pin_boxes(cell.gds)
    assert sum(len(found) for found in boxes.values()) == len(lines)
    for first, second in (("DA", "DB"), ("XA", "XB"), ("CA", "CB")):
        (x1, y1), (x2, y2) = pins[first][0], pins[second][0]
        print(first, x1, y1, second, x2, y2, "middle", middle)
        assert x1 < middle < x2
        assert abs((x1 - middle) + (x2 - middle)) < 0.001
        (left,), (right,) = boxes[first], boxes[second]
        assert abs(left.width() - right.width()) < 0.001
        assert abs((left.center().x - middle) + (right.center().x - middle)) < 0.001
        assert left.bottom < right.top and right.bottom < left.top
    for net in ("G", "DR", "S"):
        (x1, _), (x2, _) = sorted(pins[net])
        assert abs((x1 - middle) + (x2 - middle)) < 0.001


def test_gallery_fold_passes_the_own_checks():
    print("building cm_n_fold")
    built = subprocess.run([sys.executable, "-m", "putra.primitives.gallery", "cm_n_fold"], cwd=ROOT,
                           capture_output=True, text=True)
    print(built.stdout, built.stderr)
    assert built.returncode == 0
    print("checking cm_n_fold")
    done = subprocess.run([sys.executable, "-m", "putra.checks", str(ROOT / "build" / "gds" / "cm_n_fold.gds")],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    lines = done.stdout.splitlines()
    for name in ("centroid", "dummies", "ring", "latchup", "wide_metal"):
        assert any(line.startswith(f"PASS {name} cm_n_fold:") for line in lines), name
    assert done.returncode == 0
