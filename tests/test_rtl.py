"""Runs the self-checking RTL bench of the correction integrators (tests/rtl/tb_kniq_integ.sv) in
Icarus Verilog, built by scripts/rtl.tcl, and checks its verdict and printed figures."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]



def figure(text, name):
    """The number printed as `name = number`; fails when it is missing."""
    m = re.search(rf"^{re.escape(name)} = (-?\d+)$", text, re.M)
    assert m, f"{name} not printed"
    return int(m.group(1))


@pytest.fixture(scope="module")
def bench_output():
    build = subprocess.run(["tclsh", "scripts/rtl.tcl"], cwd=ROOT, capture_output=True,
                           text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr
    assert (ROOT / "build/rtl/kniq_integ_cosim.vvp").is_file()
    run = subprocess.run(["vvp", "-n", "build/rtl/tb_kniq_integ.vvp"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    return run


def test_integ_bench_passes(bench_output):
    out = bench_output.stdout + bench_output.stderr
    assert bench_output.returncode == 0, out
    assert figure(out, "failures") == 0, out
    assert "FAIL" not in out


def test_integ_bench_ran_its_checks(bench_output):
    out = bench_output.stdout
    assert figure(out, "checks") >= 40, out
    assert re.search(r"^\d+ passed, 0 failed$", out, re.M), out


def test_integ_reset_leaves_no_unknown_output(bench_output):
    assert figure(bench_output.stdout, "reset_unknown_outputs") == 0


def test_figure_parser_rejects_missing_and_garbled():
    with pytest.raises(AssertionError):
        figure("checks = 12\n", "failures")
    with pytest.raises(AssertionError):
        figure("failures = none\n", "failures")
    assert figure("x\nfailures = 3\n", "failures") == 3
