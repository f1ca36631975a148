"""Mirror-image straps of the primitives that draw them.

differential_mirror and device_array draw every net's Metal3 straps at mirror-image places about the
cell's middle, a net's partner at the image of the net, so that a route drawn for one side mirrors onto
the other. The check reads which cells they drew from the header lines of the subcircuit beside the GDS
(build/cells/NAME.spice beside build/gds/NAME.gds) and judges each such cell, alone or placed as a part.
"""

import re
from pathlib import Path

import klayout.db as db

from putra.checks.layout import CheckError, Design
from putra.checks.routes import judged
from putra.checks.rules import (Part, Result, count, hierarchy, inside_point, metal_netlist, named_nets, part_labels,
                                placements)

MIRRORED = ("putra.primitives.differential_mirror", "putra.primitives.device_array")
HEADER = re.compile(r"^\* (\S+): .*, written by (\S+)$")


def subcircuit(path):
    """The subcircuit file that the generators write beside a GDS."""
    path = Path(path)
    return path.parent.parent / "cells" / f"{path.stem}.spice"


def drawn_by(path):
    """Each cell named in the header lines of the subcircuit beside the GDS, with the module that drew it."""
    spice = subcircuit(path)
    if not spice.is_file():
        raise CheckError(f"no subcircuit {spice} names the generator of each cell")
    found = {}
    for line in spice.read_text().splitlines():
        match = HEADER.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def strapped(path):
    """The cells of a GDS that a generator of mirror-image straps drew, or None when no subcircuit is beside it."""
    if not subcircuit(path).is_file():
        return None
    return sorted(cell for cell, module in drawn_by(path).items() if module in MIRRORED)


def spot(box, dbu):
    return f"x {box.center().x * dbu:.3f} y {box.center().y * dbu:.3f}"


def net_name(net):
    """A net by its label, so that straps of one name are one net, else by its cluster."""
    return net.name or f"${net.cluster_id}"


def judge(cell):
    """Every Metal3 strap must have an equal strap at its mirror image, on one partner net for each net.

    Returns (passed, message). The axis is the middle of the cell's bounding box.
    """
    dbu = cell.layout.dbu
    straps = cell.region("Metal3").merged()
    if straps.is_empty():
        return False, "no Metal3 straps"
    box = cell.top.bbox()
    mirror = db.Trans(db.Trans.M90, db.Vector(box.left + box.right, 0))
    axis = f"x {(box.left + box.right) / 2 * dbu:.3f} um"

    # Shapes first: each strap must meet an equal strap at its image
    lone = straps.interacting(straps - straps.transformed(mirror))
    if not lone.is_empty():
        first = min(lone.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)).bbox()
        return False, (f"Metal3 at {spot(first, dbu)} ({first.width() * dbu:.3f} by {first.height() * dbu:.3f} um) "
                       f"has no equal Metal3 at its mirror image {spot(first.transformed(mirror), dbu)} about {axis} "
                       f"({count(lone.count(), 'strap')} without an equal image)")

    # Then nets: the straps of one net must mirror onto the straps of one partner net
    l2n, layers = metal_netlist(cell.layout, cell.top)
    layer = layers["Metal3"]
    partners = {}
    names = {}
    for polygon in sorted(straps.each(), key=lambda item: (item.bbox().bottom, item.bbox().left)):
        point = inside_point(polygon)
        net = l2n.probe_net(layer, point)
        other = l2n.probe_net(layer, mirror * point)
        if net is None or other is None:
            raise CheckError(f"no net found on the Metal3 at {spot(polygon.bbox(), dbu)} or at its image")
        names[net_name(net)], names[net_name(other)] = net_name(net), net_name(other)
        partners.setdefault(net_name(net), {})[net_name(other)] = polygon.bbox()
    for net, images in sorted(partners.items(), key=lambda item: names[item[0]]):
        if len(images) > 1:
            found = sorted(names[other] for other in images)
            return False, (f"the straps of {names[net]} mirror onto straps of {len(found)} nets "
                           f"({', '.join(found)}) about {axis}")
    pairs = sorted({tuple(sorted((names[net], names[next(iter(images))]))) for net, images in partners.items()})
    crossed = [f"{first}-{second}" for first, second in pairs if first != second]
    selves = len(pairs) - len(crossed)
    return True, (f"{count(straps.count(), 'Metal3 strap')} mirror about {axis}: "
                  f"{', '.join(crossed) if crossed else 'no partner nets'} and "
                  f"{count(selves, 'net')} on both sides")


@judged("mirror_straps")
def mirror_straps(source):
    """The straps of each cell drawn by differential_mirror or device_array, alone or placed as a part."""
    path = Path(source.path if isinstance(source, Design) else source)
    drawn = drawn_by(path)
    cell = Design(path)
    mirrored = {name for name, module in drawn.items() if module in MIRRORED}
    if cell.name in mirrored:
        passed, message = judge(cell)
        return Result("mirror_straps", cell.name, passed, message)

    # Judge each placed part that such a generator drew
    layout, top = hierarchy(cell)
    named = None
    reports, passed = [], True
    for title, child, trans in placements(layout, top):
        if child.name not in mirrored:
            continue
        named = named_nets(layout, top) if named is None else named
        fine, message = judge(Part(child, title, part_labels(layout, child, trans, named)))
        reports.append(f"{title}: {message}")
        passed &= fine
    if not reports:
        raise CheckError(f"no cell of {path.name} was drawn by {' or '.join(MIRRORED)}")
    return Result("mirror_straps", cell.name, passed, "; ".join(reports))
