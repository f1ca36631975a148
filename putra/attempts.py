"""The output window study of the plan: three attempts at 1.0 Vpp, each sized by putra.sizing and run on its schematic.

Each attempt is a sizing choice made from the design's form. The sizing sizes it on the tables,
the schematic writer renders it, and signoff runs its schematic through the benches of every
binding row, the supply ramp and the 1.0 Vpp row, with VCM taken from the attempt's own sizing.
The output window of putra.window is measured at the five corners on the same schematic.

Attempt 3 starts from the better of the first two, moves VCM at each supply to the middle of the
window that the window sweep measures, and raises the CMFB crossover in fixed steps until the output
common mode moves less than 10 mV peak to peak over the 1.0 Vpp swing at the five corners.
"""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from putra import bench, window
from putra.gmid import Tables
from putra.netlist import render
from putra.sizing import design as design_table
from putra.sizing.circuit import binding_points
from putra.sizing.operating import vcm_line
from putra.sizing.select import BASE, assess

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "fc_ota.toml"
CONFIG = ROOT / "signoff" / "fc_ota.toml"
REPORT = ROOT / "doc" / "output_window.md"
BENCHES = ("loop", "closed_loop", "offset", "supply", "vdd_ramp", "cmfb", "large_swing", "swing")
BINDING = ("dc_gain", "ugf", "phase_margin", "thd", "sigma_vos", "supply_current", "vdd_ramp", "cmfb_step",
           "supply_current_least", "offset_each")
STRETCH = "thd_1v0"
ROW = re.compile(r"^row (\w+), (met|missed|measured) on the schematic: (.*)$")
VALUE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")
CM_LIMIT_MV = 10.0
BIAS_MARGIN = 0.05

# Phase margin and UGF that an attempt needs on its schematic before it is drawn, because the first drawn
# design lost 3.6 degrees and 7 % between its schematic and its RC extraction
DRAWN_MARGIN = 66.0
DRAWN_UGF = 120.0
CROSSOVERS = (25e6, 37.5e6, 50e6, 75e6)

# The plan's three attempts, taken once with each form of level shift: A puts a PMOS follower between
# the folding node and the one-transistor booster, B compares the folding node with a replica of it
DESCRIPTIONS = {
    "0": "the first drawn design (the layout of commit fa3f3f7): one-transistor NMOS boosters whose VGS sets the "
         "folding node",
    "1A": "the NMOS booster level-shifted by a PMOS follower so the folding node sits at the sink's vdss plus 50 mV "
          "at ss, 85 C, 1.08 V, and the PMOS source and cascode units sized to gm/ID 20 at ss, 85 C",
    "2A": "attempt 1A plus a booster on each PMOS cascode, behind an NMOS follower, so the cascode's source sits at "
          "its source device's vdss plus 50 mV under VDD at ss, 85 C, 1.08 V",
    "3A": "the better of attempts 1A and 2A, with VCM moved to the middle of the measured window at each supply and "
          "the CMFB crossover raised until the output common mode moves under 10 mV over the 1.0 Vpp swing",
    "1B": "the NMOS boosters made PMOS pairs against a replica of the folding node (a copy of the cascode on a "
          "low-voltage cascode bias over a copy of the sink), sized so the folding node sits at the sink's vdss "
          "plus 50 mV at ss, 85 C, 1.08 V, and the PMOS source and cascode units sized to gm/ID 20 at ss, 85 C",
    "2B": "attempt 1B plus NMOS pairs that hold each PMOS cascode's source against BPC, the bias branch's copy of "
          "it, at its source device's vdss plus 50 mV under VDD at ss, 85 C, 1.08 V",
    "3B": "the better of attempts 1B and 2B, with VCM moved to the middle of the measured window at each supply and "
          "the CMFB crossover raised until the output common mode moves under 10 mV over the 1.0 Vpp swing",
    "4B": "attempt 3B with the PMOS source and cascode units of attempt 0 (gm/ID 16 and 18 at tt, 27 C), because "
          "with the units sized to gm/ID 20 at ss, 85 C Magic's resistance extraction of the layout had not finished "
          "after 20 minutes, against 1 minute for the drawn design; it is not one of the plan's three",
    "5B": "attempt 4B without its PMOS booster, the PMOS cascodes on VBPC, with the NMOS booster pair at L 0.5 um "
          "and gm/ID 10, its load and replica sized to carry the booster's current at their own drains, the NMOS "
          "cascode at gm/ID 19, the folding node 35 mV and the PMOS source 10 mV over vdss, and VCM re-centred in "
          "its measured window; it is not one of the plan's three",
}


