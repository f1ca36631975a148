"""Hand coupling between two nets."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from putra import kit

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "fc_ota.spice"
ITF_NAME = "sg13g2_typ.itf"
PAIRS = (("OUTP", "OUTN"), ("FP", "FN"), ("GP", "GN"), ("INP", "INN"))

# Vacuum permittivity in fF/um
EPSILON0 = 8.8541878128e-3

# Facing runs further apart than this are left out, in um
REACH = 3.0

# Longest probe across a line when its width is measured, in um
PROBE = 20.0

# Connectivity layers of the kit's LVS and the ITF conductor of each, bottom up
LAYERS = {"poly_con": "GatPoly", "metal1_con": "Metal1", "metal2_con": "Metal2", "metal3_con": "Metal3",
          "metal4_con": "Metal4", "metal5_con": "Metal5", "topmetal1_con": "TopMetal1",
          "topmetal2_con": "TopMetal2"}

# Range over which Sakurai and Tamaru fitted their formula
RANGES = (("W/H", 0.3, 10.0), ("T/H", 0.3, 10.0), ("S/H", 0.5, 10.0))

# The metal2_lines case as drawn by tests/cases/metal2_lines.py, in um
CASE = {"layer": "Metal2", "length": 100.0, "width": 0.2, "spacing": 0.2}

STATEMENT = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}$")
SETTING = re.compile(r"^(?!DIELECTRIC|CONDUCTOR|VIA)[A-Z_]+\s*=\s*\S+$")
ATTRIBUTE = re.compile(r"^(\w+)=(\S+)$")


class CouplingError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    bottom: float
    thickness: float
    er: float

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Stack:
    """Dielectrics and conductors of an ITF file with heights above the substrate in um."""

    path: Path
    dielectrics: tuple
    conductors: dict
    vias: tuple

    def conductor(self, name):
        if name not in self.conductors:
            raise CouplingError(f"{self.path} has no conductor {name}")
        return self.conductors[name]

    def gap(self, lower, upper):
        """Dielectric distance in um from the top of one conductor to the bottom of a higher one, and the ER of
        the dielectrics between taken in series."""
        low, high = self.conductor(lower).top, self.conductor(upper).bottom
        if high - low <= 0:
            raise CouplingError(f"{self.path}: {upper} does not lie above {lower}")
        covered = 0.0
        resistance = 0.0
        for layer in self.dielectrics:
            part = min(layer.top, high) - max(layer.bottom, low)
            if part > 0:
                covered += part
                resistance += part / layer.er
        if not math.isclose(covered, high - low, rel_tol=1e-9):
            raise CouplingError(f"{self.path}: the dielectrics fill {covered:.3f} of the {high - low:.3f} um "
                                f"between {lower} and {upper}")
        return high - low, (high - low) / resistance


def number(text, where, what):
    try:
        value = float(text)
    except ValueError:
        raise CouplingError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise CouplingError(f"{where}: {what} {text!r} is not a positive number")
    return value


def itf_path():
    return kit.kit().root / "libs.tech" / "parasitics" / "itf" / ITF_NAME


def read_itf(path=None):
    """The kit's layer stack, built bottom up from an ITF file that lists its layers top down."""
    path = Path(path) if path is not None else itf_path()
    if not path.is_file():
        raise CouplingError(f"ITF file {path} does not exist")
    layers = []
    vias = []
    names = set()
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        where = f"{path}:{line_number}"
        if not text or text.startswith("$") or SETTING.match(text):
            continue
        match = STATEMENT.match(text)
        if not match:
            raise CouplingError(f"{where}: garbled line {text!r}")
        kind, name, body = match.groups()
        attributes = {}
        for word in body.split():
            pair = ATTRIBUTE.match(word)
            if not pair:
                raise CouplingError(f"{where}: garbled attribute {word!r} of {kind} {name}")
            attributes[pair.group(1).upper()] = pair.group(2)
        if kind == "VIA":
            ends = attributes.get("FROM"), attributes.get("TO")
            if None in ends:
                raise CouplingError(f"{where}: VIA {name} needs FROM and TO")
            vias.append((name, *ends, where))
            continue
        if "THICKNESS" not in attributes:
            raise CouplingError(f"{where}: {kind} {name} has no THICKNESS")
        thickness = number(attributes["THICKNESS"], where, f"THICKNESS of {name}")
        if kind == "DIELECTRIC":
            if "ER" not in attributes:
                raise CouplingError(f"{where}: DIELECTRIC {name} has no ER")
            er = number(attributes["ER"], where, f"ER of {name}")
        else:
            if name in names:
                raise CouplingError(f"{where}: CONDUCTOR {name} is listed twice")
            names.add(name)
            er = None
        layers.append((kind, name, thickness, er, where))
    if not names:
        raise CouplingError(f"{path} lists no CONDUCTOR")

    # Stack the dielectrics from the bottom
    dielectrics = []
    height = 0.0
    bottoms = {}
    for kind, name, thickness, er, where in reversed(layers):
        if kind == "DIELECTRIC":
            dielectrics.append(Layer(name, height, thickness, er))
            height += thickness
        else:
            bottoms[name] = (height, thickness, where)

    # Embed each conductor in the dielectrics above its bottom, as ITF does
    conductors = {}
    for name, (bottom, thickness, where) in bottoms.items():
        parts = [(min(layer.top, bottom + thickness) - max(layer.bottom, bottom), layer.er) for layer in dielectrics]
        parts = [(part, er) for part, er in parts if part > 0]
        if not math.isclose(sum(part for part, _ in parts), thickness, rel_tol=1e-9):
            raise CouplingError(f"{where}: CONDUCTOR {name} reaches above the dielectrics listed over it")
        conductors[name] = Layer(name, bottom, thickness, sum(part * er for part, er in parts) / thickness)
    for name, lower, upper, where in vias:
        for end in (lower, upper):
            if end not in conductors:
                raise CouplingError(f"{where}: VIA {name} names no CONDUCTOR {end}")
    return Stack(path, tuple(dielectrics), conductors, tuple((name, lower, upper) for name, lower, upper, _ in vias))


