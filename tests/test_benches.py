"""Sign-off benches against the sizing they take their bias from."""

import re
import tomllib

import pytest

from conftest import ROOT
from putra import bench

DECKS = sorted(ROOT.glob("benches/*.sp")) + [ROOT / "tests" / "cases" / "loop_open.sp"]


def design():
    with open(ROOT / "designs" / "fc_ota.toml", "rb") as handle:
        return tomllib.load(handle)["design"]


def parameter(text, name):
    found = re.findall(rf"^\.param {name} = (\S+)$", text, re.M)
    assert len(found) == 1, f"{name} is set {len(found)} times"
    return float(found[0])


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.name)
def test_bench_takes_vcm_from_the_sizing(path):
    text = path.read_text()
    sized = design()
    print(f"{path.name}: VCM {parameter(text, 'vcm_low')} to {parameter(text, 'vcm_high')} V")
    assert text.startswith("* ")
    assert parameter(text, "vcm_low") == sized["vcm_low"]
    assert parameter(text, "vcm_high") == sized["vcm_high"]
    assert re.search(r"^VDD vdd 0 .*\{vdd\}", text, re.M)
    assert "IBIAS vdd ibias 10u" in text
    assert not re.search(r"^\.(lib|include)", text, re.M | re.I)


def test_every_bench_is_in_the_sign_off():
    with open(ROOT / "signoff" / "fc_ota.toml", "rb") as handle:
        listed = {entry["deck"] for entry in tomllib.load(handle)["bench"]}
    decks = {path.relative_to(ROOT).as_posix() for path in ROOT.glob("benches/*.sp")}
    assert decks == listed


def test_bench_deck_refuses_an_unknown_corner():
    with pytest.raises(bench.BenchError, match="unknown corner"):
        bench.deck("* title\n", corner="tf")


def test_bench_deck_puts_the_point_in_front():
    text = bench.deck("* title\nVDD vdd 0 {vdd}\n", corner="ss", temp=85, vdd=1.08)
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert ".lib cornerMOSlv.lib mos_ss" in lines and ".lib cornerRES.lib res_wcs" in lines
    assert ".temp 85" in lines and ".param vdd=1.08" in lines
    assert lines[-1] == "VDD vdd 0 {vdd}"


def test_bench_deck_takes_crossed_passives():
    text = bench.deck("* title\n", corner="ss", passive="bcs")
    assert ".lib cornerRES.lib res_bcs" in text and ".lib cornerCAP.lib cap_bcs" in text
    with pytest.raises(bench.BenchError, match="unknown passive"):
        bench.deck("* title\n", corner="ss", passive="slow")


@pytest.mark.parametrize("name, value, missed", [("dc_gain_db", 54.99, True), ("dc_gain_db", 55.01, False),
                                                 ("ugf_mhz", 99.9, True), ("ugf_mhz", 100.1, False),
                                                 ("pm_deg", 59.99, True), ("pm_deg", 60.01, False)])
def test_crossing_verdict_at_each_limit(name, value, missed):
    from putra import crossings

    figures = dict({"dc_gain_db": 65.0, "ugf_mhz": 150.0, "pm_deg": 70.0}, **{name: value})
    assert (crossings.misses(figures) == [name]) == missed
    assert bool(crossings.misses(figures)) == missed


def test_crossing_verdict_refuses_a_missing_figure():
    from putra import crossings

    with pytest.raises(KeyError):
        crossings.misses({"dc_gain_db": 65.0, "ugf_mhz": 150.0})


def test_bench_harness_matches_the_sign_off(tmp_path):
    """putra.bench, which the comparisons, crossings and budget runs use, gives signoff's own figures."""
    import subprocess

    result = subprocess.run(["signoff", "sim", "signoff/fc_ota.toml", "loop", "--schematic", "--corner", "ss",
                             "--at", "temp=-25", "--at", "vdd=1.08"], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-600:])
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("loop ss"))
    signed = {name: float(value) for name, value in re.findall(r"(dc_gain_db|ugf_mhz|pm_deg)=([-0-9.e+]+)", line)}
    log = bench.run(tmp_path / "loop", (ROOT / "benches" / "loop.sp").read_text(), "ss", -25, 1.08)
    own = bench.figures(log, bench.LOOP_FIGURES)
    print(f"signoff {signed}\nputra   {own}")
    assert set(signed) == set(bench.LOOP_FIGURES)
    for name in bench.LOOP_FIGURES:
        assert own[name] == pytest.approx(signed[name], rel=1e-4)
