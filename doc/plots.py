#!/usr/bin/env python3
"""Datasheet curves from the benches' outputs (make plots)."""
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import spectrum  # noqa: E402

TCLK = 1.0 / spectrum.FS
SIZE = (6.4, 3.6)


def read_columns(path):
    rows = [line.split() for line in open(path) if line.strip()]
    if not rows:
        raise SystemExit(f"plots: {path} is empty")
    return np.array(rows, dtype=float).T


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def loop_gain(path, folder):
    frequency, magnitude, _, phase = read_columns(path)
    figure, gain_axis = plt.subplots(figsize=SIZE)
    gain_axis.semilogx(frequency, 20 * np.log10(magnitude), color="tab:blue")
    gain_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_ylabel("loop gain (dB)", color="tab:blue")
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.grid(True, which="both", linewidth=0.3)
    phase_axis = gain_axis.twinx()
    phase_axis.semilogx(frequency, phase, color="tab:red")
    phase_axis.set_ylabel("phase (deg)", color="tab:red")
    gain_axis.set_title("ota1 loop in its integration-phase network, tt")
    save(figure, folder, "ota1_loop.png")


def settling(path, folder):
    time, output, _, virtual_ground = read_columns(path)

    # cycles 19 to 22 hold the first stretched step of the bench
    window = (time > 19 * TCLK) & (time < 22 * TCLK)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(1e9 * (time[window] - 19 * TCLK), output[window], label="y1")
    axis.plot(1e9 * (time[window] - 19 * TCLK), virtual_ground[window], label="virtual ground")
    axis.set_xlabel("time from the rising clk edge of cycle 19 (ns)")
    axis.set_ylabel("V")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    axis.set_title("drawn first integrator, full reference steps, tt")
    save(figure, folder, "integrator1_settling.png")


def bits_of(path, samples):
    _, volts = spectrum.read_bits(path)
    volts = volts[-samples:]
    # the bit swings from ground to the corner's supply
    return spectrum.to_bits(volts, volts.max())


def spectra(transistor_path, model_path, model_samples, folder):
    figure, axis = plt.subplots(figsize=SIZE)
    for path, samples, label in ((model_path, model_samples, "model, noise off"),
                                 (transistor_path, spectrum.SAMPLES, "transistors")):
        bits = bits_of(path, samples)
        power = spectrum.power_spectrum(bits)
        frequency = np.arange(len(power)) * spectrum.FS / len(bits)
        figures = spectrum.measure(bits)
        axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30),
                      label=f"{label}, SQDR {figures['sqdr_db']:.1f} dB, HD2 {figures['hd2_dbc']:.1f} dBc",
                      linewidth=0.6)
    axis.axvline(spectrum.BAND, color="grey", linewidth=0.5)
    axis.set_xlim(500, spectrum.FS / 2)
    axis.set_ylim(-180, 0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower right")
    axis.set_title("-6 dBFS 2 kHz tone at tt, 5,120 cycles, Hann window")
    save(figure, folder, "spectrum_tt.png")


def level_sweep(path, folder):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    level = np.array([float(row["level_dbfs"]) for row in rows])
    sndr = np.array([float(row["sndr_db"]) for row in rows])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(level, sndr, marker="o", markersize=3)
    axis.axhline(72, color="grey", linewidth=0.5)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 20 kHz (dB)")
    axis.grid(True, linewidth=0.3)
    axis.set_title("model at tt, 2 kHz tone")
    save(figure, folder, "sndr_level.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop1", help="wrdata file of the loop1 bench")
    parser.add_argument("--settle", help="wrdata file of the settle bench")
    parser.add_argument("--tone", help="bits.txt of the tone bench")
    parser.add_argument("--model", help="bitstream of the model bench, same format")
    parser.add_argument("--model-samples", type=int, default=spectrum.SAMPLES)
    parser.add_argument("--sweep", help="CSV of the model's level sweep")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    arguments = parser.parse_args(argv)

    if arguments.loop1:
        loop_gain(arguments.loop1, arguments.out)
    if arguments.settle:
        settling(arguments.settle, arguments.out)
    if arguments.tone and arguments.model:
        spectra(arguments.tone, arguments.model, arguments.model_samples, arguments.out)
    if arguments.sweep:
        level_sweep(arguments.sweep, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
