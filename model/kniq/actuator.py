"""Measurements of bench act: the trim actuators' edge moves against their codes, and their
transfer figures (range, LSB, DNL, monotonicity), from the transient and from a DC staircase.

Definitions:

- an edge is a vdd/2 crossing (kniq.measure.edges);
- a segment's edge offsets are the mean over `cycles` cycles of its rising edges and of the
  falling edge after each, each less a whole number of periods so that they lie within one
  period of the segment's first rising edge, and the mean high time (falling less rising);
- a code's move is its offset less the reference segment's, wrapped into half a period either
  side (positive = later); the high-time move is the change of the high time;
- the LSB is the move between the lowest and the highest code over their code distance; a step is
  the move from one code to the next code (codes one apart only), its DNL the step over the LSB
  less one; the transfer is monotonic when every step has the LSB's sign and is not zero; the
  step ratio is the largest step over the smallest (both of the LSB's sign);
- the shift DAC's measured table: a line a code of its moves against the middle code (rise, fall,
  high, and the shift, the mean of the two edges' moves with earlier positive), in ps; every code
  may come from two transients that overlap at some codes (merge_overlap).

Units: seconds (or amperes) in and out. Every function raises MeasureError on input it cannot
measure, never returns a number for it.
"""

import numpy as np

from kniq.measure import MeasureError, edges


def _finite(values, name):
    v = np.asarray(values, dtype=float)
    if v.ndim != 1:
        raise MeasureError(f"{name}: a 1-D array is needed, got shape {v.shape}")
    if v.size == 0:
        raise MeasureError(f"{name}: no values")
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"{name}: a value is not a finite number")
    return v


def wrap(d, period):
    """d (s) wrapped into (-period/2, period/2]."""
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"the period must be a positive number, got {period}")
    return float(d - period * np.ceil(d / period - 0.5))


def segment_offsets(t, v, level, t_from, t_to, period, cycles):
    """(rise, fall, high) of waveform v in the window [t_from, t_to): the mean offsets (s) of its
    first `cycles` rising edges in the window and of the first falling edge after each, each less
    k periods for the k-th cycle and less t_from, and the mean high time (s).

    Raises when the window holds fewer than `cycles` rising edges with a falling edge after each
    inside it, or when two successive rising edges are not about a period apart (a lost or an
    extra edge)."""
    if cycles < 1:
        raise MeasureError("at least one cycle is needed")
    if not t_from < t_to:
        raise MeasureError(f"the window {t_from:.4g} to {t_to:.4g} s is empty")
    r = edges(t, v, level, "rise", "rising edges")
    f = edges(t, v, level, "fall", "falling edges")
    r = r[(r >= t_from) & (r < t_to)]
    f = f[(f >= t_from) & (f < t_to)]
    if r.size < cycles:
        raise MeasureError(f"{r.size} rising edges in the window, {cycles} wanted")
    r = r[:cycles]
    gaps = np.diff(r)
    if gaps.size and np.any(np.abs(gaps - period) > 0.25 * period):
        raise MeasureError(f"successive rising edges {gaps.min() * 1e12:.1f} to {gaps.max() * 1e12:.1f} ps "
                           f"apart, the period is {period * 1e12:.1f} ps")
    pos = np.searchsorted(f, r, side="right")
    if np.any(pos >= f.size):
        raise MeasureError("a rising edge has no falling edge after it in the window")
    fall = f[pos]
    high = fall - r
    if np.any(high >= period):
        raise MeasureError(f"a high time of {high.max() * 1e12:.1f} ps is not shorter than the period")
    k = np.arange(cycles)
    rise_off = float(np.mean(r - k * period)) - t_from
    fall_off = float(np.mean(fall - k * period)) - t_from
    return rise_off, fall_off, float(np.mean(high))


def moves(reference, segment, period):
    """(rise, fall, high) moves (s) of a segment's offsets against the reference segment's; the
    two edges' moves are wrapped into half a period either side."""
    if len(reference) != 3 or len(segment) != 3:
        raise MeasureError("offsets are (rise, fall, high)")
    return (wrap(segment[0] - reference[0], period), wrap(segment[1] - reference[1], period),
            float(segment[2] - reference[2]))


