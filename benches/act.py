#!/usr/bin/env python3
"""Bench act: the trim actuators, kniq_ddac (duty DAC, 9 bits) and kniq_sdac (shift DAC, 7 bits),
on a buffer input driven by a tap stage as in the IP, characterised on their own. Both cells are in
the IP since commit 362a710 (one of each on every buffer input of kniq_ana).

Run by `tclsh scripts/deck.tcl act CORNER 1 [--part nominal|mismatch|all] [--seeds N]
[--dacs both|shift] [--codes sampled|all] [--seg-cycles N] [--sdac-cell FILE]` (benches/
sweeps.toml; no row reads it). --dacs shift runs the shift DAC alone (its transient, and its DC
staircase with the duty DAC held at its middle code); --codes all steps the shift DAC through
every code, in two transients run at once (codes 0 to 64 and 63 to 127, each code after a one-code
step but at the first; the two must agree within CHUNK_TOL at codes 63 and 64, whose figures come
from the first); --seg-cycles sets the periods a code holds; --sdac-cell takes the shift DAC's
subcircuit from FILE (an earlier version, for a before-and-after run). It writes plain ngspice decks into $SIGNOFF_DIR from $SIGNOFF_HEADER
and a copy of $SIGNOFF_NETLIST, which holds both cells (they are in the sign-off configuration's
library); a cell that the netlist lacks is appended from cells/, and --sdac-cell's subcircuit
takes the place of the netlist's kniq_sdac (netlist_with_cells).

The circuit (transistors; kit cells and kit devices only): the link clock (4 GHz, 50 %, 15 ps
edges, 50 ohm) into kniq_rx, three kniq_dcell in a row with their kniq_bandcap (the line's own
cells: the middle one's outputs carry the taps, the last one is its load), kniq_bias (VCTRL held at
the process corner's fixed level VCTRL_START in its preset band BAND), a kniq_tap on each output of the middle
cell with a kit INVx1 on its loop-side output, each phase-side output (bip, bin) a buffer input with
kniq_buf into 9 fF (8 fF and the detector's input), and on each buffer input one kniq_ddac and one
kniq_sdac (G on the buffer's output), as they would sit in the IP. The cells on bip are the ones
under test; those on bin stay at their middle codes (the complement phase's load). Code inputs
come from sources through kit inverters.

Part nominal (no mismatch): two transients, one stepping the duty DAC's code through DUTY_CODES
(the shift DAC at 64), one the shift DAC's through SHIFT_CODES (the duty DAC at 256). Each code
holds SEG_CYCLES periods; the last MEAS_CYCLES are measured. Codes are in rising order with steps
halving towards each major carry, so that every code next to a carry follows a one-code step.
Moves are against the middle code's segment (positive = later):

    ddac_rise_<c>_ps, ddac_fall_<c>_ps, ddac_high_<c>_ps      at each code c
    ddac_range_pos_ps, ddac_range_neg_ps     high-time move at 511 and at 0
    ddac_lsb_high_ps                         (move(511) - move(0)) / 511, of high time
    ddac_step_max_high_ps, ddac_dnl_max, ddac_dnl_min, ddac_monotonic   over the one-code steps
                                             (the monotonic flag: over every sampled code)
    sdac_rise_<c>_ps, sdac_fall_<c>_ps, sdac_high_<c>_ps, and the same figures of the shift (the
    mean of the two edges' moves, positive = earlier: the code raises it), sdac_high_span_ps (the
    high time's largest minus smallest over the codes), and for each edge alone its monotonic flag
    sdac_step_ratio                          the largest one-code step of the shift over the smallest
    sdac_codes_measured, sdac_chunk_diff_ps  codes in the table; the two transients' difference
    act_sdac_table.csv (in the run folder)   the shift DAC's table, a line a measured code: code,
                                             rise_ps, fall_ps, high_ps, shift_ps (moves against
                                             code 64; the trim's plant reads it: kniq.trimplant)

Part mismatch (SEEDS fixed seeds, delvtrand = agauss(0, 20 mV / sqrt(nfin)) on every transistor of
the netlist copy, the cells' and the kit cells' too, `.option seed=N` before the header's
include): one kniq_ddac and one kniq_sdac, OUT held at vdd/2 by a source each, all codes stepped
through kit inverters in one transient (the duty DAC's 512 codes, DC_CODE_S each; the shift DAC's
128 codes, each held with G low and then with G high), the current into OUT averaged over the last
DC_AVG_S of each hold. This deck integrates by Gear: with trap the currents of the holding sources
rang from one time point to the next (-8.7 and -13.7 uA alternately at one code, tt, seed 3), and
a window's mean followed the count of its points:

    mm_ddac_seed<n>_lsb_ua, _dnl_max, _dnl_min, _worst_step_lsb, _monotonic
    mm_sdac_lo_seed<n>_... (G low: bus_lo, the rising edge's current), mm_sdac_hi_seed<n>_...
    mm_*_step_ratio                          largest over smallest one-code step (monotonic seeds)
    mm_*_monotonic_seeds, mm_*_worst_step_lsb      over the seeds
    mm_seed<n>_probe_mv                      one device's drawn offset (the draws differ)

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
sys.path.insert(0, str(ROOT / "model"))

from kniq.actuator import (MeasureError, merge_overlap, moves, segment_offsets, shift_table_text,  # noqa: E402
                           staircase_means, step_ratio, transfer)
from kniq.measure import read_wrdata  # noqa: E402
from kniq.mismatch import with_mismatch  # noqa: E402

BENCH = "act"

# ---------------------------------------------------------------------------------------------
# The link clock, the operating point and the deck runner

FIN_HZ = 4e9
PERIOD = 1 / FIN_HZ
TEDGE = 15e-12            # the link clock's edges
RSRC = 50.0               # the link clock's source resistance
T_START = 0.2e-9          # the link clock starts (the supplies ramp over the first 0.1 ns)
T_SETTLE0 = 1.5e-9        # from the start to the first code's segment
# The preset band at 4 GHz of each process corner (the bands benches/loop.py presets) and the fixed
# VCTRL that the chain is held at (the start level of the earlier pair-mode trim benches' lock
# search, at which every run of this bench in the datasheet was made: no lock is sought here).
BAND = {"tt": 3, "ss": 1, "ff": 5}
VCTRL_START = {"tt": 0.26, "ss": 0.28, "ff": 0.28}
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters",
                        re.M | re.I)
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed", re.I)
TIMESTEP = re.compile(r"Timestep too small", re.I)


class BenchError(RuntimeError):
    """A simulation failed or a waveform could not be measured: the bench exits non-zero."""


def fail(bench, message):
    print(f"{bench} bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff or make sim")
    return value


def pwl(points):
    """A PWL value list from (time, value) pairs, times strictly increasing."""
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def step_pwl(levels, times, rise=10e-12):
    """Piecewise-constant levels[i] from times[i] on (times[0] = 0), with `rise` transitions."""
    points = [(0.0, levels[0])]
    for t, v in zip(times[1:], levels[1:]):
        points += [(t, points[-1][1]), (t + rise, v)]
    return pwl(points)


def clock_sources(duty_in, t_start=T_START):
    """The link clock: CKP high for duty_in of the period, CKN its complement, 15 ps edges,
    50 ohm each."""
    high = duty_in * PERIOD
    return [f"vckp ckp_s 0 pulse(0 {{vdd}} {t_start:.6e} {TEDGE:.3e} {TEDGE:.3e} {high - TEDGE:.6e} {PERIOD:.6e})",
            f"vckn ckn_s 0 pulse({{vdd}} 0 {t_start:.6e} {TEDGE:.3e} {TEDGE:.3e} {high - TEDGE:.6e} {PERIOD:.6e})",
            f"rckp ckp_s ckp {RSRC}", f"rckn ckn_s ckn {RSRC}"]


def driver(name, source_value, net):
    """A code or level input: a source giving the complement through a kit inverter."""
    return [f"v{name} {name}_b 0 {source_value}", f"xd{name} 0 vdd_tb {name}_b {net} INVx1_ASAP7_75t_R"]


def run(path):
    """Run one deck in its folder; returns the log. Raises BenchError on any failure.

    Where the time step collapses mid-run, the deck runs once more with half its largest step;
    where the operating point of a deck does not converge, once more with `.option rshunt=1e12`
    (1 Tohm from every node to ground, at most 0.7 pA a node: a convergence aid). The log says so."""
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if TIMESTEP.search(log) and not OP_FAILED.search(log):
        # a time step that collapses mid-run (seen at a kit inverter's inner node): the same
        # deck once more with half the largest step
        text = path.read_text()
        match = re.search(r"(?m)^(\.tran \S+ \S+ 0 )(\d+)p$", text)
        if not match:
            raise BenchError(f"{path.name}: its .tran line has no largest step to halve")
        path.write_text(text.replace(match[0], f"{match[1]}{int(match[2]) / 2:g}p", 1))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
        log = "* first run: the time step collapsed; rerun with half the largest step\n" + done.stdout + done.stderr
    if OP_FAILED.search(log):
        text = path.read_text()
        if "rshunt" in text:
            path.with_suffix(".log").write_text(log)
            raise BenchError(f"{path.name}: the operating point fails even with rshunt; log in "
                             f"{path.with_suffix('.log')}")
        if ".option method=trap\n" not in text:
            raise BenchError(f"{path.name}: no '.option method=trap' line to add rshunt to")
        path.write_text(text.replace(".option method=trap\n", ".option method=trap rshunt=1e12\n", 1))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
        log = "* first run: the operating point failed; rerun with rshunt=1e12\n" + done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    bad = ERROR_LINE.search(log)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path.name} (exit {done.returncode}): "
                         f"{bad[0] if bad else 'see log'}; log in {path.with_suffix('.log')}")
    return log


# ---------------------------------------------------------------------------------------------
# The bench
CELLS = ("kniq_ddac", "kniq_sdac")
DUTY_BITS = 9
SHIFT_BITS = 7
DUTY_MID = 256
SHIFT_MID = 64
# rising order; steps halve towards the MSB carry (255/256) and the next carries (127/128,
# 383/384), and a one-code step at each end, where the undegenerated pair's current is steepest
DUTY_CODES = (0, 1, 64, 124, 126, 127, 128, 129, 192, 248, 252, 254, 255, 256, 257, 320, 380, 382, 383, 384,
              385, 448, 496, 508, 510, 511)
# and a one-code step at each end
SHIFT_CODES = (0, 1, 16, 30, 31, 32, 33, 48, 60, 62, 63, 64, 65, 66, 80, 94, 95, 96, 97, 112, 126, 127)
SEG_CYCLES = 20           # periods a code is held: the ladder's output and the gate dividers settle
                          # with 1 to 2 ns at ss (an estimate from R and C and the l=40n devices'
                          # gates); with 10 periods (commit 0905a50) the codes after a jump of 14 to
                          # 32 codes read up to 1.5 ps behind at ss, and with 20 periods a scratch
                          # deck's code read several ps behind after a jump of 256 codes at ss
MEAS_CYCLES = 2           # the last periods of each hold, measured
MAX_STEP = "2p"
SEEDS = 5
DC_CODE_S = 6e-9          # a code's hold in the DC staircase
DC_AVG_S = 1e-9           # the current's average at the end of each hold
DC_PROBE = "xdd.np"       # the device whose drawn offset each mismatch deck prints
JOBS = max(1, min(2, int(os.environ.get("KNIQ_JOBS", "2"))))   # ngspice processes at once (1 or 2)
CHUNK_TOL = 0.5e-12       # the every-code sweep's two transients agree within this at their overlap


class Setup:
    """What the sign-off command gives a command bench, and this run's netlist copies."""

    def __init__(self, sdac_cell=None):
        self.header = environment("SIGNOFF_HEADER")
        self.folder = pathlib.Path(environment("SIGNOFF_DIR"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.process = environment("SIGNOFF_PROCESS")
        self.name = os.environ.get("SIGNOFF_CORNER", self.process)
        if self.process not in BAND:
            raise BenchError(f"no preset band for process {self.process}")
        self.folder.mkdir(parents=True, exist_ok=True)
        text = netlist_with_cells(pathlib.Path(environment("SIGNOFF_NETLIST")).read_text(), sdac_cell)
        for cell in CELLS + ("kniq_rx", "kniq_dcell", "kniq_bandcap", "kniq_bias", "kniq_tap", "kniq_buf",
                             "INVx1_ASAP7_75t_R"):
            if not re.search(rf"(?im)^\.subckt\s+{cell}\b", text):
                raise BenchError(f"the netlist has no subcircuit {cell}")
        self.nominal = self.folder / "act_cells_nominal.spice"
        self.nominal.write_text(text)
        self.mismatch_text = text
        self.mismatched = None

    def mismatch_netlist(self):
        if self.mismatched is None:
            text, count = with_mismatch(self.mismatch_text)
            self.mismatched = self.folder / "act_cells_mismatch.spice"
            self.mismatched.write_text(text)
            self.devices = count
        return self.mismatched


def netlist_with_cells(text, sdac_cell=None):
    """The netlist text with each of CELLS defined once: a cell the netlist already holds stays,
    one it lacks is appended from cells/; with sdac_cell (a file), the netlist's kniq_sdac
    subcircuit is taken out and the file's appended in its place. Raises BenchError for a missing
    file or a subcircuit without its .ends."""
    for cell in CELLS:
        path = ROOT / "cells" / f"{cell}.sp"
        replace = cell == "kniq_sdac" and sdac_cell
        if replace:
            path = pathlib.Path(sdac_cell).resolve()
            pattern = re.compile(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n?")
            if re.search(rf"(?im)^\.subckt\s+{cell}\b", text):
                text, count = pattern.subn("", text)
                if count != 1:
                    raise BenchError(f"the netlist's {cell} has no .ends")
        elif re.search(rf"(?im)^\.subckt\s+{cell}\b", text):
            continue
        if not path.exists():
            raise BenchError(f"the cell file {path} is missing")
        text += "\n" + path.read_text()
    return text


def device_count(cell):
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    return sum(1 for line in text.split("\n") if re.match(r"^N\S*\s", line))


def bits_of(code, bits):
    if not 0 <= code < 2 ** bits:
        raise BenchError(f"code {code} is outside 0 .. {2 ** bits - 1}")
    return [(code >> k) & 1 for k in range(bits)]


def code_drivers(prefix, codes, times, bits, vdd):
    """Kit-inverter drivers of a code bus prefix0..prefixN-1 stepping through codes at times."""
    lines = []
    words = [bits_of(c, bits) for c in codes]
    for k in range(bits):
        comp = [vdd * (1 - w[k]) for w in words]
        value = f"{comp[0]:.6g}" if len(set(comp)) == 1 else f"pwl({step_pwl(comp, times)})"
        lines += driver(f"{prefix}{k}", value, f"{prefix}{k}")
    return lines


def chain_deck(s, path, duty_codes, shift_codes, times, t_stop):
    """The tap-stage chain with the cells on bip stepping through the codes at times."""
    band = BAND[s.process]
    lines = [f"* bench act: trim actuators on a buffer input ({s.name}; written by benches/act.py)",
             f".include {s.header}", f".include {s.nominal}",
             "vdd vdd 0 {vdd}", "vdd_tb vdd_tb 0 {vdd}"]
    lines += clock_sources(0.5)
    lines += ["xrx ckp ckn rxp rxn vdd 0 kniq_rx",
              "xc0 rxp rxn t0p t0n vbn vbp vdd 0 kniq_dcell", "xb0 t0p t0n b0 b1 b2 b3 vdd 0 kniq_bandcap",
              "xc1 t0p t0n t1p t1n vbn vbp vdd 0 kniq_dcell", "xb1 t1p t1n b0 b1 b2 b3 vdd 0 kniq_bandcap",
              "xc2 t1p t1n t2p t2n vbn vbp vdd 0 kniq_dcell", "xb2 t2p t2n b0 b1 b2 b3 vdd 0 kniq_bandcap",
              "xtp t1p lp bip vdd 0 kniq_tap", "xtn t1n ln bin vdd 0 kniq_tap",
              "xlp 0 vdd lp lpo INVx1_ASAP7_75t_R", "xln 0 vdd ln lno INVx1_ASAP7_75t_R",
              "cw_lpo lpo 0 {c_wire*wire_k}", "cw_lno lno 0 {c_wire*wire_k}",
              "xbp bip php vdd 0 kniq_buf", "xbn bin phn vdd 0 kniq_buf",
              "cph php 0 9f", "cnh phn 0 9f",
              "xbias vctrl en vbn vbp vbncp vbpcp vmid vdd 0 kniq_bias",
              f"vvctrl vctrl 0 {VCTRL_START[s.process]}",
              "cw_t2p t2p 0 {c_wire*wire_k}", "cw_t2n t2n 0 {c_wire*wire_k}"]
    lines += driver("s_en", "0", "en")
    for k in range(4):
        lines += driver(f"s_b{k}", f"{s.vdd * (1 - ((band >> k) & 1)):.6g}", f"b{k}")
    dd = " ".join(f"dd{k}" for k in range(DUTY_BITS))
    sd = " ".join(f"sd{k}" for k in range(SHIFT_BITS))
    dm = " ".join(f"dm{k}" for k in range(DUTY_BITS))
    sm = " ".join(f"sm{k}" for k in range(SHIFT_BITS))
    lines += [f"xddp {dd} bip vdd 0 kniq_ddac", f"xsdp {sd} bip php vdd 0 kniq_sdac",
              f"xddn {dm} bin vdd 0 kniq_ddac", f"xsdn {sm} bin phn vdd 0 kniq_sdac"]
    lines += code_drivers("dd", duty_codes, times, DUTY_BITS, s.vdd)
    lines += code_drivers("sd", shift_codes, times, SHIFT_BITS, s.vdd)
    lines += code_drivers("dm", [DUTY_MID], [0.0], DUTY_BITS, s.vdd)
    lines += code_drivers("sm", [SHIFT_MID], [0.0], SHIFT_BITS, s.vdd)
    wave = path.with_suffix(".txt").name
    lines += [".option method=trap", f".tran 1p {t_stop:.6e} 0 {MAX_STEP}", ".control", "run",
              f"wrdata {wave} v(php) v(bip) v(xddp.v) v(xsdp.va)", ".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return wave


def sweep(s, which, codes=None, tag="", seg_cycles=SEG_CYCLES):
    """One transient: the duty ('ddac') or the shift ('sdac') DAC through its codes (rising
    order; DUTY_CODES or SHIFT_CODES unless given), seg_cycles periods a code. Returns
    {code: (rise, fall, high) offsets}, each against its segment's start (a whole number of
    periods from the clock's start, so that two transients' offsets compare)."""
    if codes is None:
        codes = DUTY_CODES if which == "ddac" else SHIFT_CODES
    codes = list(codes)
    if codes != sorted(set(codes)):
        raise BenchError(f"codes of a sweep must rise, each once: {codes[:8]} ...")
    if seg_cycles < MEAS_CYCLES + 2:
        raise BenchError(f"a code must hold {MEAS_CYCLES + 2} periods or more, not {seg_cycles}")
    n = len(codes)
    seg = seg_cycles * PERIOD
    t0 = T_SETTLE0
    times = [0.0] + [t0 + k * seg for k in range(1, n)]
    t_stop = t0 + n * seg + 0.5 * PERIOD
    duty = list(codes) if which == "ddac" else [DUTY_MID]
    shift = list(codes) if which == "sdac" else [SHIFT_MID]
    path = s.folder / f"act_{which}{tag}.sp"
    wave = chain_deck(s, path, duty, shift, times, t_stop)
    run(path)
    t, (php, bip, vd, vs) = read_wrdata(path.parent / wave, 4)
    out = {}
    for k, c in enumerate(codes):
        end = t0 + (k + 1) * seg
        start = end - (MEAS_CYCLES + 1) * PERIOD
        out[c] = segment_offsets(t, php, s.vdd / 2, start, end, PERIOD, MEAS_CYCLES)
    return out



def report_sweep(which, offsets, mid, period):
    ref = offsets[mid]
    codes = sorted(offsets)
    mv = {c: moves(ref, offsets[c], period) for c in codes}
    for c in codes:
        r, f, h = mv[c]
        print(f"{which}_rise_{c}_ps = {r * 1e12:.3f}")
        print(f"{which}_fall_{c}_ps = {f * 1e12:.3f}")
        print(f"{which}_high_{c}_ps = {h * 1e12:.3f}")
    if which == "ddac":
        x = transfer(codes, [mv[c][2] for c in codes])
        print(f"ddac_range_pos_ps = {x['hi'] * 1e12:.3f}")
        print(f"ddac_range_neg_ps = {x['lo'] * 1e12:.3f}")
        print(f"ddac_lsb_high_ps = {x['lsb'] * 1e12:.4f}")
        print(f"ddac_step_max_high_ps = {max(st for _, st in x['steps']) * 1e12:.4f}")
        print(f"ddac_step_min_high_ps = {min(st for _, st in x['steps']) * 1e12:.4f}")
        print(f"ddac_dnl_max = {x['dnl_max']:.3f}")
        print(f"ddac_dnl_min = {x['dnl_min']:.3f}")
        print(f"ddac_monotonic = {int(x['monotonic'])}")
        for edge, j, sign in (("rise", 0, -1), ("fall", 1, 1)):
            e = transfer(codes, [sign * mv[c][j] for c in codes])
            print(f"ddac_{edge}_monotonic = {int(e['monotonic'])}")
            print(f"ddac_{edge}_worst_step_lsb = {e['worst_step_lsb']:.3f}")
        print(f"ddac_high_at_mid_ps = {ref[2] * 1e12:.3f}")
    else:
        # the shift: the mean of the two edges' moves, positive = earlier (the code raises it)
        sh = [-(mv[c][0] + mv[c][1]) / 2 for c in codes]
        x = transfer(codes, sh)
        print(f"sdac_range_early_ps = {x['hi'] * 1e12:.3f}")
        print(f"sdac_range_late_ps = {x['lo'] * 1e12:.3f}")
        print(f"sdac_lsb_ps = {x['lsb'] * 1e12:.4f}")
        print(f"sdac_step_max_ps = {max(st for _, st in x['steps']) * 1e12:.4f}")
        print(f"sdac_step_min_ps = {min(st for _, st in x['steps']) * 1e12:.4f}")
        ratio = step_ratio(x["steps"])
        if ratio is None:
            print("sdac_step_ratio: not defined, a one-code step is not of the transfer's sign")
        else:
            print(f"sdac_step_ratio = {ratio:.3f}")
        print(f"sdac_dnl_max = {x['dnl_max']:.3f}")
        print(f"sdac_dnl_min = {x['dnl_min']:.3f}")
        print(f"sdac_monotonic = {int(x['monotonic'])}")
        for edge, j in (("rise", 0), ("fall", 1)):
            e = transfer(codes, [-mv[c][j] for c in codes])
            print(f"sdac_{edge}_range_early_ps = {e['hi'] * 1e12:.3f}")
            print(f"sdac_{edge}_range_late_ps = {e['lo'] * 1e12:.3f}")
            print(f"sdac_{edge}_monotonic = {int(e['monotonic'])}")
            print(f"sdac_{edge}_worst_step_lsb = {e['worst_step_lsb']:.3f}")
        highs = [mv[c][2] for c in codes]
        print(f"sdac_high_span_ps = {(max(highs) - min(highs)) * 1e12:.3f}")
        print(f"sdac_high_at_ends_ps = {highs[0] * 1e12:.3f} {highs[-1] * 1e12:.3f}")


def dc_deck(s, seed, path, duty=True):
    """One kniq_ddac (unless duty is false) and one kniq_sdac with mismatch, OUT of each held at
    vdd/2, every code."""
    nd, ns = (2 ** DUTY_BITS if duty else 0), 2 ** SHIFT_BITS
    lines = [f"* bench act: DC staircase with mismatch, seed {seed} ({s.name}; written by benches/act.py)",
             f".option seed={seed}", f".include {s.header}", f".include {s.mismatch_netlist()}",
             "vdd vdd 0 {vdd}", "vdd_tb vdd_tb 0 {vdd}",
             "vod od 0 {vdd/2}", "vos os 0 {vdd/2}",
             " ".join(["xdd"] + [f"dd{k}" for k in range(DUTY_BITS)] + ["od vdd 0 kniq_ddac"]),
             " ".join(["xsd"] + [f"sd{k}" for k in range(SHIFT_BITS)] + ["os g vdd 0 kniq_sdac"])]
    dtimes = [k * DC_CODE_S for k in range(max(nd, 1))]
    lines += code_drivers("dd", list(range(nd)) if duty else [DUTY_MID], dtimes, DUTY_BITS, s.vdd)
    # the shift DAC: each code twice, G low then G high
    stimes = [k * DC_CODE_S for k in range(2 * ns)]
    lines += code_drivers("sd", [k // 2 for k in range(2 * ns)], stimes, SHIFT_BITS, s.vdd)
    glev = [s.vdd * (1 - (k % 2)) for k in range(2 * ns)]   # complement: G = k % 2
    lines += driver("s_g", f"pwl({step_pwl(glev, stimes)})", "g")
    t_stop = max(nd, 2 * ns) * DC_CODE_S
    wave = path.with_suffix(".txt").name
    # largest step 2 ps: with the DACs' 16-fin code drivers and 25 kohm legs, 50 ps and 25 ps (and
    # 10 or 5 ps, and trap at 25 ps) collapsed at a code step at the shift DAC's driver output
    # (xsd.d0b, tt, seed 1); 2 ps ran, by Gear and by trap (design note "Random jitter: the trim
    # DACs and the phase path's loads")
    lines += [".option method=gear rshunt=1e10", f".tran 10p {t_stop:.6e} 0 2p", ".control", "run",
              f"wrdata {wave} i(vod) i(vos)", f"print @n.{DC_PROBE}[delvtrand]", ".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return wave


def dc_seed(s, seed, duty=True):
    path = s.folder / f"act_dc_s{seed:02d}.sp"
    wave = dc_deck(s, seed, path, duty)
    log = run(path)
    probe = re.search(r"delvtrand\]\s*=\s*([-+0-9.eE]+)", log)
    if not probe:
        raise BenchError(f"{path.name}: the probe's delvtrand was not printed")
    t, (i_d, i_s) = read_wrdata(path.parent / wave, 2)
    nd, ns = 2 ** DUTY_BITS, 2 ** SHIFT_BITS
    # ngspice: a source's current flows into its + node; the DAC sourcing into OUT pushes current
    # into the source's + node: positive for a DAC that sources
    both = staircase_means(t, i_s, 2 * ns, DC_CODE_S, DC_AVG_S)
    # G low: bus_lo sources more as the code rises; G high: bus_hi sinks more (the current into
    # the source falls): both taken with the sign that the code raises
    lo, hi = both[0::2], -both[1::2]
    out = {"seed": seed, "probe_mv": float(probe[1]) * 1e3}
    curves = [("sdac_lo", lo), ("sdac_hi", hi)]
    if duty:
        curves.insert(0, ("ddac", staircase_means(t, i_d, nd, DC_CODE_S, DC_AVG_S)))
    for name, y in curves:
        x = transfer(list(range(len(y))), y)
        x["ratio"] = step_ratio([(c, v * np.sign(x["lsb"])) for c, v in x["steps"]])
        out[name] = x
    return out


def nominal(s, res):
    print(f"band_used = {BAND[s.process]}")
    print(f"vctrl_used_v = {VCTRL_START[s.process]}")
    if "ddac" in res:
        report_sweep("ddac", res["ddac"], DUTY_MID, PERIOD)
    if "sdac" in res:
        (s.folder / "act_sdac_table.csv").write_text(shift_table_text(res["sdac"], SHIFT_MID, PERIOD))
        print(f"sdac_codes_measured = {len(res['sdac'])}")
        report_sweep("sdac", res["sdac"], SHIFT_MID, PERIOD)


def mismatch(s, seeds, rows):
    print(f"mm_seeds = {seeds}")
    print(f"mm_devices = {s.devices}")
    names = [n for n in ("ddac", "sdac_lo", "sdac_hi") if n in rows[0]]
    for r in rows:
        print(f"mm_seed{r['seed']}_probe_mv = {r['probe_mv']:.3f}")
        for name in names:
            x = r[name]
            print(f"mm_{name}_seed{r['seed']}_lsb_ua = {x['lsb'] * 1e6:.5f}")
            print(f"mm_{name}_seed{r['seed']}_range_ua = {x['lo'] * 1e6:.3f} {x['hi'] * 1e6:.3f}")
            print(f"mm_{name}_seed{r['seed']}_dnl_max = {x['dnl_max']:.3f}")
            print(f"mm_{name}_seed{r['seed']}_dnl_min = {x['dnl_min']:.3f}")
            print(f"mm_{name}_seed{r['seed']}_worst_step_lsb = {x['worst_step_lsb']:.3f}")
            print(f"mm_{name}_seed{r['seed']}_monotonic = {int(x['monotonic'])}")
            if x["ratio"] is not None:
                print(f"mm_{name}_seed{r['seed']}_step_ratio = {x['ratio']:.3f}")
    for name in names:
        print(f"mm_{name}_monotonic_seeds = {sum(r[name]['monotonic'] for r in rows)}")
        ratios = [r[name]["ratio"] for r in rows]
        if all(q is not None for q in ratios):
            print(f"mm_{name}_step_ratio = {max(ratios):.3f}")
        print(f"mm_{name}_worst_step_lsb = {min(r[name]['worst_step_lsb'] for r in rows):.3f}")
        print(f"mm_{name}_dnl_max = {max(r[name]['dnl_max'] for r in rows):.3f}")
    if len({round(r['probe_mv'], 6) for r in rows}) != len(rows):
        raise BenchError("two seeds drew the same offset for the probe device")


def main():
    parser = argparse.ArgumentParser(prog="benches/act.py")
    parser.add_argument("--part", choices=("nominal", "mismatch", "all"), default="all")
    parser.add_argument("--dacs", choices=("both", "shift"), default="both",
                        help="shift: the shift DAC alone (its transient, its DC staircase)")
    parser.add_argument("--codes", choices=("sampled", "all"), default="sampled",
                        help="the shift DAC's codes: SHIFT_CODES, or every code in two transients "
                             "(0 to 64 and 63 to 127) run at once")
    parser.add_argument("--seg-cycles", type=int, default=SEG_CYCLES,
                        help="periods a code holds in the transients")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--sdac-cell", default=None,
                        help="a file holding the shift DAC's subcircuit in place of cells/kniq_sdac.sp "
                             "(an earlier version, for a before-and-after run)")
    args = parser.parse_args()
    if args.seeds < 5:
        fail(BENCH, "at least 5 seeds")
    try:
        s = Setup(args.sdac_cell)
        print(f"sdac_cell_from_file = {int(bool(args.sdac_cell))}")
        print(f"corner = {s.name}")
        print(f"ddac_devices = {device_count('kniq_ddac')}")
        print(f"sdac_devices = {device_count('kniq_sdac')}")
        if args.part in ("mismatch", "all"):
            s.mismatch_netlist()
        # one pool of JOBS ngspice processes for every deck of the run, the longest first
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            sweeps = {}
            if args.part != "mismatch":
                if args.codes == "all":
                    sweeps["sdac_lo"] = pool.submit(sweep, s, "sdac", range(0, SHIFT_MID + 1), "_lo",
                                                    args.seg_cycles)
                    sweeps["sdac_hi"] = pool.submit(sweep, s, "sdac", range(SHIFT_MID - 1, 2 ** SHIFT_BITS),
                                                    "_hi", args.seg_cycles)
                else:
                    sweeps["sdac"] = pool.submit(sweep, s, "sdac", None, "", args.seg_cycles)
                if args.dacs == "both":
                    sweeps["ddac"] = pool.submit(sweep, s, "ddac", None, "", args.seg_cycles)
            seeds = ([pool.submit(dc_seed, s, n, args.dacs == "both") for n in range(1, args.seeds + 1)]
                     if args.part in ("mismatch", "all") else [])
            res = {w: j.result() for w, j in sweeps.items()}
            rows = [j.result() for j in seeds]
        if "sdac_lo" in res:
            res["sdac"], diff = merge_overlap(res.pop("sdac_lo"), res.pop("sdac_hi"),
                                              (SHIFT_MID - 1, SHIFT_MID), CHUNK_TOL)
            print(f"sdac_chunk_diff_ps = {diff * 1e12:.4f}")
        if sweeps:
            print(f"seg_cycles = {args.seg_cycles}")
            nominal(s, res)
        if seeds:
            mismatch(s, args.seeds, rows)
    except (BenchError, MeasureError) as error:
        fail(BENCH, str(error))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
