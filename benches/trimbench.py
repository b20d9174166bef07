"""The machinery of benches quad and duty: decks of the analog IP at a held control voltage, the
line's lock, the phases' edges, the detector's and the comparator's trip points, and the
correction's settling point as the logic's algorithm reaches it.

Both benches are command benches: they write their decks from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST into $SIGNOFF_DIR and run ngspice on them (up to three at once, one thread
each). Nothing is cached: every figure comes from the simulations of the run that prints it.

The circuit (every block as transistors, kit devices and kit cells only): the analog top
cells/kniq_ana.sp less its reference loop (PFD, pump, loop capacitor, divider): a copy of it in
the run folder, kniq_ana_q, in which VCTRL is held by the bench at the lock that the bench finds
(the figure definitions allow "VCTRL found so that T0 to T4 is half a period"), and CKL, the
comparator's clock, comes from a kit-cell clock. The lock condition is the both-edge lock of the
line: the mean of the rising-edge and the falling-edge delays from T0P to T4P is half a period
(what two PFDs, one on each edge, settle to); with a 50 % input this is also the one-edge lock.
Each phase drives 8 fF and the detector. The link clock is a differential pulse pair with 15 ps
edges through 50 ohm. Code inputs come from sources through kit inverters.

Mismatch (bench quad): delvtrand = agauss(0, 20 mV / sqrt(nfin), 1) on every transistor of the
netlist copy (kniq.mismatch), kit cells' too, `.option seed=N` before the header's include. The
decks of one seed hold the comparator, the detector and the bias as their first instances, in
the same order, so that ngspice draws the same offsets for them in every deck of the seed (a
prefix of the same draw sequence); the bench prints devices' offsets from each deck and stops if
they differ.

Per seed (or per input duty) the procedure is:
  1. lock: one transient at three VCTRL levels (a staircase), the line delay T0 -> T4 (both
     edges) at each, VCTRL for half a period by interpolation (quadratic through the three);
     where that VCTRL lies outside the pump's window of the band, the next band is taken;
  2. at that VCTRL, one transient with every code at 0 (the pre-trim phases, 8 cycles), then all
     four DAC codes at +8 and at -8: each phase's edge moves against its code;
  3. the detector (SEL = 0..3) on replayed phases: the four phases rebuilt from sources through
     kit inverters and kniq_buf, with known errors (two points a mode), its settled output
     estimated from its integrating nodes (below); the comparator alone on a slow ramp through
     the detector's output filter gives its trip voltage; together: the trip point of each mode
     in ps of the quantity that the mode measures;
  4. the logic's algorithm (the integrators of rtl/kniq_integ.sv, emulated here in
     `settle_codes`) run on decisions taken from the phases' measured edge moves against the
     trip points, until it dithers: the codes of the dither's two ends;
  5. one transient at those two ends (8 cycles each); where the measured decisions at the two
     ends do not change sign as the emulation said, the measured moves are added to the model and
     steps 4 and 5 repeat (at most twice more);
  6. the spacings and duties at the ends of the dither: the trimmed figures take, for each
     phase, the end with the larger error.

The quantities each detector mode measures, from the phases' vdd/2 crossings (r rising, f
falling, high the high time, s and g the rising and falling spacing errors of kniq.spacing):
  SEL 0: x0 = (high(PH0) - high(PH180)) / 2     SEL 1: x1 = (high(PH90) - high(PH270)) / 2
  SEL 2 and 3: xq = (s0 + s2 + g0 + g2) / 4, the quadrature error PH0 -> PH90 seen on both
  differential edges (the bottom pair switches at the PH0/PH180 crossings, the top pair at the
  PH90/PH270 crossings).
Settled detector output from a short window (the integrating node int obeys C dV/dt =
(VDD - V)/Rload - I - (V - Vout)/Rflt): V_settled = mean(V) + Rload C dV/dt + (Rload / Rflt) mean(V -
Vout), differentially, with C = 30 fF (c_scale) plus the wire load; the tail current's steering
I is what the transistors give during the window.
"""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from kniq.measure import MeasureError, edges, read_wrdata  # noqa: E402
from kniq.mismatch import with_mismatch  # noqa: E402
from kniq.spacing import duty, line_delay, phase_edges, spacing_errors  # noqa: E402

FIN_HZ = 4e9
PERIOD = 1 / FIN_HZ
TEDGE = 15e-12
RSRC = 50.0
CLOAD = 8e-15
T_START = 0.2e-9          # the link clock starts (the supplies ramp over the first 0.1 ns)
T_SETTLE0 = 1.5e-9        # the fixed-segment decks (bench dac, the detector deck): from the start
                          # to the first window; at 40 % input the line settled only after about
                          # 1.3 ns (bench duty, tt)
MEAS_CYCLES = 8           # cycles a spacing or duty is averaged over (figure definitions: 8 or more)
LOCK_TOL_S = 0.5e-12      # |T0 -> T4 - T/2| allowed at the lock (figure definitions)
CODE_STEP = 8             # the duty DACs' code of the edge-move segments
QCODE_STEP = 16           # the quadrature DAC's code of its edge-move segments
ZERO = (0, 0, 0, 0, 0)
MAX_VERIFY = 3            # rounds of 8-cycle windows at the dither's ends, at most
MAX_PROBE_ROUNDS = 6      # rounds of short windows at candidate ends before each of them
PROBE_CYCLES = 1          # cycles of a short window of the search over codes
PARALLEL = int(os.environ.get("KNIQ_PARALLEL", "3"))   # ngspice processes at once (CI: 3)
# The preset band at 4 GHz of each process corner (the bands benches/loop.py presets), and the
# pump's control-voltage window (kniq_line's header, the line bench) within which a lock must lie.
BAND = {"tt": 3, "ss": 1, "ff": 5}
WINDOW_V = {"tt": (0.148, 0.503), "ss": (0.144, 0.469), "ff": (0.154, 0.535)}
VCTRL_START = {"tt": 0.26, "ss": 0.28, "ff": 0.28}
STAIR_DV = 0.05           # V: the staircase's steps about the start
DET_RLOAD = 56e3          # kniq_qdet's load and filter resistors and integrating capacitor
DET_RFLT = 40e3
DET_CINT = 30e-15
DET_DELTA_S = 3e-12       # the replayed errors of the detector's two points a mode
CMP_RAMP_V = 0.040        # the comparator's ramp spans +-this: its trips under mismatch spread from
                          # -11 to +20 mV over 16 seeds, and one seed's lay below -24 mV (bench quad, tt)
CMP_RAMP_CYCLES = 66       # decisions on the ramp (1.2 mV apart)
FCK_HZ = FIN_HZ / 8       # CKL, the comparator's clock
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters",
                        re.M | re.I)
LOOP_BLOCKS = ("kniq_pfd", "kniq_cp", "kniq_lcap", "kniq_div8")
QDAC_PORTS = ["Q_S", "Q_D0", "Q_D1", "Q_D2", "Q_D3", "Q_D4"]
QDAC_LINES = ["xqsb VSS VDD Q_S q_sb INVx1_ASAP7_75t_R",
              "xqdac0 q_sb Q_D0 Q_D1 Q_D2 Q_D3 Q_D4 bi0 PH0 vbpcp VDD VSS kniq_qdac",
              "xqdac90 Q_S Q_D0 Q_D1 Q_D2 Q_D3 Q_D4 bi90 PH90 vbpcp VDD VSS kniq_qdac",
              "xqdac180 q_sb Q_D0 Q_D1 Q_D2 Q_D3 Q_D4 bi180 PH180 vbpcp VDD VSS kniq_qdac",
              "xqdac270 Q_S Q_D0 Q_D1 Q_D2 Q_D3 Q_D4 bi270 PH270 vbpcp VDD VSS kniq_qdac",
              "cw_q_sb q_sb VSS {c_wire*wire_k}"]
DACS = "ABCDQ"            # the code ports' prefixes: four duty DACs and the quadrature DAC
FIRST_BLOCKS = ("kniq_cmp", "kniq_qdet", "kniq_bias")   # first in every deck, in this order
SEED_PROBES = ("xcmp.nin_p", "xqdet.ntail", "xbias.nref")


class BenchError(RuntimeError):
    """A simulation failed or a waveform could not be measured: the bench exits non-zero."""


