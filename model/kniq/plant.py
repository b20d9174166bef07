"""The analog plant of KNIQ as the logic sees it, one logic cycle (8 input cycles) a call.

AnalogPlant follows the edges: each input edge enters the line (T0), crosses it in the delay D that
VCTRL gives (model/kniq/dll.py, BlockParams), and leaves it at T4. Two tri-state PFDs compare them,
as the line locks on both edges:

    rising PFD   REF = T0P rising  against FB = T4N rising (made by T0P's falling edge)
    falling PFD  REF_N = T0N rising against FB_N = T4P rising (made by T0P's rising edge)

Each PFD is a state machine over its two inputs (idle, UP since t, DN since t): the first edge
after a clear opens UP (REF) or DN (FB), the other one closes it. A closed pulse of phase error
e = t_FB - t_REF puts the charge Icp * (d + m (reset + |d| / 2)), d = Kpfd * e + off, on the loop
capacitor C(VCTRL) a reset pulse later (m: the pump's up/down mismatch at VCTRL); a higher VCTRL makes the line faster. An edge enters the line with the delay of the
VCTRL of that instant, D(VCTRL); a change of VCTRL during its flight moves its arrival by the change
of D times the share of it that the cells hold during the flight (dll.flight_share): the change
reaches the cells bias_delay_s after it lands and then follows the bias path's time constant
bias_tau_s (0: at once); the cells an edge has passed keep their old delay.

EARLY is a flip-flop that samples FB (T4N) on REF's rising edge: 1 when FB rose in the high time
of T4N before REF (the line too fast); it balances where the line's delay is (1 - duty) x period.
EARLY_N, the falling PFD's, samples FB_N (T4P) on REF_N's rising edge (T0P's falling edge) and
balances where the delay is duty x period; the mean of the two balances is half a period, where
the two pumps lock the line (the band search counts both). DET is the comparator's bit: the
detector's output for the selected SEL, through the detector's two time constants, against the
comparator's offset.

The detector's inputs are the four phases at the buffers' outputs, from the line's taps (PH0 from
T0P, PH90 from T2P = T0P + D/2, PH180 from T0N, PH270 from T2N), the input's duty, the buffers'
own duty offset, the taps' skew and the DAC codes: a code x moves its phase's rising edge x * move
earlier and its falling edge x * move later (sourcing, S = 1; sinking moves them back). A fifth
code q (the quadrature DAC on pair B) moves PH90's and PH270's centre q * dac_q_move_s earlier
(both edges; q > 0: S = 1), within +-Q_MAX_CODE. SEL 4..7 select the single-ended duty of PH0,
PH90, PH180 and PH270 (each phase's high time against half a period).

Under PRESET both PFDs are cleared and VCTRL is held at VMID (the pump's preset, whose few ns of
settling the model leaves out); EARLY and EARLY_N still sample. The PFDs leave the cleared state
release_delay_s after the CKL edge that drops PRESET (or raises EN); the first edge each then sees
sets how it pairs REF with FB from there on: an FB that comes after the release and before the next
REF opens DN and stays paired with the REF after it, which is a phase error of almost a period (the
tri-state PFD's lock range in a DLL). With EN low the bias is off: no edge crosses
the line, the PFDs are cleared, VCTRL holds, EARLY, EARLY_N and DET read 0, FBACT holds.

VCTRL stays within 0 to VDD; with pump_window_bound (AnalogPlant) the pump cannot drive it further
out of its control-voltage window, and the line's reach is its delay at the window's ends.

Which inputs the line passes. A starved line eats a pulse much shorter than its delay: the model's
rule is that the line passes the input while its delay D (band, VCTRL) stays at most pass_ratio
times the input's narrower half-cycle min(d, 1 - d) T (PASS_RATIO, a value a corner). The rule is
judged at the leading edge of each narrower pulse (the input's rise for d <= 1/2, its fall
above), and that pulse's two edges both cross or are both eaten. While the line passes nothing,
FB and FB_N stand still at the input's wider half: at d < 1/2 T4P low and T4N high (EARLY reads 1,
EARLY_N 0), at d > 1/2 the other way round; at d = 1/2 they hold where they were. Each PFD whose
REF has opened UP then keeps it open, with no FB to close it: the plant charges the loop capacitor
for the time UP has been open at every REF edge that finds it still open while the line eats the
input (the pulse's charge, Icp Kpfd (1 + m / 2) a second, in pieces), so that the loop pulls the
line faster until it passes again.

FBACT, the line's activity: FB (T4N) divided by 16 in a ripple of four toggle flip-flops. It
changes at every eighth rising edge of FB, so once a logic cycle while the line passes the input,
and it stands still while the line passes nothing (with EN low too: no edge crosses).

Time advances 8 input periods a call; ckl_cycle returns (early, det) as the logic samples them on
the CKL edge that ends the call, and leaves EARLY_N and FBACT, sampled alike, in the attributes
early_n and fbact. Units: s, V, A, F, Hz.
"""

