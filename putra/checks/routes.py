"""Mirrored route check."""

from dataclasses import dataclass
from functools import wraps
from pathlib import Path

import klayout.db as db

from putra.checks.kit_rules import where
from putra.checks.layout import CheckError, Design
from putra.checks.rules import MARK, METALS, Result, cell_name, count
from putra.kit import LAYERS

LABELS = tuple(f"{metal}.text" for metal in METALS)
LAYER_NAMES = {pair: name for name, pair in LAYERS.items()}


def read(source):
    """The file's layout, unflattened, so that the route cells keep their names."""
    path = Path(source.path if isinstance(source, Design) else source)
    if not path.is_file():
        raise CheckError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path.name}: {str(error).split(' in Layout.read')[0]}") from None
    return layout


def has_routes(path):
    """True when any cell of the file is a route cell."""
    return any(MARK in cell.name for cell in read(path).each_cell())


def judged(name):
    """Turn a file the check cannot judge into a failed result."""

    def wrap(check):
        @wraps(check)
        def run(source):
            try:
                return check(source)
            except (CheckError, RuntimeError, OSError) as error:
                return Result(name, cell_name(source), False, str(error))

        run.check = name
        return run

    return wrap


def place(point, dbu):
    return where(db.Box(point, point), dbu)


def layer_name(layout, index):
    info = layout.get_info(index)
    return LAYER_NAMES.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")


@dataclass
class Route:
    """One route cell of a pair, read in top-cell coordinates; misplaced, it has no trans."""

    cell: db.Cell
    net: str
    partner: str
    trans: db.ICplxTrans | None

    def region(self, index):
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).transformed(self.trans)

    def labels(self, index):
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index)).transformed(self.trans).with_text(self.net, False)


def top_cell(layout, source):
    tops = layout.top_cells()
    if len(tops) != 1:
        names = f" ({', '.join(sorted(cell.name for cell in tops))})" if tops else ""
        raise CheckError(f"{Path(getattr(source, 'path', source)).name} has {len(tops)} top cells{names}, not one")
    return tops[0]


def doubled_axis(layout, top):
    """Twice the axis x in dbu, from the one prBoundary box drawn in the top cell itself."""
    index = layout.find_layer(*LAYERS["prBoundary"])
    shapes = [] if index is None else [shape for shape in top.shapes(index).each() if not shape.is_text()]
    if len(shapes) != 1:
        raise CheckError(f"{count(len(shapes), 'prBoundary shape')} in {top.name}, need one box to set the axis")
    polygon = shapes[0].polygon
    if not polygon.is_box():
        raise CheckError(f"the prBoundary of {top.name} at {where(polygon.bbox(), layout.dbu)} is not a box")
    box = polygon.bbox()
    return box.left + box.right


def placement(cell, top):
    """The cell's one placement in the top cell, or the fault that stops it."""
    parents = list(cell.each_parent_inst())
    layout = top.layout()
    others = sorted({layout.cell(parent.parent_cell_index()).name for parent in parents
                     if parent.parent_cell_index() != top.cell_index()})
    if others:
        return None, f"{cell.name} is placed in {', '.join(others)}, not in the top cell"
    placed = sum(parent.child_inst().size() for parent in parents)
    if placed != 1:
        return None, f"{cell.name} is placed {placed} times in the top cell, not once"
    return parents[0].child_inst().cplx_trans, None


def declared(layout, top):
    """Route cells by net, the lone routes, and the faults in their names and placements."""
    routes, lone, faults = {}, [], []
    seen = {}
    for cell in sorted(layout.each_cell(), key=lambda item: item.name):
        if MARK not in cell.name:
            continue
        trans, fault = placement(cell, top)
        if fault:
            faults.append(fault)

        # Split NET or NET$PARTNER
        words = cell.name.split(MARK, 1)[1].split("$")
        if len(words) > 2 or not all(words):
            faults.append(f"{cell.name} names neither NET nor NET$PARTNER after {MARK}")
            continue
        if len(words) == 1:
            lone.append(words[0])
            continue
        net, partner = words
        if net in seen:
            faults.append(f"{net} is routed by two cells, {seen[net]} and {cell.name}")
            routes[net] = None
            continue
        seen[net] = cell.name
        routes[net] = Route(cell, net, partner, trans)
    return routes, lone, faults


def label_faults(layout, route, dbu):
    """A route must hold its net label, and every such label must lie on the route's own metal."""
    found = 0
    for text_layer in LABELS:
        labels = route.labels(layout.find_layer(*LAYERS[text_layer]))
        found += labels.count()
        metal = text_layer.removesuffix(".text")

        # Take the labels not on the metal by difference, because not_interacting with an empty region gives none
        on = {(text.x, text.y) for text in labels.interacting(route.region(layout.find_layer(*LAYERS[metal]))).each()}
        off = [text for text in labels.each() if (text.x, text.y) not in on]
        for label in sorted(off, key=lambda text: (text.x, text.y)):
            return [f"{route.net} label on {text_layer} at {place(label.position(), dbu)} "
                    f"lies on no {metal} shape of {route.cell.name}"]
    if not found:
        return [f"{route.cell.name} holds no {route.net} label on {', '.join(LABELS)}"]
    return []


