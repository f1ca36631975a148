"""Widths at the nominal point and budgets at every point."""

import math

from putra.sizing.relations import Small, Stack
from putra.sizing.circuit import (AVT, BOLTZMANN, FINGER_MAX, GAMMA, INPUT_COMMON_MODE, LOAD, MARGIN,
                                  NOMINAL, PEAK, RPPD_BODY, SLOW, WIRING, Figures, Operating, devices)

TABLE_VDS = 0.05
TABLE_VSB = 0.6


class SizingError(ValueError):
    pass


def fingers(width):
    """Finger count and finger width (10 nm grid, at most FINGER_MAX) for a total width in um.

    Fingers come in pairs, as the layout's units are two fingers sharing a drain; a device under
    0.6 um keeps one finger, because a finger under 0.3 um loses its contacts in the kit's PCell.
    """
    if width < 0.15:
        raise SizingError(f"width {width:.3g} um is under the kit's 0.15 um")
    if width < 0.6:
        return 1, round(width, 2)
    count = 2 * max(1, math.ceil(width / (2 * FINGER_MAX) - 1e-9))
    return count, round(width / count, 2)


class Sized(dict):
    """Devices by name, with the error pair's source degeneration in Ohm per side."""

    degeneration = 0.0


def size(choice, tables):
    """Widths of every device at the nominal point, from its gm/ID target or its unit."""
    sized = Sized(devices(choice))
    point = NOMINAL

    # Size devices with their own gm/ID target
    for device in sized.values():
        if device.gm_id is not None and device.unit_of is None:
            where = device.point or point
            density = tables.at_gm_id(device.kind, where.corner, where.temp, l=device.l, vds=device.vds,
                                      vsb=device.vsb, gm_id=device.gm_id).id_w
            device.ng, finger = fingers(device.current / density)
            device.w = device.ng * finger

    # Copy units into the mirrors
    for device in sized.values():
        if device.unit_of:
            unit = sized[device.unit_of]
            device.w, device.ng, device.l = unit.w, unit.ng, unit.l

    # Set the cascode bias diodes from the wanted headroom
    sink = sized["N_SINK"]
    sink_unit = sized[sink.unit_of]
    sink_point = tables.at_id_w("nmos", point.corner, point.temp, l=sink.l, vds=0.3, vsb=0.0,
                                id_w=sink_unit.current / sink_unit.w)
    fold = sink_point.vdss + choice.sink_margin
    cascode = tables.at_id_w("nmos", point.corner, point.temp, l=sized["N_CAS"].l, vds=0.3, vsb=fold,
                             id_w=sized["N_CAS"].current / sized["N_CAS"].w)
    if choice.topology == "boosted" and choice.booster == "shifted":
        _shifted_booster(choice, sized, tables)
    elif choice.topology == "boosted" and choice.booster == "tracking":
        _tracking_booster(choice, sized, tables)
    elif choice.topology == "boosted":
        booster = sized["N_GB"]
        density = tables.at_vgs("nmos", point.corner, point.temp, l=booster.l, vds=choice.fold_target + cascode.vgs,
                                vsb=0.0, vgs=choice.fold_target).id_w
        booster.ng, finger = fingers(booster.current / density)
        booster.w = booster.ng * finger
    else:
        _diode(sized["N_BNC"], tables, point, cascode.vgs + fold)
    source = sized["P_OUT"]
    source_point = tables.at_id_w("pmos", point.corner, point.temp, l=source.l, vds=0.3, vsb=0.0,
                                  id_w=source.current / source.w)
    drop = source_point.vdss + choice.source_margin
    pcascode = sized["PC_OUT"]
    pcascode_point = tables.at_id_w("pmos", point.corner, point.temp, l=pcascode.l, vds=0.3, vsb=drop,
                                    id_w=pcascode.current / pcascode.w)
    _diode(sized["P_BC"], tables, point, pcascode_point.vgs + drop)
    if choice.pmos_booster == "shifted":
        _pmos_booster(choice, sized, tables)
    if choice.pmos_booster == "tracking":
        _tracking_pmos_booster(choice, sized, tables)

    # Degenerate the error pair for the CMFB crossover
    nominal = evaluate(choice, sized, tables, point, 0.6)
    sized.degeneration = choice_degeneration(choice, sized, nominal.operating, nominal.load)

    return sized