class OperatingPointError(BenchError):
    """A deck's operating point does not converge (a phase deck then starts from a power-up)."""


def fail(bench, message):
    print(f"{bench} bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff or make sim")
    return value


# ---------------------------------------------------------------------------------------------
# Corner, netlist and the analog top less its loop


class Corner:
    """What the sign-off command gives a command bench, and the netlist copies of this run."""

    def __init__(self, mismatch, netlist_name=None):
        self.header = environment("SIGNOFF_HEADER")
        self.folder = pathlib.Path(environment("SIGNOFF_DIR"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.process = environment("SIGNOFF_PROCESS")
        self.name = os.environ.get("SIGNOFF_CORNER", self.process)
        self.r_scale = float(os.environ.get("SIGNOFF_R_SCALE", "1"))
        self.c_scale = float(os.environ.get("SIGNOFF_C_SCALE", "1"))
        self.c_wire = float(os.environ.get("SIGNOFF_C_WIRE", "0.15e-15"))
        self.wire_k = wire_factor()
        if self.process not in BAND:
            raise BenchError(f"no preset band for process {self.process}")
        self.folder.mkdir(parents=True, exist_ok=True)
        text = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text()
        self.devices = None
        if mismatch:
            text, self.devices = with_mismatch(text)
        self.netlist = self.folder / (netlist_name or ("cells_mismatch.spice" if mismatch else "cells_nominal.spice"))
        self.netlist.write_text(text)
        self.mismatch = mismatch
        self.power_up = set()             # (seed, duty) whose phase decks start from a power-up
        self.parent, self.ports, self.dac_bits = analog_top(self.folder)

    def det_cint(self):
        return DET_CINT * self.c_scale + self.c_wire * self.wire_k

    def det_rload(self):
        """kniq_qdet's load resistor at this corner ({56k*r_scale}); the ratio to its filter
        resistor ({40k*r_scale}) does not move with r_scale."""
        return DET_RLOAD * self.r_scale


def wire_factor():
    """wire_k of the run's wire-load file (signoff/wire_N.inc through the header)."""
    header = pathlib.Path(environment("SIGNOFF_HEADER")).read_text()
    match = re.search(r"\.include\s+\"?([^\"\s]*wire_\w+\.inc)", header)
    if not match:
        return 1.0
    inc = pathlib.Path(match[1])
    found = re.search(r"wire_k\s*=\s*([0-9.eE+-]+)", inc.read_text()) if inc.exists() else None
    return float(found[1]) if found else 1.0


def analog_top(folder):
    """kniq_ana_q: cells/kniq_ana.sp less the reference loop's blocks, the comparator, detector
    and bias first. Returns (path of the parent copy, its port names, DAC magnitude bits)."""
    text = (ROOT / "cells" / "kniq_ana.sp").read_text()
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.split("\n")
    start = next((i for i, l in enumerate(lines) if re.match(r"(?i)^\.subckt\s+kniq_ana\b", l)), None)
    end = next((i for i, l in enumerate(lines) if re.match(r"(?i)^\.ends\b", l)), None)
    if start is None or end is None:
        raise BenchError("cells/kniq_ana.sp has no .subckt kniq_ana ... .ends")
    ports = lines[start].split()[2:]
    body = lines[start + 1:end]
    if "Q_S" not in ports:
        # the quadrature DAC as posted for kniq_ana (cells/kniq_qdac.sp's header), until the
        # analog top carries it: ports Q_S Q_D0..Q_D4 after D_D4
        at = ports.index("VDD")
        ports[at:at] = QDAC_PORTS
        body = body + QDAC_LINES
    instances = [l for l in body if re.match(r"(?i)^x", l)]
    first, rest, dropped = [], [], []
    for block in FIRST_BLOCKS:
        found = [l for l in instances if l.split()[-1] == block]
        if len(found) != 1:
            raise BenchError(f"kniq_ana has {len(found)} instances of {block}, not one")
        first += found
    for l in instances:
        cell = l.split()[-1]
        if cell in LOOP_BLOCKS:
            dropped.append(l)
        elif cell not in FIRST_BLOCKS:
            rest.append(l)
    kept = first + rest
    used = set()
    for l in kept:
        used.update(n.lower() for n in l.split()[1:-1])
    used.update(p.lower() for p in ports)
    others = []
    for l in body:
        if re.match(r"(?i)^x", l) or not l.strip() or l.startswith("*"):
            continue
        if re.match(r"(?i)^c", l):
            nodes = l.split()[1:3]
            if not all(n.lower() in used or n == "0" or n.upper() == "VSS" for n in nodes):
                continue      # a wire load on a net of the reference loop, which is left out
        others.append(l)
    # the DAC code ports: A_S A_D0 .. A_Dn
    bits = sorted(int(m[1]) for p in ports for m in [re.match(r"(?i)^A_D(\d+)$", p)] if m)
    if not bits or bits != list(range(len(bits))):
        raise BenchError("kniq_ana's ports have no A_D0.. A_Dn bits")
    out = ["* kniq_ana_q: cells/kniq_ana.sp less its reference loop (written by benches/trimbench.py)",
           "* left out: " + "; ".join(l.split()[0] + " " + l.split()[-1] for l in dropped),
           f".subckt kniq_ana_q {' '.join(ports)}"] + kept + others + [".ends kniq_ana_q", ""]
    path = folder / "kniq_ana_q.sp"
    path.write_text("\n".join(out))
    return path, ports, len(bits)


# ---------------------------------------------------------------------------------------------
# Deck writing and running


def pwl(points):
    """A PWL value list from (time, value) pairs, times strictly increasing."""
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def step_pwl(levels, times, rise=10e-12):
    """Piecewise-constant levels[i] from times[i] on (times[0] = 0), with `rise` transitions."""
    points = [(0.0, levels[0])]
    for t, v in zip(times[1:], levels[1:]):
        points += [(t, points[-1][1]), (t + rise, v)]
    return pwl(points)


def sign_magnitude(code, bits):
    """(S, [D0..Dn-1]) of a signed code; S = 1 when the code is positive (the DAC sources)."""
    top = 2 ** bits - 1
    if abs(code) > top:
        raise BenchError(f"code {code} is out of the DAC's range +-{top}")
    mag = abs(int(code))
    return int(code > 0), [(mag >> k) & 1 for k in range(bits)]


def header_lines(corner, seed, title):
    lines = [f"* {title} ({corner.name}; written by benches/trimbench.py)"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {corner.header}", f".include {corner.netlist}"]
    return lines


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


def probe_lines(prefix, names=SEED_PROBES):
    return [f"print @n.{prefix}{p}[delvtrand]" for p in names]


UIC_SHIFT = 5e-9           # the power-up start's extra settling (the line starts near 2.8 ns and
                           # settles near 5.5 ns from 0 V: bench quad, tt, seed 1)
T_STOP_MAX = 60e-9         # the session deck's .tran stop: a bound that no session reaches
START_MIN = 0.7e-9         # the first cycle that may count as settled (the link clock starts at
                           # 0.2 ns; at 50 % input the line delay T0 -> T4 was within 0.1 ps of its
                           # later value from 0.7 ns on: bench quad, tt, seed 1)
START_TOL_S = 0.2e-12      # three successive one-cycle line delays within this: the line has started
START_MAX_CYCLES = 24      # cycles after START_MIN within which the line must start
SETTLE = PERIOD            # from a change of VCTRL or of a code to the window that measures it
DELAY_MARGIN = 0.75 * PERIOD   # after a window of the line delay: the T4 edges of its last T0 edges
FULL_MARGIN = PERIOD       # after a window of spacings and duties: the next PH0 edge of its last cycle
GUARD = 0.1 * PERIOD       # after a window of edge places only: the buffer's delay behind bi
MOVE_CYCLES = 1            # cycles of an edge-move window (after SETTLE, the second cycle agreed
                           # with the first within 0.05 ps: bench quad, tt, seed 1)
LOCK_CYCLES = 2            # cycles of a lock-search window
LOCK_AIM_S = 0.2e-12       # the search stops here; the 8-cycle pre-trim window then checks LOCK_TOL_S
LOCK_NEAR_S = 4e-12        # a secant through two windows, the last this near, goes straight to the
                           # pre-trim window (secants landed 0.02 and 0.2 ps from half a period
                           # from 0.46 and 2.56 ps off: bench quad, tt, seeds 1 and 2)
MAX_LOCK_STEPS = 8         # lock-search windows, at most (band changes included)
MAX_BASE = 3               # 8-cycle codes-0 windows, at most, until the lock holds within LOCK_TOL_S
DELAY_SLOPE = -0.2e-9      # s/V: d(T0 -> T4)/dVCTRL for the search's first step only (bench quad, tt,
                           # seed 1, band 3: 144.3 to 123.4 ps from 0.21 to 0.31 V); later steps are secants
WAVES = "v(xdut.xline.t0p) v(xdut.xline.t4p) v(ph0) v(ph90) v(ph180) v(ph270)"
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed", re.I)
TIMESTEP = re.compile(r"Timestep too small", re.I)


class TimestepError(BenchError):
    """A session's time step collapsed (the seed is run again with half the largest step)."""


def ip_deck_head(corner, seed, title, duty_in, power_up):
    """The first lines of a deck of kniq_ana_q: header, includes, supplies (ramped from 0 for a
    power-up start) and the link clock."""
    lines = header_lines(corner, seed, title)
    lines += [f".include {ROOT / 'cells' / 'kniq_line.sp'}", f".include {corner.parent}",
              f".param cload={CLOAD}"]
    if power_up:
        lines += ["vdd_ip vdd_ip 0 pwl(0 0 100p {vdd})", "vdd_tb vdd_tb 0 pwl(0 0 100p {vdd})"]
    else:
        lines += ["vdd_ip vdd_ip 0 {vdd}", "vdd_tb vdd_tb 0 {vdd}"]
    return lines + clock_sources(duty_in)


def static_drivers(nets):
    """Drivers of the ports held through a run (pump current code 6, PRESET low, EN high, SEL 0);
    their nets are entered in nets."""
    static = {f"ICP{k}": v for k, v in enumerate([0, 1, 1, 0])}
    static.update({"PRESET": 0, "EN": 1, "SEL0": 0, "SEL1": 0})
    lines = []
    for port, value in static.items():
        net = port.lower()
        lines += driver(f"s_{net}", "{vdd}" if value == 0 else "0", net)
        nets[port] = net
    return lines


def ip_deck_dut(corner, lines, nets):
    """Adds kniq_ana_q as xdut (first after its include, so that its draws come first), CKL held
    low, and the phases' loads (8 fF each, EARLY and DET into kit inverters) to lines; raises
    BenchError where a port of kniq_ana has no net in nets."""
    nets.update({"CKP": "ckp", "CKN": "ckn", "PH0": "ph0", "PH90": "ph90", "PH180": "ph180",
                 "PH270": "ph270", "CKL": "ckl", "EARLY": "early", "EARLY_N": "early_n",
                 "DET": "det", "VDD": "vdd_ip", "VSS": "0"})
    missing = [p for p in corner.ports if p not in nets]
    if missing:
        raise BenchError(f"kniq_ana has ports the bench does not drive: {', '.join(missing)}")
    # CKL held low (the comparator stays in reset: its decisions are taken in the comparator deck)
    lines += driver("s_ckl", "{vdd}", "ckl")
    xdut = "xdut " + " ".join(nets[p] for p in corner.ports) + " kniq_ana_q"
    lines.insert(lines.index(f".include {corner.parent}") + 1, xdut)
    lines += [f"c{p} {p} 0 {{cload}}" for p in ("ph0", "ph90", "ph180", "ph270")]
    lines += ["xlearly 0 vdd_tb early early_load INVx1_ASAP7_75t_R",
              "xldet 0 vdd_tb det det_load INVx1_ASAP7_75t_R"]


def session_deck(corner, seed, band, vctrl, duty_in, path, max_step, power_up):
    """The analog IP (kniq_ana_q) for one session: VCTRL, the band and the five signed codes (A, B,
    C, D duty DACs, Q quadrature DAC) from DC sources that the session alters between windows.
    The deck has no control section: the session drives ngspice through its pipe. Returns the
    wave file's name."""
    wave = path.with_suffix(".txt").name
    lines = ip_deck_head(corner, seed, "phases at held VCTRL, one continuous transient", duty_in,
                         power_up)
    lines.append(f"vvctrl xdut.vctrl 0 {vctrl:.6f}")
    nets = {}
    lines += static_drivers(nets)
    for port, value in band_levels(corner, band).items():
        lines += driver(f"c_{port.lower()}", f"{value:.6g}", port.lower())
        nets[port] = port.lower()
    for port, value in code_levels(corner, ZERO).items():
        lines += driver(f"c_{port.lower()}", f"{value:.6g}", port.lower())
        nets[port] = port.lower()
    ip_deck_dut(corner, lines, nets)
    lines += [
              # KLU: the same edges as the default solver within 0.01 ps on this deck and about a
              # third less CPU (bench quad, tt, seed 1)
              # gminsteps=0: straight to source stepping, where the operating point was found
              # anyway (gmin stepping failed first; the same solution in 1.6 s, not 13.8 s: bench
              # quad, tt, seed 2)
              ".option method=trap rshunt=1e10 klu gminsteps=0",
              f".tran 1p {T_STOP_MAX:.6e} 0 {max_step}" + (" uic" if power_up else ""),
              ".end", ""]
    path.write_text("\n".join(lines))
    return wave


def band_levels(corner, band):
    """The band ports' driver inputs (V): the complement of each bit (a kit inverter turns it)."""
    return {f"B{k}": corner.vdd * (1 - ((band >> k) & 1)) for k in range(4)}


def code_levels(corner, codes):
    """The DAC code ports' driver inputs (V) for five signed codes (A, B, C, D, Q)."""
    out = {}
    for d, dac in enumerate(DACS):
        s, mag = sign_magnitude(codes[d], corner.dac_bits)
        out[f"{dac}_S"] = corner.vdd * (1 - s)
        for k in range(corner.dac_bits):
            out[f"{dac}_D{k}"] = corner.vdd * (1 - mag[k])
    return out


class Session:
    """One continuous transient of the analog IP at held VCTRL, driven through ngspice's pipe: the
    session runs to the end of a window, reads the waves so far, and alters VCTRL, the band or the
    codes before it resumes. One operating point a seed; the line never restarts."""

    def __init__(self, corner, seed, band, vctrl, duty_in, path, max_step="4p"):
        self.corner, self.seed, self.duty_in, self.path, self.max_step = corner, seed, duty_in, path, max_step
        self.band, self.vctrl, self.codes = band, vctrl, ZERO
        self.log, self.proc, self.sync, self.windows = [], None, 0, 0
        self._open(power_up=False)

    def _open(self, power_up):
        self.power_up = power_up
        self.shift = UIC_SHIFT if power_up else 0.0
        self.wave = session_deck(self.corner, self.seed, self.band, self.vctrl, self.duty_in, self.path,
                                 self.max_step, power_up)
        self.proc = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.path.parent, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                     bufsize=1)
        self.started, self.now = False, 0.0

    def _send(self, commands):
        self.sync += 1
        tag = f"kniq_sync_{self.sync}"
        try:
            self.proc.stdin.write("\n".join(commands + [f"echo {tag}"]) + "\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            raise BenchError(f"{self.path.name}: ngspice ended; log in {self._dump()}") from None
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.append("".join(out))
                raise BenchError(f"{self.path.name}: ngspice ended (exit {self.proc.wait()}); "
                                 f"log in {self._dump()}")
            if line.strip() == tag:
                break
            out.append(line)
        text = "".join(out)
        self.log.append(text)
        return text

    def _dump(self):
        log_path = self.path.with_suffix(".log")
        log_path.write_text("".join(self.log))
        return log_path

    def _check(self, text):
        if TIMESTEP.search(text):
            self.kill()
            raise TimestepError(f"{self.path.name}: the time step collapsed (largest step {self.max_step}); "
                                f"log in {self._dump()}")
        bad = ERROR_LINE.search(text)
        if bad:
            self.kill()
            raise BenchError(f"ngspice failed on {self.path.name}: {bad[0]}; log in {self._dump()}")

    def advance(self, t_to, alters=()):
        """Alter what changes, then simulate on to t_to (s, before the power-up shift)."""
        stop = t_to + self.shift
        if stop > 0.98 * T_STOP_MAX:
            raise BenchError(f"{self.path.name}: the session would run past {T_STOP_MAX:.3g} s")
        text = self._send(list(alters) + ["delete all", f"stop when time > {stop:.6e}",
                                          "resume" if self.started else "run"])
        if not self.started and OP_FAILED.search(text):
            if self.power_up:
                self.kill()
                raise BenchError(f"{self.path.name}: the operating point fails and the power-up start "
                                 f"fails too; log in {self._dump()}")
            # some draws leave the operating point without a path: a power-up start, everything
            # UIC_SHIFT later
            self.kill()
            self.log.append("* the operating point failed: a power-up start\n")
            self._open(power_up=True)
            return self.advance(t_to, alters)
        self._check(text)
        self.started = True
        self.now = t_to

    def read(self):
        """The waves from time 0 up to now: (t, [t0p, t4p, ph0, ph90, ph180, ph270]), shift removed."""
        self._check(self._send([f"wrdata {self.wave} {WAVES}"]))
        t, v = read_wrdata(self.path.parent / self.wave, 6)
        if t[-1] + 1e-15 < self.now + self.shift:
            raise BenchError(f"{self.path.name}: the run stopped at {t[-1]:.4g} s, short of "
                             f"{self.now + self.shift:.4g} s")
        return t - self.shift, v

    def window(self, vctrl, codes, cycles, kind, band=None):
        """Set VCTRL, the codes (and the band), let them settle, and measure `cycles` cycles: a
        Segment of parts `kind` ("delay", "offsets" or "all")."""
        codes = tuple(int(c) for c in codes)
        alters = []
        if band is not None and band != self.band:
            alters += [f"alter @vc_{p.lower()}[dc] = {v:.6g}" for p, v in band_levels(self.corner, band).items()]
            self.band = band
        if vctrl != self.vctrl:
            alters.append(f"alter @vvctrl[dc] = {vctrl:.6f}")
            self.vctrl = vctrl
        if codes != self.codes:
            new, old = code_levels(self.corner, codes), code_levels(self.corner, self.codes)
            alters += [f"alter @vc_{p.lower()}[dc] = {v:.6g}" for p, v in new.items() if v != old[p]]
            self.codes = codes
        t_from = self.now + (SETTLE if alters else 0.0)
        margin = {"delay": DELAY_MARGIN, "offsets": GUARD, "all": FULL_MARGIN}[kind]
        self.advance(t_from + cycles * PERIOD + margin, alters)
        t, v = self.read()
        self.windows += 1
        return Segment(t, v, self.corner.vdd, t_from, cycles, kind)

    def start(self):
        """Run until the line has started (three successive one-cycle delays T0 -> T4 within
        START_TOL_S) and return the Segment of the last two of them."""
        t_first = START_MIN
        for extra in range(START_MAX_CYCLES):
            n = 3 + extra
            self.advance(t_first + n * PERIOD + DELAY_MARGIN)
            t, v = self.read()
            delays = []
            for j in range(n):
                try:
                    delays.append(Segment(t, v, self.corner.vdd, t_first + j * PERIOD, 1, "delay").delay)
                except MeasureError:
                    delays.append(math.nan)
            last = delays[-3:]
            if all(math.isfinite(d) for d in last) and max(last) - min(last) <= START_TOL_S:
                self.windows += 1
                return Segment(t, v, self.corner.vdd, t_first + (n - 2) * PERIOD, 2, "delay")
        raise BenchError(f"{self.path.name}: the line has not started {START_MAX_CYCLES} cycles after "
                         f"{START_MIN * 1e9:.2f} ns (last one-cycle delays {[round(d * 1e12, 2) for d in last]} ps)")

    def close(self):
        """Print the seed probes, quit, and return the session's log."""
        text = self._send(probe_lines("xdut."))
        self._check(text)
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            pass
        rest, _ = self.proc.communicate(timeout=None)
        self.log.append(rest or "")
        self._dump()
        return "".join(self.log)

    def kill(self):
        """End the session's ngspice (a failed seed) and keep its log."""
        if self.proc is not None and self.proc.poll() is None:
            self.proc.kill()
        if self.proc is not None:
            rest, _ = self.proc.communicate()
            self.log.append(rest or "")
        self._dump()


def run(path):
    """Run one deck in its folder; returns the log. Raises BenchError on any failure.

    Where the operating point of a deck does not converge (some seeds' draws), the deck runs once
    more with `.option rshunt=1e12` (1 Tohm from every node to ground, at most 0.7 pA a node: a
    convergence aid, far below the DAC's 10 nA zero-code leakage); the log says so."""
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
            raise OperatingPointError(f"{path.name}: the operating point fails even with rshunt; log in "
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


def probes(log):
    """The devices' delvtrand printed by a deck, keyed by the probe's last two names."""
    out = {}
    for m in re.finditer(r"@n\.(?:xdut\.)?(\S+?)\[delvtrand\]\s*=\s*(\S+)", log):
        out[m[1]] = float(m[2])
    return out


# ---------------------------------------------------------------------------------------------
# Edges of one window


def phase_offsets(e, t_from, cycles):
    """Mean of (edge - n T) over `cycles` edges from t_from, n the nearest cycle: the edge's place
    in the period against the input clock (s)."""
    e = e[e >= t_from][:cycles]
    if e.size < cycles:
        raise MeasureError(f"{e.size} edges after {t_from:.4g} s, {cycles} wanted")
    base = e[0] - PERIOD * np.round((e[0] - T_START) / PERIOD)
    n = np.round((e - base) / PERIOD)
    return float(np.mean(e - n * PERIOD))


class Segment:
    """Edges of the taps and the phases over one window of a session, from t_from on, `cycles`
    cycles. kind "delay": the line delay only; "offsets": each phase's edge places only; "all":
    line delay, spacings, duties and edge places."""

    def __init__(self, t, v, vdd, t_from, cycles, kind="all"):
        names = ("t0p", "t4p", "ph0", "ph90", "ph180", "ph270")
        ph = names[2:]
        self.kind, self.t_from, self.cycles = kind, t_from, cycles
        self.rise = {n: edges(t, v[i], vdd / 2, "rise", n) for i, n in enumerate(names)}
        self.fall = {n: edges(t, v[i], vdd / 2, "fall", n) for i, n in enumerate(names)}
        for n in names:
            self.rise[n] = self.rise[n][self.rise[n] >= t_from]
            self.fall[n] = self.fall[n][self.fall[n] >= t_from]
        if kind in ("delay", "all"):
            self.delay, self.delay_rise, self.delay_fall = line_delay(
                self.rise["t0p"], self.fall["t0p"], self.rise["t4p"], self.fall["t4p"], PERIOD, cycles)
        if kind == "all":
            self.s = spacing_errors([self.rise[n] for n in ph], PERIOD, cycles)
            self.g = spacing_errors([self.fall[n] for n in ph], PERIOD, cycles)
            self.duty = [duty(self.rise[n], self.fall[n], PERIOD, cycles) for n in ph]
        if kind in ("offsets", "all"):
            self.r_off = [phase_offsets(self.rise[n], t_from, cycles) for n in ph]
            self.f_off = [phase_offsets(self.fall[n], t_from, cycles) for n in ph]
        if kind not in ("delay", "offsets", "all"):
            raise BenchError(f"unknown window kind {kind}")

    def x(self):
        """(x0, x1, xq): the quantities of the detector's modes (s)."""
        high = [d * PERIOD for d in self.duty]
        return ((high[0] - high[2]) / 2, (high[1] - high[3]) / 2,
                (self.s[0] + self.s[2] + self.g[0] + self.g[2]) / 4)


def plan(lengths, settle, margin=PERIOD, first=T_SETTLE0):
    """Segments of a transient of fixed segments (the detector deck): (starts, windows, stop).
    Segment k starts at starts[k]; its window opens `settle` later (at `first` for the first)
    and lasts lengths[k]; the next segment starts `margin` after the window closes."""
    starts, windows = [0.0], []
    t = 0.0
    for k, length in enumerate(lengths):
        t_from = first if k == 0 else t + settle
        windows.append((t_from, t_from + length))
        t = t_from + length + margin
        starts.append(t)
    return starts[:-1], windows, t


# ---------------------------------------------------------------------------------------------
# Lock and the edges' moves


def wrap(d):
    """A difference of two places in the period, taken into [-T/2, T/2) (s)."""
    return (d + PERIOD / 2) % PERIOD - PERIOD / 2


def next_vctrl(levels, delays, window):
    """The search's next VCTRL for a line delay of half a period: a secant through the last two
    levels (their delays), or a first step with DELAY_SLOPE from one; at most 2 STAIR_DV a step
    and within the pump's window (lo, hi). Returns (VCTRL, the unclamped estimate)."""
    lo, hi = window
    err = delays[-1] - PERIOD / 2
    if len(levels) >= 2 and levels[-1] != levels[-2]:
        slope = (delays[-1] - delays[-2]) / (levels[-1] - levels[-2])
        if not (math.isfinite(slope) and slope < 0):
            raise MeasureError(f"the line delay does not fall with VCTRL (slope {slope * 1e3:.3g} ps/mV)")
    else:
        slope = DELAY_SLOPE
    estimate = levels[-1] - err / slope
    step = min(max(estimate - levels[-1], -2 * STAIR_DV), 2 * STAIR_DV)
    return min(max(levels[-1] + step, lo), hi), estimate


def lock_search(session, process, tag):
    """The lock search in a running session (codes 0): one-cycle delays until the line has
    started, then secant steps in VCTRL; where the lock lies outside the pump's window of the
    band (a secant through two levels says so), the next band is taken. The search ends at a
    window within LOCK_AIM_S of half a period, or where a secant through two windows, the last
    within LOCK_NEAR_S, gives the lock (the pre-trim window then measures there). Returns
    (VCTRL of the lock, levels, delays) of the band locked in."""
    lo, hi = WINDOW_V[process]
    first = session.start()
    levels, delays = [session.vctrl], [first.delay]
    for _ in range(MAX_LOCK_STEPS):
        err = delays[-1] - PERIOD / 2
        if abs(err) <= LOCK_AIM_S:
            return levels[-1], levels, delays
        v, estimate = next_vctrl(levels, delays, (lo, hi))
        band = session.band
        if len(levels) >= 2 and estimate < lo and v == lo and levels[-1] == lo:
            if band >= 15:
                break
            band, v = band + 1, VCTRL_START[process]       # too fast at the window's low end
            levels, delays = [], []
        elif len(levels) >= 2 and estimate > hi and v == hi and levels[-1] == hi:
            if band <= 0:
                break
            band, v = band - 1, VCTRL_START[process]
            levels, delays = [], []
        elif len(levels) >= 2 and abs(err) <= LOCK_NEAR_S and v == estimate:
            return v, levels, delays
        seg = session.window(v, ZERO, LOCK_CYCLES, "delay", band=band)
        levels.append(v)
        delays.append(seg.delay)
    raise BenchError(f"{tag}: no lock within the window {lo}..{hi} V in {MAX_LOCK_STEPS} steps "
                     f"(levels {[round(x, 4) for x in levels]} V, delays "
                     f"{[round(d * 1e12, 2) for d in delays]} ps, band {session.band})")


# ---------------------------------------------------------------------------------------------
# Decks of fixed segments (bench dac): one transient a deck, every VCTRL and code planned ahead


def phase_deck(corner, seed, band, segments, duty_in, path, shift=0.0):
    """The analog IP (kniq_ana_q) at held VCTRL through segments of (t_start, vctrl, codes),
    codes the five signed codes (A, B, C, D duty DACs, Q quadrature DAC). Writes the deck;
    returns the wave file name."""
    # shift > 0: a power-up start (supplies ramp, uic), everything after it later by shift
    times = [0.0] + [s[0] + shift for s in segments[1:]]
    t_stop = segments[-1][3] + shift          # the run's stop
    wave = path.with_suffix(".txt").name
    lines = ip_deck_head(corner, seed, "phases at held VCTRL", duty_in, bool(shift))
    lines.append(f"vvctrl xdut.vctrl 0 pwl({step_pwl([s[1] for s in segments], times)})")
    nets = {}
    lines += static_drivers(nets)
    for port, value in band_levels(corner, band).items():
        lines += driver(f"c_{port.lower()}", f"{value:.6g}", port.lower())
        nets[port] = port.lower()
    for d, dac in enumerate(DACS):
        words = [sign_magnitude(s[2][d], corner.dac_bits) for s in segments]
        for bit in ["S"] + [f"D{k}" for k in range(corner.dac_bits)]:
            port = f"{dac}_{bit}"
            values = [w[0] if bit == "S" else w[1][int(bit[1:])] for w in words]
            comp = [corner.vdd * (1 - v) for v in values]
            net = port.lower()
            lines += driver(f"c_{net}", f"pwl({step_pwl(comp, times)})", net)
            nets[port] = net
    ip_deck_dut(corner, lines, nets)
    lines += [
              ".option method=trap rshunt=1e10",
              f".tran 1p {t_stop:.6e} 0 4p" + (" uic" if shift else ""),
              ".control", "run",
              f"wrdata {wave} v(xdut.xline.t0p) v(xdut.xline.t4p) v(ph0) v(ph90) v(ph180) v(ph270)"]
    lines += probe_lines("xdut.") + [".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return wave


def run_phases(corner, seed, band, segs, windows, duty_in, path, cycles):
    """Write and run a phase deck; where its operating point fails, once more from a power-up
    (supplies ramping, uic) with every time UIC_SHIFT later. Returns (Segments, log)."""
    key = (seed, duty_in)
    shift = 0.0
    if key not in corner.power_up:
        wave = phase_deck(corner, seed, band, segs, duty_in, path)
        try:
            log = run(path)
        except OperatingPointError:
            corner.power_up.add(key)      # this seed's later phase decks start so at once
    if key in corner.power_up:
        wave = phase_deck(corner, seed, band, segs, duty_in, path, UIC_SHIFT)
        log = "* the operating point failed: a power-up start\n" + run(path)
        shift = UIC_SHIFT
    moved = [(a + shift, b + shift) for a, b in windows]
    return read_segments(path.parent / wave, corner.vdd, moved, cycles), log


def read_segments(path, vdd, windows, cycles):
    """Segments of a phase deck's waves; cycles: one count for all windows or one a window."""
    t, v = read_wrdata(path, 6)
    if isinstance(cycles, int):
        cycles = [cycles] * len(windows)
    out = []
    for (t_from, t_to), n in zip(windows, cycles):
        if t[-1] < t_to * 0.999:
            raise BenchError(f"{path.name}: the run stopped at {t[-1]:.4g} s, short of {t_to:.4g} s")
        out.append(Segment(t, v, vdd, t_from, n))
    return out


class Interpolated:
    """A Segment's measured quantities interpolated in VCTRL (quadratic through three levels)."""

    def __init__(self, levels, segments, v):
        def at(values):
            values = [values[0] + wrap(x - values[0]) for x in values]
            return float(np.polyval(np.polyfit(levels, values, 2), v))
        self.delay = at([g.delay for g in segments])
        self.s = [at([g.s[k] for g in segments]) for k in range(4)]
        self.g = [at([g.g[k] for g in segments]) for k in range(4)]
        self.duty = [at([g.duty[k] for g in segments]) for k in range(4)]
        self.r_off = [at([g.r_off[k] for g in segments]) for k in range(4)]
        self.f_off = [at([g.f_off[k] for g in segments]) for k in range(4)]


def lock_fixed(corner, seed, band, duty_in, tag):
    """One transient: VCTRL at three levels (codes 0), then all DAC codes at +CODE_STEP and
    -CODE_STEP at the middle level. VCTRL for a line delay T0 -> T4 (both edges) of half a
    period by quadratic interpolation; where it lies outside the pump's window of the band, the
    next band is taken, and where it lies beyond the staircase, the staircase moves to it.
    Returns (vctrl, band, the interpolated codes-0 quantities at vctrl, the segments at
    -step, 0, +step and their codes, the staircase (levels, delays), transients run, last log)."""
    lo, hi = WINDOW_V[corner.process]
    v0 = VCTRL_START[corner.process]
    runs = 0
    for _ in range(4):
        levels = [v0 - STAIR_DV, v0, v0 + STAIR_DV]
        codes = [ZERO] * 3 + [(CODE_STEP,) * 4 + (0,), (-CODE_STEP,) * 4 + (0,),
                              (0, 0, 0, 0, QCODE_STEP), (0, 0, 0, 0, -QCODE_STEP)]
        lengths = [2 * PERIOD] * len(codes)
        starts, windows, t_stop = plan(lengths, PERIOD)
        vset = levels + [v0] * (len(codes) - 3)
        segs = [(starts[k], vset[k], codes[k], t_stop) for k in range(len(codes))]
        path = corner.folder / f"{tag}_lock{runs}.sp"
        data, log = run_phases(corner, seed, band, segs, windows, duty_in, path, 2)
        runs += 1
        delays = [g.delay for g in data[:3]]
        coef = np.polyfit(levels, delays, 2)
        roots = np.roots(coef - np.array([0, 0, PERIOD / 2]))
        real = [r.real for r in roots if abs(r.imag) < 1e-9]
        slope = (delays[2] - delays[0]) / (levels[2] - levels[0])
        linear = v0 + (PERIOD / 2 - delays[1]) / slope
        v = min(real, key=lambda r: abs(r - linear)) if real else linear
        if abs(v - linear) > 2 * STAIR_DV:
            v = linear
        if v < lo and band < 15:
            band += 1          # faster than half a period even at the window's low end: slower band
            v0 = VCTRL_START[corner.process]
        elif v > hi and band > 0:
            band -= 1
            v0 = VCTRL_START[corner.process]
        elif abs(v - v0) > 2 * STAIR_DV:
            v0 = min(max(v, lo), hi)
        else:
            base = Interpolated(levels, data[:3], v)
            moves = {"zero": data[1], "duty": {CODE_STEP: data[3], -CODE_STEP: data[4]},
                     "q": {QCODE_STEP: data[5], -QCODE_STEP: data[6]}}
            return v, band, base, moves, (levels, delays), runs, log
    raise BenchError(f"{tag}: no lock found within the window {lo}..{hi} V "
                     f"(last estimate {v:.3f} V, band {band})")


# ---------------------------------------------------------------------------------------------
# Detector and comparator trip points


def replay_edges(errors, seg_times, t_stop):
    """PWL points of the four replayed phases (as the complement that a kit inverter turns
    round). errors(seg) gives, for a segment, each phase's (rising, falling) shift (s)."""
    out = []
    for k in range(4):
        points = [(0.0, 1.0)]
        n = 0
        while True:
            r = T_START + n * PERIOD + k * PERIOD / 4
            if r + PERIOD > t_stop:
                break
            seg = max(i for i, s in enumerate(seg_times) if s <= r) if r >= seg_times[0] else 0
            dr, df = errors(seg)[k]
            rr, ff = r + dr, r + PERIOD / 2 + df
            points += [(rr - TEDGE / 2, 1.0), (rr + TEDGE / 2, 0.0), (ff - TEDGE / 2, 0.0), (ff + TEDGE / 2, 1.0)]
            n += 1
        out.append(points)
    return out


def mode_errors(mode, delta):
    """Each phase's (rising, falling) shift for an error delta of the quantity of a mode."""
    e = [(0.0, 0.0)] * 4
    if mode == 0:
        e[0], e[2] = (-delta / 2, delta / 2), (delta / 2, -delta / 2)
    elif mode == 1:
        e[1], e[3] = (-delta / 2, delta / 2), (delta / 2, -delta / 2)
    else:
        e[1], e[3] = (delta, delta), (delta, delta)
    return e


def first_blocks(vctrl):
    return ["xcmp detp detn ckl det vdd_ip 0 kniq_cmp",
            "xqdet ph0 ph90 ph180 ph270 sel0 sel1 detp detn vbncp vdd_ip 0 kniq_qdet",
            "xbias vctrl en vbn vbp vbncp vbpcp vmid vdd_ip 0 kniq_bias",
            f"vvctrl vctrl 0 {vctrl:.6f}"]


def ckl_lines():
    half = 0.5 / FCK_HZ
    return [f"vckl ckl_g 0 pulse(0 {{vdd}} {T_START + 0.3 * PERIOD:.6e} 20p 20p {half - 20e-12:.6e} {1 / FCK_HZ:.6e})",
            "xckla 0 vdd_tb ckl_g ckl_m INVx1_ASAP7_75t_R", "xcklb 0 vdd_tb ckl_m ckl INVx2_ASAP7_75t_R",
            "xldet 0 vdd_tb det det_load INVx1_ASAP7_75t_R"]


def detector_deck(corner, seed, vctrl, path, cm_guess):
    """The detector and comparator on replayed phases, two points a mode. Returns (wave file,
    windows, the (mode, delta) of each segment)."""
    cases = [(m, d) for m in range(4) for d in (-DET_DELTA_S, DET_DELTA_S)]
    starts, windows, t_stop = plan([5 * PERIOD] * len(cases), 2 * PERIOD, PERIOD)
    phases = replay_edges(lambda seg: mode_errors(*cases[seg]), starts, t_stop + PERIOD)
    lines = header_lines(corner, seed, "detector on replayed phases")
    lines += first_blocks(vctrl)
    lines += ["vdd_ip vdd_ip 0 {vdd}", "vdd_tb vdd_tb 0 {vdd}"]
    lines += driver("s_en", "0", "en")
    sel0 = [corner.vdd * (1 - (m & 1)) for m, _ in cases]
    sel1 = [corner.vdd * (1 - (m >> 1)) for m, _ in cases]
    lines += driver("s_sel0", f"pwl({step_pwl(sel0, starts)})", "sel0")
    lines += driver("s_sel1", f"pwl({step_pwl(sel1, starts)})", "sel1")
    for k, name in enumerate(("ph0", "ph90", "ph180", "ph270")):
        pts = pwl([(t, v * corner.vdd) for t, v in phases[k]])
        lines += [f"vg_{name} g_{name} 0 pwl({pts})",
                  f"xdg_{name} 0 vdd_tb g_{name} bi_{name} INVx1_ASAP7_75t_R",
                  f"xbuf_{name} bi_{name} {name} vdd_tb 0 kniq_buf",
                  f"c{name} {name} 0 {CLOAD}"]
    lines += ckl_lines()
    ic = " ".join(f"v({n})={cm_guess:.4f}" for n in ("xqdet.int_p", "xqdet.int_n", "detp", "detn"))
    wave = path.with_suffix(".txt").name
    lines += [f".ic {ic}", ".option method=trap", f".tran 1p {t_stop + 10e-12:.6e} 0 4p", ".control", "run",
              f"wrdata {wave} v(ph0) v(ph90) v(ph180) v(ph270) v(xqdet.int_p) v(xqdet.int_n) v(detp) v(detn)"]
    lines += probe_lines("") + [".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return wave, windows, cases


def settled_estimate(t, vp, vn, op, on, t_from, t_to, cint, rload=DET_RLOAD):
    """The detector's settled differential output (V) from a window of its integrating nodes
    (vp, vn) and outputs (op, on): see the module's docstring."""
    sel = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(sel) < 10:
        raise MeasureError("too few samples in a detector window")
    grid = np.concatenate(([t_from], t[sel], [t_to]))
    vd = np.interp(grid, t, vp - vn)
    vo = np.interp(grid, t, op - on)
    span = t_to - t_from
    mean_vd = np.trapezoid(vd, grid) / span
    mean_gap = np.trapezoid(vd - vo, grid) / span
    return float(mean_vd + rload * cint * (vd[-1] - vd[0]) / span + DET_RLOAD / DET_RFLT * mean_gap)


def x_of_phases(t, v, vdd, t_from, cycles):
    """(x0, x1, xq) (s) of four phase waveforms over cycles from t_from."""
    s, g, high = phase_edges(t, v, vdd, t_from, PERIOD, cycles)
    return ((high[0] - high[2]) / 2, (high[1] - high[3]) / 2, (s[0] + s[2] + g[0] + g[2]) / 4)


def comparator_deck(corner, seed, vcm, path):
    """The comparator alone, its inputs through copies of the detector's output filter, on a
    slow differential ramp up (one decision a CKL cycle; each decision starts from the latch's
    reset, so one direction suffices). Returns (wave file, ramp start, ramp end)."""
    ncyc = CMP_RAMP_CYCLES
    tck = 1 / FCK_HZ
    t0 = T_START + 2 * tck
    t_up = t0 + ncyc * tck
    t_stop = t_up + tck
    vd = [(0.0, -CMP_RAMP_V), (t0, -CMP_RAMP_V), (t_up, CMP_RAMP_V)]
    lines = header_lines(corner, seed, "comparator on a slow ramp")
    lines += ["xcmp inp inn ckl det vdd_ip 0 kniq_cmp",
              "vdd_ip vdd_ip 0 {vdd}", "vdd_tb vdd_tb 0 {vdd}",
              f"vinp inp_s 0 pwl({pwl([(t, vcm + v / 2) for t, v in vd])})",
              f"vinn inn_s 0 pwl({pwl([(t, vcm - v / 2) for t, v in vd])})",
              "rinp inp_s inp {40k*r_scale}", "rinn inn_s inn {40k*r_scale}",
              "cinp inp 0 {40f*c_scale}", "cinn inn 0 {40f*c_scale}"]
    lines += ckl_lines()
    wave = path.with_suffix(".txt").name
    lines += [".option method=trap", f".tran 2p {t_stop:.6e} 0 4p", ".control", "run",
              f"wrdata {wave} v(ckl) v(det) v(inp) v(inn)"]
    lines += probe_lines("", SEED_PROBES[:1]) + [".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return wave, t0, t_up


def comparator_trip(path, vdd, t0, t_up):
    """The comparator's trip voltage INP - INN (V) on the ramp: midway between the last input
    decided low and the first decided high, both read at CKL's rising edge."""
    t, (ck, q, inp, inn) = read_wrdata(path, 4)
    clk = edges(t, ck, vdd / 2, "rise", "CKL")
    clk = clk[(clk > t0) & (clk < t_up)]
    if clk.size < CMP_RAMP_CYCLES - 2:
        raise MeasureError(f"{clk.size} CKL edges on the ramp")
    vd_at = np.interp(clk, t, inp - inn)
    # Q holds the decision of an edge until the next edge: read it just before the next one
    q_at = np.interp(clk + 0.9 / FCK_HZ, t, q) > vdd / 2
    flips = np.flatnonzero(q_at[1:] != q_at[:-1])
    if flips.size != 1 or q_at[0]:
        raise MeasureError(f"the comparator's decision changes {flips.size} times on the ramp "
                           f"(first decision {int(q_at[0])}), not once from 0 to 1")
    k = flips[0]
    return float(vd_at[k] + vd_at[k + 1]) / 2, (float(vd_at[k]), float(vd_at[k + 1]))


def detector_trips(corner, t, v, windows, cases, vos):
    """Per mode: (gain V/s, trip x (s), settled outputs) from the detector deck's waveforms."""
    ph = v[:4]
    vp, vn, op, on = v[4:8]
    points = {m: [] for m in range(4)}
    for (t_from, t_to), (mode, _) in zip(windows, cases):
        x = x_of_phases(t, ph, corner.vdd, t_from, 5)
        xm = x[0] if mode == 0 else x[1] if mode == 1 else x[2]
        est = settled_estimate(t, vp, vn, op, on, t_from, t_to, corner.det_cint(), corner.det_rload())
        points[mode].append((xm, est))
    trips = {}
    for m, pts in points.items():
        (xa, va), (xb, vb) = pts
        gain = (vb - va) / (xb - xa)
        if gain == 0:
            raise MeasureError(f"the detector's mode {m} does not respond")
        trips[m] = (gain, xa + (vos - va) / gain, pts)
    return trips


# ---------------------------------------------------------------------------------------------
# The logic's algorithm (rtl/kniq_integ.sv) on a model of the phases' edges against the codes


def rtl_constants():
    """The logic's constants (rtl/kniq_pkg.sv through kniq.rtlparams)."""
    from kniq.rtlparams import load
    try:
        return load()
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"the logic's constants cannot be read: {error}") from None


class EdgeModel:
    """Each phase's rising and falling shift (s) against the codes: its own duty DAC's code and
    the quadrature code q, each piecewise linear through its measured codes (linear beyond the
    ends), added; on a base of measured codes-0 quantities."""

    def __init__(self, base):
        self.base = base
        self.duty = [{0: (0.0, 0.0)} for _ in range(4)]
        self.q = [{0: (0.0, 0.0)} for _ in range(4)]

    @staticmethod
    def _lin(points, code):
        cs = sorted(points)
        if len(cs) == 1:
            return 0.0, 0.0
        out = []
        for i in (0, 1):
            ys = [points[c][i] for c in cs]
            if code <= cs[0]:
                out.append(ys[0] + (code - cs[0]) * (ys[1] - ys[0]) / (cs[1] - cs[0]))
            elif code >= cs[-1]:
                out.append(ys[-1] + (code - cs[-1]) * (ys[-1] - ys[-2]) / (cs[-1] - cs[-2]))
            else:
                out.append(float(np.interp(code, cs, ys)))
        return tuple(out)

    def shift(self, k, codes):
        d = self._lin(self.duty[k], codes[k])
        q = self._lin(self.q[k], codes[4])
        return d[0] + q[0], d[1] + q[1]

    def add_moved(self, segment, zero, codes):
        """A segment at codes (duty codes only, or q only) against a codes-0 segment of its own
        transient."""
        for k in range(4):
            move = (wrap(segment.r_off[k] - zero.r_off[k]), wrap(segment.f_off[k] - zero.f_off[k]))
            if codes[4] == 0:
                self.duty[k][codes[k]] = move
            elif all(c == 0 for c in codes[:4]):
                self.q[k][codes[4]] = move
            else:
                raise BenchError("a move segment sets duty codes and q at once")

    def add(self, segment, codes):
        """A segment measured at codes at the base's VCTRL: what the q model does not give is put
        on the duty DAC's code."""
        for k in range(4):
            q = self._lin(self.q[k], codes[4])
            self.duty[k][codes[k]] = (wrap(segment.r_off[k] - self.base.r_off[k]) - q[0],
                                      wrap(segment.f_off[k] - self.base.f_off[k]) - q[1])

    def rebase(self, base):
        """A measured codes-0 segment in place of the base (the moves are kept)."""
        self.base = base

    def x(self, codes):
        b = self.base
        dr, df = zip(*[self.shift(k, codes) for k in range(4)])
        s = [b.s[k] + dr[(k + 1) % 4] - dr[k] for k in range(4)]
        g = [b.g[k] + df[(k + 1) % 4] - df[k] for k in range(4)]
        high = [b.duty[k] * PERIOD + df[k] - dr[k] for k in range(4)]
        return ((high[0] - high[2]) / 2, (high[1] - high[3]) / 2, (s[0] + s[2] + g[0] + g[2]) / 4)


def bit(trips, mode, x):
    """The comparator's bit in a mode for the quantity x: 1 when the settled output exceeds the
    comparator's trip."""
    gain, trip, _ = trips[mode]
    return int(gain * (x - trip) > 0)


def settle_codes(model, trips, params, max_rounds=200, tail_rounds=6):
    """The logic's correction integrators (kniq.logic.Integ, the mirror of rtl/kniq_integ.sv:
    its schedule, windows, steps and dead bands) clocked cycle by cycle on the comparator's bit,
    which the model gives for the codes the integrators output and the SEL of the cycle. From
    reset until settled, then tail_rounds more rounds. Returns (the (d_a, d_b, q) states seen in
    the tail, settled, saturated)."""
    from kniq.logic import Integ, from_sign_mag
    ig = Integ(params)
    round_cycles = 4 * (ig.wait + ig.meas)
    seen, settled_at = [], None
    for cycle in range(max_rounds * round_cycles):
        codes = tuple(from_sign_mag(c, ig.dac_bits) for c in ig.dac)
        x = model.x(codes)
        det = bit(trips, ig.sel, x[min(ig.sel, 2)])
        n = ig.next(0, 1, 0, det)
        for key, value in n.items():
            setattr(ig, key, value)
        if ig.settled and settled_at is None:
            settled_at = cycle
        if settled_at is not None:
            codes = tuple(from_sign_mag(c, ig.dac_bits) for c in ig.dac)
            seen.append((codes[0], codes[1], codes[4]))
            if cycle - settled_at >= tail_rounds * round_cycles:
                break
    if settled_at is None:
        codes = tuple(from_sign_mag(c, ig.dac_bits) for c in ig.dac)
        seen = [(codes[0], codes[1], codes[4])]
    return sorted(set(seen)), settled_at is not None, bool(ig.sat)


def dither_ends(seen):
    """The two ends of the dither: every duty code at its lowest, then at its highest (q as
    applied: frozen at the mean once settled)."""
    lo = tuple(min(s[i] for s in seen) for i in range(3))
    hi = tuple(max(s[i] for s in seen) for i in range(3))
    return lo, hi


def dac_codes(state):
    """The five codes of a state (d_a, d_b, q): the duty loops antisymmetric within each pair."""
    da, db, q = state
    return (da, db, -da, -db, q)


# ---------------------------------------------------------------------------------------------
# One seed (or one input duty): lock, edges, trips, settling, the trimmed phases


def trips_of(corner, seed, vctrl, tag):
    """The detector on replayed phases, then the comparator at the detector's output common mode:
    (trips, vcm, vos, the comparator's two ramp points, the probes of both decks)."""
    dpath = corner.folder / f"{tag}_det.sp"
    wave, windows, cases = detector_deck(corner, seed, vctrl, dpath, 0.28)
    seen = [probes(run(dpath))]
    t, v = read_wrdata(dpath.parent / wave, 8)
    last = (t >= windows[-1][0]) & (t <= windows[-1][1])
    vcm = float(np.mean((v[6][last] + v[7][last]) / 2))
    cpath = corner.folder / f"{tag}_cmp.sp"
    cwave, t0, t_up = comparator_deck(corner, seed, vcm, cpath)
    seen.append(probes(run(cpath)))
    vos, ramps = comparator_trip(cpath.parent / cwave, corner.vdd, t0, t_up)
    return detector_trips(corner, t, v, windows, cases, vos), vcm, vos, ramps, seen


def trim_session(corner, seed, duty_in, tag, rtl, max_step):
    """The session of one seed or input duty; returns a dict of results (seconds, volts)."""
    rec = {"seed": seed, "duty_in": duty_in}
    session = Session(corner, seed, BAND[corner.process], VCTRL_START[corner.process], duty_in,
                      corner.folder / f"{tag}_phases.sp", max_step)
    try:
        # 1. lock: the line at half a period (codes 0)
        vctrl, levels, delays = lock_search(session, corner.process, tag)
        # 2. the pre-trim window (8 cycles, codes 0), which also checks the lock
        for _ in range(MAX_BASE):
            base = session.window(vctrl, ZERO, MEAS_CYCLES, "all")
            error = base.delay - PERIOD / 2
            levels.append(vctrl)
            delays.append(base.delay)
            if abs(error) <= LOCK_TOL_S:
                break
            vctrl, _ = next_vctrl(levels, delays, WINDOW_V[corner.process])
        else:
            raise BenchError(f"{tag}: the line's delay stays {error * 1e12:.2f} ps from half a period")
        # 3. each DAC's edge moves against the codes-0 window
        model = EdgeModel(base)
        moves = {"duty": {}, "q": {}}
        for codes in ((CODE_STEP,) * 4 + (0,), (-CODE_STEP,) * 4 + (0,),
                      (0, 0, 0, 0, QCODE_STEP), (0, 0, 0, 0, -QCODE_STEP)):
            seg = session.window(vctrl, codes, MOVE_CYCLES, "offsets")
            model.add_moved(seg, base, codes)
            if codes[4] == 0:
                moves["duty"][codes[0]] = seg
            else:
                moves["q"][codes[4]] = seg
        rec["duty_moves"] = {c: [model.duty[k][c] for k in range(4)] for c in moves["duty"]}
        rec["q_moves"] = {c: [model.q[k][c] for k in range(4)] for c in moves["q"]}

        # 4. the detector's and comparator's trip points (their own decks, the seed's draws)
        trips, vcm, vos, ramps, seen_probes = trips_of(corner, seed, vctrl, tag)
        rec.update(vcm=vcm, vos=vos, vos_ramps=ramps, trips=trips)

        # 5. the logic's settling on the model; a search over codes in short windows (the
        # candidate ends of the dither, one cycle each, put into the model) until the settling
        # lands on ends already tried; then the ends measured over 8 cycles and put into the
        # model, until the settling lands on two ends that both have their 8-cycle windows
        seen, settled, saturated = settle_codes(model, trips, rtl)
        state = dither_ends(seen)
        probed, measured, rounds, converged = set(), {}, [], False
        for _ in range(MAX_PROBE_ROUNDS):
            new = [dac_codes(e) for e in state if dac_codes(e) not in probed]
            if not new:
                break
            for c in new:
                model.add(session.window(vctrl, c, PROBE_CYCLES, "offsets"), c)
                probed.add(c)
            seen, settled, saturated = settle_codes(model, trips, rtl)
            state = dither_ends(seen)
            rounds.append(("probe", state))
        for attempt in range(MAX_VERIFY):
            for c in [dac_codes(e) for e in state]:
                if c not in measured:
                    measured[c] = session.window(vctrl, c, MEAS_CYCLES, "all")
                    model.add(measured[c], c)
            seen, settled, saturated = settle_codes(model, trips, rtl)
            new_state = dither_ends(seen)
            rounds.append(("ends", state, new_state))
            state = new_state
            if all(dac_codes(e) in measured for e in state):
                converged = True
                break
        if not converged:
            raise BenchError(f"{tag}: the settling moves on after {MAX_VERIFY} rounds of 8-cycle windows "
                             f"at the dither's ends (rounds {rounds})")
        codes = [dac_codes(e) for e in state]
        segs = [measured[c] for c in codes]
        rec["rounds"] = rounds
        rec["verify_rounds"] = attempt + 1
        log = session.close()
    except BaseException:
        session.kill()
        raise
    rec.update(vctrl=vctrl, band=session.band, delay=base.delay, pre=base, state=state, codes=codes,
               ends=segs, saturated=saturated, settled=settled, converged=converged,
               stair=(levels, delays), windows=session.windows, power_up=session.power_up,
               sim_ns=session.now * 1e9)
    rec["bits"] = [[bit(trips, m, seg.x()[min(m, 2)]) for m in range(4)] for seg in segs]
    # the seed's draws are the same in every deck (the first blocks' devices)
    ref = probes(log)
    for other in seen_probes:
        for key, value in other.items():
            if key in ref and ref[key] != value:
                raise BenchError(f"{tag}: {key} draws {ref[key]} in one deck and {value} in another")
        ref = {**ref, **other}
    rec["probes"] = ref
    return rec


def trim_one(corner, seed, duty_in, tag, rtl):
    """trim_session with the largest step of 4 ps; where the time step collapses (seen at a kit
    inverter's inner node), once more from the start with 2 ps."""
    try:
        return trim_session(corner, seed, duty_in, tag, rtl, "4p")
    except TimestepError as error:
        print(f"{tag}: {error}; the session runs again with a largest step of 2 ps", file=sys.stderr)
        rec = trim_session(corner, seed, duty_in, tag, rtl, "2p")
        rec["max_step_ps"] = 2
        return rec


def worse(a, b, target):
    """The one of a and b farther from target."""
    return a if abs(a - target) >= abs(b - target) else b


def trimmed(rec):
    """Per phase: the spacing error (s) and the duty (fraction) at the end of the dither with the
    larger error."""
    lo, hi = rec["ends"]
    s = [worse(lo.s[k], hi.s[k], 0.0) for k in range(4)]
    d = [worse(lo.duty[k], hi.duty[k], 0.5) for k in range(4)]
    return s, d


def run_all(jobs, bench):
    """Run trim_one for each (corner, seed, duty, tag, rtl) with PARALLEL processes at once.
    Returns (results of the jobs that ran through, messages of those that failed)."""
    results, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [(job[3], pool.submit(trim_one, *job)) for job in jobs]
        for tag, f in futures:
            try:
                results.append(f.result())
            except (BenchError, MeasureError) as error:
                failures.append(f"{tag}: {error}")
                print(f"{bench} bench: {tag}: {error}", file=sys.stderr)
    return results, failures
