"""Tests of the model's flicker source (dsm_flicker in model/dsm_model.sv), run alone in Icarus."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FS = 5.12e6
BAND = (20.0, 20e3)

# 524,288 cycles put 10 Hz bins under the 20 Hz edge and run in about 16 s. The in-band power of
# a record this short spreads by 0.5 dB rms from seed to seed (seeds 1 to 4 read +0.56, -0.68,
# -1.02 and +0.10 dB), and the fitted slope by 0.3 dB a decade. The seed is the model's default.
CYCLES = 524288
SEED = 1
LEVEL_UV = 12.5


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("flicker") / "dsm_flicker_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "dsm_flicker_tb", "-o", str(path),
         str(ROOT / "model" / "dsm_model.sv"), str(ROOT / "tests" / "dsm_flicker_tb.sv")],
        check=True, capture_output=True, text=True)
    return path


def run(image, level_uv, cycles=CYCLES):
    out = image.parent / f"flicker_{level_uv:g}.txt"
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+level_uv={level_uv:g}", f"+cycles={cycles}", f"+seed={SEED}",
         f"+out={out}"],
        capture_output=True, text=True)
    return result, out


def density(samples):
    """One-sided density in uV^2/Hz (Hann window) and its frequencies."""
    count = len(samples)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (FS * np.dot(window, window))
    return np.arange(len(power)) * FS / count, power


@pytest.fixture(scope="module")
def spectrum(image):
    result, out = run(image, LEVEL_UV)
    assert result.returncode == 0, result.stdout + result.stderr
    samples = np.loadtxt(out)
    assert len(samples) == CYCLES
    return density(samples)


def test_in_band_power_is_the_level_given(spectrum):
    frequency, power = spectrum
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    rms = math.sqrt(power[inside].sum() * FS / CYCLES)
    assert abs(20.0 * math.log10(rms / LEVEL_UV)) < 1.0, f"{rms:.2f} uV rms in band for {LEVEL_UV} uV"


def test_density_falls_ten_db_a_decade(spectrum):
    # Bins are averaged in nine log-spaced bands and the fit is weighted by the square root of
    # each band's bin count, because the few bins of the lowest band scatter most.
    frequency, power = spectrum
    edges = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 10)
    centres, levels, weights = [], [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        centres.append(math.sqrt(low * high))
        levels.append(10.0 * math.log10(power[inside].mean()))
        weights.append(math.sqrt(inside.sum()))
    slope = np.polyfit(np.log10(centres), levels, 1, w=weights)[0]
    assert -11.5 < slope < -8.5, f"density slope {slope:.2f} dB a decade"


# A flicker figure that is zero or negative comes from a broken noise run, so the source refuses it
# rather than run without flicker.
@pytest.mark.parametrize("level_uv", [0.0, -5.0])
def test_level_not_positive_is_refused(image, level_uv):
    result, out = run(image, level_uv, cycles=16)
    assert result.returncode != 0
    assert "is not positive" in result.stdout + result.stderr
    assert out.read_text() == ""
