"""Rows of small devices with a bus per net."""

import klayout.db as db

from putra.kit import SUPPORTED, kit as find_kit
from putra.primitives import BUILD, draw, paths
from putra.primitives.cascode_mirror import DEVICES
from putra.primitives.drawing import (BUS_GAP, BUS_PITCH, BUS_WIDTH, GATE_BUS_GAP, RING_WIDTH, STRAP_PITCH,
                                      STRAP_WIDTH, Canvas, draw_unit, guard_ring, label_straps, unit_geometry)
from putra.primitives.floorplan import FloorplanError, check_count, check_size

UNIT_GAP = 0.6
TAP_CLEARANCE = 0.5
RING_GAP = 0.3
MIN_STRAP = 4.0
KEYS = ("w", "l", "d", "g", "s", "units")

GALLERY = {
    # A matched pair beside a diode, both sides mirrored, with a tap bar between the two rows
    "da_n_small": dict(kind="nmos", ring="VSS", partners=(("DA", "DB"), ("GA", "GB")), devices={
        "A": dict(w=2.0, l=1.0, d="DA", g="GA", s="VSS", units=2),
        "B": dict(w=2.0, l=1.0, d="DB", g="GB", s="VSS", units=2),
        "R": dict(w=4.0, l=2.0, d="GR", g="GR", s="VSS", units=2)},
        rows=[["A", "B", "B", "A"], ["R", "R"]]),
}


def partner_of(net, partners):
    for first, second in partners:
        if net == first:
            return second
        if net == second:
            return first
    return net


def plan(kind, devices, rows, ring, partners=(), dummies=1):
    """Rows with their end dummies, the nets of each row and the straps of both sides.

    devices maps a name to its two-finger unit (w, l in um), its drain, gate and source nets and its unit
    count; rows lists device names from left to right, each row centred on the cell's middle.
    """
    if kind not in DEVICES:
        raise FloorplanError(f"device kind {kind!r} is neither pmos nor nmos")
    check_count(dummies, 1, "dummies at each row end")
    if not rows or any(not row for row in rows):
        raise FloorplanError("every row needs at least one unit")
    placed = {}
    for row in rows:
        for name in row:
            if name not in devices:
                raise FloorplanError(f"row unit {name!r} is not a device of the array")
            placed[name] = placed.get(name, 0) + 1
    for name, device in devices.items():
        if not isinstance(device, dict) or set(device) != set(KEYS):
            raise FloorplanError(f"device {name} needs exactly the keys {', '.join(KEYS)}")
        check_size(device["w"], 0.6, f"{name} width")
        check_count(device["units"], 1, f"{name} units")
        check_size(device["w"] / 2, 0.3, f"{name} finger width")
        check_size(device["l"], 0.13, f"{name} length")
        if placed.get(name, 0) != device["units"]:
            raise FloorplanError(f"device {name} has {device['units']} units, the rows place {placed.get(name, 0)}")

    # Each row ends in dummies the size of its end units
    drawn = []
    for row in rows:
        drawn.append([("dummy", row[0])] * dummies + [(name, name) for name in row] + [("dummy", row[-1])] * dummies)

    # Straps: each net on both sides, the right side the mirror image of the left with partners swapped
    nets = [ring]
    for device in devices.values():
        for role in ("s", "d", "g"):
            if device[role] not in nets:
                nets.append(device[role])
    for net in nets:
        if partner_of(net, partners) not in nets:
            raise FloorplanError(f"net {net} has no partner net {partner_of(net, partners)} in the array")

    # Nest the partner nets about the others, so that every bus stack puts a net's partner beside the
    # partners of its neighbours and both nets of a pair see alike wiring
    firsts = []
    for net in nets:
        other = partner_of(net, partners)
        if other != net and other not in firsts:
            firsts.append(net)
    nets = firsts + [net for net in nets if partner_of(net, partners) == net] + \
        [partner_of(net, partners) for net in reversed(firsts)]
    return {"rows": drawn, "devices": devices, "ring_net": ring, "nets": nets, "partners": [list(pair) for pair in partners],
            "straps": {"left": nets, "right": [partner_of(net, partners) for net in nets]}}


def size(value):
    return f"{round(value, 3):g}u"


