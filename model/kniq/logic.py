"""Cycle-accurate Python mirror of KNIQ's logic (rtl/kniq_ctrl.sv and its blocks).

Each class holds the registers of one RTL module and computes their next values at a rising
edge of CKL from the present registers and inputs, as the module's ``always_comb`` does; nothing
here is a behavioural shortcut. The constants come from rtl/kniq_pkg.sv through
:mod:`kniq.rtlparams`, so that the model's cold start runs the RTL's schedule, windows and steps.
The logic bench (benches/logic.py) runs this mirror beside the RTL in Icarus on the same inputs
and compares every output every cycle.

Use::

    ctrl = KniqCtrl()                  # registers as after reset
    out = ctrl.outputs()               # what the RTL drives during this cycle
    early, det4 = plant.ckl_cycle(out.band, out.icp, out.preset, out.en, out.sel, out.duty,
                                  out.shift)
    early_n = plant.early_n            # the falling PFD's EARLY of the same cycle
    fbact = plant.fbact                # FBACT, the line's activity, of the same cycle
    ctrl.step(early, det4, early_n=early_n, fbact=fbact)     # the rising edge ending the cycle
    ctrl.step(early, det4, write=(addr, data), early_n=early_n, fbact=fbact)   # with a write
    ctrl.rdata                         # reg_rdata_o: the register at the last edge's address

Codes: duty (DU0..DU3) offset binary, TrimDutyBits wide (middle 256); shift (SH0..SH3)
TrimShiftBits wide (middle 64); ``Outputs.du`` and ``Outputs.sh`` pack them as kniq_ctrl's du_o
and sh_o ({DU3, DU2, DU1, DU0}).
"""

from __future__ import annotations

from dataclasses import dataclass, replace

from kniq.rtlparams import RtlParams, load

# Sequencer states (kniq_pkg's seq_state_e).
SEQ_IDLE, SEQ_BIAS, SEQ_SEARCH, SEQ_LOCK, SEQ_CORR, SEQ_DONE, SEQ_PARK = range(7)
SEQ_NAMES = ("idle", "bias", "search", "lock", "corr", "done", "park")


def pack(codes, bits: int) -> int:
    """Four codes (phase 0 first) as one word, phase 0 in the low bits (kniq_ctrl's du_o, sh_o)."""
    codes = tuple(codes)
    if len(codes) != 4 or any(not 0 <= c < 1 << bits for c in codes):
        raise ValueError(f"four codes of {bits} bits expected: {codes!r}")
    return sum(c << (bits * k) for k, c in enumerate(codes))


def unpack(word: int, bits: int) -> tuple[int, int, int, int]:
    """The four codes of a packed word (phase 0 in the low bits)."""
    if not 0 <= word < 1 << (4 * bits):
        raise ValueError(f"{word} is not a word of four {bits}-bit codes")
    return tuple(word >> (bits * k) & ((1 << bits) - 1) for k in range(4))


@dataclass(frozen=True)
class Outputs:
    """The outputs of kniq_ctrl during one cycle (the values its registers hold)."""

    band: int
    icp: int
    preset: int
    en: int
    sel: int
    duty: tuple[int, int, int, int]
    shift: tuple[int, int, int, int]
    lock: int
    lol: int
    cal_fail: int
    done: int
    duty_bits: int = 9
    shift_bits: int = 7

    @property
    def du(self) -> int:
        """du_o: {DU3, DU2, DU1, DU0}."""
        return pack(self.duty, self.duty_bits)

    @property
    def sh(self) -> int:
        """sh_o: {SH3, SH2, SH1, SH0}."""
        return pack(self.shift, self.shift_bits)

    def as_dict(self) -> dict[str, int]:
        """Every port as one integer (du and sh packed as the RTL's)."""
        d = {k: getattr(self, k) for k in
             ("band", "icp", "preset", "en", "sel", "lock", "lol", "cal_fail", "done")}
        d.update(du=self.du, sh=self.sh)
        return d


# ---- the searches' step (the per-phase trim's) ----------------------------------------------

@dataclass(frozen=True)
class Loop:
    val: int
    step: int
    dir: int
    calm: int
    hits: int


def search_step(l: Loop, d: int, lo: int, hi: int, settle: int, satn: int) -> Loop:
    """One decision d (+1 up, -1 down, 0 dead band) of a search between the values lo and hi:
    successive approximation (the step halves at every decision, down to one LSB), calm at a
    dead-band decision or a reversal at one LSB (up to settle), a hit when the range cut the move
    short (up to satn in a row). The per-phase trim's searches step so."""
    reversal = d != 0 and l.dir != 0 and d != l.dir
    step = l.step >> 1 if l.step > 1 else l.step
    val, calm, hits, ndir = l.val, l.calm, l.hits, l.dir
    if d == 0:
        calm, hits = min(l.calm + 1, settle), 0
    else:
        target = l.val + d * l.step
        if target > hi:
            val, hits = hi, min(l.hits + 1, satn)
        elif target < lo:
            val, hits = lo, min(l.hits + 1, satn)
        else:
            val, hits = target, 0
        ndir = d
        calm = min(l.calm + 1, settle) if (reversal and l.step == 1) else 0
    return Loop(val, step, ndir, calm, hits)


# ---- the per-phase trim (rtl/kniq_trim.sv) -----------------------------------------------------

N_PHASES = 4
# sat_rule: which saturation rule fired first (kniq_trim's sat_rule_o)
SAT_NONE, SAT_RANGE, SAT_OWN, SAT_MEANS = range(4)
# the spacing that takes the ring's remainder in configuration A (loops 0 to 2 decide) and B
# (loop 3 decides)
BREAK_A, BREAK_B = 3, 1


def round_half(s: int) -> int:
    """s / 2 rounded to the nearest integer, a tie (s odd) to the even one: symmetric
    (round_half(-s) == -round_half(s)) and, over values of both parities, unbiased. In the RTL:
    the floor s >>> 1, plus one where s and the floor are both odd."""
    m = s >> 1
    return m + (s & m & 1)


def round_quarter(q: int) -> int:
    """q / 4 rounded to the nearest integer, a tie (q = 4m + 2) to the even one (symmetric as
    round_half). In the RTL: the floor q >>> 2, plus one where q[1] and (q[0] or the floor's
    lowest bit)."""
    m = q >> 2
    return m + ((q >> 1) & 1 & (q | m) & 1)


@dataclass(frozen=True)
class TrimOutputs:
    """What the per-phase trim drives during one cycle.

    duty: the four duty codes (PH0, PH90, PH180, PH270), offset binary, TrimDutyBits wide;
    shift: the four shift codes, TrimShiftBits wide (their common part carries no meaning: the
    four are centred together on the middle code); sat_rule: the saturation rule that fired
    (SAT_NONE, SAT_RANGE, SAT_OWN, SAT_MEANS)."""

    sel: int
    duty: tuple[int, int, int, int]
    shift: tuple[int, int, int, int]
    settled: int
    sat: int
    sat_rule: int = SAT_NONE


