"""Hand sizing: relations, the topology decision, the design table and the schematic."""

import math
import re
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from putra.gmid import Tables, build
from putra.kit import KitError
from putra.netlist import BOOSTERS, NetlistError, render, write
from putra.sizing import circuit, design, operating, simulate
from putra.sizing.__main__ import main as sizing_main
from putra.sizing.circuit import NOMINAL, Choice, currents, startup_margin, units
from putra.sizing.evaluate import SizingError, evaluate, fingers, size
from putra.sizing.relations import (Small, Stack, cascode_window, compare, differential_swing, input_noise,
                                    output_resistance)
from putra.sizing.select import BASE, Candidate, choose_vcm, decide, pick

ROOT = Path(__file__).resolve().parents[1]


def stack(**changes):
    values = dict(vdd=1.2, temp=27.0, fold=0.3, vb_p=0.6, vb_n=0.6,
                  inputs=Small(gm=2e-3, gds=1e-5, vgs=0.45, vth=0.35, vdss=0.13),
                  ncas=Small(gm=1e-3, gds=1e-4, vgs=0.40, vth=0.33, vdss=0.11),
                  sinks=Small(gm=2e-3, gds=1e-4, vgs=0.45, vth=0.35, vdss=0.15),
                  pcas=Small(gm=1e-3, gds=1e-5, vgs=0.42, vth=0.36, vdss=0.12),
                  psrc=Small(gm=1e-3, gds=2e-5, vgs=0.44, vth=0.37, vdss=0.15), booster_gain=0.0)
    values.update(changes)
    return Stack(**values)


# Relations against hand calculations

def test_output_resistance_by_hand():
    print("Rout of a plain cascode: ro2 (1 + gm2 (ro1 || ro3)) || ro (1 + gm ro)")
    down = 10e3 * (1 + 1e-3 * (1 / (1 / 100e3 + 1 / 10e3)))
    up = 100e3 * (1 + 1e-3 * 50e3)
    assert output_resistance(stack()) == pytest.approx(1 / (1 / down + 1 / up), rel=1e-6)
    assert down == pytest.approx(100.909e3, rel=1e-4)


def test_output_resistance_grows_with_the_booster():
    plain, boosted = output_resistance(stack()), output_resistance(stack(booster_gain=9.0))
    down = 10e3 * (1 + 1e-2 * (1 / (1 / 100e3 + 1 / 10e3)))
    assert boosted == pytest.approx(1 / (1 / down + 1 / 5.1e6), rel=1e-6)
    assert boosted > 7 * plain


def test_swing_by_hand():
    assert differential_swing(stack()) == pytest.approx(2 * (1.2 - 0.15 - 0.12 - 0.11 - 0.3), rel=1e-9)


def test_noise_by_hand():
    four_kt = 4 * 1.380649e-23 * 300.15
    expected = math.sqrt(2 * four_kt * (2 / 3) * (1 / 2e-3 + 3e-3 / 2e-3 ** 2))
    assert input_noise(stack()) == pytest.approx(expected, rel=1e-9)
    assert input_noise(stack()) == pytest.approx(5.256e-9, rel=1e-3)


def test_cascode_window_holds_and_fails():
    mirror = Small(gm=1e-3, gds=1e-5, vgs=0.45, vth=0.35, vdss=0.15)
    cascode = Small(gm=1e-3, gds=1e-5, vgs=0.40, vth=0.33, vdss=0.12)
    window = cascode_window(mirror, cascode, 0.6)
    assert window["low"] == pytest.approx(0.55) and window["high"] == pytest.approx(0.78)
    assert window["holds"] and window["condition"]
    assert not cascode_window(mirror, cascode, 0.54)["holds"]
    assert not cascode_window(mirror, cascode, 0.79)["holds"]
    assert not cascode_window(mirror, replace(cascode, vdss=0.36), 0.6)["condition"]


@pytest.mark.parametrize("hand, simulated, agrees", [(1.0, 1.24, True), (1.0, 1.26, False),
                                                      (1.24, 1.0, True), (1.0, 0.74, False), (1.0, 0.76, True)])
def test_compare_limits_both_ways(hand, simulated, agrees):
    assert compare("output resistance", hand, simulated)["agrees"] is agrees


def test_compare_fails_on_a_negative_value():
    assert not compare("differential swing", 1.0, -0.1)["agrees"]


