"""Flattened cells and their devices."""

from dataclasses import dataclass
from fractions import Fraction
from functools import cached_property
from pathlib import Path

import klayout.db as db

from putra.kit import LAYERS

DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "pSD", "NWell",
         "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM", "Vmim", "PolyRes")
LABELS = ("Metal1.text", "Metal2.text", "Metal3.text")
TERMINALS = {"NMOS": ("G", "S", "D"), "PMOS": ("G", "S", "D"), "CMIM": ("T", "B"), "RPPD": ("A", "B")}


class CheckError(RuntimeError):
    """A cell that a check cannot judge."""


@dataclass(frozen=True)
class Net:
    key: object
    cluster: int
    name: str

    def __str__(self):
        return self.name or f"${self.cluster}"


def net_of(net):
    return Net(net.name or ("net", net.cluster_id), net.cluster_id, net.name or "")


@dataclass(frozen=True)
class Device:
    """A MOS gate, a MIM plate or a resistor body; ends are the diffusions, plates or heads."""

    kind: str
    gate: Net | None
    ends: tuple
    box: db.Box
    area2: int
    moment6: tuple

    @property
    def passive(self):
        return self.gate is None

    @property
    def nets(self):
        return self.ends if self.passive else (self.gate,) + self.ends

    @property
    def dummy(self):
        return len({net.cluster for net in self.nets}) == 1

    def where(self, dbu):
        center = self.box.center()
        return f"x {center.x * float(dbu):.3f} y {center.y * float(dbu):.3f}"

    def __str__(self):
        return " ".join([self.kind] + [f"{name}={net}" for name, net in zip(TERMINALS[self.kind], self.nets)])


def polygon_moments(polygon):
    """Twice the area and six times the first moments, exact in dbu."""
    total = [0, 0, 0]
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    for number, points in enumerate(contours):
        area2 = x6 = y6 = 0
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area2 += cross
            x6 += (a.x + b.x) * cross
            y6 += (a.y + b.y) * cross
        sign = (1 if area2 > 0 else -1) * (1 if number == 0 else -1)
        total = [total[0] + sign * area2, total[1] + sign * x6, total[2] + sign * y6]
    return total


def inner_point(polygon, dbu):
    """A point strictly inside a polygon, in um: the vertex mean of its first trapezoid."""
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.DPoint(sum(point.x for point in points) / len(points) * dbu,
                     sum(point.y for point in points) / len(points) * dbu)


def unit(kind, ends, polygon):
    area2, x6, y6 = polygon_moments(polygon)
    return Device(kind, None, tuple(ends), polygon.bbox(), area2, (x6, y6))


