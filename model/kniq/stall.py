"""Bench stall's measurement: whether every phase of the IP still toggles at a trim code set.

A code pair of the duty and shift DACs stops a phase when the DACs' currents that delay an edge
hold its buffer input bi on one side of the buffer's switching threshold. This module reads one
transient of the whole IP (benches/stall.py) and judges, over a window of whole input periods:

- toggles: the rising edges of a phase output PHk against the input's in the same window, and the
  largest gap between two rising edges of PHk (a phase that skips a period shows a gap of two);
- the buffer input's levels: bi's highest and lowest level over the window, and per period, the
  weakest peak (the lowest of the periods' highest levels) and the weakest trough (the highest of
  the periods' lowest levels); and the levels that bi holds: in each period the highest level
  that bi stays at or above for a quarter period without a break (HOLD_FRACTION), and the lowest
  that it stays at or under as long, the weakest over the periods (held_high, held_low). Its
  margin to the buffer's switching threshold VM is the smaller of (held_high - VM) and (VM -
  held_low), negative where a period did not take bi across VM and hold it there: a node that
  dips past VM after an edge and comes back to VM within the half period (the tap stage
  overdriven by the DACs' currents, with time to settle at 2 GHz) has a weakest trough far under
  VM but a held low level at VM;
- the phase output's swing: its lowest level at most 0.1 VDD and its highest at least 0.9 VDD;
- VM itself: where the first inverter of kniq_buf has its output equal to its input, from a DC
  sweep (switching_threshold).

Times in s, voltages in V. Every function raises MeasureError on a missing, short, garbled or
non-finite input; none of them returns a default in place of a figure.
"""

from __future__ import annotations

import dataclasses
import math
from typing import Sequence

import numpy as np

from kniq.measure import MeasureError, _checked, edges

SWING_LOW_FRACTION = 0.1     # a full swing: the lowest level at most this share of VDD
SWING_HIGH_FRACTION = 0.9    # and the highest at least this share of VDD
MARGIN_FRACTION = 0.1        # the margin that bi must clear on both sides of VM, a share of VDD
GAP_LIMIT_PERIODS = 1.5      # two rising edges of a toggling phase lie one period apart
HOLD_FRACTION = 0.25         # the held levels: held without a break for this share of a period
HOLD_STEP_S = 0.25e-12       # the uniform grid on which the held levels are found


def _samples(t, v, name):
    """(t, v) as checked float arrays (kniq.measure's check: 1-D, one length, two or more finite
    samples, t strictly rising)."""
    return _checked(t, v, name)


