"""The machinery of benches quad and duty on the per-phase trim: a job (a mismatch seed, or an
input duty) is a lock deck and a phase deck a code point. The lock deck finds the error at which
both PFDs' and pumps' net charge is zero; the first phase deck holds VCTRL where the line shows
that error (the loop's own lock) and measures the pre-trim phases and the slices' readings; each
later phase deck measures the phases and readings at the codes where the logic's per-phase trim
(model/kniq/logic.py, TrimPP) settles on a plant built from the points before.

Both benches are command benches: they write their decks from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST into $SIGNOFF_DIR and drive ngspice (its pipe for the phase decks, a batch run
for the lock deck). Nothing is cached: every point is simulated in the job that uses it.

The decks' tops are derived from cells/kniq_ana.sp's own text, no cell changed (phase_top,
lock_top):
- the phase deck: kniq_ana less the two pumps, the loop capacitor, the divider and the four
  comparators (the line, its bias, both PFDs as the loop-side taps' loads, the dummies, the
  buffers, the duty and shift DACs and the four detector slices as transistors), 4 GHz input
  through 50 ohm with 15 ps edges, 8 fF on each phase, every code and control input from a DC
  source through a kit INVx1. Two bench instruments: VCTRL held by the bench's source on the IP's
  net vctrl, and each slice's integrating nodes (xdetk.int_p, xdetk.int_n) joined by a 0 V source
  and its filtered outputs (detpk, detnk) by another: the first source carries the slice's mean
  differential output current, (I_p - I_n) / 2, positive where OUTP - OUTN would rise (DET = 1).
  A few cycles show it; there is no wait for the integrator's 8 ns settling (design note "Bench
  det_pp: the settled estimate leaned with the step before"). The slice's trip in a mode is the
  quantity at which that current is zero; a held slice trips where the free slice does, chopped,
  within 0.07 to 0.16 ps (design note "Benches quad and duty on the per-phase trim: a held slice
  trips where the free slice does").
- the lock deck: kniq_ana's loop side (both PFDs, both pumps, the bias, the PFDs' clear, the
  loop-side taps' loads and their wire), VCTRL held at the corner's start level, ref / fb /
  ref_n / fb_n from four kniq_tap of the bench's own (see lock_deck).

Mismatch (bench quad): each device below xdut gets delvtrand drawn from a normal distribution of
sigma 20 mV / sqrt(nfin) from the seed and the device's own path (kniq.mismatch.Unique), kit
cells' devices too, so that the lock deck's PFDs, pumps and bias carry the offsets that the same
devices carry in the phase decks. Each session prints two devices' offsets back from ngspice
(PROBES), and the job checks them against the draws.

The procedure of a job:
  1. the lock deck (1 ps step): two windows of the pumps' mean current against the PFDs' measured
     input errors give the charge line; its zero is the error e0 at which the loop rests. Where
     that zero lies outside the two windows' errors by more than their spacing (a line drawn far
     from its points), one more lock deck with the drivers at the delta of that zero adds a point,
     and e0 is the zero of the line through the two points nearest it (lock_zero; at most
     LOCK_EXTRA_POINTS decks more, then the job fails). (Bench duty runs it once a corner: no
     mismatch, and the PFDs compare rising edges alone.)
  2. the first phase deck, codes at their middles (duty 256, shift 64): WARM_CYCLES from the
     operating point, the line's error (the mean of both PFDs' inputs) over LINE_CYCLES, then VCTRL
     steps (the first on LINE_GAIN_S_PER_V, later secants, each the whole distance left over the
     line's gain) until the error is within LOCK_TOL_S of e0 (find_lock). VCTRL stays inside the
     band's window (vctrl_window: the pump's window at the corner); where the line at a bound
     still wants VCTRL beyond it, the band steps as the logic's band search would (a larger code
     slower) and the search starts again in the new band; at most MAX_LOCK_STEPS windows (a
     count), and the job fails plainly where they run out or no band's window reaches the lock.
     Every later phase deck runs in the band found here (printed: <job>_band, _bands_tried). The
     last window (MEAS_CYCLES, SEL 0, 1, 2, 3 two cycles each, the second of each read)
     is the pre-trim point: the four rising spacing errors and the duties at the buffers'
     outputs, and each slice's current in each SEL state.
  3. the plant (BenchPlant): each phase's high time and rising edge at the latest measured codes,
     the DACs' moves from the corner's tables (DUTY_TABLE: bench act's measured ends, as a power
     of the way to each end; the shift DAC's table of bench act in tests/cases) refitted a phase
     from the last two points, and each slice's four trips from its currents (the gain the secant
     of the last two points where both currents lie in the mode's linear range, X_LIN_S, else the
     nominal GAIN_A_PER_S; the job prints which). TrimPP runs on it until it settles; its end A
     (the frozen codes) is the next point. Where it does not settle (it saturates, or runs out of
     MAX_SLOTS), the codes where it stopped (its searches' means, TrimUnsettled) are the next
     point.
  4. a phase deck at those codes and the lock's VCTRL (a new operating point: the DACs' ladders
     take their DC state there, with no settling wait), WARM_CYCLES, one window as in 2; the plant
     is rebuilt from it and TrimPP run again; this repeats until the measured point lies within
     one code (every DAC) of both ends of the final dither on the plant rebuilt from it (at most
     MAX_POINTS). Where the trim settles on neither plant of a point (the measured tables, then
     the refitted ones), the next point is at the codes where it stopped on the measured tables,
     and the search stops only where those codes repeat a point measured already. A job that does
     not converge in MAX_POINTS, or stops on such a repeat, fails: it gives no trimmed figure,
     prints why (the trim's own error text too) and what it measured (print_partial), and the
     bench exits non-zero after printing every job.
  5. the trimmed figures: the last measured point (end A) and the dither's other end (end B), which
     the plant predicts from end A by the DACs' tables and is not simulated; for each phase the end
     with the larger error (spacing, or distance of the duty from 50 %).

Time steps: the lock deck at 1 ps (LOCK_TMAX: bench charge found 2 ps some 80 nA off the charge
line, 1 ps within 4 nA: design note "Closed loop: the loop's own charge curve at a held VCTRL");
the phase decks at 2 ps (TMAX).

What is not in the decisions: the comparators' own offsets (the comparators are not in the phase
deck: with the slices' nodes held their inputs would sit at zero difference). Each search of a
chopped pair trips at the comparator's offset over the detector's gain with opposite signs, and the
frozen code is the pair's mean, where it cancels to 0.0064 ps a mV or less (datasheet, "Trim error
budget": 0.02 to 0.04 ps at 6.5 mV sigma). Nor the RTL's dead band: TrimPP's own.

Cost: the lock deck some 85 s of CPU (each deck that lock_zero adds as much again), a phase deck
some 200 s (its operating point some 40 s and some 4 ns of transient at about 38 s a nanosecond);
cpu_s and each job's simulated ns are printed.
"""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from kniq.logic import TrimPP  # noqa: E402
from kniq.measure import MeasureError, edges, phase_errors, read_wrdata  # noqa: E402
from kniq.mismatch import Unique, parse_subckts  # noqa: E402
from kniq.rtlparams import load as rtl_load  # noqa: E402
from kniq.spacing import next_after, spacing_errors  # noqa: E402
from kniq.trimplant import read_shift_table  # noqa: E402

FIN_HZ = 4e9
PERIOD = 1 / FIN_HZ
TEDGE = 15e-12
RSRC = 50.0
CLOAD = 8e-15
TMAX = "2p"               # the phase decks' largest step: at tt the same window at 1 and 2 ps gave spacings
                          # within 0.03 ps, high times within 0.01 ps and the slices' currents within 5 nA
                          # (0.08 ps), at 0.6 of the CPU (design note "Benches quad and duty: a lock deck
                          # and a phase deck a code point"); 4 ps collapsed the time step at the receiver
                          # (the same note)
T_CLK = 0.2e-9            # the link clock's first edge
T_STOP_MAX = 30e-9        # the phase decks' .tran stop (a session runs some 3 ns, 8 ns after a power-up; a
                          # first session whose lock search takes all its MAX_LOCK_STEPS some 20 ns more)
MEAS_CYCLES = 8           # cycles of a figure window (the figure definitions: 8 or more)
SUB_CYCLES = 2            # cycles a SEL state within a figure window
SUB_SKIP_S = 1 * PERIOD   # the first cycle of each SEL part is not used for the slice current: the first
                          # cycle after a SEL change is far off (up to 3.7 uA); the second and third
                          # agreed within 2 % (bench quad, tt, seed 2, commit 44a5e09: SEL 1 294 / 289 nA,
                          # SEL 2 -1599 / -1600 nA)
MAX_POINTS = 4            # code points after the pre-trim one (a session each): from a 40 % input the
                          # second point still left the duties 1 % from 50 (bench duty, tt, design note
                          # "Benches quad and duty: a lock deck and a phase deck a code point")
MAX_SLOTS = 512           # TrimPP slots on a plant before it is called unsettled

# bench loop's band and pump code at each corner (bench charge's CORNER_DEFAULTS), and the VCTRL
# to start at: tt the zero of the charge curve at the 1 ps step (0.25278 V, design note "Closed
# loop: the loop's own charge curve at a held VCTRL"); ss and ff bench loop's lock VCTRL there
CORNER = {"tt": (2, 3, 0.2528), "ss": (1, 3, 0.2758), "ff": (4, 3, 0.2526)}
# the duty DAC's moves at codes 0 and 511 against 256 (bench act, datasheet "Trim actuators", cells of
# commit 8f33fe1): (high time at 0, at 511; rising edge at 0, at 511, later positive), ps
DUTY_TABLE = {"tt": (-35.50, 53.87, 18.58, -24.00), "ss": (-53.26, 74.53, 28.18, -36.77),
              "ff": (-33.05, 53.85, 18.85, -18.59)}
# the slices' nominal current gains (A per s of the mode's quantity): bench det_pp's voltage gains
# (+-5.2 mV/ps duty, +-8.6 mV/ps spacing, tt) over twice the fitted node resistance (34 kohm);
# used only where two points of one job did not move the quantity by GAIN_MIN_DX_S
GAIN_A_PER_S = (76e-9 / 1e-12, -76e-9 / 1e-12, 126e-9 / 1e-12, -126e-9 / 1e-12)
GAIN_MIN_DX_S = 1.0e-12
# A slice's linear range (trip_of, linear_current): the held currents whose quantity lies within
# X_LIN_S of the mode's trip on the nominal gain, |I| <= |G| X_LIN_S (0.91 uA in the duty modes,
# 1.51 uA in the spacing modes), inside the held reading's swing SWING_A. Only where both points'
# currents lie in it is their secant taken for the gain; else the nominal gain stands and the job
# prints so (<job>_gain_source_slice<k>). Sources:
# - X_LIN_S: the span over which the held reading was measured straight: design note "Benches quad
#   and duty on the per-phase trim: a held slice trips where the free slice does, and the DACs'
#   codes do not move it" (tt, no mismatch, PH90's high time at five points 4 ps apart: the held
#   SEL 0 reading's last three steps equal within 2 %, its trip 1.1 to 3.5 ps past the last point);
#   bench det_pp's nominal lines reach 11.3 ps from the spacing modes' trips (+-4 ps about a
#   quarter period, trips +-7.3 ps: datasheet, "Per-phase detector and comparator"). Beyond it the
#   reading was not measured, and the first cycle after a SEL change read up to 3.7 uA (SUB_SKIP_S).
# - SWING_A: the detector's swing as the bench holds it, half the tail current (kniq_qdet_pp's
#   header: 14.3 uA at a 0.12 V drain), the most that (I_p - I_n) / 2 can carry when one side takes
#   the whole tail; the time mean of a fully switched pair, (I_T / T) (x - trip), is 57 nA/ps in
#   the duty modes (the held slice measured 61), so X_LIN_S lies well inside it.
X_LIN_S = 12e-12
SWING_A = 14.3e-6 / 2

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters|"
                        r"[Uu]nknown subckt|[Cc]ould not find", re.M)
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed", re.I)
PHASES = ("ph0", "ph90", "ph180", "ph270")
WAVES = (["v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)", "v(xdut.ref)", "v(xdut.fb)",
          "v(xdut.ref_n)", "v(xdut.fb_n)", "i(vvctrl)"] + [f"i(vhd{k})" for k in range(4)])
