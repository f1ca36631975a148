"""The own extraction's comparison with signoff's, net by net."""

import pytest

from putra import pex_compare
from putra.pex_compare import CompareError, base, capacitors, hand_rows, loop_rows, tool_rows

MAGIC = """.subckt fc_ota VDD VSS INP INN OUTP OUTN VCM IBIAS
C0 OUTP__a_1_2t3 VSS 10f
C1 OUTP OUTN__label4xt1 2f
C2 OUTN VSS__label1xt2 12f
C3 OUTP OUTP__a_1_2t3 5f
C4 FP__a_3 VSS 4f
C5 FN VSS 4f
.ends
"""
OWN = """.SUBCKT fc_ota VDD VSS INP INN OUTP OUTN VCM IBIAS
Cext_1 OUTP.$1.Metal2 VSS 0.009p
Cext_2 OUTP OUTN.P1.Metal3 1.5f
Cext_3 OUTN VSS 11f
Cext_4 OUTN.$2.Metal1 OUTN 7f
Cext_5 \\$I29 FP 1f
+
Cext_6 FP VSS 3f
Cext_7 FN VSS 3.5f
.ENDS
"""
PAIRS = (("OUTP", "OUTN"), ("FP", "FN"))


def test_the_net_of_each_tool_s_node():
    assert base("OUTP__a_1_2t3") == "OUTP"
    assert base("fp__a_n7654_47250t57") == "FP"
    assert base("OUTP.$1.Metal2") == "OUTP"
    assert base("\\$I29") == "$I29"
    assert base("VDD.P1.pSD") == "VDD"


def test_sums_match_a_hand_calculation():
    magic = capacitors(MAGIC, "magic")
    own = capacitors(OWN, "own")
    print(magic, own)

    # A net's own pieces are left out, and 0.009p is 9 fF
    assert magic[("OUTN", "OUTP")] == pytest.approx(2.0)
    assert magic[("OUTP", "VSS")] == pytest.approx(10.0)
    assert ("OUTP", "OUTP") not in magic
    assert own[("OUTP", "VSS")] == pytest.approx(9.0)
    assert own[("$I29", "FP")] == pytest.approx(1.0)
    rows = {(row["net"], row["kind"]): row for row in tool_rows(magic, own, PAIRS)}
    assert rows[("OUTP", "total")]["magic"] == pytest.approx(12.0)
    assert rows[("OUTP", "total")]["own"] == pytest.approx(10.5)
    assert rows[("OUTN", "ground")]["ratio"] == pytest.approx(11.0 / 12.0)
    assert rows[("FP", "total")]["own"] == pytest.approx(4.0)


@pytest.mark.parametrize("own, holds", [(12.0, True), (12.01, False), (8.0, True), (7.99, False)])
def test_the_tool_limit_each_way(own, holds):
    magic = {("A", "VSS"): 10.0, ("B", "VSS"): 10.0}
    rows = tool_rows(magic, {("A", "VSS"): own, ("B", "VSS"): own}, [("A", "B")])
    assert [row["holds"] for row in rows] == [holds] * 4


@pytest.mark.parametrize("first, second", [(10.0, 12.0), (12.0, 10.0)])
def test_the_pair_mismatch_in_both_orders(first, second):
    between = {("A", "VSS"): first, ("B", "VSS"): second}
    rows = tool_rows(between, between, [("A", "B")])
    assert [row["magic_mismatch"] for row in rows] == pytest.approx([2.0 / 12.0] * 4)


@pytest.mark.parametrize("hand, value, holds", [(1.0, 1.5, True), (1.0, 1.51, False), (1.0, 0.49, False),
                                                (10.0, 12.0, True), (10.0, 12.01, False), (10.0, 7.99, False)])
def test_partner_coupling_against_the_hand_value(hand, value, holds):
    between = {("A", "B"): value}
    rows = hand_rows(between, between, {("A", "B"): hand}, [("A", "B")])
    assert [row["holds"] for row in rows] == [holds, holds]


def test_a_missing_net_fails():
    magic = capacitors(MAGIC, "magic")
    with pytest.raises(CompareError, match="net GP"):
        tool_rows(magic, magic, [("GP", "GN")])
    with pytest.raises(CompareError, match="no hand value"):
        hand_rows(magic, magic, {}, PAIRS)


