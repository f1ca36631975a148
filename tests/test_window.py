"""The output window: margins at the peaks and the window's edges, on made-up sweeps and on the schematic."""

import tomllib
from types import SimpleNamespace

import pytest

from putra import bench
from putra.sizing import simulate
from putra.window import (DESIGN, WindowError, at, bias_point, counts, edge, least, measure, read, run_corner,
                          transistors)

LABELS = ["A", "B"]


def sweep(low=-0.6, high=0.6, step=0.1, a=lambda x: 0.2 - x, b=lambda x: 0.25 + x):
    """Rows whose margins are straight lines: A falls to zero at +0.2 V and B at -0.25 V."""
    count = round((high - low) / step)
    outputs = [round(low + index * step, 6) for index in range(count + 1)]
    return [(x, {"A": a(x), "B": b(x)}) for x in outputs]


@pytest.mark.parametrize("reverse", [False, True])
def test_edges_are_where_the_first_margin_crosses_zero(reverse):
    rows = sweep()
    result = measure(rows[::-1] if reverse else rows, LABELS)

    # By hand: B crosses zero at -0.25 V and A at +0.2 V, both between sweep steps
    assert result["low"] == pytest.approx(-0.25) and result["low_label"] == "B"
    assert result["high"] == pytest.approx(0.2) and result["high_label"] == "A"


@pytest.mark.parametrize("a, b, low_label, high_label", [
    (lambda x: 0.2 - x, lambda x: 0.15 - x, None, "B"),
    (lambda x: 0.15 - x, lambda x: 0.2 - x, None, "A"),
])
def test_the_nearer_of_two_falling_margins_sets_the_edge(a, b, low_label, high_label):
    result = measure(sweep(a=a, b=b), LABELS)
    assert result["high"] == pytest.approx(0.15) and result["high_label"] == high_label
    assert result["low"] == pytest.approx(-0.6) and result["low_label"] is low_label


@pytest.mark.parametrize("margin, label", [(0.0, None), (-1e-9, "A")])
def test_a_margin_of_zero_holds_and_one_just_under_does_not(margin, label):
    rows = [(x, {"A": 1.0 if x < 0.25 else margin, "B": 1.0}) for x in (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)]
    high, found = edge(rows, 1)

    # A margin of zero at the sweep's end holds to the end; one just under it crosses just before the end
    assert found == label
    assert high == pytest.approx(0.3, abs=1e-6)


def test_margins_at_the_peaks_are_interpolated():
    rows = sweep(low=-0.6, high=0.6, step=0.3)

    # By hand: A = 0.2 - x gives -0.3 V at +0.5 V and 0.7 V at -0.5 V
    assert at(rows, 0.5, "A") == pytest.approx(-0.3)
    assert at(rows, -0.5, "A") == pytest.approx(0.7)


def test_a_peak_outside_the_sweep_fails():
    with pytest.raises(WindowError, match="not 0.500 V"):
        at(sweep(low=-0.3, high=0.3), 0.5, "A")


def test_no_window_at_zero_output_fails():
    with pytest.raises(WindowError, match="B is under vdss at zero output"):
        measure(sweep(b=lambda x: -0.01 + 0 * x), LABELS)


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("lines, reason", [
    (["0 0.1 0 0.5 0 0.2 0 -0.4 0 -0.1"], "too few"),
    (["0 0.1 0 0.5 0 0.2 0 -0.4"] * 3, "8 columns, not 10"),
    (["0 0.1 0 0.5 0 zero 0 -0.4 0 -0.1"] * 3, "not a number"),
    (["0 0.1 0 0.5 0 nan 0 -0.4 0 -0.1"] * 3, "not finite"),
])
def test_garbled_sweeps_fail(tmp_path, lines, reason):
    with pytest.raises(WindowError, match=reason):
        read(write(tmp_path / "window.dat", lines), LABELS)


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(WindowError, match="does not exist"):
        read(tmp_path / "window.dat", LABELS)


def test_margins_are_absolute_vds_over_absolute_vdss(tmp_path):
    # A is an NMOS at VDS 0.5 V over vdss 0.2 V, B a PMOS at VDS -0.4 V over vdss -0.1 V
    rows = read(write(tmp_path / "window.dat", ["0 0.1 0 0.5 0 0.2 0 -0.4 0 -0.1"] * 3), LABELS)
    assert rows[0] == (0.1, {"A": pytest.approx(0.3), "B": pytest.approx(0.3)})


def test_window_at_zero_output_matches_the_sizing_operating_point(tmp_path):
    """A second simulation: the sizing's open-loop deck, whose DC feedback holds the outputs at VCM."""
    result = run_corner("tt", tmp_path / "window")
    temp, vdd = 27, 1.20
    form = tomllib.loads(DESIGN.read_text())["design"]
    vcm = form["vcm_low"] + (vdd - 1.08) * (form["vcm_high"] - form["vcm_low"]) / 0.24
    found = counts()
    devices = {"N_SINK_P": ("nmos", found["N_SINK"]), "P_CAS_P": ("pmos", found["P_CAS"])}
    point = SimpleNamespace(corner="tt", temp=temp, vdd=vdd)
    text = bench.SCHEMATIC.read_text()
    values = simulate.run(tmp_path / "op", simulate.deck(point, vcm, devices), text)
    for name, (kind, count) in devices.items():
        prefix = f"@n.x1.{simulate.instance(name, count)}.nsg13_lv_{kind}"
        margin = abs(values[f"{prefix}[vds]"]) - abs(values[f"{prefix}[vdss]"])
        window = result["zero"][name]
        print(name, margin, window)
        assert window == pytest.approx(margin, abs=0.005)


