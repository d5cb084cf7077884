#!/usr/bin/env python3
"""In-band SQDR, HD2 and tone level of the modulator's bitstream (Hann window, coherent tone)."""

import argparse
import math
import os
import sys

import numpy as np

FS = 5.12e6
BAND = 20e3
TONE = 2e3
SAMPLES = 5120
VDD = 1.8

# A coherent Hann lobe is exactly three bins wide, with two thirds of its power in the centre bin.
LOBE_CENTRE_SHARE = 2.0 / 3.0


class SpectrumError(Exception):
    pass


def read_bits(path):
    """Return the time and v(bit) columns of an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise SpectrumError(f"{path} not found") from None
    except OSError as error:
        raise SpectrumError(f"{path} can't be read ({error.strerror})") from None

    times = []
    volts = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise SpectrumError(f"row {number} of {path} has one column, expected time and v(bit)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpectrumError(f"row {number} of {path} is not numeric: {line.strip()[:60]!r}") from None
        if not (math.isfinite(values[0]) and math.isfinite(values[1])):
            raise SpectrumError(f"row {number} of {path} holds a non-finite value (NaN or inf): {line.strip()[:60]!r}")
        times.append(values[0])
        volts.append(values[1])

    if not volts:
        raise SpectrumError(f"{path} is empty")
    return np.array(times), np.array(volts)


def to_bits(volts, vdd):
    """Threshold v(bit) at half the supply into +-1, refusing mid-level samples."""
    middle = (volts > 0.2 * vdd) & (volts < 0.8 * vdd)
    if middle.any():
        index = int(np.argmax(middle))
        raise SpectrumError(
            f"record is not two-level: sample {index} is {volts[index]:.4g} V, "
            f"between 20 % and 80 % of the {vdd:g} V supply")
    return np.where(volts > 0.5 * vdd, 1.0, -1.0)


def hann(count):
    # Periodic form, so a coherent tone leaks into exactly one bin each side.
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)


def tone_bin(count, fs, tone):
    exact = tone * count / fs
    index = round(exact)
    if abs(exact - index) > 1e-6:
        raise SpectrumError(
            f"tone is not coherent: {tone:g} Hz x {count} samples / {fs:g} Hz = {exact:.6g} bins, not an integer")
    return index


def power_spectrum(samples):
    """One-sided power per bin, in units of the record's mean square."""
    count = len(samples)
    window = hann(count)

    # Remove the Hann-weighted mean first. A coherent tone adds nothing to it, and it clears DC out of
    # bin 1, which is also the lower lobe bin of a 2 kHz tone.
    samples = samples - np.dot(samples, window) / window.sum()

    spectrum = np.fft.rfft(samples * window)
    return 2.0 * np.abs(spectrum) ** 2 / (count * np.dot(window, window))


def measure(bits, fs=FS, band=BAND, tone=TONE):
    count = len(bits)
    if not 0 < band < fs / 2:
        raise SpectrumError(f"band {band:g} Hz must lie between 0 and fs/2 = {fs / 2:g} Hz")
    signal_bin = tone_bin(count, fs, tone)
    band_edge = math.floor(band * count / fs)
    harmonic_bin = 2 * signal_bin
    if signal_bin < 2 or signal_bin + 1 > band_edge:
        raise SpectrumError(
            f"tone bin {signal_bin} must lie between bins 2 and {band_edge - 1}, so that its lobe is in band")
    if harmonic_bin + 1 > count // 2 - 1:
        raise SpectrumError(f"second harmonic bin {harmonic_bin} is too close to fs/2")

    power = power_spectrum(np.asarray(bits, dtype=float))

    # Bins 0 and 1 hold DC and its leakage
    signal_bins = range(signal_bin - 1, signal_bin + 2)
    noise_bins = [index for index in range(2, band_edge + 1) if index not in signal_bins]

    signal = power[signal_bin - 1:signal_bin + 2].sum()
    noise = power[noise_bins].sum()

    # HD2 is read from its centre bin and scaled to the whole lobe, because its lower lobe bin can be
    # shared with the tone (bin 3 for 2 kHz in 1 kHz bins). The share hidden under the tone's lobe, a
    # quarter of the centre bin, is then added back to the noise so that SQDR counts the whole harmonic.
    harmonic = power[harmonic_bin] / LOBE_CENTRE_SHARE
    if harmonic_bin - 1 in signal_bins:
        noise += power[harmonic_bin] / 4.0

    if not (signal > 0 and noise > 0 and harmonic > 0):
        raise SpectrumError(
            f"a power is zero (signal {signal:.3g}, noise {noise:.3g}, second harmonic {harmonic:.3g}), "
            "so the record is not a modulator's bitstream")

    return {
        "sqdr_db": 10.0 * math.log10(signal / noise),
        "hd2_dbc": 10.0 * math.log10(harmonic / signal),
        "tone_dbfs": 10.0 * math.log10(signal / 0.5),
        "samples": count,
    }


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="wrdata file (default $SIGNOFF_DIR/bits.txt)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="cycles analysed, taken from the end")
    parser.add_argument("--fs", type=float, default=FS, help="clock frequency in Hz")
    parser.add_argument("--band", type=float, default=BAND, help="signal band in Hz")
    parser.add_argument("--tone", type=float, default=TONE, help="tone frequency in Hz")
    parser.add_argument("--vdd", type=float, default=VDD, help="supply in V, overridden by SIGNOFF_VDD")
    return parser.parse_args(argv)


def run(arguments):
    path = arguments.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SpectrumError("SIGNOFF_DIR is not set and no --file was given")
        path = os.path.join(folder, "bits.txt")

    vdd = arguments.vdd
    if os.environ.get("SIGNOFF_VDD"):
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise SpectrumError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    if not vdd > 0:
        raise SpectrumError(f"supply {vdd:g} V must be positive")
    if arguments.samples < 16:
        raise SpectrumError(f"--samples {arguments.samples} is too few to analyse")

    times, volts = read_bits(path)
    count = arguments.samples
    if len(volts) < count:
        raise SpectrumError(f"too few samples: {path} holds {len(volts)}, the analysis needs {count}")
    times = times[-count:]
    volts = volts[-count:]

    # Rows must be one clock cycle apart, else the bins are not the frequencies they are taken for.
    period = 1.0 / arguments.fs
    steps = np.diff(times)
    wrong = np.abs(steps - period) > 0.01 * period
    if wrong.any():
        index = int(np.argmax(wrong))
        raise SpectrumError(
            f"rows are not one clock cycle apart: step of {steps[index]:.4g} s at t = {times[index]:.6g} s, "
            f"expected {period:.4g} s")

    return measure(to_bits(volts, vdd), arguments.fs, arguments.band, arguments.tone)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures = run(arguments)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 2

    for name in ("sqdr_db", "hd2_dbc", "tone_dbfs"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"samples = {figures['samples']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
