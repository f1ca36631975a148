"""Latch-up and wide-metal rules."""

import math
from dataclasses import dataclass

import klayout.db as db

from putra.checks.layout import CheckError
from putra.checks.rules import Result, count, guarded
from putra.kit import LAYERS

# Kit layers that putra.kit.LAYERS does not list
EXTRA_LAYERS = {"TopMetal2": (134, 0), "IND": (27, 0)}

LATCHUP_LIMIT = 20.0

# Keep the chord of each tie corner's circle within a quarter database unit of the arc
CIRCLE_SAGITTA = 0.25


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    width: float
    run: float
    space: float

    def describe(self):
        return f"{self.space:.2f} um beside {self.layer} wider than {self.width:g} um over runs above {self.run:g} um"


SPACE_RULES = (
    SpaceRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *(SpaceRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *(SpaceRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)),
    SpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.00),
)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")


def region(cell, name):
    layer, datatype = LAYERS[name] if name in LAYERS else EXTRA_LAYERS[name]
    index = cell.layout.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(cell.top.begin_shapes_rec(index))


def require_shapes(cell):
    if cell.top.is_empty():
        raise CheckError(f"{cell.name} has no shapes")


def where(box, dbu):
    center = box.to_dtype(dbu).center()
    return f"x {center.x:.3f} y {center.y:.3f}"


# Latch-up

def circle(radius):
    """Integer points on a circle, four of them on the axes."""
    points = 4 * math.ceil(math.pi / math.acos(1 - CIRCLE_SAGITTA / radius) / 4)
    return [(round(radius * math.cos(2 * math.pi * k / points)), round(radius * math.sin(2 * math.pi * k / points)))
            for k in range(points)]


def reach(ties, radius):
    """Everything within radius of the ties, in dbu."""
    covered = ties.dup()
    disk = circle(radius)
    for polygon in ties.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
        for points in contours:
            for a, b in zip(points, points[1:] + points[:1]):

                # Sweep each edge sideways and put a disk on its start
                covered.insert(db.Polygon([db.Point(a.x + x, a.y + y) for x, y in disk]))
                length = math.hypot(b.x - a.x, b.y - a.y)
                nx, ny = -(b.y - a.y) / length * radius, (b.x - a.x) / length * radius
                corners = [(a.x + nx, a.y + ny), (b.x + nx, b.y + ny), (b.x - nx, b.y - ny), (a.x - nx, a.y - ny)]
                covered.insert(db.Polygon([db.Point(round(x), round(y)) for x, y in corners]))
    return covered


def farthest(nplus, ties, near, far, left):
    """The least reach in dbu, between near and far, that covers all N+ Activ, and what the reach below leaves out."""
    while far - near > 1:
        middle = (near + far) // 2
        outside = nplus - reach(ties, middle)
        if outside.is_empty():
            far = middle
        else:
            near, left = middle, outside
    return far, left


@guarded("latchup")
def latchup(cell):
    """Every part of N+ Activ outside an n-well must lie within 20 um of a contacted substrate tie (LU.b)."""
    require_shapes(cell)
    dbu = float(cell.dbu)
    activ, psd, nwell, cont = (region(cell, name) for name in ("Activ", "pSD", "NWell", "Cont"))

    # Split Activ into N+ and contacted substrate ties
    nplus = activ - psd - nwell
    if nplus.is_empty():
        return Result("latchup", cell.name, True, "no N+ Activ outside an n-well, nothing to judge")
    ties = ((activ & psd) - nwell).overlapping(cont)
    if ties.is_empty():
        return Result("latchup", cell.name, False,
                      f"LU.b: no contacted substrate tie for the N+ Activ at {where(nplus.bbox(), dbu)}")

    # Bisect the reach on both sides of the limit
    limit = round(LATCHUP_LIMIT / dbu)
    outside = nplus - reach(ties, limit)
    if outside.is_empty():
        worst, left = farthest(nplus, ties, 0, limit, nplus)
    else:
        span = nplus.bbox() + ties.bbox()
        worst, left = farthest(nplus, ties, limit, math.ceil(math.hypot(span.width(), span.height())) + 2, outside)

    passed = worst <= limit
    verdict = "within" if passed else "over"
    return Result("latchup", cell.name, passed,
                  f"LU.b: worst N+ Activ {worst * dbu:.3f} um from a contacted substrate tie "
                  f"at {where(left.bbox(), dbu)}, {verdict} {LATCHUP_LIMIT:g} um; {count(ties.count(), 'tie')}")


# Wide-metal spacing

def spaces(cell, rule, metal, excluded):
    """Count of wide parts, and each distinct space under the rule as (space in dbu, edge pair box)."""
    dbu = float(cell.dbu)
    half = round(rule.width / dbu) // 2
    wide = (metal - excluded).sized(-half).sized(half) & metal

    # Leave shielding off: the wide part's own edges would shield every space it lies on
    pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Region.Projection, None,
                                   round(rule.run / dbu) + 1, None, False)

    # Drop the mirrored pair that two wide lines give
    found = {}
    for pair in pairs.each():
        ends = [tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))) for edge in (pair.first, pair.second)]
        found[tuple(sorted(ends))] = (pair.distance(), pair.bbox())
    return wide.count(), sorted(found.values(), key=lambda item: (item[0], item[1].left, item[1].bottom))


@guarded("wide_metal")
def wide_metal(cell):
    """Spaces beside wide lines on Metal1 to TopMetal2 must meet M1.e, M1.f, Mn.e, Mn.f and TM2.bR."""
    require_shapes(cell)
    dbu = float(cell.dbu)
    metals = {name: region(cell, name) for name in METALS}
    if all(metal.is_empty() for metal in metals.values()):
        return Result("wide_metal", cell.name, True, "no metal on Metal1 to TopMetal2, nothing to judge")
    inductors = region(cell, "IND")

    # Check each rule on its own layer
    faults = []
    worst = None
    parts = []
    for rule in SPACE_RULES:
        excluded = inductors if rule.layer == "TopMetal2" else db.Region()
        wide, found = spaces(cell, rule, metals[rule.layer], excluded)
        if wide:
            parts.append(f"{rule.name} {count(wide, 'wide part')}")
        if not found:
            continue
        least, box = found[0]
        faults.append(f"{rule.name}: {count(len(found), 'space')} under {rule.describe()}, "
                      f"least {least * dbu:.3f} um at {where(box, dbu)}")
        short = round(rule.space / dbu) - least
        if worst is None or short > worst[0]:
            worst = (short, rule.name, least, box)

    if not faults:
        judged = ", ".join(parts) if parts else "no line wide enough for any rule"
        return Result("wide_metal", cell.name, True, f"no space under its limit; {judged}")
    short, name, least, box = worst
    faults.append(f"worst {name} {least * dbu:.3f} um, {short * dbu:.3f} um short, at {where(box, dbu)}")
    return Result("wide_metal", cell.name, False, "; ".join(faults))


KIT_RULES = (latchup, wide_metal)
