"""The per-phase trim's plant from block figures: four phases' high times and rising edges, the
duty and shift DACs' measured moves, and the detector slices' trip points.

This is what the trim (model/kniq/logic.py, TrimPP) sees, cycle by cycle, in place of the
transistors: where the logic settles follows from the trips and the DACs' moves, and benches quad
and duty then measure the figure from transistors at those codes. Times in seconds.

Slice k reads PHk (PA) and PHk+1 (PB), as kniq_qdet_pp:

- SEL 0: DET[k] = 1 when h_k > t0[k]; SEL 1: DET[k] = 1 when h_k < t1[k] (its chop), h_k the
  high time of PHk, t0 and t1 the slice's measured duty trips (half the period less and plus the
  offset that keeps its sign under the chop);
- SEL 2: DET[k] = 1 when x_k > t2[k]; SEL 3: DET[k] = 1 when x_k < t3[k], where
  x_k = s_k + (h_{k+1} - h_k) / 2 and s_k the rising spacing PHk -> PHk+1 (what an XOR of the two
  phases has high over half the period, T/4 at quadrature).

The phases at codes (duty u, shift v): h_k = h0_k + dh_k(u_k) + vh_k(v_k) and
r_k = r0_k - vs_k(v_k), with dh the duty DAC's high-time move, vs the shift DAC's move of the
rising edge (earlier, positive; for a DAC that moves both edges alike, its shift) and vh the shift
DAC's own change of high time, each a table over every code (move against the middle code): a
straight line (linear_table) or the table that bench act measured at a corner, code by code
(read_shift_table).
"""

from __future__ import annotations

import pathlib
from dataclasses import dataclass
from typing import Sequence

N = 4


class TrimPlantError(ValueError):
    """A plant whose figures are missing, of the wrong size, or not finite."""


def _table(values, bits: int, name: str) -> tuple[float, ...]:
    values = tuple(float(v) for v in values)
    if len(values) != 1 << bits:
        raise TrimPlantError(f"{name}: {len(values)} entries, {1 << bits} expected (one a code)")
    if any(v != v or v in (float("inf"), float("-inf")) for v in values):
        raise TrimPlantError(f"{name}: an entry is not finite")
    return values


TABLE_COLUMNS = ("code", "rise_ps", "fall_ps", "high_ps", "shift_ps")


def read_shift_table(path, bits: int = 7, interpolate: bool = False) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """The shift DAC's (vs, vh) tables (s) from bench act's measured table (act_sdac_table.csv:
    a header line ``code,rise_ps,fall_ps,high_ps,shift_ps``, then one line a code, every code once,
    each a move against the middle code in ps: rising and falling edge later positive, high time,
    shift earlier positive). vs is the rising edge's move, earlier positive (-rise), vh the high
    time's (high). Raises TrimPlantError on a missing file, another header, a line that is not five
    numbers, a code missing, repeated or outside the range, a value that is not finite, a middle
    code that is not zero, or a high time that is not fall - rise. With interpolate, a table of
    sampled codes (bench act's --codes sampled) is filled in linearly between its measured codes
    (the end codes and the middle code must be measured); without it every code must be there."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrimPlantError(f"{path}: no such table")
    lines = [l.strip() for l in path.read_text().splitlines() if l.strip()]
    if not lines or tuple(x.strip() for x in lines[0].split(",")) != TABLE_COLUMNS:
        raise TrimPlantError(f"{path}: the header must be {','.join(TABLE_COLUMNS)}")
    rows = {}
    for n, line in enumerate(lines[1:], start=2):
        parts = line.split(",")
        if len(parts) != len(TABLE_COLUMNS):
            raise TrimPlantError(f"{path}:{n}: {len(parts)} fields, {len(TABLE_COLUMNS)} expected")
        try:
            code = int(parts[0])
            vals = [float(x) for x in parts[1:]]
        except ValueError as exc:
            raise TrimPlantError(f"{path}:{n}: not a number: {line!r}") from exc
        if not 0 <= code < 1 << bits:
            raise TrimPlantError(f"{path}:{n}: code {code} outside 0 to {(1 << bits) - 1}")
        if code in rows:
            raise TrimPlantError(f"{path}:{n}: code {code} twice")
        if any(v != v or v in (float("inf"), float("-inf")) for v in vals):
            raise TrimPlantError(f"{path}:{n}: a value is not finite")
        rise, fall, high, shift = vals
        if abs(high - (fall - rise)) > 2e-3 or abs(shift + (rise + fall) / 2) > 2e-3:
            raise TrimPlantError(f"{path}:{n}: high or shift does not follow from rise and fall")
        rows[code] = vals
    mid, top = 1 << (bits - 1), (1 << bits) - 1
    missing = [c for c in range(1 << bits) if c not in rows]
    if missing and not interpolate:
        raise TrimPlantError(f"{path}: {len(missing)} codes missing (first {missing[0]})")
    for c in (0, mid, top):
        if c not in rows:
            raise TrimPlantError(f"{path}: code {c} is not measured")
    if any(abs(v) > 1e-3 for v in rows[mid]):
        raise TrimPlantError(f"{path}: the middle code {mid} does not move 0 against itself")
    known = sorted(rows)
    codes = range(1 << bits)
    rise = [rows[c][0] if c in rows else float(_interp(c, known, [rows[k][0] for k in known])) for c in codes]
    high = [rows[c][2] if c in rows else float(_interp(c, known, [rows[k][2] for k in known])) for c in codes]
    vs = tuple(-r * 1e-12 for r in rise)
    vh = tuple(h * 1e-12 for h in high)
    return vs, vh


def _interp(x, xs, ys):
    """Linear interpolation of ys over the rising xs at x (inside their span)."""
    for i in range(len(xs) - 1):
        if xs[i] <= x <= xs[i + 1]:
            return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])
    raise TrimPlantError(f"code {x} lies outside the measured codes")


def linear_table(lsb_s: float, bits: int) -> tuple[float, ...]:
    """A DAC's move against its middle code, lsb_s a code, over every code."""
    mid = 1 << (bits - 1)
    return tuple((c - mid) * lsb_s for c in range(1 << bits))


