"""Routed gallery cells signed off beside the primitives."""

import sys
import tomllib

import klayout.db as db

from putra.primitives import BUILD, ROOT, gallery, paths
from putra.primitives.diff_pair import diff_pair
from putra.primitives.differential_mirror import differential_mirror
from putra.route.block import Block
from putra.route.width import RouteError

SIGNAL = [10.0]
DESIGN = ROOT / "designs" / "fc_ota.toml"


def devices(design=DESIGN):
    with open(design, "rb") as handle:
        return tomllib.load(handle)["devices"]


def units(device):
    """Two-finger units of a device's count instances of ng fingers, and the width of one unit."""
    return device["count"] * device["ng"] // 2, round(device["w"] * 2 / device["ng"], 4)


def parts(name, build=BUILD):
    """Build folder for the primitives of one routed cell, away from the gallery's own."""
    return build / "route" / name


def cross(name="rt_cross", build=BUILD):
    """An NMOS pair loaded by a cross-coupled PMOS pair: mirrored drain routes and two nets that cross."""
    folder = parts(name, build)
    lower = diff_pair(f"{name}_n", "nmos", w=10, l=1.0, fingers=8, rows=2, build=folder)
    upper = diff_pair(f"{name}_p", "pmos", w=40, l=1.0, fingers=16, rows=2, build=folder)
    block = Block(name)

    # Place the NMOS pair upside down, so that its drains face the PMOS pair
    bottom = block.place("n", lower, {"DA": "OUTN", "DB": "OUTP", "GA": "INP", "GB": "INN", "S": "TAIL", "VSS": "VSS"},
                         0.0, flip=True)
    top = block.place("p", upper, {"DA": "OUTN", "DB": "OUTP", "GA": "OUTP", "GB": "OUTN", "S": "VDD"},
                      bottom.box.top + 8.0)

    # Route the drains once and mirror them
    channel = bottom.box.top
    start = pin(block, "n", "DA").end("top")
    end = pin(block, "p", "DA").end("bottom")
    block.jog("OUTN", start, end, channel + 2.5, SIGNAL, partner="OUTP")

    # Cross the gates over to the far drains, one net on Metal1 and one on Metal3
    gate = pin(block, "p", "GA").end("bottom")
    block.route("OUTP", [gate, (gate[0], channel + 4.5), (-end[0], channel + 4.5)],
                ["Metal2", "Metal1"], SIGNAL, ends=("pin", "Metal2"))
    gate = pin(block, "p", "GB").end("bottom")
    block.route("OUTN", [gate, (gate[0], channel + 6.5), (end[0], channel + 6.5)],
                ["Metal2", "Metal3"], SIGNAL, ends=("pin", "Metal2"))

    for net in ("INP", "INN", "TAIL", "VSS", "VDD", "OUTP", "OUTN"):
        block.port(net)
    return finish(block, "NMOS pair with a cross-coupled PMOS load", build)


