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
    assert "VDD vdd 0 {vdd}" in text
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
