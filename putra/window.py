"""The output window of fc_ota: the VDS margin over vdss of every output-stack device at the swing's peaks.

The gain-2 stage of the swing bench (benches/swing.sp, its circuit taken as it stands) is swept at DC
over its differential input at each of the five corners, each at its own supply and temperature. At every step ngspice prints the differential output
and the VDS and vdss of the eight output-stack devices. The margin of a device is |VDS| - |vdss|. The
window is the differential output range about zero over which every margin stays at zero or above,
and the peaks of a 1.0 Vpp swing are at -0.5 and +0.5 V of differential output.
"""

import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from putra import bench
from putra.sizing import simulate
from putra.sizing.simulate import instance

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "build" / "window" / "window.md"
DESIGN = ROOT / "designs" / "fc_ota.toml"

# The corners of the specification, each at its own supply and temperature
CORNERS = {"tt": (27, 1.20), "ss": (85, 1.08), "ff": (-25, 1.32), "sf": (-25, 1.08), "fs": (85, 1.08)}

# The output stacks from the rail to the output, each side
STACK = (("P_SRC", "pmos"), ("P_CAS", "pmos"), ("N_CAS", "nmos"), ("N_SINK", "nmos"))
SIDES = ("P", "N")
PEAK = 0.5
SMALL_PEAK = 0.3
STEP = 0.002
SPAN = 0.45


class WindowError(RuntimeError):
    pass


def devices(counts):
    """(label, instance path) of every output-stack device; counts maps a device to its instance count."""
    found = []
    for name, kind in STACK:
        if name not in counts:
            raise WindowError(f"the design has no device {name}")
        for side in SIDES:
            found.append((f"{name}_{side}", f"@n.xdut.{instance(f'{name}_{side}', counts[name])}.nsg13_lv_{kind}"))
    return found


SWING = ROOT / "benches" / "swing.sp"
CONTROL = """.control
set num_threads=1
{saves}
dc vd {low} {high} {step}
let output = v(outp) - v(outn)
wrdata window.dat output {vectors}
.endc
.end
"""


def deck(labelled, span=SPAN, step=STEP, swing=None):
    """The swing bench's circuit with a control block that writes every step's margins."""
    text = SWING.read_text() if swing is None else swing
    if text.count("\n.control") != 1:
        raise WindowError(f"the swing bench {SWING.name} holds no single .control block")
    saves = "\n".join(f"save {path}[vds] {path}[vdss]" for _, path in labelled)
    vectors = " ".join(f"{path}[vds] {path}[vdss]" for _, path in labelled)
    control = CONTROL.format(saves="save v(outp) v(outn)\n" + saves, low=-span, high=span, step=step,
                             vectors=vectors)
    return text.split("\n.control")[0] + "\n" + control


def read(path, labels):
    """Rows of (output, {label: margin}) from ngspice's wrdata file, which repeats the sweep before each vector."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"{path} does not exist; the window deck wrote nothing")
    width = 2 * (1 + 2 * len(labels))
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise WindowError(f"{path}:{number}: {len(words)} columns, not {width}")
        try:
            values = [float(word) for word in words[1::2]]
        except ValueError:
            raise WindowError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WindowError(f"{path}:{number}: a value is not finite")
        output, rest = values[0], values[1:]
        margins = {label: abs(rest[2 * index]) - abs(rest[2 * index + 1]) for index, label in enumerate(labels)}
        rows.append((output, margins))
    if len(rows) < 3:
        raise WindowError(f"{path} holds {len(rows)} sweep steps, too few for a window")
    return rows


def at(rows, output, label):
    """A device's margin at a differential output, interpolated between the two steps around it."""
    ordered = sorted(rows, key=lambda row: row[0])
    if not ordered[0][0] <= output <= ordered[-1][0]:
        raise WindowError(f"the sweep reaches {ordered[0][0]:.3f} to {ordered[-1][0]:.3f} V, not {output:.3f} V")
    for (x1, m1), (x2, m2) in zip(ordered, ordered[1:]):
        if x1 <= output <= x2:
            if x2 == x1:
                return m1[label]
            return m1[label] + (m2[label] - m1[label]) * (output - x1) / (x2 - x1)
    raise WindowError(f"no step brackets {output:.3f} V")


