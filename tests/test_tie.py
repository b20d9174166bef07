"""Tests of the djit bench's measurement (model/kniq/tie.py): edges with a known sinusoidal phase
modulation give a known peak-to-peak; the worst phase in both orders; garbled input fails."""

import numpy as np
import pytest

from kniq.measure import edges
from kniq.tie import TieError, edges_in, tie, tie_pp, unique_times, worst

T = 250e-12          # 4 GHz
F_RIP = 200e6        # 20 input cycles a ripple period


def modulated(amplitude, cycles=80, phase=0.3, offset=37e-12, f_mod=F_RIP):
    """Edge times k T + offset + amplitude sin(2 pi f_mod k T + phase)."""
    k = np.arange(cycles)
    return k * T + offset + amplitude * np.sin(2 * np.pi * f_mod * k * T + phase)


def test_sinusoidal_modulation_gives_twice_its_amplitude():
    # 20 samples a modulation period: sin reaches within 1 - cos(pi/20) = 1.2 % of its peaks at
    # this phase; the offset of the clock is not jitter.
    amplitude = 1e-12
    pp = tie_pp(modulated(amplitude), T)
    samples = np.sin(2 * np.pi * np.arange(20) / 20 + 0.3)
    assert pp == pytest.approx(amplitude * (samples.max() - samples.min()), rel=1e-9)
    assert 1.97e-12 < pp <= 2e-12


def test_figure_scales_with_the_modulation_not_by_two():
    one = tie_pp(modulated(1e-12), T)
    two = tie_pp(modulated(2e-12), T)
    assert two == pytest.approx(2 * one, rel=1e-9)
    assert one == pytest.approx(2e-12, rel=0.02)      # not 1 ps (amplitude) nor 4 ps


def test_a_clean_clock_of_any_phase_has_no_error():
    e = modulated(0.0, offset=123e-12)
    assert tie_pp(e, T) == pytest.approx(0.0, abs=1e-18)
    assert np.allclose(tie(e, T), 0.0, atol=1e-18)


def test_tie_is_about_the_least_squares_phase():
    # a single late edge: the fitted phase moves by its share, the TIE sums to zero
    e = modulated(0.0)
    e[10] += 0.8e-12
    error = tie(e, T)
    assert error.sum() == pytest.approx(0.0, abs=1e-20)
    assert error[10] - error[11] == pytest.approx(0.8e-12, rel=1e-9)
    assert tie_pp(e, T) == pytest.approx(0.8e-12, rel=1e-9)


def test_the_period_is_not_fitted():
    # a drift of 1 ps over the window counts in full (the ideal clock has the input's period)
    e = modulated(0.0) + np.linspace(0.0, 1e-12, 80)
    assert tie_pp(e, T) == pytest.approx(1e-12, rel=1e-9)


def test_the_sign_of_a_step_is_seen():
    # an edge early or late by the same amount gives the same peak-to-peak, and its TIE the sign
    early, late = modulated(0.0), modulated(0.0)
    early[40] -= 0.5e-12
    late[40] += 0.5e-12
    assert tie(early, T)[40] < 0 < tie(late, T)[40]


def test_edges_from_a_waveform():
    # a sampled clock phase-modulated by 1 ps at 200 MHz, edges found at vdd/2 as the bench does
    vdd, dt, edge = 0.7, 0.25e-12, 12e-12
    t = np.arange(0.0, 20e-9, dt)
    shift = 1e-12 * np.sin(2 * np.pi * F_RIP * t)
    ph = np.mod(t - shift, T)
    v = vdd * np.clip(ph / edge, 0, 1)
    v = np.where(ph > T / 2, vdd * np.clip(1 - (ph - T / 2) / edge, 0, 1), v)
    rise = edges_in(edges(t, v, vdd / 2, "rise"), 1e-9, 19e-9)
    assert tie_pp(rise, T) == pytest.approx(2e-12, rel=0.03)


def test_worst_in_both_orders():
    assert worst({"ph0": 1.0e-12, "ph90": 2.5e-12}) == ("ph90", 2.5e-12)
    assert worst({"ph0": 2.5e-12, "ph90": 1.0e-12}) == ("ph0", 2.5e-12)
    assert worst({"ph0": 1e-12, "ph90": 3e-12, "ph180": 2e-12, "ph270": 0.5e-12})[0] == "ph90"


def test_worst_refuses_empty_or_nan():
    with pytest.raises(TieError):
        worst({})
    with pytest.raises(TieError):
        worst({"ph0": 1e-12, "ph90": float("nan")})


@pytest.mark.parametrize("garble", ["missing", "extra", "order", "nan", "few", "other_period"])
def test_garbled_edges_fail(garble):
    e = modulated(1e-12)
    if garble == "missing":
        e = np.delete(e, 30)
    elif garble == "extra":
        e = np.sort(np.append(e, e[30] + T / 2))
    elif garble == "order":
        e[[30, 31]] = e[[31, 30]]
    elif garble == "nan":
        e[30] = np.nan
    elif garble == "few":
        e = e[:5]
    elif garble == "other_period":
        e = np.arange(80) * 2 * T
    with pytest.raises(TieError):
        tie_pp(e, T)


def test_a_bad_period_fails():
    with pytest.raises(TieError):
        tie_pp(modulated(1e-12), 0.0)
    with pytest.raises(TieError):
        tie_pp(modulated(1e-12), float("nan"))


def test_unique_times_keeps_the_last_of_a_repeated_instant():
    t, (v,) = unique_times([0.0, 1.0, 1.0, 2.0], [np.array([0.0, 1.0, 5.0, 2.0])])
    assert list(t) == [0.0, 1.0, 2.0]
    assert list(v) == [0.0, 5.0, 2.0]


def test_unique_times_refuses_time_going_back_or_bad_columns():
    with pytest.raises(TieError):
        unique_times([0.0, 2.0, 1.0], [np.zeros(3)])
    with pytest.raises(TieError):
        unique_times([0.0, 1.0, 2.0], [np.zeros(2)])
    with pytest.raises(TieError):
        unique_times([0.0, np.nan, 2.0], [np.zeros(3)])
