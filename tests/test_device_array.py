"""Device rows generator."""

import pytest

from putra.kit import KitError
from putra.primitives.device_array import GALLERY, device_array, plan, subcircuit
from putra.primitives.floorplan import FloorplanError

SMALL = GALLERY["da_n_small"]


def arguments(**changes):
    values = {key: value for key, value in SMALL.items()}
    values.update(changes)
    return values


def devices(**changes):
    table = {name: dict(values) for name, values in SMALL["devices"].items()}
    for name, change in changes.items():
        table[name].update(change)
    return table


# Floorplan

def test_rows_end_in_dummies_the_size_of_their_end_units():
    floorplan = plan(**SMALL)
    for row in floorplan["rows"]:
        print(" ".join(f"{role}:{device}" for role, device in row))
        assert row[0] == ("dummy", row[1][1]) and row[-1] == ("dummy", row[-2][1])


def test_right_straps_mirror_the_left_with_partners_swapped():
    straps = plan(**SMALL)["straps"]
    print(straps)
    for left, right in zip(straps["left"], straps["right"]):
        assert {left, right} in ({"DA", "DB"}, {"GA", "GB"}) or left == right


@pytest.mark.parametrize("change, reason", [
    (dict(kind="bjt"), "neither pmos nor nmos"),
    (dict(dummies=0), "dummies at each row end 0"),
    (dict(rows=[]), "at least one unit"),
    (dict(rows=[["A", "B", "B", "A"], []]), "at least one unit"),
    (dict(rows=[["A", "B", "B", "C"], ["R", "R"]]), "not a device"),
    (dict(rows=[["A", "B", "B"], ["R", "R"]]), "A has 2 units, the rows place 1"),
    (dict(rows=[["A", "A", "B", "B", "A"], ["R", "R"]]), "A has 2 units, the rows place 3"),
    (dict(devices=devices(A=dict(w=0.58))), "A width 0.58 um must be 0.6 um or more"),
    (dict(devices=devices(A=dict(l=0.12))), "length"),
    (dict(devices=devices(A=dict(w=2.005))), "A width 2.005 um must be a multiple of 10 nm"),
    (dict(devices={**devices(), "A": dict(w=2.0, l=1.0, d="DA", g="GA", units=2)}), "exactly the keys"),
    (dict(partners=(("DA", "DC"),)), "no partner net DC"),
])
def test_bad_plans_are_refused(change, reason):
    print(f"planning with {change}")
    with pytest.raises(FloorplanError, match=reason):
        plan(**arguments(**change))


def test_least_finger_and_length_are_taken():
    plan(**arguments(devices=devices(A=dict(w=0.6, l=0.13), B=dict(w=0.6, l=0.13))))


def test_partner_nets_nest_about_the_others():
    nets = plan(**SMALL)["nets"]
    print(nets)
    partner = {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA"}
    for index, net in enumerate(nets):
        assert nets[len(nets) - 1 - index] == partner.get(net, nets[len(nets) - 1 - index])
        if net in partner:
            assert nets[len(nets) - 1 - index] == partner[net]


def test_subcircuit_sums_each_device_and_shorts_the_dummies():
    text, ports = subcircuit("da", "nmos", plan(**SMALL))
    print(text)
    assert ports == ["DA", "GA", "VSS", "GR", "GB", "DB"]
    assert "XMA DA GA VSS VSS sg13_lv_nmos w=4u l=1u ng=4" in text
    assert "XMR GR GR VSS VSS sg13_lv_nmos w=8u l=2u ng=4" in text
    assert "XMDUMMY1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=4" in text
    assert "XMDUMMY2 VSS VSS VSS VSS sg13_lv_nmos w=8u l=2u ng=4" in text


# Drawing

@pytest.fixture(scope="module")
def small(tmp_path_factory):
    print("drawing da_n_small")
    return device_array("da_n_small", build=tmp_path_factory.mktemp("da"), **SMALL)


def pins(cell):
    table = {}
    for line in cell.pins.read_text().splitlines():
        net, layer, x, y = line.split()
        table.setdefault(net, []).append((float(x), float(y)))
    return table


def test_partner_straps_are_mirror_images(small):
    table = pins(small)
    print(table)
    for first, second in (("DA", "DB"), ("GA", "GB")):
        assert sorted((-x, y) for x, y in table[first]) == sorted(table[second])
    for net in ("VSS", "GR"):
        assert sorted(-x for x, _ in table[net]) == sorted(x for x, _ in table[net])


def test_wrong_kit_writes_nothing(tmp_path):
    print("asking device_array for the kit nokit")
    with pytest.raises(KitError, match="nokit"):
        device_array("da", kit="nokit", build=tmp_path, **SMALL)
    assert not any(tmp_path.rglob("*"))


@pytest.mark.parametrize("stack, expected", [
    (["FP", "FN"], ["FP", None, "FN"]),
    (["FN", "FP"], ["FN", None, "FP"]),
    (["GP", "FP", "VSS", "FN", "GN"], ["GP", "FP", "VSS", "FN", "GN"]),
    (["GP", "GN", "FP"], ["GP", None, "GN", "FP"]),
])
def test_partner_buses_side_by_side_are_parted(stack, expected):
    from putra.primitives.device_array import spaced

    assert spaced(stack, [("GP", "GN"), ("FP", "FN")]) == expected