def _shifted_booster(choice, sized, tables):
    """Size N_GB so that, behind the PMOS follower, the folding node sits fold_margin over the sink's vdss at ss, 85 C.

    The folding node is then VGS(N_GB) - VSG(P_LS): the follower, its well on its own source, lifts the
    node by its VSG to the booster's gate.
    """
    point = SLOW
    sink, follower, booster = sized["N_SINK"], sized["P_LS"], sized["N_GB"]
    sink_unit = sized[sink.unit_of]
    vdss = tables.at_id_w("nmos", point.corner, point.temp, l=sink.l, vds=0.3, vsb=0.0,
                          id_w=sink_unit.current / sink_unit.w).vdss
    fold = vdss + choice.fold_margin
    shift = tables.at_id_w("pmos", point.corner, point.temp, l=follower.l, vds=0.5, vsb=0.0,
                           id_w=follower.current / follower.w).vgs
    gate = fold + shift
    density = tables.at_vgs("nmos", point.corner, point.temp, l=booster.l, vds=0.6, vsb=0.0, vgs=gate).id_w
    booster.ng, finger = fingers(booster.current / density)
    booster.w = booster.ng * finger


def _pmos_booster(choice, sized, tables):
    """Size P_PB so that, behind the NMOS follower, the PMOS cascode's source sits source_margin under VDD - vdss at ss, 85 C.

    VDD minus that source is then VSG(P_PB) - VGS(N_LS), the follower dropping the source to the booster's gate.
    """
    point = SLOW
    source, follower, booster = sized["P_OUT"], sized["N_LS"], sized["P_PB"]
    vdss = tables.at_id_w("pmos", point.corner, point.temp, l=source.l, vds=0.3, vsb=0.0,
                          id_w=source.current / source.w).vdss
    drop = vdss + choice.source_margin
    shift = None
    level = point.vdd - drop - 0.4
    for _ in range(4):
        shift = tables.at_id_w("nmos", point.corner, point.temp, l=follower.l, vds=point.vdd - level,
                               vsb=max(level, 0.0), id_w=follower.current / follower.w).vgs
        level = point.vdd - drop - shift
    gate = drop + shift
    density = tables.at_vgs("pmos", point.corner, point.temp, l=booster.l, vds=0.5, vsb=0.0, vgs=gate).id_w
    booster.ng, finger = fingers(booster.current / density)
    booster.w = booster.ng * finger


def _density(device):
    return device.current / device.w


def _tracking_booster(choice, sized, tables):
    """Size N_BNC so that the tracking booster holds the folding node fold_margin over the sink's vdss at ss, 85 C.

    The boosters work against their replica, which sits at VDS = SB while they sit at SB - GP, so the
    folding node lies under the replica's gate VREF by the VSG difference; VREF is raised by as much.
    """
    point = SLOW
    sink_unit = sized[sized["N_SINK"].unit_of]
    booster, cascode, copy = sized["P_NB"], sized["N_CAS"], sized["N_RC"]
    vdss = tables.at_id_w("nmos", point.corner, point.temp, l=sink_unit.l, vds=0.3, vsb=0.0,
                          id_w=_density(sink_unit)).vdss
    fold = vdss + choice.fold_margin
    gate = fold + tables.at_id_w("nmos", point.corner, point.temp, l=cascode.l, vds=0.3, vsb=fold,
                                 id_w=_density(cascode)).vgs
    vsg = 0.5
    for _ in range(4):
        well = min(max(point.vdd - fold - vsg, 0.0), TABLE_VSB)
        vsg = tables.at_id_w("pmos", point.corner, point.temp, l=booster.l, vds=max(fold + vsg - gate, TABLE_VDS),
                             vsb=well, id_w=_density(booster)).vgs
    common = fold + vsg
    well = min(point.vdd - common, TABLE_VSB)
    if choice.balanced_booster:
        _balanced_replica(sized["P_NBR"], tables, point, vsg, common, well)
        replica = vsg
    else:
        replica = tables.at_id_w("pmos", point.corner, point.temp, l=booster.l, vds=common, vsb=well,
                                 id_w=_density(booster)).vgs
    reference = common - replica
    follower = tables.at_id_w("nmos", point.corner, point.temp, l=copy.l, vds=point.vdd - reference,
                              vsb=reference, id_w=_density(copy)).vgs
    _diode(sized["N_BNC"], tables, point, reference + follower)
    if choice.balanced_booster:
        _balanced_load(sized, tables, point, gate)