def _codes4(value, bits: int, name: str) -> tuple[int, ...]:
    value = tuple(int(v) for v in value)
    if len(value) != N_PHASES or any(not 0 <= v < 1 << bits for v in value):
        raise ValueError(f"{name}: four codes of {bits} bits expected: {value!r}")
    return value


class TrimPP:
    """The per-phase trim: a duty loop a phase and four spacing loops, each a chopped two-point
    search, on four detector slices that share SEL[1:0] and give one comparator bit each. This is
    the cycle-accurate mirror of rtl/kniq_trim.sv; the constants are kniq_pkg's Trim* (its section
    "Per-phase trim" states the algorithm in words). Slice k reads phase k (PA) and phase k+1 (PB,
    PH0 for slice 3):

    - SEL 0: DET[k] = 1 when PHk's high time is longer than half the period (+ the slice's
      offset); SEL 1: the same quantity with the opposite sign (+ the same offset).
    - SEL 2: DET[k] = 1 when the rising spacing PHk -> PHk+1 (plus half the difference of the two
      phases' high times, as an XOR reads it) is longer than a quarter period; SEL 3 its chop.

    Loops: duty loop k on slice k's SEL 0 (search ``da[k]``) and SEL 1 (``db[k]``); spacing loop k
    (k = 0..3, spacing PHk -> PHk+1, the fourth PH270 -> PH0) on slice k's SEL 2 (``sc[k]``) and
    SEL 3 (``se[k]``). A duty search's value is its offset from the middle code; a spacing
    search's value w_k is the code step from phase k to phase k+1.

    The ring. The four steps that the shift codes carry sum to zero round the ring, while the four
    searches' trips need not (each slice's trip has its own residual, and in one chop state the
    chop's offset of every slice adds up). So a spacing slot drives one of two configurations
    (``cfg``): A, spacing 3 takes the remainder and loops 0 to 2 decide; B, spacing 1 takes it and
    loop 3 alone decides (BREAK_A, BREAK_B). The exact loops' steps are running sums from the phase
    after the break, centred together on the middle code, so that every search sees its own step
    and finds its own trip, each in one configuration only. In every other slot and once settled
    the codes are the loops' means (each loop's two searches' mean, rounded half to even:
    ``round_half``) with the ring's closure error (the means' sum E) spread over the four
    spacings: phase k carries sum(m_0 .. m_k-1) - k E / 4, rounded half to even
    (``round_quarter``), which leaves each spacing the least-squares share -E/4 in place of the
    whole -E on one spacing.

    Direction (TrimDutyInvert = TrimShiftInvert = 0): DET = 1 in SEL 0 lowers da (a shorter high
    time), in SEL 1 raises db; DET = 1 in SEL 2 raises sc (phase k+1 earlier: the spacing into it
    shorter), in SEL 3 lowers se.

    Schedule: slots of a wait (TrimWaitRate<r> cycles at RATE r: the slices settle in ns, so at a
    lower rate fewer CKL cycles) and TrimMeasCycles of counting; SEL 0 and 1 alone until every duty
    search's step is TrimShiftStartStep or less, then rounds of SEL 0, 1, 2 and 3 in A, 2 and 3 in
    B. The duty codes follow the registers at once; the shift codes come from the searches'
    registers in two register stages (``pos``, the phases' relative codes asked for, in a slot's
    last two count cycles for the next slot; then ``shift`` and ``clamped``, centred and clipped),
    so that the spread means take a SEL 3 decision two cycles late and a SEL 0 slot after the
    spacing slots waits two cycles more (``mpos`` and ``mclamped`` the same for the means' clip).
    The clip, saturation and settled flags are judged from the registers three cycles after a
    decision (``judge``, ``judge2``, ``judge3``), within the wait; settled rises two cycles into the
    rest (``frz``), when the shift codes hold the means. Once settled the codes are frozen at the
    means and the trim rests in SEL TrimRestSel (state REST). No drift is judged at frozen codes; the trim runs again from the sequencer (clr,
    or en low and high).

    Saturation (sat, the calibration's failure; sticky until clr or en low; the schedule then
    stops in REST, the codes at the means), each counted in decisions in a row up to
    TrimSatDecisions; sat_rule gives the first that fired (the lowest number where two fire in the
    same cycle): 1, a search cut short by its own code range (search_step's hits); 2, a spacing
    state's decisions in one configuration taken on codes that had to be clipped to the shift
    DAC's range (``clip_own[2 cfg + state]``, counted once all four of that state's searches are
    down to one LSB); 3, the
    loops' means needing a shift code outside the range (``clips``, once a round after the
    successive approximation). While a clip stands the trim does not settle.
    """

    IDLE, WAIT, COUNT, REST = range(4)

    def __init__(self, p: RtlParams | None = None, *, wait=None, meas=None, duty_step_init=None,
                 shift_step_init=None, duty_start=None, space_start=None, rate=None):
        self.p = p = load() if p is None else p
        self.duty_bits, self.shift_bits = p.TrimDutyBits, p.TrimShiftBits
        self.duty_mid, self.shift_mid = 1 << (self.duty_bits - 1), 1 << (self.shift_bits - 1)
        if wait is None:
            wait = tuple(p[f"TrimWaitRate{r}"] for r in range(4))
        elif isinstance(wait, int):
            wait = (wait,) * 4
        self.waits = tuple(int(w) for w in wait)
        self.meas = p.TrimMeasCycles if meas is None else meas
        if len(self.waits) != 4 or min(self.waits) < 1 or self.meas < 2:
            raise ValueError("the trim's wait (one a rate) must be one cycle or more and its count "
                             "two or more (the shift codes' two stages start in the count's last two)")
        self.rate = p.RateReset if rate is None else rate
        if self.rate not in (0, 1, 2, 3):
            raise ValueError(f"RATE must be 0 to 3: {self.rate!r}")
        self.dead = p.TrimDeadBand
        self.settle = p.TrimSettleDecisions
        self.satn = p.TrimSatDecisions
        self.shift_start = p.TrimShiftStartStep
        self.rest_sel = p.TrimRestSel
        if self.rest_sel not in (0, 1, 2, 3):
            raise ValueError(f"TrimRestSel must be a SEL state, 0 to 3: {self.rest_sel!r}")
        self.duty_inv, self.shift_inv = p.TrimDutyInvert, p.TrimShiftInvert
        dstep = p.TrimDutyStepInit if duty_step_init is None else duty_step_init
        sstep = p.TrimShiftStepInit if shift_step_init is None else shift_step_init
        if dstep < 1 or sstep < 1:
            raise ValueError("the searches' first steps must be one code or more")
        dstart = _codes4((self.duty_mid,) * 4 if duty_start is None else duty_start,
                         self.duty_bits, "duty_start")
        sstart = _codes4((self.shift_mid,) * 4 if space_start is None else space_start,
                         self.shift_bits, "space_start")
        self.duty_init = tuple(Loop(c - self.duty_mid, dstep, 0, 0, 0) for c in dstart)
        self.shift_init = tuple(Loop(c - self.shift_mid, sstep, 0, 0, 0) for c in sstart)
        self.reset()

    def reset(self):
        self.state, self.sel, self.cyc, self.cfg = self.IDLE, 0, 0, 0
        self.ones = (0,) * N_PHASES
        self.da = self.db = self.duty_init
        self.sc = self.se = self.shift_init
        self.clips = self.spacing_on = self.settled = self.sat = self.sat_rule = self.judge = 0
        self.judge2 = 0
        self.clip_own = (0, 0, 0, 0)
        self.pos = self.mpos = tuple(self._means_pos(dict(da=self.da, db=self.db, sc=self.sc, se=self.se)))
        self.shift, self.clamped = self._centre(self.pos)
        self.mclamped = self._centre(self.mpos)[1]
        self.judge3 = self.frz = 0

    def _registers(self) -> dict:
        return dict(state=self.state, sel=self.sel, cyc=self.cyc, cfg=self.cfg, ones=self.ones,
                    da=self.da, db=self.db, sc=self.sc, se=self.se, clips=self.clips,
                    clip_own=self.clip_own, spacing_on=self.spacing_on, judge=self.judge,
                    judge2=self.judge2, judge3=self.judge3, frz=self.frz, mclamped=self.mclamped, pos=self.pos,
                    mpos=self.mpos,
                    settled=self.settled, sat=self.sat, sat_rule=self.sat_rule,
                    shift=self.shift, clamped=self.clamped)

    @property
    def duty(self) -> tuple[int, ...]:
        """The duty codes driven now (combinational from the registers)."""
        return self._duty(self._registers())

    @property
    def wait(self) -> int:
        """The slot's wait at the trim's RATE, in CKL cycles."""
        return self.waits[self.rate]

    @property
    def slot_cycles(self) -> int:
        """CKL cycles of one slot (a SEL held, its wait and its count) at the trim's RATE."""
        return self.wait + self.meas

    @property
    def round_cycles(self) -> int:
        """CKL cycles of one round once the spacing slots run: SEL 0, 1, 2 and 3 in A, 2 and 3 in
        B, each a slot, and the SEL 0 slot's two extra wait cycles."""
        return 6 * self.slot_cycles + 2

    # ---- a decision and the codes ---------------------------------------------------------

    def _step(self, l: Loop, d: int, lo: int, hi: int) -> Loop:
        return search_step(l, d, lo, hi, self.settle, self.satn)

    def _dir(self, ones: int) -> int:
        """+1 when the window's count is above half by more than the dead band, -1 below, else 0."""
        excess = 2 * ones - self.meas
        if excess > 2 * self.dead:
            return 1
        if excess < -2 * self.dead:
            return -1
        return 0

    @staticmethod
    def _mean(a: Loop, b: Loop) -> int:
        return round_half(a.val + b.val)

    def _centre(self, pos) -> tuple[tuple[int, ...], int]:
        """(shift codes, clamped): the phases' relative codes centred together on the middle code
        (a shift common to the four phases moves no spacing and no high time), each clipped to
        the DAC's range; clamped 1 where one had to be."""
        top = (1 << self.shift_bits) - 1
        c = (max(pos) + min(pos)) >> 1
        raw = [self.shift_mid + x - c for x in pos]
        return tuple(min(max(x, 0), top) for x in raw), int(any(not 0 <= x <= top for x in raw))

    def _spread(self, m) -> list[int]:
        """The phases' relative codes from four spacing means m: phase k carries
        sum(m_0 .. m_k-1) - k E / 4 (E = sum(m), the ring's closure error), rounded."""
        e, pos, run = sum(m), [0], 0
        for k in range(1, N_PHASES):
            run += m[k - 1]
            pos.append(round_quarter(4 * run - k * e))
        return pos

    def _broken(self, v, brk: int) -> list[int]:
        """The phases' relative codes in a spacing slot: the steps v of the three loops other
        than brk, summed from the phase after the break (spacing brk takes the remainder)."""
        pos = [0] * N_PHASES
        run = 0
        for i in range(1, N_PHASES):
            run += v[(brk + i) % N_PHASES]
            pos[(brk + i + 1) % N_PHASES] = run
        return pos

    def _duty(self, r) -> tuple[int, ...]:
        """The duty codes that registers r drive (combinational from the registers): in a duty
        search's own slot its value, else the means."""
        if r["state"] in (self.WAIT, self.COUNT) and not r["settled"] and not r["sat"] and r["sel"] in (0, 1):
            return tuple(self.duty_mid + l.val for l in r["da" if r["sel"] == 0 else "db"])
        return tuple(self.duty_mid + self._mean(a, b) for a, b in zip(r["da"], r["db"]))

    def _means_pos(self, r) -> list[int]:
        """The phases' relative codes of the loops' means in registers r (the spread)."""
        return self._spread([self._mean(a, b) for a, b in zip(r["sc"], r["se"])])

    def _next_slot(self, r) -> tuple[int, int]:
        """(SEL, configuration) of the slot after the one that registers r are in (from its
        decision's parts that do not depend on DET: the steps, so spacing_on)."""
        sel, cfg = r["sel"], r["cfg"]
        if sel == 3:
            return (0, 0) if cfg else (2, 1)
        if sel == 2:
            return 3, cfg
        if sel == 1:
            steps = [l.step for l in r["da"]] + [l.step >> 1 if l.step > 1 else l.step for l in r["db"]]
            on = r["spacing_on"] or all(x <= self.shift_start for x in steps)
            return (2, cfg) if on else (0, cfg)
        return 1, cfg

    def _pos(self, r) -> list[int]:
        """The phases' relative codes that registers r ask of the shift codes' first stage: in
        the last two count cycles of a slot the next slot's, else the present slot's; in a
        spacing search's own slot the broken ring's sums of its state's values, else the spread
        means (the second stage centres and clips them one cycle later)."""
        if r["state"] == self.COUNT and r["cyc"] >= self.meas - 2:
            sel, cfg = self._next_slot(r)
            own = sel in (2, 3)
        else:
            sel, cfg = r["sel"], r["cfg"]
            own = (r["state"] in (self.WAIT, self.COUNT) and not r["settled"] and not r["sat"]
                   and sel in (2, 3))
        if own:
            return self._broken([l.val for l in r["sc" if sel == 2 else "se"]], BREAK_B if cfg else BREAK_A)
        return self._means_pos(r)

    @staticmethod
    def _restart(loops, init) -> tuple[Loop, ...]:
        return tuple(replace(l, step=i.step, dir=0, calm=0, hits=0) for l, i in zip(loops, init))

    # ---- one rising edge --------------------------------------------------------------------

    def slot_wait(self, sel: int, spacing_on: int) -> int:
        """WAIT cycles of a slot of SEL sel: the rate's wait, and two more in a SEL 0 slot after
        a SEL 3 decision (the spread means' shift codes take that decision two cycles late, through
        the codes' two stages)."""
        return self.wait + (2 if sel == 0 and spacing_on else 0)

    def next(self, clr: int, en: int, hold: int, det) -> dict:
        """Next register values at the rising edge, from DET[3:0] (a sequence of four bits)."""
        det = tuple(det)
        if len(det) != N_PHASES or any(b not in (0, 1) for b in det):
            raise ValueError(f"DET must be four bits, one a slice: {det!r}")
        r = self._registers()
        n = dict(r)
        if hold:
            return n
        n["judge"] = 0
        n["judge2"], n["judge3"] = self.judge, self.judge2
        # the shift codes in two stages: the relative codes the registers ask for, then their
        # centring and clip; the means' relative codes and their clip (for the judge) alike
        n["pos"] = tuple(self._pos(r))
        n["shift"], n["clamped"] = self._centre(self.pos)
        n["mpos"] = tuple(self._means_pos(r))
        n["mclamped"] = self._centre(self.mpos)[1]
        if self.state == self.IDLE:
            if en:
                n.update(state=self.WAIT, sel=0, cyc=0)
        elif self.state == self.WAIT:
            if self.cyc >= self.slot_wait(self.sel, self.spacing_on) - 1:
                n.update(state=self.COUNT, cyc=0, ones=(0,) * N_PHASES)
            else:
                n["cyc"] = self.cyc + 1
        elif self.state == self.REST:
            pass                                    # settled or saturated: held until en or clr
        elif self.cyc != self.meas - 1:
            n.update(cyc=self.cyc + 1, ones=tuple(o + b for o, b in zip(self.ones, det)))
        else:
            # the end of a slot: one decision a slice, for the searches of this SEL (the RTL
            # selects each search's next value, made ready for both, by its slice's DET bit)
            raw = tuple(self._dir(o + b) for o, b in zip(self.ones, det))
            dsign = 1 if self.duty_inv else -1      # DET = 1 in SEL 0: high time too long
            ssign = -1 if self.shift_inv else 1     # DET = 1 in SEL 2: phase k+1 too late
            dl, dh = -self.duty_mid, self.duty_mid - 1
            sl, sh = -self.shift_mid, self.shift_mid - 1
            key, sign, lo, hi = {0: ("da", dsign, dl, dh), 1: ("db", -dsign, dl, dh),
                                 2: ("sc", ssign, sl, sh), 3: ("se", -ssign, sl, sh)}[self.sel]
            spacing = self.sel in (2, 3)
            # configuration A: loops 0 to 2 decide; B: loop 3 alone
            n[key] = tuple(self._step(l, sign * d, lo, hi) if not spacing or (k == 3) == bool(self.cfg) else l
                           for k, (l, d) in enumerate(zip(getattr(self, key), raw)))
            if spacing:
                # decisions taken on codes clipped to the DAC's range, once this state's
                # successive approximation is done (during it a step may overshoot and come back)
                own = list(self.clip_own)
                i = 2 * self.cfg + self.sel - 2         # a counter a chop state and configuration
                done = all(l.step == 1 for l in getattr(self, key))
                own[i] = min(own[i] + 1, self.satn) if done and self.clamped else 0
                n["clip_own"] = tuple(own)
            if self.sel == 1 and all(l.step <= self.shift_start for l in n["da"] + n["db"]):
                n["spacing_on"] = 1
            # the round: SEL 0, 1, 2 and 3 in A, 2 and 3 in B (SEL 0 and 1 alone until spacing_on)
            if self.sel == 3:
                nxt, cfg = (0, 0) if self.cfg else (2, 1)
            else:
                nxt, cfg = (self.sel + 1, self.cfg) if self.sel < 2 else (3, self.cfg)
                if nxt == 2 and not n["spacing_on"]:
                    nxt = 0
            n.update(state=self.WAIT, cyc=0, ones=(0,) * N_PHASES, sel=nxt, cfg=cfg,
                     judge=2 if self.sel == 3 and self.cfg else 1)
        if self.frz:
            # settled once the shift codes' two stages hold the means
            n["frz"] = self.frz - 1
            n["settled"] = int(self.frz == 1)
        if self.judge3 and self.state != self.REST and not self.settled and not self.sat:
            # three cycles after a decision, from the registers (the means' clip of the searches
            # after it, through its two stages): clips, saturation, settled
            searches = self.da + self.db + self.sc + self.se
            means_clamped = self.mclamped
            if self.judge3 == 2:
                past = all(l.step == 1 for l in self.sc + self.se)
                n["clips"] = min(self.clips + 1, self.satn) if past and means_clamped else 0
            rules = (any(l.hits == self.satn for l in searches),
                     any(c == self.satn for c in self.clip_own), n["clips"] == self.satn)
            if any(rules):
                n.update(sat=1, sat_rule=1 + rules.index(True), state=self.REST,
                         sel=self.rest_sel, cyc=0, ones=(0,) * N_PHASES)
            elif (all(l.calm == self.settle for l in searches) and n["clips"] == 0
                  and self.clip_own == (0, 0, 0, 0) and not means_clamped):
                n.update(frz=2, state=self.REST, sel=self.rest_sel, cyc=0, ones=(0,) * N_PHASES)
        if not en:
            n.update(state=self.IDLE, sel=0, cyc=0, cfg=0, ones=(0,) * N_PHASES,
                     da=self._restart(self.da, self.duty_init), db=self._restart(self.db, self.duty_init),
                     sc=self._restart(self.sc, self.shift_init), se=self._restart(self.se, self.shift_init),
                     clips=0, clip_own=(0, 0, 0, 0), spacing_on=0, judge=0, judge2=0, judge3=0, frz=0, settled=0, sat=0,
                     sat_rule=0)
        if clr:
            n.update(state=self.IDLE, sel=0, cyc=0, cfg=0, ones=(0,) * N_PHASES,
                     da=self.duty_init, db=self.duty_init, sc=self.shift_init, se=self.shift_init,
                     clips=0, clip_own=(0, 0, 0, 0), spacing_on=0, judge=0, judge2=0, judge3=0, frz=0, settled=0, sat=0,
                     sat_rule=0)
        return n

    def step(self, det, clr: int = 0, en: int = 1, hold: int = 0) -> None:
        """Commit one rising edge."""
        for k, v in self.next(clr, en, hold, det).items():
            setattr(self, k, v)

    def outputs(self) -> TrimOutputs:
        return TrimOutputs(sel=self.sel, duty=self.duty, shift=self.shift, settled=self.settled,
                           sat=self.sat, sat_rule=self.sat_rule)

    # ---- for benches that read the searches -------------------------------------------------

    def mean_codes(self) -> tuple[tuple[int, ...], tuple[int, ...]]:
        """(duty codes, shift codes) of the loops' present means (what REST drives)."""
        r = dict(self._registers(), state=self.REST)
        return self._duty(r), self._centre(self._means_pos(r))[0]

    def resume(self) -> None:
        """Leave the rest and run the schedule again from SEL 0 with every search where it stands
        (values and steps kept, calm counts cleared): the next decisions of each search from the
        frozen state (a bench reads the other end of the final dither so). Not a state of the RTL."""
        if self.sat:
            raise ValueError("a saturated trim does not resume")
        self.settled, self.state, self.sel, self.cyc, self.cfg = 0, self.WAIT, 0, 0, 0
        self.judge = self.judge2 = self.judge3 = 0
        self.ones = (0,) * N_PHASES
        for key in ("da", "db", "sc", "se"):
            setattr(self, key, tuple(replace(l, calm=0) for l in getattr(self, key)))

    def start_codes(self) -> tuple[tuple[int, ...], tuple[int, ...]]:
        """(duty_start, space_start) that start a trim's searches at this one's means: the duty
        codes, and each spacing loop's mean step as an offset-binary code (the middle code a step
        of zero); kniq_trim's DutyStartP and SpaceStartP in this order, PH0 / spacing 0 first."""
        duty = tuple(self.duty_mid + self._mean(a, b) for a, b in zip(self.da, self.db))
        space = tuple(self.shift_mid + self._mean(a, b) for a, b in zip(self.sc, self.se))
        return duty, space


