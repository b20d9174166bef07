#!/usr/bin/env python3
"""Bench bsearch: the band search at 4 GHz with a 40 % and a 60 % input, on transistors.

Run by the sign-off command as a command bench (one run a corner), or by `make sim
BENCH=bsearch`, which gives it the same variables. For each input duty of DUTIES, both duties side
by side:

1. The trials (transistors). kniq_ana as it ships (benches/bsearch.sp), EN and PRESET high from
   power-up (the pumps' preset holds VCTRL at VMID, as through the search), the input at 4 GHz
   through 50 ohm a side with 20 ps edges (one PWL source a side, input_pwl), every code input
   from a kit INVx1, 8 fF on each phase, CKL, EARLY, EARLY_N, FBACT and DET0..DET3 into kit BUFx2
   inputs. A trial deck holds up to DECK_BANDS bands, its band code stepping through them in
   time: the bias starts up for BOOT_S with the deck's first band; each band is then read for
   READ_S (READ_CKL = 2 CKL cycles, 16 input cycles) after a settle of SETTLE_S from its change
   (the band switches move the line's delay at once, VCTRL stays held; the search's own trial
   waits BandSettleCycles = 3 CKL cycles, then counts over BandWindowCycles = 8). In a band's read
   (measure_trials): EARLY, EARLY_N and FBACT at CKL's rising edges (the logic's samples: their
   sequences), FBACT's changes, both EARLYs just before each REF rising edge (every decision the
   PFD makes); the rising edges of REF, FB, FB_N, T2P (the line's cell 2 output), PH90, PH270 and
   CKL; REF's mean high time; VCTRL and VMID. A band passes the clock when FB and FB_N each rise
   once for every REF rising edge of the read (one less at most, for an edge at the read's ends);
   it is live when its FBACT samples, read in turn, change at more than half of them (the
   search's activity test). The bands measured are those the search can visit, in rounds
   (Bench.search): round 1 the bracket bands BRACKET (1, 3, 7, 15), in that order in one deck;
   round 2 the bands that either pass's refine and confirm can reach on those readings
   (speculate: for each pass the first bracket band 2^(k+1) - 1 that reads late under the
   shipped rule, Reading.reads_early, gives the bands 2^k .. 2^(k+1) - 2, or band 0 where band 1
   is late), in decks side by side (split_decks). The speculation only sets what is measured
   ahead: the shipped search (2.) decides, and where it shows a band that has no reading it
   stops with a need, that band is measured in a round of its own and the search runs again, up
   to MAX_ROUNDS rounds a duty (more fails the bench). The decks run side by side through the
   bench's pool (model/kniq/pool.py: KNIQ_JOBS, or DEFAULT_JOBS where it is not set).
2. The shipped search on those readings (RTL). benches/bsearch_tb.sv compiled with Icarus from
   rtl/kniq_pkg.sv and rtl/kniq_bandsearch.sv as they are, with kniq_pkg's parameters; each CKL
   cycle it drives early_i, early_n_i and act_i from the CKL samples of the band that band_o
   shows (the table file of write_table, one row a band and sample, rows of x for a band not
   measured, which the Measured mask leaves out), until done_o or a need. A band in which CKL
   does not run would stop the logic's clock: where the search reaches one it stalls there for
   good, PRESET high (stop_mask, StopMask). CKL comes from the line's receiver, ahead of every
   banded cell, so that none is expected; the bench prints a note where one is found, and then
   runs the search again with the logic clocked in every band and the inputs holding their last
   values where CKL stands still (the "clocked" search), for the band of the loop below. It gives
   the returned band and fail_o, or the band of the stall, and the band of every trial.
3. The loop from PRESET's release in the returned band (the clocked search's band where the
   search stalls; transistors, the logic in d_cosim): benches/loop.py's deck and image (run_loop:
   the short schedule, SkipSearch = 1 and StartBand = that band, the pump code the logic's table
   entry, the sequencer's bias wait BIAS_WAIT_CYCLES, which releases PRESET near 10 ns), at the
   same duty, with no phase step, to LOOP_STOP_S. Over the last LOCK_WINDOW_CYCLES input cycles
   (measure_lock): the line's delay error against half a period, each cycle the mean of the rising
   PFD's error (FB rising - REF rising) and the falling PFD's (FB_N rising - REF_N rising); at a
   duty d other than 1/2 each of these alone is (d - 1/2) T off by design, their mean is 0 at
   lock. Its drift over the window (the last quarter's mean less the first quarter's) shows a
   loop still settling there.

Figures, each duty's with the suffix _d40 or _d60:
    band_dNN, stalled_dNN            the band the search returns, or where it stalls (stalled 1)
    fail_dNN, trials_dNN             fail_o (not printed where it stalls), the trials begun
    band_clocked_dNN, fail_clocked_dNN   the clocked search's band and fail_o (the same as the
                                     search's where it does not stall)
    rounds_dNN, bands_measured_dNN   the rounds of trial decks and the bands they read
    dead_bands_dNN                   bands of those measured that do not pass the clock (FB or
                                     FB_N standing still, or fewer rising edges than REF)
    still_bands_dNN                  bands of those measured that are not live (FBACT still)
    no_clock_bands_dNN               bands of those measured in which CKL does not run
    loop_error_dNN_ps, loop_wander_dNN_ps   the loop's largest |line delay error| over the last
                                     20 input cycles and its max - min (band_clocked_dNN)
    rising_error_dNN_ps, falling_error_dNN_ps   each PFD's mean error over them
    loop_drift_dNN_ps                the line delay error's drift over them
    fb_rises_dNN                     FB's rising edges over those 20 input cycles (20 when it runs)
    vctrl_end_dNN_v, vctrl_in_window_dNN   VCTRL at the end of the run and whether it lies within
                                     the pump's control-voltage window (WINDOW_V)
    released_dNN                     whether the logic released PRESET in the loop run (0: the line
                                     gave no REF in that band)
    loop_band_dNN, loop_icp_dNN, t_release_dNN_ns   the logic's band and pump code in the loop
                                     run and PRESET's release (where released)
    lock_error_dNN_ps, lock_wander_dNN_ps   the IP's: the loop's figures, or NO_LOCK_PS where
                                     the search stalls (PRESET is never released)
    bNN_dNN_pass, bNN_dNN_live, bNN_dNN_fbact_changes, bNN_dNN_ref_high_ps, bNN_dNN_early,
    bNN_dNN_early_n                  per band measured: passes the clock (1) or not (0), live (1)
                                     or not, FBACT's changes in the read, REF's mean high time (0
                                     where REF has no whole high pulse in the read), and the share
                                     of REF decisions with EARLY (EARLY_N) 1 (nan where REF stands
                                     still)
and over both duties:
    lock_error_ps, lock_wander_ps    the worse of the two duties (the rows' figures)
    cpu_s                            the CPU time of the bench's ngspice and Icarus runs (the
                                     loop runs' from their logs' analysis time, attempts that
                                     stopped at a longer time step included)

A loop whose line delay error cannot be measured over the window (FB or FB_N missing an edge: a
line that does not pass the clock), or that the logic never releases because the line gives no
REF in its band (never_released), prints NO_LOCK_PS for its error and wander, which misses any
lock row; fb_rises and released say why. A simulation that fails, stops short, or gives a waveform
that cannot be read, or a search that still needs a band after MAX_ROUNDS rounds, makes the bench
exit non-zero after printing what it could measure.

`python3 benches/bsearch.py --trial DUTY B,B,... [--tmax PS] [--name NAME] [--settle NS] [--read
CKL] [--pulse]`, with the sign-off command's variables set, runs one trial deck of those bands in
that order and prints its readings (for checking a reading at another time step, timing, input
source or after another band; no row reads it).
"""