def subcircuit(name, kind, floorplan):
    """One device per name over all its units, and one shorted dummy per unit size."""
    model = DEVICES[kind][1]
    ring = floorplan["ring_net"]
    ports = floorplan["nets"]
    lines = [f"* {name}: {kind} device rows, written by putra.primitives.device_array",
             f".subckt {name} {' '.join(ports)}"]
    for device, values in floorplan["devices"].items():
        units = values["units"]
        lines.append(f"XM{device} {values['d']} {values['g']} {values['s']} {ring} {model} "
                     f"w={size(units * values['w'])} l={size(values['l'])} ng={2 * units}")
    dummies = {}
    for row in floorplan["rows"]:
        for role, device in row:
            if role == "dummy":
                key = (floorplan["devices"][device]["w"], floorplan["devices"][device]["l"])
                dummies[key] = dummies.get(key, 0) + 1
    for index, ((width, length), count) in enumerate(sorted(dummies.items())):
        lines.append(f"XMDUMMY{index + 1} {ring} {ring} {ring} {ring} {model} "
                     f"w={size(count * width)} l={size(length)} ng={2 * count}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines), ports


def device_array(name, kind, devices, rows, ring, partners=(), dummies=1, kit=SUPPORTED, build=BUILD):
    """Draw rows of two-finger units inside a tap ring on net ring, which also takes the dummies and the body."""
    find_kit(kit)
    floorplan = plan(kind, devices, rows, ring, partners, dummies)
    cell = paths(name, build)
    text, _ = subcircuit(name, kind, floorplan)
    job = dict(floorplan, drawer="putra.primitives.device_array:draw_cell", device=DEVICES[kind][0],
               pins=str(cell.pins), ring="ntap" if kind == "pmos" else "ptap")
    cell.pins.parent.mkdir(parents=True, exist_ok=True)
    draw(job, kit, cell)
    cell.spice.write_text(text)
    return cell


# Drawing, run inside KLayout

def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 4)


def spaced(stack, partners):
    """A bus stack with an empty track (None) between two partner nets that would lie side by side."""
    pairs = {frozenset(pair) for pair in partners}
    result = []
    for net in stack:
        if result and frozenset((result[-1], net)) in pairs:
            result.append(None)
        result.append(net)
    return result


