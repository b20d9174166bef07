#!/usr/bin/env python3
"""Bench djit: deterministic jitter of the four phases from supply ripple, VCTRL held (transistors).

Run by the sign-off command as a command bench (one run a corner), or by `make sim BENCH=djit`,
which gives it the same variables. It writes its decks into $SIGNOFF_DIR from $SIGNOFF_HEADER
(models, temperature, corner parameters), $SIGNOFF_NETLIST (the leaf blocks and kit cells), the
parents kniq_line and a copy of kniq_ana with the pump idle (see benches/djit.sp), and the body of
benches/djit.sp, and runs ngspice one run at a time.

1. The lock voltage (a search, clean supply, PRESET held so the pump's buffer holds VCTRL near the
   preset level vpre): in the band of the corner (table BAND), the vpre for which the line's delay
   T0 to T4 (the cell outputs t0p to t4p inside kniq_line at vdd/2, rising and falling edges
   averaged over the last LOCK_CYCLES input cycles or so) is half the 4 GHz period within
   SEARCH_TOL_S; secant steps from a first guess, at most SEARCH_RUNS runs. The band search picks
   the largest band still early at VMID, in which the lock voltage lies below VMID: when the
   table's band locks above VMID, the search moves one band down and starts again. A lock voltage
   outside the corner's control-voltage window (table WINDOW_V) voids the run.
2. The ripple run: 10 mV pp at 200 MHz on the IP's VDD, VCTRL preset to that voltage, PRESET
   released at T_REL and the pump idle from then on; the rising edges of PH0, PH90, PH180 and
   PH270 from T_REL + SETTLE_S over RIPPLE_PERIODS ripple periods; for each phase the peak-to-peak
   time-interval error against an ideal 4 GHz clock of fitted phase (model/kniq/tie.py).

Figures:
    dj_pp_ps                 the worst phase's peak-to-peak TIE (the row's figure)
    dj_ph0_ps .. dj_ph270_ps each phase's peak-to-peak TIE
    dj_t0_ps, dj_t4_ps       the same for the line's cell outputs t0p and t4p (inside kniq_line,
                             before the tap stages): the line's share against the taps' and
                             buffers'
    band, vpre_v             the band and the preset level found; search_runs; vmid_v (VMID, the
                             bias's output, which the band rule compares with)
    vlock_v                  VCTRL at that preset level (the pump's buffer holds VCTRL a little
                             off its input), the mean over the last search run's window
    delay_lock_ps            T0 to T4 there
    delay_ripple_ps          mean T0 to T4 over the ripple run's window (the preset's release and
                             the drift move it); more than DELAY_SLIP_S off half a period voids
                             the run (not at lock)
    vctrl_pp_mv              VCTRL's peak-to-peak over the window (ripple coupled onto it, drift)
    vctrl_drift_mv           VCTRL at the window's end minus its start
    vdd_pp_mv                the IP's VDD peak-to-peak over the window (the ripple as applied)
    worst_phase              0, 90, 180 or 270: the phase of dj_pp_ps
    rshunt_ohm               the rshunt of the ripple run (RSHUNT_OHM)
    cpu_s                    the CPU time of this bench's ngspice runs

It exits non-zero when ngspice reports an error or stops short, when an edge is missing, or when the
search does not converge.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from kniq.measure import MeasureError, edges, read_wrdata  # noqa: E402
from kniq.tie import TieError, edges_in, tie_pp, unique_times, worst  # noqa: E402

DECK = ROOT / "benches" / "djit.sp"
PARENTS = ("kniq_line.sp", "kniq_ana.sp")
F_IN = 4e9
PERIOD = 1 / F_IN
# The band of each process corner whose 4 GHz point lies inside the pump's window near VMID at the
# corner's temperature (the preset band of the loop bench at that corner), and a first guess of
# its lock voltage (V).
BAND = {"tt": 2, "ss": 1, "ff": 5}
GUESS_V = {"tt": 0.2376, "ss": 0.2482, "ff": 0.2986}
# The pump's control-voltage window at each corner (benches/pump.sp, the datasheet): a lock voltage
# outside it is not where the loop could hold 4 GHz.
WINDOW_V = {"tt": (0.123, 0.517), "ss": (0.144, 0.469), "ff": (0.121, 0.553)}
KDL_GUESS = -245e-12     # s/V, the first secant step's slope of the delay against vpre (tt)
SEARCH_TOL_S = 1.0e-12
SEARCH_RUNS = 6
SEARCH_STOP_S = 1.1e-9   # the search runs' length (the input starts at 0.1 ns)
VCTRL_STEADY_V = 1e-3    # a search run whose VCTRL moves more than this in its window is void
LOCK_CYCLES = 2          # the search's delay: the mean over this many last input cycles
T_REL = 0.3e-9           # PRESET falls
SETTLE_S = 5.0e-9          # from PRESET's fall to the window's start: one ripple period (PH270 settles over ~5 ns)
F_RIPPLE = 200e6
V_RIPPLE = 10e-3         # pp
RIPPLE_PERIODS = 4
DELAY_SLIP_S = 5e-12
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters|"
                        r"[Uu]nknown subckt|[Cc]ould not find", re.M)
# ngspice's rshunt (ohm from every node to ground), in the order tried where the operating point
# fails: 1e12 leaks 0.25 pA from VCTRL at 0.25 V (0.05 uV over the run on 130 fF), 1e11 ten times
# that (0.5 mV; vctrl_drift_mv shows it)
RSHUNT_OHM = (1e12, 1e11)
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed", re.I)
COLUMNS = ("t0p", "t4p", "ph0", "ph90", "ph180", "ph270", "vctrl", "vdd_ip", "vmid")
PHASES = ("ph0", "ph90", "ph180", "ph270")


def fail(message):
    print(f"djit bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff or make sim")
    return value


def subckt_ports(text, name):
    """The port names of `.subckt name` in a netlist text (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", joined)
    if not match:
        fail(f"the netlist has no .subckt {name}")
    return [p for p in match[1].split() if "=" not in p]


# Instances of kniq_ana that the copy leaves out: the phases do not pass through them (the figure
# names the line, the buffers, the bias, and VCTRL held by the idle pump on the loop capacitor).
DROPPED = ("kniq_pfd", "kniq_div8", "kniq_qdet", "kniq_cmp")


def bench_parent(ana_text, cp_ports):
    """kniq_ana as kniq_ana_djit: the DROPPED blocks left out, with the wire loads of nets that no
    remaining instance touches; each kniq_cp instance with its UP*/DN* inputs from kit inverters
    tied idle (names ending in B high, the others low) and its VMID from the new last port VPRE."""
    lines = re.sub(r"\n\+", " ", ana_text).split("\n")
    kept, pumps, dropped, header_done = [], 0, set(), False
    for line in lines:
        tokens = line.split()
        if re.match(r"(?i)\.subckt\s+kniq_ana\s", line):
            line = re.sub(r"(?i)^\.subckt\s+kniq_ana\s", ".subckt kniq_ana_djit ", line) + " VPRE"
            header_done = True
        elif tokens and tokens[0].lower().startswith("x") and tokens[-1].lower() in DROPPED:
            dropped.add(tokens[-1].lower())
            continue
        elif tokens and tokens[0].lower().startswith("x") and tokens[-1].lower() == "kniq_cp":
            nets = tokens[1:-1]
            if len(nets) != len(cp_ports):
                fail(f"{tokens[0]} has {len(nets)} nets and kniq_cp {len(cp_ports)} ports")
            moved = set()
            for k, port in enumerate(cp_ports):
                upper = port.upper()
                if re.match(r"(UP|DN)\w*$", upper):
                    nets[k] = "idle_hi" if upper.endswith("B") else "idle_lo"
                    moved.add(upper)
                elif upper == "VMID":
                    nets[k] = "VPRE"
                    moved.add(upper)
            if not {"UP", "UPB", "DN", "DNB", "VMID"} <= moved:
                fail(f"kniq_cp's ports {cp_ports} lack one of UP UPB DN DNB VMID")
            line = " ".join([tokens[0]] + nets + [tokens[-1]])
            pumps += 1
        elif re.match(r"(?i)\.ends\b", line):
            kept.append("* the pump's idle levels (the bench's change): kit inverters from the IP's supply")
            kept.append("xidle_hi VSS VDD VSS idle_hi INVx1_ASAP7_75t_R")
            kept.append("xidle_lo VSS VDD idle_hi idle_lo INVx1_ASAP7_75t_R")
            kept.append("cw_idle_hi idle_hi VSS {c_wire*wire_k}")
            kept.append("cw_idle_lo idle_lo VSS {c_wire*wire_k}")
            line = ".ends kniq_ana_djit"
        kept.append(line)
    if not header_done or pumps == 0:
        fail("cells/kniq_ana.sp has no .subckt kniq_ana line or no kniq_cp instance")
    if dropped != set(DROPPED):
        fail(f"cells/kniq_ana.sp has no instance of {', '.join(sorted(set(DROPPED) - dropped))}")
    # nets that a remaining instance or device touches (a capacitor alone does not count)
    used = set()
    for line in kept:
        tokens = line.split()
        if tokens and tokens[0][0].lower() in "xn" and not line.startswith("*"):
            used.update(t.lower() for t in tokens[1:-1] if "=" not in t)
    out = []
    for line in kept:
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "c" and len(tokens) >= 4:
            nets = {t.lower() for t in tokens[1:3]} - {"vss", "0"}
            if not nets <= used:
                continue
        out.append(line)
    return "* kniq_ana without " + ", ".join(DROPPED) + ", with the pump idle and its preset level from " \
        "VPRE (written by benches/djit.py)\n" + "\n".join(out) + "\n"


def body(deck_text, ana_copy):
    """The deck less its title; the parents' includes made absolute, kniq_ana's replaced by the copy."""
    out = []
    for line in deck_text.split("\n")[1:]:
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            path = pathlib.Path(match[1])
            if path.name not in PARENTS:
                continue
            line = f".include {ana_copy if path.name == 'kniq_ana.sp' else (DECK.parent / path).resolve()}"
        out.append(line)
    return "\n".join(out)


def set_params(deck_text, values):
    """The deck with `.param NAME=...` values replaced, each name once and only once."""
    for name, value in values.items():
        deck_text, count = re.subn(rf"(?m)^(\.param\b.*?\b{name}=)\S+", rf"\g<1>{value}", deck_text)
        if count != 1:
            fail(f"benches/djit.sp has {count} '.param {name}=' settings, not one")
    return deck_text


class Bench:
    def __init__(self):
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = pathlib.Path(environment("SIGNOFF_DIR"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.process = environment("SIGNOFF_PROCESS")
        if self.process not in BAND:
            fail(f"no band for process {self.process}")
        self.folder.mkdir(parents=True, exist_ok=True)
        netlist_text = pathlib.Path(self.netlist).read_text()
        cp_ports = subckt_ports(netlist_text, "kniq_cp")
        self.ana_copy = self.folder / "kniq_ana_djit.sp"
        self.ana_copy.write_text(bench_parent((ROOT / "cells" / "kniq_ana.sp").read_text(), cp_ports))
        self.deck_text = DECK.read_text()
        self.runs = 0
        self.rshunt_from = 0

    def run(self, name, **values):
        """One ngspice run of the deck with these parameters; returns (t, {column: values}).
        Where the operating point fails, the run is repeated with the next entry of RSHUNT_OHM."""
        self.runs += 1
        for k, rshunt in enumerate(RSHUNT_OHM[self.rshunt_from:], self.rshunt_from):
            deck = set_params(self.deck_text, values)
            deck, count = re.subn(r"(?m)^(\.option\b.*\brshunt=)\S+", rf"\g<1>{rshunt:g}", deck)
            if count != 1:
                fail("benches/djit.sp has no single '.option ... rshunt=' line")
            path = self.folder / f"{name}.sp"
            path.write_text(f"* KNIQ djit bench, run {name}, at {os.environ.get('SIGNOFF_CORNER', '?')}\n"
                            f".include {self.header}\n.include {self.netlist}\n{body(deck, self.ana_copy)}\n")
            wave = self.folder / "djit_wave.txt"
            wave.unlink(missing_ok=True)
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
            log = done.stdout + done.stderr
            (self.folder / f"{name}.log").write_text(log)
            if OP_FAILED.search(log) and k + 1 < len(RSHUNT_OHM):
                print(f"djit bench: run {name}: no operating point with rshunt = {rshunt:g} ohm; "
                      f"again with {RSHUNT_OHM[k + 1]:g}", file=sys.stderr)
                continue
            break
        # later runs start from the rshunt that worked, so that the ripple run's operating point is
        # found as the last search run's was
        self.rshunt_from = k
        if done.returncode != 0 or ERROR_LINE.search(log):
            first = ERROR_LINE.search(log)
            fail(f"ngspice failed in run {name} (exit {done.returncode}): {first[0] if first else 'see log'}; "
                 f"log in {self.folder}/{name}.log")
        try:
            t, columns = read_wrdata(wave, len(COLUMNS))
            t, columns = unique_times(t, columns)
        except (MeasureError, TieError) as error:
            fail(f"run {name}: {error}")
        t_stop = values["t_stop"]
        if t[-1] < 0.999 * t_stop:
            fail(f"run {name} stopped at {t[-1]:.4g} s, short of {t_stop:.4g} s")
        wave.rename(self.folder / f"{name}_wave.txt")
        return t, dict(zip(COLUMNS, columns))

    def rising(self, t, v, name, t_from, t_to):
        try:
            return edges_in(edges(t, v, self.vdd / 2, "rise", name), t_from, t_to)
        except MeasureError as error:
            fail(f"{name}: {error}")

    def delay(self, t, w, t_from, t_to):
        """Mean T0P -> T4P delay (s), rising and falling edges averaged, over [t_from, t_to]:
        each T0P edge paired with the first T4P edge of its direction after it."""
        result = []
        for direction in ("rise", "fall"):
            try:
                t0 = edges_in(edges(t, w["t0p"], self.vdd / 2, direction, "T0P"), t_from, t_to - 0.75 * PERIOD)
                t4 = edges(t, w["t4p"], self.vdd / 2, direction, "T4P")
            except MeasureError as error:
                fail(str(error))
            if t0.size < 2:
                fail(f"fewer than two T0P {direction} edges between {t_from:.4g} and {t_to:.4g} s")
            pos = np.searchsorted(t4, t0)
            if np.any(pos >= t4.size):
                fail("a T0P edge has no T4P edge after it")
            d = t4[pos] - t0
            if np.any(d <= 0) or np.ptp(d) > 0.1 * PERIOD:
                fail(f"T0P to T4P {direction} delays are not steady: {d.min() * 1e12:.1f} to {d.max() * 1e12:.1f} ps")
            result.append(d.mean())
        return float(np.mean(result))

    def pp_figures(self, t, w, t_from, t_to, names):
        figures = {}
        for name in names:
            rise = self.rising(t, w[name], name.upper(), t_from, t_to)
            try:
                figures[name] = tie_pp(rise, PERIOD)
            except TieError as error:
                fail(f"{name.upper()}: {error}")
        return figures

    def search(self, band, v):
        """(vpre, delay there, last run's waveforms) for T0 -> T4 = PERIOD / 2 in `band`, from the
        first guess v (V)."""
        t_from = SEARCH_STOP_S - (LOCK_CYCLES + 1) * PERIOD
        points = []
        for k in range(SEARCH_RUNS):
            t, w = self.run(f"search{self.runs}", band=band, vpre=f"{v:.6f}", vrip=0, t_rel=1, t_stop=SEARCH_STOP_S)
            d = self.delay(t, w, t_from, SEARCH_STOP_S)
            held = w["vctrl"][t >= t_from]
            if np.ptp(held) > VCTRL_STEADY_V:
                fail(f"search run {k}: VCTRL moved by {np.ptp(held) * 1e3:.2f} mV in the delay's window "
                     "(the pump's buffer had not settled)")
            print(f"djit bench: search run {k}: band {band}, vpre = {v:.5f} V, T0 to T4 = {d * 1e12:.3f} ps",
                  file=sys.stderr)
            points.append((v, d))
            if abs(d - PERIOD / 2) <= SEARCH_TOL_S:
                return v, d, (t, w, t_from)
            if len(points) == 1:
                slope = KDL_GUESS
            else:
                (v0, d0), (v1, d1) = points[-2], points[-1]
                slope = (d1 - d0) / (v1 - v0) if v1 != v0 else KDL_GUESS
                if not slope < 0:
                    fail(f"the line's delay does not fall with VCTRL between {v0:.4f} and {v1:.4f} V")
            v = v + (PERIOD / 2 - d) / slope
            lo, hi = WINDOW_V[self.process]
            v = min(max(v, lo - 0.05), hi + 0.05)
        fail(f"no lock voltage within {SEARCH_TOL_S * 1e12:g} ps in {SEARCH_RUNS} runs (band {band})")


def main():
    if len(sys.argv) != 1:
        fail("usage: benches/djit.py")
    bench = Bench()
    band, guess = BAND[bench.process], GUESS_V[bench.process]
    while True:
        vlock, delay_lock, (t_s, w_s, from_s) = bench.search(band, guess)
        vctrl_lock = float(np.mean(w_s["vctrl"][t_s >= from_s]))
        vmid = float(np.mean(w_s["vmid"][t_s >= from_s]))
        # The band search picks the largest band still early at VMID (the line faster than half a
        # period there): in it the lock voltage lies below VMID.
        if vctrl_lock <= vmid or band == 0:
            break
        print(f"djit bench: band {band} locks at {vctrl_lock:.4f} V, above VMID {vmid:.4f} V: band {band - 1}",
              file=sys.stderr)
        band, guess = band - 1, vmid
    lo, hi = WINDOW_V[bench.process]
    if not lo <= vctrl_lock <= hi:
        fail(f"the lock voltage {vctrl_lock:.4f} V of band {band} lies outside the window {lo} to {hi} V")
    if vctrl_lock > vmid:
        fail(f"band 0 locks at {vctrl_lock:.4f} V, above VMID {vmid:.4f} V: no band is early at VMID")

    t_from = T_REL + SETTLE_S
    t_to = t_from + RIPPLE_PERIODS / F_RIPPLE
    t_stop = t_to + PERIOD
    t, w = bench.run("ripple", band=band, vpre=f"{vlock:.6f}", vrip=V_RIPPLE,
                     t_rel=T_REL, t_stop=t_stop)
    figures = bench.pp_figures(t, w, t_from, t_to, PHASES)
    taps = bench.pp_figures(t, w, t_from, t_to, ("t0p", "t4p"))
    name, dj = worst(figures)
    window = (t >= t_from) & (t <= t_to)
    vctrl = w["vctrl"][window]
    vdd_ip = w["vdd_ip"][window]
    delay_ripple = bench.delay(t, w, t_from, t_to)
    if abs(delay_ripple - PERIOD / 2) > DELAY_SLIP_S:
        fail(f"T0 to T4 is {delay_ripple * 1e12:.2f} ps in the ripple run: more than "
             f"{DELAY_SLIP_S * 1e12:g} ps off half a period, not at lock")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"band = {band}")
    print(f"vmid_v = {vmid:.5f}")
    print(f"vpre_v = {vlock:.5f}")
    print(f"vlock_v = {vctrl_lock:.5f}")
    print(f"search_runs = {bench.runs - 1}")
    print(f"delay_lock_ps = {delay_lock * 1e12:.3f}")
    print(f"delay_ripple_ps = {delay_ripple * 1e12:.3f}")
    for phase in PHASES:
        print(f"dj_{phase}_ps = {figures[phase] * 1e12:.4f}")
    print(f"dj_t0_ps = {taps['t0p'] * 1e12:.4f}")
    print(f"dj_t4_ps = {taps['t4p'] * 1e12:.4f}")
    print(f"vctrl_pp_mv = {np.ptp(vctrl) * 1e3:.4f}")
    print(f"vctrl_drift_mv = {(vctrl[-1] - vctrl[0]) * 1e3:.4f}")
    print(f"vdd_pp_mv = {np.ptp(vdd_ip) * 1e3:.4f}")
    print(f"worst_phase = {PHASES.index(name) * 90}")
    print(f"rshunt_ohm = {RSHUNT_OHM[bench.rshunt_from]:g}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"dj_pp_ps = {dj * 1e12:.4f}")


if __name__ == "__main__":
    main()
