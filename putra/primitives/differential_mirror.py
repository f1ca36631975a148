"""Differential cascode mirror."""

import klayout.db as db

from putra.kit import SUPPORTED, kit as find_kit
from putra.primitives import BUILD, draw, paths
from putra.primitives.cascode_mirror import DEVICES, mirrored_order
from putra.primitives.drawing import (BUS_GAP, BUS_PITCH, BUS_WIDTH, GATE_BUS_GAP, RING_MARGIN, RING_WIDTH, ROW_SPACE,
                                      STRAP_PITCH, STRAP_WIDTH, Canvas, column_to_bus, gate_strap, gate_to_bus,
                                      gate_to_drain, guard_ring, label_straps, unit_geometry)
from putra.primitives.floorplan import FloorplanError, check_count, check_size

GALLERY = {
    # N_SINK, N_BN, N_CMFB, N_CMD and N_CAS of designs/fc_ota.toml in two-finger units, N_CAS as 6 units
    # of 11.32 um because its 7 per side can't be mirrored
    "cm_n_fold": dict(kind="nmos", w=6.64, l=2.0, ratio=(2, 32), rows=4,
                      second=dict(w=9.28, l=1.0, ratio=(3, 6)),
                      cascode=dict(w=11.32, l=0.5, units=6)),
    "cm_p_diff": dict(kind="pmos", w=5, l=1.0, ratio=(2, 4), rows=2, second=None,
                      cascode=dict(w=5, l=0.5, units=4)),
}

# Partner nets of the two sides, which must not lie side by side (a shared S bus or this space between them)
PARTNERS = (("XA", "XB"), ("DA", "DB"), ("CA", "CB"))
PARTNER_SPACE = 1.2
INNER = {"XA", "XB"}
OUTPUTS = {"DA", "DB"}
REFERENCES = {"DR", "HR"}
CASCODE_GAP = 0.6
TAP_CLEARANCE = 0.4
TAP_GAP = 1.0
RING_GAP = 0.3
PIN_REACH = 1.0
RING_CLEARANCE = RING_GAP + RING_MARGIN

# LU.b allows 20 um from a substrate tie; the fingers come in 1 um before that
TAP_REACH = 19.0


def sink_nets(group):
    """Drain net of each unit kind in a row of the first (G) or second (H) gate group."""
    return {"A": "XA", "B": "XB", "R": "DR" if group == "G" else "HR", "dummy": "S"}


def checked(part, keys, what):
    if not isinstance(part, dict) or set(part) != set(keys):
        raise FloorplanError(f"{what} needs exactly the keys {', '.join(keys)}, not {part!r}")
    return part


def counts(ratio, what):
    if len(ratio) != 2 or any(not isinstance(count, int) or count < 1 for count in ratio):
        raise FloorplanError(f"{what} ratio {ratio!r} must be (reference units, units per side), both positive integers")
    return ratio


def reference_rows(references, rows):
    """The rows whose centre slot holds a reference unit: those nearest the middle, in pairs about it."""
    if references > rows:
        raise FloorplanError(f"{references} reference units need a row each, and there are {rows} rows")
    if rows % 2 == 0 and references % 2:
        raise FloorplanError(f"{references} reference units can't sit symmetrically in {rows} rows: "
                             "an even row count needs an even reference count")
    middle = (rows - 1) / 2
    candidates = [row for row in range(rows) if not (rows % 2 and references % 2 == 0 and row == middle)]
    candidates.sort(key=lambda row: (abs(row - middle), row))
    return sorted(candidates[:references])