# The form that the sizing page works out for review, and the half swing of each output at 1.0 Vpp
FORM = "2B"
SWING_PEAK = 0.25

# The attempt that the design takes: the attempt it starts from, what it changes there and its VCM at
# 1.08 and 1.32 V, as the study's run on the page Output window chose them
ADOPTED = "5B"
ADOPTED_FROM = "2B"
ADOPTED_CHANGES = dict(cmfb_crossover=37.5e6, slow_pmos_gm_id=None, pmos_booster="none", balanced_booster=True,
                       tracking_l=0.5, tracking_gm_id=10.0, cascode_gm_id=19.0, fold_margin=0.035, source_margin=0.01)
ADOPTED_VCM = (0.554, 0.676)


class AttemptError(RuntimeError):
    pass


@dataclass
class Outcome:
    """What one attempt reached on its schematic."""

    name: str
    choice: object
    data: dict
    rows: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    windows: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    base: str = None
    folder: str = None
    bias: tuple = None

    def holds(self):
        """Whether every binding row is met at its points."""
        return all(self.rows.get(name, ("missed",))[0] == "met" for name in BINDING)

    def corners(self, key):
        """One large_swing figure at each of the five corners."""
        values = self.values.get("large_swing", {}).get(key, {})
        if sorted(values) != sorted(window.CORNERS):
            raise AttemptError(f"attempt {self.name} has {key} at {', '.join(sorted(values)) or 'no corner'}, "
                               "not at each of the five corners")
        return values

    def worst_thd(self):
        return max(self.corners("thd_db").values())


def base_choice(path=DESIGN):
    """The study's starting form, attempt 0: the plan's base with the design's topology, lengths and pair current,
    and the one-transistor boosters."""
    with open(path, "rb") as handle:
        drawn = tomllib.load(handle)
    form, devices = drawn["design"], drawn["devices"]
    return replace(BASE, topology=form["topology"], k=form["k"], pair_current=form["pair_current_ua"] * 1e-6,
                   sink_l=devices["N_SINK"]["l"], cascode_l=devices["N_CAS"]["l"])


def first_choices(base):
    """The sizing choices of attempts 1 and 2 of each form of level shift."""
    slow = dict(slow_pmos_gm_id=20.0, fold_margin=0.05)
    follower = replace(base, booster="shifted", boost_l=4.0, **slow)
    tracking = replace(base, booster="tracking", **slow)
    return {"1A": follower, "2A": replace(follower, pmos_booster="shifted", source_margin=0.05),
            "1B": tracking, "2B": replace(tracking, pmos_booster="tracking", source_margin=0.05)}


def adopted_choice(base):
    """The sizing choice of the adopted attempt on the decided form."""
    return replace(first_choices(base)[ADOPTED_FROM], **ADOPTED_CHANGES)


def form_choice():
    """The sizing choice of the form put to review."""
    return first_choices(base_choice())[FORM]


def better(first, second):
    """The attempt that holds every binding row with the lower worst 1.0 Vpp THD; a tie goes to the first."""
    def rank(outcome):
        return (not outcome.holds(), outcome.worst_thd(), outcome.name)
    return min((first, second), key=rank)


