"""Random jitter of the line and the phase path: an estimate from impulse sensitivities and device
noise.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random
jitter that KNIQ adds is estimated, never simulated as jitter:

1. One transient of the line and the phase path as kniq_ana has them (kniq_line: receiver,
   shaping cell, delay cells with their band loads, the dummy cell, a tap stage on every cell
   output; on each buffer input a kniq_ddac and a kniq_sdac at the trim's codes, each code bit
   through a kit INVx1; the phase buffers with 8 fF and the four detector slices at rest; a kit
   INVx1 on each PFD input; the bias from VCTRL held at the band's lock point) with small charge
   kicks (triangular current pulses of Q_KICK_C through an ideal current source, a bench stimulus)
   into the nodes that matter, at phases spread evenly across the cycle (KICK_GROUPS). The shift
   of the PFD inputs' and the phases' following rising edges per kick charge is the impulse
   sensitivity function (ISF) h(phase, lag) of that node, in s/C. At the end the held VCTRL steps
   by VCTRL_STEP_V: the shift of each phase against the shift of the line delay D is the share of
   a loop correction that the phase sees.
2. .noise runs at the cycle's bias points: at N_BIAS phases of a clean cycle of the same transient
   every signal net of the line and the buffers is held by a voltage source at its value there,
   and the noise current into each held node (its Norton current, A/sqrt(Hz)) is the noise of the
   devices on it at that point of the cycle. Each spectrum is split into a white part W (A^2/Hz)
   and a flicker part F/f, but for the bias ports (used frequency by frequency) and the trim
   DACs' port: phase 0's two DACs sit on a net of their own held at bi0's value, so that their
   current is measured apart, from 1 MHz to 50 GHz, and used as measured (MEASURED_PORTS). The
   DACs and the detector slices stay subcircuits, so their inner nets (the DACs' ladders and gate
   dividers) are not held and their noise reaches the buffer input as it does in kniq_ana.
3. The combination (pure functions below, tested in tests/test_noise.py): with T the input period,
   for each noise source (node) the one-sided PSD of the phase's time error, s^2/Hz, is
       white:   S(f) = T * integral over the cycle of W(phase) |E(phase, f)|^2 d phase
       flicker: S(f) = |integral over the cycle of E(phase, f) sqrt(F(phase)) d phase|^2 / f
       measured: S(f) = sum over the aliases nu = f + k / T of
                 |integral of E(phase, f) sqrt(S_i(phase, |nu|)) exp(j 2 pi nu phase) d phase|^2
   (the effective ISF; flicker through its mean; a measured spectrum through every alias that the
   kicks resolve, which is the white formula for a white spectrum and, for a slow one such as
   the DACs' gate noise, the edge's sensitivity to a slow current times that current), where E is
   the ISF with the loop applied:
       E = H_X - c_X L(z) H_D,  L(z) = a / (z - 1 + a),  z = exp(j 2 pi f T),
   H_X and H_D the ISF's transforms over lags (cycles) for the phase X and for the line delay D
   that the PFDs see, c_X the phase's share of a correction and a the model's loop gain per cycle.
   The DLL high-passes the line's own noise; the reference's jitter passes a DLL unchanged and is
   not added jitter, so it is not included; nor is the pump's noise on VCTRL. The rms is the
   integral of S from F_LO_HZ to min(F_HI_HZ, f_in / 2), worst of the four phases.

What the transient kicks, and what symmetry gives (to keep the run near 40 ns of the line):
- the line is differential and symmetric, so a kick on a P-side node at phase phi and on its
  N-side twin at phi + T/2 act alike on mirrored edges: the N twins come from the P kicks, and a
  node kicked on the N side gives its P twin;
- delay cells 1 to 4 are alike with equal loads: t3p and t4p act on FB_N and FB as t1p and t2p on
  PH90 and PH270, two cells later; PH90's tap stage and buffer act on PH90 as PH0's on PH0, and
  FB_N's tap on FB_N as REF's on REF (DERIVED);
- kicks before REF (the receiver's two stages, the shaping cell's output, cell 0's output) are
  read on REF, REF_N, PH0 and PH180; the edges after them move as these do and the line delay D
  does not change (UPSTREAM);
- nodes that only one of PH0, PH180 or REF sees are kicked together with t1p and t2p;
- the trim DACs act on their buffer input through its ISF: every phase's DACs at the same codes,
  their noise read from phase 0's (DAC_NODES).

Units: seconds, volts, amperes, coulombs and hertz inside; the results name their units.
Every function raises NoiseError on input it cannot use, rather than return a number.
"""

import dataclasses
import os
import pathlib
import re
import subprocess

import numpy as np

from kniq.measure import MeasureError, edges, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[2]
LINE = ROOT / "cells" / "kniq_line.sp"

F_LO_HZ = 1e6            # integration band of the row (figures: 1 MHz to 2 GHz)
F_HI_HZ = 2e9
N_KICK_LINE = 20         # kicks a line node, spread across the cycle
N_KICK_BIAS = 5          # kicks a bias node (VBN, VBP: a slow node, its ISF smooth in the phase)
Q_KICK_C = 0.1e-15       # charge of one kick (C): some 30 mV on a 3 fF node, small against the swing
Q_KICK_BIAS_C = 0.1e-15  # charge of a bias node's kick (C): moves PH270 by some 2.5 ps at tt
KICK_RISE_S = 1e-12      # the kick's current rises and falls in this time (triangle, 2 ps base)
VCTRL_STEP_V = 10e-3     # step of the held VCTRL at the end, for the correction's share
SETTLE_CYCLES = 14       # cycles after the clock starts before the first reference cycles
REF_CYCLES = 2           # clean cycles before and after the kick groups (one between groups): the
                         # reference edges, followed through the slow settling of the line
N_LAGS = 8               # cycles after a kick's own that its shifts are recorded in (with filter
                         # capacitors on VBP and VBN: 8, BIAS_WINDOW and one more)
STEP_CYCLES = 4          # cycles after the VCTRL step before its shift is read (and read over 3)
N_BIAS = 10              # bias points (.noise operating points) across the cycle
# Ports whose noise does not follow the cycle (the bias block's devices sit at DC: VBN and VBP
# varied by less than 4 % over 10 bias points at tt): read at two bias points only. Their spectra
# are used as measured, frequency by frequency (NOISE_FREQS_STATIONARY, up to 2 GHz), not as
# white plus 1/f: the bias's own nets are not held, so noise from behind a filter of the bias
# (the reference VBNCP and its capacitor, mirrored into VBP by the fixed part) reaches the port
# low-passed. For a stationary source whose ISF hardly varies over the cycle the white formula
# with the spectrum at f in place of W holds (aliases of a low-passed part are negligible).
STATIONARY_PORTS = ("vbn", "vbp")
NOISE_FREQS = "dec 2 1meg 1g"   # the .noise sweep: 1 MHz to 1 GHz, two points a decade
NOISE_FREQS_STATIONARY = "dec 10 1meg 3g"   # the bias ports: ten a decade, the last at 2.51 GHz
T_EDGE_S = 15e-12        # link clock edges (through 50 ohm each side), as in the line bench
R_SRC_OHM = 50
C_LOAD_F = 8e-15         # each phase's load
TSTEP_S = 1.25e-12       # 200 steps a cycle at 4 GHz

# The phases and the outputs whose rising edges the transient measures: the phase buffers'
# outputs (8 fF each) and the PFDs' inputs (REF, FB; REF_N, FB_N), which give the line delay D
PHASES = {"PH0": "ph0", "PH90": "ph90", "PH180": "ph180", "PH270": "ph270"}
EDGE_NODES = ("ref", "ref_n", "fb", "fb_n", "ph0", "ph90", "ph180", "ph270")
PFD_INPUTS = (("ref", "fb"), ("ref_n", "fb_n"))
# Kick groups, one after the other in the transient; each group's nodes are kicked together
# (their effects are disjoint), each node credited with the edges it moves. window: a kick's
# share of the time, in periods (the phase steps by its fractional part, whose numerator over
# the group's kick count is prime to it, so the kicks cover the cycle evenly).
#   rx_xn, rx_p, tsp, t0p: upstream of REF, read on REF, REF_N, PH0 and PH180 (the edges after
#     them are taken to move with these: see UPSTREAM); rx_xn and rx_p are the receiver's two
#     stages (kniq_rx flattened);
#   t1p, t2p: the line between REF and FB; with them the nodes that only one of PH0, PH180, REF
#     sees (PH0's tap stage and buffer, kicked on the P or the N side: their twins act alike);
#   vbn, vbp: the bias, each kick read over BIAS_WINDOW periods: 2.2, as VBP recovers within a
#     cycle; with filter capacitors on VBP and VBN (tried: design note "Random jitter, attempt 1:
#     filter capacitors on the bias (VBNCP, VBP, VBN)") a kick's shift decays with a time constant
#     of about a cycle at 4 GHz (0.17 to 0.27 ns), and 6.2 periods, with N_LAGS 8, leave under 1 %
#     of it to the next kick.
UP = ("ref", "ref_n", "ph0", "ph180")
BIAS_WINDOW = 6.2        # periods a bias kick (5 kicks: 11 steps, prime to 5); with filter
                         # capacitors on VBP and VBN (design note "Random jitter, attempt 1:
                         # filter capacitors on the bias (VBNCP, VBP, VBN)") 6.2 (31 steps)