def run_trim(plant, trim: TrimPP | None = None, max_slots: int = 256) -> dict:
    """Run the per-phase trim from its state (reset: the start) against ``plant`` until it
    settles or saturates, for at most max_slots slots.

    plant: an object with ``det(sel, duty, shift) -> four bits`` for one CKL cycle (the codes as
    TrimOutputs gives them). Returns cycles (to settled; None if it saturated or ran out), the
    last outputs, sat, and the slots run."""
    trim = TrimPP() if trim is None else trim
    for cycle in range(max_slots * trim.slot_cycles):
        o = trim.outputs()
        if o.settled or o.sat:
            return dict(cycles=cycle if o.settled else None, outputs=o, sat=o.sat,
                        slots=cycle / trim.slot_cycles)
        trim.step(plant.det(o.sel, o.duty, o.shift))
    o = trim.outputs()
    return dict(cycles=None, outputs=o, sat=o.sat, slots=max_slots)

# ---- kniq_bandsearch ------------------------------------------------------------------------

class BandSearch:
    """Mirror of kniq_bandsearch: two searches, pass 0 on the rising PFD's EARLY and pass 1 on the
    falling PFD's (each a doubling search from the fast end that brackets the crossing, a binary
    search inside the bracket for the largest band still early, one confirming trial), and the
    mean of their two bands rounded up, which aims at the band whose delay at VMID is half a
    period. A trial is early only when its EARLY was 1 in more than half of the window's cycles
    and the line was live: act (FBACT, synchronized) changed from the cycle before in more than
    half of them (the first window cycle compares with the last settle cycle; ``act_prev`` is
    act one cycle before, sampled every cycle). A still line reads late in both passes. A pass's
    result is s = r + 1: 0 beyond the fast end (no band fast enough), 17 beyond the slow end (no
    band slow enough). The result is ceil((s0 + s1) / 2) - 1 within 0 .. 15; fail when
    (s0 + s1) / 2 - 1 lies outside 0 .. 15."""

    IDLE, SETTLE, COUNT = range(3)
    BRACKET, REFINE, CONFIRM = range(3)

    def __init__(self, p: RtlParams, settle=None, window=None, reset_band=None):
        self.bits = p.BandBits
        self.settle = p.BandSettleCycles if settle is None else settle
        self.window = p.BandWindowCycles if window is None else window
        self.reset_band = p.ParkBand if reset_band is None else reset_band
        self.beyond_lo, self.beyond_hi = 0, (1 << self.bits) + 1
        self.reset()

    def reset(self):
        self.state, self.phase, self.cyc, self.ones = self.IDLE, self.BRACKET, 0, 0
        self.toggles, self.act_prev = 0, 0
        self.k = self.j = self.x = 0
        self.pass_, self.s0 = 0, 0
        self.band, self.done, self.fail = self.reset_band, 0, 0

    def mean(self, s0: int, s1: int) -> tuple[int, int]:
        """(band, fail) of two passes' results s0, s1."""
        total = s0 + s1
        band = min(max(((total + 1) >> 1) - 1, 0), (1 << self.bits) - 1)
        return band, int(total < 2 or total > 2 * (1 << self.bits))

    def next(self, start: int, hold: int, early: int, early_n: int | None = None,
             act: int = 0) -> dict:
        """Next register values. early: the rising PFD's EARLY (synchronized), early_n: the
        falling PFD's; None takes early's value (a 50 % input, where the two read alike). act:
        FBACT (synchronized), the line's activity."""
        early_n = early if early_n is None else early_n
        act = int(bool(act))
        all_ones = (1 << self.bits) - 1
        ones_total = self.ones + (early_n if self.pass_ else early)
        toggles_total = self.toggles + int(act != self.act_prev)
        early_major = (2 * ones_total > self.window) and (2 * toggles_total > self.window)
        base = ((1 << self.k) - 1) & all_ones
        x_next = (self.x | (1 << self.j)) & all_ones if early_major else self.x
        n = dict(state=self.state, phase=self.phase, pass_=self.pass_, s0=self.s0, cyc=self.cyc,
                 ones=self.ones, toggles=self.toggles, k=self.k, j=self.j, x=self.x,
                 band=self.band, done=0, fail=self.fail, act_prev=act)
        res = None                       # a pass's result s at its end
        if self.state == self.SETTLE:
            if self.cyc == self.settle - 1:
                n.update(state=self.COUNT, cyc=0, ones=0, toggles=0)
            else:
                n["cyc"] = self.cyc + 1
        elif self.state == self.COUNT:
            if self.cyc == self.window - 1:
                n.update(state=self.SETTLE, cyc=0, ones=0, toggles=0)
                if self.phase == self.BRACKET:
                    if early_major and self.band == all_ones:
                        res = self.beyond_hi
                    elif early_major:
                        n.update(k=self.k + 1, band=((self.band << 1) | 1) & all_ones)
                    elif self.k == 0:
                        n.update(phase=self.CONFIRM, band=0)
                    else:
                        n.update(phase=self.REFINE, j=self.k - 1, x=0,
                                 band=(base + (1 << (self.k - 1))) & all_ones)
                elif self.phase == self.REFINE:
                    n["x"] = x_next
                    if self.j == 0:
                        n.update(phase=self.CONFIRM, band=(base + x_next) & all_ones)
                    else:
                        n.update(j=self.j - 1,
                                 band=(base + (x_next | (1 << (self.j - 1)))) & all_ones)
                else:
                    if self.band == 0 and not early_major:
                        res = self.beyond_lo
                    elif self.band == all_ones and early_major:
                        res = self.beyond_hi
                    else:
                        res = self.band + 1
            else:
                n.update(cyc=self.cyc + 1, ones=ones_total, toggles=toggles_total)
        if res is not None:
            if not self.pass_:
                n.update(pass_=1, s0=res, state=self.SETTLE, phase=self.BRACKET, k=0, j=0, x=0,
                         band=1)
            else:
                band, fail = self.mean(self.s0, res)
                n.update(state=self.IDLE, band=band, done=1, fail=fail)
        if start:
            n.update(state=self.SETTLE, phase=self.BRACKET, pass_=0, s0=0, cyc=0, ones=0,
                     toggles=0, k=0, j=0, x=0, band=1, done=0, fail=0)
        if hold:
            n.update(state=self.state, phase=self.phase, pass_=self.pass_, s0=self.s0,
                     cyc=self.cyc, ones=self.ones, toggles=self.toggles, k=self.k, j=self.j,
                     x=self.x, band=self.band, done=0, fail=self.fail)
        return n

    @property
    def busy(self) -> int:
        return int(self.state != self.IDLE)


