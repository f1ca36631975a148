"""Closed tap ring."""

from putra.kit import SUPPORTED, kit as find_kit
from putra.primitives import BUILD, draw, paths

KINDS = ("ntap", "ptap")


def guard_ring(name, box, kind, net, kit=SUPPORTED, build=BUILD):
    """Draw a closed ring just outside box (left, bottom, right, top in um), labelled net on Metal1."""
    find_kit(kit)
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is neither ntap nor ptap")
    if not isinstance(box, (tuple, list)) or len(box) != 4:
        raise ValueError(f"box {box!r} must be left, bottom, right and top in um")
    for value in box:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not abs(value) < float("inf"):
            raise ValueError(f"box {box!r} holds {value!r}, not a coordinate in um")
        if abs(value * 200 - round(value * 200)) > 1e-6:
            raise ValueError(f"box {box!r} holds {value!r} um, off the kit's 5 nm grid")
    left, bottom, right, top = box
    if right <= left or top <= bottom:
        raise ValueError(f"box {box!r} is empty")
    if not isinstance(net, str) or not net or not all(character.isalnum() or character == "_" for character in net):
        raise ValueError(f"ring net {net!r} must be letters, digits and underscores")
    cell = paths(name, build)
    cell.pins.parent.mkdir(parents=True, exist_ok=True)
    draw({"drawer": "putra.primitives.drawing:ring_cell", "box": list(box), "kind": kind, "label": net, "pins": str(cell.pins)}, kit, cell)
    cell.spice.write_text(f"* {name}: {kind} ring, written by putra.primitives.guard_ring\n"
                          f".subckt {name} {net}\n.ends {name}\n")
    return cell
