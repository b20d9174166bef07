"""The phase-domain model of KNIQ's delay-locked loop: block parameters and the sampled loop.

Symbols (as a textbook on sampled charge-pump loops writes them):

    T        input period (s); f_in = 1 / T
    D        line delay T0 -> T4 (s); lock at D = T / 2
    e        phase error of one comparison: FB's rising edge minus REF's rising edge at a PFD's
             inputs (s); e > 0: FB late, the line too slow, UP wider
    Kpfd     PFD gain: UP width minus DN width per second of phase error (s/s)
    off      PFD offset: UP width minus DN width at e = 0 (s)
    Icp      pump current (A), (1 + code) * I_step
    C        loop capacitance at the lock voltage (F)
    Kdl      line gain dD/dVCTRL at the lock voltage (s/V, negative: a higher VCTRL is faster)
    a        loop gain of one comparison, a = Kpfd * Icp * |Kdl| / C (dimensionless)
    G        open-loop transfer, H = 1 / (1 + G) the closed loop from a disturbance of the line
             delay to the line delay (a high-pass: the loop removes slow disturbances), E the error

The line locks on both edges (two PFDs, one on the rising edges REF/FB, one on the falling edges
REF_N/FB_N): each input cycle has two comparisons, half a period apart, each moving VCTRL by
Icp * (Kpfd * e + off) / C. The sampled loop, one sample a comparison (interval T / 2), is

    D[k+1] = D[k] - a * ((1 - x) * e[k] + x * e[k-1]) + d[k+1] - d[k],   e[k] = D[k] - T/2 + ...

where x (0 to 1) is the share of a correction that reaches the line one comparison late: the edge
that the next comparison uses is launched into the line at the instant of the present one, and it
sees the change only where the change reaches the cells (through the bias path) before the edge
has passed them. Per input cycle the loop gain is about 2 a: e[n+1] = (1 - 2a) e[n] + ...
With one PFD (pfd_count = 1) the sample is the input cycle and e[n+1] = (1 - a) e[n] + ...

Every figure of BlockParams names the bench that measured it in BlockParams.sources; a parameter
file (tests/cases/params_<corner>.json) is written by scripts/params.py.
"""

import dataclasses
import json
import math

import numpy as np

N_BANDS = 16


class ModelError(ValueError):
    """Parameters or inputs that the model cannot use."""


def _finite(name, value, positive=False):
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(v):
        raise ModelError(f"{name}: not finite: {value!r}")
    if positive and v <= 0:
        raise ModelError(f"{name}: must be positive, got {v}")
    return v


def _table(name, points, min_len=2):
    """[[x, y], ...] with x strictly increasing, as two float arrays."""
    try:
        arr = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not a table of numbers") from None
    if arr.ndim != 2 or arr.shape[1] != 2 or arr.shape[0] < min_len:
        raise ModelError(f"{name}: needs at least {min_len} [x, y] pairs, got shape {arr.shape}")
    if not np.all(np.isfinite(arr)):
        raise ModelError(f"{name}: a value is not finite")
    if np.any(np.diff(arr[:, 0]) <= 0):
        raise ModelError(f"{name}: x does not increase strictly")
    return arr[:, 0].copy(), arr[:, 1].copy()


def _interp(x, xs, ys):
    """Piecewise-linear interpolation, extrapolated linearly from the end segments."""
    x = float(x)
    if x <= xs[0]:
        return float(ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0]))
    if x >= xs[-1]:
        return float(ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]))
    return float(np.interp(x, xs, ys))


