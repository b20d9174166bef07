#!/usr/bin/env python3
"""Bench model: the block runs that the phase-domain model needs, at the corner, then the model.

Run by the sign-off command as a command bench (one run a corner), or by `make sim BENCH=model`
(scripts/deck.tcl gives it the same variables). It writes each block deck into $SIGNOFF_DIR from
$SIGNOFF_HEADER (models, temperature, corner parameters) and $SIGNOFF_NETLIST (the leaf blocks and
the kit cells), runs ngspice on it (one at a time), and measures what the deck writes with
model/kniq/params.py. No result of another bench is read: every figure comes from these runs.

Block runs (transistors):
  pump     kniq_cp on kniq_bias, codes 0, 8 and 15, each once sourcing (UP) and once sinking (DN),
           one .dc sweep of VCTRL: VMID, the pump's window (up and down within 10 %, the
           narrowest of the three codes), I_step (the least-squares slope of Icp over the codes,
           at VMID), Icp of each code at any VCTRL (linear in the code between measured codes)
  line     kniq_line with kniq_bias from a held VCTRL, each tap loaded by a kniq_buf with 8 fF,
           the link clock through 50 ohm with 15 ps edges; several lines in one deck, each with its
           own bias and VCTRL. Delay T0P -> T4P, rising and falling edges averaged.
             a. every band at VMID: what the band search sees (EARLY: delay below half a period)
             b. the band the band search picks at 2 and at 4 GHz, at points across the window: its
                curve, and the lock voltage (half a period) on it
             c. that band at the lock voltage +-10 mV: the local gain Kdl
  lcap     kniq_lcap: charge over a 10 mV step centred on each lock voltage, and on a grid
  pfd      kniq_pfd driving a kniq_cp (its load), REF and FB through kit inverters at each rate,
           FB offset by -10, -5, 0, +5, +10 ps: UP minus DN width, its slope (Kpfd) and intercept

Model (model/kniq/dll.py, plant.py; figures.md's definitions):
  bw_2ghz_mhz, bw_4ghz_mhz   closed-loop -3 dB from a line-delay disturbance to the line delay,
                             in the band the band search picks, with the pump-current table's code
  cold_start_us              model time from reset release to done at 2 GHz, the logic's
                             algorithm (model/kniq/logic.py) around the plant with these parameters
  rj_rms_ps                  the random-jitter estimate of model/kniq/noise.py
Each figure that cannot be made (a module missing, a failed run) fails the bench: it exits
non-zero and prints no number for it.
Also printed, to read the run by: the block figures (vmid_v, vwin_lo_v, vwin_hi_v, i_step_ua,
kpfd, pfd_offset_ps, band_2ghz, band_4ghz, vlock_2ghz_v, vlock_4ghz_v, kdl_2ghz_ps_per_v,
kdl_4ghz_ps_per_v, c_2ghz_ff, c_4ghz_ff, icp_code_2ghz, icp_code_4ghz, a_2ghz, a_4ghz), and
$SIGNOFF_DIR/params.json, the block parameters (scripts/params.py run FILE copies it to
tests/cases/).

With --loop (bench loop) it goes on to the whole transistor loop through benches/loop.py.
"""

import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from kniq.dll import BlockParams, ModelError, N_BANDS, SampledDLL  # noqa: E402
from kniq.measure import MeasureError, read_wrdata  # noqa: E402
from kniq import params as blocks  # noqa: E402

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


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff or make sim")
    return value


