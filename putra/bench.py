"""Bench decks run outside the sign-off, for the project's own one-point comparisons."""

import re
import subprocess
from pathlib import Path

from putra import ngspice

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "fc_ota.spice"
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.I)


class BenchError(RuntimeError):
    pass


def deck(text, corner="tt", temp=27, vdd=1.2, passive=None):
    """The bench with the kit's models, temperature, supply and schematic put in front of it."""
    if corner not in PASSIVES:
        raise BenchError(f"unknown corner {corner!r}")
    passive = passive or PASSIVES[corner]
    if passive not in ("typ", "bcs", "wcs"):
        raise BenchError(f"unknown passive corner {passive!r}")
    title, _, body = text.partition("\n")
    header = [title, f".lib cornerMOSlv.lib mos_{corner}", f".lib cornerRES.lib res_{passive}",
              f".lib cornerCAP.lib cap_{passive}", f".temp {temp}", f".param vdd={vdd}", ".include fc_ota.spice"]
    return "\n".join(header) + "\n" + body


def run(folder, text, corner="tt", temp=27, vdd=1.2, schematic=SCHEMATIC, passive=None):
    """Run a bench at one point in its own folder; returns the log."""
    try:
        return ngspice.run(folder, deck(text, corner, temp, vdd, passive),
                           files={"fc_ota.spice": Path(schematic).read_text()},
                           name="bench.sp")
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def commit():
    """The short hash of the checked-out commit, which the reports of one-off runs name."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode or not result.stdout.strip():
        raise BenchError("no git commit to name the run by")
    return result.stdout.strip()


def figures(log, names):
    """The named figures printed as 'name = number'; each must be printed once as a finite number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name} is not a number in {line.strip()!r}") from None
            if name in found or value != value or abs(value) == float("inf"):
                raise BenchError(f"{name} is printed twice or is not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log prints no {', '.join(missing)}")
    return found


LOOP_FIGURES = ("dc_gain_db", "ugf_mhz", "pm_deg")
GAIN_TOLERANCE_DB = 1.0
UGF_TOLERANCE = 0.10
PHASE_TOLERANCE_DEG = 3.0


def compare_loop(loop, reference):
    """Differences of the loop bench from the open-loop reference that exceed their tolerance."""
    for name in LOOP_FIGURES:
        for figures in (loop, reference):
            if not isinstance(figures.get(name), (int, float)):
                raise BenchError(f"no {name} to compare")
    if reference["ugf_mhz"] <= 0:
        raise BenchError("the reference has no unity-gain frequency")
    misses = []
    gain = loop["dc_gain_db"] - reference["dc_gain_db"]
    if abs(gain) > GAIN_TOLERANCE_DB:
        misses.append(f"gain differs by {gain:+.2f} dB")
    ugf = loop["ugf_mhz"] / reference["ugf_mhz"] - 1
    if abs(ugf) > UGF_TOLERANCE:
        misses.append(f"UGF differs by {100 * ugf:+.1f} %")
    phase = loop["pm_deg"] - reference["pm_deg"]
    if abs(phase) > PHASE_TOLERANCE_DEG:
        misses.append(f"phase margin differs by {phase:+.1f} deg")
    return misses


NOISE_RATIO = (1.0, 2.0)


def compare_noise(bench_nv, relation_nv):
    """Misses of the noise bench against the sizing's thermal relation, as a ratio window."""
    for value in (bench_nv, relation_nv):
        if not isinstance(value, (int, float)) or not value > 0:
            raise BenchError(f"noise density {value!r} is not a positive number")
    ratio = bench_nv / relation_nv
    low, high = NOISE_RATIO
    if not low <= ratio <= high:
        return [f"the bench reads {ratio:.3f} times the relation, outside {low:g} to {high:g}"]
    return []


def sense_brought_out(schematic):
    """The schematic as fc_ota_sense, with the sense node and the error pair's gate as separate ports."""
    header = ".subckt fc_ota VDD VSS INP INN OUTP OUTN VCM IBIAS"
    gates = re.findall(r"^XMN_CM_A CMA SENSE ", schematic, re.M)
    if schematic.count(header) != 1 or len(gates) != 1:
        raise BenchError("the schematic has no single fc_ota header and MN_CM_A gate on SENSE")
    text = schematic.replace(header, header.replace("fc_ota", "fc_ota_sense") + " SENSE SENSEG")
    text = text.replace("XMN_CM_A CMA SENSE ", "XMN_CM_A CMA SENSEG ")
    return text.replace(".ends fc_ota", ".ends fc_ota_sense")
