"""Textbook relations of the folded cascode, from the tables and from the operating point."""

import math
from dataclasses import dataclass

from putra.sizing.circuit import BOLTZMANN, GAMMA

# Textbook indices of each relation and the devices they stand for
MAPPING = {
    "output resistance": {"1": "P_IN (input device)", "2": "N_CAS (NMOS cascode, gm times 1 + booster gain when boosted)",
                          "3": "N_SINK and N_CMFB in parallel (NMOS sinks)", "PMOS side": "P_CAS over P_SRC"},
    "differential swing": {"6": "P_SRC (PMOS source)", "8": "P_CAS (PMOS cascode)",
                           "bottom": "V(F), the folding node, plus vdss of N_CAS"},
    "input noise": {"1": "P_IN (input device)", "2": "N_SINK, N_CMFB and P_SRC (the branch's current sources)"},
    "cascode window, PMOS": {"1": "P_SRC (mirror device)", "2": "P_CAS (its cascode)", "Vb": "VDD - VBPC"},
    "cascode window, NMOS": {"1": "N_SINK (mirror device)", "2": "N_CAS (its cascode)",
                             "Vb": "the N_CAS gate (booster output or VBNC)"},
}
TOLERANCE = {"output resistance": 0.25, "differential swing": 0.10, "input noise": 0.15,
             "cascode window, PMOS": 0.03, "cascode window, NMOS": 0.03}


class RelationError(ValueError):
    pass


@dataclass(frozen=True)
class Small:
    """Small-signal values of one device, or of several identical instances in parallel."""

    gm: float
    gds: float
    vgs: float
    vth: float
    vdss: float


@dataclass(frozen=True)
class Stack:
    """What the relations need at one point: devices by role and a few node voltages."""

    vdd: float
    temp: float
    fold: float
    vb_p: float
    vb_n: float
    inputs: Small
    ncas: Small
    sinks: Small
    pcas: Small
    psrc: Small
    booster_gain: float = 0.0
    pmos_booster_gain: float = 0.0


def parallel(*values):
    if any(value <= 0 for value in values):
        raise RelationError(f"a resistance is not positive: {values}")
    return 1 / sum(1 / value for value in values)


def output_resistance(stack):
    """Rout = ro2 (1 + gm2 (ro1 || ro3)), in parallel with the PMOS side ro (1 + gm ro)."""
    ro1, ro2, ro3 = 1 / stack.inputs.gds, 1 / stack.ncas.gds, 1 / stack.sinks.gds
    gm2 = stack.ncas.gm * (1 + stack.booster_gain)
    down = ro2 * (1 + gm2 * parallel(ro1, ro3))
    up = (1 / stack.pcas.gds) * (1 + (1 + stack.pmos_booster_gain) * stack.pcas.gm / stack.psrc.gds)
    return parallel(down, up)


def differential_swing(stack):
    """2 (VDD - Vov6 - Vov8), less the bottom of the stack: V(F) and the NMOS cascode's vdss."""
    return 2 * (stack.vdd - stack.psrc.vdss - stack.pcas.vdss - stack.ncas.vdss - stack.fold)


def input_noise(stack):
    """4kT gamma (1/gm1 + gm2/gm1^2) per side, as a differential density in V/rtHz."""
    four_kt = 4 * BOLTZMANN * (273.15 + stack.temp)
    gm1 = stack.inputs.gm
    gm2 = stack.sinks.gm + stack.psrc.gm
    return math.sqrt(2 * four_kt * GAMMA * (1 / gm1 + gm2 / gm1 ** 2))


def cascode_window(mirror, cascode, vb):
    """VGS2 + VDSsat1 <= Vb <= VGS1 + VTH2, and the condition VDSsat2 <= VTH1 that opens it."""
    low = cascode.vgs + mirror.vdss
    high = mirror.vgs + cascode.vth
    return {"low": low, "vb": vb, "high": high, "holds": low <= vb <= high, "condition": cascode.vdss <= mirror.vth}


def all_relations(stack):
    return {
        "output resistance": output_resistance(stack),
        "differential swing": differential_swing(stack),
        "input noise": input_noise(stack),
        "cascode window, PMOS": cascode_window(stack.psrc, stack.pcas, stack.vb_p),
        "cascode window, NMOS": cascode_window(stack.sinks, stack.ncas, stack.vb_n),
    }


def compare(name, hand, simulated):
    """Ratio and verdict of one relation; a window compares Vb and both edges in volts."""
    tolerance = TOLERANCE[name]
    if isinstance(hand, dict):
        worst = max(abs(hand[key] - simulated[key]) for key in ("low", "vb", "high"))
        agrees = worst <= tolerance and hand["holds"] == simulated["holds"]
        return {"ratio": simulated["vb"] / hand["vb"], "agrees": agrees, "error": worst,
                "reason": "" if agrees else _window_reason(hand, simulated, worst, tolerance)}
    if hand <= 0 or simulated <= 0:
        return {"ratio": float("nan"), "agrees": False, "error": float("nan"),
                "reason": "a value is not positive, so the stack is out of saturation"}
    ratio = simulated / hand
    agrees = abs(ratio - 1) <= tolerance
    return {"ratio": ratio, "agrees": agrees, "error": abs(ratio - 1),
            "reason": "" if agrees else f"differs by {abs(ratio - 1) * 100:.0f} %, over the {tolerance * 100:.0f} % allowed"}


def _window_reason(hand, simulated, worst, tolerance):
    if hand["holds"] != simulated["holds"]:
        return "the window holds on one side and not on the other"
    return f"an edge differs by {worst * 1e3:.0f} mV, over the {tolerance * 1e3:.0f} mV allowed"
