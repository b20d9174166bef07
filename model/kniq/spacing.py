"""Measurements of the quadrature and duty benches: edge spacings, duty, line delay, the figure
over seeds, and the search for the code where a decision changes sign.

Definitions (the figure definitions of the project, quadrature and duty rows):

- an edge is a vdd/2 crossing (kniq.measure.edges), in seconds;
- the spacing error of phase k is the mean over the window's cycles of the time from phase k's
  rising edge to the next rising edge of phase k+1 (PH0 -> PH90 -> PH180 -> PH270 -> PH0), less
  a quarter period; these are the widths of the serializer's four unit intervals;
- a phase's duty is its mean high time over the period;
- the line delay is the mean of the rising-edge and the falling-edge delays from T0 to T4;
- over seeds, a phase's figure is abs(mean) + 3 sigma (sigma the sample standard deviation, n - 1),
  and the row's figure is the worst of the four phases.

Units: seconds in and out unless a name says otherwise. Every function raises MeasureError on
input it cannot measure (too few edges, a phase missing, a value that is not finite), never
returns a number for it.
"""

import numpy as np

from kniq.measure import MeasureError, edges

PHASES = ("PH0", "PH90", "PH180", "PH270")


def _finite(values, name):
    v = np.asarray(values, dtype=float)
    if v.ndim != 1:
        raise MeasureError(f"{name}: a 1-D array is needed, got shape {v.shape}")
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"{name}: a value is not a finite number")
    return v


def _period(period):
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"the period must be a positive number, got {period}")
    return float(period)


def window_edges(t, v, level, t_from, t_to, direction, name):
    """Edges of one direction of v (crossing level) with t_from <= edge < t_to."""
    if not t_from < t_to:
        raise MeasureError(f"{name}: the window {t_from:.4g} to {t_to:.4g} s is empty")
    e = edges(t, v, level, direction, name)
    return e[(e >= t_from) & (e < t_to)]


def next_after(starts, later, period, name):
    """For each time in starts, the first time of later after it (strictly), minus it (s).

    The gap must lie within (0, period]: a phase whose next edge is missing, or more than a
    period away, cannot be measured.
    """
    starts = _finite(starts, name)
    later = np.sort(_finite(later, name))
    period = _period(period)
    if starts.size == 0:
        raise MeasureError(f"{name}: no starting edge in the window")
    pos = np.searchsorted(later, starts, side="right")
    if np.any(pos >= later.size):
        raise MeasureError(f"{name}: the last starting edge has no later edge")
    gaps = later[pos] - starts
    if np.any(gaps > period):
        raise MeasureError(f"{name}: a gap of {gaps.max() * 1e12:.2f} ps exceeds the period")
    return gaps


def spacing_errors(rises, period, cycles):
    """Spacing errors (s) of the four phases, PH0 -> PH90, PH90 -> PH180, PH180 -> PH270,
    PH270 -> PH0, each the mean over `cycles` consecutive cycles less a quarter period.

    rises: four arrays of rising-edge times, PH0 first. The cycles are the first `cycles` rising
    edges of each phase (the caller gives edges from its window on); the later phase's edge is the
    first one after the earlier phase's, so PH270 -> PH0 takes PH0's next cycle. Raises when a
    phase has fewer than `cycles` edges, or a spacing is missing or longer than a period.
    """
    period = _period(period)
    if len(rises) != 4:
        raise MeasureError(f"four phases are needed, got {len(rises)}")
    if cycles < 1:
        raise MeasureError("at least one cycle is needed")
    rises = [np.sort(_finite(r, PHASES[k])) for k, r in enumerate(rises)]
    out = []
    for k in range(4):
        name = f"{PHASES[k]} -> {PHASES[(k + 1) % 4]}"
        if rises[k].size < cycles:
            raise MeasureError(f"{name}: {rises[k].size} rising edges of {PHASES[k]}, {cycles} wanted")
        gaps = next_after(rises[k][:cycles], rises[(k + 1) % 4], period, name)
        out.append(float(np.mean(gaps)) - period / 4)
    return out


def duty(rise, fall, period, cycles):
    """Mean high time over the period (a fraction) over `cycles` cycles from the first rising
    edge: each high time is from a rising edge to the first falling edge after it."""
    period = _period(period)
    rise = np.sort(_finite(rise, "rising edges"))
    fall = np.sort(_finite(fall, "falling edges"))
    if rise.size < cycles or cycles < 1:
        raise MeasureError(f"{rise.size} rising edges, {cycles} cycles wanted")
    highs = next_after(rise[:cycles], fall, period, "high time")
    return float(np.mean(highs)) / period


def phase_edges(t, v, vdd, t_from, period, cycles):
    """(s, g, high) of four phase waveforms v (PH0, PH90, PH180, PH270) from t_from: the rising and
    the falling spacing errors k -> k+1 (spacing_errors, s) and each phase's high time (s), each a
    mean over `cycles` cycles, edges at vdd/2."""
    if len(v) != 4:
        raise MeasureError(f"four phases are needed, got {len(v)}")
    rise = [edges(t, v[k], vdd / 2, "rise", f"ph{90 * k}") for k in range(4)]
    fall = [edges(t, v[k], vdd / 2, "fall", f"ph{90 * k}") for k in range(4)]
    rise = [r[r >= t_from] for r in rise]
    fall = [f[f >= t_from] for f in fall]
    high = [duty(rise[k], fall[k], period, cycles) * period for k in range(4)]
    return spacing_errors(rise, period, cycles), spacing_errors(fall, period, cycles), high


