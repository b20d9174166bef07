"""The model's plant a phase: the reference loop of AnalogPlant, four phases, a duty DAC and a
shift DAC a phase, and four detector slices with their comparators (DET0..DET3).

PhasePlant is an AnalogPlant (model/kniq/plant.py: the line, both PFDs, the pump, the loop
capacitor, the band, EARLY, EARLY_N and FBACT, unchanged) whose detector is the per-phase one. One call
is one logic cycle (8 input periods):

    early, det4 = plant.ckl_cycle(band, icp, preset, en, sel, duty, shift)
    early_n, fbact = plant.early_n, plant.fbact

sel 0..3 (SEL[1:0], shared by the four slices), duty four codes DU0..DU3 (9 bits, offset binary,
256 the middle, a larger code a longer high time), shift four codes SH0..SH3 (7 bits, 64 the
middle, a larger code both edges earlier); det4 = (DET0, DET1, DET2, DET3).

The phases (s). From the line's taps at the present VCTRL (D the line's delay T0 -> T4, d the
input's duty, T the period) before the buffers: PH0 rises at 0 and falls at d T, PH90 at D / 2
and d T + D / 2, PH180 at d T and T, PH270 at d T + D / 2 and T + D / 2. The taps' skew
(params.tap_skew_s) moves PH90, PH180, PH270 by the running sums of the first three spacing
errors; the buffers' own duty offset (params.buf_duty_offset) widens every phase by
buf_duty_offset T (half at each edge). Then each phase's duty DAC moves its rising and falling
edges by the measured moves at its code, and its shift DAC by the measured moves at its code
(both tables against the middle code, later positive, linear between measured codes: bench act's
sampled tables). A plant of a random draw adds its own high-time and rising-edge offsets.

The slices. Slice k reads PHk (PA) and PHk+1 (PB). Its quantity x for SEL:
    SEL 0, 1:  x = h_k - T / 2                                   (h: high time)
    SEL 2, 3:  x = s_k + (h_k+1 - h_k) / 2 - T / 4               (s_k: rising spacing PHk -> PHk+1)
Its settled output is u = g_sel (x - trip_k,sel) (V; g_sel > 0 in SEL 0 and 2, < 0 in SEL 1 and
3, so that DET = 1 in SEL 0 when the high time is longer than its trip, in SEL 1 when shorter;
likewise SEL 2 and 3 on the spacing), and its output OUTP - OUTN follows u through the slice's two
first-order stages: the integrating node (tau_node of the mode: SEL 0, 1 or SEL 2, 3) and the
ripple filter (tau_filter), exact over each cycle with the inputs held. The comparator gives
DET_k = 1 when the output is above its offset at the CKL edge that ends the cycle. The state
carries over a change of SEL or codes: a decision counted too soon after one reads the old
output. With EN low the bias is off: the outputs fall to 0 and DET reads 0.

Figures (PhaseParams, the "phase" section of tests/cases/params_<corner>.json, written by
scripts/params.py from the datasheet's recorded block runs, transistors): the duty DAC's moves
(bench act, kniq_ddac at codes 0 and 511, each edge), the shift DAC's (bench act's sampled table
of kniq_sdac), the slices' gains, trips and node resistances (bench det_pp, no mismatch), the
filter's time constant (kniq_qdet_pp's 40 kohm and 40 fF, times r_scale x c_scale). The DACs'
moves were measured at 4 GHz; the plant takes them at every rate. Units: s, V, Hz.
"""

from __future__ import annotations

import json
import math
import random
from dataclasses import dataclass, field

import numpy as np

from kniq.dll import BlockParams, ModelError
from kniq.plant import AnalogPlant

N = 4
DUTY_BITS = 9
SHIFT_BITS = 7
DUTY_MID = 1 << (DUTY_BITS - 1)
SHIFT_MID = 1 << (SHIFT_BITS - 1)
N_SEL = 4


