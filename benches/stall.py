#!/usr/bin/env python3
"""Bench stall: whether any trim code set stops a phase of the IP, in transient.

A pair of codes of the duty DAC (kniq_ddac) and the shift DAC (kniq_sdac) on one buffer input bi
stops that phase when the currents of the two DACs that delay an edge hold bi on one side of the
buffer's switching threshold. This bench runs the whole analog IP with its DACs as shipped, at
each of a row of code sets and at two input frequencies, and judges every phase (model/kniq/
stall.py).

Run by `tclsh scripts/deck.tcl stall CORNER 1 [--freqs 4,2] [--sets NAME,NAME,...]` or `make sim
BENCH=stall CORNER=...` (benches/sweeps.toml; no row reads it). It writes plain ngspice decks into
$SIGNOFF_DIR from $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the leaf blocks and the kit cells they use),
with cells/kniq_line.sp and a copy of cells/kniq_ana.sp whose net vctrl is a port (benches/
charge.py's bench_parent: nothing else changed), one transient a code set and frequency, up to
$KNIQ_JOBS at once (model/kniq/pool.py).

The circuit (transistors; kit devices and kit cells only): kniq_ana as shipped (line, taps, both
PFDs and pumps, loop capacitor, bias, divider, the four buffers with their duty and shift DACs,
the four detector slices and comparators); the link clock CKP/CKN, pulses with 15 ps edges through
50 ohm, at the run's frequency and duty; VCTRL held by the bench's source at the band's lock level
(below); PRESET low and EN high from the start (the PFDs and pumps act into the held source); SEL 1;
pump code 3; every code bit (band, pump code, EN, PRESET, SEL and each DAC's every bit) from a kit
INVx1 of its own, as the logic's cells drive them in the IP; 8 fF on each phase, kit-cell loads on
CKL, EARLY and DET0..DET3 (as benches/charge.sp). No operating point (uic, as bench loop: the whole
IP's fails): the supplies ramp in 0.1 ns, the clock starts at 0.2 ns, the window begins SETTLE_S
after it (the ladders and gate dividers of the DACs settle in some ns at ss) and is WINDOW_PERIODS
whole input periods long.

Band and VCTRL. At 4 GHz, bench loop's band and its lock VCTRL, the levels bench charge takes
about the loop's lock (benches/charge.py, CORNER_DEFAULTS: bands 2 / 1 / 4 at tt / ss / ff). At 2
GHz, the band that the band search would pick: the slowest band whose line delay at VMID is still
shorter than half a period (the search's "largest band still early"), and the VCTRL where that
band's delay curve crosses half a period, both on the committed block-parameter file of the corner
(tests/cases/params_CORNER.json, bench model's transistor block runs: its line_delay_s curves,
lock_voltage of model/kniq/params.py). Each run measures the line delay it got: line_delay_error_ps,
the mean of the rising and falling PFDs' input errors (FB - REF, FB_N - REF_N), so that the
held level's distance from the lock is printed, not assumed.

Code sets, each on all four phases at once (duty code, shift code):
    d0_s0, d0_s127, d511_s0, d511_s127   the corner pairs
    mid                                  (256, 64), no move
    trim40, trim60                       the codes where the per-phase trim (TrimPP, model/kniq/
                                         logic.py) ends on the corner's nominal plant at a 40 or
                                         60 % input at the run's frequency; these differ by phase
                                         (the true taps PH0, PH90 against the complement taps
                                         PH180, PH270), and the run's link clock has that duty
The trim's plant (trim_codes): bench loop's nominal plant of the corner (benches/loop.py,
NOMINAL_PLANT: the phases' high times and spacings at the middle codes from bench loop's CI run,
the duty DAC's LSB and the shift DAC's sampled table from bench act at 4 GHz), its high times
moved by (duty - 0.5) T (longer on PH0 and PH90, shorter on PH180 and PH270) and the complement
taps' rising edges by (duty - 0.5) T, at the run's period; TrimPP at the run's RATE (0 at 2 GHz,
3 at 4 GHz) from reset. Where the trim saturates (cal_fail), its codes at saturation are the set
(trim*_saturated = 1 says so).

A VM run: one kniq_buf, a DC sweep of its input; VM is where its first inverter's output equals
its input (vm_v).

Printed figures (`name = number`), for each run R = f<GHz>_<set>:
    R_input_edges              rising edges of CKP in the window (WINDOW_PERIODS)
    R_ph<k>_edges              rising edges of PHk in the same window; R_ph<k>_gap_periods the
                               longest time with no rising edge of PHk, in periods
    R_ph<k>_min_v, R_ph<k>_max_v    PHk's lowest and highest level over the window
    R_bi<k>_max_v, R_bi<k>_min_v    bi's highest and lowest level over the window
    R_bi<k>_peak_v, R_bi<k>_trough_v  the weakest period's: least of the periods' highest levels,
                               greatest of their lowest
    R_bi<k>_held_high_v, R_bi<k>_held_low_v   the weakest period's held levels: the highest level
                               that bi holds for a quarter period without a break, and the lowest
    R_bi<k>_margin_v           min(held_high - VM, VM - held_low): negative where a period did not
                               take bi across VM and hold it there (a node that dips past VM after
                               an edge and comes back to VM has a trough under VM and no margin)
    R_bi<k>_drift_v            the window's second half's swing less its first half's
    R_ph<k>_ok                 1: toggles every period (edges equal to the input's, no gap over 1.5
                               periods), full swing (min <= 0.1 VDD, max >= 0.9 VDD), and margin
                               >= MARGIN_FRACTION x VDD
    R_margin_v, R_worst_phase  the least margin of the four and its phase
    R_line_delay_error_ps, R_vctrl_v, R_band, R_duty_in
    R_du<k>, R_sh<k>           the codes of the run, a phase
and over the runs: vm_v, margin_required_v (0.1 VDD), stall_margin_v (the least margin over every
run), stall_worst_run (its index in the order printed, runs = their count), stalled_phases (the
phases over every run that are not ok), stall_ok (1 only when every phase of every run is ok and
every code set at both frequencies was run; a run limited by --freqs or --sets prints
stall_ok_partial in its place). It exits non-zero when a simulation fails, stops short, or a
waveform cannot be measured.
"""

