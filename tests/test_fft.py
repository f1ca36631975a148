"""THD post script of the closed-loop bench."""

import importlib.util
import math
import re

import numpy as np
import pytest

from conftest import ROOT
from putra import bench

SPEC = importlib.util.spec_from_file_location("fft", ROOT / "benches" / "fft.py")
fft = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fft)

CYCLES = 7
FREQUENCY = 1e6


def record(tmp_path, harmonics=(), points=512, output_cm=0.6, source_cm=-0.0775, virtual_ground=None, jitter=0.0,
           name="wave.dat", cm_ripple=0.0):
    """A coherently sampled gain-2 record written as ngspice's wrdata would; harmonics are (order, dB)."""
    time = 1e-6 + np.arange(points) * CYCLES / FREQUENCY / 512
    if jitter:
        time[points // 2] += jitter * CYCLES / FREQUENCY / 512
    phase = 2 * np.pi * FREQUENCY * time
    output = 0.3 * np.sin(phase)
    for order, level in harmonics:
        output += 0.3 * 10 ** (level / 20) * np.sin(order * phase)
    source = 0.15 * np.sin(phase)
    if virtual_ground is None:
        virtual_ground = (2 * source_cm + output_cm) / 3
    common = output_cm + cm_ripple * np.sin(2 * phase)
    columns = {"time": time, "outp": common + output / 2, "outn": common - output / 2,
               "inp": virtual_ground + 0 * time, "inn": virtual_ground + 0 * time,
               "srcp": source_cm + source / 2, "srcn": source_cm - source / 2}
    path = tmp_path / name
    lines = [" ".join(columns)] + [" ".join(f"{columns[key][row]:.12e}" for key in columns) for row in range(points)]
    path.write_text("\n".join(lines) + "\n")
    return path


def measured(path):
    return fft.measure(fft.read(path), CYCLES, FREQUENCY, 2.0)


def test_pure_tone_has_no_distortion(tmp_path):
    figures = measured(record(tmp_path))
    print(f"pure tone: THD {figures['thd_db']:.1f} dB, gain {figures['gain_v']:.6f}")
    assert figures["thd_db"] < -200
    assert figures["gain_v"] == pytest.approx(2.0, rel=1e-9)


def test_third_harmonic_reads_back(tmp_path):
    figures = measured(record(tmp_path, harmonics=[(3, -40.0)]))
    print(f"third harmonic at -40 dB reads {figures['thd_db']:.4f} dB")
    assert abs(figures["thd_db"] + 40.0) < 0.1


@pytest.mark.parametrize("levels", [((2, -50.0), (3, -60.0)), ((2, -60.0), (3, -50.0))])
def test_two_harmonics_add_in_power_in_either_order(tmp_path, levels):
    expected = 10 * math.log10(1e-5 + 1e-6)
    figures = measured(record(tmp_path, harmonics=levels))
    tones = fft.harmonics(fft.read(tmp_path / "wave.dat")["outp"] * 2 - 1.2, CYCLES)
    print(f"harmonics {levels}: THD {figures['thd_db']:.4f} dB, hand value {expected:.4f} dB")
    assert figures["thd_db"] == pytest.approx(expected, abs=0.01)
    for order, level in levels:
        assert 20 * math.log10(tones[order - 1] / tones[0]) == pytest.approx(level, abs=0.01)


def test_gain_and_divider_against_hand_values(tmp_path):
    figures = measured(record(tmp_path, output_cm=0.62, source_cm=-0.08))
    hand = (2 * -0.08 + 0.62) / 3
    print(f"gain {figures['gain_v']:.6f}, divider {figures['vg_intended_v']:.6f} V "
          f"against {hand:.6f} V from the divider formula")
    assert figures["gain_v"] == pytest.approx(2.0, rel=1e-9)
    assert figures["vg_intended_v"] == pytest.approx(hand, abs=1e-9)
    assert figures["vg_cm_v"] == pytest.approx(hand, abs=1e-9)


@pytest.mark.parametrize("ripple", [0.004, -0.004, 0.0])
def test_output_common_mode_movement_is_its_peak_to_peak(tmp_path, ripple):
    # The common mode swings at twice the signal frequency, as an even-order error of the two outputs would
    figures = measured(record(tmp_path, cm_ripple=ripple))
    hand = 2e3 * abs(ripple)
    print(f"common-mode ripple of {1e3 * ripple:+.1f} mV amplitude: {figures['cm_pp_mv']:.4f} mV peak to peak, "
          f"hand value {hand:.4f} mV")
    assert figures["cm_pp_mv"] == pytest.approx(hand, abs=0.01)
    assert figures["thd_db"] < -200


@pytest.mark.parametrize("offset, code", [(0.0099, 0), (0.0101, 1), (-0.0099, 0), (-0.0101, 1)])
def test_virtual_ground_limit(tmp_path, capsys, offset, code):
    intended = (2 * -0.0775 + 0.6) / 3
    path = record(tmp_path, virtual_ground=intended + offset)
    result = fft.main(["--data", str(path)])
    printed = capsys.readouterr()
    print(f"virtual ground {1e3 * offset:+.1f} mV off: exit {result}")
    assert result == code
    assert "thd_db = " in printed.out
    assert ("from the" in printed.err) == bool(code)


@pytest.mark.parametrize("points", [511, 513])
def test_record_of_another_length_fails(tmp_path, points):
    with pytest.raises(fft.RecordError, match=f"{points} points"):
        measured(record(tmp_path, points=points))


@pytest.mark.parametrize("jitter, uniform", [(0.0009, True), (0.0011, False), (0.3, False)])
def test_non_uniform_time_axis_fails(tmp_path, jitter, uniform):
    path = record(tmp_path, jitter=jitter)
    print(f"one point moved by {jitter} of a step")
    if uniform:
        measured(path)
    else:
        with pytest.raises(fft.RecordError, match="not uniform"):
            measured(path)


def test_missing_file_fails(tmp_path, capsys):
    assert fft.main(["--data", str(tmp_path / "absent.dat")]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fft.RecordError, match=":101 is not a row of numbers"):
        measured(path)


def test_missing_column_fails(tmp_path):
    path = record(tmp_path)
    path.write_text(path.read_text().replace("srcn", "other", 1))
    with pytest.raises(fft.RecordError, match="lacks the columns srcn"):
        measured(path)


def test_relative_data_needs_the_run_folder(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fft.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    record(tmp_path, name="large_swing.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fft.main(["--data", "large_swing.dat"]) == 0
    assert "thd_db = " in capsys.readouterr().out


def test_thd_agrees_with_ngspice_fourier(tmp_path):
    """The closed-loop bench at ss, 85 C, 1.08 V, its most distorted point, read by fft.py and by fourier."""
    text = (ROOT / "benches" / "closed_loop.sp").read_text()
    text = text.replace(".endc", "let vdiff = v(outp) - v(outn)\nfourier 1e6 vdiff\n.endc")
    log = bench.run(tmp_path / "run", text, "ss", 85, 1.08)
    found = re.search(r"THD:\s*([0-9.eE+-]+)\s*%", log)
    assert found, "ngspice printed no THD"
    fourier_db = 20 * math.log10(float(found.group(1)) / 100)
    figures = measured(tmp_path / "run" / "closed_loop.dat")
    print(f"fft.py {figures['thd_db']:.2f} dB, ngspice fourier {fourier_db:.2f} dB")
    assert abs(figures["thd_db"] - fourier_db) < 1.0
    assert figures["thd_db"] < -40