def edge(rows, direction):
    """The differential output where the first margin falls under zero going from zero output one way.

    Returns (output, label); output is interpolated between the last step that holds and the first that
    does not. The sweep's end is returned with no label when every margin holds to the end.
    """
    ordered = sorted(rows, key=lambda row: direction * row[0])
    start = min(range(len(ordered)), key=lambda index: abs(ordered[index][0]))
    if min(ordered[start][1].values()) < 0:
        worst = min(ordered[start][1], key=lambda label: (ordered[start][1][label], label))
        raise WindowError(f"{worst} is under vdss at zero output, so the stage has no window")
    for (x1, m1), (x2, m2) in zip(ordered[start:], ordered[start + 1:]):
        failing = [label for label in m2 if m2[label] < 0]
        if failing:
            crossings = []
            for label in failing:
                fraction = m1[label] / (m1[label] - m2[label])
                crossings.append((x1 + (x2 - x1) * fraction, label))
            return min(crossings, key=lambda item: (direction * item[0], item[1]))
    return ordered[-1][0], None


def measure(rows, labels):
    """The window's edges, every device's margin at both peaks of 1.0 and 0.6 Vpp and at zero output."""
    low, low_label = edge(rows, -1)
    high, high_label = edge(rows, 1)
    peaks = {label: (at(rows, -PEAK, label), at(rows, PEAK, label)) for label in labels}
    small = {label: (at(rows, -SMALL_PEAK, label), at(rows, SMALL_PEAK, label)) for label in labels}
    zero = {label: at(rows, 0.0, label) for label in labels}
    return {"low": low, "low_label": low_label, "high": high, "high_label": high_label, "peaks": peaks,
            "small_peaks": small, "zero": zero}


def transistors(schematic_text):
    """{label: (kind, instances)} of every transistor of a rendered schematic, by its name without the instance number."""
    found = {}
    for line in schematic_text.splitlines():
        match = re.match(r"^XM(\S+?)(_\d+)? .* sg13_lv_(nmos|pmos) ", line)
        if match:
            kind, count = found.get(match.group(1), (match.group(3), 0))
            found[match.group(1)] = (kind, count + 1)
    if not found:
        raise WindowError("the schematic holds no sg13_lv transistor")
    return found


def bias_point(folder, schematic_text, point, vcm):
    """Margins over vdss of every transistor and the tracking booster's offsets at zero output at one point.

    The deck is the sizing's open-loop one, whose outputs are held at VCM through 1 TH at DC.
    """
    found = transistors(schematic_text)
    nodes = ("x1.fn", "x1.vref") if "P_NB_P" in found else ()
    try:
        values = simulate.run(folder, simulate.deck(point, vcm, found, nodes=nodes), schematic_text)
    except simulate.SimulationError as error:
        raise WindowError(str(error)) from None
    margins = {}
    for label, (kind, count) in found.items():
        prefix = f"@n.x1.{instance(label, count)}.nsg13_lv_{kind}"
        try:
            margins[label] = abs(values[f"{prefix}[vds]"]) - abs(values[f"{prefix}[vdss]"])
        except KeyError as missing:
            raise WindowError(f"{folder}: ngspice printed no {missing} of {label}") from None
    offsets = {}
    if nodes:
        try:
            offsets = {"FP": values["v(x1.fp)"] - values["v(x1.vref)"], "FN": values["v(x1.fn)"] - values["v(x1.vref)"]}
        except KeyError as missing:
            raise WindowError(f"{folder}: ngspice printed no {missing} of the boosters") from None
    return margins, offsets


def least(results):
    """(margin, point) of every device at its worst, and the booster offsets' least and greatest with their points.

    results lists (point, margins, offsets) tuples; a tie goes to the point listed first.
    """
    if not results:
        raise WindowError("no point to judge")
    margins, offsets = {}, {}
    for point, found, shifts in results:
        for label, margin in found.items():
            if label not in margins or margin < margins[label][0]:
                margins[label] = (margin, point)
        for value in shifts.values():
            low, high = offsets.get("low"), offsets.get("high")
            if low is None or value < low[0]:
                offsets["low"] = (value, point)
            if high is None or value > high[0]:
                offsets["high"] = (value, point)
    return margins, offsets


