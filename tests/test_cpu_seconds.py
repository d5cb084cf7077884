"""Tests of the CPU time that a deck reads of its own ngspice run (benches/cpu_seconds.py)."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cpu_seconds.py"

# about half a second of CPU in the shell itself, then the script as ngspice's shell command runs it
BUSY = "i=0; while [ $i -lt 300000 ]; do i=$((i + 1)); done; {python} {script} {figure}"


def run_under(tmp_path, name, figure="cpu_s"):
    shell = tmp_path / name
    shutil.copy("/bin/sh", shell)
    command = BUSY.format(python=sys.executable, script=SCRIPT, figure=figure)
    process = subprocess.Popen([str(shell), "-c", command], stdout=subprocess.PIPE, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.stdout.close()
    return os.waitstatus_to_exitcode(status), output, usage.ru_utime + usage.ru_stime


def test_reads_the_ngspice_process(tmp_path):
    code, output, total = run_under(tmp_path, "ngspice")
    assert code == 0
    name, _, value = output.strip().partition(" = ")
    assert name == "cpu_s"
    # the shell's own CPU, without the script's, which the wait counts too
    assert total - 0.15 <= float(value) <= total
    assert float(value) > 0.2


def test_names_its_figure(tmp_path):
    code, output, _ = run_under(tmp_path, "ngspice", figure="load_s")
    assert code == 0
    assert output.startswith("load_s = ")


def test_fails_without_ngspice_above(tmp_path):
    code, output, _ = run_under(tmp_path, "othersim")
    assert code != 0
    assert output.startswith("Error:")
    assert "cpu_s =" not in output