# ---- kniq_lockdet ---------------------------------------------------------------------------

class LockDet:
    """Mirror of kniq_lockdet (lock after quiet windows of EARLY counts; loss of lock)."""

    def __init__(self, p: RtlParams, window=None, quiet=None):
        self.window = p.LockWindowCycles if window is None else window
        self.dead = p.LockDeadBand
        self.quiet_n = p.LockQuietWindows if quiet is None else quiet
        self.timeout_n = p.LockTimeoutWindows
        self.lol_dead = p.LolDeadBand
        self.lol_n = p.LolWindows
        self.reset()

    def reset(self):
        self.cyc = self.ones = self.prev = self.have_prev = 0
        self.quiet = self.win = self.off = 0
        self.lock = self.lost = self.timeout = 0

    def next(self, en: int, hold: int, early: int) -> dict:
        ones_total = self.ones + early
        diff = abs(ones_total - self.prev)
        n = dict(cyc=self.cyc, ones=self.ones, prev=self.prev, have_prev=self.have_prev,
                 quiet=self.quiet, win=self.win, off=self.off, lock=self.lock, lost=0,
                 timeout=0)
        if self.cyc == self.window - 1:
            n.update(cyc=0, ones=0)
            if not self.lock:
                quiet_now = self.have_prev and diff <= self.dead
                n["quiet"] = self.quiet + 1 if quiet_now else 0
                n.update(prev=ones_total, have_prev=1)
                if quiet_now and self.quiet == self.quiet_n - 1:
                    n.update(lock=1, off=0)
                elif self.win == self.timeout_n - 1:
                    n.update(timeout=1, win=0)
                else:
                    n["win"] = self.win + 1
            else:
                if diff > self.lol_dead:
                    if self.off == self.lol_n - 1:
                        n.update(lost=1, lock=0, off=0, quiet=0, win=0, have_prev=0)
                    else:
                        n["off"] = self.off + 1
                else:
                    n["off"] = 0
        else:
            n.update(cyc=self.cyc + 1, ones=ones_total)
        if not en:
            n.update(cyc=0, ones=0, prev=0, have_prev=0, quiet=0, win=0, off=0, lock=0,
                     lost=0, timeout=0)
        if hold:
            n.update(cyc=self.cyc, ones=self.ones, prev=self.prev, have_prev=self.have_prev,
                     quiet=self.quiet, win=self.win, off=self.off, lock=self.lock, lost=0,
                     timeout=0)
        return n


