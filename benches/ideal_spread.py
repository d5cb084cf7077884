#!/usr/bin/env python3
"""SQDR spread of the ideal loop over the tone bench's record, under tiny perturbations of y1."""

import argparse

import numpy as np

import spectrum

START = 16
AMPLITUDE = 0.2
REFERENCE = 0.4


def ideal_loop(cycles, amplitude=AMPLITUDE, tone=spectrum.TONE, perturbation=0.0, seed=0):
    """Ideal second-order loop from reset, returning every cycle's bit as +-1."""
    noise = perturbation * np.random.default_rng(seed).standard_normal(cycles)
    signal = amplitude * np.sin(2 * np.pi * tone * np.arange(cycles) / spectrum.FS)
    y1 = y2 = 0.0
    bits = np.empty(cycles)
    for n in range(cycles):
        level = REFERENCE if y2 >= 0 else -REFERENCE
        bits[n] = 1.0 if level > 0 else -1.0
        y2, y1 = y2 + 0.5 * (y1 - 0.5 * level), y1 + 0.25 * (signal[n] - level) + noise[n]
    return bits


def bitstream(perturbation, seed, cycles=spectrum.SAMPLES):
    """The tone bench's record of the ideal loop: its last cycles after the start-up ones."""
    return ideal_loop(START + cycles, perturbation=perturbation, seed=seed)[-cycles:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--perturbation", type=float, default=1e-7, help="rms volts added to y1 a cycle")
    arguments = parser.parse_args()

    sqdr = np.array([spectrum.measure(bitstream(arguments.perturbation, seed))["sqdr_db"]
                     for seed in range(arguments.draws)])
    print(f"draws = {arguments.draws}")
    print(f"sqdr_mean_db = {sqdr.mean():.2f}")
    print(f"sqdr_sigma_db = {sqdr.std():.2f}")
    print(f"sqdr_min_db = {sqdr.min():.2f}")
    print(f"sqdr_max_db = {sqdr.max():.2f}")


if __name__ == "__main__":
    main()
