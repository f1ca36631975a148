"""The output window study: its choices, VCM centring, configuration, bench copies and signoff's printed rows."""

import tomllib
from dataclasses import replace

import pytest

from conftest import ROOT
from putra import attempts, window
from putra.attempts import AttemptError, Outcome
from putra.gmid import Tables, build
from putra.netlist import render
from putra.sizing import design as design_table
from putra.sizing.circuit import SLOW, devices
from putra.sizing.evaluate import evaluate, size

LOOP_LOG = """loop tt temp=-25 vdd=1.08: dc_gain_db=60.8, ugf_hz=1.3272e+08, ugf_mhz=132.72, pm_deg=64.772
loop fs temp=85 vdd=1.32: dc_gain_db=60.049, ugf_mhz=101.8, pm_deg=65.492
row dc_gain, met on the schematic: 60.049 dB (at least 55) at fs temp=85 vdd=1.32; 20 values from 60.049 to 66.668
row ugf, missed on the schematic: 98.37 MHz (at least 100) at fs temp=-25 vdd=1.08; 20 values from 98.374 to 154.83, 1 outside
Not a sign-off. Schematic of fc_ota; runs in build/signoff/probe.sim.loop/spec
"""


def test_printed_rows_and_values_are_read_by_bench_and_point():
    rows, values = attempts.parse(LOOP_LOG, "loop")
    assert rows["dc_gain"][0] == "met" and rows["ugf"][0] == "missed"
    assert values["ugf_mhz"] == {"tt temp=-25 vdd=1.08": 132.72, "fs temp=85 vdd=1.32": 101.8}


def test_a_log_without_rows_fails():
    with pytest.raises(AttemptError, match="no row for the loop bench"):
        attempts.parse("loop tt: dc_gain_db=60\nSIGNOFF ERROR: no such bench\n", "loop")


@pytest.mark.parametrize("pmos, nmos, moved", [
    # By hand: the least PMOS margin is 0.02 V and the least NMOS one 0.10 V, so VCM goes down by 0.04 V
    ([0.05, 0.02, 0.09], [0.10, 0.12, 0.15], -0.04),
    # Swapped: more room under the PMOS cascodes moves VCM up by as much
    ([0.10, 0.12, 0.15], [0.05, 0.02, 0.09], 0.04),
])
def test_vcm_moves_to_the_middle_of_the_shared_window(pmos, nmos, moved):
    margins = list(zip(pmos, nmos))
    for order in (margins, margins[::-1]):
        assert attempts.centred(0.6, order) == pytest.approx(0.6 + moved)


def test_centring_without_corners_fails():
    with pytest.raises(AttemptError, match="no corner"):
        attempts.centred(0.6, [])


def test_a_closed_window_has_no_cascode_margins_to_centre_on():
    with pytest.raises(AttemptError, match="P_SRC_P is under vdss"):
        attempts.cascode_margins({"closed": "P_SRC_P is under vdss at zero output, so the stage has no window"})


def test_cascode_margins_take_the_lesser_side():
    result = {"zero": {"P_CAS_P": 0.10, "P_CAS_N": 0.08, "N_CAS_P": 0.03, "N_CAS_N": 0.05}}
    assert attempts.cascode_margins(result) == (0.08, 0.03)
    with pytest.raises(AttemptError, match="N_CAS_N"):
        attempts.cascode_margins({"zero": {"P_CAS_P": 0.1, "P_CAS_N": 0.1, "N_CAS_P": 0.1}})


def test_margins_after_drops_lose_each_stack_its_own_drop():
    result = {"peaks": {"P_SRC_P": (0.050, 0.030), "N_SINK_N": (0.100, 0.120)}}
    shown = attempts.after_drops(result)
    assert shown["P_SRC_P"] == pytest.approx((0.050 - 2.18e-3, 0.030 - 2.18e-3))
    assert shown["N_SINK_N"] == pytest.approx((0.100 - 2.74e-3, 0.120 - 2.74e-3))


def outcome(name, thd, held=True):
    rows = {row: ("met" if held else "missed", "") for row in attempts.BINDING}
    values = {"large_swing": {"thd_db": {corner: thd for corner in window.CORNERS}}}
    return Outcome(name, None, {}, rows=rows, values=values)


@pytest.mark.parametrize("first, second, chosen", [
    (outcome("1B", -55.0), outcome("2B", -58.0), "2B"),
    (outcome("1B", -58.0), outcome("2B", -55.0), "1B"),
    (outcome("1B", -55.0), outcome("2B", -58.0, held=False), "1B"),
    (outcome("1B", -58.0, held=False), outcome("2B", -55.0), "2B"),
    (outcome("1B", -56.0), outcome("2B", -56.0), "1B"),
])
def test_the_better_attempt_holds_the_binding_rows_first_then_the_lower_thd(first, second, chosen):
    assert attempts.better(first, second).name == chosen
    assert attempts.better(second, first).name == chosen