class PhasePlantError(ModelError):
    """A per-phase figure missing, of the wrong size or sign, or not finite."""


def _finite(name, value):
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise PhasePlantError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(v):
        raise PhasePlantError(f"{name}: not finite")
    return v


def _list(name, value, n):
    if not isinstance(value, (list, tuple)) or len(value) != n:
        raise PhasePlantError(f"{name}: {n} entries expected, got {value!r}")
    return [_finite(f"{name}[{k}]", v) for k, v in enumerate(value)]


def dac_table(name, points, bits):
    """(rise, fall) moves (s, later positive) over every code of a DAC from its measured points
    [[code, rise_s, fall_s], ...] (against the middle code, which must move 0; the end codes and
    the middle code measured), linear between measured codes."""
    top, mid = (1 << bits) - 1, 1 << (bits - 1)
    if not isinstance(points, (list, tuple)) or len(points) < 3:
        raise PhasePlantError(f"{name}: three or more measured codes are needed")
    rows = {}
    for i, p in enumerate(points):
        if not isinstance(p, (list, tuple)) or len(p) != 3:
            raise PhasePlantError(f"{name}[{i}]: [code, rise_s, fall_s] expected, got {p!r}")
        code = p[0]
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= top:
            raise PhasePlantError(f"{name}[{i}]: code {code!r} outside 0 to {top}")
        if code in rows:
            raise PhasePlantError(f"{name}: code {code} twice")
        rows[code] = (_finite(f"{name}[{i}] rise", p[1]), _finite(f"{name}[{i}] fall", p[2]))
    for c in (0, mid, top):
        if c not in rows:
            raise PhasePlantError(f"{name}: code {c} is not measured")
    if any(abs(v) > 1e-15 for v in rows[mid]):
        raise PhasePlantError(f"{name}: the middle code {mid} does not move 0 against itself")
    codes = sorted(rows)
    grid = np.arange(top + 1)
    rise = np.interp(grid, codes, [rows[c][0] for c in codes])
    fall = np.interp(grid, codes, [rows[c][1] for c in codes])
    return tuple(float(x) for x in rise), tuple(float(x) for x in fall)


