"""Tests of the cold start's figures over random plants (model/kniq/coldstart.py): the summary's
known answers (the 90th percentile by nearest rank, the slowest, a plant not done), unequal
values in both orders, and the draws fixed by their seed."""

import math

import pytest

from kniq.coldstart import nearest_rank, spread_summary, spreads


def runs(times):
    return [(k, t, "done" if t is not None else "park") for k, t in enumerate(times)]


def test_nearest_rank_known_answers():
    assert nearest_rank(range(1, 11), 0.9) == 9          # ceil(9.0) = 9th of 10
    assert nearest_rank(range(1, 201), 0.9) == 180
    assert nearest_rank([5.0], 0.9) == 5.0
    with pytest.raises(ValueError):
        nearest_rank([], 0.9)


def test_summary_both_orders():
    t = [1e-6 + k * 1e-8 for k in range(20)]           # 1.00 .. 1.19 us
    for order in (t, t[::-1]):
        s = spread_summary(runs(order))
        assert s["p90_s"] == pytest.approx(1.17e-6)     # the 18th of 20
        assert s["max_s"] == pytest.approx(1.19e-6)
        assert s["done"] == 20 and s["not_done"] == []


def test_a_plant_not_done_has_no_slowest():
    t = [2e-6] * 19 + [None]
    s = spread_summary(runs(t))
    assert s["max_s"] is None                            # the slowest did not finish
    assert s["p90_s"] == pytest.approx(2e-6)             # the 18th of 20 finished
    assert s["not_done"] == [19] and s["done"] == 19
    assert s["slowest_done_s"] == pytest.approx(2e-6)
    s = spread_summary(runs([None] * 3 + [1e-6] * 7))
    assert s["p90_s"] is None                            # the 9th of 10 is one not done
    with pytest.raises(ValueError):
        spread_summary([])


def test_spreads_fixed_by_seed():
    a, b = spreads(5), spreads(5)
    assert a == b
    assert spreads(6)[:5] == a                           # the first plants do not move with the count
    assert len({s.high_s for s in a}) == 5
    # the spread's sigmas: 3 ps of high time, 0.8 ps of a slice's duty offset (loose bounds)
    many = spreads(200)
    sd = math.sqrt(sum(s.high_s[0] ** 2 for s in many) / 200)
    assert 2.4e-12 < sd < 3.6e-12
    sd = math.sqrt(sum(s.duty_s[1] ** 2 for s in many) / 200)
    assert 0.64e-12 < sd < 0.96e-12
    assert all(s.rise_s[0] == 0.0 for s in many)


def test_nominal_cold_start_on_the_plant_a_phase_is_done_within_the_row():
    """The mirror's cold start around the nominal plant a phase at tt, 2 GHz: done, under 3 us,
    and slower than the bias wait, band search and lock alone (some 0.5 us)."""
    import pathlib
    from kniq.coldstart import cold_start_time_s
    from kniq.phaseplant import load_corner
    root = pathlib.Path(__file__).resolve().parents[1]
    params, phase = load_corner(root / "tests" / "cases" / "params_tt_0.70V_25C.json")
    t, state = cold_start_time_s(params, phase, 2e9)
    assert state == "done"
    assert 1.0e-6 < t < 3e-6
