#!/usr/bin/env python3
"""Bench djit: deterministic jitter of the four phases from supply ripple, VCTRL held (transistors).

Run by the sign-off command as a command bench (one run a corner), or by `make sim BENCH=djit`,
which gives it the same variables. It writes its decks into $SIGNOFF_DIR from $SIGNOFF_HEADER
(models, temperature, corner parameters), $SIGNOFF_NETLIST (the leaf blocks and kit cells), the
parents kniq_line and a copy of kniq_ana with the pump idle (see benches/djit.sp), and the body of
benches/djit.sp, and runs ngspice (up to $KNIQ_JOBS runs at once: see below).

1. The lock voltage (a search, clean supply, PRESET held so the pump's buffer holds VCTRL near the
   preset level vpre): in the band of the corner (table BAND), the vpre for which the line's delay
   T0 to T4 (the cell outputs t0p to t4p inside kniq_line at vdd/2, rising and falling edges
   averaged over the last LOCK_CYCLES input cycles or so) is half the 4 GHz period within
   SEARCH_TOL_S, at most SEARCH_RUNS runs: first a bracket of three runs (the first guess and
   BRACKET_V either side of it; the guess's run first, the sides beside it where the pool has a
   free slot for them, else once the guess is found not to be the lock); the guess itself where
   it lies within the tolerance, else the bracket's point nearest to half a period where one
   does, else refinement runs one at a time (next_vpre: linear between the two points that
   straddle half a period, else a secant through the two nearest). The band search picks the largest band still early at VMID, in which
   the lock voltage lies below VMID: when the table's band locks above VMID, the search moves one
   band down and starts again. A lock voltage outside the corner's control-voltage window (table
   WINDOW_V) voids the run.
2. The ripple run: 10 mV pp at 200 MHz on the IP's VDD, VCTRL preset to that voltage, PRESET
   released at T_REL and the pump idle from then on; the rising edges of PH0, PH90, PH180 and
   PH270 from T_REL + SETTLE_S over RIPPLE_PERIODS ripple periods; for each phase the peak-to-peak
   time-interval error against an ideal 4 GHz clock of fitted phase (model/kniq/tie.py). The
   ripple run at the first guess starts beside the search (its deck is the one the bench runs
   after the search whenever the search takes the guess itself, in the corner's band, with the
   first rshunt); where the search ends anywhere else it is ended and the ripple run is made at
   the lock voltage found.

The runs go through a bounded pool (model/kniq/pool.py: at most $KNIQ_JOBS ngspice runs at once,
default 3), each in its own subfolder of $SIGNOFF_DIR (its deck, log and waveform beside it as
NAME.sp, NAME.log and NAME_wave.txt).

Figures:
    dj_pp_ps                 the worst phase's peak-to-peak TIE (the row's figure)
    dj_ph0_ps .. dj_ph270_ps each phase's peak-to-peak TIE
    dj_t0_ps, dj_t4_ps       the same for the line's cell outputs t0p and t4p (inside kniq_line,
                             before the tap stages): the line's share against the taps' and
                             buffers'
    band, vpre_v             the band and the preset level found; search_runs (the search runs
                             whose results the search read); vmid_v (VMID, the bias's output,
                             which the band rule compares with)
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
    cpu_s                    the CPU time of this bench's ngspice runs (an ended speculative
                             ripple run's and ended bracket runs' included)

It exits non-zero when ngspice reports an error or stops short, when an edge is missing, or when the
search does not converge.
"""

import dataclasses
import itertools
import os
import pathlib
import re
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from kniq.measure import MeasureError, edges, read_wrdata  # noqa: E402
from kniq.pool import JOBS_VARIABLE, Cancelled, Pool, PoolError, Ticket  # noqa: E402
from kniq.tie import TieError, edges_in, tie_pp, unique_times, worst  # noqa: E402