@pytest.mark.parametrize("text, reason", [("", "no capacitor"), (".subckt x\nR1 A B 1\n.ends\n", "no capacitor"),
                                          ("C1 A B\n", "two nodes and a value"), ("C1 A B 1q\n", "not a capacitance"),
                                          ("C1 A B -1f\n", "negative")])
def test_garbled_netlists_fail(text, reason):
    with pytest.raises(CompareError, match=reason):
        capacitors(text, "garbled")


def test_loop_rows_name_each_miss():
    point = ("ss", 85, 1.08)
    magic = {"dc_gain_db": 63.0, "ugf_mhz": 120.0, "pm_deg": 66.0}
    own = {"dc_gain_db": 61.9, "ugf_mhz": 120.0, "pm_deg": 66.0}
    [row] = loop_rows({("magic", point): magic, ("own", point): own}, [point])
    assert row["misses"] == ["gain differs by -1.10 dB"]


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(CompareError, match="no input"):
        pex_compare.main(["--magic", str(tmp_path / "none.spice")])


def test_misses_are_matched_with_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nputra:extract:INP_ground   the inputs' ground\nputra:budget:x  other\n"
                       "putra:extract:loop_ff   stale\n")
    keys = pex_compare.listed(pending)
    assert keys == {"putra:extract:INP_ground": "the inputs' ground", "putra:extract:loop_ff": "stale"}
    tools = [{"net": "INP", "kind": "ground", "holds": False}, {"net": "INN", "kind": "ground", "holds": False},
             {"net": "OUTP", "kind": "total", "holds": True}]
    hands = [{"pair": "GP, GN", "tool": "own", "holds": False}, {"pair": "GP, GN", "tool": "magic", "holds": False},
             {"pair": "FP, FN", "tool": "own", "holds": True}]
    loops = [{"point": ("ss", 85, 1.08), "misses": []}]
    misses = pex_compare.keys_of_misses(tools, hands, loops)
    assert misses == ["putra:extract:INP_ground", "putra:extract:INN_ground", "putra:extract:GP_GN_coupling"]
    new, stale = pex_compare.unlisted(misses, keys)
    assert new == ["putra:extract:GP_GN_coupling", "putra:extract:INN_ground"]
    assert stale == ["putra:extract:loop_ff"]


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(CompareError, match="no pending list"):
        pex_compare.listed(tmp_path / "pending")


def test_magic_s_sidewall_rule_is_read(tmp_path):
    tech = tmp_path / "extract.tech"
    tech.write_text("# metal2\n defaultsidewall    allm2 metal2 40.981 -0.033\n defaultsidewall allm2 metal2 45 0\n")
    assert pex_compare.magic_sidewall(tech, "metal2") == (40.981, -0.033)

    # Hand value of the rule at 0.2 um over 100 um: 40.981 / 0.167 aF/um is 24.5 fF
    coefficient, offset = pex_compare.magic_sidewall(tech, "metal2")
    assert coefficient / (0.2 + offset) * 100 / 1000 == pytest.approx(24.54, abs=0.01)


@pytest.mark.parametrize("text, reason", [("", "no sidewall rule"), (" defaultsidewall allm2 metal2 x -0.033\n", "not numeric")])
def test_a_missing_sidewall_rule_fails(tmp_path, text, reason):
    tech = tmp_path / "extract.tech"
    tech.write_text(text)
    with pytest.raises(CompareError, match=reason):
        pex_compare.magic_sidewall(tech, "metal2")
    with pytest.raises(CompareError, match="no Magic"):
        pex_compare.magic_sidewall(tmp_path / "none.tech", "metal2")


@pytest.mark.parametrize("first, second, holds", [(10.0, 8.0, True), (8.0, 10.0, True), (10.0, 7.99, False),
                                                  (7.99, 10.0, False)])
def test_the_pair_mismatch_limit_in_both_orders(first, second, holds):
    between = {("A", "VSS"): first, ("B", "VSS"): second}
    rows = tool_rows(between, between, [("A", "B")])
    assert [row["holds"] for row in rows] == [holds] * 4
