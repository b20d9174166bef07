#!/usr/bin/env python3
"""Bench line: band coverage, overlap, harmonic margin, tuning curves, local line gain at lock, and
the output phases' spacings and duties at the 4 GHz lock point (transistors).

Run by the sign-off command as a command bench (one run a corner and temperature), or by
`make sim BENCH=line CORNER=...`, which gives it the same variables. It writes plain decks into
$SIGNOFF_DIR from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the parent cells/kniq_line.sp, runs each
in ngspice, and does every search and sweep here, in Python:

1. The pump's control-voltage window: six kniq_cp (ICP codes 8, 0 and 15, each once sourcing with
   UP high and once sinking with DN high) on their own kniq_bias, one .dc sweep of their VCTRL from
   0 to vdd in 5 mV steps; a code's window is the unbroken range around VMID where the up and down
   currents match within 10 %; the window is the narrowest of the three.
2. Range: for every band code, at the window's two ends, one input pulse through the line (the
   operating point solved with the input low): the delay t0p to t4p (cell outputs) at vdd/2, the
   rising and the falling edge averaged; f = 1 / (2 x delay). The line carries its tap stages, each
   tap output its next stage: a kniq_buf with 8 fF on each phase side, a kit INVx1 (the PFD's
   input) on each loop side. Time step 4 ps (a check against 1 ps moved a delay by 0.08 ps in 187).
   With --points N (make plots) every band gets N points across the window, written to
   line_tuning.dat for the tuning-curve plot.
3. The bands that lock 4 GHz and 2 GHz (125 and 250 ps inside the window, window centre nearest);
   in each, the lock voltage (delay within 0.2 ps of half a period, by a secant search from the
   window's ends) and the local gain from two points at +-10 mV (time step 4 ps). At 4 GHz the
   delay is that of the running line (a continuous 4 GHz input from the operating point, the mean
   over 4 cycles after 2), which is some ps shorter than one pulse's; at 2 GHz one pulse's.
4. With --skew (make line-skew; not in the sign-off's runs, for its CPU time): at the 4 GHz lock
   point, a 4 GHz input with 50 % duty (a pulse with 15 ps edges through 50 ohm
   on each side), every tap output with its real load: kniq_pfd on (ref, fb) and on (ref_n, fb_n),
   a kit INVx1 on each of ref, fb, ref_n and fb_n loaded by another INVx1 and a kit flip-flop (on
   fb's the line-activity divider, on the others a dummy), kniq_div8 on the line's CKD, as in
   kniq_ana, on each bi node the trim's two
   DACs as in kniq_ana (a kniq_ddac at its middle code 256 and a kniq_sdac at its middle code 64,
   gated by its phase output; codes from kit TIEHI and TIELO cells, a pair a DAC) and a kniq_buf
   with 8 fF (the four detector slices that the phases drive in kniq_ana are left out, as one
   detector was before them). The deck starts from zero with the supplies ramping (its dividers
   and PFDs leave no operating point), the bias nodes set to the bias's operating point and the
   DACs' filtered ladder and gate nodes to the DACs' own operating point at those codes
   (dac_op_deck), and is measured over 6 input
   cycles after 1.2 ns: the four spacing errors at the buffers' outputs (rising edges,
   then falling), the duties, the line's own delay there; when that is more than 0.5 ps off half a
   period (it starts at the light-load runs' lock voltage), VCTRL moves by the local gain and the
   run is repeated once; still off, the bench fails.

Figures (units in the names; delays at vdd/2):
  vwin_lo_v, vwin_hi_v, vmid_v          the window and VMID
  f_lo_bK, f_hi_bK, delay_lo_ps_bK, delay_hi_ps_bK (K = 0..15)
  f_low_ghz, f_high_ghz, overlap_min_pct, harmonic_margin_ratio (least 3 x delay_hi / delay_lo)
  band_4g, vlock_4g_v, kdl_4g_ps_per_v, band_2g, vlock_2g_v, kdl_2g_ps_per_v
  with --skew: tap_skew_ps (worst |spacing error|, rising edges), tap_err_k_ps (k = 0, 90, 180, 270: PH_k to
  the next phase), tap_err_fall_k_ps, tap_skew_fall_ps, duty_k_pct, line_delay_lock_ps (rising and
  falling averaged, in the 4 GHz run), vctrl_skew_v, p_line_4g_uw, p_bias_4g_uw
It exits non-zero when a simulation fails or a waveform cannot be measured.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from kniq.measure import MeasureError, read_wrdata  # noqa: E402
from kniq.linebench import (LineError, band_figures, bands_for, duty, mean_delay, narrowest,  # noqa: E402
                            phase_spacings, pulse_delays, pump_window, secant)

LINE = ROOT / "cells" / "kniq_line.sp"
SWEEP_STEP_V = 0.005
GAIN_STEP_V = 0.010
LOCK_TOL_S = 0.2e-12
SKEW_LOCK_TOL_S = 0.5e-12
T_EDGE = 15e-12
R_SRC = 50
C_LOAD = "8f"
T_LATENCY = 150e-12
RANGE_STEP = "4p"
FINE_STEP = "2p"
LOCK_STEP = "4p"
RETRY_STEPS = ("3p", "1p")
SKEW_STEP = "2p"
SKEW_FROM = 1.2e-9
SKEW_CYCLES = 6
RUN_FROM_CYCLES = 2
RUN_CYCLES = 4
F_4G = 4e9
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters", re.M)


def fail(message):
    print(f"line bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff or make sim")
    return value


class Runner:
    """Writes each deck into the run folder and runs it; counts runs."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.head = f".include {header}\n.include {netlist}\n.include {LINE}\n"
        self.runs = 0

    def run_log(self, name, body):
        """Run a deck that prints rather than writes; returns its output."""
        path = self.folder / f"{name}.sp"
        path.write_text(f"* KNIQ line bench: {name}\n{self.head}{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        self.runs += 1
        bad = ERROR_LINE.search(log)
        if done.returncode or bad:
            fail(f"ngspice failed on {name}.sp ({bad[0].strip() if bad else 'exit ' + str(done.returncode)}); see {name}.log")
        return log

    def run(self, name, body, columns, retry=()):
        """Run a deck and read its wrdata file. retry: other bodies for the same measurement, run
        in turn in its place when ngspice stops on a time step too small (a convergence failure
        at the input's edge, seen at ff, 0 C, in 18 of 65 decks with a 4 ps step; none with 3 ps)."""
        path = self.folder / f"{name}.sp"
        path.write_text(f"* KNIQ line bench: {name}\n{self.head}{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        self.runs += 1
        bad = ERROR_LINE.search(log)
        if (done.returncode or bad) and retry and "Timestep too small" in log:
            print(f"note: {name}: time step too small; run again with a smaller step")
            return self.run(f"{name}_r", retry[0], columns, retry[1:])
        if done.returncode or bad:
            fail(f"ngspice failed on {name}.sp ({bad[0].strip() if bad else 'exit ' + str(done.returncode)}); see {name}.log")
        try:
            return read_wrdata(self.folder / f"{name}.dat", columns)
        except MeasureError as error:
            fail(f"{name}: {error}")


def band_sources(band):
    """Band code bits from sources through kit inverters (a source high gives a low bit)."""
    lines = []
    for i in range(4):
        bit = (band >> i) & 1
        lines.append(f"Vb{i} b{i}n 0 {'0' if bit else '{vdd}'}")
        lines.append(f"xib{i} 0 vdd b{i}n b{i} INVx1_ASAP7_75t_R")
    return "\n".join(lines)


def window_deck():
    """Six pumps on their own bias, VCTRL swept (the pump bench's search)."""
    cp = []
    # ports: UP UPB DN DNB ICP0..ICP3 PRESET VCTRL VMID VBNCP VBPCP VDD VSS
    codes = {"lk": "w_lo w_lo w_lo w_hi", "lo": "w_lo w_lo w_lo w_lo", "hi": "w_hi w_hi w_hi w_hi"}
    for name, icp in codes.items():
        cp.append(f"Vam_u{name} vwin w_u{name} 0")
        cp.append(f"Vam_d{name} vwin w_d{name} 0")
        cp.append(f"xw_cp_u{name} w_hi w_lo w_lo w_hi {icp} w_preset w_u{name} w_vmid w_vbncp w_vbpcp vdd 0 kniq_cp")
        cp.append(f"xw_cp_d{name} w_lo w_hi w_hi w_lo {icp} w_preset w_d{name} w_vmid w_vbncp w_vbpcp vdd 0 kniq_cp")
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vwin vwin 0 0.3",
        "xw_en 0 vdd w_en TIEHIx1_ASAP7_75t_R",
        "xw_pr 0 vdd w_preset TIELOx1_ASAP7_75t_R",
        "xw_hi 0 vdd w_hi TIEHIx1_ASAP7_75t_R",
        "xw_lo 0 vdd w_lo TIELOx1_ASAP7_75t_R",
        "xw_bias vwin w_en w_vbn w_vbp w_vbncp w_vbpcp w_vmid vdd 0 kniq_bias",
        *cp,
        f".dc vwin 0 {{vdd}} {SWEEP_STEP_V}",
        ".control",
        "run",
        "wrdata window.dat v(w_vmid) i(vam_ulk) i(vam_dlk) i(vam_ulo) i(vam_dlo) i(vam_uhi) i(vam_dhi)",
        "quit",
        ".endc",
    ])