def positive(value, what):
    try:
        good = math.isfinite(value) and value > 0
    except TypeError:
        good = False
    if not good:
        raise CouplingError(f"{what} must be a positive number, not {value!r}")
    return value


@dataclass(frozen=True)
class Lateral:
    """Coupling per unit length in fF/um, with the ratios that fall outside the formula's fitted range."""

    value: float
    outside: tuple


def sakurai_tamaru(width, thickness, height, spacing, er):
    """Coupling in fF/um between two parallel lines over a plane (Sakurai and Tamaru, IEEE TED 1983)."""
    for value, what in ((width, "width"), (thickness, "thickness"), (height, "height"), (spacing, "spacing"),
                        (er, "ER")):
        positive(value, what)
    ratios = {"W/H": width / height, "T/H": thickness / height, "S/H": spacing / height}
    shape = 0.03 * ratios["W/H"] + 0.83 * ratios["T/H"] - 0.07 * ratios["T/H"] ** 0.222
    if shape <= 0:
        raise CouplingError(f"Sakurai and Tamaru give no positive coupling at W/H {ratios['W/H']:.3g} "
                            f"and T/H {ratios['T/H']:.3g}")
    outside = tuple(f"{name} {ratios[name]:.3g} outside {low:g} to {high:g}" for name, low, high in RANGES
                    if not low < ratios[name] < high)
    return Lateral(EPSILON0 * er * shape * ratios["S/H"] ** -1.34, outside)


def plate(thickness, spacing, er):
    """Sidewall coupling in fF/um of two facing walls of height thickness, as a parallel plate."""
    positive(thickness, "thickness")
    positive(spacing, "spacing")
    positive(er, "ER")
    return EPSILON0 * er * thickness / spacing


def overlap(area, distance, er):
    """Coupling in fF of an overlap of area um2 across distance um of dielectric."""
    positive(area, "area")
    positive(distance, "distance")
    positive(er, "ER")
    return EPSILON0 * er * area / distance


def case(stack=None):
    """Hand figures of the metal2_lines case, with the numbers that go in."""
    stack = stack or read_itf()
    metal = stack.conductor(CASE["layer"])
    lateral = sakurai_tamaru(CASE["width"], metal.thickness, metal.bottom, CASE["spacing"], metal.er)
    sidewall = plate(metal.thickness, CASE["spacing"], metal.er)
    return {"layer": metal.name, "length": CASE["length"], "width": CASE["width"], "thickness": metal.thickness,
            "height": metal.bottom, "spacing": CASE["spacing"], "er": metal.er, "sakurai_per_um": lateral.value,
            "plate_per_um": sidewall, "sakurai": lateral.value * CASE["length"],
            "plate": sidewall * CASE["length"], "outside": lateral.outside}