def test_thd_must_be_there_at_each_of_the_five_corners():
    partial = outcome("1A", -60.0)
    del partial.values["large_swing"]["thd_db"]["fs"]
    with pytest.raises(AttemptError, match="not at each of the five corners"):
        partial.worst_thd()


@pytest.mark.parametrize("move, settled", [(9.99, True), (10.0, False), (10.01, False)])
def test_the_common_mode_limit_is_strict(move, settled):
    assert attempts.settled({"tt": 1.0, "ss": move}) is settled
    assert attempts.settled({"ss": move, "tt": 1.0}) is settled


def test_the_configuration_keeps_the_ota_and_its_benches_only(tmp_path):
    folder = ROOT / "build" / "attempts" / "9"
    text = attempts.config_text((ROOT / "signoff" / "fc_ota.toml").read_text(), folder)
    parsed = tomllib.loads(text)
    assert "library" not in parsed and "fault" not in parsed
    assert [cell["schematic"] for cell in parsed["cell"]] == ["build/attempts/9/fc_ota.spice"]
    assert all(bench["deck"].startswith("build/attempts/9/benches/") for bench in parsed["bench"])
    assert {spec["name"] for spec in parsed["spec"]} >= {"vdd_ramp", "offset_each", "swing"}


def test_a_configuration_without_the_ota_cell_fails():
    with pytest.raises(AttemptError, match="no fc_ota cell"):
        attempts.config_text('include = "x"\n[[cell]]\nname = "other"\nschematic = "a.spice"\n',
                             ROOT / "build" / "attempts" / "9")


def test_a_bench_copy_takes_the_attempts_vcm():
    text = attempts.bench_text((ROOT / "benches" / "loop.sp").read_text(), "loop", (0.5611, 0.6829))
    assert ".param vcm_low = 0.561\n" in text and ".param vcm_high = 0.683\n" in text
    with pytest.raises(AttemptError, match="bench loop"):
        attempts.bench_text(".param vcm_low = 0.6\n", "loop", (0.5, 0.6))


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    # The sizing reads tt, 27 C for its nominal widths and ss, 85 C for the boosters and the PMOS units
    print("building tt and ss tables at 27 and 85 C for the lengths of the attempts")
    out = tmp_path_factory.mktemp("gmid")
    build(out, kinds=("nmos", "pmos"), corners=("tt", "ss"), temps=(27, 85), lengths=(0.5, 1.0, 2.0, 4.0),
          vsbs=(0.0, 0.2, 0.4, 0.6), jobs=None)
    return Tables(out)


def sized(choice, tables, vcm):
    found = size(choice, tables)
    return found, design_table.table(choice, found, found.degeneration, vcm)


def test_the_adopted_attempt_sizes_the_committed_design(tables):
    drawn = tomllib.loads((ROOT / "designs" / "fc_ota.toml").read_text())
    base = attempts.base_choice()
    choice = attempts.adopted_choice(base) if attempts.ADOPTED else base
    _, data = sized(choice, tables, (drawn["design"]["vcm_low"], drawn["design"]["vcm_high"]))
    assert data["devices"] == drawn["devices"]
    assert render(data) == render(drawn)


@pytest.mark.parametrize("form, vcm, lines", [
    # The follower form: the folding node is VGS(N_GB) - VSG(P_LS)
    ("1A", 0.56, ("XMN_GB_P GP LSP VSS VSS", "XMP_LS_P VSS FP LSP LSP")),
    # The replica form: the folding node follows VREF, less the pair's offset
    ("1B", 0.55, ("XMP_NB_P GP FP SB VDD", "XMP_NBR VSS VREF SB VDD", "XMN_RC VDD VBNC VREF VSS",
                  "XMN_CMC CMD VBNC CMX VSS", "XMN_CMD CMX CMD VSS VSS")),
])
def test_the_booster_puts_the_folding_node_at_the_sinks_vdss_plus_50_mV(tables, form, vcm, lines):
    # On the tables at ss, 85 C, 1.08 V, where the booster is sized
    choice = attempts.first_choices(attempts.base_choice())[form]
    found, data = sized(choice, tables, (vcm, 0.68))
    figure = evaluate(choice, found, tables, SLOW, vcm)
    sink = figure.operating["N_SINK"]
    print(f"{form}: folding node {figure.nodes['FP'] * 1e3:.1f} mV, sink vdss {sink.vdss * 1e3:.1f} mV")
    assert figure.nodes["FP"] - sink.vdss == pytest.approx(0.05, abs=0.015)
    text = render(data)
    for line in lines:
        assert line in text
    assert ("XMN_GB_P" in text) == (form == "1A")


