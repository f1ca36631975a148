"""Noise and CMFB benches against the sizing relation and a loop broken at the sense node."""

import re

import pytest

from conftest import ROOT, patched_copy
from putra import bench

NOISE_POINT = ("tt", 85, 1.08)


def relation_noise(point):
    """The input-noise relation's hand value at one point, from the committed sizing report."""
    corner, temp, vdd = point
    report = (ROOT / "doc" / "sizing.md").read_text()
    section = report[report.index("### Input noise"):]
    found = re.search(rf"^\| {corner} {temp} C {vdd:.2f} V \| ([0-9.]+) nV/rtHz \|", section, re.M)
    if not found:
        raise bench.BenchError(f"the sizing report has no input noise at {point}")
    return float(found.group(1))


@pytest.mark.parametrize("ratio, misses", [(0.99, 1), (1.01, 0), (1.99, 0), (2.01, 1)])
def test_noise_window_edges(ratio, misses):
    assert len(bench.compare_noise(7.0 * ratio, 7.0)) == misses


def test_noise_refuses_garbled_values():
    for values in ((0.0, 7.0), (7.0, -1.0), ("7", 7.0), (7.0, None)):
        with pytest.raises(bench.BenchError):
            bench.compare_noise(*values)


def test_noise_bench_against_the_thermal_relation(tmp_path):
    """The relation counts channel thermal noise with gamma 2/3 alone. The kit's PSP models give more
    thermal noise, and flicker noise adds at 1 MHz, so the bench may read up to twice the relation but
    never less; a factor of 2 either way falls outside."""
    log = bench.run(tmp_path / "noise", (ROOT / "benches" / "noise.sp").read_text(), *NOISE_POINT)
    measured = bench.figures(log, ("vn_1mhz_nv",))["vn_1mhz_nv"]
    hand = relation_noise(NOISE_POINT)
    print(f"noise bench {measured:.2f} nV/rtHz, relation {hand:.2f} nV/rtHz, ratio {measured / hand:.3f}")
    assert bench.compare_noise(measured, hand) == []


def test_relation_lookup_fails_for_a_missing_point():
    with pytest.raises(bench.BenchError, match="no input noise"):
        relation_noise(("tt", 27, 1.2))


def test_sense_brought_out_refuses_another_schematic():
    with pytest.raises(bench.BenchError):
        bench.sense_brought_out(".subckt other A B\n.ends other\n")
    text = bench.sense_brought_out((ROOT / "cells" / "fc_ota.spice").read_text())
    assert ".subckt fc_ota_sense VDD VSS INP INN OUTP OUTN VCM IBIAS SENSE SENSEG" in text
    assert "XMN_CM_A CMA SENSEG " in text and text.count("SENSEG") == 2


def cmfb_pair(folder, decks=ROOT):
    """The cmfb bench and the loop broken at the sense node, at tt, 27 C, 1.2 V."""
    schematic = folder / "fc_ota_sense.spice"
    folder.mkdir(parents=True, exist_ok=True)
    schematic.write_text(bench.sense_brought_out((ROOT / "cells" / "fc_ota.spice").read_text()))
    log = bench.run(folder / "cmfb", (decks / "benches" / "cmfb.sp").read_text())
    found = bench.figures(log, bench.LOOP_FIGURES)
    text = (decks / "tests" / "cases" / "cmfb_open.sp").read_text()
    reference = bench.figures(bench.run(folder / "open", text, schematic=schematic), bench.LOOP_FIGURES)
    return found, reference


def test_cmfb_bench_agrees_with_the_broken_loop(tmp_path):
    found, reference = cmfb_pair(tmp_path)
    misses = bench.compare_loop(found, reference)
    print(f"cmfb bench {found}\nreference  {reference}\n{misses or 'agrees'}")
    assert misses == []


def test_cmfb_plan_form_fails_the_comparison(tmp_path):
    """H / (1 - H) from VCM to the output common mode, as first planned, misses in gain and phase."""
    copy = patched_copy(tmp_path / "copy", ("benches/cmfb.sp", "tests/cases/cmfb_open.sp"), "cmfb_plan_form.patch")
    try:
        found, reference = cmfb_pair(tmp_path / "runs", copy)
    except bench.BenchError as error:
        print(f"the plan's form gives no figures: {str(error).splitlines()[0]}")
        return
    misses = bench.compare_loop(found, reference)
    print(f"plan form {found}\nreference {reference}\n{misses}")
    assert misses