def _balanced_replica(replica, tables, point, vsg, common, well):
    """Size P_NBR to carry the booster's current at the booster's VSG with its drain on VSS.

    Its drain sits a cascode's gate lower than the boosters' drains, so as a copy of P_NB it would take
    more of the tail at the same VSG, and the folding node would settle under VREF by the difference.
    """
    density = tables.at_vgs("pmos", point.corner, point.temp, l=replica.l, vds=common, vsb=well, vgs=vsg).id_w
    replica.ng, finger = fingers(replica.current / density)
    replica.w = replica.ng * finger


def _balanced_load(sized, tables, point, gate):
    """Size N_NBL to sink the booster's current with its drain at the cascode's gate and its gate on VBN.

    As a copy of N_BN it would sink more than N_BN carries, because its drain sits far above the diode's,
    and the booster pair would then settle with the folding node under its replica to carry the excess.
    """
    load, reference = sized["N_NBL"], sized["N_BN"]
    vgs = 0.45
    for _ in range(4):
        vgs = tables.at_id_w("nmos", point.corner, point.temp, l=reference.l, vds=vgs, vsb=0.0,
                             id_w=_density(reference)).vgs
    density = tables.at_vgs("nmos", point.corner, point.temp, l=load.l, vds=gate, vsb=0.0, vgs=vgs).id_w
    load.ng, finger = fingers(load.current / density)
    load.w = load.ng * finger


def _tracking_pmos_booster(choice, sized, tables):
    """Size P_BC at ss, 85 C so that the tracking PMOS booster holds the PMOS cascode's source source_margin under
    VDD - vdss of its source device.

    The NMOS boosters sit at VDS = GC - SBN and their replica at VDD - SBN, so the source CP lies over
    the replica's gate BPC by the VGS difference, and BPC is set lower by as much.
    """
    point = SLOW
    source, pcascode, booster = sized["P_OUT"], sized["PC_OUT"], sized["N_PB"]
    vdss = tables.at_id_w("pmos", point.corner, point.temp, l=source.l, vds=0.3, vsb=0.0, id_w=_density(source)).vdss
    drop = vdss + choice.source_margin
    top = point.vdd - drop
    gate = top - tables.at_id_w("pmos", point.corner, point.temp, l=pcascode.l, vds=0.3, vsb=drop,
                                id_w=_density(pcascode)).vgs
    vgs = 0.5
    for _ in range(4):
        common = top - vgs
        vgs = tables.at_id_w("nmos", point.corner, point.temp, l=booster.l, vds=max(gate - common, TABLE_VDS),
                             vsb=min(max(common, 0.0), TABLE_VSB), id_w=_density(booster)).vgs
    common = top - vgs
    replica = tables.at_id_w("nmos", point.corner, point.temp, l=booster.l, vds=point.vdd - common,
                             vsb=min(max(common, 0.0), TABLE_VSB), id_w=_density(booster)).vgs
    reference_drop = point.vdd - (common + replica)
    cascode = tables.at_id_w("pmos", point.corner, point.temp, l=pcascode.l, vds=0.3, vsb=reference_drop,
                             id_w=_density(pcascode)).vgs
    _diode(sized["P_BC"], tables, point, cascode + reference_drop)


def _diode(device, tables, point, vgs):
    density = tables.at_vgs(device.kind, point.corner, point.temp, l=device.l, vds=vgs, vsb=0.0, vgs=vgs).id_w
    device.ng, finger = fingers(device.current / density)
    device.w = device.ng * finger