@pytest.mark.parametrize("form, lines", [
    ("2A", ("XMP_CAS_P_1 OUTP GCP CP VDD", "XMN_LS_P VDD CP LCP VSS", "XMP_PB_N GCN LCN VDD VDD")),
    ("2B", ("XMP_CAS_P_1 OUTP GCP CP VDD", "XMN_PB_P GCP CP SBN VSS", "XMN_PBR VDD BPC SBN VSS")),
])
def test_the_pmos_boosters_drive_the_pmos_cascodes(tables, form, lines):
    choice = attempts.first_choices(attempts.base_choice())[form]
    text = render(sized(choice, tables, (0.55, 0.67))[1])
    for line in lines:
        assert line in text


def test_a_window_closed_at_zero_output_is_a_result_and_other_failures_are_not(monkeypatch):
    def closed(*arguments):
        raise window.WindowError("P_SRC_P is under vdss at zero output, so the stage has no window")

    def garbled(*arguments):
        raise window.WindowError("window.dat:3: 5 columns, not 34")

    monkeypatch.setattr(window, "run_corner", closed)
    assert attempts.closed_or_measured("ss", None, None, {}, "")["closed"].startswith("P_SRC_P is under vdss")
    monkeypatch.setattr(window, "run_corner", garbled)
    with pytest.raises(window.WindowError, match="5 columns"):
        attempts.closed_or_measured("ss", None, None, {}, "")


def test_a_closed_window_is_shown_without_margins():
    found = outcome("4B", -68.0)
    found.choice = attempts.base_choice()
    found.data = {"design": {"vcm_low": 0.54, "vcm_high": 0.643}, "devices": {}}
    found.values["large_swing"]["cm_pp_mv"] = {corner: 0.2 for corner in window.CORNERS}
    peaks = {label: (0.05, 0.04) for label in ("P_SRC_P", "N_SINK_N")}
    found.windows = {corner: {"low": -0.4, "high": 0.4, "high_label": "P_CAS_P", "peaks": peaks, "small_peaks": peaks}
                     for corner in window.CORNERS}
    found.windows["fs"] = {"closed": "P_SRC_P is under vdss at zero output, so the stage has no window"}
    text = "\n".join(attempts._section(found, {"devices": {}}))
    print(text)
    assert "| fs 85 C 1.08 V | -68.00 | 0.20 | none | P_SRC_P at zero output |" in text
    assert "| device | tt | ss | ff | sf |" in text


def test_the_balanced_load_and_replica_carry_the_booster_current_at_their_own_drains(tables):
    """A hand calculation on the tables at ss, 85 C, 1.08 V, where the booster is sized: the folding node at the
    sink's vdss plus the fold margin, the cascode's gate one VGS over it, N_NBL with its gate on the diode N_BN's VGS
    and its drain at that gate, and P_NBR at the boosters' VSG with its drain on VSS, each carrying the booster's
    10 uA within the rounding of their fingers."""
    choice = attempts.adopted_choice(attempts.base_choice())
    found = size(choice, tables)
    load, reference, replica, booster = (found[name] for name in ("N_NBL", "N_BN", "P_NBR", "P_NB"))
    sink, cascode = found[found["N_SINK"].unit_of], found["N_CAS"]

    fold = tables.at_id_w("nmos", "ss", 85, l=sink.l, vds=0.3, vsb=0.0, id_w=sink.current / sink.w).vdss \
        + choice.fold_margin
    gate = fold + tables.at_id_w("nmos", "ss", 85, l=cascode.l, vds=0.3, vsb=fold,
                                 id_w=cascode.current / cascode.w).vgs
    vbn = 0.45
    for _ in range(6):
        vbn = tables.at_id_w("nmos", "ss", 85, l=reference.l, vds=vbn, vsb=0.0,
                             id_w=reference.current / reference.w).vgs
    sunk = tables.at_vgs("nmos", "ss", 85, l=load.l, vds=gate, vsb=0.0, vgs=vbn).id_w * load.w
    print(f"N_NBL {load.w} um against N_BN {reference.w} um: {sunk * 1e6:.2f} uA at VBN {vbn:.3f} V, drain {gate:.3f} V")
    assert sunk == pytest.approx(booster.current, rel=0.01)
    assert load.w < reference.w

    # The replica's drain lies a cascode's gate under the boosters', so it is drawn narrower
    vsg = tables.at_id_w("pmos", "ss", 85, l=booster.l, vds=0.3, vsb=0.3, id_w=booster.current / booster.w).vgs
    print(f"P_NBR {replica.w} um against P_NB {booster.w} um, booster VSG about {vsg:.3f} V")
    assert replica.w < booster.w

    # On the circuit's own operating point at VCM 0.55 V, the load still carries within 10 % of it
    figure = evaluate(choice, found, tables, SLOW, 0.55)
    actual = figure.nodes["FP"] + figure.operating["N_CAS"].vgs
    carried = tables.at_vgs("nmos", "ss", 85, l=load.l, vds=actual, vsb=0.0, vgs=figure.operating["N_BN"].vgs).id_w
    assert carried * load.w == pytest.approx(booster.current, rel=0.10)


