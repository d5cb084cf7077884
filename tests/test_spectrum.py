"""Tests of the bitstream spectrum script (benches/spectrum.py)."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ideal_spread  # noqa: E402
import spectrum  # noqa: E402

FS = 5.12e6
N = 5120


def sine(amplitude, bin_index, count=N, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(count) / count + phase)


def modulator(cycles, amplitude=0.2, tone=2e3):
    """Ideal second-order loop from reset, returning the bits as +-1."""
    return ideal_spread.ideal_loop(cycles, amplitude, tone)


def write_bits(path, bits, vdd=1.8, extra_column=False):
    rows = []
    for n, bit in enumerate(bits):
        time = n / FS + 150e-9
        volts = vdd if bit > 0 else 0.0
        row = f" {time:.8e}  {volts:.8e}"
        if extra_column:
            row += f"  {time:.8e}  {0.9:.8e}"
        rows.append(row)
    path.write_text("\n".join(rows) + "\n\n")
    return path


def run_main(capsys, *arguments):
    status = spectrum.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture(autouse=True)
def clean_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


# Known answers

def test_sqdr_of_tone_with_distortion():
    # Coherent lobes hold A^2/2, a third of it in the centre bin and a twelfth in each side bin.
    # The second harmonic shares bin 3 with the tone, the bin-20 interferer loses its bin 21 to the
    # band edge, and the bin-23 and bin-40 ones are out of band.
    tone = 0.5
    harmonic = 2e-3
    inside = {15: 1e-3, 20: 3e-3}
    outside = {23: 5e-3, 40: 5e-3}
    signal = sine(tone, 2, phase=0.7) + sine(harmonic, 4, phase=2.0) + 0.1
    for index, (bin_index, amplitude) in enumerate({**inside, **outside}.items()):
        signal += sine(amplitude, bin_index, phase=0.3 * index)

    noise = harmonic ** 2 / 2 + inside[15] ** 2 / 2 + inside[20] ** 2 * (1 / 3 + 1 / 12)
    expected = 10 * math.log10(tone ** 2 / 2 / noise)

    figures = spectrum.measure(signal)
    assert figures["sqdr_db"] == pytest.approx(expected, abs=0.02)
    assert figures["hd2_dbc"] == pytest.approx(20 * math.log10(harmonic / tone), abs=0.02)
    assert figures["tone_dbfs"] == pytest.approx(20 * math.log10(tone), abs=0.01)
    assert figures["samples"] == N


def test_sqdr_of_tone_in_white_noise():
    # Ten times the record, so the noise estimate over about 24,000 bins is good to a few hundredths of a dB
    count = 10 * N
    sigma = 1e-3
    band = 2.4e6
    generator = np.random.default_rng(7)
    signal = sine(0.5, 20, count) + generator.normal(0.0, sigma, count)

    noise_bins = math.floor(band * count / FS) - 1 - 3
    expected = 10 * math.log10(0.5 ** 2 / 2 / (noise_bins * 2 * sigma ** 2 / count))

    figures = spectrum.measure(signal, band=band)
    assert figures["sqdr_db"] == pytest.approx(expected, abs=0.1)


def test_ideal_modulator():
    figures = spectrum.measure(modulator(N))
    print(f"ideal modulator: sqdr_db = {figures['sqdr_db']:.2f}")
    assert 75 < figures["sqdr_db"] < 95
    assert figures["tone_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.1)
    assert figures["hd2_dbc"] < -100


@pytest.mark.parametrize("phase", [0.0, 1.1, 2.5])
@pytest.mark.parametrize("tone_bin", [2, 3])
def test_second_harmonic(tone_bin, phase):
    # At bin 2 the lobes share bin 3, at bin 3 they don't
    level = -60.0
    signal = sine(0.5, tone_bin) + sine(0.5 * 10 ** (level / 20), 2 * tone_bin, phase=phase)

    figures = spectrum.measure(signal, tone=tone_bin * 1e3)
    assert figures["hd2_dbc"] == pytest.approx(level, abs=0.2)
    assert figures["sqdr_db"] == pytest.approx(-level, abs=0.2)


@pytest.mark.parametrize("levels", [(0.5, 0.1), (0.1, 0.5)])
def test_tone_bin_is_set_by_frequency(levels):
    measured, other = levels
    signal = sine(measured, 2) + sine(other, 7)

    figures = spectrum.measure(signal)
    assert figures["tone_dbfs"] == pytest.approx(20 * math.log10(measured), abs=0.01)
    assert figures["sqdr_db"] == pytest.approx(20 * math.log10(measured / other), abs=0.01)


# Bits from files

def test_post_script_run(tmp_path):
    write_bits(tmp_path / "bits.txt", np.concatenate([np.ones(100), modulator(N)]), extra_column=True)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}

    result = subprocess.run([sys.executable, "benches/spectrum.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["sqdr_db", "hd2_dbc", "tone_dbfs", "samples"]
    assert figures["sqdr_db"] == pytest.approx(spectrum.measure(modulator(N))["sqdr_db"], abs=1e-3)
    assert figures["samples"] == N


def test_inverted_polarity(tmp_path, capsys):
    bits = modulator(N)
    status, direct, _ = run_main(capsys, "--file", write_bits(tmp_path / "direct.txt", bits))
    assert status == 0
    status, inverted, _ = run_main(capsys, "--file", write_bits(tmp_path / "inverted.txt", -bits))
    assert status == 0
    assert figures_of(direct) == figures_of(inverted)

    assert np.array_equal(spectrum.to_bits(np.where(bits > 0, 1.8, 0.0), 1.8), bits)


def test_supply_from_environment(tmp_path, capsys, monkeypatch):
    path = write_bits(tmp_path / "bits.txt", modulator(N), vdd=1.0)
    status, out, _ = run_main(capsys, "--file", path, "--vdd", "1.0")
    assert status == 0 and "sqdr_db = " in out

    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status, out, err = run_main(capsys, "--file", path, "--vdd", "1.0")
    assert status == 2 and out == ""
    assert "not two-level" in err


# Refused records

def garbled(path):
    lines = write_bits(path, modulator(N)).read_text().splitlines()
    lines[10] = " 2.0e-06  1.8 x"
    path.write_text("\n".join(lines) + "\n")
    return path


def with_nan(path):
    lines = write_bits(path, modulator(N)).read_text().splitlines()
    lines[-20] = lines[-20].split()[0] + "  nan"
    path.write_text("\n".join(lines) + "\n")
    return path


def mid_level(path):
    lines = write_bits(path, modulator(N)).read_text().splitlines()
    lines[-100] = lines[-100].split()[0] + "  0.9"
    path.write_text("\n".join(lines) + "\n")
    return path


def every_timestep(path):
    write_bits(path, modulator(N))
    levels = path.read_text().split()[1::2]
    times = np.arange(len(levels)) * 1e-9
    path.write_text("\n".join(f"{time:.8e} {volts}" for time, volts in zip(times, levels)) + "\n")
    return path


@pytest.mark.parametrize("make, arguments, message", [
    (lambda path: path, [], "not found"),
    (lambda path: (path.write_text(""), path)[1], [], "is empty"),
    (lambda path: (path.write_text("\n\n"), path)[1], [], "is empty"),
    (garbled, [], "not numeric"),
    (with_nan, [], "non-finite"),
    (lambda path: write_bits(path, modulator(N)), ["--tone", "2100"], "not coherent"),
    (mid_level, [], "not two-level"),
    (lambda path: write_bits(path, modulator(N - 1)), [], "too few samples"),
    (every_timestep, [], "not one clock cycle apart"),
    (lambda path: write_bits(path, modulator(N)), ["--tone", "1000"], "tone bin 1"),
    (lambda path: write_bits(path, np.ones(N)), [], "a power is zero"),
])
def test_refused_records(tmp_path, capsys, make, arguments, message):
    path = make(tmp_path / "bits.txt")
    status, out, err = run_main(capsys, "--file", path, *arguments)
    assert status == 2
    assert out == ""
    assert message in err
    assert err.count("\n") == 1


def test_refused_without_run_folder(capsys):
    status, out, err = run_main(capsys)
    assert status == 2 and out == ""
    assert "SIGNOFF_DIR" in err


def test_refused_record_exit_status(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "benches/spectrum.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "bits.txt not found" in result.stderr