@dataclasses.dataclass
class BlockParams:
    """The block figures of one corner that the loop model needs. Units are in the names:
    _s seconds, _v volts, _a amperes, _f farads, _v_per_s volts per second of time error.

    line_delay_s       per band (0..15, a larger code slower), a table [[VCTRL_v, delay_s], ...] of
                       the line delay T0 -> T4 (both edges averaged), VCTRL increasing (line bench)
    vwin_lo_v, vwin_hi_v  the pump's control-voltage window, up and down within 10 % (pump bench)
    vmid_v             VMID, the preset level of VCTRL (pump bench)
    i_step_a           pump current step: Icp = (1 + code) * i_step_a (pump bench)
    cap_f              loop capacitance, a table [[VCTRL_v, C_f], ...] (pump bench, kniq_lcap)
    kpfd               PFD gain, UP minus DN width per phase error (s/s) (PFD bench)
    pfd_offset_s       UP minus DN width at zero phase error (s) (PFD bench)
    pfd_count          1: the rising edges only; 2: both edges lock the line (two PFDs)
    bias_delay_s       dead time from a VCTRL step to the line's cells (bias path), 0 where unmeasured
    bias_tau_s         the bias path's time constant: after bias_delay_s the cells' bias follows a
                       VCTRL step as 1 - exp(-t / bias_tau_s) (the filter capacitors on VBN and VBP);
                       0: a step, where unmeasured (model bench, the bias path's step response)
    reset_pulse_s      the PFD's reset pulse: the pump's charge lands about this long after REF
    release_delay_s    from the CKL edge that releases PRESET to the PFDs' leaving their cleared
                       state (divider and logic delays after REF's edge; an estimate)
    dac_move_pos_s, dac_move_neg_s  edge move per DAC code, sourcing (S = 1) and sinking (S = 0):
                       a code x moves its phase's rising edge x * move earlier and its falling edge
                       x * move later (the high time grows by 2 x move) (DAC bench, +-31 codes)
    dac_max_code       largest magnitude of a DAC code (31 for 6-bit sign-magnitude)
    dac_q_move_s       the quadrature DAC's move of pair B's centre per code, earlier for q > 0
                       (not measured yet: the duty DAC's sourcing move stands in)
    det_gain_d_v_per_s, det_off_d_s    detector's duty gain and offset (SEL 0, 1) (det bench)
    det_gain_q_v_per_s, det_off_q2_s, det_off_q3_s  quadrature gain and the trip points of SEL 2
                       and SEL 3 (det bench)
    det_tau_s          the detector's two output time constants (integrator, ripple filter)
    cmp_offset_v       comparator input offset (det bench; 0 where unmeasured)
                       (the dac_* and det_* figures are the pair-mode trim's: benches dac and det
                       are out of the tree since commit 0a14e7e, their runs in the datasheet)
    buf_duty_offset    duty the output buffers add (fraction of the period) (buf bench)
    tap_skew_s         the four spacing errors PH0->PH90, ..., PH270->PH0 at codes 0 (s)
    pump_mismatch      (Iup - Idn) / Icp against VCTRL, a table [[VCTRL_v, ratio], ...] (pump bench);
                       with the reset pulse it moves the lock by about -ratio x reset / Kpfd
    vdd_v              supply of the corner
    """
    corner: str
    line_delay_s: list
    vwin_lo_v: float
    vwin_hi_v: float
    vmid_v: float
    i_step_a: float
    cap_f: list
    kpfd: float
    pfd_offset_s: float
    pfd_count: int = 2
    bias_delay_s: float = 0.0
    bias_tau_s: float = 0.0
    reset_pulse_s: float = 40e-12
    release_delay_s: float = 100e-12
    dac_move_pos_s: float = 0.26e-12
    dac_move_neg_s: float = 0.31e-12
    dac_max_code: int = 31
    dac_q_move_s: float = 0.26e-12
    det_gain_d_v_per_s: float = 4.42e9
    det_off_d_s: float = 0.70e-12
    det_gain_q_v_per_s: float = 7.89e9
    det_off_q2_s: float = 4.12e-12
    det_off_q3_s: float = -3.78e-12
    det_tau_s: tuple = (1.7e-9, 1.6e-9)
    cmp_offset_v: float = 0.0
    buf_duty_offset: float = 0.0
    tap_skew_s: tuple = (0.0, 0.0, 0.0, 0.0)
    pump_mismatch: list = dataclasses.field(default_factory=lambda: [[0.0, 0.0], [1.0, 0.0]])
    vdd_v: float = 0.7
    sources: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError("corner: a name is needed")
        if not isinstance(self.line_delay_s, (list, tuple)) or len(self.line_delay_s) != N_BANDS:
            raise ModelError(f"line_delay_s: one table for each of the {N_BANDS} bands")
        self._line = [_table(f"line_delay_s[{b}]", t) for b, t in enumerate(self.line_delay_s)]
        for b, (vs, ds) in enumerate(self._line):
            if np.any(ds <= 0):
                raise ModelError(f"line_delay_s[{b}]: a delay is not positive")
        self._cap = _table("cap_f", self.cap_f)
        self._mismatch = _table("pump_mismatch", self.pump_mismatch)
        if np.any(self._cap[1] <= 0):
            raise ModelError("cap_f: a capacitance is not positive")
        for name in ("vwin_lo_v", "vwin_hi_v", "vmid_v", "pfd_offset_s", "bias_delay_s",
                     "reset_pulse_s", "release_delay_s", "det_off_d_s", "det_off_q2_s", "det_off_q3_s", "cmp_offset_v",
                     "buf_duty_offset"):
            setattr(self, name, _finite(name, getattr(self, name)))
        for name in ("i_step_a", "kpfd", "dac_move_pos_s", "dac_move_neg_s", "dac_q_move_s", "det_gain_d_v_per_s",
                     "det_gain_q_v_per_s", "vdd_v"):
            setattr(self, name, _finite(name, getattr(self, name), positive=True))
        if not self.vwin_lo_v < self.vmid_v < self.vwin_hi_v:
            raise ModelError(f"VMID {self.vmid_v} V is not inside the window {self.vwin_lo_v} to {self.vwin_hi_v} V")
        if self.pfd_count not in (1, 2):
            raise ModelError(f"pfd_count: 1 or 2, got {self.pfd_count!r}")
        if not isinstance(self.dac_max_code, int) or self.dac_max_code < 1:
            raise ModelError(f"dac_max_code: a positive integer, got {self.dac_max_code!r}")
        self.det_tau_s = tuple(_finite("det_tau_s", t, positive=True) for t in self.det_tau_s)
        if len(self.tap_skew_s) != 4:
            raise ModelError("tap_skew_s: four spacing errors")
        self.tap_skew_s = tuple(_finite("tap_skew_s", t) for t in self.tap_skew_s)
        self.bias_tau_s = _finite("bias_tau_s", self.bias_tau_s)
        if self.bias_tau_s < 0:
            raise ModelError(f"bias_tau_s: not negative, got {self.bias_tau_s!r}")

    # ---- the blocks' curves
    def delay_s(self, band, vctrl_v):
        """Line delay T0 -> T4 (s) of `band` at VCTRL (V), piecewise linear in the band's table."""
        vs, ds = self._line[self._band(band)]
        return max(1e-13, _interp(vctrl_v, vs, ds))

    def kdl_s_per_v(self, band, vctrl_v, dv=10e-3):
        """Local line gain dD/dVCTRL (s/V) from the points VCTRL +- dv."""
        return (self.delay_s(band, vctrl_v + dv) - self.delay_s(band, vctrl_v - dv)) / (2 * dv)

    def cap_at_f(self, vctrl_v):
        """Loop capacitance (F) at VCTRL (V), clamped to the table's ends outside it."""
        vs, cs = self._cap
        return float(np.interp(vctrl_v, vs, cs))

    def mismatch_at(self, vctrl_v):
        """(Iup - Idn) / Icp at VCTRL, clamped to the table's ends."""
        vs, ms = self._mismatch
        return float(np.interp(vctrl_v, vs, ms))

    def icp_a(self, code):
        """Pump current (A) of ICP code 0..15: (1 + code) * I_step."""
        if not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
            raise ModelError(f"ICP code must be an integer 0 to 15, got {code!r}")
        return (1 + int(code)) * self.i_step_a

    def lock_vctrl_v(self, band, f_in_hz):
        """VCTRL (V) where the band's delay is half a period, or None when the band cannot reach it
        inside the pump's window."""
        half = 0.5 / _finite("f_in_hz", f_in_hz, positive=True)
        lo, hi = self.vwin_lo_v, self.vwin_hi_v
        d_lo, d_hi = self.delay_s(band, lo) - half, self.delay_s(band, hi) - half
        if d_lo * d_hi > 0:
            return None
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            d_mid = self.delay_s(band, mid) - half
            if d_mid * d_lo > 0:
                lo, d_lo = mid, d_mid
            else:
                hi = mid
        return 0.5 * (lo + hi)

    def loop_gain(self, band, icp_code, f_in_hz, vctrl_v=None):
        """a = Kpfd * Icp * |Kdl| / C of one comparison, at the lock voltage of `band` (or at
        vctrl_v). Raises ModelError when the band cannot lock f_in."""
        v = self.lock_vctrl_v(band, f_in_hz) if vctrl_v is None else vctrl_v
        if v is None:
            raise ModelError(f"band {band} cannot lock {f_in_hz / 1e9:.3g} GHz inside the window")
        return self.kpfd * self.icp_a(icp_code) * abs(self.kdl_s_per_v(band, v)) / self.cap_at_f(v)

    def late_share(self, band, f_in_hz, vctrl_v=None):
        """x: how late a correction reaches the line, in comparisons (0: at once).

        The next comparison's FB edge enters the line at the instant of the present comparison and
        takes D to cross it; the correction reaches the cells reset_pulse_s + bias_delay_s later.
        The edge sees the new delay in the part of its flight after that: a share
        1 - (reset + bias) / D, the rest comes with later edges (SampledDLL's x, in comparisons,
        where D is half a period: the comparisons' spacing)."""
        v = self.lock_vctrl_v(band, f_in_hz) if vctrl_v is None else vctrl_v
        d = self.delay_s(band, v if v is not None else self.vmid_v)
        return max(0.0, (self.reset_pulse_s + self.bias_delay_s) / d)

    def lag_share(self, band, f_in_hz, vctrl_v=None):
        """y: the bias path's time constant in comparisons (bias_tau_s / D; 0: a step)."""
        v = self.lock_vctrl_v(band, f_in_hz) if vctrl_v is None else vctrl_v
        return self.bias_tau_s / self.delay_s(band, v if v is not None else self.vmid_v)

    def _band(self, band):
        if not isinstance(band, (int, np.integer)) or not 0 <= band < N_BANDS:
            raise ModelError(f"band must be an integer 0 to {N_BANDS - 1}, got {band!r}")
        return int(band)

    # ---- files
    def to_dict(self):
        out = {}
        for f in dataclasses.fields(self):
            value = getattr(self, f.name)
            out[f.name] = list(value) if isinstance(value, tuple) else value
        return out

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("block parameters: a JSON object is needed")
        names = {f.name for f in dataclasses.fields(cls)}
        # "phase": the per-phase plant's figures (model/kniq/phaseplant.py reads them)
        unknown = set(data) - names - {"generated_by", "phase"}
        if unknown:
            raise ModelError(f"block parameters: unknown keys {sorted(unknown)}")
        try:
            return cls(**{k: v for k, v in data.items() if k in names})
        except TypeError as error:
            raise ModelError(f"block parameters: {error}") from None

    @classmethod
    def load(cls, path):
        """Read a parameter file (tests/cases/params_<corner>.json)."""
        try:
            with open(path) as f:
                data = json.load(f)
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: {error}") from None
        return cls.from_dict(data)