def bias_margins(folder, schematic_text, vcm_of, points, jobs=8):
    """least() over the points, each in its own folder with one ngspice thread."""
    def one(point):
        name = f"{point.corner}_{point.temp:g}_{point.vdd:.2f}"
        return (point,) + bias_point(Path(folder) / name, schematic_text, point, vcm_of(point.vdd))

    with ThreadPoolExecutor(jobs) as pool:
        return least(list(pool.map(one, points)))


def counts(design=DESIGN):
    with open(design, "rb") as handle:
        return {name: values["count"] for name, values in tomllib.load(handle)["devices"].items()}


def run_corner(corner, folder, schematic=bench.SCHEMATIC, design=DESIGN, swing=None):
    """The window at one corner; design is a design file or its device counts, swing the bench's text."""
    if corner not in CORNERS:
        raise WindowError(f"unknown corner {corner!r}")
    temp, vdd = CORNERS[corner]
    labelled = devices(design if isinstance(design, dict) else counts(design))
    try:
        bench.run(folder, deck(labelled, swing=swing), corner, temp, vdd, schematic)
    except bench.BenchError as error:
        raise WindowError(str(error)) from None
    labels = [label for label, _ in labelled]
    return measure(read(Path(folder) / "window.dat", labels), labels)


def report(results, source, commit, seconds):
    lines = ["# Output window", "",
             f"Generated by `python3 -m putra.window` on commit {commit} from `{source}`; do not edit. The gain-2 "
             "stage of the swing bench is swept at DC over its differential input at each corner, at the "
             "corner's own supply and temperature. A device's margin is |VDS| - |vdss|, and the window is the "
             "differential output range about zero over which every output-stack device keeps a margin of "
             "zero or more. The peaks of a 1.0 Vpp swing lie at -0.5 and +0.5 V of differential output.", "",
             "| corner | window low V | first under vdss | window high V | first under vdss | window Vpp |",
             "|---|---|---|---|---|---|"]
    for corner, result in results.items():
        lines.append(f"| {corner} {CORNERS[corner][0]} C {CORNERS[corner][1]:.2f} V | {result['low']:.3f} | "
                     f"{result['low_label'] or 'none in the sweep'} | {result['high']:.3f} | "
                     f"{result['high_label'] or 'none in the sweep'} | {result['high'] - result['low']:.3f} |")
    lines += ["", "Margins in mV at the low and high peaks (-0.5 and +0.5 V):", "",
              "| device | " + " | ".join(results) + " |", "|---|" + "---|" * len(results)]
    labels = next(iter(results.values()))["peaks"]
    for label in labels:
        cells = [f"{1000 * results[corner]['peaks'][label][0]:.0f} / {1000 * results[corner]['peaks'][label][1]:.0f}"
                 for corner in results]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += ["", f"The {len(results)} sweeps took {seconds:.0f} s of wall time, one ngspice thread each.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m putra.window",
                                     description="Measure the output window of fc_ota at the five corners.")
    parser.add_argument("schematic", nargs="?", default=str(bench.SCHEMATIC))
    parser.add_argument("--out", default=str(REPORT), help="report page")
    arguments = parser.parse_args(argv)
    source = Path(arguments.schematic)
    start = time.time()
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        futures = {corner: pool.submit(run_corner, corner, ROOT / "build" / "window" / corner, source)
                   for corner in CORNERS}
        try:
            results = {corner: future.result() for corner, future in futures.items()}
        except WindowError as error:
            print(f"window: {error}", file=sys.stderr)
            return 1
    for corner, result in results.items():
        print(f"{corner}: window {result['low']:.3f} to {result['high']:.3f} V", flush=True)
    shown = source.resolve().relative_to(ROOT) if source.resolve().is_relative_to(ROOT) else source
    text = report(results, shown, bench.commit(), time.time() - start)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".part")
    partial.write_text(text)
    partial.replace(out)
    print(f"wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