class Unit:
    def __init__(self, canvas, device, width, length):
        self.cell = canvas.pcell(device, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": 2})
        self.columns, self.fingers, self.bottom, top = unit_geometry(canvas, self.cell)
        self.height = top - self.bottom
        self.width = snap(self.columns[2].right + self.columns[0].left + 0.005)
        self.center = (self.fingers[0].left + self.fingers[1].right) / 2


def draw_cell(spec):
    """Rows from the bottom, source and drain buses below each row, gate buses above, tap bars between rows."""
    canvas = Canvas(spec["name"])
    devices, ring = spec["devices"], spec["ring_net"]
    units = {}
    for name, values in devices.items():
        key = (values["w"], values["l"])
        if key not in units:
            units[key] = Unit(canvas, spec["device"], *key)
    order = spec["nets"]

    buses = {}
    halves = []
    taps = []
    floor = 0.0
    for number, row in enumerate(spec["rows"]):
        kinds = [units[(devices[device]["w"], devices[device]["l"])] for _, device in row]
        terminals = []
        for role, device in row:
            values = devices[device]
            terminals.append((ring, ring, ring) if role == "dummy" else (values["s"], values["d"], values["g"]))
        lower = [net for net in order if any(net in (s, d) for s, d, _ in terminals)]
        upper = [net for net in order if net in {g for (role, _), (_, _, g) in zip(row, terminals) if role != "dummy"}]

        # Reverse the bus order on alternate rows, as diff_pair does, so both nets of a pair see alike neighbours
        if number % 2:
            lower, upper = lower[::-1], upper[::-1]
        lower, upper = spaced(lower, spec["partners"]), spaced(upper, spec["partners"])
        base = snap(floor + BUS_GAP + (len(lower) - 1) * BUS_PITCH + BUS_WIDTH / 2)
        height = max(unit.height for unit in kinds)
        bus_y = {net: round(base - BUS_GAP - index * BUS_PITCH, 4) for index, net in enumerate(lower) if net}
        gate_y = {net: round(base + height + GATE_BUS_GAP + index * BUS_PITCH, 4) for index, net in enumerate(upper)
                  if net}

        # Centre the row on x = 0
        total = sum(unit.width for unit in kinds) + UNIT_GAP * (len(kinds) - 1)
        half = round(total / 2, 4)
        halves.append(half)
        x = -half
        for (role, device), unit, (source, drain, gate) in zip(row, kinds, terminals):
            x0 = round(x + unit.width / 2 - unit.center, 4)
            dummy = role == "dummy"
            draw_unit(canvas, x0, base, (unit.cell, unit.columns, unit.fingers, unit.bottom, unit.height),
                      (bus_y[source], bus_y[drain], None if dummy else gate_y[gate]), dummy)
            x += unit.width + UNIT_GAP

        # Fill the implant between separate PMOS units, whose own pSD would leave slivers (pSD.b)
        implant = [box for unit in kinds for box in canvas.shapes_of(unit.cell, "pSD")]
        if implant:
            low = base + min(box.bottom - unit.bottom for unit in kinds for box in canvas.shapes_of(unit.cell, "pSD"))
            high = base + max(box.top - unit.bottom for unit in kinds for box in canvas.shapes_of(unit.cell, "pSD"))
            reach = max(-box.left for unit in kinds for box in canvas.shapes_of(unit.cell, "pSD"))
            canvas.rect("pSD", -half - reach, low, half + reach, high)

        for net, y in list(bus_y.items()) + list(gate_y.items()):
            buses.setdefault(net, []).append(y)
        ceiling = max(gate_y.values()) + BUS_WIDTH / 2 if gate_y else base + height + 0.6
        if number < len(spec["rows"]) - 1:
            taps.append(snap(ceiling + TAP_CLEARANCE + RING_WIDTH / 2))
            floor = ceiling + 2 * TAP_CLEARANCE + RING_WIDTH
    finish(canvas, spec, buses, max(halves), taps)


def finish(canvas, spec, buses, half, taps):
    """Straps at mirror-image x joining each net's buses, the ring tied to its net, tap bars, labels and pins."""
    straps = {}
    for side, sign in (("left", -1), ("right", 1)):
        for index, net in enumerate(spec["straps"][side]):
            straps.setdefault(net, []).append(round(sign * (half + STRAP_PITCH * (index + 1)), 4))
    for net, ys in buses.items():
        xs = straps[net]
        for y in ys:
            canvas.rect("Metal2", min(xs) - STRAP_WIDTH / 2, y - BUS_WIDTH / 2, max(xs) + STRAP_WIDTH / 2,
                        y + BUS_WIDTH / 2)
            for x in xs:
                canvas.via2(x, y)
    spans = {net: (min(ys) - STRAP_WIDTH / 2, max(ys) + STRAP_WIDTH / 2) for net, ys in buses.items()}

    # Give both straps of a pair one span, so that a route and its mirror image meet the same heights
    for first, second in spec["partners"]:
        if first in spans and second in spans:
            joined = (min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1]))
            spans[first] = spans[second] = joined

    # Stretch short straps within the buses' height, so that a router has room to choose where to land
    floor = min(low for low, _ in spans.values())
    ceiling = max(high for _, high in spans.values())
    for net, (low, high) in spans.items():
        if high - low < MIN_STRAP:
            middle = (low + high) / 2
            low = max(floor, min(middle - MIN_STRAP / 2, ceiling - MIN_STRAP))
            spans[net] = (round(low, 4), round(min(ceiling, low + MIN_STRAP), 4))

    # Ring, tied to its net at the bottom
    ring = spec["ring_net"]
    outer, inner = guard_ring(canvas, canvas.bbox().enlarged(RING_GAP, RING_GAP), spec["ring"])
    ring_y = inner.bottom - RING_WIDTH / 2
    spans[ring] = (ring_y - STRAP_WIDTH / 2, spans[ring][1] if ring in spans else ring_y + STRAP_WIDTH / 2)
    for x in straps[ring]:
        canvas.via2(x, ring_y)
        canvas.via1(x, ring_y)
        canvas.square("Metal2", x, ring_y, 0.4)  # a lone pad needs 0.144 um2 (M2.d)

    # Tap bars across the ring between rows, so that no device lies far from a tie
    for y in taps:
        box = db.DBox(inner.left - 0.01, y - RING_WIDTH / 2, inner.right + 0.01, y + RING_WIDTH / 2)
        for layer in ("Activ", "Metal1"):
            canvas.rect(layer, box.left, box.bottom, box.right, box.top)
        if spec["ring"] == "ptap":
            implant = box.enlarged(0.1, 0.1)
            canvas.rect("pSD", implant.left, implant.bottom, implant.right, implant.top)
        count = int((box.width() - 0.8 - 0.16) // 0.36) + 1
        first = -(count - 1) * 0.36 / 2
        for index in range(count):
            canvas.square("Cont", snap(first + index * 0.36, 0.005), y, 0.16)

    label_straps(canvas, spec, straps, spans)