import dataclasses
import os
import pathlib
import re
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from kniq.measure import LOCK_WINDOW_CYCLES, MeasureError, edges, read_wrdata  # noqa: E402
from kniq.pool import JOBS_VARIABLE, Pool, PoolError, jobs_from_env, machine_has_room  # noqa: E402

DECK = ROOT / "benches" / "bsearch.sp"
TESTBENCH = ROOT / "benches" / "bsearch_tb.sv"
RTL = (ROOT / "rtl" / "kniq_pkg.sv", ROOT / "rtl" / "kniq_bandsearch.sv")
PARENTS = ("kniq_line.sp", "kniq_ana.sp")
F_IN = 4e9
PERIOD = 1 / F_IN
DUTIES = (0.40, 0.60)
BANDS = tuple(range(16))
BRACKET = (1, 3, 7, 15)   # the search's bracket trials, 2^(k+1) - 1: round 1 of every duty
DECK_BANDS = 4            # the most bands in one trial deck
MAX_ROUNDS = 6            # rounds of trial decks a duty (round 1 the bracket); more fails the bench
RATE = 3                  # the pump table's rate field at 4 GHz (3.5 to 4.0 GHz)
# Trial timing (s). The bias and VCTRL start up with the deck's first band: in the decks' first
# runs at tt VCTRL came within 4 mV of VMID by 4 ns (REF running from 2.4 ns), held there from
# 5 ns. The read is 2 CKL cycles against the search's window of 8, after a settle of 2 ns from
# the band's change: at a held VCTRL a band's EARLY, EARLY_N and FBACT sequences are steady, and
# FBACT's alternation repeats with any even number of samples (the testbench reads the band's
# samples in turn). At tt, 40 %, bands 3, 5, 6, 7 in one deck: a settle of 3 ns and a read of 4
# CKL cycles with the pulse sources, against this timing with the PWL sources, gave the same
# pass and live verdicts, the same EARLY and EARLY_N at every CKL sample (1 and 0 throughout)
# and at every REF decision, FBACT alternating in bands 3 and 5 and still in 6 and 7 (held at 0
# in the one deck, 1 in the other: the level at which the ripple stopped), REF's high times and
# VCTRL alike to 0.1 ps and 0.1 mV; 452 s of CPU against 774 s.
BOOT_S = 6e-9
SETTLE_S = 2e-9
CKL_PERIOD = 8 * PERIOD
READ_CKL = 2              # CKL samples a band: the logic's sequence, the table's rows a band
READ_S = READ_CKL * CKL_PERIOD
CODE_EDGE_S = 20e-12      # the band code's steps at the sources (each bit through a kit INVx1)
INPUT_EDGE_S = 25e-12     # the input's ramps (20 ps 10 to 90 %), as the deck's tramp10
# The trials' largest time step by process corner (s). The decisions read here are edge counts
# and sampled levels, not charge figures: bench loop's 2 ps (tt, ss) and 1.5 ps (ff) are sized for
# the pumps' net charge a cycle. At tt 4 ps stopped with "Timestep too small" at the input's first
# edges; 3 ps ran (83 steps an input cycle), and bands 4 and 8 at 40 %, read again at 2 ps, gave
# the same readings (design note "Band search: trials in which the line passes no clock"). At ff,
# with the pulse sources, 3 ps stopped at the input's first edges and 2 ps at 15.6 ns (an input
# falling edge) in every deck; with the input as PWL sources the same (a deck of bands 6, 10, 11
# and 15 at 40 %: 3 ps at 1.51 ns, node ckp; 2 ps at 15.6 ns, in the rising PFD): ff stays at
# 1.5 ps. At tt one deck of four (60 %, bands 0..3, pulse sources) stopped at 3 ps (4.1 ns) and
# at 2 ps (15.6 ns), and 2 ps is left out of the retries. After a time step too small a deck runs
# again at each shorter step of TMAX_RETRY_S.
TMAX_S = {"tt": 3e-12, "ss": 3e-12, "ff": 1.5e-12}
TMAX_RETRY_S = (1.5e-12, 1e-12)
# The closed loop: benches/loop.py's deck to LOOP_STOP_S, no phase step (step 0 at LOOP_STEP_S,
# an input rising edge near the end, where run_loop's deck wants its t_step). PRESET is released
# near 10 ns (BIAS_WAIT_CYCLES), so that the lock window, the last 20 input cycles, begins some
# 14 ns (4 to 7 of the loop's time constants, 2 to 3.4 ns in benches/model.py) after it.
LOOP_STOP_S = 30e-9
LOOP_STEP_S = 29e-9
# The loop's largest time step by process corner (s); a corner not named would take run_loop's
# (bench loop's). With a 40 % and a 60 % input bench loop's 2 ps at tt and ss stopped with
# "Timestep too small" at 15.6 and 15.65 ns (an input falling edge) in every run of this bench,
# tt with the pulse sources and with the PWL ones, each after some 330 to 380 s of CPU: the loop
# starts at 1.5 ps, as bench loop does at ff.
LOOP_TMAX_S = {"tt": 1.5e-12, "ss": 1.5e-12, "ff": 1.5e-12}
NO_LOCK_PS = 1000.0
# The pump's control-voltage window at each corner (bench djit's table, from the pump bench)
WINDOW_V = {"tt": (0.123, 0.517), "ss": (0.144, 0.469), "ff": (0.121, 0.553)}
# wrdata columns of the trial deck, in order
COLUMNS = ("ref", "fb", "ref_n", "fb_n", "t2p", "ph90", "ph270", "ckl", "early", "early_n", "fbact", "vctrl",
           "vmid", "band")
# The logic's inputs in the table, bit 0 first (early_i, early_n_i, act_i): one more per-band
# input is one more name here (and its port in benches/bsearch_tb.sv's `inputs`)
TABLE_COLUMNS = ("early", "early_n", "fbact")
CODE_TOLERANCE = 0.05
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters|"
                        r"[Uu]nknown subckt|[Cc]ould not find", re.M)


class BenchError(RuntimeError):
    """A run or a measurement that voids a figure."""


def fail(message):
    print(f"bsearch bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff or make sim")
    return value


def duty_tag(duty):
    """'d40' for 0.40: the figures' suffix of a duty."""
    pct = round(duty * 100)
    if abs(duty * 100 - pct) > 1e-6 or not 0 < pct < 100:
        raise ValueError(f"duty {duty!r} is not a whole percentage between 0 and 100")
    return f"d{pct:02d}"


# ---- the trial decks

def schedule(count, boot=BOOT_S, settle=SETTLE_S, read=READ_S):
    """[(t_set, t_read_from, t_read_to)] for `count` bands stepped in time (s): the first band
    from t = 0 with its read from `boot`; every later band set when the read before it ends and
    read from `settle` after that. The deck's stop is the last read's end."""
    if count < 1 or not (0 < settle and 0 < read and settle <= boot):
        raise ValueError("a schedule needs one band or more, positive times, and a start-up no shorter than a settle")
    out = []
    for k in range(count):
        t_from = boot + k * (settle + read)
        out.append((0.0 if k == 0 else t_from - settle, t_from, t_from + read))
    return out


def code_pwl(values, times, bit, edge=CODE_EDGE_S):
    """A PWL list (V in units of {vdd}) of the complement of bit `bit` of each code in `values`,
    held from each time of `times` (the first 0), so that a kit inverter gives the bit itself."""
    if len(values) != len(times) or not times or times[0] != 0:
        raise ValueError("one time a code, the first at 0")
    level = lambda v: "{vdd}" if not (int(v) >> bit) & 1 else "0"  # noqa: E731
    pts = [f"0 {level(values[0])}"]
    for prev, value, t in zip(values, values[1:], times[1:]):
        if level(value) != level(prev):
            pts += [f"{t:.6e} {level(prev)}", f"{t + edge:.6e} {level(value)}"]
    pts.append(f"1 {level(values[-1])}")      # a last point, so that no list is a single point
    return " ".join(pts)