DECK = ROOT / "benches" / "djit.sp"
PARENTS = ("kniq_line.sp", "kniq_ana.sp")
F_IN = 4e9
PERIOD = 1 / F_IN
# The band of each process corner whose 4 GHz point lies inside the pump's window near VMID at the
# corner's temperature (the preset band of the loop bench at that corner), and a first guess of
# its lock voltage (V).
BAND = {"tt": 2, "ss": 1, "ff": 5}
# The first guesses: the preset levels that the search took as lock at each corner in the bench's
# runs of commit e916c68 (one run at a time, `signoff sim signoff/kniq.toml djit --corner ...`),
# so that the bracket's centre is normally the lock itself and the ripple run beside the search is
# the one the bench keeps.
GUESS_V = {"tt": 0.226575, "ss": 0.25528, "ff": 0.290607}
# The pump's control-voltage window at each corner (benches/pump.sp, the datasheet): a lock voltage
# outside it is not where the loop could hold 4 GHz.
WINDOW_V = {"tt": (0.123, 0.517), "ss": (0.144, 0.469), "ff": (0.121, 0.553)}
KDL_GUESS = -245e-12     # s/V, the first secant step's slope of the delay against vpre (tt)
SEARCH_TOL_S = 1.0e-12
SEARCH_RUNS = 6
BRACKET_V = 12e-3        # the bracket's points either side of the guess: some 3 ps of delay (tt)
SEARCH_STOP_S = 1.1e-9   # the search runs' length (the input starts at 0.1 ns)
VCTRL_STEADY_V = 1e-3    # a search run whose VCTRL moves more than this in its window is void
LOCK_CYCLES = 2          # the search's delay: the mean over this many last input cycles
T_REL = 0.3e-9           # PRESET falls
SETTLE_S = 3.0e-9          # from PRESET's fall to the window's start (PH180 and PH270 settle over ~3 ns: design note "Bench djit: the start of the run")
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


class DjitError(Exception):
    """A run or a measurement that voids the bench."""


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
# The kit flip-flops are the line-activity divider and its dummies on the loop-side taps' dummy
# inverters: toggle flip-flops (D = QN), whose loop had no operating point with the line's DC
# state (the search deck's .op failed, bench djit at tt on the first tree with them).
DROPPED = ("kniq_pfd", "kniq_div8", "kniq_qdet_pp", "kniq_cmp", "dffhqnx1_asap7_75t_r")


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


@dataclasses.dataclass
class SearchPoint:
    """One search run: its preset level (V), T0 to T4 there (s), the index of RSHUNT_OHM it
    used, its waveforms (t, columns, start of the delay's window) and its name."""
    v: float
    d: float
    rshunt: int
    waves: tuple
    name: str


def started(ticket, future):
    """Wait until the run of this ticket has its process (or its task has ended)."""
    while not ticket.started.wait(0.05):
        if future.done():
            return


def within(point, tol=SEARCH_TOL_S):
    return abs(point.d - PERIOD / 2) <= tol


def check_monotonic(points):
    """The line's delay must fall as vpre rises, between every two search points (of distinct
    preset levels)."""
    ordered = sorted(points, key=lambda p: p.v)
    for a, b in zip(ordered, ordered[1:]):
        if b.v != a.v and not b.d < a.d:
            raise DjitError(f"the line's delay does not fall with VCTRL between {a.v:.4f} and {b.v:.4f} V")


def next_vpre(points, target=PERIOD / 2, window=None):
    """The next search point from the points so far ((v, d) pairs, v in V, d in s): linear
    interpolation between the two neighbours in v whose delays straddle the target; where none
    do, a secant through the two points nearest to the target (with KDL_GUESS as the slope when
    there is only one); clamped to 50 mV beyond the window (lo, hi) where one is given."""
    pts = sorted((float(v), float(d)) for v, d in points)
    if not pts:
        raise DjitError("no search point to step from")
    v_next = None
    for (v0, d0), (v1, d1) in zip(pts, pts[1:]):
        if (d0 - target) * (d1 - target) <= 0 and d0 != d1:
            v_next = v0 + (target - d0) * (v1 - v0) / (d1 - d0)
            break
    if v_next is None:
        near = sorted(pts, key=lambda p: abs(p[1] - target))[:2]
        if len(near) == 1 or near[0][0] == near[1][0]:
            slope = KDL_GUESS
        else:
            (va, da), (vb, db) = near
            slope = (db - da) / (vb - va)
            if not slope < 0:
                raise DjitError(f"the line's delay does not fall with VCTRL between {min(va, vb):.4f} and "
                                f"{max(va, vb):.4f} V")
        v_next = near[0][0] + (target - near[0][1]) / slope
    if window is not None:
        v_next = min(max(v_next, window[0] - 0.05), window[1] + 0.05)
    return v_next