@pytest.mark.parametrize("shift, agrees", [(0.029, True), (0.031, False), (-0.031, False)])
def test_compare_window_edges(shift, agrees):
    hand = {"low": 0.5, "vb": 0.6, "high": 0.8, "holds": True, "condition": True}
    simulated = dict(hand, high=0.8 + shift)
    assert compare("cascode window, PMOS", hand, simulated)["agrees"] is agrees


# Topology decision

def candidate(topology, k=1, sink_l=4.0, misses=(), gain=60.0, ugf=130e6):
    figure = SimpleNamespace(gain_db=gain, ugf_hz=ugf, phase_margin=70.0, sigma_vos=1e-3, supply=0.6e-3,
                             margins={"N_SINK": 0.1})
    return Candidate(replace(BASE, topology=topology, k=k, sink_l=sink_l), sized={}, figures=[figure],
                     misses=list(misses))


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_prefers_plan_order(reverse):
    both = [candidate("recycling", 2), candidate("conventional")]
    chosen = pick(both[::-1] if reverse else both)
    assert chosen.choice.topology == "conventional"


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_prefers_longer_sinks(reverse):
    both = [candidate("conventional", sink_l=2.0), candidate("conventional", sink_l=4.0)]
    assert pick(both[::-1] if reverse else both).choice.sink_l == 4.0


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_takes_the_smaller_shortfall(reverse):
    near = candidate("recycling", 3, misses=["ugf"], ugf=120e6)
    far = candidate("conventional", misses=["ugf"], ugf=90e6)
    both = [near, far]
    assert pick(both[::-1] if reverse else both) is near


def test_pick_refuses_nothing_sized():
    broken = candidate("conventional")
    broken.error = "out of the tables"
    with pytest.raises(SizingError):
        pick([broken])


def test_boosted_form_brought_forward_only_when_gain_fails():
    def low_gain(choice, tables):
        gain = 70.0 if choice.topology == "boosted" else 52.0
        return candidate(choice.topology, choice.k, choice.sink_l, misses=[] if gain > 60 else ["gain"], gain=gain)

    chosen, assessed, reasons = decide(None, assess_one=low_gain)
    assert chosen.choice.topology == "boosted"
    assert "brought forward" in reasons[0]

    def enough(choice, tables):
        return candidate(choice.topology, choice.k, choice.sink_l)

    chosen, assessed, reasons = decide(None, assess_one=enough)
    assert chosen.choice.topology == "conventional" and chosen.choice.sink_l == 4.0
    assert all(item.choice.topology != "boosted" for item in assessed)


@pytest.mark.parametrize("windows, expected", [([(0.5, 0.7), (0.45, 0.65)], (0.575, 0.5, 0.65)),
                                               ([(0.45, 0.65), (0.5, 0.7)], (0.575, 0.5, 0.65))])
def test_vcm_is_the_middle_of_the_shared_window(windows, expected):
    assert choose_vcm(windows) == pytest.approx(expected)


# Currents and the start-up rule

@pytest.mark.parametrize("k", [2, 3])
@pytest.mark.parametrize("pair", [80e-6, 120e-6, 140e-6])
def test_recycling_sinks_can_pull_the_outputs_down(k, pair):
    choice = Choice("recycling", k=k, pair_current=pair)
    flows = currents(choice)
    assert 2 * flows["cmfb"] > flows["branch"]
    assert startup_margin(choice) > 1.0


def test_units_refuse_fractions():
    assert units(120e-6) == 12
    with pytest.raises(ValueError):
        units(15e-6)


@pytest.mark.parametrize("width, expected", [(12.0, (4, 3.0)), (4.0, (2, 2.0)), (10.01, (4, 2.5)), (0.5, (1, 0.5))])
def test_fingers(width, expected):
    count, finger = fingers(width)
    assert (count, finger) == pytest.approx(expected, abs=0.006)


def test_fingers_refuse_a_sliver():
    with pytest.raises(SizingError):
        fingers(0.1)


def test_resistor_and_capacitor_values():
    segments = design.resistor(4e6)
    assert segments["count"] * segments["l"] / segments["w"] * 260 == pytest.approx(4e6, rel=2e-3)
    side = design.capacitor(0.25e-12)["w"]
    assert side * side * 1.5e-15 == pytest.approx(0.25e-12, rel=2e-3)