def trial_codes(bands, icps, times):
    """The deck's band and pump code lines: per bit a PWL source of its complement and a kit
    INVx1 (B0..B3 and ICP0..ICP3 of kniq_ana), the codes of `bands` and `icps` from `times`."""
    if len(bands) != len(icps) or any(not 0 <= int(b) < 16 for b in list(bands) + list(icps)):
        raise ValueError("one pump code a band, each code 0..15")
    lines = []
    for name, codes, prefix in (("b", bands, "b"), ("icp", icps, "i")):
        for bit in range(4):
            lines.append(f"v{prefix}{bit}_b {prefix}{bit}_b 0 pwl({code_pwl(codes, times, bit)})")
            lines.append(f"xd{prefix}{bit} 0 vdd_tb {prefix}{bit}_b {name}{bit} INVx1_ASAP7_75t_R")
    return "\n".join(lines) + "\n"


# The input's two pulse sources of the deck (vckp, vckn)
INPUT_LINES = re.compile(r"(?m)^vck(p|n) .*\bpulse\(.*\n")


def input_points(duty, t_clk, t_stop, period=PERIOD, edge=INPUT_EDGE_S):
    """[(t, level)] of the input's positive side, level 0 or 1 (of vdd): the pulse source's edges
    as PWL points, a rising ramp of `edge` from t_clk plus each whole period up to t_stop, high
    until duty periods after the ramp's start, then a falling ramp of `edge` (the 50 % points
    duty x period apart, as the pulse source's are). The negative side is its complement."""
    if not (0 < edge < duty * period - edge and duty * period + edge < period - edge and 0 <= t_clk < t_stop):
        raise ValueError("the input's edges and duty do not fit in a period, or t_clk is not before t_stop")
    points = [(0.0, 0)]
    k = 0
    while t_clk + k * period <= t_stop:
        t_rise = t_clk + k * period
        t_fall = t_rise + duty * period
        points += [(t_rise, 0), (t_rise + edge, 1), (t_fall, 1), (t_fall + edge, 0)]
        k += 1
    return points


def input_pwl(deck_text, duty, t_stop):
    """The deck with the input's pulse sources (vckp, vckn) replaced by one PWL source a side with
    the same edges (input_points, from the deck's t_clk): the solver meets one breakpoint at each
    end of every edge and none between them. Values in the deck's units ({vdd})."""
    found = INPUT_LINES.findall(deck_text)
    if len(found) != 2:
        raise BenchError(f"benches/bsearch.sp has {len(found)} of the input's two pulse sources")
    match = re.search(r"(?m)^\.param\b.*?\bt_clk=([0-9.eE+-]+)n\b", deck_text)
    if not match:
        raise BenchError("benches/bsearch.sp has no '.param t_clk=...n'")
    pts = input_points(duty, float(match[1]) * 1e-9, t_stop)
    lines = []
    for side, high in (("p", 1), ("n", 0)):
        words = [f"{t:.9e} {'{vdd}' if level == high else '0'}" for t, level in pts]
        rows = [" ".join(words[i:i + 8]) for i in range(0, len(words), 8)]
        lines.append(f"vck{side} ck{side}_s 0 pwl(" + "\n+ ".join(rows) + ")\n")
    at = INPUT_LINES.search(deck_text).start()      # the lines removed all lie from here on
    text = INPUT_LINES.sub("", deck_text)
    return text[:at] + "".join(lines) + text[at:]


def set_params(deck_text, values):
    """The deck with `.param NAME=...` values replaced, each name once and only once."""
    for name, value in values.items():
        deck_text, count = re.subn(rf"(?m)^(\.param\b.*?\b{name}=)\S+", rf"\g<1>{value}", deck_text)
        if count != 1:
            raise BenchError(f"benches/bsearch.sp has {count} '.param {name}=' settings, not one")
    return deck_text


def body(deck_text):
    """The deck less its title; its parents' includes made absolute, any other cells/ include
    left out (the netlist holds the leaf blocks)."""
    out = []
    for line in deck_text.split("\n")[1:]:
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            path = pathlib.Path(match[1])
            if path.name not in PARENTS:
                continue
            line = f".include {(DECK.parent / path).resolve()}"
        out.append(line)
    return "\n".join(out)


def trial_deck(header, netlist, duty, bands, icps, tmax, title="", sched=None, pulse=False):
    """The text of one trial deck: `bands` stepped in time (`sched`, by default schedule()), pump
    codes `icps`, the input as PWL sources (input_pwl) or, with `pulse`, the deck's own pulse
    sources."""
    sched = sched or schedule(len(bands))
    text = DECK.read_text()
    if text.count("\n* CODES\n") != 1:
        raise BenchError("benches/bsearch.sp has no single '* CODES' line")
    text = text.replace("\n* CODES\n", "\n" + trial_codes(bands, icps, [s[0] for s in sched]))
    text = set_params(text, {"duty": f"{duty:g}", "t_stop": f"{sched[-1][2]:.6e}", "tmax": f"{tmax:.3e}"})
    if not pulse:
        text = input_pwl(text, duty, sched[-1][2])
    return (f"* KNIQ bench bsearch trial deck{title}: duty {duty:g}, bands {' '.join(map(str, bands))}\n"
            f".include {header}\n.include {netlist}\n{body(text)}\n")


@dataclasses.dataclass
class Reading:
    """One band's trial read. Counts over the read; times in s, voltages in V."""
    band: int
    ref_rises: int
    fb_rises: int
    fb_n_rises: int
    t2p_rises: int
    ph90_rises: int
    ph270_rises: int
    ref_high_s: float | None        # REF's mean high time (None: no whole high pulse in the read)
    ckl_rises: int                  # CKL's rising edges in the read (the logic's clock)
    fbact_changes: int              # FBACT's crossings of vdd/2, rising and falling, in the read
    early_ckl: tuple                # EARLY at CKL's rising edges (the logic's samples), 0 / 1; where
    early_n_ckl: tuple              # CKL stops, at the instants of a CKL period (the held level)
    fbact_ckl: tuple                # FBACT at the same instants
    early_ref: tuple                # EARLY just before each REF rising edge (every PFD decision)
    early_n_ref: tuple
    vctrl_v: float
    vmid_v: float

    @property
    def clock_runs(self):
        """CKL rises at every sample of the read: the logic has its clock in this band."""
        return self.ckl_rises >= len(self.early_ckl)

    @property
    def live(self):
        """The shipped search's activity test on these samples, read in turn as the testbench
        reads them: FBACT differs from the sample before (the last one before the first) at more
        than half of them."""
        seq = self.fbact_ckl
        if not seq:
            return False
        changes = sum(int(a != b) for a, b in zip(seq, seq[-1:] + seq[:-1]))
        return 2 * changes > len(seq)

    def reads_early(self, pass_):
        """The shipped search's trial verdict on these samples for pass 0 (EARLY) or pass 1
        (EARLY_N): the pass's EARLY 1 at more than half of them, and the line live."""
        if pass_ not in (0, 1):
            raise ValueError(f"pass {pass_!r} is neither 0 nor 1")
        seq = self.early_ckl if pass_ == 0 else self.early_n_ckl
        return bool(seq) and 2 * sum(seq) > len(seq) and self.live

    @property
    def passes(self):
        """FB and FB_N each rise once for every REF rising edge of the read (one less at most)."""
        return (self.ref_rises > 0 and self.fb_rises >= self.ref_rises - 1
                and self.fb_n_rises >= self.ref_rises - 1)

    @property
    def early_share(self):
        return float(np.mean(self.early_ref)) if self.early_ref else float("nan")

    @property
    def early_n_share(self):
        return float(np.mean(self.early_n_ref)) if self.early_n_ref else float("nan")


