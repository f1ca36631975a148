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


TABLES = {"design": {"topology", "k", "pair_current_ua", "vcm_low", "vcm_high", "booster", "pmos_booster"},
          "sense": {"w", "l", "count"}, "cap": {"w", "l", "count"}, "degeneration": {"w", "l", "count"}}
DEVICE_KEYS = {"kind", "w", "l", "ng", "count", "current_ua"}


def check_design(design, source="the design"):
    """Refuse a design with a table or key that is missing, unknown or of the wrong kind, naming it and its value."""
    if not isinstance(design, dict):
        raise NetlistError(f"{source} is not a table")
    unknown = set(design) - set(TABLES) - {"devices"}
    missing = (set(TABLES) | {"devices"}) - set(design)
    if unknown or missing:
        raise NetlistError(f"{source} has tables {', '.join(sorted(unknown)) or 'none'} it should not and lacks "
                           f"{', '.join(sorted(missing)) or 'none'}")
    for name, keys in TABLES.items():
        extra = set(design[name]) - keys
        if extra:
            raise NetlistError(f"[{name}] of {source} has unknown keys {', '.join(sorted(extra))}")
        if name != "design":
            _namespace(design[name], f"[{name}] of {source}")
    _booster(design["design"], source)
    if not isinstance(design["devices"], dict) or not design["devices"]:
        raise NetlistError(f"{source} has no devices")
    for name, device in design["devices"].items():
        what = f"device {name}"
        if not isinstance(device, dict):
            raise NetlistError(f"{what} is not a table")
        extra, lacking = set(device) - DEVICE_KEYS, DEVICE_KEYS - {"current_ua"} - set(device)
        if extra or lacking:
            raise NetlistError(f"{what} has unknown keys {', '.join(sorted(extra)) or 'none'} and lacks "
                               f"{', '.join(sorted(lacking)) or 'none'}")
        if device["kind"] not in ("nmos", "pmos"):
            raise NetlistError(f"{what} has kind {device['kind']!r}, not nmos or pmos")
        _namespace(device, what)
        _count(device["ng"], what, "ng")
    return design


# Devices of each booster form, beyond the form's own
BOOSTERS = {"plain": ("N_GB", "P_GB"), "shifted": ("N_GB", "P_GB", "P_LS", "P_LSB"),
            "tracking": ("P_NB", "P_NBR", "P_NBT", "N_NBL", "P_BNC", "N_BNC", "N_RC", "N_RS", "N_CMC")}
PMOS_BOOSTERS = {"none": (), "shifted": ("N_LS", "N_LSB", "P_PB", "N_PBL"),
                 "tracking": ("N_PB", "N_PBR", "N_PBT", "P_PBL")}


def _booster(table, source):
    """Refuse a booster key of the wrong value, or one that the form can't carry."""
    booster = table.get("booster", "plain")
    if booster not in BOOSTERS:
        raise NetlistError(f"[design] of {source} has booster = {booster!r}, not one of {', '.join(BOOSTERS)}")
    pmos = table.get("pmos_booster", "none")
    if pmos not in PMOS_BOOSTERS:
        raise NetlistError(f"[design] of {source} has pmos_booster = {pmos!r}, not one of {', '.join(PMOS_BOOSTERS)}")
    if (booster != "plain" or pmos != "none") and table.get("topology") != "boosted":
        raise NetlistError(f"[design] of {source} has a booster key with topology = {table.get('topology')!r}, "
                           "which has no booster")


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
    check_design(design, source)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=False, keep_trailing_newline=True)
    devices = {name: _namespace(table, f"device {name}") for name, table in design["devices"].items()}
    for name, device in devices.items():
        if device.kind not in ("nmos", "pmos"):
            raise NetlistError(f"device {name} has kind {device.kind!r}")
        _count(getattr(device, "ng", None), f"device {name}", "ng")
    form = dict(design["design"])
    form.setdefault("booster", "plain")
    form.setdefault("pmos_booster", "none")
    if form["topology"] == "boosted":
        for key, names in (("booster", BOOSTERS[form["booster"]]), ("pmos_booster", PMOS_BOOSTERS[form["pmos_booster"]])):
            missing = [name for name in names if name not in devices]
            if missing:
                raise NetlistError(f"{source} asks for {key} = {form[key]!r} but has no device {', '.join(missing)}")
    try:
        text = environment.get_template("fc_ota.spice.j2").render(
            design=SimpleNamespace(**form), d=SimpleNamespace(**devices),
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
