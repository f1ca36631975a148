"""Design table for the schematic template."""

import math

from putra.netlist import BOOSTERS, PMOS_BOOSTERS
from putra.sizing.circuit import CMIM_DENSITY, RPPD_SQUARE

RESISTOR_WIDTH = 0.5
SEGMENT_MAX = 100.0
TEMPLATE_DEVICES = ("N_REF", "N_REFC", "N_BP", "N_BP_C", "N_BPC", "N_BPC_C", "P_BREF", "P_BCAS", "P_BC", "N_BT", "N_BT_C",
                    "P_TREF", "P_TCAS", "P_TAIL", "P_IN",
                    "N_CAS", "P_CAS", "P_SRC", "N_CMD", "N_CMFB", "N_CMT", "N_CM", "P_CML", "P_CMM")
FORM_DEVICES = {"recycling": ("P_BNC", "N_BNC", "N_DIO", "N_SINK"),
                "conventional": ("P_BNC", "N_BNC", "P_BN", "N_BN", "N_SINK"),
                "boosted": ("P_BN", "N_BN", "N_SINK")}
SIDES = {"P_IN": ("P_IN_P", "P_IN_N")}


def resistor(resistance):
    """Series rppd segments of one width for a resistance in Ohm."""
    length = resistance / RPPD_SQUARE * RESISTOR_WIDTH
    count = max(1, math.ceil(length / SEGMENT_MAX - 1e-9))
    return {"w": RESISTOR_WIDTH, "l": round(length / count, 2), "count": count}


def capacitor(capacitance):
    """One square cap_cmim for a capacitance in F."""
    side = round(math.sqrt(capacitance / CMIM_DENSITY), 2)
    return {"w": side, "l": side, "count": 1}


def table(choice, sized, degeneration, vcm):
    """The design as nested dicts, ready to write as TOML and render."""
    names = TEMPLATE_DEVICES
    if choice.topology == "boosted":
        names += BOOSTERS[choice.booster] + PMOS_BOOSTERS[choice.pmos_booster]
    names += FORM_DEVICES[choice.topology]
    devices = {}
    for name in names:
        device = sized[name]
        entry = {"kind": device.kind, "w": round(device.w, 3), "l": device.l, "ng": device.ng,
                 "count": device.count if device.unit_of else 1, "current_ua": round(device.current * 1e6, 3)}

        # Give each side of the input pair its own entry, so that one side can be changed alone
        for side in SIDES.get(name, (name,)):
            devices[side] = dict(entry)
    return {
        "design": {"topology": choice.topology, "k": choice.k, "pair_current_ua": round(choice.pair_current * 1e6, 3),
                   "vcm_low": round(vcm[0], 3), "vcm_high": round(vcm[1], 3), **_booster_keys(choice)},
        "devices": devices,
        "sense": resistor(choice.sense_resistance),
        "cap": capacitor(choice.sense_capacitance),
        "degeneration": resistor(max(2 * degeneration, 1e3)),
    }


def _booster_keys(choice):
    """The booster keys, written only where they differ from the drawn form, which has neither."""
    keys = {}
    if choice.booster != "plain":
        keys["booster"] = choice.booster
    if choice.pmos_booster != "none":
        keys["pmos_booster"] = choice.pmos_booster
    return keys


def to_toml(data, header):
    """TOML text of a two-level table, numbers and strings only."""
    lines = [f"# {line}" if line else "#" for line in header.splitlines()] + [""]

    def value(item):
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, str):
            return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
        if isinstance(item, float):
            return repr(round(item, 6))
        return str(item)

    for section, content in data.items():
        scalars = {key: item for key, item in content.items() if not isinstance(item, dict)}
        tables = {key: item for key, item in content.items() if isinstance(item, dict)}
        if scalars:
            lines.append(f"[{section}]")
            lines += [f"{key} = {value(item)}" for key, item in scalars.items()]
            lines.append("")
        for key, item in tables.items():
            lines.append(f"[{section}.{key}]")
            lines += [f"{name} = {value(entry)}" for name, entry in item.items()]
            lines.append("")
    return "\n".join(lines)
