"""Shapes of the primitives, drawn inside KLayout with the kit's PCells."""

import importlib

import klayout.db as db

from putra.kit import LAYERS

BUS_WIDTH = 0.4
BUS_PITCH = 0.8
BUS_GAP = 0.7
STRAP_WIDTH = 0.5
STRAP_PITCH = 1.0
PAD = 0.29
VIA = 0.19
GATE_STRAP = (0.10, 0.60)
GATE_CONTACT = 0.40
GATE_BUS_GAP = 1.2
ROW_SPACE = 0.6
RING_MARGIN = 1.0
RING_WIDTH = 0.6


class Canvas:
    """A top cell with shape helpers in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, left, bottom, right, top):
        self.top.shapes(self.layer(name)).insert(db.DBox(left, bottom, right, top))

    def square(self, name, x, y, size):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("Metal1", x, y, PAD)
        self.square("Via1", x, y, VIA)
        self.square("Metal2", x, y, PAD)

    def via2(self, x, y):
        self.square("Metal2", x, y, PAD)
        self.square("Via2", x, y, VIA)
        self.square("Metal3", x, y, PAD)

    def label(self, metal, text, x, y, box):
        self.top.shapes(self.layer(metal + ".pin")).insert(db.DBox(*box))
        self.top.shapes(self.layer(metal + ".text")).insert(db.DText(text, x, y))

    def pcell(self, device, params):
        cell = self.layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit's library SG13_dev has no PCell {device}")
        return cell

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def shapes_of(self, cell, name):
        boxes = [shape.dbbox() for shape in cell.each_shape(self.layer(name)) if shape.is_box() or shape.is_polygon()]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))

    def bbox(self):
        return self.top.dbbox()

    def write(self, path):
        self.layout.write(path)


def unit_geometry(canvas, cell):
    """Contact columns and gate fingers of a two-finger MOS PCell, in um."""
    columns = []
    for box in canvas.shapes_of(cell, "Metal1"):
        if not any(abs(box.left - other.left) < 1e-6 for other in columns):
            columns.append(box)
    fingers = []
    for box in canvas.shapes_of(cell, "GatPoly"):
        if not any(abs(box.left - other.left) < 1e-6 for other in fingers):
            fingers.append(box)
    if len(columns) != 3 or len(fingers) != 2:
        raise RuntimeError(f"unexpected PCell {cell.name}: {len(columns)} contact columns, {len(fingers)} gates")
    activ = canvas.shapes_of(cell, "Activ")
    top = max(box.top for box in activ)
    bottom = min(box.bottom for box in activ)
    return columns, fingers, bottom, top


def guard_ring(canvas, box, kind, metal_net=None):
    """A closed tap ring just outside box: 'ntap' on an n-well, 'ptap' in the substrate."""
    left, bottom, right, top = box.left - RING_MARGIN, box.bottom - RING_MARGIN, box.right + RING_MARGIN, box.top + RING_MARGIN
    outer = db.DBox(left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
    inner = db.DBox(left, bottom, right, top)
    ring = db.Region(outer.to_itype(0.001)) - db.Region(inner.to_itype(0.001))
    for name in ("Activ", "Metal1"):
        canvas.top.shapes(canvas.layer(name)).insert(ring)
    if kind == "ntap":
        canvas.rect("NWell", outer.left - 0.31, outer.bottom - 0.31, outer.right + 0.31, outer.top + 0.31)
    elif kind == "ptap":
        implant = db.Region(outer.enlarged(0.1, 0.1).to_itype(0.001)) - db.Region(inner.enlarged(-0.1, -0.1).to_itype(0.001))
        canvas.top.shapes(canvas.layer("pSD")).insert(implant)
    else:
        raise ValueError(f"unknown ring kind {kind}")
    middle = RING_WIDTH / 2
    size, space = 0.16, 0.36
    for y in (bottom - middle, top + middle):
        _contact_line(canvas, left - middle, right + middle, y, size, space, horizontal=True)
    for x in (left - middle, right + middle):
        _contact_line(canvas, bottom + middle + 0.4, top - middle - 0.4, x, size, space, horizontal=False)
    if metal_net:
        canvas.label("Metal1", metal_net, left + 1.0, bottom - middle,
                     (left + 0.5, bottom - RING_WIDTH, left + 1.5, bottom))
    return outer, inner


def _contact_line(canvas, start, end, across, size, space, horizontal):
    count = int((end - start - size) // space) + 1
    offset = start + (end - start - (count - 1) * space) / 2
    for index in range(count):
        along = offset + index * space
        x, y = (along, across) if horizontal else (across, along)
        canvas.square("Cont", x, y, size)


def column_to_bus(canvas, x, width, edge, bus):
    """A contact column carried on Metal1 from the row's edge to a Metal2 bus."""
    canvas.rect("Metal1", x - width / 2, min(edge, bus), x + width / 2, max(edge, bus))
    canvas.via1(x, bus)


