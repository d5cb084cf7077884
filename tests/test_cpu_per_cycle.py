"""Tests of the CPU-a-cycle figure read from a whole-modulator run log (benches/cpu_per_cycle.tcl)."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cpu_per_cycle.tcl"
CASES = ROOT / "tests" / "cases" / "cpu_per_cycle"


def run(case, tmp_path):
    shutil.copy(CASES / case, tmp_path / "run.log")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run(["tclsh", str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_whole_seconds_divide_as_reals(tmp_path):
    result = run("whole_seconds.log", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["cpu_s_per_cycle"] == pytest.approx((2327 - 2) / 5136, rel=1e-3)


def test_fractional_seconds(tmp_path):
    result = run("fractional_seconds.log", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["cpu_s_per_cycle"] == pytest.approx((19.047 - 1.25) / 56, rel=1e-3)


@pytest.mark.parametrize("case", ["no_cycles.log", "no_cpu.log", "no_load.log", "garbled_time.log",
                                  "zero_cycles.log", "load_over_cpu.log"])
def test_unreadable_log_fails(case, tmp_path):
    result = run(case, tmp_path)
    assert result.returncode != 0
    assert "cpu_s_per_cycle" not in result.stdout


def test_missing_log_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["tclsh", str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
