"""Hand coupling from the kit's ITF and drawn shapes."""

import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from putra import coupling
from putra.coupling import CouplingError, Run

# Connectivity layers of the small LVS databases below
DRAWN = {"poly_con": (5, 0), "metal1_con": (8, 0), "metal2_con": (10, 0), "metal3_con": (30, 0),
         "metal4_con": (50, 0), "metal5_con": (67, 0), "topmetal1_con": (126, 0), "topmetal2_con": (134, 0)}

GOOD_ITF = """TECHNOLOGY = small
DIELECTRIC ox2 {THICKNESS=1.0 ER=4.1}
CONDUCTOR M1 {THICKNESS=0.4 WMIN=0.16}
DIELECTRIC ox1 {THICKNESS=1.0 ER=4.1}
"""


@pytest.fixture(scope="module")
def stack():
    return coupling.read_itf()


def lines(spacing, length=100.0, width=0.2):
    """Regions in dbu of two lines, A below B."""
    first = db.Region(db.DBox(0, 0, length, width).to_itype(0.001))
    second = db.Region(db.DBox(0, width + spacing, length, 2 * width + spacing).to_itype(0.001))
    return first, second


def run(length):
    return Run("Metal2", length, 0.0, 0.2, 0.2, 2.4, "substrate", length, length, 0.0, (), (0.0, 0.0))


def test_itf_stack_of_the_kit(stack):
    metal2 = stack.conductor("Metal2")
    print(f"Metal2: bottom {metal2.bottom:.3f} um, thickness {metal2.thickness} um, ER {metal2.er:g}")
    assert metal2.thickness == pytest.approx(0.49)
    assert metal2.er == pytest.approx(4.1)

    # Check the heights: Trench 0.4, fox 0.4, nitride 0.04, dummyOx 0.64 and ox1 0.92 um lie below Metal2
    assert metal2.bottom == pytest.approx(2.40)
    assert stack.conductor("Metal3").bottom == pytest.approx(2.40 + 1.03)
    assert stack.conductor("TopMetal2").bottom == pytest.approx(2.40 + 4 * 1.03 - 1.03 + 1.34 + 4.8)

    # Check GatPoly's ER: it sits in 0.04 um of nitride at 6.5 and 0.12 um of dummyOx at 4.1
    assert stack.conductor("GatPoly").er == pytest.approx((0.04 * 6.5 + 0.12 * 4.1) / 0.16)
    assert stack.gap("Metal1", "Metal2") == pytest.approx((0.92 - 0.42, 4.1))
    assert ("Via1", "Metal1", "Metal2") in stack.vias


def test_itf_embeds_conductors_and_puts_dielectrics_in_series(tmp_path):
    path = tmp_path / "series.itf"
    path.write_text("DIELECTRIC top {THICKNESS=1.0 ER=4.0}\nCONDUCTOR M2 {THICKNESS=0.5}\n"
                    "DIELECTRIC upper {THICKNESS=1.0 ER=8.0}\nDIELECTRIC lower {THICKNESS=1.0 ER=2.0}\n"
                    "CONDUCTOR M1 {THICKNESS=0.5}\nDIELECTRIC base {THICKNESS=1.0 ER=4.0}\n")
    stack = coupling.read_itf(path)
    assert (stack.conductor("M1").bottom, stack.conductor("M1").er) == pytest.approx((1.0, 2.0))
    assert (stack.conductor("M2").bottom, stack.conductor("M2").er) == pytest.approx((3.0, 4.0))

    # Check 0.5 um at ER 2 and 1.0 um at ER 8 in series: 1.5 / (0.5 / 2 + 1.0 / 8) = 4.0
    assert stack.gap("M1", "M2") == pytest.approx((1.5, 4.0))


