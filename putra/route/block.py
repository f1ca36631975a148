"""Placed primitives joined by Metal1 to Metal5 routes."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from putra.kit import LAYERS, SUPPORTED, kit as find_kit
from putra.route.width import RouteError, via_count, wire_width

HORIZONTAL = ("Metal1", "Metal3", "Metal5")
VERTICAL = ("Metal2", "Metal4")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}
VIA = 0.19
VIA_SPACE = 0.22
VIA_ENCLOSURE = 0.05
PAD = 0.40
TRACK_STEP = 0.01

# Least space between two wires of a layer (kit rules M1.b to M5.b)
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}
DBU = 0.001
NET_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def nm(value):
    return int(round(value / DBU))


@dataclass(frozen=True)
class Pin:
    """A labelled pin of a placed primitive, in block coordinates (um)."""

    net: str
    owner: str
    name: str
    layer: str
    box: db.DBox

    def holds(self, x, y):
        return self.box.left <= x <= self.box.right and self.box.bottom <= y <= self.box.top

    def end(self, side, inset=0.25):
        """A point on the strap's axis just inside its top or bottom end."""
        x = self.box.center().x
        return (x, self.box.top - inset) if side == "top" else (x, self.box.bottom + inset)

    def __str__(self):
        return f"{self.owner}.{self.name} ({self.net}, {self.layer} at x {self.box.center().x:.3f})"


@dataclass
class Placement:
    name: str
    cell: object
    subcircuit: str
    ports: list
    nets: dict
    box: db.DBox
    pins: list = field(default_factory=list)


def read_ports(spice, name):
    for line in Path(spice).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise RouteError(f"{spice} holds no subcircuit {name}")


def mirror_box(box, axis):
    return db.DBox(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)


def via_array(count):
    """Columns and rows of a via array holding count cuts, never more than two columns.

    Two columns land on a primitive's 0.5 um Metal3 strap with room to the next strap, so a larger
    array grows along the strap.
    """
    columns = min(2, count)
    return columns, math.ceil(count / columns)