LINE_TAPS = ("fb", "fb_n", "ph90", "ph270")
KICK_GROUPS = (
    (0.55, {"rx_xn": UP}),
    (0.55, {"rx_p": UP}),
    (0.55, {"tsp": UP}),
    (0.55, {"t0p": UP}),
    (0.65, {"t1p": LINE_TAPS, "tap0p_midb": ("ph0",), "xbuf180_mid": ("ph180",), "tap0p_midl": ("ref",)}),
    (0.65, {"t2p": LINE_TAPS, "bi0": ("ph0",), "ph180": ("ph180",), "ref": ("ref",)}),
    (BIAS_WINDOW, {"vbn": EDGE_NODES}),
    (BIAS_WINDOW, {"vbp": EDGE_NODES}),
)
# Upstream of REF a kick moves the whole traversal that follows: the edges after REF and PH0 (of
# the same traversal) move as they do, and the line delay D does not change (a delay shift
# passes unchanged along a chain of switching stages). Edge -> (the edge it moves with).
UPSTREAM = {"ph90": "ph0", "ph270": "ph180", "fb_n": "ref", "fb": "ref_n"}
BIAS_NODES = ("vbn", "vbp")
# Kicks that symmetry gives (node, from node, shift, tap map): cells 1 to 4 are alike and carry
# equal loads, so t3p acts on FB_N / FB as t1p on PH90 / PH270, two cells later, and t4p as t2p;
# PH90's tap and buffer act on PH90 as PH0's on PH0, and FB_N's tap on FB_N as REF's on REF.
# The shift is (a, b, k): k times the spacing from edge a to edge b (REF to FB_N is four cells).
DERIVED = (
    ("t3p", "t1p", ("ref", "fb_n", 0.5), {"ph90": "fb_n", "ph270": "fb"}),
    ("t4p", "t2p", ("ref", "fb_n", 0.5), {"ph90": "fb_n", "ph270": "fb"}),
    ("tap2p_midb", "tap0p_midb", ("ph0", "ph90", 1.0), {"ph0": "ph90"}),
    ("bi90", "bi0", ("ph0", "ph90", 1.0), {"ph0": "ph90"}),
    ("xbuf90_mid", "xbuf0_mid", ("ph0", "ph90", 1.0), {"ph0": "ph90"}),
    ("ph90", "ph0", ("ph0", "ph90", 1.0), {"ph0": "ph90"}),
    ("tap4p_midl", "tap0p_midl", ("ref", "fb_n", 1.0), {"ref": "fb_n"}),
    ("fb_n", "ref", ("ref", "fb_n", 1.0), {"ref": "fb_n"}),
)
# Noise ports: the P-side nodes whose Norton noise current .noise measures (a derived node reads
# its source node's spectrum at the source kick's phase; N twins read their P twin's)
# The trim DACs' port: in the .noise decks phase 0's two DACs sit on a net of their own, dac_bi0,
# held at bi0's value, so that their Norton current is measured apart from the tap stage's and the
# buffer's on bi0; it acts through bi0's ISF (DAC_NODES: the four buffer inputs, each with its two
# DACs at the same codes, read by the line's symmetry from phase 0's).
DAC_PORT = "dac_bi0"
DAC_NODES = ("bi0", "bi90", "bi180", "bi270")
NOISE_PORTS = ("rx_xn", "rx_p", "tsp", "t0p", "t1p", "t2p", "tap0p_midb", "bi0", "xbuf0_mid", "ph0",
               "tap0p_midl", "ref", "vbn", "vbp", DAC_PORT)
SOURCE_OF = {"rx_xn": "receiver", "rx_p": "receiver", "tsp": "shaping cell", "t0p": "delay cells",
             "t1p": "delay cells", "t2p": "delay cells", "tap0p_midb": "tap stages", "bi0": "tap stages",
             "tap0p_midl": "tap stages (loop side)", "ref": "tap stages (loop side)",
             "xbuf0_mid": "phase buffers", "ph0": "phase buffers", "vbn": "bias VBN", "vbp": "bias VBP",
             DAC_PORT: "trim DACs"}
# Ports whose spectra are used as measured at every bias point, up to the aliases that the ISF's
# sampling reaches (alias_psd): the trim DACs, whose current into bi is their gate networks'
# thermal noise low-passed (a slow source that acts through the edge's sensitivity to a slow
# current) on top of their devices' white and flicker noise, which no white-plus-1/f fit takes.
MEASURED_PORTS = (DAC_PORT,)
NOISE_FREQS_MEASURED = "dec 10 1meg 100g"  # ten a decade to 100 GHz, past N_KICK_LINE / (2 T) at 4 GHz
# The trim's codes in the estimate's decks (every phase alike): the middle codes, where the trim
# settles on a line with no duty or spacing error. The model's nominal plants at 4 GHz settle
# within 11 duty LSB and 1 shift LSB of them at every corner (kniq.logic.cold_start on the
# committed parameter files, RATE 3: duty 245 to 249, shift 63 to 65).
DUTY_CODE = 256          # kniq_ddac, 9 bits, offset binary (TrimDutyBits)
SHIFT_CODE = 64          # kniq_sdac, 7 bits, offset binary (TrimShiftBits)
DUTY_BITS = 9
SHIFT_BITS = 7
TRIM_REST_SEL = 1        # SEL at rest once the trim has settled (TrimRestSel, rtl/kniq_pkg.sv)
# Named twins; other nodes mirror by their last p or n (t1p -> t1n, tap0p_midb -> tap0n_midb)
TWINS = {"ref": "ref_n", "fb": "fb_n", "ph0": "ph180", "ph90": "ph270", "bi0": "bi180", "bi90": "bi270",
         "xbuf0_mid": "xbuf180_mid", "xbuf90_mid": "xbuf270_mid"}
TWINS.update({v: k for k, v in list(TWINS.items())})
# Nets never held in the .noise runs: supplies, the held VCTRL, codes, the bias block's own nets,
# the link clock (set through its sources)
NOT_HELD = {"vdd", "0", "vctrl", "en", "enb", "b0", "b1", "b2", "b3", "b0n", "b1n", "b2n", "b3n",
            "vbncp", "vbpcp", "vmid", "srcp", "srcn", "ckp", "ckn"}
# ... and the trim's code nets, SEL and their sources (c..., c..._s), the detector slices' outputs,
# and the receiver's clock outputs to the divider (kniq_line's CKD inverter and its dummy pair on
# rx_n), which no phase passes through: held at their transient values, the .noise operating point
# at ss's first bias point failed (source stepping, then the transient op), and it converged with
# them left to the inverters (a rerun of bench model's deck at ss_0.665V_100C)
NOT_HELD_NET = re.compile(r"c(du\d_\d|sh\d_\d|sel\d)(_s)?|det[pn]\d|ckd(_n|_nl)?")
# In the .noise decks a net held at another held net's value
HELD_LIKE = {DAC_PORT: "bi0"}


class NoiseError(ValueError):
    """A run or an input from which no noise estimate can be made."""


def mirror(node):
    """The N-side twin of a node of the differential line: a named twin (REF and REF_N, PH0 and
    PH180, ...), else the last p or n of its name before a _mid suffix flips (t1p -> t1n, rx_p ->
    rx_n, tap0p_midb -> tap0n_midb); bias nodes are their own twin."""
    if node in BIAS_NODES:
        return node
    if node in TWINS:
        return TWINS[node]
    m = re.fullmatch(r"(.*?)([pn])(_mid[a-z]*)?", node)
    if not m or not m[1]:
        raise NoiseError(f"node {node!r} has no side (p or n) to mirror")
    return m[1] + ("n" if m[2] == "p" else "p") + (m[3] or "")


# ---------------------------------------------------------------------------------------------
# The combination: pure functions on arrays
# ---------------------------------------------------------------------------------------------

@dataclasses.dataclass
class Response:
    """One source's impulse sensitivity, sampled at kick phases across the cycle.

    phase_s: kick phases (s, ascending, in [0, T)), uniformly spaced;
    taps: tap or phase name -> array (n_phases, n_lags) of edge shift per charge (s/C), lag l the
          l-th cycle after the kick's cycle;
    delay: the same for the line delay D that the PFDs see (s/C);
    port: the P-side node whose .noise gives this source's spectrum, read at noise_phase_s (s).
    """
    node: str
    phase_s: np.ndarray
    taps: dict
    delay: np.ndarray
    port: str
    noise_phase_s: np.ndarray


def loop_transfer(f_hz, period_s, a):
    """L(z) = a / (z - 1 + a) at z = exp(j 2 pi f T): the DLL's correction of the line delay per
    unit delay error (first-order sampled loop e[n+1] = (1 - a) e[n]); 1 at DC, small at f_in/2."""
    if not (0 < a < 2):
        raise NoiseError(f"loop gain a = {a} is outside (0, 2): the sampled loop is not stable")
    z = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) * period_s)
    return a / (z - 1 + a)