@pytest.mark.parametrize("line, message", [
    ("CONDUCTOR M0 {WMIN=0.2}", "bad.itf:5: CONDUCTOR M0 has no THICKNESS"),
    ("DIELECTRIC ox0 {THICKNESS=zero ER=4.1}", "bad.itf:5: THICKNESS of ox0 'zero' is not a number"),
    ("DIELECTRIC ox0 {THICKNESS=-1 ER=4.1}", "bad.itf:5: THICKNESS of ox0 '-1' is not a positive number"),
    ("DIELECTRIC ox0 {THICKNESS=1.0}", "bad.itf:5: DIELECTRIC ox0 has no ER"),
    ("DIELECTRIC ox0 THICKNESS=1.0 ER=4.1", "bad.itf:5: garbled line 'DIELECTRIC ox0 THICKNESS=1.0 ER=4.1'"),
    ("DIELECTRIC ox0 {THICKNESS=1.0 ER}", "bad.itf:5: garbled attribute 'ER' of DIELECTRIC ox0"),
    ("VIA V1 {FROM=M1 TO=M9}", "bad.itf:5: VIA V1 names no CONDUCTOR M9"),
    ("DIELECTRIC=1.0", "bad.itf:5: garbled line 'DIELECTRIC=1.0'"),
])
def test_itf_refuses_a_bad_line(tmp_path, line, message):
    path = tmp_path / "bad.itf"
    path.write_text(GOOD_ITF + line + "\n")
    print(f"reading {line!r}")
    with pytest.raises(CouplingError, match=re.escape(message)):
        coupling.read_itf(path)


def test_itf_refuses_a_missing_file(tmp_path):
    with pytest.raises(CouplingError, match="nothing.itf does not exist"):
        coupling.read_itf(tmp_path / "nothing.itf")


def test_itf_refuses_a_conductor_above_its_dielectric(tmp_path):
    path = tmp_path / "thin.itf"
    path.write_text(GOOD_ITF.replace("ox2 {THICKNESS=1.0", "ox2 {THICKNESS=0.3"))
    with pytest.raises(CouplingError, match="thin.itf:3: CONDUCTOR M1 reaches above"):
        coupling.read_itf(path)


def test_sakurai_tamaru_at_one_point():
    # Take W = T = H = 1 um and S = 2 um: 0.03 + 0.83 - 0.07 = 0.79, times 2 ** -1.34 = 0.39502 gives 0.31207,
    # times eps0 ER = 8.8542e-3 * 4.1 = 0.036302 fF/um gives 0.011329 fF/um
    lateral = coupling.sakurai_tamaru(1.0, 1.0, 1.0, 2.0, 4.1)
    print(f"{lateral.value:.6f} fF/um")
    assert lateral.value == pytest.approx(0.011329, rel=1e-4)
    assert lateral.outside == ()


def test_plate_and_overlap_at_one_point():
    # Sidewall 0.036302 * 0.49 / 0.2 = 0.088940 fF/um; overlap 0.036302 * 10 / 0.5 = 0.72604 fF
    assert coupling.plate(0.49, 0.2, 4.1) == pytest.approx(0.088940, rel=1e-4)
    assert coupling.overlap(10.0, 0.5, 4.1) == pytest.approx(0.72604, rel=1e-4)


def test_metal2_lines_hand_value(stack):
    # W/H = 0.2 / 2.4 = 0.08333, T/H = 0.49 / 2.4 = 0.20417, S/H = 0.08333
    # 0.03 * 0.08333 + 0.83 * 0.20417 - 0.07 * 0.20417 ** 0.222 = 0.0025 + 0.16946 - 0.04919 = 0.12276
    # 0.12276 * 0.08333 ** -1.34 = 0.12276 * 27.932 = 3.4291, times 0.036302 fF/um = 0.12448 fF/um
    figures = coupling.case(stack)
    print(f"metal2_lines: {figures['sakurai']:.2f} fF Sakurai-Tamaru, {figures['plate']:.2f} fF sidewall")
    assert figures["sakurai"] == pytest.approx(12.448, rel=1e-3)
    assert figures["plate"] == pytest.approx(8.894, rel=1e-3)
    assert [note.split()[0] for note in figures["outside"]] == ["W/H", "T/H", "S/H"]


