"""Shapes of the cascode mirror, drawn inside KLayout."""

from putra.primitives.drawing import (BUS_GAP, BUS_PITCH, BUS_WIDTH, GATE_BUS_GAP, STRAP_PITCH, STRAP_WIDTH, Canvas,
                                      column_to_bus, finish, gate_strap, gate_to_bus, gate_to_drain, unit_geometry)

CASCODE_GAP = 0.6
LINK_INSET = 0.4


def cascode_mirror(spec):
    """A mirror row sharing its source diffusion, and above it a row of separate cascode units in the same order."""
    canvas = Canvas(spec["name"])
    order, groups, source = spec["order"], spec["groups"], spec["source"]
    mirror = canvas.pcell(spec["device"], {"w": f"{spec['w']:.3f}u", "l": f"{spec['l']:.3f}u", "ng": 2})
    cascode = canvas.pcell(spec["device"], {"w": f"{spec['cascode_w']:.3f}u", "l": f"{spec['cascode_l']:.3f}u", "ng": 2})
    columns, fingers, bottom, top = unit_geometry(canvas, mirror)
    cascode_columns, cascode_fingers, cascode_bottom, cascode_top = unit_geometry(canvas, cascode)

    # Rows and bus heights, from the mirror row's bottom at y = 0
    height, cascode_height = top - bottom, cascode_top - cascode_bottom
    # Each inner node has a bus for the mirror drains and one for the cascode sources, so the Metal1
    # columns of the two rows, which lie at different pitches, never meet
    names = list(groups)
    bus = {"G": -GATE_BUS_GAP, source: -GATE_BUS_GAP - BUS_PITCH}
    inner = {name: height + BUS_GAP + index * BUS_PITCH for index, name in enumerate(names)}
    upper = {name: height + BUS_GAP + (len(names) + index) * BUS_PITCH for index, name in enumerate(names)}
    bus["VBC"] = height + BUS_GAP + 2 * len(names) * BUS_PITCH
    base = bus["VBC"] + GATE_BUS_GAP
    ceiling = base + cascode_height
    bus.update({groups[name]["drain"]: ceiling + BUS_GAP + index * BUS_PITCH for index, name in enumerate(names)})

    # Place both rows about one axis
    mirror_pitch = 2 * (columns[1].left - columns[0].left)
    mirror_width = (len(order) - 1) * mirror_pitch + columns[2].right + columns[0].left
    cascode_unit = cascode_columns[2].right + cascode_columns[0].left
    cascode_pitch = cascode_unit + CASCODE_GAP
    cascode_width = (len(order) - 1) * cascode_pitch + cascode_unit
    middle = max(mirror_width, cascode_width) / 2
    mirror_start, cascode_start = middle - mirror_width / 2, middle - cascode_width / 2

    # Draw the mirror row
    for index, group in enumerate(order):
        x0 = mirror_start + index * mirror_pitch
        canvas.place(mirror, x0, -bottom)
        dummy = group == "dummy"
        for column in (columns[0], columns[2]):
            column_to_bus(canvas, x0 + column.center().x, column.width(), 0.01, bus[source])
        drain = columns[1]
        contact = gate_strap(canvas, x0, fingers, 0.0, -1)
        if dummy:
            gate_to_drain(canvas, contact, drain.width(), 0.01)
            column_to_bus(canvas, x0 + drain.center().x, drain.width(), 0.01, bus[source])
        else:
            column_to_bus(canvas, x0 + drain.center().x, drain.width(), height - 0.01, inner[group])
            gate_to_bus(canvas, contact, bus["G"])

    # Draw the cascode row; its dummies sit wholly on VBC
    for index, group in enumerate(order):
        x0 = cascode_start + index * cascode_pitch
        canvas.place(cascode, x0, base - cascode_bottom)
        dummy = group == "dummy"
        low = bus["VBC"] if dummy else upper[group]
        for column in (cascode_columns[0], cascode_columns[2]):
            column_to_bus(canvas, x0 + column.center().x, column.width(), base + 0.01, low)
        drain = cascode_columns[1]
        contact = gate_strap(canvas, x0, cascode_fingers, base, -1)
        if dummy:
            gate_to_drain(canvas, contact, drain.width(), base + 0.01)
            column_to_bus(canvas, x0 + drain.center().x, drain.width(), base + 0.01, bus["VBC"])
        else:
            column_to_bus(canvas, x0 + drain.center().x, drain.width(), ceiling - 0.01, bus[groups[group]["drain"]])
            gate_to_bus(canvas, contact, bus["VBC"])

    # Fill the implant between separate PMOS cascode units, whose own pSD would leave slivers (pSD.b)
    implant = canvas.shapes_of(cascode, "pSD")
    if implant:
        low = min(box.bottom for box in implant) + base - cascode_bottom
        high = max(box.top for box in implant) + base - cascode_bottom
        first = min(box.left for box in implant)
        last = max(box.right for box in implant)
        canvas.rect("pSD", cascode_start + first, low, cascode_start + (len(order) - 1) * cascode_pitch + last, high)

    # Join each inner node's two buses on Metal3 at both ends; the outer nets go to straps
    left, right = 0.0, 2 * middle
    for index, name in enumerate(names):
        for y in (inner[name], upper[name]):
            canvas.rect("Metal2", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
        for x in (left + LINK_INSET + index * STRAP_PITCH, right - LINK_INSET - index * STRAP_PITCH):
            canvas.rect("Metal3", x - STRAP_WIDTH / 2, inner[name] - STRAP_WIDTH / 2, x + STRAP_WIDTH / 2,
                        upper[name] + STRAP_WIDTH / 2)
            canvas.via2(x, inner[name])
            canvas.via2(x, upper[name])
    outer = {net: [y] for net, y in bus.items()}
    finish(canvas, spec, outer, left, right)