def lag_transform(h, f_hz, period_s):
    """H(phase, f) = sum over lags l of h(phase, l) exp(-j 2 pi f T l): h (n_phases, n_lags) in
    s/C, returns (n_phases, n_freqs) complex s/C."""
    h = np.asarray(h, dtype=float)
    if h.ndim != 2:
        raise NoiseError(f"an ISF must be (phases, lags), not shape {h.shape}")
    lags = np.arange(h.shape[1])
    w = np.exp(-2j * np.pi * np.outer(lags, np.asarray(f_hz, dtype=float)) * period_s)
    return h @ w


def closed_loop_isf(h_x, h_d, c_x, f_hz, period_s, a):
    """E(phase, f) = H_X - c_X L H_D (s/C): the phase's sensitivity with the loop's correction.

    a = None gives the open line (no loop)."""
    hx = lag_transform(h_x, f_hz, period_s)
    if a is None:
        return hx
    hd = lag_transform(h_d, f_hz, period_s)
    return hx - c_x * loop_transfer(f_hz, period_s, a)[None, :] * hd


def time_error_psd(e, phase_s, white_a2_hz, flicker_a2, f_hz, period_s):
    """One-sided PSD (s^2/Hz) of a phase's time error from one cyclostationary current source.

    e: (n_phases, n_freqs) effective ISF in s/C at uniformly spaced phases across one period;
    white_a2_hz: the source's white one-sided PSD at each phase (A^2/Hz);
    flicker_a2: its flicker coefficient F at each phase (PSD F / f, A^2);
    white: T * sum over phases of W |E|^2 dphi; flicker: |sum of E sqrt(F) dphi|^2 / f.
    """
    e = np.asarray(e)
    phase_s = np.asarray(phase_s, dtype=float)
    w = np.asarray(white_a2_hz, dtype=float)
    fl = np.asarray(flicker_a2, dtype=float)
    f = np.asarray(f_hz, dtype=float)
    n = phase_s.size
    if e.shape != (n, f.size) or w.shape != (n,) or fl.shape != (n,):
        raise NoiseError(f"shapes do not agree: ISF {e.shape}, phases {n}, freqs {f.size}, "
                         f"white {w.shape}, flicker {fl.shape}")
    if n < 4:
        raise NoiseError("fewer than four phases in a cycle: no ISF")
    if np.any(w < 0) or np.any(fl < 0) or not np.all(np.isfinite(e)):
        raise NoiseError("a noise density is negative or an ISF is not finite")
    dphi = period_s / n
    if np.any(np.abs(np.diff(phase_s) - dphi) > 1e-3 * dphi) or phase_s[0] < 0 or phase_s[-1] >= period_s:
        raise NoiseError("the kick phases are not uniformly spaced across one period")
    white = period_s * dphi * np.sum(w[:, None] * np.abs(e) ** 2, axis=0)
    coherent = dphi * np.sum(np.sqrt(fl)[:, None] * e, axis=0)
    return white + np.abs(coherent) ** 2 / f


def integrate_rms(f_hz, psd_s2_hz, f_lo=F_LO_HZ, f_hi=F_HI_HZ):
    """rms (s) of a one-sided PSD (s^2/Hz) integrated from f_lo to f_hi (trapezoids on the
    given grid, which must span the band)."""
    f = np.asarray(f_hz, dtype=float)
    s = np.asarray(psd_s2_hz, dtype=float)
    if f.ndim != 1 or s.shape != f.shape or f.size < 2:
        raise NoiseError("a PSD must be a 1-D array over a 1-D frequency grid")
    if np.any(np.diff(f) <= 0) or f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise NoiseError(f"the grid {f[0]:.3g} to {f[-1]:.3g} Hz does not span {f_lo:.3g} to {f_hi:.3g} Hz")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise NoiseError("a PSD value is negative or not finite")
    keep = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    ff, ss = f[keep], s[keep]
    return float(np.sqrt(np.sum(0.5 * (ss[1:] + ss[:-1]) * np.diff(ff))))


def worst(rms_by_phase):
    """The phase with the largest rms (ties: the first); an empty table fails."""
    if not rms_by_phase:
        raise NoiseError("no phase to pick a worst from")
    best = None
    for name, value in rms_by_phase.items():
        if not np.isfinite(value):
            raise NoiseError(f"{name}: rms is not finite")
        if best is None or value > rms_by_phase[best]:
            best = name
    return best


def frequency_grid(f_in_hz, points=241):
    """Log-spaced grid (Hz) over the integration band, 1 MHz to min(2 GHz, f_in / 2)."""
    return np.geomspace(F_LO_HZ, min(F_HI_HZ, f_in_hz / 2), points)


def split_white_flicker(f_hz, density):
    """Fit S(f) = W + F / f to one .noise spectrum (density in A/sqrt(Hz), one-sided): returns
    (W in A^2/Hz, F in A^2). The fit is least squares in relative error; a spectrum that the
    model does not fit within 25 % at every point is refused."""
    f = np.asarray(f_hz, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.ndim != 1 or d.shape != f.shape or f.size < 3:
        raise NoiseError("a noise spectrum needs three or more points")
    if not (np.all(np.isfinite(d)) and np.all(d >= 0) and np.all(f > 0)):
        raise NoiseError("a noise spectrum holds a negative or non-finite value")
    s = d ** 2
    if np.all(s == 0):
        return 0.0, 0.0
    scale = np.maximum(s, 1e-30)
    m = np.column_stack([1 / scale, 1 / (f * scale)])
    (w, fl), *_ = np.linalg.lstsq(m, np.ones_like(s), rcond=None)
    if w < 0 or fl < 0:      # one term alone
        w1 = max(float(np.mean(s)), 0.0)
        f1 = max(float(np.mean(s * f)), 0.0)
        r1 = np.max(np.abs(w1 - s) / scale)
        r2 = np.max(np.abs(f1 / f - s) / scale)
        w, fl = (w1, 0.0) if r1 <= r2 else (0.0, f1)
    fit = w + fl / f
    if np.max(np.abs(fit - s) / scale) > 0.25:
        raise NoiseError(f"a noise spectrum is not white plus 1/f within 25 %: {np.sqrt(s)}")
    return float(w), float(fl)


def periodic_interp(x, xp, fp, period):
    """Linear interpolation of fp(xp), periodic with `period`, at x."""
    xp = np.asarray(xp, dtype=float)
    fp = np.asarray(fp, dtype=float)
    order = np.argsort(np.mod(xp, period))
    xs = np.mod(xp, period)[order]
    fs = fp[order]
    xs = np.concatenate([xs[-1:] - period, xs, xs[:1] + period])
    fs = np.concatenate([fs[-1:], fs, fs[:1]])
    return np.interp(np.mod(x, period), xs, fs)


@dataclasses.dataclass
class Measured:
    """A port's spectra as measured: at bias phases phase_s (s, across one period), one-sided
    current PSD psd_a2_hz (n_points, n_freqs) in A^2/Hz at rising frequencies f_hz (Hz)."""
    phase_s: np.ndarray
    f_hz: np.ndarray
    psd_a2_hz: np.ndarray


def alias_psd(e, phase_s, spec, f_hz, period_s):
    """One-sided PSD (s^2/Hz) of a phase's time error from a cyclostationary source whose
    spectrum is taken as measured, whatever its shape.

    e: (n, n_freqs) effective ISF (s/C) at n uniformly spaced kick phases phase_s (s);
    spec(nu): the source's one-sided PSD (A^2/Hz) at each kick phase for the frequencies nu
    (Hz, an array), returning (n, nu.size).
    The edge samples the source once a period through the ISF, so every component at
    nu = f + k / T folds onto f:
        S(f) = sum over k of | sum over phases of E(phase, f) sqrt(S_i(phase, |nu|)) exp(j 2 pi nu phase) dphi |^2,
    k over the n consecutive aliases -n/2 .. n/2 - 1 that n kicks a period resolve. For a white
    source the sum is time_error_psd's white part T * sum W |E|^2 dphi (the aliases add in
    power); for a slow one (all of its spectrum far below 1 / T and below the ISF's width) only
    k = 0 is left, |sum E dphi|^2 S_i(f): the edge moves by its sensitivity to a slow current
    times that current, as time_error_psd's flicker part does for F / f."""
    e = np.asarray(e)
    phase_s = np.asarray(phase_s, dtype=float)
    f = np.asarray(f_hz, dtype=float)
    n = phase_s.size
    if e.shape != (n, f.size):
        raise NoiseError(f"shapes do not agree: ISF {e.shape}, phases {n}, freqs {f.size}")
    zero = np.zeros(n)
    time_error_psd(e, phase_s, zero, zero, f, period_s)         # checks the phases and the ISF
    dphi = period_s / n
    out = np.zeros(f.size)
    for k in range(-(n // 2), n - n // 2):
        nu = f + k / period_s
        s = np.asarray(spec(np.abs(nu)), dtype=float)
        if s.shape != (n, f.size) or np.any(s < 0) or not np.all(np.isfinite(s)):
            raise NoiseError(f"a measured spectrum at the aliases of k = {k} is negative, not finite "
                             f"or of shape {s.shape}")
        rot = np.exp(2j * np.pi * np.outer(phase_s, nu))
        out += np.abs(dphi * np.sum(e * np.sqrt(s) * rot, axis=0)) ** 2
    return out


def measured_spectrum(meas, kick_phase_s, period_s):
    """spec(nu) for alias_psd from a Measured port: its PSD interpolated linearly in log f and
    log PSD between its frequencies and linearly (periodically) in phase between its bias points,
    at the kick phases kick_phase_s (s). A frequency outside the measurement fails."""
    f = np.asarray(meas.f_hz, dtype=float)
    psd = np.asarray(meas.psd_a2_hz, dtype=float)
    bp = np.asarray(meas.phase_s, dtype=float)
    if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0) or psd.shape != (bp.size, f.size):
        raise NoiseError(f"a measured port's spectra of shape {psd.shape} for {bp.size} points and "
                         f"{f.size} rising frequencies")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0)):
        raise NoiseError("a measured spectrum holds a zero, negative or non-finite value")
    # the phase interpolation as a matrix (periodic_interp is linear in its values)
    weights = np.column_stack([periodic_interp(kick_phase_s, bp, np.eye(bp.size)[j], period_s)
                               for j in range(bp.size)])
    log_f, log_s = np.log(f), np.log(psd)

    def spec(nu):
        nu = np.asarray(nu, dtype=float)
        if np.any(nu < f[0] * (1 - 1e-9)) or np.any(nu > f[-1] * (1 + 1e-9)):
            raise NoiseError(f"the spectrum {f[0]:.3g} to {f[-1]:.3g} Hz does not span {nu.min():.3g} "
                             f"to {nu.max():.3g} Hz")
        at = np.exp(np.array([np.interp(np.log(nu), log_f, row) for row in log_s]))
        return weights @ at
    return spec


