"""Own extraction against signoff's, net by net and on the loop bench."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from putra import bench, coupling, extract
from putra.kit import kit
from putra.parasitics import ParasiticError, base, number

ROOT = Path(__file__).resolve().parents[1]
MAGIC = ROOT / "build" / "extracted" / "fc_ota.spice"
OWN = ROOT / "build" / "extract" / "fc_ota_rc.spice"
LVSDB = ROOT / "build" / "extract" / "rc" / "fc_ota__fc_ota" / "fc_ota.lvsdb.gz"
REPORT = ROOT / "doc" / "extraction.md"
PENDING = "putra:extract:"
GROUND = "VSS"
PAIRS = (("OUTP", "OUTN"), ("FP", "FN"), ("GP", "GN"), ("INP", "INN"))
LOOP_POINTS = (("ss", 85, 1.08), ("ff", 85, 1.32))
LINES = "metal2_lines"
MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice cthresh 0
extract all
ext2spice -o {cell}.spice
quit -noprompt
"""

# Tolerances of the plan: between the tools, and of each tool against the hand value
TOOL_LIMIT = 0.20
HAND_LIMIT = 0.20
HAND_FLOOR_FF = 0.5


class CompareError(ValueError):
    pass


def capacitors(text, what):
    """Capacitance in fF between each two nets of a netlist, keyed by the sorted pair; a net's own pieces are left out."""
    between = {}
    for number_of_line, line in enumerate(extract.joined(text), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise CompareError(f"{what}:{number_of_line}: a capacitor needs two nodes and a value: {line.strip()!r}")
        try:
            value = number(words[3], f"{what}:{number_of_line}") * 1e15
        except ParasiticError as error:
            raise CompareError(str(error)) from None
        first, second = base(words[1]), base(words[2])
        if first != second:
            key = tuple(sorted((first, second)))
            between[key] = between.get(key, 0.0) + value
    if not between:
        raise CompareError(f"{what} holds no capacitor between two nets")
    return between


def net_figures(between, net, partner):
    """Total, to ground and to the partner of one net, in fF."""
    if not any(net in key for key in between):
        raise CompareError(f"net {net} is not in the extraction")
    total = sum(value for key, value in between.items() if net in key)
    return {"total": total, "ground": between.get(tuple(sorted((net, GROUND))), 0.0),
            "partner": between.get(tuple(sorted((net, partner))), 0.0)}


def mismatch(first, second):
    """Relative difference of two values against the greater."""
    largest = max(abs(first), abs(second))
    return abs(first - second) / largest if largest > 0 else 0.0


def tool_rows(magic, own, pairs=PAIRS):
    """Each pair net's total and ground capacitance from both tools, their ratio, and each tool's pair mismatch."""
    rows = []
    for pair in pairs:
        figures = {tool: {net: net_figures(between, net, partner) for net, partner in (pair, pair[::-1])}
                   for tool, between in (("magic", magic), ("own", own))}
        for net in pair:
            for kind in ("total", "ground"):
                first, second = figures["magic"][net][kind], figures["own"][net][kind]
                if first <= 0:
                    raise CompareError(f"Magic gives {net} no {kind} capacitance to compare")
                ratio = second / first
                balance = [mismatch(*(figures[tool][name][kind] for name in pair)) for tool in ("magic", "own")]
                rows.append({"net": net, "kind": kind, "magic": first, "own": second, "ratio": ratio,
                             "holds": abs(ratio - 1) <= TOOL_LIMIT and max(balance) <= TOOL_LIMIT,
                             "magic_mismatch": balance[0], "own_mismatch": balance[1]})
    return rows


def hand_rows(magic, own, hands, pairs=PAIRS):
    """Partner coupling of each tool against the hand value, within 20 % or 0.5 fF, whichever is larger."""
    rows = []
    for first, second in pairs:
        if (first, second) not in hands:
            raise CompareError(f"no hand value for {first} and {second}")
        hand = hands[(first, second)]
        allowed = max(HAND_LIMIT * hand, HAND_FLOOR_FF)
        for tool, between in (("magic", magic), ("own", own)):
            value = between.get(tuple(sorted((first, second))), 0.0)
            rows.append({"pair": f"{first}, {second}", "tool": tool, "value": value, "hand": hand,
                         "allowed": allowed, "holds": abs(value - hand) <= allowed})
    return rows


def line_coupling(text, first, second, what):
    """Capacitance in fF between two nets of a small extracted netlist."""
    found = capacitors(text, what).get(tuple(sorted((first.upper(), second.upper()))))
    if found is None:
        raise CompareError(f"{what} holds no capacitor between {first} and {second}")
    return found


def line_case(kpex, folder):
    """Two parallel Metal2 lines drawn by the test case, extracted by klayout-pex and by Magic; fF between them."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    gds = folder / f"{LINES}.gds"
    drawn = subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / f"{LINES}.py"), str(gds)],
                           capture_output=True, text=True)
    if drawn.returncode or not gds.is_file():
        raise CompareError(f"the case {LINES} was not drawn:\n{drawn.stdout + drawn.stderr}")

    # Extract with klayout-pex as make extract does, capacitance only
    command = [str(kpex), "extract", *extract.ENGINE, *extract.MODES["c"], "--gds", str(gds), "--cell", LINES,
               "--out-dir", str(folder / "kpex")]
    run = subprocess.run(command, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    (folder / "kpex.log").write_text(run.stdout + run.stderr)
    netlist = folder / "kpex" / f"{LINES}__{LINES}" / f"{LINES}_k25d_pex_netlist.spice"
    if run.returncode or not netlist.is_file():
        raise CompareError(f"klayout-pex failed on {LINES} (exit {run.returncode}); see {folder}/kpex.log")
    own = line_coupling(netlist.read_text(), "A", "B", str(netlist))

    # Extract with Magic, every coupling kept
    (folder / "magic.tcl").write_text(MAGIC_SCRIPT.format(gds=gds, cell=LINES))
    rcfile = kit(extract.KIT).root / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "magic.tcl"], cwd=folder,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "magic.log").write_text(run.stdout + run.stderr)
    netlist = folder / f"{LINES}.spice"
    if run.returncode or not netlist.is_file():
        raise CompareError(f"Magic failed on {LINES} (exit {run.returncode}); see {folder}/magic.log")
    magic = line_coupling(netlist.read_text(), "A", "B", str(netlist))
    return {"magic": magic, "own": own}


def loop_runs(netlists, folder, points=LOOP_POINTS):
    """The loop bench on each netlist at each point, one ngspice thread each."""
    deck = (ROOT / "benches" / "loop.sp").read_text()
    jobs = [(tool, point) for tool in netlists for point in points]

    def run(job):
        tool, (corner, temp, vdd) = job
        log = bench.run(Path(folder) / f"{tool}_{corner}_{temp}_{vdd}", deck, corner, temp, vdd,
                        schematic=netlists[tool])
        return job, bench.figures(log, bench.LOOP_FIGURES)

    with ThreadPoolExecutor(len(jobs)) as pool:
        return dict(pool.map(run, jobs))


def loop_rows(found, points=LOOP_POINTS):
    rows = []
    for point in points:
        magic, own = found[("magic", point)], found[("own", point)]
        rows.append({"point": point, "magic": magic, "own": own, "misses": bench.compare_loop(own, magic)})
    return rows


def listed(pending):
    """Rows of the pending list that belong to this comparison, as key and reason."""
    path = Path(pending)
    if not path.is_file():
        raise CompareError(f"no pending list {path}")
    keys = {}
    for line in path.read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].startswith(PENDING):
            keys[words[0]] = words[1].strip() if len(words) > 1 else ""
    return keys


def keys_of_misses(tools, hands, loops):
    """The pending key of each row outside its tolerance."""
    keys = [f"{PENDING}{row['net']}_{row['kind']}" for row in tools if not row["holds"]]
    for row in hands:
        key = f"{PENDING}{row['pair'].replace(', ', '_')}_coupling"
        if not row["holds"] and key not in keys:
            keys.append(key)
    keys += [f"{PENDING}loop_{row['point'][0]}" for row in loops if row["misses"]]
    return keys


def unlisted(misses, keys):
    """Misses that the pending list lacks, and its rows under which nothing misses."""
    return sorted(set(misses) - set(keys)), sorted(set(keys) - set(misses))


def label(point):
    corner, temp, vdd = point
    return f"{corner} {temp} C {vdd:.2f} V"


def magic_sidewall(tech, layer):
    """Magic's nominal sidewall coupling of a metal, as aF/um times um and the offset added to the spacing."""
    path = Path(tech)
    if not path.is_file():
        raise CompareError(f"no Magic extraction rules {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "defaultsidewall" and words[2] == layer:
            try:
                return float(words[3]), float(words[4])
            except ValueError:
                raise CompareError(f"{path}: the sidewall rule of {layer} is not numeric: {line.strip()!r}") from None
    raise CompareError(f"{path} has no sidewall rule for {layer}")


def line_section(lines, hand, sidewall):
    """The page's section on the two Metal2 lines, hand against both tools."""
    rows = [("Sakurai and Tamaru, by hand", hand["sakurai"]), ("parallel-plate sidewall, by hand", hand["plate"]),
            ("Magic", lines["magic"]), ("klayout-pex", lines["own"])]
    text = ["## Two Metal2 lines by hand", "",
            f"The test case `tests/cases/{LINES}.py` draws two {hand['layer']} lines {hand['length']:g} um long and "
            f"{hand['width']:g} um wide, {hand['spacing']:g} um apart. The kit's ITF gives {hand['layer']} "
            f"{hand['thickness']:g} um thick, its bottom {hand['height']:.2f} um above the substrate, in oxide of ER "
            f"{hand['er']:g}. Both tools extract the same GDS, klayout-pex as `make extract` runs it and Magic "
            "with every coupling kept.", "",
            "| figure | fF between the lines | against Sakurai and Tamaru |", "|---|---|---|"]
    for name, value in rows:
        text.append(f"| {name} | {value:.2f} | {value / hand['sakurai']:.2f} |")
    if hand["outside"]:
        text += ["", f"The case lies outside the range that Sakurai and Tamaru fitted ({', '.join(hand['outside'])}"
                 "), so the formula is an estimate there."]
    coefficient, offset = sidewall
    per_um = coefficient / (hand["spacing"] + offset) / 1000
    text += ["", f"Magic's nominal extraction rules give {hand['layer']} a sidewall coupling of {coefficient:g} aF/um "
             f"divided by the spacing plus {offset:g} um, {per_um:.3f} fF/um at {hand['spacing']:g} um or "
             f"{per_um * hand['length']:.1f} fF over the run. That rule falls as one over the spacing, and at the "
             "least spacing it reads about twice the hand value."]
    return text + [""]


def miss_section(misses, keys):
    """Each row outside its tolerance with the reason that the pending list gives."""
    if not misses:
        return ["## Misses", "", "No row lies outside its tolerance.", ""]
    text = ["## Misses", "", "Each row outside its tolerance stands in `signoff/pending` with its cause.", "",
            "| pending row | cause |", "|---|---|"]
    for key in misses:
        text.append(f"| `{key}` | {keys.get(key) or 'not listed'} |")
    return text + [""]


def page(tools, hands, loops, details, case, commit, seconds):
    lines = ["# Own extraction against signoff's", "",
             f"Generated by `python3 -m putra.pex_compare` on commit {commit}; do not edit. It compares the RC "
             "netlist that klayout-pex 0.11.1 extracts (`make extract`, 2.5D engine) with the RC netlist that "
             "Magic extracts for the sign-off (`signoff extract signoff/fc_ota.toml fc_ota`), both of the same "
             "`build/gds/fc_ota.gds`.", "",
             "## Pair nets", "",
             "A net's total is its wiring capacitance to every other net, and its ground capacitance the part of "
             f"it to VSS, which holds the substrate. The two tools must agree within {100 * TOOL_LIMIT:.0f} %, and "
             f"the two nets of each pair within {100 * TOOL_LIMIT:.0f} % in each tool; the layout budget holds the "
             "pair mismatch of the load to 2 %, on the page on extracted capacitance.", "",
             "| net | capacitance | Magic fF | klayout-pex fF | ratio | pair mismatch, Magic | "
             "pair mismatch, klayout-pex | within 20 % |", "|---|---|---|---|---|---|---|---|"]
    for row in tools:
        lines.append(f"| {row['net']} | {row['kind']} | {row['magic']:.2f} | {row['own']:.2f} | {row['ratio']:.3f} | "
                     f"{100 * row['magic_mismatch']:.1f} % | {100 * row['own_mismatch']:.1f} % | "
                     f"{'yes' if row['holds'] else 'no'} |")
    lines += ["", "## Partner coupling", "",
              "Partner coupling is held against a hand value from the kit's ITF at the spacing and run length "
              "drawn (`putra.coupling`), within 20 % or 0.5 fF, whichever is larger, for each tool.", "",
              "| pair | tool | coupling fF | hand fF | allowed fF | holds |", "|---|---|---|---|---|---|"]
    for row in hands:
        tool = "Magic" if row["tool"] == "magic" else "klayout-pex"
        lines.append(f"| {row['pair']} | {tool} | {row['value']:.2f} | {row['hand']:.2f} | {row['allowed']:.2f} | "
                     f"{'yes' if row['holds'] else 'no'} |")
    lines += [""] + details + [""] + line_section(*case) + ["## Loop bench", "",
              "The loop bench (`benches/loop.sp`) runs on both netlists. Gain must agree within 1 dB, UGF within "
              "10 % and phase margin within 3 degrees.", "",
              "| point | netlist | gain dB | UGF MHz | PM deg | misses |", "|---|---|---|---|---|---|"]
    for row in loops:
        for tool in ("magic", "own"):
            figures = row[tool]
            misses = ", ".join(row["misses"]) or "none" if tool == "own" else ""
            lines.append(f"| {label(row['point'])} | {'Magic' if tool == 'magic' else 'klayout-pex'} | "
                         f"{figures['dc_gain_db']:.2f} | {figures['ugf_mhz']:.1f} | {figures['pm_deg']:.2f} | "
                         f"{misses} |")
    lines += ["", f"The {2 * len(loops)} loop runs took {seconds:.0f} s of wall time, one ngspice thread each.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m putra.pex_compare", description=__doc__)
    parser.add_argument("--magic", default=str(MAGIC))
    parser.add_argument("--own", default=str(OWN))
    parser.add_argument("--lvsdb", default=str(LVSDB))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--kpex", default=str(extract.FOLDER / "venv" / "bin" / "kpex"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "pex_compare"))
    options = parser.parse_args(argv)
    for path in (options.magic, options.own, options.lvsdb, options.kpex):
        if not Path(path).is_file():
            raise CompareError(f"no input {path}; make extract and make drops write them")
    keys = listed(options.pending)

    # Compare the pair nets and their partner coupling
    print(f"reading {options.magic} and {options.own}", flush=True)
    magic = capacitors(Path(options.magic).read_text(), options.magic)
    own = capacitors(Path(options.own).read_text(), options.own)
    tools = tool_rows(magic, own)
    hands, details = coupling.pair_values(options.lvsdb, PAIRS)
    partners = hand_rows(magic, own, hands)

    # Extract the two Metal2 lines with both tools
    print(f"extracting the case {LINES} with both tools", flush=True)
    tech = kit(extract.KIT).root / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    case = (line_case(options.kpex, Path(options.folder) / LINES), coupling.case(),
            magic_sidewall(tech, coupling.CASE["layer"].lower()))

    # Run the loop bench on both netlists
    print("running the loop bench on both netlists", flush=True)
    start = time.time()
    loops = loop_rows(loop_runs({"magic": options.magic, "own": options.own}, options.folder))
    seconds = time.time() - start

    misses = keys_of_misses(tools, partners, loops)
    text = page(tools, partners, loops, details, case, bench.commit(), seconds) + "\n" + \
        "\n".join(miss_section(misses, keys))
    report = Path(options.report)
    extract.write(report, text)

    # Judge the misses against the pending list
    new, stale = unlisted(misses, keys)
    print(f"wrote {report}; {len(misses)} rows outside their tolerance, all listed in {options.pending}"
          if not new else f"wrote {report}; {len(misses)} rows outside their tolerance", flush=True)
    for key in misses:
        print(f"  {'listed' if key in keys else 'NOT LISTED'} {key}")
    for key in stale:
        print(f"  {key} is listed but nothing misses under it")
    return 1 if new or stale else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CompareError, coupling.CouplingError, bench.BenchError) as error:
        print(f"pex_compare: {error}", file=sys.stderr)
        sys.exit(2)
