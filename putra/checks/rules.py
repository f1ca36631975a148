"""Centroid, dummy and guard ring checks."""

from collections import Counter, defaultdict
from dataclasses import dataclass
from fractions import Fraction
from functools import wraps
from itertools import combinations
from pathlib import Path

import klayout.db as db

from putra.checks.layout import CheckError, Design, design
from putra.checks.partners import PartnerError, mirror_sets, split_mirrors
from putra.kit import LAYERS

CENTROID_LIMIT = Fraction(1, 1000)
MARK = "$route$"
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# Metals whose labels the device extraction reads
NAMED = ("Metal1", "Metal2", "Metal3")
BODIES = ("pgate", "ngate", "cmim", "rppd")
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


def centers(groups, dbu):
    """Area-weighted centroid of each group in um, exact."""
    found = {}
    for name, devices in groups.items():
        area2 = sum(device.area2 for device in devices)
        x6 = sum(device.moment6[0] for device in devices)
        y6 = sum(device.moment6[1] for device in devices)
        found[name] = (Fraction(x6, 3 * area2) * dbu, Fraction(y6, 3 * area2) * dbu)
    return found


def single_units(kind, groups):
    """True for two capacitors of one MIM unit each, which can share no centroid."""
    return kind == "CMIM" and len(groups) == 2 and all(len(devices) == 1 for devices in groups.values())


