#!/usr/bin/env python3
"""Bench det_pp: the per-phase detector kniq_qdet_pp (four slices, a design under study) at 4 GHz.

A command bench (`tclsh scripts/deck.tcl det_pp CORNER ?WIRE? ?--part nominal|mismatch|groups|loads|cmp|cmpnoise?
?--seeds N?`, in benches/sweeps.toml; no row of the specification reads it, CI does not run it).
The circuit around the detector is benches/det_pp.sp, a plain deck of one point (pulse phases
through kit inverters, 8 fF a phase, the four slices, their comparators, kniq_bias); this script
takes that deck, replaces its phase and SEL sources by piecewise-linear ones that change at the
start of each segment, and runs one continuous transient of many segments. Each segment has a
SEL code and the four phases' errors: dr<k> moves both edges of phase k, dh<k> its falling edge
(its high time). A segment settles SETTLE periods, then its window of WINDOW periods gives:

  - from the phases' vdd/2 crossings (kniq.spacing): each phase's high time less T/2 (h_k) and
    each rising spacing k -> k+1 less T/4 (s_k);
  - for each slice, its settled output OUTP-OUTN, estimated from the window of its integrating
    nodes and outputs (settled_terms, fit_node_resistance: the node's differential obeys
    C dv/dt = I0 - v / R - (v - vout) / Rflt, so the settled v is mean(v) + R (C dv/dt + mean(v -
    vout) / Rflt); R is the node's effective resistance, the load resistor in parallel with the
    steering devices' output resistance, fitted per mode and transient so that the estimates of a
    window WINDOW periods earlier in each segment agree with the window's own: 35 to 42 kohm at tt
    against the 56 kohm load. Taking the load resistor alone, as the earlier pair-mode trim benches
    did for their shared detector (out of the tree since commit 0a14e7e), left each estimate leaning with the step from the segment before, some 4 mV at 12
    periods of settling after a 60 mV step (bench det_pp, tt, commit 46244ec's cell).

A slice's modes and their quantities: SEL 0 and 1: h of its PA; SEL 2 and 3: s of PA -> PB. For
each mode a least-squares line y = g (x - x0) gives the gain g (mV/ps) and the trip x0 (ps); the
chopped trip is the mean of the two modes' trips (SEL 0/1, SEL 2/3).

--part nominal (no mismatch): slice 0 (xdut) at PH0's high time -4, 0, +4 ps (SEL 0, 1) and
PH90's shift -4, 0, +4 ps (SEL 2, 3; slice 1 sees the opposite spacing and is fitted too), the
others at their ideal values; then the cross-terms: the duty modes with PH90's high time at -2
and +2 ps, the spacing modes with PH0's or PH90's high time at -2 and +2 ps (two points each);
then the settling after SEL 0 -> 2 (a spacing of -6 ps): the time after the step until the
output (a one-period running mean) stays within 10 % of the step of its final value.

--part mismatch (--seeds N, default 10): delvtrand = agauss(0, 0.020 / sqrt(nfin), 1) on every
transistor of the deck (kniq.mismatch: the four slices, their kit cells, the comparators, the
bias and the bench's own kit inverters), `.option seed=N` before the header's include; per seed
one transient: SEL 0, 1 with every phase's high time at -3 and +3 ps, SEL 2, 3 with PH90 and
PH270 shifted by -3 and +3 ps (every spacing moves by 3 ps, two of them the other way), in an order
with two lead-in segments that cancels the settled estimate's lean (mismatch_plan). Trips of
every slice, the spacing modes' in the quantity XOR measures (the mean of the rising and falling
spacings: the bench's own kit inverters then carry mismatch too, which makes the phases' duties
differ by a few tenths of a ps); printed with their mean and sigma over seeds and slices, the
rising spacing at which the loops would rest (every duty at its slice's chopped trip, every XOR
at its chopped trip: xq - (h_k+1 - h_k) / 2), and the delvtrand of three devices a seed (the
draws differ). The comparator's own offset is not in these trips: the
chopped mean takes it out but for the two modes' gain difference, printed as cmp_residual_ps_per_mv.

--part groups (--seeds N): mismatch on one device group of each slice only (the complement
inverters; the select gates, dummies and decode; the pair and tail; the comparator), the rest of
the deck without it, the group rotated over the slices with the seed; the mismatch plan's
segments; per group the chopped trips' mean and sigma over its samples (one a seed), and the half
differences SEL 0 - SEL 1 and SEL 2 - SEL 3 (what the chop removes). The group cells and the kit
cells' mismatched copies are written into the run's folder.

--part loads (no mismatch): the phases as the IP makes them, each from a kit inverter through a
kniq_tap (its phase side, with C_BI standing in for the trim DACs on the buffer input) and a
kniq_buf into its 8 fF and the four slices (buffered_body); one transient with every phase ideal
and SEL 0, 1, 2, 3 held a segment each, the round read twice (LOADS_SELS). For each SEL state,
each phase's high time less T/2, rising spacing k -> k+1 less T/4, XOR quantity and rising and
falling delays from its ideal source edges (kniq.spacing.phase_delays), at the buffers' outputs;
then (loads_summary) the chop's residue (SEL 0 less SEL 1, SEL 2 less SEL 3: what the chopped
mean takes as the phase's state though no state is that mean), the spread over the four states
(what cycling SEL modulates), the high-time and spacing errors at rest in each SEL after the
loops have settled on their chopped means, and the SEL whose worst rest error is least. The
same of the buffers' inputs shows what reaches back through the buffers; the slices' output
common mode at the end is printed for --part cmp.

--part cmp (--seeds N, --vcm V): kniq_cmp's trip point as the detector drives it
(benches/det_pp_cmp.sp: four comparators, each through its own copy of the detector's output
network, a differential ramp from -30 to +30 mV about the common mode (2 mV a cycle), up and then
down, over 30 cycles of 500 MHz each; the trip is the mean of the two ramps' changes of decision, cmp_trips). One run
without mismatch, then one a seed with delvtrand on every device (four comparators, four draws a
seed); the trips' mean and sigma in mV, and in ps through the detector's gains at the corner
(DET_GAIN, bench det_pp --part nominal): a mode alone (vos / g) and after the chop (vos (1/g_a +
1/g_b) / 2), and xdut's integration time (clock edge to a latch node at 0.25 V, the mean over the
nominal run's cycles). The comparator's noise is not in these trips: ngspice's devices are silent
in transient.

--part cmpnoise (--vcm V, --t-int-ps T): an estimate of the comparator's noise, not a simulated
one: `.noise` on kniq_cmp as its integration starts (benches/det_pp_cmp_noise.sp: CK high, the
input pair's drains held at VSS), its input-referred white density (at 1 GHz) over a noise
bandwidth 1 / (2 t_int), t_int from --part cmp; the density at 1 MHz (flicker) is printed beside.

--seed-list N,N,... (mismatch, groups, --reread) runs or reads those seeds in place of 1 to
--seeds, for instance a finished run's seeds but one that failed. The mismatch part also prints
each phase's duty and each rising spacing at rest with its mean and sigma over the seeds.

Two calls of scripts/deck.tcl at one bench and corner must not overlap: deck.tcl deletes the run
folder when it starts (design note "Bench det_pp: a second deck.tcl call at the same corner
deleted a running bench's folder").

It exits non-zero when a simulation fails or a waveform cannot be measured.
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

from kniq.measure import MeasureError, edges, read_wrdata  # noqa: E402
from kniq.mismatch import with_mismatch  # noqa: E402
from kniq.spacing import phase_delays, phase_edges, worst_over_phases  # noqa: E402

BENCH = "det_pp"
DECK = ROOT / "benches" / "det_pp.sp"
CELL = ROOT / "cells" / "kniq_qdet_pp.sp"
PERIOD = 250e-12
T_PH0 = 100e-12          # the first rising edge of PH0 (the deck's tph0)
T_EDGE = 15e-12          # the sources' edges (the deck's tedge)
T_FIRST = 3.0e-9         # before the first segment: the bias and the phases start (with 1 ns the
                         # first segment read 3 mV apart between slices at one error: tt, scratch run)
SETTLE = 2               # periods after a segment's start before its window (--settle)
WINDOW = 6               # periods in a segment's window
CYCLES = 5               # cycles of the phases' figures in a window (edges after them are used)
MAX_STEP = "4p"          # --max-step: at ff_0.735V_0C a bench driver's edge stopped the 4 ps run
                         # (time step too small at 2.19 ns; the line bench met the same with 4 ps)
CINT = 30e-15            # kniq_qdet_pp's integrating capacitor, load and ripple-filter resistors
RLOAD = 56e3
RFLT = 40e3
SLICES = ("xdut", "xs1", "xs2", "xs3")
PARALLEL = int(os.environ.get("KNIQ_PARALLEL", "2"))
ERROR_LINE = re.compile(r"^.*(?:\bError\b|error:|Timestep too small|aborted).*$", re.M | re.I)
PROBES = ("xdut.nbot_p", "xs1.ntop_pp", "xcmp0.nin_p")
PS = 1e-12


class BenchError(RuntimeError):
    """A run failed or could not be measured."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through scripts/deck.tcl")
    return value


# ---------------------------------------------------------------------------------------------
# Measurement (tested in tests/test_det_pp.py)