PROBES = ("xdet0.ninv_a_n", "xbias.nref_sw")   # two devices whose offsets each session prints back
DRAW_TOL_V = 1e-6         # ngspice prints them to six digits: a printed offset within 1 uV of its draw


class BenchError(RuntimeError):
    """A simulation failed or a waveform could not be measured: the bench exits non-zero."""


class JobFailed(BenchError):
    """A job that failed, with what it had measured until then (result)."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


class PowerUp(Exception):
    """The operating point failed and the session was reopened as a power-up start."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff or scripts/deck.tcl")
    return value


# ---------------------------------------------------------------------------------------------
# Measurement of one window (each function here has its tests in tests/test_ppbench.py)


def mean_over(t, y, t_from, t_to):
    """Mean of y from t_from to t_to (s) by the trapezoid rule, the ends interpolated. Raises
    MeasureError when the window is not inside the samples or a sample is not finite."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape or t.size < 2:
        raise MeasureError("mean_over: time and value must be 1-D of one length, 2 or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("mean_over: a sample is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("mean_over: time does not increase")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"mean_over: the window {t_from:.4g} to {t_to:.4g} s is not inside the samples")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inside], [t_to]))
    yy = np.concatenate(([np.interp(t_from, t, y)], y[inside], [np.interp(t_to, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t_to - t_from))


def edge_places(rises, t_clk, period, cycles):
    """Each phase's rising edge against the input clock (s): the mean of (edge - n period - t_clk)
    over its first `cycles` edges, in [0, period) (n whole cycles, the same n for edges that wrap
    within the window). Raises MeasureError for too few edges or edges that wander by more than a
    quarter period."""
    out = []
    for k, r in enumerate(rises):
        r = np.sort(np.asarray(r, dtype=float))
        if r.size < cycles:
            raise MeasureError(f"{PHASES[k]}: {r.size} rising edges, {cycles} wanted")
        r = r[:cycles] - t_clk
        n = np.round((r - r[0]) / period)
        d = r - r[0] - n * period
        if np.any(np.abs(d) > period / 4):
            raise MeasureError(f"{PHASES[k]}: its rising edges wander by more than a quarter period")
        out.append(float((r[0] + np.mean(d)) % period))
    return out


def rising_places(place0, spacing_err, period, centre=None):
    """The four rising edges as the plant takes them (s): PH0's place (wrapped into half a period
    either side of centre, PH0's place at an earlier point of the job, so that a job's points do
    not wrap apart) and each later phase a spacing after the one before: r_k = r_0 + the sum of
    (s_j + T/4), j < k."""
    if len(spacing_err) != 4 or not all(math.isfinite(x) for x in list(spacing_err) + [place0]):
        raise MeasureError("rising_places: PH0's place and four finite spacings are needed")
    r0 = place0 if centre is None else centre + ((place0 - centre + period / 2) % period) - period / 2
    out = [r0]
    for k in range(3):
        out.append(out[-1] + spacing_err[k] + period / 4)
    return out


def high_times(rises, falls, period, cycles):
    """Each phase's mean high time (s) over its first `cycles` rising edges (each to the first
    falling edge after it)."""
    out = []
    for k in range(4):
        r = np.sort(np.asarray(rises[k], dtype=float))
        if r.size < cycles:
            raise MeasureError(f"{PHASES[k]}: {r.size} rising edges, {cycles} wanted")
        out.append(float(np.mean(next_after(r[:cycles], np.sort(np.asarray(falls[k], dtype=float)),
                                            period, f"{PHASES[k]} high time"))))
    return out


def slice_quantities(high, spacing_err, period):
    """The quantity each slice's modes compare (s): x_duty[k] = h_k (SEL 0 / 1, against half a
    period) and x_xor[k] = s_k + T/4 + (h_{k+1} - h_k) / 2 (SEL 2 / 3, against a quarter period),
    s_k the rising spacing error PHk -> PHk+1 (kniq_qdet_pp; trimplant's docstring)."""
    h = [float(x) for x in high]
    s = [float(x) for x in spacing_err]
    if len(h) != 4 or len(s) != 4:
        raise MeasureError("four high times and four spacings are needed")
    if not all(math.isfinite(x) for x in h + s):
        raise MeasureError("a high time or spacing is not finite")
    return h, [s[k] + period / 4 + (h[(k + 1) % 4] - h[k]) / 2 for k in range(4)]


def linear_current(gain, x_lin=X_LIN_S, swing=SWING_A):
    """The largest held current (A) of a slice's mode inside its linear range: the nominal gain
    (A/s) times X_LIN_S, at most the held reading's swing SWING_A (see GAIN_A_PER_S)."""
    return min(abs(gain) * x_lin, swing)


def trip_of(x, current, gain, x2=None, current2=None, min_dx=GAIN_MIN_DX_S, i_lin=None):
    """(trip, gain, secant) of one slice's mode: the quantity x (s) at which its current (A) is
    zero, on a straight line I = G (x - trip). With a second point (x2, current2) whose quantity
    differs by min_dx or more, and where both currents lie in the mode's linear range (abs at most
    i_lin, A; default linear_current(gain)), G is their secant where it has the sign of the
    nominal `gain` (A/s) and lies within a factor of 4 of it (secant True); else the nominal gain
    (secant False). Raises MeasureError on a value that is not finite or a zero nominal gain."""
    vals = [x, current, gain] + ([x2, current2] if x2 is not None else [])
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in vals):
        raise MeasureError("trip_of: a value is not finite")
    if gain == 0:
        raise MeasureError("trip_of: zero gain")
    i_lin = linear_current(gain) if i_lin is None else i_lin
    if x2 is not None and abs(x2 - x) >= min_dx and abs(current) <= i_lin and abs(current2) <= i_lin:
        g = (current2 - current) / (x2 - x)
        if g != 0 and (g > 0) == (gain > 0) and 0.25 <= g / gain <= 4:
            return x - current / g, g, True
    return x - current / gain, gain, False


def gain_note(x, current, gain, x2=None, current2=None, min_dx=GAIN_MIN_DX_S, i_lin=None):
    """Where trip_of's gain for these arguments comes from: "secant", or why the nominal gain
    stands: "one point", "moved too little", "outside the linear range" (a current beyond
    i_lin), "secant refused" (its sign, or a factor of 4 from the nominal)."""
    if x2 is None:
        return "one point"
    if abs(x2 - x) < min_dx:
        return "moved too little"
    i_lin = linear_current(gain) if i_lin is None else i_lin
    if abs(current) > i_lin or abs(current2) > i_lin:
        return "outside the linear range"
    return "secant" if trip_of(x, current, gain, x2, current2, min_dx, i_lin)[2] else "secant refused"


def pfd_error(ref_rise, fb_rise, period):
    """Mean of FB rising - REF rising (s) over the given REF edges (kniq.measure.phase_errors)."""
    _, err = phase_errors(ref_rise, fb_rise, period)
    return float(np.mean(err))


# ---------------------------------------------------------------------------------------------
# The plant the trim is run on, from one job's measurements


def duty_tables(process, bits=9, power=1.0):
    """(dh, dr): the duty DAC's high-time move and rising-edge move (later positive) against the
    middle code, every code, s: from the middle to each end as f ** power, f the code's share of
    the way to that end, through bench act's end figures (DUTY_TABLE). power 1 is two straight
    lines; the cell's steps about the middle are several times smaller than at the ends (datasheet,
    "Trim actuators"), which a power above 1 follows."""
    h0, h1, r0, r1 = DUTY_TABLE[process]
    mid, top = 1 << (bits - 1), (1 << bits) - 1
    dh, dr = [], []
    for c in range(1 << bits):
        f = ((c - mid) / (top - mid) if c >= mid else (mid - c) / mid) ** power
        dh.append((h1 if c >= mid else h0) * f * 1e-12)
        dr.append((r1 if c >= mid else r0) * f * 1e-12)
    return tuple(dh), tuple(dr)


def duty_power(process, u_from, u_to, moved, bits=9, lo=1.0, hi=4.0):
    """The power of duty_tables (lo to hi) whose high-time move from code u_from to u_to is
    `moved` (s), by bisection (the move's size falls as the power rises for codes inside the
    range); None where the codes are equal, on opposite sides of the middle, or no power in
    [lo, hi] gives the move's sign and size."""
    mid = 1 << (bits - 1)
    if u_from == u_to or (u_from - mid) * (u_to - mid) < 0:
        return None

    def move(pw):
        dh, _ = duty_tables(process, bits, pw)
        return dh[u_to] - dh[u_from]
    a, b = move(lo), move(hi)
    if moved == 0 or (moved > 0) != (a > 0) or not min(abs(a), abs(b)) <= abs(moved) <= max(abs(a), abs(b)):
        return None
    x0, x1 = lo, hi
    for _ in range(40):
        xm = 0.5 * (x0 + x1)
        if abs(move(xm)) > abs(moved):
            x0 = xm
        else:
            x1 = xm
    return 0.5 * (x0 + x1)


def vctrl_window(corner_name):
    """(lo, hi) V: the VCTRL window a band is held to in the lock search, the pump's control-voltage
    window of the corner (up and down currents within 10 %, the window in which bench line
    measures each band's range: the specification's figure definitions, line.f_low_ghz), as
    tests/cases/params_CORNER.json holds it from bench model's block runs at that corner (its
    vwin_lo_v and vwin_hi_v; tt 0.1230 to 0.5172 V). Raises BenchError where the file or a figure
    is missing or the window is empty."""
    from kniq.phaseplant import load_corner
    try:
        params, _ = load_corner(ROOT / "tests" / "cases" / f"params_{corner_name}.json")
    except ValueError as error:     # PhasePlantError and ModelError are ValueErrors
        raise BenchError(f"no VCTRL window for corner {corner_name}: {error}") from error
    lo, hi = float(params.vwin_lo_v), float(params.vwin_hi_v)
    if not (math.isfinite(lo) and math.isfinite(hi) and 0 < lo < hi):
        raise BenchError(f"the VCTRL window of corner {corner_name} is not a window: {lo} to {hi} V")
    return lo, hi


def shift_tables(corner_name, bits=7):
    """(vs, vh): the shift DAC's rising-edge move (earlier positive) and its change of high time
    against the middle code, every code, s, from bench act's sampled table of the corner
    (tests/cases/act_sdac_sampled_CORNER.csv, filled in linearly)."""
    path = ROOT / "tests" / "cases" / f"act_sdac_sampled_{corner_name}.csv"
    return read_shift_table(path, bits, interpolate=True)


@dataclass
class Point:
    """What one figure window measured, at codes (duty, shift). Times in s, currents in A."""
    duty: tuple
    shift: tuple
    high: list            # high times
    rise: list            # rising edges against the input clock
    spacing: list         # rising spacing errors PHk -> PHk+1
    currents: list        # currents[k][sel]: slice k's held current in SEL sel
    lock_current: float
    pfd_error: float
    t_from: float
    drift: float = 0.0    # largest change of a spacing or high time from the window's first half to its second
    pfd_error_n: float = math.nan   # FB_N rising - REF_N rising at the falling PFD (s); the line's
                                    # static error is the mean of the two PFDs' (at a 50 % input both)