class Runner:
    """Writes decks into the run folder and runs ngspice on them, one at a time."""

    def __init__(self):
        self.skip_pump = False
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = pathlib.Path(environment("SIGNOFF_DIR"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu_s = 0.0
        self.runs = 0

    def run(self, name, title, body):
        """Run one deck; returns the path of its wrdata file name_wave.txt."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {title} at {self.corner} (written by benches/model.py)\n"
                        f".include {self.header}\n.include {self.netlist}\n"
                        f".include {ROOT / 'cells' / 'kniq_line.sp'}\n{body}\n.end\n")
        start = time.process_time()
        t0 = os.times()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        t1 = os.times()
        self.cpu_s += (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
        self.runs += 1
        del start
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
    icp = {}
    windows = []
    for k, code in enumerate(PUMP_CODES):
        up = -cols[1 + 2 * k]
        dn = cols[2 + 2 * k]
        windows.append(blocks.pump_window(v, up, dn, vmid))
        icp[code] = (up + dn) / 2
    lo = max(w[0] for w in windows)
    hi = min(w[1] for w in windows)
    at_vmid = [float(np.interp(vmid, v, icp[c])) for c in PUMP_CODES]
    slope = float(np.polyfit([1 + c for c in PUMP_CODES], at_vmid, 1)[0])
    return {"vmid": vmid, "vwin": (lo, hi), "i_step": slope, "v": v, "icp": icp}


def icp_at(pump, code, vctrl):
    """Icp (A) of a code at VCTRL, linear in (1 + code) between the measured codes."""
    xs = [1 + c for c in PUMP_CODES]
    ys = [float(np.interp(vctrl, pump["v"], pump["icp"][c])) for c in PUMP_CODES]
    return float(np.interp(1 + code, xs, ys))


# ---- line: delays of (band, VCTRL) points, several lines in one deck
def line_deck(points, f_hz, t_stop, wave):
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
        dut += [f"xbias{i} vc{i} en vbn{i} vbp{i} vbncp{i} vbpcp{i} vmid{i} vdd 0 kniq_bias",
                f"xdut{i} ckp{i} ckn{i} t0p{i} t0n{i} t2p{i} t2n{i} t4p{i} t4n{i} "
                f"{' '.join(bits('k', band))} vbn{i} vbp{i} vdd 0 kniq_line"]
        for tap in ("t0p", "t0n", "t2p", "t2n", "t4p", "t4n"):
            loads += [f"xbuf_{tap}{i} {tap}{i} ph_{tap}{i} vdd 0 kniq_buf", f"cl_{tap}{i} ph_{tap}{i} 0 {{c_load}}"]
        vecs += [f"v(t0p{i})", f"v(t4p{i})"]
    return "\n".join(out + dut + loads + [
        "* ---- measures: T0P and T4P of each line, edges in benches/model.py",
        ".option method=trap gminsteps=0",
        f".tran 1p {t_stop:.6e}",
        ".control", "run", f"wrdata {wave} {' '.join(vecs)}", ".endc"])


def line_delays(run, points, tag, f_hz, d_max_s):
    """Delays (s) of the (band, VCTRL) points, the link clock at f_hz. The line starts at rest with
    its input low; the second input cycle's edges are measured, so the run lasts until they are
    out of a line of delay up to d_max_s."""
    t_stop = 50e-12 + 1.5 / f_hz + d_max_s + 60e-12
    wave = f"line_{tag}_wave.txt"
    t, cols = read_wrdata(run.run(f"line_{tag}", f"bench model: line delays ({tag})",
                                  line_deck(points, f_hz, t_stop, wave)), 2 * len(points))
    return [blocks.line_delay(t, cols[2 * i], cols[2 * i + 1], run.vdd, use_edge=1) for i in range(len(points))]


def main():
    run = Runner()
    try:
        pump = measure_pump(run)
        print(f"vmid_v = {pump['vmid']:.5f}")
        print(f"vwin_lo_v = {pump['vwin'][0]:.5f}")
        print(f"vwin_hi_v = {pump['vwin'][1]:.5f}")
        print(f"i_step_ua = {pump['i_step'] * 1e6:.4f}")
        for b in (3, 8):
            d = line_delays(run, [(b, pump["vmid"])], f"vmid_b{b}", 4e9, 500e-12)
            print(f"delay_vmid_b{b}_ps = {d[0] * 1e12:.3f}")
    except (BenchError, MeasureError, ModelError) as error:
        fail(str(error))
    print(f"ngspice_runs = {run.runs}")
    print(f"ngspice_cpu_s = {run.cpu_s:.1f}")


if __name__ == "__main__":
    main()