# ---- kniq_seq -------------------------------------------------------------------------------

class Seq:
    """Mirror of kniq_seq (the start-up sequencer)."""

    def __init__(self, p: RtlParams, bias_wait=None, skip_search=False):
        self.bias_wait = p.BiasWaitCycles if bias_wait is None else bias_wait
        self.skip = bool(skip_search)
        self.retries = p.CalRetries
        self.reset()

    def reset(self):
        self.state, self.cyc, self.start, self.clr, self.lol = SEQ_IDLE, 0, 0, 0, 0
        self.tries = 0

    def next(self, run, restart, hold, search_done, search_fail, lock, lost, timeout, settled,
             sat) -> dict:
        s = self.state
        n = dict(state=s, cyc=self.cyc, start=0, clr=0, lol=0, tries=self.tries)
        if s == SEQ_IDLE:
            if run:
                n.update(state=SEQ_BIAS, cyc=0, tries=0)
        elif s == SEQ_BIAS:
            if self.cyc == self.bias_wait - 1:
                n.update(cyc=0, clr=1)
                if self.skip:
                    n["state"] = SEQ_LOCK
                else:
                    n.update(state=SEQ_SEARCH, start=1)
            else:
                n["cyc"] = self.cyc + 1
        elif s == SEQ_SEARCH:
            if search_done:
                n["state"] = SEQ_LOCK
        elif s == SEQ_LOCK:
            if lock:
                n["state"] = SEQ_CORR
            elif timeout:
                n["state"] = SEQ_PARK
        elif s == SEQ_CORR:
            if lost:
                n.update(state=SEQ_SEARCH, start=1, clr=1, lol=1)
            elif sat and self.tries == self.retries:
                n["state"] = SEQ_PARK
            elif sat:
                n.update(state=SEQ_SEARCH, start=1, clr=1, tries=self.tries + 1)
            elif settled:
                n.update(state=SEQ_DONE, tries=0)
        elif s == SEQ_DONE:
            if sat:
                n["state"] = SEQ_PARK
            elif lost:
                n.update(state=SEQ_SEARCH, start=1, clr=1, lol=1)
        if restart and s != SEQ_IDLE:
            n.update(state=SEQ_BIAS, cyc=0, start=0, clr=1, lol=0, tries=0)
        if not run:
            n.update(state=SEQ_IDLE, cyc=0, start=0, clr=0, lol=0)
        if hold:
            n.update(state=s, cyc=self.cyc, start=0, clr=0, lol=0, tries=self.tries)
        return n

    # EN high in every state (kniq_seq's en_o): CKL runs only while the bias is on.
    en = property(lambda self: 1)
    preset = property(lambda self: int(self.state in (SEQ_IDLE, SEQ_BIAS, SEQ_SEARCH, SEQ_PARK)))
    lockdet_en = property(lambda self: int(self.state in (SEQ_LOCK, SEQ_CORR, SEQ_DONE)))
    trim_en = property(lambda self: int(self.state in (SEQ_CORR, SEQ_DONE)))
    park = property(lambda self: int(self.state == SEQ_PARK))
    done = property(lambda self: int(self.state == SEQ_DONE))
    cal_fail = property(lambda self: int(self.state == SEQ_PARK))


