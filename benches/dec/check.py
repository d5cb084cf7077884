#!/usr/bin/env python3
"""Judges dsm_dec's testbench logs against the integer reference and measures its figures."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import decimation  # noqa: E402
import spectrum  # noqa: E402
from decimation import BAND, FS, OUTPUT_RATE, PCM_LIMIT, DecimationError  # noqa: E402

RECORDS = ("tone_2k", "tone_65k", "tone_305k", "step_high", "step_low", "forced_low", "forced_high", "forced_return")
TONE = 2e3
ALIAS_TONE = 15e3
PRINT_LIMIT = 10

# held by the bench's failure count, as they have no rows of their own
ALIAS_TONE_LIMIT_DBFS = -86.0
ROUNDING_MARGIN_LIMIT_DB = 20.0


class Trace:
    """Columns of the testbench's falling-edge log."""

    def __init__(self, reset, run, bits, overload, pcm, valid, flag, unknown, unknown_inputs):
        self.reset = reset
        self.run = run
        self.bits = bits
        self.overload = overload
        self.pcm = pcm
        self.valid = valid
        self.flag = flag
        self.unknown = unknown
        self.unknown_inputs = unknown_inputs


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise DecimationError(f"{path} not found") from None
    except OSError as error:
        raise DecimationError(f"{path} can't be read ({error.strerror})") from None


def read_trace(path):
    columns = [[] for _ in range(7)]
    unknown = []
    unknown_inputs = []
    lines = [line for line in read_lines(path) if line.strip()]
    if not lines:
        raise DecimationError(f"{path} is empty")
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 8:
            raise DecimationError(f"{path} line {number} has {len(fields)} fields, expected 8: {line[:60]!r}")
        if fields[0] != str(number - 1):
            raise DecimationError(f"{path} line {number} is edge {fields[0]}, expected {number - 1}")
        if fields[1] not in ("0", "1", "2") or fields[2] not in ("0", "1") or \
                any(field not in ("0", "1", "x", "z") for field in fields[3:5]):
            raise DecimationError(f"{path} line {number}: a reset, run or input field is not 0 or 1: {line[:60]!r}")
        unknown_inputs.append(fields[3] in "xz" or fields[4] in "xz")
        fields[3:5] = ["0" if field in "xz" else field for field in fields[3:5]]
        outputs_known = fields[6] in ("0", "1") and fields[7] in ("0", "1")
        try:
            word = int(fields[5])
        except ValueError:
            if not set(fields[5].lower()) <= set("xz"):
                raise DecimationError(f"{path} line {number}: pcm is not a number: {line[:60]!r}") from None
            word, outputs_known = 0, False
        for column, value in zip(columns, [int(fields[1]), int(fields[2]), int(fields[3]), int(fields[4]), word,
                                           int(fields[6]) if fields[6] in "01" else 0,
                                           int(fields[7]) if fields[7] in "01" else 0]):
            column.append(value)
        unknown.append(not outputs_known)
    arrays = [np.array(column, dtype=np.int64) for column in columns]
    return Trace(*arrays, np.array(unknown), np.array(unknown_inputs))


