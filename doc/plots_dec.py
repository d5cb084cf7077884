#!/usr/bin/env python3
"""Datasheet curves of dsm_dec from its bench's run folder (response.txt, spectrum.txt)."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "dec"))
import decimation  # noqa: E402
from plots import save  # noqa: E402

SIZE = (6.4, 3.6)


def read_columns(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plots_dec: can't read {path} ({error})")
    if table.shape[0] < 2 or table.shape[1] != count:
        raise SystemExit(f"plots_dec: {path} holds {table.shape[1]} columns of {table.shape[0]} rows, expected {count}")
    return table.T


def response(path, folder):
    frequency, gain = read_columns(path, 2)
    figure, (whole, passband) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 2]})

    for low, high in decimation.alias_bands():
        whole.axvspan(low / 1e3, high / 1e3, color="tab:orange", alpha=0.15, linewidth=0)
    whole.plot(frequency / 1e3, gain, linewidth=0.6)
    whole.axhline(-80, color="tab:red", linewidth=0.6)
    whole.set_xscale("log")
    whole.set_xlim(1, decimation.FS / 2e3)
    whole.set_ylim(-160, 5)
    whole.set_xlabel("frequency (kHz)")
    whole.set_ylabel("gain (dB)")
    whole.grid(True, which="both", linewidth=0.3)
    whole.set_title("alias bands shaded, -80 dB", fontsize=9)

    inside = frequency <= decimation.BAND
    passband.plot(frequency[inside] / 1e3, gain[inside], linewidth=0.8)
    for limit in (-0.05, 0.05):
        passband.axhline(limit, color="tab:red", linewidth=0.6)
    passband.set_ylim(-0.06, 0.06)
    passband.set_xlabel("frequency (kHz)")
    passband.grid(True, linewidth=0.3)
    passband.set_title("passband, +-0.05 dB", fontsize=9)
    figure.suptitle("dsm_dec, integer coefficients with the sinc^4 stage", fontsize=10)
    save(figure, folder, "dsm_dec_response.png")


def pcm_spectrum(path, folder):
    frequency, pcm, bits = read_columns(path, 3)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency / 1e3, bits, linewidth=0.6, color="tab:grey", label="bitstream, same record")
    axis.plot(frequency / 1e3, pcm, linewidth=0.6, label="pcm, 1,280 words")
    axis.axvline(decimation.BAND / 1e3, color="grey", linewidth=0.5)
    axis.set_xlim(0, decimation.OUTPUT_RATE / 2e3)
    axis.set_ylim(-160, 0)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right")
    axis.set_title("-6 dBFS 2 kHz tone, model and dsm_ctrl at tt, Hann window", fontsize=10)
    save(figure, folder, "dsm_dec_spectrum.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the dec bench's run folder")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    arguments = parser.parse_args(argv)

    response(os.path.join(arguments.run, "response.txt"), arguments.out)
    pcm_spectrum(os.path.join(arguments.run, "spectrum.txt"), arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