def source_psd(resp, phase, c_x, noise, f_hz, period_s, a):
    """One-sided time-error PSD (s^2/Hz) of one phase from one Response; noise: port ->
    (bias phases s, W array, F array), with the spectra on f_hz as a fourth item for a
    stationary port, or a Measured."""
    if resp.port not in noise:
        raise NoiseError(f"no .noise spectra for port {resp.port}")
    h_x = resp.taps.get(phase)
    if h_x is None:
        h_x = np.zeros_like(resp.delay)
    e = closed_loop_isf(h_x, resp.delay, c_x, f_hz, period_s, a)
    if isinstance(noise[resp.port], Measured):
        return alias_psd(e, resp.phase_s, measured_spectrum(noise[resp.port], resp.noise_phase_s, period_s),
                         f_hz, period_s)
    bp, w, fl = noise[resp.port][:3]
    if len(noise[resp.port]) == 4:          # a stationary port's spectrum on the grid f_hz
        spec = np.asarray(noise[resp.port][3], dtype=float)
        if spec.shape != (len(bp), np.size(f_hz)):
            raise NoiseError(f"{resp.port}: spectrum of shape {spec.shape} for {len(bp)} points and "
                             f"{np.size(f_hz)} frequencies")
        si = np.column_stack([periodic_interp(resp.noise_phase_s, bp, spec[:, k], period_s)
                              for k in range(spec.shape[1])])
        return spectrum_psd(e, resp.phase_s, si, f_hz, period_s)
    wi = periodic_interp(resp.noise_phase_s, bp, w, period_s)
    fi = periodic_interp(resp.noise_phase_s, bp, fl, period_s)
    return time_error_psd(e, resp.phase_s, wi, fi, f_hz, period_s)


def spectrum_psd(e, phase_s, s_a2_hz, f_hz, period_s):
    """One-sided PSD (s^2/Hz) of a phase's time error from a stationary source whose one-sided
    current PSD at each phase is given frequency by frequency: s_a2_hz (n_phases, n_freqs),
    A^2/Hz. S(f) = T * sum over phases of S_i(phase, f) |E(phase, f)|^2 dphi: the white formula
    with the spectrum at f; for a white spectrum it is time_error_psd's white part."""
    e = np.asarray(e)
    s = np.asarray(s_a2_hz, dtype=float)
    n = np.size(phase_s)
    if e.shape != s.shape or e.shape != (n, np.size(f_hz)):
        raise NoiseError(f"shapes do not agree: ISF {e.shape}, spectrum {s.shape}, phases {n}")
    if np.any(s < 0) or not np.all(np.isfinite(s)) or not np.all(np.isfinite(e)):
        raise NoiseError("a spectrum is negative or not finite, or an ISF is not finite")
    zero = np.zeros(n)
    time_error_psd(e, phase_s, zero, zero, f_hz, period_s)     # checks the phases
    return period_s * (period_s / n) * np.sum(s * np.abs(e) ** 2, axis=0)


def resample_spectrum(f_meas, density, f_hz):
    """A measured spectrum (density in A/sqrt(Hz) at f_meas) as a PSD (A^2/Hz) on the grid f_hz,
    interpolated linearly in log f and log PSD; the measurement must span the grid."""
    f_meas = np.asarray(f_meas, dtype=float)
    d = np.asarray(density, dtype=float)
    f = np.asarray(f_hz, dtype=float)
    if f_meas.ndim != 1 or d.shape != f_meas.shape or f_meas.size < 2 or np.any(np.diff(f_meas) <= 0):
        raise NoiseError("a measured spectrum needs two or more points at rising frequencies")
    if not (np.all(np.isfinite(d)) and np.all(d > 0)):
        raise NoiseError("a measured spectrum holds a zero, negative or non-finite value")
    if f_meas[0] > f[0] * (1 + 1e-9) or f_meas[-1] < f[-1] * (1 - 1e-9):
        raise NoiseError(f"the spectrum {f_meas[0]:.3g} to {f_meas[-1]:.3g} Hz does not span the grid "
                         f"{f[0]:.3g} to {f[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(f), np.log(f_meas), np.log(d ** 2)))


# ---------------------------------------------------------------------------------------------
# From kick events to responses
# ---------------------------------------------------------------------------------------------

@dataclasses.dataclass
class Event:
    """One kick and what it moved: shifts[tap] = list of (reference edge time s, shift s)."""
    node: str
    time_s: float
    shifts: dict
    charge_c: float
    port: str
    noise_time_s: float


def event_rows(event, ref_phase, t0, period_s, n_lags, pairs):
    """Per tap, the shift per charge at lags 0..n_lags-1 after the kick's cycle, and the line
    delay D's (the mean of the two PFDs' FB minus REF shifts)."""
    n = int(np.floor((event.time_s - t0) / period_s + 1e-9))
    rows = {}
    index = {}
    for tap, items in event.shifts.items():
        row = np.zeros(n_lags)
        by_k = {}
        for t_edge, shift in items:
            k = int(np.rint((t_edge - t0 - ref_phase[tap]) / period_s))
            by_k[k] = shift / event.charge_c
            lag = k - n
            if 0 <= lag < n_lags:
                row[lag] += shift / event.charge_c
            elif lag >= n_lags and abs(shift) > 0:
                raise NoiseError(f"kick on {event.node} at {event.time_s:.4g} s moves {tap} {lag} cycles later")
        rows[tap] = row
        index[tap] = by_k
    d = np.zeros(n_lags)
    # D at the REF edge k: FB's shift at its paired edge minus REF's, both PFDs averaged
    for lag in range(n_lags):
        k = n + lag
        total = 0.0
        for ref, fb, k_off in pairs:
            total += index.get(fb, {}).get(k + k_off, 0.0) - index.get(ref, {}).get(k, 0.0)
        d[lag] = total / len(pairs)
    return rows, d


def responses(events, ref_phase, t0, period_s, n_lags=N_LAGS):
    """Group events by node into Responses (kick phases must be uniform over one cycle)."""
    pairs = pfd_pairs(ref_phase, period_s)
    by_node = {}
    for ev in events:
        by_node.setdefault(ev.node, []).append(ev)
    out = {}
    for node, evs in by_node.items():
        evs = sorted(evs, key=lambda e: np.mod(e.time_s - t0, period_s))
        phases = np.array([np.mod(e.time_s - t0, period_s) for e in evs])
        taps = {}
        delay = []
        for ev in evs:
            rows, d = event_rows(ev, ref_phase, t0, period_s, n_lags, pairs)
            for tap, row in rows.items():
                taps.setdefault(tap, []).append(row)
            delay.append(d)
        taps = {k: np.array(v) for k, v in taps.items() if len(v) == len(evs)}
        noise_phase = np.array([np.mod(e.noise_time_s - t0, period_s) for e in evs])
        ports = {e.port for e in evs}
        if len(ports) != 1:
            raise NoiseError(f"kicks on {node} read more than one noise port: {ports}")
        out[node] = Response(node, phases, taps, np.array(delay), ports.pop(), noise_phase)
    return out


def pfd_pairs(ref_phase, period_s):
    """The PFDs' inputs as (REF tap, FB tap, index offset of FB's edge paired with REF's edge k):
    REF rising with FB rising, REF_N rising with FB_N rising (FB edge nearest REF edge)."""
    pairs = []
    for ref, fb in PFD_INPUTS:
        if ref not in ref_phase or fb not in ref_phase:
            raise NoiseError(f"no reference edges of {ref} or {fb}")
        pairs.append((ref, fb, int(np.rint((ref_phase[ref] - ref_phase[fb]) / period_s))))
    return pairs


def mirrored(event, period_s):
    """The N-side twin of a P-side kick: half a period later, on mirrored taps."""
    shifts = {mirror(tap): [(t + period_s / 2, s) for t, s in items] for tap, items in event.shifts.items()}
    return Event(mirror(event.node), event.time_s + period_s / 2, shifts, event.charge_c, event.port,
                 event.noise_time_s)


def moved(event, node, dt, tap_map):
    """A kick like `event` on a like node `dt` later (s), its taps renamed by tap_map (taps not in
    the map are not reached); its noise is its source's (the same port at the same phase)."""
    shifts = {tap_map[tap]: [(t + dt, s) for t, s in items]
              for tap, items in event.shifts.items() if tap in tap_map}
    for tap in set(tap_map.values()):
        shifts.setdefault(tap, [])
    return Event(node, event.time_s + dt, shifts, event.charge_c, event.port, event.noise_time_s)


# ---------------------------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------------------------

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters|"
                        r"doAnalyses: .*failed|Gmin stepping failed|source stepping failed", re.M)


