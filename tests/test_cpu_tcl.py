"""Tests of the CPU time that a command bench reads of itself and its children (benches/cpu.tcl)."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cpu.tcl"

# about a third of a second of CPU in a child that the bench waits for
BENCH = """
source {script}
exec sh -c {{i=0; while [ $i -lt 200000 ]; do i=$((i + 1)); done}}
puts [cpu_seconds]
"""


def run_bench(tmp_path, text):
    bench = tmp_path / "bench.tcl"
    bench.write_text(text)
    process = subprocess.Popen(["tclsh", str(bench)], stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    output = process.stdout.read()
    process.stderr.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.stdout.close()
    process.stderr.close()
    return os.waitstatus_to_exitcode(status), output, usage.ru_utime + usage.ru_stime


def test_counts_the_children_it_waited_for(tmp_path):
    code, output, total = run_bench(tmp_path, BENCH.format(script=SCRIPT))
    assert code == 0
    # the whole of tclsh and its child, less what tclsh spends after reading the figure
    assert total - 0.1 <= float(output) <= total
    assert float(output) > 0.15


def test_missing_proc_entry_fails(tmp_path):
    code, output, _ = run_bench(tmp_path, f"source {SCRIPT}\nproc pid {{}} {{ return 0 }}\nputs [cpu_seconds]\n")
    assert code != 0
    assert output == ""
