"""Static supply and ground drops of an extracted OTA at its operating point."""

import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from putra import bench

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "fc_ota.spice"
SUPPLIES = {"pmos": "VDD", "nmos": "VSS"}
MODELS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}

# The binding rows' points: five corners at both ends of temperature and supply
BINDING_POINTS = [(corner, temp, vdd) for corner in ("tt", "ss", "ff", "sf", "fs") for temp in (-25, 85)
                  for vdd in (1.08, 1.32)]

# Limits of the plan's layout rules, in mV
PORT_LIMIT = 10.0
SHARED_LIMIT = 2.0

VOLTAGE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
REPEAT = re.compile(r"_\d+$")


class DropError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


def base(node):
    """The schematic net of an extracted node: VDD__label0xt12 is VDD, fp__a_1_2t3 is FP."""
    return node.split("__")[0].upper()


def read_devices(text, what):
    """MOS devices of a netlist as Device, skipping every other line."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or not words[0][0] in "Xx" or len(words) < 6:
            continue
        model = next((word for word in words[1:] if word in MODELS), None)
        if model is None:
            continue
        index = words.index(model)
        if index != 5:
            raise DropError(f"{what}:{number}: a MOS line needs drain, gate, source and body before {model}")
        found.append(Device(words[0], MODELS[model], *words[1:4]))
    if not found:
        raise DropError(f"{what} holds no sg13_lv MOS device")
    return found


def role_of(device):
    """The schematic role of an instance: XMP_SRC_3 is P_SRC."""
    return REPEAT.sub("", device.name[2:] if device.name.upper().startswith("XM") else device.name[1:])


def roles(schematic):
    """Each schematic role (repeated instances taken as one) by its kind, gate and unordered drain and source."""
    table = {}
    for device in read_devices(schematic, "schematic"):
        role = role_of(device)
        key = (device.kind, device.gate.upper(), frozenset((device.drain.upper(), device.source.upper())))
        if table.get(key, role) != role:
            raise DropError(f"roles {table[key]} and {role} share kind, gate and terminals, so the drops can't tell them apart")
        table[key] = role
    return table


def read_voltages(text):
    """Node voltages printed by ngspice's 'print all' as name = value."""
    volts = {}
    for line in text.splitlines():
        match = VOLTAGE.match(line)
        if not match:
            continue
        try:
            volts[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise DropError(f"voltage of {match.group(1)} is not a number: {line.strip()!r}") from None
    if not volts:
        raise DropError("the operating point prints no node voltage")
    return volts


class Point:
    """Node voltages of the extracted block instance XDUT, with the supply ports at VDD and 0."""

    def __init__(self, volts, vdd):
        self.volts = volts
        self.vdd = vdd

    def __call__(self, node):
        key = node.lower()
        if key == "vss":
            return 0.0
        if key == "vdd":
            return self.vdd
        value = self.volts.get(f"xdut.{key}", self.volts.get(key))
        if value is None:
            raise DropError(f"the operating point has no voltage of node {node}")
        return value


def source_drops(extracted, schematic, point):
    """Drop in mV from the supply port to each unit's source, by role; sources off the supply are left out.

    Magic does not keep drain and source apart, so the source of each unit is the terminal nearer its supply.
    """
    table = roles(schematic)
    drops = {}
    for device in read_devices(extracted, "extracted netlist"):
        ends = [device.drain, device.source]
        if len({base(end) for end in ends} | {base(device.gate)}) == 1:
            continue
        key = (device.kind, base(device.gate), frozenset(base(end) for end in ends))
        role = table.get(key)
        if role is None:
            raise DropError(f"extracted device {device.name} ({device.kind}, gate {base(device.gate)}, "
                            f"ends {' '.join(sorted(key[2]))}) has no role in the schematic")
        supply = SUPPLIES[device.kind]
        sources = [end for end in ends if base(end) == supply]
        if not sources:
            continue
        if device.kind == "pmos":
            drop = 1000 * (point.vdd - max(point(end) for end in sources))
        else:
            drop = 1000 * min(point(end) for end in sources)
        drops.setdefault(role, []).append(drop)
    if not drops:
        raise DropError("no extracted device has a source on VDD or VSS")
    return drops


def shared(schematic):
    """Pairs of roles whose sources must share their supply: (setter, follower, relation).

    A diode, or a device whose drain reaches its gate through a cascode, sets the current of every device
    on its gate (mirror) and the VDS of the device under each cascode on its gate (cascode). A device whose
    gate is a node that no diode holds sets the VDS of the devices that drain into that node (booster).
    """
    devices = read_devices(schematic, "schematic")

    def on_supply(device):
        return device.source.upper() == SUPPLIES[device.kind]

    def diode(device):
        gate, drain = device.gate.upper(), device.drain.upper()
        return drain == gate or any(other.source.upper() == drain and other.drain.upper() == gate
                                    for other in devices if other.kind == device.kind)

    pairs = set()
    for setter in devices:
        if not on_supply(setter):
            continue
        gate = setter.gate.upper()
        for other in devices:
            if other.kind != setter.kind or role_of(other) == role_of(setter):
                continue
            if diode(setter) and other.gate.upper() == gate:
                if on_supply(other):
                    pairs.add((role_of(setter), role_of(other), "mirror"))
                    continue
                for under in devices:
                    if under.kind == setter.kind and under.drain.upper() == other.source.upper() and on_supply(under):
                        pairs.add((role_of(setter), role_of(under), "cascode"))
            elif not diode(setter) and other.drain.upper() == gate and on_supply(other) and not diode(other):
                pairs.add((role_of(setter), role_of(other), "booster"))
    return sorted(pairs)


def judge(drops, pairs, port_limit=PORT_LIMIT, shared_limit=SHARED_LIMIT):
    """Rows of the port rule and of the shared-supply rule: (rule, role, against, worst mV, holds)."""
    rows = []
    for role, values in sorted(drops.items()):
        worst = max(values)
        rows.append(("port", role, "", worst, worst <= port_limit))
    for setter, follower, relation in pairs:
        if setter not in drops or follower not in drops:
            raise DropError(f"no source drop of {setter if setter not in drops else follower} to compare")
        worst = max(abs(first - second) for first in drops[setter] for second in drops[follower])
        rows.append((relation, setter, follower, worst, worst <= shared_limit))
    return rows


def worst_rows(found):
    """The worst figure of each row over the points, with its point; found maps each point to its rows."""
    if not found:
        raise DropError("no point to judge")
    keys = None
    worst = {}
    for point, rows in found.items():
        names = [row[:3] for row in rows]
        if keys is None:
            keys = names
        elif names != keys:
            raise DropError(f"the rows at {point} differ from those of the other points")
        for row in rows:
            if row[:3] not in worst or row[3] > worst[row[:3]][0][3]:
                worst[row[:3]] = (row, point)
    return [worst[key] for key in keys]


def operating_point(netlist, corner, temp, vdd, folder):
    """Node voltages of the supply bench's operating point on the given netlist."""
    text = (ROOT / "benches" / "supply.sp").read_text()
    if "print idd_ma" not in text:
        raise DropError("the supply bench no longer prints idd_ma, where the node voltages are added")
    text = text.replace("print idd_ma", "print idd_ma\nprint all > voltages.txt")
    bench.run(folder, text, corner, temp, vdd, schematic=netlist)
    path = Path(folder) / "voltages.txt"
    if not path.is_file():
        raise DropError(f"ngspice wrote no node voltages in {folder}")
    return read_voltages(path.read_text())


def label(point):
    corner, temp, vdd = point
    return f"{corner} {temp:g} C {vdd:g} V"


def table(worst):
    lines = ["| rule | device | against | worst mV | at | limit mV | holds |", "|---|---|---|---|---|---|---|"]
    for (rule, first, second, value, holds), point in worst:
        limit = PORT_LIMIT if rule == "port" else SHARED_LIMIT
        lines.append(f"| {rule} | {first} | {second} | {value:.2f} | {label(point)} | {limit:g} | "
                     f"{'yes' if holds else 'no'} |")
    return "\n".join(lines)


def judge_point(netlist, schematic, point, folder):
    corner, temp, vdd = point
    volts = operating_point(netlist, corner, temp, vdd, folder)
    text = Path(schematic).read_text()
    drops = source_drops(Path(netlist).read_text(), text, Point(volts, vdd))
    return judge(drops, shared(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m putra.drops", description=__doc__)
    parser.add_argument("--netlist", default=str(EXTRACTED))
    parser.add_argument("--schematic", default=str(ROOT / "cells" / "fc_ota.spice"))
    parser.add_argument("--point", action="append", metavar="CORNER,TEMP,VDD",
                        help="a point to judge; every binding point when none is given")
    parser.add_argument("--folder", default=str(ROOT / "build" / "drops"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(argv)
    netlist, schematic = Path(options.netlist), Path(options.schematic)
    for path in (netlist, schematic):
        if not path.is_file():
            raise DropError(f"no netlist {path}; make drops extracts the OTA first")
    points = [parse_point(text) for text in options.point] if options.point else BINDING_POINTS
    if options.jobs < 1:
        raise DropError(f"jobs must be at least 1, not {options.jobs}")

    # Run each point in its own folder, one ngspice thread each
    print(f"operating points of {netlist} at {len(points)} points", flush=True)
    with ProcessPoolExecutor(min(options.jobs, len(points))) as pool:
        futures = {point: pool.submit(judge_point, netlist, schematic, point,
                                      Path(options.folder) / label(point).replace(" ", "_"))
                   for point in points}
        found = {}
        for point, future in futures.items():
            found[point] = future.result()
            print(f"  {label(point)}: {sum(not row[4] for row in found[point])} rows miss", flush=True)
    worst = worst_rows(found)
    print(table(worst))
    failed = [row for row, _ in worst if not row[4]]
    print(f"{len(failed)} of {len(worst)} rows miss their limit at their worst point")
    return 1 if failed else 0


def parse_point(text):
    parts = text.split(",")
    try:
        corner, temp, vdd = parts[0], float(parts[1]), float(parts[2])
    except (IndexError, ValueError):
        raise DropError(f"point {text!r} is not CORNER,TEMP,VDD") from None
    if len(parts) != 3 or corner not in bench.PASSIVES:
        raise DropError(f"point {text!r} is not CORNER,TEMP,VDD with a corner of {', '.join(bench.PASSIVES)}")
    return corner, temp, vdd


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DropError, bench.BenchError) as error:
        print(f"drops: {error}", file=sys.stderr)
        sys.exit(2)
