"""Partner devices of mirror-image rows, and mirrors whose reference lies in another part.

device_array draws partner devices as mirror images about the cell's middle, not about a common
centroid. Its rows are judged by their nets: the transistors are sorted into sets that hold one gate net
and one pair of end nets, and each set's gates, mirrored about the axis, must be exactly the gates of one
set, either itself or a partner whose nets are its own with some nets swapped one for one.
"""

from collections import defaultdict
from fractions import Fraction


class PartnerError(ValueError):
    """Devices whose mirror image is no set of partner devices."""


def key_name(keys, nets):
    return "/".join(sorted(str(nets[key]) for key in keys))


def signature(device):
    return device.gate.key, frozenset(net.key for net in device.ends)


def order(key):
    """A sort key of a signature that does not hang on the order of a frozenset."""
    gate, ends = key
    return str(gate), sorted(str(end) for end in ends)


def image(box, span):
    """A gate box mirrored about x = span / 2, in dbu."""
    return span - box.right, box.bottom, span - box.left, box.top


def swap(first, second):
    """The one-for-one net swap that turns one signature into the other, or None when there is none."""
    (gate, ends), (other_gate, other_ends) = first, second
    if len(ends) != len(other_ends):
        return None
    ends, other_ends = sorted(ends, key=str), sorted(other_ends, key=str)
    for order in (other_ends, other_ends[::-1]):
        pairs = [(gate, other_gate)] + list(zip(ends, order))
        forward, backward = {}, {}
        if all(forward.setdefault(a, b) == b and backward.setdefault(b, a) == a for a, b in pairs):
            return forward
    return None


def centre(devices, dbu):
    area2 = sum(device.area2 for device in devices)
    return (Fraction(sum(device.moment6[0] for device in devices), 3 * area2) * dbu,
            Fraction(sum(device.moment6[1] for device in devices), 3 * area2) * dbu)


def distance(first, second):
    return float((first[0] - second[0]) ** 2 + (first[1] - second[1]) ** 2) ** 0.5


def mirror_sets(devices, span, dbu, limit):
    """Judge the transistors of mirror-image rows by their nets about x = span / 2 dbu.

    Returns the partner sets as (name, name, distance in um) and the number of sets that are their own
    mirror images. Two sets that are each their own mirror image but hold partner nets, as learned from
    the sets that mirror each other, must share a centroid within limit um. Raises PartnerError naming the
    first set without a partner image, or the first such two sets apart.
    """
    sets = defaultdict(list)
    nets = {}
    for device in devices:
        sets[signature(device)].append(device)
        for net in device.nets:
            nets.setdefault(net.key, net)
    boxes = {key: frozenset(image(device.box, span) for device in members) for key, members in sets.items()}
    owner = {frozenset((device.box.left, device.box.bottom, device.box.right, device.box.top) for device in members): key
             for key, members in sets.items()}

    partners, alone, learned = [], [], {}
    for key in sorted(sets, key=order):
        members = sets[key]
        first = min(members, key=lambda device: (device.box.bottom, device.box.left))
        place = f"x {first.box.center().x * float(dbu):.3f} y {first.box.center().y * float(dbu):.3f}"
        gate, ends = key
        described = f"gate {nets[gate]}, ends {key_name(ends, nets)}"
        other = owner.get(boxes[key])
        if other is None:
            raise PartnerError(f"the {len(members)} gates on {described} (first at {place}) "
                               f"have no mirror image on one set of devices")
        if other == key:
            alone.append(key)
            continue
        swapped = swap(key, other)
        if swapped is None:
            raise PartnerError(f"the mirror image of the gates on {described} (first at {place}) holds gate "
                               f"{nets[other[0]]}, ends {key_name(other[1], nets)}, which no net swap gives")
        changed = [(a, b) for a, b in swapped.items() if a != b]
        for a, b in changed:
            learned.setdefault(a, set()).add(b)
        names = (key_name([a for a, _ in changed], nets), key_name([b for _, b in changed], nets))
        if names[0] < names[1]:
            partners.append((*names, distance(centre(members, dbu), centre(sets[other], dbu))))

    # Sets on their own images that hold partner nets must share a centroid, as in a common-centroid row
    partner_of = {a: next(iter(b)) for a, b in learned.items() if len(b) == 1}
    for key in alone:
        gate, ends = key
        other = (partner_of.get(gate, gate), frozenset(partner_of.get(end, end) for end in ends))
        if other == key or other not in alone or order(other) < order(key):
            continue
        first, second = centre(sets[key], dbu), centre(sets[other], dbu)
        apart = distance(first, second)
        if (first[0] - second[0]) ** 2 + (first[1] - second[1]) ** 2 > limit ** 2:
            raise PartnerError(f"the gates on gate {nets[gate]}, ends {key_name(ends, nets)} and their partners on "
                               f"gate {nets[other[0]]}, ends {key_name(other[1], nets)} are each their own "
                               f"mirror image, but their centroids lie {apart * 1000:.3f} nm apart")
    return sorted(partners), len(alone)


def references(devices):
    """Devices that set their named gate net: diodes, and a device under a cascode whose drain is the gate."""
    gates = defaultdict(set)
    for device in devices:
        gates[frozenset(net.key for net in device.ends)].add(device.gate.key)
    found = []
    for device in devices:
        gate = device.gate.key
        ends = {net.key for net in device.ends}
        under = any(gates.get(frozenset({end, gate}), set()) - {gate} for end in ends)
        if device.gate.name and (gate in ends or under):
            found.append(device)
    return found


def split_mirrors(parts):
    """Mirrors whose reference lies in another part than some of its copies, with the distance in um.

    parts lists (title, devices, centres) per part, the centres in um in the chip's frame. A gate net is
    matched between parts by its name only.
    """
    everything = [(title, device, where) for title, devices, centres in parts
                  for device, where in zip(devices, centres) if not device.passive and not device.dummy]
    setters = {id(device) for _, devices, _ in parts
               for device in references([device for device in devices if not device.passive and not device.dummy])}
    found = defaultdict(lambda: ([], defaultdict(list)))
    for title, device, where in everything:
        if not device.gate.name:
            continue
        refs, copies = found[device.gate.name]
        if id(device) in setters:
            refs.append((title, where, device.area2))
        else:
            copies[title].append((where, device.area2))

    reports = []
    for gate in sorted(found):
        refs, copies = found[gate]
        if not refs:
            continue
        homes = sorted({title for title, _, _ in refs})
        weight = sum(area for _, _, area in refs)
        middle = (sum(x * area for _, (x, _), area in refs) / weight, sum(y * area for _, (_, y), area in refs) / weight)
        for title in sorted(set(copies) - set(homes)):
            members = copies[title]
            total = sum(area for _, area in members)
            there = (sum(x * area for (x, _), area in members) / total, sum(y * area for (_, y), area in members) / total)
            reports.append((gate, ", ".join(homes), title, len(members), distance(middle, there)))
    return reports
