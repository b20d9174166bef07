"""Block figures for the model from the waveforms and sweeps of bench model's block runs.

Each function takes simulated data (seconds, volts, amperes) and returns a figure in SI units, or
raises kniq.measure.MeasureError where the data cannot give it:

- line_delay: T0 -> T4 of one line, the rising and the falling edge averaged, edge k of T4 paired
  with edge k of T0 (the line starts at rest with its input low, so each input edge makes exactly
  one output edge);
- pump_window: the range of VCTRL around VMID where |Iup - Idn| / max(Iup, Idn) <= 10 %, from a
  DC sweep;
- capacitance: charge into the loop capacitor over a small voltage step, over the step;
- pfd_gain_offset: the least-squares line of UP width minus DN width against the phase offset;
- charge, charge_line: the charge a pump puts on a held VCTRL in a window (its source's current
  integrated), and the least-squares line of the charge per comparison against the phase offset;
- lock_voltage: the VCTRL of half a period on a band's measured delay curve;
- local_gain: the slope of two points.
"""

import math

import numpy as np

from kniq.measure import MeasureError, edges

MATCH = 0.10


def line_delay(t, t0p, t4p, vdd, use_edge=2):
    """The delay T0 -> T4 (s) of input edge number use_edge (0 = the first), rising and falling
    averaged: each T0 edge with the first T4 edge of its direction after it. The caller keeps the
    delay below a period (its clock's), so that this is the edge's own; the first pulses after rest
    may be swallowed by the line (a runt), which pairing by time rather than by count survives.
    Raises MeasureError when T4 has no such edge (the line does not pass the input)."""
    delays = []
    for direction in ("rise", "fall"):
        e0 = edges(t, t0p, vdd / 2, direction, "T0")
        e4 = edges(t, t4p, vdd / 2, direction, "T4")
        if e0.size <= use_edge:
            raise MeasureError(f"T0 has {e0.size} {direction} edges, fewer than {use_edge + 1}")
        k = int(np.searchsorted(e4, e0[use_edge]))
        if k >= e4.size:
            raise MeasureError(f"T4 has no {direction} edge after T0's edge {use_edge}: the line does not "
                               "pass the input, or the run ends too soon")
        delays.append(e4[k] - e0[use_edge])
    return float(np.mean(delays))


def pump_window(v, i_up, i_dn, vmid):
    """(low, high) ends (V) of the unbroken range about vmid where the pump's up and down
    currents (A, both positive) match within 10 %, interpolated between sweep points."""
    v = np.asarray(v, dtype=float)
    up = np.asarray(i_up, dtype=float)
    dn = np.asarray(i_dn, dtype=float)
    if v.ndim != 1 or v.shape != up.shape or v.shape != dn.shape or v.size < 3:
        raise MeasureError("a pump sweep needs three or more points of V, Iup and Idn")
    if np.any(np.diff(v) <= 0) or not np.all(np.isfinite(up)) or not np.all(np.isfinite(dn)):
        raise MeasureError("the pump sweep is not increasing in V or holds a non-finite current")
    if not v[0] < vmid < v[-1]:
        raise MeasureError(f"VMID {vmid} V lies outside the sweep")
    big = np.maximum(np.abs(up), np.abs(dn))
    if np.any(big <= 0):
        raise MeasureError("the pump gives no current at a sweep point")
    m = np.abs(up - dn) / big
    k = int(np.searchsorted(v, vmid)) - 1        # v[k] <= vmid < v[k+1]
    if m[k] > MATCH or m[k + 1] > MATCH:
        raise MeasureError("the currents do not match at VMID")
    lo = k
    while lo > 0 and m[lo - 1] <= MATCH:
        lo -= 1
    hi = k + 1
    while hi < v.size - 1 and m[hi + 1] <= MATCH:
        hi += 1

    def cross(i, j):
        # between v[i] (matched) and v[j] (not), where m crosses MATCH
        return float(v[i] + (MATCH - m[i]) / (m[j] - m[i]) * (v[j] - v[i]))
    v_lo = cross(lo, lo - 1) if lo > 0 else float(v[0])
    v_hi = cross(hi, hi + 1) if hi < v.size - 1 else float(v[-1])
    return v_lo, v_hi


def capacitance(t, i_into, dv, t_from, t_to):
    """Charge (C) into a capacitor between t_from and t_to over the voltage step dv (V): F."""
    if dv == 0:
        raise MeasureError("no voltage step")
    q = charge(t, i_into, t_from, t_to)
    c = float(q / dv)
    if c <= 0:
        raise MeasureError(f"the capacitance comes out {c:.3g} F: not positive")
    return c


