"""Parasitic budget added to the schematic for the loop bench."""

import re

import pytest

from conftest import ROOT
from putra import bench, budget

SCHEMATIC = (ROOT / "cells" / "fc_ota.spice").read_text()


def added(text):
    body = text[text.index("* Parasitic budget"):text.index(".ends fc_ota")]
    return {match[0]: (match[1], match[2], float(match[3]))
            for match in re.findall(r"^(CB_\S+) (\S+) (\S+) ([0-9.]+)f$", body, re.M)}


def test_budget_to_ground():
    caps = added(budget.loaded(SCHEMATIC, 1.0))
    print(caps)
    assert caps["CB_OUTP"] == ("OUTP", "VSS", 90.0) and caps["CB_OUTN"] == ("OUTN", "VSS", 90.0)
    assert caps["CB_FP"] == ("FP", "VSS", 50.0) and caps["CB_GN"] == ("GN", "VSS", 20.0)
    assert not any(name.count("_") > 1 for name in caps)


def test_budget_between_the_pair_counts_twice():
    caps = added(budget.loaded(SCHEMATIC, 0.0))
    print(caps)
    assert caps == {"CB_OUTP_OUTN": ("OUTP", "OUTN", 45.0), "CB_FP_FN": ("FP", "FN", 25.0),
                    "CB_GP_GN": ("GP", "GN", 10.0)}


def test_budget_caps_sit_inside_the_block():
    text = budget.loaded(SCHEMATIC, 1.0)
    assert text.index("CB_FP ") < text.index(".ends fc_ota")
    assert text.count(".ends fc_ota") == 1


def test_budget_refuses_a_schematic_without_its_end():
    with pytest.raises(bench.BenchError):
        budget.loaded(SCHEMATIC.replace(".ends fc_ota", ".ends"), 1.0)


@pytest.mark.parametrize("margin, held", [(59.99, False), (60.0, True), (60.01, True)])
def test_phase_margin_verdict(margin, held):
    assert budget.holds({"pm_deg": margin}) == held


def test_phase_margin_verdict_needs_the_figure():
    with pytest.raises(KeyError):
        budget.holds({"ugf_mhz": 130.0})