def test_a_swing_bench_without_one_control_block_fails():
    from putra.window import deck

    with pytest.raises(WindowError, match="no single .control block"):
        deck([("A", "@n.x")], swing="* title\nVDD vdd 0 1\n.end\n")


# Margins of every transistor at zero output, at the binding points

SCHEMATIC_LINES = """XMN_REF REF REF VSS VSS sg13_lv_nmos w=8.96u l=2u ng=2
XMP_SRC_P_1 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_P_2 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XR_SP_1 OUTP SP1 VSS rppd w=0.5u l=99.9u b=0
"""


def test_transistors_are_read_by_name_with_their_instances():
    assert transistors(SCHEMATIC_LINES) == {"N_REF": ("nmos", 1), "P_SRC_P": ("pmos", 2)}


def test_a_schematic_without_transistors_fails():
    with pytest.raises(WindowError, match="no sg13_lv transistor"):
        transistors("XR_SP_1 OUTP SP1 VSS rppd w=0.5u l=99.9u b=0\n")


@pytest.mark.parametrize("reverse", [False, True])
def test_least_keeps_each_devices_worst_point_in_either_order(reverse):
    results = [("tt", {"A": 0.08, "B": 0.02}, {"FP": -0.003, "FN": 0.001}),
               ("ss", {"A": 0.03, "B": 0.05}, {"FP": 0.004, "FN": -0.009})]
    margins, offsets = least(results[::-1] if reverse else results)
    assert margins == {"A": (0.03, "ss"), "B": (0.02, "tt")}
    assert offsets == {"low": (-0.009, "ss"), "high": (0.004, "ss")}


def test_least_without_a_point_fails():
    with pytest.raises(WindowError, match="no point"):
        least([])


def test_a_margin_that_ngspice_did_not_print_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(simulate, "run", lambda *arguments: {"@n.x1.xmn_ref.nsg13_lv_nmos[vds]": 0.4})
    point = SimpleNamespace(corner="tt", temp=27, vdd=1.2)
    with pytest.raises(WindowError, match="no '@n.x1.xmn_ref.nsg13_lv_nmos\\[vdss\\]' of N_REF"):
        bias_point(tmp_path, SCHEMATIC_LINES, point, 0.6)


def test_bias_margins_and_booster_offset_match_the_closed_loop_at_tt(tmp_path):
    """A second simulation: the swing bench's gain-2 stage at its DC operating point, where the sizing's deck holds the
    outputs at VCM through 1 TH."""
    form = tomllib.loads(DESIGN.read_text())["design"]
    vcm = form["vcm_low"] + (1.20 - 1.08) * (form["vcm_high"] - form["vcm_low"]) / 0.24
    text = bench.SCHEMATIC.read_text()
    margins, offsets = bias_point(tmp_path / "open", text, SimpleNamespace(corner="tt", temp=27, vdd=1.20), vcm)

    found = counts()
    names = {"N_SINK_P": ("nmos", found["N_SINK"]), "P_SRC_P": ("pmos", found["P_SRC"]),
             "N_CMD": ("nmos", found["N_CMD"])}
    prints = [f"print v(xdut.fp) - v(xdut.vref)"]
    for name, (kind, count) in names.items():
        prefix = f"@n.xdut.{simulate.instance(name, count)}.nsg13_lv_{kind}"
        prints.append(f"print abs({prefix}[vds]) - abs({prefix}[vdss])")
    swing = (bench.ROOT / "benches" / "swing.sp").read_text().split("\n.control")[0]
    saves = " ".join(f"@n.xdut.{simulate.instance(name, count)}.nsg13_lv_{kind}[vds] "
                     f"@n.xdut.{simulate.instance(name, count)}.nsg13_lv_{kind}[vdss]"
                     for name, (kind, count) in names.items())
    deck = swing + "\n.control\nset num_threads=1\nsave all " + saves + "\nop\n" + "\n".join(prints) + "\n.endc\n.end\n"
    log = bench.run(tmp_path / "closed", deck, "tt", 27, 1.20)
    closed = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith(("v(xdut", "abs("))]
    print(f"open loop: FP - VREF {offsets['FP'] * 1e3:.2f} mV, margins "
          f"{ {name: round(margins[name] * 1e3, 1) for name in names} } mV; closed loop: {closed}")
    assert len(closed) == 1 + len(names)
    assert offsets["FP"] == pytest.approx(closed[0], abs=0.002)
    for name, value in zip(names, closed[1:]):
        assert margins[name] == pytest.approx(value, abs=0.005)


def test_a_booster_node_that_ngspice_did_not_print_fails(monkeypatch, tmp_path):
    text = SCHEMATIC_LINES + "XMP_NB_P GP FP SB VDD sg13_lv_pmos w=4.46u l=0.5u ng=2\n"
    printed = {f"@n.x1.{name}.nsg13_lv_{kind}[{quantity}]": 0.3 for name, kind in
               (("xmn_ref", "nmos"), ("xmp_src_p_1", "pmos"), ("xmp_nb_p", "pmos")) for quantity in ("vds", "vdss")}
    monkeypatch.setattr(simulate, "run", lambda *arguments: dict(printed, **{"v(x1.fp)": 0.2, "v(x1.fn)": 0.2}))
    point = SimpleNamespace(corner="tt", temp=27, vdd=1.2)
    with pytest.raises(WindowError, match="no 'v\\(x1.vref\\)' of the boosters"):
        bias_point(tmp_path, text, point, 0.6)
