"""The model's prediction of bench loop's input phase step, started from the transistors' lock.

loop.model_error_pct compares the model with the transistor loop on the response to a 40 ps input
phase step. The model's block figures (model/kniq/dll.py, BlockParams, from bench model's block
runs) set the loop's dynamics: the PFD gain Kpfd, the pump's Icp and mismatch, the capacitor C and
the line's gain Kdl at the lock voltage, the bias path's delay. The lock state the step starts
from is the transistors': the model starts at their VCTRL and at their two static errors, and at
rest there:

    v0       VCTRL (V): the transistors' mean over the cycles before the step
    e_r      static error of the rising PFD (FB rising - REF rising, s)
    e_f      static error of the falling PFD (FB_N rising - REF_N rising, s)
    c = (e_r + e_f) / 2      the line's delay minus half a period: D(v0) = T / 2 + c
    h = (e_r - e_f) / 2      the skew of REF_N's rising edge from half a period after REF's
                             (the taps' duty and the two paths' difference): in the plant an
                             input duty of 1/2 + h / T gives e_r = c + h and e_f = c - h

The band's delay table is moved by a constant so that D(v0) = T / 2 + c (its slope, Kdl, is the
block runs'), and the PFDs' offset is the one that holds the lock there: both PFDs' charges,
Icp (d + m (reset + |d| / 2)) with d = Kpfd e + off (model/kniq/plant.py), sum to zero at e_r
and e_f. Without this a model whose own static error is off by a picosecond (against a kick of
one or two) would miss by 50 % before the step; the offset it takes is returned, so that a bench
can print how far the block runs' offset lies from it.

The pump's charge also depends on VCTRL itself: with the phase offset held, a PFD driving its pump
puts dq0/dV x dV more on a VCTRL held dV away (bench model's PFD run with a second PFD and pump
10 mV higher; at ss_0.665V_100C -1.8 fC/V a comparison, against the pump sweep's mismatch slope,
which gives -0.09 fC/V: the switching pump is not the two DC currents). A negative slope pulls
VCTRL back to where it was, on top of the phase error's charge: the loop gain of one comparison
becomes a - (dq0/dV) / C. The plant takes it as an extra charge (dq0/dV) (VCTRL - v0) a comparison.

With a charge curve (step_from_lock's charge_curve), the charge of a comparison is not the line
Icp (Kpfd e + off) but the PFD and pump's own measured charge q(e) (C, into VCTRL, FB late
positive), piecewise linear through the points of bench model's PFD run at v0 (offsets of -10 to
+10 ps and at the step's size: one 40 ps pulse gives less charge per picosecond than a few
picoseconds do, 29.6 against 31.4 uA at tt_0.70V_25C, scratch runs of commit be4d58d), moved
along e so that both PFDs' charges cancel at the transistors' static errors:

    Q(e, VCTRL) = q(e + de) + (dq0/dV) (VCTRL - v0),   q(e_r + de) + q(e_f + de) = 0

Each PFD's comparison takes it in its own half cycle, as the plant's events fall.
Units: s, V, A, F, Hz.
"""

import math

import numpy as np

from kniq.dll import BlockParams, ModelError, _interp, _table
from kniq.plant import _CHARGE, INPUT_CYCLES_PER_CKL, N_PHASES, AnalogPlant


class _SlopePlant(AnalogPlant):
    """AnalogPlant whose every comparison's charge carries slope x (VCTRL - v0) more (C)."""

    def __init__(self, params, f_in_hz, duty_in, vctrl_v, slope_c_per_v):
        super().__init__(params, f_in_hz, duty_in=duty_in, vctrl_v=vctrl_v)
        self.slope_c_per_v, self.v_ref = float(slope_c_per_v), float(vctrl_v)

    def _push(self, t, kind, data):
        if kind == _CHARGE:
            data = data + self.slope_c_per_v * (self.vctrl_v - self.v_ref)
        super()._push(t, kind, data)