class Block:
    """A cell of placed primitives and routes, symmetric about the vertical line x = axis."""

    def __init__(self, name, axis=0.0, kit=SUPPORTED):
        find_kit(kit)
        self.name = name
        self.axis = axis
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.placements = []
        self.routes = {}
        self.labelled = set()
        self.ports = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    @property
    def pins(self):
        return [pin for placement in self.placements for pin in placement.pins]

    def pins_of(self, net):
        return [pin for pin in self.pins if pin.net == net]

    # Placement

    def place(self, name, cell, nets, bottom, flip=False):
        """Place a built primitive centred on the axis with its bounding box's bottom at y = bottom.

        nets maps every pin of the primitive to a net of the block; flip mirrors it top to bottom.
        The primitive's own labels are removed, so that each net carries the block's name only.
        """
        source = db.Layout()
        source.read(str(cell.gds))
        tops = source.top_cells()
        if len(tops) != 1:
            raise RouteError(f"{cell.gds} has {len(tops)} top cells, not one")
        subcircuit = tops[0].name
        ports = read_ports(cell.spice, subcircuit)
        missing = [port for port in ports if port not in nets]
        if missing:
            raise RouteError(f"{name}: pins {', '.join(missing)} of {subcircuit} have no net")
        for port, net in nets.items():
            if not NET_NAME.match(net):
                raise RouteError(f"{name}: net name {net!r} of pin {port} is not a plain name")

        # Copy the primitive under a name of this block
        copy = self.layout.create_cell(f"{self.name}_{name}")
        copy.copy_tree(tops[0])
        labels = []
        for metal in METALS:
            pins = db.Region(tops[0].begin_shapes_rec(source.layer(*LAYERS[metal + ".pin"])))
            for item in tops[0].begin_shapes_rec(source.layer(*LAYERS[metal + ".text"])).each():
                if not item.shape().is_text():
                    continue
                text = item.shape().text.transformed(item.trans())
                spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
                boxes = [polygon.bbox() for polygon in pins.interacting(spot).each()]
                if len(boxes) != 1:
                    raise RouteError(f"{name}: label {text.string} of {subcircuit} lies on {len(boxes)} pin boxes")
                labels.append((text.string, metal, boxes[0]))

        # Drop the primitive's own labels
        for metal in METALS:
            for suffix in (".text", ".pin"):
                index = self.layout.find_layer(*LAYERS[metal + suffix])
                if index is not None:
                    for child in [copy.cell_index()] + list(copy.called_cells()):
                        self.layout.cell(child).shapes(index).clear()
        if not labels:
            raise RouteError(f"{name}: {subcircuit} has no labelled pins")

        # Centre it on the axis
        frame = tops[0].bbox()
        trans = db.Trans(db.Trans.M0 if flip else db.Trans.R0, db.Vector(0, 0))
        frame = frame.transformed(trans)
        shift = db.Vector(nm(self.axis) * 2 - frame.left - frame.right, 0)
        if shift.x % 2:
            raise RouteError(f"{name}: {subcircuit} is {frame.width()} nm wide, so it cannot be centred on the grid")
        shift = db.Vector(shift.x // 2, nm(bottom) - frame.bottom)
        placed = db.Trans(shift) * trans
        self.top.insert(db.CellInstArray(copy.cell_index(), placed))
        placement = Placement(name, cell, subcircuit, ports, dict(nets), frame.moved(shift).to_dtype(DBU))
        for text, metal, box in labels:
            if text not in nets:
                raise RouteError(f"{name}: pin {text} of {subcircuit} has no net")
            placement.pins.append(Pin(nets[text], name, text, metal, box.transformed(placed).to_dtype(DBU)))
        self.placements.append(placement)
        return placement

    # Routes

    def route_cell(self, net, partner=None):
        key = (net, partner)
        if key not in self.routes:
            suffix = net if partner is None else f"{net}${partner}"
            cell = self.layout.create_cell(f"{self.name}$route${suffix}")
            self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
            self.routes[key] = cell
        return self.routes[key]

    def tracks(self, start, count, layer, currents, step=1):
        """Centres of count parallel wires on layer from start, at the least pitch that keeps their via landings apart."""
        if layer not in SPACE:
            raise RouteError(f"tracks run on Metal1 to Metal5, not {layer}")
        columns, rows = via_array(via_count(currents))
        landing = max(PAD, max(columns, rows) * VIA + (max(columns, rows) - 1) * VIA_SPACE + 2 * VIA_ENCLOSURE)
        pitch = max(float(wire_width(layer, currents)), landing) + SPACE[layer]
        pitch = math.ceil(round(pitch / TRACK_STEP, 6)) * TRACK_STEP
        return [start + step * index * pitch for index in range(count)]

    def pin_at(self, net, x, y, layer=None):
        found = [pin for pin in self.pins_of(net) if pin.holds(x, y) and layer in (None, pin.layer)]
        if not found:
            raise RouteError(f"route end at x {x:.3f} y {y:.3f} lies on no pin of {net}")
        return found[0]

    def route(self, net, points, layers, currents, partner=None, ends=("pin", "pin")):
        """Draw a route through points, segment i on layers[i], sized for the largest branch current in uA.

        An end marked "pin" must lie on a pin of the net, whose layer it lands on; an end marked
        with a layer name lands on that layer (a tap onto another route of the net). With a partner
        net, the route is also drawn mirrored about the axis for the partner, whose pins must be the
        mirror images of this net's pins; partner equal to net draws a route that is its own mirror image.
        """
        points = [(float(x), float(y)) for x, y in points]
        if len(points) < 2 or len(layers) != len(points) - 1:
            raise RouteError(f"{net}: {len(points)} points need {max(len(points) - 1, 1)} layers, not {len(layers)}")

        # Check each segment's direction and layer
        for index, ((x1, y1), (x2, y2), layer) in enumerate(zip(points, points[1:], layers)):
            if layer not in METALS:
                raise RouteError(f"{net}: segment {index} is on {layer}, not Metal1 to Metal5")
            if (nm(x1), nm(y1)) == (nm(x2), nm(y2)):
                raise RouteError(f"{net}: segment {index} has no length")
            if nm(y1) == nm(y2) and layer not in HORIZONTAL:
                raise RouteError(f"{net}: horizontal segment {index} is on {layer}, which runs vertically")
            if nm(x1) == nm(x2) and layer not in VERTICAL:
                raise RouteError(f"{net}: vertical segment {index} is on {layer}, which runs horizontally")
            if nm(x1) != nm(x2) and nm(y1) != nm(y2):
                raise RouteError(f"{net}: segment {index} is neither horizontal nor vertical")

        # Find the layer each end lands on
        landings = []
        for end, (x, y) in zip(ends, (points[0], points[-1])):
            if end == "pin":
                pin = self.pin_at(net, x, y)
                landings.append(pin.layer)
                if partner is not None:
                    self.check_partner(net, partner, pin, x, y)
            elif end in METALS:
                landings.append(end)
            else:
                raise RouteError(f"{net}: route end {end!r} is neither 'pin' nor a metal")

        shapes = self.shapes(net, points, layers, currents, landings)
        self.draw(net, partner, shapes, mirrored=False)
        if partner is not None:
            self.draw(partner, net, shapes, mirrored=True)
        return shapes

    def jog(self, net, start, end, level, currents, partner=None, ends=("pin", "pin")):
        """A route from start straight along Metal2 to y = level, across on Metal3 and along Metal2 to end."""
        return self.route(net, [start, (start[0], level), (end[0], level), end], ["Metal2", "Metal3", "Metal2"],
                          currents, partner=partner, ends=ends)

    def check_partner(self, net, partner, pin, x, y):
        mirrored = (2 * self.axis - x, y)
        candidates = [other for other in self.pins_of(partner) if other.layer == pin.layer and other.holds(*mirrored)]
        image = mirror_box(pin.box, self.axis)
        for other in candidates:
            if nm(other.box.left) == nm(image.left) and nm(other.box.right) == nm(image.right):
                return other
        found = ", ".join(str(other) for other in self.pins_of(partner)) or "none"
        raise RouteError(f"pins are not mirror images about x {self.axis:.3f}: {pin} has no {partner} pin "
                         f"at x {image.left:.3f} to {image.right:.3f} holding y {y:.3f} (pins of {partner}: {found})")

    def shapes(self, net, points, layers, currents, landings):
        """Boxes of the wires and via arrays, as (layer, DBox)."""
        widths = {layer: wire_width(layer, currents) for layer in METALS}
        count = via_count(currents)
        boxes = []
        for (x1, y1), (x2, y2), layer in zip(points, points[1:], layers):
            half = float(widths[layer]) / 2
            boxes.append((layer, db.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)))

        # Join layers where they change, at both ends too
        stops = [(points[0], landings[0], layers[0])]
        stops += [(point, below, above) for point, below, above in zip(points[1:-1], layers, layers[1:])]
        stops.append((points[-1], layers[-1], landings[1]))
        for point, first, second in stops:
            boxes += self.via_stack(point, first, second, count)
        return boxes

    def via_stack(self, point, first, second, count):
        low, high = sorted((METALS.index(first), METALS.index(second)))
        if low == high:
            return []
        columns, rows = via_array(count)
        pitch = VIA + VIA_SPACE
        width = columns * VIA + (columns - 1) * VIA_SPACE
        height = rows * VIA + (rows - 1) * VIA_SPACE
        pad_x, pad_y = max(PAD, width + 2 * VIA_ENCLOSURE), max(PAD, height + 2 * VIA_ENCLOSURE)
        x, y = point
        boxes = []
        for level in range(low, high + 1):
            boxes.append((METALS[level], db.DBox(x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2)))
        for level in range(low, high):
            cut = CUTS[(METALS[level], METALS[level + 1])]
            for column in range(columns):
                for row in range(rows):
                    cx = x - width / 2 + VIA / 2 + column * pitch
                    cy = y - height / 2 + VIA / 2 + row * pitch
                    boxes.append((cut, db.DBox(cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)))
        return boxes

    def draw(self, net, partner, boxes, mirrored):
        cell = self.route_cell(net, partner)
        for layer, box in boxes:
            if mirrored:
                box = mirror_box(box, self.axis)
            cell.shapes(self.layer(layer)).insert(box.to_itype(DBU))

        # Label the net once on its first wire, and once more on the mirrored half of a symmetric route
        if (cell.cell_index(), mirrored) not in self.labelled:
            layer, box = next((layer, box) for layer, box in boxes if layer in METALS)
            if mirrored:
                box = mirror_box(box, self.axis)
            center = box.center()
            cell.shapes(self.layer(layer + ".text")).insert(db.Text(net, nm(center.x), nm(center.y)))
            self.labelled.add((cell.cell_index(), mirrored))

    # Ports and output

    def port(self, net, pin=None, layer=None, box=None):
        """Label a net as a port of the block on one of its pins, or on a box of a route on layer."""
        if box is None:
            pins = self.pins_of(net)
            if not pins:
                raise RouteError(f"net {net} has no pin to label")
            pin = pin or pins[0]
            layer, box = pin.layer, pin.box
        box = box.to_itype(DBU)
        self.top.shapes(self.layer(layer + ".pin")).insert(box)
        center = box.center()
        self.top.shapes(self.layer(layer + ".text")).insert(db.Text(net, center.x, center.y))
        self.ports.append(net)

    def label(self, net):
        """Label a routed net once more in the top cell, where a probe into a flattened layout finds it."""
        for (first, _), cell in self.routes.items():
            if first != net:
                continue
            for metal in METALS:
                for shape in cell.shapes(self.layer(metal)).each():
                    center = shape.bbox().center()
                    self.top.shapes(self.layer(metal + ".text")).insert(db.Text(net, center.x, center.y))
                    return
        raise RouteError(f"net {net} has no route to label")

    def label_inner(self, net):
        """Label a net in the top cell on its route, or on a part's pin strap where it stays inside one part."""
        if any(first == net for first, _ in self.routes):
            self.label(net)
            return
        found = self.pins_of(net)
        if not found:
            raise RouteError(f"net {net} has neither a route nor a part's pin to label")
        item = min(found, key=lambda pin: (pin.owner, pin.box.center().x, pin.box.center().y))
        center = item.box.center()
        self.top.shapes(self.layer(item.layer + ".text")).insert(db.Text(net, nm(center.x), nm(center.y)))

    def boundary(self):
        """A prBoundary box symmetric about the axis around everything drawn."""
        box = self.top.dbbox()
        reach = max(self.axis - box.left, box.right - self.axis)
        return db.DBox(self.axis - reach, box.bottom, self.axis + reach, box.top)

    def write(self, gds):
        self.top.shapes(self.layer("prBoundary")).insert(self.boundary().to_itype(DBU))
        Path(gds).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))

    def subcircuit(self, title):
        """The block's schematic: each primitive's subcircuit, then the block over the ports."""
        lines = [f"* {self.name}: {title}, written by putra.route", ""]
        for placement in self.placements:
            lines += [line for line in Path(placement.cell.spice).read_text().splitlines() if line.strip()]
            lines.append("")
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        for placement in self.placements:
            nets = " ".join(placement.nets[port] for port in placement.ports)
            lines.append(f"X{placement.name} {nets} {placement.subcircuit}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)