def centred(vcm, margins):
    """VCM at one supply moved to the middle of the window that every corner at that supply shares.

    margins lists, for each corner, the margins over vdss of the PMOS and the NMOS cascode at zero
    differential output. Moving VCM up by d takes d from the PMOS cascode and gives it to the NMOS one,
    so the shared window is widest where the least PMOS margin less d equals the least NMOS one plus d.
    """
    if not margins:
        raise AttemptError("no corner to centre VCM on")
    pmos = min(pair[0] for pair in margins)
    nmos = min(pair[1] for pair in margins)
    return vcm + (pmos - nmos) / 2


def cascode_margins(result):
    """(PMOS, NMOS) cascode margins at zero output of one window result, the lesser side of each."""
    if "closed" in result:
        raise AttemptError(f"no window to centre VCM in: {result['closed']}")
    zero = result["zero"]
    try:
        return (min(zero["P_CAS_P"], zero["P_CAS_N"]), min(zero["N_CAS_P"], zero["N_CAS_N"]))
    except KeyError as missing:
        raise AttemptError(f"the window result has no margin of {missing}") from None


def settled(moves):
    """Whether the output common mode moves under the 10 mV limit at every corner."""
    return max(moves.values()) < CM_LIMIT_MV


def config_text(text, folder):
    """signoff/fc_ota.toml cut to the OTA cell, its benches and rows, with the schematic and decks in folder."""
    blocks = re.split(r"(?m)^(?=\[)", text)
    kept = [blocks[0]]
    relative = folder.relative_to(ROOT).as_posix()
    for block in blocks[1:]:
        header = block.split("\n", 1)[0].strip()
        if header in ("[library]", "[[fault]]"):
            continue
        if header == "[[cell]]":
            if 'name = "fc_ota"' not in block:
                continue
            block = re.sub(r'(?m)^schematic = ".*"$', f'schematic = "{relative}/fc_ota.spice"', block)
        if header == "[[bench]]":
            block = re.sub(r'(?m)^deck = "benches/(\w+\.sp)"$', rf'deck = "{relative}/benches/\1"', block)
        kept.append(block)
    result = "".join(kept)
    if f'schematic = "{relative}/fc_ota.spice"' not in result:
        raise AttemptError("the sign-off configuration has no fc_ota cell with a schematic")
    return result


def bench_text(text, name, vcm):
    """A bench with the attempt's VCM line in place of the bench's own."""
    found = 0
    for key, value in (("vcm_low", vcm[0]), ("vcm_high", vcm[1])):
        text, count = re.subn(rf"(?m)^\.param {key} = \S+$", f".param {key} = {value:.3f}", text)
        found += count
    if found != 2:
        raise AttemptError(f"the bench {name} has no single vcm_low and vcm_high parameters")
    return text


def schematic_nets(text):
    """Every net name that the rendered subcircuit's instance lines use, in upper case."""
    nets = set()
    for line in text.splitlines():
        if line[:1].upper() == "X":
            nets.update(word.upper() for word in line.split()[1:] if "=" not in word)
    return nets