@dataclass
class PhaseParams:
    """The per-phase plant's figures of one corner (units in the names).

    duty_dac_s     kniq_ddac's measured points [[code, rise_s, fall_s], ...]: each edge's move
                   against code 256 (later positive), bench act
    shift_dac_s    kniq_sdac's measured points, the same form, against code 64 (bench act's
                   sampled table)
    slice_gain_v_per_s   the settled output's gain of SEL 0, 1, 2, 3 (V per s of x), bench det_pp
    slice_trip_s   each slice's trips [[SEL 0, SEL 1, SEL 2, SEL 3], ...] (s of x), bench det_pp
    slice_tau_node_s     the integrating node's time constant in the duty modes (SEL 0, 1) and
                   the spacing modes (SEL 2, 3): the fitted node resistance times 30 fF x c_scale
    slice_tau_filter_s   the ripple filter's: 40 kohm x 40 fF x r_scale x c_scale
    cmp_offset_v   each comparator's offset at the slice's output (V)
    """
    corner: str
    duty_dac_s: list
    shift_dac_s: list
    slice_gain_v_per_s: list
    slice_trip_s: list
    slice_tau_node_s: list
    slice_tau_filter_s: float
    cmp_offset_v: list = field(default_factory=lambda: [0.0] * N)
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise PhasePlantError("corner: a name is needed")
        self.duty_rise_s, self.duty_fall_s = dac_table("duty_dac_s", self.duty_dac_s, DUTY_BITS)
        self.shift_rise_s, self.shift_fall_s = dac_table("shift_dac_s", self.shift_dac_s, SHIFT_BITS)
        g = _list("slice_gain_v_per_s", self.slice_gain_v_per_s, N_SEL)
        if not (g[0] > 0 and g[1] < 0 and g[2] > 0 and g[3] < 0):
            raise PhasePlantError(f"slice_gain_v_per_s: SEL 0 and 2 positive, SEL 1 and 3 negative, got {g}")
        self.slice_gain_v_per_s = g
        if not isinstance(self.slice_trip_s, (list, tuple)) or len(self.slice_trip_s) != N:
            raise PhasePlantError("slice_trip_s: four slices' trips expected")
        self.slice_trip_s = [_list(f"slice_trip_s[{k}]", t, N_SEL) for k, t in enumerate(self.slice_trip_s)]
        self.slice_tau_node_s = _list("slice_tau_node_s", self.slice_tau_node_s, 2)
        self.slice_tau_filter_s = _finite("slice_tau_filter_s", self.slice_tau_filter_s)
        if min(self.slice_tau_node_s) <= 0 or self.slice_tau_filter_s <= 0:
            raise PhasePlantError("the slices' time constants must be positive")
        self.cmp_offset_v = _list("cmp_offset_v", self.cmp_offset_v, N)
        if not isinstance(self.sources, dict):
            raise PhasePlantError("sources: a JSON object is needed")

    def to_dict(self):
        return dict(corner=self.corner, duty_dac_s=[list(p) for p in self.duty_dac_s],
                    shift_dac_s=[list(p) for p in self.shift_dac_s],
                    slice_gain_v_per_s=list(self.slice_gain_v_per_s),
                    slice_trip_s=[list(t) for t in self.slice_trip_s],
                    slice_tau_node_s=list(self.slice_tau_node_s),
                    slice_tau_filter_s=self.slice_tau_filter_s,
                    cmp_offset_v=list(self.cmp_offset_v), sources=dict(self.sources))

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise PhasePlantError("phase figures: a JSON object is needed")
        names = {"corner", "duty_dac_s", "shift_dac_s", "slice_gain_v_per_s", "slice_trip_s",
                 "slice_tau_node_s", "slice_tau_filter_s", "cmp_offset_v", "sources"}
        unknown = set(data) - names
        if unknown:
            raise PhasePlantError(f"phase figures: unknown keys {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise PhasePlantError(f"phase figures: {error}") from None


def load_corner(path):
    """(BlockParams, PhaseParams) of a parameter file (tests/cases/params_<corner>.json); raises
    ModelError (PhasePlantError) on a missing or unreadable file, a missing "phase" section, or
    a phase section of another corner."""
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, json.JSONDecodeError) as error:
        raise PhasePlantError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise PhasePlantError(f"{path}: a JSON object is needed")
    params = BlockParams.from_dict(data)
    if "phase" not in data:
        raise PhasePlantError(f"{path}: no \"phase\" section (the per-phase plant's figures)")
    phase = PhaseParams.from_dict(data["phase"])
    if phase.corner != params.corner:
        raise PhasePlantError(f"{path}: phase figures of {phase.corner}, block figures of {params.corner}")
    return params, phase


@dataclass(frozen=True)
class Spread:
    """A random plant's own offsets (s): each phase's high time (high_s) and rising edge (rise_s,
    PH0's 0), each slice's duty and spacing offsets (duty_s, spacing_s: the trips of SEL 0 and 2
    move by -offset, of SEL 1 and 3 by +offset, as scripts/trim_time.py's plants draw them)."""
    high_s: tuple = (0.0,) * N
    rise_s: tuple = (0.0,) * N
    duty_s: tuple = (0.0,) * N
    spacing_s: tuple = (0.0,) * N