def label_mirror_faults(layout, first, second, mirror, dbu):
    """Every net label must have a partner label at its mirror image on the same layer."""
    for text_layer in LABELS:
        index = layout.find_layer(*LAYERS[text_layer])
        for one, other in ((first, second), (second, first)):
            places = {(text.x, text.y) for text in other.labels(index).each()}
            for label in sorted(one.labels(index).each(), key=lambda text: (text.x, text.y)):
                image = label.transformed(mirror)
                if (image.x, image.y) not in places:
                    return [f"{one.net} label on {text_layer} at {place(label.position(), dbu)} "
                            f"has no {other.net} label at its mirror image {place(image.position(), dbu)}"]
    return []


def shape_faults(layout, first, second, mirror, dbu):
    """The first piece, by layer and then left to right, where the first route's mirror image and the second differ."""
    ordered = sorted(layout.layer_indexes(), key=lambda index: (layout.get_info(index).layer,
                                                                layout.get_info(index).datatype))
    pieces, layers = [], set()
    for rank, index in enumerate(ordered):
        image = first.region(index).transformed(mirror)
        drawn = second.region(index)
        for has, lacks, extra in ((first, second, image - drawn), (second, first, drawn - image)):
            for polygon in extra.each():
                box = polygon.bbox()
                pieces.append((rank, box.left, box.bottom, index, has, lacks, box))
                layers.add(index)
    if not pieces:
        return []

    # Give both places in top-cell coordinates
    *_, index, has, lacks, box = min(pieces, key=lambda piece: piece[:3])
    own, missing = (box.transformed(mirror), box) if has is first else (box, box.transformed(mirror))
    lacking = "its mirror image" if first is second else lacks.net
    fault = (f"{has.net} has {layer_name(layout, index)} at {where(own, dbu)} "
             f"that {lacking} lacks at {where(missing, dbu)}")
    if len(pieces) > 1:
        fault += f" ({count(len(pieces), 'differing piece')} on {count(len(layers), 'layer')})"
    return [fault]


@judged("mirror_routes")
def mirror_routes(source):
    """Each route of a declared pair, reflected about the prBoundary's middle, must equal its partner exactly.

    Every layer of a route cell is compared by XOR, with no tolerance, and so are the positions of the net
    labels on Metal1.text to Metal5.text. A NET$NET route is compared with its own mirror image. Lone routes
    are counted and their placement is checked, nothing more. Faults are listed pair by pair in name order,
    each with its first difference, so the first pair in name order leads the message whatever the sizes.
    """
    layout = read(source)
    top = top_cell(layout, source)
    dbu = layout.dbu
    doubled = doubled_axis(layout, top)
    mirror = db.ICplxTrans(db.Trans(db.Trans.M90, db.Vector(doubled, 0)))
    routes, lone, faults = declared(layout, top)
    if not routes:
        raise CheckError(f"{top.name} declares no mirrored pair (no cell named ...{MARK}NET$PARTNER), "
                         f"{count(len(lone), 'lone route')}")

    # Judge each pair once, in name order
    pairs = sorted({tuple(sorted((net, route.partner))) for net, route in routes.items() if route})
    matched = selves = 0
    for first_net, second_net in pairs:
        if any(net in routes and routes[net] is None for net in (first_net, second_net)):
            continue
        first, second = routes.get(first_net), routes.get(second_net)
        title = f"{first_net} self-mirrored" if first_net == second_net else f"{first_net}/{second_net}"
        members = [route for route, partner in ((first, second_net), (second, first_net))
                   if route and route.partner == partner]
        if len(members) == 1:
            route = members[0]
            faults.append(f"{title}: {route.cell.name} is declared one way only, "
                          f"no cell is named ...{MARK}{route.partner}${route.net}")
            continue
        if first.trans is None or second.trans is None:
            continue

        found = label_faults(layout, first, dbu) + ([] if first is second else label_faults(layout, second, dbu))
        found = found or label_mirror_faults(layout, first, second, mirror, dbu)
        found += shape_faults(layout, first, second, mirror, dbu)
        faults += [f"{title}: {fault}" for fault in found]
        if not found:
            matched += first is not second
            selves += first is second

    if faults:
        return Result("mirror_routes", top.name, False, "; ".join(faults))
    return Result("mirror_routes", top.name, True,
                  f"{count(matched, 'pair')} and {count(selves, 'self-mirrored route')} match "
                  f"about x {doubled * dbu / 2:.4f} um; {count(len(lone), 'lone route')} not judged")