def _window(t, t_from, t_to, name):
    if not (math.isfinite(t_from) and math.isfinite(t_to) and t_from < t_to):
        raise MeasureError(f"{name}: the window {t_from!r} to {t_to!r} s is empty")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(f"{name}: the window {t_from:.4g} to {t_to:.4g} s is not inside the samples "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")


def switching_threshold(vin, vout):
    """VM (V) of an inverter from a DC sweep: the input where vout - vin changes sign, linear between
    the two points about it. vin must rise; vout must start above vin and end below it, and cross it
    once. Raises MeasureError otherwise (a non-inverting or a garbled curve)."""
    vin, vout = _samples(vin, vout, "switching_threshold")
    s = vout - vin
    if not (s[0] > 0 and s[-1] < 0):
        raise MeasureError("switching_threshold: the output does not start above the input and end below it")
    down = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    up = np.nonzero((s[:-1] <= 0) & (s[1:] > 0))[0]
    if len(down) != 1 or len(up) != 0:
        raise MeasureError(f"switching_threshold: the output crosses the input {len(down) + len(up)} times, not once")
    crossings = down
    k = crossings[0]
    return float(vin[k] + s[k] / (s[k] - s[k + 1]) * (vin[k + 1] - vin[k]))


def count_rising(t, v, level, t_from, t_to, name="signal"):
    """Rising crossings of level by v with t_from <= t < t_to."""
    t, v = _samples(t, v, name)
    _window(t, t_from, t_to, name)
    e = edges(t, v, level, "rise", name)
    return int(np.count_nonzero((e >= t_from) & (e < t_to)))


def largest_gap(t, v, level, t_from, t_to, name="signal"):
    """The longest time (s) in [t_from, t_to] with no rising crossing of level: between two rising
    edges, or from t_from to the first one, or from the last one to t_to. The whole window where
    no edge comes at all."""
    t, v = _samples(t, v, name)
    _window(t, t_from, t_to, name)
    e = edges(t, v, level, "rise", name)
    e = e[(e >= t_from) & (e <= t_to)]
    marks = np.concatenate(([t_from], e, [t_to]))
    return float(np.max(np.diff(marks)))


@dataclasses.dataclass(frozen=True)
class Levels:
    """A node's levels over a window: highest and lowest overall, the weakest peak (least of the
    periods' highest levels) and the weakest trough (greatest of the periods' lowest levels), the
    held levels (held_high: least over the periods of the highest level held for HOLD_FRACTION
    of a period; held_low: greatest of the lowest held as long), and the first and second half's
    highest minus lowest (a node still settling moves between them)."""
    high: float
    low: float
    weakest_peak: float
    weakest_trough: float
    held_high: float
    held_low: float
    drift: float


def levels(t, v, t_from, period, count, name="node"):
    """Levels of v over count whole periods from t_from. Raises MeasureError for fewer than two
    periods, a window outside the samples, or a period with no sample in it."""
    t, v = _samples(t, v, name)
    if count < 2 or not period > 0:
        raise MeasureError(f"{name}: two or more periods of positive length are needed")
    t_to = t_from + count * period
    _window(t, t_from, t_to, name)
    peaks, troughs = [], []
    for k in range(count):
        a, b = t_from + k * period, t_from + (k + 1) * period
        inside = (t >= a) & (t < b)
        if not np.any(inside):
            raise MeasureError(f"{name}: period {k} of the window holds no sample")
        # the ends of the period, interpolated, so that a crossing between samples is not lost
        seg = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
        peaks.append(float(np.max(seg)))
        troughs.append(float(np.min(seg)))
    # held levels: on a uniform grid, the running min (max) over HOLD_FRACTION of a period, whose
    # largest (least) value in a period is the highest (lowest) level held that long there
    width = HOLD_FRACTION * period
    if t_from - width < t[0] or t_to + width > t[-1]:
        raise MeasureError(f"{name}: the samples must reach a quarter period beyond the window")
    n = int(round(width / HOLD_STEP_S))
    grid = t_from - width + HOLD_STEP_S * np.arange(int(round((t_to - t_from + 2 * width) / HOLD_STEP_S)) + 1)
    u = np.interp(grid, t, v)
    windows = np.lib.stride_tricks.sliding_window_view(u, n + 1)
    run_min, run_max = windows.min(axis=1), windows.max(axis=1)
    starts = grid[:run_min.size]          # run k covers starts[k] to starts[k] + width
    held_hi, held_lo = [], []
    for k in range(count):
        a, b = t_from + k * period, t_from + (k + 1) * period
        # runs centred in the period (half a grid step of slack at each end)
        inside = (starts >= a - width / 2 - HOLD_STEP_S / 2) & (starts < b - width / 2 + HOLD_STEP_S / 2)
        held_hi.append(float(np.max(run_min[inside])))
        held_lo.append(float(np.min(run_max[inside])))
    half = count // 2
    first = max(peaks[:half]) - min(troughs[:half])
    second = max(peaks[half:]) - min(troughs[half:])
    return Levels(high=max(peaks), low=min(troughs), weakest_peak=min(peaks), weakest_trough=max(troughs),
                  held_high=min(held_hi), held_low=max(held_lo), drift=second - first)


def vm_margin(lv: Levels, vm):
    """bi's margin (V) to VM: the smaller of held_high - VM and VM - held_low. Negative where some
    period did not take bi across VM on that side and hold it there for HOLD_FRACTION of a
    period."""
    if not math.isfinite(vm):
        raise MeasureError("vm_margin: VM is not finite")
    return min(lv.held_high - vm, vm - lv.held_low)


@dataclasses.dataclass(frozen=True)
class PhaseVerdict:
    """One phase of one run."""
    rising: int             # rising edges of PHk in the window
    input_rising: int       # rising edges of the input in the same window
    gap_periods: float      # the longest time with no PHk rising edge, in periods
    ph: Levels
    bi: Levels
    margin: float           # bi's margin to VM (V)
    toggles: bool
    full_swing: bool
    crosses: bool           # margin at least the stated share of VDD


def judge_phase(t, ph, bi, clock, vdd, vm, t_from, period, count, name="PH"):
    """The verdict of one phase over count whole periods from t_from: its output ph, its buffer
    input bi and the input clock (all sampled at t)."""
    if not vdd > 0:
        raise MeasureError("judge_phase: VDD must be positive")
    t_to = t_from + count * period
    rising = count_rising(t, ph, vdd / 2, t_from, t_to, name)
    input_rising = count_rising(t, clock, vdd / 2, t_from, t_to, "input")
    if input_rising < 1:
        raise MeasureError(f"the input has no rising edge in the window of {name}")
    gap = largest_gap(t, ph, vdd / 2, t_from, t_to, name) / period
    ph_lv = levels(t, ph, t_from, period, count, name)
    bi_lv = levels(t, bi, t_from, period, count, f"bi of {name}")
    margin = vm_margin(bi_lv, vm)
    toggles = rising == input_rising and gap <= GAP_LIMIT_PERIODS
    swing = ph_lv.low <= SWING_LOW_FRACTION * vdd and ph_lv.high >= SWING_HIGH_FRACTION * vdd
    return PhaseVerdict(rising=rising, input_rising=input_rising, gap_periods=gap, ph=ph_lv, bi=bi_lv,
                        margin=margin, toggles=toggles, full_swing=swing,
                        crosses=margin >= MARGIN_FRACTION * vdd)


def phase_ok(v: PhaseVerdict) -> bool:
    return v.toggles and v.full_swing and v.crosses


def worst(items: Sequence, key):
    """(index, item) of the item with the least key(item); the first of equal ones. Raises
    MeasureError on no items or a key that is not finite."""
    items = list(items)
    if not items:
        raise MeasureError("worst: no items")
    values = [key(x) for x in items]
    if not all(math.isfinite(x) for x in values):
        raise MeasureError("worst: a value is not finite")
    k = int(np.argmin(values))
    return k, items[k]