def _subckts(text):
    """Subcircuit bodies of a netlist text: name -> (ports, body lines), continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    out = {}
    cur = None
    for line in lines:
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            parts = s.split()
            cur = parts[1]
            out[cur] = (parts[2:], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and s and not s.startswith("*"):
            out[cur][1].append(s)
    return out


def flatten(instance, subckt, nets, library):
    """The body of one instance of `subckt` with its ports on `nets`, as top-level lines: internal
    nets named INSTANCE_NET, elements renamed NAME_INSTANCE (so the first letter, the element's
    kind, is kept). Internal nodes of the flattened block can then be kicked and held."""
    if subckt not in library:
        raise NoiseError(f"no subcircuit {subckt} in the netlist")
    ports, body = library[subckt]
    if len(ports) != len(nets):
        raise NoiseError(f"{instance}: {subckt} has {len(ports)} ports, given {len(nets)}")
    local = {p.lower(): n for p, n in zip(ports, nets)}
    local["0"] = "0"
    out = []
    for line in body:
        toks = line.split()
        name = toks[0]
        kind = name[0].lower()
        if kind == "x":
            n_nodes = len(toks) - 2
            while n_nodes > 0 and "=" in toks[1 + n_nodes]:
                n_nodes -= 1
        elif kind in "rcl":
            n_nodes = 2
        elif kind == "n":
            n_nodes = 4
        else:
            raise NoiseError(f"{subckt}: element {name} of a kind this flattener does not know")
        mapped = []
        for tok in toks[1:1 + n_nodes]:
            key = tok.lower()
            mapped.append(local.get(key, f"{instance}_{key}"))
        out.append(" ".join([f"{name}_{instance}"] + mapped + toks[1 + n_nodes:]))
    return out


def _band_sources(band, vdd_param="{vdd}"):
    if not (0 <= band <= 15):
        raise NoiseError(f"band {band} is not a 4-bit code")
    lines = ["* band code through kit inverters (source high = bit 0)"]
    for bit in range(4):
        on = (band >> bit) & 1
        lines.append(f"Vb{bit} b{bit}n 0 {'0' if on else vdd_param}")
    for bit in range(4):
        lines.append(f"xib{bit} 0 vdd b{bit}n b{bit} INVx1_ASAP7_75t_R")
    return lines


def _short_name(net):
    """Flattened nets read plainly: xdut_t1p -> t1p, xtap0p_xdut_midb -> tap0p_midb."""
    m = re.fullmatch(r"x(\w+?)_xdut_(\w+)", net)
    if m:
        return f"{m[1]}_{m[2]}"
    m = re.fullmatch(r"xdut_(\w+)", net)
    return m[1] if m else net


def _code_sources(net, value, bits, vdd_param="{vdd}"):
    """A code's bits through kit INVx1s (as the logic's outputs reach kniq_ana): bit i of `value`
    on net{i}, each from a DC source on net{i}_s at the bit's complement."""
    if not 0 <= value < 2 ** bits:
        raise NoiseError(f"code {value} does not fit {bits} bits")
    lines = []
    for bit in range(bits):
        on = (value >> bit) & 1
        lines.append(f"V{net}{bit} {net}{bit}_s 0 {'0' if on else vdd_param}")
        lines.append(f"xi{net}{bit} 0 vdd {net}{bit}_s {net}{bit} INVx1_ASAP7_75t_R")
    return lines


def phase_path(duty_code=DUTY_CODE, shift_code=SHIFT_CODE, dac_net=None):
    """The phase path's blocks past the buffer inputs as kniq_ana has them: on each bi node a
    kniq_ddac and a kniq_sdac (gated by its own phase), their codes through kit INVx1s; on the
    phases the four detector slices kniq_qdet_pp (slice k on PHk and PHk+1) at SEL = TRIM_REST_SEL,
    SEL through kit INVx1s (the slices' comparators, on the slices' outputs only, are left out).
    dac_net: a net for phase 0's two DACs in place of bi0 (the .noise decks' DAC port)."""
    phases = ("0", "90", "180", "270")
    lines = [f"* the trim DACs on each buffer input, duty code {duty_code}, shift code {shift_code}, "
             "codes through kit inverters"]
    for k, ph in enumerate(phases):
        out = dac_net if (k == 0 and dac_net) else f"bi{ph}"
        lines += _code_sources(f"cdu{k}_", duty_code, DUTY_BITS)
        lines += _code_sources(f"csh{k}_", shift_code, SHIFT_BITS)
        du = " ".join(f"cdu{k}_{i}" for i in range(DUTY_BITS))
        sh = " ".join(f"csh{k}_{i}" for i in range(SHIFT_BITS))
        lines.append(f"xddac{ph} {du} {out} vdd 0 kniq_ddac")
        lines.append(f"xsdac{ph} {sh} {out} ph{ph} vdd 0 kniq_sdac")
    lines.append(f"* the detector slices on the phases, SEL = {TRIM_REST_SEL} through kit inverters")
    lines += _code_sources("csel", TRIM_REST_SEL, 2)
    for k, ph in enumerate(phases):
        nxt = phases[(k + 1) % 4]
        lines.append(f"xdet{ph} ph{ph} ph{nxt} csel0 csel1 detp{k} detn{k} vbncp vdd 0 kniq_qdet_pp")
        lines.append(f"Cw_detp{k} detp{k} 0 {{c_wire*wire_k}}")
        lines.append(f"Cw_detn{k} detn{k} 0 {{c_wire*wire_k}}")
    return lines


def circuit(netlist_text, line_text, duty_code=DUTY_CODE, shift_code=SHIFT_CODE, dac_net=None):
    """The line (flattened: its receiver, its tap stages and their dummy buffers too), its bias,
    the phase path as kniq_ana has it (phase_path) and the loads, as top-level lines; and the nets
    that the .noise runs hold (every signal net of the line and the buffers; the DACs and slices
    stay subcircuits, whose inner nets are not held, so that their gate networks' noise reaches
    the held nodes)."""
    library = _subckts(netlist_text)
    library.update(_subckts(line_text))
    top = ["xbias vctrl en vbn vbp vbncp vbpcp vmid vdd 0 kniq_bias",
           "xdut ckp ckn ref ref_n fb fb_n bi0 bi90 bi180 bi270 ckd b0 b1 b2 b3 vbn vbp vdd 0 kniq_line"]
    for phase, bi in (("0", "bi0"), ("90", "bi90"), ("180", "bi180"), ("270", "bi270")):
        top.append(f"xbuf{phase} {bi} ph{phase} vdd 0 kniq_buf")
    # flatten every instance of these, outermost first, until none is left
    inline = ("kniq_line", "kniq_rx", "kniq_tap", "kniq_buf")
    done = False
    while not done:
        done = True
        out = []
        for line in top:
            toks = line.split()
            if toks[0][0].lower() == "x" and toks[-1] in inline:
                out += flatten(toks[0], toks[-1], toks[1:-1], library)
                done = False
            else:
                out.append(line)
        top = out
    top = [" ".join([ln.split()[0]] + [_short_name(t) if "=" not in t and not t.startswith("{") else t
                                        for t in ln.split()[1:]]) for ln in top]
    lines = ["* EN high through a kit inverter", "Ven enb 0 0", "xien 0 vdd enb en INVx1_ASAP7_75t_R",
             "* DUT: kniq_line with its receiver and tap stages flattened (so that their nodes can be",
             "* kicked and held), biased by kniq_bias from the held VCTRL"]
    lines += top
    lines += phase_path(duty_code, shift_code, dac_net)
    lines.append("* loads: each phase 8 fF; each PFD input a kit INVx1 (the PFD's and divider's stand-in)")
    for phase in ("0", "90", "180", "270"):
        lines.append(f"Cl{phase} ph{phase} 0 {{c_load}}")
    for node in ("ref", "ref_n", "fb", "fb_n"):
        lines.append(f"xld_{node} 0 vdd {node} ld_{node} INVx1_ASAP7_75t_R")
        lines.append(f"Cw_ld_{node} ld_{node} 0 {{c_wire*wire_k}}")
    nets = set()
    for ln in lines:
        toks = ln.split()
        if not toks or toks[0].startswith("*"):
            continue
        kind = toks[0][0].lower()
        if kind == "x":
            nodes = toks[1:-1]
            # kit cells' port order is VSS VDD ...: their nets are the same top-level nets
        elif kind in "rcl":
            nodes = toks[1:3]
        elif kind == "n":
            nodes = toks[1:5]
        elif kind in "vi":
            nodes = toks[1:3]
        else:
            continue
        nets.update(n for n in nodes if "=" not in n)
    held = sorted(n for n in nets if n not in NOT_HELD and not NOT_HELD_NET.fullmatch(n))
    needed = set(NOISE_PORTS) | set(EDGE_NODES) | set(g for _, grp in KICK_GROUPS for g in grp)
    if not dac_net:
        needed.discard(DAC_PORT)
    for node in needed:
        if node not in nets:
            raise NoiseError(f"the circuit has no node {node}: the line's structure changed")
    return lines, held