def gate_strap(canvas, x0, fingers, edge, side):
    """Poly joining a unit's two gates beyond the row's edge, with one contact; returns its place."""
    near, far = edge + side * GATE_STRAP[0], edge + side * GATE_STRAP[1]
    canvas.rect("GatPoly", x0 + fingers[0].left, min(near, far), x0 + fingers[1].right, max(near, far))
    contact = (x0 + (fingers[0].right + fingers[1].left) / 2, edge + side * GATE_CONTACT)
    canvas.square("Cont", *contact, 0.16)
    return contact


def gate_to_bus(canvas, contact, bus):
    x, y = contact
    canvas.rect("Metal1", x - PAD / 2, min(y - PAD / 2, bus), x + PAD / 2, max(y + PAD / 2, bus))
    canvas.via1(x, bus)


def gate_to_drain(canvas, contact, column_width, edge):
    """Tie a dummy's gate pad to its own drain column."""
    x, y = contact
    canvas.rect("Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    canvas.rect("Metal1", x - column_width / 2, min(y, edge), x + column_width / 2, max(y, edge))


def diff_pair(spec):
    """Rows of two-finger units in common-centroid order, buses below and above, straps at the sides."""
    canvas = Canvas(spec["name"])
    device = spec["device"]
    unit = canvas.pcell(device, {"w": f"{2 * spec['finger_w']:.3f}u", "l": f"{spec['l']:.3f}u", "ng": 2})
    if spec.get("finger_w_b", spec["finger_w"]) != spec["finger_w"]:
        return unequal_pair(canvas, spec, unit)
    columns, fingers, activ_bottom, activ_top = unit_geometry(canvas, unit)
    pitch = columns[1].left - columns[0].left
    if abs(columns[2].left - columns[1].left - pitch) > 1e-6:
        raise RuntimeError("contact columns are not evenly spaced")
    unit_pitch = 2 * pitch
    height = activ_top - activ_bottom
    groups = spec["groups"]
    drains = [groups[name]["drain"] for name in groups]
    gates = sorted({groups[name]["gate"] for name in groups}, key=lambda net: spec["straps"]["left"].index(net)
                   if net in spec["straps"]["left"] else 100 + spec["straps"]["right"].index(net))
    source = spec["source"]
    lower = nested(drains, source)
    row_depth = BUS_GAP + (len(lower) - 1) * BUS_PITCH + BUS_WIDTH / 2
    row_rise = height + GATE_BUS_GAP + (len(gates) - 1) * BUS_PITCH + BUS_WIDTH / 2
    buses = {}
    row_length = len(spec["rows"][0]) * unit_pitch + (columns[0].right - columns[0].left) + 2 * columns[0].left
    for number, row in enumerate(spec["rows"]):
        base = number * (row_rise + ROW_SPACE + row_depth)
        if len(row) * unit_pitch + 2 * columns[0].left + columns[0].width() != row_length:
            raise RuntimeError("rows differ in length")
        # Reverse the bus order on alternate rows, so that each side's gate faces the next row's drains as often
        below, above = (lower, gates) if number % 2 == 0 else (lower[::-1], gates[::-1])
        bus_y = {net: base - BUS_GAP - index * BUS_PITCH for index, net in enumerate(below) if net is not None}
        bus_y.update({net: base + height + GATE_BUS_GAP + index * BUS_PITCH for index, net in enumerate(above)})
        for net, y in bus_y.items():
            buses.setdefault(net, []).append(y)
        for index, group in enumerate(row):
            dummy = group == "dummy"
            drain = source if dummy else groups[group]["drain"]
            gate_bus = None if dummy else bus_y[groups[group]["gate"]]
            draw_unit(canvas, index * unit_pitch, base, (unit, columns, fingers, activ_bottom, height),
                      (bus_y[source], bus_y[drain], gate_bus), dummy)

    finish(canvas, spec, buses, 0.0, row_length)


def nested(drains, source):
    """Drain buses of side A, the source bus, then side B's in reverse, so that partner drains never lie side by side.

    An empty track (None) on each side of the source bus keeps the drains 1.2 um from it, where the source
    of an input pair (TAIL) would otherwise load both drains over the whole row.
    """
    return [net for net in drains if "A" in net] + [None, source, None] + \
        [net for net in reversed(drains) if "B" in net]


def draw_unit(canvas, x, floor, geometry, nets, dummy):
    """One two-finger unit with its Activ bottom at floor: source, drain and source columns down to their
    buses, the gate strapped above and taken up to its bus, or tied to the drain for a dummy.

    geometry is (cell, columns, fingers, bottom, height); nets maps the source, drain and gate to bus heights.
    """
    cell, columns, fingers, bottom, height = geometry
    source, drain, gate = nets
    canvas.place(cell, x, floor - bottom)
    for column, bus in zip(columns, (source, drain, source)):
        column_to_bus(canvas, x + column.center().x, column.width(), floor + 0.01, bus)
    contact = gate_strap(canvas, x, fingers, floor + height, 1)
    if dummy:
        gate_to_drain(canvas, contact, columns[1].width(), floor + height - 0.01)
    else:
        gate_to_bus(canvas, contact, gate)


def label_straps(canvas, spec, straps, spans):
    """Draw and label every Metal3 strap over its span, check the cell's middle and write the GDS and pins."""
    pins = []
    for net, xs in straps.items():
        if net not in spans:
            raise RuntimeError(f"net {net} has no bus in the array")
        low, high = spans[net]
        y = round((low + high) / 2, 4)
        for x in xs:
            box = (x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, high)
            canvas.rect("Metal3", *box)
            canvas.label("Metal3", net, x, y, box)
            pins.append((net, x, y))
    middle = canvas.bbox().center().x
    if abs(middle) > 5e-4:
        raise RuntimeError(f"the cell's middle lies at x {middle:.4f}, off the mirror axis")
    canvas.write(spec["gds"])
    with open(spec["pins"], "w") as handle:
        handle.writelines(f"{net} Metal3 {x:.3f} {y:.3f}\n" for net, x, y in sorted(pins))


def unequal_pair(canvas, spec, unit):
    """Rows of separate units when the two sides differ in width, bottoms aligned, buses as in the shared form."""
    other = canvas.pcell(spec["device"], {"w": f"{2 * spec['finger_w_b']:.3f}u", "l": f"{spec['l']:.3f}u", "ng": 2})
    shapes = {}
    for name, cell in (("A", unit), ("B", other)):
        columns, fingers, bottom, top = unit_geometry(canvas, cell)
        shapes[name] = (cell, columns, fingers, bottom, top - bottom, columns[2].right + columns[0].left)
    groups, source = spec["groups"], spec["source"]
    drains = [groups[name]["drain"] for name in groups]
    gates = sorted({groups[name]["gate"] for name in groups}, key=lambda net: spec["straps"]["left"].index(net)
                   if net in spec["straps"]["left"] else 100 + spec["straps"]["right"].index(net))
    lower = nested(drains, source)
    height = max(item[4] for item in shapes.values())
    row_depth = BUS_GAP + (len(lower) - 1) * BUS_PITCH + BUS_WIDTH / 2
    row_rise = height + GATE_BUS_GAP + (len(gates) - 1) * BUS_PITCH + BUS_WIDTH / 2
    gap = 0.6
    buses = {}
    row_length = 0.0
    for number, row in enumerate(spec["rows"]):
        base = number * (row_rise + ROW_SPACE + row_depth)
        # Reverse the bus order on alternate rows, so that each side's gate faces the next row's drains as often
        below, above = (lower, gates) if number % 2 == 0 else (lower[::-1], gates[::-1])
        bus_y = {net: base - BUS_GAP - index * BUS_PITCH for index, net in enumerate(below) if net is not None}
        bus_y.update({net: base + height + GATE_BUS_GAP + index * BUS_PITCH for index, net in enumerate(above)})
        for net, y in bus_y.items():
            buses.setdefault(net, []).append(y)
        # Centre every unit on the row's middle line, so that both sides keep one centroid
        x = 0.0
        for group in row:
            cell, columns, fingers, bottom, unit_height, width = shapes["B" if group.startswith("B") else "A"]
            dummy = group == "dummy"
            drain = source if dummy else groups[group]["drain"]
            gate_bus = None if dummy else bus_y[groups[group]["gate"]]
            draw_unit(canvas, x, base + (height - unit_height) / 2, (cell, columns, fingers, bottom, unit_height),
                      (bus_y[source], bus_y[drain], gate_bus), dummy)
            x += width + gap
        row_length = max(row_length, x - gap)

        # Fill the implant between the separate PMOS units (pSD.b)
        spans = [(base + (height - item[4]) / 2 + box.bottom - item[3], base + (height - item[4]) / 2 + box.top - item[3])
                 for item in shapes.values() for box in canvas.shapes_of(item[0], "pSD")]
        if spans:
            reach = max(-box.left for item in shapes.values() for box in canvas.shapes_of(item[0], "pSD"))
            canvas.rect("pSD", -reach, min(low for low, _ in spans), x - gap + reach, max(high for _, high in spans))

    finish(canvas, spec, buses, 0.0, row_length)


def finish(canvas, spec, buses, array_left, array_right):
    """Metal3 straps beside the array joining each net's buses, the guard ring, the labels and the files."""
    strap_x = {}
    for index, net in enumerate(spec["straps"]["left"]):
        strap_x.setdefault(net, []).append(array_left - STRAP_PITCH * (len(spec["straps"]["left"]) - index))
    for index, net in enumerate(spec["straps"]["right"]):
        strap_x.setdefault(net, []).append(array_right + STRAP_PITCH * (index + 1))
    for net, ys in buses.items():
        xs = strap_x[net]
        left = min(xs + [array_left]) - STRAP_WIDTH / 2
        right = max(xs + [array_right]) + STRAP_WIDTH / 2
        for y in ys:
            canvas.rect("Metal2", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
            for x in xs:
                canvas.via2(x, y)
    array_box = canvas.bbox()
    strap_spans = {}
    for net, xs in strap_x.items():
        low, high = min(buses[net]) - STRAP_WIDTH / 2, max(buses[net]) + STRAP_WIDTH / 2
        strap_spans[net] = (low, high)
    ring = spec.get("ring")
    pins = []
    if ring:
        outer, inner = guard_ring(canvas, array_box.enlarged(0.3, 0.3), ring["kind"], ring.get("label"))
        if ring.get("label"):
            pins.append((ring["label"], "Metal1", inner.left + 1.0, inner.bottom - RING_WIDTH / 2))
        tied = ring.get("tie")
        if tied:
            ring_y = inner.bottom - RING_WIDTH / 2
            low, high = strap_spans[tied]
            strap_spans[tied] = (ring_y - STRAP_WIDTH / 2, high)
            for x in strap_x[tied]:
                canvas.via2(x, ring_y)
                canvas.via1(x, ring_y)
                canvas.square("Metal2", x, ring_y, 0.4)  # a lone pad needs 0.144 um2 (M2.d)
    # Label every strap, so that a router finds a net on both sides
    for net, xs in strap_x.items():
        low, high = strap_spans[net]
        y = (min(buses[net]) + max(buses[net])) / 2
        for x in xs:
            canvas.rect("Metal3", x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, high)
            canvas.label("Metal3", net, x, y, (x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, high))
            pins.append((net, "Metal3", x, y))
    canvas.write(spec["gds"])
    with open(spec["pins"], "w") as handle:
        handle.writelines(f"{net} {layer} {x:.3f} {y:.3f}\n" for net, layer, x, y in pins)


def ring_cell(spec):
    canvas = Canvas(spec["name"])
    outer, inner = guard_ring(canvas, db.DBox(*spec["box"]), spec["kind"], spec["label"])
    canvas.write(spec["gds"])
    with open(spec["pins"], "w") as handle:
        handle.write(f"{spec['label']} Metal1 {inner.left + 1.0:.3f} {inner.bottom - RING_WIDTH / 2:.3f}\n")


def run(spec):
    """Call the drawer that the job names as module:function."""
    module, name = spec["drawer"].split(":")
    getattr(importlib.import_module(module), name)(spec)
