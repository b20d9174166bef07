"""Tests of scripts/quad_table.py: the per-job table from a bench's printed lines, the worse end
in both orders, and a log that lacks a figure or holds no job."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import quad_table  # noqa: E402


def log(job="seed_3", drop=None):
    lines = [f"{job}_vctrl_v = 0.25310", f"{job}_static_error_ps = -1.850",
             f"{job}_end_a_codes: duty 250 260 256 251 shift 60 66 64 70"]
    for k in range(4):
        lines += [f"{job}_pre_spacing{k}_ps = {k - 1.5:.3f}",
                  f"{job}_end_a_spacing{k}_ps = {0.1 * (k + 1):.3f}",
                  f"{job}_end_b_spacing{k}_ps = {-0.2 * (k + 1):.3f}",
                  f"{job}_pre_duty_ph{90 * k}_pct = 48.0",
                  f"{job}_end_a_duty_ph{90 * k}_pct = 50.2",
                  f"{job}_end_b_duty_ph{90 * k}_pct = 49.9"]
    return "\n".join(l for l in lines if drop is None or drop not in l)


def test_table_row_takes_the_worse_end():
    rows = quad_table.table(quad_table.jobs(log(), "seed"))
    assert len(rows) == 3
    row = rows[2]
    assert "| seed_3 | 0.25310 | -1.850 | 250 260 256 251 | 60 66 64 70 |" in row
    assert "-0.20 / -0.40 / -0.60 / -0.80" in row      # end b farther from zero each time
    assert "50.20 / 50.20 / 50.20 / 50.20" in row      # end a farther from 50 %


def test_worse_both_orders():
    assert quad_table.worse(0.3, -0.5) == -0.5
    assert quad_table.worse(-0.5, 0.3) == -0.5
    assert quad_table.worse(49.0, 50.5, 50.0) == 49.0


def test_a_missing_figure_or_no_job_fails(tmp_path):
    with pytest.raises(KeyError):
        quad_table.table(quad_table.jobs(log(drop="end_b_spacing2"), "seed"))
    path = tmp_path / "empty.log"
    path.write_text("cpu_s = 1\n")
    assert quad_table.main([str(path)]) == 1
    assert quad_table.main([str(tmp_path / "absent.log")]) == 1


def test_a_failed_job_is_a_row_that_says_so_and_a_band_alone_is_not_a_job_that_ran():
    rows = quad_table.table(quad_table.jobs(log() + "\nseed_8_band = 2\n", "seed"))
    assert len(rows) == 4 and rows[3].startswith("| seed_8 | failed: no trimmed figure")
    assert rows[3].count("|") == rows[0].count("|")
    # a job that ran through and lacks a figure still fails, its band beside it or not
    with pytest.raises(KeyError):
        quad_table.table(quad_table.jobs(log(drop="vctrl_v") + "\nseed_3_band = 2\n", "seed"))