import heapq
import math

import numpy as np

from kniq.dll import BlockParams, ModelError, N_BANDS, flight_share

INPUT_CYCLES_PER_CKL = 8
N_PHASES = 4
Q_MAX_CODE = 31                # the quadrature DAC's code {Q_S, Q_D4..Q_D0} (datasheet, Correction DACs)
N_SEL = 8                      # detector modes: 0..3, and 4..7 the single-ended duty of each phase

_REF_RISE, _REF_FALL, _ARRIVE, _CHARGE = range(4)
FB_EDGES_PER_TOGGLE = 8        # FBACT = FB / 16: a change at every eighth rising edge of FB

# The line passes the input while D(band, VCTRL) <= PASS_RATIO x min(d, 1 - d) x T, a value a
# corner (keyed by the corner name's first field): the middle of the bracket that bench bsearch's
# transistor trials give (kniq_ana at VMID, 4 GHz, 40 % and 60 % inputs: a narrower half-cycle of
# 100 ps; the per-band table is in the design note "Band search: trials in which the line passes
# no clock"), D at VMID from this corner's parameter file:
#   tt  band 5 (169.7 ps) passes, band 6 (191.5 ps) does not: 1.697 to 1.915, 1.81
#   ss  band 2 (137.5 ps) passes, band 3 (177.0 ps) does not (40 % only): 1.375 to 1.770, 1.57
#   ff  band 10 (178.2 ps) passes, band 11 (191.6 ps) does not: 1.782 to 1.916, 1.85
PASS_RATIO = {"tt": 1.81, "ss": 1.57, "ff": 1.85}


def pass_ratio_of(corner):
    """The pass ratio of a corner (PASS_RATIO, by the corner name's first field: tt_0.70V_25C ->
    tt). Raises ModelError for a corner with no value."""
    key = str(corner).split("_")[0].lower()
    if key not in PASS_RATIO:
        raise ModelError(f"no pass ratio for corner {corner!r} (PASS_RATIO: {sorted(PASS_RATIO)})")
    return PASS_RATIO[key]


def line_passes(delay_s, period_s, duty, pass_ratio):
    """True when a line of delay delay_s passes an input of this period and duty: delay_s at most
    pass_ratio times the narrower half-cycle min(d, 1 - d) T."""
    return delay_s <= pass_ratio * min(duty, 1.0 - duty) * period_s


def early_of_delay(delay_s, period_s, duty=0.5):
    """EARLY in steady state for a line delay: FB (T4N) sampled on REF's rising edge. T4N rises
    at d T + D and stays high for (1 - d) T; REF rises at 0 (mod T). 1: the line too fast (its
    balance: D = (1 - d) T)."""
    x = (-(duty * period_s + delay_s)) % period_s
    return 1 if x < (1 - duty) * period_s else 0


