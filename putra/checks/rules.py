"""Centroid, dummy and guard ring checks."""

from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from functools import wraps
from itertools import combinations
from pathlib import Path

import klayout.db as db

from putra.checks.layout import CheckError, Design, design

CENTROID_LIMIT = Fraction(1, 1000)
TAPS = {"PMOS": ("ntap", "pgate"), "NMOS": ("ptap", "ngate")}


@dataclass(frozen=True)
class Result:
    check: str
    cell: str
    passed: bool
    message: str

    def __str__(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.check} {self.cell}: {self.message}"


def count(number, word):
    return f"{number} {word}{'' if number == 1 else 's'}"


def cell_name(source):
    return source.name if isinstance(source, Design) else Path(source).stem


def guarded(name):
    """Turn a cell the check cannot judge into a failed result."""

    def wrap(check):
        @wraps(check)
        def run(source):
            try:
                return check(design(source))
            except (CheckError, RuntimeError, OSError) as error:
                return Result(name, cell_name(source), False, str(error))

        run.check = name
        return run

    return wrap


def _devices(cell):
    if not cell.devices:
        raise CheckError("no MOS devices found")
    return cell.devices


@guarded("centroid")
def centroid(cell):
    """Gate-area centroids of the drain groups must lie within 1 nm of each other."""
    active = [device for device in _devices(cell) if not device.dummy]
    if not active:
        raise CheckError("every device is a dummy, so there are no groups")

    # Find the common source
    shared = set.intersection(*({device.source.key, device.drain.key} for device in active))
    if not shared:
        raise CheckError(f"no source net is shared by all {len(active)} active devices")
    if len(shared) > 1:
        named = {net.key: str(net) for device in active for net in (device.source, device.drain)}
        nets = " and ".join(sorted(named[key] for key in shared))
        raise CheckError(f"found 1 drain group, need two or more: all {len(active)} active devices lie between {nets}")
    source = shared.pop()

    # Group by drain net
    groups = {}
    for device in active:
        drain = device.drain if device.source.key == source else device.source
        if drain.key == source:
            raise CheckError(f"device at {device.where(cell.dbu)} has both diffusions on the source net")
        if not drain.name:
            raise CheckError(f"drain net of device at {device.where(cell.dbu)} has no label")
        area2, (x6, y6) = groups.get(drain.name, (0, (0, 0)))
        groups[drain.name] = (area2 + device.area2, (x6 + device.moment6[0], y6 + device.moment6[1]))
    if len(groups) < 2:
        raise CheckError(f"found 1 drain group ({', '.join(groups)}), need two or more")

    # Compare every pair of centroids
    centers = {name: (Fraction(x6, 3 * area2) * cell.dbu, Fraction(y6, 3 * area2) * cell.dbu)
               for name, (area2, (x6, y6)) in groups.items()}
    worst = None
    for first, second in combinations(sorted(centers), 2):
        (x1, y1), (x2, y2) = centers[first], centers[second]
        squared = (x1 - x2) ** 2 + (y1 - y2) ** 2
        if worst is None or squared > worst[0]:
            worst = (squared, first, second)
    squared, first, second = worst
    distance = float(squared) ** 0.5 * 1000
    return Result("centroid", cell.name, squared <= CENTROID_LIMIT ** 2,
                  f"worst {first}-{second} {distance:.3f} nm over {len(groups)} groups")


def rows(devices):
    """Devices whose gates overlap in y, as rows from the bottom, each sorted left to right."""
    result = []
    for device in sorted(devices, key=lambda item: item.box.bottom):
        if result and device.box.bottom < result[-1][0]:
            top, members = result[-1]
            result[-1] = (max(top, device.box.top), members + [device])
        else:
            result.append((device.box.top, [device]))
    return [sorted(members, key=lambda item: (item.box.center().x, item.box.center().y)) for _, members in result]


@guarded("dummies")
def dummies(cell):
    """Each row of devices must end in a dummy on both sides."""
    layout_rows = rows(_devices(cell))
    faults = []
    for number, row in enumerate(layout_rows, 1):
        for side, device in (("left", row[0]), ("right", row[-1])):
            if not device.dummy:
                faults.append(f"row {number} {side} end at {device.where(cell.dbu)} is not a dummy ({device})")
    if faults:
        return Result("dummies", cell.name, False, "; ".join(faults))
    return Result("dummies", cell.name, True, f"{count(len(layout_rows), 'row')}, each with a dummy at both ends")


@guarded("ring")
def ring_closed(cell):
    """Each device kind must sit inside one closed loop of its own taps."""
    counts = Counter(device.kind for device in _devices(cell))
    faults = []
    notes = []
    for kind in sorted(counts):
        tap, gate_layer = TAPS[kind]
        gates = cell.layers[gate_layer]
        pieces = list(cell.layers[tap].merged().each())
        loops = [piece for piece in pieces if piece.holes()]
        if not pieces:
            faults.append(f"no {tap} around the {kind} gates")
        elif not loops:
            faults.append(f"{tap} loop is open: {count(len(pieces), 'piece')}, no hole")
        elif len(pieces) > 1:
            faults.append(f"{tap} is split into {len(pieces)} pieces, {len(loops)} of them loops")
        elif loops[0].holes() > 1:
            faults.append(f"{tap} loop has {loops[0].holes()} holes, not one")
        else:
            hole = db.Region(db.Polygon(list(loops[0].each_point_hole(0))))
            outside = gates.not_inside(hole)
            if not outside.is_empty():
                faults.append(f"{outside.count()} of {counts[kind]} {kind} gates lie outside the {tap} loop")
            else:
                notes.append(f"{tap} loop holds {counts[kind]} {kind} gates")
    if faults:
        return Result("ring", cell.name, False, "; ".join(faults))
    return Result("ring", cell.name, True, "; ".join(notes))


CHECKS = (centroid, dummies, ring_closed)


def run(source):
    """All checks on one file; a file that cannot be read fails every check."""
    try:
        cell = design(source)
    except (CheckError, RuntimeError, OSError) as error:
        return [Result(check.check, cell_name(source), False, str(error)) for check in CHECKS]
    return [check(cell) for check in CHECKS]