def line_delay(t0_rise, t0_fall, t4_rise, t4_fall, period, cycles):
    """Mean delay T0 -> T4 (s): the mean of the rising and the falling delays over `cycles`
    cycles, each from a T0 edge to the first T4 edge of the same direction after it."""
    period = _period(period)
    delays = []
    for start, later, name in ((t0_rise, t4_rise, "rising"), (t0_fall, t4_fall, "falling")):
        start = np.sort(_finite(start, f"T0 {name}"))
        if start.size < cycles or cycles < 1:
            raise MeasureError(f"T0 {name}: {start.size} edges, {cycles} wanted")
        delays.append(float(np.mean(next_after(start[:cycles], later, period, f"T0 -> T4 {name}"))))
    return (delays[0] + delays[1]) / 2, delays[0], delays[1]


def mean_plus_3sigma(values):
    """abs(mean) + 3 sigma (sample standard deviation, n - 1) of one phase over seeds."""
    v = _finite(values, "values over seeds")
    if v.size < 2:
        raise MeasureError(f"abs(mean) + 3 sigma needs two or more seeds, got {v.size}")
    return float(abs(np.mean(v)) + 3 * np.std(v, ddof=1))


def worst_over_phases(table):
    """(worst figure, index of its phase, the four figures) for table[seed][phase]: each phase's
    abs(mean) + 3 sigma over the seeds, then the largest of the four."""
    arr = np.asarray(table, dtype=float)
    if arr.ndim != 2 or arr.shape[1] != 4:
        raise MeasureError(f"a table of seeds by four phases is needed, got shape {arr.shape}")
    figures = [mean_plus_3sigma(arr[:, k]) for k in range(4)]
    k = int(np.argmax(figures))
    return figures[k], k, figures


def sign_change(codes, decisions):
    """The pair of adjacent codes (c_low, c_high) between which a decision changes sign.

    codes: integer codes in increasing order, each tried once; decisions: for each, +1 or -1 (the
    direction the logic would step). The logic settles where its decision turns from +1 (step
    up) to -1 (step down): between these two codes it dithers. Raises when the codes are not
    increasing integers, a decision is neither +1 nor -1, or no sign change (or more than one)
    lies within the codes tried (the search must widen; no code is guessed).
    """
    c = np.asarray(codes)
    d = np.asarray(decisions)
    if c.ndim != 1 or d.shape != c.shape or c.size < 2:
        raise MeasureError("codes and decisions must be 1-D, of one length, two or more")
    if not np.all(np.isfinite(c.astype(float))) or np.any(c != np.round(c)):
        raise MeasureError("codes must be integers")
    if np.any(np.diff(c) <= 0):
        raise MeasureError("codes must increase")
    if not np.all((d == 1) | (d == -1)):
        raise MeasureError("a decision must be +1 or -1")
    turns = np.flatnonzero(d[:-1] != d[1:])
    if turns.size == 0:
        raise MeasureError(f"no sign change between codes {int(c[0])} and {int(c[-1])}")
    if turns.size > 1:
        raise MeasureError(f"the decision changes sign {turns.size} times: not monotonic")
    k = int(turns[0])
    if d[k] != 1:
        raise MeasureError(f"the decision turns from -1 to +1 at code {int(c[k])}: the loop would run away")
    if c[k + 1] - c[k] != 1:
        raise MeasureError(f"the sign change lies between codes {int(c[k])} and {int(c[k + 1])}, not adjacent")
    return int(c[k]), int(c[k + 1])


def phase_delays(t, v, vdd, t_from, period, cycles, t_rise0):
    """(rise, fall): each of four phases' mean delay (s) from its ideal source edges to its own
    vdd/2 crossings over `cycles` cycles from t_from. Phase k's ideal rising edges are at
    t_rise0 + n period + k period / 4, its falling edges half a period later; each delay is from
    such an edge (the first `cycles` of them at or after t_from) to the phase's first crossing of
    the same direction after it, and must lie within a period (next_after)."""
    period = _period(period)
    if len(v) != 4:
        raise MeasureError(f"four phases are needed, got {len(v)}")
    if cycles < 1:
        raise MeasureError("at least one cycle is needed")
    rise_d, fall_d = [], []
    for k in range(4):
        name = f"ph{90 * k}"
        first = t_rise0 + k * period / 4
        n0 = int(np.ceil((t_from - first) / period - 1e-9))
        ref = first + period * np.arange(n0, n0 + cycles)
        for direction, shift, out in (("rise", 0.0, rise_d), ("fall", period / 2, fall_d)):
            e = edges(t, v[k], vdd / 2, direction, name)
            gaps = next_after(ref + shift, e, period, f"{name} {direction} delay")
            out.append(float(np.mean(gaps)))
    return rise_d, fall_d
