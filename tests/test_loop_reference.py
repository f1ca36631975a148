"""Loop bench against an open-loop run held through 1 TH, at tt."""

import pytest

from conftest import ROOT, patched_copy
from putra import bench

LOOP = "benches/loop.sp"
REFERENCE = "tests/cases/loop_open.sp"
GOOD = {"dc_gain_db": 66.0, "ugf_mhz": 150.0, "pm_deg": 70.0}


def run_pair(folder, copy=ROOT):
    """Loop bench and reference from one copy of the project, at tt, 27 C, 1.2 V."""
    found = {}
    for path in (LOOP, REFERENCE):
        log = bench.run(folder / path.replace("/", "_"), (copy / path).read_text())
        found[path] = bench.figures(log, bench.LOOP_FIGURES)
    return found[LOOP], found[REFERENCE]


def moved(name, value):
    return dict(GOOD, **{name: value})


@pytest.mark.parametrize("name, value, misses", [
    ("dc_gain_db", 66.99, 0), ("dc_gain_db", 67.01, 1), ("dc_gain_db", 65.01, 0), ("dc_gain_db", 64.99, 1),
    ("ugf_mhz", 164.9, 0), ("ugf_mhz", 165.1, 1), ("ugf_mhz", 135.1, 0), ("ugf_mhz", 134.9, 1),
    ("pm_deg", 72.99, 0), ("pm_deg", 73.01, 1), ("pm_deg", 67.01, 0), ("pm_deg", 66.99, 1)])
def test_tolerances_in_both_directions(name, value, misses):
    found = bench.compare_loop(moved(name, value), GOOD)
    print(f"{name} {value} against {GOOD[name]}: {found or 'agrees'}")
    assert len(found) == misses


@pytest.mark.parametrize("name, value, misses", [("ugf_mhz", 136.3, 1), ("ugf_mhz", 136.4, 0), ("pm_deg", 73.01, 1),
                                                 ("dc_gain_db", 67.01, 1)])
def test_reference_and_bench_swapped(name, value, misses):
    """The UGF is judged relative to the reference, so its limit moves when the two swap."""
    assert len(bench.compare_loop(GOOD, moved(name, value))) == misses


def test_missing_or_garbled_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.compare_loop({"dc_gain_db": 66.0, "ugf_mhz": 150.0}, GOOD)
    with pytest.raises(bench.BenchError):
        bench.compare_loop(GOOD, moved("pm_deg", "70"))
    with pytest.raises(bench.BenchError):
        bench.compare_loop(GOOD, moved("ugf_mhz", 0.0))


def test_figures_from_a_log():
    log = "noise\ndc_gain_db          =  6.635732e+01\nugf_mhz = 155.2\npm_deg = 70.4\n"
    assert bench.figures(log, bench.LOOP_FIGURES) == {"dc_gain_db": 66.35732, "ugf_mhz": 155.2, "pm_deg": 70.4}
    with pytest.raises(bench.BenchError, match="prints no pm_deg"):
        bench.figures("ugf_mhz = 1\ndc_gain_db = 2\n", bench.LOOP_FIGURES)
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.figures(log.replace("155.2", "1.5x2"), bench.LOOP_FIGURES)
    with pytest.raises(bench.BenchError, match="twice"):
        bench.figures(log + "pm_deg = 70.4\n", bench.LOOP_FIGURES)


def test_loop_bench_agrees_with_open_loop_reference(tmp_path):
    loop, reference = run_pair(tmp_path)
    print(f"loop bench {loop}\nreference  {reference}")
    assert bench.compare_loop(loop, reference) == []


@pytest.mark.parametrize("patch, refusal", [("loop_one_leg.patch", None), ("loop_open_unloaded.patch", None),
                                            ("loop_swapped_probe.patch", "ugf_hz  when")])
def test_planted_bench_bug_fails_the_comparison(tmp_path, patch, refusal):
    copy = patched_copy(tmp_path / "copy", (LOOP, REFERENCE), patch)
    if refusal:
        with pytest.raises(bench.BenchError, match=refusal):
            run_pair(tmp_path, copy)
        print(f"{patch}: the loop gain never crosses unity, so the bench fails")
        return
    loop, reference = run_pair(tmp_path, copy)
    misses = bench.compare_loop(loop, reference)
    print(f"{patch}: {misses}")
    assert misses