@dataclass
class BenchPlant:
    """The phases about a measured point and the slices' trips: what TrimPP sees.

    h_k(u, v) = h_ref + a_k (dh(u) - dh(u_ref)) + b_k (vh(v) - vh(v_ref))
    r_k(u, v) = r_ref + a_k (dr(u) - dr(u_ref)) - b_k (vs(v) - vs(v_ref))
    with dh, dr the duty DAC's tables, vs, vh the shift DAC's, a_k and b_k this phase's scales
    (measured), r the rising edge against the input clock (later positive). DET[k] = 1 when
    (SEL 0) h_k > t0, (SEL 1) h_k < t1, (SEL 2) x_k > t2, (SEL 3) x_k < t3, x_k as slice_quantities."""
    period: float
    ref: Point
    dh: tuple              # the duty DAC's tables: one for all phases, or one a phase
    dr: tuple
    vs: tuple
    vh: tuple
    a: list
    b: list
    trips: list            # trips[k] = (t0, t1, t2, t3)

    def table(self, k):
        """Phase k's duty tables (dh, dr): its own where the plant holds one a phase."""
        if isinstance(self.dh[0], (tuple, list)):
            return self.dh[k], self.dr[k]
        return self.dh, self.dr

    def phases(self, duty, shift):
        u0, v0 = self.ref.duty, self.ref.shift
        h, r = [], []
        for k in range(4):
            dh, dr = self.table(k)
            h.append(self.ref.high[k] + self.a[k] * (dh[duty[k]] - dh[u0[k]])
                     + self.b[k] * (self.vh[shift[k]] - self.vh[v0[k]]))
            r.append(self.ref.rise[k] + self.a[k] * (dr[duty[k]] - dr[u0[k]])
                     - self.b[k] * (self.vs[shift[k]] - self.vs[v0[k]]))
        return h, r

    def quantities(self, duty, shift):
        h, r = self.phases(duty, shift)
        s = [((r[(k + 1) % 4] - r[k] + (self.period if k == 3 else 0.0)) - self.period / 4)
             for k in range(4)]
        return slice_quantities(h, s, self.period)

    def det(self, sel, duty, shift):
        xd, xx = self.quantities(duty, shift)
        t = self.trips
        if sel == 0:
            return tuple(int(xd[k] > t[k][0]) for k in range(4))
        if sel == 1:
            return tuple(int(xd[k] < t[k][1]) for k in range(4))
        if sel == 2:
            return tuple(int(xx[k] > t[k][2]) for k in range(4))
        if sel == 3:
            return tuple(int(xx[k] < t[k][3]) for k in range(4))
        raise MeasureError(f"SEL {sel!r}")

    def edge_move(self, duty, shift):
        """The largest change of an edge (s) from the reference point to these codes."""
        h0, r0 = self.phases(self.ref.duty, self.ref.shift)
        h1, r1 = self.phases(duty, shift)
        return max(max(abs(r1[k] - r0[k]), abs(r1[k] + h1[k] - r0[k] - h0[k])) for k in range(4))


def point_quantities(p, period):
    return slice_quantities(p.high, p.spacing, period)


def measured_trips(p, q=None, period=PERIOD, gains=GAIN_A_PER_S):
    """Each slice's four trips from point p's currents (and point q's, for the secant gain where the
    quantity moved between them and both currents lie in the mode's linear range): [(t0, t1, t2,
    t3)], the gains used and where each came from (gain_note) in the same shape."""
    xd, xx = point_quantities(p, period)
    qd, qx = point_quantities(q, period) if q is not None else (None, None)
    trips, used, notes = [], [], []
    for k in range(4):
        tk, gk, nk = [], [], []
        for sel in range(4):
            x = xd[k] if sel < 2 else xx[k]
            x2 = None if q is None else (qd[k] if sel < 2 else qx[k])
            i2 = None if q is None else q.currents[k][sel]
            t, g, _ = trip_of(x, p.currents[k][sel], gains[sel], x2, i2)
            tk.append(t)
            gk.append(g)
            nk.append(gain_note(x, p.currents[k][sel], gains[sel], x2, i2))
        trips.append(tuple(tk))
        used.append(tuple(gk))
        notes.append(tuple(nk))
    return trips, used, notes


def dac_scales(p, q, tables, old_a, old_b, lo=0.05, hi=10.0, lo_shift=0.25, hi_shift=4.0):
    """Each phase's scales (a_k, b_k) of the duty and the shift DAC's tables from the move between
    points q (earlier) and p: dh = a ddh + b dvh, dr = a ddr - b dvs, solved a phase. Where a DAC did
    not move (its code unchanged), or the solution is ill-conditioned or outside [lo, hi], that
    phase keeps its old scales. The shift DAC's table is bench act's measured one, and its scale
    is held to lo_shift to hi_shift. (The duty DAC's table is two straight lines through bench act's
    ends; about the middle code its steps are several times smaller, and the first move of the
    run of commit 44a5e09 came out at about a quarter of the table's: lo is well below that.)"""
    dh_t, dr_t, vs_t, vh_t = tables
    a, b = list(old_a), list(old_b)
    for k in range(4):
        m = np.array([[dh_t[p.duty[k]] - dh_t[q.duty[k]], vh_t[p.shift[k]] - vh_t[q.shift[k]]],
                      [dr_t[p.duty[k]] - dr_t[q.duty[k]], -(vs_t[p.shift[k]] - vs_t[q.shift[k]])]])
        y = np.array([p.high[k] - q.high[k], p.rise[k] - q.rise[k]])
        du, dv = p.duty[k] != q.duty[k], p.shift[k] != q.shift[k]
        if du and dv and abs(np.linalg.det(m)) > 1e-26:
            sa, sb = np.linalg.solve(m, y)
            if lo <= sa <= hi:
                a[k] = float(sa)
            if lo_shift <= sb <= hi_shift:
                b[k] = float(sb)
        elif du and abs(m[0, 0]) > 0.5e-12:
            sa = (y[0] - b[k] * m[0, 1]) / m[0, 0]
            if lo <= sa <= hi:
                a[k] = float(sa)
        elif dv and abs(m[1, 1]) > 0.5e-12:
            sb = (y[1] - a[k] * m[1, 0]) / m[1, 1]
            if lo_shift <= sb <= hi_shift:
                b[k] = float(sb)
    return a, b


def refit(corner, p, q, plant, powers):
    """The plant's DAC model after point p (q the point before): each phase's shift scale from
    dac_scales on its own tables, and its duty table's power (duty_power) from the high time's
    move less the shift DAC's predicted part, the table's ends kept at bench act's (scale 1);
    where no power fits, dac_scales' duty scale on the old power. Returns (a, b, powers)."""
    a, b, powers = list(plant.a), list(plant.b), list(powers)
    for k in range(4):
        dh_k, dr_k = plant.table(k)
        ak, bk = dac_scales(p, q, (dh_k, dr_k, plant.vs, plant.vh), plant.a, plant.b)
        b[k] = bk[k]
        moved = (p.high[k] - q.high[k]) - b[k] * (plant.vh[p.shift[k]] - plant.vh[q.shift[k]])
        pw = duty_power(corner.process, q.duty[k], p.duty[k], moved)
        if pw is not None:
            powers[k], a[k] = pw, 1.0
        else:
            a[k] = ak[k]
    return a, b, powers


def measured_tables(points, k, base_dh, base_dr, vs, vh, b_k):
    """Phase k's duty tables (dh, dr) through the job's own measured points: the duty DAC's part of
    each point's high time and rising edge (the shift DAC's predicted part, scale b_k, taken off),
    interpolated linearly between the codes measured, and outside them the base tables' shape
    (bench act's, as refitted) from the nearest measured code. Where the measured high times are
    not monotonic in the code (or fewer than two codes were measured) the base tables stand.
    Returns (dh, dr) as tuples over every code."""
    by_code = {}
    for p in points:
        u, v = p.duty[k], p.shift[k]
        by_code.setdefault(u, []).append((p.high[k] - b_k * vh[v], p.rise[k] + b_k * vs[v]))
    codes = sorted(by_code)
    if len(codes) < 2:
        return tuple(base_dh), tuple(base_dr)
    hs = [float(np.mean([x[0] for x in by_code[u]])) for u in codes]
    rs = [float(np.mean([x[1] for x in by_code[u]])) for u in codes]
    steps = np.diff(hs)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        return tuple(base_dh), tuple(base_dr)
    n = len(base_dh)
    dh, dr = [], []
    for c in range(n):
        if c <= codes[0]:
            dh.append(hs[0] + base_dh[c] - base_dh[codes[0]])
            dr.append(rs[0] + base_dr[c] - base_dr[codes[0]])
        elif c >= codes[-1]:
            dh.append(hs[-1] + base_dh[c] - base_dh[codes[-1]])
            dr.append(rs[-1] + base_dr[c] - base_dr[codes[-1]])
        else:
            dh.append(float(np.interp(c, codes, hs)))
            dr.append(float(np.interp(c, codes, rs)))
    return tuple(dh), tuple(dr)


class TrimUnsettled(MeasureError):
    """TrimPP did not settle on a plant: it saturated or ran out of slots. codes: (duty codes,
    shift codes) of its searches' means where it stopped (TrimPP.mean_codes, what its rest
    drives), from which a job takes its next point."""

    def __init__(self, message, codes):
        super().__init__(message)
        self.codes = codes


def dither_ends(plant, max_slots=MAX_SLOTS):
    """(end A, end B, slots): end A the codes where TrimPP freezes on the plant, end B the codes of
    the means one more round of the searches' decisions later (the other end of the final dither;
    the same as A where every search holds). Each end is (duty codes, shift codes). Raises
    TrimUnsettled (a MeasureError, with the trim's codes where it stopped) where the trim
    saturates or does not settle within max_slots."""
    trim = TrimPP()
    slots = None
    for cycle in range(max_slots * trim.slot_cycles):
        o = trim.outputs()
        if o.sat:
            codes = tuple(tuple(int(x) for x in c) for c in trim.mean_codes())
            raise TrimUnsettled(f"the trim saturates on the plant (cal_fail, rule {o.sat_rule}) after {cycle} "
                                f"cycles, at duty {' '.join(map(str, codes[0]))} shift "
                                f"{' '.join(map(str, codes[1]))}", codes)
        if o.settled:
            slots = cycle / trim.slot_cycles
            break
        trim.step(plant.det(o.sel, o.duty, o.shift))
    if slots is None:
        codes = tuple(tuple(int(x) for x in c) for c in trim.mean_codes())
        raise TrimUnsettled(f"the trim does not settle on the plant within {max_slots} slots; its means at duty "
                            f"{' '.join(map(str, codes[0]))} shift {' '.join(map(str, codes[1]))}", codes)
    a = (tuple(trim.duty), tuple(trim.shift))
    # one more round: every search decides once more in its own slot, from the frozen state
    trim.resume()
    for _ in range(trim.round_cycles):
        o = trim.outputs()
        trim.step(plant.det(o.sel, o.duty, o.shift))
        if trim.sat:
            break
    b = trim.mean_codes()
    return a, b, slots


def check_decisions(plant, p):
    """The slices' measured decisions at point p (the sign of each held current) against the
    plant's decisions at p's codes: a list of (slice, sel) where they differ."""
    out = []
    for sel in range(4):
        want = plant.det(sel, p.duty, p.shift)
        for k in range(4):
            if int(p.currents[k][sel] > 0) != want[k]:
                out.append((k, sel))
    return out


def worse_end(values_a, values_b, target):
    """A phase's figure at the end whose value lies farther from target (ties: the first)."""
    return [a if abs(a - target) >= abs(b - target) else b for a, b in zip(values_a, values_b)]


# ---------------------------------------------------------------------------------------------
# The deck and the session