import argparse
import json
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from kniq.measure import MeasureError, edges, phase_errors, read_wrdata  # noqa: E402
from kniq.params import lock_voltage  # noqa: E402
from kniq.pool import Pool, jobs_from_env  # noqa: E402
from kniq.stall import MARGIN_FRACTION, judge_phase, phase_ok, switching_threshold, worst  # noqa: E402

BENCH = "stall"
FREQS_GHZ = (4, 2)
DUTY_BITS, SHIFT_BITS = 9, 7
DUTY_MID, SHIFT_MID = 256, 64
FIXED_SETS = {"d0_s0": (0, 0), "d0_s127": (0, 127), "d511_s0": (511, 0), "d511_s127": (511, 127),
              "mid": (DUTY_MID, SHIFT_MID)}
TRIM_SETS = {"trim40": 0.40, "trim60": 0.60}
SET_NAMES = tuple(FIXED_SETS) + tuple(TRIM_SETS)
ICP = 3
TEDGE = 15e-12
RSRC = 50.0
T_RAMP = 0.1e-9
T_CLK = 0.2e-9
SETTLE_S = 5e-9            # from the clock's start to the window (at tt, set d0_s0, the line starts some
                           # 2 ns after the clock and bi's peak then settles with about 1 ns)
WINDOW_PERIODS = 12
TSTEP = 1e-12
TMAX_RETRY_S = (1e-12, 0.75e-12)
CLOAD = 8e-15
PHASES = ("ph0", "ph90", "ph180", "ph270")
BI = ("bi0", "bi90", "bi180", "bi270")
COLUMNS = ("ckp",) + PHASES + BI + ("ref", "fb", "ref_n", "fb_n")
WAVE = "stall_wave.txt"
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters|"
                        r"[Uu]nknown subckt|[Cc]ould not find", re.M)
