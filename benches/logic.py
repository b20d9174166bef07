#!/usr/bin/env python3
"""Bench `logic`: the self-checking bench of kniq_ctrl, closed around the phase-domain model.

Builds rtl/kniq_ctrl.sv and its blocks (the source list rtl/kniq_ctrl.f) with Icarus Verilog
through cocotb's runner, runs the cocotb tests of tests/logic/kniq_ctrl_tests.py (the model's plant
a phase, kniq.phaseplant.PhasePlant, with the block and per-phase figures of
tests/cases/params_<corner>.json; the Python mirror model/kniq/logic.py beside the RTL every cycle,
its ports, read data and the trim's registers), and prints:

    miss: CASE: CHECK (DETAIL)        for every failed check (a failing case stays in, listed)
    listed miss: CASE: WHAT (DETAIL)  for every known shortfall of the design that a case shows:
                                      its checks verify the outcome the design gives (they pass),
                                      and the line names the shortfall; not a failure
    checks = N                        checks made
    failures = N                      failed checks (signoff row logic_bench)
    listed_misses = N                 listed misses
    reset_unknown_outputs = N         outputs x or z after reset (signoff row logic_reset)
    cold_start_<corner>_<f>ghz_us = T model time from reset release to done (-1: not done)
    cold_start_<corner>_<f>ghz_<d>pct_us = T  the same at an input of duty d % (-1: not done)

It exits non-zero when the simulator cannot build or run the RTL, when a cocotb test stops on an
error, or when the results are missing or unreadable: a check that cannot run is never a pass.
Works in $SIGNOFF_DIR (else build/logic). No process corner bears on it (no_corners).

The RTL is built once; each cocotb test then runs in its own Icarus process (a simulation of its
own from time zero: every test starts by resetting the design), in its own folder tests/TEST/
(results.xml, logic_results.json, sim.log), at most $KNIQ_JOBS of them at once (default 3,
model/kniq/pool.py), the longest first. The checks are gathered in the order of TESTS, as one
process running the tests one after the other gives them.
"""

from __future__ import annotations

import copy
import json
import os
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from kniq.pool import JOBS_VARIABLE, Pool, PoolError  # noqa: E402

SOURCE_LIST = ROOT / "rtl" / "kniq_ctrl.f"
TEST_MODULE = "kniq_ctrl_tests"
TESTS = ("reset_test", "cold_start_test", "duty_cold_start_test", "saturation_test",
         "out_of_range_test", "loss_of_lock_test", "hold_test", "search_hold_restart_test",
         "bypass_hold_codes_test", "register_test", "noisy_cold_start_test", "still_line_test")
# The order in which the tests are started: the longest first (the duty cold starts, 30 cases,
# the longest of all; then the cold starts, bypass and hold over every code, the saturations with
# their retry)
START_ORDER = ("duty_cold_start_test", "cold_start_test", "bypass_hold_codes_test",
               "saturation_test", "out_of_range_test", "loss_of_lock_test", "register_test",
               "noisy_cold_start_test", "still_line_test", "hold_test", "search_hold_restart_test",
               "reset_test")


def fail(msg: str) -> None:
    print(f"logic: {msg}", file=sys.stderr)
    sys.exit(1)


def rtl_sources(path: Path = SOURCE_LIST) -> list[str]:
    """kniq_ctrl's RTL files in compile order, from the one source list rtl/kniq_ctrl.f (one file
    a line, relative to rtl/; // comments and blank lines skipped). Raises ValueError on a missing
    or garbled list."""
    if not path.is_file():
        raise ValueError(f"missing source list {path}")
    files = []
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("//"):
            continue
        if len(line.split()) != 1 or not line.endswith((".sv", ".v")):
            raise ValueError(f"{path.name}:{n}: not one source file: {line!r}")
        files.append(line)
    if not files or files[0] != "kniq_pkg.sv":
        raise ValueError(f"{path.name}: the list must start with kniq_pkg.sv")
    return files


def summarize(data: dict) -> tuple[list[str], dict]:
    """The printed lines and figures of a results document (raises on a malformed one)."""
    checks = data["checks"]
    figures = dict(data["figures"])
    misses = data.get("misses", [])
    if not isinstance(checks, list) or not checks:
        raise ValueError("no checks in the results")
    if not isinstance(misses, list):
        raise ValueError("listed misses that are not a list")
    lines = []
    failures = 0
    for c in checks:
        if not isinstance(c.get("ok"), bool):
            raise ValueError(f"a check without a verdict: {c}")
        if not c["ok"]:
            failures += 1
            lines.append(f"miss: {c['case']}: {c['check']} ({c['detail']})")
    for m in misses:
        lines.append(f"listed miss: {m['case']}: {m['miss']} ({m['detail']})")
    if "reset_unknown_outputs" not in figures:
        raise ValueError("the reset test did not report")
    lines.append(f"checks = {len(checks)}")
    lines.append(f"failures = {failures}")
    lines.append(f"listed_misses = {len(misses)}")
    lines.append(f"reset_unknown_outputs = {int(figures.pop('reset_unknown_outputs'))}")
    for k in sorted(figures):
        lines.append(f"{k} = {figures[k]:.4g}")
    return lines, {"failures": failures}