class Corner:
    """What the sign-off command gives a command bench, and the netlists of this run: the signoff
    netlist as it is (the leaf blocks and kit cells), kniq_line, and the two decks' tops derived
    from cells/kniq_ana.sp (phase_top, lock_top). With mismatch, each job's seed gives every
    device below the deck's xdut its own fixed offset (kniq.mismatch.Unique), the same device the
    same offset in both decks."""

    def __init__(self, mismatch):
        self.header = environment("SIGNOFF_HEADER")
        self.folder = pathlib.Path(environment("SIGNOFF_DIR"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.process = environment("SIGNOFF_PROCESS")
        self.name = os.environ.get("SIGNOFF_CORNER", self.process)
        if self.process not in CORNER:
            raise BenchError(f"no band, pump code and start VCTRL for process {self.process}")
        self.band, self.icp, self.v_start = CORNER[self.process]
        self.window = vctrl_window(self.name)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
        text = self.netlist.read_text()
        for cell in ("kniq_ddac", "kniq_sdac", "kniq_qdet_pp", "kniq_cp", "kniq_pfd", "kniq_tap", "kniq_buf",
                     "INVx1_ASAP7_75t_R"):
            if not re.search(rf"(?im)^\.subckt\s+{cell}\b", text):
                raise BenchError(f"the netlist has no {cell}: the bench's cell list must hold it")
        self.mismatch = mismatch
        self.tops = self.folder / "tops.spice"
        line = (ROOT / "cells" / "kniq_line.sp").read_text()
        tops = phase_top() + "\n" + lock_top()
        self.tops.write_text("* the decks' tops, derived from cells/kniq_ana.sp by benches/ppbench.py\n" + tops)
        self.cells = parse_subckts(text, line, tops)
        self.devices = None
        if mismatch:
            probe = Unique(self.cells, 1)
            probe.cell("xdut", PHASE_TOP)
            self.devices = len(probe.draws)
        self.ports = ana_body()[0]
        dh, dr = duty_tables(self.process, rtl_load().TrimDutyBits)
        vs, vh = shift_tables(self.name, rtl_load().TrimShiftBits)
        self.tables = (dh, dr, vs, vh)

    def files(self):
        """The netlist files every deck includes after the header."""
        return [self.netlist, ROOT / "cells" / "kniq_line.sp", self.tops]

    def top(self, seed, which, tag, zero=()):
        """(subcircuit name, extra netlist file or None) of a deck's top for a seed (None: no
        mismatch), and the draws {device path: V}. zero: device paths (below xdut, as the draws
        name them) whose offsets are 0 in this deck, every other device keeping the seed's draw
        (bench lock_mm); a path that names no device of the deck, or a zero with no seed, raises
        BenchError."""
        zero = tuple(zero)
        if seed is None:
            if zero:
                raise BenchError(f"{tag}: offsets to zero in a deck with no mismatch")
            return which, None, {}
        u = Unique(self.cells, seed, zero)
        name = u.cell("xdut", which)
        missing = sorted(u.zero - u.zeroed)
        if missing:
            raise BenchError(f"{tag}: {len(missing)} paths to zero name no device of {which}: "
                             + ", ".join(missing[:5]))
        path = self.folder / f"{tag}_{which}_seed{seed}.spice"
        what = f", {len(u.zeroed)} of them set to 0" if zero else ""
        path.write_text(f"* {which} with seed {seed}'s threshold offsets{what} (benches/ppbench.py, "
                        "kniq.mismatch.Unique)\n" + u.text())
        return name, path, u.draws


# ---------------------------------------------------------------------------------------------
# The two decks' tops, derived from kniq_ana's own text, so that they follow the IP
#
# phase_top (kniq_ana_phase): kniq_ana less its two pumps, the loop capacitor, the divider and the
#   four comparators, and the line-activity divider (xact0..xact3 and its dummies). VCTRL is
#   held by the bench, so the pumps and the capacitor only load a held node; the comparators decide
#   nothing while the slices' integrating nodes and outputs are held (the decisions are the held
#   currents' signs); the divider clocks only the comparators and the logic, and the activity
#   divider feeds only the logic (its first flip-flops load the dummy inverters' outputs, two
#   inverters from the taps). Every block on the phases' path stays: the line, its bias, the PFDs as the loop-side
#   taps' loads, the dummies, the buffers, the duty and shift DACs, the four detector slices.
# lock_top (kniq_ana_lock): the loop side alone: both PFDs, both pumps, the bias, the PFDs' clear,
#   the loop-side taps' loads (the four dummy inverter pairs) and their wire;
#   the bench drives ref, fb, ref_n and fb_n through taps of its own and holds VCTRL.
PHASE_TOP = "kniq_ana_phase"
LOCK_TOP = "kniq_ana_lock"
PHASE_DROP = ("xcp", "xcpn", "xlcap", "xdiv", "xcmp0", "xcmp1", "xcmp2", "xcmp3", "xact0", "xact1", "xact2",
              "xact3", "xact_dum", "xact_drf", "xact_drn")
PHASE_PORTS_DROP = ("CKL", "DET0", "DET1", "DET2", "DET3", "ICP0", "ICP1", "ICP2", "ICP3", "FBACT")
LOCK_KEEP = ("xpfd", "xpfdn", "xearly_n_load", "xcp", "xcpn", "xbias", "xclr_inv", "xclr_nand", "xdumin_rf",
             "xdumld_rf", "xdumin_fb", "xdumld_fb", "xdumin_rn", "xdumld_rn", "xdumin_fn", "xdumld_fn")
LOCK_PORTS = ("ref", "fb", "ref_n", "fb_n", "vctrl", "ICP0", "ICP1", "ICP2", "ICP3", "PRESET", "EN", "EARLY",
              "EARLY_N", "VDD", "VSS")


def ana_body(text=None):
    """(ports, body lines) of kniq_ana (continuations joined)."""
    text = (ROOT / "cells" / "kniq_ana.sp").read_text() if text is None else text
    cells = parse_subckts(text)
    if "kniq_ana" not in cells:
        raise BenchError("cells/kniq_ana.sp has no .subckt kniq_ana")
    head, body = cells["kniq_ana"]
    return head.split()[2:], [l for l in body if l.strip() and not l.lstrip().startswith("*")]


def _instance(line):
    w = line.split()
    return w[0].lower() if w and w[0][0] in "xX" else None


def phase_top(text=None):
    """The text of kniq_ana_phase (see above). Raises BenchError where kniq_ana lacks a block
    that it drops."""
    ports, body = ana_body(text)
    found = {_instance(l) for l in body}
    missing = [x for x in PHASE_DROP if x not in found]
    if missing:
        raise BenchError(f"kniq_ana has no {', '.join(missing)}: the phase deck's top cannot be derived")
    keep = [l for l in body if _instance(l) not in PHASE_DROP]
    used = {w.lower() for l in keep for w in l.split()[1:]}
    ports = [p for p in ports if p not in PHASE_PORTS_DROP]
    dangling = [p for p in ports if p.lower() not in used]
    if dangling:
        raise BenchError(f"kniq_ana_phase would have unconnected ports: {', '.join(dangling)}")
    return "\n".join([f".subckt {PHASE_TOP} " + " ".join(ports)] + keep + [f".ends {PHASE_TOP}"]) + "\n"


def lock_top(text=None):
    """The text of kniq_ana_lock (see above): the kept instances and the wire capacitors of their
    nets."""
    _, body = ana_body(text)
    inst = [l for l in body if _instance(l) in LOCK_KEEP]
    if {_instance(l) for l in inst} != set(LOCK_KEEP):
        raise BenchError("kniq_ana lacks a loop-side block: the lock deck's top cannot be derived")
    nets = {w.lower() for l in inst for w in l.split()[1:-1]}
    wires = [l for l in body if l.split()[0].lower().startswith("cw_") and l.split()[1].lower() in nets]
    missing = [p for p in LOCK_PORTS if p.lower() not in nets]
    if missing:
        raise BenchError(f"kniq_ana_lock would have unconnected ports: {', '.join(missing)}")
    return "\n".join([f".subckt {LOCK_TOP} " + " ".join(LOCK_PORTS)] + inst + wires + [f".ends {LOCK_TOP}"]) + "\n"


def code_bits(duty, shift, duty_bits=9, shift_bits=7):
    """{port: bit} of the four duty and four shift codes (offset binary, bit 0 the LSB)."""
    out = {}
    for k in range(4):
        if not 0 <= duty[k] < 1 << duty_bits or not 0 <= shift[k] < 1 << shift_bits:
            raise BenchError(f"code outside the DACs' range: duty {duty}, shift {shift}")
        for b in range(duty_bits):
            out[f"DU{k}_{b}"] = (duty[k] >> b) & 1
        for b in range(shift_bits):
            out[f"SH{k}_{b}"] = (shift[k] >> b) & 1
    return out


def control_bits(band, icp, sel):
    out = {f"B{k}": (band >> k) & 1 for k in range(4)}
    out.update({f"ICP{k}": (icp >> k) & 1 for k in range(4)})
    out.update({"PRESET": 0, "EN": 1, "SEL0": sel & 1, "SEL1": (sel >> 1) & 1})
    return out


MID_DUTY = (256,) * 4
MID_SHIFT = (64,) * 4


POWER_UP_SHIFT = 5e-9      # a power-up start: supplies ramped from 0 over 100 ps, every time of the
                           # job this much later (the line starts near 2.8 ns and settles near 5.5 ns
                           # from 0 V: the former bench quad, tt, seed 1)


def phase_deck(corner, top, extra, duty_in, path, vctrl, duty, shift, power_up=False, band=None):
    """The phase deck of one point (no control section: the session drives ngspice through its
    pipe): kniq_ana_phase as xdut (top: its name, the seed's copy where there is mismatch; extra:
    the file that holds that copy), VCTRL held, the slices' nodes held, codes (duty, shift).
    power_up: supplies ramped from 0 and `uic`, the clock and every later time POWER_UP_SHIFT
    later (for a draw whose operating point does not converge)."""
    shift_t = POWER_UP_SHIFT if power_up else 0.0
    ports = [p for p in corner.ports if p not in PHASE_PORTS_DROP]
    levels = phase_levels(corner, 0, duty, shift, band)
    nets = {p: p.lower() for p in levels}
    nets.update({"CKP": "ckp", "CKN": "ckn", "PH0": "ph0", "PH90": "ph90", "PH180": "ph180",
                 "PH270": "ph270", "EARLY": "early", "EARLY_N": "early_n", "VDD": "vdd_ip", "VSS": "0"})
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BenchError(f"kniq_ana_phase has ports the bench does not drive: {', '.join(missing)}")
    high = duty_in * PERIOD
    lines = [f"* per-phase trim bench, phase deck at {corner.name} (written by benches/ppbench.py)",
             f".include {corner.header}"] + [f".include {f}" for f in corner.files()]
    if extra is not None:
        lines.append(f".include {extra}")
    lines += ["xdut " + " ".join(nets[p] for p in ports) + f" {top}",
              f".param cload={CLOAD}",
              ] + (["vdd_ip vdd_ip 0 pwl(0 0 100p {vdd})", "vdd_tb vdd_tb 0 pwl(0 0 100p {vdd})"]
                   if power_up else ["vdd_ip vdd_ip 0 {vdd}", "vdd_tb vdd_tb 0 {vdd}"]) + [
              f"vckp ckp_s 0 pulse(0 {{vdd}} {T_CLK + shift_t:.6e} {TEDGE:.3e} {TEDGE:.3e} {high - TEDGE:.6e} {PERIOD:.6e})",
              f"vckn ckn_s 0 pulse({{vdd}} 0 {T_CLK + shift_t:.6e} {TEDGE:.3e} {TEDGE:.3e} {high - TEDGE:.6e} {PERIOD:.6e})",
              f"rckp ckp_s ckp {RSRC}", f"rckn ckn_s ckn {RSRC}",
              # bench instruments: VCTRL held; each slice's integrating nodes held together
              f"vvctrl xdut.vctrl 0 {vctrl:.6f}"]
    lines += [f"vhd{k} xdut.xdet{k}.int_p xdut.xdet{k}.int_n 0" for k in range(4)]
    # and the filtered outputs held together too (as in the IP, where the comparators hang there)
    lines += [f"vho{k} xdut.detp{k} xdut.detn{k} 0" for k in range(4)]
    lines += driver_lines(levels, corner.vdd)
    lines += [f"c{p} {p} 0 {{cload}}" for p in PHASES]
    lines += ["xlearly 0 vdd_tb early early_load INVx1_ASAP7_75t_R",
              "xlearlyn 0 vdd_tb early_n early_n_load INVx1_ASAP7_75t_R"]
    # rshunt 10 Gohm (70 pA a node at most, against the nA currents measured) and gmin stepping
    lines += [".option method=trap klu rshunt=1e10",
              f".tran 1p {T_STOP_MAX:.6e} 0 {TMAX}" + (" uic" if power_up else ""), ".end", ""]
    path.write_text("\n".join(lines))


def phase_levels(corner, sel, duty, shift, band=None):
    """{port: bit} of the phase deck's code and control inputs: control_bits less the pumps' code
    (the phase deck has no pumps), and the trim codes; the band the corner's unless given."""
    band = corner.band if band is None else band
    out = {k: v for k, v in control_bits(band, corner.icp, sel).items() if not k.startswith("ICP")}
    out.update(code_bits(duty, shift))
    return out


def driver_lines(levels, vdd):
    """A kit inverter driving each code or control input from a DC source at its complement."""
    lines = []
    for port, bit in levels.items():
        lines += [f"vc_{port.lower()} {port.lower()}_b 0 {vdd * (1 - bit):.6g}",
                  f"xd_{port.lower()} 0 vdd_tb {port.lower()}_b {port.lower()} INVx1_ASAP7_75t_R"]
    return lines


class Session:
    """One transient of a deck at held VCTRL through ngspice's pipe: run to a time, read the
    waves, alter sources, resume. writer(path, power_up) writes the deck; levels {port: bit} are
    the code and control inputs as the deck starts."""

    def __init__(self, corner, path, vctrl, levels, duty, shift, writer):
        self.corner, self.path, self.writer = corner, path, writer
        self.log, self.sync = [], 0
        self.vctrl = vctrl
        self.levels = dict(levels)
        self.duty, self.shift, self.sel = tuple(duty), tuple(shift), 0
        self.pending = []
        self._open(power_up=False)

    def _open(self, power_up):
        self.power_up = power_up
        self.offset = POWER_UP_SHIFT if power_up else 0.0
        self.writer(self.path, power_up)
        self.wave = self.path.with_suffix(".txt").name
        self.proc = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.path.parent, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=1)
        self.started, self.now = False, 0.0

    def _send(self, commands):
        self.sync += 1
        tag = f"kniq_sync_{self.sync}"
        try:
            self.proc.stdin.write("\n".join(commands + [f"echo {tag}"]) + "\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            raise BenchError(f"{self.path.name}: ngspice ended; log in {self.dump()}") from None
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.append("".join(out))
                raise BenchError(f"{self.path.name}: ngspice ended (exit {self.proc.wait()}); log in {self.dump()}")
            if line.strip() == tag:
                break
            out.append(line)
        text = "".join(out)
        self.log.append(text)
        if not self.started and not self.power_up and OP_FAILED.search(text):
            # some draws leave the operating point without a path: a power-up start instead
            self.kill()
            self.log.append("* the operating point failed: a power-up start\n")
            self._open(power_up=True)
            raise PowerUp()
        bad = ERROR_LINE.search(text) or OP_FAILED.search(text)
        if bad:
            self.kill()
            raise BenchError(f"ngspice failed on {self.path.name}: {bad[0]}; log in {self.dump()}")
        return text

    def dump(self):
        p = self.path.with_suffix(".log")
        p.write_text("".join(self.log))
        return p

    def set(self, vctrl=None, duty=None, shift=None, sel=None, band=None):
        """Alter the held VCTRL, the codes, SEL and the band code (the change takes effect where the
        run resumes)."""
        alters = []
        if vctrl is not None and vctrl != self.vctrl:
            alters.append(f"alter @vvctrl[dc] = {vctrl:.6f}")
            self.vctrl = vctrl
        new = dict(self.levels)
        if duty is not None or shift is not None:
            self.duty = tuple(duty) if duty is not None else self.duty
            self.shift = tuple(shift) if shift is not None else self.shift
            new.update(code_bits(self.duty, self.shift))
        if sel is not None:
            self.sel = sel
            new.update({"SEL0": sel & 1, "SEL1": (sel >> 1) & 1})
        if band is not None:
            if not 0 <= band < 16:
                raise BenchError(f"band code {band} outside 0 to 15")
            new.update({f"B{k}": (band >> k) & 1 for k in range(4)})
        for port, bit in new.items():
            if bit != self.levels[port]:
                alters.append(f"alter @vc_{port.lower()}[dc] = {self.corner.vdd * (1 - bit):.6g}")
        self.levels = new
        self.pending = getattr(self, "pending", []) + alters

    def run_to(self, t):
        """Alter what is pending and simulate on to t (s, the job's time; a power-up start runs
        POWER_UP_SHIFT later)."""
        stop = t + self.offset
        if stop > 0.98 * T_STOP_MAX:
            raise BenchError(f"{self.path.name}: the job would run past {T_STOP_MAX:.3g} s")
        cmds = list(self.pending) + ["delete all", f"stop when time > {stop:.6e}",
                                     "resume" if self.started else "run"]
        try:
            self._send(cmds)
        except PowerUp:
            # the new session starts at the job's own levels (the first run_to alters nothing)
            return self.run_to(t)
        self.pending = []
        self.started, self.now = True, t

    def read(self):
        """The waves so far, in the job's time (a power-up start's shift taken off)."""
        self._send([f"wrdata {self.wave} " + " ".join(WAVES)])
        t, v = read_wrdata(self.path.parent / self.wave, len(WAVES))
        if t[-1] + 1e-15 < self.now + self.offset:
            raise BenchError(f"{self.path.name}: the run stopped at {t[-1]:.4g} s, short of "
                             f"{self.now + self.offset:.4g} s")
        return t - self.offset, v

    def close(self):
        text = self._send([f"print @n.xdut.{p}[delvtrand]" for p in PROBES])
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            pass
        rest, _ = self.proc.communicate()
        self.log.append(rest or "")
        self.dump()
        draws = {}
        for m in re.finditer(r"@n\.xdut\.(\S+?)\[delvtrand\]\s*=\s*(\S+)", text):
            draws[m[1]] = float(m[2])
        return draws

    def kill(self):
        if self.proc.poll() is None:
            self.proc.kill()
        rest, _ = self.proc.communicate()
        self.log.append(rest or "")
        self.dump()


def cycle_start(t_min):
    """The first input-clock rising edge at or after t_min (s)."""
    n = math.ceil((t_min - T_CLK) / PERIOD - 1e-9)
    return T_CLK + n * PERIOD


def line_window(s, cycles):
    """Run `cycles` cycles from the next clock edge; return the line's error at both PFDs' inputs
    (FB - REF rising, FB_N - REF_N rising, s) over them."""
    t0 = cycle_start(s.now)
    s.run_to(t0 + cycles * PERIOD + 0.3 * PERIOD)
    t, v = s.read()
    vdd = s.corner.vdd
    errs = []
    for a, b, na, nb in ((4, 5, "ref", "fb"), (6, 7, "ref_n", "fb_n")):
        ref = edges(t, v[a], vdd / 2, "rise", na)
        ref = ref[(ref >= t0) & (ref < t0 + cycles * PERIOD)]
        errs.append(pfd_error(ref, edges(t, v[b], vdd / 2, "rise", nb), PERIOD))
    return errs[0], errs[1]


# ---------------------------------------------------------------------------------------------
# The lock deck: where both PFDs' and pumps' net charge is zero, at a held VCTRL
#
# kniq_ana_lock (the PFDs, pumps and bias, with the seed's offsets) with VCTRL held at the
# corner's start level. The bench drives ref, fb, ref_n and fb_n through four kniq_tap of its own
# (no offsets: they stand for the line's taps, whose offsets are in the phase deck's measured
# edges), each from a pulse through a kit INVx1, each tap's phase-side output into a kniq_buf and
# 8 fF as the line's unused taps carry. fb and fb_n follow ref and ref_n by half a period plus
# LOCK_DELTAS[0] for the first LOCK_SWITCH cycles, then by LOCK_DELTAS[1]. The pumps' mean current
# into the held source over LOCK_WINDOW cycles before each switch, against the mean of the two
# PFDs' measured input errors there, gives two points of the charge line; its zero is the error at
# which the loop rests: the line's lock is the VCTRL at which the phase deck's own line shows it.
LOCK_TMAX = "1p"          # the charge's own step (design note "Closed loop: the loop's own charge curve
                          # at a held VCTRL": 1 ps within 4 nA; 2 ps some 80 nA off)
LOCK_DELTAS = (0.0, 2.0e-12)
LOCK_SWITCH = 8           # cycles at the first offset (the pumps' matching loops settle within 1.5 to
                          # 2 ns: bench charge)
LOCK_WINDOW = 2           # cycles read before each switch
LOCK_CYCLES_TOTAL = 12
LOCK_EDGE = 30e-12        # the drivers' pulse edges
K_NOM_A_PER_S = 0.3e-6 / 1e-12   # the two pumps' charge a cycle against error, as a mean current
                                 # (bench charge, tt: 0.3 uA a ps); a measured slope must lie within a
                                 # factor of 4 of it


def lock_deck(corner, top, extra, path, vctrl, power_up=False, deltas=LOCK_DELTAS):
    """The lock deck (see above), with a .control section that writes the waves and quits; fb and
    fb_n follow by half a period plus deltas[0], then deltas[1] (s)."""
    shift_t = POWER_UP_SHIFT if power_up else 0.0
    t0 = T_CLK + shift_t
    lines = [f"* per-phase trim bench, lock deck at {corner.name} (written by benches/ppbench.py)",
             f"* fb delays: {deltas[0]:.6e} {deltas[1]:.6e}",
             f".include {corner.header}"] + [f".include {f}" for f in corner.files()]
    if extra is not None:
        lines.append(f".include {extra}")
    levels = {k: v for k, v in control_bits(corner.band, corner.icp, 0).items()
              if k.startswith("ICP") or k in ("PRESET", "EN")}
    lines += ["xdut ref fb ref_n fb_n vctrl icp0 icp1 icp2 icp3 preset en early early_n vdd_ip 0 " + top,
              f".param cload={CLOAD}"]
    lines += (["vdd_ip vdd_ip 0 pwl(0 0 100p {vdd})", "vdd_tb vdd_tb 0 pwl(0 0 100p {vdd})"]
              if power_up else ["vdd_ip vdd_ip 0 {vdd}", "vdd_tb vdd_tb 0 {vdd}"])
    t_switch = t0 + LOCK_SWITCH * PERIOD
    for net, delayed, invert in (("ref", False, False), ("fb", True, False), ("ref_n", False, True),
                                 ("fb_n", True, True)):
        pts = driver_pwl(t0, PERIOD, LOCK_CYCLES_TOTAL + 2, LOCK_EDGE, corner.vdd,
                         deltas if delayed else (0.0, 0.0), t_switch, invert)
        lines += [f"vs_{net} s_{net} 0 pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")",
                  f"xi_{net} 0 vdd_tb s_{net} in_{net} INVx1_ASAP7_75t_R",
                  f"xtap_{net} in_{net} {net} bo_{net} vdd_tb 0 kniq_tap",
                  f"xbuf_{net} bo_{net} ph_{net} vdd_tb 0 kniq_buf", f"cl_{net} ph_{net} 0 {{cload}}"]
    lines.append(f"vvctrl vctrl 0 {vctrl:.6f}")
    lines += driver_lines(levels, corner.vdd)
    lines += ["xlearly 0 vdd_tb early early_load INVx1_ASAP7_75t_R",
              "xlearlyn 0 vdd_tb early_n early_n_load INVx1_ASAP7_75t_R"]
    t_stop = t0 + (LOCK_CYCLES_TOTAL + 0.3) * PERIOD
    wave = path.with_suffix(".txt").name
    lines += [".option method=trap klu rshunt=1e10",
              f".tran 1p {t_stop:.6e} 0 {LOCK_TMAX}" + (" uic" if power_up else ""),
              ".control", "run", f"wrdata {wave} v(ref) v(fb) v(ref_n) v(fb_n) i(vvctrl)",
              f"print @n.xdut.{PROBES[1]}[delvtrand]", "quit", ".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return t0


def driver_pwl(t0, period, cycles, edge, vdd, deltas, t_switch, invert):
    """PWL points of a driver pulse (s, V): a square wave of half a period high whose rising edges
    (before the kit inverter that follows it) start at t0 + n period + the offset, deltas[0] before
    t_switch and deltas[1] from it on; invert swaps the levels. Starts at its first level at 0."""
    lo, hi = (vdd, 0.0) if invert else (0.0, vdd)
    pts = [(0.0, lo)]
    for n in range(cycles):
        base = t0 + n * period
        d = deltas[0] if base < t_switch else deltas[1]
        for t, a, b in ((base + d, lo, hi), (base + d + period / 2, hi, lo)):
            if t <= pts[-1][0]:
                raise MeasureError("driver_pwl: edges out of order")
            pts += [(t, a), (t + edge, b)]
    return pts


def charge_zero(points, k_nom=K_NOM_A_PER_S):
    """(error at zero charge s, slope A/s) from two (error s, mean current A) points of the charge
    line. Raises MeasureError on non-finite values, equal errors, or a slope whose sign differs
    from k_nom's or whose size lies outside a factor of 4 of it."""
    if len(points) != 2 or not all(math.isfinite(x) for p in points for x in p):
        raise MeasureError("charge_zero: two finite (error, current) points are needed")
    (e1, q1), (e2, q2) = points
    if e1 == e2:
        raise MeasureError("charge_zero: the two errors are equal")
    k = (q2 - q1) / (e2 - e1)
    if k == 0 or (k > 0) != (k_nom > 0) or not 0.25 <= k / k_nom <= 4:
        raise MeasureError(f"charge_zero: slope {k:.4g} A/s against the nominal {k_nom:.4g}")
    return e1 - q1 / k, k


LOCK_EXTRA_POINTS = 2     # lock decks added where the charge line's zero lies far outside its two points
                          # (lock_zero; each some 85 s of CPU): a count


def zero_is_near(points, e0):
    """Whether e0 lies within the span of the two (error, current) points, or outside it by no more
    than their spacing (lock_zero's test of a zero taken from a line drawn far away)."""
    (e1, _), (e2, _) = points
    lo, hi = min(e1, e2), max(e1, e2)
    return lo - (hi - lo) <= e0 <= hi + (hi - lo)


def nearest_two(points, e0):
    """The two (error, current, ...) points whose errors lie nearest e0 (ties: the earlier)."""
    order = sorted(range(len(points)), key=lambda i: (abs(points[i][0] - e0), i))
    return [points[i] for i in sorted(order[:2])]


def lock_zero(points, add_point, max_extra=LOCK_EXTRA_POINTS):
    """(error at zero charge s, slope A/s, every point) of the charge line from (error s, current
    A, delta s) points: the zero of the line through the two points nearest it; where it lies
    outside their span by more than their spacing, add_point(delta) measures a point at the
    drivers' delta that the line puts at the zero (interpolated in delta against error through
    the same two) and the line is fitted again through the two nearest the zero, at most
    max_extra times. Raises MeasureError where the zero still lies far outside after them, or a
    delta would pass a quarter period."""
    pts = list(points)
    e0, k = charge_zero([q[:2] for q in pts[:2]])
    for n in range(max_extra + 1):
        for _ in range(len(pts)):
            # the two nearest the zero, until the zero of their line keeps them the nearest
            near = nearest_two(pts, e0)
            e0, k = charge_zero([q[:2] for q in near])
            if nearest_two(pts, e0) == near:
                break
        if zero_is_near([q[:2] for q in near], e0):
            return e0, k, pts
        if n == max_extra:
            break
        (ea, _, da), (eb, _, db) = near
        delta = da + (e0 - ea) * (db - da) / (eb - ea)
        if not math.isfinite(delta) or abs(delta) > PERIOD / 4:
            raise MeasureError(f"lock_zero: the charge line's zero {e0 * 1e12:+.3f} ps would need the drivers "
                               f"{delta * 1e12:+.3f} ps off, past a quarter period")
        pts.append(add_point(delta))
    errs = " ".join(f"{q[0] * 1e12:+.3f}" for q in pts)
    raise MeasureError(f"lock_zero: the charge line's zero {e0 * 1e12:+.3f} ps still lies outside its two nearest "
                       f"points by more than their spacing after {max_extra} added points (errors {errs} ps)")


def lock_run(corner, top, extra, draws, path, deltas, tag, runner=None):
    """One lock deck at deltas (see lock_deck), its printed offset checked against the draw: (the
    charge line's two windows as (error s, current A, delta s) points, power_up). runner(args,
    cwd=...) runs ngspice and returns what has returncode, stdout and stderr (kniq.pool's
    Pool.run); None runs it here. Raises BenchError."""
    for power_up in (False, True):
        t0 = lock_deck(corner, top, extra, path, corner.v_start, power_up, deltas)
        if runner is None:
            out = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, text=True,
                                 capture_output=True)
        else:
            out = runner(["ngspice", "-b", path.name], cwd=path.parent)
        log = out.stdout + out.stderr
        path.with_suffix(".log").write_text(log)
        if not power_up and OP_FAILED.search(log):
            continue
        bad = ERROR_LINE.search(log) or OP_FAILED.search(log)
        if out.returncode != 0 or bad:
            raise BenchError(f"{tag}: the lock deck failed ({bad[0] if bad else 'exit ' + str(out.returncode)}); "
                             f"log {path.with_suffix('.log')}")
        break
    m = re.search(rf"@n\.xdut\.{re.escape(PROBES[1])}\[delvtrand\]\s*=\s*(\S+)", log, re.I)
    try:
        offset = float(m[1]) if m else math.nan
    except ValueError:
        offset = math.nan
    want = draws.get(f"xdut.{PROBES[1]}", 0.0)
    if not math.isfinite(offset) or abs(offset - want) > DRAW_TOL_V:
        got = m[0] if m else "no line"
        raise BenchError(f"{tag}: the lock deck's printed offset of xdut.{PROBES[1]} ({got}) is not the draw "
                         f"{want:.6g} V; log {path.with_suffix('.log')}")
    try:
        t, v = read_wrdata(path.with_suffix(".txt"), 5)
        vdd = corner.vdd
        pts = []
        for j, end in enumerate((LOCK_SWITCH, LOCK_CYCLES_TOTAL)):
            a, b = t0 + (end - LOCK_WINDOW) * PERIOD, t0 + end * PERIOD
            errs = []
            for ia, ib, na, nb in ((0, 1, "ref", "fb"), (2, 3, "ref_n", "fb_n")):
                ref = edges(t, v[ia], vdd / 2, "rise", na)
                ref = ref[(ref >= a - 0.25 * PERIOD) & (ref < b - 0.25 * PERIOD)]
                errs.append(pfd_error(ref, edges(t, v[ib], vdd / 2, "rise", nb), PERIOD))
            # i(vvctrl): the current that the pumps put into the held node (> 0: net up, FB late)
            pts.append((float(np.mean(errs)), mean_over(t, v[4], a, b), deltas[j]))
    except MeasureError as error:
        raise BenchError(f"{tag}: the lock deck's waves: {error}") from error
    return pts, power_up, offset


def run_lock(corner, seed, tag, zero=(), runner=None):
    """The lock deck of one job: (error at zero charge s, slope A/s, the bias reference's printed
    offset V, the charge line's points (error s, current A), power_up). The zero is lock_zero's:
    where the line through the deck's two windows puts it far outside them, one more deck at the
    drivers' delta of that zero (both windows there; the later one read) adds a point, at most
    LOCK_EXTRA_POINTS. zero: device paths whose offsets are 0 (Corner.top; bench lock_mm);
    runner: how ngspice is run (lock_run). Raises BenchError, also where a deck's waves cannot be
    measured or its log lacks the printed offset or holds another than the draw."""
    zero = tuple(zero)
    top, extra, draws = (corner.top(seed, LOCK_TOP, tag, zero) if zero else corner.top(seed, LOCK_TOP, tag))
    pts, power_up, offset = lock_run(corner, top, extra, draws, corner.folder / f"{tag}_lock.sp", LOCK_DELTAS, tag,
                                     runner)
    added = []

    def add_point(delta):
        path = corner.folder / f"{tag}_lock{len(added) + 1}.sp"
        more, pu, _ = lock_run(corner, top, extra, draws, path, (delta, delta), tag, runner)
        added.append(pu)
        return more[1]
    try:
        e0, k, every = lock_zero(pts, add_point)
    except MeasureError as error:
        raise BenchError(f"{tag}: the lock deck's charge line: {error}") from error
    return e0, k, offset, [q[:2] for q in every], power_up or any(added)


def figure_window(s, centre=None):
    """One MEAS_CYCLES window from the next clock edge: the phases over the whole window, the
    slices' currents in SEL 0, 1, 2, 3 (SUB_CYCLES each, the first cycle of each left out)."""
    t0 = cycle_start(s.now)
    for sel in range(4):
        s.set(sel=sel)
        s.run_to(t0 + (sel + 1) * SUB_CYCLES * PERIOD)
    s.run_to(t0 + MEAS_CYCLES * PERIOD + PERIOD)       # the last cycle's edges and spacings
    t, v = s.read()
    vdd = s.corner.vdd
    t1 = t0 + MEAS_CYCLES * PERIOD
    # each phase's first rising edge at or after the window's start, minus a guard for phases that
    # rise early in the cycle
    rises = [edges(t, v[k], vdd / 2, "rise", PHASES[k]) for k in range(4)]
    falls = [edges(t, v[k], vdd / 2, "fall", PHASES[k]) for k in range(4)]
    rises = [r[r >= t0] for r in rises]
    sp = spacing_errors(rises, PERIOD, MEAS_CYCLES)
    hi = high_times(rises, falls, PERIOD, MEAS_CYCLES)
    place = rising_places(edge_places(rises, T_CLK, PERIOD, MEAS_CYCLES)[0], sp, PERIOD, centre)
    half = MEAS_CYCLES // 2
    sp1 = spacing_errors(rises, PERIOD, half)
    sp2 = spacing_errors([r[r >= t0 + half * PERIOD] for r in rises], PERIOD, half)
    h1 = high_times(rises, falls, PERIOD, half)
    h2 = high_times([r[r >= t0 + half * PERIOD] for r in rises], falls, PERIOD, half)
    drift = max(max(abs(a - b) for a, b in zip(sp1, sp2)), max(abs(a - b) for a, b in zip(h1, h2)))
    currents = [[0.0] * 4 for _ in range(4)]
    for sel in range(4):
        a = t0 + sel * SUB_CYCLES * PERIOD + SUB_SKIP_S
        b = t0 + (sel + 1) * SUB_CYCLES * PERIOD
        for k in range(4):
            currents[k][sel] = mean_over(t, v[9 + k], a, b)
    cur = mean_over(t, v[8], t0, t1)
    ref = edges(t, v[4], vdd / 2, "rise", "ref")
    ref = ref[(ref >= t0) & (ref < t1)]
    err = pfd_error(ref, edges(t, v[5], vdd / 2, "rise", "fb"), PERIOD)
    ref_n = edges(t, v[6], vdd / 2, "rise", "ref_n")
    ref_n = ref_n[(ref_n >= t0) & (ref_n < t1)]
    err_n = pfd_error(ref_n, edges(t, v[7], vdd / 2, "rise", "fb_n"), PERIOD)
    return Point(duty=s.duty, shift=s.shift, high=hi, rise=place, spacing=sp, currents=currents,
                 lock_current=cur, pfd_error=err, t_from=t0, drift=drift, pfd_error_n=err_n)


@dataclass
class JobResult:
    tag: str
    seed: object
    duty_in: float
    band: int                            # the band the job ran in (its last, where the lock search stepped it)
    vctrl: float = math.nan
    lock_current: float = math.nan
    pfd_error: float = math.nan          # the line's error at the rising PFD at the lock (s)
    lock_zero: float = math.nan          # the lock deck's error at zero charge (s)
    lock_slope: float = math.nan         # its charge slope (A/s)
    lock_points: list = None             # its two (error s, current A) points
    lock_windows: int = 0
    pre: Point = None
    ends: list = field(default_factory=list)       # end A (measured) and end B (predicted) Points
    points: int = 0
    slots: float = math.nan
    trips: list = None
    disagreements: list = field(default_factory=list)
    draws: dict = field(default_factory=dict)
    sim_ns: float = 0.0
    converged: int = 1
    power_up: int = 0
    points_seen: list = field(default_factory=list)   # every code point measured, in order
    powers: list = None    # the duty tables' powers a phase at the end
    gains: list = None
    plant_note: str = ""   # the last of plant_notes' texts ("" where the trim settled on every plant)
    plant_notes: list = field(default_factory=list)   # (point, why) where TrimPP settled on no plant of
                                                      # that point (0 the pre-trim one)
    gain_notes: list = None   # gain_notes[k][sel]: where slice k's trip in SEL sel took its gain from
    failure: str = ""      # why the job failed, if it did
    bands: list = field(default_factory=list)   # every band the lock search ran in, in order


# The phase decks' schedule (times from a session's start)
WARM_CYCLES = 8           # from the operating point to the first window: from the operating point the
                          # line's error and the spacings settle to within some 0.3 ps in 2 ns, and
                          # drift some 0.3 ps more over the next 2 ns (bench duty at 50 %, tt, no
                          # mismatch: design note "Benches quad and duty: a lock deck and a phase deck a code point")
LINE_CYCLES = 2           # the line's error at the start level
VCTRL_SETTLE_CYCLES = 3   # after a VCTRL step: the line's error within 0.05 ps of its new level after three
                          # cycles (the same run)
LINE_GAIN_S_PER_V = -258e-12   # d(error)/dVCTRL for the first lock step only (bench charge, tt, 1 ps
                               # step: 77.5 uA/V over 0.3 uA/ps); later steps are secants
LOCK_TOL_S = 0.2e-12      # the line's error at the lock within this of the lock deck's zero
MAX_LOCK_STEPS = 10       # line windows of the lock search after the first, band steps included: a count,
                          # never a time (a seed's line at tt started 19 ps from its lock and its lock lay
                          # below band 2's window: quad seed 8, run F of the datasheet's section "Benches
                          # quad and duty on the per-phase trim"); each costs VCTRL_SETTLE_CYCLES and a
                          # LINE_CYCLES window, some 1.5 ns of the session's T_STOP_MAX
N_BANDS = 16              # band codes 0 to 15, a larger code slower (kniq_line's capacitor-load band code)


def next_level(levels, errs, e0, gain=LINE_GAIN_S_PER_V):
    """The next held VCTRL (V) of the lock search: where the line's error (s) would be e0 on the
    secant of the last two levels, or on `gain` (s/V) from the only one or where the secant does
    not fall with VCTRL within a factor of 4 of `gain`: a step of the distance left over the line's
    gain, of any size (find_lock holds it to the band's window). Raises MeasureError on unequal or
    empty lists or a value that is not finite."""
    if len(levels) != len(errs) or not levels:
        raise MeasureError("next_level: levels and errors must be of one length, one or more")
    if not all(math.isfinite(x) for x in list(levels) + list(errs) + [e0]):
        raise MeasureError("next_level: a value is not finite")
    g = gain
    if len(levels) >= 2 and levels[-1] != levels[-2]:
        sec = (errs[-1] - errs[-2]) / (levels[-1] - levels[-2])
        if sec < 0 and 0.25 <= sec / gain <= 4:
            g = sec
    return levels[-1] + (e0 - errs[-1]) / g


def find_lock(s, e0, window, tag, res, max_steps=MAX_LOCK_STEPS):
    """The lock search of a session s (its first line window taken WARM_CYCLES after its start):
    VCTRL stepped by next_level until the line's error (the mean of both PFDs') lies within
    LOCK_TOL_S of the lock deck's e0, then the pre-trim window (figure_window), whose own error must
    too; returns that window's Point. VCTRL stays inside the band's window (window = (lo, hi), V):
    a step beyond it goes to the bound; where the line at the bound still wants a VCTRL beyond
    it, the band steps as the logic's band search would (kniq_bandsearch, model/kniq/logic.py's
    BandSearch: a line still early, its error below e0 at the window's bottom, takes a larger and
    slower band code; one still late at the top a smaller one) and the search starts again in the
    new band from the bound (the secant only within one band). res.band follows the band the
    session runs in, res.bands every band tried, res.lock_windows the windows after the first.
    Raises BenchError (plainly, with the bands and levels) where max_steps windows do not reach
    the lock, where the band would leave 0 to 15, or return to a band already tried (the lock
    lies in no band's window)."""
    lo, hi = window
    if not lo < hi:
        raise BenchError(f"{tag}: the band's VCTRL window {lo} to {hi} V is empty")
    res.bands = [res.band]
    s.run_to(T_CLK + WARM_CYCLES * PERIOD - 0.3 * PERIOD)
    er, ef = line_window(s, LINE_CYCLES)
    levels, errs = [s.vctrl], [(er + ef) / 2]
    trail = [(res.band, round(s.vctrl, 5), round(errs[-1] * 1e12, 3))]
    for n in range(max_steps + 1):
        if abs(errs[-1] - e0) <= LOCK_TOL_S:
            # the line shows the lock deck's error: the pre-trim window, whose own error must too
            pre = figure_window(s)
            errs[-1] = (pre.pfd_error + pre.pfd_error_n) / 2
            if abs(errs[-1] - e0) <= LOCK_TOL_S:
                return pre
        if n == max_steps:
            break
        want = next_level(levels, errs, e0)
        if lo <= want <= hi:
            s.set(vctrl=want)
        elif s.vctrl != (lo if want < lo else hi):
            s.set(vctrl=lo if want < lo else hi)
        else:
            # at the bound and the line still short of its lock: the next band
            band = res.band + 1 if want < lo else res.band - 1
            side = "bottom" if want < lo else "top"
            if not 0 <= band < N_BANDS or band in res.bands:
                raise BenchError(
                    f"{tag}: no band's window reaches the lock deck's {e0 * 1e12:+.3f} ps: band {res.band} "
                    f"at its window's {side} ({s.vctrl:.4f} V) shows {errs[-1] * 1e12:+.3f} ps, and band "
                    f"{band} is {'outside 0 to 15' if not 0 <= band < N_BANDS else 'tried already'} "
                    f"(band, VCTRL, error ps: {trail})")
            res.band = band
            res.bands.append(band)
            s.set(band=band)
            levels, errs = [], []
        s.run_to(s.now + VCTRL_SETTLE_CYCLES * PERIOD)
        er, ef = line_window(s, LINE_CYCLES)
        levels.append(s.vctrl)
        errs.append((er + ef) / 2)
        res.lock_windows = n + 1
        trail.append((res.band, round(s.vctrl, 5), round(errs[-1] * 1e12, 3)))
    raise BenchError(f"{tag}: the line's error {errs[-1] * 1e12:+.3f} ps is not within {LOCK_TOL_S * 1e12:.2f} ps "
                     f"of the lock deck's {e0 * 1e12:+.3f} ps after {max_steps} steps, the count's limit "
                     f"(band, VCTRL, error ps: {trail})")


def point_session(corner, top, extra, duty_in, path, vctrl, duty, shift, band=None):
    """A phase deck's session at held VCTRL and codes (duty, shift), SEL 0 at the start, in `band`
    (None: the corner's)."""
    band = corner.band if band is None else band

    def writer(p, power_up):
        phase_deck(corner, top, extra, duty_in, p, vctrl, duty, shift, power_up, band=band)
    return Session(corner, path, vctrl, phase_levels(corner, 0, duty, shift, band), duty, shift, writer)


CONVERGE_S = 0.15e-12     # a point stands as end A where the trim's freeze on the plant rebuilt from it
                          # moves no high time or spacing by more than this (quad seed 4 at tt, commit
                          # d3dab65: four points, the last within three codes and some 0.3 ps of the
                          # freeze; design note "Benches quad and duty: a lock deck and a phase deck a code point")


def phases_within(a, b, tol=CONVERGE_S):
    """Whether Points a and b have every high time and every spacing within tol (s) of each other."""
    return all(abs(x - y) <= tol for x, y in zip(list(a.high) + list(a.spacing), list(b.high) + list(b.spacing)))


def check_draws(printed, draws, tag):
    """Raise BenchError unless every offset that ngspice printed back ({path below xdut: V}) is
    within DRAW_TOL_V of the job's draw for that device (0 where the job drew none), and every
    probe was printed."""
    missing = [p for p in PROBES if p not in printed]
    if missing:
        raise BenchError(f"{tag}: ngspice printed no offset for {', '.join(missing)}")
    for key, value in printed.items():
        want = draws.get(f"xdut.{key}", 0.0)
        if not math.isfinite(value) or abs(value - want) > DRAW_TOL_V:
            raise BenchError(f"{tag}: ngspice holds {value:.6g} V on xdut.{key}, the draw was {want:.6g} V")


def within_lsb(a, b):
    """Whether codes a and b ((duty codes, shift codes) each) differ by one code or less in every DAC."""
    return all(abs(x - y) <= 1 for x, y in zip(a[0] + a[1], b[0] + b[1]))


def predicted_point(plant, duty, shift, period=PERIOD):
    """The Point that the plant (anchored at its measured reference point) predicts at codes
    (duty, shift): high times and spacings from the DACs' tables; currents left at the reference's."""
    h, r = plant.phases(duty, shift)
    sp = [(r[(k + 1) % 4] - r[k] + (period if k == 3 else 0.0)) - period / 4 for k in range(4)]
    ref = plant.ref
    return Point(duty=tuple(duty), shift=tuple(shift), high=list(h), rise=list(r), spacing=sp,
                 currents=ref.currents, lock_current=ref.lock_current, pfd_error=ref.pfd_error,
                 t_from=math.nan, drift=math.nan, pfd_error_n=ref.pfd_error_n)


def run_job(corner, seed, duty_in, tag, lock=None):
    """One job: the lock deck (unless `lock`, run_lock's result, is given), the pre-trim session
    (the line's lock at a held VCTRL, the pre-trim window), then a session a code point until the
    trim's end A on the plant is a measured point (at most MAX_POINTS); end B, one round of
    decisions later, predicted from end A by the plant. Returns a JobResult; raises BenchError."""
    res = JobResult(tag=tag, seed=seed, duty_in=duty_in, band=corner.band)
    try:
        if lock is None:
            lock = run_lock(corner, seed, tag)
        e0, k_lock, _, lock_pts, lock_pu = lock
        res.lock_zero, res.lock_slope, res.lock_points = e0, k_lock, lock_pts
        res.power_up = int(lock_pu)
        top, extra, draws = corner.top(seed, PHASE_TOP, tag)
        s = point_session(corner, top, extra, duty_in, corner.folder / f"{tag}_p0.sp", corner.v_start,
                          MID_DUTY, MID_SHIFT)
    except (MeasureError, ValueError) as error:
        res.failure = str(error)
        raise JobFailed(f"{tag}: {error}", res) from error
    except BenchError as error:
        res.failure = str(error)
        raise JobFailed(str(error), res) from error
    try:
        pre = find_lock(s, e0, corner.window, tag, res)
        res.vctrl, res.lock_current, res.pfd_error, res.pre = s.vctrl, pre.lock_current, pre.pfd_error, pre
        printed = s.close()
        res.sim_ns += (s.now + s.offset) * 1e9
        res.power_up += int(s.power_up)
        check_draws(printed, draws, tag)
        res.draws = printed
        dh, dr, vs, vh = corner.tables
        a, b, powers = [1.0] * 4, [1.0] * 4, [1.0] * 4
        trips, _, _ = measured_trips(pre)
        plant = BenchPlant(PERIOD, pre, dh, dr, vs, vh, a, b, trips)
        last = pre
        reason = ""
        try:
            end_a, end_b, slots = dither_ends(plant)
            settled = True
        except TrimUnsettled as error:
            # the trim settles on no plant of the pre-trim point: its own codes where it stopped
            # are the next point
            settled, slots = False, math.nan
            end_a = end_b = error.codes
            res.plant_notes.append((0, str(error)))
            if end_a == (pre.duty, pre.shift):
                reason = (f"the trim settled on no plant of the pre-trim point and its codes repeat the "
                          f"pre-trim point's: {error}")
        for n in range(MAX_POINTS if not reason else 0):
            duty, shift = end_a
            s = point_session(corner, top, extra, duty_in, corner.folder / f"{tag}_p{n + 1}.sp", res.vctrl,
                              duty, shift, band=res.band)
            s.run_to(T_CLK + WARM_CYCLES * PERIOD - 0.3 * PERIOD)
            p = figure_window(s, centre=pre.rise[0])
            s.close()
            res.sim_ns += (s.now + s.offset) * 1e9
            res.power_up += int(s.power_up)
            res.points += 1
            res.points_seen.append(p)
            res.disagreements.append(len(check_decisions(plant, p)))
            a, b, powers = refit(corner, p, last, plant, powers)
            trips, res.gains, res.gain_notes = measured_trips(p, last)
            base = [duty_tables(corner.process, rtl_load().TrimDutyBits, pw) for pw in powers]
            # each phase's duty tables through every point measured so far (the refitted tables'
            # shape outside them), at scale 1 (design note "Benches quad and duty: a lock deck and a phase deck a code point")
            tabs = [measured_tables([pre] + res.points_seen, k, base[k][0], base[k][1], vs, vh, b[k])
                    for k in range(4)]
            scaled = [(tuple(a[k] * x for x in base[k][0]), tuple(a[k] * x for x in base[k][1])) for k in range(4)]
            tabs = [t if t != (tuple(base[k][0]), tuple(base[k][1])) else scaled[k] for k, t in enumerate(tabs)]
            res.powers = list(powers)
            last = p
            try:
                plant = BenchPlant(PERIOD, p, [x[0] for x in tabs], [x[1] for x in tabs], vs, vh, [1.0] * 4, b,
                                   trips)
                end_a, end_b, slots = dither_ends(plant)
                settled = True
            except MeasureError as first:
                # the trim does not settle (or saturates) on the measured tables: the refitted
                # tables in their place
                try:
                    plant = BenchPlant(PERIOD, p, [x[0] for x in scaled], [x[1] for x in scaled], vs, vh,
                                       [1.0] * 4, b, trips)
                    end_a, end_b, slots = dither_ends(plant)
                    settled = True
                except MeasureError as second:
                    # on neither: the next point is where the trim stopped on the measured tables
                    # (their codes, which TrimUnsettled carries), unless those codes repeat a point
                    # measured already (it would measure the same again)
                    note = f"{first}; on the refitted tables: {second}"
                    res.plant_notes.append((res.points, note))
                    codes = getattr(first, "codes", None)
                    settled, slots = False, math.nan
                    seen = [(q.duty, q.shift) for q in [pre] + res.points_seen]
                    if codes is None:
                        reason = (f"the trim settled on neither plant of point {res.points} (the measured "
                                  f"tables, then the refitted ones) and gave no codes: {note}")
                        break
                    end_a = end_b = codes
                    if codes in seen:
                        m = seen.index(codes)
                        reason = (f"the trim settled on neither plant of point {res.points} (the measured "
                                  f"tables, then the refitted ones), and the codes where it stopped repeat "
                                  f"{'the pre-trim point' if m == 0 else f'point {m}'}: {note}")
                        break
                    continue
            if within_lsb(end_a, (p.duty, p.shift)) or phases_within(predicted_point(plant, *end_a), p):
                # the measured point lies within one code of where the trim freezes on the plant
                # rebuilt from it, or that freeze would move no high time or spacing by more than
                # CONVERGE_S: it stands as end A; end B is the dither's other end
                break
        else:
            if reason:
                pass
            elif settled:
                h = predicted_point(plant, *end_a)
                moved = max(abs(x - y) for x, y in zip(list(h.high) + list(h.spacing),
                                                       list(last.high) + list(last.spacing)))
                reason = (f"the search did not converge in {MAX_POINTS} points: the trim freezes at duty "
                          f"{' '.join(map(str, end_a[0]))} shift {' '.join(map(str, end_a[1]))} on the plant of "
                          f"the last point (duty {' '.join(map(str, last.duty))} shift "
                          f"{' '.join(map(str, last.shift))}), which moves a high time or spacing by "
                          f"{moved * 1e12:.3f} ps")
            else:
                reason = (f"the search did not converge in {MAX_POINTS} points: the trim settled on neither "
                          f"plant of the last point (duty {' '.join(map(str, last.duty))} shift "
                          f"{' '.join(map(str, last.shift))}): {res.plant_notes[-1][1]}")
        if reason:
            res.converged = 0
        res.plant_note = res.plant_notes[-1][1] if res.plant_notes else ""
        other = next((c for c in (end_b, end_a) if c != (last.duty, last.shift)), (last.duty, last.shift))
        res.ends = [last, predicted_point(plant, *other)]
        res.slots, res.trips = slots, plant.trips
        if not res.converged:
            # an unconverged job gives no trimmed figure: it fails, with what it measured
            res.failure = reason
            raise JobFailed(f"{tag}: {reason}", res)
    except JobFailed:
        raise
    except (MeasureError, ValueError) as error:
        s.kill()
        res.failure = str(error)
        raise JobFailed(f"{tag}: {error}", res) from error
    except BenchError as error:
        s.kill()
        res.failure = str(error)
        raise JobFailed(str(error), res) from error
    except BaseException:
        s.kill()
        raise
    return res


def parallel(default=4):
    """Sessions side by side: KNIQ_PARALLEL, else KNIQ_JOBS, else `default`. Each session is one
    single-threaded ngspice. Bench duty's default in CI is 3 (its five inputs in two rounds at each
    of three corners: nine ngspice while the spec phase's other benches, bench loop's chain first,
    keep the rest of the eight cores)."""
    value = os.environ.get("KNIQ_PARALLEL", os.environ.get("KNIQ_JOBS", str(default)))
    if not value.isdigit() or int(value) < 1:
        raise BenchError(f"KNIQ_PARALLEL={value!r} is not a count")
    return int(value)


def run_all(corner, jobs, lock=None, workers=4, prefix=None):
    """Run the jobs (seed, duty_in, tag) side by side, parallel(workers) at once (lock: one lock
    deck's result for every job, where the jobs share their draws); returns (results in job order,
    failures). A job that fails prints at once why (stderr), the band it ran in as a figure line
    (`<prefix>_band = N`, prefix(job) the bench's name for the job's figures, else its tag; the
    last band its lock search stepped to, or the corner's where the job left no result) and
    what it measured until then as text lines (print_partial); its values are not among the
    results."""
    prefix = prefix or (lambda job: job[2])
    results, failures = [None] * len(jobs), []
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel(workers)) as ex:
        futs = {ex.submit(run_job, corner, *job, lock=lock): i for i, job in enumerate(jobs)}
        for f in concurrent.futures.as_completed(futs):
            i = futs[f]
            try:
                results[i] = f.result()
            except BenchError as error:
                failures.append((jobs[i][2], str(error)))
                print(f"job {jobs[i][2]} failed: {error}", file=sys.stderr, flush=True)
                partial = getattr(error, "result", None)
                # the band it ran in (the last the lock search stepped to), or, where the job left
                # no result, the corner's band it started in: every failed job prints one
                band = partial.band if partial is not None else getattr(corner, "band", None)
                if band is not None:
                    print(f"{prefix(jobs[i])}_band = {band}", flush=True)
                if partial is not None and partial.pre is not None:
                    # what the failed job measured, printed as text lines (no figure is judged)
                    for line in print_partial(partial):
                        print(line, flush=True)
    return [r for r in results if r is not None], failures


