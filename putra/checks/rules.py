"""Centroid, dummy and guard ring checks."""

from collections import Counter, defaultdict
from dataclasses import dataclass
from fractions import Fraction
from functools import wraps
from itertools import combinations
from pathlib import Path

import klayout.db as db

from putra.checks.layout import CheckError, Design, design

CENTROID_LIMIT = Fraction(1, 1000)
TAPS = {"PMOS": ("ntap", "pgate"), "NMOS": ("ptap", "ngate"), "CMIM": (None, "cmim"), "RPPD": (None, "rppd")}
GROUP_WORDS = {"NMOS": "drain", "PMOS": "drain", "CMIM": "plate", "RPPD": "resistor"}


@dataclass(frozen=True)
class Result:
    check: str
    cell: str
    passed: bool
    message: str
    value: float = None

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
        raise CheckError("no MOS devices, MIM plates or resistor bodies found")
    return cell.devices


def noun(device):
    return "unit" if device.passive else "device"


@dataclass
class Member:
    """One device, or a resistor chain, with the nets at its ends by key."""

    devices: list
    ends: dict


def joined(items, keys):
    """Items in connected parts, where two items that share a key join."""
    parent = list(range(len(items)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    owner = {}
    for index, item in enumerate(items):
        for key in keys(item):
            if key in owner:
                parent[root(index)] = root(owner[key])
            else:
                owner[key] = index
    parts = defaultdict(list)
    for index, item in enumerate(items):
        parts[root(index)].append(item)
    return list(parts.values())


def chains(units, active):
    """Resistor units joined in series through unlabelled nets that touch two units and nothing else."""
    everything = Counter(net.key for device in active for net in set(device.nets))
    resistors = Counter(net.key for device in units for net in set(device.ends))
    nets = {net.key: net for device in units for net in device.ends}
    internal = {key for key, number in resistors.items() if number == 2 == everything[key] and not nets[key].name}
    members = []
    for part in joined(units, lambda device: internal & {net.key for net in device.ends}):
        ends = {net.key: net for device in part for net in device.ends if net.key not in internal}
        members.append(Member(part, ends))
    return members


def common(members):
    return set.intersection(*(set(member.ends) for member in members))


def matched_sets(active):
    """Sets of devices matched to each other, as (label, kind, members)."""
    sets = []
    for kind in sorted({device.kind for device in active}):
        devices = [device for device in active if device.kind == kind]
        if kind == "RPPD":
            sets.append((kind, kind, chains(devices, active)))
            continue
        members = [Member([device], {net.key: net for net in device.ends}) for device in devices]
        if kind == "CMIM":
            sets.append((kind, kind, members))
            continue

        # Link transistors by gate, then gate sets that share a net held by each of their devices
        by_gate = joined(members, lambda member: {member.devices[0].gate.key})
        parts = [[member for gate_set in part for member in gate_set] for part in joined(by_gate, common)]
        for group in paired(parts):
            gates = sorted({str(member.devices[0].gate) for member in group})
            sets.append((f"{kind} {'/'.join(gates)}", kind, group))
    return sorted(sets, key=lambda item: item[0])


def group_keys(members):
    """The net keys of each group of a set: the nets of a member that not every member holds."""
    shared = common(members)
    return {frozenset(set(member.ends) - shared) for member in members}


def paired(parts):
    """Join sets of one group each that hang on different groups of one matched set.

    Such a set holds a net of one group of the matched set on every device, as the cascodes of a
    differential mirror hold their own side's inner node. The sets hanging on one matched set are
    joined only when each hangs on a group of its own; two on one group, one alone, or one that
    touches more than one group stay apart.
    """
    keys = [group_keys(part) for part in parts]
    matched = [index for index, groups in enumerate(keys) if len(groups) > 1]
    hanging = defaultdict(lambda: defaultdict(list))
    for index, part in enumerate(parts):
        if len(keys[index]) > 1:
            continue
        held = common(part)
        places = [(owner, group) for owner in matched for group in keys[owner] if group & held]
        if len(places) == 1:
            owner, group = places[0]
            hanging[owner][group].append(index)

    # Join the sets of each matched set that has one on each of two or more groups
    taken = set()
    result = []
    for groups in hanging.values():
        if len(groups) < 2 or any(len(indices) > 1 for indices in groups.values()):
            continue
        indices = sorted(indices[0] for indices in groups.values())
        taken.update(indices)
        result.append([member for index in indices for member in parts[index]])
    return result + [part for index, part in enumerate(parts) if index not in taken]


def series_name(key, members, active, nets):
    """An unlabelled net named by the labelled nets it reaches in series through devices outside its set."""
    inside = {id(device) for member in members for device in member.devices}
    outside = [device for device in active if id(device) not in inside]
    seen, level = {key}, {key}
    while level:
        following = set()
        for device in outside:
            keys = {net.key for net in device.ends}
            if keys & level:
                for net in device.ends:
                    nets.setdefault(net.key, net)
                following |= keys - seen
        seen |= following
        labels = sorted(nets[other].name for other in following if nets[other].name)
        if labels:
            return "(" + "/".join(labels) + ")"
        level = following
    return None


def centroid_groups(kind, members, active, cell):
    """Group a set's members by the nets they do not all share; return the groups and unlabelled faults."""
    shared = common(members)
    word = GROUP_WORDS[kind]
    nets = {key: net for member in members for key, net in member.ends.items()}
    groups = defaultdict(list)
    faults = []
    for member in members:
        rest = [nets[key] for key in set(member.ends) - shared]
        names = {net.name for net in rest if net.name}

        # Name a group without labels by what it reaches in series, else by its clusters
        for net in rest if not names else []:
            name = series_name(net.key, members, active, nets)
            if name is None:
                name = str(net)
                first = member.devices[0]
                faults.append(f"{word} net {name} of {noun(first)} at {first.where(cell.dbu)} has no label")
            names.add(name)
        groups["/".join(sorted(names))].extend(member.devices)

    # Refuse a set that holds one group only
    if len(groups) < 2:
        devices = sum(len(member.devices) for member in members)
        if len(shared) > 1:
            between = " and ".join(sorted(str(nets[key]) for key in shared))
            raise CheckError(f"found 1 {word} group, need two or more: "
                             f"all {devices} active {noun(members[0].devices[0])}s lie between {between}")
        raise CheckError(f"found 1 {word} group ({', '.join(groups)}), need two or more")
    return groups, faults


@guarded("centroid")
def centroid(cell):
    """Area-weighted centroids of the groups of each matched set must lie within 1 nm of each other."""
    active = [device for device in _devices(cell) if not device.dummy]
    if not active:
        raise CheckError("every device is a dummy, so there are no groups")
    sets = matched_sets(active)
    reports, faults = [], []
    passed = True
    largest = 0.0
    for label, kind, members in sets:
        prefix = f"{label}: " if len(sets) > 1 else ""
        try:
            groups, unlabelled = centroid_groups(kind, members, active, cell)
        except CheckError as error:
            raise CheckError(prefix + str(error)) from None
        faults += unlabelled

        # Compare every pair of centroids
        centers = {}
        for name, devices in groups.items():
            area2 = sum(device.area2 for device in devices)
            x6 = sum(device.moment6[0] for device in devices)
            y6 = sum(device.moment6[1] for device in devices)
            centers[name] = (Fraction(x6, 3 * area2) * cell.dbu, Fraction(y6, 3 * area2) * cell.dbu)
        worst = None
        for first, second in combinations(sorted(centers), 2):
            (x1, y1), (x2, y2) = centers[first], centers[second]
            squared = (x1 - x2) ** 2 + (y1 - y2) ** 2
            if worst is None or squared > worst[0]:
                worst = (squared, first, second)
        squared, first, second = worst
        passed &= squared <= CENTROID_LIMIT ** 2
        distance = float(squared) ** 0.5 * 1000
        largest = max(largest, distance)
        reports.append(f"{prefix}worst {first}-{second} {distance:.3f} nm over {len(groups)} groups")
    return Result("centroid", cell.name, passed and not faults, "; ".join(reports + faults), largest)


def rows(devices):
    """Devices whose boxes overlap in y, as rows from the bottom, each sorted left to right."""
    result = []
    for device in sorted(devices, key=lambda item: item.box.bottom):
        if result and device.box.bottom < result[-1][0]:
            top, members = result[-1]
            result[-1] = (max(top, device.box.top), members + [device])
        else:
            result.append((device.box.top, [device]))
    return [sorted(members, key=lambda item: (item.box.center().x, item.box.center().y)) for _, members in result]


def families(devices):
    """Transistors together, each passive kind on its own."""
    grouped = defaultdict(list)
    for device in devices:
        grouped[device.kind if device.passive else "MOS"].append(device)
    return [grouped[name] for name in sorted(grouped)]


def dummy_ring(layout_rows):
    """A capacitor array means a dummy ring when its first or last row holds a dummy inside its ends."""
    if len(layout_rows) < 3:
        return False
    return any(device.dummy for row in (layout_rows[0], layout_rows[-1]) for device in row[1:-1])


@guarded("dummies")
def dummies(cell):
    """Each row of devices must end in a dummy on both sides; a ringed capacitor array needs dummy end rows."""
    faults, notes = [], []
    total = 0
    for family in families(_devices(cell)):
        layout_rows = rows(family)
        total += len(layout_rows)
        for number, row in enumerate(layout_rows, 1):
            for side, device in (("left", row[0]), ("right", row[-1])):
                if not device.dummy:
                    faults.append(f"row {number} {side} end at {device.where(cell.dbu)} is not a dummy ({device})")

        # Fill the first and last rows of a dummy ring out to both corners
        if family[0].kind == "CMIM" and dummy_ring(layout_rows):
            left = min(device.box.left for device in family)
            right = max(device.box.right for device in family)
            for number in (1, len(layout_rows)):
                row = layout_rows[number - 1]
                active = [device for device in row if not device.dummy]
                if active:
                    faults.append(f"row {number} of the dummy ring holds {count(len(active), 'active unit')}, "
                                  f"first at {active[0].where(cell.dbu)} ({active[0]})")
                for side, device, missing in (("left", row[0], row[0].box.left > left),
                                              ("right", row[-1], row[-1].box.right < right)):
                    if missing:
                        faults.append(f"row {number} {side} end at {device.where(cell.dbu)} "
                                      f"leaves the {side} corner of the dummy ring empty")
            notes.append("CMIM first and last rows all dummies")
    if faults:
        return Result("dummies", cell.name, False, "; ".join(faults))
    return Result("dummies", cell.name, True,
                  "; ".join([f"{count(total, 'row')}, each with a dummy at both ends"] + notes))


@guarded("ring")
def ring_closed(cell):
    """Each device kind must sit inside one closed loop of its own taps."""
    counts = Counter(device.kind for device in _devices(cell))
    faults = []
    notes = []
    for kind in sorted(counts):
        tap, body_layer = TAPS[kind]
        bodies = cell.layers[body_layer]
        things = "gates" if tap else "units"

        # Take n-well taps for units in a well, substrate taps otherwise
        if tap is None:
            tap = "ntap" if not (bodies & cell.layers["NWell"]).is_empty() else "ptap"
        pieces = list(cell.layers[tap].merged().each())
        loops = [piece for piece in pieces if piece.holes()]
        if not pieces:
            faults.append(f"no {tap} around the {kind} {things}")
        elif not loops:
            faults.append(f"{tap} loop is open: {count(len(pieces), 'piece')}, no hole")
        elif len(pieces) > 1:
            faults.append(f"{tap} is split into {len(pieces)} pieces, {len(loops)} of them loops")
        elif loops[0].holes() > 1:
            faults.append(f"{tap} loop has {loops[0].holes()} holes, not one")
        else:
            hole = db.Region(db.Polygon(list(loops[0].each_point_hole(0))))
            outside = bodies.not_inside(hole)
            if not outside.is_empty():
                faults.append(f"{outside.count()} of {counts[kind]} {kind} {things} lie outside the {tap} loop")
            else:
                notes.append(f"{tap} loop holds {counts[kind]} {kind} {things}")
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
