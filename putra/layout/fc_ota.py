"""The folded-cascode OTA drawn from the primitives."""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from putra.kit import SUPPORTED, KitError, kit as find_kit
from putra.netlist import NetlistError, check_design
from putra.primitives import BUILD, ROOT, paths
from putra.primitives.cap_array import cap_array
from putra.primitives.device_array import device_array
from putra.primitives.diff_pair import diff_pair
from putra.primitives.differential_mirror import differential_mirror
from putra.primitives.floorplan import FloorplanError
from putra.primitives.res_array import res_array
from putra.route.block import Block, mirror_box, read_ports
from putra.route.gallery import units
from putra.route.width import RouteError

DESIGN = ROOT / "designs" / "fc_ota.toml"
PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS")
SHORT_PIN = 1.0
PAD_HALF = 0.2
WIRE_HALF = 0.1

# Nets of the pairs, whose spines keep SHIELD from the spines of every other net
QUIET = {"OUTP", "OUTN", "FP", "FN", "GP", "GN", "CP", "CN", "GCP", "GCN"}
SHIELD = 2.4
SPINE = 5.0

# Inner nets that the benches probe or start from (their .nodeset lines), labelled in the top cell so
# that signoff names them under a layout fault as well; the second set exists in the tracking form only
PROBED = ("SENSE", "TAIL", "FP", "FN", "GP", "GN", "VBN", "CMD", "REF", "CMTA", "CMTB", "VBP", "VBT", "VBPC", "BPC",
          "CN", "CP", "CMA", "CMB")
TRACKING_PROBED = ("VREF", "VBNC", "SB", "CMX")
GAP = 3.0
TRACK = 0.8
CLEAR = 0.25
METAL_SPACE = 0.21
CUT_SPACE = {"Via3": 0.22, "Via4": 0.22}
EPSILON = 1e-6

# Branch currents of the routed nets in uA, for wire widths and via counts; the rest carry 20 uA or less
CURRENTS = {"VDD": 350.0, "VSS": 350.0, "TAIL": 240.0, "OUTP": 120.0, "OUTN": 120.0, "FP": 160.0, "FN": 160.0}

# Supply straps and the outputs' path from the PMOS to the NMOS cascodes are drawn for static drop, as
# if they carried these currents in uA
SUPPLY_STRAP = 5000.0
SUPPLY_STUBS = 3
OUTPUT_STRAP = 1000.0


def gap(first, second):
    """Distance between two boxes, 0 when they touch or overlap."""
    dx = max(0.0, max(first.left, second.left) - min(first.right, second.right))
    dy = max(0.0, max(first.bottom, second.bottom) - min(first.top, second.top))
    return (dx * dx + dy * dy) ** 0.5


def on(box, x):
    return abs(box.center().x - x) < 1e-6


def load(design=DESIGN):
    """The design file, checked before anything is drawn."""
    path = Path(design)
    if not path.is_file():
        raise RouteError(f"design file {path} does not exist")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise RouteError(f"design file {path} is not TOML: {error}") from None
    try:
        return check_design(data, str(path))
    except NetlistError as error:
        raise RouteError(str(error)) from None


def unit(device, d, g, s):
    count, width = units(device)
    return dict(w=width, l=device["l"], d=d, g=g, s=s, units=count)


def top_mirror(name, sizes, folder):
    """P_SRC under P_CAS for both sides, P_BREF as the reference, VDD at the top once flipped."""
    references, width = units(sizes["P_BREF"])
    per_side, source_w = units(sizes["P_SRC"])
    cascodes, cascode_w = units(sizes["P_CAS"])
    if width != source_w or sizes["P_BREF"]["l"] != sizes["P_SRC"]["l"]:
        raise RouteError("P_BREF and P_SRC must share one unit to share the mirror rows")
    return differential_mirror(name, "pmos", w=source_w, l=sizes["P_SRC"]["l"], ratio=(references, per_side),
                               rows=references, second=None,
                               cascode=dict(w=cascode_w, l=sizes["P_CAS"]["l"], units=cascodes), build=folder)


def forms(design):
    """The NMOS and PMOS booster forms of a design."""
    form = design["design"]
    return form.get("booster", "plain"), form.get("pmos_booster", "none")