class Bench:
    """Operating points of the sized devices at one point, on the tables."""

    def __init__(self, sized, tables, point):
        self.sized, self.tables, self.point = sized, tables, point
        self.notes = []

    def width(self, name):
        device = self.sized[name]
        return device.w * (device.count if device.unit_of else 1)

    def vds(self, name, vds):
        """VDS for a lookup; a device deep in triode is read at the table's lowest VDS, and noted."""
        if vds < TABLE_VDS:
            self.notes.append(f"{name} at VDS {vds * 1e3:.0f} mV was read at the table's {TABLE_VDS * 1e3:.0f} mV")
            return TABLE_VDS
        return vds

    def vsb(self, name, vsb):
        """VSB for a lookup; a source over the table's highest VSB is read there, and noted."""
        if vsb > TABLE_VSB:
            self.notes.append(f"{name} at VSB {vsb * 1e3:.0f} mV was read at the table's {TABLE_VSB * 1e3:.0f} mV")
            return TABLE_VSB
        return vsb

    def at(self, name, vds, vsb=0.0, current=None):
        device = self.sized[name]
        current = device.current if current is None else current
        width = self.width(name)
        found = self.tables.at_id_w(device.kind, self.point.corner, self.point.temp, l=device.l,
                                    vds=self.vds(name, vds), vsb=vsb, id_w=current / width)
        gm = found.gm_id * current
        return Operating(gm=gm, gds=gm / found.gm_gds, vgs=found.vgs, vdss=found.vdss, vth=found.vth,
                         cgg=found.cgg_w * width, cdd=found.cdd_w * width, id_w=found.id_w, current=current)

    def mirrored(self, name, vgs, vds, vsb=0.0):
        """A mirror output: its current follows from the reference's VGS at its own VDS."""
        device = self.sized[name]
        density = self.tables.at_vgs(device.kind, self.point.corner, self.point.temp, l=device.l,
                                     vds=self.vds(name, vds), vsb=vsb, vgs=vgs).id_w
        return self.at(name, vds, vsb, current=density * self.width(name))

    def diode(self, name, current=None):
        found = self.at(name, 0.45, current=current)
        return self.at(name, found.vgs, current=current)