def test_a_balanced_booster_needs_the_tracking_form():
    choice = replace(attempts.base_choice(), balanced_booster=True)
    with pytest.raises(ValueError, match="need the tracking booster, not 'plain'"):
        devices(choice)


NODESET_BENCH = """* a bench
.nodeset v(outp)={vcm_set} v(ibias)=0.71 v(xdut.fp)=0.19
+ v(xdut.vref)=0.2 v(xdut.sb)={vdd-0.41}
VDD vdd 0 1.2
"""


def test_an_attempts_bench_starts_only_from_the_inner_nets_its_schematic_has():
    text = attempts.known_nodesets(NODESET_BENCH, "loop", {"FP", "VDD", "VSS"})
    print(text)
    assert ".nodeset v(outp)={vcm_set} v(ibias)=0.71 v(xdut.fp)=0.19\n" in text
    assert "vref" not in text and "xdut.sb" not in text
    assert text.endswith("VDD vdd 0 1.2\n")
    assert attempts.known_nodesets(NODESET_BENCH, "loop", {"FP", "VREF", "SB"}).count("v(xdut.") == 3


@pytest.mark.parametrize("text, reason", [
    (NODESET_BENCH + ".nodeset v(outn)=0.5\n", "2 .nodeset lines"),
    (NODESET_BENCH.replace("v(ibias)=0.71", "i(vdd)=1"), "no v\\(node\\)=value"),
])
def test_a_bench_whose_nodeset_cant_be_read_fails(text, reason):
    with pytest.raises(AttemptError, match=reason):
        attempts.known_nodesets(text, "loop", {"FP"})


def test_the_schematic_nets_are_those_of_its_instance_lines():
    text = ".subckt fc_ota VDD VSS\nXMP_NB_P GP FP SB VDD sg13_lv_pmos w=4.46u l=0.5u ng=2\n.ends fc_ota\n"
    assert attempts.schematic_nets(text) == {"GP", "FP", "SB", "VDD", "SG13_LV_PMOS"}


def holding(name, thd, margin, ugf):
    found = outcome(name, thd)
    found.rows.update({row: ("met", "") for row in attempts.BINDING})
    found.values["loop"] = {"pm_deg": {"ss": margin, "ff": margin + 1}, "ugf_mhz": {"ss": ugf, "ff": ugf + 10}}
    return found


@pytest.mark.parametrize("margin, ugf, short", [
    (65.9, 130.0, "keeps 65.9 degrees on its schematic"),
    (66.0, 119.9, "keeps 119.9 MHz on its schematic"),
    (63.5, 110.0, "keeps 63.5 degrees and 110.0 MHz on its schematic"),
])
def test_the_adoption_says_which_target_a_less_distorting_attempt_misses(margin, ugf, short):
    outcomes = {"4B": holding("4B", -68.0, margin, ugf), attempts.ADOPTED: holding(attempts.ADOPTED, -63.0, 68.0, 125.0)}
    text = attempts.adoption(outcomes)
    print(text)
    assert text.startswith(f"The design takes attempt {attempts.ADOPTED} (putra.attempts.ADOPTED): it holds every "
                           "binding row with 68.0 degrees of phase margin and 125.0 MHz")
    assert f"Attempt 4B reaches -68.00 dB but {short}." in text


def test_the_adoption_names_nothing_with_more_distortion_and_says_a_miss():
    outcomes = {"4B": holding("4B", -60.0, 63.0, 130.0), attempts.ADOPTED: holding(attempts.ADOPTED, -63.0, 68.0, 125.0)}
    assert "Attempt 4B" not in attempts.adoption(outcomes)
    outcomes[attempts.ADOPTED].rows["ugf"] = ("missed", "")
    assert attempts.adoption(outcomes).endswith("which misses ugf on its schematic in this run.")
    del outcomes[attempts.ADOPTED].values["loop"]
    outcomes[attempts.ADOPTED].rows["ugf"] = ("met", "")
    with pytest.raises(AttemptError, match="no loop figures"):
        attempts.adoption(outcomes)
