"""Interdigitated cascode current mirror."""

from putra.kit import SUPPORTED, kit as find_kit
from putra.primitives import BUILD, draw, paths
from putra.primitives.floorplan import FloorplanError, check_count, check_size

DEVICES = {"pmos": ("pmos", "sg13_lv_pmos"), "nmos": ("nmos", "sg13_lv_nmos")}

GALLERY = {
    "cm_n_1_1": dict(kind="nmos", w=4, l=1.0, cascode_w=4, cascode_l=0.5, ratio=(1, 1)),
    "cm_n_1_2": dict(kind="nmos", w=4, l=2.0, cascode_w=4, cascode_l=0.5, ratio=(1, 2)),
    "cm_p_1_3": dict(kind="pmos", w=5, l=1.0, cascode_w=5, cascode_l=0.5, ratio=(1, 3)),
    "cm_p_1_2_2": dict(kind="pmos", w=5, l=1.0, cascode_w=5, cascode_l=0.5, ratio=(1, 2, 2)),
    # P_BREF and P_SRC of designs/fc_ota.toml in units of a third of an instance, at half their count
    "cm_p_ota": dict(kind="pmos", w=8.46, l=1.0, cascode_w=6.46, cascode_l=0.5, ratio=(3, 18)),
}


def mirrored_order(groups, counts):
    """A palindrome holding each group counts[g] times, spread evenly, so every group shares the middle.

    An even-length palindrome needs even counts, and an odd one allows a single odd count, which takes
    the centre; otherwise every count is doubled.
    """
    if len(groups) != len(counts) or not groups:
        raise FloorplanError("each group needs a count")
    if any(count < 1 for count in counts):
        raise FloorplanError("every group needs at least one unit")
    odd = [group for group, count in zip(groups, counts) if count % 2]
    if len(odd) > 1:
        counts = [2 * count for count in counts]
        odd = []
    places = []
    for group, count in zip(groups, counts):
        half = count // 2
        places += [((index + 0.5) / half, groups.index(group), group) for index in range(half)]
    first = [group for _, _, group in sorted(places)]
    return first + odd + first[::-1]


def plan(kind, w, l, cascode_w, cascode_l, ratio, dummies=1):
    """Groups, nets and the unit order of the mirror row; the cascode row repeats it."""
    if kind not in DEVICES:
        raise FloorplanError(f"device kind {kind!r} is neither pmos nor nmos")
    if not isinstance(ratio, (tuple, list)) or len(ratio) < 2:
        raise FloorplanError(f"ratio {ratio!r} must give a reference and at least one output")
    check_count(dummies, 1, "dummies at each row end")
    for count in ratio:
        check_count(count, 1, f"ratio {tuple(ratio)!r} entry")
    for width, length, what in ((w, l, "mirror"), (cascode_w, cascode_l, "cascode")):
        check_size(width, 0.6, f"{what} width")
        check_size(width / 2, 0.3, f"{what} finger width")
        check_size(length, 0.13, f"{what} length")
    groups = ["R"] + [f"O{index}" for index in range(1, len(ratio))]
    order = mirrored_order(groups, list(ratio))
    nets = {"R": {"drain": "DR", "inner": "XR"}}
    nets.update({group: {"drain": f"D{group}", "inner": f"X{group}"} for group in groups[1:]})
    return {
        "groups": nets,
        "order": ["dummy"] * dummies + order + ["dummy"] * dummies,
        "straps": {"left": ["G", "VBC", "DR", "S"], "right": ["S"] + [f"D{group}" for group in groups[1:]]},
    }


def subcircuit(name, kind, w, l, cascode_w, cascode_l, floorplan):
    """One mirror and one cascode device per group, and the shorted dummies of both rows."""
    model = DEVICES[kind][1]
    outputs = [group["drain"] for key, group in floorplan["groups"].items() if key != "R"]
    ports = ["DR"] + outputs + ["G", "VBC", "S"]
    lines = [f"* {name}: {kind} cascode mirror, written by putra.primitives.cascode_mirror",
             f".subckt {name} {' '.join(ports)}"]
    order = floorplan["order"]
    for key, nets in floorplan["groups"].items():
        count = order.count(key)
        lines.append(f"XM{key} {nets['inner']} G S S {model} w={count * w:.4g}u l={l:.4g}u ng={2 * count}")
        lines.append(f"XMC{key} {nets['drain']} VBC {nets['inner']} S {model} "
                     f"w={count * cascode_w:.4g}u l={cascode_l:.4g}u ng={2 * count}")
    dummies = order.count("dummy")
    lines.append(f"XMDUMMY S S S S {model} w={dummies * w:.4g}u l={l:.4g}u ng={2 * dummies}")
    lines.append(f"XMCDUMMY VBC VBC VBC S {model} w={dummies * cascode_w:.4g}u l={cascode_l:.4g}u ng={2 * dummies}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines), ports


def cascode_mirror(name, kind, w, l, cascode_w, cascode_l, ratio, dummies=1, kit=SUPPORTED, build=BUILD):
    """Draw a mirror of ratio reference:outputs in units of width w (um, two fingers) with cascodes above."""
    find_kit(kit)
    floorplan = plan(kind, w, l, cascode_w, cascode_l, ratio, dummies)
    cell = paths(name, build)
    text, _ = subcircuit(name, kind, w, l, cascode_w, cascode_l, floorplan)
    job = dict(floorplan, drawer="putra.primitives.mirror_drawing:cascode_mirror", device=DEVICES[kind][0],
               w=w, l=l, cascode_w=cascode_w, cascode_l=cascode_l, source="S", pins=str(cell.pins),
               ring={"kind": "ntap" if kind == "pmos" else "ptap", "tie": "S"})
    cell.pins.parent.mkdir(parents=True, exist_ok=True)
    draw(job, kit, cell)
    cell.spice.write_text(text)
    return cell