def evaluate(choice, sized, tables, point, vcm, peak=PEAK):
    """Budgets of a sized candidate at one point and VCM, with mirror currents taken at their own VDS.

    The output stacks' headroom is taken with each output swinging peak about its common mode.
    """
    bench = Bench(sized, tables, point)
    vdd = point.vdd
    op = {}

    # Bias voltages
    op["P_BC"] = bench.diode("P_BC")
    vbpc = vdd - op["P_BC"].vgs
    if choice.topology != "boosted":
        op["N_BNC"] = bench.diode("N_BNC")
        vbnc = op["N_BNC"].vgs

    # PMOS reference and the top of the output stack
    drop = 0.25
    for _ in range(4):
        op["P_CAS"] = bench.at("P_CAS", 0.3, vsb=drop)
        drop = vdd - (vbpc + op["P_CAS"].vgs)
    op["P_BREF"] = bench.at("P_BREF", drop)
    output_reference = op["P_BREF"].vgs

    # P_TREF, which the tail, the booster loads and P_BN copy, sits under the same cascode bias
    op["P_TREF"] = bench.at("P_TREF", drop)
    reference = op["P_TREF"].vgs

    # With a PMOS booster the cascode's source sits at VSG(P_PB) - VGS(N_LS) under VDD
    level = vdd - drop
    if choice.pmos_booster == "tracking":
        drop, level, pgate, pcommon = _tracking_top(bench, op, vdd, drop, reference)
    if choice.pmos_booster == "shifted":
        op["P_PB"] = bench.at("P_PB", 0.5)
        level = vdd - drop - 0.45
        for _ in range(4):
            op["N_LS"] = bench.at("N_LS", vdd - level, vsb=bench.vsb("N_LS", level))
            drop = op["P_PB"].vgs - op["N_LS"].vgs
            level = vdd - drop - op["N_LS"].vgs
        op["N_LSB"] = bench.at("N_LSB", level)
        op["P_CAS"] = bench.at("P_CAS", 0.3, vsb=drop)
        pgate = vdd - drop - op["P_CAS"].vgs
        op["N_PBL"] = bench.at("N_PBL", pgate)

    vbp = vdd - output_reference
    op["P_SRC"] = bench.mirrored("P_SRC", output_reference, drop)
    branch = op["P_SRC"].current

    # NMOS folding node, set by the booster's VGS, by its replica or by the cascode bias
    fold, gate, lift, common = 0.25, 0.6, 0.65, 0.7
    if choice.booster == "tracking":
        vref = _replica_reference(bench, op, vdd, reference)
    for _ in range(4):
        op["N_CAS"] = bench.at("N_CAS", 0.3, vsb=fold, current=branch)
        if choice.booster == "tracking":
            # The boosters carry their loads' current at VSD = SB - GP, the replica the rest at VSD = SB
            load = bench.sized["N_NBL"].current
            op["P_NBT"] = bench.mirrored("P_NBT", reference, vdd - common)
            op["N_NBL"] = bench.at("N_NBL", gate)
            well = bench.vsb("P_NB", vdd - common)
            op["P_NB"] = bench.at("P_NB", common - gate, vsb=well, current=load)
            op["P_NBR"] = bench.at("P_NBR", common, vsb=well, current=max(op["P_NBT"].current - 2 * load, 0.05 * load))
            common = vref + op["P_NBR"].vgs
            fold = common - op["P_NB"].vgs
            gate = fold + op["N_CAS"].vgs
        elif choice.topology == "boosted":
            op["P_GB"] = bench.mirrored("P_GB", reference, vdd - gate)
            op["N_GB"] = bench.at("N_GB", gate, current=op["P_GB"].current)
            fold = op["N_GB"].vgs
            if choice.booster == "shifted":
                # The follower lifts the folding node by its VSG to the booster's gate
                op["P_LSB"] = bench.mirrored("P_LSB", reference, vdd - lift)
                op["P_LS"] = bench.at("P_LS", lift, current=op["P_LSB"].current)
                lift = op["N_GB"].vgs
                fold = lift - op["P_LS"].vgs
            gate = fold + op["N_CAS"].vgs
        else:
            fold = vbnc - op["N_CAS"].vgs
            gate = vbnc

    # Input pair and tail
    tail = INPUT_COMMON_MODE + 0.5
    for _ in range(3):
        op["P_TAIL"] = bench.mirrored("P_TAIL", reference, vdd - tail)
        half = op["P_TAIL"].current / (4 if choice.topology == "recycling" else 2)
        op["P_IN"] = bench.at("P_IN", tail - fold, current=half)
        tail = INPUT_COMMON_MODE + op["P_IN"].vgs

    # Sinks, mirrored from their diode
    diode = None
    if choice.topology == "recycling":
        op["N_DIO"] = bench.diode("N_DIO", current=half)
        diode = op["N_DIO"].vgs
        op["P_IN_B"] = bench.at("P_IN", tail - diode, current=half)
        op["N_SINK"] = bench.mirrored("N_SINK", diode, fold)
    else:
        op["N_BN"] = bench.diode("N_BN")
        for _ in range(2):
            op["P_BN"] = bench.mirrored("P_BN", reference, vdd - op["N_BN"].vgs)
            op["N_BN"] = bench.diode("N_BN", current=op["P_BN"].current)
        op["N_SINK"] = bench.mirrored("N_SINK", op["N_BN"].vgs, fold)

    # Common-mode loop: the CMFB sinks take what the other branches leave
    op["N_REF"] = bench.diode("N_REF")
    op["P_CML"] = bench.diode("P_CML")
    op["N_CM"] = bench.at("N_CM", 0.3, vsb=0.15)
    for _ in range(2):
        common_source = vcm - op["N_CM"].vgs
        op["N_CMT"] = bench.mirrored("N_CMT", op["N_REF"].vgs, common_source)
        op["N_CM"] = bench.at("N_CM", vdd - op["P_CML"].vgs - common_source, vsb=common_source,
                              current=op["N_CMT"].current)
    op["N_CMD"] = bench.at("N_CMD", vref) if choice.booster == "tracking" else bench.diode("N_CMD")
    op["P_CMM"] = bench.at("P_CMM", vdd - op["N_CMD"].vgs)
    needed = half + branch - op["N_SINK"].current
    nominal = sized["N_CMFB"].current
    op["N_CMFB"] = bench.at("N_CMFB", fold, current=max(needed, 0.05 * nominal))
    mirror_ratio = sized["P_CMM"].count
    degenerated = sized.degeneration
    loop_gm = op["N_CM"].gm / (1 + op["N_CM"].gm * degenerated) / 2 * mirror_ratio * choice.cmfb_nmos_ratio
    shift = (needed - nominal) / loop_gm
    output = vcm + shift

    # Output stacks at the swing peaks
    low, high = output - peak, output + peak
    op["N_CAS"] = bench.at("N_CAS", output - fold, vsb=fold, current=branch)
    op["P_CAS"] = bench.at("P_CAS", (vdd - drop) - output, vsb=drop, current=branch)
    ncas_low = bench.at("N_CAS", low - fold, vsb=fold, current=branch)
    pcas_high = bench.at("P_CAS", (vdd - drop) - high, vsb=drop, current=branch)

    # Headroom of each device, VDS over vdss
    margins = {
        "P_TAIL": (vdd - tail) - op["P_TAIL"].vdss,
        "P_IN": (tail - fold) - op["P_IN"].vdss,
        "N_SINK": fold - op["N_SINK"].vdss,
        "N_CMFB": fold - op["N_CMFB"].vdss,
        "N_CAS at the low peak": (low - fold) - ncas_low.vdss,
        "P_CAS at the high peak": ((vdd - drop) - high) - pcas_high.vdss,
        "P_SRC": drop - op["P_SRC"].vdss,
        "N_CMT": common_source - op["N_CMT"].vdss,
        "N_CM": (vdd - op["P_CML"].vgs - common_source) - op["N_CM"].vdss,
    }
    if diode is not None:
        margins["P_IN half to the diode"] = (tail - diode) - op["P_IN_B"].vdss
    if choice.booster == "shifted":
        margins["P_LSB"] = (vdd - lift) - op["P_LSB"].vdss
    if choice.booster == "tracking":
        margins["P_NB"] = (common - gate) - op["P_NB"].vdss
        margins["P_NBT"] = (vdd - common) - op["P_NBT"].vdss
        margins["N_NBL"] = gate - op["N_NBL"].vdss
        margins["N_RS"] = vref - op["N_RS"].vdss
    if choice.pmos_booster == "tracking":
        margins["N_PB"] = (pgate - pcommon) - op["N_PB"].vdss
        margins["N_PBT"] = pcommon - op["N_PBT"].vdss
        margins["P_PBL"] = (vdd - pgate) - op["P_PBL"].vdss
    if choice.pmos_booster == "shifted":
        margins["N_LSB"] = level - op["N_LSB"].vdss
        margins["N_PBL"] = pgate - op["N_PBL"].vdss
        margins["P_PB"] = (vdd - pgate) - op["P_PB"].vdss
    window = (fold + ncas_low.vdss + MARGIN, (vdd - drop) - pcas_high.vdss - MARGIN)

    # Output resistance
    down = _parallel(1 / op["N_SINK"].gds, 1 / op["N_CMFB"].gds, 1 / op["P_IN"].gds)
    boost = 0.0
    if choice.booster == "tracking":
        boost = op["P_NB"].gm / (op["P_NB"].gds + op["N_NBL"].gds)
    elif choice.topology == "boosted":
        boost = op["N_GB"].gm / (op["N_GB"].gds + op["P_GB"].gds)
    rout_down = (1 / op["N_CAS"].gds) * (1 + (1 + boost) * op["N_CAS"].gm * down)
    pboost = 0.0
    if choice.pmos_booster == "shifted":
        pboost = op["P_PB"].gm / (op["P_PB"].gds + op["N_PBL"].gds)
    if choice.pmos_booster == "tracking":
        pboost = op["N_PB"].gm / (op["N_PB"].gds + op["P_PBL"].gds)
    rout_up = (1 / op["P_CAS"].gds) * (1 + (1 + pboost) * op["P_CAS"].gm / op["P_SRC"].gds)
    rout = _parallel(rout_down, rout_up, choice.sense_resistance)

    # Transconductance and load
    if choice.topology == "recycling":
        gm = (1 + choice.k) * op["P_IN"].gm
        input_gates = 2 * op["P_IN"].cgg
    else:
        gm = op["P_IN"].gm
        input_gates = op["P_IN"].cgg
    sense_body = RPPD_BODY * choice.sense_resistance
    load = (LOAD + input_gates + op["N_CAS"].cdd + op["P_CAS"].cdd + choice.sense_capacitance + sense_body + WIRING)
    ugf = gm / (2 * math.pi * load)
    gain_db = 20 * math.log10(gm * rout)

    # Second poles
    fold_cap = op["N_CAS"].cgg + op["N_SINK"].cdd + op["N_CMFB"].cdd + op["P_IN"].cdd + WIRING / 2
    if choice.topology == "boosted":
        fold_cap += {"shifted": op.get("P_LS"), "tracking": op.get("P_NB")}.get(choice.booster, op.get("N_GB")).cgg
    cascode_cap = op["P_CAS"].cgg + op["P_SRC"].cdd + WIRING / 2
    if choice.pmos_booster != "none":
        cascode_cap += op["N_LS" if choice.pmos_booster == "shifted" else "N_PB"].cgg
    poles = {"folding node": op["N_CAS"].gm / (2 * math.pi * fold_cap),
             "PMOS cascode node": op["P_CAS"].gm / (2 * math.pi * cascode_cap)}
    phase = 90.0 - sum(math.degrees(math.atan(ugf / pole)) for pole in poles.values())
    if diode is not None:
        mirror_cap = op["N_DIO"].cgg + op["N_SINK"].cgg + op["N_DIO"].cdd + op["P_IN_B"].cdd + WIRING / 2
        poles["recycling mirror"] = op["N_DIO"].gm / (2 * math.pi * mirror_cap)
        zero = (1 + choice.k) * poles["recycling mirror"]
        phase -= math.degrees(math.atan(ugf / poles["recycling mirror"]) - math.atan(ugf / zero))

    # Offset, noise and supply
    sigma = _offset(choice, sized, op, gm)
    noise_current = op["P_IN"].gm + op["N_SINK"].gm + op["N_CMFB"].gm + op["P_SRC"].gm
    if diode is not None:
        noise_current += choice.k ** 2 * (op["P_IN_B"].gm + op["N_DIO"].gm)
    noise = math.sqrt(2 * 4 * BOLTZMANN * (273.15 + point.temp) * GAMMA * noise_current / gm ** 2)
    supply = (sized["N_REF"].current + sized["N_BP"].current + sized["N_BPC"].current + sized["N_BT"].current
              + op["P_TAIL"].current
              + 2 * branch + 2 * op["N_CMT"].current + op["P_CMM"].current)
    if choice.booster == "tracking":
        supply += op["P_NBT"].current + op["P_BNC"].current + op["N_RS"].current
    elif choice.topology == "boosted":
        supply += 2 * op["P_GB"].current
    if choice.booster == "shifted":
        supply += 2 * op["P_LSB"].current
    if choice.pmos_booster == "shifted":
        supply += 2 * (op["N_LSB"].current + op["N_PBL"].current)
    if choice.pmos_booster == "tracking":
        supply += op["N_PBT"].current
    if choice.topology != "boosted":
        supply += sized["P_BNC"].current
    if choice.topology != "recycling":
        supply += op["P_BN"].current

    # Common-mode loop
    cm_load = load - choice.sense_capacitance
    crossover = loop_gm / (2 * math.pi * cm_load)
    cm_poles = {
        "error amplifier load": op["P_CML"].gm / (2 * math.pi * (op["P_CML"].cgg * 2 + op["P_CMM"].cgg + op["N_CM"].cdd)),
        "CMFB mirror": op["N_CMD"].gm / (2 * math.pi * (op["N_CMD"].cgg + 2 * op["N_CMFB"].cgg + op["P_CMM"].cdd)),
    }
    cm_margin = 90.0 - sum(math.degrees(math.atan(crossover / pole)) for pole in (*cm_poles.values(), poles["folding node"]))
    poles.update({f"CMFB {name}": value for name, value in cm_poles.items()})

    nodes = {"VBP": vbp, "VBPC": vbpc, "VBNC": gate, "CP": vdd - drop, "FP": fold, "TAIL": tail,
             "CMT": common_source, "DP": diode, "OUT": output}
    return Figures(point=point, gain_db=gain_db, ugf_hz=ugf, phase_margin=phase, rout=rout, rout_down=rout_down,
                   rout_up=rout_up, gm=gm, load=load, poles=poles, margins=margins, window=window, vcm=vcm,
                   sigma_vos=sigma, noise=noise, supply=supply, cmfb_crossover=crossover, cmfb_margin=cm_margin,
                   cmfb_share=needed / nominal, nodes=nodes, operating=op, notes=bench.notes,
                   window_peak=peak)


