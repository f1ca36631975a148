"""Supply and ground drops of an extracted netlist, and the rules of the shared supply."""

from pathlib import Path

import pytest

from putra import drops
from putra.drops import DropError, Point, judge, read_devices, read_voltages, roles, shared, source_drops, worst_rows

CASES = Path(__file__).with_name("cases")
SCHEMATIC = (CASES / "drops_schematic.spice").read_text()
EXTRACTED = (CASES / "drops_extracted.spice").read_text()

# Node voltages of the extracted case at 1.2 V, written by hand: 5 mV above the diode, 12 and 14 mV
# above the copies and 3 mV under the sink
VOLTS = {"xdut.vdd__a_1": 1.195, "xdut.vdd__a_2": 1.188, "xdut.vdd__a_3": 1.186, "xdut.vss__a_1": 0.003,
         "xdut.out__a_1": 0.6, "xdut.ref": 0.7, "xdut.gate": 0.5}


def test_the_base_net_of_an_extracted_node():
    assert drops.base("VDD__label0xt12") == "VDD"
    assert drops.base("fp__a_1_2t3") == "FP"
    assert drops.base("REF") == "REF"


def test_drops_by_role_with_drain_and_source_swapped():
    found = source_drops(EXTRACTED, SCHEMATIC, Point(VOLTS, 1.2))
    print(found)
    assert found["P_REF"] == pytest.approx([5.0])
    assert sorted(found["P_OUT"]) == pytest.approx([12.0, 14.0])
    assert found["N_SINK"] == pytest.approx([3.0])
    assert found["N_GB"] == pytest.approx([0.0])


def test_the_relations_of_the_case():
    assert shared(SCHEMATIC) == [("N_GB", "N_SINK", "booster"), ("N_SINK", "N_GB", "booster"),
                                 ("P_REF", "P_OUT", "mirror")]


def test_a_cascode_bias_diode_sets_the_device_under_its_cascode():
    text = ("XMN_BIAS B B VSS VSS sg13_lv_nmos\nXMN_CAS OUT B X VSS sg13_lv_nmos\n"
            "XMN_SINK X G VSS VSS sg13_lv_nmos\nXMN_GREF G G VSS VSS sg13_lv_nmos\n")
    assert ("N_BIAS", "N_SINK", "cascode") in shared(text)
    assert ("N_GREF", "N_SINK", "mirror") in shared(text)


@pytest.mark.parametrize("value, holds", [(10.0, True), (10.01, False)])
def test_the_port_limit(value, holds):
    rows = judge({"P_A": [1.0, value]}, [])
    assert rows == [("port", "P_A", "", value, holds)]


@pytest.mark.parametrize("setter, follower, holds", [(3.0, 5.0, True), (5.0, 3.0, True), (3.0, 5.01, False),
                                                     (5.01, 3.0, False)])
def test_the_shared_limit_in_both_orders(setter, follower, holds):
    rows = judge({"P_A": [setter], "P_B": [follower]}, [("P_A", "P_B", "mirror")])
    assert rows[-1][0] == "mirror" and rows[-1][4] is holds
    assert rows[-1][3] == pytest.approx(abs(setter - follower))


def test_the_shared_rule_takes_the_worst_pair_of_units():
    rows = judge({"P_A": [3.0, 4.0], "P_B": [1.5, 6.5]}, [("P_A", "P_B", "mirror")])
    assert rows[-1][3] == pytest.approx(3.5)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_worst_point_is_kept_in_either_order(order):
    values = {1: 4.0, 2: 7.0}
    found = {("tt", 27, 1.2 + index): [("port", "P_A", "", values[index], True)] for index in order}
    [(row, point)] = worst_rows(found)
    assert row[3] == 7.0 and point == ("tt", 27, 3.2)


def test_points_with_other_rows_fail():
    with pytest.raises(DropError, match="differ"):
        worst_rows({"a": [("port", "P_A", "", 1.0, True)], "b": [("port", "P_B", "", 1.0, True)]})
    with pytest.raises(DropError, match="no point"):
        worst_rows({})


def test_a_relation_without_a_drop_fails():
    with pytest.raises(DropError, match="P_B"):
        judge({"P_A": [1.0]}, [("P_A", "P_B", "mirror")])


@pytest.mark.parametrize("text, reason", [
    ("", "no sg13_lv MOS"),
    ("R0 A B 1\n", "no sg13_lv MOS"),
    ("X0 A B sg13_lv_nmos w=1u l=1u\n", "needs drain, gate, source and body"),
])
def test_garbled_netlists_fail(text, reason):
    with pytest.raises(DropError, match=reason):
        read_devices(text, "case")


def test_an_extracted_device_with_no_role_fails():
    text = EXTRACTED + "X9 REF OUTP VDD VDD sg13_lv_pmos w=2u l=1u\n"
    with pytest.raises(DropError, match="X9"):
        source_drops(text, SCHEMATIC, Point(VOLTS, 1.2))


def test_two_roles_that_look_alike_fail():
    text = "XMN_A D G VSS VSS sg13_lv_nmos\nXMN_B VSS G D VSS sg13_lv_nmos\n"
    with pytest.raises(DropError, match="N_A and N_B"):
        roles(text)


@pytest.mark.parametrize("text, reason", [("", "no node voltage"), ("xdut.ref = 0.7e\n", "not a number"),
                                          ("Index time\n", "no node voltage")])
def test_garbled_voltages_fail(text, reason):
    with pytest.raises(DropError, match=reason):
        read_voltages(text)


def test_a_missing_node_voltage_fails():
    volts = dict(VOLTS)
    del volts["xdut.vdd__a_2"]
    with pytest.raises(DropError, match="VDD__a_2"):
        source_drops(EXTRACTED, SCHEMATIC, Point(volts, 1.2))


@pytest.mark.parametrize("text", ["tt,27", "xx,27,1.2", "tt,warm,1.2", "tt,27,1.2,4"])
def test_garbled_points_fail(text):
    with pytest.raises(DropError, match="CORNER,TEMP,VDD"):
        drops.parse_point(text)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(DropError, match="no netlist"):
        drops.main(["--netlist", str(tmp_path / "none.spice"), "--point", "tt,27,1.2"])


def test_drops_match_resistance_times_current(tmp_path):
    """ngspice's operating point of the case against Ohm's law on its own resistors."""
    (tmp_path / "extracted.spice").write_text(EXTRACTED)
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    volts = drops.operating_point(tmp_path / "extracted.spice", "tt", 27, 1.2, tmp_path / "run")
    found = source_drops(EXTRACTED, SCHEMATIC, Point(volts, 1.2))
    print(found)

    # The diode's current is that of the 1 kOhm reference resistor, and it crosses 100 Ohm
    reference_ma = volts["xdut.ref"] / 1e3 * 1e3
    assert found["P_REF"][0] == pytest.approx(100 * reference_ma, rel=1e-2)

    # The sink carries both copies' currents, each read from its own 200 Ohm, across 50 Ohm
    copies_ma = sum(drop / 200 for drop in found["P_OUT"])
    assert found["N_SINK"][0] == pytest.approx(50 * copies_ma, rel=1e-2)