def palindrome(counts):
    """One row from unit counts that is its own mirror image: halves outside, the one odd count in the middle."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise RouteError(f"{', '.join(odd)} have odd unit counts and can't share one row about its middle")
    half = [name for name, count in counts.items() for _ in range(count // 2)]
    return half + odd + half[::-1]


def bias_p(name, sizes, folder, booster="plain", pmos_booster="none"):
    """Tail, booster loads and VBN source with their own reference, VBP cascode, VBPC diode and the CMFB loads, in a VDD well."""
    devices = {"TAIL": unit(sizes["P_TAIL"], "TAIL", "VBT", "VDD")}
    partners = [("GP", "GN")] * (booster != "tracking") + [("CMA", "CMB")]
    partners += [("GCP", "GCN")] * (pmos_booster == "tracking")
    rows = []

    # The booster loads get the bottom row, so that GP and GN see the same neighbours
    if booster != "tracking":
        devices.update({"GB_P": unit(sizes["P_GB"], "GP", "VBT", "VDD"), "GB_N": unit(sizes["P_GB"], "GN", "VBT", "VDD")})
        rows.append(["GB_P", "GB_N"] * devices["GB_P"]["units"])
    if pmos_booster == "tracking":
        devices.update({"PBL_P": unit(sizes["P_PBL"], "GCP", "VBT", "VDD"),
                        "PBL_N": unit(sizes["P_PBL"], "GCN", "VBT", "VDD")})
        rows.append(["PBL_P", "PBL_N"] * devices["PBL_P"]["units"])
    devices.update({
        "BN": unit(sizes["P_BN"], "VBN", "VBT", "VDD"),
        "TREF": unit(sizes["P_TREF"], "TRC", "VBT", "VDD"),
        "TCAS": unit(sizes["P_TCAS"], "VBT", "VBPC", "TRC"),
        "BCAS": unit(sizes["P_BCAS"], "VBP", "VBPC", "BPC"),
        "BC": unit(sizes["P_BC"], "VBPC", "VBPC", "VDD"),
        "CMA": unit(sizes["P_CML"], "CMA", "CMA", "VDD"),
        "CMB": unit(sizes["P_CML"], "CMB", "CMB", "VDD"),
        "CMM": unit(sizes["P_CMM"], "CMD", "CMA", "VDD"),
    })
    tail = devices["TAIL"]["units"]
    if tail % 4:
        raise RouteError(f"{tail} tail units do not fill four rows")
    cascodes = devices["BCAS"]["units"]
    if cascodes % 2:
        raise RouteError(f"{cascodes} units of P_BCAS do not split about the row's middle")
    rows += [["TAIL"] * (tail // 4)] * 4
    rows.append(["CMM", "CMA", "CMB", "CMM", "CMM", "CMA", "CMB", "CMM"])

    # P_BC shares the row of P_BN unless both have an odd unit count, and then takes a row of its own
    diodes = {"BN": devices["BN"]["units"], "BC": devices["BC"]["units"]}
    if all(count % 2 for count in diodes.values()):
        rows += [["BCAS"] * (cascodes // 2) + palindrome({"BN": diodes["BN"]}) + ["BCAS"] * (cascodes // 2),
                 palindrome({"BC": diodes["BC"]})]
    else:
        rows.append(["BCAS"] * (cascodes // 2) + palindrome(diodes) + ["BCAS"] * (cascodes // 2))
    rows.append(palindrome({"TCAS": devices["TCAS"]["units"], "TREF": devices["TREF"]["units"]}))
    return device_array(name, "pmos", devices, rows, "VDD", partners=tuple(partners), build=folder)


def track(name, sizes, folder):
    """The tracking boosters' PMOS pairs with their replica and tail, and the replica's cascode source, in a VDD well.

    They lie in a part of their own beside the fold, because in the rows of bias_p they made Magic's
    resistance extraction of that part several times slower.
    """
    devices = {"NB_P": unit(sizes["P_NB"], "GP", "FP", "SB"), "NB_N": unit(sizes["P_NB"], "GN", "FN", "SB"),
               "NBR": unit(sizes["P_NBR"], "VSS", "VREF", "SB"), "NBT": unit(sizes["P_NBT"], "SB", "VBT", "VDD"),
               "BNC": unit(sizes["P_BNC"], "VBNC", "VBT", "VDD")}
    pairs, replicas = devices["NB_P"]["units"], devices["NBR"]["units"]
    if pairs != replicas:
        raise RouteError(f"P_NB has {pairs} units and P_NBR {replicas}; the boosters' row takes one replica unit "
                         "between each pair of booster units")
    rows = [["NB_P", "NBR", "NB_N"] * pairs, palindrome({"BNC": devices["BNC"]["units"]}),
            palindrome({"NBT": devices["NBT"]["units"]})]
    return device_array(name, "pmos", devices, rows, "VDD", partners=(("GP", "GN"), ("FP", "FN")), build=folder)


def bias_n(name, sizes, folder, pmos_booster="none"):
    """The reference, the bias cascodes, the CMFB error pair with its tails and the PMOS boosters, in a ptap ring."""
    devices = {
        "REFC": unit(sizes["N_REFC"], "IBIAS", "IBIAS", "REF"),
        "REF": unit(sizes["N_REF"], "REF", "REF", "VSS"),
        "BP_C": unit(sizes["N_BP_C"], "VBP", "IBIAS", "BPX"),
        "BP": unit(sizes["N_BP"], "BPX", "REF", "VSS"),
        "BPC_C": unit(sizes["N_BPC_C"], "VBPC", "IBIAS", "BCX"),
        "BPC": unit(sizes["N_BPC"], "BCX", "REF", "VSS"),
        "BT_C": unit(sizes["N_BT_C"], "VBT", "IBIAS", "BTX"),
        "BT": unit(sizes["N_BT"], "BTX", "REF", "VSS"),
        "CMT_A": unit(sizes["N_CMT"], "CMTA", "REF", "VSS"),
        "CMT_B": unit(sizes["N_CMT"], "CMTB", "REF", "VSS"),
        "CM_A": unit(sizes["N_CM"], "CMA", "SENSE", "CMTA"),
        "CM_B": unit(sizes["N_CM"], "CMB", "VCM", "CMTB"),
    }
    rows = [["CM_A", "CM_B", "CM_A", "CM_B", "CM_A", "CM_B"],
            ["BP_C", "BT_C", "REFC", "BPC_C", "BP_C"],
            ["CMT_A", "CMT_B", "BP", "BT", "REF", "BPC", "BP", "CMT_A", "CMT_B"]]
    partners = [("CMA", "CMB"), ("CMTA", "CMTB"), ("SENSE", "VCM")]
    if pmos_booster == "tracking":
        devices.update({"PB_P": unit(sizes["N_PB"], "GCP", "CP", "SBN"), "PB_N": unit(sizes["N_PB"], "GCN", "CN", "SBN"),
                        "PBR": unit(sizes["N_PBR"], "VDD", "BPC", "SBN"), "PBT": unit(sizes["N_PBT"], "SBN", "REF", "VSS")})
        rows = [["PB_P", "PBR", "PB_N"] * devices["PB_P"]["units"], palindrome({"PBT": devices["PBT"]["units"]})] + rows
        partners += [("GCP", "GCN"), ("CP", "CN")]
    return device_array(name, "nmos", devices, rows, "VSS", partners=tuple(partners), build=folder)


def boost(name, sizes, folder, booster="plain"):
    """The NMOS devices of the boosters beside the fold: N_GB in two units of half its width in one ABBA row, or
    the tracking boosters' loads with the replica of the folding node and the CMFB reference's cascode.

    Their own small part keeps the folding nodes and the booster outputs out of the long buses of bias_n.
    """
    if booster == "tracking":
        devices = {"NBL_P": unit(sizes["N_NBL"], "GP", "VBN", "VSS"), "NBL_N": unit(sizes["N_NBL"], "GN", "VBN", "VSS"),
                   "RC": unit(sizes["N_RC"], "VDD", "VBNC", "VREF"), "RS": unit(sizes["N_RS"], "VREF", "VBN", "VSS"),
                   "BNC": unit(sizes["N_BNC"], "VBNC", "VBNC", "VSS"), "CMC": unit(sizes["N_CMC"], "CMD", "VBNC", "CMX")}
        rows = [["NBL_P", "NBL_N"] * devices["NBL_P"]["units"],
                palindrome({"RS": devices["RS"]["units"], "RC": devices["RC"]["units"]}),
                palindrome({"BNC": devices["BNC"]["units"]}), palindrome({"CMC": devices["CMC"]["units"]})]
        return device_array(name, "nmos", devices, rows, "VSS", partners=(("GP", "GN"),), build=folder)
    count, width = units(sizes["N_GB"])
    halves = dict(w=round(width / 2, 4), l=sizes["N_GB"]["l"], s="VSS", units=2 * count)
    devices = {"GB_P": dict(halves, d="GP", g="FP"), "GB_N": dict(halves, d="GN", g="FN")}
    rows = [["GB_P", "GB_N"] * count + ["GB_N", "GB_P"] * count]
    return device_array(name, "nmos", devices, rows, "VSS", partners=(("GP", "GN"), ("FP", "FN")), build=folder)


def fold(name, sizes, folder):
    sink_units, sink_w = units(sizes["N_SINK"])
    reference_units, _ = units(sizes["N_BN"])
    cmfb_units, cmfb_w = units(sizes["N_CMFB"])
    cmd_units, _ = units(sizes["N_CMD"])
    cascode = sizes["N_CAS"]

    # N_CAS has an odd unit count per side, which no palindrome holds for two sides, so its width is
    # drawn in six units of the same total
    return differential_mirror(name, "nmos", w=sink_w, l=sizes["N_SINK"]["l"], ratio=(reference_units, sink_units),
                               rows=4, second=dict(w=cmfb_w, l=sizes["N_CMFB"]["l"], ratio=(cmd_units, cmfb_units)),
                               cascode=dict(w=round(cascode["w"] / 6, 2), l=cascode["l"], units=6), build=folder)


def pair(name, sizes, folder):
    """MP_IN_P as side A (FN, INP) and MP_IN_N as side B, each at its own width."""
    first, second = sizes["P_IN_P"], sizes["P_IN_N"]
    if (first["l"], first["ng"], first["count"]) != (second["l"], second["ng"], second["count"]):
        raise RouteError("P_IN_P and P_IN_N must differ in width alone")
    return diff_pair(name, "pmos", w=first["w"], l=first["l"], fingers=first["ng"], rows=4,
                     w_b=None if second["w"] == first["w"] else second["w"], build=folder)


def sense_resistors(name, design, folder):
    """Both sense resistors in one common-centroid row, ends at opposite sides, an even unit count of the same length."""
    sense = design["sense"]
    count = sense["count"] + sense["count"] % 2
    length = round(sense["l"] * sense["count"] / count, 2)
    return res_array(name, unit_w=sense["w"], unit_l=length, units=count, mirrored=True, build=folder)


def degeneration(name, design, folder):
    """R_DEG as resistor A of a two-unit pair; B lies on VSS at both ends as a dummy."""
    resistor = design["degeneration"]
    length = round(resistor["l"] * resistor["count"] / 2, 2)
    return res_array(name, unit_w=resistor["w"], unit_l=length, units=2, build=folder)


def sense_caps(name, design, folder):
    cap = design["cap"]
    return cap_array(name, unit_w=cap["w"], unit_l=cap["l"], units=cap["count"], mirrored=True, build=folder)


class Router:
    """Routes over the primitives: a Metal4 spine for each net, Metal5 stubs to the pins' straps."""

    def __init__(self, block, obstacles=()):
        self.block = block
        self.current = None
        self.taken = {"Metal4": [], "Metal5": [], "Via3": [], "Via4": []}

        # A part's own metal over one of its pins belongs to that pin's net
        for layer, box in obstacles:
            nets = {item.net for item in block.pins if item.box.overlaps(box)}
            self.taken[layer].append((nets.pop() if len(nets) == 1 else None, box))

        # Hold the way out of every pin too short for more than one stub height, from the pin outwards
        # to the block's side, so that no other net's stub lands across it first
        edge = max(abs(placement.box.left - block.axis) for placement in block.placements) + 50.0 \
            if block.placements else 50.0
        for item in block.pins:
            if item.box.height() < SHORT_PIN:
                center = item.box.center()
                outer = block.axis + (edge if center.x > block.axis else -edge)
                pad = db.DBox(center.x - PAD_HALF, center.y - PAD_HALF, center.x + PAD_HALF, center.y + PAD_HALF)
                way = db.DBox(min(center.x, outer), center.y - WIRE_HALF, max(center.x, outer), center.y + WIRE_HALF)
                self.taken["Metal5"] += [(item.net, pad), (item.net, way)]
                self.taken["Metal4"].append((item.net, pad))

    def free(self, net, shapes, spine=None):
        """Whether shapes keep their space from other nets and leave no notch or close cut within their own net.

        Pads on the spine at x = spine may lie close to each other, because connect fills the gaps between them.
        """
        for layer, box in shapes:
            for other, taken in self.taken.get(layer, ()):
                apart = gap(box, taken)
                if other != net:
                    if apart < CLEAR - EPSILON:
                        return False
                elif layer in CUT_SPACE:
                    if box != taken and apart < CUT_SPACE[layer] - EPSILON:
                        return False
                elif EPSILON < apart < METAL_SPACE - EPSILON and not (spine is not None and on(box, spine) and on(taken, spine)):
                    return False
        return True

    def keep(self, net, shapes):
        for layer, box in shapes:
            if layer in self.taken:
                self.taken[layer].append((net, box))

    def mirrored(self, shapes):
        return [(layer, mirror_box(box, self.block.axis)) for layer, box in shapes]

    def trial(self, net, partner, points, layers, landings, spine=None):
        currents = [self.current or CURRENTS.get(net, 20.0)]
        shapes = self.block.shapes(net, points, layers, currents, landings)
        if not self.free(net, shapes, spine):
            return None
        if partner is not None:
            image = None if spine is None else 2 * self.block.axis - spine
            if not self.free(partner, self.mirrored(shapes), image):
                return None
        return shapes

    def stub_y(self, net, partner, pin, x, middle=None):
        """The first height on the pin's strap, from its middle (or the height given) outwards, whose stub meets nothing."""
        low, high = pin.box.bottom + 0.25, pin.box.top - 0.25
        middle = round((low + high) / 2 if middle is None else middle, 2)
        low, high = min(low, middle), max(high, middle)
        steps = int((high - low) / 0.1)
        for step in range(steps + 1):
            y = round(middle + (step // 2 + step % 2) * 0.1 * (1 if step % 2 else -1), 2)
            if not low <= y <= high:
                continue
            x_pin = pin.box.center().x
            shapes = self.trial(net, partner, [(x_pin, y), (x, y)], ["Metal5"], [pin.layer, "Metal4"], spine=x)
            if shapes is not None:
                return y
        raise RouteError(f"no free stub height on {pin} towards x {x:.2f}: {self.blocking(net, pin, x)}")

    def blocking(self, net, pin, x):
        y = pin.box.center().y
        shapes = self.block.shapes(net, [(pin.box.center().x, y), (x, y)], ["Metal5"],
                                   [self.current or CURRENTS.get(net, 20.0)],
                                   [pin.layer, "Metal4"])
        return "; ".join(f"{layer} {box} meets {other} {taken}" for layer, box in shapes
                         for other, taken in self.taken.get(layer, ()) if not self.free(net, [(layer, box)])
                         and gap(box, taken) < CLEAR)

    def spine_x(self, net, partner, start, step, low, high):
        """The first x from start, stepping by step, where a spine from low to high meets nothing.

        A spine of a pair's net keeps SHIELD from every other net's spine and the reverse, because a
        neighbour on one side only would load the two nets of the pair unequally.
        """
        x = start
        for _ in range(400):
            shapes = self.trial(net, partner, [(x, low), (x, high)], ["Metal4"], ["Metal4", "Metal4"])
            if shapes is not None and self.apart(net, shapes) and (
                    partner is None or self.apart(partner, self.mirrored(shapes))) and self.padded(net, partner, x, low, high):
                return round(x, 2)
            x += step
        raise RouteError(f"no free spine for {net} from y {low:.2f} to {high:.2f}")

    def padded(self, net, partner, x, low, high):
        """Whether the stubs' pads, wider than a thin spine, keep their space from other nets' Metal4 along it."""
        pad = db.DBox(x - PAD_HALF, low, x + PAD_HALF, high)
        checks = [(net, pad)] + ([(partner, mirror_box(pad, self.block.axis))] if partner is not None else [])
        return all(gap(box, taken) >= CLEAR - EPSILON for owner, box in checks
                   for other, taken in self.taken["Metal4"] if other not in (owner, None))

    def apart(self, net, shapes):
        """Whether the spines in shapes keep SHIELD from the other nets' spines where either net is a pair's."""
        for layer, box in shapes:
            if layer != "Metal4" or box.height() < SPINE:
                continue
            for other, taken in self.taken["Metal4"]:
                if other in (net, None) or taken.height() < SPINE or not ({net, other} & QUIET):
                    continue
                if gap(box, taken) < SHIELD - EPSILON:
                    return False
        return True

    def draw(self, net, partner, points, layers, ends):
        shapes = self.block.route(net, points, layers, [self.current or CURRENTS.get(net, 20.0)], partner=partner,
                                  ends=ends)
        self.keep(net, shapes)
        if partner is not None:
            self.keep(partner, self.mirrored(shapes))

    def connect(self, net, pins, side=-1, partner=None, reach=None, current=None, stubs=1):
        """Join pins through one spine beside the widest primitive they span, on the side given (-1 left).

        current overrides the net's branch current, for ties that carry none and for supply straps drawn
        wide against static drop; stubs spreads that many stubs along each pin.
        """
        self.current = current
        low = min(pin.box.bottom for pin in pins)
        high = max(pin.box.top for pin in pins)
        if reach is None:
            reach = max(max(abs(placement.box.left - self.block.axis), abs(placement.box.right - self.block.axis))
                        for placement in self.block.placements
                        if placement.box.top > low and placement.box.bottom < high)
        x = self.spine_x(net, partner, self.block.axis + side * (reach + 1.0), side * TRACK, low, high)
        heights = []
        for pin in pins:
            for place in spread(pin, stubs):
                y = self.stub_y(net, partner, pin, x, place)
                heights.append(y)
                self.draw(net, partner, [(pin.box.center().x, y), (x, y)], ["Metal5"], ("pin", "Metal4"))
        if len(heights) > 1:
            self.draw(net, partner, [(x, min(heights)), (x, max(heights))], ["Metal4"], ("Metal4", "Metal4"))

        # Fill the gaps between pads on the spine that lie closer than the metal space
        pads = sorted((box for owner, box in self.taken["Metal4"] if owner == net and on(box, x) and box.width() > 0.3
                       and box.top >= min(heights) - 1 and box.bottom <= max(heights) + 1), key=lambda box: box.bottom)
        for lower, upper in zip(pads, pads[1:]):
            if 0 < upper.bottom - lower.top < METAL_SPACE:
                fill = db.DBox(min(lower.left, upper.left), lower.top, max(lower.right, upper.right), upper.bottom)
                for layer in ("Metal4", "Metal5"):
                    self.draw_box(net, partner, layer, fill)
        return x

    def draw_box(self, net, partner, layer, box):
        self.block.route_cell(net, partner).shapes(self.block.layer(layer)).insert(box.to_itype(0.001))
        self.keep(net, [(layer, box)])
        if partner is not None:
            image = mirror_box(box, self.block.axis)
            self.block.route_cell(partner, net).shapes(self.block.layer(layer)).insert(image.to_itype(0.001))
            self.keep(partner, [(layer, image)])


def spread(pin, count):
    """Heights at which count stubs start their search, evenly along the pin; the middle for one."""
    if not isinstance(count, int) or count < 1:
        raise RouteError(f"{pin}: {count!r} stubs must be a positive integer")
    if count == 1:
        return [None]
    low, high = pin.box.bottom, pin.box.top
    return [low + (index + 0.5) * (high - low) / count for index in range(count)]


def build_parts(design, folder):
    sizes = design["devices"]
    booster, pmos_booster = forms(design)
    jobs = {"top": (top_mirror, sizes, {}), "bias_p": (bias_p, sizes, dict(booster=booster, pmos_booster=pmos_booster)),
            "pair": (pair, sizes, {}), "fold": (fold, sizes, {}), "bias_n": (bias_n, sizes, dict(pmos_booster=pmos_booster)),
            "boost": (boost, sizes, dict(booster=booster)), "deg": (degeneration, design, {}),
            "caps": (sense_caps, design, {}), "res": (sense_resistors, design, {})}
    if booster == "tracking":
        jobs["track"] = (track, sizes, {})
    with ThreadPoolExecutor(4) as pool:
        futures = {part: pool.submit(generator, f"fc_ota_{part}", values, folder, **options)
                   for part, (generator, values, options) in jobs.items()}
        return {part: future.result() for part, future in futures.items()}


def pin(block, owner, name, side=-1):
    """The pin of a placement on the given side of the axis."""
    found = [item for item in block.pins if item.owner == owner and item.name == name
             and (item.box.center().x - block.axis) * side > 0]
    if not found:
        raise RouteError(f"{owner} has no pin {name} on the {'left' if side < 0 else 'right'}")
    return min(found, key=lambda item: abs(item.box.center().x - block.axis))


def fc_ota(name="fc_ota", design=DESIGN, kit=SUPPORTED, build=BUILD):
    """Draw the OTA of the design; returns the cell with its GDS, its subcircuit of the parts and its pins."""
    find_kit(kit)
    paths(name, build)
    design = load(design)
    folder = build / "layout" / name
    booster, pmos_booster = forms(design)
    boosted_top = pmos_booster == "tracking"
    if "shifted" in (booster, pmos_booster):
        raise RouteError(f"booster {booster!r}, PMOS booster {pmos_booster!r}: the layout draws no follower booster, "
                         "only the plain and tracking forms")
    parts = build_parts(design, folder)
    block = Block(name, kit=kit)

    # Stack the parts from the bottom
    nets = {
        "res": {"A1": "OUTN", "A2": "SENSE", "B1": "OUTP", "B2": "SENSE", "VSS": "VSS"},
        "caps": {"AT": "OUTN", "AB": "SENSE", "BT": "OUTP", "BB": "SENSE", "VSS": "VSS"},
        "deg": {"A1": "CMTA", "A2": "CMTB", "B1": "VSS", "B2": "VSS", "VSS": "VSS"},
        "bias_n": None,
        "fold": {"DA": "OUTN", "DB": "OUTP", "XA": "FN", "XB": "FP", "CA": "GN", "CB": "GP",
                 "G": "VBN", "DR": "VBN", "H": "CMD", "HR": "CMX" if booster == "tracking" else "CMD", "S": "VSS"},
        "boost": None,
        "track": None,
        "pair": {"DA": "FN", "DB": "FP", "GA": "INP", "GB": "INN", "S": "TAIL"},
        "bias_p": None,
        "top": {"DA": "OUTN", "DB": "OUTP", "XA": "CN", "XB": "CP", "CA": "GCN" if boosted_top else "VBPC",
                "CB": "GCP" if boosted_top else "VBPC", "G": "VBP", "DR": "BPC", "S": "VDD"},
    }
    bottom = 0.0
    for part, mapping in nets.items():
        if part not in parts:
            continue
        cell = parts[part]
        if mapping is None:
            mapping = {port: port for port in read_ports(cell.spice, cell.name)}
        placed = block.place(part, cell, mapping, bottom, flip=part == "top")
        bottom = placed.box.top + GAP

    # Keep routes off the parts' own Metal4 and Metal5, the capacitor plates and their via stacks
    obstacles = []
    for layer in ("Metal4", "Metal5"):
        region = db.Region(block.top.begin_shapes_rec(block.layer(layer))).merged()
        obstacles += [(layer, polygon.bbox().to_dtype(0.001)) for polygon in region.each()]
    router = Router(block, obstacles)
    route(block, router, booster, pmos_booster)
    for net in PORTS:
        if net not in block.ports:
            block.port(net, pin=port_pin(block, net))
    for net in PROBED + (TRACKING_PROBED if booster == "tracking" else ()):
        block.label_inner(net)

    cell = paths(name, build)
    block.write(cell.gds)
    cell.spice.parent.mkdir(parents=True, exist_ok=True)
    cell.spice.write_text(block.subcircuit("folded-cascode OTA"))
    cell.pins.write_text("".join(f"{net} {item.layer} {item.box.center().x:.3f} {item.box.center().y:.3f}\n"
                                 for net in block.ports for item in [port_pin(block, net)]))
    return cell


def port_pin(block, net):
    owners = {"VDD": "top", "VSS": "fold", "INP": "pair", "INN": "pair", "OUTP": "fold", "OUTN": "fold",
              "VCM": "bias_n", "IBIAS": "bias_n"}
    found = [item for item in block.pins_of(net) if item.owner == owners[net]]
    return min(found, key=lambda item: item.box.center().x)


def route(block, router, booster="plain", pmos_booster="none"):
    left, right = -1, 1
    tracking, boosted_top = booster == "tracking", pmos_booster == "tracking"

    # The replica's nets first, because their straps in track are short and lie among the folding nodes'
    if tracking:
        router.connect("VREF", [pin(block, "track", "VREF"), pin(block, "boost", "VREF")], partner="VREF")
        router.connect("VBNC", [pin(block, "track", "VBNC"), pin(block, "boost", "VBNC")], partner="VBNC")

    # Differential nets, routed on the left and mirrored
    fold_gates = pin(block, "track", "FN") if tracking else pin(block, "boost", "FN")
    router.connect("FN", [pin(block, "pair", "DA"), pin(block, "fold", "XA"), fold_gates], partner="FP")
    router.connect("GN", [pin(block, "fold", "CA"), pin(block, "track" if tracking else "bias_p", "GN"),
                          pin(block, "boost", "GN")], partner="GP")
    router.connect("OUTN", [pin(block, "top", "DA"), pin(block, "fold", "DA")], partner="OUTP", current=OUTPUT_STRAP)
    if boosted_top:
        router.connect("CN", [pin(block, "top", "XA"), pin(block, "bias_n", "CN")], partner="CP")
        router.connect("GCN", [pin(block, "top", "CA"), pin(block, "bias_p", "GCN"), pin(block, "bias_n", "GCN")],
                       partner="GCP")
    router.connect("CMA", [pin(block, "bias_p", "CMA"), pin(block, "bias_n", "CMA")], partner="CMB")
    router.connect("CMTA", [pin(block, "bias_n", "CMTA"), pin(block, "deg", "A1")], partner="CMTB")

    # Self-symmetric nets on both sides
    router.connect("TAIL", [pin(block, "pair", "S"), pin(block, "bias_p", "TAIL")], partner="TAIL")

    # Bias nets, each drawn on both sides as its own mirror image, so that every pair sees alike neighbours
    if tracking:
        router.connect("CMD", [pin(block, "fold", "H"), pin(block, "bias_p", "CMD"), pin(block, "boost", "CMD")],
                       partner="CMD")
        router.connect("CMX", [pin(block, "fold", "HR"), pin(block, "boost", "CMX")], partner="CMX")
    router.connect("VBP", [pin(block, "top", "G"), pin(block, "bias_p", "VBP"), pin(block, "bias_n", "VBP")],
                   partner="VBP")
    vbpc = [pin(block, "bias_p", "VBPC"), pin(block, "bias_n", "VBPC")]
    router.connect("VBPC", vbpc if boosted_top else [pin(block, "top", "CA")] + vbpc, partner="VBPC")
    vbt = [pin(block, "bias_p", "VBT"), pin(block, "bias_n", "VBT")]
    router.connect("VBT", vbt + [pin(block, "track", "VBT")] if tracking else vbt, partner="VBT")
    bpc = [pin(block, "top", "DR"), pin(block, "bias_p", "BPC")]
    router.connect("BPC", bpc + [pin(block, "bias_n", "BPC")] if boosted_top else bpc, partner="BPC")
    vbn = [pin(block, "fold", "G"), pin(block, "fold", "DR"), pin(block, "bias_p", "VBN")]
    router.connect("VBN", vbn + [pin(block, "boost", "VBN")] if tracking else vbn, partner="VBN")
    if not tracking:
        router.connect("CMD", [pin(block, "fold", "H"), pin(block, "fold", "HR"), pin(block, "bias_p", "CMD")],
                       partner="CMD")

    # Supply straps last, wide and with several stubs on each part, into the room the other nets leave
    router.connect("VDD", [pin(block, "top", "S"), pin(block, "bias_p", "VDD")], partner="VDD",
                   current=SUPPLY_STRAP, stubs=SUPPLY_STUBS)
    router.connect("VSS", [pin(block, "fold", "S"), pin(block, "bias_n", "VSS")], partner="VSS",
                   current=SUPPLY_STRAP, stubs=SUPPLY_STUBS)
    router.connect("VSS", [pin(block, "fold", "S"), pin(block, "boost", "VSS")], partner="VSS", current=20.0)
    if tracking:
        # The boosters' tail and the replica's source copy P_TREF in bias_p, so their part takes its supply
        # through a strap as wide as the main ones
        router.connect("VDD", [pin(block, "bias_p", "VDD"), pin(block, "track", "VDD")], partner="VDD",
                       current=SUPPLY_STRAP, stubs=SUPPLY_STUBS)
        router.connect("VDD", [pin(block, "track", "VDD"), pin(block, "boost", "VDD")], partner="VDD", current=20.0)
        router.connect("VSS", [pin(block, "boost", "VSS"), pin(block, "track", "VSS")], partner="VSS", current=20.0)
    if boosted_top:
        router.connect("VDD", [pin(block, "bias_p", "VDD"), pin(block, "bias_n", "VDD")], partner="VDD", current=20.0)

    # The sense network below the core
    router.connect("OUTN", [pin(block, "fold", "DA"), pin(block, "caps", "AT")], partner="OUTP")

    # The resistor pair keeps its common centroid, so B1 lies one unit pitch inside the mirror image of A1
    router.connect("OUTN", [pin(block, "caps", "AT"), pin(block, "res", "A1")])
    router.connect("OUTP", [pin(block, "caps", "BT", right), pin(block, "res", "B1", right)], side=right)
    router.connect("SENSE", [pin(block, "bias_n", "SENSE"), pin(block, "caps", "AB"), pin(block, "res", "B2")])
    router.connect("SENSE", [pin(block, "bias_n", "SENSE", right), pin(block, "caps", "BB", right),
                             pin(block, "res", "A2", right)], side=right)
    router.connect("VSS", [pin(block, "bias_n", "VSS"), pin(block, "deg", "B1"), pin(block, "caps", "VSS"),
                           pin(block, "res", "VSS")], partner="VSS", current=20.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m putra.layout.fc_ota", description="Draw the OTA of a design.")
    parser.add_argument("design", nargs="?", default=str(DESIGN), help="design file, designs/fc_ota.toml by default")
    parser.add_argument("--name", default="fc_ota", help="cell name")
    options = parser.parse_args(argv)
    cell = fc_ota(options.name, Path(options.design))
    print(f"built {cell.name}: {cell.gds}, {cell.spice}, {cell.pins}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RouteError, FloorplanError, KitError) as error:
        print(f"fc_ota: {error}", file=sys.stderr)
        sys.exit(2)