def early_n_of_delay(delay_s, period_s, duty=0.5):
    """EARLY_N (the falling PFD's) in steady state for a line delay: FB_N (T4P) sampled on
    REF_N's rising edge. T4P rises at D and stays high for d T; REF_N rises at d T (mod T). 1: the
    line too fast (its balance: D = d T)."""
    x = (duty * period_s - delay_s) % period_s
    return 1 if x < duty * period_s else 0


class _PFD:
    """A tri-state PFD: idle (0), UP open (+1) or DN open (-1) since `since`."""

    def __init__(self):
        self.state, self.since = 0, 0.0

    def clear(self):
        self.state = 0

    def ref(self, t):
        """REF edge at t: returns a closed pulse's phase error t_FB - t_REF (< 0), or None."""
        if self.state == -1:
            self.state = 0
            return self.since - t
        if self.state == 0:
            self.state, self.since = 1, t
        return None

    def fb(self, t):
        """FB edge at t: returns a closed pulse's phase error (> 0), or None."""
        if self.state == 1:
            self.state = 0
            return t - self.since
        if self.state == 0:
            self.state, self.since = -1, t
        return None


class AnalogPlant:
    """The line, both PFDs, the pump, the loop capacitor, the DACs, the detector and comparator.

    params   BlockParams of one corner
    f_in_hz  input frequency (Hz)
    duty_in  input duty (high time over period), 0 < duty_in < 1
    vctrl_v  VCTRL at the start (V); default 0 (the loop capacitor discharged)
    pump_window_bound  False (default): the pump's charge moves VCTRL anywhere from 0 to VDD.
             True: the pump cannot drive VCTRL further out of its control-voltage window
             (params.vwin_lo_v to vwin_hi_v): a charge that would carry VCTRL past an end leaves
             it at that end, or where it was if it was already beyond (a VCTRL outside the window,
             the start or a start given by a bench, is kept, and moves back in freely). The line
             then spans D(band, vwin_hi_v) to D(band, vwin_lo_v), what the transistors can be
             tuned over: outside the window the pump's up and down currents part by more than
             10 % (pump bench), the parameter files hold no pump or line figure there, and the
             line's table, extrapolated linearly from a segment near VMID, runs far faster than
             the line (at ff band 15: 145 ps at the window's top from the table, 192 ps measured
             by bench line there for one pulse; 125 ps from the table at 0.60 V).
    pass_ratio  the line passes the input while D <= pass_ratio x min(d, 1 - d) T (the module's
             docstring); None (default): the corner's value, pass_ratio_of(params.corner);
             math.inf: every input passes.
    """

    def __init__(self, params, f_in_hz, duty_in=0.5, vctrl_v=0.0, pump_window_bound=False,
                 pass_ratio=None):
        if not isinstance(params, BlockParams):
            raise ModelError("AnalogPlant needs BlockParams")
        self.p = params
        f = float(f_in_hz)
        if not math.isfinite(f) or f <= 0:
            raise ModelError(f"f_in_hz must be positive, got {f_in_hz!r}")
        d = float(duty_in)
        if not 0.05 < d < 0.95:
            raise ModelError(f"duty_in must lie between 0.05 and 0.95, got {duty_in!r}")
        self.period_s = 1.0 / f
        self.duty_in = d
        r = pass_ratio_of(params.corner) if pass_ratio is None else float(pass_ratio)
        if not r > 0:
            raise ModelError(f"pass_ratio must be positive, got {pass_ratio!r}")
        self.pass_ratio = r
        self.vctrl_v = float(vctrl_v)
        self.pump_window_bound = bool(pump_window_bound)
        self.input_shift_s = 0.0       # an input phase step moves every later input edge
        # Input cycle k rises at t_base + (k - n_base) * T + input_shift_s: time is kept as a count
        # of input cycles (no sum of periods drifts against the edges' times)
        self._cycle = 0                # the next input cycle to enter the line (a call's first)
        self._t_base, self._n_base = 0.0, 0
        self._queue = []
        self._flight = []              # edges in the line: [t_arrival, t_launch, D at launch, name]
        self._changes = []             # (time a VCTRL change reaches the cells, change of D)
        self._seq = 0
        self._pfd = (_PFD(), _PFD())   # rising, falling
        self._t4n_high = False
        self._t4p_high = False
        self._early = 0
        self.early_n = 0               # the falling PFD's EARLY, as sampled at the last call's end
        self.fbact = 0                 # FBACT (FB / 16), as sampled at the last call's end
        self._fb_edges = 0             # rising edges of FB since FBACT last changed
        self._passing = True           # the line passes the present narrower pulse
        self._det_state = [0.0, 0.0]
        self._band = None
        self._icp_a = 0.0
        self._preset = False
        self._en = False
        self._armed_at = 0.0
        self.trace = []                # (t_REF_s, pfd 0 rising / 1 falling, e_s) of closed pulses
        self.codes = (0, 0, 0, 0, 0)
        self.has_q_dac = True          # codes may carry a fifth, the q-DAC's

    # ---- inputs and state that a bench may read
    @property
    def t_s(self):
        """Time (s) of the next call's first input rising edge: the CKL edge that ends a call."""
        return self._rise_time(self._cycle)

    def _rise_time(self, k):
        return self._t_base + (k - self._n_base) * self.period_s + self.input_shift_s

    def step_input_phase(self, shift_s):
        """Delay every input edge from the next call on by shift_s (both inputs at once)."""
        self.input_shift_s += float(shift_s)

    def set_frequency(self, f_in_hz):
        """From the next call on the input runs at f_in_hz, with no phase jump: the next rising
        edge comes one new period after the last one."""
        f = float(f_in_hz)
        if not math.isfinite(f) or f <= 0:
            raise ModelError(f"f_in_hz must be positive, got {f_in_hz!r}")
        last = self._rise_time(self._cycle - 1)
        self.period_s = 1.0 / f
        self._t_base, self._n_base = last + self.period_s - self.input_shift_s, self._cycle

    def delay_s(self):
        """The line's delay T0 -> T4 at the present VCTRL in the present band (s)."""
        return self.p.delay_s(self._band if self._band is not None else 0, self.vctrl_v)

    def passes(self, band=None, vctrl_v=None):
        """True when the line passes the input in `band` at `vctrl_v` (default: the present
        ones): D at most pass_ratio times the input's narrower half-cycle."""
        band = (self._band if self._band is not None else 0) if band is None else band
        v = self.vctrl_v if vctrl_v is None else vctrl_v
        return line_passes(self.p.delay_s(band, v), self.period_s, self.duty_in, self.pass_ratio)

    def phase_edges_s(self, codes=None):
        """Rising and falling times (s) of PH0, PH90, PH180, PH270 within one period, PH0's
        rising edge without correction at 0: a list of four (rise, fall), fall > rise."""
        codes = self.codes if codes is None else self._check_codes(codes)
        T, d, D = self.period_s, self.duty_in, self.delay_s()
        taps = ((0.0, d * T), (D / 2, d * T + D / 2), (d * T, T), (d * T + D / 2, T + D / 2))
        s = self.p.tap_skew_s
        q = self._q_centre_s(codes)
        skew = (0.0, s[0] - q, s[0] + s[1], s[0] + s[1] + s[2] - q)
        widen = self.p.buf_duty_offset * T / 2
        out = []
        for (rise, fall), k, code in zip(taps, skew, codes[:N_PHASES]):
            m = self._move_s(code)
            out.append((rise + k - widen - m, fall + k + widen + m))
        return out

    def spacing_errors_s(self, codes=None):
        """The four spacing errors PH0->PH90, PH90->PH180, PH180->PH270, PH270->next PH0,
        each minus a quarter period (s)."""
        rises = [r for r, _ in self.phase_edges_s(codes)] + [self.phase_edges_s(codes)[0][0] + self.period_s]
        return [rises[k + 1] - rises[k] - self.period_s / 4 for k in range(N_PHASES)]

    def duties(self, codes=None):
        """High time over period of each phase."""
        return [(f - r) / self.period_s for r, f in self.phase_edges_s(codes)]

    def detector_input_s(self, sel, codes=None):
        """The time error that the detector sees for SEL (s), from the differential crossings:
        SEL 0, 1: high time of (PH0 > PH180), (PH90 > PH270) minus half a period;
        SEL 2, 3: spacing of pair B's crossings after pair A's, minus a quarter period;
        SEL 4..7: high time of PH0, PH90, PH180, PH270 alone (against vdd/2) minus half a period."""
        e = self.phase_edges_s(codes)
        T = self.period_s
        if sel in range(4, N_SEL):
            rise, fall = e[sel - 4]
            return (fall - rise) - T / 2

        def crossings(p, n):
            # p rises, n falls (its fall one period earlier) -> differential rises at the mean
            (rp, fp), (rn, fn) = e[p], e[n]
            return (rp + fn - T) / 2, (fp + rn) / 2
        a_r, a_f = crossings(0, 2)
        b_r, b_f = crossings(1, 3)
        if sel in (0, 1):
            r, f = (a_r, a_f) if sel == 0 else (b_r, b_f)
            return (f - r) - T / 2
        if sel in (2, 3):
            return ((b_r - a_r) + (b_f - a_f)) / 2 - T / 4
        raise ModelError(f"SEL must be 0 to {N_SEL - 1}, got {sel!r}")

    def detector_output_v(self, sel, codes=None):
        """The detector's settled differential output OUTP - OUTN (V) for SEL. The single-ended
        duty modes (SEL 4..7) take the duty modes' gain and offset until the parameters carry
        their own (bench det has not measured them)."""
        x = self.detector_input_s(sel, codes)
        p = self.p
        if sel in (0, 1) or sel in range(4, N_SEL):
            return p.det_gain_d_v_per_s * (x - p.det_off_d_s)
        if sel == 2:
            return p.det_gain_q_v_per_s * (x - p.det_off_q2_s)
        return -p.det_gain_q_v_per_s * (x - p.det_off_q3_s)

    # ---- one logic cycle
    def ckl_cycle(self, band, icp, preset, en, sel, codes):
        """Advance one logic cycle (8 input periods) with these inputs held; returns (early, det);
        EARLY_N and FBACT of the same edge in the attributes early_n and fbact.

        band 0..15, icp 0..15, preset and en 0/1, sel 0..7, codes: four signed DAC codes
        (PH0, PH90, PH180, PH270), each within +-dac_max_code (sign-magnitude S = 1: positive),
        and optionally the q code, within +-Q_MAX_CODE."""
        band = self._int("band", band, 0, N_BANDS - 1)
        icp = self._int("icp", icp, 0, 15)
        preset = self._int("preset", preset, 0, 1)
        en = self._int("en", en, 0, 1)
        sel = self._int("sel", sel, 0, N_SEL - 1)
        self.codes = self._check_codes(codes)
        self._band, self._icp_a = band, self.p.icp_a(icp)
        t_start = self.t_s
        if (self._preset or not self._en) and en and not preset:
            # the PFDs leave their cleared state when PRESET falls (or EN rises), which the
            # logic changes on CKL's edge, itself after REF's: release_delay_s into the cycle
            self._armed_at = t_start + self.p.release_delay_s
        self._preset, self._en = bool(preset), bool(en)
        T = self.period_s
        first, self._cycle = self._cycle, self._cycle + INPUT_CYCLES_PER_CKL
        t_end = self.t_s
        if not en:
            self._queue.clear()
            self._flight.clear()
            self._changes.clear()
            for pfd in self._pfd:
                pfd.clear()
            self._t4n_high = self._t4p_high = False
            self._early = self.early_n = 0
            self._det_state = [0.0, 0.0]
            return 0, 0
        if preset:
            self.vctrl_v = self.p.vmid_v
            for pfd in self._pfd:
                pfd.clear()
        # the input edges of this call's eight cycles
        for k in range(first, self._cycle):
            t_rise = self._rise_time(k)
            self._push(t_rise, _REF_RISE, None)
            self._push(t_rise + self.duty_in * T, _REF_FALL, None)
        while True:
            t_q = self._queue[0][0] if self._queue else math.inf
            i_f = min(range(len(self._flight)), key=lambda i: self._flight[i][0], default=None)
            t_f = self._flight[i_f][0] if i_f is not None else math.inf
            if min(t_q, t_f) >= t_end:
                break
            if t_f < t_q:
                t, _, _, edge = self._flight.pop(i_f)
                self._event(t, _ARRIVE, edge)
            else:
                t, _, kind, data = heapq.heappop(self._queue)
                self._event(t, kind, data)
        det = self._detector(sel, t_end - t_start)
        return self._early, det

    # ---- internals
    def _push(self, t, kind, data):
        self._seq += 1
        heapq.heappush(self._queue, (t, self._seq, kind, data))

    def _event(self, t, kind, data):
        p = self.p
        if kind in (_REF_RISE, _REF_FALL):
            # the edge enters the line with the delay of the present VCTRL; a later change of
            # VCTRL moves its arrival by the share of it that the cells hold during the flight
            # (bias_delay_s after it lands, then bias_tau_s)
            d_now = self.delay_s()
            edge = "t4p_rise" if kind == _REF_RISE else "t4n_rise"
            arrival = t + d_now
            # changes of VCTRL that have not fully reached the cells yet: only the share of them
            # that the cells hold during the flight (flight_share: the bias path's dead time and
            # time constant)
            tau = p.bias_tau_s
            self._changes = [c for c in self._changes if c[0] > t - 2e-9 - 30 * tau]
            for t_cells, d_change in self._changes:
                if t_cells > t or tau > 0:
                    arrival += d_change * (flight_share(t, d_now, t_cells, tau) - 1.0)
            leading = _REF_RISE if self.duty_in <= 0.5 else _REF_FALL
            if kind == leading:          # the narrower pulse starts: does the line pass it?
                self._passing = line_passes(d_now, self.period_s, self.duty_in, self.pass_ratio)
            if self._passing:
                self._flight.append([arrival, t, d_now, edge])
            elif not self._flight and self.duty_in != 0.5:
                # the line eats the narrower pulse: its output rests at the input's wider half
                self._t4p_high = self.duty_in > 0.5
                self._t4n_high = not self._t4p_high
            if kind == _REF_RISE:
                self._early = 1 if self._t4n_high else 0
            else:                         # REF_N rises: the falling PFD's EARLY samples FB_N (T4P)
                self.early_n = 1 if self._t4p_high else 0
            if self._armed(t):           # under PRESET both PFDs are held cleared
                which = kind - _REF_RISE
                pfd = self._pfd[which]
                if not self._passing and pfd.state == 1:
                    self._open_up(which, pfd, t)
                self._pulse(which, pfd.ref(t), t)
        elif kind == _ARRIVE:
            if data == "t4n_rise":       # FB of the rising PFD; T4P falls
                self._t4n_high, self._t4p_high = True, False
                self._fb_edges += 1      # FBACT: FB / 16 changes at every eighth rising edge
                if self._fb_edges == FB_EDGES_PER_TOGGLE:
                    self._fb_edges = 0
                    self.fbact ^= 1
                if self._armed(t):
                    self._pulse(0, self._pfd[0].fb(t), t)
            else:                         # T4P rises: FB_N of the falling PFD; T4N falls
                self._t4n_high, self._t4p_high = False, True
                if p.pfd_count == 2 and self._armed(t):
                    self._pulse(1, self._pfd[1].fb(t), t)
        elif kind == _CHARGE:
            if self._preset:
                return
            d_old = self.delay_s()
            self.vctrl_v = self._bounded_vctrl(self.vctrl_v + data / p.cap_at_f(self.vctrl_v))
            d_change = self.delay_s() - d_old
            t_cells = t + p.bias_delay_s
            for edge in self._flight:
                edge[0] += d_change * flight_share(edge[1], edge[2], t_cells, p.bias_tau_s)
            self._changes.append((t_cells, d_change))

    def vctrl_range_v(self):
        """(lowest, highest) VCTRL (V) that the pump's charge can bring the loop to: the pump's
        window with pump_window_bound, else 0 to VDD."""
        if self.pump_window_bound:
            return self.p.vwin_lo_v, self.p.vwin_hi_v
        return 0.0, self.p.vdd_v

    def _bounded_vctrl(self, v_new):
        """VCTRL after a charge moved it to v_new: within 0 to VDD, and with pump_window_bound
        no further out of the window than it was."""
        lo, hi = self.vctrl_range_v()
        v = self.vctrl_v
        v_new = min(max(hi, v), max(min(lo, v), v_new))
        return min(self.p.vdd_v, max(0.0, v_new))

    def _armed(self, t):
        return not self._preset and t >= self._armed_at

    def _open_up(self, which, pfd, t):
        """A REF edge finds this PFD's UP still open while the line eats the input (no FB will
        close it): the charge of the time it has been open lands now (Icp Kpfd (1 + m / 2) a
        second of UP, the pulse's own slope), and UP counts on from t."""
        if which == 1 and self.p.pfd_count == 1:
            return
        d = self.p.kpfd * (t - pfd.since)
        m = self.p.mismatch_at(self.vctrl_v)
        self._push(t + self.p.reset_pulse_s, _CHARGE, self._icp_a * d * (1 + m / 2))
        pfd.since = t

    def _pulse(self, which, err, t):
        """A PFD closed a pulse of phase error err (s) at t: its charge lands a reset pulse later."""
        if err is None or self._preset:
            return
        if which == 1 and self.p.pfd_count == 1:
            return
        t_ref = t if err <= 0 else t - err
        self.trace.append((t_ref, which, err))
        # UP lasts reset + max(0, d), DN reset + max(0, -d), d = Kpfd e + off; the pump's up and
        # down currents differ by m Icp: Q = Icp (d + m (reset + |d| / 2))
        d = self.p.kpfd * err + self.p.pfd_offset_s
        m = self.p.mismatch_at(self.vctrl_v)
        charge = self._icp_a * (d + m * (self.p.reset_pulse_s + abs(d) / 2))
        self._push(t + self.p.reset_pulse_s, _CHARGE, charge)

    def _detector(self, sel, dt):
        """The detector's output through its two first-order stages over dt, then the comparator."""
        u = self.detector_output_v(sel)
        tau1, tau2 = self.p.det_tau_s
        y1, y2 = self._det_state
        # exact response of two cascaded first-order stages to a constant input over dt
        e1, e2 = math.exp(-dt / tau1), math.exp(-dt / tau2)
        if abs(tau1 - tau2) < 1e-15:
            tau2 = tau2 * (1 + 1e-9)
            e2 = math.exp(-dt / tau2)
        y1_new = u + (y1 - u) * e1
        c = (y1 - u) * tau1 / (tau1 - tau2)
        y2_new = u + c * e1 + (y2 - u - c) * e2
        self._det_state = [y1_new, y2_new]
        return 1 if y2_new > self.p.cmp_offset_v else 0

    def _q_centre_s(self, codes):
        """How much earlier the q-DAC puts pair B's centre (PH90 and PH270 alike), s."""
        return codes[N_PHASES] * self.p.dac_q_move_s if len(codes) > N_PHASES else 0.0

    def _move_s(self, code):
        if code >= 0:
            return code * self.p.dac_move_pos_s
        return code * self.p.dac_move_neg_s

    def _check_codes(self, codes):
        try:
            codes = tuple(codes)
        except TypeError:
            raise ModelError("codes: four or five signed DAC codes are needed") from None
        if len(codes) not in (N_PHASES, N_PHASES + 1):
            raise ModelError(f"codes: four signed DAC codes (and the q code) are needed, got {len(codes)}")
        m = self.p.dac_max_code
        out = tuple(self._int("DAC code", c, -m, m) for c in codes[:N_PHASES])
        if len(codes) > N_PHASES:
            out += (self._int("q code", codes[N_PHASES], -Q_MAX_CODE, Q_MAX_CODE),)
        return out

    @staticmethod
    def _int(name, value, lo, hi):
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        if not isinstance(value, (int, np.integer)) or not lo <= value <= hi:
            raise ModelError(f"{name} must be an integer {lo} to {hi}, got {value!r}")
        return int(value)


