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


def _size(value, what, key):
    """A width or length in um as given, which must be a finite positive number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < float("inf"):
        raise NetlistError(f"{what} has {key} = {value!r}, not a positive size in um")
    return value


def _count(value, what, key):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise NetlistError(f"{what} has {key} = {value!r}, not a positive whole number")
    return value


def _namespace(table, what):
    missing = {"w", "l", "count"} - set(table)
    if missing:
        raise NetlistError(f"{what} lacks {', '.join(sorted(missing))}")
    _size(table["w"], what, "w")
    _size(table["l"], what, "l")
    _count(table["count"], what, "count")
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
        _count(getattr(device, "ng", None), f"device {name}", "ng")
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
    # Write through a temporary file, so that a failed write leaves the old schematic
    schematic_path = Path(schematic_path)
    schematic_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = schematic_path.with_name(schematic_path.name + ".part")
    temporary.write_text(text)
    temporary.replace(schematic_path)
    return schematic_path
