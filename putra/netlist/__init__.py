"""OTA schematic from its Jinja2 template."""

import tomllib
from pathlib import Path
from types import SimpleNamespace

import jinja2

from putra.kit import kit as find_kit

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = Path(__file__).with_name("templates")
DESIGN = ROOT / "designs" / "fc_ota.toml"
SCHEMATIC = ROOT / "cells" / "fc_ota.spice"


class NetlistError(ValueError):
    pass


def _namespace(table, what):
    missing = {"w", "l", "count"} - set(table)
    if missing:
        raise NetlistError(f"{what} lacks {', '.join(sorted(missing))}")
    return SimpleNamespace(**table)


def render(design, source="designs/fc_ota.toml", kit="ihp-sg13g2"):
    """The schematic text for a parsed design table."""
    find_kit(kit)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=False, keep_trailing_newline=True)
    devices = {name: _namespace(table, f"device {name}") for name, table in design["devices"].items()}
    for name, device in devices.items():
        if device.kind not in ("nmos", "pmos"):
            raise NetlistError(f"device {name} has kind {device.kind!r}")
        if device.count < 1 or device.ng < 1:
            raise NetlistError(f"device {name} has no instance")
    try:
        text = environment.get_template("fc_ota.spice.j2").render(
            design=SimpleNamespace(**design["design"]), d=SimpleNamespace(**devices),
            sense=_namespace(design["sense"], "sense"), cap=_namespace(design["cap"], "cap"),
            degeneration=_namespace(design["degeneration"], "degeneration"), source=source)
    except jinja2.UndefinedError as error:
        raise NetlistError(f"the design lacks a value the template needs: {error}") from None
    return text


def write(design_path=DESIGN, schematic_path=SCHEMATIC, kit="ihp-sg13g2"):
    find_kit(kit)
    design_path = Path(design_path)
    with open(design_path, "rb") as handle:
        design = tomllib.load(handle)
    text = render(design, design_path.relative_to(ROOT).as_posix() if design_path.is_relative_to(ROOT) else str(design_path))
    Path(schematic_path).parent.mkdir(parents=True, exist_ok=True)
    Path(schematic_path).write_text(text)
    return schematic_path