def known_nodesets(text, name, nets):
    """A bench whose .nodeset keeps only the inner nets that the attempt's schematic has.

    The benches start from every inner net of the drawn form, and another form lacks some of them,
    which ngspice refuses.
    """
    lines = text.splitlines(keepends=True)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".nodeset")]
    if len(heads) > 1:
        raise AttemptError(f"the bench {name} has {len(heads)} .nodeset lines, not one")
    if not heads:
        return text
    end = heads[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    terms = " ".join(line.strip().lstrip("+").strip() for line in lines[heads[0]:end])[len(".nodeset"):].split()
    kept = []
    for term in terms:
        match = re.fullmatch(r"v\(xdut\.(\w+)\)=\S+", term, re.I)
        if match is None and not re.fullmatch(r"v\(\w+\)=\S+", term, re.I):
            raise AttemptError(f"the bench {name} has a .nodeset term {term!r} that is no v(node)=value")
        if match is None or match.group(1).upper() in nets:
            kept.append(term)
    return "".join(lines[:heads[0]]) + ".nodeset " + " ".join(kept) + "\n" + "".join(lines[end:])


def parse(log, bench_name):
    """Row verdicts and per-point values that signoff sim printed for one bench."""
    rows, values = {}, {}
    for line in log.splitlines():
        match = ROW.match(line)
        if match:
            rows[match.group(1)] = (match.group(2), match.group(3))
            continue
        match = VALUE.match(line)
        if match and match.group(1) == bench_name:
            where = line.split(":", 1)[0][len(bench_name) + 1:]
            for item in match.group(3).split(", "):
                key, _, number = item.partition("=")
                try:
                    values.setdefault(key, {})[where] = float(number)
                except ValueError:
                    continue
    if not rows and bench_name not in ("swing",):
        raise AttemptError(f"signoff printed no row for the {bench_name} bench")
    return rows, values


def simulate(config, bench_name, folder):
    """One bench of the attempt's configuration on its schematic, as sign-off runs it."""
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench_name, "--schematic"], cwd=ROOT,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / f"{bench_name}.log").write_text(log)
    # signoff sim exits with 1 when a row is missed, which is a result here, and with 2 on an error
    rows, values = parse(log, bench_name)
    missed = [name for name, (verdict, _) in rows.items() if verdict == "missed"]
    if result.returncode and not (result.returncode == 1 and missed):
        raise AttemptError(f"signoff sim {bench_name} failed (exit {result.returncode}):\n{log[-1500:]}")
    return rows, values


def prepare(name, choice, tables, vcm=None):
    """Size an attempt, render its schematic and write its benches and configuration; returns its outcome."""
    candidate = assess(choice, tables)
    if candidate.error:
        raise AttemptError(f"attempt {name} can't be sized: {candidate.error}")
    supplies = sorted(candidate.vcm)
    line = vcm or (candidate.vcm[supplies[0]][0], candidate.vcm[supplies[-1]][0])
    data = design_table.table(choice, candidate.sized, candidate.sized.degeneration, line)
    outcome = Outcome(name, choice, data)
    outcome.notes = list(candidate.misses)
    folder = ROOT / "build" / "attempts" / name
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    schematic = render(data, source=f"attempt {name} of putra.attempts")
    (folder / "fc_ota.spice").write_text(schematic)
    (folder / "fc_ota.toml").write_text(design_table.to_toml(data, f"fc_ota sizes of attempt {name}, generated by "
                                                                    "putra.attempts. Do not edit."))
    nets = schematic_nets(schematic)
    for bench_name in BENCHES:
        text = (ROOT / "benches" / f"{bench_name}.sp").read_text()
        text = known_nodesets(bench_text(text, bench_name, line), bench_name, nets)
        (folder / "benches" / f"{bench_name}.sp").write_text(text)
    (folder.parent / f"{name}.toml").write_text(config_text(CONFIG.read_text(), folder))
    return outcome


def measure(outcome, benches=BENCHES, jobs=5):
    """Run the attempt's benches and its window sweeps; fills the outcome in place."""
    folder = ROOT / "build" / "attempts" / outcome.name
    config = folder.parent / f"{outcome.name}.toml"
    for name in benches:
        rows, values = simulate(config, name, folder)
        outcome.rows.update(rows)
        outcome.values[name] = values
    counts = {name: device["count"] for name, device in outcome.data["devices"].items()}
    swing = (folder / "benches" / "swing.sp").read_text()
    with ThreadPoolExecutor(jobs) as pool:
        futures = {corner: pool.submit(closed_or_measured, corner, folder / "window" / corner, folder / "fc_ota.spice",
                                       counts, swing)
                   for corner in window.CORNERS}
        outcome.windows = {corner: future.result() for corner, future in futures.items()}
    low, high = supply_line(outcome)
    outcome.bias = window.bias_margins(folder / "bias", (folder / "fc_ota.spice").read_text(),
                                       vcm_line(1.08, low, 1.32, high), binding_points(), jobs)
    return outcome