def _replica_reference(bench, op, vdd, reference):
    """VREF, the replica of the folding node: VBNC from its diode less the VGS of the cascode's copy."""
    op["P_BNC"] = bench.mirrored("P_BNC", reference, vdd - 0.6)
    op["N_BNC"] = bench.diode("N_BNC", current=op["P_BNC"].current)
    vref = 0.25
    for _ in range(4):
        op["N_RC"] = bench.at("N_RC", vdd - vref, vsb=vref)
        vref = op["N_BNC"].vgs - op["N_RC"].vgs
    op["N_RS"] = bench.at("N_RS", vref)
    return vref


def _tracking_top(bench, op, vdd, drop, reference):
    """(drop, common source, cascode gate, NMOS boosters' source) of the tracking PMOS booster against BPC.

    drop comes in as VDD - BPC of the bias branch and leaves as VDD - CP.
    """
    bpc = vdd - drop
    op["N_REF"] = bench.diode("N_REF")
    common = bpc - 0.5
    load = bench.sized["P_PBL"].current
    pgate = bpc - 0.45
    for _ in range(4):
        op["P_CAS"] = bench.at("P_CAS", 0.3, vsb=drop)
        pgate = vdd - drop - op["P_CAS"].vgs
        op["N_PBT"] = bench.mirrored("N_PBT", op["N_REF"].vgs, max(common, TABLE_VDS))
        op["P_PBL"] = bench.mirrored("P_PBL", reference, vdd - pgate)
        load = op["P_PBL"].current
        source = bench.vsb("N_PB", max(common, 0.0))
        op["N_PB"] = bench.at("N_PB", pgate - common, vsb=source, current=load)
        op["N_PBR"] = bench.at("N_PBR", vdd - common, vsb=source, current=max(op["N_PBT"].current - 2 * load, 0.05 * load))
        common = bpc - op["N_PBR"].vgs
        drop = vdd - (common + op["N_PB"].vgs)
    return drop, vdd - drop, pgate, common