def fit_trip(x, y):
    """(gain, trip) of the least-squares line y = gain * (x - trip) through the points. Two or
    more points with distinct x; a zero gain cannot trip and is refused."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError(f"a fit needs two or more (x, y) points, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a fit point is not a finite number")
    dx = x - x.mean()
    if np.dot(dx, dx) == 0:
        raise MeasureError("the fit's points share one x")
    gain = float(np.dot(dx, y - y.mean()) / np.dot(dx, dx))
    if gain == 0:
        raise MeasureError("the output does not move with x: no trip point")
    return gain, float(x.mean() - y.mean() / gain)


def three_loop_spacings(rest):
    """The four rising spacing errors when three loops null spacings 0, 1, 2 at their rest values
    and the fourth takes the rest of the period (the four sum to zero)."""
    rest = np.asarray(rest, dtype=float)
    if rest.shape != (4,) or not np.all(np.isfinite(rest)):
        raise MeasureError(f"four finite rest spacings are needed, got {rest!r}")
    return [float(rest[0]), float(rest[1]), float(rest[2]), float(-(rest[0] + rest[1] + rest[2]))]


def phase_figures(t, v, vdd, t_from, cycles=CYCLES, period=PERIOD):
    """(h, s, g): each phase's high time less T/2, each rising spacing k -> k+1 less T/4 and each
    falling spacing less T/4 (s), over `cycles` cycles from t_from (edges at vdd/2)."""
    s, g, high = phase_edges(t, v, vdd, t_from, period, cycles)
    return [x - period / 2 for x in high], s, g


def settled_terms(t, vp, vn, op, on, t_from, t_to, cint, rflt):
    """(m, d) of one window of a slice's integrating nodes (vp, vn) and outputs (op, on): the
    differential node's settled value is m + R d for a node resistance R, with m the window's mean
    of vp - vn and d = cint (its change over the window) / span + mean(vp - vn - (op - on)) / rflt,
    the current (A) that the capacitor and the filter draw."""
    t = np.asarray(t, dtype=float)
    sel = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(sel) < 10:
        raise MeasureError("too few samples in a detector window")
    grid = np.concatenate(([t_from], t[sel], [t_to]))
    vd = np.interp(grid, t, np.asarray(vp) - np.asarray(vn))
    vo = np.interp(grid, t, np.asarray(op) - np.asarray(on))
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(vo))):
        raise MeasureError("a detector waveform is not finite")
    span = t_to - t_from
    m = np.trapezoid(vd, grid) / span
    return float(m), float(cint * (vd[-1] - vd[0]) / span + np.trapezoid(vd - vo, grid) / span / rflt)


def fit_node_resistance(early, late, r_nominal):
    """The node resistance R (ohm) for which m + R d of each early window equals that of its late
    window (least squares over the pairs, [(m, d), ...] each). A fit with no settling to read
    (the d's alike) or outside 0.2 to 2 times the load resistor r_nominal is refused."""
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float)
    if early.ndim != 2 or early.shape != late.shape or early.shape[1] != 2 or early.shape[0] < 2:
        raise MeasureError("a node-resistance fit needs two or more pairs of (m, d) windows")
    dd = early[:, 1] - late[:, 1]
    dm = late[:, 0] - early[:, 0]
    if not (np.all(np.isfinite(dd)) and np.all(np.isfinite(dm))):
        raise MeasureError("a node-resistance fit's window is not finite")
    # the settling currents must differ by more than 1 nA rms (1 nA x 50 kohm = 50 uV)
    if np.sqrt(np.mean(dd ** 2)) < 1e-9:
        raise MeasureError("the windows show no settling: the node resistance cannot be fitted")
    r = float(np.dot(dd, dm) / np.dot(dd, dd))
    if not 0.2 * r_nominal <= r <= 2 * r_nominal:
        raise MeasureError(f"fitted node resistance {r:.4g} ohm is outside 0.2 to 2 times {r_nominal:.4g} ohm")
    return r


def early_window(i):
    """The window WINDOW periods before segment i's own (from one period after its start at the
    earliest): its estimate with the right node resistance equals the window's."""
    start = seg_start(i) + max(SETTLE - WINDOW, 1) * PERIOD
    return start, start + WINDOW * PERIOD


def settle_time(t, y, t_step, period=PERIOD, share=0.1):
    """Time (s) after t_step until the one-period running mean of y stays within `share` of the
    step of its final value (the mean of the last period). The step is the final value less the
    mean of the period before t_step; a step of zero is refused."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 10:
        raise MeasureError("settle_time needs matching 1-D time and value arrays")
    if not (t[0] + period <= t_step <= t[-1] - 2 * period):
        raise MeasureError("the step must lie a period after the start and two before the end")
    grid = np.arange(t[0], t[-1], period / 50)
    yg = np.interp(grid, t, y)
    n = 50
    kernel = np.ones(n) / n
    mean = np.convolve(yg, kernel, mode="valid")          # mean over [grid[i], grid[i] + period)
    tm = grid[: mean.size] + period
    final = float(mean[-1])
    before = float(np.interp(t_step, tm, mean))
    step = final - before
    if step == 0:
        raise MeasureError("the output does not step")
    out = np.abs(mean - final) > share * abs(step)
    late = np.flatnonzero(out & (tm > t_step))
    if late.size == 0:
        return 0.0
    return float(tm[late[-1]] - t_step)


# ---------------------------------------------------------------------------------------------
# Decks


def deck_body():
    """benches/det_pp.sp less its title, includes, phase and SEL sources, analysis, measures and
    control: what stays is the circuit around the detector."""
    keep = []
    skip = False
    drop = re.compile(r"^(vg0|vg90|vg180|vg270|vsel0|vsel1)\s|^\.(tran|meas|include|end\b)", re.I)
    for line in DECK.read_text().split("\n")[1:]:
        low = line.strip().lower()
        if low.startswith(".control"):
            skip = True
        if skip:
            if low.startswith(".endc"):
                skip = False
            continue
        if drop.match(line.strip()):
            continue
        keep.append(line)
    return "\n".join(keep)


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def phase_points(k, segs, t_stop, vdd):
    """PWL points of phase k's source: its rising edge n at T_PH0 + n T + k T / 4 + dr, falling
    T / 2 + dh later, dr and dh those of the segment in which the rising edge falls."""
    pts = [(0.0, 0.0)]
    n = 0
    while True:
        t_nom = T_PH0 + n * PERIOD + k * PERIOD / 4
        if t_nom > t_stop:
            break
        seg = segment_at(segs, t_nom)
        r = t_nom + seg["dr"][k]
        f = r + PERIOD / 2 + seg["dh"][k]
        if r - T_EDGE / 2 > pts[-1][0]:
            pts += [(r - T_EDGE / 2, 0.0), (r + T_EDGE / 2, vdd), (f - T_EDGE / 2, vdd), (f + T_EDGE / 2, 0.0)]
        n += 1
    return pts


def segment_at(segs, t):
    """The segment in force at time t (the first before T_FIRST)."""
    k = int((t - T_FIRST) // (seg_periods() * PERIOD))
    return segs[min(max(k, 0), len(segs) - 1)]


def seg_periods():
    return SETTLE + WINDOW


def seg_start(i):
    return T_FIRST + i * seg_periods() * PERIOD


def seg_window(i):
    return seg_start(i) + SETTLE * PERIOD, seg_start(i) + seg_periods() * PERIOD


def sel_points(segs, bit, vdd, t_stop):
    """The SEL bit's source, through two inverting kit cells: the source carries the bit."""
    level = [vdd * ((s["sel"] >> bit) & 1) for s in segs]
    pts = [(0.0, level[0])]
    for i in range(1, len(segs)):
        t = seg_start(i)
        pts += [(t, level[i - 1]), (t + 20e-12, level[i])]
    pts.append((t_stop, level[-1]))
    return pts