def kick_charge(node):
    """The charge (C) of one kick on a node."""
    return Q_KICK_BIAS_C if node in BIAS_NODES else Q_KICK_C


def _triangle_pwl(times, charge, rise=KICK_RISE_S):
    """PWL points of triangular current pulses of `charge` (C) starting at `times` (s)."""
    peak = charge / rise
    pts = ["0 0"]
    for t in sorted(times):
        pts.append(f"{t:.6e} 0 {t + rise:.6e} {peak:.6e} {t + 2 * rise:.6e} 0")
    return " ".join(pts)


@dataclasses.dataclass
class Plan:
    """The transient's timing: kick times per node, the reference cycles and the VCTRL step."""
    period_s: float
    t_lead_s: float
    t0_s: float                  # start of the first reference cycles; cycle n starts at t0 + n T
    refs: list                   # the blocks of clean cycles: (start time s, number of cycles)
    kicks: dict                  # node -> kick times (s)
    windows: dict                # node -> list of (kick time, end of its window) (s)
    credit: dict                 # node -> the edges it is credited with moving
    t_step_s: float
    t_stop_s: float


def plan(period_s, t_lead_s=20e-12, n_line=None, n_bias=None):
    """Kick times: each group in turn, its n kicks one window (a share of the period given by the
    group) apart, so that the phases step evenly across the cycle and each kick has its window to
    itself. Blocks of clean reference cycles come before, between and after the groups; then the
    VCTRL step."""
    n_line = N_KICK_LINE if n_line is None else n_line
    n_bias = N_KICK_BIAS if n_bias is None else n_bias
    t0 = t_lead_s + SETTLE_CYCLES * period_s
    refs = [(t0, REF_CYCLES)]
    t = t0 + REF_CYCLES * period_s
    kicks, windows, credit = {}, {}, {}
    for window, group in KICK_GROUPS:
        bias = any(node in BIAS_NODES for node in group)
        n = n_bias if bias else n_line
        steps = window * n
        if abs(steps - round(steps)) > 1e-9 or np.gcd(int(round(steps)), n) != 1:
            raise NoiseError(f"a window of {window} periods does not step {n} kicks evenly across the cycle")
        spacing = period_s * window
        times = [t + j * spacing for j in range(n)]
        for node, taps in group.items():
            kicks[node] = times
            windows[node] = [(tk, tk + spacing) for tk in times]
            credit[node] = tuple(taps)
        t = times[-1] + spacing
        t = t0 + np.ceil((t - t0) / period_s - 1e-9) * period_s
        refs.append((t, 1))
        t += period_s
    # the last block one cycle later (a guard cycle for the bias kicks' tails), and longer
    refs[-1] = (refs[-1][0] + period_s, REF_CYCLES)
    t += REF_CYCLES * period_s
    t_step = t + 0.3 * period_s
    t_stop = t + (STEP_CYCLES + 3 + 1) * period_s
    return Plan(period_s, t_lead_s, t0, refs, kicks, windows, credit, t_step, t_stop)


