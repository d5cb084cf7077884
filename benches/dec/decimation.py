"""Integer arithmetic and response of the decimation filter dsm_dec, read from its coefficient package."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FS = 5.12e6
OUTPUT_RATE = 80e3
BAND = 20e3
PCM_WIDTH = 20
PCM_LIMIT = 2 ** (PCM_WIDTH - 1) - 1
PACKAGE = Path(__file__).resolve().parents[2] / "rtl" / "dsm_dec_coefficients.sv"

# the RTL's schedule, in falling edges since the filter started
# The integrators are pipelined, one edge a stage, and the combs read the last integrator before its
# update, so CIC sample m, taken on edge R m + R - 1, holds bits up to edge R m + R - 1 - ORDER.
# Word f, the FIR's sum over samples FIR_RATIO f - 1 back to FIR_RATIO f - TAPS, is registered on
# phase OUTPUT_PHASE of frame f.
SYNCHRONISER_STAGES = 2
OUTPUT_PHASE = 0

NAMES = ("CIC_ORDER", "CIC_RATIO", "FIR_RATIO", "TAPS", "SHIFT",
         "SAMPLE_WIDTH", "COEFFICIENT_WIDTH", "ACCUMULATOR_WIDTH")


class DecimationError(Exception):
    pass


@dataclass
class Filter:
    cic_order: int
    cic_ratio: int
    fir_ratio: int
    taps: int
    shift: int
    sample_width: int
    coefficient_width: int
    accumulator_width: int
    coefficients: np.ndarray

    @property
    def frame(self):
        return self.cic_ratio * self.fir_ratio

    @property
    def cic_gain(self):
        return self.cic_ratio ** self.cic_order

    @property
    def fir_rate(self):
        return FS / self.cic_ratio

    def cic_kernel(self):
        kernel = np.ones(1, dtype=np.int64)
        for _ in range(self.cic_order):
            kernel = np.convolve(kernel, np.ones(self.cic_ratio, dtype=np.int64))
        return kernel


def signed_width(magnitude):
    """Bits of a two's complement word that holds -magnitude to +magnitude."""
    return int(magnitude).bit_length() + 1


def check(filt):
    """Refuse a package whose words can't hold what its arithmetic produces."""
    if filt.frame * OUTPUT_RATE != FS:
        raise DecimationError(
            f"CIC_RATIO {filt.cic_ratio} x FIR_RATIO {filt.fir_ratio} does not take {FS:g} Hz to {OUTPUT_RATE:g} Hz")
    if not 0 < filt.taps < filt.frame - 1:
        raise DecimationError(f"{filt.taps} taps don't fit in a {filt.frame}-cycle word frame")
    if len(filt.coefficients) != filt.taps:
        raise DecimationError(f"{len(filt.coefficients)} coefficients for {filt.taps} taps")
    if signed_width(filt.cic_gain) > filt.sample_width:
        raise DecimationError(f"SAMPLE_WIDTH {filt.sample_width} can't hold the CIC's +-{filt.cic_gain}")
    largest = int(np.abs(filt.coefficients).max())
    if largest > 2 ** (filt.coefficient_width - 1) - 1:
        raise DecimationError(f"COEFFICIENT_WIDTH {filt.coefficient_width} can't hold {largest}")
    peak = filt.cic_gain * int(np.abs(filt.coefficients).sum())
    if signed_width(peak) > filt.accumulator_width:
        raise DecimationError(
            f"ACCUMULATOR_WIDTH {filt.accumulator_width} can't hold +-{peak}, the CIC's full scale times the sum of |c|")
    total = filt.cic_gain * int(filt.coefficients.sum())
    if total != PCM_LIMIT << filt.shift:
        raise DecimationError(
            f"the coefficients sum to {int(filt.coefficients.sum())}, so full scale reads {total / 2 ** filt.shift:g}, "
            f"not {PCM_LIMIT}")


