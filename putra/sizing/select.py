"""Candidates, their budgets over the binding points, and the topology decision."""

from dataclasses import dataclass, field, replace

from putra.gmid import TableRangeError
from putra.sizing.circuit import PEAK, Choice, binding_points, startup_margin
from putra.sizing.evaluate import SizingError, evaluate, size

# Design targets of the budgets, with the specification's limits beside them
TARGETS = {
    "gain_db": (58.0, 55.0),
    "ugf_hz": (125e6, 100e6),
    "phase_margin": (65.0, 60.0),
    "sigma_vos": (1.3e-3, 2.0e-3),
    "supply": (0.7e-3, 1.0e-3),
}
HEADROOM = 0.05
FORMS = (("conventional", 1), ("recycling", 2), ("recycling", 3))
BOOSTED = (("boosted", 1),)
PRIORITY = {("conventional", 1): 0, ("recycling", 2): 1, ("recycling", 3): 2, ("boosted", 1): 3}
SINK_LENGTHS = (4.0, 3.0, 2.0)
CASCODE_LENGTHS = (2.0, 1.0, 0.5)
PAIR_CURRENTS = (120e-6, 140e-6)
BASE = Choice("conventional", cascode_gm_id=18.0, pcascode_gm_id=18.0, source_gm_id=16.0, sink_gm_id=16.0,
              source_margin=0.06, fold_target=0.29)


@dataclass
class Candidate:
    choice: Choice
    sized: dict = None
    figures: list = field(default_factory=list)
    vcm: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    error: str = ""

    @property
    def priority(self):
        """Plan order: form first, then the longest lengths, then the least current."""
        choice = self.choice
        return (PRIORITY[(choice.topology, choice.k)], -choice.sink_l, -choice.cascode_l, choice.pair_current)

    def worst(self, name, pick=min):
        return pick(getattr(figure, name) for figure in self.figures)

    def holds_gain_limit(self):
        return not self.error and self.worst("gain_db") >= TARGETS["gain_db"][1]


def choose_vcm(windows):
    """Middle of the output window shared by every point at one supply."""
    low = max(window[0] for window in windows)
    high = min(window[1] for window in windows)
    return (low + high) / 2, low, high


def assess(choice, tables, points=None):
    """Size one candidate and judge it at every binding point against the design targets."""
    candidate = Candidate(choice)
    points = points or binding_points()
    try:
        candidate.sized = size(choice, tables)

        # Choose VCM per supply so that the output sits mid-window, allowing for the CMFB loop's own shift
        windows, shifts = {}, {}
        for point in points:
            figure = evaluate(choice, candidate.sized, tables, point, 0.6)
            windows.setdefault(point.vdd, []).append(figure.window)
            shifts.setdefault(point.vdd, []).append(figure.nodes["OUT"] - 0.6)
        for vdd, found in windows.items():
            middle, low, high = choose_vcm(found)
            candidate.vcm[vdd] = (middle - sum(shifts[vdd]) / len(shifts[vdd]), low, high)
        candidate.figures = [evaluate(choice, candidate.sized, tables, point, candidate.vcm[point.vdd][0])
                             for point in points]
    except (TableRangeError, SizingError, ValueError) as error:
        candidate.error = str(error)
        candidate.misses = [f"can't be sized: {error}"]
        return candidate
    candidate.misses = misses(candidate)
    return candidate