class Design:
    """A GDS file read flat, with its kit layers and, on demand, its devices."""

    def __init__(self, path):
        self.path = Path(path)
        self.name = self.path.stem
        if not self.path.is_file():
            raise CheckError(f"no such file {self.path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise CheckError(f"cannot read {self.path.name}: {str(error).split(' in Layout.read')[0]}") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{self.path.name} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = Fraction(str(self.layout.dbu))
        self.top.flatten(-1, True)

    def index(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        return self.layout.layer(*LAYERS[name]) if index is None else index

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.index(name)))

    @cached_property
    def layers(self):
        layers = {name: self.region(name) for name in DRAWN}
        gates = layers["Activ"] & layers["GatPoly"]
        layers["pgate"] = gates & layers["NWell"] & layers["pSD"]
        layers["ngate"] = gates - layers["NWell"] - layers["pSD"]
        layers["ntap"] = (layers["Activ"] & layers["NWell"]) - layers["pSD"]
        layers["ptap"] = (layers["Activ"] & layers["pSD"]) - layers["NWell"]
        layers["cmim"] = layers["MIM"].merged()
        layers["rppd"] = layers["PolyRes"].merged().interacting(layers["GatPoly"])
        return layers

    @cached_property
    def devices(self):
        """Every MOS gate, MIM plate and resistor body as a device with its nets, sorted by position."""
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {name: l2n.make_layer(self.index(name), name) for name in DRAWN}
        labels = [l2n.make_text_layer(self.index(name), name) for name in LABELS]

        # Split diffusion by implant and well
        activ, nwell, psd = layers["Activ"], layers["NWell"], layers["pSD"]
        poly = layers["GatPoly"] - layers["PolyRes"]
        gates = activ & poly
        diffusion = activ - poly
        pdiff = diffusion & nwell & psd
        ndiff = diffusion - nwell - psd
        ntap = (diffusion & nwell) - psd
        ptap = (diffusion & psd) - nwell
        for name, region in (("pdiff", pdiff), ("ndiff", ndiff), ("ntap", ntap), ("ptap", ptap), ("poly", poly)):
            l2n.register(region, name)

        # Split the top vias into plate vias and plain ones
        mim = layers["MIM"]
        plate_via = (layers["Vmim"] + layers["TopVia1"]) & mim
        top_via = layers["TopVia1"] - plate_via
        l2n.register(plate_via, "plate_via")
        l2n.register(top_via, "top_via")

        # Extract transistors of both kinds
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": pdiff, "G": gates & nwell & psd, "tG": poly})
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": ndiff, "G": gates - nwell - psd, "tG": poly})

        # Connect the stack
        cont = layers["Cont"]
        for conductor in (pdiff, ndiff, ntap, ptap, poly):
            l2n.connect(conductor)
            l2n.connect(conductor, cont)
        stack = [layers[name] for name in ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
                                           "Via3", "Metal4", "Via4", "Metal5")]
        stack += [top_via, layers["TopMetal1"]]
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(upper)
            l2n.connect(lower, upper)
        l2n.connect(mim)
        l2n.connect(mim, plate_via)
        l2n.connect(plate_via, layers["TopMetal1"])
        for metal, text in zip((layers["Metal1"], layers["Metal2"], layers["Metal3"]), labels):
            l2n.connect(metal, text)
        l2n.extract_netlist()
        try:
            l2n.check_extraction_errors()
        except RuntimeError as error:
            raise CheckError(f"extraction failed: {error}") from None

        devices = self._transistors(l2n, poly) + self._plates(l2n, mim, layers["Metal5"])
        devices += self._bodies(l2n, poly)
        return sorted(devices, key=lambda item: (item.box.center().y, item.box.center().x))

    def _transistors(self, l2n, poly):
        circuit = l2n.netlist().circuit_by_name(self.top.name)
        if circuit is None:
            return []
        internal = l2n.internal_layout()
        gate_layer = l2n.layer_of(poly)
        to_dbu = db.CplxTrans(self.layout.dbu).inverted()
        from_dbu = db.CplxTrans(self.layout.dbu)
        devices = []
        drawn = db.Region()
        for device in circuit.each_device():
            terminals = {}
            for name in ("S", "G", "D"):
                net = device.net_for_terminal(device.device_class().terminal_id(name))
                if net is None:
                    raise CheckError(f"device {device.expanded_name()} has no {name} net")
                terminals[name] = net_of(net)
            trans = to_dbu * device.trans * from_dbu
            shapes = internal.cell(device.device_abstract.cell_index()).shapes(gate_layer)
            polygons = [shape.polygon.transformed(trans) for shape in shapes.each() if shape.is_polygon() or shape.is_box()]
            if not polygons:
                raise CheckError(f"device {device.expanded_name()} has no gate shape")
            moments = [0, 0, 0]
            box = db.Box()
            for polygon in polygons:
                moments = [total + part for total, part in zip(moments, polygon_moments(polygon))]
                box += polygon.bbox()
            devices.append(Device(device.device_class().name, terminals["G"], (terminals["S"], terminals["D"]),
                                  box, moments[0], (moments[1], moments[2])))
            drawn.insert(polygons)

        # Rebuild the gates from the device abstracts, whose placement is rounded to the dbu grid
        extracted = self.layers["pgate"] | self.layers["ngate"]
        if not (drawn ^ extracted).is_empty():
            raise CheckError("the extracted gates do not match the drawn gates")
        return devices

    def _probe(self, l2n, layer, polygon):
        net = l2n.probe_net(layer, inner_point(polygon, self.layout.dbu))
        if net is None:
            raise CheckError(f"no net found inside the shape at {self._where(polygon)}")
        return net_of(net)

    def _where(self, polygon):
        center = polygon.bbox().center()
        return f"x {center.x * self.layout.dbu:.3f} y {center.y * self.layout.dbu:.3f}"

    def _plates(self, l2n, mim, metal5):
        """Each MIM plate, with its own net on top and the Metal5 net under it."""
        units = []
        for plate in self.layers["cmim"].each():
            under = self.layers["Metal5"] & db.Region(plate)
            nets = {net.cluster: net for net in (self._probe(l2n, metal5, piece) for piece in under.each())}
            if len(nets) != 1:
                raise CheckError(f"MIM plate at {self._where(plate)} lies on {len(nets)} Metal5 nets, not one")
            units.append(unit("CMIM", (self._probe(l2n, mim, plate), *nets.values()), plate))
        return units

    def _bodies(self, l2n, poly):
        """Each resistor body, with the nets of the two poly heads that touch it."""
        heads = (self.layers["GatPoly"] - self.layers["PolyRes"]).merged()
        units = []
        for body in self.layers["rppd"].each():
            touching = sorted(heads.interacting(db.Region(body)).each(),
                              key=lambda head: (head.bbox().center().y, head.bbox().center().x))
            if len(touching) != 2:
                found = f"{len(touching)} poly head{'' if len(touching) == 1 else 's'}"
                raise CheckError(f"resistor body at {self._where(body)} touches {found}, not two")
            units.append(unit("RPPD", [self._probe(l2n, poly, head) for head in touching], body))
        return units


def design(source):
    return source if isinstance(source, Design) else Design(source)