def light_loads():
    """Each tap output's next stage: a phase buffer with 8 fF, or a PFD input gate (kit INVx1)."""
    lines = []
    for bi, ph in (("bi0", "ph0"), ("bi90", "ph90"), ("bi180", "ph180"), ("bi270", "ph270")):
        lines.append(f"xbuf_{ph} {bi} {ph} vdd 0 kniq_buf")
        lines.append(f"Cl_{ph} {ph} 0 {C_LOAD}")
    for n in ("ref", "ref_n", "fb", "fb_n"):
        lines.append(f"xpin_{n} 0 vdd {n} pin_{n} INVx1_ASAP7_75t_R")
        lines.append(f"Cw_pin_{n} pin_{n} 0 {{c_wire*wire_k}}")
    return "\n".join(lines)


def line_instance(vdd_line="vddl"):
    return (f"xbias vctrl en vbn vbp vbncp vbpcp vmid vddb 0 kniq_bias\n"
            f"xdut ckp ckn ref ref_n fb fb_n bi0 bi90 bi180 bi270 ckd b0 b1 b2 b3 vbn vbp {vdd_line} 0 kniq_line")


def point_deck(band, vctrl, d_guess, step):
    """One input pulse; the pulse is long enough for a cell's edge to clear before the falling edge
    starts, and the stop time lets the falling edge reach t4 (d_guess: the expected delay t0p to
    t4p, s; T_LATENCY: a bound on the delay from the source to t0p, receiver and cells s and 0)."""
    t_high = 0.75 * d_guess + 100e-12
    t_stop = 20e-12 + T_LATENCY + t_high + 1.2 * d_guess + 50e-12
    period = 4 * t_stop
    return "\n".join([
        "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}", "Vddb vddb 0 {vdd}",
        f"Vsrcp srcp 0 pulse(0 {{vdd}} 20p {T_EDGE} {T_EDGE} {t_high - T_EDGE} {period})",
        f"Vsrcn srcn 0 pulse({{vdd}} 0 20p {T_EDGE} {T_EDGE} {t_high - T_EDGE} {period})",
        f"Rsrcp srcp ckp {R_SRC}", f"Rsrcn srcn ckn {R_SRC}",
        f"Vctrl vctrl 0 {vctrl:.6f}", "Ven en 0 {vdd}",
        band_sources(band),
        line_instance(),
        light_loads(),
        ".option method=trap gminsteps=0",
        f".tran {step} {t_stop:.4e}",
        ".control", "run", "wrdata point.dat v(xdut.t0p) v(xdut.t4p)", "quit", ".endc",
    ]).replace("point.dat", "{dat}")