def closed_or_measured(corner, folder, schematic, counts, swing):
    """The window at one corner, or the reason it has none when a device sits under vdss at zero output."""
    try:
        return window.run_corner(corner, folder, schematic, counts, swing)
    except window.WindowError as error:
        if "at zero output" not in str(error):
            raise
        return {"closed": str(error)}


# Supply and ground drops over the output stacks' sources on the RC netlist of a drawn layout, from the
# page Static drops (make drops on commit fa3f3f7): P_SRC from VDD and N_SINK from VSS at their worst points.
# The layout of attempt 5B (commit ffeb2b8) reads 2.17 and 2.76 mV, within 0.02 mV of these
DROPS = {"pmos": 2.18e-3, "nmos": 2.74e-3}


def after_drops(result, key="peaks"):
    """Margins at both peaks with the drawn layout's drop taken off every device of that stack's kind."""
    kinds = dict(window.STACK)
    shown = {}
    for label, (low, high) in result[key].items():
        drop = DROPS[kinds[label.rsplit("_", 1)[0]]]
        shown[label] = (low - drop, high - drop)
    return shown


def supply_line(outcome):
    """The attempt's VCM at both supply ends, read back from its design table."""
    form = outcome.data["design"]
    return form["vcm_low"], form["vcm_high"]


def recentre(outcome):
    """The VCM line with each supply's VCM moved to the middle of the window that its corners share."""
    low, high = supply_line(outcome)
    at = {1.08: low, 1.32: high}
    line = []
    for vdd in (1.08, 1.32):
        corners = [name for name, (_, supply) in window.CORNERS.items() if abs(supply - vdd) < 1e-9]
        line.append(centred(at[vdd], [cascode_margins(outcome.windows[name]) for name in corners]))
    return tuple(line)


def study(tables, log=lambda text: print(text, flush=True)):
    """Attempt 0 and attempts 1 to 3 of each form of level shift, each sized, rendered and measured."""
    base = base_choice()
    outcomes = {}
    for name, choice in {"0": base, **first_choices(base)}.items():
        log(f"attempt {name}: sizing and running the benches")
        outcomes[name] = measure(prepare(name, choice, tables))
        log(f"attempt {name}: worst 1.0 Vpp THD {outcomes[name].worst_thd():.2f} dB, binding rows "
            f"{'held' if outcomes[name].holds() else 'not all held'}")
    for form in ("A", "B"):
        outcomes[f"3{form}"] = third(outcomes[f"1{form}"], outcomes[f"2{form}"], form, tables, log)

    # Attempt 3B again with the PMOS units at their size before the study
    kept = outcomes["3B"]
    log("attempt 4B: attempt 3B with the PMOS source and cascode units of attempt 0")
    outcomes["4B"] = measure(prepare("4B", replace(kept.choice, slow_pmos_gm_id=None), tables, vcm=supply_line(kept)))

    # The adopted form, run once at its sizing's VCM and again with VCM in the middle of its measured window
    log(f"attempt {ADOPTED}: the adopted form at its sizing's VCM")
    first = measure(prepare(f"{ADOPTED}.1", adopted_choice(base), tables))
    line = recentre(first)
    log(f"attempt {ADOPTED}: VCM re-centred to {line[0]:.3f} / {line[1]:.3f} V")
    outcomes[ADOPTED] = measure(prepare(ADOPTED, adopted_choice(base), tables, vcm=tuple(round(v, 3) for v in line)))
    return {name: outcomes[name] for name in DESCRIPTIONS}


