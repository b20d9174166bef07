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

With a flight share (step_from_lock's flight_share), how a change of VCTRL reaches the
comparisons is the line's own measured response, not the bias path's dead time and lag
(dll.flight_share): a change of the line's delay dD landed at t_j moves the FB edge launched at t_L
by dD S(t_L - t_j), S the share measured by bench loop's flight-share run (benches/model.py,
line_step_deck: the line and its bias with VCTRL stepped, each comparison's FB - REF against a held
twin). REF itself comes through the line's first starved cells, so the change delays REF as well
as FB, and S is the share of FB - REF: at tt_0.70V_25C 0.04 for the first comparison after the
change and 0.37 for the next, where the bias path's lag gives 0.17 and 0.56 (design note "Bench
loop: the model's step response against the transistors", attempt 7).
Units: s, V, A, F, Hz.
"""

import math

import numpy as np

from kniq.dll import BlockParams, ModelError, _interp, _table
from kniq.plant import _CHARGE, _REF_FALL, _REF_RISE, INPUT_CYCLES_PER_CKL, N_PHASES, AnalogPlant


class _SlopePlant(AnalogPlant):
    """AnalogPlant whose every comparison's charge carries slope x (VCTRL - v0) more (C)."""

    def __init__(self, params, f_in_hz, duty_in, vctrl_v, slope_c_per_v):
        super().__init__(params, f_in_hz, duty_in=duty_in, vctrl_v=vctrl_v)
        self.slope_c_per_v, self.v_ref = float(slope_c_per_v), float(vctrl_v)
        self.share = None              # a FlightShare in place of the bias path's lag (see _event)
        self._landed = []              # (t_s, change of D in s) of each charge, with a share

    def _event(self, t, kind, data):
        """With a FlightShare (self.share; the plant's params then carry a prompt bias path,
        bias_delay_s = bias_tau_s = 0): an edge launched at t_L sees the share S(t_L - t_j) of
        the change of D that the charge landed at t_j made, in place of dll.flight_share."""
        if self.share is None:
            return super()._event(t, kind, data)
        if kind == _CHARGE:
            before = [e[0] for e in self._flight]
            d_old = self.delay_s()
            super()._event(t, kind, data)
            change = self.delay_s() - d_old
            for e, arrival in zip(self._flight, before):
                e[0] = arrival + change * self.share(e[1] - t)
            self._landed = [c for c in self._landed if t - c[0] <= self.share.x[-1]] + [(t, change)]
            return
        super()._event(t, kind, data)
        if kind in (_REF_RISE, _REF_FALL):
            # the base launched the edge with the full delay of the present VCTRL
            edge = self._flight[-1]
            edge[0] += sum(change * (self.share(t - t_j) - 1.0) for t_j, change in self._landed)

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
                   e_falling_s, pre_cycles=20, charge_slope_c_per_v=0.0, charge_curve=None,
                   flight_share=None):
    """The model's rising-PFD phase errors (s) around an input phase step, from the lock state
    (vctrl_v, e_rising_s, e_falling_s) of the transistors: pre_cycles cycles at rest, the step's
    cycle (index pre_cycles: the PFD sees the step itself), then cycles_after cycles of the loop's
    response. The step delays every input edge (both inputs) from a logic-cycle boundary on.
    charge_slope_c_per_v: dq0/dV of the PFD and pump (C/V a comparison; see the module).
    charge_curve: a ChargeCurve (or its points) in place of the plant's linear charge; the shift
    along e that holds the lock is then returned in place of the PFD offset.
    flight_share: a FlightShare (or its points) in place of the bias path's dead time and lag.
    Returns (errors, the PFD offset that holds the lock, or the curve's shift de in s)."""
    p, duty = lock_params(params, band, f_in_hz, vctrl_v, e_rising_s, e_falling_s)
    if flight_share is not None:
        share = flight_share if isinstance(flight_share, FlightShare) else FlightShare(flight_share)
        p = BlockParams.from_dict({**p.to_dict(), "bias_delay_s": 0.0, "bias_tau_s": 0.0})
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
    if flight_share is not None:
        plant.share = share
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