def run_deck(band, vctrl, period, t_stop, step):
    """A continuous input (period, 50 % duty) into the line with its light loads, from the
    operating point with the input low; the first rising edge at 20 ps."""
    t_high = period / 2 - T_EDGE
    return "\n".join([
        "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}", "Vddb vddb 0 {vdd}",
        f"Vsrcp srcp 0 pulse(0 {{vdd}} 20p {T_EDGE} {T_EDGE} {t_high} {period})",
        f"Vsrcn srcn 0 pulse({{vdd}} 0 20p {T_EDGE} {T_EDGE} {t_high} {period})",
        f"Rsrcp srcp ckp {R_SRC}", f"Rsrcn srcn ckn {R_SRC}",
        f"Vctrl vctrl 0 {vctrl:.6f}", "Ven en 0 {vdd}",
        band_sources(band),
        line_instance(),
        light_loads(),
        ".option method=trap gminsteps=0",
        f".tran {step} {t_stop:.4e}",
        ".control", "run", "wrdata {dat} v(xdut.t0p) v(xdut.t4p)", "quit", ".endc",
    ])


def bias_op_deck(vctrl):
    """The bias alone at a held VCTRL: its operating point, for the 4 GHz run's initial conditions."""
    return "\n".join([
        "Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:.6f}", "Ven en 0 {vdd}",
        "xbias vctrl en vbn vbp vbncp vbpcp vmid vdd 0 kniq_bias",
        ".op", ".control", "run", "print v(vbn) v(vbp) v(vbncp) v(vbpcp) v(vmid)", "quit", ".endc",
    ])