# Design table and schematic

def committed():
    with open(ROOT / "designs" / "fc_ota.toml", "rb") as handle:
        return tomllib.load(handle)


# The one-transistor boosters of the first drawn design
PLAIN = {"N_GB": dict(kind="nmos", w=9.92, l=1.0, ng=2, count=1, current_ua=10.0),
         "P_GB": dict(kind="pmos", w=25.38, l=1.0, ng=6, count=1, current_ua=10.0)}


def plain():
    """The committed design with the plain boosters in place of its own form's."""
    data = committed()
    for name in BOOSTERS[data["design"].pop("booster", "plain")]:
        del data["devices"][name]
    data["devices"].update({name: dict(device) for name, device in PLAIN.items()})
    return data


def test_committed_schematic_is_rendered_from_the_design():
    print("rendering designs/fc_ota.toml")
    text = render(committed())
    assert text == (ROOT / "cells" / "fc_ota.spice").read_text()
    assert " m=" not in text
    assert ".subckt fc_ota VDD VSS INP INN OUTP OUTN VCM IBIAS" in text


def test_repeated_devices_are_repeated_instances():
    data = committed()
    text = render(data)
    for name, device in data["devices"].items():
        if device["count"] > 1:
            last = re.compile(rf"^XM{name}(_[A-Z]+)?_{device['count']} ", re.M)
            beyond = re.compile(rf"^XM{name}(_[A-Z]+)?_{device['count'] + 1} ", re.M)
            assert last.search(text) and not beyond.search(text), name


def test_render_refuses_a_missing_device():
    data = committed()
    data["devices"].pop("N_CAS")
    with pytest.raises(NetlistError):
        render(data)


def test_render_refuses_a_garbled_device():
    data = committed()
    data["devices"]["P_IN_P"]["kind"] = "pfet"
    with pytest.raises(NetlistError):
        render(data)


@pytest.mark.parametrize("key, value, reason", [
    ("w", 0, "w = 0, not a positive size"), ("w", -156.8, "w = -156.8, not a positive size"),
    ("l", "1u", "l = '1u', not a positive size"), ("w", True, "w = True"), ("l", float("nan"), "l = nan"),
    ("count", 0, "count = 0, not a positive whole number"), ("count", 2.0, "count = 2.0"),
    ("ng", 0, "ng = 0"), ("ng", 1.5, "ng = 1.5"),
])
def test_render_refuses_a_bad_size(key, value, reason):
    data = committed()
    data["devices"]["P_IN_P"][key] = value
    with pytest.raises(NetlistError, match=f"device P_IN_P has {re.escape(reason)}"):
        render(data)


@pytest.mark.parametrize("changes, reason", [
    ({"booster": "folded"}, "booster = 'folded', not one of plain, shifted, tracking"),
    ({"pmos_booster": True}, "pmos_booster = True, not one of none, shifted, tracking"),
    ({"booster": "shifted"}, "asks for booster = 'shifted' but has no device P_LS, P_LSB"),
    ({"booster": "tracking"}, "asks for booster = 'tracking' but has no device P_NB, P_NBR"),
    ({"pmos_booster": "shifted"}, "asks for pmos_booster = 'shifted' but has no device N_LS, N_LSB, P_PB, N_PBL"),
    ({"pmos_booster": "tracking"}, "asks for pmos_booster = 'tracking' but has no device N_PB, N_PBR, N_PBT, P_PBL"),
    ({"topology": "conventional", "booster": "shifted"}, "has a booster key with topology = 'conventional'"),
])
def test_render_refuses_a_booster_it_cannot_draw(changes, reason):
    data = plain()
    data["design"].update(changes)
    with pytest.raises(NetlistError, match=re.escape(reason)):
        render(data)


def test_the_booster_keys_need_the_boosted_form():
    with pytest.raises(ValueError, match="need the boosted form, not conventional"):
        circuit.devices(replace(BASE, booster="shifted"))
    with pytest.raises(ValueError, match="need the boosted form, not conventional"):
        circuit.devices(replace(BASE, pmos_booster="tracking"))
    with pytest.raises(ValueError, match="booster 'folded' is not plain, shifted or tracking"):
        circuit.devices(replace(BASE, topology="boosted", booster="folded"))
    with pytest.raises(ValueError, match="PMOS booster 'both' is not none, shifted or tracking"):
        circuit.devices(replace(BASE, topology="boosted", pmos_booster="both"))