def write_deck(path, segs, header, netlist, cell, vdd, seed=None, extra_tail=0.0, extra=None,
               assignment=None, probe_names=PROBES, body_edit=None, extra_nodes=()):
    """The deck of one transient of segments; `extra` a further file of subcircuits, `assignment`
    the slices' mismatch groups (--part groups), `probe_names` the devices whose delvtrand the log
    prints (with a seed), `body_edit` a function applied to the deck body (--part loads: the
    buffered phases), `extra_nodes` further vectors written after the usual ones."""
    t_stop = seg_start(len(segs)) + extra_tail
    lines = [f"* KNIQ det_pp bench: {path.stem} (written by benches/det_pp.py from benches/det_pp.sp)"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {header}", f".include {netlist}", f".include {cell}"]
    if extra is not None:
        lines.append(f".include {extra}")
    body = deck_body()
    if body_edit is not None:
        body = body_edit(body)
    lines.append(body if assignment is None else assign_cells(body, assignment))
    for k, name in enumerate(("0", "90", "180", "270")):
        lines.append(f"Vg{name} g{name} 0 pwl({pwl(phase_points(k, segs, t_stop + PERIOD, vdd))})")
    for bit in (0, 1):
        lines.append(f"Vsel{bit} gs{bit} 0 pwl({pwl(sel_points(segs, bit, vdd, t_stop + PERIOD))})")
    nodes = ["v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)"]
    for k, s in enumerate(SLICES):
        nodes += [f"v({s}.int_p)", f"v({s}.int_n)", f"v(dp{k})", f"v(dn{k})"]
    nodes += list(extra_nodes)
    lines += [f".tran 1p {t_stop:.6e} 0 {MAX_STEP}", ".control", "set noaskquit", "run",
              f"wrdata {path.stem}.dat {' '.join(nodes)}"]
    if seed is not None:
        lines += [f"print @n.{p}[delvtrand]" for p in probe_names]
    lines += ["quit", ".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return t_stop


def run(path):
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    bad = ERROR_LINE.search(log)
    if done.returncode or bad:
        raise BenchError(f"ngspice failed on {path.name} ({bad[0].strip() if bad else 'exit ' + str(done.returncode)})")
    return log


def settled_outputs(t, v, sels, cint, rload, rflt):
    """([[settled output of each slice] a segment], {SEL: node resistance}) from the waveforms'
    columns (four phases, then vp, vn, op, on of each slice), sels the segments' SEL codes: one
    node resistance a mode, fitted on that mode's segments (lead-ins too) and every slice
    (fit_node_resistance). The duty modes hold the top pair, the spacing modes switch it: their
    resistances differ (41.7 against 34.9 kohm at tt, bench det_pp, commit fe7fd92)."""
    n = len(SLICES)
    early, late = [], []
    for i in range(len(sels)):
        for k in range(n):
            vp, vn, op, on = v[4 + 4 * k: 8 + 4 * k]
            early.append(settled_terms(t, vp, vn, op, on, *early_window(i), cint, rflt))
            late.append(settled_terms(t, vp, vn, op, on, *seg_window(i), cint, rflt))
    rs = {}
    for sel in sorted(set(sels)):
        rows = [i * n + k for i, s in enumerate(sels) if s == sel for k in range(n)]
        rs[sel] = fit_node_resistance([early[j] for j in rows], [late[j] for j in rows], rload)
    return [[m + rs[sels[i]] * d for m, d in late[i * n:(i + 1) * n]] for i in range(len(sels))], rs


def measure(path, segs, vdd, cint, rload, rflt=RFLT):
    """(t, v, per segment (h, s, [settled output of each slice], xq), {SEL: node resistance}), xq the
    mean of the rising and falling spacings k -> k+1 less T/4 (= s + (h_k+1 - h_k) / 2: what
    XOR(PA, PB) measures)."""
    t, v = read_wrdata(path.with_suffix(".dat"), 4 + 4 * len(SLICES))
    outs, r = settled_outputs(t, v, [s["sel"] for s in segs], cint, rload, rflt)
    out = []
    for i, _ in enumerate(segs):
        w0, w1 = seg_window(i)
        h, s, g = phase_figures(t, v[:4], vdd, w0)
        out.append((h, s, outs[i], [(s[k] + g[k]) / 2 for k in range(4)]))
    return t, v, out, r


def probes(log):
    found = {}
    for m in re.finditer(r"@n\.(\S+?)\[delvtrand\]\s*=\s*(\S+)", log):
        found[m[1]] = float(m[2])
    return found


# ---------------------------------------------------------------------------------------------
# Mismatch on one device group of a slice (--part groups; tested in tests/test_det_pp.py)

GROUPS = ("complement", "select", "pair", "comparator")
# the slice's own device lines (name at the line's start) and kit-cell instances, by group
_GROUP_DEVICES = (("complement", re.compile(r"^Ninv", re.I)),
                  ("select", re.compile(r"^N(?:bp|bn|tp|tn|db|dp)", re.I)),
                  ("pair", re.compile(r"^N(?:bot|top|tail)", re.I)))
_GROUP_INSTANCES = (("complement", re.compile(r"^xinv", re.I)),
                    ("select", re.compile(r"^x(?:sel|q)\d", re.I)))
_KIT_INSTANCE = re.compile(r"^(x\S+)((?:\s+\S+)+?)\s+(\w+_ASAP7_75t_R)\s*$", re.I)
PROBE_OF_GROUP = {"pair": "{s}.nbot_p", "select": "{s}.nbpa_n", "complement": "{s}.ninv_a_n",
                  "comparator": "xcmp{k}.nin_p"}
# the probes of runs of commit 46244ec's cell (kit INVx1 complements)
PROBE_OF_GROUP_46244EC = {**PROBE_OF_GROUP, "complement": "{s}.xinv_a.nm0"}


def subckt_block(text, name):
    """The lines of subcircuit `name` in a netlist text, from its .subckt line to its .ends."""
    lines = text.split("\n")
    start = [i for i, ln in enumerate(lines) if re.match(rf"^\.subckt\s+{re.escape(name)}\s", ln, re.I)]
    if len(start) != 1:
        raise BenchError(f"subcircuit {name}: {len(start)} definitions in the netlist, one wanted")
    for i in range(start[0] + 1, len(lines)):
        if re.match(r"^\.ends\b", lines[i], re.I):
            return lines[start[0]:i + 1]
        if re.match(r"^\.subckt\b", lines[i], re.I):
            break
    raise BenchError(f"subcircuit {name} has no .ends")


def mismatched_copy(text, name, new):
    """Subcircuit `name` of a netlist text renamed `new`, delvtrand on each of its devices."""
    block = subckt_block(text, name)
    block[0] = re.sub(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{new}", block[0], flags=re.I)
    block[-1] = f".ends {new}"
    out, n = with_mismatch("\n".join(block))
    return out, n


def device_group(line):
    """The group of one device or kit-instance line of kniq_qdet_pp (None for any other line);
    a device line or kit instance that falls in no group is refused."""
    word = line.split()[0] if line.split() else ""
    if re.match(r"^N", word, re.I):
        found = [g for g, rx in _GROUP_DEVICES if rx.match(word)]
    elif _KIT_INSTANCE.match(line.strip()):
        found = [g for g, rx in _GROUP_INSTANCES if rx.match(word)]
    else:
        return None
    if len(found) != 1:
        raise BenchError(f"device {word} of kniq_qdet_pp is in {len(found)} mismatch groups, one wanted")
    return found[0]


def group_cell(cell_text, group):
    """(kniq_qdet_pp renamed kniq_qdet_pp_<group> with delvtrand on that group's devices alone and
    that group's kit instances on mismatched copies <kit>_mm, the kit cells so copied, the number
    of device lines given mismatch)."""
    block = subckt_block(cell_text, "kniq_qdet_pp")
    new = f"kniq_qdet_pp_{group}"
    out = [re.sub(r"^(\.subckt\s+)kniq_qdet_pp\b", rf"\g<1>{new}", block[0], flags=re.I)]
    kits, count = set(), 0
    for line in block[1:-1]:
        g = device_group(line)
        if g != group:
            out.append(line)
            continue
        if re.match(r"^N", line, re.I):
            text, n = with_mismatch(line)
            out.append(text)
            count += n
        else:
            m = _KIT_INSTANCE.match(line.strip())
            kits.add(m[3])
            out.append(f"{m[1]}{m[2]} {m[3]}_mm")
    out.append(f".ends {new}")
    return "\n".join(out), sorted(kits), count


def group_assignment(seed):
    """{slice index: group} of one seed's run: each slice carries one group's mismatch, rotated
    with the seed so that every group meets every slice."""
    r = (seed - 1) % len(GROUPS)
    return {k: GROUPS[(k + r) % len(GROUPS)] for k in range(len(SLICES))}


def assign_cells(body, assignment):
    """The deck body with slice k on kniq_qdet_pp_<group> (a comparator group's slice keeps the
    plain cell and its comparator takes kniq_cmp_mm); every slice and comparator line must be found."""
    lines = body.split("\n")
    done = set()
    for i, line in enumerate(lines):
        m = re.match(r"^(xdut|xs1|xs2|xs3)(\s.*\s)kniq_qdet_pp\s*$", line, re.I)
        if m:
            k = SLICES.index(m[1].lower())
            g = assignment[k]
            lines[i] = f"{m[1]}{m[2]}" + ("kniq_qdet_pp" if g == "comparator" else f"kniq_qdet_pp_{g}")
            done.add(("slice", k))
        m = re.match(r"^xcmp(\d)(\s.*\s)kniq_cmp\s*$", line, re.I)
        if m:
            k = int(m[1])
            lines[i] = f"xcmp{k}{m[2]}" + ("kniq_cmp_mm" if assignment[k] == "comparator" else "kniq_cmp")
            done.add(("cmp", k))
    want = {(w, k) for w in ("slice", "cmp") for k in range(len(SLICES))}
    if done != want:
        raise BenchError(f"the deck's slice or comparator lines were not all found: {sorted(want - done)}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# Plans


def seg(sel, dr=(0, 0, 0, 0), dh=(0, 0, 0, 0), tag=""):
    return {"sel": sel, "dr": [d * PS for d in dr], "dh": [d * PS for d in dh], "tag": tag}


def nominal_plan(base_only=False):
    segs = []
    for sel in (0, 1):
        for v in (-4, 0, 4):
            segs.append(seg(sel, dh=(v, 0, 0, 0), tag="base"))
    for sel in (2, 3):
        for u in (-4, 0, 4):
            segs.append(seg(sel, dr=(0, u, 0, 0), tag="base"))
    if base_only:
        return segs
    for sel in (0, 1):
        for n in (-2, 2):
            for v in (-4, 4):
                segs.append(seg(sel, dh=(v, n, 0, 0), tag=f"h1{n:+d}"))
    for sel in (2, 3):
        for who in (0, 1):
            for n in (-2, 2):
                for u in (-4, 4):
                    dh = [0, 0, 0, 0]
                    dh[who] = n
                    segs.append(seg(sel, dr=(0, u, 0, 0), dh=dh, tag=f"h{who}{n:+d}"))
    return segs


def mismatch_plan(sign=1):
    """Two fitted points a mode (tag "mm") and lead-in segments (tag "lead", not fitted), in an
    order that cancels the settled estimate's lean. The estimate of a segment leans with the step
    from the segment before: to first order it reads y + c (y_before - y), y the settled output,
    with c about -0.1 at 12 periods of settling (bench det_pp, tt, no mismatch: the nominal plan's
    two sweep orders tripped -0.40 and +0.33 ps). Summed over a mode's fitted points the lean
    telescopes to c (y_first_predecessor - y_last) / (1 - c): it vanishes when the segment before
    a mode's first point reads what its last point reads, on every slice. Here each mode's two
    points run so that the segment before them reads their last point's output, either a lead-in
    of the same mode at the last point's x or the chop partner's last point (same output, opposite
    gain):
        SEL 0: lead -3, then +3, -3    (output of every slice: -, +, -)
        SEL 1: -3, +3                  (+, -; SEL 0's last read -)
        SEL 2: lead +3, then -3, +3    (PH90 and PH270 shifted by u: slices 0, 2 see +u, slices
        SEL 3: +3, -3                   1, 3 -u; SEL 3's first point follows SEL 2's last)
    What is left is second order in c (the lead-ins' own lean). The plan of commit 46244ec took
    SEL 0 (-3, +3), SEL 1 (+3, -3), SEL 2 (-3, +3), SEL 3 (+3, -3) with no lead-in: SEL 2's first
    point followed SEL 1's last, whose output differs from SEL 2's last point on every slice (and
    with opposite signs on slices 0, 2 and 1, 3), which left the spacing modes' chopped trip
    +0.23 ps (no slice mismatch) and spread the slices by about 0.26 ps. sign=-1 mirrors every x
    (the other order; tests)."""
    if sign not in (1, -1):
        raise ValueError("sign must be +1 or -1")
    segs = [seg(0, dh=(-3 * sign,) * 4, tag="lead")]
    for sel, order in ((0, (3, -3)), (1, (-3, 3))):
        for v in order:
            segs.append(seg(sel, dh=(v * sign,) * 4, tag="mm"))
    segs.append(seg(2, dr=(0, 3 * sign, 0, 3 * sign), tag="lead"))
    for sel, order in ((2, (-3, 3)), (3, (3, -3))):
        for u in order:
            segs.append(seg(sel, dr=(0, u * sign, 0, u * sign), tag="mm"))
    return segs


def mismatch_plan_46244ec():
    """The mismatch plan of commit 46244ec (no lead-in; SEL 2's first point after SEL 1's last),
    to read the waveforms of runs made with it again (--reread --old-plan)."""
    segs = []
    for sel, order in ((0, (-3, 3)), (1, (3, -3))):
        segs += [seg(sel, dh=(v,) * 4, tag="mm") for v in order]
    for sel, order in ((2, (-3, 3)), (3, (3, -3))):
        segs += [seg(sel, dr=(0, u, 0, u), tag="mm") for u in order]
    return segs


class Reread:
    """A finished run's folder, read again with this file's measurement (--reread DIR): its
    header.spice gives vdd and the corner's scales; its decks' waveforms and logs are read as the
    run left them (nothing is simulated)."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        header = self.folder / "header.spice"
        if not header.exists():
            raise BenchError(f"{header} not found: not a run folder of this bench")
        text = header.read_text()
        par = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)\s*$", text, re.M))
        wk = 1.0
        m = re.search(r"\.include\s+\"?([^\"\s]*wire_\w+\.inc)", text)
        if m and pathlib.Path(m[1]).exists():
            found = re.search(r"wire_k\s*=\s*([0-9.eE+-]+)", pathlib.Path(m[1]).read_text())
            wk = float(found[1]) if found else 1.0
        try:
            self.vdd = float(par["vdd"])
            c_scale, r_scale, c_wire = float(par["c_scale"]), float(par["r_scale"]), float(par["c_wire"])
        except KeyError as missing:
            raise BenchError(f"{header} lacks .param {missing}") from None
        self.cint = CINT * c_scale + c_wire * wk
        self.rload = RLOAD * r_scale
        self.rflt = RFLT * r_scale

    def chunk(self, name, segs):
        path = self.folder / f"{name}.sp"
        log = path.with_suffix(".log")
        if not log.exists():
            raise BenchError(f"{log} not found")
        _, _, out, r = measure(path, segs, self.vdd, self.cint, self.rload, self.rflt)
        for sel, value in r.items():
            print(f"{name}_sel{sel}_node_resistance_kohm = {value / 1e3:.2f}")
        return list(zip(segs, out)), log.read_text()


def reread(folder, part, seeds, segs, probe_of_group=None):
    """The mismatch or groups part's figures from a finished run's waveforms (probe_of_group: the
    probes' names in that run, PROBE_OF_GROUP by default)."""
    probe_of_group = probe_of_group or PROBE_OF_GROUP
    rr = Reread(folder)
    if part == "mismatch":
        mismatch_report([(s, rr.chunk(f"mm_s{s:02d}", segs)) for s in seeds], seeds)
    elif part == "groups":
        results = []
        for s in seeds:
            assign = group_assignment(s)
            names = [probe_of_group[g].format(s=SLICES[k], k=k) for k, g in sorted(assign.items())]
            results.append((s, assign, names, rr.chunk(f"gr_s{s:02d}", segs)))
        groups_report(results, seeds)
    else:
        raise BenchError("--reread reads a mismatch or groups run")


def chunks(segs, size):
    return [segs[i:i + size] for i in range(0, len(segs), size)]


def quantity(mode, k, h, s):
    """The quantity that slice k's mode measures: PA's high time error (SEL 0, 1) or the
    rising spacing PA -> PB (SEL 2, 3)."""
    return h[k] if mode in (0, 1) else s[k]


def trips_by(points, k, tag, xor=False):
    """{mode: (gain V/s, trip s)} of slice k over the points of one tag; with xor the spacing
    modes' trips are in the mean of the rising and falling spacings (what XOR measures)."""
    out = {}
    for mode in range(4):
        sel = [(h, s if not xor else xq, ys) for (sg, (h, s, ys, xq)) in points if sg["sel"] == mode and sg["tag"] == tag]
        xs = [quantity(mode, k, h, s) for h, s, ys in sel]
        ys = [ys[k] for h, s, ys in sel]
        if len(xs) >= 2:
            out[mode] = fit_trip(xs, ys)
    return out


# ---------------------------------------------------------------------------------------------
# Phase loads by SEL state (--part loads; tested in tests/test_det_pp.py)

LOADS_SELS = (0, 1, 2, 3, 0, 1, 2, 3)   # every SEL state read twice, in the logic's round order
C_BI = 1.5e-15           # stand-in for the trim DACs on each buffer input (kniq_ddac's Cbi, its header)
PHASE_NAMES = ("0", "90", "180", "270")
_DRIVER = re.compile(r"^xd(0|90|180|270)b\s+0\s+vdd\s+m(0|90|180|270)\s+ph(0|90|180|270)\s+INVx3_ASAP7_75t_R\s*$", re.I)
LOAD_QUANTITIES = ("h", "s", "xq", "dr", "df")


def buffered_body(body):
    """The deck body with each phase made as the IP makes it: the bench's second driver of phase k
    (a kit INVx3 into PHk) becomes a kit INVx1 into a kniq_tap, whose phase side OUTB (bi<k>, with
    C_BI for the trim DACs and a wire) drives a kniq_buf into PHk (8 fF and the four slices' gates,
    as before); the tap's loop side OUTL drives a kit INVx1 (a PFD input). Polarity is kept (the
    tap and the buffer do not invert). All four driver lines must be found."""
    out, found = [], set()
    for line in body.split("\n"):
        m = _DRIVER.match(line.strip())
        if not m:
            out.append(line)
            continue
        if not m[1] == m[2] == m[3]:
            raise BenchError(f"a phase driver joins two phases: {line.strip()}")
        k = m[1]
        found.add(k)
        out += [f"xd{k}b 0 vdd m{k} tin{k} INVx1_ASAP7_75t_R",
                f"xtap{k} tin{k} tl{k} bi{k} vdd 0 kniq_tap",
                f"xtl{k} 0 vdd tl{k} tlo{k} INVx1_ASAP7_75t_R",
                f"Cbi{k} bi{k} 0 {{{C_BI:.3g}*c_scale}}",
                f"xbuf{k} bi{k} ph{k} vdd 0 kniq_buf",
                f"Cw_tin{k} tin{k} 0 {{c_wire*wire_k}}",
                f"Cw_tl{k} tl{k} 0 {{c_wire*wire_k}}",
                f"Cw_bi{k} bi{k} 0 {{c_wire*wire_k}}"]
    if found != set(PHASE_NAMES):
        raise BenchError(f"the deck's phase drivers were not all found: {sorted(set(PHASE_NAMES) - found)} missing")
    return "\n".join(out)


def loads_plan():
    return [seg(sel, tag="loads") for sel in LOADS_SELS]


def load_reads(t, v, segs, vdd, cycles=CYCLES):
    """[{sel, h, s, xq, dr, df}, ...] a segment from the four phases' waveforms v: each phase's
    high time less T/2 (h), rising spacing k -> k+1 less T/4 (s), the XOR's quantity (xq, the mean
    of the rising and falling spacings), and its rising and falling delays from the ideal source
    edges (dr, df; kniq.spacing.phase_delays), over `cycles` cycles of the segment's window."""
    out = []
    for i, sg in enumerate(segs):
        if any(sg["dr"]) or any(sg["dh"]):
            raise MeasureError("a loads segment moved a phase: the loads plan keeps every phase ideal")
        w0, _ = seg_window(i)
        h, s, g = phase_figures(t, v, vdd, w0, cycles)
        dr, df = phase_delays(t, v, vdd, w0, PERIOD, cycles, T_PH0)
        out.append({"sel": sg["sel"], "h": h, "s": s, "xq": [(s[k] + g[k]) / 2 for k in range(4)],
                    "dr": dr, "df": df})
    return out


def loads_summary(reads):
    """The phase-load figures (s) from the reads of load_reads, each SEL 0 to 3 read at least once:
      per[m][q]      the mean over SEL m's reads of quantity q (four phases);
      repeat         the largest difference between two reads of one SEL (the measurement's floor);
      chop           the chop's residue: h, dr, df of SEL 0 less SEL 1 (the duty chop), h, xq, dr,
                     df of SEL 2 less SEL 3 (the spacing chop), per phase;
      spread         the largest less the least over the four SEL states of h, s, dr, df, per phase
                     (the phases' modulation while the logic cycles SEL);
      rest_duty[r], rest_spacing[r]   the errors at rest in SEL r after the loops have settled on
                     their chopped means: h(r) - H for the high time (H = (h(0) + h(1)) / 2) and
                     s(r) - X + (H_k+1 - H_k) / 2 for the rising spacing k -> k+1 (X = (xq(2) +
                     xq(3)) / 2, the duty trims' share of the XOR's quantity put back), per phase;
      best_rest      the SEL whose worst rest error over phases and both quantities is least (the
                     lowest such SEL on a tie)."""
    by = {m: [r for r in reads if r["sel"] == m] for m in range(4)}
    missing = [m for m in range(4) if not by[m]]
    if missing:
        raise MeasureError(f"the loads reads lack SEL {missing}")
    for r in reads:
        if r["sel"] not in by:
            raise MeasureError(f"a read of SEL {r['sel']} (0 to 3 wanted)")
        for q in LOAD_QUANTITIES:
            a = np.asarray(r[q], dtype=float)
            if a.shape != (4,) or not np.all(np.isfinite(a)):
                raise MeasureError(f"SEL {r['sel']}: quantity {q} is not four finite numbers")
    per = {m: {q: np.mean([r[q] for r in by[m]], axis=0) for q in LOAD_QUANTITIES} for m in range(4)}
    repeat = 0.0
    for m in range(4):
        for q in LOAD_QUANTITIES:
            a = np.array([r[q] for r in by[m]])
            repeat = max(repeat, float(np.max(a.max(axis=0) - a.min(axis=0))))
    chop = {"duty": {q: per[0][q] - per[1][q] for q in ("h", "dr", "df")},
            "spacing": {q: per[2][q] - per[3][q] for q in ("h", "xq", "dr", "df")}}
    spread = {q: np.max([per[m][q] for m in range(4)], axis=0) - np.min([per[m][q] for m in range(4)], axis=0)
              for q in ("h", "s", "dr", "df")}
    big_h = (per[0]["h"] + per[1]["h"]) / 2
    big_x = (per[2]["xq"] + per[3]["xq"]) / 2
    rest_duty, rest_spacing = {}, {}
    for m in range(4):
        rest_duty[m] = per[m]["h"] - big_h
        rest_spacing[m] = per[m]["s"] - big_x + (np.roll(big_h, -1) - big_h) / 2
    worst = [max(np.max(np.abs(rest_duty[m])), np.max(np.abs(rest_spacing[m]))) for m in range(4)]
    return {"per": per, "repeat": repeat, "chop": chop, "spread": spread, "rest_duty": rest_duty,
            "rest_spacing": rest_spacing, "rest_worst": worst, "best_rest": int(np.argmin(worst))}


def signed_worst(a):
    """The element of largest magnitude, with its sign."""
    a = np.asarray(a, dtype=float)
    return float(a[int(np.argmax(np.abs(a)))])


def loads_report(summary):
    """Print the figures of loads_summary, one `name = number` a phase (ps)."""
    names = {"h": "high", "s": "spacing", "xq": "xor", "dr": "rise_delay", "df": "fall_delay"}

    def each(prefix, a):
        for k, x in enumerate(a):
            print(f"{prefix}_ph{90 * k}_ps = {x / PS:.4f}")

    for m in range(4):
        for q in ("h", "s", "dr", "df"):
            each(f"loads_sel{m}_{names[q]}", summary["per"][m][q])
    print(f"loads_repeat_ps = {summary['repeat'] / PS:.4f}")
    for mode, table in summary["chop"].items():
        for q, a in table.items():
            each(f"loads_{mode}_chop_{names[q]}", a)
            print(f"loads_{mode}_chop_{names[q]}_worst_ps = {signed_worst(a) / PS:.4f}")
    for q, a in summary["spread"].items():
        each(f"loads_spread_{names[q]}", a)
        print(f"loads_spread_{names[q]}_worst_ps = {np.max(a) / PS:.4f}")
    for m in range(4):
        print(f"loads_rest_sel{m}_duty_error_worst_ps = {signed_worst(summary['rest_duty'][m]) / PS:.4f}")
        print(f"loads_rest_sel{m}_spacing_error_worst_ps = {signed_worst(summary['rest_spacing'][m]) / PS:.4f}")
        print(f"loads_rest_sel{m}_worst_ps = {summary['rest_worst'][m] / PS:.4f}")
    print(f"loads_best_rest_sel = {summary['best_rest']}")


def loads(setup):
    """--part loads: the phases at the buffers' outputs in each SEL state, no mismatch."""
    net, cell = setup.netlists(False)
    segs = loads_plan()
    path = setup.folder / "loads.sp"
    write_deck(path, segs, setup.header, net, cell, setup.vdd, body_edit=buffered_body,
               extra_nodes=[f"v(bi{k})" for k in PHASE_NAMES])
    run(path)
    t, v = read_wrdata(path.with_suffix(".dat"), 4 + 4 * len(SLICES) + 4)
    reads = load_reads(t, v[:4], segs, setup.vdd)
    bi = load_reads(t, v[-4:], segs, setup.vdd)
    for r, b in zip(reads, bi):
        print(f"read sel={r['sel']} h_ps=" + ",".join(f"{x / PS:+.3f}" for x in r["h"])
              + " s_ps=" + ",".join(f"{x / PS:+.3f}" for x in r["s"])
              + " dr_ps=" + ",".join(f"{x / PS:.3f}" for x in r["dr"])
              + " df_ps=" + ",".join(f"{x / PS:.3f}" for x in r["df"])
              + " input_h_ps=" + ",".join(f"{x / PS:+.3f}" for x in b["h"])
              + " input_dr_ps=" + ",".join(f"{x / PS:.3f}" for x in b["dr"]))
    loads_report(loads_summary(reads))
    # the buffers' inputs: what of the load change reaches back through the buffers
    sb = loads_summary(bi)
    print(f"loads_input_spread_high_worst_ps = {np.max(sb['spread']['h']) / PS:.4f}")
    print(f"loads_input_spread_rise_delay_worst_ps = {np.max(sb['spread']['dr']) / PS:.4f}")
    # the detector's output common mode over the last 2 ns (the comparators' input, --part cmp)
    sel = t > t[-1] - 2e-9
    vcm = [float(np.mean((v[6 + 4 * k][sel] + v[7 + 4 * k][sel]) / 2)) for k in range(len(SLICES))]
    print(f"loads_vcm_out_v = {np.mean(vcm):.4f}")


# ---------------------------------------------------------------------------------------------
# The comparator's trip point as the detector drives it (--part cmp; tested in tests/test_det_pp.py)

CMP_DECK = ROOT / "benches" / "det_pp_cmp.sp"
CMP_COUNT = 4            # comparators a deck (xdut, xc1 to xc3)
CMP_PROBES = ("xdut.nin_p", "xc1.nin_p", "xc3.nlat_pp")
# the detector's gains (V/s) by corner and SEL, and its output common mode (V): bench det_pp
# --part nominal on the cell of commit 3bc8e54 (the cell's header), common mode from --part loads
DET_GAIN = {"tt": (5.19e9, -5.14e9, 8.58e9, -8.49e9), "ss": (4.68e9, -4.78e9, 7.85e9, -7.85e9),
            "ff": (5.39e9, -5.30e9, 9.09e9, -9.07e9)}


def cmp_params(text):
    """{name: value} of the comparator deck's first .param line's plain numbers (fck, tck0, vspan,
    nramp with SPICE suffixes read), the numbers the measurement needs; a missing one is refused."""
    scale = {"meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    found = {}
    for name, value in re.findall(r"\b(fck|tck0|vspan|nramp|vcm)=([0-9.]+(?:meg|[gkmunpf])?)(?=\s|$)", text, re.I):
        m = re.fullmatch(r"([0-9.]+)(meg|[gkmunpf])?", value, re.I)
        found.setdefault(name.lower(), float(m[1]) * scale.get((m[2] or "").lower(), 1.0))
    missing = {"fck", "tck0", "vspan", "nramp"} - set(found)
    if missing:
        raise BenchError(f"the comparator deck lacks .param {sorted(missing)}")
    return found


def cmp_trips(t, ck, vd, q, vdd, fck, t_up0, t_up1, t_dn1):
    """(up, down): the differential input (V) at which one comparator's decision turns from 0 to 1
    on the rising ramp (clock edges from t_up0 to t_up1) and from 1 to 0 on the falling one (t_up1
    to t_dn1). The decision of a cycle is Q half a clock period after the clock's rising edge (vdd/2)
    and belongs to the input differential at that edge; a trip is the mean of the inputs of the
    two cycles about the one change. No change, or more than one, on a ramp is refused."""
    rise = edges(t, ck, vdd / 2, "rise", "ck")
    rise = rise[rise + 0.5 / fck < t[-1]]
    d = np.interp(rise + 0.5 / fck, t, q) > vdd / 2
    x = np.interp(rise, t, vd)
    out = []
    for lo, hi, before in ((t_up0, t_up1, False), (t_up1, t_dn1, True)):
        sel = (rise >= lo) & (rise < hi)
        dd, xx = d[sel], x[sel]
        if dd.size < 4:
            raise MeasureError("too few clock cycles on a comparator ramp")
        turns = np.flatnonzero(dd[1:] != dd[:-1])
        if turns.size != 1:
            raise MeasureError(f"the comparator's decision changes {turns.size} times on a ramp (once wanted)")
        i = int(turns[0])
        if dd[i] != before:
            raise MeasureError("the comparator's decision turns the wrong way on a ramp")
        out.append(float((xx[i] + xx[i + 1]) / 2))
    return out[0], out[1]


def cmp_deck(setup, path, net, seed, vcm):
    """The comparator deck for one run: seed line (mismatch) before the header, netlist, the
    deck's body with the corner's common mode; returns the deck's parameters."""
    text = CMP_DECK.read_text()
    body = text.split("\n")[1:]
    if not any(re.match(r"^\.param\s+fck=", ln) for ln in body):
        raise BenchError(f"{CMP_DECK.name} has no .param fck line")
    body = [re.sub(r"\bvcm=[0-9.]+\b", f"vcm={vcm:.4f}", ln) if ln.startswith(".param fck=") else ln for ln in body]
    if sum(ln.startswith(".param tmax=") for ln in body) != 1:
        raise BenchError(f"{CMP_DECK.name} has no .param tmax line")
    # the largest time step from --max-step (with 20 ps the clock driver's inner node stopped
    # the run at its first edge: time step too small, tt)
    body = [f".param tmax={MAX_STEP}" if ln.startswith(".param tmax=") else ln for ln in body]
    lines = [f"* KNIQ det_pp comparator bench: {path.stem} (written by benches/det_pp.py from {CMP_DECK.name})"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {setup.header}", f".include {net}"] + body
    if seed is not None:
        at = lines.index("quit")
        lines[at:at] = [f"print @n.{p}[delvtrand]" for p in CMP_PROBES]
    out = "\n".join(lines).replace("wrdata det_pp_cmp.dat", f"wrdata {path.stem}.dat")
    path.write_text(out)
    return cmp_params(text)


def cmp_run(setup, name, net, seed, vcm):
    path = setup.folder / f"{name}.sp"
    par = cmp_deck(setup, path, net, seed, vcm)
    log = run(path)
    t, v = read_wrdata(path.with_suffix(".dat"), 1 + 2 * CMP_COUNT + 2)
    tr0 = par["tck0"] + 4 / par["fck"]
    tramp = par["nramp"] / par["fck"]
    trips = [cmp_trips(t, v[0], v[1 + k], v[1 + CMP_COUNT + k], setup.vdd, par["fck"], tr0, tr0 + tramp,
                       tr0 + 2 * tramp) for k in range(CMP_COUNT)]
    t_int = integration_time(t, v[0], v[-2], v[-1], setup.vdd, CMP_LATCH_START_V, tr0, tr0 + 2 * tramp)
    return trips, log, t_int


CMP_LATCH_START_V = 0.25  # V: a latch node at which the latch's NMOS pair (lvt) starts to conduct:
                          # the end of the input pair's integration, the start of regeneration


def integration_time(t, ck, lat_a, lat_b, vdd, level, t_from, t_to):
    """The comparator's mean integration time (s): from each rising clock edge (vdd/2) in t_from to
    t_to to the first time after it that either latch node reaches `level` (within half a clock
    period). An edge with no such crossing is refused."""
    rise = edges(t, ck, vdd / 2, "rise", "ck")
    rise = rise[(rise >= t_from) & (rise < t_to)]
    if rise.size == 0:
        raise MeasureError("no clock edge in the comparator's window")
    first = np.sort(np.concatenate([edges(t, lat_a, level, "rise", "lat_n"), edges(t, lat_b, level, "rise", "lat_p")]))
    pos = np.searchsorted(first, rise, side="right")
    if np.any(pos >= first.size):
        raise MeasureError("a clock edge has no latch node crossing after it")
    gaps = first[pos] - rise
    half = (np.median(np.diff(rise)) / 2) if rise.size > 1 else np.inf
    if np.any(gaps > half):
        raise MeasureError(f"a latch node took {gaps.max() * 1e12:.1f} ps to reach {level} V, over half a period")
    return float(np.mean(gaps))


def eval_cell(netlist_text):
    """kniq_cmp renamed kniq_cmp_eval, with its input pair's drains drn_p and drn_n as two more
    ports (for the noise deck, which holds them at VSS)."""
    block = subckt_block(netlist_text, "kniq_cmp")
    if not any(re.search(r"\bdrn_p\b", ln) for ln in block) or not any(re.search(r"\bdrn_n\b", ln) for ln in block):
        raise BenchError("kniq_cmp has no drn_p / drn_n nodes")
    block[0] = re.sub(r"^\.subckt\s+kniq_cmp\b(.*)$", r".subckt kniq_cmp_eval\1 drn_p drn_n", block[0].rstrip(), flags=re.I)
    block[-1] = ".ends kniq_cmp_eval"
    return "\n".join(block)


def noise_figures(f, inoise, onoise, r_tr, f_white=1e9, f_flicker=1e6):
    """(white input density at f_white, density at f_flicker (V/sqrt(Hz)), the input pair's gm (S)
    from the gain onoise / inoise over the transresistance r_tr (ohm)), read from the spectra by
    log-log interpolation; frequencies outside the spectrum, or a non-positive density, are refused."""
    f, inoise, onoise = (np.asarray(a, dtype=float) for a in (f, inoise, onoise))
    if f.size < 2 or not (f[0] <= f_flicker and f_white <= f[-1]):
        raise MeasureError("the noise spectrum does not span the frequencies read")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise MeasureError("a noise density is not positive")
    at = lambda a, x: float(np.exp(np.interp(np.log(x), np.log(f), np.log(a))))
    return at(inoise, f_white), at(inoise, f_flicker), at(onoise, f_white) / at(inoise, f_white) / r_tr


def cmp_noise(setup, vcm):
    """(white density, 1 MHz density, gm) of kniq_cmp as its integration starts
    (benches/det_pp_cmp_noise.sp, `.noise`)."""
    deck = ROOT / "benches" / "det_pp_cmp_noise.sp"
    text = deck.read_text().split("\n")
    body = [re.sub(r"\bvcm=[0-9.]+\b", f"vcm={vcm:.4f}", ln) if ln.startswith(".param vcm=") else ln for ln in text[1:]]
    r_tr = 1e3
    if not any(re.match(r"^\.param vcm=\S+ r_tr=1k\s*$", ln) for ln in text):
        raise BenchError(f"{deck.name}: its .param line is not the one this reader knows (vcm, r_tr=1k)")
    cell = setup.folder / "kniq_cmp_eval.sp"
    cell.write_text(eval_cell(setup.netlist_text) + "\n")
    path = setup.folder / "cmp_noise.sp"
    path.write_text("\n".join([f"* KNIQ det_pp comparator noise: written by benches/det_pp.py from {deck.name}",
                               f".include {setup.header}", f".include {setup.folder / 'cells_nom.spice'}",
                               f".include {cell}"] + body))
    run(path)
    f, v = read_wrdata(path.with_suffix(".dat"), 2)
    return noise_figures(f, v[0], v[1], r_tr)


def cmp_noise_part(setup, vcm, t_int):
    """--part cmpnoise: the noise estimate sigma = S_white sqrt(1 / (2 t_int)) (V rms), t_int the
    integration time of bench det_pp --part cmp at the corner (--t-int)."""
    setup.netlists(False)
    white, flicker, gm = cmp_noise(setup, vcm)
    print(f"cmp_noise_vcm_v = {vcm:.4f}")
    print(f"cmp_noise_white_nv_per_rthz = {white * 1e9:.3f}")
    print(f"cmp_noise_1mhz_nv_per_rthz = {flicker * 1e9:.3f}")
    print(f"cmp_noise_input_gm_us = {gm * 1e6:.2f}")
    print(f"cmp_noise_t_int_ps = {t_int / PS:.2f}")
    print(f"cmp_noise_estimate_rms_mv = {white * np.sqrt(1 / (2 * t_int)) * 1e3:.4f}")


def cmp_part(setup, seeds, vcm, corner):
    """--part cmp: each comparator's trip (the mean of the up and down ramps' trips), no mismatch
    and then with mismatch on every device of the deck over the seeds (four comparators a seed);
    the offsets in ps through the detector's gains (DET_GAIN) at the corner, each mode alone and
    what the chop leaves, vos (1/g_a + 1/g_b) / 2."""
    net, _ = setup.netlists(False)
    trips, _, t_int = cmp_run(setup, "cmp_nom", net, None, vcm)
    print(f"cmp_vcm_v = {vcm:.4f}")
    print(f"cmp_integration_time_ps = {t_int / PS:.2f}")
    for k, (up, dn) in enumerate(trips):
        print(f"cmp_nom{k}_trip_up_mv = {up * 1e3:.3f}")
        print(f"cmp_nom{k}_trip_down_mv = {dn * 1e3:.3f}")
    print(f"cmp_nom_trip_mv = {np.mean([(u + d) / 2 for u, d in trips]) * 1e3:.3f}")
    print(f"cmp_nom_hysteresis_mv = {np.mean([u - d for u, d in trips]) * 1e3:.3f}")
    net, _ = setup.netlists(True)
    vos, draws = [], []
    for seed in seeds:
        trips, log, _ = cmp_run(setup, f"cmp_s{seed:02d}", net, seed, vcm)
        pr = probes(log)
        if any(p not in pr for p in CMP_PROBES):
            raise BenchError(f"seed {seed}: a delvtrand probe is missing")
        draws.append(tuple(pr[p] for p in CMP_PROBES))
        for k, (up, dn) in enumerate(trips):
            vos.append((up + dn) / 2)
            print(f"cmp_s{seed}_c{k}: trip up {up * 1e3:+.3f} down {dn * 1e3:+.3f} mV")
    a = np.array(vos)
    print(f"cmp_seeds = {len(seeds)}")
    print(f"cmp_samples = {a.size}")
    print(f"cmp_distinct_draws = {len(set(draws))}")
    print(f"cmp_mm_trip_mean_mv = {a.mean() * 1e3:.3f}")
    print(f"cmp_mm_trip_sigma_mv = {a.std(ddof=1) * 1e3:.3f}")
    print(f"cmp_mm_trip_worst_abs_mv = {np.max(np.abs(a)) * 1e3:.3f}")
    gains = DET_GAIN.get(corner)
    if gains is None:
        raise BenchError(f"no detector gains for corner {corner}")
    sigma = a.std(ddof=1)
    for name, (ga, gb) in (("duty", gains[:2]), ("spacing", gains[2:])):
        print(f"cmp_mm_{name}_mode_sigma_ps = {sigma / abs(ga) / PS:.4f}")
        print(f"cmp_mm_{name}_chopped_sigma_ps = {sigma * abs(1 / ga + 1 / gb) / 2 / PS:.4f}")


# ---------------------------------------------------------------------------------------------


class Setup:
    def __init__(self):
        self.header = environment("SIGNOFF_HEADER")
        self.folder = pathlib.Path(environment("SIGNOFF_DIR"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.c_scale = float(os.environ.get("SIGNOFF_C_SCALE", "1"))
        self.r_scale = float(os.environ.get("SIGNOFF_R_SCALE", "1"))
        self.c_wire = float(os.environ.get("SIGNOFF_C_WIRE", "0.15e-15"))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist_text = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text()
        self.cell_text = CELL.read_text()
        wk = 1.0
        m = re.search(r"\.include\s+\"?([^\"\s]*wire_\w+\.inc)", pathlib.Path(self.header).read_text())
        if m and pathlib.Path(m[1]).exists():
            found = re.search(r"wire_k\s*=\s*([0-9.eE+-]+)", pathlib.Path(m[1]).read_text())
            wk = float(found[1]) if found else 1.0
        self.cint = CINT * self.c_scale + self.c_wire * wk
        self.rload = RLOAD * self.r_scale
        self.rflt = RFLT * self.r_scale

    def netlists(self, mismatch):
        name = "mm" if mismatch else "nom"
        net = self.folder / f"cells_{name}.spice"
        cell = self.folder / f"kniq_qdet_pp_{name}.sp"
        if mismatch:
            text, n1 = with_mismatch(self.netlist_text)
            ctext, n2 = with_mismatch(self.cell_text)
            print(f"mm_device_lines_netlist = {n1}")
            print(f"mm_device_lines_qdet_pp = {n2}")
        else:
            text, ctext = self.netlist_text, self.cell_text
        net.write_text(text)
        cell.write_text(ctext)
        return net, cell


def run_chunk(setup, name, segs, net, cell, seed=None, **deck):
    path = setup.folder / f"{name}.sp"
    write_deck(path, segs, setup.header, net, cell, setup.vdd, seed, **deck)
    log = run(path)
    _, _, out, r = measure(path, segs, setup.vdd, setup.cint, setup.rload, setup.rflt)
    for sel, value in r.items():
        print(f"{name}_sel{sel}_node_resistance_kohm = {value / 1e3:.2f}", flush=True)
    return list(zip(segs, out)), log


def settle_run(setup, net, cell):
    """SEL 0 -> 2 with PH0 -> PH90 at -6 ps: xdut's output settling."""
    segs = [seg(0, dr=(0, -6, 0, 0), tag="settle"), seg(0, dr=(0, -6, 0, 0), tag="settle")]
    path = setup.folder / "settle.sp"
    # SEL 2 from the second segment on, held 12 ns
    segs[1] = seg(2, dr=(0, -6, 0, 0), tag="settle")
    t_step = seg_start(1)
    write_deck(path, segs, setup.header, net, cell, setup.vdd, extra_tail=12e-9 - seg_periods() * PERIOD)
    run(path)
    t, v = read_wrdata(path.with_suffix(".dat"), 4 + 4 * len(SLICES))
    y = v[6] - v[7]
    return settle_time(t, y, t_step), t, v


def nominal(setup, base_only=False):
    net, cell = setup.netlists(False)
    segs = nominal_plan(base_only)
    parts = chunks(segs, 12 if not base_only else 6)
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futs = [pool.submit(run_chunk, setup, f"nom_{i}", c, net, cell) for i, c in enumerate(parts)]
        fsettle = None if base_only else pool.submit(settle_run, setup, net, cell)
        points = []
        for f in futs:
            points += f.result()[0]
        if fsettle is not None:
            settle, t, v = fsettle.result()
    for sg, (h, s, ys, xq) in points:
        print(f"point sel={sg['sel']} tag={sg['tag']} h_ps=" + ",".join(f"{x / PS:+.3f}" for x in h)
              + " s_ps=" + ",".join(f"{x / PS:+.3f}" for x in s)
              + " y_mv=" + ",".join(f"{y * 1e3:+.3f}" for y in ys))
    names = {0: "duty_sel0", 1: "duty_sel1", 2: "spacing_sel2", 3: "spacing_sel3"}
    print(f"settle_periods = {SETTLE}")
    for k in (0, 1):
        base = trips_by(points, k, "base")
        if k == 1:
            base = {m: v for m, v in base.items() if m in (2, 3)}   # PH90's duty is not swept
        for mode, (g, x0) in base.items():
            print(f"s{k}_{names[mode]}_gain_mv_per_ps = {g * 1e3 * PS:.4f}")
            print(f"s{k}_{names[mode]}_trip_ps = {x0 / PS:.4f}")
            res = [ys[k] - g * (quantity(mode, k, h, s) - x0) for sg, (h, s, ys, xq) in points
                   if sg["sel"] == mode and sg["tag"] == "base"]
            print(f"s{k}_{names[mode]}_fit_residual_mv = {max(abs(r) for r in res) * 1e3:.4f}")
        if 2 in base and 3 in base:
            print(f"s{k}_spacing_chop_trip_ps = {(base[2][1] + base[3][1]) / 2 / PS:.4f}")
        if 0 in base and 1 in base:
            print(f"s{k}_duty_chop_trip_ps = {(base[0][1] + base[1][1]) / 2 / PS:.4f}")
    # the other slices at zero error: their trip from xdut's gain in the same mode
    base0 = trips_by(points, 0, "base")
    for k in (1, 2, 3):
        for mode in (0, 1) + ((2, 3) if k > 1 else ()):
            zero = [(h, s, ys) for sg, (h, s, ys, xq) in points if sg["sel"] == mode and sg["tag"] == "base"
                    and not any(sg["dr"]) and not any(sg["dh"])]
            if zero and mode in base0:
                h, s, ys = zero[0]
                x = quantity(mode, k, h, s)
                print(f"s{k}_{names[mode]}_trip_at_zero_ps = {(x - ys[k] / base0[mode][0]) / PS:.4f}")
    for tag in ("h1-2", "h1+2", "h0-2", "h0+2"):
        cross = trips_by(points, 0, tag)
        for mode, (g, x0) in cross.items():
            print(f"s0_{names[mode]}_trip_{tag.replace('-', 'm').replace('+', 'p')}_ps = {x0 / PS:.4f}")
        if 0 in cross and 1 in cross:
            print(f"s0_duty_chop_trip_{tag.replace('-', 'm').replace('+', 'p')}_ps = {(cross[0][1] + cross[1][1]) / 2 / PS:.4f}")
        if 2 in cross and 3 in cross:
            print(f"s0_spacing_chop_trip_{tag.replace('-', 'm').replace('+', 'p')}_ps = {(cross[2][1] + cross[3][1]) / 2 / PS:.4f}")
    if base_only:
        return
    print(f"settle_ns = {settle * 1e9:.3f}")
    sel = (t > t[-1] - 4 * PERIOD)
    vcm = float(np.mean((v[6][sel] + v[7][sel]) / 2))
    print(f"vcm_out_v = {vcm:.4f}")


def mismatch(setup, seeds):
    net, cell = setup.netlists(True)
    segs = mismatch_plan()

    def one(seed):
        return seed, run_chunk(setup, f"mm_s{seed:02d}", segs, net, cell, seed)

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(one, seeds))
    mismatch_report(results, seeds)


def mismatch_report(results, seeds):
    """The mismatch part's figures from [(seed, (points, log)), ...]."""
    duty_chop, spacing_chop, raw = [], [], {m: [] for m in range(4)}
    gains = {m: [] for m in range(4)}
    draws = []
    rising_rest = []
    for seed, (points, log) in results:
        pr = probes(log)
        draws.append(tuple(pr.get(p) for p in PROBES))
        print(f"mm_seed{seed}_delvtrand_mv: " + " ".join(f"{p}={pr[p] * 1e3:+.3f}" if p in pr else f"{p}=missing"
                                                      for p in PROBES))
        seed_duty = []
        for k in range(len(SLICES)):
            tr = trips_by(points, k, "mm", xor=True)
            for m in range(4):
                raw[m].append(tr[m][1])
                gains[m].append(tr[m][0])
            dc = (tr[0][1] + tr[1][1]) / 2
            sc = (tr[2][1] + tr[3][1]) / 2
            duty_chop.append(dc)
            spacing_chop.append(sc)
            seed_duty.append(dc)
            print(f"mm_seed{seed}_slice{k}: trips SEL0 {tr[0][1] / PS:+.3f} SEL1 {tr[1][1] / PS:+.3f} "
                  f"SEL2 {tr[2][1] / PS:+.3f} SEL3 {tr[3][1] / PS:+.3f} ps; chopped duty {dc / PS:+.3f} "
                  f"spacing {sc / PS:+.3f} ps; gains " + " ".join(f"{tr[m][0] * 1e3 * PS:+.2f}" for m in range(4))
                  + " mV/ps")
        # the rising spacing k -> k+1 at which the loops would rest, every duty at its chopped
        # trip and the XOR at its chopped trip: xq - (h_k+1 - h_k) / 2
        for k in range(len(SLICES)):
            rest = spacing_chop[-4 + k] - (seed_duty[(k + 1) % 4] - seed_duty[k]) / 2
            rising_rest.append(rest)
            print(f"mm_seed{seed}_slice{k}_rising_spacing_at_rest_ps = {rest / PS:+.4f}")
    if any(None in d for d in draws):
        raise BenchError("a seed's delvtrand probe is missing")
    # per seed: each phase's duty trip (slice k's chopped duty), and the four rising spacings
    # with three spacing loops (slices 0 to 2) and the fourth spacing their remainder
    duty_table = [duty_chop[4 * i: 4 * i + 4] for i in range(len(seeds))]
    rest_table = [three_loop_spacings(rising_rest[4 * i: 4 * i + 4]) for i in range(len(seeds))]
    for name, table in (("duty_phase", duty_table), ("rising_three_loops", rest_table)):
        worst, k, figures = worst_over_phases(table)
        print(f"mm_{name}_mean_3sigma_ps = " + ",".join(f"{f / PS:.4f}" for f in figures))
        arr = np.asarray(table, dtype=float)
        print(f"mm_{name}_mean_ps = " + ",".join(f"{m / PS:.4f}" for m in arr.mean(axis=0)))
        print(f"mm_{name}_sigma_ps = " + ",".join(f"{sd / PS:.4f}" for sd in arr.std(axis=0, ddof=1)))
        print(f"mm_{name}_worst_mean_3sigma_ps = {worst / PS:.4f}")
        print(f"mm_{name}_worst_index = {k}")
    print(f"mm_seeds = {len(seeds)}")
    print(f"mm_distinct_draws = {len(set(draws))}")
    print(f"mm_samples = {len(duty_chop)}")
    for m, name in enumerate(("duty_sel0", "duty_sel1", "spacing_sel2", "spacing_sel3")):
        a = np.array(raw[m])
        print(f"mm_{name}_trip_mean_ps = {a.mean() / PS:.4f}")
        print(f"mm_{name}_trip_sigma_ps = {a.std(ddof=1) / PS:.4f}")
        print(f"mm_{name}_gain_mean_mv_per_ps = {np.mean(gains[m]) * 1e3 * PS:.4f}")
    for name, a in (("duty_chop", np.array(duty_chop)), ("spacing_chop", np.array(spacing_chop)),
                    ("rising_at_rest", np.array(rising_rest))):
        print(f"mm_{name}_mean_ps = {a.mean() / PS:.4f}")
        print(f"mm_{name}_sigma_ps = {a.std(ddof=1) / PS:.4f}")
        print(f"mm_{name}_worst_abs_ps = {np.max(np.abs(a)) / PS:.4f}")
    # a comparator offset vos moves a mode's trip by vos / g: the chopped mean keeps
    # vos (1/g_a + 1/g_b) / 2 (g_b about -g_a)
    for name, (a, b) in (("duty", (0, 1)), ("spacing", (2, 3))):
        res = [abs(1 / ga + 1 / gb) / 2 for ga, gb in zip(gains[a], gains[b])]
        print(f"mm_{name}_cmp_residual_ps_per_mv = {np.max(res) * 1e-3 / PS:.4f}")


def group_netlists(setup):
    """(plain netlist, plain cell, file of the group cells, the comparator's and the kit cells'
    mismatched copies) for --part groups."""
    net, cell = setup.netlists(False)
    parts, kits = [], set()
    for g in GROUPS[:-1]:
        text, used, n = group_cell(setup.cell_text, g)
        kits.update(used)
        parts.append(text)
        print(f"groups_{g}_device_lines = {n}" + (f" (and kit cells {', '.join(used)} on mismatched copies)" if used else ""))
    for name in sorted(kits):
        text, n = mismatched_copy(setup.netlist_text, name, f"{name}_mm")
        parts.append(text)
        print(f"groups_kit_{name}_mm_device_lines = {n}")
    text, n = mismatched_copy(setup.netlist_text, "kniq_cmp", "kniq_cmp_mm")
    parts.append(text)
    print(f"groups_comparator_device_lines = {n}")
    extra = setup.folder / "kniq_qdet_pp_groups.sp"
    extra.write_text("* mismatch-group copies (written by benches/det_pp.py)\n" + "\n".join(parts) + "\n")
    return net, cell, extra


def groups(setup, seeds):
    """Mismatch on one device group of each slice (the others and the bench without it), the group
    rotated over the slices with the seed; per group the trips' spread over seeds and slices."""
    net, cell, extra = group_netlists(setup)
    segs = mismatch_plan()

    def one(seed):
        assign = group_assignment(seed)
        names = [PROBE_OF_GROUP[g].format(s=SLICES[k], k=k) for k, g in sorted(assign.items())]
        return seed, assign, names, run_chunk(setup, f"gr_s{seed:02d}", segs, net, cell, seed, extra=extra,
                                              assignment=assign, probe_names=names)

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(one, seeds))
    groups_report(results, seeds)


def groups_report(results, seeds):
    """The groups part's figures from [(seed, assignment, probe names, (points, log)), ...]."""
    table = {g: {"duty": [], "spacing": [], "duty_half_diff": [], "spacing_half_diff": [],
                 "raw": {m: [] for m in range(4)}, "draws": []} for g in GROUPS}
    for seed, assign, names, (points, log) in results:
        pr = probes(log)
        for k in range(len(SLICES)):
            g = assign[k]
            if names[k] not in pr:
                raise BenchError(f"seed {seed}: the delvtrand probe {names[k]} is missing")
            tr = trips_by(points, k, "mm", xor=True)
            row = table[g]
            for m in range(4):
                row["raw"][m].append(tr[m][1])
            row["duty"].append((tr[0][1] + tr[1][1]) / 2)
            row["spacing"].append((tr[2][1] + tr[3][1]) / 2)
            row["duty_half_diff"].append((tr[0][1] - tr[1][1]) / 2)
            row["spacing_half_diff"].append((tr[2][1] - tr[3][1]) / 2)
            row["draws"].append(pr[names[k]])
            print(f"gr_seed{seed}_slice{k}_{g}: probe {names[k]} {pr[names[k]] * 1e3:+.3f} mV; trips SEL0 "
                  f"{tr[0][1] / PS:+.3f} SEL1 {tr[1][1] / PS:+.3f} SEL2 {tr[2][1] / PS:+.3f} SEL3 "
                  f"{tr[3][1] / PS:+.3f} ps; chopped duty {row['duty'][-1] / PS:+.3f} spacing "
                  f"{row['spacing'][-1] / PS:+.3f} ps")
    print(f"gr_seeds = {len(seeds)}")
    for g in GROUPS:
        row = table[g]
        n = len(row["duty"])
        print(f"gr_{g}_samples = {n}")
        print(f"gr_{g}_distinct_draws = {len(set(row['draws']))}")
        for m, name in enumerate(("duty_sel0", "duty_sel1", "spacing_sel2", "spacing_sel3")):
            print(f"gr_{g}_{name}_trip_sigma_ps = {np.std(row['raw'][m], ddof=1) / PS:.4f}")
        for name in ("duty", "spacing", "duty_half_diff", "spacing_half_diff"):
            a = np.array(row[name])
            print(f"gr_{g}_{name}_mean_ps = {a.mean() / PS:.4f}")
            print(f"gr_{g}_{name}_sigma_ps = {a.std(ddof=1) / PS:.4f}")


def seed_list(text):
    """The seeds of --seed-list ("1,2,4"): two or more distinct positive integers, in the order
    given. Raises ValueError on anything else."""
    parts = [p.strip() for p in text.split(",")]
    if any(not re.fullmatch(r"[0-9]+", p) for p in parts):
        raise ValueError(f"{text!r} is not a comma-separated list of seeds")
    seeds = [int(p) for p in parts]
    if len(seeds) < 2 or len(set(seeds)) != len(seeds) or min(seeds) < 1:
        raise ValueError(f"{text!r}: two or more distinct seeds of 1 or more are needed")
    return seeds


def main():
    global SETTLE, MAX_STEP
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--part", choices=("nominal", "mismatch", "groups", "loads", "cmp", "cmpnoise"), default="nominal")
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--seed-list", metavar="N,N,...",
                        help="mismatch, groups and --reread: these seeds in place of 1 to --seeds")
    parser.add_argument("--settle", type=int, default=SETTLE, help="periods of settling a segment")
    parser.add_argument("--base-only", action="store_true", help="nominal: the base points only")
    parser.add_argument("--t-int-ps", type=float, help="cmpnoise: the comparator's integration time (ps)")
    parser.add_argument("--vcm", type=float, default=0.30, help="cmp: the detector's output common mode (V)")
    parser.add_argument("--max-step", default=MAX_STEP, help="the transient's largest time step")
    parser.add_argument("--reread", metavar="DIR", help="read a finished mismatch or groups run's folder again")
    parser.add_argument("--old-plan", action="store_true", help="with --reread: the run used commit 46244ec's plan")
    args = parser.parse_args()
    SETTLE = args.settle
    MAX_STEP = args.max_step
    if not re.fullmatch(r"[0-9.]+p", MAX_STEP):
        print(f"{BENCH} bench: --max-step must be a number of ps such as 3p", file=sys.stderr)
        sys.exit(2)
    if SETTLE < 1:
        print(f"{BENCH} bench: --settle must be 1 or more", file=sys.stderr)
        sys.exit(2)
    if args.seeds < 2:
        print(f"{BENCH} bench: --seeds must be 2 or more", file=sys.stderr)
        sys.exit(2)
    try:
        seeds = seed_list(args.seed_list) if args.seed_list else list(range(1, args.seeds + 1))
    except ValueError as error:
        print(f"{BENCH} bench: --seed-list: {error}", file=sys.stderr)
        sys.exit(2)
    try:
        if args.reread:
            segs = mismatch_plan_46244ec() if args.old_plan else mismatch_plan()
            reread(args.reread, args.part, seeds, segs,
                   PROBE_OF_GROUP_46244EC if args.old_plan else None)
            return
        setup = Setup()
        if args.part == "nominal":
            nominal(setup, args.base_only)
        elif args.part == "groups":
            groups(setup, seeds)
        elif args.part == "loads":
            loads(setup)
        elif args.part == "cmpnoise":
            if not args.t_int_ps or args.t_int_ps <= 0:
                raise BenchError("--part cmpnoise needs --t-int-ps, the integration time of --part cmp")
            cmp_noise_part(setup, args.vcm, args.t_int_ps * PS)
        elif args.part == "cmp":
            corner = pathlib.Path(setup.header).parent.name.split("_")[0].lower()
            cmp_part(setup, seeds, args.vcm, corner)
        else:
            mismatch(setup, seeds)
    except (BenchError, MeasureError) as error:
        print(f"{BENCH} bench: {error}", file=sys.stderr)
        sys.exit(1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