# The trim DACs' nodes that carry a filter capacitor (cells/kniq_ddac.sp: the ladder output v and
# the two gate dividers; cells/kniq_sdac.sp: the ladders' outputs va, vc and the four gate
# dividers): their time constants, some 0.5 ns, are too long to leave to the 1.2 ns before the
# skew run's window, so the run starts them at their operating point (dac_op_deck)
DDAC_NODES = ("v", "gn", "gp")
SDAC_NODES = ("va", "vc", "gnh", "gph", "gpl", "gnl")
DDAC_MID = 256          # kniq_ddac's middle code (offset binary, D8 the MSB)
SDAC_MID = 64           # kniq_sdac's middle code (offset binary, D6 the MSB)


def code_nets(code, bits, hi, lo):
    """The nets of a `bits`-bit code's D0 .. D(bits-1): hi where the bit is 1, else lo."""
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"code {code} does not fit in {bits} bits")
    return [hi if (code >> k) & 1 else lo for k in range(bits)]


def dac_op_deck():
    """One kniq_ddac at DDAC_MID and one kniq_sdac at SDAC_MID, their output held at vdd/2 and the
    shift DAC's gate low, codes from kit tie cells: the operating point of their filtered nodes."""
    dd = " ".join(code_nets(DDAC_MID, 9, "hi", "lo"))
    sd = " ".join(code_nets(SDAC_MID, 7, "hi", "lo"))
    probes = [f"v(xdd.{n})" for n in DDAC_NODES] + [f"v(xsd.{n})" for n in SDAC_NODES]
    return "\n".join([
        "Vdd vdd 0 {vdd}", "Vout out 0 {vdd/2}", "Vg g 0 0",
        "xhi 0 vdd hi TIEHIx1_ASAP7_75t_R", "xlo 0 vdd lo TIELOx1_ASAP7_75t_R",
        f"xdd {dd} out vdd 0 kniq_ddac", f"xsd {sd} out g vdd 0 kniq_sdac",
        ".op", ".control", "run", "print " + " ".join(probes), "quit", ".endc",
    ])