class Bench:
    def __init__(self, pool):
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
        self.pool = pool
        self.rshunt_from = 0        # runs start from this entry of RSHUNT_OHM (the last one that worked)
        self.search_runs = 0        # search runs whose results the search read
        self._numbers = itertools.count()
        self._lock = threading.Lock()

    def name(self, prefix):
        """A new run name: prefix and the next number, in the order the runs are asked for."""
        with self._lock:
            return f"{prefix}{next(self._numbers)}"

    def run(self, name, rshunt_from, ticket=None, priority=0, **values):
        """One ngspice run of the deck with these parameters, in its own subfolder NAME of the run
        folder (its deck NAME.sp, log NAME.log and waveform NAME_wave.txt beside it); returns
        (t, {column: values}, the index of RSHUNT_OHM it used). Where the operating point fails,
        the run is repeated with the next entry of RSHUNT_OHM. Raises DjitError where ngspice
        fails or stops short, Cancelled where its ticket was cancelled."""
        sub = self.folder / name
        sub.mkdir(exist_ok=True)
        for k, rshunt in enumerate(RSHUNT_OHM[rshunt_from:], rshunt_from):
            deck = set_params(self.deck_text, values)
            deck, count = re.subn(r"(?m)^(\.option\b.*\brshunt=)\S+", rf"\g<1>{rshunt:g}", deck)
            if count != 1:
                raise DjitError("benches/djit.sp has no single '.option ... rshunt=' line")
            path = self.folder / f"{name}.sp"
            path.write_text(f"* KNIQ djit bench, run {name}, at {os.environ.get('SIGNOFF_CORNER', '?')}\n"
                            f".include {self.header}\n.include {self.netlist}\n{body(deck, self.ana_copy)}\n")
            wave = sub / "djit_wave.txt"
            wave.unlink(missing_ok=True)
            done = self.pool.run(["ngspice", "-b", str(path)], cwd=sub, ticket=ticket, priority=priority)
            log = done.stdout + done.stderr
            (self.folder / f"{name}.log").write_text(log)
            print(f"djit bench: run {name}: {done.cpu_s:.1f} s of CPU, {done.wall_s:.1f} s", file=sys.stderr)
            if OP_FAILED.search(log) and k + 1 < len(RSHUNT_OHM):
                print(f"djit bench: run {name}: no operating point with rshunt = {rshunt:g} ohm; "
                      f"again with {RSHUNT_OHM[k + 1]:g}", file=sys.stderr)
                continue
            break
        if done.returncode != 0 or ERROR_LINE.search(log):
            first = ERROR_LINE.search(log)
            raise DjitError(f"ngspice failed in run {name} (exit {done.returncode}): "
                            f"{first[0] if first else 'see log'}; log in {self.folder}/{name}.log")
        try:
            t, columns = read_wrdata(wave, len(COLUMNS))
            t, columns = unique_times(t, columns)
        except (MeasureError, TieError) as error:
            raise DjitError(f"run {name}: {error}") from None
        t_stop = values["t_stop"]
        if t[-1] < 0.999 * t_stop:
            raise DjitError(f"run {name} stopped at {t[-1]:.4g} s, short of {t_stop:.4g} s")
        wave.rename(self.folder / f"{name}_wave.txt")
        try:
            sub.rmdir()
        except OSError:
            pass                # ngspice left something else there: kept beside the run
        return t, dict(zip(COLUMNS, columns)), k

    def rising(self, t, v, name, t_from, t_to):
        try:
            return edges_in(edges(t, v, self.vdd / 2, "rise", name), t_from, t_to)
        except MeasureError as error:
            raise DjitError(f"{name}: {error}") from None

    def delay(self, t, w, t_from, t_to):
        """Mean T0P -> T4P delay (s), rising and falling edges averaged, over [t_from, t_to]:
        each T0P edge paired with the first T4P edge of its direction after it."""
        result = []
        for direction in ("rise", "fall"):
            try:
                t0 = edges_in(edges(t, w["t0p"], self.vdd / 2, direction, "T0P"), t_from, t_to - 0.75 * PERIOD)
                t4 = edges(t, w["t4p"], self.vdd / 2, direction, "T4P")
            except MeasureError as error:
                raise DjitError(str(error)) from None
            if t0.size < 2:
                raise DjitError(f"fewer than two T0P {direction} edges between {t_from:.4g} and {t_to:.4g} s")
            pos = np.searchsorted(t4, t0)
            if np.any(pos >= t4.size):
                raise DjitError("a T0P edge has no T4P edge after it")
            d = t4[pos] - t0
            if np.any(d <= 0) or np.ptp(d) > 0.1 * PERIOD:
                raise DjitError(f"T0P to T4P {direction} delays are not steady: {d.min() * 1e12:.1f} to "
                                f"{d.max() * 1e12:.1f} ps")
            result.append(d.mean())
        return float(np.mean(result))

    def pp_figures(self, t, w, t_from, t_to, names):
        figures = {}
        for name in names:
            rise = self.rising(t, w[name], name.upper(), t_from, t_to)
            try:
                figures[name] = tie_pp(rise, PERIOD)
            except TieError as error:
                raise DjitError(f"{name.upper()}: {error}") from None
        return figures

    def search_run(self, name, band, v, rshunt_from, ticket=None, priority=0):
        """One search run at preset level v (V): its SearchPoint."""
        t_from = SEARCH_STOP_S - (LOCK_CYCLES + 1) * PERIOD
        t, w, k = self.run(name, rshunt_from, ticket, priority, band=band, vpre=f"{v:.6f}", vrip=0, t_rel=1,
                           t_stop=SEARCH_STOP_S)
        d = self.delay(t, w, t_from, SEARCH_STOP_S)
        held = w["vctrl"][t >= t_from]
        if np.ptp(held) > VCTRL_STEADY_V:
            raise DjitError(f"search run {name}: VCTRL moved by {np.ptp(held) * 1e3:.2f} mV in the delay's window "
                            "(the pump's buffer had not settled)")
        return SearchPoint(v, d, k, (t, w, t_from), name)

    def _read(self, point, band):
        self.search_runs += 1
        self.rshunt_from = max(self.rshunt_from, point.rshunt)
        print(f"djit bench: search run {point.name}: band {band}, vpre = {point.v:.5f} V, "
              f"T0 to T4 = {point.d * 1e12:.3f} ps", file=sys.stderr)
        return point

    def search(self, band, v, on_centre=None, reserved=0):
        """The SearchPoint of lock (T0 -> T4 = PERIOD / 2 within SEARCH_TOL_S) in `band`, from
        the first guess v (V): the bracket (v, v - BRACKET_V, v + BRACKET_V), the guess's run
        first; its sides beside it as far as the pool has free slots (reserved: slots that other
        runs hold), the others once the guess is found not to be the lock; then refinement runs
        one at a time (next_vpre), SEARCH_RUNS runs in all. on_centre(point, accepted), where
        given, is called as soon as the guess's run is in (accepted: it is the lock)."""
        window = WINDOW_V[self.process]
        rs = self.rshunt_from
        bracket = [v, v - BRACKET_V, v + BRACKET_V]
        tickets = [Ticket() for _ in bracket]
        names = [self.name("search") for _ in bracket]
        futures = [self.pool.submit(self.search_run, names[0], band, v, rs, tickets[0], -1)]
        # the guess's run takes a slot before any side asks for one (priorities order only the
        # runs that wait); a side starts beside it only where a slot is free for it, so that a side
        # never takes the slot the guess's run leaves before the guess is judged
        started(tickets[0], futures[0])
        ahead = max(0, min(2, self.pool.jobs - 1 - reserved))
        for k in range(1, 1 + ahead):
            futures.append(self.pool.submit(self.search_run, names[k], band, bracket[k], rs, tickets[k]))
        try:
            centre = self._read(futures[0].result(), band)
        except BaseException:
            self._drop(futures[1:], tickets[1:])
            raise
        if on_centre is not None:
            on_centre(centre, within(centre))
        if within(centre):
            self._drop(futures[1:], tickets[1:])
            return centre
        for k in range(1 + ahead, 3):
            futures.append(self.pool.submit(self.search_run, names[k], band, bracket[k], rs, tickets[k]))
        points = [centre] + [self._read(f.result(), band) for f in futures[1:]]
        check_monotonic(points)
        inside = [p for p in points if within(p)]
        if inside:
            return min(inside, key=lambda p: abs(p.d - PERIOD / 2))
        while len(points) < SEARCH_RUNS:
            x = next_vpre([(p.v, p.d) for p in points], PERIOD / 2, window)
            if any(p.v == x for p in points):
                raise DjitError(f"no lock voltage within {SEARCH_TOL_S * 1e12:g} ps (band {band}): the search "
                                f"stopped at {x:.4f} V, 50 mV beyond the window")
            point = self._read(self.search_run(self.name("search"), band, x, self.rshunt_from, priority=-1), band)
            points.append(point)
            check_monotonic(points)
            if within(point):
                return point
        raise DjitError(f"no lock voltage within {SEARCH_TOL_S * 1e12:g} ps in {SEARCH_RUNS} runs (band {band})")

    def _drop(self, futures, tickets):
        """Cancel bracket runs that are no longer needed and wait for them to end (whatever they
        found, or failed with, is not read)."""
        for tk in tickets:
            self.pool.cancel(tk)
        for f in futures:
            try:
                f.result()
            except (Cancelled, DjitError, PoolError):
                pass

    def ripple(self, name, band, vpre, rshunt_from, ticket=None, priority=0):
        """The ripple run at preset level vpre (V): (t, columns, rshunt index)."""
        t_from = T_REL + SETTLE_S
        t_to = t_from + RIPPLE_PERIODS / F_RIPPLE
        return self.run(name, rshunt_from, ticket, priority, band=band, vpre=f"{vpre:.6f}", vrip=V_RIPPLE,
                        t_rel=T_REL, t_stop=t_to + PERIOD)