def _count(t, v, level, t_from, t_to, name):
    e = edges(t, v, level, "rise", name)
    return int(np.count_nonzero((e >= t_from) & (e < t_to)))


def _level_at(t, v, when, vdd):
    x = np.interp(when, t, v)
    return tuple(int(b) for b in (x >= vdd / 2))


def measure_trials(t, w, vdd, bands, sched, period=PERIOD, samples=READ_CKL):
    """The Reading of each band of a trial deck from its waveforms (t, {column: values}) and its
    schedule. EARLY, EARLY_N and FBACT are sampled at the read's first `samples` CKL rising edges
    (the logic's samples); where CKL rises fewer times (the logic's clock stops in that band: with
    CKL from the receiver not expected), at the read's start plus (k + 1/2) read / samples
    instead, the levels that the flip-flops hold. FBACT's changes are its crossings of vdd/2 in
    the read. Raises MeasureError where the run stops before the last read's end, a column is
    missing, or the band code in a read is not the band asked for."""
    if len(bands) != len(sched):
        raise MeasureError("one schedule entry a band")
    if samples < 1:
        raise MeasureError("a read needs one CKL sample or more")
    missing = [c for c in COLUMNS if c not in w]
    if missing:
        raise MeasureError(f"the waveforms lack {', '.join(missing)}")
    if t[-1] < sched[-1][2] - 1e-12:
        raise MeasureError(f"the run stops at {t[-1]:.4g} s, before the last read's end {sched[-1][2]:.4g} s")
    out = []
    for band, (_, t0, t1) in zip(bands, sched):
        inside = (t >= t0) & (t <= t1)
        code = w["band"][inside] / vdd
        if code.size == 0 or np.max(np.abs(code - band)) > CODE_TOLERANCE:
            raise MeasureError(f"the band code reads {code.min():.3f} to {code.max():.3f} in band {band}'s read")
        ckl = edges(t, w["ckl"], vdd / 2, "rise", "CKL")
        ckl = ckl[(ckl >= t0) & (ckl < t1)]
        ckl_rises = int(ckl.size)
        if ckl.size < samples:
            ckl = t0 + (np.arange(samples) + 0.5) * (t1 - t0) / samples
        ckl = ckl[:samples]
        act = np.concatenate([edges(t, w["fbact"], vdd / 2, d, "FBACT") for d in ("rise", "fall")])
        ref = edges(t, w["ref"], vdd / 2, "rise", "REF")
        ref_in = ref[(ref >= t0 + period / 2) & (ref < t1)]
        # EARLY just before each REF rising edge: the decision of the edge before, held a cycle
        before = ref_in - 0.1 * period
        ref_fall = edges(t, w["ref"], vdd / 2, "fall", "REF")
        highs = []
        for r in ref[(ref >= t0) & (ref < t1)]:
            later = ref_fall[ref_fall > r]
            if later.size and later[0] < t1:
                highs.append(later[0] - r)
        out.append(Reading(
            band=int(band),
            ref_rises=_count(t, w["ref"], vdd / 2, t0, t1, "REF"),
            fb_rises=_count(t, w["fb"], vdd / 2, t0, t1, "FB"),
            fb_n_rises=_count(t, w["fb_n"], vdd / 2, t0, t1, "FB_N"),
            t2p_rises=_count(t, w["t2p"], vdd / 2, t0, t1, "T2P"),
            ph90_rises=_count(t, w["ph90"], vdd / 2, t0, t1, "PH90"),
            ph270_rises=_count(t, w["ph270"], vdd / 2, t0, t1, "PH270"),
            ckl_rises=ckl_rises,
            fbact_changes=int(np.count_nonzero((act >= t0) & (act < t1))),
            ref_high_s=float(np.mean(highs)) if highs else None,
            early_ckl=_level_at(t, w["early"], ckl, vdd),
            early_n_ckl=_level_at(t, w["early_n"], ckl, vdd),
            fbact_ckl=_level_at(t, w["fbact"], ckl, vdd),
            early_ref=_level_at(t, w["early"], before, vdd),
            early_n_ref=_level_at(t, w["early_n"], before, vdd),
            vctrl_v=float(np.mean(w["vctrl"][inside])),
            vmid_v=float(np.mean(w["vmid"][inside]))))
    return out


# ---- the table and the shipped search