def dac_op(runner):
    """{node: V} of the DACs' filtered nodes at their middle codes (dac_op_deck), keyed as
    'ddac.v', 'sdac.va', ..."""
    log = runner.run_log("dac_op", dac_op_deck())
    values = {}
    for cell, inst, nodes in (("ddac", "xdd", DDAC_NODES), ("sdac", "xsd", SDAC_NODES)):
        for node in nodes:
            m = re.search(rf"^v\({inst}\.{node}\)\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
            if not m:
                fail(f"dac_op: no v({inst}.{node}) in its output")
            values[f"{cell}.{node}"] = float(m[1])
    return values


def skew_deck(band, vctrl, period, bias_v, dac_v):
    """The 4 GHz run with every tap output's real load, the supplies, EN and VCTRL on from t = 0; the
    bias nodes start at the bias's operating point (bias_v: vbn, vbp, vbncp, vbpcp) and the DACs'
    filtered nodes at theirs (dac_v, from dac_op), so that no filter is still settling in the
    measured cycles. The supply nodes start at VDD too (DC sources, and in .ic): under uic a
    capacitor starts at the difference of its nodes' initial values, and the bias's filter
    capacitor on VBP sits on VDD; with VDD's node starting at 0 (or ramped from 0) VBP was lifted
    above VDD at once, and the fixed part of the bias pulled it back in about a nanosecond with
    the heads off (the line's first edges came out 1.1 ns late at tt, and irregular into the
    measured cycles)."""
    tie = []
    for ph in ("a", "b", "c", "d"):
        for kind in ("dd", "sd"):
            tie.append(f"xtie_{kind}_hi_{ph} 0 vdd {kind}_hi_{ph} TIEHIx1_ASAP7_75t_R")
            tie.append(f"xtie_{kind}_lo_{ph} 0 vdd {kind}_lo_{ph} TIELOx1_ASAP7_75t_R")
    # the PFDs' clear port (CLR, high clears) held low by a kit tie cell, as in lock
    tie.append("xtie_clr 0 vdd lo_clr TIELOx1_ASAP7_75t_R")
    loads = [
        "xpfd ref fb up upb dn dnb early vdd 0 lo_clr kniq_pfd",
        "xpfd_n ref_n fb_n up_n upb_n dn_n dnb_n early_n vdd 0 lo_clr kniq_pfd",
        "xdiv ckd ckl vdd 0 kniq_div8",
        "xdumin_rf 0 vdd ref ref_d INVx1_ASAP7_75t_R",
        "xdumld_rf 0 vdd ref_d ref_dd INVx1_ASAP7_75t_R",
        "xdumin_fb 0 vdd fb fb_d INVx1_ASAP7_75t_R",
        "xdumld_fb 0 vdd fb_d fb_dd INVx1_ASAP7_75t_R",
        "xdumin_rn 0 vdd ref_n ref_n_d INVx1_ASAP7_75t_R",
        "xdumld_rn 0 vdd ref_n_d ref_n_dd INVx1_ASAP7_75t_R",
        "xdumin_fn 0 vdd fb_n fb_n_d INVx1_ASAP7_75t_R",
        "xdumld_fn 0 vdd fb_n_d fb_n_dd INVx1_ASAP7_75t_R",
        # the line-activity divider on fb's dummy chain and its dummies on the other three, as in kniq_ana
        "xact0 0 vdd fb_dd act0 act0 DFFHQNx1_ASAP7_75t_R",
        "xact1 0 vdd act0 act1 act1 DFFHQNx1_ASAP7_75t_R",
        "xact2 0 vdd act1 act2 act2 DFFHQNx1_ASAP7_75t_R",
        "xact3 0 vdd act2 fbact fbact DFFHQNx1_ASAP7_75t_R",
        "xact_dum 0 vdd fb_n_dd act_dum act_dum DFFHQNx1_ASAP7_75t_R",
        "xact_drf 0 vdd ref_dd act_drf act_drf DFFHQNx1_ASAP7_75t_R",
        "xact_drn 0 vdd ref_n_dd act_drn act_drn DFFHQNx1_ASAP7_75t_R",
    ]
    for n in ("up", "upb", "dn", "dnb", "early", "up_n", "upb_n", "dn_n", "dnb_n", "early_n"):
        loads.append(f"Cw_{n} {n} 0 {{c_wire*wire_k}}")
    for ph, (bi, out) in zip("abcd", (("bi0", "ph0"), ("bi90", "ph90"), ("bi180", "ph180"), ("bi270", "ph270"))):
        dd = " ".join(code_nets(DDAC_MID, 9, f"dd_hi_{ph}", f"dd_lo_{ph}"))
        sd = " ".join(code_nets(SDAC_MID, 7, f"sd_hi_{ph}", f"sd_lo_{ph}"))
        loads.append(f"xddac_{ph} {dd} {bi} vdd 0 kniq_ddac")
        loads.append(f"xsdac_{ph} {sd} {bi} {out} vdd 0 kniq_sdac")
        loads.append(f"xbuf_{ph} {bi} {out} vdd 0 kniq_buf")
        loads.append(f"Cl_{ph} {out} 0 {C_LOAD}")
    vbn, vbp, vbncp, vbpcp = bias_v
    ics = ["v(vdd)={vdd}", "v(vddl)={vdd}", "v(vddb)={vdd}", f"v(vbn)={vbn:.5f}", f"v(vbp)={vbp:.5f}", f"v(vbncp)={vbncp:.5f}", f"v(vbpcp)={vbpcp:.5f}"]
    for ph in "abcd":
        ics += [f"v(xddac_{ph}.{n})={dac_v['ddac.' + n]:.5f}" for n in DDAC_NODES]
        ics += [f"v(xsdac_{ph}.{n})={dac_v['sdac.' + n]:.5f}" for n in SDAC_NODES]
    t_start = 200e-12
    t_stop = SKEW_FROM + SKEW_CYCLES * period + 20e-12
    t_high = period / 2 - T_EDGE
    return "\n".join([
        "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}", "Vddb vddb 0 {vdd}",
        f"Vsrcp srcp 0 pulse(0 {{vdd}} {t_start} {T_EDGE} {T_EDGE} {t_high} {period})",
        f"Vsrcn srcn 0 pulse({{vdd}} 0 {t_start} {T_EDGE} {T_EDGE} {t_high} {period})",
        f"Rsrcp srcp ckp {R_SRC}", f"Rsrcn srcn ckn {R_SRC}",
        f"Vctrl vctrl 0 {vctrl:.6f}", "Ven en 0 {vdd}",
        band_sources(band),
        line_instance(),
        *tie, *loads,
        ".ic " + " ".join(ics),
        ".option method=trap gminsteps=0",
        f".tran {SKEW_STEP} {t_stop:.4e} 0 {SKEW_STEP} uic",
        ".control", "run",
        "wrdata skew.dat v(ph0) v(ph90) v(ph180) v(ph270) v(xdut.t0p) v(xdut.t4p) i(vddl) i(vddb)",
        "quit", ".endc",
    ])


def bias_op(runner, vctrl):
    """vbn, vbp, vbncp, vbpcp (V) of the bias at vctrl."""
    log = runner.run_log("bias_op", bias_op_deck(vctrl))
    values = []
    for node in ("vbn", "vbp", "vbncp", "vbpcp"):
        m = re.search(rf"^v\({node}\)\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not m:
            fail(f"bias_op: no v({node}) in its output")
        values.append(float(m[1]))
    return values


def main():
    parser = argparse.ArgumentParser(description="bench line")
    parser.add_argument("--points", type=int, default=2, help="VCTRL points a band across the window (2: its ends)")
    parser.add_argument("--skew", action="store_true", help="also the 4 GHz run with every tap's real load (spacings, duties)")
    args = parser.parse_args()
    if args.points < 2:
        fail("--points must be 2 or more")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    runner = Runner(folder, header, netlist)
    level = vdd / 2

    # 1. the pump's window
    v, cols = runner.run("window", window_deck(), 7)
    vmid = float(np.median(cols[0]))
    try:
        wins = []
        for k, code in enumerate(("lk", "lo", "hi")):
            i_up = -cols[1 + 2 * k]
            i_dn = cols[2 + 2 * k]
            w = pump_window(v, i_up, i_dn, vmid)
            print(f"window_code {code}: {w[0]:.4f} to {w[1]:.4f} V")
            wins.append(w)
        vlo, vhi = narrowest(wins)
    except LineError as error:
        fail(str(error))
    print(f"vmid_v = {vmid:.5f}")
    print(f"vwin_lo_v = {vlo:.5f}")
    print(f"vwin_hi_v = {vhi:.5f}")

    # 2. range, and the tuning curves
    def delay(band, vc, guess, step, tag):
        name = f"pt_b{band}_{tag}"
        body = point_deck(band, vc, guess, step).replace("{dat}", f"{name}.dat")
        retry = [point_deck(band, vc, guess, s).replace("{dat}", f"{name}_r{'_r' * k}.dat") for k, s in enumerate(RETRY_STEPS)]
        t, (t0, t4) = runner.run(name, body, 2, retry)
        try:
            d_r, d_f = pulse_delays(t, t0, t4, level)
        except MeasureError as error:
            fail(f"band {band} at {vc:.4f} V: {error}")
        return 0.5 * (d_r + d_f)

    vs = np.linspace(vlo, vhi, args.points)
    d_low, d_high, rows = [], [], []
    guess = 120e-12
    for band in range(16):
        ds = []
        for k, vc in enumerate(vs):
            ds.append(delay(band, vc, guess, RANGE_STEP, f"v{k}"))
            rows.append((vc, band, ds[-1]))
        d_low.append(ds[0])
        d_high.append(ds[-1])
        guess = 1.1 * max(ds)
    with open(folder / "line_tuning.dat", "w") as out:
        out.write("# VCTRL (V), band, VCTRL (V), delay t0p to t4p (ps); written by benches/line.py\n")
        for vc, band, d in rows:
            out.write(f"{vc:.6f} {band} {vc:.6f} {d * 1e12:.4f}\n")
    try:
        bf = band_figures(d_low, d_high)
    except LineError as error:
        fail(str(error))
    for band in range(16):
        print(f"f_lo_b{band} = {bf['f_lo'][band]:.5f}")
        print(f"f_hi_b{band} = {bf['f_hi'][band]:.5f}")
        print(f"delay_lo_ps_b{band} = {d_low[band] * 1e12:.3f}")
        print(f"delay_hi_ps_b{band} = {d_high[band] * 1e12:.3f}")
    print(f"f_low_ghz = {bf['f_low_ghz']:.5f}")
    print(f"f_high_ghz = {bf['f_high_ghz']:.5f}")
    print(f"overlap_min_pct = {bf['overlap_min_pct']:.3f}")
    print(f"harmonic_margin_ratio = {bf['harmonic_margin_ratio']:.4f}")

    # 3. lock voltage and local gain in the bands that lock 4 and 2 GHz. At 4 GHz in a running
    # line (a continuous input, as in lock: its delay is a few ps shorter than one pulse's); at
    # 2 GHz from one pulse, as the range (a running line at 2 GHz costs twice the time).
    def running_delay(band, vc, tag):
        period = 1 / F_4G
        name = f"run_b{band}_{tag}"
        t_stop = (RUN_FROM_CYCLES + RUN_CYCLES + 1) * period + 20e-12
        t, (t0, t4) = runner.run(name, run_deck(band, vc, period, t_stop, LOCK_STEP).replace("{dat}", f"{name}.dat"), 2,
                                 [run_deck(band, vc, period, t_stop, s).replace("{dat}", f"{name}_r{'_r' * k}.dat")
                                  for k, s in enumerate(RETRY_STEPS)])
        t_from = RUN_FROM_CYCLES * period
        try:
            return 0.5 * (mean_delay(t, t0, t4, level, t_from, "rise") + mean_delay(t, t0, t4, level, t_from, "fall"))
        except MeasureError as error:
            fail(f"band {band} at {vc:.4f} V, 4 GHz: {error}")

    lock = {}
    for tag, f_in in (("4g", F_4G), ("2g", 2e9)):
        target = 0.5 / f_in
        # the band whose window centre is nearest half a period first; where the lock lies outside
        # the window in it (a running line is some ps faster than one pulse), the next nearest
        tried = []
        for band in bands_for(d_low, d_high, target):
            dl, dh = d_low[band], d_high[band]
            v0 = vlo + (target - dl) / (dh - dl) * (vhi - vlo)
            v1 = v0 + 0.02 if v0 + 0.02 < vhi else v0 - 0.02
            count = iter(range(1000))
            if tag == "4g":
                f = lambda x: running_delay(band, x, f"lock_{next(count)}")
            else:
                f = lambda x: delay(band, x, target, LOCK_STEP, f"lock{tag}_{next(count)}")
            try:
                vl, dlock, _ = secant(f, target, v0, v1, LOCK_TOL_S, 6, vlo, vhi)
                break
            except LineError as error:
                tried.append(f"band {band}: {error}")
        else:
            fail(f"{tag}: no band locks inside the window ({'; '.join(tried) or 'none holds half a period'})")
        for line in tried:
            print(f"note: {tag} lock not found in {line}")
        if tag == "4g":
            d_plus = running_delay(band, vl + GAIN_STEP_V, "gain_p")
            d_minus = running_delay(band, vl - GAIN_STEP_V, "gain_m")
        else:
            d_plus = delay(band, vl + GAIN_STEP_V, target, LOCK_STEP, f"gain{tag}_p")
            d_minus = delay(band, vl - GAIN_STEP_V, target, LOCK_STEP, f"gain{tag}_m")
        kdl = (d_plus - d_minus) / (2 * GAIN_STEP_V)
        lock[tag] = (band, vl, kdl)
        print(f"band_{tag} = {band}")
        print(f"vlock_{tag}_v = {vl:.5f}")
        print(f"kdl_{tag}_ps_per_v = {kdl * 1e12:.3f}")
        print(f"delay_lock_{tag}_ps = {dlock * 1e12:.3f}")

    # 4. spacings and duties at the 4 GHz lock point, with every tap output's real load
    if not args.skew:
        print(f"ngspice_runs = {runner.runs}")
        return
    band, vc, kdl = lock["4g"]
    period = 1 / F_4G
    dac_v = dac_op(runner)
    for attempt in range(2):
        bias_v = bias_op(runner, vc)
        name = f"skew{attempt}"
        t, w = runner.run(name, skew_deck(band, vc, period, bias_v, dac_v).replace("skew.dat", f"{name}.dat"), 8)
        ph, t0, t4, i_line, i_bias = w[:4], w[4], w[5], w[6], w[7]
        try:
            d_lock = 0.5 * (mean_delay(t, t0, t4, level, SKEW_FROM, "rise") + mean_delay(t, t0, t4, level, SKEW_FROM, "fall"))
        except MeasureError as error:
            fail(f"4 GHz run: {error}")
        if abs(d_lock - period / 2) <= SKEW_LOCK_TOL_S:
            break
        if attempt == 1:
            fail(f"4 GHz run with the real loads: the line's delay is {d_lock * 1e12:.2f} ps, more than "
                 f"{SKEW_LOCK_TOL_S * 1e12:.1f} ps off half a period after one correction")
        vc += (period / 2 - d_lock) / kdl
    print(f"skew_runs = {attempt + 1}")
    try:
        err_r, worst_r, n_r = phase_spacings(t, ph, period, level, SKEW_FROM, "rise")
        err_f, worst_f, _ = phase_spacings(t, ph, period, level, SKEW_FROM, "fall")
        duties = [duty(t, p, period, level, SKEW_FROM) for p in ph]
    except MeasureError as error:
        fail(f"4 GHz run: {error}")
    sel = t >= SKEW_FROM
    p_line = -np.mean(i_line[sel]) * vdd
    p_bias = -np.mean(i_bias[sel]) * vdd
    print(f"line_delay_lock_ps = {d_lock * 1e12:.3f}")
    print(f"vctrl_skew_v = {vc:.5f}")
    for name, e in zip(("0", "90", "180", "270"), err_r):
        print(f"tap_err_{name}_ps = {e * 1e12:.3f}")
    for name, e in zip(("0", "90", "180", "270"), err_f):
        print(f"tap_err_fall_{name}_ps = {e * 1e12:.3f}")
    for name, d in zip(("0", "90", "180", "270"), duties):
        print(f"duty_{name}_pct = {d * 100:.3f}")
    print(f"tap_skew_ps = {worst_r * 1e12:.3f}")
    print(f"tap_skew_fall_ps = {worst_f * 1e12:.3f}")
    print(f"skew_cycles = {n_r}")
    print(f"p_line_4g_uw = {p_line * 1e6:.2f}")
    print(f"p_bias_4g_uw = {p_bias * 1e6:.2f}")
    print(f"ngspice_runs = {runner.runs}")


if __name__ == "__main__":
    from kniq.benchcpu import report_at_exit  # noqa: E402
    report_at_exit()
    main()