@dataclass(frozen=True)
class Run:
    """A facing run of the two nets on one layer; lengths in um, couplings in fF, where at its middle.

    The part of the run behind another net's shape is left out of length and both figures; shielded holds its
    length and shielded_value the Sakurai and Tamaru figure it would add.
    """

    layer: str
    length: float
    shielded: float
    spacing: float
    width: float
    height: float
    plane: str
    sakurai: float
    plate: float
    shielded_value: float
    outside: tuple
    where: tuple


@dataclass(frozen=True)
class Overlap:
    lower: str
    upper: str
    area: float
    distance: float
    er: float
    value: float


@dataclass(frozen=True)
class Coupling:
    """Coupling of two nets in fF, from their facing runs and their overlaps."""

    first: str
    second: str
    runs: tuple
    overlaps: tuple

    @property
    def lateral(self):
        return sum(run.sakurai for run in self.runs)

    @property
    def sidewall(self):
        return sum(run.plate for run in self.runs)

    @property
    def overlap(self):
        return sum(item.value for item in self.overlaps)

    @property
    def shielded(self):
        return sum(run.shielded_value for run in self.runs)

    @property
    def total(self):
        return self.lateral + self.overlap

    @property
    def plate_total(self):
        return self.sidewall + self.overlap

    @property
    def outside_share(self):
        """Share of the lateral figure from runs outside the formula's fitted range."""
        return sum(run.sakurai for run in self.runs if run.outside) / self.lateral if self.lateral > 0 else 0.0

    def by_layer(self):
        """Runs, open run length, both lateral figures, the shielded figure and the overlap, by layer."""
        table = {}

        def row(name):
            return table.setdefault(name, {"runs": 0, "length": 0.0, "sakurai": 0.0, "plate": 0.0, "shielded": 0.0,
                                           "overlap": 0.0})

        for run in self.runs:
            found = row(run.layer)
            found["runs"] += 1
            found["length"] += run.length
            found["sakurai"] += run.sakurai
            found["plate"] += run.plate
            found["shielded"] += run.shielded_value
        for item in self.overlaps:
            row(f"{item.lower}/{item.upper}")["overlap"] += item.value
        return table


def longest_runs(runs, count=5):
    """The count longest runs, longest first."""
    if count < 1:
        raise CouplingError(f"count of runs must be at least 1, not {count}")
    return sorted(runs, key=lambda run: run.length, reverse=True)[:count]


