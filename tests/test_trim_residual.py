"""Tests of scripts/trim_residual.py (where the per-phase trim leaves the phases, model)."""

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "trim_residual.py"
spec = importlib.util.spec_from_file_location("trim_residual", SCRIPT)
trim_residual = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_residual)

PS = 1e-12
T = 250 * PS


def test_stats_known_answer_in_both_orders():
    values = [-2.0, 1.0, 0.0, 1.0]
    for v in (values, list(reversed(values))):
        m, sd, worst, m3s = trim_residual.stats(v)
        assert m == pytest.approx(0.0)
        assert sd == pytest.approx(1.4142136, rel=1e-6)
        assert worst == 2.0
        assert m3s == pytest.approx(3 * 1.4142136, rel=1e-6)
    with pytest.raises(RuntimeError):
        trim_residual.stats([1.0])


def plant(h_err_ps, r_err_ps, duty_lsb=0.3, shift_lsb=0.25, duty_trip_ps=(0, 0, 0, 0)):
    p = trim_residual.load()
    db, sb = p.TrimDutyBits, p.TrimShiftBits
    lin = trim_residual.linear_table
    h0 = [T / 2 + e * PS for e in h_err_ps]
    r0 = [k * T / 4 + e * PS for k, e in enumerate(r_err_ps)]
    trips = [(T / 2 + d * PS, T / 2 + d * PS, T / 4, T / 4) for d in duty_trip_ps]
    return trim_residual.TrimPlant(T, h0, r0, [lin(duty_lsb * PS, db)] * 4, [lin(shift_lsb * PS, sb)] * 4,
                                   [lin(0.0, sb)] * 4, trips, duty_bits=db, shift_bits=sb)


@pytest.mark.parametrize("r_err", ([0, 2.1, -1.3, 3.4], [0, -2.0, 1.5, -3.0]))
def test_ideal_slices_leave_the_quantisation_on_every_spacing(r_err):
    """With the fourth spacing loop each of the four spacings, the fourth (PH270 -> PH0) too, lies
    within a shift code plus half the two phases' duty codes and the closure's rounding of its
    quarter period; with three loops the fourth carried the other three's residuals."""
    h, s = trim_residual.residuals(plant([-10, -7, -12, -9], r_err))
    # each duty loop within a code (0.3 ps) of its trip
    assert all(abs(x) <= 0.3 * PS + 1e-18 for x in h)
    assert all(abs(x) <= (0.25 + 0.3) * PS for x in s)
    # the four spacings sum to the period
    assert s[3] == pytest.approx(-(s[0] + s[1] + s[2]), abs=1e-18)


def test_a_chopped_duty_trip_moves_the_phase_and_half_of_it_into_the_xor():
    """A slice 0 duty trip of +2 ps: PH0 rests 2 ps long (not -2, not 1); the XOR of slice 0 then
    reads s0 + (h1 - h0)/2, so spacing 0 rests about +1 ps and spacing 3 (PH270 -> PH0) -1 ps."""
    h, s = trim_residual.residuals(plant([-10, -7, -12, -9], [0, 2.1, -1.3, 3.4], duty_trip_ps=(2, 0, 0, 0)))
    assert h[0] == pytest.approx(2 * PS, abs=0.35 * PS)
    assert abs(h[1]) <= 0.35 * PS
    assert s[0] == pytest.approx(1 * PS, abs=0.6 * PS)


def test_a_plant_out_of_range_saturates():
    # a duty DAC of 0.01 ps a code spans 2.6 ps: a 10 ps short high time is out of its reach
    assert trim_residual.residuals(plant([-10, -7, -12, -9], [0, 0, 0, 0], duty_lsb=0.01)) is None


def test_every_seed_saturating_fails(capsys):
    assert trim_residual.main(["--seeds", "3", "--duty-lsb", "0.01"]) == 1
    assert "fewer than two seeds settled" in capsys.readouterr().err


def test_main_prints_every_figure(capsys):
    assert trim_residual.main(["--seeds", "4"]) == 0
    out = capsys.readouterr().out
    for name in ("duty_ph0", "duty_ph270", "spacing_0", "spacing_3"):
        assert f"{name}_mean_3sigma_ps = " in out
    assert "settled = 4" in out
