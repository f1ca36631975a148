"""MIM capacitor pair on separate plates."""

import math

from putra.kit import LAYERS, SUPPORTED, kit as find_kit
from putra.primitives import BUILD, draw, paths
from putra.primitives.floorplan import FloorplanError, centroid_rows, check_count, check_size
from putra.primitives.passive_drawing import read_boxes

# Refuse sides under 2.4 um although the kit allows 1.14 um: with a single row of Vmim the
# PCell's TopMetal1 plate is 1.26 um wide, under TM1.a.
MIN_SIDE = 2.4
MAX_AREA = 5625.0
FARAD_PER_UM2 = 1.5e-15

# Space between MIM edges: a column holds the top-plate tab and TopMetal1's 1.64 um space (TM1.b),
# a row channel holds five Metal3 buses.
SIDE_SPACE = 3.6
ROW_SPACE = 5.6
NETS = {"A": ("AT", "AB"), "B": ("BT", "BB"), "dummy": ("VSS", "VSS")}

# Run no top-plate bus beside its own bottom plate, and give both bottom plates a VSS neighbour;
# the drawer mirrors this order on alternate rows.
BUSES = ("AT", "BB", "VSS", "AB", "BT")

GALLERY = {
    "cap_u4_10": dict(unit_w=10, unit_l=10, units=4),
    "cap_u2_10": dict(unit_w=10, unit_l=10, units=2),
    "cap_u8_10": dict(unit_w=10, unit_l=10, units=8),
    "cap_u4_6x12": dict(unit_w=6, unit_l=12, units=4),
    # The sense capacitors of designs/fc_ota.toml, 0.25 pF each, as two units
    "cap_sense": dict(unit_w=9.13, unit_l=9.13, units=2),
    # The same as one unit each, as the OTA draws them
    "cap_sense_1": dict(unit_w=12.91, unit_l=12.91, units=1, mirrored=True),
}


def plan(unit_w, unit_l, units, dummy_ring=1):
    """Unit pitches and the rows of the array, dummy ring included, at the squarest row count."""
    for side in (unit_w, unit_l):
        check_size(side, MIN_SIDE, "unit side")
    if unit_w * unit_l > MAX_AREA:
        raise FloorplanError(f"unit area {unit_w * unit_l:.4g} um2 is over the {MAX_AREA:.0f} um2 of one MIM")
    check_count(units, 1, "units per capacitor")
    check_count(dummy_ring, 1, "dummy ring width")
    if units % 2 and units != 1:
        raise FloorplanError(f"{units} units per capacitor: two capacitors share a centroid only with an even count, "
                             "and a single unit each sits as mirror images")
    pitch_x = round(unit_w + SIDE_SPACE, 3)
    pitch_y = round(unit_l + ROW_SPACE, 3)

    # Pick the row count that makes the array squarest
    def skew(rows):
        width = (2 * units // rows + 2 * dummy_ring) * pitch_x
        height = (rows + 2 * dummy_ring) * pitch_y
        return abs(math.log(width / height))

    choices = [rows for rows in range(1, units + 1) if units % rows == 0 and (units // rows) % 2 == 0]
    core = centroid_rows(["A", "B"], units, min(choices, key=skew)) if units > 1 else [["A", "B"]]

    # Surround the core with dummies
    columns = len(core[0]) + 2 * dummy_ring
    ring = [["dummy"] * columns for _ in range(dummy_ring)]
    rows = ring + [["dummy"] * dummy_ring + row + ["dummy"] * dummy_ring for row in core] + [list(row) for row in ring]
    return {"pitch_x": pitch_x, "pitch_y": pitch_y, "rows": rows}


def subcircuit(name, unit_w, unit_l, floorplan):
    """SPICE subcircuit with one cap_cmim per unit, top plate first."""
    ports = ["AT", "AB", "BT", "BB", "VSS"]
    lines = [f"* {name}: cap_cmim common-centroid pair, written by putra.primitives.cap_array",
             f".subckt {name} {' '.join(ports)}"]
    counts = {}
    for row in floorplan["rows"]:
        for group in row:
            counts[group] = counts.get(group, 0) + 1
            top, bottom = NETS[group]
            prefix = "XCD" if group == "dummy" else f"XC{group}"
            lines.append(f"{prefix}{counts[group]} {top} {bottom} cap_cmim w={unit_w:.4g}u l={unit_l:.4g}u")
    lines += [f".ends {name}", ""]
    return "\n".join(lines), ports


def cap_array(name, unit_w, unit_l, units, dummy_ring=1, mirrored=False, kit=SUPPORTED, build=BUILD):
    """Draw capacitors A and B of units cmim units each; ports AT, AB, BT, BB and VSS.

    The dummy ring has both plates on VSS, which is the ptap ring around the array. mirrored puts B's
    pins on the right, at the mirror images of A's.
    """
    find_kit(kit)
    floorplan = plan(unit_w, unit_l, units, dummy_ring)
    cell = paths(name, build)
    text, ports = subcircuit(name, unit_w, unit_l, floorplan)
    job = dict(floorplan, drawer="putra.primitives.passive_drawing:cap_array", w=unit_w, l=unit_l,
               nets=NETS, buses=BUSES, ring="VSS", mirrored=mirrored, pins=str(cell.pins))
    cell.pins.parent.mkdir(parents=True, exist_ok=True)
    draw(job, kit, cell)
    cell.spice.write_text(text)
    return cell


def drawn_value(name, unit_w, unit_l, units, dummy_ring=1, mirrored=False, build=BUILD):
    """Capacitance of A and B in fF from the MIM area in the GDS, at the kit's nominal 1.5 fF/um2."""
    floorplan = plan(unit_w, unit_l, units, dummy_ring)
    rows = floorplan["rows"]
    boxes = read_boxes(paths(name, build).gds, LAYERS["MIM"])
    expected = sum(len(row) for row in rows)
    if len(boxes) != expected:
        raise ValueError(f"{name}: {len(boxes)} MIM shapes, the plan has {expected} units")

    # Sort the units by grid place
    area = {"A": 0.0, "B": 0.0, "dummy": 0.0}
    for box in boxes:
        column, row = round(box.left / floorplan["pitch_x"]), round(box.bottom / floorplan["pitch_y"])
        on_grid = abs(box.left - column * floorplan["pitch_x"]) < 1e-3 and abs(box.bottom - row * floorplan["pitch_y"]) < 1e-3
        if not (on_grid and 0 <= row < len(rows) and 0 <= column < len(rows[row])):
            raise ValueError(f"{name}: a MIM shape at ({box.left}, {box.bottom}) is off the unit grid")
        area[rows[row][column]] += box.area()
    return {group: area[group] * FARAD_PER_UM2 * 1e15 for group in ("A", "B")}
