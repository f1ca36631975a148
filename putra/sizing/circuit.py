"""Folded-cascode OTA on the gm/ID tables."""

import math
from dataclasses import dataclass, field

BOLTZMANN = 1.380649e-23
LOAD = 1e-12
WIRING = 50e-15
RPPD_BODY = 90e-15 / 1e6
CMIM_DENSITY = 1.5e-15
RPPD_SQUARE = 260.0
INPUT_COMMON_MODE = 0.15
PEAK = 0.15
MARGIN = 0.05
UNIT_CURRENT = 10e-6
FINGER_MAX = 5.0
GAMMA = 2 / 3
AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}


@dataclass(frozen=True)
class Choice:
    """The free parameters of one candidate."""

    topology: str
    k: int = 1
    pair_current: float = 120e-6
    branch_ratio: float = 1.0
    cmfb_fraction: float = 0.25
    sink_l: float = 4.0
    cascode_l: float = 2.0
    cmfb_l: float = 1.0
    input_l: float = 0.5
    source_l: float = 1.0
    pcascode_l: float = 0.5
    input_gm_id: float = 16.0
    sink_gm_id: float = 12.0
    cascode_gm_id: float = 18.0
    source_gm_id: float = 12.0
    pcascode_gm_id: float = 18.0
    cmfb_pair_current: float = 40e-6
    cmfb_nmos_ratio: int = 2
    sense_resistance: float = 4e6
    sense_capacitance: float = 0.25e-12
    sink_margin: float = 0.10
    source_margin: float = 0.10
    reference_gm_id: float = 14.0
    error_gm_id: float = 18.0
    boost_current: float = 10e-6
    boost_l: float = 1.0
    fold_target: float = 0.28
    booster: str = "plain"
    shift_l: float = 0.5
    shift_gm_id: float = 18.0
    fold_margin: float = 0.05
    pmos_booster: str = "none"
    tracking_l: float = 1.0
    tracking_gm_id: float = 12.0
    slow_pmos_gm_id: float = None
    cmfb_crossover: float = 25e6
    balanced_booster: bool = False

    @property
    def name(self):
        form = {"conventional": "conventional", "boosted": "gain-boosted"}.get(self.topology, f"recycling K={self.k}")
        form += {"shifted": ", NMOS booster behind a PMOS follower",
                 "tracking": ", NMOS booster on a PMOS pair against a replica"}.get(self.booster, "")
        form += ", its load and replica balanced at their own drains" if self.balanced_booster else ""
        form += {"shifted": ", PMOS cascode booster behind an NMOS follower",
                 "tracking": ", PMOS cascode booster on an NMOS pair against BPC"}.get(self.pmos_booster, "")
        return f"{form}, sink L {self.sink_l:g} um, cascode L {self.cascode_l:g} um, pair {self.pair_current * 1e6:.0f} uA"


@dataclass
class Device:
    """One device of the OTA: its role, current and sizing targets."""

    name: str
    kind: str
    current: float
    l: float
    gm_id: float = None
    vds: float = 0.3
    vsb: float = 0.0
    count: int = 1
    w: float = None
    ng: int = 1
    unit_of: str = None
    point: object = None


@dataclass
class Operating:
    gm: float
    gds: float
    vgs: float
    vdss: float
    vth: float
    cgg: float
    cdd: float
    id_w: float
    current: float


def currents(choice):
    """Branch currents per side, from the pair current and the topology."""
    pair = choice.pair_current
    if choice.topology == "recycling":
        diode = pair / 2
        recycled = choice.k * pair / 2
        cmfb = _cmfb_current(choice)
        branch = recycled + cmfb - pair / 2
        return {"input": pair / 2, "diode": diode, "sink": recycled, "cmfb": cmfb, "branch": branch}
    branch = choice.branch_ratio * pair
    total = pair + branch
    cmfb = _round_cmfb(choice, choice.cmfb_fraction * total)
    return {"input": pair, "diode": 0.0, "sink": total - cmfb, "cmfb": cmfb, "branch": branch}