class ChargeCurve:
    """q(e): the charge (C, into VCTRL) that one comparison of phase error e (s, FB late
    positive) puts on VCTRL, linear between measured points and carried on beyond the end points
    with the end segments' slopes. points: (e_s, q_c) pairs, three or more, distinct e, q rising
    with e (a late FB charges VCTRL up)."""

    def __init__(self, points):
        try:
            pts = sorted((float(e), float(q)) for e, q in points)
        except (TypeError, ValueError):
            raise ModelError("a charge curve needs (offset_s, charge_c) pairs") from None
        self.e, self.q = _table("charge curve", pts, min_len=3)
        if np.any(np.diff(self.q) <= 0):
            raise ModelError("a charge curve must rise with the offset (a late FB charges VCTRL up)")

    def __call__(self, e_s):
        return _interp(e_s, self.e, self.q)

    def gain(self, e_s, de_s):
        """The chord (C/s, i.e. A) from e_s to e_s + de_s."""
        return (self(e_s + de_s) - self(e_s)) / float(de_s)

    def holding_shift_s(self, e_rising_s, e_falling_s):
        """de (s): q(e_r + de) + q(e_f + de) = 0 (q rises with e: one root, by bisection)."""
        def total(de):
            return self(e_rising_s + de) + self(e_falling_s + de)
        lo, hi = -1e-9, 1e-9
        if not total(lo) < 0 < total(hi):
            raise ModelError("the charge curve has no lock within 1 ns")
        for _ in range(200):
            mid = (lo + hi) / 2
            if total(mid) < 0:
                lo = mid
            else:
                hi = mid
        return (lo + hi) / 2


class _CurvePlant(_SlopePlant):
    """AnalogPlant whose comparisons put Q(e, VCTRL) = q(e + de) + slope (VCTRL - v0) on VCTRL
    (see the module), in place of Icp (Kpfd e + off + mismatch), a reset pulse after the pulse."""

    def __init__(self, params, f_in_hz, duty_in, vctrl_v, slope_c_per_v, curve, shift_s):
        super().__init__(params, f_in_hz, duty_in, vctrl_v, slope_c_per_v)
        self.curve, self.shift_s = curve, float(shift_s)

    def _pulse(self, which, err, t):
        if err is None or self._preset:
            return
        t_ref = t if err <= 0 else t - err
        self.trace.append((t_ref, which, err))
        self._push(t + self.p.reset_pulse_s, _CHARGE, self.curve(err + self.shift_s))


def holding_offset_s(params, vctrl_v, e_rising_s, e_falling_s, iterations=20):
    """The PFD offset (s) at which the two PFDs' charges cancel with these static errors: the
    plant's charge Icp (d + m (reset + |d| / 2)), d = Kpfd e + off, summed over both PFDs."""
    k = params.kpfd
    m = params.mismatch_at(vctrl_v)
    r = params.reset_pulse_s
    off = -k * (e_rising_s + e_falling_s) / 2
    for _ in range(iterations):
        d1, d2 = k * e_rising_s + off, k * e_falling_s + off
        off = -(k * (e_rising_s + e_falling_s) + m * (2 * r + (abs(d1) + abs(d2)) / 2)) / 2
    return float(off)


def lock_params(params, band, f_in_hz, vctrl_v, e_rising_s, e_falling_s):
    """(BlockParams, input duty) of a model at rest at this lock state (see the module)."""
    for name, value in (("f_in_hz", f_in_hz), ("vctrl_v", vctrl_v), ("e_rising_s", e_rising_s),
                        ("e_falling_s", e_falling_s)):
        if not math.isfinite(float(value)):
            raise ModelError(f"{name}: not finite: {value!r}")
    if params.pfd_count != 2:
        raise ModelError("the lock state of two PFDs needs pfd_count 2")
    period = 1.0 / float(f_in_hz)
    c = (e_rising_s + e_falling_s) / 2
    h = (e_rising_s - e_falling_s) / 2
    if not abs(h) < 0.2 * period:
        raise ModelError(f"the two static errors differ by {2 * h * 1e12:.1f} ps: not one lock")
    data = params.to_dict()
    shift = period / 2 + c - params.delay_s(band, vctrl_v)
    data["line_delay_s"] = [[[v, d + shift] for v, d in tab] if b == band else tab
                            for b, tab in enumerate(params.line_delay_s)]
    data["pfd_offset_s"] = holding_offset_s(params, vctrl_v, e_rising_s, e_falling_s)
    return BlockParams.from_dict(data), 0.5 + h / period


