"""Time-interval error of clock edges against a fitted ideal clock: the djit bench's measurement.

The figure definition: the peak-to-peak time-interval error (TIE) of each phase's rising edges
against a fitted ideal 4 GHz clock, over four or more ripple periods after settling; the worst
phase. Here:

- the ideal clock has the input's period T (known: the input is a clean clock of that period) and
  a phase fitted by least squares: edge k is paired with cycle n_k = round((t_k - t_0) / T), and
  the fitted phase is the mean of t_k - n_k T, which minimises the sum of squared errors;
- TIE_k = t_k - n_k T - that mean; the figure of a phase is max(TIE) - min(TIE);
- the worst phase is the one with the largest figure.

The period is not fitted: over a few periods of a sinusoidal modulation a fitted slope would take
up part of the sinusoid (about half of its amplitude over four periods) and tilt the rest.

Units: seconds in and out. Every function raises TieError on input it cannot measure (too few
edges, edges out of order, a missing or extra edge, a number that is not finite) rather than
return a number.
"""

import numpy as np

# An edge further than this share of a period from its cycle's ideal time is taken as a missing
# or extra edge: the phase modulation that this bench measures is a few ps of a 250 ps period.
SLIP_FRACTION = 0.25
# Fewest edges from which a peak-to-peak figure is given.
MIN_EDGES = 8


class TieError(ValueError):
    """Edges that cannot give a time-interval error."""


def unique_times(t, columns):
    """Drop the earlier samples of a repeated instant (ngspice can repeat a time point when its
    step shrinks below what wrdata prints); keep the last. Time running backwards is refused.

    t: 1-D array (s); columns: list of 1-D arrays of the same length. Returns (t, columns).
    """
    t = np.asarray(t, dtype=float)
    columns = [np.asarray(c, dtype=float) for c in columns]
    if t.ndim != 1 or t.size < 2 or any(c.shape != t.shape for c in columns):
        raise TieError("time and columns must be 1-D arrays of one length, two samples or more")
    if not np.all(np.isfinite(t)):
        raise TieError("a time sample is not a finite number")
    step = np.diff(t)
    if np.any(step < 0):
        raise TieError(f"time runs backwards at {t[1:][step < 0][0]:.6g} s")
    keep = np.append(step > 0, True)
    return t[keep], [c[keep] for c in columns]


def edges_in(edges_s, t_from, t_to):
    """The edges (s) with t_from <= t <= t_to."""
    e = np.asarray(edges_s, dtype=float)
    return e[(e >= t_from) & (e <= t_to)]


def tie(edges_s, period_s):
    """TIE (s) of each edge against the ideal clock of period period_s whose phase is fitted by
    least squares. Returns an array as long as edges_s.

    Raises TieError for fewer than MIN_EDGES edges, a period that is not positive, a value that is
    not finite, edges not strictly increasing, or an edge more than SLIP_FRACTION of a period
    from its cycle (a missing or an extra edge, or a clock of another period).
    """
    e = np.asarray(edges_s, dtype=float)
    if not (np.isfinite(period_s) and period_s > 0):
        raise TieError(f"the period must be a positive number, not {period_s!r}")
    if e.ndim != 1 or e.size < MIN_EDGES:
        raise TieError(f"{e.size if e.ndim == 1 else 'no'} edges: at least {MIN_EDGES} are needed")
    if not np.all(np.isfinite(e)):
        raise TieError("an edge time is not a finite number")
    if np.any(np.diff(e) <= 0):
        raise TieError("edge times do not increase strictly")
    # Cycle numbers from each edge to the next, so that a slow drift cannot skip a cycle unseen.
    steps = np.diff(e) / period_s
    whole = np.rint(steps)
    if np.any(whole != 1) or np.any(np.abs(steps - whole) > SLIP_FRACTION):
        bad = np.flatnonzero((whole != 1) | (np.abs(steps - whole) > SLIP_FRACTION))[0]
        raise TieError(f"edge {bad + 1} at {e[bad + 1]:.6g} s is {steps[bad]:.3f} periods after the one "
                       "before it: a missing or extra edge, or another period")
    n = np.arange(e.size)
    residual = e - n * period_s
    return residual - residual.mean()


def tie_pp(edges_s, period_s):
    """Peak-to-peak TIE (s) of the edges against the fitted ideal clock: max(TIE) - min(TIE)."""
    error = tie(edges_s, period_s)
    return float(error.max() - error.min())


def worst(figures):
    """(name, value) of the largest value of a mapping name -> figure (s). Raises TieError for an
    empty mapping or a value that is not a finite number."""
    if not figures:
        raise TieError("no phase to pick the worst of")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise TieError(f"the figure of {name} is not a finite number")
    name = max(figures, key=lambda k: figures[k])
    return name, float(figures[name])