def middle(edge):
    return (edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2


def width_at(region, edge, other, dbu):
    """Width in dbu of the shape of region behind edge, across its middle, away from the other edge."""
    size = edge.length()
    along = edge.dx() / size, edge.dy() / size
    across = -along[1], along[0]
    start = middle(edge)
    toward = middle(other)
    if (toward[0] - start[0]) * across[0] + (toward[1] - start[1]) * across[1] > 0:
        across = -across[0], -across[1]
    reach = PROBE / dbu
    corners = [(start[0] - along[0], start[1] - along[1]), (start[0] + along[0], start[1] + along[1]),
               (start[0] + along[0] + reach * across[0], start[1] + along[1] + reach * across[1]),
               (start[0] - along[0] + reach * across[0], start[1] - along[1] + reach * across[1])]
    probe = db.Region(db.Polygon([db.Point(round(x), round(y)) for x, y in corners]))
    origin = db.Point(round(start[0]), round(start[1]))
    widest = 0.0
    for piece in (region & probe).each():
        if piece.bbox().enlarged(2, 2).contains(origin):
            widest = max(widest, max((point.x - start[0]) * across[0] + (point.y - start[1]) * across[1]
                                     for point in piece.each_point_hull()))
    return widest


def open_share(pair, between):
    """Share of a facing run along which no shape of between lies between the two edges."""
    edge = pair.first
    size = edge.length()
    along = edge.dx() / size, edge.dy() / size

    def position(point):
        return (point.x - edge.p1.x) * along[0] + (point.y - edge.p1.y) * along[1]

    ends = [position(point) for point in pair.polygon(0).each_point_hull()]
    low, high = min(ends), max(ends)
    spans = sorted((min(map(position, piece.each_point_hull())), max(map(position, piece.each_point_hull())))
                   for piece in between.each())
    covered = 0.0
    reached = low
    for start, stop in spans:
        start, stop = max(start, reached), min(stop, high)
        if stop > start:
            covered += stop - start
            reached = stop
    return 1.0 - covered / (high - low)


def scan(first, second, rest, stack, dbu, names=("first", "second"), reach=REACH):
    """Coupling of two nets from their shapes by conductor name; rest holds every other net's shapes."""
    positive(dbu, "database unit")
    positive(reach, "reach")
    layers = sorted({*first, *second, *rest}, key=lambda name: stack.conductor(name).bottom)
    empty = db.Region()
    whole = {name: (first.get(name, empty) + second.get(name, empty) + rest.get(name, empty)).merged()
             for name in layers}
    runs = []
    for name in layers:
        metal = stack.conductor(name)
        mine, theirs = first.get(name, empty).merged(), second.get(name, empty).merged()
        if mine.is_empty() or theirs.is_empty():
            continue
        pairs = list(mine.separation_check(theirs, round(reach / dbu), False, db.Metrics.Projection).each())
        if not pairs:
            continue
        gaps = db.Region()
        for pair in pairs:
            gaps.insert(pair.polygon(0))
        blockers = rest.get(name, empty).interacting(gaps)
        below = [(lower, whole[lower].interacting(gaps)) for lower in reversed(layers)
                 if stack.conductor(lower).top <= metal.bottom]
        for pair in pairs:
            spacing = pair.distance() * dbu
            if spacing <= 0:
                raise CouplingError(f"{names[0]} and {names[1]} touch on {name}")
            gap = db.Region(pair.polygon(0))
            facing = (pair.first.length() + pair.second.length()) / 2 * dbu
            length = facing * open_share(pair, gap & blockers)

            # Take the nearest lower layer that covers half the gap as the plane
            plane, height = "substrate", metal.bottom
            for lower, shapes in below:
                if (gap & shapes).area() >= 0.5 * gap.area():
                    plane, height = lower, metal.bottom - stack.conductor(lower).top
                    break
            width = (width_at(mine, pair.first, pair.second, dbu) +
                     width_at(theirs, pair.second, pair.first, dbu)) / 2 * dbu
            centre = gap.bbox().center()
            if width <= 0:
                raise CouplingError(f"no width of {names[0]} and {names[1]} on {name} at {centre.x * dbu:.3f}, "
                                    f"{centre.y * dbu:.3f} um")
            lateral = sakurai_tamaru(width, metal.thickness, height, spacing, metal.er)
            runs.append(Run(name, length, facing - length, spacing, width, height, plane, lateral.value * length,
                            plate(metal.thickness, spacing, metal.er) * length, lateral.value * (facing - length),
                            lateral.outside, (centre.x * dbu, centre.y * dbu)))

    # Add the overlaps of one net over the other, less what the layers between cover
    overlaps = []
    for index, lower in enumerate(layers):
        for upper in layers[index + 1:]:
            facing = (first.get(lower, empty) & second.get(upper, empty)) + \
                     (second.get(lower, empty) & first.get(upper, empty))
            if facing.is_empty():
                continue
            for between in layers:
                metal = stack.conductor(between)
                if metal.bottom >= stack.conductor(lower).top and metal.top <= stack.conductor(upper).bottom:
                    facing -= whole[between]
            area = facing.area() * dbu * dbu
            if area <= 0:
                continue
            distance, er = stack.gap(lower, upper)
            overlaps.append(Overlap(lower, upper, area, distance, er, overlap(area, distance, er)))
    runs.sort(key=lambda run: run.sakurai, reverse=True)
    return Coupling(names[0], names[1], tuple(runs), tuple(overlaps))


def read_lvsdb(path):
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"LVS database {path} does not exist")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise CouplingError(f"LVS database {path} can't be read: {str(error).splitlines()[0]}") from None
    if lvs.netlist() is None or lvs.netlist().top_circuit_count() != 1:
        raise CouplingError(f"LVS database {path} holds no single top circuit")
    return lvs