def read_records(path, edges):
    records = {}
    for number, line in enumerate(read_lines(path), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or not fields[1].isdigit() or not fields[2].isdigit():
            raise DecimationError(f"{path} line {number} is not 'name first count': {line[:60]!r}")
        name, first, count = fields[0], int(fields[1]), int(fields[2])
        if name in records:
            raise DecimationError(f"{path} names {name} twice")
        if first + count > edges:
            raise DecimationError(f"{path}: {name} ends at edge {first + count}, past the trace's {edges}")
        records[name] = (first, count)
    missing = [name for name in RECORDS if name not in records]
    if missing:
        raise DecimationError(f"{path} lacks {', '.join(missing)}")
    return records


def words_of(expected_valid, first, count, delay, frame):
    """Edges of the words centred in the record, where the reference has them.

    A word missing or misplaced in the trace is already counted as a mismatch, so the
    measurements go on with whatever pcm holds on those edges.
    """
    edges = np.flatnonzero(expected_valid[first + delay:first + delay + count]) + first + delay
    if len(edges) != count // frame:
        raise DecimationError(f"the record from edge {first} spans {len(edges)} words, expected {count // frame}")
    return edges


def tone_phase(values, times, frequency):
    """Phase of cos(2 pi f t + phase) fitted to the samples."""
    angle = 2 * np.pi * frequency * times
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    cosine, sine, _ = np.linalg.lstsq(basis, values, rcond=None)[0]
    return math.atan2(-sine, cosine)


def band_power(samples, rate):
    """In-band power, as spectrum.measure counts its noise bins (2 to the band edge)."""
    power = spectrum.power_spectrum(np.asarray(samples, dtype=float))
    edge = math.floor(BAND * len(samples) / rate)
    total = float(power[2:edge + 1].sum())
    if not total > 0:
        raise DecimationError("the rounding error holds no power in band, so it can't be compared")
    return total


def lobe_dbfs(samples, rate, frequency):
    index = spectrum.tone_bin(len(samples), rate, frequency)
    power = spectrum.power_spectrum(np.asarray(samples, dtype=float))
    lobe = float(power[index - 1:index + 2].sum())
    if not lobe > 0:
        raise DecimationError(f"the words hold no power at all around {frequency / 1e3:g} kHz, not even noise")
    return 10 * math.log10(lobe / 0.5)


def analyse(trace, records, filt, out=None):
    figures = {}
    notes = []
    period = 1.0 / FS

    # reference trace
    expected_pcm, expected_valid, expected_flag, exact = decimation.expected_trace(
        trace.reset, trace.run, trace.bits, trace.overload, filt, trace.unknown_inputs)
    wrong = (trace.pcm != expected_pcm) | (trace.valid != expected_valid) | (trace.flag != expected_flag) | trace.unknown
    for edge in np.flatnonzero(wrong)[:PRINT_LIMIT]:
        notes.append(f"edge {edge}: pcm {trace.pcm[edge]} valid {trace.valid[edge]} pcm_ovl {trace.flag[edge]}"
                     f"{' (unknown)' if trace.unknown[edge] else ''}, expected {expected_pcm[edge]} "
                     f"{expected_valid[edge]} {expected_flag[edge]}")
    word_edges = np.flatnonzero(expected_valid | trace.valid)
    figures["words_compared"] = int(expected_valid.sum())
    figures["word_mismatches"] = int(wrong[word_edges].sum())
    figures["trace_mismatches"] = int(wrong.sum())

    # words exactly a frame apart while the filter runs
    observed = np.flatnonzero(trace.valid)
    errors = 0
    for previous, edge in zip(observed[:-1], observed[1:]):
        restarted = not trace.run[previous:edge].all() or trace.reset[previous:edge + 1].any()
        if edge - previous != filt.frame and not restarted:
            errors += 1
    figures["period_errors"] = errors

    delay = decimation.group_delay_cycles(filt)

    # SNDR of the bitstream and of the words over the same record
    first, count = records["tone_2k"]
    bits = np.where(trace.bits[first:first + count] > 0, 1.0, -1.0)
    bit_figures = spectrum.measure(bits, FS, BAND, TONE)
    edges = words_of(expected_valid, first, count, delay, filt.frame)
    words = trace.pcm[edges] / PCM_LIMIT
    word_figures = spectrum.measure(words, OUTPUT_RATE, BAND, TONE)
    figures["sndr_bits_db"] = bit_figures["sqdr_db"]
    figures["sndr_pcm_db"] = word_figures["sqdr_db"]
    figures["sndr_loss_db"] = bit_figures["sqdr_db"] - word_figures["sqdr_db"]
    figures["tone_2k_dbfs"] = word_figures["tone_dbfs"]

    # group delay from the tone's phase in the bits and in the words
    bit_phase = tone_phase(bits, (first + np.arange(count)) * period, TONE)
    word_phase = tone_phase(words, edges * period, TONE)
    figures["group_delay_us"] = ((bit_phase - word_phase) % (2 * np.pi)) / (2 * np.pi * TONE) * 1e6
    figures["group_delay_design_us"] = delay * period * 1e6

    # rounding noise against the modulator's in-band noise and distortion
    rounding = (trace.pcm[edges] - exact[edges]) / PCM_LIMIT
    modulator_noise = 0.5 * 10 ** ((bit_figures["tone_dbfs"] - bit_figures["sqdr_db"]) / 10)
    figures["rounding_margin_db"] = 10 * math.log10(modulator_noise / band_power(rounding, OUTPUT_RATE))

    # tones that fold onto 15 kHz
    for name in ("tone_65k", "tone_305k"):
        first, count = records[name]
        edges_alias = words_of(expected_valid, first, count, delay, filt.frame)
        figures[f"{name}_dbfs"] = lobe_dbfs(trace.pcm[edges_alias] / PCM_LIMIT, OUTPUT_RATE, ALIAS_TONE)

    # steps: no word of the wrong sign once the whole impulse response sits on the new level
    span = len(filt.cic_kernel()) + (filt.taps - 1) * filt.cic_ratio
    settled = delay + span // 2

    def step_words(name):
        first, count = records[name]
        window = slice(first + settled, first + count + delay - span // 2)
        edges_step = np.flatnonzero(expected_valid[window]) + window.start
        return edges_step, trace.pcm[edges_step]

    wrong_sign = 0
    for name, sign in (("step_high", 1), ("step_low", -1), ("forced_low", -1), ("forced_high", 1),
                       ("forced_return", -1)):
        _, values = step_words(name)
        if not len(values):
            raise DecimationError(f"no settled word in {name}")
        wrong_sign += int((values * sign <= 0).sum())
    figures["wrong_sign_words"] = wrong_sign

    first, count = records["step_high"]
    window = slice(first, first + count + delay)
    figures["step_overload_words"] = int((trace.valid[window] & trace.flag[window]).sum())
    figures["step_peak_fs"] = float(trace.pcm[window].max() / PCM_LIMIT)
    saturated = int((np.abs(exact[expected_valid == 1]) > PCM_LIMIT + 0.5).sum())
    figures["saturated_words"] = saturated

    # response of the integer coefficients
    figures["ripple_db"] = decimation.ripple_db(filt)
    figures["alias_db"], worst = decimation.alias_db(filt)
    figures["alias_worst_khz"] = worst / 1e3

    failures = figures["trace_mismatches"] + figures["period_errors"] + figures["wrong_sign_words"]
    if figures["step_overload_words"] == 0:
        failures += 1
        notes.append("the step into overload flagged no word, so pcm_ovl went untested")
    if saturated == 0:
        failures += 1
        notes.append("the forced full-scale steps saturated no word, so saturation went untested")
    for name in ("tone_65k_dbfs", "tone_305k_dbfs"):
        if not figures[name] <= ALIAS_TONE_LIMIT_DBFS:
            failures += 1
            notes.append(f"{name} is {figures[name]:.2f}, over {ALIAS_TONE_LIMIT_DBFS:g} dBFS")
    if not figures["rounding_margin_db"] >= ROUNDING_MARGIN_LIMIT_DB:
        failures += 1
        notes.append(f"rounding noise only {figures['rounding_margin_db']:.2f} dB under the modulator's")
    figures["check_failures"] = failures

    if out is not None:
        write_plot_data(out, filt, bits, words)
    return figures, notes


def write_plot_data(out, filt, bits, words):
    out = Path(out)
    frequency = np.linspace(0.0, FS / 2, 20481)
    gain = 20 * np.log10(np.maximum(decimation.response(filt, frequency), 1e-12))
    np.savetxt(out / "response.txt", np.column_stack([frequency, gain]), fmt="%.6e",
               header="frequency_hz gain_db")
    power = spectrum.power_spectrum(words)
    bins = np.arange(len(power)) * OUTPUT_RATE / len(words)
    bit_power = spectrum.power_spectrum(bits)[:len(power)]
    np.savetxt(out / "spectrum.txt",
               np.column_stack([bins, 10 * np.log10(np.maximum(power, 1e-30) / 0.5),
                                10 * np.log10(np.maximum(bit_power, 1e-30) / 0.5)]),
               fmt="%.6e", header="frequency_hz pcm_dbfs bits_dbfs")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trace", required=True)
    parser.add_argument("--records", required=True)
    parser.add_argument("--package", default=str(decimation.PACKAGE))
    parser.add_argument("--plots", help="folder for response.txt and spectrum.txt")
    arguments = parser.parse_args(argv)

    try:
        filt = decimation.read_package(arguments.package)
        trace = read_trace(arguments.trace)
        records = read_records(arguments.records, len(trace.run))
        figures, notes = analyse(trace, records, filt, arguments.plots)
    except (DecimationError, spectrum.SpectrumError) as error:
        print(f"check: {error}", file=sys.stderr)
        return 2

    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