@pytest.mark.parametrize("values, what", [
    ((0.2, 0.49, 2.4, -0.2, 4.1), "spacing must be a positive number, not -0.2"),
    ((0.2, 0.49, 0.0, 0.2, 4.1), "height must be a positive number, not 0.0"),
    ((0.2, float("nan"), 2.4, 0.2, 4.1), "thickness must be a positive number, not nan"),
    ((0.2, 0.01, 10.0, 1.0, 4.1), "no positive coupling at W/H 0.02 and T/H 0.001"),
])
def test_sakurai_tamaru_refuses_bad_input(values, what):
    with pytest.raises(CouplingError, match=re.escape(what)):
        coupling.sakurai_tamaru(*values)


def test_scan_of_two_lines(stack):
    first, second = lines(0.2)
    found = coupling.scan({"Metal2": first}, {"Metal2": second}, {}, stack, 0.001, ("A", "B"))
    figures = coupling.case(stack)
    (only,) = found.runs
    print(f"run {only.length} um at {only.spacing} um: {found.total:.3f} fF")
    assert (only.length, only.spacing, only.width, only.height) == pytest.approx((100.0, 0.2, 0.2, 2.4))
    assert found.total == pytest.approx(figures["sakurai"], rel=1e-9)
    assert found.plate_total == pytest.approx(figures["plate"], rel=1e-9)


def test_scan_leaves_out_the_run_behind_another_net(stack):
    first, second = lines(1.2)
    shield = db.Region(db.DBox(0, 0.6, 50, 1.0).to_itype(0.001))
    found = coupling.scan({"Metal2": first}, {"Metal2": second}, {"Metal2": shield}, stack, 0.001)
    (only,) = found.runs
    print(f"open {only.length} um, shielded {only.shielded} um")
    assert (only.length, only.shielded) == pytest.approx((50.0, 50.0))
    assert found.shielded == pytest.approx(found.lateral)


@pytest.mark.parametrize("boxes", [((0, 0.5, 30, 0.7), (20, 0.9, 50, 1.1)), ((20, 0.9, 50, 1.1), (0, 0.5, 30, 0.7))])
def test_scan_counts_overlapping_shields_once(stack, boxes):
    first, second = lines(1.2)
    shields = db.Region()
    for box in boxes:
        shields.insert(db.DBox(*box).to_itype(0.001))
    assert shields.count() == 2
    found = coupling.scan({"Metal2": first}, {"Metal2": second}, {"Metal2": shields}, stack, 0.001)
    (only,) = found.runs
    assert (only.length, only.shielded) == pytest.approx((50.0, 50.0))


def test_scan_takes_the_nearest_plane_below(stack):
    first, second = lines(0.2)
    under = db.Region(db.DBox(-1, -1, 101, 2).to_itype(0.001))
    found = coupling.scan({"Metal2": first}, {"Metal2": second}, {"Metal1": under, "GatPoly": under}, stack, 0.001)
    (only,) = found.runs

    # Check the height from Metal1's top at 1.48 + 0.42 um to Metal2's bottom at 2.40 um
    assert (only.plane, only.height) == ("Metal1", pytest.approx(0.50))


def test_scan_overlap_less_the_layer_between(stack):
    lower = db.Region(db.DBox(0, 0, 10, 1).to_itype(0.001))
    half = db.Region(db.DBox(0, 0, 5, 1).to_itype(0.001))
    found = coupling.scan({"Metal1": lower}, {"Metal3": lower}, {"Metal2": half}, stack, 0.001)
    (only,) = found.overlaps

    # Check 5 um2 from Metal1's top at 1.90 um to Metal3's bottom at 3.43 um, all at ER 4.1
    assert (only.area, only.distance) == pytest.approx((5.0, 1.53))
    assert found.total == pytest.approx(0.036302 * 5 / 1.53, rel=1e-4)