class SchematicReader(db.NetlistSpiceReaderDelegate):
    """Reads the kit's MOS subcircuit calls as MOS devices of the layout's classes."""

    def __init__(self, models):
        super().__init__()
        self.models = models
        self.classes = {}

    def wants_subcircuit(self, name):
        return name.upper() in self.models

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element != "X" or model.upper() not in self.models:
            return super().element(circuit, element, name, model, value, nets, parameters)
        if len(nets) != 4:
            raise CouplingError(f"MOS {name} has {len(nets)} terminals, not drain, gate, source and body")
        kind = self.models[model.upper()]
        if kind not in self.classes:
            self.classes[kind] = db.DeviceClassMOS4Transistor()
            self.classes[kind].name = kind
            circuit.netlist().add(self.classes[kind])
        device = circuit.create_device(self.classes[kind], name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        return True


def compare(lvs, schematic):
    """Match the layout's MOS devices to a SPICE schematic and keep the cross-reference in lvs.

    Resistors, capacitors and dummies are left out and W and L are not compared, since only the nets
    are wanted and klayout-pex's database splits resistors and carries dummies that the schematic lacks.
    """
    schematic = Path(schematic)
    if not schematic.is_file():
        raise CouplingError(f"schematic {schematic} does not exist")
    layout = lvs.netlist()
    models = {kind.name.upper(): kind.name for kind in layout.each_device_class()
              if isinstance(kind, db.DeviceClassMOS4Transistor)}
    reference = db.Netlist()
    try:
        reference.read(str(schematic), db.NetlistSpiceReader(SchematicReader(models)))
    except RuntimeError as error:
        raise CouplingError(f"schematic {schematic} can't be read: {str(error).splitlines()[0]}") from None
    top = layout.top_circuit()
    if reference.circuit_by_name(top.name) is None:
        raise CouplingError(f"schematic {schematic} has no subcircuit {top.name}")
    reference.flatten()

    # Drop what the comparison should not see
    for device in list(top.each_device()):
        nets = {device.net_for_terminal(terminal.id()) for terminal in device.device_class().terminal_definitions()}
        if device.device_class().name.upper() not in models or len({net.cluster_id for net in nets if net}) < 2:
            top.remove_device(device)
    layout.combine_devices()
    reference.combine_devices()
    for netlist in (layout, reference):
        for kind in netlist.each_device_class():
            if isinstance(kind, db.DeviceClassMOS4Transistor):
                kind.equal_parameters = db.EqualDeviceParameters.ignore(kind.parameter_id("W")) + \
                                        db.EqualDeviceParameters.ignore(kind.parameter_id("L"))
    lvs.reference = reference
    lvs.compare(db.NetlistComparer())


def layout_nets(lvs, names, schematic=SCHEMATIC):
    """The layout net of each schematic net name, through the cross-reference of the LVS database.

    When the database's schematic lacks a name, as klayout-pex's placeholder schematic does, the layout is
    compared with the given schematic first.
    """
    top = lvs.netlist().top_circuit()
    names = [name.upper() for name in names]

    def lacking():
        xref = lvs.xref()
        circuit = xref.other_circuit_for(top) if xref is not None and lvs.reference is not None else None
        if circuit is None:
            return names, None
        return [name for name in names if circuit.net_by_name(name) is None], circuit

    missing, circuit = lacking()
    if missing:
        try:
            compare(lvs, schematic)
        except CouplingError as error:
            raise CouplingError(f"net {', '.join(missing)} is not in the LVS database's schematic, and {error}") \
                from None
        missing, circuit = lacking()
        if missing:
            raise CouplingError(f"net {', '.join(missing)} is in neither the LVS database's schematic nor {schematic}")
    xref = lvs.xref()
    statuses = {}
    for circuits in xref.each_circuit_pair():
        if circuits.first() is not None and circuits.first().name == top.name:
            for nets in xref.each_net_pair(circuits):
                if nets.second() is not None:
                    statuses[nets.second().name.upper()] = nets.status()
    found = {}
    for name in names:
        net = xref.other_net_for(circuit.net_by_name(name))
        status = statuses.get(name)
        if net is None or status != db.NetlistCrossReference.Match:
            raise CouplingError(f"net {name} of the schematic has no matching layout net ({status})")
        found[name] = net
    return found


def layer_regions(lvs):
    """Every shape of each connectivity layer of the LVS database, by conductor name."""
    top = lvs.internal_top_cell()
    regions = {}
    for layer, conductor in LAYERS.items():
        region = lvs.layer_by_name(layer)
        if region is None:
            raise CouplingError(f"the LVS database has no layer {layer}")
        regions[conductor] = db.Region(top.begin_shapes_rec(lvs.layer_index(region)))
    return regions


def net_regions(lvs, net):
    return {conductor: lvs.shapes_of_net(net, lvs.layer_by_name(layer), True) for layer, conductor in LAYERS.items()}


def couplings(lvsdb, pairs, schematic=SCHEMATIC, stack=None, reach=REACH):
    """Coupling of each pair of schematic nets in a layout's LVS database."""
    stack = stack or read_itf()
    lvs = read_lvsdb(lvsdb)
    nets = layout_nets(lvs, [name for pair in pairs for name in pair], schematic)
    whole = layer_regions(lvs)
    dbu = lvs.internal_layout().dbu
    found = []
    for first, second in pairs:
        one, other = nets[first.upper()], nets[second.upper()]
        if one.cluster_id == other.cluster_id:
            raise CouplingError(f"{first} and {second} are one layout net {one.expanded_name()}")
        shapes = net_regions(lvs, one), net_regions(lvs, other)
        if all(region.is_empty() for region in shapes[0].values()):
            raise CouplingError(f"net {first} has no shape on the connectivity layers")
        if all(region.is_empty() for region in shapes[1].values()):
            raise CouplingError(f"net {second} has no shape on the connectivity layers")
        rest = {name: whole[name] - shapes[0][name] - shapes[1][name] for name in whole}
        found.append(scan(shapes[0], shapes[1], rest, stack, dbu, (first.upper(), second.upper()), reach))
    return found


def net_coupling(lvsdb, first, second, schematic=SCHEMATIC, stack=None, reach=REACH):
    return couplings(lvsdb, [(first, second)], schematic, stack, reach)[0]


def gds_coupling(path, first, second, stack=None, reach=REACH):
    """Coupling of two labelled nets of a GDS; a net is the Metal1 to Metal5 shapes under its label, layer by layer."""
    stack = stack or read_itf()
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CouplingError(f"GDS {path} can't be read: {str(error).splitlines()[0]}") from None
    if layout.top_cells() is None or len(layout.top_cells()) != 1:
        raise CouplingError(f"GDS {path} holds no single top cell")
    top = layout.top_cell()
    shapes = ({}, {})
    rest = {}
    for name in [name for name in kit.LAYERS if f"{name}.text" in kit.LAYERS]:
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()
        labels = db.Texts(top.begin_shapes_rec(layout.layer(*kit.LAYERS[f"{name}.text"])))
        taken = db.Region()
        for net, found in zip((first, second), shapes):
            found[name] = drawn.interacting(labels.with_text(net, False))
            taken += found[name]
        rest[name] = drawn - taken
    for net, found in zip((first, second), shapes):
        if all(region.is_empty() for region in found.values()):
            raise CouplingError(f"GDS {path} has no shape labelled {net}")
    return scan(shapes[0], shapes[1], rest, stack, layout.dbu, (first, second), reach)


def details(found, reach=REACH, count=5):
    """Markdown lines on where each pair's hand coupling sits."""
    lines = ["### Where the hand coupling sits", "",
             "The hand value adds the Sakurai and Tamaru coupling of every run where the two nets face each other "
             f"on one layer within {reach:g} um, and the plate coupling where one net lies over the other. A run's "
             "height is taken to the nearest lower layer that covers half its gap, else to the substrate, and the "
             "part of a run with another net's shape between the two is left out; the shielded column gives what "
             f"that part would add. Heights, thicknesses and ER come from the kit's {ITF_NAME}. The sidewall column "
             "is the plain plate figure eps T/S of the same runs. Runs outside the range Sakurai and Tamaru fitted "
             "(0.3 < W/H, T/H < 10, 0.5 < S/H < 10) are marked; their figure is an estimate, not a bound.", "",
             "| pair | layer | runs | open run um | Sakurai-Tamaru fF | sidewall fF | shielded fF | overlap fF |",
             "|---|---|---|---|---|---|---|---|"]
    for item in found:
        pair = f"{item.first}, {item.second}"
        for layer, row in item.by_layer().items():
            lines.append(f"| {pair} | {layer} | {row['runs']} | {row['length']:.1f} | {row['sakurai']:.2f} | "
                         f"{row['plate']:.2f} | {row['shielded']:.2f} | {row['overlap']:.2f} |")
        lines.append(f"| {pair} | all | {len(item.runs)} | {sum(run.length for run in item.runs):.1f} | "
                     f"{item.total:.2f} | {item.plate_total:.2f} | {item.shielded:.2f} | {item.overlap:.2f} |")
    lines += ["", "The all rows add the overlap to both lateral figures. The longest open runs of each pair:", "",
              "| pair | layer | run um | spacing um | width um | height um | over | x, y um | fF | in range |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for item in found:
        for run in longest_runs([run for run in item.runs if run.length > 0], count):
            lines.append(f"| {item.first}, {item.second} | {run.layer} | {run.length:.2f} | {run.spacing:.3f} | "
                         f"{run.width:.2f} | {run.height:.2f} | {run.plane} | {run.where[0]:.1f}, {run.where[1]:.1f} | "
                         f"{run.sakurai:.3f} | {'no' if run.outside else 'yes'} |")
    return lines


def pair_values(lvsdb, pairs=PAIRS, schematic=SCHEMATIC, stack=None, reach=REACH):
    """Hand coupling in fF of each pair, keyed by the pair as given, and the lines that explain it."""
    found = couplings(lvsdb, pairs, schematic, stack, reach)
    return {tuple(pair): item.total for pair, item in zip(pairs, found)}, details(found, reach)


def describe(item):
    lines = [f"{item.first}, {item.second}: {item.total:.2f} fF with Sakurai-Tamaru, {item.plate_total:.2f} fF "
             f"with the sidewall plate, each with {item.overlap:.2f} fF of overlap; {item.shielded:.2f} fF more "
             f"behind other nets; {100 * item.outside_share:.0f} % of the lateral figure from runs outside the "
             "fitted range"]
    for layer, row in item.by_layer().items():
        lines.append(f"  {layer}: {row['runs']} runs, {row['length']:.1f} um open, {row['sakurai']:.2f} fF "
                     f"Sakurai-Tamaru, {row['plate']:.2f} fF sidewall, {row['shielded']:.2f} fF shielded, "
                     f"{row['overlap']:.2f} fF overlap")
    for run in longest_runs([run for run in item.runs if run.length > 0], 3):
        lines.append(f"  run on {run.layer} at {run.where[0]:.1f}, {run.where[1]:.1f} um: {run.length:.2f} um open at "
                     f"{run.spacing:.3f} um, W {run.width:.2f} um, H {run.height:.2f} um over {run.plane}, "
                     f"{run.sakurai:.3f} fF")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m putra.coupling", description=__doc__)
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--case", action="store_true", help="hand value of the metal2_lines case")
    group.add_argument("--lvsdb", help="hand value of net pairs of an LVS database")
    parser.add_argument("--gds", help="metal2_lines GDS to scan beside the --case figures")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--pair", nargs=2, action="append", metavar=("FIRST", "SECOND"))
    parser.add_argument("--itf")
    options = parser.parse_args(argv)
    print(f"reading {options.itf or 'the kit ITF'}", flush=True)
    stack = read_itf(options.itf)
    if options.case:
        figures = case(stack)
        print(f"metal2_lines: {figures['length']:g} um of {figures['layer']}, W {figures['width']} um, "
              f"T {figures['thickness']} um, H {figures['height']:.3f} um, S {figures['spacing']} um, "
              f"ER {figures['er']:g}")
        print(f"  Sakurai-Tamaru {figures['sakurai_per_um']:.5f} fF/um, {figures['sakurai']:.2f} fF")
        print(f"  sidewall plate {figures['plate_per_um']:.5f} fF/um, {figures['plate']:.2f} fF")
        print(f"  outside the fitted range: {', '.join(figures['outside']) or 'nothing'}")
        if options.gds:
            print(f"scanning {options.gds}", flush=True)
            print("\n".join(describe(gds_coupling(options.gds, "A", "B", stack))))
        return 0
    pairs = [tuple(pair) for pair in options.pair] if options.pair else list(PAIRS)
    print(f"scanning {len(pairs)} pairs of {options.lvsdb}", flush=True)
    for item in couplings(options.lvsdb, pairs, options.schematic, stack):
        print("\n".join(describe(item)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CouplingError, kit.KitError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(2)