def merge(documents: list[dict]) -> dict:
    """One results document from those of the tests' processes, in the order given: their checks
    and listed misses one after the other, their figures together (a figure that two of them
    report is an error)."""
    checks, figures, misses = [], {}, []
    for doc in documents:
        part = doc["checks"]
        if not isinstance(part, list):
            raise ValueError("a results document whose checks are not a list")
        listed = doc.get("misses", [])
        if not isinstance(listed, list):
            raise ValueError("a results document whose listed misses are not a list")
        checks += part
        misses += listed
        for k, v in dict(doc["figures"]).items():
            if k in figures:
                raise ValueError(f"figure {k} reported by two tests")
            figures[k] = v
    return {"checks": checks, "figures": figures, "misses": misses}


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


def run_test(pool: Pool, built, build_dir: Path, work: Path, test: str, env_path: str) -> tuple[str, dict | None]:
    """One cocotb test in its own Icarus process, in work/tests/TEST; returns its outcome (pass,
    fail: stopped on an error) and its results document (None where a failed test wrote none).
    Raises RuntimeError when it cannot run, or reports nothing, or reports another test. built:
    the runner that built the RTL; each test runs on a copy of it (test() sets its own state)."""
    folder = work / "tests" / test
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "logic_results.json"
    xml = folder / "results.xml"
    for f in (results, xml):
        if f.exists():
            f.unlink()
    runner = copy.copy(built)
    with pool.slot():
        try:
            runner.test(hdl_toplevel="kniq_ctrl", test_module=TEST_MODULE, test_dir=folder, build_dir=build_dir,
                        results_xml=str(xml), test_filter=rf"\.{re.escape(test)}$",
                        extra_env={"KNIQ_LOGIC_RESULTS": str(results), "PYTHONPATH": env_path},
                        log_file=folder / "sim.log")
        except (Exception, SystemExit) as exc:     # the runner exits where the simulator fails
            raise RuntimeError(f"Icarus run of {test} failed: {exc!r} (see {folder / 'sim.log'})") from None
    if not xml.is_file():
        raise RuntimeError(f"the simulator wrote no results for {test} ({xml})")
    outcomes = test_outcomes(xml)
    if list(outcomes) != [test]:
        raise RuntimeError(f"the run of {test} reported the tests {sorted(outcomes)} (see {folder / 'sim.log'})")
    if not results.is_file():
        if outcomes[test] == "pass":
            raise RuntimeError(f"no results file {results}")
        return outcomes[test], None
    return outcomes[test], json.loads(results.read_text())


def main() -> int:
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        fail("cocotb is not installed (requirements.txt)")
    try:
        pool = Pool()
    except PoolError as exc:
        fail(str(exc))
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    build_dir = work / "sim_build"
    results = work / "logic_results.json"
    if results.exists():
        results.unlink()
    try:
        rtl = rtl_sources()
    except ValueError as exc:
        fail(str(exc))
    for f in rtl:
        if not (ROOT / "rtl" / f).is_file():
            fail(f"missing rtl/{f}")
    env_path = os.pathsep.join([str(ROOT / "model"), str(ROOT / "tests" / "logic"),
                                os.environ.get("PYTHONPATH", "")])
    os.environ["PYTHONPATH"] = env_path
    # cocotb's runner hands the simulator this process's sys.path: the test module's folder on it
    # (each test runs in a folder of its own, not in tests/logic)
    for folder in (ROOT / "tests" / "logic", ROOT / "model"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / f for f in rtl], includes=[ROOT / "rtl"],
                     hdl_toplevel="kniq_ctrl", build_args=["-g2012"], build_dir=build_dir,
                     always=True, timescale=("1ns", "1ps"), log_file=work / "build.log")
    except (Exception, SystemExit) as exc:  # the simulator could not build the RTL
        fail(f"Icarus build failed: {exc!r} (see {work / 'build.log'})")
    if sorted(START_ORDER) != sorted(TESTS):
        fail("START_ORDER does not hold each test of TESTS once")
    print(f"logic: up to {pool.jobs} Icarus runs at once (${JOBS_VARIABLE})", file=sys.stderr)
    pool.stop_on_signals()
    with pool:
        futures = {t: pool.submit(run_test, pool, runner, build_dir, work, t, env_path) for t in START_ORDER}
        outcomes, documents, errors = {}, {}, []
        for t in TESTS:
            try:
                outcomes[t], documents[t] = futures[t].result()
            except (RuntimeError, PoolError, ValueError) as exc:
                errors.append(f"{t}: {exc}")
    if errors:
        fail("; ".join(errors))
    try:
        # a test that stopped on an error before its first check adds none (and fails the bench below)
        merged = merge([documents[t] for t in TESTS if documents[t] is not None])
        results.write_text(json.dumps(merged, indent=1))
        lines, _ = summarize(merged)
    except (ValueError, KeyError, TypeError, json.JSONDecodeError) as exc:
        fail(f"unreadable results: {exc}")
    for line in lines:
        print(line)
    crashed = [t for t in TESTS if outcomes[t] != "pass"]
    if crashed:
        fail(f"cocotb tests stopped on an error: {', '.join(crashed)} (see {work / 'tests'}/TEST/sim.log)")
    return 0


if __name__ == "__main__":
    from kniq.benchcpu import report_at_exit  # noqa: E402
    report_at_exit()
    sys.exit(main())
