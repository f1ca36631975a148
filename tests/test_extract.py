"""The own extraction's interpreter, its runs and the mends to its netlist."""

import stat
import sys
from pathlib import Path

import pytest

from putra import extract
from putra.extract import ExtractError, interpreter, mend

NAMES = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS"]
NETLIST = """* extracted
.SUBCKT fc_ota VDD VSS INP INN OUTP OUTN VCM IBIAS CMD
X$1 VDD VBP VDD VDD sg13_lv_pmos w=4.23e-06 l=1e-06 as=8.037e-13
+ ad=8.037e-13 ps=4.61e-06 pd=4.61e-06
X$2 CMD CMD VSS VSS sg13_lv_nmos w=1e-06 l=1e-06
C1 OUTP VSS 1f
.ENDS fc_ota
"""


def script(folder, name, body):
    path = Path(folder) / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_the_first_interpreter_of_3_12_or_later_is_taken(tmp_path):
    old = script(tmp_path, "old", "echo 3 11")
    new = script(tmp_path, "new", "echo 3 12")
    newer = script(tmp_path, "newer", "echo 3 13")
    assert interpreter([tmp_path / "none", old, new, newer]) == (new, (3, 12))
    assert interpreter([newer, new]) == (newer, (3, 13))


@pytest.mark.parametrize("body", ["echo 3 11", "exit 1", "echo three twelve", "echo"])
def test_no_interpreter_fails(tmp_path, body):
    broken = script(tmp_path, "python", body)
    with pytest.raises(ExtractError, match="3.12 or later"):
        interpreter([broken, tmp_path / "missing"])


def test_the_machine_has_an_interpreter():
    python, found = interpreter()
    print(f"klayout-pex would run on {python}, Python {found}")
    assert found >= (3, 12)


def test_mend_adds_pre_layout_and_drops_cmd():
    text = mend(NETLIST, NAMES)
    print(text)
    lines = text.splitlines()
    assert ".SUBCKT fc_ota VDD VSS INP INN OUTP OUTN VCM IBIAS" in lines
    mos = [line for line in lines if line.startswith("X$")]
    assert len(mos) == 2 and all(line.endswith(" pre_layout=0") for line in mos)
    assert "ad=8.037e-13 ps=4.61e-06" in mos[0]
    assert "C1 OUTP VSS 1f" in lines


def test_mend_takes_ports_in_another_order():
    text = NETLIST.replace("VDD VSS INP INN OUTP OUTN VCM IBIAS CMD", "CMD IBIAS INN INP OUTN OUTP VCM VDD VSS")
    assert ".SUBCKT fc_ota VDD VSS INP INN OUTP OUTN VCM IBIAS" in mend(text, NAMES)


@pytest.mark.parametrize("text, reason", [
    ("", "0 subcircuits"),
    (NETLIST.replace(" IBIAS CMD", " CMD"), "not the schematic's"),
    (NETLIST.replace(" CMD\n", " CMD SP1\n", 1), "not the schematic's"),
    (NETLIST.replace("sg13_lv_pmos", "rppd").replace("sg13_lv_nmos", "rppd"), "no MOS"),
    (NETLIST.replace("l=1e-06\nC1", "l=1e-06 pre_layout=1\nC1"), "already sets pre_layout"),
    (NETLIST + NETLIST, "2 subcircuits"),
])
def test_a_garbled_netlist_fails(text, reason):
    with pytest.raises(ExtractError, match=reason):
        mend(text, NAMES)


def test_a_failing_kpex_fails_and_leaves_no_netlist(tmp_path):
    kpex = script(tmp_path, "kpex", "exit 3")
    (tmp_path / "fc_ota_c.spice").write_text("stale")
    with pytest.raises(ExtractError, match="exited with 3"):
        extract.extract(kpex, "c", tmp_path / "a.gds", extract.SCHEMATIC, tmp_path)
    assert not (tmp_path / "fc_ota_c.spice").exists()


def test_a_kpex_that_writes_nothing_fails(tmp_path):
    kpex = script(tmp_path, "kpex", "exit 0")
    with pytest.raises(ExtractError, match="wrote no netlist"):
        extract.extract(kpex, "rc", tmp_path / "a.gds", extract.SCHEMATIC, tmp_path)


def test_an_unknown_mode_fails(tmp_path):
    with pytest.raises(ExtractError, match="mode 'x'"):
        extract.extract(tmp_path / "kpex", "x", tmp_path / "a.gds", extract.SCHEMATIC, tmp_path)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(ExtractError, match="no input"):
        extract.main(["--gds", str(tmp_path / "none.gds"), "--folder", str(tmp_path)])
