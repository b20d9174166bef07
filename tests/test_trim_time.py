"""Tests of scripts/trim_time.py (the trim's settling time on fixed-seed plants)."""

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "trim_time.py"
spec = importlib.util.spec_from_file_location("trim_time", SCRIPT)
trim_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_time)


def test_summary_known_answer_in_both_orders():
    values = [40, 10, 30, 20, 50, 60, 70, 80, 90, 100]
    assert trim_time.summary(values) == (60, 100, 100)
    assert trim_time.summary(list(reversed(values))) == (60, 100, 100)
    assert trim_time.summary([7]) == (7, 7, 7)
    with pytest.raises(RuntimeError):
        trim_time.summary([])


def test_a_perfect_plant_settles_on_the_schedule(capsys):
    """No error, no offset: every seed alike; the duty searches' halvings down to
    TrimShiftStartStep (two slots a round while SEL 0/1 run alone), then the spacing searches'
    halvings to one LSB and their calm decision in rounds of six slots (SEL 0, 1, and 2, 3 in each
    of the ring's two configurations) with the SEL 0 slot's two extra cycles: within a round of
    that."""
    args = ["--seeds", "3", "--duty-mean", "0", "--duty-sigma", "0", "--spacing-sigma", "0",
            "--duty-offset", "0", "--spacing-offset", "0"]
    assert trim_time.main(args) == 0
    out = capsys.readouterr().out
    assert "settled 3, saturated 0" in out
    line = next(l for l in out.splitlines() if l.startswith("ckl_cycles"))
    med, p90, top = (int(x.split()[0]) for x in line.split("=")[1].split(","))
    assert med == p90 == top
    p = trim_time.load()
    slot = p.TrimWaitRate0 + p.TrimMeasCycles                  # the default RATE 0
    duty_alone = (p.TrimDutyStepInit // p.TrimShiftStartStep).bit_length() - 1
    spacing = p.TrimShiftStepInit.bit_length() + p.TrimSettleDecisions
    round_ = 6 * slot + 2              # six slots and the SEL 0 slot's two extra wait cycles
    expected = 2 * duty_alone * slot + spacing * round_
    assert abs(med - expected) <= round_, (med, expected)
    assert "(at 2 GHz)" in out


def test_every_seed_saturating_fails(capsys):
    # a duty DAC of 0.01 ps a code spans 1.3 ps: the 10 ps short high time is out of reach
    assert trim_time.main(["--seeds", "3", "--duty-lsb", "0.01"]) == 1
    assert "no seed settled" in capsys.readouterr().err


def test_a_seed_that_does_neither_is_listed(capsys):
    """Ten slots are too few to settle: every seed is listed as a miss, none dropped."""
    assert trim_time.main(["--seeds", "4", "--max-slots", "10"]) == 1
    out = capsys.readouterr().out
    assert "settled 0, saturated 0, neither 4" in out
    assert "neither_seeds (misses): 0 1 2 3" in out


def test_the_chop_offset_spent_in_the_own_slots_saturates(capsys):
    """A shift DAC of 0.1 ps a code spans +-6.4 ps: a chop offset of 7.3 ps a slice does not fit
    in the spacing searches' own slots, and every seed saturates (the clip is counted); with no
    chop offset the same plants mostly fit."""
    assert trim_time.main(["--seeds", "4", "--shift-lsb", "0.1", "--spacing-chop", "7.3"]) == 1
    assert "settled 0, saturated 4, neither 0" in capsys.readouterr().out
    trim_time.main(["--seeds", "4", "--shift-lsb", "0.1"])
    out = capsys.readouterr().out
    assert "neither 0" in out and "settled 0," not in out


def test_a_missing_table_fails(capsys, tmp_path):
    assert trim_time.main(["--seeds", "2", "--shift-table", str(tmp_path / "none.csv")]) == 1
    assert "no such table" in capsys.readouterr().err


# The trim on bench act's measured tables of kniq_sdac (22 codes each at 20 periods a code, the
# codes between filled in linearly; tests/cases/act_sdac_sampled_*.csv, commit 97d63b6's cell),
# the chop's offset of +-7.3 ps on every slice's XOR (bench det_pp's top-pair lag at tt), the duty
# DAC linear at the corner's measured LSB, 200 fixed-seed plants: the counts recorded in the
# datasheet (section "Per-phase trim: the algorithm"). The plants that neither settle nor
# saturate are listed misses (design note "Per-phase trim: plants that do not settle on the measured
# shift DAC": the table's bend, with its change of high time, couples the running sums' loops).
# On the tables of commit ebbb4e3's cell the misses were tt 2 / 6, ss 5 / 4, ff 8 / 5, none
# saturated; on commit 97d63b6's (the DACs' gate networks and the phase path rebuilt for the
# random-jitter row: design note "Random jitter: the trim DACs and the phase path's loads") tt
# 3 / 4, ss 1 / 7, ff 8 / 7, and at ff 6 / 4 plants saturate, where the shift DAC's earlier end is
# 14.2 ps (16.4 ps before).
CASES = pathlib.Path(__file__).resolve().parent / "cases"
TABLE_RUNS = {
    ("tt_0.70V_25C", 0.162, 7.3): (197, 0, (37, 88, 90)),
    ("tt_0.70V_25C", 0.162, -7.3): (196, 0, (38, 91, 124, 188)),
    ("ff_0.735V_0C", 0.168, 7.3): (186, 6, (11, 31, 34, 61, 78, 119, 169, 182)),
    ("ff_0.735V_0C", 0.168, -7.3): (189, 4, (33, 45, 102, 107, 139, 163, 183)),
    ("ss_0.665V_100C", 0.212, 7.3): (199, 0, (110,)),
    ("ss_0.665V_100C", 0.212, -7.3): (193, 0, (14, 42, 104, 116, 138, 141, 186)),
}


def _table_args(corner, duty_lsb, chop):
    return ["--shift-table", str(CASES / f"act_sdac_sampled_{corner}.csv"), "--interpolate",
            "--spacing-chop", str(chop), "--duty-lsb", str(duty_lsb)]


@pytest.mark.parametrize("key", sorted(TABLE_RUNS))
def test_measured_tables_counts(key, capsys):
    settled, sat, neither = TABLE_RUNS[key]
    assert trim_time.main(_table_args(*key)) == 0
    out = capsys.readouterr().out
    assert f"settled {settled}, saturated {sat}, neither {len(neither)}" in out
    listed = " ".join(map(str, neither)) or "none"
    assert f"neither_seeds (misses): {listed}" in out


MISSES = [(k, seed) for k, v in sorted(TABLE_RUNS.items()) for seed in v[2]]


@pytest.mark.parametrize("key,seed", MISSES)
@pytest.mark.xfail(strict=True, reason="listed miss: the plant neither settles nor saturates on the "
                                       "measured table (its bend and change of high time)")
def test_measured_table_miss_settles(key, seed):
    from kniq.logic import TrimPP, run_trim
    a = trim_time.parse(_table_args(*key))
    r = run_trim(trim_time.plant_of(seed, a), TrimPP())
    assert r["sat"] or r["cycles"] is not None


def test_corners_prints_every_corner_and_the_worse_chop(capsys):
    """--corners: one line a case of the measured tables and, a corner, the worse of its two chops
    (the larger figure of each column, taken from the two cases' lines)."""
    assert trim_time.main(["--corners", "--seeds", "3"]) == 0
    out = capsys.readouterr().out
    assert "trim at RATE 0, times at 2 GHz" in out
    for corner, _ in trim_time.CORNERS:
        rows = [l for l in out.splitlines() if l.startswith(f"{corner} chop")]
        assert len(rows) == 2
        cycles = [[int(x) for x in r.split("|")[5].split("/")] for r in rows]
        worst = [max(a, b) for a, b in zip(*cycles)]
        line = next(l for l in out.splitlines() if l.startswith(f"trim_cycles_{corner} = "))
        assert line == f"trim_cycles_{corner} = {worst[0]} median, {worst[1]} p90, {worst[2]} slowest"
        us = next(l for l in out.splitlines() if l.startswith(f"trim_us_{corner} = "))
        assert f"{worst[2] * 4e-3:.2f} slowest" in us          # 4 ns a CKL cycle at 2 GHz


def test_corners_fail_on_a_missing_table(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(trim_time, "CASES", tmp_path)
    assert trim_time.main(["--corners", "--seeds", "2"]) == 1
    assert "no such table" in capsys.readouterr().err


def test_time_at_the_rate_s_lowest_input():
    assert trim_time.us_of(250, 0) == pytest.approx(1.0)        # 4 ns a cycle at 2.0 GHz
    assert trim_time.us_of(250, 3) == pytest.approx(250 * 8 / 3.5e3)
    assert trim_time.us_of(500, 0) == pytest.approx(2 * trim_time.us_of(250, 0))
