"""Shapes of the passive arrays."""

import klayout.db as db

from putra.primitives.drawing import BUS_PITCH, BUS_WIDTH, PAD, RING_WIDTH, STRAP_PITCH, STRAP_WIDTH, VIA, Canvas, guard_ring

VIAS = {"Metal1": ("Via1", "Metal2"), "Metal2": ("Via2", "Metal3"), "Metal3": ("Via3", "Metal4"), "Metal4": ("Via4", "Metal5")}
LONE_PAD = 0.4
TOP_VIA = 0.42
TOP_VIA_METAL5 = 0.1
TOP_METAL_WIDTH = 1.64
PLATE_GAP = 0.3
TAB_OVERLAP = 0.5
BOTTOM_VIA_DEPTH = 0.3
BUS_DROP = 1.3
TRACK_WIDTH = 0.3
TRACK_GAP = 0.55
TRACK_PITCH = 0.6
PIN_LENGTH = 0.6


def via(canvas, lower, x, y, pad=PAD):
    """One via from lower to the metal above it, with a pad on each side."""
    cut, upper = VIAS[lower]
    canvas.square(lower, x, y, pad)
    canvas.square(cut, x, y, VIA)
    canvas.square(upper, x, y, pad)


def stack(canvas, lower, upper, x, y):
    """Vias from lower up to upper, each middle pad large enough to stand alone."""
    metals = list(VIAS) + ["Metal5"]
    first, last = metals.index(lower), metals.index(upper)
    for index in range(first, last):
        via(canvas, metals[index], x, y)
    for name in metals[first + 1:last]:
        canvas.square(name, x, y, LONE_PAD)


def write_pins(spec, pins):
    with open(spec["pins"], "w") as handle:
        handle.writelines(f"{net} {layer} {x:.3f} {y:.3f}\n" for net, layer, x, y in pins)


def only_box(canvas, cell, name):
    boxes = canvas.shapes_of(cell, name)
    if len(boxes) != 1:
        raise RuntimeError(f"unexpected PCell {cell.name}: {len(boxes)} shapes on {name}")
    return boxes[0]


