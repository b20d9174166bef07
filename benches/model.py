#!/usr/bin/env python3
"""Benches model and loop: the block runs that the phase-domain model needs, at the corner, then
the model; with --loop, the whole transistor loop and the model's prediction of its phase step.

Run by the sign-off command as a command bench (one run a corner), or by `make sim BENCH=model`
(`BENCH=loop` for --loop; scripts/deck.tcl gives it the same variables). It writes each block deck
into $SIGNOFF_DIR from $SIGNOFF_HEADER (models, temperature, corner parameters) and
$SIGNOFF_NETLIST (the leaf blocks and the kit cells), runs ngspice on it (up to $KNIQ_JOBS runs at
once, default 3, through model/kniq/pool.py: runs that do not read each other's results side by
side, each deck with its own file names; the figures printed in a fixed order), and measures what
the deck writes with model/kniq/params.py. No result of another bench is read:
every figure comes from these runs.

Block runs (transistors):
  pump     kniq_cp on kniq_bias, codes 0, 8 and 15, each once sourcing (UP) and once sinking (DN),
           one .dc sweep of VCTRL: VMID, the pump's window (up and down within 10 %, the
           narrowest of the three codes), I_step (the least-squares slope of Icp over the codes,
           at VMID), Icp of each code at any VCTRL (linear in the code between measured codes)
  line     kniq_line with kniq_bias from a held VCTRL, the link clock through 50 ohm with 15 ps
           edges; each loop tap (REF, REF_N, FB, FB_N) loaded by a kit inverter alike, each phase
           tap (BI0..BI270) by kniq_buf and 8 fF; one line a point, several in a deck. Delay REF ->
           FB_N (T0 to T4 through equal taps), rising and falling edges averaged, each input edge
           paired with the first output edge after it:
             a. at VMID, each band that the logic's band search tries (its mirror,
                model/kniq/logic.py), first at 4 then at 2 GHz; on the rate's clock where the line
                is faster than 0.8 of its period, else on a 2 or 1 GHz clock; second input cycle
             b. the band it picks, at the lock voltage +-10 mV (third cycle of the rate's clock;
                pairs moved until their centre lies within 5 mV of the lock voltage): Kdl
             c. each picked band 0.1 V below VMID (2 GHz clock): the model's table there
  lcap     kniq_lcap: charge over a 10 mV step centred on each lock voltage, and on a grid
  pfd      one kniq_pfd driving a kniq_cp (its load) at 4 GHz, REF and FB through kit inverters,
           FB's offset changing cycle by cycle (-10, -5, 0, +5, +10 ps): UP minus DN width, its
           slope (Kpfd) and intercept (offset); CLR high at the operating point, low from 20 ps
  bias     kniq_bias with the line as its load: VBN and VBP after a 10 mV VCTRL step, the time to
           half their change (the bias path's delay)
  line_step (bench loop only) two lines, each on its own kniq_bias, on one 4 GHz link clock: one
           VCTRL held at the transistors' lock, the other stepped 10 mV down; each comparison's
           FB - REF (REF with FB, REF_N with FB_N) on the stepped line less the held one's, over
           its settled value: the line's flight share, the share of a change of VCTRL that a
           comparison sees against its FB edge's launch (model/kniq/stepmodel.py, FlightShare)

Model (model/kniq/dll.py, plant.py; the figure definitions):
  bw_2ghz_mhz, bw_4ghz_mhz   closed-loop -3 dB from a line-delay disturbance to the line delay,
                             in the band the band search picks, with the pump-current table's code
                             (rtl/kniq_icp_table.svh), both edges locking
  cold_start_us              model time from reset release to done at 2 GHz, the logic's
                             mirror (model/kniq/logic.py, KniqCtrl with the per-phase trim) around
                             the model's plant a phase (model/kniq/phaseplant.py) with this run's
                             line, pump, capacitor, PFD and bias figures and the committed figures
                             of this corner otherwise (tests/cases/params_<corner>.json: its DACs,
                             slices, buffers' duty and taps' skew); the nominal plant
  cold_start_p90_us, cold_start_max_us   the same over COLD_START_SEEDS fixed-seed random plants
                             (phases and slice offsets drawn as scripts/trim_time.py draws them,
                             model/kniq/coldstart.py): the nearest-rank 90th percentile and the
                             slowest; -1 where that plant (any plant, for the slowest) did not reach
                             done; cold_start_done_seeds counts those that did
  rj_rms_ps                  the random-jitter estimate of model/kniq/noise.py at the 4 GHz lock
                             point (an estimate: .noise sources weighted by charge-kick
                             sensitivities, shaped by the loop; the line and the phase path as
                             kniq_ana has them, the trim DACs at their middle codes); not printed
                             while the module is absent
  rj_src_<source>_ps         each source's part of the worst phase (rms, the same estimate)
  rj_slow_sensitivity_<phase>_ps_per_ua   each phase's rising edge per microampere of a slow
                             current into its buffer input (the estimate's ISF summed over the cycle)
Each figure that cannot be made (a failed run, a waveform that cannot be measured) fails the
bench: it exits non-zero. Also printed, to read the run by: the block figures and the loops'
gains and time constants; $SIGNOFF_DIR/params.json holds the block parameters (scripts/params.py
run FILE copies it to tests/cases/).

With --loop (bench loop): the same pump run, the band search at 4 GHz on the measured line, and
the band rule (loop_band, choose_loop_band): of the searched band and its two neighbours, the one
whose delay at VMID (where PRESET leaves VCTRL) lies farthest from half a period, with its 4 GHz
lock voltage 25 % of the pump's window or more inside it (20 ps or more is the aim: printed as
loop_band_start_ok). Then benches/loop.py's run_loop in that band (the whole IP as transistors
with its logic, kniq_ctrl, in d_cosim: the sequencer's EN and PRESET, the band, the pump code of
the logic's table; PRESET released, lock, a 40 ps input phase step), its lock and logic figures,
at the logic's pump code; then the block runs at the VCTRL where the transistors locked (the
line's gain there, the capacitor, the PFD, the bias path), and model_error_pct: the plant with
this run's block parameters, at rest at the transistors' lock (model/kniq/stepmodel.py), each
comparison's charge from the PFD run's charge curve (offsets -10 to +10 ps and -30 to -50 ps, the
step's size), each change of VCTRL reaching the comparisons by the line's flight share (the
line_step run), the same step at the same cycle; the largest |model - transistors| from the cycle
after the step to five model time constants (the model's, from the same shares), over the
transistors' largest deviation from the static error there. Printed beside it: model_lag_error_pct
and model_lag_kick_ps, the same with the bias path's dead time and lag in place of the flight
share; model_linear_error_pct and model_linear_kick_ps, with the lag and the line Icp (Kpfd e +
off) as each comparison's charge.
"""

import json
import math
import os
import pathlib
import re
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from kniq.dll import BlockParams, ModelError, N_BANDS, SampledDLL  # noqa: E402
from kniq.measure import MeasureError, read_wrdata  # noqa: E402
from kniq import params as blocks  # noqa: E402
from kniq.pool import JOBS_VARIABLE, Pool, PoolError  # noqa: E402

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters|"
                        r"could not be simulated", re.M)