def third(first, second, form, tables, log):
    """Attempt 3 of one form: the better attempt re-centred, with the CMFB crossover raised in steps.

    The steps stop at the first that moves the output common mode under the limit at every corner and
    holds every binding row; the best step tried is kept when none does.
    """
    best = better(first, second)
    line = recentre(best)
    tried = []
    for step, crossover in enumerate(CROSSOVERS, 1):
        log(f"attempt 3{form}: attempt {best.name} with VCM {line[0]:.3f} / {line[1]:.3f} V and the CMFB crossover "
            f"sized for {crossover / 1e6:g} MHz")
        outcome = measure(prepare(f"3{form}.{step}", replace(best.choice, cmfb_crossover=crossover), tables, vcm=line))
        tried.append(outcome)
        if settled(outcome.corners("cm_pp_mv")) and outcome.holds():
            break
    kept = min(tried, key=lambda outcome: (not outcome.holds(), outcome.worst_thd(), outcome.name))
    kept.steps = [(outcome.choice.cmfb_crossover, max(outcome.corners("cm_pp_mv").values()), outcome.worst_thd(),
                   outcome.holds(), outcome.data["degeneration"]["l"]) for outcome in tried]
    kept.base = best.name
    kept.folder = kept.name
    kept.name = f"3{form}"
    return kept


def _changed(drawn, data):
    """Devices whose size or count differs from attempt 0's, and devices that attempt 0 lacks."""
    rows = []
    for name, device in data["devices"].items():
        old = drawn["devices"].get(name)
        new = f"{device['w']:g} / {device['l']:g} / {device['ng']} x {device['count']}"
        if old is None:
            rows.append(f"| {name} | none | {new} |")
        elif any(old[key] != device[key] for key in ("w", "l", "ng", "count")):
            rows.append(f"| {name} | {old['w']:g} / {old['l']:g} / {old['ng']} x {old['count']} | {new} |")
    return rows


def _section(outcome, drawn):
    name = outcome.name
    low, high = supply_line(outcome)
    lines = [f"## Attempt {name}" if name != "0" else "## The first drawn design (attempt 0)", "",
             DESCRIPTIONS[name][0].upper() + DESCRIPTIONS[name][1:] + ".", "",
             f"Sized by putra.sizing as {outcome.choice.name}. VCM is {low:.3f} V at 1.08 V and {high:.3f} V at "
             f"1.32 V. The schematic is build/attempts/{outcome.folder or name}/fc_ota.spice.", ""]
    changed = _changed(drawn, outcome.data)
    if name != "0" and changed:
        lines += ["Devices that differ from attempt 0 (W um / L um / fingers x instances):", "",
                  "| device | attempt 0 | this attempt |", "|---|---|---|", *changed, ""]
    if outcome.steps:
        lines += [f"Attempt {name} starts from attempt {outcome.base}. CMFB crossover steps, each measured on the "
                  "schematic at the five corners and the binding points; the page shows the step kept:", "",
                  "| crossover sized for MHz | degeneration L um | most output CM movement mV pp | worst 1.0 Vpp THD dB | "
                  "binding rows |", "|---|---|---|---|---|"]
        for crossover, move, thd, held, length in outcome.steps:
            lines.append(f"| {crossover / 1e6:g} | {length:g} | {move:.2f} | {thd:.2f} | {'held' if held else 'missed'} |")
        lines.append("")
    lines += ["Rows as signoff sim printed them on the schematic:", "", "| row | verdict | figure |", "|---|---|---|"]
    for row in (*BINDING, STRETCH, "swing"):
        verdict, text = outcome.rows.get(row, ("not printed", ""))
        lines.append(f"| {row} | {verdict} | {text} |")
    thd = outcome.corners("thd_db")
    moves = outcome.corners("cm_pp_mv")
    lines += ["", "| corner | 1.0 Vpp THD dB | output CM movement mV pp | window Vpp | first under vdss |",
              "|---|---|---|---|---|"]
    for corner in window.CORNERS:
        result = outcome.windows[corner]
        temp, vdd = window.CORNERS[corner]
        if "closed" in result:
            lines.append(f"| {corner} {temp} C {vdd:.2f} V | {thd[corner]:.2f} | {moves[corner]:.2f} | none | "
                         f"{result['closed'].split(' is under')[0]} at zero output |")
            continue
        lines.append(f"| {corner} {temp} C {vdd:.2f} V | {thd[corner]:.2f} | {moves[corner]:.2f} | "
                     f"{result['high'] - result['low']:.3f} | {result['high_label'] or 'none in the sweep'} |")
    measured = [corner for corner in window.CORNERS if "closed" not in outcome.windows[corner]]
    if measured:
        lines += ["", "Margins over vdss in mV at the low and high peaks (-0.5 and +0.5 V), after the drawn layout's "
                  "drops:", "", "| device | " + " | ".join(measured) + " |", "|---|" + "---|" * len(measured)]
        shown = {corner: after_drops(outcome.windows[corner]) for corner in measured}
        for label in shown[measured[0]]:
            cells = [f"{1e3 * shown[corner][label][0]:.0f} / {1e3 * shown[corner][label][1]:.0f}" for corner in measured]
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
        lines += ["", "Margins over vdss in mV at the low and high peaks of 0.6 Vpp (-0.3 and +0.3 V), after the drawn "
                  "layout's drops:", "", "| device | " + " | ".join(measured) + " |", "|---|" + "---|" * len(measured)]
        shown = {corner: after_drops(outcome.windows[corner], "small_peaks") for corner in measured}
        for label in shown[measured[0]]:
            cells = [f"{1e3 * shown[corner][label][0]:.0f} / {1e3 * shown[corner][label][1]:.0f}" for corner in measured]
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
    if outcome.bias is not None:
        lines += ["", *_bias_lines(outcome.bias)]
    if outcome.notes:
        lines += ["", "The sizing's own misses on the tables: " + "; ".join(outcome.notes) + "."]
    return lines + [""]