def print_partial(r):
    """The lines of a failed job that got past its pre-trim window (text, not `name = number`):
    why it failed, the pre-trim window and every code point it measured."""
    out = []
    if r.failure:
        out.append(f"failed job {r.tag}: why: " + r.failure.replace("=", " is "))
    out += [f"failed job {r.tag}: VCTRL {r.vctrl:.6f} V, net current {r.lock_current * 1e9:.1f} nA, "
           f"static error {r.pfd_error * 1e12:+.3f} ps, pre-trim spacings "
           + " / ".join(f"{x * 1e12:+.3f}" for x in r.pre.spacing) + " ps, duties "
           + " / ".join(f"{h / PERIOD * 100:.3f}" for h in r.pre.high) + " %"]
    for n, p in enumerate(r.points_seen):
        out.append(f"failed job {r.tag}: point {n + 1} duty {' '.join(map(str, p.duty))} shift "
                   f"{' '.join(map(str, p.shift))}: spacings "
                   + " / ".join(f"{x * 1e12:+.3f}" for x in p.spacing) + " ps, duties "
                   + " / ".join(f"{h / PERIOD * 100:.3f}" for h in p.high) + " %")
    out.append(f"failed job {r.tag}: bands tried {' '.join(map(str, r.bands or [r.band]))}")
    for n, why in r.plant_notes:
        out.append(f"failed job {r.tag}: the trim settled on no plant after "
                   f"{'the pre-trim point' if n == 0 else f'point {n}'}: " + why.replace("=", " is "))
    return out