def flight_share(t_launch, d, t_cells, tau):
    """The share of a change of the line's delay that an edge in flight sees (0 to 1).

    The edge enters the line at t_launch and crosses it in d; the cells' bias follows the change
    from t_cells on as g(t) = 1 - exp(-(t - t_cells) / tau) (a step at t_cells for tau = 0), and the
    edge's delay moves by the mean of g over its flight (each part of the line holds the edge for an
    equal share of d):

        S = (1 / d) * integral from a to b of g(t) dt,  a = max(t_launch, t_cells),  b = t_launch + d
          = ((b - a) - tau (exp(-(a - t_cells) / tau) - exp(-(b - t_cells) / tau))) / d

    Any consistent time unit (s, or comparisons in SampledDLL)."""
    a, b = max(t_launch, t_cells), t_launch + d
    if b <= a:
        return 0.0
    if tau <= 0:
        return (b - a) / d
    return ((b - a) - tau * (math.exp(-(a - t_cells) / tau) - math.exp(-(b - t_cells) / tau))) / d


class SampledDLL:
    """The sampled first-order DLL, one sample a comparison.

    a           loop gain of one comparison (Kpfd Icp |Kdl| / C)
    f_sample_hz comparisons a second: 2 f_in with both edges, f_in with one
    x           how late a correction reaches the line, in comparisons (0: at once). The edge that
                comparison k + 1 + j uses enters the line j comparisons after comparison k and sees
                the share c_j = clip(j + 1 - x, 0, 1) of its correction; x = (reset + bias delay)
                / D (BlockParams.late_share).
    y           the bias path's time constant, in comparisons (BlockParams.lag_share; 0: a step):
                c_j = flight_share(j, 1, x, y), the mean over the edge's flight of the share
                1 - exp(-(u - x) / y) that has reached the cells at u.

    shares      in place of x and y, the shares c_0, c_1, ... themselves (a measured flight share,
                model/kniq/stepmodel.py FlightShare.comparison_shares); the last is carried on.

    With x = 0: e[k+1] = (1 - a) e[k] + d[k+1] - d[k] (d: a disturbance of the line delay),
    G(z) = a z^-1 / (1 - z^-1), H = E / d = 1 / (1 + G) = (1 - z^-1) / (1 - (1 - a) z^-1).
    In general G(z) = a sum_j w_j z^-(j+1) / (1 - z^-1), w_j = c_j - c_(j-1).
    """

    def __init__(self, a, f_sample_hz, x=0.0, y=0.0, shares=None):
        self.a = _finite("a", a, positive=True)
        self.f_sample_hz = _finite("f_sample_hz", f_sample_hz, positive=True)
        self.x = _finite("x", x)
        self.y = _finite("y", y)
        if not 0 <= self.x <= 8:
            raise ModelError(f"x must lie in 0 to 8 comparisons, got {x}")
        if not 0 <= self.y <= 8:
            raise ModelError(f"y must lie in 0 to 8 comparisons, got {y}")
        if shares is not None:
            c = [_finite("share", v) for v in shares]
            if len(c) < 2 or abs(c[-1] - 1.0) > 0.1:
                raise ModelError("shares: two or more, the last within 0.1 of 1 (the whole correction)")
            self.weights = np.diff([0.0] + c)
            return
        # terms until the lag has settled to exp(-30) of the change
        n = int(math.floor(self.x + 30 * self.y)) + 2
        c = [flight_share(j, 1.0, self.x, self.y) for j in range(n)]
        self.weights = np.diff([0.0] + c)

    @classmethod
    def from_params(cls, params, band, icp_code, f_in_hz):
        a = params.loop_gain(band, icp_code, f_in_hz)
        return cls(a, params.pfd_count * f_in_hz, params.late_share(band, f_in_hz),
                   params.lag_share(band, f_in_hz))

    def poles(self):
        # z^n - z^(n-1) + a sum_j w_j z^(n-1-j) = 0
        coeffs = np.concatenate(([1.0, -1.0], np.zeros(len(self.weights) - 1)))
        coeffs[1:] += self.a * self.weights
        return np.roots(coeffs)

    def open_loop(self, f_hz):
        """G(e^{j 2 pi f / fs}) = a sum_j w_j z^-(j+1) / (1 - z^-1)."""
        z1 = np.exp(-2j * np.pi * np.asarray(f_hz, dtype=float) / self.f_sample_hz)
        num = sum(w * z1 ** (j + 1) for j, w in enumerate(self.weights))
        return self.a * num / (1 - z1)

    def closed_loop(self, f_hz):
        """H = 1 / (1 + G): the line delay's response to a disturbance of the line delay."""
        return 1.0 / (1.0 + self.open_loop(f_hz))

    def is_stable(self):
        """True when every pole of H lies inside the unit circle."""
        return bool(np.all(np.abs(self.poles()) < 1 - 1e-12))

    def bandwidth_hz(self):
        """The -3 dB frequency of H: the lowest f where |H| rises to 1 / sqrt(2) (the loop then
        passes the disturbance with half its power). Found on a fine grid, then by bisection.
        Raises ModelError for an unstable loop."""
        if not self.is_stable():
            raise ModelError(f"a = {self.a:.4g}, x = {self.x:.3g}: the sampled loop is unstable")
        target = 1 / math.sqrt(2)
        grid = np.geomspace(self.f_sample_hz * 1e-6, self.f_sample_hz / 2, 4000)
        mag = np.abs(self.closed_loop(grid))
        above = np.flatnonzero(mag >= target)
        if above.size == 0:
            raise ModelError("|H| never reaches -3 dB below half the sample rate")
        i = int(above[0])
        if i == 0:
            raise ModelError("|H| is above -3 dB at the lowest frequency: no loop")
        lo, hi = grid[i - 1], grid[i]
        for _ in range(60):
            mid = math.sqrt(lo * hi)
            if abs(self.closed_loop(mid)) >= target:
                hi = mid
            else:
                lo = mid
        return float(math.sqrt(lo * hi))

    def time_constant_s(self):
        """Decay time of the error (s): the sample interval over -ln|r| of the dominant pole r of
        H (r = 1 - a for x = 0)."""
        r = float(np.max(np.abs(self.poles())))
        if not 0 < r < 1:
            raise ModelError(f"a = {self.a:.4g}: the loop does not settle")
        return 1.0 / (self.f_sample_hz * -math.log(r))

    def step_response(self, e0_s, n, e_static_s=0.0, kick=None):
        """e[k] for k = 0..n-1 from e[0] = e0_s, settling towards e_static_s (the errors before
        k = 0 at the static error: the deviation starts at k = 0). kick: optional disturbances of
        the line delay, one a sample."""
        hist = [e0_s - e_static_s] + [0.0] * (len(self.weights) - 1)   # e[k], e[k-1], ...
        e = np.empty(int(n))
        for k in range(int(n)):
            e[k] = hist[0] + e_static_s
            nxt = hist[0] - self.a * sum(w * h for w, h in zip(self.weights, hist))
            if kick is not None and k + 1 < len(kick):
                nxt += kick[k + 1] - kick[k]
            hist = [nxt] + hist[:-1]
        return e


