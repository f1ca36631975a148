"""THD, gain, virtual-ground common mode and output common-mode movement of a coherently sampled transient."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

POINTS = 512
COLUMNS = ("time", "outp", "outn", "inp", "inn", "srcp", "srcn")
VIRTUAL_GROUND_TOLERANCE = 0.010


class RecordError(ValueError):
    pass


def read(path):
    """The named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no waveform file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise RecordError(f"{path} lacks the columns {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number} is not a row of numbers: {line.strip()!r}") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number} has {len(values)} values for {len(names)} columns or a non-finite one")
        rows.append(values)
    table = np.array(rows).reshape(-1, len(names))
    return {name: table[:, names.index(name)] for name in COLUMNS}


def check_record(time, cycles, frequency):
    """Refuse a record that is not 512 uniform points over exactly the given number of periods."""
    if len(time) != POINTS:
        raise RecordError(f"the record has {len(time)} points, not {POINTS}")
    steps = np.diff(time)
    step = cycles / frequency / POINTS
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise RecordError(f"the time axis is not uniform at {step:.6g} s (steps from {steps.min():.6g} to {steps.max():.6g} s)")


def spectrum(signal):
    """One-sided amplitude of each bin."""
    amplitude = np.abs(np.fft.rfft(signal)) * 2 / len(signal)
    amplitude[0] /= 2
    return amplitude


def harmonics(signal, cycles):
    """Amplitude of the fundamental and of every harmonic below half the sample rate."""
    amplitude = spectrum(signal)
    order = range(1, (len(signal) // 2 - 1) // cycles + 1)
    return np.array([amplitude[cycles * k] for k in order])


def thd_db(signal, cycles):
    """Total harmonic distortion in dB of the fundamental."""
    tones = harmonics(signal, cycles)
    if tones[0] <= 0:
        raise RecordError("the record holds no fundamental")
    distortion = np.sum(tones[1:] ** 2)
    if distortion <= 0:
        return -math.inf
    return 10 * math.log10(distortion / tones[0] ** 2)


def measure(data, cycles, frequency, ratio):
    """THD, gain and virtual-ground common mode, with the common mode the divider should give, and the output
    common mode's peak-to-peak movement over the record in mV."""
    check_record(data["time"], cycles, frequency)
    output = data["outp"] - data["outn"]
    source = data["srcp"] - data["srcn"]
    gain = harmonics(output, cycles)[0] / harmonics(source, cycles)[0]
    common = (data["outp"] + data["outn"]) / 2
    output_cm = np.mean(common)
    source_cm = np.mean((data["srcp"] + data["srcn"]) / 2)
    virtual_ground = np.mean((data["inp"] + data["inn"]) / 2)

    # The virtual grounds sit on the divider Rs (to the source) : Rf (to the output), Rf = ratio * Rs
    intended = (ratio * source_cm + output_cm) / (ratio + 1)
    return {"thd_db": thd_db(output, cycles), "gain_v": gain, "vg_cm_v": virtual_ground, "vg_intended_v": intended,
            "cm_pp_mv": 1e3 * (np.max(common) - np.min(common))}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="closed_loop.dat", help="wrdata file, taken in $SIGNOFF_DIR when relative")
    parser.add_argument("--cycles", type=int, default=7)
    parser.add_argument("--frequency", type=float, default=1e6)
    parser.add_argument("--ratio", type=float, default=2.0, help="Rf / Rs of the bench")
    options = parser.parse_args(arguments)
    data = Path(options.data)
    if not data.is_absolute():
        if "SIGNOFF_DIR" not in os.environ:
            print(f"fft.py: {data} is relative and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        data = Path(os.environ["SIGNOFF_DIR"]) / data

    try:
        figures = measure(read(data), options.cycles, options.frequency, options.ratio)
    except RecordError as error:
        print(f"fft.py: {error}", file=sys.stderr)
        return 1
    print(f"thd_db = {figures['thd_db']:.3f}")
    print(f"gain_v = {figures['gain_v']:.5f}")
    print(f"vg_cm_v = {figures['vg_cm_v']:.5f}")
    print(f"cm_pp_mv = {figures['cm_pp_mv']:.3f}")

    # Fail on a virtual ground off the divider's value, because gate leakage through Rf moves it
    offset = figures["vg_cm_v"] - figures["vg_intended_v"]
    if abs(offset) > VIRTUAL_GROUND_TOLERANCE:
        print(f"fft.py: the virtual grounds sit at {figures['vg_cm_v']:.4f} V, {offset * 1e3:+.1f} mV from the "
              f"{figures['vg_intended_v']:.4f} V of the divider", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