RATES_HZ = (2e9, 4e9)
T_EDGE = 15e-12
R_SRC = 50
C_PHASE = 8e-15
DV_GAIN = 10e-3          # the local gain from VCTRL +- 10 mV (the figure's definition)
DV_CAP = 10e-3           # the loop capacitor's step
CAP_GRID_V = (0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
PFD_OFFSETS_S = (-10e-12, -5e-12, 0.0, 5e-12, 10e-12)
CURVE_POINTS = 7
PS = 1e-12


class BenchError(RuntimeError):
    pass


# Bench loop's band rule (loop_band): the band search's band at 4 GHz or a neighbour, whichever
# starts START_MIN_S or more from lock (the line's delay at VMID, where PRESET leaves VCTRL, minus
# half a period) with its lock voltage WINDOW_MARGIN of the pump's window or more from either end
# (near the ends the line's gain falls and the pump's mismatch grows: design note "Closed loop: the
# lock creeps near the top of the pump's window"). With 15 % the rule took band 2 at ss (bare-line
# lock 0.396 V, 22 % from the top): the whole IP locked at 0.41 V and crept to 0.43 V, the model's
# time constant 34 cycles.
START_MIN_S = 20e-12
WINDOW_MARGIN = 0.25


def choose_loop_band(candidates, vwin, start_min_s=START_MIN_S, margin=WINDOW_MARGIN):
    """The band of bench loop's run from the measured candidates.

    candidates: {band: (start_s, v_lock or None)}, start_s the line's delay at VMID minus half a
    period (s), v_lock its 4 GHz lock voltage (V; None where it has none); vwin: the pump's window
    (lo, hi) in V. A candidate is inside when its lock lies margin x the window's width or more
    from either end. The inside candidate that starts farthest off (of equals, the lower band).
    Returns (band, meets), meets 1 when it starts start_min_s or more off. Raises BenchError when
    no candidate is inside."""
    lo, hi = float(vwin[0]), float(vwin[1])
    if not hi > lo:
        raise BenchError(f"the pump's window {lo} to {hi} V is empty")
    inside = [b for b, (start_s, v) in candidates.items()
              if v is not None and np.isfinite(start_s) and min(v - lo, hi - v) >= margin * (hi - lo)]
    if not inside:
        raise BenchError(f"no band of {sorted(candidates)} locks 4 GHz {margin:.0%} of the window or more "
                         f"inside it ({lo:.3f} to {hi:.3f} V)")
    band = max(inside, key=lambda b: (abs(candidates[b][0]), -b))
    return band, int(abs(candidates[band][0]) >= start_min_s)


class StepTooShort(Exception):
    """The transistor run holds fewer than five model time constants after the step: no
    comparison can be made from it."""


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff or make sim")
    return value


class Runner:
    """Writes decks into the run folder and runs ngspice on them in a bounded pool
    (model/kniq/pool.py: at most $KNIQ_JOBS at once, default 3); every deck has its own file
    names, so that runs side by side never share a file."""

    def __init__(self, pool):
        self.skip_pump = False
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = pathlib.Path(environment("SIGNOFF_DIR"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.pool = pool

    def run(self, name, title, body, priority=0):
        """Run one deck (once a slot of the pool is free, the lower priority first); returns the
        path of its wrdata file name_wave.txt."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {title} at {self.corner} (written by benches/model.py)\n"
                        f".include {self.header}\n.include {self.netlist}\n"
                        f".include {ROOT / 'cells' / 'kniq_line.sp'}\n{body}\n.end\n")
        done = self.pool.run(["ngspice", "-b", deck.name], cwd=self.folder, priority=priority)
        print(f"model bench: {name}: {done.cpu_s:.1f} s of CPU, {done.wall_s:.1f} s", file=sys.stderr)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = ERROR_LINE.search(log)
        if done.returncode != 0 or bad:
            raise BenchError(f"ngspice failed on {name}.sp (exit {done.returncode}): "
                             f"{bad[0] if bad else 'see the log'}; log in {name}.log")
        wave = self.folder / f"{name}_wave.txt"
        if not wave.exists():
            raise BenchError(f"{name}.sp wrote no {wave.name}")
        return wave

    @property
    def cpu_s(self):
        return self.pool.cpu_s

    @property
    def runs(self):
        return self.pool.runs


def bits(prefix, value, count=4):
    """Kit tie cells' outputs for a code: the net names of its bits, LSB first."""
    return [f"{prefix}_hi" if (value >> k) & 1 else f"{prefix}_lo" for k in range(count)]


# ---- pump: VMID, window, I_step, Icp per code against VCTRL
PUMP_CODES = (0, 8, 15)


def pump_deck(vdd):
    lines = [".param vsweep0=0.3", "* ---- sources", "vdd vdd 0 {vdd}", "vsw vctrl 0 {vsweep0}",
             "xten 0 vdd en TIEHIx1_ASAP7_75t_R", "xthi 0 vdd k_hi TIEHIx1_ASAP7_75t_R",
             "xtlo 0 vdd k_lo TIELOx1_ASAP7_75t_R",
             "xbias vctrl en vbn vbp vbncp vbpcp vmid vdd 0 kniq_bias"]
    dut = ["* ---- devices under test: one pump sourcing, one sinking, for each code"]
    for code in PUMP_CODES:
        b = bits("k", code)
        for side, (up, upb, dn, dnb) in (("u", ("k_hi", "k_lo", "k_lo", "k_hi")),
                                          ("d", ("k_lo", "k_hi", "k_hi", "k_lo"))):
            lines.append(f"vam_{side}{code} vctrl vp_{side}{code} 0")
            dut.append(f"xdut_{side}{code} {up} {upb} {dn} {dnb} {' '.join(b)} k_lo vp_{side}{code} "
                       f"vmid vbncp vbpcp vdd 0 kniq_cp")
    vecs = ["v(vmid)"] + [f"i(vam_u{c}) i(vam_d{c})" for c in PUMP_CODES]
    return "\n".join(lines + dut + [
        "* ---- measures: the sweep's currents into each pump (0 V ammeters)",
        ".control", f"dc vsw 0 {vdd:.4f} 0.005", f"wrdata pump_wave.txt {' '.join(vecs)}", ".endc"])


def measure_pump(run):
    v, cols = read_wrdata(run.run("pump", "bench model: pump sweep", pump_deck(run.vdd)), 1 + 2 * len(PUMP_CODES))
    vmid = float(np.median(cols[0]))
    # ammeter currents flow from the swept node into the pump: sourcing pumps give negative values
    icp, mismatch = {}, {}
    windows = []
    for k, code in enumerate(PUMP_CODES):
        up = -cols[1 + 2 * k]
        dn = cols[2 + 2 * k]
        windows.append(blocks.pump_window(v, up, dn, vmid))
        icp[code] = (up + dn) / 2
        mismatch[code] = (up - dn) / np.maximum((up + dn) / 2, 1e-12)
    lo = max(w[0] for w in windows)
    hi = min(w[1] for w in windows)
    at_vmid = [float(np.interp(vmid, v, icp[c])) for c in PUMP_CODES]
    slope = float(np.polyfit([1 + c for c in PUMP_CODES], at_vmid, 1)[0])
    return {"vmid": vmid, "vwin": (lo, hi), "i_step": slope, "v": v, "icp": icp, "mismatch": mismatch}


def mismatch_table(pump, code, span=0.06):
    """(Iup - Idn) / Icp of a code against VCTRL over the window (widened by span), each sweep
    point, linear in (1 + code) between the measured codes: BlockParams.pump_mismatch."""
    v = pump["v"]
    lo, hi = pump["vwin"][0] - span, pump["vwin"][1] + span
    xs = [1 + c for c in PUMP_CODES]
    out = []
    for i in range(v.size):
        if lo <= v[i] <= hi:
            ms = [float(pump["mismatch"][c][i]) for c in PUMP_CODES]
            out.append([float(v[i]), float(np.interp(1 + code, xs, ms))])
    return out


def icp_at(pump, code, vctrl):
    """Icp (A) of a code at VCTRL, linear in (1 + code) between the measured codes."""
    xs = [1 + c for c in PUMP_CODES]
    ys = [float(np.interp(vctrl, pump["v"], pump["icp"][c])) for c in PUMP_CODES]
    return float(np.interp(1 + code, xs, ys))


# ---- line: delays of (band, VCTRL) points, several lines in one deck
def line_ports():
    """kniq_line's ports, from its file (a parent block, which the netlist does not hold)."""
    text = (ROOT / "cells" / "kniq_line.sp").read_text()
    match = re.search(r"(?im)^\.subckt\s+kniq_line\s+(.*)$", text)
    if not match:
        raise BenchError("cells/kniq_line.sp has no .subckt kniq_line")
    return [p.upper() for p in match[1].split()]


def line_instance(i, band, ports):
    """The line instance of point i, its loads, and the two nodes whose delay is the line's:
    T0P -> T4P on the cell outputs (each loaded by a phase buffer with 8 fF), or REF -> FB_N on
    the loop-side taps where the line has its own tap stages (REF, FB, REF_N, FB_N each loaded
    by a kit inverter alike, as the PFDs' inputs; BI0..BI270 by the phase buffers)."""
    nets = {"INP": f"ckp{i}", "INN": f"ckn{i}", "VBN": f"vbn{i}", "VBP": f"vbp{i}", "VDD": "vdd", "VSS": "0"}
    for k, b in enumerate(bits("k", band)):
        nets[f"B{k}"] = b
    loads = []
    if "CKD" in ports:
        # the divider's clock output (the receiver's through a kit inverter): a kit inverter's input
        nets["CKD"] = f"ckd{i}"
        loads.append(f"xld_ckd{i} 0 vdd ckd{i} ld_ckd{i} INVx1_ASAP7_75t_R")
    if "REF" in ports:
        for port in ("REF", "REF_N", "FB", "FB_N"):
            nets[port] = f"{port.lower()}{i}"
            loads.append(f"xld_{port.lower()}{i} 0 vdd {port.lower()}{i} ld_{port.lower()}{i} INVx1_ASAP7_75t_R")
        taps, probe = ("BI0", "BI90", "BI180", "BI270"), (f"ref{i}", f"fb_n{i}")
    else:
        taps, probe = ("T0P", "T0N", "T2P", "T2N", "T4P", "T4N"), (f"t0p{i}", f"t4p{i}")
    for port in taps:
        nets[port] = f"{port.lower()}{i}"
        loads += [f"xbuf_{port.lower()}{i} {port.lower()}{i} ph_{port.lower()}{i} vdd 0 kniq_buf",
                  f"cl_{port.lower()}{i} ph_{port.lower()}{i} 0 {{c_load}}"]
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BenchError(f"kniq_line has ports this bench does not know: {missing}")
    return f"xdut{i} {' '.join(nets[p] for p in ports)} kniq_line", loads, probe


def line_deck(points, f_hz, t_stop, wave):
    ports = line_ports()
    out = ["* ---- parameters",
           f".param per={1.0 / f_hz:.6e} t_edge={T_EDGE:.3e} r_src={R_SRC} c_load={C_PHASE:.3e} t_lead=50p",
           "* ---- sources: supply, the link clock (pulses through 50 ohm to each line), tie cells",
           "vdd vdd 0 {vdd}",
           "vsrcp srcp 0 pulse(0 {vdd} {t_lead} {t_edge} {t_edge} {per/2-t_edge} {per})",
           "vsrcn srcn 0 pulse({vdd} 0 {t_lead} {t_edge} {t_edge} {per/2-t_edge} {per})",
           "xten 0 vdd en TIEHIx1_ASAP7_75t_R", "xthi 0 vdd k_hi TIEHIx1_ASAP7_75t_R",
           "xtlo 0 vdd k_lo TIELOx1_ASAP7_75t_R"]
    dut, loads, vecs = ["* ---- devices under test: one line a point, each on its own bias"], ["* ---- loads"], []
    for i, (band, vc) in enumerate(points):
        out += [f"vc{i} vc{i} 0 {vc:.6f}", f"rp{i} srcp ckp{i} {{r_src}}", f"rn{i} srcn ckn{i} {{r_src}}"]
        inst, ld, probe = line_instance(i, band, ports)
        dut += [f"xbias{i} vc{i} en vbn{i} vbp{i} vbncp{i} vbpcp{i} vmid{i} vdd 0 kniq_bias", inst]
        loads += ld
        vecs += [f"v({probe[0]})", f"v({probe[1]})"]
    return "\n".join(out + dut + loads + [
        "* ---- measures: the line's input and output tap of each line, edges in benches/model.py",
        ".option method=trap gminsteps=0",
        f".tran 1p {t_stop:.6e}",
        ".control", "run", f"wrdata {wave} {' '.join(vecs)}", ".endc"])


def line_delays(run, points, tag, f_hz, d_max_s, use_edge=1, priority=0):
    """Delays (s) of the (band, VCTRL) points, the link clock at f_hz. The line starts at rest with
    its input low; input cycle number use_edge (0 = the first) is measured, so the run lasts until
    its edges are out of a line of delay up to d_max_s. At 4 GHz (tt, band 3, before the tap
    stages) the second cycle (use_edge 1) was 0.4 ps, the third (2) 0.2 ps and the fourth (3) 0.1 ps
    short of the steady state."""
    t_stop = 50e-12 + (use_edge + 0.5) / f_hz + d_max_s + 60e-12
    wave = f"line_{tag}_wave.txt"
    t, cols = read_wrdata(run.run(f"line_{tag}", f"bench model: line delays ({tag})",
                                  line_deck(points, f_hz, t_stop, wave), priority), 2 * len(points))
    return [blocks.line_delay(t, cols[2 * i], cols[2 * i + 1], run.vdd, use_edge=use_edge) for i in range(len(points))]


# ---- loop capacitor: charge over a 10 mV step at each centre
def cap_deck(centres):
    out = ["* ---- parameters", f".param dv={DV_CAP:.4e} t0=100p t_ramp=20p",
           "* ---- sources: a small voltage step centred on each VCTRL, a 0 V ammeter to each capacitor",
           "vdd vdd 0 {vdd}"]
    dut, vecs = ["* ---- devices under test"], []
    for i, vc in enumerate(centres):
        out += [f"vcs{i} vcap{i} 0 pwl(0 {{{vc:.6f}-dv/2}} {{t0}} {{{vc:.6f}-dv/2}} {{t0+t_ramp}} {{{vc:.6f}+dv/2}})",
                f"vam{i} vcap{i} ncap{i} 0"]
        dut.append(f"xdut{i} ncap{i} vdd 0 kniq_lcap")
        vecs.append(f"i(vam{i})")
    return "\n".join(out + dut + ["* ---- measures: the currents, integrated in benches/model.py",
                                  ".option method=trap", ".tran 0.5p 600p",
                                  ".control", "run", f"wrdata lcap_wave.txt {' '.join(vecs)}", ".endc"])


def measure_caps(run, centres):
    t, cols = read_wrdata(run.run("lcap", "bench model: loop capacitor", cap_deck(centres)), len(centres))
    return [blocks.capacitance(t, c, DV_CAP, 50e-12, 590e-12) for c in cols]


# ---- bias path: VBN and VBP after a VCTRL step, the line as their load
def bias_deck(band, vctrl, dv=10e-3):
    ports = line_ports()
    inst, loads, _ = line_instance(0, band, ports)
    return "\n".join([
        "* ---- parameters", f".param v0={vctrl:.6f} dv={dv:.4e} t0=200p t_ramp=20p r_src={R_SRC} c_load={C_PHASE:.3e}",
        "* ---- sources: VCTRL steps by dv at t0; the link clock held (input low) through 50 ohm",
        "vdd vdd 0 {vdd}", "vc0 vc0 0 pwl(0 {v0-dv/2} {t0} {v0-dv/2} {t0+t_ramp} {v0+dv/2})",
        "vsrcp srcp 0 0", "vsrcn srcn 0 {vdd}", "rp0 srcp ckp0 {r_src}", "rn0 srcn ckn0 {r_src}",
        "xten 0 vdd en TIEHIx1_ASAP7_75t_R", "xthi 0 vdd k_hi TIEHIx1_ASAP7_75t_R",
        "xtlo 0 vdd k_lo TIELOx1_ASAP7_75t_R",
        "* ---- device under test: the bias; the line is its load",
        "xdut_bias vc0 en vbn0 vbp0 vbncp0 vbpcp0 vmid0 vdd 0 kniq_bias", inst,
        "* ---- loads"] + loads + [
        "* ---- measures: VBN and VBP, their delay in benches/model.py",
        ".option method=trap gminsteps=0", ".tran 0.5p 3n",
        ".control", "run", "wrdata bias_wave.txt v(vbn0) v(vbp0)", ".endc"])


def measure_bias_path(run, band, vctrl):
    """The bias path's dead time and time constant (s, s): VBN's and VBP's changes after a 10 mV
    VCTRL ramp, each normalised, their mean read as a first-order lag from the ramp's middle
    (model/kniq/params.py, step_lag: its half and nine-tenths points)."""
    t, (vbn, vbp) = read_wrdata(run.run("bias", "bench model: bias path", bias_deck(band, vctrl)), 2)
    t_mid = 200e-12 + 10e-12
    return blocks.step_lag(t, (vbn, vbp), t_mid, 190e-12, ("VBN", "VBP"))


# ---- the line's flight share: each edge's delay after a VCTRL step, against a held twin
# A VCTRL step of LINE_STEP_DV_V (down, as the 40 ps input step's pulse moves it) at LINE_STEP_T_S,
# the link clock at 4 GHz running through both lines from the start (the lines' own start settles
# to some 0.1 ps by 1.5 ns at tt); the run goes on until the change has settled (some ten of the
# bias path's time constants).
LINE_STEP_DV_V = -10e-3
LINE_STEP_T_S = 2.0e-9
LINE_STEP_RAMP_S = 5e-12
LINE_STEP_STOP_S = 4.6e-9


def line_step_deck(band, vctrl, f_hz, dv=LINE_STEP_DV_V, t_v=LINE_STEP_T_S, t_stop=LINE_STEP_STOP_S):
    """Two lines, each on its own kniq_bias, on one link clock: line 0 at a held VCTRL, line 1's
    VCTRL stepped by dv at t_v (a LINE_STEP_RAMP_S ramp). Each line's loop taps REF, REF_N, FB and
    FB_N are written: an edge launched at REF (REF_N) arrives at FB_N (FB) one line delay later."""
    ports = line_ports()
    out = ["* ---- parameters",
           f".param per={1.0 / f_hz:.6e} t_edge={T_EDGE:.3e} r_src={R_SRC} c_load={C_PHASE:.3e} t_lead=50p",
           f".param v0={vctrl:.6f} dv={dv:.4e} t_v={t_v:.4e} t_ramp={LINE_STEP_RAMP_S:.3e}",
           "* ---- sources: supply, the link clock (pulses through 50 ohm to each line), VCTRL held and",
           "* ---- stepped, tie cells",
           "vdd vdd 0 {vdd}",
           "vsrcp srcp 0 pulse(0 {vdd} {t_lead} {t_edge} {t_edge} {per/2-t_edge} {per})",
           "vsrcn srcn 0 pulse({vdd} 0 {t_lead} {t_edge} {t_edge} {per/2-t_edge} {per})",
           "vc0 vc0 0 {v0}", "vc1 vc1 0 pwl(0 {v0} {t_v} {v0} {t_v+t_ramp} {v0+dv})",
           "xten 0 vdd en TIEHIx1_ASAP7_75t_R", "xthi 0 vdd k_hi TIEHIx1_ASAP7_75t_R",
           "xtlo 0 vdd k_lo TIELOx1_ASAP7_75t_R"]
    dut, loads, vecs = ["* ---- devices under test: the held line and the stepped line"], ["* ---- loads"], []
    for i in (0, 1):
        out += [f"rp{i} srcp ckp{i} {{r_src}}", f"rn{i} srcn ckn{i} {{r_src}}"]
        inst, ld, _ = line_instance(i, band, ports)
        dut += [f"xbias{i} vc{i} en vbn{i} vbp{i} vbncp{i} vbpcp{i} vmid{i} vdd 0 kniq_bias", inst]
        loads += ld
        vecs += [f"v(ref{i})", f"v(fb{i})", f"v(ref_n{i})", f"v(fb_n{i})"]
    if "REF" not in ports:
        raise BenchError("kniq_line has no loop taps (REF, FB): the flight-share run needs them")
    return "\n".join(out + dut + loads + [
        "* ---- measures: the loop taps of both lines, edges in benches/model.py",
        ".option method=trap gminsteps=0", f".tran 1p {t_stop:.6e} 0 1p",
        ".control", "run", f"wrdata line_step_wave.txt {' '.join(vecs)}", ".endc"])


def measure_line_step(run, band, vctrl, f_hz=4e9):
    """The line's flight share (model/kniq/stepmodel.py, FlightShare) from line_step_deck: for
    each edge launched at REF or REF_N (rising), the stepped line's delay less the held line's,
    over that difference once settled, against the launch time less the middle of the VCTRL ramp.
    Returns (FlightShare, settled change of the delay in s)."""
    from kniq.stepmodel import flight_share_table
    t, cols = read_wrdata(run.run("line_step", "bench loop: the line's flight share after a VCTRL step",
                                  line_step_deck(band, vctrl, f_hz)), 8)
    return flight_share_table(t, cols, run.vdd, LINE_STEP_T_S + LINE_STEP_RAMP_S / 2, 1.0 / f_hz)


# ---- PFD: UP minus DN width against the phase offset, the pump as its load
def pfd_ports(netlist_text):
    match = re.search(r"(?im)^\.subckt\s+kniq_pfd\s+(.*)$", netlist_text)
    if not match:
        raise BenchError("the netlist has no kniq_pfd")
    return match[1].split()


PFD_WARMUP = 2            # cycles at zero offset before the pattern


def fb_pwl(per, t_del, offsets, vdd_expr="{vdd}"):
    """A PWL clock: cycle k rises at t_del + k per + offsets[k] with 15 ps edges, high half a period."""
    pts = ["0 0"]
    for k, off in enumerate(offsets):
        t_r = t_del + k * per + off
        t_f = t_r + per / 2
        pts += [f"{t_r:.6e} 0", f"{t_r + T_EDGE:.6e} {vdd_expr}", f"{t_f:.6e} {vdd_expr}", f"{t_f + T_EDGE:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def pfd_deck(ports, f_hz, vctrl, code, offsets, dv_charge=None):
    """One PFD with its pump as the load; FB's offset from REF changes cycle by cycle:
    PFD_WARMUP cycles at zero, then `offsets` (each cycle's pulses are measured on their own).
    VCTRL is a source, whose current is the pump's charge. With dv_charge (V), a second PFD and
    pump, driven alike from their own kit inverters, on a VCTRL dv_charge higher (the charge's
    dependence on VCTRL)."""
    per = 1.0 / f_hz
    t_del = 100e-12
    pattern = [0.0] * PFD_WARMUP + list(offsets)
    out = ["* ---- parameters",
           f".param per={per:.6e} t_edge={T_EDGE:.3e} t_del={t_del:.4e} vctrl_0={vctrl:.6f}",
           "* ---- sources: REF a pulse, FB a PWL late by a different offset each cycle, each through",
           "* ---- two kit inverters; VCTRL held; tie cells",
           "vdd vdd 0 {vdd}", "vctl vctrl 0 {vctrl_0}",
           "vref_src ref_src 0 pulse(0 {vdd} {t_del} {t_edge} {t_edge} {per/2-t_edge} {per})",
           f"vfb_src fb_src 0 {fb_pwl(per, t_del, pattern)}",
           "xr1 0 vdd ref_src ref_b INVx2_ASAP7_75t_R", "xr2 0 vdd ref_b ref INVx2_ASAP7_75t_R",
           "xf1 0 vdd fb_src fb_b INVx2_ASAP7_75t_R", "xf2 0 vdd fb_b fb INVx2_ASAP7_75t_R",
           "xten 0 vdd en TIEHIx1_ASAP7_75t_R", "xthi 0 vdd k_hi TIEHIx1_ASAP7_75t_R",
           "xtlo 0 vdd k_lo TIELOx1_ASAP7_75t_R",
           "xbias vctrl en vbn vbp vbncp vbpcp vmid vdd 0 kniq_bias"]
    named = {"REF": "ref", "FB": "fb", "UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb",
             "EARLY": "early", "VDD": "vdd", "VSS": "0", "CLR": "clr"}
    unknown = [p for p in ports if p.upper() not in named]
    if unknown:
        raise BenchError(f"kniq_pfd has ports this bench does not know: {unknown}")
    nets = [named[port.upper()] for port in ports]
    if "CLR" in (p.upper() for p in ports):
        # CLR high at the operating point (the PFD's defined state: with CLR low its reset loop has
        # more than one DC solution), low from 20 ps on, before REF's first edge; from a kit inverter
        out += ["vclr clr_b 0 pwl(0 0 20p 0 30p {vdd})", "xclr 0 vdd clr_b clr INVx1_ASAP7_75t_R"]
    t_stop = t_del + (len(pattern) + 0.6) * per
    dut = ["* ---- device under test", f"xdut {' '.join(nets)} kniq_pfd"]
    loads = ["* ---- loads: the pump (the design code), a kit flip-flop on EARLY clocked by a copy of REF",
             f"xcp up upb dn dnb {' '.join(bits('k', code))} k_lo vctrl vmid vbncp vbpcp vdd 0 kniq_cp",
             "xl1 0 vdd ref_src refl_b INVx2_ASAP7_75t_R", "xl2 0 vdd refl_b refl INVx2_ASAP7_75t_R",
             "xff 0 vdd refl early early_qn DFFHQNx1_ASAP7_75t_R"]
    vecs = "v(up) v(dn) v(ref) i(vctl)"
    if dv_charge is not None:
        out += [f"vctl2 vctrl2 0 {{vctrl_0+{dv_charge:.6e}}}",
                "xr1b 0 vdd ref_src ref_b2 INVx2_ASAP7_75t_R", "xr2b 0 vdd ref_b2 ref2 INVx2_ASAP7_75t_R",
                "xf1b 0 vdd fb_src fb_b2 INVx2_ASAP7_75t_R", "xf2b 0 vdd fb_b2 fb2 INVx2_ASAP7_75t_R"]
        nets2 = [{"ref": "ref2", "fb": "fb2", "up": "up2", "upb": "upb2", "dn": "dn2", "dnb": "dnb2",
                  "early": "early2"}.get(n, n) for n in nets]
        dut.append(f"xdut2 {' '.join(nets2)} kniq_pfd")
        loads += [f"xcp2 up2 upb2 dn2 dnb2 {' '.join(bits('k', code))} k_lo vctrl2 vmid vbncp vbpcp vdd 0 kniq_cp",
                  "xff2 0 vdd refl early2 early_qn2 DFFHQNx1_ASAP7_75t_R"]
        vecs += " i(vctl2)"
    return "\n".join(out + dut + loads + [
        "* ---- measures: UP, DN, REF and the charge into each VCTRL; widths in benches/model.py",
        ".options rshunt=1e10", ".option method=trap", f".tran 1p {t_stop:.6e}",
        ".control", "run", f"wrdata pfd_wave.txt {vecs}", ".endc"]), per


DV_CHARGE = 10e-3         # the second PFD and pump's VCTRL above the first's
# Bench loop's PFD run goes on after PFD_OFFSETS_S with offsets of the input step's size (FB early
# by the 40 ps step and the static error about it): the charge curve q(e) of the model's step
# (model/kniq/stepmodel.py), which the 40 ps pulse's charge per picosecond leaves below the small
# offsets' (at tt_0.70V_25C 29.6 against 31.4 uA, scratch runs of commit be4d58d)
STEP_OFFSETS_S = (-30e-12, -40e-12, -50e-12)


def measure_pfd(run, f_hz, vctrl, code, charge=False):
    """(Kpfd, offset) from one PFD: per cycle of the pattern, UP width minus DN width. With
    charge, also (Kq, q0, dq0/dV, curve): the least-squares line of the charge one comparison puts
    on VCTRL (C, into the node) against the offsets of PFD_OFFSETS_S, its slope (C/s) and
    intercept (C), the intercept's change with VCTRL (C/V) from the second PFD and pump DV_CHARGE
    higher, and the first pump's charge at every offset of the run, PFD_OFFSETS_S and then
    STEP_OFFSETS_S: [(offset_s, charge_c), ...]."""
    ports = pfd_ports(pathlib.Path(run.netlist).read_text())
    offsets = PFD_OFFSETS_S + (STEP_OFFSETS_S if charge else ())
    body, per = pfd_deck(ports, f_hz, vctrl, code, offsets, DV_CHARGE if charge else None)
    t, cols = read_wrdata(run.run("pfd", "bench model: PFD gain and offset", body), 5 if charge else 4)
    up, dn, ref, i_ctl = cols[:4]
    ref_rise = blocks.edges_of(t, ref, run.vdd, "rise", "REF")
    if ref_rise.size < PFD_WARMUP + len(offsets):
        raise MeasureError(f"REF has {ref_rise.size} rising edges, fewer than the pattern's cycles")
    diffs, windows = [], []
    for k in range(len(offsets)):
        t0 = ref_rise[PFD_WARMUP + k] - per / 4       # each cycle's pulses start near REF's edge
        windows.append((t0, t0 + per))
        if k < len(PFD_OFFSETS_S):
            w_up = blocks.high_widths(t, up, run.vdd, t0, "UP")[0]
            w_dn = blocks.high_widths(t, dn, run.vdd, t0, "DN")[0]
            diffs.append(w_up - w_dn)
    kpfd, off = blocks.pfd_gain_offset(PFD_OFFSETS_S, diffs)
    if not charge:
        return kpfd, off
    small = len(PFD_OFFSETS_S)
    q_first = [blocks.charge(t, cols[3], t0, t1) for t0, t1 in windows]
    q_second = [blocks.charge(t, cols[4], t0, t1) for t0, t1 in windows[:small]]
    kq, q0 = blocks.charge_line(PFD_OFFSETS_S, q_first[:small])
    _, q0_hi = blocks.charge_line(PFD_OFFSETS_S, q_second)
    curve = [(float(e), float(q)) for e, q in zip(offsets, q_first)]
    return kpfd, off, kq, q0, (q0_hi - q0) / DV_CHARGE, curve


# ---- the band search and the lock point, on measured delays
class LineData:
    """Measured delays: at VMID for the bands the band search tries, and each lock band's curve."""

    def __init__(self, run, vmid):
        self.run, self.vmid = run, vmid
        self.at_vmid = {}          # (band, clock) -> delay
        self.clock_of = {}         # (band, rate) -> the clock its VMID delay was measured with
        self.curves = {}           # f_hz -> (band, [(v, delay)])
        self.ends = {}             # f_hz -> [(v, delay)] of its lock band near the window's ends
        self._cache_lock = threading.Lock()
        self._measure_lock = threading.Lock()

    def vmid_delay(self, band, f_hz):
        """D(band, VMID), measured with the rate's clock where the line's delay is below 0.8 of its
        period (judged from the bands measured before), else with a 2 GHz or a 1 GHz clock; a
        clock on which the edges are not found gives way to the next slower one. Each band and
        rate is measured once. A delay measured before comes back at once; new measurements are
        made one at a time, in the order they are asked for (each one's clock and length follow
        from those before it), while other runs may go on beside them."""
        with self._cache_lock:
            if (band, f_hz) in self.clock_of:
                return self.at_vmid[(band, self.clock_of[(band, f_hz)])]
        with self._measure_lock:
            return self._vmid_delay(band, f_hz)

    def _vmid_delay(self, band, f_hz):
        if (band, f_hz) in self.clock_of:
            return self.at_vmid[(band, self.clock_of[(band, f_hz)])]
        half = 0.5 / f_hz
        for (b, clock), d in self.at_vmid.items():
            # measured with another clock, and far (10 %) from half this rate's period: the
            # clock's 2 ps cannot change the band search's decision
            if b == band and abs(d - half) > 0.1 * half:
                with self._cache_lock:
                    self.clock_of[(band, f_hz)] = clock
                return d
        guess = self._guess(band)
        # the slowest clock needed: each edge must come out within a period (pairing by time)
        clocks = [c for c in (f_hz, 2e9, 1e9) if c <= f_hz]
        if guess is not None:
            clocks = [c for c in clocks if guess < 0.8 / c] or [1e9]
        d_max = 600e-12 if guess is None else 1.5 * guess + 150e-12
        for clock in clocks:
            if (band, clock) in self.at_vmid:
                break
            try:
                d = line_delays(self.run, [(band, self.vmid)], f"vmid_b{band}_{clock / 1e9:g}g", clock, d_max)[0]
                with self._cache_lock:
                    self.at_vmid[(band, clock)] = d
                break
            except MeasureError:
                # the clock did not pass, or the run ended before the edges were out: the next
                # slower clock, with twice the time
                if clock == clocks[-1]:
                    raise
                d_max *= 2
        with self._cache_lock:
            self.clock_of[(band, f_hz)] = clock
        return self.at_vmid[(band, clock)]

    def _guess(self, band):
        known = {}
        for (b, _), d in self.at_vmid.items():
            known.setdefault(b, d)
        if not known:
            return None
        bs = sorted(known)
        if len(bs) == 1:
            return known[bs[0]] * (6 + band) / (6 + bs[0])
        return float(np.interp(band, bs, [known[b] for b in bs], left=None, right=None)) if bs[0] <= band <= bs[-1] \
            else known[bs[-1]] + (band - bs[-1]) * (known[bs[-1]] - known[bs[0]]) / (bs[-1] - bs[0])


def band_search(line, f_hz):
    """The band that the logic's band search (model/kniq/logic.py's mirror of kniq_bandsearch)
    picks at f_hz, with EARLY from the measured delay at VMID as a live line gives it (a 50 %
    input, both PFDs alike) and FBACT changing every cycle. At 50 % a band that passes no clock
    (kniq.plant's rule: D above the pass ratio times T/2) is slower than the balance T/2, where a
    live line reads late too unless D exceeds a period (EARLY compares modulo a period), which
    the search's bracket does not reach where it holds: there this gives the search's band.
    Returns (band, fail, trials)."""
    from kniq.logic import BandSearch
    from kniq.plant import early_of_delay
    from kniq.rtlparams import load
    bs = BandSearch(load())
    trials = []

    def apply(n):
        for k, v in n.items():
            setattr(bs, k, v)
    apply(bs.next(start=1, hold=0, early=0))
    act = 0
    for _ in range(10000):
        early = 0
        act ^= 1
        if bs.state == bs.COUNT:
            early = early_of_delay(line.vmid_delay(bs.band, f_hz), 1.0 / f_hz)
            if not trials or trials[-1][0] != bs.band:
                trials.append((bs.band, early))
        apply(bs.next(start=0, hold=0, early=early, act=act))
        if bs.done:
            return bs.band, bs.fail, trials
    raise BenchError("the band search did not end")


def lock_point(line, band, f_hz, alpha=0.57, vt=-0.04, tolerance=5e-3, bounds=None, priority=0):
    """Lock voltage and local gain of `band` at f_hz: pairs of lines at VCTRL +- 10 mV about an
    estimate, moved until the pair's centre lies within 5 mV of the lock voltage between them.
    The first estimate takes the delay at VMID and a starved cell's gain D alpha / (V - Vt)
    (alpha from a lock point measured before, where there is one).
    bounds (lo, hi) in V, where given: a BenchError as soon as an estimate falls outside them.
    Returns (v_lock, kdl, points)."""
    half = 0.5 / f_hz
    d0 = line.vmid_delay(band, f_hz)
    v_est = line.vmid - (d0 - half) / (-alpha * d0 / (line.vmid - vt))
    points = [(line.vmid, d0)]
    for attempt in range(4):
        if bounds is not None and not bounds[0] <= v_est <= bounds[1]:
            raise BenchError(f"band {band}: the lock estimate {v_est:.3f} V lies outside {bounds[0]:.3f} to "
                             f"{bounds[1]:.3f} V")
        pair = [(band, v_est - DV_GAIN), (band, v_est + DV_GAIN)]
        d_lo, d_hi = line_delays(line.run, pair, f"lock_{f_hz / 1e9:g}g_b{band}_{attempt}", f_hz, 2 * half + 100e-12,
                                 use_edge=2, priority=priority)
        points += [(v_est - DV_GAIN, d_lo), (v_est + DV_GAIN, d_hi)]
        kdl = blocks.local_gain(v_est - DV_GAIN, d_lo, v_est + DV_GAIN, d_hi)
        if kdl >= 0:
            raise BenchError(f"band {band}: the line does not speed up with VCTRL near {v_est:.3f} V")
        v_lock = v_est - DV_GAIN + (half - d_lo) / kdl
        if abs(v_lock - v_est) <= tolerance:
            return v_lock, kdl, sorted(points)
        v_est = v_lock
    raise BenchError(f"band {band}: no lock voltage found at {f_hz / 1e9:g} GHz within four pairs")


def line_tables(line, n_bands=N_BANDS):
    """Each band's table [[V, D], ...] for BlockParams: the lock bands' measured points as they
    are; every other band D(b, VMID) (measured, or linear in b between measured bands) times the
    shape D(V) / D(VMID) of the lock band nearest to it. Stated in params.json."""
    known = {}
    for (b, clock), d in sorted(line.at_vmid.items(), key=lambda x: -x[0][1]):
        known[b] = d                                   # the 2 GHz clock's value where both exist
    for f_hz, (band, pts) in line.curves.items():
        pts += line.ends.get(f_hz, [])
        pts.sort()
    curves = {band: pts for band, pts in line.curves.values()}
    bs = sorted(known)
    shapes = {}
    for band, pts in curves.items():
        d_mid = float(np.interp(line.vmid, [p[0] for p in pts], [p[1] for p in pts]))
        shapes[band] = [(v, d / d_mid) for v, d in pts]
    tables = []
    for b in range(n_bands):
        if b in curves:
            pts = curves[b]
        else:
            if b in known:
                d_mid = known[b]
            elif len(bs) >= 2:
                if b < bs[0]:
                    lo, hi = bs[0], bs[1]
                elif b > bs[-1]:
                    lo, hi = bs[-2], bs[-1]
                else:
                    lo, hi = max(x for x in bs if x < b), min(x for x in bs if x > b)
                d_mid = known[lo] + (b - lo) * (known[hi] - known[lo]) / (hi - lo)
            else:
                raise BenchError("fewer than two bands measured at VMID")
            nearest = min(shapes, key=lambda s: abs(s - b))
            pts = [(v, r * d_mid) for v, r in shapes[nearest]]
        # widen the table: the end segments' slopes carried to the window's ends
        tables.append([[float(v), float(max(d, 1e-12))] for v, d in pts])
    return tables


def model_params(run, pump, line, caps, kpfd, pfd_off, note, bias=(0.0, 0.0), code=2):
    """BlockParams of this run: the measured line tables, pump, capacitor table and PFD."""
    return BlockParams(
        corner=run.corner, line_delay_s=line_tables(line), vwin_lo_v=pump["vwin"][0],
        vwin_hi_v=pump["vwin"][1], vmid_v=pump["vmid"], i_step_a=pump["i_step"],
        cap_f=[[v, c] for v, c in sorted(caps)], kpfd=kpfd, pfd_offset_s=pfd_off, pfd_count=2,
        bias_delay_s=bias[0], bias_tau_s=bias[1], pump_mismatch=mismatch_table(pump, code), vdd_v=run.vdd,
        sources={"run": f"bench model (benches/model.py{note}) at {run.corner}, transistors",
                 "line_delay_s": "measured at VMID for the bands the band search tried, as pairs at "
                                 "+-10 mV about each lock band's lock voltage and near the window's ends; "
                                 "other bands: D(VMID) linear in the band code times the nearest lock "
                                 "band's shape",
                 "pump": "kniq_cp on kniq_bias, codes 0, 8, 15, one .dc sweep: VMID, window, I_step; "
                         f"pump_mismatch for ICP code {code} (linear in the code between them)",
                 "cap_f": "kniq_lcap, charge over a 10 mV step at each centre",
                 "pfd": "one kniq_pfd at 4 GHz with kniq_cp as its load, offsets -10 to +10 ps; the "
                        "falling-edge PFD taken alike (the same cell, loaded alike)",
                 "bias_delay_s": "kniq_bias with the line as its load: a 10 mV VCTRL ramp, VBN's and "
                                 "VBP's normalised changes read as a first-order lag (its dead time), "
                                 "at the 4 GHz lock point",
                 "bias_tau_s": "the same run: the lag's time constant",
                 "not measured here": "DAC, detector, buffer and release figures are "
                                      "BlockParams' defaults (the datasheet's tt figures)"})


def loop_of(params, pump, band, code, f_hz, v_lock, kdl, c_lock):
    """The sampled loop at a lock point from the measured figures: a = Kpfd Icp |Kdl| / C."""
    icp = icp_at(pump, code, v_lock)
    a = params.kpfd * icp * abs(kdl) / c_lock
    return SampledDLL(a, params.pfd_count * f_hz, params.late_share(band, f_hz, v_lock),
                      params.lag_share(band, f_hz, v_lock)), icp


def per_cycle_gain(dll, f_hz):
    """The per-input-cycle gain of the loop's dominant pole: 1 - r^(samples a cycle)."""
    r = math.exp(-1.0 / (dll.time_constant_s() * dll.f_sample_hz))
    return 1.0 - r ** (dll.f_sample_hz / f_hz)


def main():
    args = sys.argv[1:]
    if args not in ([], ["--loop"]):
        fail("usage: benches/model.py [--loop]")
    try:
        pool = Pool()
    except PoolError as error:
        fail(str(error))
    pool.stop_on_signals()
    with pool:
        run = Runner(pool)
        print(f"model bench: up to {pool.jobs} ngspice runs at once (${JOBS_VARIABLE})", file=sys.stderr)
        try:
            from kniq.rtlparams import load
            rtl = load()
            pump = measure_pump(run)
            print(f"vmid_v = {pump['vmid']:.5f}")
            print(f"vwin_lo_v = {pump['vwin'][0]:.5f}")
            print(f"vwin_hi_v = {pump['vwin'][1]:.5f}")
            print(f"i_step_ua = {pump['i_step'] * 1e6:.4f}")
            line = LineData(run, pump["vmid"])
            if args == ["--loop"]:
                # Bench loop: the band by its rule from the band search on these block runs, then the
                # whole transistor loop in that band, then the rest of the block runs at its lock point
                band, locks = loop_band(line, pump)
                transistors = transistor_loop(run, band)
                loop_bench(run, rtl, pump, line, transistors, locks.get(band))
            else:
                model_bench(run, rtl, pump, line)
        except (BenchError, MeasureError, ModelError, PoolError) as error:
            # the runs still going are ended before the bench exits non-zero
            pool.stop()
            fail(str(error))
        finally:
            print(f"ngspice_runs = {run.runs}", file=sys.stderr)
            print(f"ngspice_cpu_s = {run.cpu_s:.1f}", file=sys.stderr)
            print(f"ngspice_most_at_once = {pool.peak}", file=sys.stderr)


def model_bench(run, rtl, pump, line):
    """Bench model: the band search's bands at 2 and 4 GHz, their lock points, the bandwidths,
    the cold start at 2 GHz and the random-jitter estimate.

    The runs that do not depend on each other go side by side in the pool, each deck exactly as
    the bench wrote it when it ran one deck at a time (the same points, clocks and lengths, so
    the same figures), and the figures are printed in the same order: the 4 GHz band search
    first (each step's band follows from the one before); then its lock point beside the 2 GHz
    band search (which reads only the VMID delays of the 4 GHz search); at the 4 GHz lock point
    the noise estimate's runs (the longest chain: the kick transient, then its .noise decks),
    the PFD and the bias path; the 2 GHz lock point (its first estimate takes the 4 GHz lock
    point's exponent) beside the window's-end points; then the loop capacitor."""
    pool = run.pool
    band4, bfail4, trials4 = band_search(line, 4e9)
    print(f"band_4ghz = {band4}")
    print(f"band_search_fail_4ghz = {bfail4}")
    print(f"band_trials_4ghz = {len(trials4)}")
    sys.stdout.flush()
    lock4 = pool.submit(lock_point, line, band4, 4e9, alpha=0.57, priority=PRIORITY_CRITICAL)
    search2 = pool.submit(band_search, line, 2e9)
    v4, kdl4, pts4 = lock4.result()
    line.curves[4e9] = (band4, pts4)
    print(f"vlock_4ghz_v = {v4:.5f}")
    print(f"kdl_4ghz_ps_per_v = {kdl4 * 1e12:.2f}")
    sys.stdout.flush()
    rate4 = 3
    code4 = rtl.icp_table[rate4][band4]
    noise_runs = pool.submit(random_jitter_runs, run, band4, v4)
    pfd = pool.submit(measure_pfd, run, 4e9, v4, code4)
    bias = pool.submit(measure_bias_path, run, band4, v4)
    alpha = -kdl4 * (v4 + 0.04) / (0.5 / 4e9)      # the starved cell's exponent, for the next
    band2, bfail2, trials2 = search2.result()
    print(f"band_2ghz = {band2}")
    print(f"band_search_fail_2ghz = {bfail2}")
    print(f"band_trials_2ghz = {len(trials2)}")
    sys.stdout.flush()
    lock2 = pool.submit(lock_point, line, band2, 2e9, alpha=alpha)
    # each lock band 0.1 V below VMID (inside the window), 2 GHz clock, for the model's table
    # over the range the loop works in (the band search leaves VCTRL above the lock voltage)
    lo_end = max(pump["vwin"][0] + 0.01, pump["vmid"] - 0.1)
    bands = {2e9: band2, 4e9: band4}
    ends = pool.submit(line_delays, run, [(bands[f], lo_end) for f in RATES_HZ], "ends", 2e9,
                       1.6 * 0.5 / RATES_HZ[0] + 60e-12)
    v2, kdl2, pts2 = lock2.result()
    line.curves[2e9] = (band2, pts2)
    print(f"vlock_2ghz_v = {v2:.5f}")
    print(f"kdl_2ghz_ps_per_v = {kdl2 * 1e12:.2f}")
    sys.stdout.flush()
    picked = {4e9: (band4, rate4, v4, kdl4), 2e9: (band2, 0, v2, kdl2)}
    centres = [picked[f][2] for f in RATES_HZ] + list(CAP_GRID_V)
    caps = measure_caps(run, centres)
    for k, d in enumerate(ends.result()):
        line.ends[RATES_HZ[k]] = [(lo_end, d)]
    c_lock = dict(zip(RATES_HZ, caps[:2]))
    for f in RATES_HZ:
        print(f"c_{f / 1e9:g}ghz_ff = {c_lock[f] * 1e15:.2f}")
    kpfd, pfd_off = pfd.result()
    print(f"kpfd = {kpfd:.4f}")
    print(f"pfd_offset_ps = {pfd_off * 1e12:.3f}")
    bias = bias.result()
    print(f"bias_delay_ps = {bias[0] * 1e12:.3f}")
    print(f"bias_tau_ps = {bias[1] * 1e12:.3f}")
    params = model_params(run, pump, line, list(zip(centres, caps)), kpfd, pfd_off, "", bias, code4)
    with open(run.folder / "params.json", "w") as f:
        json.dump({"generated_by": f"benches/model.py at {run.corner}", **params.to_dict()}, f, indent=1)
    loops = {}
    for f_hz in RATES_HZ:
        band, rate, v_lock, kdl = picked[f_hz]
        code = rtl.icp_table[rate][band]
        dll, icp = loop_of(params, pump, band, code, f_hz, v_lock, kdl, c_lock[f_hz])
        loops[f_hz] = dll
        tag = f"{f_hz / 1e9:g}ghz"
        print(f"icp_code_{tag} = {code}")
        print(f"icp_{tag}_ua = {icp * 1e6:.3f}")
        print(f"a_{tag} = {dll.a:.5f}")
        print(f"tau_{tag}_ns = {dll.time_constant_s() * 1e9:.4f}")
        print(f"bw_{tag}_mhz = {dll.bandwidth_hz() / 1e6:.3f}")
    cs_params, cs_phase = cold_start_params(params)
    print(f"cold_start_us = {cold_start_us(cs_params, cs_phase):.4f}")
    sys.stdout.flush()
    cold_start_spread(cs_params, cs_phase, jobs=pool.jobs)
    sys.stdout.flush()
    random_jitter(run, noise_runs, per_cycle_gain(loops[4e9], 4e9))


# The pool's priorities (a lower number gets a free slot first): the runs on the bench's longest
# chain (the 4 GHz lock point, then the noise estimate's kick transient and .noise decks) ahead
# of the rest
PRIORITY_CRITICAL = -1


def random_jitter_runs(run, band, v_lock):
    """The random-jitter estimate's ngspice runs (model/kniq/noise.py's rj_runs) at the 4 GHz
    lock point, into $SIGNOFF_DIR/noise. Returns the noise module, or None while it is absent."""
    try:
        from kniq import noise
    except ImportError:
        return None
    try:
        cpu = noise.rj_runs(run.header, run.netlist, run.folder / "noise", band, v_lock, 4e9, run.vdd,
                            pool=run.pool, priority=PRIORITY_CRITICAL)
    except noise.NoiseError as error:
        raise BenchError(f"random-jitter estimate: {error}") from None
    print(f"model bench: the noise estimate's runs (kick transient, .noise decks): {cpu:.1f} s of CPU", file=sys.stderr)
    return noise


def random_jitter(run, runs, a_cycle):
    """rj_rms_ps from model/kniq/noise.py at the 4 GHz lock point (its runs: the future of
    random_jitter_runs); no figure while the module is absent."""
    noise = runs.result()
    if noise is None:
        print("model bench: note: model/kniq/noise.py is not there yet: no rj_rms_ps", file=sys.stderr)
        return
    try:
        noise.loop_transfer(0.0, 1.0, a_cycle)       # checks a
        result = noise.analyse(run.folder / "noise", 4e9, run.vdd, a_cycle)
    except noise.NoiseError as error:
        raise BenchError(f"random-jitter estimate: {error}") from None
    rj = float(result["rj_rms_ps"])
    if not math.isfinite(rj) or rj <= 0:
        raise BenchError(f"the random-jitter estimate came back {rj!r}")
    print(f"model bench: rj_rms_ps is an estimate (.noise sources weighted by sensitivities from "
          f"charge kicks, shaped by the loop), worst phase {result.get('worst_phase', '?')}", file=sys.stderr)
    print(f"rj_rms_ps = {rj:.4f}")
    # each source's part of the worst phase, and the buffer inputs' sensitivity to a slow current
    for src, v in result["rms_ps_by_source"].items():
        print(f"rj_src_{re.sub(r'[^0-9a-z]+', '_', src.lower()).strip('_')}_ps = {v:.4f}")
    for ph, v in result["slow_sensitivity_ps_per_ua"].items():
        print(f"rj_slow_sensitivity_{ph.lower()}_ps_per_ua = {v:.4f}")


def loop_band(line, pump, f_hz=4e9):
    """Bench loop's band by its rule (choose_loop_band) from this run's block runs: the band search
    at f_hz on the measured line, each candidate's delay at VMID (the searched band and its two
    neighbours), and the lock points of those that need one. Prints the candidates' starts and
    lock voltages; returns (band, {band: (v_lock, kdl, points)} of the lock points measured)."""
    searched, bfail, trials = band_search(line, f_hz)
    print(f"band_search_4ghz = {searched}")
    print(f"band_search_fail_4ghz = {bfail}")
    half = 0.5 / f_hz
    lo, hi = pump["vwin"]
    bands = [b for b in (searched - 1, searched, searched + 1) if 0 <= b < N_BANDS]
    starts = {b: line.vmid_delay(b, f_hz) - half for b in bands}
    locks = {}

    def candidates(which):
        out = {}
        for b in which:
            if b not in locks:
                try:
                    locks[b] = lock_point(line, b, f_hz, bounds=(lo - 0.05, hi + 0.05))
                except (BenchError, MeasureError) as error:
                    print(f"model bench: band {b}: no 4 GHz lock point ({error})", file=sys.stderr)
                    locks[b] = None
            v = locks[b][0] if locks[b] is not None else None
            out[b] = (starts[b], v if v is not None and lo <= v <= hi else None)
        return out
    # lock points in the order of the starts, the largest first, until one lies inside the
    # window: the rule's choice (a band that starts less far off cannot win after it)
    chosen = None
    for b in sorted(bands, key=lambda b: (-abs(starts[b]), b)):
        cands = candidates([b])
        try:
            chosen = choose_loop_band(cands, (lo, hi))
        except BenchError:
            continue
        break
    if chosen is None:
        raise BenchError(f"no band of {bands} locks 4 GHz with its lock {WINDOW_MARGIN:.0%} of the pump's "
                         f"window or more inside it")
    band, meets = chosen
    for b in bands:
        lock = locks.get(b)
        shown = "not measured" if b not in locks else f"{lock[0]:.5f} V" if lock is not None else "none"
        print(f"model bench: band {b}: start {starts[b] * 1e12:+.2f} ps from VMID, 4 GHz lock {shown}",
              file=sys.stderr)
    print(f"loop_band_start_model_ps = {starts[band] * 1e12:.3f}")
    print(f"loop_band_start_ok = {meets}")
    if not meets:
        print(f"model bench: note: no band of {bands} starts {START_MIN_S * 1e12:g} ps or more from lock "
              f"with its lock inside the window: band {band}, the largest start", file=sys.stderr)
    return band, {b: v for b, v in locks.items() if v is not None}


def transistor_loop(run, band):
    """The whole transistor loop (benches/loop.py) at 4 GHz in `band`, its logic in d_cosim (the
    pump code is the logic's, from its table): prints the lock and logic figures and returns
    (band, ICP code, the run's LoopResult)."""
    import loop as loopbench
    try:
        result = loopbench.run_loop(run.header, run.netlist, run.folder / "loop", run.corner, band, vdd=run.vdd,
                                    trim_start=loopbench.nominal_trim_start(run.corner))
    except loopbench.LoopError as error:
        raise BenchError(f"the transistor loop: {error}") from None
    loopbench.print_figures(result)
    loopbench.write_trace(result, run.folder / "loop_trace.txt")
    sys.stdout.flush()
    return band, result.icp, result


def loop_bench(run, rtl, pump, line, transistors, lock=None):
    """Bench loop: after the transistor loop (transistor_loop), the block runs at its band and at
    the VCTRL where the transistors locked (the line's gain from a pair at +-10 mV there, the
    capacitor, the PFD, the bias path), and the model's prediction of the response to the input
    phase step from the transistors' lock (model/kniq/stepmodel.py). Where the run is too short for
    the comparison (fewer than five model time constants after the step), no model_error_pct is
    printed and stderr says why: the row stays open, the lock figures stand."""
    f_hz = 4e9
    band, code, result = transistors
    v_lock, kdl, pts = lock if lock is not None else lock_point(line, band, f_hz)
    k_run = result.step_index
    v0 = float(np.mean(result.vctrl_v[k_run - PRE_CYCLES:k_run]))
    print(f"model_vlock_blocks_v = {v_lock:.5f}")
    print(f"model_v0_v = {v0:.5f}")
    sys.stdout.flush()
    # the block runs at the transistors' lock point, side by side (none reads another's result)
    pool = run.pool
    pfd = pool.submit(measure_pfd, run, f_hz, v0, code, charge=True)
    bias = pool.submit(measure_bias_path, run, band, v0)
    flight = pool.submit(measure_line_step, run, band, v0, f_hz)
    # a second band for the model's tables (a neighbour), at VMID
    neighbour = pool.submit(line.vmid_delay, band - 1 if band > 0 else band + 1, f_hz)
    if abs(v0 - v_lock) > DV_GAIN / 2:
        # the whole IP locks elsewhere than the bare line: the gain where it locked
        d_lo, d_hi = line_delays(run, [(band, v0 - DV_GAIN), (band, v0 + DV_GAIN)], f"v0_b{band}", f_hz,
                                 1 / f_hz + 100e-12, use_edge=2)
        pts = sorted(pts + [(v0 - DV_GAIN, d_lo), (v0 + DV_GAIN, d_hi)])
        kdl = blocks.local_gain(v0 - DV_GAIN, d_lo, v0 + DV_GAIN, d_hi)
    line.curves[f_hz] = (band, pts)
    centres = [v0] + list(CAP_GRID_V)
    caps = measure_caps(run, centres)
    c0 = caps[0]
    kpfd, pfd_off, kq, q0, q_slope, curve = pfd.result()
    neighbour.result()
    bias = bias.result()
    print(f"model_bias_delay_ps = {bias[0] * 1e12:.3f}")
    print(f"model_bias_tau_ps = {bias[1] * 1e12:.3f}")
    share, share_change = flight.result()
    print(f"model_flight_change_ps = {share_change * 1e12:.4f}")
    with open(run.folder / "flight_share.txt", "w") as f:
        f.write("# written by benches/model.py --loop: the flight-share run (line_step_deck), VCTRL "
                f"{v0:.5f} V stepped by {LINE_STEP_DV_V * 1e3:g} mV; x_s (FB's launch less the change) "
                "and the share of the settled change of FB - REF that the comparison sees\n")
        for x, v in zip(share.x, share.s):
            f.write(f"{x:.6e} {v:.6f}\n")
    params = model_params(run, pump, line, list(zip(centres, caps)), kpfd, pfd_off, " --loop", bias, code)
    with open(run.folder / "params.json", "w") as f:
        json.dump({"generated_by": f"benches/model.py --loop at {run.corner}", **params.to_dict()}, f, indent=1)
    dll, icp = loop_of(params, pump, band, code, f_hz, v0, kdl, c0)
    print(f"model_band = {band}")
    print(f"model_kdl_ps_per_v = {kdl * 1e12:.2f}")
    print(f"model_c_ff = {c0 * 1e15:.2f}")
    print(f"model_icp_ua = {icp * 1e6:.3f}")
    print(f"model_kpfd = {kpfd:.4f}")
    print(f"model_pfd_offset_ps = {pfd_off * 1e12:.3f}")
    print(f"model_charge_gain_ua = {kq * 1e6:.4f}")
    print(f"model_charge_offset_fc = {q0 * 1e15:.5f}")
    print(f"model_charge_slope_fc_per_v = {q_slope * 1e15:.4f}")
    from kniq.stepmodel import ChargeCurve
    q_curve = ChargeCurve(curve)
    e_zero = q_curve.holding_shift_s(0.0, 0.0)        # the block's own zero-charge offset
    print(f"model_charge_zero_ps = {e_zero * 1e12:.3f}")
    print(f"model_step_charge_gain_ua = {q_curve.gain(e_zero, -result.step_s) * 1e6:.4f}")
    with open(run.folder / "charge_curve.txt", "w") as f:
        f.write("# written by benches/model.py --loop: the PFD run's offset_s and charge_c (first pump, "
                f"VCTRL {v0:.5f} V held)\n")
        for e, q in curve:
            f.write(f"{e:.6e} {q:.6e}\n")
    # the pump's slope against VCTRL adds to the loop gain of a comparison (model/kniq/stepmodel.py);
    # the line's measured flight share sets how each correction reaches the comparisons after it
    a = dll.a - q_slope / c0
    print(f"model_a = {a:.5f}")
    lag = SampledDLL(a, dll.f_sample_hz, dll.x, dll.y)
    dll = SampledDLL(a, dll.f_sample_hz, shares=share.comparison_shares(f_hz, params.reset_pulse_s))
    tau_cycles = dll.time_constant_s() * f_hz
    print(f"model_tau_cycles = {tau_cycles:.3f}")
    print(f"model_lag_tau_cycles = {lag.time_constant_s() * f_hz:.3f}")
    try:
        # the figure: the model with the PFD and pump's charge curve and the line's flight share;
        # beside it, to read the run by, the model with the bias path's lag (dead time and time
        # constant) in place of the flight share, and with the line Icp (Kpfd e + off) in place of
        # the curve as well
        err, n, e_t, e_m, k, shift = compare_step(params, band, code, f_hz, v0, result, tau_cycles, q_slope,
                                                  q_curve, share)
        err_g, _, _, e_g, _, _ = compare_step(params, band, code, f_hz, v0, result, tau_cycles, q_slope,
                                              q_curve)
        err_l, _, _, e_l, _, hold = compare_step(params, band, code, f_hz, v0, result, tau_cycles, q_slope)
    except StepTooShort as error:
        print(f"model bench: no model_error_pct: {error}", file=sys.stderr)
        return
    with open(run.folder / "step_compare.txt", "w") as f:
        f.write("# written by benches/model.py --loop: cycle (0 = the step) transistors_s model_s "
                "model_lag_s (the bias path's lag in place of the flight share)\n")
        for row in zip(n, e_t, e_m, e_g):
            f.write("{:d} {:.6e} {:.6e} {:.6e}\n".format(*row))
    print(f"model_charge_shift_ps = {shift * 1e12:.3f}")
    print(f"model_holding_offset_ps = {hold * 1e12:.3f}")
    print(f"model_linear_kick_ps = {(e_l[k + 1] - result.static_error_s) * 1e12:.4f}")
    print(f"model_linear_error_pct = {err_l:.3f}")
    print(f"model_lag_kick_ps = {(e_g[k + 1] - result.static_error_s) * 1e12:.4f}")
    print(f"model_lag_error_pct = {err_g:.3f}")
    print(f"model_kick_ps = {(e_m[k + 1] - result.static_error_s) * 1e12:.4f}")
    print(f"loop_kick_ps = {(e_t[k + 1] - result.static_error_s) * 1e12:.4f}")
    print(f"model_error_pct = {err:.3f}")


PRE_CYCLES = 20           # the static error's cycles before the step (the figure definitions)


def compare_step(params, band, code, f_hz, v0, result, tau_cycles, charge_slope_c_per_v=0.0,
                 charge_curve=None, flight_share=None):
    """loop.model_error_pct of a transistor run: the plant with these block parameters, started
    at rest at the transistors' lock (VCTRL v0, the rising and falling PFDs' static errors), the
    same step at the same cycle, codes held, with the pump's charge slope against VCTRL (C/V a
    comparison) and, where given, the PFD and pump's measured charge curve in place of the linear
    charge (model/kniq/stepmodel.py). Returns (error in %, cycle numbers, transistor errors, model
    errors, index of the step cycle, the PFD offset or the curve's shift that holds the model's
    lock)."""
    from kniq.dll import model_error_pct
    from kniq.stepmodel import step_from_lock
    n, e_t = result.step_response(PRE_CYCLES)
    k = int(np.flatnonzero(n == 0)[0])
    after = e_t.size - k - 1
    if after < math.ceil(5 * tau_cycles):
        raise StepTooShort(f"the loop run gives {after} cycles after the step, fewer than five model time "
                           f"constants ({5 * tau_cycles:.1f})")
    e_m, hold = step_from_lock(params, band, code, f_hz, result.step_s, after, v0, result.static_error_s,
                               result.falling_static_error_s, pre_cycles=k,
                               charge_slope_c_per_v=charge_slope_c_per_v, charge_curve=charge_curve,
                               flight_share=flight_share)
    return model_error_pct(e_t, e_m, step_index=k, tau_cycles=tau_cycles), n, e_t, e_m, k, hold


COLD_START_SEEDS = 200


def cold_start_params(params):
    """(BlockParams, PhaseParams) of the cold start: this run's measured figures (line, pump,
    capacitor, PFD, bias path), the committed parameter file's buffers' duty offset and taps' skew
    (benches buf and line --skew, which bench model does not run), and its per-phase figures (the
    DACs and slices: benches act and det_pp). Raises BenchError where the corner has no committed
    file or the file is unreadable."""
    from kniq.phaseplant import load_corner
    path = ROOT / "tests" / "cases" / f"params_{params.corner}.json"
    try:
        committed, phase = load_corner(path)
    except ModelError as error:
        raise BenchError(f"the cold start's committed figures: {error}") from None
    data = params.to_dict()
    data["buf_duty_offset"] = committed.buf_duty_offset
    data["tap_skew_s"] = list(committed.tap_skew_s)
    sources = dict(data.get("sources") or {})
    sources.pop("not measured here", None)
    sources["cold start"] = (f"buf_duty_offset, tap_skew_s and the per-phase figures from the committed "
                             f"tests/cases/params_{params.corner}.json ({committed.sources.get('blocks', '')})")
    data["sources"] = sources
    return BlockParams.from_dict(data), phase


def cold_start_us(params, phase):
    """Model time (us) from reset release to done at 2 GHz on the nominal plant a phase."""
    from kniq.coldstart import cold_start_time_s
    t, state = cold_start_time_s(params, phase, 2e9)
    if t is None:
        raise BenchError(f"the cold start at 2 GHz ended in state {state} without done")
    return t * 1e6


def cold_start_spread(params, phase, jobs=1, seeds=COLD_START_SEEDS):
    """Prints the cold start's 90th percentile and slowest over the fixed-seed random plants."""
    from kniq.coldstart import spread_cold_starts, spread_summary
    s = spread_summary(spread_cold_starts(params, phase, seeds=seeds, f_hz=2e9, jobs=jobs))
    us = lambda t: -1.0 if t is None else t * 1e6
    print(f"cold_start_seeds = {seeds}")
    print(f"cold_start_done_seeds = {s['done']}")
    print(f"cold_start_p90_us = {us(s['p90_s']):.4f}")
    print(f"cold_start_max_us = {us(s['max_s']):.4f}")
    print(f"cold_start_slowest_done_us = {us(s['slowest_done_s']):.4f}")
    print("cold start: seeds not done: " + (" ".join(map(str, s["not_done"])) or "none"), file=sys.stderr)
    return s


if __name__ == "__main__":
    from kniq.benchcpu import report_at_exit  # noqa: E402
    report_at_exit()
    main()
