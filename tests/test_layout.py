"""The OTA drawn whole: its router over the parts and its top cell."""

import re
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT
from putra.kit import LAYERS, KitError
from putra.layout import fc_ota as layout
from putra.layout.fc_ota import CLEAR, CUT_SPACE, METAL_SPACE, PORTS, PROBED, TRACKING_PROBED, Router, gap
from putra.route.block import Block


# Spacing rules of the router

def box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top)


@pytest.mark.parametrize("first, second, expected", [
    (box(0, 0, 1, 1), box(1.5, 0, 2, 1), 0.5),
    (box(0, 0, 1, 1), box(1, 0, 2, 1), 0.0),
    (box(0, 0, 1, 1), box(0.5, 0.5, 2, 2), 0.0),
    (box(0, 0, 1, 1), box(1.3, 1.4, 2, 2), 0.5),
])
def test_gap_is_the_same_in_both_orders(first, second, expected):
    assert gap(first, second) == pytest.approx(expected)
    assert gap(second, first) == pytest.approx(expected)


def router():
    return Router(Block("rules"))


@pytest.mark.parametrize("layer, owner, apart, allowed", [
    ("Metal4", "B", CLEAR - 0.01, False),
    ("Metal4", "B", CLEAR, True),
    ("Metal5", None, CLEAR - 0.01, False),
    ("Metal5", "A", METAL_SPACE - 0.01, False),
    ("Metal5", "A", METAL_SPACE, True),
    ("Metal5", "A", 0.0, True),
    ("Via3", "A", CUT_SPACE["Via3"] - 0.01, False),
    ("Via3", "A", CUT_SPACE["Via3"], True),
    ("Via4", "B", CLEAR - 0.01, False),
])
def test_free_keeps_space_from_other_nets_and_leaves_no_notch(layer, owner, apart, allowed):
    print(f"{layer}: a shape of {owner} {apart:.2f} um from one of A")
    rules = router()
    rules.taken[layer].append((owner, box(0, 0, 0.4, 0.4)))
    assert rules.free("A", [(layer, box(0.4 + apart, 0, 0.8 + apart, 0.4))]) is allowed


def test_a_cut_on_a_cut_of_its_own_net_is_one_cut():
    rules = router()
    rules.taken["Via4"].append(("A", box(0, 0, 0.19, 0.19)))
    assert rules.free("A", [("Via4", box(0, 0, 0.19, 0.19))])
    assert not rules.free("A", [("Via4", box(0, 0.1, 0.19, 0.29))])


def test_pads_on_one_spine_may_lie_close():
    rules = router()
    rules.taken["Metal4"].append(("A", box(-0.2, 0, 0.2, 0.4)))
    close = [("Metal4", box(-0.2, 0.5, 0.2, 0.9))]
    assert not rules.free("A", close)
    assert rules.free("A", close, spine=0.0)
    assert not rules.free("A", close, spine=1.0)


# Sizes of the passive parts

class Strap:
    """A pin's strap from y = 10 to 16 um."""
    box = box(0, 10, 1, 16)


def test_stubs_spread_evenly_along_a_strap():
    assert layout.spread(Strap(), 1) == [None]
    assert layout.spread(Strap(), 3) == pytest.approx([11.0, 13.0, 15.0])


@pytest.mark.parametrize("count", [0, -1, 1.5, "3", None])
def test_a_bad_stub_count_is_refused(count):
    with pytest.raises(layout.RouteError, match=repr(count)):
        layout.spread(Strap(), count)