def orientations(count, middle):
    """Flip flags of the sink rows, so that row pairs face each other across a shared drain channel.

    Pairs are taken from the outside in on each half; a leftover row beside the middle turns its drains
    to the middle, and the middle row itself keeps its gate below.
    """
    flipped = [False] * count
    lower = list(range(middle if middle is not None else count // 2))
    upper = [count - 1 - row for row in lower]
    for half, pair_flip, single_flip in ((lower, (False, True), False), (upper, (True, False), True)):
        for index in range(0, len(half) - 1, 2):
            flipped[half[index]], flipped[half[index + 1]] = pair_flip
        if len(half) % 2:
            flipped[half[-1]] = single_flip
    return flipped


def plan(kind, w, l, ratio, rows, second, cascode, dummies=1):
    """Rows of the sink array from the bottom, the cascode row, and the straps of both sides."""
    if kind not in DEVICES:
        raise FloorplanError(f"device kind {kind!r} is neither pmos nor nmos")
    check_count(dummies, 1, "dummies at each row end")
    if not isinstance(rows, int) or rows < 1:
        raise FloorplanError(f"rows must be a positive integer, not {rows!r}")
    references, per_side = counts(ratio, "sink")
    cascode = checked(cascode, ("w", "l", "units"), "cascode")
    sizes = [(w, l, "sink")]
    if second is not None:
        second = checked(second, ("w", "l", "ratio"), "second")
        sizes.append((second["w"], second["l"], "second group"))
    sizes.append((cascode["w"], cascode["l"], "cascode"))
    for width, length, what in sizes:
        check_size(width, 0.6, f"{what} width")
        check_size(width / 2, 0.3, f"{what} finger width")
        check_size(length, 0.13, f"{what} length")

    # Split each side's sinks over the rows
    if per_side % rows:
        raise FloorplanError(f"{per_side} sink units per side do not split into {rows} rows")
    per_row = per_side // rows
    if per_row % 2:
        raise FloorplanError(f"{per_row} sink units per side in a row is odd, so the row can't be mirrored")
    if second is not None and rows % 2:
        raise FloorplanError(f"the second group's row sits in the middle of the sink rows, so {rows} rows must be even")
    holders = reference_rows(references, rows)
    ends = ["dummy"] * dummies
    sinks = []
    for row in range(rows):
        order = mirrored_order(["R", "A", "B"], [1, per_row, per_row])
        if row not in holders:
            order = [unit if unit != "R" else "dummy" for unit in order]
        sinks.append({"group": "G", "order": ends + order + ends})

    # Put the second group's row in the middle
    middle = None
    if second is not None:
        second_references, second_per_side = counts(second["ratio"], "second group")
        if second_per_side % 2:
            raise FloorplanError(f"{second_per_side} second-group units per side is odd, so its row can't be mirrored")
        order = mirrored_order(["R", "A", "B"], [second_references, second_per_side, second_per_side])
        middle = rows // 2
        sinks.insert(middle, {"group": "H", "order": ends + order + ends})
    elif rows % 2:
        middle = rows // 2
    for row, flip in zip(sinks, orientations(len(sinks), middle)):
        row["flipped"] = flip

    # Alternate the cascodes of the two sides
    units = cascode["units"]
    if not isinstance(units, int) or units < 2 or units % 2:
        raise FloorplanError(f"{units!r} cascode units per side must be a positive even number, "
                             "so both sides fit one palindrome")
    outer = ["XA", "CA", "DA", "G", "DR"] + (["H", "HR"] if second is not None else []) + ["S"]
    return {
        "rows": sinks,
        "cascode": ends + mirrored_order(["A", "B"], [units, units]) + ends,
        "straps": {"left": outer, "right": [{"XA": "XB", "CA": "CB", "DA": "DB"}.get(net, net) for net in outer]},
    }


def size(value):
    return f"{round(value, 3):g}u"


def subcircuit(name, kind, w, l, second, cascode, floorplan):
    """One device per group and role, and one shorted dummy device per row kind."""
    model = DEVICES[kind][1]
    ports = ["DA", "DB", "XA", "XB", "CA", "CB", "G", "DR"] + (["H", "HR"] if second else []) + ["S"]
    units = {"G": {}, "H": {}}
    for row in floorplan["rows"]:
        for unit in row["order"]:
            units[row["group"]][unit] = units[row["group"]].get(unit, 0) + 1
    groups = [("G", "", w, l)] + ([("H", "H", second["w"], second["l"])] if second else [])
    lines = [f"* {name}: {kind} differential cascode mirror, written by putra.primitives.differential_mirror",
             f".subckt {name} {' '.join(ports)}"]
    for gate, prefix, width, length in groups:
        nets = sink_nets(gate)
        for unit in ("A", "B", "R"):
            count = units[gate][unit]
            lines.append(f"XM{prefix}{unit} {nets[unit]} {gate} S S {model} "
                         f"w={size(count * width)} l={size(length)} ng={2 * count}")
    order = floorplan["cascode"]
    for side in ("A", "B"):
        count = order.count(side)
        lines.append(f"XMC{side} D{side} C{side} X{side} S {model} "
                     f"w={size(count * cascode['w'])} l={size(cascode['l'])} ng={2 * count}")
    dummies = [(prefix, units[gate]["dummy"], width, length) for gate, prefix, width, length in groups]
    dummies.append(("C", order.count("dummy"), cascode["w"], cascode["l"]))
    for prefix, count, width, length in dummies:
        lines.append(f"XM{prefix}DUMMY S S S S {model} w={size(count * width)} l={size(length)} ng={2 * count}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines), ports


def differential_mirror(name, kind, w, l, ratio, rows, second, cascode, dummies=1, kit=SUPPORTED, build=BUILD):
    """Draw the two sides' sinks (units of width w um, two fingers) in rows of one array, their cascodes above."""
    find_kit(kit)
    floorplan = plan(kind, w, l, ratio, rows, second, cascode, dummies)
    cell = paths(name, build)
    text, _ = subcircuit(name, kind, w, l, second, cascode, floorplan)
    job = dict(floorplan, drawer="putra.primitives.differential_mirror:draw_cell", device=DEVICES[kind][0],
               sizes={"G": [w, l], "H": [second["w"], second["l"]] if second else None,
                      "C": [cascode["w"], cascode["l"]]},
               pins=str(cell.pins), ring="ntap" if kind == "pmos" else "ptap")
    cell.pins.parent.mkdir(parents=True, exist_ok=True)
    draw(job, kit, cell)
    cell.spice.write_text(text)
    return cell


# Drawing, run inside KLayout

class Unit:
    """A two-finger PCell with its contact columns, gates and Activ span."""

    def __init__(self, canvas, device, width, length):
        self.cell = canvas.pcell(device, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": 2})
        self.columns, self.fingers, self.bottom, top = unit_geometry(canvas, self.cell)
        self.height = top - self.bottom
        self.width = self.columns[2].right + self.columns[0].left
        self.center = (self.fingers[0].left + self.fingers[1].right) / 2


def offsets(nets, first=BUS_GAP):
    """Buses at one pitch, as (net, distance from the row's edge).

    A reference drain bus keeps the partner space from an inner node next to it, because it lies beside
    one side's node only and would load that node more than its partner.
    """
    places = []
    for index, net in enumerate(nets):
        step = BUS_PITCH
        if index and {net, nets[index - 1]} & REFERENCES and {net, nets[index - 1]} & INNER:
            step = BUS_WIDTH + PARTNER_SPACE
        places.append((net, first if not index else places[-1][1] + step))
    return places


def extent(side):
    return side[-1][1] + BUS_WIDTH / 2 if side else 0.0


def own_stack(row):
    """Drain buses of a row that faces no row of its group."""
    return ["XA", "S", "XB"] + ([sink_nets(row["group"])["R"]] if "R" in row["order"] else [])


def channel(lower, upper):
    """Buses shared by two facing rows of one group, from the lower row up.

    The reference drain goes next to the row that holds it, because the other row's centre dummy
    comes down the same column to the S bus.
    """
    reference = sink_nets(lower["group"])["R"]
    below, above = "R" in lower["order"], "R" in upper["order"]
    if below and not above:
        return [reference, "XA", "S", "XB"]
    return ["XA", "S", "XB"] + ([reference] if above else [])


def partners(first, second):
    return (first, second) in PARTNERS or (second, first) in PARTNERS


def between(lower, upper, tap=False):
    """Space between the outermost buses of two rows that face each other.

    An output bus keeps the partner space from the row below, so that it sees about as little as its
    partner does at the ring.
    """
    if tap:
        return 2 * TAP_CLEARANCE + RING_WIDTH
    if lower and upper and (partners(lower[-1][0], upper[-1][0]) or {lower[-1][0], upper[-1][0]} & OUTPUTS):
        return PARTNER_SPACE
    return ROW_SPACE


class Rise:
    """Row heights, the buses on each side of every row, and the rows' centre lines."""

    CASCODE_BELOW = offsets(["CA", "XA", "S", "DB"], GATE_BUS_GAP)
    CASCODE_ABOVE = offsets(["CB", "XB", "S", "DA"], GATE_BUS_GAP)

    def __init__(self, sinks, units, cascode):
        self.sinks, self.cascode = sinks, cascode
        self.heights = [units[row["group"]].height for row in sinks]
        self.sides = []
        for row in sinks:
            gate = [(row["group"], GATE_BUS_GAP)]
            drains = offsets(own_stack(row))
            self.sides.append({"below": drains, "above": gate} if row["flipped"] else {"below": gate, "above": drains})

        # Share one channel between facing rows of one group
        self.channels = set()
        for index, (lower, upper) in enumerate(zip(sinks, sinks[1:])):
            if not lower["flipped"] and upper["flipped"] and lower["group"] == upper["group"]:
                self.channels.add(index)
                self.sides[index]["above"] = offsets(channel(lower, upper))
                self.sides[index + 1]["below"] = []

    def gap(self, index, taps):
        """Height between the Activ of sink row index and the row above it."""
        lower = self.sides[index]["above"]
        if index in self.channels:
            return lower[-1][1] + BUS_GAP
        upper = self.sides[index + 1]["below"]
        return extent(lower) + between(lower, upper, index in taps) + extent(upper)

    def place(self, taps=()):
        """Centre lines of the sink rows, mirrored about the middle, and of the cascode row."""
        count = len(self.sinks)
        steps = [(self.heights[index] + self.heights[index + 1]) / 2 + self.gap(index, taps) for index in range(count - 1)]
        steps = [max(step, steps[count - 2 - index]) for index, step in enumerate(steps)]
        places = [self.heights[0] / 2]
        for step in steps:
            places.append(places[-1] + step)
        below, above = self.sides[-1]["above"], self.CASCODE_BELOW
        cascode = (places[-1] + self.heights[-1] / 2 + extent(below) + between(below, above) + extent(above)
                   + self.cascode.height / 2)
        self.places = [round(place, 4) for place in places]
        self.cascode_place = round(cascode, 4)
        self.taps = sorted(taps)

    def span(self):
        bottom = -extent(self.sides[0]["below"])
        return self.cascode_place + self.cascode.height / 2 + extent(self.CASCODE_ABOVE) - bottom

    def tap_y(self, index):
        low = self.places[index] + self.heights[index] / 2 + extent(self.sides[index]["above"])
        high = self.places[index + 1] - self.heights[index + 1] / 2 - extent(self.sides[index + 1]["below"])
        return snap((low + high) / 2)


def arrange(sinks, units):
    """Rows placed without taps, or with tap fingers beside the middle when the ring alone reaches too little."""
    rise = Rise(sinks, units, units["C"])
    rise.place()
    if rise.span() + 2 * RING_CLEARANCE <= 2 * TAP_REACH:
        return rise

    # Take the plain gaps nearest the middle, in mirrored pairs; rows that only face each other across
    # channels get no fingers, and the latch-up check judges them
    count = len(sinks)
    plain = [index for index in range(count - 1) if index not in rise.channels]
    if not plain:
        return rise
    centre = (count - 2) / 2
    nearest = min(abs(index - centre) for index in plain)
    taps = {index for index in plain if abs(index - centre) == nearest}
    rise.place(taps | {count - 2 - index for index in taps})

    # Add mirrored pairs of fingers beside the row that lies farthest from a tie until every row is in reach
    for _ in range(count):
        far, worst = farthest(rise)
        if worst <= TAP_REACH:
            break
        free = [index for index in plain if index not in rise.taps]
        if not free:
            break
        chosen = min(free, key=lambda index: (abs(index + 0.5 - far), index))
        rise.place(set(rise.taps) | {chosen, count - 2 - chosen})
    return rise


def farthest(rise):
    """(row index, distance) of the sink row whose Activ lies farthest from the ring or a tap finger."""
    ties = [-extent(rise.sides[0]["below"]) - RING_CLEARANCE,
            rise.cascode_place + rise.cascode.height / 2 + extent(rise.CASCODE_ABOVE) + RING_CLEARANCE]
    ties += [rise.tap_y(index) for index in rise.taps]
    worst = (0, 0.0)
    for index, (place, height) in enumerate(zip(rise.places, rise.heights)):
        for y in (place - height / 2, place + height / 2):
            distance = min(abs(y - tie) for tie in ties)
            if distance > worst[1]:
                worst = (index, distance)
    return worst


def draw_cell(spec):
    """Sink rows about the middle row, the cascode row above, straps at mirror-image x and a tap ring."""
    canvas = Canvas(spec["name"])
    units = {group: Unit(canvas, spec["device"], *dimensions) for group, dimensions in spec["sizes"].items()
             if dimensions}
    sinks = spec["rows"]
    rise = arrange(sinks, units)
    count = len(sinks)
    for index in range(count):
        if abs(rise.places[index] + rise.places[count - 1 - index] - rise.places[0] - rise.places[-1]) > 1e-6:
            raise RuntimeError(f"sink row {index} is off the rows' mirror line")

    # Draw the sink rows about x = 0
    buses, halves, levels = [], [], []
    for index, row in enumerate(sinks):
        unit = units[row["group"]]
        base = round(rise.places[index] - unit.height / 2, 4)
        top = round(base + unit.height, 4)
        below = {net: round(base - offset, 4) for net, offset in rise.sides[index]["below"]}
        above = {net: round(top + offset, 4) for net, offset in rise.sides[index]["above"]}
        if index - 1 in rise.channels:
            below = levels[index - 1][1]
        levels.append((below, above))
        order = row["order"]
        pitch = 2 * (unit.columns[1].left - unit.columns[0].left)
        start = -(len(order) - 1) * pitch / 2 - unit.center
        half = (len(order) - 1) * pitch / 2 + unit.width / 2
        halves.append(half)
        shared = below if index - 1 in rise.channels else {}
        buses += [(net, y, half) for net, y in list(below.items()) + list(above.items()) if net not in shared]

        flipped = row["flipped"]
        gate_y, drain_y = (above, below) if flipped else (below, above)
        gate_edge, drain_edge = (top - 0.01, base + 0.01) if flipped else (base + 0.01, top - 0.01)
        nets = sink_nets(row["group"])
        for position, name in enumerate(order):
            x0 = round(start + position * pitch, 4)
            canvas.place(unit.cell, x0, base - unit.bottom)
            for column in (unit.columns[0], unit.columns[2]):
                column_to_bus(canvas, x0 + column.center().x, column.width(), drain_edge, drain_y["S"])
            drain = unit.columns[1]
            column_to_bus(canvas, x0 + drain.center().x, drain.width(), drain_edge, drain_y[nets[name]])
            contact = gate_strap(canvas, x0, unit.fingers, top if flipped else base, 1 if flipped else -1)
            if name == "dummy":
                gate_to_drain(canvas, contact, drain.width(), gate_edge)
            else:
                gate_to_bus(canvas, contact, gate_y[row["group"]])

    # Draw the cascode row with the A gates below and the B gates above, its dummies wholly on S
    unit = units["C"]
    base = round(rise.cascode_place - unit.height / 2, 4)
    top = round(base + unit.height, 4)
    below = {net: round(base - offset, 4) for net, offset in rise.CASCODE_BELOW}
    above = {net: round(top + offset, 4) for net, offset in rise.CASCODE_ABOVE}
    order = spec["cascode"]
    pitch = unit.width + CASCODE_GAP
    start = -(len(order) - 1) * pitch / 2 - unit.center
    half = (len(order) - 1) * pitch / 2 + unit.width / 2
    halves.append(half)
    buses += [(net, y, half) for net, y in list(below.items()) + list(above.items())]
    for position, name in enumerate(order):
        x0 = round(start + position * pitch, 4)
        canvas.place(unit.cell, x0, base - unit.bottom)
        drain = unit.columns[1]
        if name == "dummy":
            contact = gate_strap(canvas, x0, unit.fingers, base, -1)
            gate_to_drain(canvas, contact, drain.width(), base + 0.01)
            for column in unit.columns:
                column_to_bus(canvas, x0 + column.center().x, column.width(), base + 0.01, below["S"])
            continue
        if name == "A":
            gate_side, drain_side, edge, side = below, above, base, -1
        else:
            gate_side, drain_side, edge, side = above, below, top, 1
        for column in (unit.columns[0], unit.columns[2]):
            column_to_bus(canvas, x0 + column.center().x, column.width(), edge - 0.01 * side, gate_side["X" + name])
        far = top + base - edge
        column_to_bus(canvas, x0 + drain.center().x, drain.width(), far + 0.01 * side, drain_side["D" + name])
        contact = gate_strap(canvas, x0, unit.fingers, edge, side)
        gate_to_bus(canvas, contact, gate_side["C" + name])

    # Fill the implant between separate PMOS cascode units, whose own pSD would leave slivers (pSD.b)
    implant = canvas.shapes_of(unit.cell, "pSD")
    if implant:
        low = min(box.bottom for box in implant) + base - unit.bottom
        high = max(box.top for box in implant) + base - unit.bottom
        first = min(box.left for box in implant)
        last = max(box.right for box in implant)
        canvas.rect("pSD", start + first, low, start + (len(order) - 1) * pitch + last, high)

    check_partners(buses)
    finish(canvas, spec, buses, max(halves), [rise.tap_y(index) for index in rise.taps])


def check_partners(buses):
    """Refuse partner buses closer than the partner space with no S bus between them."""
    ordered = sorted(buses, key=lambda bus: bus[1])
    for index, (net, y, _) in enumerate(ordered):
        for other, other_y, _ in ordered[index + 1:]:
            if other == "S":
                break
            if partners(net, other) and other_y - y - BUS_WIDTH < PARTNER_SPACE - 1e-6:
                raise RuntimeError(f"buses {net} at y {y:.3f} and {other} at y {other_y:.3f} lie closer than "
                                   f"{PARTNER_SPACE} um with no S bus between them")


def finish(canvas, spec, buses, half, taps):
    """Metal3 straps at mirror-image x, the ring with its tap fingers, the labels and the pin list."""
    straps = {}
    for side, sign in (("left", -1), ("right", 1)):
        for index, net in enumerate(spec["straps"][side]):
            straps.setdefault(net, []).append(round(sign * (half + STRAP_PITCH * (index + 1)), 4))

    # Run each bus from its row out to its net's straps
    for net, y, row_half in buses:
        xs = straps[net]
        left = min(xs + [-row_half]) - STRAP_WIDTH / 2
        right = max(xs + [row_half]) + STRAP_WIDTH / 2
        canvas.rect("Metal2", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
        for x in xs:
            canvas.via2(x, y)

    # Give both straps of a pair one span
    spans = {}
    for net in straps:
        ys = [y for other, y, _ in buses if other == net]
        spans[net] = (min(ys) - STRAP_WIDTH / 2, max(ys) + STRAP_WIDTH / 2)
    for first, second in PARTNERS:
        spans[first] = spans[second] = (min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1]))

    # Draw the ring and tie S to its bottom
    outer, inner = guard_ring(canvas, canvas.bbox().enlarged(RING_GAP, RING_GAP), spec["ring"])
    ring_y = inner.bottom - RING_WIDTH / 2
    spans["S"] = (ring_y - STRAP_WIDTH / 2, spans["S"][1])
    for x in straps["S"]:
        canvas.via2(x, ring_y)
        canvas.via1(x, ring_y)
        canvas.square("Metal2", x, ring_y, 0.4)  # a lone pad needs 0.144 um2 (M2.d)

    # Carry the routed nets' straps out through the ring, so that a router meets each strap's end from
    # outside with a via; Metal3 crosses only buses and the ring on its way
    for net in ("XA", "XB", "DA", "DB", "CA", "CB"):
        spans[net] = (spans[net][0], round(outer.top + PIN_REACH, 4))
    for net in ("G", "DR", "H", "HR"):
        if net in spans:
            spans[net] = (round(outer.bottom - PIN_REACH, 4), spans[net][1])

    # Reach in from both sides of the ring with tap fingers
    for y in taps:
        tap_fingers(canvas, spec["ring"], y, outer.right, inner.right)

    label_straps(canvas, spec, straps, spans)


def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 4)


def tap_fingers(canvas, kind, y, outer, inner):
    """Two tap bars on y that merge into the ring's sides and stop short of the axis, contacted like the ring."""
    half = RING_WIDTH / 2
    size, space = 0.16, 0.36
    first, last = TAP_GAP / 2 + half, inner - RING_WIDTH
    number = int((last - first - size) // space) + 1
    offset = snap((first + last) / 2 - (number - 1) * space / 2)
    for sign in (-1, 1):
        box = db.DBox(sign * TAP_GAP / 2, y - half, sign * outer, y + half)
        for layer in ("Activ", "Metal1"):
            canvas.rect(layer, box.left, box.bottom, box.right, box.top)
        if kind == "ptap":
            implant = box.enlarged(0.1, 0.1)
            canvas.rect("pSD", implant.left, implant.bottom, implant.right, implant.top)
        for index in range(number):
            canvas.square("Cont", sign * round(offset + index * space, 4), y, size)