# ---- kniq_regs ------------------------------------------------------------------------------

class Regs:
    """Mirror of kniq_regs (register port, modes, the fixed pump-current table's look-up, the
    bypass codes with the duty codes' two-byte commit, TRIM_STATUS's saturation record).

    The table is kniq_pkg's IcpTable (``p.icp_table``), fixed in the RTL: TBL_DATA reads the entry
    at TBL_IDX and a write to it is refused (err), as at every read-only address."""

    def __init__(self, p: RtlParams):
        self.p = p
        self.duty_bits, self.shift_bits = p.TrimDutyBits, p.TrimShiftBits
        self.reset()

    def reset(self):
        p = self.p
        self.mode, self.run, self.rate = p.ModeNormal, 1, p.RateReset
        self.lol = self.err = self.restart = 0
        self.tsat = self.trule = 0
        self.byp_band, self.byp_icp, self.byp_sel = p.ParkBand, p.ParkIcp, 0
        mid_du, mid_sh = 1 << (self.duty_bits - 1), 1 << (self.shift_bits - 1)
        self.byp_du = (mid_du,) * 4
        self.du_lo = (mid_du & 0xFF,) * 4
        self.byp_sh = (mid_sh,) * 4
        self.tbl_idx = 0

    def entry(self, idx: int) -> int:
        """The table entry at index {rate, band}."""
        return self.p.icp_table[idx >> self.p.BandBits][idx & ((1 << self.p.BandBits) - 1)]

    def icp(self, band: int) -> int:
        return self.entry((self.rate << self.p.BandBits) | band)

    @staticmethod
    def _fits(v: int, n: int) -> bool:
        return (v >> n) == 0

    def block(self, addr: int) -> tuple[str, int, int] | None:
        """(name, k, high byte) of an address inside a code block (BYP_DU, BYP_SH, DU, SH)."""
        p = self.p
        if p.AddrBypDu <= addr < p.AddrBypDu + 8:
            return "byp_du", (addr - p.AddrBypDu) >> 1, (addr - p.AddrBypDu) & 1
        if p.AddrBypSh <= addr < p.AddrBypSh + 4:
            return "byp_sh", addr - p.AddrBypSh, 0
        if p.AddrDu <= addr < p.AddrDu + 8:
            return "du", (addr - p.AddrDu) >> 1, (addr - p.AddrDu) & 1
        if p.AddrSh <= addr < p.AddrSh + 4:
            return "sh", addr - p.AddrSh, 0
        return None

    def next(self, write, lol_set: int, sat: int = 0, sat_rule: int = 0) -> dict:
        p = self.p
        n = dict(mode=self.mode, run=self.run, rate=self.rate, lol=self.lol | lol_set,
                 err=self.err, restart=0, tsat=self.tsat | sat,
                 trule=sat_rule if sat else self.trule, byp_band=self.byp_band,
                 byp_icp=self.byp_icp, byp_sel=self.byp_sel, byp_du=self.byp_du,
                 du_lo=self.du_lo, byp_sh=self.byp_sh, tbl_idx=self.tbl_idx)
        if write is not None:
            addr, data = write
            data &= (1 << p.RegDataBits) - 1
            ok = True
            blk = self.block(addr)
            if blk is not None and blk[0] == "byp_du":
                _, k, hi = blk
                if not hi:
                    n["du_lo"] = self.du_lo[:k] + (data,) + self.du_lo[k + 1:]
                else:
                    ok = self._fits(data, self.duty_bits - 8)
                    if ok:
                        code = data << 8 | self.du_lo[k]
                        n["byp_du"] = self.byp_du[:k] + (code,) + self.byp_du[k + 1:]
            elif blk is not None and blk[0] == "byp_sh":
                k = blk[1]
                ok = self._fits(data, self.shift_bits)
                if ok:
                    n["byp_sh"] = self.byp_sh[:k] + (data,) + self.byp_sh[k + 1:]
            elif blk is not None:
                ok = False                       # DU and SH at the outputs: read-only
            elif addr == p.AddrCtrl:
                ok = self._fits(data, 3) and (data & 3) != 3
                if ok:
                    n.update(mode=data & 3, run=data >> 2 & 1)
            elif addr == p.AddrRate:
                ok = self._fits(data, p.RateBits)
                if ok:
                    n["rate"] = data
            elif addr == p.AddrClear:
                ok = self._fits(data, 4)
                if ok:
                    if data & 1:
                        n["err"] = 0
                    if data & 2:
                        n["lol"] = lol_set
                    n["restart"] = data >> 2 & 1
                    if data & 8:
                        n.update(tsat=sat, trule=sat_rule if sat else 0)
            elif addr == p.AddrBypBand:
                ok = self._fits(data, p.BandBits)
                if ok:
                    n["byp_band"] = data
            elif addr == p.AddrBypIcp:
                ok = self._fits(data, p.IcpBits)
                if ok:
                    n["byp_icp"] = data
            elif addr == p.AddrBypSel:
                ok = self._fits(data, 2)
                if ok:
                    n["byp_sel"] = data
            elif addr == p.AddrTblIdx:
                ok = self._fits(data, p.RateBits + p.BandBits)
                if ok:
                    n["tbl_idx"] = data
            else:
                # read-only (TBL_DATA too: the table is fixed) or unmapped
                ok = False
            if not ok:
                n["err"] = 1
        return n


