"""Closed tap ring."""

from putra.kit import SUPPORTED, kit as find_kit
from putra.primitives import BUILD, draw, paths

KINDS = ("ntap", "ptap")


def guard_ring(name, box, kind, net, kit=SUPPORTED, build=BUILD):
    """Draw a closed ring just outside box (left, bottom, right, top in um), labelled net on Metal1."""
    find_kit(kit)
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is neither ntap nor ptap")
    left, bottom, right, top = box
    if right <= left or top <= bottom:
        raise ValueError(f"box {box} is empty")
    cell = paths(name, build)
    cell.pins.parent.mkdir(parents=True, exist_ok=True)
    draw({"drawer": "putra.primitives.drawing:ring_cell", "box": list(box), "kind": kind, "label": net, "pins": str(cell.pins)}, kit, cell)
    cell.spice.write_text(f"* {name}: {kind} ring, written by putra.primitives.guard_ring\n"
                          f".subckt {name} {net}\n.ends {name}\n")
    return cell