def fold(name="rt_fold", build=BUILD, design=DESIGN):
    """The OTA's input pair over its NMOS folding section, at the sizes and currents of designs/fc_ota.toml."""
    sizes = devices(design)
    folder = parts(name, build)
    pair = sizes["P_IN_P"]

    other = sizes["P_IN_N"]
    if (other["l"], other["ng"]) != (pair["l"], pair["ng"]):
        raise RouteError(f"P_IN_P and P_IN_N of {design} must differ in width alone")
    upper = diff_pair(f"{name}_pair", "pmos", w=pair["w"], l=pair["l"], fingers=pair["ng"], rows=4,
                      w_b=None if other["w"] == pair["w"] else other["w"], build=folder)
    sink_units, sink_w = units(sizes["N_SINK"])
    reference_units, _ = units(sizes["N_BN"])
    cmfb_units, cmfb_w = units(sizes["N_CMFB"])
    cmd_units, _ = units(sizes["N_CMD"])
    cascode = sizes["N_CAS"]

    # N_CAS has an odd unit count per side, which no palindrome holds for two sides, so its width is
    # drawn in six units of the same total
    lower = differential_mirror(f"{name}_fold", "nmos", w=sink_w, l=sizes["N_SINK"]["l"],
                                ratio=(reference_units, sink_units), rows=4,
                                second=dict(w=cmfb_w, l=sizes["N_CMFB"]["l"], ratio=(cmd_units, cmfb_units)),
                                cascode=dict(w=round(cascode["w"] / 6, 2), l=cascode["l"], units=6), build=folder)
    block = Block(name)
    bottom = block.place("fold", lower, {"DA": "OUTN", "DB": "OUTP", "XA": "FN", "XB": "FP", "CA": "GN", "CB": "GP",
                                         "G": "VBN", "DR": "VBN", "H": "CMD", "HR": "CMD", "S": "VSS"}, 0.0)
    top = block.place("pair", upper, {"DA": "FN", "DB": "FP", "GA": "INP", "GB": "INN", "S": "TAIL"},
                      bottom.box.top + 12.0)
    channel = bottom.box.top

    # Folding nodes: pair drains down to the sinks, mirrored
    drain = pin(block, "pair", "DA").end("bottom")
    node = pin(block, "fold", "XA").end("top")
    block.jog("FN", drain, node, channel + 3.0, [pair["current_ua"]], partner="FP")

    # Tail: both source straps to the axis, the route its own mirror image. The source strap ends on
    # the ring's tie via, so the route lands 0.7 um above it, where its cuts and pad keep their space.
    source = pin(block, "pair", "S").end("bottom", inset=0.95)
    block.route("TAIL", [source, (source[0], channel + 6.0), (block.axis, channel + 6.0)], ["Metal2", "Metal3"],
                [sizes["P_TAIL"]["current_ua"]], partner="TAIL", ends=("pin", "Metal3"))

    # Outputs and cascode gates up beside the pair on the least pitch
    rise = top.box.top + 2.0
    lanes = block.tracks(top.box.left - 1.0, 2, "Metal2", [cascode["current_ua"]], step=-1)
    for net, partner, strap, lane, turn in (("GN", "GP", "CA", lanes[0], channel + 8.0),
                                             ("OUTN", "OUTP", "DA", lanes[1], channel + 9.0)):
        start = pin(block, "fold", strap).end("top")
        block.route(net, [start, (start[0], turn), (lane, turn), (lane, rise)], ["Metal2", "Metal3", "Metal2"],
                    [cascode["current_ua"]], partner=partner, ends=("pin", "Metal2"))

    # Diodes: tie each reference drain to its gate under the array
    for net, gate, drain_strap, depth, device in (("VBN", "G", "DR", 2.0, "N_BN"), ("CMD", "H", "HR", 3.0, "N_CMD")):
        start = pin(block, "fold", gate).end("bottom")
        end = pin(block, "fold", drain_strap).end("bottom")
        block.jog(net, start, end, bottom.box.bottom - depth, [sizes[device]["current_ua"]], partner=net)

    for net in ("INP", "INN", "TAIL", "VBN", "CMD", "VSS"):
        block.port(net)
    for net, lane in (("GN", lanes[0]), ("GP", -lanes[0]), ("OUTN", lanes[1]), ("OUTP", -lanes[1])):
        block.port(net, layer="Metal2", box=db.DBox(lane - 0.1, rise - 1.0, lane + 0.1, rise))
    return finish(block, "input pair over the NMOS folding section", build)


def pin(block, owner, name):
    return next(pin for pin in block.pins if pin.owner == owner and pin.name == name)


def finish(block, title, build):
    cell = paths(block.name, build)
    block.write(cell.gds)
    cell.spice.parent.mkdir(parents=True, exist_ok=True)
    cell.spice.write_text(block.subcircuit(title))
    cell.pins.write_text("".join(f"{net} {pin.layer} {pin.box.center().x:.3f} {pin.box.center().y:.3f}\n"
                                 for net in block.ports for pin in block.pins_of(net)[:1]))
    return cell


GALLERY = {"rt_cross": cross, "rt_fold": fold}


def build(names=None, jobs=2):
    return gallery.build(names, jobs, {name: (generator, {}) for name, generator in GALLERY.items()})


if __name__ == "__main__":
    build(sys.argv[1:] or None)