def pfd_gain_offset(offsets_s, width_diff_s, gain_span_s=10.5e-12):
    """(Kpfd, offset): the least-squares line of (UP width - DN width) against the phase offset
    (FB late positive) over the points with |offset| <= gain_span_s: slope (s/s) and intercept (s)."""
    x = np.asarray(offsets_s, dtype=float)
    y = np.asarray(width_diff_s, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError("offsets and widths must be 1-D of one length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a PFD width is not finite")
    keep = np.abs(x) <= gain_span_s
    if np.count_nonzero(keep) < 3 or np.ptp(x[keep]) <= 0:
        raise MeasureError("the PFD's gain needs three or more distinct offsets")
    slope, intercept = np.polyfit(x[keep], y[keep], 1)
    if slope <= 0:
        raise MeasureError(f"the PFD's gain comes out {slope:.3g}: UP does not widen as FB lags")
    return float(slope), float(intercept)


def lock_voltage(vctrl, delay_s, half_period_s):
    """VCTRL (V) where the measured delay curve (VCTRL increasing, delay falling) crosses half a
    period, linear between the two points around it. Raises when it does not cross."""
    v = np.asarray(vctrl, dtype=float)
    d = np.asarray(delay_s, dtype=float)
    if v.ndim != 1 or v.shape != d.shape or v.size < 2 or np.any(np.diff(v) <= 0):
        raise MeasureError("a delay curve needs two or more points, VCTRL increasing")
    if not np.all(np.isfinite(d)):
        raise MeasureError("a delay is not finite")
    s = d - half_period_s
    for k in range(v.size - 1):
        if s[k] == 0:
            return float(v[k])
        if s[k] * s[k + 1] < 0:
            return float(v[k] + s[k] / (s[k] - s[k + 1]) * (v[k + 1] - v[k]))
    if s[-1] == 0:
        return float(v[-1])
    raise MeasureError(f"the delay curve {d.min() * 1e12:.1f} to {d.max() * 1e12:.1f} ps does not cross "
                       f"{half_period_s * 1e12:.1f} ps")


def local_gain(v_lo, d_lo, v_hi, d_hi):
    """dD/dV (s/V) of two points."""
    if not v_hi > v_lo:
        raise MeasureError("the two points of a local gain must be in increasing VCTRL")
    return float((d_hi - d_lo) / (v_hi - v_lo))


def high_widths(t, v, vdd, t_from, name="pulse"):
    """Widths (s) of the high pulses of v (at vdd/2) that rise after t_from and fall in the run."""
    rise = edges(t, v, vdd / 2, "rise", name)
    fall = edges(t, v, vdd / 2, "fall", name)
    rise = rise[rise > t_from]
    out = []
    for r in rise:
        k = np.searchsorted(fall, r)
        if k < fall.size:
            out.append(fall[k] - r)
    if not out:
        raise MeasureError(f"{name}: no whole high pulse after {t_from:.4g} s")
    return np.array(out)


def edges_of(t, v, vdd, direction, name):
    """Edges at vdd/2 (kniq.measure.edges)."""
    return edges(t, v, vdd / 2, direction, name)


def step_lag(t, nodes, t_ref, t_before, names=None):
    """Dead time and time constant (s, s) of a step's response through a first-order lag.

    nodes: one or more waveforms on the time axis t that follow one step (at t_ref); each is
    normalised to its change, from its value at t_before to its value at the end of the run, and
    their mean r(t) is taken as 1 - exp(-(t - t_ref - t0) / tau) after a dead time t0. From the
    first crossings of one half and nine tenths after t_ref:

        t50 = t0 + tau ln 2,  t90 = t0 + tau ln 10   ->   tau = (t90 - t50) / ln 5,  t0 = t50 - tau ln 2

    t0 is returned as it comes (a response quicker than a lag gives a small negative t0)."""
    t = np.asarray(t, dtype=float)
    nodes = [np.asarray(v, dtype=float) for v in nodes]
    names = list(names) if names is not None else [f"node {k}" for k in range(len(nodes))]
    if not nodes:
        raise MeasureError("step_lag: no waveform")
    if t.ndim != 1 or t.size < 3 or np.any(np.diff(t) < 0):
        raise MeasureError("step_lag: the time axis must be one increasing column")
    if not t[0] <= t_before <= t_ref < t[-1]:
        raise MeasureError("step_lag: the step lies outside the run")
    rs = []
    for v, name in zip(nodes, names):
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise MeasureError(f"{name}: a step response needs finite values on the time axis")
        v0, v1 = float(np.interp(t_before, t, v)), float(v[-1])
        if abs(v1 - v0) < 1e-6:
            raise MeasureError(f"{name}: the node does not move with the step")
        rs.append((v - v0) / (v1 - v0))
    r = np.mean(rs, axis=0)
    after = t >= t_ref
    tt, rr = t[after], r[after]

    def crossing(level):
        k = np.flatnonzero(rr >= level)
        if k.size == 0 or k[0] == 0:
            raise MeasureError(f"step_lag: the response does not cross {level:g} of its change after the step")
        i = k[0]
        return tt[i - 1] + (level - rr[i - 1]) / (rr[i] - rr[i - 1]) * (tt[i] - tt[i - 1]) - t_ref

    t50, t90 = crossing(0.5), crossing(0.9)
    tau = (t90 - t50) / math.log(5.0)
    if not tau > 0:
        raise MeasureError("step_lag: nine tenths is not reached after one half")
    return float(t50 - tau * math.log(2.0)), float(tau)


def charge(t, i_into, t_from, t_to):
    """Charge (C) that the current i_into (A, into the node) carries between t_from and t_to."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i_into, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2:
        raise MeasureError("a charge needs time and current of one length")
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise MeasureError("the charge window lies outside the run")
    if not np.all(np.isfinite(i)):
        raise MeasureError("a current is not finite")
    grid = np.concatenate(([t_from], t[(t > t_from) & (t < t_to)], [t_to]))
    return float(np.trapezoid(np.interp(grid, t, i), grid))


def charge_line(offsets_s, charges_c):
    """(Kq, q0): the least-squares line of the charge per comparison (C, into VCTRL) against the
    phase offset (s, FB late positive): slope (C/s, positive: a late FB charges VCTRL up) and
    intercept (C)."""
    x = np.asarray(offsets_s, dtype=float)
    y = np.asarray(charges_c, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3 or np.ptp(x) <= 0:
        raise MeasureError("a charge line needs three or more distinct offsets, one charge each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a charge is not finite")
    slope, intercept = np.polyfit(x, y, 1)
    if slope <= 0:
        raise MeasureError(f"the pump's charge comes out {slope:.3g} C/s against the offset: a late FB "
                           "does not charge VCTRL up")
    return float(slope), float(intercept)
