"""Own extraction of the OTA by klayout-pex, in a virtual environment of its own."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from putra.layout.fc_ota import PROBED, TRACKING_PROBED

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "extract"
GDS = ROOT / "build" / "gds" / "fc_ota.gds"
SCHEMATIC = ROOT / "cells" / "fc_ota.spice"
CELL = "fc_ota"
KIT = "ihp-sg13g2"

# Inner nets that the top cell labels, which klayout-pex lists among the ports
LABELLED = set(PROBED) | set(TRACKING_PROBED)

# klayout-pex needs Python 3.12 or later; these are the machine image's, in the order tried
INTERPRETERS = (Path("/usr/bin/python3.13"), Path("/root/.pyenv/versions/3.12.1/bin/python"))
LEAST_VERSION = (3, 12)
KPEX_VERSION = "0.11.1"

# The 2.5D engine, capacitance alone and resistance with capacitance, with the MIM capacitors kept as devices
ENGINE = ["--pdk", "ihp-sg13g2", "--2.5D", "--blackbox", "y", "--threads", "1"]
MODES = {"c": ["--mode", "CC"], "rc": ["--mode", "RC", "--check", "n", "--reduce", "ticer"]}
NETLISTS = {"c": "{cell}_k25d_pex_netlist.spice", "rc": "{cell}_k25d_pex_netlist_reduced.spice"}
MOS = re.compile(r"\bsg13_(lv|hv)_(n|p)mos\b", re.I)


class ExtractError(RuntimeError):
    pass


def version(python):
    """The (major, minor) of an interpreter, or None when it does not run."""
    try:
        result = subprocess.run([str(python), "-c", "import sys; print(*sys.version_info[:2])"],
                                capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return None
    words = result.stdout.split()
    if result.returncode or len(words) != 2 or not all(word.isdigit() for word in words):
        return None
    return int(words[0]), int(words[1])


def interpreter(candidates=INTERPRETERS):
    """The first interpreter of Python 3.12 or later among the candidates."""
    tried = []
    for python in candidates:
        found = version(python) if Path(python).is_file() else None
        if found is not None and found >= LEAST_VERSION:
            return Path(python), found
        tried.append(f"{python} ({'missing' if found is None else '%d.%d' % found})")
    raise ExtractError(f"klayout-pex needs Python {'.'.join(map(str, LEAST_VERSION))} or later, and none of "
                       f"{', '.join(tried)} is one")


def installed(kpex):
    """True when the environment's kpex reports the pinned version."""
    if not kpex.is_file():
        return False
    result = subprocess.run([str(kpex), "--version"], capture_output=True, text=True)
    return result.returncode == 0 and result.stdout.split()[-1:] == [KPEX_VERSION]


def environment(folder, python):
    """kpex of the pinned version in folder/venv, made from python when it is missing or made from another."""
    venv = Path(folder) / "venv"
    kpex = venv / "bin" / "kpex"
    stamp = venv / "interpreter.txt"
    if not (stamp.is_file() and stamp.read_text().strip() == str(python) and installed(kpex)):
        commands = [[str(python), "-m", "venv", "--clear", str(venv)],
                    [str(venv / "bin" / "python"), "-m", "pip", "install", "--quiet", "--disable-pip-version-check",
                     "--no-input", f"klayout-pex=={KPEX_VERSION}"]]
        for command in commands:
            result = subprocess.run(command, capture_output=True, text=True)
            if result.returncode:
                raise ExtractError(f"{' '.join(command[:3])} ... failed (exit {result.returncode}):\n"
                                   f"{(result.stdout + result.stderr)[-2000:]}")
        if not installed(kpex):
            raise ExtractError(f"{kpex} does not report klayout-pex {KPEX_VERSION} after the install")
        stamp.write_text(f"{python}\n")
    return kpex


def ports(schematic, cell=CELL):
    """The port names of the cell's subcircuit in the schematic."""
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractError(f"{schematic} holds no subcircuit {cell}")


def joined(text):
    """The netlist's lines with every continuation line joined to its line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def mend(text, names, cell=CELL):
    """klayout-pex's netlist made ready to simulate in the schematic's place.

    Every MOS line gets pre_layout=0, without which the kit's model adds its own junction estimate to
    the extracted one, and the subcircuit takes the schematic's ports in their order, which leaves
    the inner nets that the top cell labels inside it.
    """
    lines = joined(text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1 or len(lines[heads[0]].split()) < 2 or lines[heads[0]].split()[1] != cell:
        raise ExtractError(f"the extracted netlist holds {len(heads)} subcircuits, not the one {cell}")
    extracted = lines[heads[0]].split()[2:]
    missing = [name for name in names if name not in extracted]
    extra = [name for name in extracted if name not in names]
    if missing or not set(extra) <= LABELLED:
        raise ExtractError(f"the extracted {cell} has ports {' '.join(extracted)}, not the schematic's "
                           f"{' '.join(names)} with labelled inner nets at most")
    lines[heads[0]] = f".SUBCKT {cell} {' '.join(names)}"
    count = 0
    for index, line in enumerate(lines):
        if line[:1].upper() == "X" and MOS.search(line):
            if "pre_layout" in line.lower():
                raise ExtractError(f"MOS line {line.split()[0]} already sets pre_layout")
            lines[index] = line + " pre_layout=0"
            count += 1
    if count == 0:
        raise ExtractError(f"the extracted {cell} holds no MOS device")
    return "\n".join(lines) + "\n"


def write(path, text):
    """Write through a temporary file, so that no half-written netlist is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    os.replace(temporary, path)


def extract(kpex, mode, gds, schematic, folder):
    """One klayout-pex run into folder/mode; returns the mended netlist's path."""
    if mode not in MODES:
        raise ExtractError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    run = Path(folder) / mode
    target = Path(folder) / f"{CELL}_{mode}.spice"
    if target.exists():
        target.unlink()
    command = [str(kpex), "extract", *ENGINE, *MODES[mode], "--gds", str(gds), "--schematic", str(schematic),
               "--cell", CELL, "--out-dir", str(run)]
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    (Path(folder) / f"{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise ExtractError(f"klayout-pex ({mode}) exited with {result.returncode}; see {folder}/{mode}.log")
    found = sorted(run.glob(f"{CELL}__{CELL}/" + NETLISTS[mode].format(cell=CELL)))
    if len(found) != 1 or found[0].stat().st_size == 0:
        raise ExtractError(f"klayout-pex ({mode}) wrote no netlist under {run}")
    write(target, mend(found[0].read_text(), ports(schematic)))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m putra.extract", description=__doc__)
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--mode", action="append", choices=sorted(MODES),
                        help="a mode to run; both when none is given")
    options = parser.parse_args(argv)
    for path in (Path(options.gds), Path(options.schematic)):
        if not path.is_file():
            raise ExtractError(f"no input {path}; make layout draws the OTA")
    python, found = interpreter()
    print(f"klayout-pex {KPEX_VERSION} runs on {python} (Python {found[0]}.{found[1]})", flush=True)
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    kpex = environment(folder, python)

    # Run both modes side by side, one thread each
    modes = options.mode or list(MODES)
    with ThreadPoolExecutor(len(modes)) as pool:
        futures = {mode: pool.submit(extract, kpex, mode, options.gds, options.schematic, folder) for mode in modes}
        for mode, future in futures.items():
            print(f"wrote {future.result()}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        sys.exit(2)
