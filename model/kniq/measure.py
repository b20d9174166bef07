"""Measurements on simulated waveforms: edge times, windows, phase error and power.

These are the figures of the loop bench as the project's figure definitions give them:

- an edge is the time a node crosses vdd/2, found by linear interpolation between samples;
- the phase error of a cycle is FB's rising edge minus REF's rising edge at the PFD's inputs,
  REF's edge paired with the FB edge nearest to it;
- over a window of the last N input cycles: the largest absolute error (lock error), max minus
  min (wander) and the mean (static phase error);
- power is the average of VDD times the current drawn from VDD over the same window.

Units: seconds, volts, amperes and watts in; the callers print ps and mW.
Every function raises MeasureError on input it cannot measure, rather than return a number.
"""

import numpy as np

# The window of the lock figures: the last this many input cycles of the closed-loop run.
LOCK_WINDOW_CYCLES = 20


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def _checked(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"{name}: time and value must be 1-D arrays of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError(f"{name}: fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: a sample is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time does not increase strictly")
    return t, v


def edges(t, v, level, direction="rise", name="signal"):
    """Times (s) where v crosses level, rising or falling, by linear interpolation.

    direction: 'rise' (v goes from below level to at or above it) or 'fall'.
    """
    t, v = _checked(t, v, name)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"{name}: direction must be 'rise' or 'fall', not {direction!r}")
    above = v >= level
    if direction == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _nearest_errors(ref_edges, fb_edges, period):
    """REF edges and, for each, the FB edge nearest to it minus the REF edge (s)."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if ref.size == 0 or fb.size == 0:
        raise MeasureError("no REF or no FB edge")
    pos = np.searchsorted(fb, ref)
    before = fb[np.clip(pos - 1, 0, fb.size - 1)]
    after = fb[np.clip(pos, 0, fb.size - 1)]
    nearest = np.where(np.abs(after - ref) < np.abs(before - ref), after, before)
    return ref, nearest - ref


def phase_errors(ref_edges, fb_edges, period):
    """Per REF cycle, FB's edge minus REF's edge (s), the FB edge taken nearest to each REF edge.

    Returns (times of the REF edges, errors). A REF edge with no FB edge within half a period is
    an error of measurement: the loop is not near lock there, and no error can be given.
    """
    ref, err = _nearest_errors(ref_edges, fb_edges, period)
    keep = np.abs(err) < period / 2
    if not np.all(keep):
        bad = ref[~keep]
        raise MeasureError(f"{bad.size} REF edge(s) have no FB edge within half a period, first at {bad[0]:.4g} s")
    return ref, err


def first_paired(ref_edges, fb_edges, period):
    """Index of the first REF edge from which every REF edge has an FB edge within half a period.

    At the start of a lock transient the line may be more than half a period off, where no phase
    error can be given; the caller measures from this index on and says how many edges it left
    out. Raises MeasureError when the last REF edge itself has no FB edge within half a period
    (the loop did not come near lock) or when there is no edge at all.
    """
    ref, err = _nearest_errors(ref_edges, fb_edges, period)
    unpaired = np.flatnonzero(np.abs(err) >= period / 2)
    if unpaired.size == 0:
        return 0
    if unpaired[-1] == ref.size - 1:
        raise MeasureError("the last REF edge has no FB edge within half a period: the loop is not near lock")
    return int(unpaired[-1] + 1)


def window_stats(errors, count):
    """(largest |e|, max - min, mean) over the last `count` values of errors."""
    e = np.asarray(errors, dtype=float)
    if count < 1:
        raise MeasureError("a window needs at least one cycle")
    if e.size < count:
        raise MeasureError(f"the window wants {count} cycles and only {e.size} were measured")
    w = e[-count:]
    return float(np.max(np.abs(w))), float(np.max(w) - np.min(w)), float(np.mean(w))


def average_power(t, i_supply, vdd, t_from, t_to):
    """Mean of vdd * i_supply (W) between t_from and t_to, by the trapezoid rule.

    i_supply is the current drawn from the supply, positive when the circuit takes power
    (ngspice gives a voltage source's current flowing into its + node: pass its negative).
    """
    t, i = _checked(t, i_supply, "supply current")
    if not t_from < t_to:
        raise MeasureError("the power window is empty")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(f"the power window {t_from:.4g} to {t_to:.4g} s lies outside the run {t[0]:.4g} to {t[-1]:.4g} s")
    grid = np.concatenate(([t_from], t[(t > t_from) & (t < t_to)], [t_to]))
    ig = np.interp(grid, t, i)
    return float(vdd * np.trapezoid(ig, grid) / (t_to - t_from))


def settle_time(times, errors, band):
    """The first time after which every |error| stays within band (s); raises if it never does."""
    times = np.asarray(times, dtype=float)
    e = np.asarray(errors, dtype=float)
    if times.shape != e.shape or e.size == 0:
        raise MeasureError("settle_time needs times and errors of one non-zero length")
    outside = np.nonzero(np.abs(e) > band)[0]
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == e.size - 1:
        raise MeasureError("the error never settles within the band")
    return float(times[last + 1])


def read_wrdata(path, columns):
    """Read an ngspice `wrdata` file of `columns` vectors: returns (time, [values, ...]).

    wrdata writes each vector as a pair of columns (its scale, its value); every scale column must
    equal the first. A file with another number of columns, a non-numeric line, no rows, scale
    columns that differ, or a time that goes backwards is refused.

    Near a co-simulation event the simulator's step can shrink below what wrdata prints (8 digits
    by default; decks set numdgt for more), and one instant then appears on several rows. Such a
    repeated instant is one sample: the last row of it is kept (the solution the simulator
    accepted last at that time), so that the time returned increases strictly.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read it as numbers: {error}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * columns} for {columns} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a finite number")
    t = data[:, 0]
    for k in range(1, columns):
        if not np.array_equal(data[:, 2 * k], t):
            raise MeasureError(f"{path}: the scale of vector {k + 1} differs from the first vector's")
    step = np.diff(t)
    if np.any(step < 0):
        where = int(np.flatnonzero(step < 0)[0])
        raise MeasureError(f"{path}: time goes backwards at row {where + 2} ({t[where]:.10g} to {t[where + 1]:.10g} s)")
    keep = np.append(step > 0, True)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{path}: fewer than two distinct instants")
    return t[keep], [data[keep, 2 * k + 1] for k in range(columns)]


