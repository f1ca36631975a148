"""Cascode mirror generator."""

import re

import pytest

from putra.kit import KitError
from putra.primitives.cascode_mirror import GALLERY, cascode_mirror, mirrored_order, plan, subcircuit
from putra.primitives.floorplan import FloorplanError


def centre(order, group):
    places = [index for index, name in enumerate(order) if name == group]
    return sum(places) / len(places)


@pytest.mark.parametrize("counts", [(1, 1), (1, 2), (1, 3), (2, 3), (1, 2, 2), (2, 12), (3, 5)])
def test_every_group_shares_the_middle(counts):
    groups = ["R"] + [f"O{index}" for index in range(1, len(counts))]
    order = mirrored_order(groups, list(counts))
    print(counts, " ".join(order))
    assert order == order[::-1]
    middle = (len(order) - 1) / 2
    assert all(centre(order, group) == middle for group in groups)
    ratios = [order.count(group) / order.count("R") for group in groups]
    assert ratios == pytest.approx([count / counts[0] for count in counts])


def test_reference_and_outputs_alternate():
    assert mirrored_order(["R", "O1"], [1, 2]) == ["O1", "R", "O1"]
    assert mirrored_order(["R", "O1"], [1, 1]) == ["R", "O1", "O1", "R"]


@pytest.mark.parametrize("counts", [(0, 2), (1,)])
def test_bad_ratios_refused(counts):
    with pytest.raises(FloorplanError):
        if len(counts) < 2:
            plan("nmos", 4, 1, 4, 0.5, counts)
        else:
            mirrored_order(["R", "O1"], list(counts))


@pytest.mark.parametrize("arguments", [dict(w=0.5), dict(cascode_w=0.5), dict(l=0.125), dict(dummies=0),
                                       dict(kind="nfet")])
def test_bad_sizes_refused(arguments):
    values = dict(kind="nmos", w=4, l=1.0, cascode_w=4, cascode_l=0.5, ratio=(1, 2))
    values.update(arguments)
    with pytest.raises(FloorplanError):
        plan(**values)


def test_rows_end_in_dummies():
    order = plan("pmos", 5, 1.0, 5, 0.5, (1, 3))["order"]
    assert order[0] == order[-1] == "dummy" and "dummy" not in order[1:-1]


def test_subcircuit_counts_units():
    floorplan = plan("nmos", 4, 2.0, 4, 0.5, (1, 2))
    text, ports = subcircuit("cm", "nmos", 4, 2.0, 4, 0.5, floorplan)
    print(text)
    assert ports == ["DR", "DO1", "G", "VBC", "S"]
    assert "XMR XR G S S sg13_lv_nmos w=4u l=2u ng=2" in text
    assert "XMCO1 DO1 VBC XO1 S sg13_lv_nmos w=8u l=0.5u ng=4" in text
    assert " m=" not in text


def test_wrong_kit_writes_nothing(tmp_path):
    with pytest.raises(KitError):
        cascode_mirror("cm", kit="nokit", build=tmp_path, **GALLERY["cm_n_1_2"])
    assert not any(tmp_path.rglob("*"))


def test_draws_cell(tmp_path):
    print("drawing a 1:2 NMOS mirror in KLayout")
    cell = cascode_mirror("cm_small", build=tmp_path, **GALLERY["cm_n_1_2"])
    pins = {line.split()[0] for line in cell.pins.read_text().splitlines()}
    assert pins == {"DR", "DO1", "G", "VBC", "S"}
    assert ".subckt cm_small DR DO1 G VBC S" in cell.spice.read_text()


@pytest.mark.parametrize("arguments, reason", [
    (dict(ratio=(1, 2.0)), "ratio (1, 2.0) entry 2.0 must be a whole number"),
    (dict(ratio=(1, 0)), "entry 0 must be a whole number of 1 or more"),
    (dict(ratio=3), "ratio 3 must give a reference"),
    (dict(dummies=1.0), "dummies at each row end 1.0"),
    (dict(w="4"), "mirror width '4' is not a size"),
    (dict(cascode_w=float("inf")), "cascode width inf is not a size"),
])
def test_refusals_name_the_value_as_given(arguments, reason):
    values = dict(kind="nmos", w=4, l=1.0, cascode_w=4, cascode_l=0.5, ratio=(1, 2))
    values.update(arguments)
    with pytest.raises(FloorplanError, match=re.escape(reason)):
        plan(**values)