def draw_spread(rng: random.Random, high_sigma_s=3e-12, spacing_sigma_s=3e-12,
                duty_offset_s=0.8e-12, spacing_offset_s=0.45e-12) -> Spread:
    """One plant's Spread, drawn in scripts/trim_time.py's order and with its sigmas (high times
    3 ps, PH90..PH270's rising edges 3 ps, slice offsets 0.8 ps duty and 0.45 ps spacing); its
    high times' mean (-10 ps there) is not drawn: the nominal plant's own high times stand."""
    high = tuple(rng.gauss(0, high_sigma_s) for _ in range(N))
    rise = (0.0,) + tuple(rng.gauss(0, spacing_sigma_s) for _ in range(N - 1))
    duty = tuple(rng.gauss(0, duty_offset_s) for _ in range(N))
    spacing = tuple(rng.gauss(0, spacing_offset_s) for _ in range(N))
    return Spread(high, rise, duty, spacing)


class PhasePlant(AnalogPlant):
    """AnalogPlant's loop with four phases, their DACs and four slices (the module's docstring).

    params   BlockParams of the corner (the loop, the taps' skew, the buffers' duty offset)
    phase    PhaseParams of the same corner
    spread   a random plant's own offsets (Spread; default none)
    f_in_hz, duty_in, vctrl_v, pump_window_bound, pass_ratio: as AnalogPlant's."""

    def __init__(self, params, phase, f_in_hz, duty_in=0.5, vctrl_v=0.0, pump_window_bound=False,
                 spread: Spread | None = None, pass_ratio=None):
        super().__init__(params, f_in_hz, duty_in=duty_in, vctrl_v=vctrl_v,
                         pump_window_bound=pump_window_bound, pass_ratio=pass_ratio)
        if not isinstance(phase, PhaseParams):
            raise PhasePlantError("PhasePlant needs PhaseParams")
        if phase.corner != params.corner:
            raise PhasePlantError(f"phase figures of {phase.corner}, block figures of {params.corner}")
        self.ph = phase
        self.spread = Spread() if spread is None else spread
        trips = []
        for k in range(N):
            t0, t1, t2, t3 = phase.slice_trip_s[k]
            o, q = self.spread.duty_s[k], self.spread.spacing_s[k]
            trips.append((t0 - o, t1 + o, t2 - q, t3 + q))
        self.trips_s = tuple(trips)
        self.has_q_dac = False
        self.sel = 0
        self.duty = (DUTY_MID,) * N
        self.shift = (SHIFT_MID,) * N
        self._slices = [[0.0, 0.0] for _ in range(N)]     # (node, filter output) a slice, V

    # ---- the phases
    def phases(self, duty=None, shift=None):
        """(high times, rising edges) of PH0, PH90, PH180, PH270 (s) at these codes (default: the
        last cycle's) at the present VCTRL and band; PH0's rising edge without trim at 0."""
        duty = self.duty if duty is None else self._codes("duty", duty, DUTY_BITS)
        shift = self.shift if shift is None else self._codes("shift", shift, SHIFT_BITS)
        T, d, D = self.period_s, self.duty_in, self.delay_s()
        taps = ((0.0, d * T), (D / 2, d * T + D / 2), (d * T, T), (d * T + D / 2, T + D / 2))
        s = self.p.tap_skew_s
        skew = (0.0, s[0], s[0] + s[1], s[0] + s[1] + s[2])
        widen = self.p.buf_duty_offset * T / 2
        ph, sp = self.ph, self.spread
        highs, rises = [], []
        for k, ((rise, fall), m) in enumerate(zip(taps, skew)):
            r = rise + m - widen + ph.duty_rise_s[duty[k]] + ph.shift_rise_s[shift[k]] + sp.rise_s[k]
            f = fall + m + widen + ph.duty_fall_s[duty[k]] + ph.shift_fall_s[shift[k]] + sp.rise_s[k] + sp.high_s[k]
            highs.append(f - r)
            rises.append(r)
        return tuple(highs), tuple(rises)

    def spacing_errors_s(self, duty=None, shift=None):
        """The rising spacings PH0 -> PH90, PH90 -> PH180, PH180 -> PH270, PH270 -> PH0, each
        less a quarter period (s)."""
        _, r = self.phases(duty, shift)
        T = self.period_s
        return tuple((r[(k + 1) % N] - r[k]) % T - T / 4 for k in range(N))

    def duties(self, duty=None, shift=None):
        """High time over period of each phase."""
        h, _ = self.phases(duty, shift)
        return tuple(x / self.period_s for x in h)

    def slice_inputs_s(self, sel, duty=None, shift=None):
        """Each slice's quantity x (s) in SEL sel (the module's docstring)."""
        sel = self._int("sel", sel, 0, N_SEL - 1)
        h, _ = self.phases(duty, shift)
        T = self.period_s
        if sel in (0, 1):
            return tuple(x - T / 2 for x in h)
        s = self.spacing_errors_s(duty, shift)
        return tuple(s[k] + (h[(k + 1) % N] - h[k]) / 2 for k in range(N))

    def settled_outputs_v(self, sel, duty=None, shift=None):
        """Each slice's settled output (V) in SEL sel at these codes."""
        x = self.slice_inputs_s(sel, duty, shift)
        g = self.ph.slice_gain_v_per_s[sel]
        return tuple(g * (x[k] - self.trips_s[k][sel]) for k in range(N))

    # ---- one logic cycle
    def ckl_cycle(self, band, icp, preset, en, sel, duty, shift):
        """Advance one logic cycle (8 input periods) with these inputs held; returns (early,
        (DET0, DET1, DET2, DET3)); early_n and fbact in the attributes. band 0..15, icp 0..15, preset and en
        0/1, sel 0..3, duty four codes 0..511, shift four codes 0..127."""
        sel = self._int("sel", sel, 0, N_SEL - 1)
        duty = self._codes("duty", duty, DUTY_BITS)
        shift = self._codes("shift", shift, SHIFT_BITS)
        early, _ = super().ckl_cycle(band, icp, preset, en, 0, (0,) * N)
        self.sel, self.duty, self.shift = sel, duty, shift
        if not en:
            self._slices = [[0.0, 0.0] for _ in range(N)]
            return early, (0,) * N
        u = self.settled_outputs_v(sel)
        tau1 = self.ph.slice_tau_node_s[0 if sel < 2 else 1]
        tau2 = self.ph.slice_tau_filter_s
        dt = 8 * self.period_s
        det = []
        for k in range(N):
            self._slices[k] = _two_stage(self._slices[k], u[k], tau1, tau2, dt)
            det.append(1 if self._slices[k][1] > self.ph.cmp_offset_v[k] else 0)
        return early, tuple(det)

    def slice_outputs_v(self):
        """Each slice's output OUTP - OUTN (V) at the end of the last cycle."""
        return tuple(s[1] for s in self._slices)

    def _detector(self, sel, dt):
        # AnalogPlant's shared detector is not in this plant: ckl_cycle gives the slices' DET
        return 0

    @staticmethod
    def _codes(name, codes, bits):
        try:
            codes = tuple(codes)
        except TypeError:
            raise PhasePlantError(f"{name}: four codes are needed") from None
        if len(codes) != N:
            raise PhasePlantError(f"{name}: four codes are needed, got {len(codes)}")
        return tuple(AnalogPlant._int(f"{name} code", c, 0, (1 << bits) - 1) for c in codes)


def _two_stage(state, u, tau1, tau2, dt):
    """Two cascaded first-order stages (time constants tau1, tau2) driven by the constant u over
    dt from state (y1, y2): the exact response."""
    y1, y2 = state
    if abs(tau1 - tau2) < 1e-15:
        tau2 = tau2 * (1 + 1e-9)
    e1, e2 = math.exp(-dt / tau1), math.exp(-dt / tau2)
    c = (y1 - u) * tau1 / (tau1 - tau2)
    return [u + (y1 - u) * e1, u + c * e1 + (y2 - u - c) * e2]