def kick_deck(header, netlist, band, vctrl_v, f_in_hz, pl, data_file="kick_edges.dat",
              codes=(DUTY_CODE, SHIFT_CODE)):
    """The charge-kick transient, as text (sections: title, includes, parameters, sources, DUT,
    loads, kicks (bench stimuli), measures, control). The held nets' values at the N_BIAS bias
    points of the first clean cycle are measured (bias point p, net n: h{p}_{n}). codes: the
    trim DACs' (duty, shift) codes, every phase alike."""
    period = 1.0 / f_in_hz
    lines = [f"* KNIQ noise: charge-kick transient of the line at {f_in_hz / 1e9:g} GHz, band {band} "
             f"(written by model/kniq/noise.py)",
             f".include {header}", f".include {netlist}",
             f".param per={period:.6e} t_edge={T_EDGE_S:.3e} r_src={R_SRC_OHM} t_lead={pl.t_lead_s:.3e}",
             f".param c_load={C_LOAD_F:.3e} vctrl_0={vctrl_v:.6f} dv_step={VCTRL_STEP_V:.3e} t_step={pl.t_step_s:.6e}",
             "Vdd vdd 0 {vdd}",
             "* link clock: a 50 % pulse on each side through 50 ohm",
             "Vsrcp srcp 0 pulse(0 {vdd} {t_lead} {t_edge} {t_edge} {per/2-t_edge} {per})",
             "Vsrcn srcn 0 pulse({vdd} 0 {t_lead} {t_edge} {t_edge} {per/2-t_edge} {per})",
             "Rsrcp srcp ckp {r_src}", "Rsrcn srcn ckn {r_src}",
             "* held VCTRL, stepped by dv_step at t_step (the correction's share)",
             "Vctrl vctrl 0 pwl(0 {vctrl_0} {t_step} {vctrl_0} {t_step+10p} {vctrl_0+dv_step})"]
    lines += _band_sources(band)
    body, held = circuit(pathlib.Path(netlist).read_text(), LINE.read_text(), *codes)
    lines += body
    lines.append(f"* charge kicks (bench stimuli): {Q_KICK_C:.3g} C triangles, one source a node")
    for node, times in pl.kicks.items():
        lines.append(f"Ik_{node} 0 {node} pwl({_triangle_pwl(times, kick_charge(node))})")
    lines.append("* the held nets at the bias points")
    for p in range(N_BIAS):
        at = pl.t0_s + p * period / N_BIAS
        for node in held + ["ckp", "ckn"]:
            lines.append(f".meas tran h{p}_{node} find v({node}) at={at:.6e}")
    lines += ["* KLU: some 10 % faster here than the default solver, the same edges (never for .noise)",
              ".option klu"]
    vecs = " ".join(f"v({n})" for n in EDGE_NODES)
    lines += [".control", "set noaskquit", "set numdgt=12",
              f"tran {TSTEP_S:.4e} {pl.t_stop_s:.6e}",
              f"wrdata {data_file} {vecs}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, band, vctrl_v, points, files, only=None, codes=(DUTY_CODE, SHIFT_CODE)):
    """The .noise runs: points is a list of {net: voltage} (the held nets and ckp, ckn); for each
    point and each NOISE_PORTS port one .noise of the Norton current into that held node (phase
    0's trim DACs on DAC_PORT, held at bi0's value: HELD_LIKE). only: the indices of the points
    this deck runs (default all: one deck for the whole cycle); codes as kick_deck's."""
    lines = ["* KNIQ noise: .noise at the cycle's bias points (written by model/kniq/noise.py)",
             f".include {header}", f".include {netlist}",
             "* every node is held: the operating point needs no gmin stepping (which took 4/5 of the time)",
             ".option gminsteps=0",
             f".param c_load={C_LOAD_F:.3e} vctrl_0={vctrl_v:.6f}",
             "Vdd vdd 0 {vdd}",
             "* link clock held at the point's value; its source resistors noiseless (the reference's noise is not added jitter)",
             "Vsrcp srcp 0 dc 0 ac 1", "Vsrcn srcn 0 dc 0",
             f"Rsrcp srcp ckp {R_SRC_OHM} noisy=0", f"Rsrcn srcn ckn {R_SRC_OHM} noisy=0",
             "Vctrl vctrl 0 {vctrl_0}"]
    lines += _band_sources(band)
    body, held = circuit(pathlib.Path(netlist).read_text(), LINE.read_text(), *codes, dac_net=DAC_PORT)
    lines += body
    lines.append("* every signal net held at its transient value; H senses the noise current into a port (1 V/A)")
    for node in held:
        lines.append(f"Vh_{node} {node} 0 dc 0")
        if node in NOISE_PORTS:
            lines.append(f"Hs_{node} s_{node} 0 Vh_{node} 1")
    lines += [".control", "set noaskquit", "set numdgt=12"]
    chosen = range(len(points)) if only is None else list(only)
    if not chosen or any(not 0 <= p < len(points) for p in chosen):
        raise NoiseError(f"bias points {list(chosen)} are not among the {len(points)} points")
    for p in chosen:
        values = dict(points[p])
        values.update({n: values[like] for n, like in HELD_LIKE.items() if like in values})
        missing = [n for n in held + ["ckp", "ckn"] if n not in values]
        if missing:
            raise NoiseError(f"bias point {p} has no value for {', '.join(missing[:5])}")
        lines.append(f"* bias point {p}")
        lines.append(f"alter vsrcp dc = {values['ckp']:.6f}")
        lines.append(f"alter vsrcn dc = {values['ckn']:.6f}")
        for node in held:
            lines.append(f"alter vh_{node} dc = {values[node]:.6f}")
        for port in NOISE_PORTS:
            if (p, port) not in files:
                continue
            sweep = (NOISE_FREQS_STATIONARY if port in STATIONARY_PORTS else
                     NOISE_FREQS_MEASURED if port in MEASURED_PORTS else NOISE_FREQS)
            lines.append(f"noise v(s_{port}) vsrcp {sweep}")
            lines.append(f"wrdata {files[(p, port)]} noise1.onoise_spectrum")
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    """A .noise spectrum written by wrdata: (frequencies Hz, density A/sqrt(Hz))."""
    try:
        f, (d,) = read_wrdata(path, 1)
    except MeasureError as error:
        raise NoiseError(str(error)) from None
    return f, d


def run_ngspice(deck_text, folder, name, pool=None, priority=0):
    """Write the deck, run ngspice in the folder, check its log; returns the CPU seconds. With a
    pool (model/kniq/pool.py), the run takes one of its slots (at that priority)."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    if pool is None:
        r0 = os.times()
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        r1 = os.times()
        code, log = proc.returncode, proc.stdout + proc.stderr
        cpu = (r1.children_user - r0.children_user) + (r1.children_system - r0.children_system)
    else:
        done = pool.run(["ngspice", "-b", deck.name], cwd=folder, priority=priority)
        code, log, cpu = done.returncode, done.stdout + done.stderr, done.cpu_s
    (folder / f"{name}.log").write_text(log)
    bad = ERROR_LINE.search(log)
    if code != 0 or bad:
        raise NoiseError(f"ngspice failed on {deck}: {bad[0] if bad else 'exit ' + str(code)}")
    return cpu


# ---------------------------------------------------------------------------------------------
# Measurement of the transient
# ---------------------------------------------------------------------------------------------

@dataclasses.dataclass
class Reference:
    """A tap's unkicked rising edges: their phase (s, from t0, modulo T) at the mean time of each
    block of clean cycles, followed between blocks by linear interpolation; spread_s is the
    spread of the phase within the last block (settled: the numerical floor of an edge)."""
    times_s: np.ndarray
    phases_s: np.ndarray
    spread_s: float

    @property
    def phase_s(self):
        return float(np.mean(self.phases_s))

    @property
    def drift_s(self):
        return float(np.ptp(self.phases_s))

    def time(self, t_near, t0, period_s):
        """The unkicked edge nearest t_near (s)."""
        ph = float(np.interp(t_near, self.times_s, self.phases_s))
        k = np.rint((t_near - t0 - ph) / period_s)
        return t0 + ph + k * period_s


def reference_edges(t, v, vdd, pl, name):
    """A tap's Reference from the blocks of clean cycles of the plan."""
    e = edges(t, v, vdd / 2, "rise", name)
    times, phases, spread = [], [], 0.0
    for start, count in pl.refs:
        sel = e[(e >= start) & (e < start + count * pl.period_s)]
        if sel.size != count:
            raise NoiseError(f"{name}: {sel.size} rising edges in the {count} reference cycles at "
                             f"{start * 1e9:.3f} ns")
        ph = np.mod(sel - pl.t0_s, pl.period_s)
        if phases:                       # keep the phase continuous from block to block
            ph = ph + np.rint((phases[-1] - np.mean(ph)) / pl.period_s) * pl.period_s
        elif np.ptp(ph) > pl.period_s / 2:
            ph = np.where(ph > pl.period_s / 2, ph - pl.period_s, ph)
        times.append(float(np.mean(sel)))
        phases.append(float(np.mean(ph)))
        spread = float(np.ptp(ph))
    return Reference(np.array(times), np.array(phases), spread)


def kick_events(t, waves, vdd, pl, refs):
    """The measured kick events, each node credited with its group's edges for it. A kick on an
    N-side node reads its P twin's noise half a period earlier (the line's symmetry)."""
    tap_edges = {node: edges(t, v, vdd / 2, "rise", node) for node, v in waves.items()}
    events = []
    for node, wins in pl.windows.items():
        n_side = node not in NOISE_PORTS and mirror(node) in NOISE_PORTS
        port = mirror(node) if n_side else node
        if port not in NOISE_PORTS:
            raise NoiseError(f"kicked node {node} has no noise port")
        for (t_kick, t_end) in wins:
            shifts = {}
            for tap in pl.credit[node]:
                e = tap_edges[tap]
                sel = e[(e > t_kick) & (e < t_end + 0.5 * pl.period_s)]
                items = []
                for te in sel:
                    t_ref = refs[tap].time(te, pl.t0_s, pl.period_s)
                    if t_ref < t_kick - 0.5e-12 or t_ref >= t_end:
                        continue
                    items.append((t_ref, te - t_ref))
                shifts[tap] = items
            noise_time = t_kick - pl.period_s / 2 if n_side else t_kick
            events.append(Event(node, t_kick, shifts, kick_charge(node), port, noise_time))
    return events


def upstream(event, ref_phase, period_s):
    """An upstream kick's event with the edges after REF and PH0 added (UPSTREAM): each moves as
    the edge it follows, at its own place in the cycle."""
    shifts = dict(event.shifts)
    for tap, like in UPSTREAM.items():
        if tap in shifts:
            continue
        if like not in shifts:
            raise NoiseError(f"upstream kick on {event.node} has no {like} edges")
        dt = float(np.mod(ref_phase[tap] - ref_phase[like], period_s))
        shifts[tap] = [(t + dt, s) for t, s in shifts[like]]
    return Event(event.node, event.time_s, shifts, event.charge_c, event.port, event.noise_time_s)


def derived_events(events, ref_phase, period_s):
    """Every P-side event and its N twin: the measured P-side kicks (upstream ones completed),
    the P twins of the measured N-side kicks, the kicks that symmetry gives (DERIVED), and then
    the mirror of each (an N-side kick measured is replaced by its twin's mirror, the same data)."""
    p_side = []
    for ev in events:
        if ev.port != ev.node and ev.node not in BIAS_NODES:       # measured on the N side
            p_side.append(mirrored(ev, period_s))
        elif set(ev.shifts) == set(UP):
            p_side.append(upstream(ev, ref_phase, period_s))
        else:
            p_side.append(ev)
    for node, source, (a, b, k), tap_map in DERIVED:
        dt = k * float(np.mod(ref_phase[b] - ref_phase[a], period_s))
        src = [ev for ev in p_side if ev.node == source]
        if not src:
            raise NoiseError(f"no kicks on {source} to derive {node} from")
        p_side += [moved(ev, node, dt, tap_map) for ev in src]
    twins = [mirrored(ev, period_s) for ev in p_side if ev.node not in BIAS_NODES]
    return p_side + twins


def correction_share(t, waves, vdd, pl, refs):
    """Each phase's share c_X of a change of the line delay D from the VCTRL step, and the line's
    gain dD/dVCTRL (s/V), read over 3 cycles starting STEP_CYCLES after the step."""
    start = pl.t_step_s + STEP_CYCLES * pl.period_s
    shift = {}
    for tap in EDGE_NODES:
        e = edges(t, waves[tap], vdd / 2, "rise", tap)
        e = e[(e >= start) & (e < start + 3 * pl.period_s)]
        if e.size != 3:
            raise NoiseError(f"{tap}: {e.size} edges after the VCTRL step, expected 3")
        shift[tap] = float(np.mean([te - refs[tap].time(te, pl.t0_s, pl.period_s) for te in e]))
    d = np.mean([shift[fb] - shift[ref] for ref, fb in PFD_INPUTS])
    if abs(d) < 1e-15:
        raise NoiseError("the VCTRL step did not move the line delay")
    share = {ph: shift[node] / d for ph, node in PHASES.items()}
    return share, d / VCTRL_STEP_V


# ---------------------------------------------------------------------------------------------
# The estimate
# ---------------------------------------------------------------------------------------------

def dac_responses(resps):
    """The trim DACs as sources: on each buffer input (DAC_NODES) a Response like the node's own
    (the same ISF, read at the same phases) whose noise is DAC_PORT's."""
    out = {}
    for node in DAC_NODES:
        if node not in resps:
            raise NoiseError(f"no kicks on {node}: no ISF for its trim DACs")
        out[f"{node}:dacs"] = dataclasses.replace(resps[node], node=f"{node}:dacs", port=DAC_PORT)
    return out


def slow_sensitivity(resp, tap, period_s):
    """The edge's shift per ampere of a slow (DC) current into the Response's node (s/A): its ISF
    summed over the cycle's phases and the lags, sum h dphi (a source into the node, positive,
    makes a rising edge earlier: a negative figure)."""
    h = resp.taps.get(tap)
    if h is None:
        raise NoiseError(f"kicks on {resp.node} do not reach {tap}")
    return float(np.sum(h) * period_s / resp.phase_s.size)


def combine(resps, noise, share, f_hz, period_s, a):
    """Closed-loop time-error PSDs (s^2/Hz): phase -> source -> array, summed over the nodes of
    each source (independent sources add in power)."""
    out = {}
    for phase, node in PHASES.items():
        per = {}
        for resp in resps.values():
            s = source_psd(resp, node, share[phase], noise, f_hz, period_s, a)
            src = SOURCE_OF[resp.port]
            per[src] = per.get(src, 0) + s
        out[phase] = per
    return out


def rj_estimate(header, netlist, folder, band, vctrl_lock_v, loop_gain_a, f_in_hz, vdd_v, pool=None,
                codes=(DUTY_CODE, SHIFT_CODE)):
    """Estimate of the random jitter that the line and buffers add, at one corner.

    header, netlist: $SIGNOFF_HEADER and $SIGNOFF_NETLIST (paths); folder: the run folder (made
    if missing); band: the band code that locks f_in_hz; vctrl_lock_v: its VCTRL of lock (V);
    loop_gain_a: the model's loop gain a per input cycle; f_in_hz: the input frequency (Hz);
    vdd_v: the supply (V); codes: the trim DACs' (duty, shift) codes, every phase alike. Runs
    the kick transient and the .noise decks (rj_runs), then
    `analyse`. Returns analyse's dict; rj_rms_ps is the worst phase's rms (ps), an estimate,
    not a simulated jitter.
    """
    loop_transfer(0.0, 1.0, loop_gain_a)      # checks a (the period does not enter the check)
    cpu = rj_runs(header, netlist, folder, band, vctrl_lock_v, f_in_hz, vdd_v, pool, codes=codes)
    result = analyse(folder, f_in_hz, vdd_v, loop_gain_a)
    result["cpu_s"] = cpu
    return result


# The .noise runs' bias points, one deck for each group (the decks are independent: each point's
# nets are all held, and every .noise solves its own operating point). The split is fixed, not
# taken from the pool's size, so that the decks are the same whatever the pool; in the pool they
# run side by side. Point 0 and point N_BIAS // 2 carry the stationary ports' longer sweeps.
NOISE_DECK_POINTS = ((0, 1, 2, 3), (4, 5, 6), (7, 8, 9))


def rj_runs(header, netlist, folder, band, vctrl_lock_v, f_in_hz, vdd_v, pool=None, priority=0,
            codes=(DUTY_CODE, SHIFT_CODE)):
    """The estimate's ngspice runs into folder: the kick transient, then the .noise decks at its
    bias points (NOISE_DECK_POINTS; side by side in the pool where one is given, else one after
    the other), the trim DACs at codes (duty, shift). Returns the CPU seconds of the runs."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for p in (header, netlist):
        if not pathlib.Path(p).is_file():
            raise NoiseError(f"{p} is missing")
    if not (f_in_hz > 0 and vdd_v > 0):
        raise NoiseError("f_in_hz and vdd_v must be positive")
    if sorted(p for group in NOISE_DECK_POINTS for p in group) != list(range(N_BIAS)):
        raise NoiseError(f"NOISE_DECK_POINTS {NOISE_DECK_POINTS} do not hold each of the {N_BIAS} points once")
    period = 1.0 / f_in_hz
    pl = plan(period)
    cpu = run_ngspice(kick_deck(header, netlist, band, vctrl_lock_v, f_in_hz, pl, codes=codes), folder,
                      "kick", pool, priority)
    points = bias_points(folder, pl)
    files = noise_files()
    decks = [(f"noise_{k}", noise_deck(header, netlist, band, vctrl_lock_v, points, files, only=group,
                                       codes=codes))
             for k, group in enumerate(NOISE_DECK_POINTS)]
    if pool is None:
        return cpu + sum(run_ngspice(text, folder, name) for name, text in decks)
    return cpu + sum(pool.map(lambda d: run_ngspice(d[1], folder, d[0], pool, priority), decks))


def port_points(port):
    """The bias points (indices) at which a port's noise is measured."""
    return (0, N_BIAS // 2) if port in STATIONARY_PORTS else tuple(range(N_BIAS))


def noise_files():
    """The .noise spectra's files: (bias point, port) -> file name."""
    return {(p, port): f"noise_{p}_{port}.dat" for port in NOISE_PORTS for p in port_points(port)}


def _read(path, count):
    try:
        t, vals = read_wrdata(path, count)
    except MeasureError as error:
        raise NoiseError(str(error)) from None
    t, keep = np.unique(t, return_index=True)     # a repeated instant is one sample
    return t, [v[keep] for v in vals]


MEAS_LINE = re.compile(r"^\s*h(\d+)_(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def bias_points(folder, pl):
    """Every held net's voltage at the N_BIAS bias points, from the kick run's measures."""
    log = (pathlib.Path(folder) / "kick.log").read_text()
    points = [dict() for _ in range(N_BIAS)]
    for m in MEAS_LINE.finditer(log):
        p = int(m[1])
        if p >= N_BIAS:
            raise NoiseError(f"a bias point {p} that the plan does not have")
        points[p][m[2]] = float(m[3])
    if any(len(pt) == 0 for pt in points):
        raise NoiseError("the kick run's log holds no bias-point measures")
    if any(len(pt) != len(points[0]) for pt in points):
        raise NoiseError("the bias points do not all have every net")
    return points


def analyse(folder, f_in_hz, vdd_v, loop_gain_a):
    """The estimate from the runs in folder (kick_edges.dat and the noise_*.dat spectra)."""
    folder = pathlib.Path(folder)
    period = 1.0 / f_in_hz
    pl = plan(period)
    t, vals = _read(folder / "kick_edges.dat", len(EDGE_NODES))
    waves = dict(zip(EDGE_NODES, vals))
    refs = {n: reference_edges(t, waves[n], vdd_v, pl, n) for n in EDGE_NODES}
    floor = max(r.spread_s for r in refs.values())
    drift = max(r.drift_s for r in refs.values())
    ref_phase = {n: float(np.mod(r.phase_s, period)) for n, r in refs.items()}
    events = kick_events(t, waves, vdd_v, pl, refs)
    events = derived_events(events, ref_phase, period)
    resps = responses(events, ref_phase, pl.t0_s, period)
    resps.update(dac_responses(resps))
    share, kdl = correction_share(t, waves, vdd_v, pl, refs)
    bias_phase = np.arange(N_BIAS) * period / N_BIAS
    files = noise_files()
    f = frequency_grid(f_in_hz)
    noise = {}
    for port in NOISE_PORTS:
        w, fl, spec = [], [], []
        points = port_points(port)
        if port in MEASURED_PORTS:
            read = [read_spectrum(folder / files[(p, port)]) for p in points]
            fm = read[0][0]
            if any(fr.shape != fm.shape or np.any(fr != fm) for fr, _ in read):
                raise NoiseError(f"{port}: the bias points' spectra are on different frequencies")
            noise[port] = Measured(bias_phase[list(points)], fm, np.array([d ** 2 for _, d in read]))
            continue
        for p in points:
            fr, dens = read_spectrum(folder / files[(p, port)])
            if port in STATIONARY_PORTS:
                spec.append(resample_spectrum(fr, dens, f))
                low = fr <= 100e6 * (1 + 1e-9)        # white and flicker below the filters' poles
                wp, fp = split_white_flicker(fr[low], dens[low])
            else:
                wp, fp = split_white_flicker(fr, dens)
            w.append(wp)
            fl.append(fp)
        noise[port] = (bias_phase[list(points)], np.array(w), np.array(fl))
        if port in STATIONARY_PORTS:
            noise[port] += (np.array(spec),)
    closed = combine(resps, noise, share, f, period, loop_gain_a)
    opened = combine(resps, noise, share, f, period, None)
    f_hi = min(F_HI_HZ, f_in_hz / 2)
    rms = {ph: integrate_rms(f, sum(per.values()), F_LO_HZ, f_hi) for ph, per in closed.items()}
    worst_phase = worst(rms)
    return {
        "estimate": True,
        "rj_rms_ps": rms[worst_phase] * 1e12,
        "worst_phase": worst_phase,
        "rms_ps_by_phase": {k: v * 1e12 for k, v in rms.items()},
        "rms_ps_by_source": {s: integrate_rms(f, v, F_LO_HZ, f_hi) * 1e12 for s, v in closed[worst_phase].items()},
        "open_rms_ps_by_phase": {k: integrate_rms(f, sum(per.values()), F_LO_HZ, f_hi) * 1e12
                                 for k, per in opened.items()},
        "f_hz": f,
        "psd_s2_per_hz": closed[worst_phase],
        "psd_open_s2_per_hz": opened[worst_phase],
        "share": share,
        "kdl_ps_per_v": kdl * 1e12,
        "isf_floor_ps": floor * 1e12,
        "slow_sensitivity_ps_per_ua": {ph: slow_sensitivity(resps[bi], PHASES[ph], period) * 1e6
                                       for ph, bi in zip(PHASES, DAC_NODES)},
        "reference_drift_ps": drift * 1e12,
        "isf_peak_s_per_c": max(float(np.max(np.abs(h))) for r in resps.values() for h in r.taps.values()),
        "responses": resps,
        "noise": noise,
    }