def transfer(codes, values):
    """Figures of a transfer sampled at codes (any order; each code once): a dict of

    lo_code, hi_code, lo, hi   the lowest and highest code and their values
    lsb                        (hi - lo) / (hi_code - lo_code)
    steps                      [(code, step)] from code to code + 1, where both were sampled
    dnl_max, dnl_min           the largest and smallest step / lsb - 1 (None without steps)
    worst_step_lsb             the smallest step / lsb (None without steps)
    monotonic                  every step, and every change between successive sampled codes,
                               has the sign of lsb and is not zero
    """
    c = np.asarray(codes)
    x = _finite(values, "values")
    if c.ndim != 1 or c.size != x.size:
        raise MeasureError(f"{c.size} codes for {x.size} values")
    if c.size < 2:
        raise MeasureError("at least two codes are needed")
    if not np.all(np.equal(np.mod(c, 1), 0)):
        raise MeasureError("codes must be whole numbers")
    c = c.astype(int)
    if np.unique(c).size != c.size:
        raise MeasureError("a code was sampled twice")
    order = np.argsort(c)
    c, x = c[order], x[order]
    lsb = (x[-1] - x[0]) / (c[-1] - c[0])
    if lsb == 0:
        raise MeasureError("the transfer does not move between its end codes")
    steps = [(int(c[i]), float(x[i + 1] - x[i])) for i in range(c.size - 1) if c[i + 1] - c[i] == 1]
    rel = [s / lsb for _, s in steps]
    monotonic = bool(np.all(np.diff(x) * np.sign(lsb) > 0))
    return {"lo_code": int(c[0]), "hi_code": int(c[-1]), "lo": float(x[0]), "hi": float(x[-1]),
            "lsb": float(lsb), "steps": steps,
            "dnl_max": max(rel) - 1 if rel else None, "dnl_min": min(rel) - 1 if rel else None,
            "worst_step_lsb": min(rel) if rel else None, "monotonic": monotonic}


def staircase_means(t, y, n_codes, t_code, t_avg, t_first=0.0):
    """Mean of y over the last t_avg of each of n_codes holds of t_code from t_first (a DC
    staircase). Raises when a hold has fewer than three samples in its window."""
    t = _finite(t, "time")
    y = _finite(y, "values")
    if t.size != y.size:
        raise MeasureError(f"{t.size} instants for {y.size} values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase strictly")
    if not 0 < t_avg <= t_code:
        raise MeasureError(f"the averaging window {t_avg:.3g} s must lie within a hold of {t_code:.3g} s")
    out = []
    for k in range(n_codes):
        end = t_first + (k + 1) * t_code
        sel = (t >= end - t_avg) & (t < end)
        if np.count_nonzero(sel) < 3:
            raise MeasureError(f"hold {k}: fewer than three samples in its window")
        out.append(float(np.mean(y[sel])))
    return np.array(out)


def step_ratio(steps):
    """The largest one-code step over the smallest, steps as transfer's [(code, step)], both of
    the transfer's direction taken positive by the caller; None when a step is zero or negative
    (not monotonic: no ratio bounds it). Raises on no steps."""
    st = [float(v) for _, v in steps]
    if not st:
        raise MeasureError("no one-code step was sampled")
    _finite(st, "steps")
    lo = min(st)
    return None if lo <= 0 else max(st) / lo


def merge_overlap(low, high, common, tol):
    """Offsets {code: (rise, fall, high)} of two transients that overlap at the codes common:
    low's up to max(common), high's above it. Returns (merged, the largest difference of rise,
    fall or high between the two at the common codes, s). Raises when a common code is missing
    from either, or the two differ there by more than tol (s): the runs would not compare."""
    if not common:
        raise MeasureError("no common code to compare the two transients")
    for c in common:
        if c not in low or c not in high:
            raise MeasureError(f"code {c} is not in both transients")
    diff = max(abs(a - b) for c in common for a, b in zip(low[c], high[c]))
    if not diff <= tol:
        raise MeasureError(f"the two transients differ by {diff * 1e12:.3f} ps at codes {tuple(common)}")
    top = max(common)
    out = {c: v for c, v in low.items() if c <= top}
    out.update({c: v for c, v in high.items() if c > top})
    return out, float(diff)


def shift_table_text(offsets, mid, period):
    """The shift DAC's measured table as CSV text: header code,rise_ps,fall_ps,high_ps,shift_ps,
    then one line a code in rising order, moves against code mid (ps): rise and fall later
    positive, the high time's change, the shift (earlier positive, the mean of the two edges)."""
    if mid not in offsets:
        raise MeasureError(f"the middle code {mid} was not measured")
    ref = offsets[mid]
    lines = ["code,rise_ps,fall_ps,high_ps,shift_ps"]
    for c in sorted(offsets):
        r, f, h = moves(ref, offsets[c], period)
        lines.append(f"{c},{r * 1e12:.4f},{f * 1e12:.4f},{h * 1e12:.4f},{-(r + f) / 2 * 1e12:.4f}")
    return "\n".join(lines) + "\n"