def choice_degeneration(choice, sized, op, load):
    """Source resistance per side of the error pair that puts the CMFB crossover near the choice's (25 MHz unless raised)."""
    mirror_ratio = sized["P_CMM"].count
    wanted = 2 * 2 * math.pi * choice.cmfb_crossover * (load - choice.sense_capacitance) / (mirror_ratio * choice.cmfb_nmos_ratio)
    gm = op["N_CM"].gm
    return max(0.0, (gm / wanted - 1) / gm)


def _parallel(*values):
    return 1 / sum(1 / value for value in values)


def _sigma_vt(device):
    """Threshold mismatch of one instance, in V, with W and L in um."""
    return AVT[device.kind] / math.sqrt(device.w * device.l)


def _offset(choice, sized, op, gm):
    """Input-referred sigma of the offset, in V, from the mismatch of each matched pair."""
    terms = []
    input_sigma = _sigma_vt(sized["P_IN"])
    if choice.topology == "recycling":
        # A halves feed the folding nodes, B halves feed the diodes and come back K times larger
        terms.append(op["P_IN"].gm * input_sigma)
        terms.append(choice.k * op["P_IN"].gm * input_sigma)
        unit = sized["N_DIO"]
        terms.append(choice.k * op["N_DIO"].gm * _sigma_vt(unit))
        terms.append(op["N_SINK"].gm * _sigma_vt(unit) / math.sqrt(choice.k))
    else:
        terms.append(op["P_IN"].gm * input_sigma)
        terms.append(op["N_SINK"].gm * _sigma_vt(sized["N_BN"]) / math.sqrt(sized["N_SINK"].count))
    terms.append(op["N_CMFB"].gm * _sigma_vt(sized["N_CMD"]) / math.sqrt(choice.cmfb_nmos_ratio))
    terms.append(op["P_SRC"].gm * _sigma_vt(sized["P_OUT"]) / math.sqrt(sized["P_SRC"].count))
    return math.sqrt(2 * sum(term ** 2 for term in terms)) / gm


