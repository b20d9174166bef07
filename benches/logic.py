#!/usr/bin/env python3
"""Bench `logic`: the self-checking bench of kniq_ctrl, closed around the phase-domain model.

Builds rtl/kniq_ctrl.sv and its blocks with Icarus Verilog through cocotb's runner, runs the
cocotb tests of tests/logic/kniq_ctrl_tests.py (the model's plant, kniq.plant.AnalogPlant, with
the block parameters of tests/cases/params_<corner>.json; the Python mirror model/kniq/logic.py
beside the RTL every cycle), and prints:

    miss: CASE: CHECK (DETAIL)        for every failed check (a failing case stays in, listed)
    checks = N                        checks made
    failures = N                      failed checks (signoff row logic_bench)
    reset_unknown_outputs = N         outputs x or z after reset (signoff row logic_reset)
    cold_start_<corner>_<f>ghz_us = T model time from reset release to done (-1: not done)

It exits non-zero when the simulator cannot build or run the RTL, when a cocotb test stops on an
error, or when the results are missing or unreadable: a check that cannot run is never a pass.
Works in $SIGNOFF_DIR (else build/logic). No process corner bears on it (no_corners).
"""

from __future__ import annotations

import json
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["kniq_pkg.sv", "kniq_integ.sv", "kniq_bandsearch.sv", "kniq_lockdet.sv", "kniq_seq.sv",
       "kniq_regs.sv", "kniq_ctrl.sv"]
TEST_MODULE = "kniq_ctrl_tests"
TESTS = ("reset_test", "cold_start_test", "out_of_range_test", "loss_of_lock_test", "hold_test",
         "bypass_test", "register_test")


def fail(msg: str) -> None:
    print(f"logic: {msg}", file=sys.stderr)
    sys.exit(1)


def summarize(data: dict) -> tuple[list[str], dict]:
    """The printed lines and figures of a results document (raises on a malformed one)."""
    checks = data["checks"]
    figures = dict(data["figures"])
    if not isinstance(checks, list) or not checks:
        raise ValueError("no checks in the results")
    lines = []
    failures = 0
    for c in checks:
        if not isinstance(c.get("ok"), bool):
            raise ValueError(f"a check without a verdict: {c}")
        if not c["ok"]:
            failures += 1
            lines.append(f"miss: {c['case']}: {c['check']} ({c['detail']})")
    if "reset_unknown_outputs" not in figures:
        raise ValueError("the reset test did not report")
    lines.append(f"checks = {len(checks)}")
    lines.append(f"failures = {failures}")
    lines.append(f"reset_unknown_outputs = {int(figures.pop('reset_unknown_outputs'))}")
    for k in sorted(figures):
        lines.append(f"{k} = {figures[k]:.4g}")
    return lines, {"failures": failures}


def test_outcomes(xml_path: Path) -> dict[str, str]:
    """Each cocotb test's outcome (pass, fail, error) from the runner's results file."""
    tree = ET.parse(xml_path)
    out = {}
    for tc in tree.iter("testcase"):
        name = tc.get("name", "")
        if tc.find("failure") is not None or tc.find("error") is not None:
            out[name] = "fail"
        elif tc.find("skipped") is not None:
            out[name] = "skipped"
        else:
            out[name] = "pass"
    return out


def main() -> int:
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        fail("cocotb is not installed (requirements.txt)")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    build_dir = work / "sim_build"
    results = work / "logic_results.json"
    if results.exists():
        results.unlink()
    for f in RTL:
        if not (ROOT / "rtl" / f).is_file():
            fail(f"missing rtl/{f}")
    env_path = os.pathsep.join([str(ROOT / "model"), str(ROOT / "tests" / "logic"),
                                os.environ.get("PYTHONPATH", "")])
    os.environ["PYTHONPATH"] = env_path
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / f for f in RTL], includes=[ROOT / "rtl"],
                     hdl_toplevel="kniq_ctrl", build_args=["-g2012"], build_dir=build_dir,
                     always=True, timescale=("1ns", "1ps"), log_file=work / "build.log")
    except Exception as exc:  # the simulator could not build the RTL
        fail(f"Icarus build failed: {exc} (see {work / 'build.log'})")
    xml = work / "results.xml"
    if xml.exists():
        xml.unlink()
    try:
        runner.test(hdl_toplevel="kniq_ctrl", test_module=TEST_MODULE,
                    test_dir=ROOT / "tests" / "logic", build_dir=build_dir, results_xml=str(xml),
                    extra_env={"KNIQ_LOGIC_RESULTS": str(results), "PYTHONPATH": env_path},
                    log_file=work / "sim.log")
    except Exception as exc:
        fail(f"Icarus run failed: {exc} (see {work / 'sim.log'})")
    if not xml.is_file():
        fail(f"the simulator wrote no results ({xml})")
    outcomes = test_outcomes(xml)
    missing = [t for t in TESTS if t not in outcomes]
    if missing:
        fail(f"tests that did not run: {', '.join(missing)} (see {work / 'sim.log'})")
    if not results.is_file():
        fail(f"no results file {results}")
    try:
        lines, _ = summarize(json.loads(results.read_text()))
    except (ValueError, KeyError, TypeError, json.JSONDecodeError) as exc:
        fail(f"unreadable results: {exc}")
    for line in lines:
        print(line)
    crashed = [t for t, o in outcomes.items() if o != "pass"]
    if crashed:
        fail(f"cocotb tests stopped on an error: {', '.join(crashed)} (see {work / 'sim.log'})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
