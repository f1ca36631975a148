"""Partner devices of mirror-image rows and mirrors split between parts, on devices made in the test."""

from fractions import Fraction

import klayout.db as db
import pytest

from putra.checks.layout import Device, Net
from putra.checks.partners import PartnerError, mirror_sets, references, split_mirrors, swap

DBU = Fraction(1, 1000)
LIMIT = Fraction(1, 1000)
PITCH = 1600
# Boxes 400 nm wide at x = index * PITCH mirror onto index 5 - index about x = 4.2 um
SPAN = 8400


CLUSTERS = {}


def net(name):
    return Net(name, CLUSTERS.setdefault(name, len(CLUSTERS) + 1), name)


def mos(gate, ends, index, y=0, height=1000):
    """One gate box at a column index, its area and first moments exact in dbu."""
    box = db.Box(index * PITCH, y, index * PITCH + 400, y + height)
    area = box.width() * box.height()
    return Device("NMOS", net(gate), tuple(net(end) for end in ends), box, 2 * area,
                  (3 * area * (box.left + box.right), 3 * area * (box.bottom + box.top)))


def side(gate, ends, indices, y=0):
    return [mos(gate, ends, index, y) for index in indices]


# Sets that mirror each other

@pytest.mark.parametrize("reverse", [False, True])
def test_partner_sets_mirror_each_other(reverse):
    devices = side("GA", ("S", "DA"), (1, 2)) + side("GB", ("S", "DB"), (3, 4))
    partners, alone = mirror_sets(devices[::-1] if reverse else devices, SPAN, DBU, LIMIT)

    # By hand: A's gates centre on x = 2.6 um and B's on 5.8 um, 3.2 um apart
    assert partners == [("DA/GA", "DB/GB", pytest.approx(3.2))]
    assert alone == 0


def test_common_centroid_sets_are_their_own_images():
    devices = side("GA", ("S", "DA"), (1, 4)) + side("GB", ("S", "DB"), (2, 3))
    assert mirror_sets(devices, SPAN, DBU, LIMIT) == ([], 2)


def test_a_set_without_a_mirror_image_fails():
    devices = side("GA", ("S", "DA"), (1, 2, 4)) + side("GB", ("S", "DB"), (3,))
    with pytest.raises(PartnerError, match=r"^the 3 gates on gate GA, ends DA/S \(first at x 1.800 y 0.500\) "
                                           r"have no mirror image on one set of devices$"):
        mirror_sets(devices, SPAN, DBU, LIMIT)


def test_a_mirror_image_that_no_swap_gives_fails():
    devices = side("GA", ("S", "DA"), (1, 2)) + side("GB", ("S", "GB"), (3, 4))
    with pytest.raises(PartnerError, match="which no net swap gives"):
        mirror_sets(devices, SPAN, DBU, LIMIT)


def test_swap_is_one_for_one():
    first = ("GA", frozenset({"S", "DA"}))
    assert swap(first, ("GB", frozenset({"S", "DB"}))) == {"GA": "GB", "DA": "DB", "S": "S"}
    assert swap(first, ("GB", frozenset({"S", "GB"}))) is None
    assert swap(first, ("GB", frozenset({"DB"}))) is None


def learned_rows(shift_b=0, row_b=2000):
    """A pair of sets that mirror each other teaches TA-TB; P and Q on R are each their own image."""
    devices = side("GA", ("DA", "TA"), (0,)) + side("GB", ("DB", "TB"), (5,))
    devices += side("R", ("S", "TA"), (1, 4), y=2000)
    devices += side("R", ("S", "TB"), (2, 3), y=row_b + shift_b)
    return devices


def test_partner_sets_on_their_own_images_share_a_centroid():
    partners, alone = mirror_sets(learned_rows(), SPAN, DBU, LIMIT)
    assert partners == [("DA/GA/TA", "DB/GB/TB", pytest.approx(8.0))]
    assert alone == 2


@pytest.mark.parametrize("shift, passed", [(1, True), (2, False), (-1, True), (-2, False)])
def test_partner_sets_on_their_own_images_limit(shift, passed):
    if passed:
        mirror_sets(learned_rows(shift), SPAN, DBU, LIMIT)
        return
    with pytest.raises(PartnerError, match=f"centroids lie {abs(shift)}.000 nm apart"):
        mirror_sets(learned_rows(shift), SPAN, DBU, LIMIT)


def test_partner_sets_on_their_own_images_in_other_rows_fail():
    with pytest.raises(PartnerError, match=r"gate R, ends S/TA and their partners on gate R, ends S/TB .* "
                                           r"centroids lie 2000.000 nm apart"):
        mirror_sets(learned_rows(row_b=4000), SPAN, DBU, LIMIT)


# References and split mirrors

def test_references_are_diodes_and_cascoded_diodes():
    diode = mos("VB", ("VDD", "VB"), 0)
    copy = mos("VB", ("VDD", "OUT"), 1)
    cascoded = mos("VBT", ("VDD", "TRC"), 2)
    cascode = mos("VBPC", ("TRC", "VBT"), 3)
    tail = mos("VBT", ("VDD", "TAIL"), 4)
    mirror = mos("CMA", ("VDD", "CMD"), 5)
    load = mos("CMA", ("VDD", "CMA"), 6)
    unnamed = Device("NMOS", Net(("net", 9), 9, ""), (net("VSS"), Net(("net", 9), 9, "")), db.Box(0, 0, 1, 1), 2, (0, 0))
    found = references([diode, copy, cascoded, cascode, tail, mirror, load, unnamed])
    assert found == [diode, cascoded, load]


@pytest.mark.parametrize("reverse", [False, True])
def test_split_mirrors_name_each_far_part_with_its_distance(reverse):
    home = ("bias", [mos("VB", ("VDD", "VB"), 0), mos("VB", ("VDD", "X"), 1)], [(0.0, 0.0), (2.0, 0.0)])
    near = ("near", [mos("VB", ("VDD", "OUTP"), 0), mos("VB", ("VDD", "OUTN"), 1)], [(3.0, 4.0), (3.0, 4.0)])
    far = ("far", [mos("VB", ("VDD", "Y"), 0)], [(6.0, 8.0)])
    parts = [home, near, far]
    found = split_mirrors(parts[::-1] if reverse else parts)

    # By hand: the reference sits at the origin, its copies at (3, 4) and (6, 8) um
    assert found == [("VB", "bias", "far", 1, pytest.approx(10.0)), ("VB", "bias", "near", 2, pytest.approx(5.0))]


def test_split_mirrors_leave_out_gates_without_a_reference():
    parts = [("a", [mos("GP", ("VSS", "X"), 0)], [(0.0, 0.0)]), ("b", [mos("GP", ("VSS", "Y"), 0)], [(9.0, 0.0)])]
    assert split_mirrors(parts) == []


@pytest.mark.xfail(strict=True, reason="listed miss (README, Own checks): a cell in which no set mirrors another "
                                       "teaches no partner nets, so two partner sets that are each their own mirror "
                                       "image in different rows go unjudged")
def test_partner_sets_apart_without_a_learned_pair_fail():
    devices = side("GA", ("S", "DA"), (1, 4)) + side("GB", ("S", "DB"), (2, 3), y=4000)
    with pytest.raises(PartnerError):
        mirror_sets(devices, SPAN, DBU, LIMIT)