def ripple_run_is_kept(band, first_band, vpre, guess, rshunt_from, ripple_rshunt):
    """Whether the ripple run started at the first guess is the one the bench makes after its
    search: the search took the guess itself (the same preset level) in the first band, and the
    started run (which began with the first rshunt and took the next one wherever its operating
    point failed) ended on an rshunt at or past the one the search leaves (rshunt_from): the run
    after the search begins there, and an rshunt whose operating point failed for the started
    run fails for it too (the same deck), so it ends on the same one."""
    return band == first_band and vpre == guess and rshunt_from <= ripple_rshunt


def measure(bench):
    """The bench's figures (name -> printed text, in the order printed)."""
    first_band, guess = BAND[bench.process], GUESS_V[bench.process]
    band = first_band
    # the ripple run at the first guess, beside the search (kept only where it is the run the
    # bench makes after its search: ripple_run_is_kept)
    spec_ticket = Ticket()
    speculative = None
    if bench.pool.jobs >= 2:
        speculative = bench.pool.submit(bench.ripple, "ripple_guess", band, guess, 0, spec_ticket, -2)
        started(spec_ticket, speculative)

    def drop_speculative():
        nonlocal speculative
        if speculative is None:
            return
        bench.pool.cancel(spec_ticket)
        try:
            speculative.result()
        except (Cancelled, DjitError, PoolError):
            pass
        speculative = None
        print("djit bench: the ripple run at the first guess was ended (the lock lies elsewhere)", file=sys.stderr)

    def on_centre(point, accepted):
        if not accepted:
            drop_speculative()

    try:
        while True:
            point = bench.search(band, guess, on_centre if band == first_band else None,
                                 reserved=1 if speculative is not None else 0)
            t_s, w_s, from_s = point.waves
            vctrl_lock = float(np.mean(w_s["vctrl"][t_s >= from_s]))
            vmid = float(np.mean(w_s["vmid"][t_s >= from_s]))
            # The band search picks the largest band still early at VMID (the line faster than half
            # a period there): in it the lock voltage lies below VMID.
            if vctrl_lock <= vmid or band == 0:
                break
            print(f"djit bench: band {band} locks at {vctrl_lock:.4f} V, above VMID {vmid:.4f} V: band {band - 1}",
                  file=sys.stderr)
            drop_speculative()
            band, guess = band - 1, vmid
        vlock, delay_lock = point.v, point.d
        lo, hi = WINDOW_V[bench.process]
        if not lo <= vctrl_lock <= hi:
            raise DjitError(f"the lock voltage {vctrl_lock:.4f} V of band {band} lies outside the window {lo} to {hi} V")
        if vctrl_lock > vmid:
            raise DjitError(f"band 0 locks at {vctrl_lock:.4f} V, above VMID {vmid:.4f} V: no band is early at VMID")
        kept = None
        if speculative is not None and (band, vlock) == (first_band, GUESS_V[bench.process]):
            try:
                kept = speculative.result()
            except DjitError:
                if bench.rshunt_from == 0:
                    raise            # the run after the search would be this very deck: it fails alike
            speculative = None
            if kept is not None and not ripple_run_is_kept(band, first_band, vlock, GUESS_V[bench.process],
                                                           bench.rshunt_from, kept[2]):
                kept = None
            if kept is None:
                print("djit bench: the ripple run at the first guess is not the one after the search (its rshunt); "
                      "the ripple run is made again", file=sys.stderr)
        drop_speculative()
        if kept is not None:
            t, w, k = kept
            print("djit bench: the ripple run is the one started at the first guess beside the search", file=sys.stderr)
        else:
            t, w, k = bench.ripple("ripple", band, vlock, bench.rshunt_from)
    except BaseException:
        if speculative is not None:
            bench.pool.cancel(spec_ticket)
        raise
    bench.rshunt_from = max(bench.rshunt_from, k)

    t_from = T_REL + SETTLE_S
    t_to = t_from + RIPPLE_PERIODS / F_RIPPLE
    figures = bench.pp_figures(t, w, t_from, t_to, PHASES)
    taps = bench.pp_figures(t, w, t_from, t_to, ("t0p", "t4p"))
    name, dj = worst(figures)
    window = (t >= t_from) & (t <= t_to)
    vctrl = w["vctrl"][window]
    vdd_ip = w["vdd_ip"][window]
    delay_ripple = bench.delay(t, w, t_from, t_to)
    if abs(delay_ripple - PERIOD / 2) > DELAY_SLIP_S:
        raise DjitError(f"T0 to T4 is {delay_ripple * 1e12:.2f} ps in the ripple run: more than "
                        f"{DELAY_SLIP_S * 1e12:g} ps off half a period, not at lock")

    out = {"band": f"{band}", "vmid_v": f"{vmid:.5f}", "vpre_v": f"{vlock:.5f}", "vlock_v": f"{vctrl_lock:.5f}",
           "search_runs": f"{bench.search_runs}", "delay_lock_ps": f"{delay_lock * 1e12:.3f}",
           "delay_ripple_ps": f"{delay_ripple * 1e12:.3f}"}
    for phase in PHASES:
        out[f"dj_{phase}_ps"] = f"{figures[phase] * 1e12:.4f}"
    out["dj_t0_ps"] = f"{taps['t0p'] * 1e12:.4f}"
    out["dj_t4_ps"] = f"{taps['t4p'] * 1e12:.4f}"
    out["vctrl_pp_mv"] = f"{np.ptp(vctrl) * 1e3:.4f}"
    out["vctrl_drift_mv"] = f"{(vctrl[-1] - vctrl[0]) * 1e3:.4f}"
    out["vdd_pp_mv"] = f"{np.ptp(vdd_ip) * 1e3:.4f}"
    out["worst_phase"] = f"{PHASES.index(name) * 90}"
    out["rshunt_ohm"] = f"{RSHUNT_OHM[bench.rshunt_from]:g}"
    out["cpu_s"] = f"{bench.pool.cpu_s:.1f}"
    out["dj_pp_ps"] = f"{dj * 1e12:.4f}"
    return out


def main():
    if len(sys.argv) != 1:
        fail("usage: benches/djit.py")
    try:
        pool = Pool()
    except PoolError as error:
        fail(str(error))
    pool.stop_on_signals()
    with pool:
        bench = Bench(pool)
        print(f"djit bench: up to {pool.jobs} ngspice runs at once (${JOBS_VARIABLE})", file=sys.stderr)
        try:
            out = measure(bench)
        except (DjitError, PoolError) as error:
            pool.stop()
            fail(str(error))
    for key, value in out.items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    from kniq.benchcpu import report_at_exit  # noqa: E402
    report_at_exit()
    main()