def repeated_instants(path):
    """(count of rows that repeat the instant before them, the first such instant in s or None)
    in a wrdata file: to report where the simulator's step fell below the printed resolution."""
    try:
        t = np.loadtxt(path, ndmin=2)[:, 0]
    except (OSError, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: cannot read it as numbers: {error}") from None
    same = np.flatnonzero(np.diff(t) == 0)
    return int(same.size), (float(t[same[0]]) if same.size else None)


def sign_magnitude_codes(bits, vdd):
    """Signed DAC codes from the sampled levels of their bits {S, D4..D0}, most significant first.

    bits: a sequence of arrays (V), one a bit in the order S, D4, D3, D2, D1, D0, sampled at the
    same instants; a level above vdd/2 is a one. Returns an integer array: +magnitude where S = 1
    (the DAC sources), -magnitude where S = 0. A level within 10 % of vdd of vdd/2 is neither a
    clean one nor a clean zero and raises MeasureError, as does a wrong number of bits.
    """
    bits = [np.asarray(b, dtype=float) for b in bits]
    if len(bits) != 6:
        raise MeasureError(f"a sign-magnitude code has 6 bits (S, D4..D0), got {len(bits)}")
    if any(b.shape != bits[0].shape or b.ndim != 1 for b in bits):
        raise MeasureError("the bits of a code must be 1-D arrays of one length")
    stacked = np.vstack(bits)
    if not np.all(np.isfinite(stacked)):
        raise MeasureError("a bit's level is not a finite number")
    if np.any(np.abs(stacked - vdd / 2) < 0.1 * vdd):
        raise MeasureError("a bit's level is between a clean zero and a clean one")
    ones = stacked > vdd / 2
    magnitude = np.zeros(bits[0].shape, dtype=int)
    for weight, bit in zip((16, 8, 4, 2, 1), ones[1:]):
        magnitude += weight * bit
    return np.where(ones[0], magnitude, -magnitude)
