"""Measurements of the line bench (benches/line.py): the pump's window, the line's delay from one
input pulse, band coverage and overlap, the harmonic margin, the band that locks a rate, the lock
voltage by a secant search, and the output phases' spacings and duties at a lock point.

Definitions are those of the project's figure definitions ("How each figure of the
specification is measured"): edges at vdd/2, f = 1 / (2 x delay), the overlap of adjacent bands
as a share of the narrower band's span, spacing errors from each phase's rising edge to the next
phase's minus a quarter period.

Units: seconds, volts, amperes and hertz in and out, unless a name says otherwise.
Every function raises LineError (a MeasureError) on input that cannot give its figure; none
returns a zero or a NaN in place of a figure.
"""

import math

import numpy as np

from kniq.measure import MeasureError, edges

MATCH_TOL = 0.10     # the pump's window: up and down currents within 10 % of the larger


class LineError(MeasureError):
    """A waveform or a table that cannot give the line bench's figure."""


def pump_window(v, i_up, i_dn, vmid, tol=MATCH_TOL):
    """The unbroken range of VCTRL around VMID where |i_up - i_dn| / max(|i_up|, |i_dn|) <= tol.

    v: the swept VCTRL (V), increasing; i_up: the current the pump sources with UP high, i_dn the
    current it sinks with DN high (A, both positive in normal operation), at each v. The ends are
    interpolated linearly between sweep points; where the match holds to the end of the sweep,
    that end is the window's end. VMID itself must lie inside: both sweep points around it
    matched. Returns (v_low, v_high).
    """
    v = np.asarray(v, dtype=float)
    i_up = np.asarray(i_up, dtype=float)
    i_dn = np.asarray(i_dn, dtype=float)
    if v.ndim != 1 or v.size < 3 or i_up.shape != v.shape or i_dn.shape != v.shape:
        raise LineError("pump window: the sweep and both currents must be 1-D arrays of one length, at least 3 points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i_up)) and np.all(np.isfinite(i_dn))):
        raise LineError("pump window: a sample is not a finite number")
    if np.any(np.diff(v) <= 0):
        raise LineError("pump window: the sweep does not increase strictly")
    if not v[0] < vmid < v[-1]:
        raise LineError(f"pump window: VMID {vmid:.4f} V lies outside the sweep")
    big = np.maximum(np.abs(i_up), np.abs(i_dn))
    if np.any(big <= 0):
        raise LineError("pump window: both currents are zero at a sweep point")
    mm = np.abs(i_up - i_dn) / big
    k = int(np.searchsorted(v, vmid, side="right")) - 1     # v[k] <= vmid < v[k + 1]
    if mm[k] > tol or mm[k + 1] > tol:
        raise LineError(f"pump window: the currents do not match within {tol:.0%} at VMID {vmid:.4f} V")
    j = k
    while j > 0 and mm[j - 1] <= tol:
        j -= 1
    lo = v[0] if j == 0 else v[j - 1] + (tol - mm[j - 1]) / (mm[j] - mm[j - 1]) * (v[j] - v[j - 1])
    j = k + 1
    while j < v.size - 1 and mm[j + 1] <= tol:
        j += 1
    hi = v[-1] if j == v.size - 1 else v[j] + (tol - mm[j]) / (mm[j + 1] - mm[j]) * (v[j + 1] - v[j])
    return float(lo), float(hi)


def narrowest(windows):
    """The window common to all (v_low, v_high) pairs: the highest low end, the lowest high end."""
    windows = list(windows)
    if not windows:
        raise LineError("no window given")
    lo = max(w[0] for w in windows)
    hi = min(w[1] for w in windows)
    if not lo < hi:
        raise LineError(f"the windows share no range ({lo:.4f} to {hi:.4f} V)")
    return lo, hi


def pulse_delays(t, v_in, v_out, level):
    """Delay of one pulse from node v_in to node v_out (s): (rising, falling).

    The first rising edge of v_in and the first rising edge of v_out after it; the first falling
    edge of v_in after that rising edge and the first falling edge of v_out after both. A missing
    edge, or a falling edge of v_out that comes before its rising edge, raises LineError.
    """
    r_in = edges(t, v_in, level, "rise", "line input")
    r_out = edges(t, v_out, level, "rise", "line output")
    f_in = edges(t, v_in, level, "fall", "line input")
    f_out = edges(t, v_out, level, "fall", "line output")
    if r_in.size == 0:
        raise LineError("no rising edge at the line's input")
    a = r_in[0]
    b = r_out[r_out > a]
    c = f_in[f_in > a]
    if b.size == 0 or c.size == 0:
        raise LineError("no rising edge at the line's output, or no falling edge at its input, after the input's rising edge")
    d = f_out[(f_out > c[0]) & (f_out > b[0])]
    if d.size == 0:
        raise LineError("no falling edge at the line's output after its rising edge")
    return float(b[0] - a), float(d[0] - c[0])


def band_figures(d_low, d_high):
    """Range and overlap of the bands from their delays at the window's ends.

    d_low[b]: band b's delay (s) at the window's low end (the slow end), d_high[b] at its high
    end. f = 1 / (2 x delay). Returns a dict: f_lo (GHz per band, at the low end), f_hi, f_low_ghz
    (lowest f over all bands), f_high_ghz (highest), overlap_pct (per adjacent pair b, b+1:
    (f_hi(b+1) - f_lo(b)) / min(span(b), span(b+1)) x 100, negative for a gap), overlap_min_pct,
    harmonic_margin_ratio (least 3 x d_high / d_low of a band: the band's longest line below 1.5
    periods of its fastest input when above 1).
    """
    d_low = np.asarray(d_low, dtype=float)
    d_high = np.asarray(d_high, dtype=float)
    if d_low.ndim != 1 or d_low.size < 2 or d_high.shape != d_low.shape:
        raise LineError("band figures: two delays a band, two bands at least")
    if not (np.all(np.isfinite(d_low)) and np.all(np.isfinite(d_high))) or np.any(d_low <= 0) or np.any(d_high <= 0):
        raise LineError("band figures: a delay is missing or not positive")
    if np.any(d_high >= d_low):
        raise LineError("band figures: a band is not faster at the window's high end")
    f_lo = 1e-9 / (2 * d_low)
    f_hi = 1e-9 / (2 * d_high)
    span = f_hi - f_lo
    ov = (f_hi[1:] - f_lo[:-1]) / np.minimum(span[:-1], span[1:]) * 100
    return {
        "f_lo": f_lo, "f_hi": f_hi,
        "f_low_ghz": float(f_lo.min()), "f_high_ghz": float(f_hi.max()),
        "overlap_pct": ov, "overlap_min_pct": float(ov.min()),
        "harmonic_margin_ratio": float(np.min(3 * d_high / d_low)),
    }


def band_for(d_low, d_high, target):
    """The band that holds a delay target (s) inside its window, whose window centre (the mean of
    its two end delays) lies nearest it; None when no band holds it."""
    best, best_gap = None, math.inf
    for b, (lo, hi) in enumerate(zip(d_low, d_high)):
        if hi <= target <= lo:
            gap = abs(0.5 * (lo + hi) - target)
            if gap < best_gap:
                best, best_gap = b, gap
    return best


def secant(f, target, v0, v1, tol, max_iter, v_min, v_max):
    """v where f(v) = target within tol, by the secant method from v0 and v1, kept inside
    [v_min, v_max]. Returns (v, f(v), evaluations); raises LineError when it does not reach tol in
    max_iter evaluations or f is flat."""
    y0, y1 = f(v0), f(v1)
    n = 2
    if abs(y0 - target) < abs(y1 - target):
        v0, v1, y0, y1 = v1, v0, y1, y0
    while abs(y1 - target) > tol:
        if n >= max_iter:
            raise LineError(f"secant: {target!r} not reached within {tol!r} in {max_iter} evaluations (last {y1!r} at {v1!r})")
        if y1 == y0:
            raise LineError("secant: flat between two points")
        v2 = v1 + (target - y1) * (v1 - v0) / (y1 - y0)
        v2 = min(max(v2, v_min), v_max)
        v0, y0 = v1, y1
        v1, y1 = v2, f(v2)
        n += 1
    return v1, y1, n


def _mean_next(a, b, t_from):
    """Mean time from each edge of a (after t_from) to the first edge of b after it; the last edge
    of a is left out when b has none after it."""
    a = a[a >= t_from]
    out = []
    for x in a:
        y = b[b > x]
        if y.size:
            out.append(y[0] - x)
    if len(out) < 4:
        raise LineError(f"fewer than 4 edges to measure after {t_from:.3e} s")
    return float(np.mean(out)), len(out)


def phase_spacings(t, phases, period, level, t_from, direction="rise"):
    """Spacing errors of four phases PH0, PH90, PH180, PH270 (s).

    phases: four waveforms in that order. Error k = mean time from phase k's edge to the next
    phase's (PH270 to the next PH0), minus period / 4, over the edges from t_from on. Returns
    (errors, worst absolute error, cycles measured)."""
    if len(phases) != 4:
        raise LineError("spacings need four phases")
    e = [edges(t, p, level, direction, f"phase {k}") for k, p in enumerate(phases)]
    errs, counts = [], []
    for k in range(4):
        m, n = _mean_next(e[k], e[(k + 1) % 4], t_from)
        errs.append(m - period / 4)
        counts.append(n)
    errs = np.array(errs)
    return errs, float(np.max(np.abs(errs))), min(counts)


def duty(t, v, period, level, t_from):
    """High time over period: the mean time from each rising edge (after t_from) to the next
    falling edge, over the period."""
    r = edges(t, v, level, "rise", "phase")
    f = edges(t, v, level, "fall", "phase")
    m, _ = _mean_next(r, f, t_from)
    return m / period


def mean_delay(t, v_in, v_out, level, t_from, direction="rise"):
    """Mean delay (s) from each edge of v_in (after t_from) to the next like edge of v_out."""
    a = edges(t, v_in, level, direction, "delay input")
    b = edges(t, v_out, level, direction, "delay output")
    return _mean_next(a, b, t_from)[0]