def step_prediction(params, band, icp, f_in_hz, step_s, cycles_after, static_s, pre_cycles=20,
                    settle_ckl=150, vctrl_v=None, start=None):
    """The model's per-cycle phase error (s) of the rising PFD around an input phase step.

    Without `start`: the plant is locked in `band` with ICP code `icp` (from vctrl_v, default the
    lock voltage), its PFD offsets set so that its static error is the transistors' static_s,
    codes held at zero. With start = (vctrl_v, error_s, cycles): the transistors' VCTRL and phase
    error `cycles` input cycles before the step (a multiple of 8, at least pre_cycles): the plant
    starts there (its band's delays moved by a constant so that its error there is error_s, its
    PFDs freshly released) and runs on by itself, offsets and pump mismatch as measured: the same
    start. Returns pre_cycles errors before the step, the step's cycle (index pre_cycles: the PFD
    sees the step itself), then cycles_after cycles of the loop's response. The step delays every
    input edge from a logic-cycle boundary on by step_s.
    """
    zero = (0,) * N_PHASES
    data = params.to_dict()
    if start is None:
        data["pfd_offset_s"] = -params.kpfd * float(static_s)
        p = BlockParams.from_dict(data)
        v0 = p.lock_vctrl_v(band, f_in_hz) if vctrl_v is None else vctrl_v
        if v0 is None:
            raise ModelError(f"band {band} cannot lock {f_in_hz / 1e9:.3g} GHz")
        plant = AnalogPlant(p, f_in_hz, vctrl_v=v0)
        for _ in range(settle_ckl):
            plant.ckl_cycle(band, icp, 0, 1, 0, zero)
    else:
        v0, e0, cycles = float(start[0]), float(start[1]), int(start[2])
        if cycles % INPUT_CYCLES_PER_CKL or cycles < pre_cycles:
            raise ModelError("the start must lie a whole number of logic cycles, at least pre_cycles, before the step")
        shift = 0.5 / f_in_hz + e0 - params.delay_s(band, v0)
        data["line_delay_s"] = [[[v, d + shift] for v, d in tab] if b == band else tab
                                for b, tab in enumerate(params.line_delay_s)]
        p = BlockParams.from_dict(data)
        plant = AnalogPlant(p, f_in_hz, vctrl_v=v0)
        plant.ckl_cycle(band, icp, 1, 1, 0, zero)         # the PFDs cleared, then released
        plant.vctrl_v = v0
        plant.trace.clear()
        for _ in range(cycles // INPUT_CYCLES_PER_CKL):
            plant.ckl_cycle(band, icp, 0, 1, 0, zero)
    n0 = sum(1 for x in plant.trace if x[1] == 0)
    if n0 < pre_cycles:
        raise ModelError("too few cycles before the step")
    plant.step_input_phase(step_s)
    n_ckl = int(math.ceil((cycles_after + 2) / INPUT_CYCLES_PER_CKL)) + 1
    for _ in range(n_ckl):
        plant.ckl_cycle(band, icp, 0, 1, 0, zero)
    rising = sorted((x for x in plant.trace if x[1] == 0), key=lambda x: x[0])
    e = np.array([x[2] for x in rising])
    return e[n0 - pre_cycles:n0 + 1 + cycles_after]
