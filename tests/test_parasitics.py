"""Sums of the extracted capacitance against the parasitic budget."""

import pytest

from putra import parasitics
from putra.parasitics import ParasiticError, loads, read, verdicts

CASES = __import__("pathlib").Path(__file__).with_name("cases")
SMALL = CASES / "parasitics_small.spice"


def test_sums_match_a_hand_calculation():
    table = loads(read(SMALL))
    print(table)

    # OUTP: 2 + 1 fF to OUTN, written in both orders, and 10 fF to VSS
    assert table["OUTP"] == pytest.approx({"partner": 3.0, "others": 10.0, "load": 16.0})
    assert table["OUTN"] == pytest.approx({"partner": 3.0, "others": 12.0, "load": 18.0})

    # FP: 0.5 fF to FN, 20 fF to VSS and 1 fF to GP; GP: 5 fF to VSS and 1 fF to FP
    assert table["FP"] == pytest.approx({"partner": 0.5, "others": 21.0, "load": 22.0})
    assert table["GP"] == pytest.approx({"partner": 0.0, "others": 6.0, "load": 6.0})


def test_nodes_of_a_resistive_extraction_sum_into_their_nets(tmp_path):
    path = tmp_path / "rc.spice"
    path.write_text(".subckt fc_ota OUTP OUTN\n"
                    "R0 OUTP OUTP__a_1_2t3 10\n"
                    "C0 OUTP__a_1_2t3 OUTN__a_5_6t7 1f\n"
                    "C1 OUTP OUTN 2f\n"
                    "C2 OUTP__a_1_2t3 VSS 4f\n"
                    "C3 OUTN__a_5_6t7 VSS 5f\n"
                    ".ends fc_ota\n")
    table = loads(read(path), pairs=[("OUTP", "OUTN")])

    # By hand: 1 + 2 fF between the outputs, counted twice, and 4 or 5 fF to VSS
    assert table["OUTP"] == pytest.approx({"partner": 3.0, "others": 4.0, "load": 10.0})
    assert table["OUTN"] == pytest.approx({"partner": 3.0, "others": 5.0, "load": 11.0})


def rows_of(table, budgets):
    return {row["net"]: row for row in verdicts(table, budgets)}


def test_a_load_just_over_its_budget_is_over():
    table = loads(read(SMALL), pairs=[("OUTP", "OUTN")])
    rows = rows_of(table, {("OUTP", "OUTN"): 16.0})
    assert not rows["OUTP"]["over"] and rows["OUTN"]["over"]
    rows = rows_of(table, {("OUTP", "OUTN"): 15.99})
    assert rows["OUTP"]["over"]


@pytest.mark.parametrize("first, second, unbalanced", [(100.0, 98.0, False), (98.0, 100.0, False),
                                                      (100.0, 97.9, True), (97.9, 100.0, True)])
def test_mismatch_is_judged_in_both_orders(first, second, unbalanced):
    table = {"A": {"partner": 0.0, "others": first, "load": first},
             "B": {"partner": 0.0, "others": second, "load": second}}
    rows = rows_of(table, {("A", "B"): 200.0})
    print(rows["A"]["mismatch"])
    assert rows["A"]["unbalanced"] is unbalanced and rows["B"]["unbalanced"] is unbalanced


@pytest.mark.parametrize("text, reason", [
    (".subckt fc_ota A B\nC0 A B 1q\n.ends\n", "not a capacitance"),
    (".subckt fc_ota A B\nC0 A B\n.ends\n", "two nets and a value"),
    (".subckt fc_ota A B\nC0 A B -1f\n.ends\n", "negative"),
    (".subckt fc_ota A B\nX0 A B VSS VSS sg13_lv_nmos\n.ends\n", "no capacitor"),
    ("", "no capacitor"),
])
def test_garbled_extractions_fail(tmp_path, text, reason):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(ParasiticError, match=reason):
        read(path)


def test_missing_file_and_missing_net_fail(tmp_path):
    with pytest.raises(ParasiticError, match="does not exist"):
        read(tmp_path / "none.spice")
    with pytest.raises(ParasiticError, match="net TAIL"):
        loads(read(SMALL), pairs=[("TAIL", "OUTP")])


def test_report_names_the_run_and_every_net():
    table = loads(read(SMALL))
    results = [("none (the schematic)", ("ff", 85, 1.08), {"dc_gain_db": 64.3, "ugf_mhz": 138.0, "pm_deg": 69.3})]
    text = parasitics.report(verdicts(table), results, "tests/cases/parasitics_small.spice", "abc1234", 1.0)
    print(text)
    assert "commit abc1234" in text
    for net in ("OUTP", "OUTN", "FP", "FN", "GP", "GN"):
        assert f"| {net} |" in text
    assert "| OUTN | 3.0 | 12.0 | 18.0 | 90 | within | 11.1 % (over 2 %) |" in text
