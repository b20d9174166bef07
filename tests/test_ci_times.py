"""Tests of scripts/ci_times.py: wall times from the run files' times, CPU from the benches'
printed line, faults' reruns, and folders that must fail."""

import importlib.util
import os
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("ci_times", Path(__file__).resolve().parents[1] / "scripts" / "ci_times.py")
ci_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ci_times)

T0 = 1_800_000_000


def make_run(folder, start, end, text="x = 1\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log.cmd").write_text("cd . && python3 benches/x.py\n")
    (folder / "command.log").write_text(text)
    os.utime(folder / "command.log.cmd", (T0 + start, T0 + start))
    os.utime(folder / "command.log", (T0 + end, T0 + end))


def test_known_spans_and_cpu(tmp_path):
    make_run(tmp_path / "spec/loop/tt_0.70V_25C", 0, 1200, "lock_error_ps = 7\nbench_cpu_s = 1500.0\n")
    make_run(tmp_path / "spec/model/ss_0.665V_100C", 60, 420, "bench_cpu_s = 30\n")
    fault = tmp_path / "faults/lcap"
    make_run(fault / "run/spec/model/tt_0.70V_25C", 2000, 2300, "bench_cpu_s = 600\n")
    (fault / "run.log.cmd").write_text("cd x\n")
    (fault / "run.log").write_text("FAIL\n")
    os.utime(fault / "run.log.cmd", (T0 + 1990, T0 + 1990))
    os.utime(fault / "run.log", (T0 + 2600, T0 + 2600))
    rows = ci_times.runs(tmp_path)
    assert rows == [("spec", "loop", "tt_0.70V_25C", 1200, 1500.0), ("spec", "model", "ss_0.665V_100C", 360, 30.0),
                    ("fault lcap", "(whole rerun)", "", 610, None), ("fault lcap", "model", "tt_0.70V_25C", 300, 600.0)]
    text = ci_times.table(rows)
    assert "| spec | loop | tt_0.70V_25C | 20.0 | 25.0 |" in text
    assert "| spec | model | ss_0.665V_100C | 6.0 | 0.5 |" in text
    assert "| fault lcap | (whole rerun) |  | 10.2 |  |" in text


def test_a_bench_that_printed_no_cpu_says_so(tmp_path):
    make_run(tmp_path / "spec/line/tt_0.70V_25C_temp_0", 0, 240)
    assert "| spec | line | tt_0.70V_25C_temp_0 | 4.0 | not printed |" in ci_times.table(ci_times.runs(tmp_path))


@pytest.mark.parametrize("text", ["bench_cpu_s = fast\n", "bench_cpu_s = 1\nbench_cpu_s = 2\n", "bench_cpu_s = -3\n"])
def test_a_garbled_cpu_line_fails(tmp_path, text):
    make_run(tmp_path / "spec/djit/tt_0.70V_25C", 0, 10, text)
    with pytest.raises(ci_times.TimesError):
        ci_times.runs(tmp_path)


def test_a_run_that_ends_before_it_starts_fails(tmp_path):
    make_run(tmp_path / "spec/djit/tt_0.70V_25C", 100, 10)
    with pytest.raises(ci_times.TimesError):
        ci_times.runs(tmp_path)


def test_a_missing_start_file_or_an_empty_folder_fails(tmp_path):
    with pytest.raises(ci_times.TimesError):
        ci_times.runs(tmp_path)
    make_run(tmp_path / "spec/djit/tt_0.70V_25C", 0, 10)
    (tmp_path / "spec/djit/tt_0.70V_25C/command.log.cmd").unlink()
    with pytest.raises(ci_times.TimesError):
        ci_times.runs(tmp_path)
    assert ci_times.main([str(tmp_path)]) == 1