def print_job(r, prefix):
    """The per-job lines: lock, codes, spacings, duties, trips."""
    out = [f"{prefix}_vctrl_v = {r.vctrl:.6f}", f"{prefix}_band = {r.band}",
           f"{prefix}_lock_zero_ps = {r.lock_zero * 1e12:.3f}",
           f"{prefix}_lock_slope_na_per_ps = {r.lock_slope * 1e-12 * 1e9:.1f}",
           f"{prefix}_lock_points = {len(r.lock_points or [])}",
           f"{prefix}_static_error_ps = {r.pfd_error * 1e12:.3f}",
           f"{prefix}_static_error_falling_ps = {r.pre.pfd_error_n * 1e12:.3f}",
           f"{prefix}_static_error_mean_ps = {(r.pfd_error + r.pre.pfd_error_n) / 2 * 1e12:.3f}",
           f"{prefix}_lock_windows = {r.lock_windows}", f"{prefix}_points = {r.points}",
           f"{prefix}_trim_slots = {r.slots:.1f}",
           f"{prefix}_disagreements = {sum(r.disagreements)}", f"{prefix}_converged = {r.converged}",
           f"{prefix}_plant_unsettled = {len(r.plant_notes)}", f"{prefix}_power_up = {r.power_up}",
           f"{prefix}_sim_ns = {r.sim_ns:.2f}"]
    out.append(f"{prefix}_disagreements_by_point: {' '.join(map(str, r.disagreements))}")
    out.append(f"{prefix}_band_steps = {max(len(r.bands) - 1, 0)}")
    out.append(f"{prefix}_bands_tried: {' '.join(map(str, r.bands or [r.band]))}")
    for n, why in r.plant_notes:
        # a point after which TrimPP settled on no plant: the next point was its own codes
        out.append(f"{prefix}_trim_unsettled_after_point_{n}: " + why.replace("=", " is "))
    for k in range(4):
        out.append(f"{prefix}_pre_spacing{k}_ps = {r.pre.spacing[k] * 1e12:.3f}")
    for k in range(4):
        out.append(f"{prefix}_pre_duty_ph{90 * k}_pct = {r.pre.high[k] / PERIOD * 100:.3f}")
    for e, p in zip("ab", r.ends):
        out.append(f"{prefix}_end_{e}_codes: duty {' '.join(map(str, p.duty))} shift {' '.join(map(str, p.shift))}")
        for k in range(4):
            out.append(f"{prefix}_end_{e}_spacing{k}_ps = {p.spacing[k] * 1e12:.3f}")
        for k in range(4):
            out.append(f"{prefix}_end_{e}_duty_ph{90 * k}_pct = {p.high[k] / PERIOD * 100:.3f}")
        if e == "a":
            out.append(f"{prefix}_end_a_drift_ps = {p.drift * 1e12:.3f}")
            out.append(f"{prefix}_end_a_static_error_ps = {p.pfd_error * 1e12:.3f}")
        else:
            out.append(f"{prefix}_end_b_predicted = 1")
    for k in range(4):
        t = r.trips[k]
        out.append(f"{prefix}_trips_slice{k}_ps: duty {(t[0] - PERIOD / 2) * 1e12:+.3f} / "
                   f"{(t[1] - PERIOD / 2) * 1e12:+.3f}, spacing {(t[2] - PERIOD / 4) * 1e12:+.3f} / "
                   f"{(t[3] - PERIOD / 4) * 1e12:+.3f}")
    if r.powers:
        out.append(f"{prefix}_duty_table_powers: " + " ".join(f"{x:.3f}" for x in r.powers))
    if r.gains:
        for k in range(4):
            out.append(f"{prefix}_gains_slice{k}_na_per_ps: " +
                       " / ".join(f"{g * 1e-12 * 1e9:+.1f}" for g in r.gains[k]))
    if r.gain_notes:
        # where each trip's gain came from at the last point: the secant of the last two points, or
        # the nominal gain and why (a current outside the slice's linear range among them)
        flat = [n for row in r.gain_notes for n in row]
        out.append(f"{prefix}_gains_secant = {flat.count('secant')}")
        out.append(f"{prefix}_gains_nominal_outside_linear = {flat.count('outside the linear range')}")
        for k in range(4):
            out.append(f"{prefix}_gain_source_slice{k}: " + " / ".join(r.gain_notes[k]))
    for name, value in sorted(r.draws.items()):
        out.append(f"{prefix}_draw_{name.replace('.', '_')}_mv = {value * 1e3:.4f}")
    return out
