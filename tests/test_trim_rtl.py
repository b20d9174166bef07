"""kniq_trim (rtl/kniq_trim.sv) against its mirror TrimPP, cycle by cycle: the cocotb bench
tests/logic/kniq_trim_tests.py on Icarus Verilog, built with -g2012. Every case must pass; a
missing simulator or cocotb fails (it is in requirements.txt)."""

import os
import shutil
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "kniq_pkg.sv", ROOT / "rtl" / "kniq_trim.sv"]
CASES = ("plant_straight_rate0", "plant_straight_rate3", "plant_measured_table", "random_streams",
         "random_streams_rate2", "random_rails_saturate", "own_clip_saturates", "reset_in_a_run")


def outcomes(results: Path) -> dict:
    """Each test's outcome (pass or fail) from cocotb's results file (JUnit XML)."""
    out = {}
    for case in ET.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        out[case.get("name")] = "fail" if failed else "pass"
    return out


def test_kniq_trim_matches_its_mirror(tmp_path):
    from cocotb_tools.runner import get_runner
    assert shutil.which("iverilog"), "Icarus Verilog (iverilog) is not installed"
    env_path = os.pathsep.join([str(ROOT / "model"), str(ROOT / "tests" / "logic"),
                                os.environ.get("PYTHONPATH", "")])
    for folder in (ROOT / "tests" / "logic", ROOT / "model"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, includes=[ROOT / "rtl"], hdl_toplevel="kniq_trim",
                 build_args=["-g2012"], build_dir=tmp_path / "build", always=True,
                 timescale=("1ns", "1ps"), log_file=tmp_path / "build.log")
    try:
        runner.test(hdl_toplevel="kniq_trim", test_module="kniq_trim_tests",
                    build_dir=tmp_path / "build", test_dir=tmp_path,
                    extra_env={"PYTHONPATH": env_path}, log_file=tmp_path / "sim.log",
                    results_xml=str(tmp_path / "results.xml"))
    except SystemExit:                  # the runner exits where a test failed: read its results
        pass
    results = tmp_path / "results.xml"
    assert results.is_file(), f"no results file\n{(tmp_path / 'sim.log').read_text()[-4000:]}"
    got = outcomes(results)
    log = (tmp_path / "sim.log").read_text()
    assert sorted(got) == sorted(CASES), f"cases run: {sorted(got)}\n{log[-4000:]}"
    failed = [c for c, o in got.items() if o != "pass"]
    assert not failed, f"failed: {failed}\n{log[-6000:]}"


@pytest.mark.parametrize("wait, refused", [("16'h2222", False), ("16'h3443", False),
                                           ("16'h2220", True), ("16'h0222", True), ("16'h0002", True)])
def test_kniq_trim_refuses_a_zero_wait(tmp_path, wait, refused):
    """A 4-bit wait of 0 at any RATE is an elaboration error (a plain 2 for 16'h2222 leaves three
    RATEs without a wait); four waits of 1 or more build."""
    import subprocess
    assert shutil.which("iverilog"), "Icarus Verilog (iverilog) is not installed"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "kniq_trim",
                           f"-Pkniq_trim.WaitCyclesP={wait}", "-o", str(tmp_path / "t.vvp")]
                          + [str(s) for s in SOURCES], capture_output=True, text=True)
    text = done.stdout + done.stderr
    if refused:
        assert done.returncode != 0 and "WaitCyclesP is 0" in text, text
    else:
        assert done.returncode == 0, text
