"""Common-centroid differential pair."""

from putra.kit import SUPPORTED, kit as find_kit
from putra.primitives import BUILD, draw, paths
from putra.primitives.floorplan import FloorplanError, centroid_rows, check_count, check_size

DEVICES = {"pmos": ("pmos", "sg13_lv_pmos"), "nmos": ("nmos", "sg13_lv_nmos")}

GALLERY = {
    "dp_p100": dict(kind="pmos", w=100, l=0.5, fingers=40, rows=5),
    "dp_p100_split": dict(kind="pmos", w=100, l=0.5, fingers=40, rows=5, split=True),
    "dp_n_cmfb": dict(kind="nmos", w=10, l=1.0, fingers=8, rows=2),
    "dp_p40": dict(kind="pmos", w=40, l=1.0, fingers=16, rows=2),
    # Side B at twice side A's width, as the fault with MP_IN_P halved draws the OTA's pair
    "dp_p40_unequal": dict(kind="pmos", w=20, l=1.0, fingers=16, rows=2, w_b=40),
}


def plan(kind, w, l, fingers, rows=1, dummies=1, split=False, w_b=None):
    """Group names, drain and gate nets, and the unit order of every row.

    w_b gives side B its own width in the same number of fingers; the dummies take side A's.
    """
    if kind not in DEVICES:
        raise FloorplanError(f"device kind {kind!r} is neither pmos nor nmos")
    check_count(fingers, 2, "fingers")
    check_count(rows, 1, "rows")
    check_count(dummies, 1, "dummies at each row end")
    if fingers % 2:
        raise FloorplanError(f"fingers {fingers} is odd, and each unit holds two fingers")
    check_size(w, 0.6, "width")
    finger_w = w / fingers
    check_size(finger_w, 0.3, "finger width")
    finger_w_b = finger_w if w_b is None else w_b / fingers
    check_size(finger_w_b, 0.3, "side B finger width")
    check_size(l, 0.13, "length")
    if split and w_b is not None and w_b != w:
        raise FloorplanError("a split pair takes one width for both sides")
    if split:
        groups = {"A1": ("DA1", "GA"), "B1": ("DB1", "GB"), "A2": ("DA2", "GA"), "B2": ("DB2", "GB")}
        straps = {"left": ["GA", "DA1", "DA2", "S"], "right": ["S", "DB2", "DB1", "GB"]}
    else:
        groups = {"A": ("DA", "GA"), "B": ("DB", "GB")}
        straps = {"left": ["GA", "DA", "S"], "right": ["S", "DB", "GB"]}
    units = fingers // 2 // (2 if split else 1)
    if split and (fingers // 2) % 2:
        raise FloorplanError("a split pair needs an even number of units on each side")
    order = centroid_rows(list(groups), units, rows)
    order = [["dummy"] * dummies + row + ["dummy"] * dummies for row in order]
    return {
        "finger_w": round(finger_w, 4),
        "finger_w_b": round(finger_w_b, 4),
        "groups": {name: {"drain": drain, "gate": gate} for name, (drain, gate) in groups.items()},
        "straps": straps,
        "rows": order,
    }


def subcircuit(name, kind, w, l, fingers, floorplan, w_b=None):
    """SPICE subcircuit with one device per drain net and the dummies shorted."""
    model = DEVICES[kind][1]
    drains = [group["drain"] for group in floorplan["groups"].values()]
    gates = sorted({group["gate"] for group in floorplan["groups"].values()})
    body = "S" if kind == "pmos" else "VSS"
    ports = drains + gates + ["S"] + ([] if kind == "pmos" else ["VSS"])
    share = len(drains) // 2
    lines = [f"* {name}: {kind} common-centroid pair, written by putra.primitives.diff_pair",
             f".subckt {name} {' '.join(ports)}"]
    for group, nets in floorplan["groups"].items():
        width = w if group.startswith("A") or w_b is None else w_b
        lines.append(f"XM{group} {nets['drain']} {nets['gate']} S {body} {model} "
                     f"w={width / share:.4g}u l={l:.4g}u ng={fingers // share}")
    dummy_units = sum(row.count("dummy") for row in floorplan["rows"])
    lines.append(f"XMDUMMY S S S {body} {model} w={2 * dummy_units * floorplan['finger_w']:.4g}u "
                 f"l={l:.4g}u ng={2 * dummy_units}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines), ports


def diff_pair(name, kind, w, l, fingers, rows=1, dummies=1, split=False, w_b=None, kit=SUPPORTED, build=BUILD):
    """Draw a pair of total width w (um) per side, or per half-side pair when split.

    The schematic gives each side its full width; a split side is two halves of w / 2. With w_b, side B
    has that width and every unit gets its own diffusion, because units of two widths can't share one.
    """
    find_kit(kit)
    floorplan = plan(kind, w, l, fingers, rows, dummies, split, w_b)
    cell = paths(name, build)
    text, ports = subcircuit(name, kind, w, l, fingers, floorplan, w_b)
    job = dict(floorplan, drawer="putra.primitives.drawing:diff_pair", device=DEVICES[kind][0], l=l, source="S",
               pins=str(cell.pins),
               ring={"kind": "ntap", "tie": "S"} if kind == "pmos" else {"kind": "ptap", "label": "VSS"})
    cell.pins.parent.mkdir(parents=True, exist_ok=True)
    draw(job, kit, cell)
    cell.spice.write_text(text)
    return cell