def test_render_keeps_every_digit_of_a_size():
    data = committed()
    data["devices"]["P_IN_P"]["w"] = 156.85
    assert "w=156.85u" in render(data)


def test_netlist_refuses_another_kit(tmp_path):
    with pytest.raises(KitError):
        render(committed(), kit="nokit")
    with pytest.raises(KitError):
        write(ROOT / "designs" / "fc_ota.toml", tmp_path / "fc_ota.spice", kit="nokit")
    assert not any(tmp_path.iterdir())


def test_design_toml_round_trip():
    data = committed()
    text = design.to_toml(data, "header")
    assert tomllib.loads(text) == data


def test_sizing_refuses_another_kit(tmp_path):
    with pytest.raises(KitError):
        sizing_main(["--kit", "nokit", "--tables", str(tmp_path)])
    assert not any(tmp_path.iterdir())


# ngspice output

def test_parse_reads_marked_values():
    text = "junk\nBEGIN_OP\nv(outp) = 6.0e-01\nEND_OP\nBEGIN_AC\ndc_gain_db = 6.5e+01\nEND_AC\n"
    assert simulate.parse(text) == {"v(outp)": 0.6, "dc_gain_db": 65.0}


@pytest.mark.parametrize("text", ["BEGIN_OP\nv(outp) = 0.6\nEND_OP\n",
                                  "BEGIN_OP\nv(outp) 0.6\nEND_OP\nBEGIN_AC\nEND_AC\n",
                                  "BEGIN_OP\nv(outp) = nope\nEND_OP\nBEGIN_AC\nEND_AC\n"])
def test_parse_refuses_garbled_output(text):
    with pytest.raises(simulate.SimulationError):
        simulate.parse(text)


# Tables against ngspice at one point

@pytest.fixture(scope="module")
def nominal_tables(tmp_path_factory):
    print("building tt 27 C tables for the lengths of the chosen form")
    out = tmp_path_factory.mktemp("gmid")
    build(out, kinds=("nmos", "pmos"), corners=("tt",), temps=(27,), lengths=(0.5, 1.0, 2.0, 4.0),
          vsbs=(0.0, 0.2, 0.4, 0.6), jobs=None)
    return Tables(out)


def test_budgets_agree_with_ngspice_at_tt(nominal_tables, tmp_path):
    choice = replace(BASE, topology="boosted", sink_l=2.0, cascode_l=0.5)
    sized = size(choice, nominal_tables)
    figure = evaluate(choice, sized, nominal_tables, NOMINAL, 0.65)
    data = design.table(choice, sized, sized.degeneration, (0.6, 0.72))
    print("running the sized schematic at tt, 27 C, 1.2 V")
    result = operating.run_point(data, render(data), NOMINAL, 0.65, tmp_path)
    print(f"gain {figure.gain_db:.1f} / {result.gain_db:.1f} dB, UGF {figure.ugf_hz / 1e6:.0f} / "
          f"{result.ugf_hz / 1e6:.0f} MHz, supply {figure.supply * 1e3:.3f} / {result.supply * 1e3:.3f} mA")

    # The table budget counts the whole rppd body, so its UGF is meant to sit below ngspice's
    assert abs(figure.gain_db - result.gain_db) < 2.0
    assert 0.6 < figure.ugf_hz / result.ugf_hz < 1.0
    assert figure.supply == pytest.approx(result.supply, rel=0.1)
    assert abs(figure.nodes["FP"] - result.stack.fold) < 0.03


def test_each_input_device_renders_from_its_own_entry():
    data = committed()
    assert data["devices"]["P_IN_P"] == data["devices"]["P_IN_N"]
    data["devices"]["P_IN_P"]["w"] = data["devices"]["P_IN_P"]["w"] / 2
    lines = {line.split()[0]: line for line in render(data).splitlines() if line.startswith("XMP_IN_")}
    print("\n".join(lines.values()))
    assert set(lines) == {"XMP_IN_P", "XMP_IN_N"}
    assert f"w={data['devices']['P_IN_P']['w']:.4g}u" in lines["XMP_IN_P"]
    assert f"w={data['devices']['P_IN_N']['w']:.4g}u" in lines["XMP_IN_N"]