def write_table(path, readings, columns=TABLE_COLUMNS, samples=READ_CKL, bands=BANDS):
    """The testbench's table (benches/bsearch_tb.sv): for each band of `bands`, in order, `samples`
    rows, each the logic's inputs at one CKL sample as a binary word, bit k from column k of
    `columns` (a Reading attribute NAME_ckl); a band with no reading gets rows of x (not
    measured). Returns the Measured mask, bit b set where band b has a reading. Raises ValueError
    for a band read twice or outside `bands`, no reading at all, or a column with other than
    `samples` samples or a value other than 0 and 1."""
    by_band = {}
    for r in readings:
        if r.band in by_band:
            raise ValueError(f"band {r.band} is read twice")
        if r.band not in bands:
            raise ValueError(f"band {r.band} lies outside the table's bands")
        by_band[r.band] = r
    if not by_band:
        raise ValueError("no band has a reading")
    lines = ["// written by benches/bsearch.py (write_table): one row a band and CKL sample, band-major;",
             f"// {samples} samples a band; bit k of a row is column k of: " + ", ".join(columns)
             + "; x: not measured"]
    mask = 0
    for band in bands:
        if band not in by_band:
            lines += [f"{'x' * len(columns)} // band {band} sample {s}: not measured" for s in range(samples)]
            continue
        mask |= 1 << band
        r = by_band[band]
        cols = []
        for name in columns:
            seq = tuple(getattr(r, f"{name}_ckl"))
            if len(seq) != samples or any(b not in (0, 1) for b in seq):
                raise ValueError(f"band {band}: {name} has {len(seq)} samples {seq}, not {samples} of 0 / 1")
            cols.append(seq)
        for s in range(samples):
            word = "".join(str(cols[k][s]) for k in reversed(range(len(columns))))
            lines.append(f"{word} // band {band} sample {s}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return mask


@dataclasses.dataclass
class SearchResult:
    """The search's end, one of three: the returned band and fail_o; (stalled) the band in which
    the logic's clock stopped; (need) a band that the search shows and the table has no reading
    of, where the testbench stopped. The other fields of the three are None. The band of every
    trial begun, in order."""
    band: int | None
    fail: int | None
    stalled: int | None
    trials: int
    visited: tuple
    need: int | None = None


def parse_search(text):
    """The SearchResult of the testbench's output. Raises ValueError where it reports an error, a
    line is missing or repeated, it gives other than one of a result (band and fail), a stall
    and a need, the visited list does not hold `trials` bands, a stall or a need is not at the
    last band visited, or a band lies outside 0..15."""
    if re.search(r"(?m)^bsearch_tb: error", text) or not re.search(r"(?m)^bsearch_tb: done\s*$", text):
        first = re.search(r"(?m)^bsearch_tb: error.*$", text)
        raise ValueError(f"the search testbench did not end: {first[0] if first else 'no done line'}")
    got = {}
    for key in ("band", "fail", "stalled", "need", "trials", "visited"):
        found = re.findall(rf"(?m)^bsearch_tb: {key} = (.*?)\s*$", text)
        if len(found) > 1 or (not found and key in ("trials", "visited")):
            raise ValueError(f"the search testbench printed {len(found)} '{key}' lines, not one")
        got[key] = found[0] if found else None
    given = {k for k in ("band", "fail", "stalled", "need") if got[k] is not None}
    ended, stalled, needs = given == {"band", "fail"}, given == {"stalled"}, given == {"need"}
    if not (ended or stalled or needs):
        raise ValueError(f"the search testbench gave not one of a result (band, fail), a stall and a need: {got}")
    try:
        number = lambda s: None if s is None else int(s)  # noqa: E731
        band, fail_, stall, need, trials = (number(got[k]) for k in ("band", "fail", "stalled", "need", "trials"))
        visited = tuple(int(b) for b in got["visited"].split())
    except ValueError:
        raise ValueError(f"the search testbench printed a value that is not a whole number: {got}") from None
    if len(visited) != trials or trials < 1 or any(not 0 <= b < 16 for b in visited) \
            or (ended and (not 0 <= band < 16 or fail_ not in (0, 1))) \
            or (stalled and stall != visited[-1]) or (needs and need != visited[-1]):
        raise ValueError(f"the search testbench's result does not hold together: {got}")
    return SearchResult(band, fail_, stall, trials, visited, need)


# ---- the rounds: which bands to measure

def bracket_index(by_band, pass_):
    """k of pass `pass_`'s bracket on the readings {band: Reading} under the shipped rule
    (Reading.reads_early): the index of the first bracket band 2^(k+1) - 1 that reads late, or
    len(BRACKET) where all read early (the pass ends beyond the slow end). None where a bracket
    band it reaches has no reading."""
    for k, band in enumerate(BRACKET):
        if band not in by_band:
            return None
        if not by_band[band].reads_early(pass_):
            return k
    return len(BRACKET)


def reachable(k):
    """The bands outside the bracket that a pass's refine and confirm can try after bracket index
    k: band 0 for k = 0 (band 1 late), bands 2^k .. 2^(k+1) - 2 for 0 < k < len(BRACKET), none
    beyond (the pass ends beyond the slow end). Raises ValueError for another k."""
    if not 0 <= k <= len(BRACKET):
        raise ValueError(f"bracket index {k!r} outside 0..{len(BRACKET)}")
    if k == 0:
        return (0,)
    if k == len(BRACKET):
        return ()
    return tuple(range(1 << k, (1 << (k + 1)) - 1))


def speculate(by_band):
    """The bands without a reading that either pass's refine and confirm can reach (reachable of
    each pass's bracket_index), in order; the bracket bands themselves where one is missing. It
    only sets what is measured ahead of the search: the shipped RTL decides, and a band it shows
    that has no reading is measured in a round of its own."""
    missing = [b for b in BRACKET if b not in by_band]
    if missing:
        return tuple(missing)
    want = set()
    for pass_ in (0, 1):
        want.update(reachable(bracket_index(by_band, pass_)))
    return tuple(sorted(want - set(by_band)))


def split_decks(bands, size=DECK_BANDS):
    """`bands` in order as ceil(n / size) decks of sizes as even as possible (each at most
    `size`), so that the decks of a round run side by side and end near one another."""
    bands = tuple(bands)
    if size < 1:
        raise ValueError("a deck holds one band or more")
    if not bands:
        return ()
    count = -(-len(bands) // size)
    cuts = [round(i * len(bands) / count) for i in range(count + 1)]
    return tuple(bands[a:b] for a, b in zip(cuts, cuts[1:]))


def stop_mask(readings):
    """The testbench's StopMask: bit b set where CKL does not run in band b's trial."""
    mask = 0
    for r in readings:
        if not 0 <= r.band < 16:
            raise ValueError(f"band {r.band} lies outside 0..15")
        if not r.clock_runs:
            mask |= 1 << r.band
    return mask


def run_search(folder, table, samples=READ_CKL, pool=None, mask=0, hold=False, name="bsearch_tb",
               measured=(1 << 16) - 1):
    """Build the testbench with the shipped RTL and run it on `table`, the bands of `mask`
    stopping the logic's clock (stop_mask), or with `hold` keeping the clock and holding the
    inputs in those bands at their values before (the EARLY flip-flops' last decisions); the
    bands of `measured` (write_table's mask) have readings, and the search stops with a need
    where it shows another. Returns (SearchResult, CPU s). Raises BenchError where a source is
    missing, Icarus fails, or the output cannot be read."""
    folder = pathlib.Path(folder)
    image = folder / f"{name}.vvp"
    for what, value in (("stop", mask), ("measured", measured)):
        if not 0 <= int(value) < 1 << 16:
            raise BenchError(f"a {what} mask of 16 bits, not {value!r}")
    for s in list(RTL) + [TESTBENCH]:
        if not s.is_file():
            raise BenchError(f"{s} is missing")
    build = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "tb_bsearch_table",
             f"-Ptb_bsearch_table.Samples={samples}", f"-Ptb_bsearch_table.Columns={len(TABLE_COLUMNS)}",
             f"-Ptb_bsearch_table.StopMask=16'h{int(mask):04x}", f"-Ptb_bsearch_table.Hold={int(bool(hold))}",
             f"-Ptb_bsearch_table.Measured=16'h{int(measured):04x}",
             "-o", str(image)] + [str(s) for s in RTL] + [str(TESTBENCH)]
    cpu = 0.0
    for cmd in (build, ["vvp", "-n", str(image), f"+table={table}"]):
        if pool is not None:
            done = pool.run(cmd, cwd=folder)
            cpu += done.cpu_s
        else:
            done = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
        (folder / f"{name}_{pathlib.Path(cmd[0]).name}.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{cmd[0]} failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
    try:
        return parse_search(done.stdout), cpu
    except ValueError as error:
        raise BenchError(str(error)) from None


# ---- the lock

@dataclasses.dataclass
class Lock:
    """The closed loop's figures over its last `count` REF cycles (s, V)."""
    lock_error_s: float | None      # largest |line delay error|; None when it cannot be measured
    wander_s: float | None
    rising_s: float | None          # mean rising PFD error
    falling_s: float | None
    fb_rises: int                   # FB's rising edges over the window
    vctrl_end_v: float
    why: str = ""                   # why the error could not be measured
    drift_s: float | None = None    # the error's mean over the window's last quarter less its first's


def _paired(ref, fb, period):
    """FB minus REF for each REF edge, FB the edge nearest to it; None where one lies half a
    period or more away (or FB has no edge)."""
    if fb.size == 0:
        return None
    pos = np.searchsorted(fb, ref)
    before = fb[np.clip(pos - 1, 0, fb.size - 1)]
    after = fb[np.clip(pos, 0, fb.size - 1)]
    near = np.where(np.abs(after - ref) < np.abs(before - ref), after, before) - ref
    return None if np.any(np.abs(near) >= period / 2) else near


def measure_lock(t, w, vdd, period, t_release, count=LOCK_WINDOW_CYCLES):
    """The Lock of a closed-loop run from its waveforms (t, {ref, fb, ref_n, fb_n, vctrl}) over the
    last `count` REF rising edges after t_release that lie a period or more before the run's end.
    The line's delay error of a cycle is the mean of the rising PFD's error (FB rising - REF rising)
    and the falling PFD's (FB_N rising - REF_N rising, REF_N's the first edge after REF's). Where
    FB or FB_N lacks a partner within half a period in the window, the error is None and `why`
    says so. The drift is the error's mean over the window's last quarter less its first's: a
    loop still settling shows in it (the sign of its approach). Raises MeasureError where REF has fewer than `count` edges there (a run too short
    or a dead input: nothing to hold the loop against)."""
    for name in ("ref", "fb", "ref_n", "fb_n", "vctrl"):
        if name not in w:
            raise MeasureError(f"the loop's waveforms lack {name}")
    ref = edges(t, w["ref"], vdd / 2, "rise", "REF")
    ref = ref[(ref > t_release) & (ref < t[-1] - period)]
    if ref.size < count:
        raise MeasureError(f"{ref.size} REF rising edges after the release, fewer than the window's {count}")
    ref = ref[-count:]
    fb = edges(t, w["fb"], vdd / 2, "rise", "FB")
    fb_n = edges(t, w["fb_n"], vdd / 2, "rise", "FB_N")
    ref_n = edges(t, w["ref_n"], vdd / 2, "rise", "REF_N")
    t_from, t_to = ref[0] - period / 2, ref[-1] + period / 2
    fb_rises = int(np.count_nonzero((fb >= t_from) & (fb < t_to)))
    vend = float(w["vctrl"][-1])
    pos = np.searchsorted(ref_n, ref)
    if np.any(pos >= ref_n.size) or np.any(ref_n[np.minimum(pos, ref_n.size - 1)] - ref >= period):
        return Lock(None, None, None, None, fb_rises, vend, "REF_N has no edge within a period after a REF edge")
    e_r = _paired(ref, fb, period)
    e_f = _paired(ref_n[pos], fb_n, period)
    if e_r is None or e_f is None:
        which = "FB" if e_r is None else "FB_N"
        return Lock(None, None, None, None, fb_rises, vend,
                    f"{which} has no rising edge within half a period of a reference edge in the window")
    d = (e_r + e_f) / 2
    quarter = max(1, count // 4)
    return Lock(float(np.max(np.abs(d))), float(np.max(d) - np.min(d)), float(np.mean(e_r)), float(np.mean(e_f)),
                fb_rises, vend, drift_s=float(np.mean(d[-quarter:]) - np.mean(d[:quarter])))


# ---- the bench

class Bench:
    def __init__(self, pool):
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = pathlib.Path(environment("SIGNOFF_DIR"))
        self.corner = environment("SIGNOFF_CORNER")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.process = environment("SIGNOFF_PROCESS")
        if self.process not in WINDOW_V or self.process not in TMAX_S:
            fail(f"no control-voltage window or time step for process {self.process}")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.pool = pool
        self.samples = READ_CKL       # the CKL samples of a band's read (the schedule's)
        self.cpu_s = 0.0
        self._lock = threading.Lock()
        from kniq.rtlparams import load
        self.icp_table = load().icp_table[RATE]

    def add_cpu(self, s):
        with self._lock:
            self.cpu_s += s

    def trial_group(self, duty, bands, priority=0, tmax_ladder=None, name=None, sched=None, pulse=False):
        """Run one trial deck of `bands` in that order and return their Readings (`sched` and
        `pulse` as trial_deck's; the samples a band from the schedule's read)."""
        name = name or f"trial_{duty_tag(duty)}_b{'_'.join(f'{b:02d}' for b in bands)}"
        sched = sched or schedule(len(bands))
        samples = round((sched[0][2] - sched[0][1]) / CKL_PERIOD)
        sub = self.folder / name
        sub.mkdir(exist_ok=True)
        icps = [self.icp_table[b] for b in bands]
        first = TMAX_S[self.process]
        ladder = tmax_ladder or (first,) + tuple(x for x in TMAX_RETRY_S if x < first)
        for attempt, tmax in enumerate(ladder):
            (sub / "bsearch_wave.txt").unlink(missing_ok=True)
            deck = sub / f"{name}.sp"
            deck.write_text(trial_deck(self.header, self.netlist, duty, bands, icps, tmax,
                                       f" at {self.corner}, tmax {tmax * 1e12:g} ps", sched, pulse))
            done = self.pool.run(["ngspice", "-b", deck.name], cwd=sub, priority=priority)
            self.add_cpu(done.cpu_s)
            log = done.stdout + done.stderr
            (sub / f"{name}.log").write_text(log)
            print(f"bsearch bench: {name}: tmax {tmax * 1e12:g} ps, {done.cpu_s:.0f} s of CPU, {done.wall_s:.0f} s",
                  file=sys.stderr)
            if "Timestep too small" in log and attempt + 1 < len(ladder):
                (sub / f"{name}_tmax{tmax * 1e12:g}ps.log").write_text(log)
                print(f"bsearch bench: note: {name}: time step too small at {tmax * 1e12:g} ps; again at "
                      f"{ladder[attempt + 1] * 1e12:g} ps", file=sys.stderr)
                continue
            break
        if done.returncode != 0 or ERROR_LINE.search(log):
            first = ERROR_LINE.search(log)
            raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {first[0] if first else 'see log'}")
        try:
            t, cols = read_wrdata(sub / "bsearch_wave.txt", len(COLUMNS))
            return measure_trials(t, dict(zip(COLUMNS, cols)), self.vdd, bands, sched, samples=samples)
        except MeasureError as error:
            raise BenchError(f"{name}: {error}") from None

    def measure_round(self, duty, bands, round_, by_band, priority=0):
        """Round `round_` of `duty`: `bands` (none of them read yet) in decks of split_decks, side
        by side; their Readings go into by_band."""
        tag = duty_tag(duty)
        again = [b for b in bands if b in by_band]
        if again or not bands:
            raise BenchError(f"{tag}: round {round_} asks for {'bands already read ' + str(again) if again else 'no band'}")
        decks = split_decks(bands)
        print(f"bsearch bench: {tag}: round {round_}: bands {' '.join(map(str, bands))} in {len(decks)} "
              f"deck(s) ({'; '.join(' '.join(map(str, d)) for d in decks)})", file=sys.stderr)
        futures = [self.pool.submit(self.trial_group, duty, d, priority, name=f"trial_{tag}_r{round_}_b"
                                    + "_".join(f"{b:02d}" for b in d)) for d in decks]
        for f in futures:
            for r in f.result():
                by_band[r.band] = r

    def search(self, duty, priority=0):
        """The search at `duty` in rounds: round 1 the bracket bands, round 2 the bands that
        speculate() gives on them, then the shipped search (run_search) on what is read, a band it
        needs measured in a round of its own and the search run again, up to MAX_ROUNDS rounds.
        Where it stalls, the clocked search as well (Hold), needs and all. Returns (readings in
        band order, stop mask, the search's SearchResult, the clocked one's, the rounds' bands)."""
        tag = duty_tag(duty)
        folder = self.folder / f"search_{tag}"
        folder.mkdir(exist_ok=True)
        by_band, rounds = {}, []
        for bands in (BRACKET, None):
            bands = bands or speculate(by_band)
            if bands:
                rounds.append(tuple(bands))
                self.measure_round(duty, bands, len(rounds), by_band, priority)
        while True:
            readings = [by_band[b] for b in sorted(by_band)]
            table = folder / f"table_r{len(rounds)}.txt"
            measured = write_table(table, readings, samples=self.samples)
            mask = stop_mask(readings)
            result, cpu = run_search(folder, table, self.samples, pool=self.pool, mask=mask, measured=measured,
                                     name=f"bsearch_tb_r{len(rounds)}")
            self.add_cpu(cpu)
            clocked = result
            if result.stalled is not None:
                # the same search with the logic clocked in every band, the inputs holding their
                # last values in the bands where CKL stands still: the band it would return
                clocked, cpu = run_search(folder, table, self.samples, pool=self.pool, mask=mask, hold=True,
                                          measured=measured, name=f"bsearch_tb_clocked_r{len(rounds)}")
                self.add_cpu(cpu)
            needs = tuple(sorted({r.need for r in (result, clocked) if r.need is not None}))
            if not needs:
                return readings, mask, result, clocked, tuple(rounds)
            print(f"bsearch bench: {tag}: the search shows band(s) {' '.join(map(str, needs))} with no reading "
                  f"(visited {' '.join(map(str, result.visited))})", file=sys.stderr)
            if len(rounds) >= MAX_ROUNDS:
                raise BenchError(f"{tag}: the search still needs band(s) {' '.join(map(str, needs))} after "
                                 f"{MAX_ROUNDS} rounds of trials")
            rounds.append(needs)
            self.measure_round(duty, needs, len(rounds), by_band, priority)

    def loop(self, duty, band):
        """The closed loop in `band` at `duty` from PRESET's release (benches/loop.py's deck)."""
        import loop as loopbench
        folder = self.folder / f"loop_{duty_tag(duty)}"
        t_clk = loopbench.param(loopbench.DECK.read_text(), "t_clk")
        t_step = t_clk + round((LOOP_STEP_S - t_clk) / PERIOD) * PERIOD
        for old in folder.glob("loop_run_tmax*ps.log"):     # a run before this one's
            old.unlink()
        with self.pool.slot():
            try:
                loopbench.run_loop(self.header, self.netlist, folder, self.corner, band, vdd=self.vdd, duty=duty,
                                   step_s=0.0, times={"t_step": t_step, "t_stop": LOOP_STOP_S,
                                                      **({"tmax": LOOP_TMAX_S[self.process]}
                                                         if self.process in LOOP_TMAX_S else {})},
                                   trim_start=loopbench.nominal_trim_start(self.corner), measure_run=False)
            except loopbench.LoopError as error:
                raise BenchError(f"the loop at {duty_tag(duty)}: {error}") from None
        try:
            # the run's and those of any attempts that stopped at a longer time step
            for log in [folder / "loop_run.log"] + sorted(folder.glob("loop_run_tmax*ps.log")):
                self.add_cpu(log_cpu(log))
            t_rst = loopbench.param(loopbench.DECK.read_text(), "t_rst")
            t, cols = read_wrdata(folder / loopbench.WAVE, len(loopbench.COLUMNS))
            if t[-1] < 0.999 * LOOP_STOP_S:
                raise MeasureError(f"the loop run stops at {t[-1]:.4g} s")
            w = dict(zip(loopbench.COLUMNS, cols))
            t_l, cols_l = read_wrdata(folder / loopbench.LOGIC_WAVE, len(loopbench.LOGIC_COLUMNS))
            preset = dict(zip(loopbench.LOGIC_COLUMNS, cols_l))["preset"]
            if never_released(t, w["ref"], t_l, preset, self.vdd, t_rst):
                # PRESET never falls and the line gives no REF in this band: no lock, and nothing
                # the logic did to read
                fb = edges(t, w["fb"], self.vdd / 2, "rise", "FB")
                return Lock(None, None, None, None, int(np.count_nonzero(fb > t_rst)), float(w["vctrl"][-1]),
                            "REF stands still from the logic's reset on and PRESET is never released"), None
            logic = loopbench.measure_logic(folder / loopbench.LOGIC_WAVE, self.vdd, t_rst, t_step, LOOP_STOP_S)
            for key in ("band", "icp"):
                seen = {logic.start[key], logic.end[key]}
                if len(seen) != 1 or (key == "band" and seen != {band}):
                    raise MeasureError(f"the logic's {key} was {sorted(seen)} over the run")
            lock = measure_lock(t, w, self.vdd, PERIOD, logic.t_release_s)
        except MeasureError as error:
            raise BenchError(f"the loop at {duty_tag(duty)}: {error}") from None
        return lock, logic


# REF rising edges after the logic's reset below which a CKL of REF / 8 could not have given the
# sequencer the edges that release PRESET (BIAS_WAIT_CYCLES + 2 in the loop's image). CKL comes
# from the receiver, so that the logic releases PRESET whatever REF does; the check names the
# case of a clock that stops with REF, and a PRESET that stays high while REF runs fails.
MIN_REF_RISES = 3 * 8


def never_released(t, ref, t_logic, preset, vdd, t_rst):
    """Whether the loop run never left PRESET because the line gave no clock: PRESET (the logic's
    record, t_logic and preset in V) stays above vdd/2 from t_rst to the end, and REF rises fewer
    than MIN_REF_RISES times after t_rst. False where PRESET falls. Raises MeasureError where
    PRESET stays high although REF runs (the logic did not act: not this bench's case to name),
    or a record is empty after t_rst."""
    t_logic, preset = np.asarray(t_logic, dtype=float), np.asarray(preset, dtype=float)
    after = t_logic >= t_rst
    if not np.any(after):
        raise MeasureError("the logic's record holds nothing after its reset")
    if np.min(preset[after]) < vdd / 2:
        return False
    rises = edges(t, ref, vdd / 2, "rise", "REF")
    count = int(np.count_nonzero(rises > t_rst))
    if count >= MIN_REF_RISES:
        raise MeasureError(f"PRESET stays high although REF rises {count} times after the reset: the logic did not act")
    return True


def log_cpu(path):
    """The analysis time (s) that an ngspice log's `rusage all` gives (its last "Total analysis
    time"): the CPU of a run that the pool did not start (run_loop's). Raises MeasureError where
    the log is missing or has none."""
    try:
        found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", pathlib.Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not found:
        raise MeasureError(f"{path}: no 'Total analysis time' line (rusage all)")
    return float(found[-1])


def worst_lock(locks):
    """(largest lock error, largest wander) over {duty: (error, wander)}; ValueError when empty."""
    if not locks:
        raise ValueError("no lock figures")
    return max(v[0] for v in locks.values()), max(v[1] for v in locks.values())


def print_readings(tag, readings):
    print(f"bsearch bench: {tag}: band pass live REF FB FB_N T2P PH90 PH270 CKL FBACT_changes ref_high_ps "
          f"EARLY@CKL EARLY_N@CKL FBACT@CKL early_share early_n_share vctrl vmid", file=sys.stderr)
    for r in readings:
        high = f"{r.ref_high_s * 1e12:.1f}" if r.ref_high_s is not None else "-"
        print(f"bsearch bench: {tag}: {r.band:2d} {int(r.passes)} {int(r.live)} {r.ref_rises} {r.fb_rises} "
              f"{r.fb_n_rises} {r.t2p_rises} {r.ph90_rises} {r.ph270_rises} {r.ckl_rises} {r.fbact_changes} {high} "
              f"{''.join(map(str, r.early_ckl))} {''.join(map(str, r.early_n_ckl))} "
              f"{''.join(map(str, r.fbact_ckl))} {r.early_share:.2f} {r.early_n_share:.2f} "
              f"{r.vctrl_v:.4f} {r.vmid_v:.4f}", file=sys.stderr)
    for r in readings:
        print(f"b{r.band:02d}_{tag}_pass = {int(r.passes)}")
        print(f"b{r.band:02d}_{tag}_live = {int(r.live)}")
        print(f"b{r.band:02d}_{tag}_fbact_changes = {r.fbact_changes}")
        # a REF with no whole high pulse in the read: 0 ps
        print(f"b{r.band:02d}_{tag}_ref_high_ps = {(r.ref_high_s or 0.0) * 1e12:.2f}")
        print(f"b{r.band:02d}_{tag}_early = {r.early_share:.3f}")
        print(f"b{r.band:02d}_{tag}_early_n = {r.early_n_share:.3f}")


def trial_only(argv):
    """--trial DUTY B,B,.. [--tmax PS] [--name NAME] [--settle NS] [--read CKL] [--pulse]: one
    trial deck of these bands in this order at this largest time step, each band read for CKL
    cycles after a settle of NS, the input from the deck's pulse sources with --pulse; its
    readings printed (stderr) and as figures; for checking a reading against another step,
    timing, input source or order of bands (no row reads it)."""
    try:
        duty, bands = float(argv[0]), tuple(int(b) for b in argv[1].split(","))
    except (ValueError, IndexError):
        fail(trial_only.__doc__)
    tmax, name, settle, read, pulse = None, None, SETTLE_S, READ_CKL, False
    rest = list(argv[2:])
    while rest:
        flag = rest.pop(0)
        try:
            if flag == "--tmax" and rest:
                tmax = float(rest.pop(0)) * 1e-12
            elif flag == "--name" and rest:
                name = rest.pop(0)
            elif flag == "--settle" and rest:
                settle = float(rest.pop(0)) * 1e-9
            elif flag == "--read" and rest:
                read = int(rest.pop(0))
            elif flag == "--pulse":
                pulse = True
            else:
                fail(trial_only.__doc__)
        except ValueError:
            fail(trial_only.__doc__)
    pool = Pool()
    pool.stop_on_signals()
    bench = Bench(pool)
    try:
        readings = bench.trial_group(duty, bands, tmax_ladder=(tmax,) if tmax else None, name=name,
                                     sched=schedule(len(bands), settle=settle, read=read * CKL_PERIOD), pulse=pulse)
    except (BenchError, PoolError) as error:
        fail(str(error))
    print_readings(duty_tag(duty), readings)
    print(f"cpu_s = {bench.cpu_s:.0f}")
    pool.close()


# Runs at once where KNIQ_JOBS is not set. Bench bsearch starts after the other benches of
# sign-off's spec phase, and its ff corner is the phase's last run: in the clean-clone CI run of
# 312fff0 (three jobs) its eight round-2 decks ran in three waves and its second loop started 7
# minutes after the first, and the bench took 64 minutes of wall. The pool starts a run beyond its
# first only while a core is idle (machine_has_room), so a larger pool takes what the other
# benches leave.
DEFAULT_JOBS = 6


def bench_pool(environ=None):
    """The bench's pool: KNIQ_JOBS's size where it is set (jobs_from_env), DEFAULT_JOBS where not;
    a run beyond the first starts only while the machine has an idle core."""
    environ = os.environ if environ is None else environ
    jobs = jobs_from_env(environ) if environ.get(JOBS_VARIABLE, "").strip() else DEFAULT_JOBS
    return Pool(jobs=jobs, room=machine_has_room)


def main():
    if sys.argv[1:2] == ["--trial"] and len(sys.argv) >= 4:
        return trial_only(sys.argv[2:])
    if sys.argv[1:]:
        fail(f"unknown arguments {sys.argv[1:]}; {trial_only.__doc__}")
    pool = bench_pool()
    pool.stop_on_signals()
    bench = Bench(pool)
    failures = []
    locks = {}
    start = time.monotonic()
    # both duties at once, 40 % first: each duty's rounds of trials and searches, then its loop

    def search_and_loop(duty, priority):
        readings, mask, result, clocked, rounds = bench.search(duty, priority)
        if clocked.band is None:
            raise BenchError(f"{duty_tag(duty)}: the clocked search stalled too (visited "
                             f"{' '.join(map(str, clocked.visited))})")
        lock, logic = bench.loop(duty, clocked.band)
        return readings, mask, result, clocked, rounds, lock, logic

    jobs = {d: pool.submit(search_and_loop, d, k) for k, d in enumerate(DUTIES)}
    for duty in DUTIES:
        tag = duty_tag(duty)
        try:
            readings, mask, result, clocked, rounds, lock, logic = jobs[duty].result()
        except (BenchError, PoolError, ValueError, MeasureError) as error:
            failures.append(f"{tag}: {error}")
            print(f"bsearch bench: {tag}: {error}", file=sys.stderr)
            continue
        print_readings(tag, readings)
        dead = [r.band for r in readings if not r.passes]
        still = [r.band for r in readings if not r.live]
        stopped = [r.band for r in readings if not r.clock_runs]
        ended = (f"stalled in band {result.stalled} (CKL stops there)" if result.stalled is not None
                 else f"returned band {result.band}, fail {result.fail}")
        print(f"bsearch bench: {tag}: {len(rounds)} round(s) of trials, bands measured "
              f"{' '.join(map(str, sorted(r.band for r in readings)))} "
              f"({' | '.join(' '.join(map(str, b)) for b in rounds)})", file=sys.stderr)
        print(f"bsearch bench: {tag}: search visited {' '.join(map(str, result.visited))}, {ended}; bands passing "
              f"no clock: {' '.join(map(str, dead)) or 'none'}; bands with FBACT still: "
              f"{' '.join(map(str, still)) or 'none'}; bands with no CKL: {' '.join(map(str, stopped)) or 'none'}",
              file=sys.stderr)
        if stopped:
            print(f"bsearch bench: {tag}: note: CKL does not run in band(s) {' '.join(map(str, stopped))}, although "
                  f"it comes from the receiver", file=sys.stderr)
        if result.stalled is not None:
            print(f"bsearch bench: {tag}: clocked in every band the search visits "
                  f"{' '.join(map(str, clocked.visited))} and returns band {clocked.band}, fail {clocked.fail}",
                  file=sys.stderr)
        stalled = result.stalled is not None
        print(f"band_{tag} = {result.stalled if stalled else result.band}")
        print(f"stalled_{tag} = {int(stalled)}")
        if not stalled:
            print(f"fail_{tag} = {result.fail}")
        print(f"trials_{tag} = {result.trials}")
        print(f"rounds_{tag} = {len(rounds)}")
        print(f"bands_measured_{tag} = {len(readings)}")
        print(f"dead_bands_{tag} = {len(dead)}")
        print(f"still_bands_{tag} = {len(still)}")
        print(f"no_clock_bands_{tag} = {len(stopped)}")
        print(f"band_clocked_{tag} = {clocked.band}")
        print(f"fail_clocked_{tag} = {clocked.fail}")
        lo, hi = WINDOW_V[bench.process]
        if lock.lock_error_s is None:
            print(f"bsearch bench: {tag}: the loop's line delay error in band {clocked.band} cannot be measured "
                  f"({lock.why}): printed as {NO_LOCK_PS:g} ps", file=sys.stderr)
            err_ps, wander_ps = NO_LOCK_PS, NO_LOCK_PS
        else:
            err_ps, wander_ps = lock.lock_error_s * 1e12, lock.wander_s * 1e12
            print(f"rising_error_{tag}_ps = {lock.rising_s * 1e12:.4f}")
            print(f"falling_error_{tag}_ps = {lock.falling_s * 1e12:.4f}")
            print(f"loop_drift_{tag}_ps = {lock.drift_s * 1e12:.4f}")
        print(f"loop_error_{tag}_ps = {err_ps:.4f}")
        print(f"loop_wander_{tag}_ps = {wander_ps:.4f}")
        print(f"fb_rises_{tag} = {lock.fb_rises}")
        print(f"vctrl_end_{tag}_v = {lock.vctrl_end_v:.5f}")
        print(f"vctrl_in_window_{tag} = {int(lo <= lock.vctrl_end_v <= hi)}")
        print(f"released_{tag} = {int(logic is not None)}")
        if logic is not None:
            print(f"loop_band_{tag} = {logic.start['band']}")
            print(f"loop_icp_{tag} = {logic.start['icp']}")
            print(f"t_release_{tag}_ns = {logic.t_release_s * 1e9:.4f}")
        if stalled:
            # the IP never leaves the search: PRESET stays high, no lock
            print(f"bsearch bench: {tag}: the search stalls, PRESET is never released: lock figures "
                  f"printed as {NO_LOCK_PS:g} ps", file=sys.stderr)
            err_ps, wander_ps = NO_LOCK_PS, NO_LOCK_PS
        print(f"lock_error_{tag}_ps = {err_ps:.4f}")
        print(f"lock_wander_{tag}_ps = {wander_ps:.4f}")
        locks[duty] = (err_ps, wander_ps)
        sys.stdout.flush()
    if len(locks) == len(DUTIES):
        worst_error, worst_wander = worst_lock(locks)
        print(f"lock_error_ps = {worst_error:.4f}")
        print(f"lock_wander_ps = {worst_wander:.4f}")
    print(f"cpu_s = {bench.cpu_s:.0f}")
    print(f"bsearch bench: {bench.cpu_s:.0f} s of CPU, {time.monotonic() - start:.0f} s of wall", file=sys.stderr)
    pool.close()
    if failures:
        fail("; ".join(failures))


if __name__ == "__main__":
    main()