STEP_TOO_SMALL = re.compile(r"Timestep too small", re.I)
RATE_OF_GHZ = {4: 3, 2: 0}      # the logic's RATE field at the input (kniq_pkg: 0 for 2.0 to 2.5 GHz)


class StallError(RuntimeError):
    """A simulation failed or a waveform could not be measured: the bench exits non-zero."""


def fail(message):
    print(f"{BENCH} bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise StallError(f"${name} is not set: run this bench through scripts/deck.tcl or signoff")
    return value


# ---- band and VCTRL

def corner_key(corner):
    return str(corner).split("_")[0].lower()


def band_and_vctrl(corner, fin_hz):
    """(band, VCTRL) of the run at corner and input frequency (see the module's docstring)."""
    key = corner_key(corner)
    if fin_hz == 4e9:
        import charge
        if key not in charge.CORNER_DEFAULTS:
            raise StallError(f"bench charge has no band and lock VCTRL for corner {corner}")
        band, _, vctrl = charge.CORNER_DEFAULTS[key]
        return band, vctrl
    path = ROOT / "tests" / "cases" / f"params_{corner}.json"
    if not path.is_file():
        raise StallError(f"no block-parameter file for corner {corner}")
    data = json.loads(path.read_text())
    return searched_band(data["line_delay_s"], data["vmid_v"], 0.5 / fin_hz)


def searched_band(curves, vmid, half_period):
    """(band, VCTRL): the slowest band whose delay at VMID is shorter than half_period (each curve
    a list of (VCTRL, delay) points, band 0 first, delay falling with VCTRL), and its lock VCTRL.
    Raises StallError when no band is that fast or the band's curve does not cross half a period."""
    at_vmid = []
    for band, curve in enumerate(curves):
        v = [p[0] for p in curve]
        d = [p[1] for p in curve]
        if not v[0] <= vmid <= v[-1]:
            raise StallError(f"band {band}'s delay curve does not reach VMID {vmid:.4f} V")
        at_vmid.append(float(np.interp(vmid, v, d)))
    early = [b for b, d in enumerate(at_vmid) if d < half_period]
    if not early:
        raise StallError(f"no band is faster than {half_period * 1e12:.1f} ps at VMID")
    band = max(early)
    curve = curves[band]
    try:
        vctrl = lock_voltage([p[0] for p in curve], [p[1] for p in curve], half_period)
    except MeasureError as error:
        raise StallError(f"band {band}: {error}") from None
    return band, vctrl


# ---- trim codes at a 40 or 60 % input

def trim_codes(corner, fin_hz, duty_in):
    """(duty codes, shift codes, saturated): where TrimPP ends on the corner's nominal plant at
    input duty duty_in and frequency fin_hz (see the module's docstring)."""
    import loop
    from kniq.logic import TrimPP, run_trim
    from kniq.trimplant import TrimPlant, TrimPlantError, linear_table, read_shift_table
    key = corner_key(corner)
    if key not in loop.NOMINAL_PLANT:
        raise StallError(f"no nominal trim plant for corner {corner}")
    fig = loop.NOMINAL_PLANT[key]
    ps, t4 = 1e-12, 250e-12
    period = 1.0 / fin_hz
    move = (duty_in - 0.5) * period
    # high times at the middle codes: bench loop's duties at 4 GHz as a high-time offset in ps
    # from half its period, kept at this period; the true taps longer by move, the complement
    # taps shorter
    h0 = [(d / 100 - 0.5) * t4 + period / 2 + (move if k < 2 else -move) for k, d in enumerate(fig["duty_pct"])]
    r0 = [0.0]
    for s in fig["spacing_ps"][:3]:
        r0.append(r0[-1] + period / 4 + s * ps)
    r0 = [r + (move if k >= 2 else 0.0) for k, r in enumerate(r0)]
    try:
        vs, vh = read_shift_table(ROOT / "tests" / "cases" / f"act_sdac_sampled_{corner}.csv", SHIFT_BITS,
                                  interpolate=True)
        plant = TrimPlant(period, h0, r0, [linear_table(fig["duty_lsb_ps"] * ps, DUTY_BITS)] * 4, [vs] * 4,
                          [vh] * 4, [(period / 2, period / 2, period / 4, period / 4)] * 4)
    except TrimPlantError as error:
        raise StallError(f"the trim plant at {corner}: {error}") from None
    result = run_trim(plant, TrimPP(rate=RATE_OF_GHZ[round(fin_hz / 1e9)]), max_slots=loop.TRIM_MAX_SLOTS)
    if not result["sat"] and result["cycles"] is None:
        raise StallError(f"TrimPP neither settles nor saturates at {corner}, {fin_hz / 1e9:g} GHz, "
                         f"{duty_in * 100:g} % input")
    o = result["outputs"]
    return tuple(o.duty), tuple(o.shift), bool(result["sat"])


# ---- the decks

def bits(code, width):
    return [(code >> k) & 1 for k in range(width)]


def driver(name, level, net):
    """A code input: a source giving the complement of `level` (0 or 1) through a kit inverter."""
    return [f"v{name} {name}_b 0 {{vdd*{1 - level}}}", f"x{name} 0 vdd_tb {name}_b {net} INVx1_ASAP7_75t_R"]


def stall_deck(parent, header, netlist, band, vctrl, fin_hz, duty_in, duty_codes, shift_codes, tmax, t_stop,
               title):
    """The text of one transient: the whole IP at held VCTRL and fixed codes."""
    lines = [f"* KNIQ bench stall: {title} (written by benches/stall.py)",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'cells' / 'kniq_line.sp'}", f".include {parent}",
             f".param fin={fin_hz:.6g} duty_in={duty_in:.6g} tedge={TEDGE:.6g} rsrc={RSRC:g}",
             f".param vhold={vctrl:.6g} t_ramp={T_RAMP:.6g} t_clk={T_CLK:.6g} t_stop={t_stop:.6e}",
             f".param tstep={TSTEP:.6g} tmax={tmax:.6g} cload={CLOAD:.6g}",
             "* supplies (the IP's and the bench's own), the held VCTRL",
             "vdd_ip vdd_ip 0 pwl(0 0 {t_ramp} {vdd})", "vdd_tb vdd_tb 0 pwl(0 0 {t_ramp} {vdd})",
             "vhold vctrl_h 0 pwl(0 0 {t_ramp} {vhold})",
             "* the link clock: differential, 15 ps edges, 50 ohm",
             "vckp ckp_s 0 pulse(0 {vdd} {t_clk} {tedge} {tedge} {duty_in/fin-tedge} {1/fin})",
             "vckn ckn_s 0 pulse({vdd} 0 {t_clk} {tedge} {tedge} {duty_in/fin-tedge} {1/fin})",
             "rckp ckp_s ckp {rsrc}", "rckn ckn_s ckn {rsrc}",
             f"* codes, each bit from a kit inverter of its own: band {band}, pump code {ICP}, EN 1, PRESET 0, SEL 1"]
    for k, b in enumerate(bits(band, 4)):
        lines += driver(f"db{k}", b, f"b{k}")
    for k, b in enumerate(bits(ICP, 4)):
        lines += driver(f"di{k}", b, f"icp{k}")
    lines += driver("den", 1, "en") + driver("dpre", 0, "preset")
    lines += driver("dsel0", 1, "sel0") + driver("dsel1", 0, "sel1")
    du, sh = [], []
    for p in range(4):
        lines.append(f"* phase {p}: duty code {duty_codes[p]}, shift code {shift_codes[p]}")
        for k, b in enumerate(bits(duty_codes[p], DUTY_BITS)):
            lines += driver(f"du{p}_{k}", b, f"du{p}_{k}")
            du.append(f"du{p}_{k}")
        for k, b in enumerate(bits(shift_codes[p], SHIFT_BITS)):
            lines += driver(f"sh{p}_{k}", b, f"sh{p}_{k}")
            sh.append(f"sh{p}_{k}")
    lines += ["* device under test: kniq_ana with VCTRL as its last port",
              "xdut ckp ckn ph0 ph90 ph180 ph270 ckl early early_n fbact det0 det1 det2 det3",
              "+ b0 b1 b2 b3 icp0 icp1 icp2 icp3 preset en sel0 sel1",
              "+ " + " ".join(du), "+ " + " ".join(sh), "+ vdd_ip 0 vctrl_h kniq_ana_charge",
              "* loads: 8 fF a phase; kit-cell inputs on CKL, EARLY, EARLY_N, FBACT and DET0..DET3",
              "cph0 ph0 0 {cload}", "cph90 ph90 0 {cload}", "cph180 ph180 0 {cload}", "cph270 ph270 0 {cload}",
              "xlckl 0 vdd_tb ckl ckl_load INVx2_ASAP7_75t_R", "xlearly 0 vdd_tb early early_load INVx1_ASAP7_75t_R",
              "xlearlyn 0 vdd_tb early_n early_n_load INVx1_ASAP7_75t_R",
              "xlfbact 0 vdd_tb fbact fbact_load INVx1_ASAP7_75t_R",
              "xldet0 0 vdd_tb det0 det0_load INVx1_ASAP7_75t_R", "xldet1 0 vdd_tb det1 det1_load INVx1_ASAP7_75t_R",
              "xldet2 0 vdd_tb det2 det2_load INVx1_ASAP7_75t_R", "xldet3 0 vdd_tb det3 det3_load INVx1_ASAP7_75t_R",
              "* trap integration and KLU, no operating point, as bench loop",
              ".option method=trap klu",
              ".tran {tstep} {t_stop} 0 {tmax} uic",
              ".control", "run", "set numdgt=12",
              f"wrdata {WAVE} v(ckp) " + " ".join(f"v({p})" for p in PHASES) + " "
              + " ".join(f"v(xdut.{b})" for b in BI) + " v(xdut.ref) v(xdut.fb) v(xdut.ref_n) v(xdut.fb_n)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def vm_deck(header, netlist):
    return "\n".join([
        "* KNIQ bench stall: the switching threshold of kniq_buf's first inverter (written by benches/stall.py)",
        f".include {header}", f".include {netlist}",
        "vdd vdd 0 {vdd}", "vin in 0 0", "xbuf in out vdd 0 kniq_buf", f"cout out 0 {CLOAD:g}",
        ".dc vin 0 {vdd} 0.5m", ".control", "run", "set numdgt=12", "wrdata stall_vm.txt v(in) v(xbuf.mid)",
        ".endc", ".end", ""])


def check_log(done, log, what):
    bad = ERROR_LINE.search(log)
    if done.returncode != 0 or bad:
        raise StallError(f"ngspice failed on {what} (exit {done.returncode}): {bad[0] if bad else 'see its log'}")


def run_vm(pool, folder, header, netlist):
    deck = folder / "stall_vm.sp"
    deck.write_text(vm_deck(header, netlist))
    done = pool.run(["ngspice", "-b", deck.name], cwd=folder)
    log = done.stdout + done.stderr
    (folder / "stall_vm.log").write_text(log)
    check_log(done, log, deck.name)
    vin, (v_in, v_mid) = read_wrdata(folder / "stall_vm.txt", 2)
    return switching_threshold(v_in, v_mid)


class Run:
    """One transient: a code set at one frequency."""

    def __init__(self, corner, fin_ghz, name, duty_in, duty_codes, shift_codes, saturated=None):
        self.corner, self.fin_ghz, self.name = corner, fin_ghz, name
        self.duty_in, self.duty_codes, self.shift_codes, self.saturated = duty_in, duty_codes, shift_codes, saturated
        self.tag = f"f{fin_ghz}_{name}"
        self.fin = fin_ghz * 1e9
        self.period = 1.0 / self.fin
        self.band, self.vctrl = band_and_vctrl(corner, self.fin)
        self.t_from = T_CLK + SETTLE_S
        self.t_stop = self.t_from + (WINDOW_PERIODS + 0.5) * self.period


def simulate(pool, folder, header, netlist, parent, run, tmax0):
    """Write and run one transient in its own folder (again at a smaller largest step where the
    solver stops on a time step too small); returns the wrdata file."""
    sub = folder / run.tag
    sub.mkdir(parents=True, exist_ok=True)
    tries = [tmax0] + [x for x in TMAX_RETRY_S if x < tmax0]
    for k, tmax in enumerate(tries):
        deck = sub / "stall_run.sp"
        deck.write_text(stall_deck(parent, header, netlist, run.band, run.vctrl, run.fin, run.duty_in,
                                   run.duty_codes, run.shift_codes, tmax, run.t_stop,
                                   f"{run.corner}, {run.fin_ghz} GHz, {run.duty_in * 100:g} % input, set "
                                   f"{run.name}, tmax {tmax * 1e12:g} ps"))
        wave = sub / WAVE
        if wave.exists():
            wave.unlink()
        done = pool.run(["ngspice", "-b", deck.name], cwd=sub)
        log = done.stdout + done.stderr
        (sub / "stall_run.log").write_text(log)
        if not STEP_TOO_SMALL.search(log):
            break
        (sub / f"stall_run_try{k}.log").write_text(log)
    check_log(done, log, f"{run.tag} (log in {sub}/stall_run.log)")
    run.cpu_s = done.cpu_s
    run.tmax = tmax
    return wave


def measure(run, wave, vdd, vm):
    """The verdicts of the four phases and the line delay error of one run."""
    t, cols = read_wrdata(wave, len(COLUMNS))
    v = dict(zip(COLUMNS, cols))
    if t[-1] < 0.999 * run.t_stop:
        raise MeasureError(f"{run.tag}: the run stopped at {t[-1]:.4g} s, short of {run.t_stop:.4g} s")
    verdicts = [judge_phase(t, v[p], v[b], v["ckp"], vdd, vm, run.t_from, run.period, WINDOW_PERIODS, p.upper())
                for p, b in zip(PHASES, BI)]
    ref = edges(t, v["ref"], vdd / 2, "rise", "REF")
    ref = ref[(ref >= run.t_from) & (ref < run.t_from + (WINDOW_PERIODS - 1) * run.period)]
    refn = edges(t, v["ref_n"], vdd / 2, "rise", "REF_N")
    refn = refn[(refn >= run.t_from) & (refn < run.t_from + (WINDOW_PERIODS - 1) * run.period)]
    if ref.size < 2 or refn.size < 2:
        raise MeasureError(f"{run.tag}: REF or REF_N has fewer than two edges in the window")
    _, err = phase_errors(ref, edges(t, v["fb"], vdd / 2, "rise", "FB"), run.period)
    _, err_n = phase_errors(refn, edges(t, v["fb_n"], vdd / 2, "rise", "FB_N"), run.period)
    run.line_delay_error = 0.5 * (float(np.mean(err)) + float(np.mean(err_n)))
    return verdicts


def print_run(run, verdicts):
    r = run.tag
    print(f"{r}_band = {run.band}")
    print(f"{r}_vctrl_v = {run.vctrl:.5f}")
    print(f"{r}_duty_in = {run.duty_in:.3f}")
    if run.saturated is not None:
        print(f"{r}_trim_saturated = {int(run.saturated)}")
    for k in range(4):
        print(f"{r}_du{k} = {run.duty_codes[k]}")
        print(f"{r}_sh{k} = {run.shift_codes[k]}")
    print(f"{r}_line_delay_error_ps = {run.line_delay_error * 1e12:.3f}")
    print(f"{r}_tmax_ps = {run.tmax * 1e12:g}")
    print(f"{r}_cpu_s = {run.cpu_s:.1f}")
    print(f"{r}_input_edges = {verdicts[0].input_rising}")
    for k, x in enumerate(verdicts):
        p = PHASES[k][2:]
        print(f"{r}_ph{p}_edges = {x.rising}")
        print(f"{r}_ph{p}_gap_periods = {x.gap_periods:.3f}")
        print(f"{r}_ph{p}_min_v = {x.ph.low:.4f}")
        print(f"{r}_ph{p}_max_v = {x.ph.high:.4f}")
        print(f"{r}_bi{p}_max_v = {x.bi.high:.4f}")
        print(f"{r}_bi{p}_min_v = {x.bi.low:.4f}")
        print(f"{r}_bi{p}_peak_v = {x.bi.weakest_peak:.4f}")
        print(f"{r}_bi{p}_trough_v = {x.bi.weakest_trough:.4f}")
        print(f"{r}_bi{p}_held_high_v = {x.bi.held_high:.4f}")
        print(f"{r}_bi{p}_held_low_v = {x.bi.held_low:.4f}")
        print(f"{r}_bi{p}_margin_v = {x.margin:.4f}")
        print(f"{r}_bi{p}_drift_v = {x.bi.drift:.4f}")
        print(f"{r}_ph{p}_ok = {int(phase_ok(x))}")
    k, x = worst(verdicts, lambda y: y.margin)
    print(f"{r}_margin_v = {x.margin:.4f}")
    print(f"{r}_worst_phase = {PHASES[k][2:]}")
    print(f"{r}_ok = {int(all(phase_ok(y) for y in verdicts))}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/stall.py")
    parser.add_argument("--freqs", default=",".join(str(f) for f in FREQS_GHZ),
                        help="input frequencies in GHz, of 4 and 2 (default both)")
    parser.add_argument("--sets", default=",".join(SET_NAMES), help="code sets (default all): " + ", ".join(SET_NAMES))
    args = parser.parse_args(argv)
    try:
        freqs = [int(x) for x in args.freqs.split(",") if x.strip()]
        sets = [x.strip() for x in args.sets.split(",") if x.strip()]
        if not freqs or any(f not in FREQS_GHZ for f in freqs) or len(set(freqs)) != len(freqs):
            raise StallError(f"--freqs {args.freqs}: a list of {FREQS_GHZ}, each once")
        if not sets or any(s not in SET_NAMES for s in sets) or len(set(sets)) != len(sets):
            raise StallError(f"--sets {args.sets}: a list of {', '.join(SET_NAMES)}, each once")
        import charge
        from loop import corner_tmax
        corner = environment("SIGNOFF_CORNER")
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        folder.mkdir(parents=True, exist_ok=True)
        parent = folder / "kniq_ana_charge.sp"    # bench charge's copy: kniq_ana_charge, VCTRL a port
        parent.write_text(charge.bench_parent((ROOT / "cells" / "kniq_ana.sp").read_text(), "none"))
        runs = []
        for f in freqs:
            for s in sets:
                if s in FIXED_SETS:
                    d, c = FIXED_SETS[s]
                    runs.append(Run(corner, f, s, 0.5, (d,) * 4, (c,) * 4))
                else:
                    duty, shift, sat = trim_codes(corner, f * 1e9, TRIM_SETS[s])
                    runs.append(Run(corner, f, s, TRIM_SETS[s], duty, shift, sat))
        tmax0 = corner_tmax(corner)
        with Pool(jobs=jobs_from_env()) as pool:
            vm_job = pool.submit(run_vm, pool, folder, header, netlist)
            waves = pool.map(lambda r: simulate(pool, folder, header, netlist, parent, r, tmax0), runs)
            vm = vm_job.result()
        print(f"corner = {corner}")
        print(f"vm_v = {vm:.4f}")
        print(f"margin_required_v = {MARGIN_FRACTION * vdd:.4f}")
        print(f"window_periods = {WINDOW_PERIODS}")
        print(f"settle_ns = {SETTLE_S * 1e9:g}")
        results = []
        for r, w in zip(runs, waves):
            verdicts = measure(r, w, vdd, vm)
            print_run(r, verdicts)
            results.append((r, verdicts))
        k, (r_worst, v_worst) = worst(results, lambda rv: min(x.margin for x in rv[1]))
        stalled = sum(not phase_ok(x) for _, vs in results for x in vs)
        print(f"runs = {len(results)}")
        print(f"stall_margin_v = {min(x.margin for x in v_worst):.4f}")
        print(f"stall_worst_run = {k}")
        print(f"stalled_phases = {stalled}")
        every = set(freqs) == set(FREQS_GHZ) and set(sets) == set(SET_NAMES)
        print(f"{'stall_ok' if every else 'stall_ok_partial'} = {int(stalled == 0)}")
    except (StallError, MeasureError) as error:
        fail(str(error))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