def _bias_lines(bias):
    """Every transistor within 50 mV of vdss at zero output at its worst binding point, and the booster offsets."""
    margins, offsets = bias
    close = sorted((margin, label, point) for label, (margin, point) in margins.items() if margin < BIAS_MARGIN)
    lines = [f"At zero output ({len(margins)} transistors, the sizing's open-loop deck at the 20 binding points), "
             + (f"{len(close)} lie within {BIAS_MARGIN * 1e3:.0f} mV of vdss at their worst point:" if close else
                f"every transistor keeps {BIAS_MARGIN * 1e3:.0f} mV over vdss.")]
    if close:
        lines += ["", "| device | least margin mV | at |", "|---|---|---|"]
        lines += [f"| {label} | {margin * 1e3:.1f} | {point} |" for margin, label, point in close]
    if offsets:
        (low, low_at), (high, high_at) = offsets["low"], offsets["high"]
        lines += ["", f"The folding nodes sit {low * 1e3:.1f} mV ({low_at}) to {high * 1e3:.1f} mV ({high_at}) from the "
                      "replica's VREF."]
    return lines


def loop_worst(outcome):
    """The least phase margin and UGF of an attempt's loop bench over its points."""
    values = outcome.values.get("loop", {})
    try:
        return min(values["pm_deg"].values()), min(values["ugf_mhz"].values())
    except (KeyError, ValueError):
        raise AttemptError(f"attempt {outcome.name} has no loop figures to state") from None