def stack(choice, figures):
    """The relation inputs of one point, read from the tables."""
    op = figures.operating

    def small(name):
        device = op[name]
        return Small(gm=device.gm, gds=device.gds, vgs=device.vgs, vth=device.vth, vdss=device.vdss)

    sink, cmfb = op["N_SINK"], op["N_CMFB"]
    sinks = Small(gm=sink.gm + cmfb.gm, gds=sink.gds + cmfb.gds, vgs=sink.vgs, vth=sink.vth, vdss=sink.vdss)
    boost = pboost = 0.0
    if choice.booster == "tracking":
        boost = op["P_NB"].gm / (op["P_NB"].gds + op["N_NBL"].gds)
    elif choice.topology == "boosted":
        boost = op["N_GB"].gm / (op["N_GB"].gds + op["P_GB"].gds)
    if choice.pmos_booster == "tracking":
        pboost = op["N_PB"].gm / (op["N_PB"].gds + op["P_PBL"].gds)
    elif choice.pmos_booster == "shifted":
        pboost = op["P_PB"].gm / (op["P_PB"].gds + op["N_PBL"].gds)
    point = figures.point
    return Stack(vdd=point.vdd, temp=point.temp, fold=figures.nodes["FP"], vb_p=point.vdd - figures.nodes["VBPC"],
                 vb_n=figures.nodes["VBNC"], inputs=small("P_IN"), ncas=small("N_CAS"), sinks=sinks,
                 pcas=small("P_CAS"), psrc=small("P_SRC"), booster_gain=boost, pmos_booster_gain=pboost)