def cap_array(spec):
    """MIM units on a grid, each plate brought down to a Metal3 bus in the channel below its row."""
    canvas = Canvas(spec["name"])
    w, l = spec["w"], spec["l"]
    pitch_x, pitch_y = spec["pitch_x"], spec["pitch_y"]
    unit = canvas.pcell("cmim", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
    plate = only_box(canvas, unit, "TopMetal1")
    bottom_plate = only_box(canvas, unit, "Metal5")
    nets = spec["nets"]
    buses = spec["buses"]

    # Place units and drop both plates to the buses
    bus_y = {}
    reach = {}
    right = 0.0
    for row_index, row in enumerate(spec["rows"]):
        base = row_index * pitch_y

        # Mirror the bus order on alternate rows, so that A and B see the same wiring
        sequence = buses if row_index % 2 == 0 else buses[::-1]
        levels = {net: base - BUS_DROP - index * BUS_PITCH for index, net in enumerate(sequence)}
        for net in {net for group in row for net in nets[group]}:
            bus_y.setdefault(net, []).append(levels[net])
        for column, group in enumerate(row):
            x0 = column * pitch_x
            canvas.place(unit, x0, base)
            top_net, bottom_net = nets[group]

            # Bring the top plate out through a tab and a Metal5 island beside the bottom plate
            via_x = x0 + bottom_plate.right + PLATE_GAP + TOP_VIA_METAL5 + TOP_VIA / 2
            via_y = base + plate.bottom + TOP_METAL_WIDTH / 2
            canvas.rect("TopMetal1", x0 + plate.right - TAB_OVERLAP, base + plate.bottom,
                        via_x + TOP_VIA / 2 + TOP_VIA, base + plate.bottom + TOP_METAL_WIDTH)
            canvas.square("TopVia1", via_x, via_y, TOP_VIA)
            canvas.square("Metal5", via_x, via_y, TOP_VIA + 2 * TOP_VIA_METAL5)
            canvas.square("Via4", via_x, via_y, VIA)
            canvas.rect("Metal4", via_x - PAD / 2, levels[top_net] - PAD / 2, via_x + PAD / 2, via_y + PAD / 2)
            via(canvas, "Metal3", via_x, levels[top_net])
            reach.setdefault((top_net, levels[top_net]), []).append(via_x)

            # Bring the bottom plate down through its margin below the MIM
            plate_x = x0 + w / 2
            plate_y = base - BOTTOM_VIA_DEPTH
            canvas.square("Via4", plate_x, plate_y, VIA)
            canvas.rect("Metal4", plate_x - PAD / 2, levels[bottom_net] - PAD / 2, plate_x + PAD / 2, plate_y + PAD / 2)
            via(canvas, "Metal3", plate_x, levels[bottom_net])
            reach.setdefault((bottom_net, levels[bottom_net]), []).append(plate_x)
            right = max(right, via_x + PAD / 2)

    # Run the buses to straps left of the array; a mirrored array has B's straps and a second VSS strap on
    # the right, at the mirror images of A's
    array_left = bottom_plate.left
    if spec.get("mirrored"):
        middle = round(round((array_left + right) / 2 / 0.005) * 0.005, 3)
        strap_x = {}
        for index, (first, second) in enumerate((("AT", "BT"), ("AB", "BB"), ("VSS", "VSS"))):
            x = array_left - STRAP_PITCH * (index + 1)
            strap_x.setdefault(first, []).append(x)
            strap_x.setdefault(second, []).append(round(2 * middle - x, 4))
    else:
        strap_x = {net: [array_left - STRAP_PITCH * (index + 1)] for index, net in enumerate(buses)}
    # Each bus runs from its net's straps to the farthest unit that uses it in its row, not across the array
    for net, levels in bus_y.items():
        for y in levels:
            xs = strap_x[net]
            units = reach.get((net, y), [])
            canvas.rect("Metal3", min(xs + [x - PAD / 2 for x in units]) - STRAP_WIDTH / 2, y - BUS_WIDTH / 2,
                        max(xs + [x + PAD / 2 for x in units]) + STRAP_WIDTH / 2, y + BUS_WIDTH / 2)
            for x in xs:
                via(canvas, "Metal3", x, y)

    # Close the ring and tie the dummies to it
    _, inner = guard_ring(canvas, canvas.bbox(), "ptap", spec["ring"])
    ring_y = inner.bottom - RING_WIDTH / 2
    pins = [(spec["ring"], "Metal1", inner.left + 1.0, ring_y)]
    spans = {net: (min(levels), max(levels)) for net, levels in bus_y.items()}
    if spec.get("mirrored"):
        for first, second in (("AT", "BT"), ("AB", "BB")):
            joined = (min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1]))
            spans[first] = spans[second] = joined
    for net, (low, high) in spans.items():
        for x in strap_x[net]:
            if net == spec["ring"]:
                low = ring_y
                stack(canvas, "Metal1", "Metal4", x, ring_y)
            box = (x - STRAP_WIDTH / 2, low - STRAP_WIDTH / 2, x + STRAP_WIDTH / 2, high + STRAP_WIDTH / 2)
            canvas.rect("Metal4", *box)

            # Label every strap when mirrored, so that a mirrored route finds both sides
            if spec.get("mirrored"):
                canvas.label("Metal4", net, x, (low + high) / 2, box)
                pins.append((net, "Metal4", x, (low + high) / 2))

    # Label each plate net on its lowest bus
    for net in buses:
        if net == spec["ring"] or spec.get("mirrored"):
            continue
        x, y = strap_x[net][0], min(bus_y[net])
        canvas.label("Metal3", net, x, y, (x - STRAP_WIDTH / 2, y - BUS_WIDTH / 2, x + STRAP_WIDTH / 2, y + BUS_WIDTH / 2))
        pins.append((net, "Metal3", x, y))
    canvas.write(spec["gds"])
    write_pins(spec, pins)


