"""The sized schematic at the binding points, in ngspice."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from putra.netlist import render
from putra.sizing import simulate
from putra.sizing.relations import Small, Stack

ROLES = {
    "inputs": ("P_IN_P", "P_IN_P", "P_IN_PA"),
    "ncas": ("N_CAS", "N_CAS_P", None),
    "sink": ("N_SINK", "N_SINK_P", None),
    "cmfb": ("N_CMFB", "N_CMFB_P", None),
    "pcas": ("P_CAS", "P_CAS_P", None),
    "psrc": ("P_SRC", "P_SRC_P", None),
    "booster": ("N_GB", "N_GB_P", None),
    "booster_load": ("P_GB", "P_GB_P", None),
    "pair_booster": ("P_NB", "P_NB_P", None),
    "pair_booster_load": ("N_NBL", "N_NBL_P", None),
    "pmos_booster": ("N_PB", "N_PB_P", None),
    "pmos_booster_load": ("P_PBL", "P_PBL_P", None),
}


@dataclass
class Result:
    point: object
    vcm: float
    gain_db: float
    ugf_hz: float
    phase_margin: float
    supply: float
    output: float
    stack: Stack
    input_gates: float


def roles(design):
    """Role -> (instance, kind, count) in the rendered schematic of this design."""
    topology = design["design"]["topology"]
    devices = design["devices"]
    found = {}
    for role, (device, plain, recycled) in ROLES.items():
        if device not in devices:
            continue
        name = recycled if topology == "recycling" and recycled else plain
        found[role] = (name, devices[device]["kind"], devices[device]["count"])
    return found


def _small(values, role_entry, prefix="@n.x1"):
    name, kind, count = role_entry
    key = f"{prefix}.{simulate.instance(name, count)}.nsg13_lv_{kind}"
    try:
        return Small(gm=count * values[f"{key}[gm]"], gds=count * values[f"{key}[gds]"], vgs=abs(values[f"{key}[vgs]"]),
                     vth=abs(values[f"{key}[vth]"]), vdss=abs(values[f"{key}[vdss]"])), count * values[f"{key}[cgg]"]
    except KeyError as missing:
        raise simulate.SimulationError(f"ngspice printed no {missing} for {name}") from None


def stack_from_values(design, values, point):
    """The relation inputs read from one operating point."""
    found = roles(design)
    small = {role: _small(values, entry)[0] for role, entry in found.items()}
    sink, cmfb = small["sink"], small["cmfb"]
    sinks = Small(gm=sink.gm + cmfb.gm, gds=sink.gds + cmfb.gds, vgs=sink.vgs, vth=sink.vth, vdss=sink.vdss)
    boost = pboost = 0.0
    if "booster" in small:
        boost = small["booster"].gm / (small["booster"].gds + small["booster_load"].gds)
    if "pair_booster" in small:
        boost = small["pair_booster"].gm / (small["pair_booster"].gds + small["pair_booster_load"].gds)
    if "pmos_booster" in small:
        pboost = small["pmos_booster"].gm / (small["pmos_booster"].gds + small["pmos_booster_load"].gds)
    gate = values.get("v(x1.gp)", values.get("v(x1.vbnc)"))
    return Stack(vdd=point.vdd, temp=point.temp, fold=values["v(x1.fp)"], vb_p=point.vdd - values["v(x1.vbpc)"],
                 vb_n=gate, inputs=small["inputs"], ncas=small["ncas"], sinks=sinks, pcas=small["pcas"],
                 psrc=small["psrc"], booster_gain=boost, pmos_booster_gain=pboost)


def run_point(design, text, point, vcm, folder):
    found = roles(design)
    devices = {name: (kind, count) for name, kind, count in found.values()}
    nodes = ["x1.gp"] if design["design"]["topology"] == "boosted" else ["x1.vbnc"]
    first = simulate.run(Path(folder) / "op", simulate.deck(point, vcm, devices, load=1e-12, nodes=nodes), text)

    # Load each output with the opposite input's gates, as the loop bench does
    _, gates = _small(first, found["inputs"])
    if design["design"]["topology"] == "recycling":
        gates *= 2
    values = simulate.run(Path(folder) / "ac", simulate.deck(point, vcm, devices, load=1e-12 + gates, nodes=nodes), text)
    return Result(point=point, vcm=vcm, gain_db=values["dc_gain_db"], ugf_hz=values["ugf_hz"],
                  phase_margin=180.0 + values["phase_deg"], supply=-values["i(vdd)"], output=values["v(outp)"],
                  stack=stack_from_values(design, values, point), input_gates=gates)


def run_all(design, points, vcm_of, folder, jobs=None):
    """Every point in its own folder, one ngspice thread each, spread over the cores."""
    text = render(design)
    jobs = jobs or os.cpu_count() or 1

    def one(point):
        name = f"{point.corner}_{point.temp:g}_{point.vdd:.2f}"
        return run_point(design, text, point, vcm_of(point.vdd), Path(folder) / name)

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, points))


def vcm_line(low_supply, low_vcm, high_supply, high_vcm):
    """VCM as a straight line through the two chosen supply points."""
    slope = (high_vcm - low_vcm) / (high_supply - low_supply)
    return lambda vdd: low_vcm + slope * (vdd - low_supply)