# ---- kniq_ctrl ------------------------------------------------------------------------------

class KniqCtrl:
    """Mirror of kniq_ctrl: the blocks above (the per-phase trim is TrimPP), the EARLY, EARLY_N
    and FBACT synchronizers, the output stage and the registered read port.

    The keyword arguments are kniq_ctrl's parameters (None: kniq_pkg's value, or the trim's own
    default); the trim's are passed to TrimPP."""

    def __init__(self, p: RtlParams | None = None, *, bias_wait=None, band_settle=None,
                 band_window=None, lock_window=None, lock_quiet=None, trim_wait=None,
                 trim_meas=None, duty_step_init=None, shift_step_init=None, duty_start=None,
                 space_start=None, skip_search=False, start_band=None):
        self.p = p = load() if p is None else p
        start_band = p.ParkBand if start_band is None else start_band
        self.duty_bits, self.shift_bits = p.TrimDutyBits, p.TrimShiftBits
        self.duty_mid, self.shift_mid = 1 << (self.duty_bits - 1), 1 << (self.shift_bits - 1)
        self.regs = Regs(p)
        self.seq = Seq(p, bias_wait, skip_search)
        self.bs = BandSearch(p, band_settle, band_window, start_band)
        self.ld = LockDet(p, lock_window, lock_quiet)
        trim_args = dict(wait=trim_wait, meas=trim_meas, duty_step_init=duty_step_init,
                         shift_step_init=shift_step_init, duty_start=duty_start,
                         space_start=space_start)
        self.trim = TrimPP(p, **{k: v for k, v in trim_args.items() if v is not None})
        self.cycle = 0
        self.reset()

    def reset(self):
        """Every register to its reset value (rst_ni low)."""
        p = self.p
        for block in (self.regs, self.seq, self.bs, self.ld, self.trim):
            block.reset()
        self.sync = [0] * p.EarlySyncStages
        self.sync_n = [0] * p.EarlySyncStages
        self.sync_a = [0] * p.EarlySyncStages
        self.out = dict(band=p.ParkBand, icp=p.ParkIcp, preset=1, en=1, sel=0,
                        duty=(self.duty_mid,) * 4, shift=(self.shift_mid,) * 4)
        self.rdata = 0
        self.cycle = 0

    def outputs(self) -> Outputs:
        o = self.out
        return Outputs(band=o["band"], icp=o["icp"], preset=o["preset"], en=o["en"],
                       sel=o["sel"], duty=tuple(o["duty"]), shift=tuple(o["shift"]),
                       lock=self.ld.lock, lol=self.regs.lol, cal_fail=self.seq.cal_fail,
                       done=self.seq.done, duty_bits=self.duty_bits, shift_bits=self.shift_bits)

    @property
    def state(self) -> int:
        return self.seq.state

    def read(self, addr: int, det=(0, 0, 0, 0)) -> int:
        """The read mux at reg_addr_i = addr with DET[3:0] = det: what reg_rdata_o holds after
        the next rising edge (present registers; kniq_regs registers its read data)."""
        p, r, o = self.p, self.regs, self.out
        blk = r.block(addr)
        if blk is not None:
            name, k, hi = blk
            code = {"byp_du": r.byp_du, "byp_sh": r.byp_sh, "du": o["duty"],
                    "sh": o["shift"]}[name][k]
            if name in ("byp_du", "du"):
                return code >> 8 if hi else code & 0xFF
            return code
        t = self.trim.outputs()
        table = {
            p.AddrCtrl: r.run << 2 | r.mode,
            p.AddrRate: r.rate,
            p.AddrStatus: (self.bs.fail << 5 | r.err << 4 | self.seq.cal_fail << 3
                           | self.seq.done << 2 | r.lol << 1 | self.ld.lock),
            p.AddrBypBand: r.byp_band,
            p.AddrBypIcp: r.byp_icp,
            p.AddrBypSel: r.byp_sel,
            p.AddrBand: o["band"],
            p.AddrIcp: o["icp"],
            p.AddrTblIdx: r.tbl_idx,
            p.AddrTblData: r.entry(r.tbl_idx),
            p.AddrState: self.seq.state,
            p.AddrTrimStatus: r.trule << 2 | r.tsat << 1 | t.settled,
            p.AddrDet: sum(int(b) << k for k, b in enumerate(det)),
            p.AddrSel: o["sel"],
        }
        return table.get(addr, 0)

    def step(self, early: int, det, write: tuple[int, int] | None = None, *,
             early_n: int | None = None, addr: int | None = None, fbact: int = 0) -> None:
        """One rising edge of CKL with early_i, det_i (DET[0..3], four bits), early_n_i, fbact_i
        and a register write (addr, data) as given. early_n None: early_n_i = early_i (a 50 %
        input, where the two PFDs' EARLY agree). fbact: fbact_i (default 0, an input held low: a
        line that passes no clock, which the band search reads as late). addr: reg_addr_i while
        no write is made (None: 0, the d_cosim wrapper's tie-off); with a write its address is on
        the port."""
        p, r = self.p, self.regs
        early = int(bool(early))
        det = tuple(int(bool(b)) for b in det)
        if len(det) != 4:
            raise ValueError(f"DET must be four bits, one a slice: {det!r}")
        early_n = early if early_n is None else int(bool(early_n))
        fbact = int(bool(fbact))
        port_addr = write[0] if write is not None else (0 if addr is None else addr)
        early_s, early_n_s, act_s = self.sync[-1], self.sync_n[-1], self.sync_a[-1]
        hold = int(r.mode == p.ModeHold)
        bypass = int(r.mode == p.ModeBypass)
        seq, bs, ld, trim = self.seq, self.bs, self.ld, self.trim
        t = trim.outputs()

        n_seq = seq.next(run=int(r.run and not bypass), restart=r.restart, hold=hold,
                         search_done=bs.done, search_fail=bs.fail, lock=ld.lock, lost=ld.lost,
                         timeout=ld.timeout, settled=t.settled, sat=t.sat)
        n_bs = bs.next(start=seq.start, hold=hold, early=early_s, early_n=early_n_s, act=act_s)
        n_ld = ld.next(en=seq.lockdet_en, hold=hold, early=early_s)
        n_regs = r.next(write, lol_set=seq.lol, sat=t.sat, sat_rule=t.sat_rule)
        rdata = self.read(port_addr, det)

        # Output stage.
        if hold:
            n_out = dict(self.out)
        elif bypass:
            n_out = dict(band=r.byp_band, icp=r.byp_icp, preset=0, en=1, sel=r.byp_sel,
                         duty=tuple(r.byp_du), shift=tuple(r.byp_sh))
        elif seq.park:
            n_out = dict(band=p.ParkBand, icp=p.ParkIcp, preset=1, en=1, sel=p.TrimRestSel,
                         duty=(self.duty_mid,) * 4, shift=(self.shift_mid,) * 4)
        else:
            n_out = dict(band=bs.band, icp=r.icp(bs.band), preset=seq.preset, en=seq.en,
                         sel=t.sel, duty=tuple(t.duty), shift=tuple(t.shift))

        # Commit every register at once (the trim's through its own step, at the RATE register's
        # present value: kniq_trim's rate_i).
        trim.rate = r.rate
        trim.step(det, clr=seq.clr, en=seq.trim_en, hold=hold)
        self.sync = [early] + self.sync[:-1]
        self.sync_n = [early_n] + self.sync_n[:-1]
        self.sync_a = [fbact] + self.sync_a[:-1]
        for block, n in ((seq, n_seq), (bs, n_bs), (ld, n_ld), (r, n_regs)):
            for k, v in n.items():
                setattr(block, k, v)
        self.out = n_out
        self.rdata = rdata
        self.cycle += 1