@dataclass
class TrimPlant:
    """The phases and the detector at fixed trips (see the module's docstring)."""

    period_s: float
    h0_s: Sequence[float]              # high times at the middle codes
    r0_s: Sequence[float]              # rising edges at the middle codes (PH0 first)
    duty_move_s: Sequence[Sequence[float]]     # dh_k over every duty code, a phase
    shift_move_s: Sequence[Sequence[float]]    # vs_k over every shift code, a phase
    shift_high_s: Sequence[Sequence[float]]    # vh_k over every shift code, a phase
    trips_s: Sequence[Sequence[float]]         # (t0, t1, t2, t3) a slice
    duty_bits: int = 9
    shift_bits: int = 7

    def __post_init__(self):
        if not self.period_s > 0:
            raise TrimPlantError(f"period {self.period_s!r} s")
        for name in ("h0_s", "r0_s", "duty_move_s", "shift_move_s", "shift_high_s", "trips_s"):
            if len(getattr(self, name)) != N:
                raise TrimPlantError(f"{name}: {len(getattr(self, name))} entries, one a phase expected")
        self.duty_move_s = tuple(_table(t, self.duty_bits, f"duty_move_s[{k}]")
                                 for k, t in enumerate(self.duty_move_s))
        self.shift_move_s = tuple(_table(t, self.shift_bits, f"shift_move_s[{k}]")
                                  for k, t in enumerate(self.shift_move_s))
        self.shift_high_s = tuple(_table(t, self.shift_bits, f"shift_high_s[{k}]")
                                  for k, t in enumerate(self.shift_high_s))
        for k, t in enumerate(self.trips_s):
            if len(t) != 4:
                raise TrimPlantError(f"trips_s[{k}]: {len(t)} trips, four (SEL 0 to 3) expected")
        self.h0_s = tuple(float(h) for h in self.h0_s)
        self.r0_s = tuple(float(r) for r in self.r0_s)
        self.trips_s = tuple(tuple(float(x) for x in t) for t in self.trips_s)

    def _codes(self, duty, shift):
        duty, shift = tuple(duty), tuple(shift)
        if len(duty) != N or len(shift) != N:
            raise TrimPlantError("four duty and four shift codes expected")
        for c in duty:
            if not 0 <= c < 1 << self.duty_bits:
                raise TrimPlantError(f"duty code {c} outside 0 to {(1 << self.duty_bits) - 1}")
        for c in shift:
            if not 0 <= c < 1 << self.shift_bits:
                raise TrimPlantError(f"shift code {c} outside 0 to {(1 << self.shift_bits) - 1}")
        return duty, shift

    def phases(self, duty, shift) -> tuple[tuple[float, ...], tuple[float, ...]]:
        """(high times, rising edges) of the four phases at these codes."""
        duty, shift = self._codes(duty, shift)
        h = tuple(self.h0_s[k] + self.duty_move_s[k][duty[k]] + self.shift_high_s[k][shift[k]]
                  for k in range(N))
        r = tuple(self.r0_s[k] - self.shift_move_s[k][shift[k]] for k in range(N))
        return h, r

    def spacings(self, duty, shift) -> tuple[float, ...]:
        """Rising spacings PH0 -> PH90, PH90 -> PH180, PH180 -> PH270, PH270 -> PH0, in (0, T)."""
        _, r = self.phases(duty, shift)
        return tuple((r[(k + 1) % N] - r[k]) % self.period_s for k in range(N))

    def det(self, sel: int, duty, shift) -> tuple[int, int, int, int]:
        """DET[3:0] for one CKL cycle in SEL sel at these codes."""
        if sel not in (0, 1, 2, 3):
            raise TrimPlantError(f"SEL {sel!r}")
        h, _ = self.phases(duty, shift)
        if sel in (0, 1):
            return tuple(int(h[k] > self.trips_s[k][0]) if sel == 0 else int(h[k] < self.trips_s[k][1])
                         for k in range(N))
        s = self.spacings(duty, shift)
        x = tuple(s[k] + (h[(k + 1) % N] - h[k]) / 2 for k in range(N))
        return tuple(int(x[k] > self.trips_s[k][2]) if sel == 2 else int(x[k] < self.trips_s[k][3])
                     for k in range(N))