def bandwidth_first_order(a, f_sample_hz):
    """The -3 dB frequency (Hz) of H = (1 - z^-1) / (1 - (1 - a) z^-1), in closed form:
    |H|^2 = 1/2 where 2 (1 - cos w) = (1 - (1 - a))^2 ... solved for cos w."""
    a = _finite("a", a, positive=True)
    # |1 - z^-1|^2 = 2 - 2c; |1 - (1-a) z^-1|^2 = 1 + (1-a)^2 - 2 (1-a) c; set 2 (2 - 2c) = that.
    b = 1 - a
    c = (3 - b * b) / (4 - 2 * b)
    if not -1 <= c <= 1:
        raise ModelError(f"a = {a}: no -3 dB point below half the sample rate")
    return float(math.acos(c) * f_sample_hz / (2 * math.pi))


def model_error_pct(transistor_s, model_s, step_index, tau_cycles, pre_cycles=20):
    """loop.model_error_pct: the model's miss on the response to an input phase step (%).

    transistor_s, model_s: per-cycle phase errors (s), aligned so that index step_index is the
    cycle of the step in both. The static error is the transistors' mean over the pre_cycles
    cycles before the step. Over the cycles from step_index + 1 to step_index + ceil(5 tau_cycles)
    (five model time constants, tau in input cycles): the largest |model - transistors| over the
    transistors' largest |deviation from the static error|, times 100.
    """
    t = np.asarray(transistor_s, dtype=float)
    m = np.asarray(model_s, dtype=float)
    if t.ndim != 1 or t.shape != m.shape:
        raise ModelError(f"the two responses must be 1-D of one length, got {t.shape} and {m.shape}")
    tau = _finite("tau_cycles", tau_cycles, positive=True)
    if not isinstance(step_index, (int, np.integer)) or step_index < pre_cycles:
        raise ModelError(f"the step at cycle {step_index!r} leaves fewer than {pre_cycles} cycles before it")
    last = int(step_index) + int(math.ceil(5 * tau))
    if last >= t.size:
        raise ModelError(f"five time constants ({5 * tau:.1f} cycles) after the step run past the "
                         f"{t.size - step_index - 1} cycles measured")
    span = slice(int(step_index) - pre_cycles, last + 1)
    if not (np.all(np.isfinite(t[span])) and np.all(np.isfinite(m[span]))):
        raise ModelError("a phase error in the compared cycles is not finite")
    static = float(np.mean(t[step_index - pre_cycles:step_index]))
    window = slice(int(step_index) + 1, last + 1)
    deviation = float(np.max(np.abs(t[window] - static)))
    if deviation < 1e-15:
        raise ModelError("the transistors show no response to the step: nothing to compare")
    miss = float(np.max(np.abs(m[window] - t[window])))
    return 100.0 * miss / deviation
