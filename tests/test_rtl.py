"""Builds every RTL image with scripts/rtl.tcl and runs the plain-Icarus bench of kniq_ctrl
(tests/rtl/tb_kniq_ctrl.sv: reset, band search on a known answer, registers, bypass, hold), and
checks its verdict and printed figures. The closed-loop bench around the model is bench logic."""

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
    images = ["kniq_ctrl_cosim", "kniq_integ_cosim", "kniq_integ_cosim_short",
              "kniq_integ_cosim_loop", "tb_kniq_ctrl"] + [f"kniq_ctrl_cosim_loop_b{b}"
                                                          for b in range(16)]
    for name in images:
        assert (ROOT / f"build/rtl/{name}.vvp").is_file(), name
    run = subprocess.run(["vvp", "-n", "build/rtl/tb_kniq_ctrl.vvp"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    return run


def test_ctrl_bench_passes(bench_output):
    out = bench_output.stdout + bench_output.stderr
    assert bench_output.returncode == 0, out
    assert figure(out, "failures") == 0, out
    assert "FAIL" not in out


def test_ctrl_bench_ran_its_checks(bench_output):
    out = bench_output.stdout
    assert figure(out, "checks") >= 30, out
    assert re.search(r"^\d+ passed, 0 failed$", out, re.M), out


def test_ctrl_reset_leaves_no_unknown_output(bench_output):
    assert figure(bench_output.stdout, "reset_unknown_outputs") == 0


def test_figure_parser_rejects_missing_and_garbled():
    with pytest.raises(AssertionError):
        figure("checks = 12\n", "failures")
    with pytest.raises(AssertionError):
        figure("failures = none\n", "failures")
    assert figure("x\nfailures = 3\n", "failures") == 3