def adoption(outcomes):
    """The sentences that say which attempt the design takes, what its schematic holds, and why the attempts with
    less distortion are not taken."""
    outcome = outcomes[ADOPTED]
    if not outcome.holds():
        missed = [row for row in BINDING if outcome.rows.get(row, ("missed",))[0] != "met"]
        return (f"The design takes attempt {outcome.name} (putra.attempts.ADOPTED), which misses "
                f"{', '.join(missed)} on its schematic in this run.")
    margin, ugf = loop_worst(outcome)
    text = (f"The design takes attempt {outcome.name} (putra.attempts.ADOPTED): it holds every binding row with "
            f"{margin:.1f} degrees of phase margin and {ugf:.1f} MHz at its worst points, against the "
            f"{DRAWN_MARGIN:g} degrees and {DRAWN_UGF:g} MHz that a drawing needs on the schematic, and reaches "
            f"{outcome.worst_thd():.2f} dB at 1.0 Vpp.")
    for other in outcomes.values():
        if other is outcome or not other.holds() or other.worst_thd() >= outcome.worst_thd():
            continue
        other_margin, other_ugf = loop_worst(other)
        short = [f"{other_margin:.1f} degrees" if other_margin < DRAWN_MARGIN else "",
                 f"{other_ugf:.1f} MHz" if other_ugf < DRAWN_UGF else ""]
        short = " and ".join(item for item in short if item)
        text += (f" Attempt {other.name} reaches {other.worst_thd():.2f} dB but keeps "
                 f"{short or 'both targets'} on its schematic.")
    return text


def report(outcomes, commit, seconds):
    drawn = outcomes["0"].data
    held = [outcome for name, outcome in outcomes.items() if name != "0" and outcome.holds()]
    best = min(held, key=lambda outcome: (outcome.worst_thd(), outcome.name)) if held else None
    lines = ["# Output window", "",
             f"Generated by `python3 -m putra.attempts` (`make window`) on commit {commit}; do not edit. Each attempt "
             "of the plan's output window study is sized by putra.sizing, rendered by the schematic writer and run "
             "on its schematic by `signoff sim ... --schematic` through the benches of the binding rows, the supply "
             "ramp, the CMFB step, the swing and the 1.0 Vpp row, at the points those rows name, with VCM from the "
             "attempt's own sizing. The window sweep of putra.window then runs at the five corners: the gain-2 stage "
             "is swept at DC over its differential input, a device's margin is |VDS| - |vdss|, and the window is the "
             "differential output range about zero over which every output-stack device keeps a margin of zero or "
             "more. The peaks of a 1.0 Vpp swing lie at -0.5 and +0.5 V of differential output. The output CM "
             "movement is the peak-to-peak of (OUTP + OUTN) / 2 over the 7 recorded periods of the 1.0 Vpp bench.", "",
             "| attempt | binding rows at their points | worst 1.0 Vpp THD dB | " + " | ".join(window.CORNERS) + " |",
             "|---|---|---|" + "---|" * len(window.CORNERS)]
    for name, outcome in outcomes.items():
        missed = [row for row in BINDING if outcome.rows.get(row, ("missed",))[0] != "met"]
        thd = outcome.corners("thd_db")
        lines.append(f"| {name} | {'all held' if not missed else 'missed: ' + ', '.join(missed)} | "
                     f"{outcome.worst_thd():.2f} | " + " | ".join(f"{thd[corner]:.2f}" for corner in window.CORNERS)
                     + " |")
    lines.append("")
    if best is None:
        lines.append("No attempt holds every binding row, so none can be adopted.")
    else:
        reached = "reaches" if best.worst_thd() <= -60 else "misses"
        lines.append(f"Of the attempts that hold every binding row, attempt {best.name} has the lowest worst 1.0 Vpp "
                     f"THD, {best.worst_thd():.2f} dB, and {reached} the -60 dB of the row at the five corners.")
    if ADOPTED in outcomes:
        lines += ["", adoption(outcomes)]
    lines.append("")
    for outcome in outcomes.values():
        lines += _section(outcome, drawn)
    lines += [f"The study took {seconds:.0f} s of wall time, one ngspice thread a run.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m putra.attempts",
                                     description="Size and run the three attempts of the output window study.")
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--out", default=str(REPORT), help="report page")
    arguments = parser.parse_args(argv)
    start = time.time()
    tables = Tables(arguments.tables, kit_name="ihp-sg13g2")
    try:
        outcomes = study(tables)
        text = report(outcomes, bench.commit(), time.time() - start)
    except (AttemptError, window.WindowError, bench.BenchError) as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    partial = out.with_name(out.name + ".part")
    partial.write_text(text)
    partial.replace(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