def step_from_lock(params, band, icp, f_in_hz, step_s, cycles_after, vctrl_v, e_rising_s,
                   e_falling_s, pre_cycles=20, charge_slope_c_per_v=0.0, charge_curve=None):
    """The model's rising-PFD phase errors (s) around an input phase step, from the lock state
    (vctrl_v, e_rising_s, e_falling_s) of the transistors: pre_cycles cycles at rest, the step's
    cycle (index pre_cycles: the PFD sees the step itself), then cycles_after cycles of the loop's
    response. The step delays every input edge (both inputs) from a logic-cycle boundary on.
    charge_slope_c_per_v: dq0/dV of the PFD and pump (C/V a comparison; see the module).
    charge_curve: a ChargeCurve (or its points) in place of the plant's linear charge; the shift
    along e that holds the lock is then returned in place of the PFD offset.
    Returns (errors, the PFD offset that holds the lock, or the curve's shift de in s)."""
    p, duty = lock_params(params, band, f_in_hz, vctrl_v, e_rising_s, e_falling_s)
    slope = float(charge_slope_c_per_v)
    if not math.isfinite(slope):
        raise ModelError(f"charge_slope_c_per_v: not finite: {charge_slope_c_per_v!r}")
    zero = (0,) * N_PHASES
    if charge_curve is None:
        plant = _SlopePlant(p, f_in_hz, duty, vctrl_v, slope)
        hold = p.pfd_offset_s
    else:
        curve = charge_curve if isinstance(charge_curve, ChargeCurve) else ChargeCurve(charge_curve)
        hold = curve.holding_shift_s(e_rising_s, e_falling_s)
        plant = _CurvePlant(p, f_in_hz, duty, vctrl_v, slope, curve, hold)
    plant.ckl_cycle(band, icp, 1, 1, 0, zero)          # PRESET: the PFDs cleared, then released
    plant.vctrl_v = float(vctrl_v)
    plant.trace.clear()
    # one logic cycle for the release, then enough for pre_cycles whole comparisons
    for _ in range(int(math.ceil(pre_cycles / INPUT_CYCLES_PER_CKL)) + 2):
        plant.ckl_cycle(band, icp, 0, 1, 0, zero)
    n0 = sum(1 for x in plant.trace if x[1] == 0)
    if n0 < pre_cycles:
        raise ModelError("too few cycles before the step")
    plant.step_input_phase(step_s)
    for _ in range(int(math.ceil((cycles_after + 2) / INPUT_CYCLES_PER_CKL)) + 1):
        plant.ckl_cycle(band, icp, 0, 1, 0, zero)
    rising = sorted((x for x in plant.trace if x[1] == 0), key=lambda x: x[0])
    e = np.array([x[2] for x in rising])
    out = e[n0 - pre_cycles:n0 + 1 + cycles_after]
    if out.size != pre_cycles + 1 + cycles_after:
        raise ModelError(f"the model gives {out.size} cycles, not {pre_cycles + 1 + cycles_after}")
    return out, hold


def loop_gain_with_slope(params, band, icp, f_in_hz, vctrl_v, charge_slope_c_per_v):
    """The loop gain of one comparison at vctrl_v with the pump's VCTRL slope:
    a = Kpfd Icp |Kdl| / C - (dq0/dV) / C (dimensionless)."""
    a = params.loop_gain(band, icp, f_in_hz, vctrl_v)
    return a - float(charge_slope_c_per_v) / params.cap_at_f(vctrl_v)