def plant_cycle(plant, o: Outputs) -> tuple[int, tuple[int, int, int, int], int, int]:
    """One logic cycle of the plant with the outputs o. Returns (early, det4, early_n, fbact):
    the rising PFD's EARLY, DET[0..3], the falling PFD's EARLY and FBACT, the line's activity
    (the plant's attributes early_n and fbact after the cycle)."""
    early, det = plant.ckl_cycle(o.band, o.icp, o.preset, o.en, o.sel, o.duty, o.shift)
    det = tuple(det)
    if len(det) != 4:
        raise ValueError(f"the plant gave {det!r}, not four DET bits")
    return early, det, plant.early_n, plant.fbact


def cold_start(plant, max_cycles: int = 4000, ctrl: KniqCtrl | None = None,
               rate: int | None = None) -> dict:
    """Run the logic's mirror from reset release around ``plant`` (an object with
    ``ckl_cycle(band, icp, preset, en, sel, duty, shift) -> (early, det4)`` and the attributes
    ``early_n``, the falling PFD's EARLY, and ``fbact``, FBACT, of the last cycle) until done or
    cal_fail.

    rate: written to the RATE register at the first edge (None: the reset value).
    Returns cycles to done (None if not reached), the final outputs, and the final state."""
    ctrl = KniqCtrl() if ctrl is None else ctrl
    p = ctrl.p
    done_at = None
    for cycle in range(max_cycles):
        o = ctrl.outputs()
        if o.done:
            done_at = cycle
            break
        if o.cal_fail:
            break
        early, det, early_n, fbact = plant_cycle(plant, o)
        write = (p.AddrRate, rate) if (cycle == 0 and rate is not None) else None
        ctrl.step(early, det, write, early_n=early_n, fbact=fbact)
    return dict(cycles=done_at, outputs=ctrl.outputs(), state=SEQ_NAMES[ctrl.state])