def test_sense_resistors_keep_their_length_in_an_even_count(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(layout, "res_array", lambda name, **values: seen.update(values))
    layout.sense_resistors("res", {"sense": dict(w=0.5, l=99.9, count=77)}, tmp_path)
    print(seen)
    assert seen["units"] == 78
    assert seen["units"] * seen["unit_l"] == pytest.approx(77 * 99.9, rel=1e-4)


def test_degeneration_keeps_its_length_in_two_units(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(layout, "res_array", lambda name, **values: seen.update(values))
    layout.degeneration("deg", {"degeneration": dict(w=0.5, l=11.41, count=1)}, tmp_path)
    print(seen)
    assert seen["units"] == 2
    assert 2 * seen["unit_l"] == pytest.approx(11.41, rel=1e-3)


# The whole OTA

@pytest.fixture(scope="module")
def ota(tmp_path_factory):
    print("drawing fc_ota")
    return layout.fc_ota(build=tmp_path_factory.mktemp("ota"))


def top_labels(cell):
    source = db.Layout()
    source.read(str(cell.gds))
    top = source.top_cell()
    labels = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        index = source.find_layer(*LAYERS[metal + ".text"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            labels.setdefault(shape.text.string, []).append(metal)
    return source, top, labels


def test_top_cell_carries_the_ports_and_the_probed_nets(ota):
    _, _, labels = top_labels(ota)
    print(labels)
    assert set(labels) == set(PORTS) | set(PROBED) | set(TRACKING_PROBED)
    assert [line.split()[0] for line in ota.pins.read_text().splitlines()] == list(PORTS)


def test_every_inner_net_that_a_bench_names_is_labelled():
    named = set()
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        found = {name.upper() for name in re.findall(r"v\(xdut\.(\w+)\)", deck.read_text())}
        print(f"{deck.name}: {', '.join(sorted(found)) or 'no inner net'}")
        named |= found
    assert named
    assert named <= set(PROBED) | set(TRACKING_PROBED)


def test_ota_is_symmetric_about_its_axis(ota):
    source, top, _ = top_labels(ota)
    frame = top.dbbox()
    print(frame)
    assert frame.left == pytest.approx(-frame.right, abs=1e-3)


def test_wrong_kit_writes_nothing(tmp_path):
    print("asking for the OTA in the kit nokit")
    with pytest.raises(KitError, match="nokit"):
        layout.fc_ota(kit="nokit", build=tmp_path)
    assert not any(tmp_path.rglob("*"))


# The picture

def test_picture_keeps_the_cell_s_aspect(ota, tmp_path):
    from putra.layout.picture import picture

    png = picture(ota.gds, tmp_path / "ota.png", width=200)
    header = png.read_bytes()[:24]
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    source, top, _ = top_labels(ota)
    frame = top.dbbox().enlarged(2.0, 2.0)
    print(width, height, frame)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert (width, height) == (200, round(200 * frame.height() / frame.width()))


def test_picture_of_a_missing_layout_fails(tmp_path):
    from putra.layout.picture import picture

    with pytest.raises(FileNotFoundError):
        picture(tmp_path / "none.gds", tmp_path / "none.png")
    assert not (tmp_path / "none.png").exists()


# Refusals of the OTA's design file, before anything is written

def design_with(tmp_path, edit):
    text = (layout.DESIGN).read_text()
    path = tmp_path / "design.toml"
    path.write_text(edit(text))
    return path


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace('kind = "pmos"', 'kind = "pmoss"', 1), "kind 'pmoss', not nmos or pmos"),
    (lambda text: text.replace("[devices.N_REF]\n", "[devices.N_REF]\ncolour = 1\n"), "unknown keys colour"),
    (lambda text: text.replace("[devices.N_REF]\nkind", "[devices.N_REF]\nkinds"), "lacks kind"),
    (lambda text: text.replace("count = 77", "count = 77.0"), "count = 77.0"),
    (lambda text: text.replace("w = 8.96", "w = 0", 1), "w = 0, not a positive size"),
    (lambda text: text + "\n[extra]\nw = 1\n", "tables extra"),
    (lambda text: text + "\n[[broken", "is not TOML"),
])
def test_a_bad_design_is_refused_before_anything_is_written(tmp_path, edit, reason):
    path = design_with(tmp_path, edit)
    build = tmp_path / "build"
    with pytest.raises(layout.RouteError, match=re.escape(reason)):
        layout.fc_ota(design=path, build=build)
    assert not build.exists()


def test_a_follower_booster_is_refused_before_anything_is_written(tmp_path):
    path = design_with(tmp_path, lambda text: text.replace('booster = "tracking"\n', 'booster = "shifted"\n', 1))
    build = tmp_path / "build"
    with pytest.raises(layout.RouteError, match="booster 'shifted'.* draws no follower booster"):
        layout.fc_ota(design=path, build=build)
    assert not build.exists()


@pytest.mark.parametrize("counts, row", [
    ({"A": 2, "B": 3}, ["A", "B", "B", "B", "A"]),
    ({"B": 3, "A": 2}, ["B", "A", "B", "A", "B"]),
    ({"A": 4}, ["A", "A", "A", "A"]),
    ({"A": 1}, ["A"]),
])
def test_a_row_from_counts_is_its_own_mirror_image(counts, row):
    found = layout.palindrome(counts)
    assert found == row and found == found[::-1]
    assert {name: found.count(name) for name in counts} == counts


@pytest.mark.parametrize("counts", [{"A": 3, "B": 1}, {"B": 1, "A": 3}])
def test_two_odd_counts_cannot_share_a_row(counts):
    with pytest.raises(layout.RouteError, match="A, B|B, A"):
        layout.palindrome(counts)


def test_a_design_file_on_the_command_line_is_a_design(tmp_path):
    with pytest.raises(layout.RouteError, match="design file .*none.toml does not exist"):
        layout.main([str(tmp_path / "none.toml")])


def test_the_tracking_boosters_take_one_replica_unit_between_each_pair_of_booster_units(tmp_path):
    sizes = tomllib.loads(layout.DESIGN.read_text())["devices"]
    sizes["P_NBR"] = dict(sizes["P_NBR"], ng=4, w=2 * sizes["P_NBR"]["w"])
    with pytest.raises(layout.RouteError, match="P_NB has 1 units and P_NBR 2"):
        layout.track("fc_ota_track", sizes, tmp_path)
    assert not any(tmp_path.iterdir())


def test_the_tracking_boosters_lie_in_their_own_part_and_not_in_bias_p(ota):
    text = ota.spice.read_text()
    parts = {line.split()[1]: line for line in text.splitlines() if line.startswith(".subckt fc_ota_")}
    print(sorted(parts))
    assert "fc_ota_track" in parts
    assert all(net in parts["fc_ota_track"].split() for net in ("FP", "FN", "GP", "GN", "VREF", "VBNC", "VBT"))
    assert not {"FP", "FN", "GP", "GN", "VREF"} & set(parts["fc_ota_bias_p"].split())
