"""Interleaved poly resistor pair."""

from putra.kit import LAYERS, SUPPORTED, kit as find_kit
from putra.primitives import BUILD, draw, paths
from putra.primitives.floorplan import FloorplanError, centroid_rows, check_count, check_size
from putra.primitives.passive_drawing import read_boxes

MIN_SIDE = 0.5
OHM_PER_SQUARE = 260.0

# Keep 1 um between bodies: each unit's SalBlock reaches 0.2 um past its poly and two need 0.42 um (Sal.b)
UNIT_SPACE = 1.0
ENDS = {"A": ("A1", "A2"), "B": ("B1", "B2")}

GALLERY = {
    "res_u32_62": dict(unit_w=0.5, unit_l=62, units=32),
    "res_u2_20": dict(unit_w=0.5, unit_l=20, units=2),
    "res_u8_10_w1": dict(unit_w=1.0, unit_l=10, units=8),
    # The 4 MOhm sense resistors of designs/fc_ota.toml
    "res_sense": dict(unit_w=0.5, unit_l=60.1, units=128),
    # The same pair as mirror images, as the OTA draws it
    "res_u8_10_mirrored": dict(unit_w=0.5, unit_l=10, units=8, mirrored=True),
}


def plan(unit_w, unit_l, units, dummies=1, mirrored=False):
    """Unit pitch, the row order with its end dummies, and the series chain of each resistor.

    mirrored runs B's chain from the right, so that B's pins sit at the right end, one unit pitch from
    the mirror images of A's at the left end; the row keeps its common centroid.
    """
    for side in (unit_w, unit_l):
        check_size(side, MIN_SIDE, "unit side")
    check_count(units, 2, "units per resistor")
    check_count(dummies, 1, "dummies at each row end")
    if units % 2:
        raise FloorplanError(f"{units} units per resistor: two resistors share a centroid only with an even count")
    order = ["dummy"] * dummies + centroid_rows(["A", "B"], units, 1)[0] + ["dummy"] * dummies

    # Enter each chain at the bottom; with an even count it also leaves there
    chains = {}
    for group, (start, end) in ENDS.items():
        columns = [index for index, name in enumerate(order) if name == group]
        if mirrored and group == "B":
            columns.reverse()
        chains[group] = {"columns": columns, "start": start, "end": end, "end_side": "bottom"}
    return {"pitch": round(unit_w + UNIT_SPACE, 3), "order": order, "chains": chains, "mirrored": mirrored}


def subcircuit(name, unit_w, unit_l, floorplan):
    """SPICE subcircuit with one rppd per unit in series, body on VSS, dummies shorted to VSS."""
    ports = ["A1", "A2", "B1", "B2", "VSS"]
    size = f"w={unit_w:.4g}u l={unit_l:.4g}u"
    lines = [f"* {name}: rppd interleaved pair, written by putra.primitives.res_array",
             f".subckt {name} {' '.join(ports)}"]
    for group, (start, end) in ENDS.items():
        count = len(floorplan["chains"][group]["columns"])
        nets = [start] + [f"{group}_{index}" for index in range(1, count)] + [end]
        for index in range(count):
            lines.append(f"XR{group}{index + 1} {nets[index]} {nets[index + 1]} VSS rppd {size}")
    for index in range(floorplan["order"].count("dummy")):
        lines.append(f"XRD{index + 1} VSS VSS VSS rppd {size}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines), ports


def res_array(name, unit_w, unit_l, units, dummies=1, mirrored=False, kit=SUPPORTED, build=BUILD):
    """Draw resistors A (A1 to A2) and B (B1 to B2) of units rppd units each, in one row.

    The dummies have both ends on VSS, which is the ptap ring and the resistor body.
    """
    find_kit(kit)
    floorplan = plan(unit_w, unit_l, units, dummies, mirrored)
    cell = paths(name, build)
    text, ports = subcircuit(name, unit_w, unit_l, floorplan)
    job = dict(floorplan, drawer="putra.primitives.passive_drawing:res_array", w=unit_w, l=unit_l,
               ring="VSS", pins=str(cell.pins))
    cell.pins.parent.mkdir(parents=True, exist_ok=True)
    draw(job, kit, cell)
    cell.spice.write_text(text)
    return cell


def drawn_value(name, unit_w, unit_l, units, dummies=1, mirrored=False, build=BUILD):
    """Resistance of A and B in Ohm from the PolyRes squares in the GDS, at the kit's nominal 260 Ohm."""
    floorplan = plan(unit_w, unit_l, units, dummies, mirrored)
    order = floorplan["order"]
    boxes = read_boxes(paths(name, build).gds, LAYERS["PolyRes"])
    if len(boxes) != len(order):
        raise ValueError(f"{name}: {len(boxes)} PolyRes bodies, the plan has {len(order)} units")

    # Sort the bodies by place in the row
    squares = {"A": 0.0, "B": 0.0, "dummy": 0.0}
    for box in boxes:
        column = round(box.left / floorplan["pitch"])
        if abs(box.left - column * floorplan["pitch"]) > 1e-3 or abs(box.bottom) > 1e-3 or not 0 <= column < len(order):
            raise ValueError(f"{name}: a PolyRes body at ({box.left}, {box.bottom}) is off the unit grid")
        squares[order[column]] += box.height() / box.width()
    return {group: squares[group] * OHM_PER_SQUARE for group in ("A", "B")}