def mirror_pair(groups, cell, prefix):
    """Judge two single plates as mirror images about the middle of every plate, dummies included."""
    plates = cell.layers["cmim"].bbox()
    axis = Fraction(plates.left + plates.right, 2) * cell.dbu
    places = centers(groups, cell.dbu)
    first, second = sorted(groups)
    (one,), (other,) = groups[first], groups[second]
    (x1, y1), (x2, y2) = places[first], places[second]
    distance = float((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5 * 1000
    squared = (2 * axis - x1 - x2) ** 2 + (y1 - y2) ** 2
    error = float(squared) ** 0.5 * 1000
    report = (f"{prefix}one unit per group, judged as mirror images about x {float(axis):.3f} um: "
              f"{first}-{second} {distance:.3f} nm apart, mirror error {error:.3f} nm")

    # Compare the plates' sizes too, because equal centroids alone allow a turned or resized plate
    sizes = [(device.box.width(), device.box.height(), device.area2) for device in (one, other)]
    if sizes[0] != sizes[1]:
        return report + f"; the {first} and {second} plates differ in size", False, distance
    return report, squared <= CENTROID_LIMIT ** 2, distance


def judge_sets(cell):
    """Centroids of the matched sets of one primitive."""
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

        # Judge two single units as mirror images
        if single_units(kind, groups):
            report, fine, distance = mirror_pair(groups, cell, prefix)
            reports.append(report)
            passed &= fine
            largest = max(largest, distance)
            continue

        # Compare every pair of centroids
        places = centers(groups, cell.dbu)
        worst = None
        for first, second in combinations(sorted(places), 2):
            (x1, y1), (x2, y2) = places[first], places[second]
            squared = (x1 - x2) ** 2 + (y1 - y2) ** 2
            if worst is None or squared > worst[0]:
                worst = (squared, first, second)
        squared, first, second = worst
        passed &= squared <= CENTROID_LIMIT ** 2
        distance = float(squared) ** 0.5 * 1000
        largest = max(largest, distance)
        reports.append(f"{prefix}worst {first}-{second} {distance:.3f} nm over {len(groups)} groups")
    return Result("centroid", cell.name, passed and not faults, "; ".join(reports + faults), largest)


def barred(cell):
    """True when a tap piece has more than one hole, from bars that cross its ring between rows."""
    return any(piece.holes() > 1 for tap in ("ptap", "ntap") for piece in cell.layers[tap].merged().each())


def mirror_rows(cell):
    """True when the cell's rows are drawn as mirror images.

    device_array draws partner devices as mirror images, not about a common centroid, and crosses its
    ring with tap bars between rows. A cell is taken for such rows when its ring has bars and every gate
    has a gate of the same shape at its mirror image about the cell's middle; any other cell is judged by
    its centroids.
    """
    gates = cell.layers["pgate"] | cell.layers["ngate"]
    if gates.is_empty() or not barred(cell):
        return False
    box = cell.top.bbox()
    image = gates.transformed(db.Trans(db.Trans.M90, db.Vector(box.left + box.right, 0)))
    return (image ^ gates).is_empty()


def judge_mirror_rows(cell):
    """Partner devices of mirror-image rows, judged by their nets as mirror images about the axis."""
    box = cell.top.bbox()
    middle = (box.left + box.right) / 2 * float(cell.dbu)
    active = [device for device in _devices(cell) if not device.dummy and not device.passive]
    gates = (cell.layers["pgate"] | cell.layers["ngate"]).count()
    head = f"{count(gates, 'gate')} in mirror-image rows about x {middle:.3f} um"
    try:
        partners, alone = mirror_sets(active, box.left + box.right, cell.dbu, CENTROID_LIMIT)
    except PartnerError as error:
        return Result("centroid", cell.name, False, f"{head}: {error}")
    pairs = ", ".join(f"{first}-{second} {apart:.3f} um apart" for first, second, apart in partners)
    found = f"{count(len(partners), 'pair')} of partner sets ({pairs})" if partners else "no partner sets"
    own = f"{count(alone, 'device set')} {'is its own mirror image' if alone == 1 else 'are their own mirror images'}"
    return Result("centroid", cell.name, True, f"{head}, judged by nets: {found}, and {own}")


def judge_alone(cell):
    if mirror_rows(cell):
        return judge_mirror_rows(cell)
    return judge_sets(cell)


# Chips of placed parts

class Part(Design):
    """A cell copied out of its file and flattened, with net names from the whole file as labels."""

    def __init__(self, cell, name, texts):
        self.path = None
        self.layout = db.Layout()
        self.layout.dbu = cell.layout().dbu
        self.top = self.layout.create_cell(cell.name)
        self.top.copy_tree(cell)
        self.top.flatten(-1, True)
        for layer, text in texts:
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(text)
        self.name = name
        self.dbu = Fraction(str(self.layout.dbu))


def hierarchy(cell):
    """The file of a design read again with its cells, since the design itself is flat."""
    layout = db.Layout()
    try:
        layout.read(str(cell.path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {cell.path.name}: {str(error).split(' in Layout.read')[0]}") from None
    return layout, layout.top_cells()[0]


def placements(layout, top):
    """Part cells placed in the top, each with its name and transformation.

    A part is a child of the top that is no route and holds cells of its own, which leaves out the
    device cells that a primitive places directly.
    """
    found = []
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        if MARK in child.name or not child.child_cells():
            continue
        for trans in instance.cell_inst.each_cplx_trans():
            found.append((child, trans))
    names = Counter(child.name for child, _ in found)
    titled = []
    for child, trans in sorted(found, key=lambda item: (item[0].name, item[1].disp.x, item[1].disp.y)):
        title = child.name
        if names[child.name] > 1:
            title += f" at x {trans.disp.x * layout.dbu:.3f} y {trans.disp.y * layout.dbu:.3f}"
        titled.append((title, child, trans))
    return titled


def metal_netlist(layout, top):
    """The nets of a flat cell's Metal1 to Metal5, joined through their vias and named by their labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in STACK}
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers[STACK[-1]])
    for metal in METALS:
        text = l2n.make_text_layer(layout.layer(*LAYERS[metal + ".text"]), metal + ".text")
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    try:
        l2n.check_extraction_errors()
    except RuntimeError as error:
        raise CheckError(f"metal extraction failed: {error}") from None
    return l2n, layers


def named_nets(layout, top):
    """Regions on Metal1 to Metal3 of every labelled net, joined through Metal1 to Metal5."""
    flat = layout.dup()
    flat_top = flat.cell(top.cell_index())
    flat_top.flatten(-1, True)
    l2n, layers = metal_netlist(flat, flat_top)
    circuit = l2n.netlist().circuit_by_name(flat_top.name)

    # Gather pieces of one name that the metal leaves apart
    named = defaultdict(lambda: {metal: db.Region() for metal in NAMED})
    for net in circuit.each_net() if circuit else ():
        if net.name:
            for metal in NAMED:
                named[net.name][metal] += l2n.shapes_of_net(net, layers[metal], True)
    return named


def inside_point(polygon):
    """A point inside a polygon: the vertex mean of its first trapezoid, on the grid."""
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(round(sum(point.x for point in points) / len(points)),
                    round(sum(point.y for point in points) / len(points)))


def part_labels(layout, child, trans, named):
    """Texts in the part's own coordinates, one on each piece of its Metal1 to Metal3 that a named net holds."""
    back = trans.inverted()
    texts = []
    for metal in NAMED:
        index = layout.find_layer(*LAYERS[metal])
        if index is None:
            continue
        own = db.Region(child.begin_shapes_rec(index)).transformed(trans)
        for name in sorted(named):
            for piece in (named[name][metal] & own).merged().each():
                texts.append((metal + ".text", db.Text(name, db.Trans(inside_point(piece))).transformed(back)))
    return texts


def device_bodies(cell):
    found = db.Region()
    for name in BODIES:
        found += cell.layers[name]
    return found.merged()


def where(device, trans, dbu):
    """A device's gate centre in um in the chip's frame."""
    box = device.box.transformed(trans)
    return ((box.left + box.right) / 2 * float(dbu), (box.bottom + box.top) / 2 * float(dbu))


def judge_parts(cell, layout, parts, named):
    """Each part on its own, then the device bodies that no part holds."""
    reports = []
    passed = True
    largest = None
    covered = db.Region()
    placed = []
    for title, child, trans in parts:
        part = Part(child, title, part_labels(layout, child, trans, named))
        try:
            result = judge_alone(part)
            placed.append((title, part.devices, [where(device, trans, cell.dbu) for device in part.devices]))
        except (CheckError, RuntimeError) as error:
            result = Result("centroid", title, False, str(error))
        reports.append(f"{title}: {result.message}")
        passed &= result.passed
        if result.value is not None:
            largest = max(largest or 0.0, result.value)
        covered += device_bodies(part).transformed(trans)

    # Refuse devices that lie outside every part
    loose = device_bodies(cell) - covered
    if not loose.is_empty():
        first = min(loose.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        center = first.bbox().center()
        reports.append(f"{count(loose.count(), 'device body')} outside every part, the first at "
                       f"x {center.x * float(cell.dbu):.3f} y {center.y * float(cell.dbu):.3f}")
        passed = False

    # Report each mirror whose reference lies in another part than some of its copies
    split = [f"{gate} reference in {homes}, {count(number, 'copy gate')} in {title} {apart:.3f} um away"
             for gate, homes, title, number, apart in split_mirrors(placed)]
    reports.append("mirrors split between parts: " + (", ".join(split) if split else "none"))
    return Result("centroid", cell.name, passed, "; ".join(reports), largest)


@guarded("centroid")
def centroid(cell):
    """Area-weighted centroids of the groups of each matched set must lie within 1 nm of each other.

    A chip of placed parts is judged part by part, each as its own primitive. Labels on Metal1.text to
    Metal5.text name the nets, carried through the metal stack to the Metal1 to Metal3 of each part.
    """
    if isinstance(cell, Part):
        return judge_alone(cell)
    layout, top = hierarchy(cell)
    named = named_nets(layout, top)
    parts = placements(layout, top)
    if not parts:
        return judge_alone(Part(top, cell.name, part_labels(layout, top, db.ICplxTrans(), named)))
    return judge_parts(cell, layout, parts, named)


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


def spot(polygon, dbu):
    center = polygon.bbox().center()
    return f"x {center.x * float(dbu):.3f} y {center.y * float(dbu):.3f}"


def holes_of(pieces):
    """Every hole of the pieces, filled."""
    found = db.Region()
    for piece in pieces:
        for index in range(piece.holes()):
            found.insert(db.Polygon(list(piece.each_point_hole(index))))
    return found


def tap_faults(tap, pieces, dbu):
    """Every piece must be a loop, and no loop may lie inside another."""
    loops = [piece for piece in pieces if piece.holes()]
    open_pieces = [piece for piece in pieces if not piece.holes()]
    if open_pieces:
        first = min(open_pieces, key=lambda piece: (piece.bbox().bottom, piece.bbox().left))
        verb = "has" if len(open_pieces) == 1 else "have"
        return [f"{tap} loop is open: {len(open_pieces)} of {count(len(pieces), 'piece')} {verb} no hole, "
                f"the first at {spot(first, dbu)}"]

    # Refuse a loop inside another, which the body test alone would pass
    for loop in loops:
        others = holes_of([piece for piece in loops if piece is not loop])
        if db.Region(loop).inside(others).count():
            return [f"{tap} is split into {len(pieces)} pieces, {len(loops)} of them loops, "
                    f"and the loop at {spot(loop, dbu)} lies inside another"]
    return []


def holding(tap, pieces, number, kind, things):
    holes = sum(piece.holes() for piece in pieces)
    if len(pieces) == 1 and holes == 1:
        return f"{tap} loop holds {number} {kind} {things}"
    if len(pieces) == 1:
        return f"{tap} loop holds {number} {kind} {things} in {holes} holes"
    return f"{len(pieces)} {tap} loops hold {number} {kind} {things} in {holes} holes"


def empty_ring(cell):
    """A cell of taps alone, as guard_ring draws: every tap piece must be a closed loop."""
    taps = [(tap, list(cell.layers[tap].merged().each())) for tap in ("ntap", "ptap")]
    taps = [(tap, pieces) for tap, pieces in taps if pieces]
    if not taps:
        _devices(cell)
    faults = [fault for tap, pieces in taps for fault in tap_faults(tap, pieces, cell.dbu)]
    if faults:
        return Result("ring", cell.name, False, "; ".join(faults))
    notes = [f"{tap} loop holds no devices" if len(pieces) == 1 else f"{len(pieces)} {tap} loops hold no devices"
             for tap, pieces in taps]
    return Result("ring", cell.name, True, "; ".join(notes))


@guarded("ring")
def ring_closed(cell):
    """Each device kind must sit inside closed loops of its own taps.

    Every tap piece must be a loop. A piece may hold several holes where tap bars cross it between rows,
    and a chip holds one loop per part. Every device body must lie inside a hole of some loop.
    """
    counts = Counter(device.kind for device in cell.devices)
    if not counts:
        return empty_ring(cell)
    faults = []
    notes = []
    judged = {}
    for kind in sorted(counts):
        tap, body_layer = TAPS[kind]
        bodies = cell.layers[body_layer]
        things = "gates" if tap else "units"

        # Take n-well taps for units in a well, substrate taps otherwise
        if tap is None:
            tap = "ntap" if not (bodies & cell.layers["NWell"]).is_empty() else "ptap"
        pieces = list(cell.layers[tap].merged().each())
        if not pieces:
            faults.append(f"no {tap} around the {kind} {things}")
            continue

        # Judge each tap layer's pieces once, whatever kinds they hold
        if tap not in judged:
            judged[tap] = tap_faults(tap, pieces, cell.dbu)
            faults += judged[tap]
        if judged[tap]:
            continue

        # Find the bodies outside every hole
        outside = bodies.not_inside(holes_of(pieces))
        if not outside.is_empty():
            where = "the" if len(pieces) == 1 else "every"
            first = min(outside.each(), key=lambda body: (body.bbox().bottom, body.bbox().left))
            faults.append(f"{outside.count()} of {counts[kind]} {kind} {things} lie outside {where} {tap} loop, "
                          f"the first at {spot(first, cell.dbu)}")
        else:
            notes.append(holding(tap, pieces, counts[kind], kind, things))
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