def res_array(spec):
    """A row of poly resistor units linked in series on Metal2 tracks beyond their ends."""
    canvas = Canvas(spec["name"])
    pitch = spec["pitch"]
    unit = canvas.pcell("rppd", {"w": f"{spec['w']:.3f}u", "l": f"{spec['l']:.3f}u", "b": 0})
    pads = canvas.shapes_of(unit, "Metal1")
    if len(pads) != 2:
        raise RuntimeError(f"unexpected PCell {unit.name}: {len(pads)} Metal1 pads")
    pads.sort(key=lambda box: box.bottom)
    ends = {"bottom": pads[0], "top": pads[1]}
    track_y = {}
    for side, sign, edge in (("bottom", -1, pads[0].bottom), ("top", 1, pads[1].top)):
        for index, group in enumerate(spec["chains"]):
            track_y[side, group] = edge + sign * (TRACK_GAP + index * TRACK_PITCH)

    # Place the units
    order = spec["order"]
    centers = []
    for column in range(len(order)):
        canvas.place(unit, column * pitch, 0.0)
        centers.append(column * pitch + pads[0].center().x)

    # Drop each used end to its track
    def drop(column, side, group):
        x, y = centers[column], track_y[side, group]
        pad = ends[side]
        canvas.rect("Metal1", x - TRACK_WIDTH / 2, min(y, pad.center().y), x + TRACK_WIDTH / 2, max(y, pad.center().y))
        via(canvas, "Metal1", x, y)
        return x, y

    # Link units of one resistor at alternate ends
    pins = []
    for group, chain in spec["chains"].items():
        for index, (first, second) in enumerate(zip(chain["columns"], chain["columns"][1:])):
            side = "top" if index % 2 == 0 else "bottom"
            x1, y = drop(first, side, group)
            x2, _ = drop(second, side, group)
            canvas.rect("Metal2", min(x1, x2) - PAD / 2, y - TRACK_WIDTH / 2, max(x1, x2) + PAD / 2, y + TRACK_WIDTH / 2)

        # Bring both ends out as Metal2 pins; in a mirrored array the starts drop below every track to one height
        for net, column, side in ((chain["start"], chain["columns"][0], "bottom"),
                                  (chain["end"], chain["columns"][-1], chain["end_side"])):
            x, y = drop(column, side, group)
            if spec.get("mirrored") and net == chain["start"]:
                low = min(track_y["bottom", other] for other in spec["chains"]) - TRACK_PITCH
                canvas.rect("Metal2", x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, y)
                y = low
            box = (x - PIN_LENGTH / 2, y - TRACK_WIDTH / 2, x + PIN_LENGTH / 2, y + TRACK_WIDTH / 2)
            canvas.rect("Metal2", *box)
            canvas.label("Metal2", net, x, y, box)
            pins.append((net, "Metal2", x, y))

    # Close the ring and run the dummy ends into it
    _, inner = guard_ring(canvas, canvas.bbox(), "ptap", spec["ring"])
    pins.append((spec["ring"], "Metal1", inner.left + 1.0, inner.bottom - RING_WIDTH / 2))

    # Label the ring at the mirror image too when mirrored
    if spec.get("mirrored"):
        x, y = inner.right - 1.0, inner.bottom - RING_WIDTH / 2
        canvas.label("Metal1", spec["ring"], x, y, (x - 0.5, inner.bottom - RING_WIDTH, x + 0.5, inner.bottom))
        pins.append((spec["ring"], "Metal1", x, y))
    for column, group in enumerate(order):
        if group != "dummy":
            continue
        x = centers[column]
        canvas.rect("Metal1", x - TRACK_WIDTH / 2, inner.bottom - RING_WIDTH / 2, x + TRACK_WIDTH / 2, ends["bottom"].top)
        canvas.rect("Metal1", x - TRACK_WIDTH / 2, ends["top"].bottom, x + TRACK_WIDTH / 2, inner.top + RING_WIDTH / 2)
    canvas.write(spec["gds"])
    write_pins(spec, pins)


def read_boxes(path, layer):
    """Boxes of one layer in a GDS with a single top cell, flattened."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"can't read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    shapes = db.Region(tops[0].begin_shapes_rec(layout.layer(*layer)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in shapes.each()]