class FlightShare:
    """S(x): the share of a change of the line's delay that an edge sees, against its launch time
    less the instant of the VCTRL change, x (s): 0 for an edge that left the line before the change
    reached it, 1 for one launched once the bias has settled. points: (x_s, share) pairs, four or
    more, distinct x, the first share within 0.1 of 0 and the last within 0.1 of 1 (a run that
    did not hold the whole response fails); between them linear, 0 before the first point and the
    last share after the last. Measured by bench loop's flight-share run (benches/model.py,
    line_step_deck: the line and its bias, a VCTRL step, each edge against a held twin); it takes
    the place of the bias path's dead time and lag (dll.flight_share) in the step comparison."""

    def __init__(self, points):
        try:
            pts = sorted((float(x), float(s)) for x, s in points)
        except (TypeError, ValueError):
            raise ModelError("a flight share needs (x_s, share) pairs") from None
        self.x, self.s = _table("flight share", pts, min_len=4)
        if abs(self.s[0]) > 0.1 or abs(self.s[-1] - 1.0) > 0.1:
            raise ModelError(f"a flight share must run from 0 to 1, got {self.s[0]:.3f} to {self.s[-1]:.3f}")
        if np.any(self.s < -0.5) or np.any(self.s > 1.5):
            raise ModelError("a flight share lies outside -0.5 to 1.5: not one line's response")

    def __call__(self, x_s):
        x = float(x_s)
        if x < self.x[0]:
            return 0.0
        if x >= self.x[-1]:
            return float(self.s[-1])
        return float(np.interp(x, self.x, self.s))

    def comparison_shares(self, f_in_hz, reset_s):
        """c_j, the share of comparison k's correction that comparison k + 1 + j sees (SampledDLL's
        shares; both edges lock, comparisons half a period apart): its FB edge is launched j half
        periods after comparison k's REF, whose charge lands reset_s after that REF."""
        half = 0.5 / float(f_in_hz)
        n = int(math.ceil((self.x[-1] + reset_s) / half)) + 2
        return [self(j * half - reset_s) for j in range(n)]


FLIGHT_HELD_CYCLES = 3     # comparisons before the change that set the twins' difference (and 0)


def flight_share_table(t, cols, vdd, t_change_s, period_s, settle_cycles=6):
    """(FlightShare, settled change of the phase error, s) from a flight-share run's waveforms:
    cols are REF, FB, REF_N, FB_N of the held line, then of the stepped line (V, on the time axis
    t, s). Each comparison as a PFD makes it (a rising REF with the nearest rising FB, a rising
    REF_N with the nearest rising FB_N) gives the phase error e = FB - REF on each line. REF
    itself comes through starved cells (the line's first cells), so a VCTRL change moves REF as
    well as FB, each by the share its own flight holds: the stepped line's e less the held line's,
    over that difference once settled (the mean over the last settle_cycles comparisons of each
    PFD), is the share that the comparison sees. It is put against the launch of the FB edge,
    the REF edge of the other polarity half a period before, less the instant of the change:
    x = t_REF - T / 2 - t_change_s (as the model launches an edge: model/kniq/plant.py).
    Raises MeasureError when an edge is missing, the two lines do not run on one clock or the
    change is too small to read."""
    from kniq.measure import MeasureError, edges
    if len(cols) != 8:
        raise MeasureError(f"a flight-share run needs 8 waveforms, got {len(cols)}")
    level = vdd / 2
    rows, changes = [], []
    for ref_col, fb_col, name in ((0, 1, "REF"), (2, 3, "REF_N")):
        e_by_line, refs = [], None
        for i in (0, 1):
            ref = edges(t, cols[ref_col + 4 * i], level, "rise", name)
            ref = ref[ref >= t_change_s - FLIGHT_HELD_CYCLES * period_s]     # the line running, held
            fb = edges(t, cols[fb_col + 4 * i], level, "rise", "FB")
            if ref.size < settle_cycles + 4 or fb.size < 2:
                raise MeasureError(f"the flight-share run has {ref.size} {name} edges")
            pos = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
            near = np.where(np.abs(fb[pos] - ref) < np.abs(fb[pos - 1] - ref), fb[pos], fb[pos - 1])
            e = near - ref
            if np.any(np.abs(e) > period_s / 2):
                raise MeasureError(f"a {name} edge has no FB within half a period")
            if refs is None:
                refs = ref
            elif ref.size != refs.size or np.max(np.abs(ref - refs)) > 0.25 * period_s:
                raise MeasureError("the two lines' REF edges differ: the run is not one clock on twins")
            e_by_line.append(e)
        de = e_by_line[1] - e_by_line[0]
        held_before = refs < t_change_s - period_s
        if np.count_nonzero(held_before) < 2:
            raise MeasureError("the flight-share run holds no comparison before the VCTRL change")
        # the twins' small difference before the change is removed
        de = de - np.mean(de[held_before])
        changes.append(float(np.mean(de[-settle_cycles:])))
        rows += [(float(r - period_s / 2 - t_change_s), float(d)) for r, d in zip(refs, de)]
    change = float(np.mean(changes))
    if abs(change) < 0.2e-12:
        raise MeasureError(f"the phase error moved by {change * 1e12:.3f} ps: too little to read a share")
    if abs(changes[0] - changes[1]) > 0.2 * abs(change):
        raise MeasureError(f"the two PFDs' errors moved by {changes[0] * 1e12:.3f} and {changes[1] * 1e12:.3f} ps: "
                           f"not one line's change")
    rows.sort()
    return FlightShare([(x, d / change) for x, d in rows]), change
