"""Tests of dsm_dec's reference arithmetic, coefficient package and bench checks (benches/dec/)."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "dec"))
sys.path.insert(0, str(ROOT / "benches"))

import check  # noqa: E402
import coefficients  # noqa: E402
import decimation  # noqa: E402
import ideal_spread  # noqa: E402
from decimation import PCM_LIMIT, DecimationError  # noqa: E402

FILTER = decimation.read_package()
OUTPUT_PHASE = decimation.OUTPUT_PHASE


def words_of(bits, reset=None, run=None, overload=None):
    """Expected trace of a bit pattern that runs from edge 0, as a dict of word edge to word."""
    count = len(bits)
    reset = np.zeros(count, dtype=np.int64) if reset is None else reset
    run = np.ones(count, dtype=np.int64) if run is None else run
    overload = np.zeros(count, dtype=np.int64) if overload is None else overload
    pcm, valid, flag, exact = decimation.expected_trace(reset, run, np.asarray(bits), overload, FILTER)
    return pcm, valid, flag, exact


def repeated(pattern, count):
    return np.resize(np.array(pattern, dtype=np.int64), count)


# Coefficient package

def test_package_meets_its_response():
    assert decimation.ripple_db(FILTER) < 0.05
    attenuation, where = decimation.alias_db(FILTER)
    assert attenuation > 80
    assert any(low <= where <= high for low, high in decimation.alias_bands())
    assert FILTER.cic_gain * FILTER.coefficients.sum() == PCM_LIMIT << FILTER.shift


def test_sinc4_alone_misses_nothing_the_review_counted():
    # The CIC's own attenuation at 300 kHz, 94.1 dB in the design review, and its droop at 20 kHz.
    assert -20 * math.log10(decimation.cic_response(FILTER, 300e3)) == pytest.approx(94.1, abs=0.1)
    assert -20 * math.log10(decimation.cic_response(FILTER, 20e3)) == pytest.approx(0.22, abs=0.01)


def test_design_script_writes_the_committed_package(tmp_path, capsys):
    assert coefficients.main(["--out", str(tmp_path / "package.sv")]) == 0
    assert (tmp_path / "package.sv").read_text() == decimation.PACKAGE.read_text()
    assert "alias_db = " in capsys.readouterr().out


@pytest.mark.parametrize("taps, message", [(31, "must start a word"), (69, "one more than")])
def test_schedule_refuses_other_sizes(taps, message):
    coefficients_of = np.ones(taps, dtype=np.int64)
    filt = decimation.Filter(4, 16, 4, taps, 16, 18, 18, 40, coefficients_of)
    with pytest.raises(DecimationError, match=message):
        coefficients.check_schedule(filt)


def test_response_of_a_single_tap_is_the_cic():
    single = decimation.Filter(4, 16, 4, 1, 16, 18, 21, 38, np.array([PCM_LIMIT]))
    frequency = np.array([0.0, 20e3, 60e3, 300e3])
    assert np.allclose(decimation.response(single, frequency), np.abs(decimation.cic_response(single, frequency)))
    kernel = single.cic_kernel()
    assert kernel.sum() == 16 ** 4 and len(kernel) == 61
    direct = abs(np.exp(-2j * np.pi * 60e3 * np.arange(61) / decimation.FS) @ kernel) / kernel.sum()
    assert decimation.response(single, [60e3])[0] == pytest.approx(direct, rel=1e-9)


def package_lines():
    return decimation.PACKAGE.read_text().splitlines()


def write_package(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def drop_line(lines, text):
    return [line for line in lines if text not in line]


def replace_line(lines, old, new):
    return [line.replace(old, new) for line in lines]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: drop_line(lines, "localparam int SHIFT"), "lacks SHIFT"),
    (lambda lines: drop_line(lines, " 7: coefficient"), "not 0 to 32"),
    (lambda lines: replace_line(lines, " 7: coefficient = 18'sd", " 7: coefficient = 19'sd"), "widths"),
    (lambda lines: replace_line(lines, "18'sd124251", "18'sd124252"), "full scale reads"),
    (lambda lines: replace_line(lines, "ACCUMULATOR_WIDTH = 37", "ACCUMULATOR_WIDTH = 36"), "can't hold"),
    (lambda lines: replace_line(lines, "TAPS = 33;", "TAPS = 33 ;"), "not understood"),
    (lambda lines: lines + ["    localparam int TAPS = 33;"], "set twice"),
])
def test_refused_packages(tmp_path, edit, message):
    path = write_package(tmp_path / "package.sv", edit(package_lines()))
    with pytest.raises(DecimationError, match=message):
        decimation.read_package(path)


def test_missing_package(tmp_path):
    with pytest.raises(DecimationError, match="not found"):
        decimation.read_package(tmp_path / "none.sv")


# Integer reference

@pytest.mark.parametrize("pattern, expected", [
    ([1], PCM_LIMIT),
    ([0], -PCM_LIMIT),
    ([1, 0], 0),
    # density 0.75 maps to half scale, 262,143.5, rounded half up; 0.25 to -262,143.5
    ([1, 1, 1, 0], 262144),
    ([0, 0, 0, 1], -262143),
])
def test_steady_words(pattern, expected):
    pcm, valid, _, exact = words_of(repeated(pattern, 64 * 30))
    words = pcm[valid == 1]
    assert len(words) == 29
    assert np.all(words[-10:] == expected)
    assert exact[valid == 1][-1] == pytest.approx(expected, abs=0.5)


def test_word_timing_after_the_synchroniser():
    bits = repeated([1, 0], 64 * 10)
    _, valid, _, _ = words_of(bits)
    # run is sampled from edge 0, so the filter's first edge is 2 and its words fall on frame f + taps
    assert list(np.flatnonzero(valid)) == [2 + 64 * frame + OUTPUT_PHASE for frame in range(1, 10)]


def test_saturation_without_wrap():
    bits = np.concatenate([np.zeros(64 * 20, dtype=np.int64), np.ones(64 * 20, dtype=np.int64)])
    pcm, valid, _, exact = words_of(bits)
    words, values = pcm[valid == 1], exact[valid == 1]
    assert values.max() > PCM_LIMIT * 1.01
    assert words.max() == PCM_LIMIT
    assert np.all(words[np.flatnonzero(values > 0)] > 0)
    assert np.all(np.abs(words) <= PCM_LIMIT)


def test_group_delay_of_an_impulse():
    # One bit flipped in a stream of alternating bits moves the word centred on it the most. The
    # synchroniser delays the bits and the words alike.
    count = 64 * 40
    bits = repeated([1, 0], count)
    flipped = bits.copy()
    edge = 64 * 20 + 5
    flipped[edge] = 1 - flipped[edge]
    base, valid, _, _ = words_of(bits)
    moved, _, _, _ = words_of(flipped)
    change = np.abs(moved - base) * valid
    # the filter starts on edge 2, after the synchroniser
    assert abs(int(np.argmax(change)) - (edge + decimation.group_delay_cycles(FILTER))) <= 32


def test_overload_flag_goes_with_its_word():
    count = 64 * 10
    overload = np.zeros(count, dtype=np.int64)
    overload[2 + 64 * 4 + 40] = 1
    _, valid, flag, _ = words_of(repeated([1, 0], count), overload=overload)
    flagged = [edge for edge in np.flatnonzero(valid) if flag[edge]]
    # edge 40 of frame 4 lies in the 64 edges that end with frame 5's word
    assert flagged == [2 + 64 * 5 + OUTPUT_PHASE]
    # the flag holds with its word until the next one
    assert flag[2 + 64 * 6 + OUTPUT_PHASE - 1] == 1 and flag[2 + 64 * 6 + OUTPUT_PHASE] == 0


def test_restart_clears_the_filter():
    count = 64 * 30
    run = np.ones(count, dtype=np.int64)
    run[64 * 12:64 * 12 + 10] = 0
    bits = np.concatenate([np.ones(64 * 12, dtype=np.int64), repeated([1, 0], count - 64 * 12)])
    pcm, valid, _, _ = words_of(bits, run=run)
    after = [edge for edge in np.flatnonzero(valid) if edge > 64 * 12]
    restart = 64 * 12 + 10 + 2
    assert after[0] == restart + 64 + OUTPUT_PHASE
    # no trace of the full-scale ones before the restart
    assert all(abs(pcm[edge]) < PCM_LIMIT / 2 for edge in after)


def test_unknown_input_while_running_is_refused():
    unknown = np.zeros(64 * 4, dtype=bool)
    unknown[100] = True
    with pytest.raises(DecimationError, match="unknown on edge 100"):
        decimation.expected_trace(np.zeros(256, dtype=np.int64), np.ones(256, dtype=np.int64),
                                  np.zeros(256, dtype=np.int64), np.zeros(256, dtype=np.int64), FILTER, unknown)


# Measurements of the bench

def test_tone_phase_gives_the_delay():
    frequency = 2e3
    times = np.arange(5000) / 80e3
    delay = 63.28e-6
    bits = np.cos(2 * np.pi * frequency * times + 0.4)
    words = 0.5 * np.cos(2 * np.pi * frequency * (times - delay) + 0.4)
    shift = check.tone_phase(bits, times, frequency) - check.tone_phase(words, times, frequency)
    assert (shift % (2 * np.pi)) / (2 * np.pi * frequency) == pytest.approx(delay, abs=1e-9)


def test_lobe_level_of_a_tone():
    samples = 0.5 * np.sin(2 * np.pi * 15e3 * np.arange(1280) / 80e3 + 0.3)
    assert check.lobe_dbfs(samples, 80e3, 15e3) == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert check.lobe_dbfs(samples + 0.25 * np.sin(2 * np.pi * 5e3 * np.arange(1280) / 80e3), 80e3, 15e3) \
        == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_silent_words_are_refused():
    with pytest.raises(DecimationError, match="no power at all"):
        check.lobe_dbfs(np.full(1280, 0.5), 80e3, 15e3)
    with pytest.raises(DecimationError, match="no power in band"):
        check.band_power(np.zeros(1280), 80e3)


def test_band_power_of_white_noise():
    sigma = 1e-3
    noise = np.random.default_rng(3).normal(0.0, sigma, 12800)
    # 20 kHz of a 40 kHz Nyquist band, less bins 0 and 1
    expected = sigma ** 2 * (320 * 10 - 1) / 6400
    assert check.band_power(noise, 80e3) == pytest.approx(expected, rel=0.05)


# The bench's checks on a whole synthetic run

def synthetic_run(folder):
    """Trace and records of an ideal loop through the integer reference, as the testbench writes them."""
    parts = []
    records = []
    edge = 8

    def add(name, bits, ovl=None, settle=0):
        nonlocal edge
        if name:
            records.append(f"{name} {edge + settle} {len(bits) - settle}")
        parts.append((np.asarray(bits, dtype=np.int64),
                      np.zeros(len(bits), dtype=np.int64) if ovl is None else ovl))
        edge += len(bits)

    def loop(cycles, tone):
        return (ideal_spread.ideal_loop(cycles, 0.2, tone) > 0).astype(np.int64)

    add("tone_2k", loop(4096 + 81920, 2e3), settle=4096)
    add("tone_65k", loop(2048 + 20480, 65e3), settle=2048)
    add("tone_305k", loop(2048 + 20480, 305e3), settle=2048)
    add(None, repeated([0, 0, 0, 1], 4096))
    overload = np.zeros(5120, dtype=np.int64)
    overload[::70] = 1
    add("step_high", repeated([1] * 19 + [0], 5120), overload)
    add("step_low", repeated([0, 0, 0, 1], 4096))
    add("forced_low", np.zeros(2048, dtype=np.int64))
    add("forced_high", np.ones(2048, dtype=np.int64))
    add("forced_return", np.zeros(2048, dtype=np.int64))

    bits = np.concatenate([np.zeros(8, dtype=np.int64)] + [bits for bits, _ in parts])
    overload = np.concatenate([np.zeros(8, dtype=np.int64)] + [flags for _, flags in parts])
    reset = np.zeros(len(bits), dtype=np.int64)
    reset[:8] = 2
    run = np.ones(len(bits), dtype=np.int64)
    run[:8] = 0
    pcm, valid, flag, _ = decimation.expected_trace(reset, run, bits, overload, FILTER)

    rows = [f"{t} {reset[t]} {run[t]} {bits[t]} {overload[t]} {pcm[t]} {valid[t]} {flag[t]}" for t in range(len(bits))]
    (folder / "trace.txt").write_text("\n".join(rows) + "\n")
    (folder / "records.txt").write_text("\n".join(records) + "\n")
    return folder / "trace.txt", folder / "records.txt"


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    return synthetic_run(tmp_path_factory.mktemp("dec"))


def figures_of(text):
    values = {}
    for line in text.splitlines():
        if line.startswith("note:"):
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def run_check(capsys, trace, records, *extra):
    status = check.main(["--trace", str(trace), "--records", str(records), *extra])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_clean_run(synthetic, capsys, tmp_path):
    status, out, err = run_check(capsys, *synthetic, "--plots", str(tmp_path))
    assert status == 0, err
    figures = figures_of(out)
    assert figures["check_failures"] == 0
    assert figures["trace_mismatches"] == 0
    assert figures["words_compared"] > 2000
    # the words of an ideal loop carry its in-band error, less the band above 20 kHz
    assert abs(figures["sndr_loss_db"]) < 0.2
    assert figures["tone_2k_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.05)
    assert figures["group_delay_us"] == pytest.approx(figures["group_delay_design_us"], abs=0.2)
    assert figures["tone_65k_dbfs"] < -86 and figures["tone_305k_dbfs"] < -86
    assert figures["saturated_words"] > 0 and figures["step_overload_words"] > 0
    assert figures["ripple_db"] == pytest.approx(decimation.ripple_db(FILTER), abs=1e-4)
    assert (tmp_path / "response.txt").exists() and (tmp_path / "spectrum.txt").exists()


def test_wrong_word_counts(synthetic, capsys, tmp_path):
    trace, records = synthetic
    lines = trace.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.split()[6] == "1" and i > 50000)
    fields = lines[index].split()
    fields[5] = str(-int(fields[5]))
    lines[index] = " ".join(fields)
    (tmp_path / "trace.txt").write_text("\n".join(lines) + "\n")

    status, out, _ = run_check(capsys, tmp_path / "trace.txt", records)
    assert status == 0
    figures = figures_of(out)
    assert figures["word_mismatches"] == 1
    assert figures["check_failures"] >= 1


def test_unknown_output_counts(synthetic, capsys, tmp_path):
    trace, records = synthetic
    lines = trace.read_text().splitlines()
    fields = lines[30000].split()
    fields[5] = "x"
    lines[30000] = " ".join(fields)
    (tmp_path / "trace.txt").write_text("\n".join(lines) + "\n")

    status, out, _ = run_check(capsys, tmp_path / "trace.txt", records)
    assert status == 0
    assert figures_of(out)["trace_mismatches"] == 1


def garble(lines, index, text):
    lines = list(lines)
    lines[index] = text
    return lines


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "is empty"),
    (lambda lines: garble(lines, 100, "100 0 1 1 0 12 0"), "has 7 fields"),
    (lambda lines: garble(lines, 100, "101 0 1 1 0 0 0 0"), "expected 100"),
    (lambda lines: garble(lines, 100, "100 0 1 1 0 1.5 0 0"), "not a number"),
    (lambda lines: garble(lines, 100, "100 0 x 1 0 0 0 0"), "not 0 or 1"),
    (lambda lines: garble(lines, 100, "100 0 1 x 0 0 0 0"), "unknown on edge 100"),
    (lambda lines: lines[:40000], "past the trace"),
])
def test_refused_traces(synthetic, capsys, tmp_path, edit, message):
    trace, records = synthetic
    (tmp_path / "trace.txt").write_text("\n".join(edit(trace.read_text().splitlines())) + "\n")
    status, out, err = run_check(capsys, tmp_path / "trace.txt", records)
    assert status == 2 and out == ""
    assert message in err


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "lacks tone_2k"),
    (lambda lines: lines + [lines[0]], "twice"),
    (lambda lines: garble(lines, 0, "tone_2k 4104"), "not 'name first count'"),
])
def test_refused_records(synthetic, capsys, tmp_path, edit, message):
    trace, records = synthetic
    (tmp_path / "records.txt").write_text("\n".join(edit(records.read_text().splitlines())) + "\n")
    status, out, err = run_check(capsys, trace, tmp_path / "records.txt")
    assert status == 2 and out == ""
    assert message in err


def test_missing_logs(capsys, tmp_path, synthetic):
    status, out, err = run_check(capsys, tmp_path / "none.txt", synthetic[1])
    assert status == 2 and "not found" in err


def test_refused_package(capsys, tmp_path, synthetic):
    shutil.copy(decimation.PACKAGE, tmp_path / "package.sv")
    write_package(tmp_path / "package.sv", drop_line(package_lines(), "localparam int TAPS"))
    status, out, err = run_check(capsys, *synthetic, "--package", str(tmp_path / "package.sv"))
    assert status == 2 and "lacks TAPS" in err