def _cmfb_current(choice):
    """CMFB sink current of the recycling form.

    The sinks that the input pair does not feed must, at full CMFB drive (twice nominal), carry
    more than the PMOS source, or a slow supply ramp can leave both outputs at VDD.
    """
    least = (choice.k - 1) * choice.pair_current / 2
    return _round_cmfb(choice, max(least * 1.25, choice.cmfb_fraction * choice.k * choice.pair_current / 2))


def _round_cmfb(choice, wanted):
    step = choice.cmfb_nmos_ratio * choice.cmfb_pair_current / 2
    return max(1, math.ceil(wanted / step - 1e-9)) * step


def startup_margin(choice):
    """Full-drive current of the sinks not fed by the input pair, over the PMOS source current."""
    flows = currents(choice)
    fixed = flows["sink"] if choice.topology != "recycling" else 0.0
    return (fixed + 2 * flows["cmfb"]) / flows["branch"]


def units(current):
    count = current / UNIT_CURRENT
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise ValueError(f"{current * 1e6:.3g} uA is no whole number of {UNIT_CURRENT * 1e6:.0f} uA units")
    return round(count)


def devices(choice):
    """Every device with its current per instance set, its length and its target.

    A device with unit_of copies that unit's width and length, count times, so mirrors are made of
    identical instances. The others are sized from their own gm/ID target.
    """
    if choice.booster not in ("plain", "shifted", "tracking"):
        raise ValueError(f"booster {choice.booster!r} is not plain, shifted or tracking")
    if choice.pmos_booster not in ("none", "shifted", "tracking"):
        raise ValueError(f"PMOS booster {choice.pmos_booster!r} is not none, shifted or tracking")
    if choice.balanced_booster and choice.booster != "tracking":
        raise ValueError(f"a balanced booster load and replica need the tracking booster, not {choice.booster!r}")
    flows = currents(choice)
    cmfb_pair = choice.cmfb_pair_current
    cmfb_diode = flows["cmfb"] / choice.cmfb_nmos_ratio
    mirror_ratio = cmfb_diode / (cmfb_pair / 2)
    if abs(mirror_ratio - round(mirror_ratio)) > 1e-6:
        raise ValueError(f"CMFB mirror ratio {mirror_ratio:.3g} is not a whole number")
    unit = UNIT_CURRENT
    listed = [
        # Units that the mirrors copy
        Device("N_REF", "nmos", unit, 2.0, choice.reference_gm_id, vds=0.45),
        Device("P_UNIT", "pmos", unit, choice.source_l, choice.source_gm_id, vds=0.25),
        Device("PC_UNIT", "pmos", unit, choice.pcascode_l, choice.pcascode_gm_id, vds=0.3, vsb=0.25),

        # Units of the output stacks' PMOS source and cascode and of their copies in the VBP reference
        Device("P_OUT", "pmos", unit, choice.source_l, choice.slow_pmos_gm_id or choice.source_gm_id, vds=0.25,
               point=SLOW if choice.slow_pmos_gm_id else None),
        Device("PC_OUT", "pmos", unit, choice.pcascode_l, choice.slow_pmos_gm_id or choice.pcascode_gm_id, vds=0.3,
               vsb=0.25, point=SLOW if choice.slow_pmos_gm_id else None),

        # Bias generator
        Device("N_REFC", "nmos", unit, 1.0, choice.reference_gm_id, vds=0.3, vsb=0.3),
        Device("N_BP", "nmos", 2 * unit, 2.0, unit_of="N_REF", count=2),
        Device("N_BP_C", "nmos", 2 * unit, 1.0, unit_of="N_REFC", count=2),
        Device("N_BPC", "nmos", unit, 2.0, unit_of="N_REF"),
        Device("N_BPC_C", "nmos", unit, 1.0, unit_of="N_REFC"),
        Device("P_BREF", "pmos", 2 * unit, choice.source_l, unit_of="P_OUT", count=2),
        Device("P_BCAS", "pmos", 2 * unit, choice.pcascode_l, unit_of="PC_OUT", count=2),
        Device("P_BC", "pmos", unit, 4.0, vds=0.6),

        # Second PMOS reference, for the tail, the booster loads and the sinks' bias in their own part
        Device("N_BT", "nmos", unit, 2.0, unit_of="N_REF"),
        Device("N_BT_C", "nmos", unit, 1.0, unit_of="N_REFC"),
        Device("P_TREF", "pmos", unit, choice.source_l, unit_of="P_UNIT"),
        Device("P_TCAS", "pmos", unit, choice.pcascode_l, unit_of="PC_UNIT"),

        # Signal path
        Device("P_TAIL", "pmos", 2 * choice.pair_current, choice.source_l, unit_of="P_UNIT",
               count=units(2 * choice.pair_current), vds=0.35),
        Device("P_IN", "pmos", flows["input"], choice.input_l, choice.input_gm_id, vds=0.4),
        Device("N_CAS", "nmos", flows["branch"], choice.cascode_l, choice.cascode_gm_id, vds=0.3, vsb=0.25),
        Device("P_CAS", "pmos", flows["branch"], choice.pcascode_l, unit_of="PC_OUT", count=units(flows["branch"])),
        Device("P_SRC", "pmos", flows["branch"], choice.source_l, unit_of="P_OUT", count=units(flows["branch"])),

        # Common-mode loop
        Device("N_CMD", "nmos", cmfb_diode, choice.cmfb_l, choice.sink_gm_id, vds=0.45),
        Device("N_CMFB", "nmos", flows["cmfb"], choice.cmfb_l, unit_of="N_CMD", count=choice.cmfb_nmos_ratio, vds=0.25),
        Device("N_CMT", "nmos", cmfb_pair / 2, 2.0, unit_of="N_REF", count=units(cmfb_pair / 2)),
        Device("N_CM", "nmos", cmfb_pair / 2, 1.0, choice.error_gm_id, vds=0.3, vsb=0.15),
        Device("P_CML", "pmos", cmfb_pair / 2, 1.0, 10.0, vds=0.6),
        Device("P_CMM", "pmos", cmfb_diode, 1.0, unit_of="P_CML", count=round(mirror_ratio)),
    ]
    if choice.topology == "boosted":
        listed += _boosters(choice)
    elif choice.booster != "plain" or choice.pmos_booster != "none":
        raise ValueError(f"the {choice.booster} NMOS booster and the {choice.pmos_booster} PMOS booster need the "
                         f"boosted form, not {choice.topology}")
    else:
        listed += [Device("P_BNC", "pmos", unit, choice.source_l, unit_of="P_UNIT"),
                   Device("N_BNC", "nmos", unit, choice.cascode_l, vds=0.5)]
    if choice.topology == "recycling":
        listed += [Device("N_DIO", "nmos", flows["diode"], choice.sink_l, choice.sink_gm_id, vds=0.45),
                   Device("N_SINK", "nmos", flows["sink"], choice.sink_l, unit_of="N_DIO", count=choice.k, vds=0.25)]
    else:
        listed += [Device("P_BN", "pmos", unit, choice.source_l, unit_of="P_UNIT"),
                   Device("N_BN", "nmos", unit, choice.sink_l, choice.sink_gm_id, vds=0.45),
                   Device("N_SINK", "nmos", flows["sink"], choice.sink_l, unit_of="N_BN",
                          count=units(flows["sink"]), vds=0.25)]
    return {device.name: device for device in listed}