def misses(candidate):
    """Every design target that a candidate misses, with its worst figure and where."""
    found = []
    for name, (target, _) in TARGETS.items():
        lowest = name in ("gain_db", "ugf_hz", "phase_margin")
        pick = min if lowest else max
        figure = pick(candidate.figures, key=lambda item: getattr(item, name))
        value = getattr(figure, name)
        if (value < target) if lowest else (value > target):
            found.append(f"{name} {_show(name, value)} at {figure.point} (target {_show(name, target)})")
    for figure in candidate.figures:
        if not 0.0 < figure.cmfb_share < 2.0:
            found.append(f"the CMFB sinks would need {figure.cmfb_share:.2f} times their nominal current at "
                         f"{figure.point}, outside what the error pair can steer")
        for device, margin in figure.margins.items():
            if margin < HEADROOM:
                found.append(f"headroom of {device} {margin * 1e3:.0f} mV at {figure.point} (target 50 mV)")
    for vdd, (vcm, low, high) in candidate.vcm.items():
        if high - low < 2 * PEAK:
            found.append(f"output window at {vdd:.2f} V is {(high - low) * 1e3:.0f} mV wide over all corners, "
                         f"under the {2 * PEAK * 1e3:.0f} mV that a 0.6 Vpp differential swing needs")
    if candidate.choice.topology == "recycling" and startup_margin(candidate.choice) <= 1.0:
        found.append("the sinks not fed by the input pair can't pull the outputs down from VDD")
    return found


def _show(name, value):
    units = {"gain_db": (1, "dB"), "ugf_hz": (1e-6, "MHz"), "phase_margin": (1, "deg"), "sigma_vos": (1e3, "mV"),
             "supply": (1e3, "mA")}
    scale, unit = units[name]
    return f"{value * scale:.3g} {unit}"


def candidates(forms, base=BASE):
    for topology, k in forms:
        for sink_l in SINK_LENGTHS:
            for cascode_l in CASCODE_LENGTHS:
                for pair in PAIR_CURRENTS:
                    yield replace(base, topology=topology, k=k, sink_l=sink_l, cascode_l=cascode_l, pair_current=pair)


def shortfall(candidate):
    """How badly a candidate misses: limits broken, then targets missed, then the summed relative shortfall."""
    limits = targets = 0
    total = 0.0
    for name, (target, limit) in TARGETS.items():
        lowest = name in ("gain_db", "ugf_hz", "phase_margin")
        worst = candidate.worst(name, min if lowest else max)
        missed = (target - worst) / target if lowest else (worst - target) / target
        limits += (worst < limit) if lowest else (worst > limit)
        targets += missed > 0
        total += max(0.0, missed)
    headroom = [max(0.0, HEADROOM - margin) / HEADROOM for figure in candidate.figures for margin in figure.margins.values()]
    targets += any(headroom)
    total += sum(headroom) / max(1, len(candidate.figures))
    return limits, targets, round(total, 9)


def pick(assessed):
    """The chosen candidate: the first in plan order that misses nothing, else the one that misses least."""
    sized = [candidate for candidate in assessed if not candidate.error]
    if not sized:
        raise SizingError("no candidate could be sized")
    clean = [candidate for candidate in sized if not candidate.misses]
    if clean:
        return min(clean, key=lambda candidate: candidate.priority)
    return min(sized, key=lambda candidate: (shortfall(candidate), candidate.priority))


def decide(tables, forms=FORMS, boosted=BOOSTED, base=BASE, assess_one=assess):
    """Size both forms; bring the gain-boosted cascode forward when neither holds the gain limit everywhere."""
    assessed = [assess_one(choice, tables) for choice in candidates(forms, base)]
    reasons = []
    if any(not candidate.misses for candidate in assessed):
        chosen = pick(assessed)
        reasons.append("it is the first in plan order that meets every design target")
        return chosen, assessed, reasons
    if not any(candidate.holds_gain_limit() for candidate in assessed):
        reasons.append("no conventional or recycling candidate holds the 55 dB gain limit at every point, "
                       "so the gain-boosted NMOS cascode is brought forward")
        assessed += [assess_one(choice, tables) for choice in candidates(boosted, base)]
        chosen = pick([candidate for candidate in assessed if candidate.choice.topology == "boosted"])
    else:
        chosen = pick(assessed)
    if chosen.misses:
        limits, targets, total = shortfall(chosen)
        reasons.append(f"no candidate meets every design target; this one breaks {limits} limits on the tables and "
                       f"misses {targets} kinds of target by the least summed shortfall ({total:.3g})")
    else:
        reasons.append("it is the first in plan order that meets every design target")
    return chosen, assessed, reasons