def read_package(path=PACKAGE):
    """Parameters and coefficients of the generated SystemVerilog package."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DecimationError(f"{path} not found") from None
    except OSError as error:
        raise DecimationError(f"{path} can't be read ({error.strerror})") from None

    values = {}
    taps = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.fullmatch(r"\s*localparam int (\w+) = (-?\d+);\s*", line)
        if match:
            name, value = match.groups()
            if name in values:
                raise DecimationError(f"{path} line {number}: {name} is set twice")
            values[name] = int(value)
            continue
        match = re.fullmatch(r"\s*(\d+): coefficient = (-?)(\d+)'sd(\d+);\s*", line)
        if match:
            index, sign, width, magnitude = match.groups()
            if int(index) in taps:
                raise DecimationError(f"{path} line {number}: tap {index} is set twice")
            taps[int(index)] = (-1 if sign else 1) * int(magnitude), int(width)
            continue
        if re.search(r"localparam|coefficient =", line) and line.strip() != "default: coefficient = '0;":
            raise DecimationError(f"{path} line {number} is not understood: {line.strip()[:60]!r}")

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise DecimationError(f"{path} lacks {', '.join(missing)}")
    count = values["TAPS"]
    if sorted(taps) != list(range(count)):
        raise DecimationError(f"{path} holds taps {sorted(taps)[:5]}..., not 0 to {count - 1}")
    widths = {width for _, width in taps.values()}
    if widths != {values["COEFFICIENT_WIDTH"]}:
        raise DecimationError(f"{path}: coefficient literals of widths {sorted(widths)}, "
                              f"not COEFFICIENT_WIDTH {values['COEFFICIENT_WIDTH']}")

    coefficients = np.array([taps[index][0] for index in range(count)], dtype=np.int64)
    filt = Filter(*(values[name] for name in NAMES), coefficients)
    check(filt)
    return filt


# Integer arithmetic

def cic_samples(bits, filt):
    """CIC samples of one run of the filter, from its bits as +-1 (edge 0 is the first running edge)."""
    bits = np.asarray(bits, dtype=np.int64)
    full = np.convolve(bits, filt.cic_kernel())
    first = filt.cic_ratio - 1 - filt.cic_order
    count = len(bits) // filt.cic_ratio
    return full[first + filt.cic_ratio * np.arange(count)]


def accumulate(samples, filt, frames):
    """FIR sums of frames 1 to frames - 1: tap k takes sample FIR_RATIO f - 1 - k, zero before the start."""
    padded = np.concatenate([np.zeros(filt.taps, dtype=np.int64), np.asarray(samples, dtype=np.int64)])
    coefficients = [int(c) for c in filt.coefficients]
    sums = []
    for frame in range(1, frames):
        newest = filt.fir_ratio * frame - 1
        if newest >= len(samples):
            raise DecimationError(f"frame {frame} needs CIC sample {newest}, and only {len(samples)} exist")
        window = padded[newest + filt.taps - np.arange(filt.taps)]
        # Python integers, so that no width of numpy's can wrap the sum
        sums.append(sum(c * int(s) for c, s in zip(coefficients, window)))
    return sums


def to_pcm(total, filt):
    """Round half up at SHIFT and saturate at +-PCM_LIMIT."""
    word = (total + (1 << (filt.shift - 1))) >> filt.shift
    return max(-PCM_LIMIT, min(PCM_LIMIT, word))


def expected_trace(reset, run, bits, overload, filt, unknown_inputs=None):
    """Outputs (pcm, pcm_valid, pcm_ovl) after every logged falling edge, and each word unrounded.

    reset[t] is 1 when rst_n was pulsed low since the previous edge and 2 when it is low on edge t;
    run, bits and overload are the inputs as sampled on edge t. An input that the testbench logged
    as unknown may stand only where the filter is not running.
    """
    count = len(run)
    pcm = np.zeros(count, dtype=np.int64)
    valid = np.zeros(count, dtype=np.int64)
    flag = np.zeros(count, dtype=np.int64)
    exact = np.zeros(count)
    sync = [0] * SYNCHRONISER_STAGES
    running = np.zeros(count, dtype=bool)
    for t in range(count):
        if reset[t]:
            sync = [0] * SYNCHRONISER_STAGES
        running[t] = bool(sync[-1])
        sync = [int(run[t])] + sync[:-1]
        if reset[t] == 2:
            sync = [0] * SYNCHRONISER_STAGES

    t = 0
    while t < count:
        if not running[t]:
            t += 1
            continue
        start = t
        while t < count and running[t]:
            t += 1
        length = t - start
        if unknown_inputs is not None and np.any(unknown_inputs[start:t]):
            edge = start + int(np.argmax(unknown_inputs[start:t]))
            raise DecimationError(f"bit_in or ovl is unknown on edge {edge}, while the filter runs")
        signs = np.where(np.asarray(bits[start:t]) > 0, 1, -1)
        frames = (length - OUTPUT_PHASE - 1) // filt.frame + 1
        samples = cic_samples(signs, filt)
        totals = accumulate(samples, filt, frames)
        level, seen = 0, 0
        next_word = 1
        for offset in range(length):
            edge = start + offset
            seen |= int(overload[edge])
            if offset == next_word * filt.frame + OUTPUT_PHASE and next_word < frames:
                level = to_pcm(totals[next_word - 1], filt)
                exact[edge] = totals[next_word - 1] / 2 ** filt.shift
                flag[edge] = seen
                valid[edge] = 1
                seen = 0
                next_word += 1
            elif offset > 0:
                flag[edge] = flag[edge - 1]
            pcm[edge] = level
    return pcm, valid, flag, exact


# Response

def cic_response(filt, frequency):
    x = np.pi * np.asarray(frequency, dtype=float) / FS
    sine = np.sin(x)
    small = np.abs(sine) < 1e-12
    ratio = np.where(small, 1.0, np.sin(filt.cic_ratio * x) / np.where(small, 1.0, sine) / filt.cic_ratio)
    return ratio ** filt.cic_order


def fir_response(filt, frequency):
    phase = 2j * np.pi * np.outer(np.asarray(frequency, dtype=float), np.arange(filt.taps)) / filt.fir_rate
    return np.exp(-phase) @ filt.coefficients / filt.coefficients.sum()


def response(filt, frequency):
    """Magnitude of the whole filter, 1 at DC."""
    return np.abs(cic_response(filt, frequency) * fir_response(filt, frequency))


def alias_bands():
    """Bands that fold into 0 to BAND at the output rate, up to FS/2."""
    bands = []
    for index in range(1, int(FS / 2 / OUTPUT_RATE) + 1):
        bands.append((index * OUTPUT_RATE - BAND, min(index * OUTPUT_RATE + BAND, FS / 2)))
    return bands


def ripple_db(filt, points=4001):
    gain = 20 * np.log10(response(filt, np.linspace(0.0, BAND, points)))
    return float(np.abs(gain).max())


def alias_db(filt, points=2001):
    """Least attenuation over every alias band, and where it is."""
    worst, where = math.inf, 0.0
    for low, high in alias_bands():
        frequency = np.linspace(low, high, points)
        attenuation = -20 * np.log10(response(filt, frequency))
        index = int(np.argmin(attenuation))
        if attenuation[index] < worst:
            worst, where = float(attenuation[index]), float(frequency[index])
    return worst, where


def group_delay_cycles(filt):
    """Clock cycles from a bit to the word centred on it, by the RTL's schedule."""
    cic_centre = (len(filt.cic_kernel()) - 1) // 2
    fir_centre = (filt.taps - 1) // 2
    # word f is registered on edge frame f + OUTPUT_PHASE and is centred on the bit of edge
    # R (FIR_RATIO f - 1 - fir_centre) + R - 1 - ORDER - cic_centre
    lag = filt.cic_ratio * (fir_centre + 1) - (filt.cic_ratio - 1 - filt.cic_order) + cic_centre
    return OUTPUT_PHASE + lag