def _booster_load(choice, current):
    """N_NBL as copies of the N_BN unit, or, balanced, a width of its own that the booster sizing sets."""
    if choice.balanced_booster:
        return Device("N_NBL", "nmos", current, choice.sink_l, vds=0.5)
    return Device("N_NBL", "nmos", current, choice.sink_l, unit_of="N_BN", count=units(current), vds=0.5)


def _boosters(choice):
    """The devices of the NMOS cascodes' boosters and of the PMOS cascodes' boosters, if any."""
    unit = UNIT_CURRENT
    current = choice.boost_current
    listed = []
    if choice.booster in ("plain", "shifted"):
        listed += [Device("N_GB", "nmos", current, choice.boost_l, vds=0.65),
                   Device("P_GB", "pmos", current, choice.source_l, unit_of="P_UNIT", count=units(current), vds=0.45)]
    if choice.booster == "shifted":
        # A PMOS follower lifts the folding node to the booster's gate, so the node sits lower
        listed += [Device("P_LS", "pmos", unit, choice.shift_l, choice.shift_gm_id, vds=0.5),
                   Device("P_LSB", "pmos", unit, choice.source_l, unit_of="P_UNIT", vds=0.4)]
    if choice.booster == "tracking":
        # PMOS boosters and a replica share one tail, and the replica's gate is a copy of the folding node
        # from a low-voltage cascode bias, so that the node follows the sink's vdss. N_CMC holds the CMFB
        # sinks' reference N_CMD at the same VDS as the sinks, because their currents must match at the
        # folding node's low VDS
        # The boosters' wells sit on VDD, whose body effect gives them more VSD over vdss
        listed += [Device("P_NB", "pmos", current, choice.tracking_l, choice.tracking_gm_id, vds=0.2, vsb=0.35),
                   Device("P_NBR", "pmos", current, choice.tracking_l, vds=0.6) if choice.balanced_booster
                   else Device("P_NBR", "pmos", current, choice.tracking_l, unit_of="P_NB", vds=0.6),
                   Device("P_NBT", "pmos", 3 * current, choice.source_l, unit_of="P_UNIT", count=units(3 * current),
                          vds=0.3),
                   _booster_load(choice, current),
                   Device("P_BNC", "pmos", unit, choice.source_l, unit_of="P_UNIT"),
                   Device("N_BNC", "nmos", unit, choice.tracking_l, vds=0.5),
                   Device("N_RC", "nmos", unit, choice.cascode_l, choice.cascode_gm_id, vds=0.3, vsb=0.25),
                   Device("N_RS", "nmos", unit, choice.sink_l, unit_of="N_BN", vds=0.2),
                   Device("N_CMC", "nmos", currents(choice)["cmfb"] / choice.cmfb_nmos_ratio, choice.cascode_l,
                          choice.cascode_gm_id, vds=0.3, vsb=0.25)]
    if choice.pmos_booster == "shifted":
        # An NMOS follower drops the PMOS cascode's source to the gate of a PMOS booster
        listed += [Device("N_LS", "nmos", unit, choice.shift_l, choice.shift_gm_id, vds=0.4, vsb=0.4),
                   Device("N_LSB", "nmos", unit, choice.sink_l, unit_of="N_BN", vds=0.4),
                   Device("P_PB", "pmos", current, choice.boost_l, vds=0.5),
                   Device("N_PBL", "nmos", current, choice.sink_l, unit_of="N_BN", count=units(current), vds=0.5)]
    if choice.pmos_booster == "tracking":
        # NMOS boosters and a replica on BPC share one tail
        listed += [Device("N_PB", "nmos", current, choice.tracking_l, choice.tracking_gm_id, vds=0.2, vsb=0.3),
                   Device("N_PBR", "nmos", current, choice.tracking_l, unit_of="N_PB", vds=0.6),
                   Device("N_PBT", "nmos", 3 * current, 2.0, unit_of="N_REF", count=units(3 * current), vds=0.3),
                   Device("P_PBL", "pmos", current, choice.source_l, unit_of="P_UNIT", count=units(current), vds=0.5)]
    return listed


@dataclass
class Point:
    """One binding point: process corner, temperature and supply."""

    corner: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:.2f} V"


def binding_points(corners=("tt", "ss", "ff", "sf", "fs")):
    return [Point(corner, temp, vdd) for corner in corners for temp in (-25, 85) for vdd in (1.08, 1.32)]


NOMINAL = Point("tt", 27, 1.2)
SLOW = Point("ss", 85, 1.08)


@dataclass
class Figures:
    """Budgets of one candidate at one point."""

    point: Point
    gain_db: float
    ugf_hz: float
    phase_margin: float
    rout: float
    rout_down: float
    rout_up: float
    gm: float
    load: float
    poles: dict
    margins: dict
    window: tuple
    vcm: float
    sigma_vos: float
    noise: float
    supply: float
    cmfb_crossover: float
    cmfb_margin: float
    cmfb_share: float
    nodes: dict
    operating: dict = field(repr=False)
    notes: list = field(default_factory=list)
    window_peak: float = PEAK
