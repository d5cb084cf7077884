"""Tests of the ideal-loop spread script (benches/ideal_spread.py)."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ideal_spread  # noqa: E402
import spectrum  # noqa: E402


def test_unperturbed_loop_ignores_the_seed():
    assert np.array_equal(ideal_spread.bitstream(0.0, 1), ideal_spread.bitstream(0.0, 2))


def test_tiny_perturbation_changes_the_bits_but_not_the_class_of_sqdr():
    quiet = ideal_spread.bitstream(0.0, 0)
    perturbed = ideal_spread.bitstream(1e-7, 0)
    assert not np.array_equal(quiet, perturbed)
    for bits in (quiet, perturbed):
        assert 78.0 < spectrum.measure(bits)["sqdr_db"] < 92.0


def test_bitstream_carries_the_tone_at_minus_six_dbfs():
    level = spectrum.measure(ideal_spread.bitstream(0.0, 0))["tone_dbfs"]
    assert abs(level + 6.02) < 0.1