@pytest.mark.parametrize("lengths", [(2.0, 5.0), (5.0, 2.0)])
def test_longest_runs_in_either_order(lengths):
    found = coupling.longest_runs([run(length) for length in lengths], 1)
    assert [item.length for item in found] == [5.0]


def test_metal2_lines_gds(tmp_path, stack):
    path = tmp_path / "metal2_lines.gds"
    print(f"drawing {path}")
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "metal2_lines.py"), str(path)], check=True)
    found = coupling.gds_coupling(path, "A", "B", stack)
    assert found.total == pytest.approx(coupling.case(stack)["sakurai"], rel=1e-9)
    with pytest.raises(CouplingError, match="has no shape labelled C"):
        coupling.gds_coupling(path, "A", "C", stack)


def write_lvsdb(path, names):
    """An LVS database of the two lines, with a schematic that holds the given nets."""
    layout = db.Layout()
    top = layout.create_cell("metal2_lines")
    for name, line in zip("AB", lines(0.2)):
        top.shapes(layout.layer(10, 0)).insert(line)
        middle = line.bbox().center()
        top.shapes(layout.layer(10, 25)).insert(db.Text(name, db.Trans(db.Vector(middle.x, middle.y))))
    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))
    for name, (number, datatype) in DRAWN.items():
        lvs.connect(lvs.make_layer(layout.layer(number, datatype), name))
    lvs.connect(lvs.layer_by_name("metal2_con"), lvs.make_text_layer(layout.layer(10, 25), "metal2_text"))
    lvs.extract_netlist()

    # Give each net a pin, since the comparer pairs nets without devices through their pins only
    circuit = lvs.netlist().top_circuit()
    for net in list(circuit.each_net()):
        circuit.connect_pin(circuit.create_pin(net.name), net)
    reference = db.Netlist()
    schematic = db.Circuit()
    schematic.name = "metal2_lines"
    reference.add(schematic)
    for name in names:
        schematic.connect_pin(schematic.create_pin(name), schematic.create_net(name))
    lvs.reference = reference
    lvs.compare(db.NetlistComparer())
    lvs.write(str(path))
    return path


def test_lvsdb_nets_through_its_cross_reference(tmp_path, stack):
    path = write_lvsdb(tmp_path / "lines.lvsdb", "AB")
    found = coupling.net_coupling(path, "A", "B", stack=stack)
    print(f"A, B from {path.name}: {found.total:.3f} fF")
    assert found.total == pytest.approx(coupling.case(stack)["sakurai"], rel=1e-9)


def test_lvsdb_compared_with_a_schematic(tmp_path, stack):
    path = write_lvsdb(tmp_path / "placeholder.lvsdb", "")
    schematic = tmp_path / "lines.spice"
    schematic.write_text(".subckt metal2_lines A B\n.ends metal2_lines\n")
    found = coupling.net_coupling(path, "A", "B", schematic=schematic, stack=stack)
    assert found.total == pytest.approx(coupling.case(stack)["sakurai"], rel=1e-9)
    with pytest.raises(CouplingError, match="net C is in neither"):
        coupling.net_coupling(path, "A", "C", schematic=schematic, stack=stack)


def test_lvsdb_missing_net(tmp_path, stack):
    path = write_lvsdb(tmp_path / "lines.lvsdb", "AB")
    with pytest.raises(CouplingError, match="net C is not in the LVS database's schematic"):
        coupling.net_coupling(path, "A", "C", schematic=tmp_path / "none.spice", stack=stack)


def test_lvsdb_missing_file(tmp_path):
    with pytest.raises(CouplingError, match="none.lvsdb does not exist"):
        coupling.read_lvsdb(tmp_path / "none.lvsdb")
