"""Tests of the CPU record a command bench prints when it ends (model/kniq/benchcpu.py)."""

import re
import subprocess
import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parents[1] / "model"

BURN = "import time\nt = time.process_time()\nwhile time.process_time() - t < {s}: pass\n"


def run_bench(body):
    script = (f"import sys, subprocess\nsys.path.insert(0, {str(MODEL)!r})\n"
              "from kniq.benchcpu import report_at_exit\nreport_at_exit()\n" + body)
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    found = re.findall(r"(?m)^bench_cpu_s = ([0-9.]+)$", done.stderr)
    return done, found


def test_a_childs_cpu_counts_once_it_was_waited_for():
    # a child that burns 0.5 s of CPU: the bench prints about 0.5 s plus two interpreters' start
    done, found = run_bench(f"subprocess.run([sys.executable, '-c', {BURN.format(s=0.5)!r}])\n")
    assert done.returncode == 0 and len(found) == 1
    assert 0.5 <= float(found[0]) < 0.95


def test_own_cpu_counts_too_and_a_failing_bench_still_reports():
    done, found = run_bench(BURN.format(s=0.3) + "sys.exit(3)\n")
    assert done.returncode == 3 and len(found) == 1
    assert 0.3 <= float(found[0]) < 0.6
