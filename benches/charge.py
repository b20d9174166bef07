#!/usr/bin/env python3
"""Bench charge: the closed loop's own charge curve. The whole analog IP (kniq_ana as bench loop
instantiates it) at 4 GHz with a 50 % input, VCTRL held by the bench's voltage source at a row of
levels about the loop's lock; at each level the phase error at both PFDs and the pumps' mean
current into the held source. A loop rests where that current is zero with the current falling
as VCTRL rises (a higher VCTRL shortens the line, the error falls): more than one such zero is
more than one resting state of the loop's charge at a held VCTRL.

Run through scripts/deck.tcl (`tclsh scripts/deck.tcl charge CORNER 1 [options]`, bench charge of
benches/sweeps.toml), which gives it the sign-off's variables ($SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR, $SIGNOFF_CORNER, $SIGNOFF_VDD). One ngspice run a level, up to $KNIQ_JOBS at once
(model/kniq/pool.py). Options:

    --band B --icp I        the run's band and pump code (default: bench loop's at the corner)
    --centre V --span V     the levels: --points levels evenly from centre - span to centre + span
    --points N              (default 11)
    --variant NAME          one suspect changed in the bench's copy of kniq_ana (VARIANTS below)
    --tmax S                the largest time step (default the deck's, 4 ps, as bench loop's)
    --reltol R              the solver's relative tolerance (default ngspice's, 1e-3, as bench loop's)
    --levels V,V,...        the held levels themselves, in place of --centre, --span and --points

Printed figures (`name = number`), for each level k (0 the lowest VCTRL):
    vctrl_k_v              the held level
    error_k_ps             FB rising - REF rising at the rising PFD's inputs, mean over the window
    falling_error_k_ps     FB_N rising - REF_N rising at the falling PFD's inputs, the same cycles
    current_k_na           mean current into the held source over the window (nA; > 0: the pumps
                           put net charge on VCTRL, the loop would raise it)
    charge_k_fc            the same as charge a cycle (fC)
    error_spread_k_ps      max - min of the rising error over the window (a held level gives a
                           fixed error)
    error_drift_k_ps, current_drift_k_na
                           the mean over the window's second half less that over its first half:
                           what is still settling at the level
and over the curve:
    zeros                  sign changes of the current from one level to the next
    zero_j_vctrl_v, zero_j_error_ps   each zero, by linear interpolation between its two levels
    zero_j_stable          1 where the current falls as VCTRL rises there (a resting state of the
                           loop), 0 where it rises (the runaway stretch between two states)
    slope_ua_per_v         the least-squares slope of the current against VCTRL over all levels
The table goes to charge_curve.txt in the run folder. It exits non-zero when a run fails, stops
short or cannot be measured.
"""

import dataclasses
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from kniq.measure import MeasureError, edges, phase_errors, read_wrdata  # noqa: E402
from kniq.pool import Pool, jobs_from_env  # noqa: E402

DECK = ROOT / "benches" / "charge.sp"
PARENTS = ("kniq_line.sp", "kniq_ana.sp")
WAVE = "charge_wave.txt"
COLUMNS = ("ref", "fb", "ref_n", "fb_n", "i_hold", "vbn", "vbp", "vbncp", "vbpcp", "vmid",
           "dum", "rep", "vpg", "dum_n", "rep_n", "vpg_n", "up", "dn", "upn", "dnn", "early")
SETTLE_S = 8.5e-9          # from PRESET's release to the window (the bias lines' and the pumps'
                           # matching loops' settling, some 1.5 to 2 ns time constants at tt)
MEAN_CYCLES = 8            # the window: whole input cycles from the first REF edge after that
TMAX_RETRY_S = (3e-12, 2e-12)
# bench loop's band and pump code at each corner (benches/model.py's band rule in the CI run of
# commit f280fa4: bands 2, 1, 4; ICP 3 on both pumps, benches/loop.py's ICP) and the VCTRL about
# which to take the levels: tt the middle of the two resting states that bench loop at tt showed on
# that tree (0.25495 V before the step, 0.24942 V after it, design note "Closed loop: a second
# resting state after the step, which moves with the static error"), ss and ff the lock VCTRL of
# bench loop on the tree of commit 9f3be68 (0.2758 V, 0.2516 V; the datasheet's closed-loop section)
CORNER_DEFAULTS = {"tt": (2, 3, 0.2522), "ss": (1, 3, 0.2758), "ff": (4, 3, 0.2516)}
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters|"
                        r"[Uu]nknown subckt|[Cc]ould not find", re.M)
STEP_TOO_SMALL = re.compile(r"Timestep too small", re.I)


class ChargeError(RuntimeError):
    """A run or a measurement that voids the bench."""


# ---- the measurement (product code; tests/test_charge.py)

def mean_current(t, i, t_from, t_to):
    """Mean of i (A) from t_from to t_to (s) by the trapezoid rule on the samples, the ends
    interpolated. Raises MeasureError when the window is empty or not inside the samples, or the
    samples are not finite or time runs backwards."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or i.shape != t.shape or t.size < 2:
        raise MeasureError("mean_current: time and current must be 1-D arrays of one length, 2 or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise MeasureError("mean_current: a sample is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("mean_current: time runs backwards")
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise MeasureError(f"mean_current: the window {t_from:.4g} to {t_to:.4g} s is not inside "
                           f"the samples ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inside], [t_to]))
    ii = np.concatenate(([np.interp(t_from, t, i)], i[inside], [np.interp(t_to, t, i)]))
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)) / (t_to - t_from))


def curve_zeros(vctrl, current):
    """The zeros of the current (A) against the held VCTRL (V): a list of (vctrl at the zero,
    fraction between the two levels, stable), one for each sign change between neighbouring
    levels (sorted by VCTRL), by linear interpolation. stable is True where the current falls as
    VCTRL rises (a loop rests there), False where it rises. A level whose current is exactly 0
    counts once, with the slope across it. Raises MeasureError for fewer than two levels, unequal
    lengths, a value that is not finite, or two equal levels."""
    v = np.asarray(vctrl, dtype=float)
    i = np.asarray(current, dtype=float)
    if v.ndim != 1 or i.shape != v.shape or v.size < 2:
        raise MeasureError("curve_zeros: VCTRL and current must be 1-D of one length, 2 or more")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasureError("curve_zeros: a value is not finite")
    order = np.argsort(v)
    v, i = v[order], i[order]
    if np.any(np.diff(v) == 0):
        raise MeasureError("curve_zeros: two points at one VCTRL")
    nonzero = [k for k in range(v.size) if i[k] != 0]
    found = []
    for a, b in zip(nonzero[:-1], nonzero[1:]):
        if np.sign(i[a]) == np.sign(i[b]):
            continue
        if b - a > 1:                     # levels of exactly zero current between them
            k = (a + b) // 2
            found.append((float(v[k]), 0.0, bool(i[b] < i[a])))
            continue
        frac = i[a] / (i[a] - i[b])
        found.append((float(v[a] + frac * (v[b] - v[a])), float(frac), bool(i[b] < i[a])))
    return found


def interp_at(v_zero, vctrl, values):
    """values (at the levels vctrl) interpolated linearly at v_zero: the error at a zero."""
    v = np.asarray(vctrl, dtype=float)
    order = np.argsort(v)
    return float(np.interp(v_zero, v[order], np.asarray(values, dtype=float)[order]))


@dataclasses.dataclass
class Point:
    """One held level. Times in s, current in A, voltages in V."""
    vctrl: float
    error: float
    falling_error: float
    error_spread: float
    current: float
    error_drift: float
    current_drift: float
    slow: dict        # means of the slow nodes over the window (V)


def measure_point(wave, vdd, vctrl, period, t_rel, t_stop):
    """A Point from one run's wrdata file. The window: MEAN_CYCLES whole cycles from the first
    REF rising edge SETTLE_S after t_rel. Raises MeasureError."""
    t, columns = read_wrdata(wave, len(COLUMNS))
    v = dict(zip(COLUMNS, columns))
    if t[-1] < 0.999 * t_stop:
        raise MeasureError(f"the run stopped at {t[-1]:.4g} s, short of {t_stop:.4g} s")
    ref = edges(t, v["ref"], vdd / 2, "rise", "REF")
    ref = ref[ref > t_rel + SETTLE_S]
    if ref.size < MEAN_CYCLES + 1:
        raise MeasureError(f"{ref.size} REF edges from {SETTLE_S * 1e9:g} ns after the release, "
                           f"{MEAN_CYCLES + 1} needed")
    first = ref[0]
    window = ref[:MEAN_CYCLES]
    t_to = first + MEAN_CYCLES * period
    if t_to > t[-1]:
        raise MeasureError("the window runs past the end of the run")
    _, err = phase_errors(window, edges(t, v["fb"], vdd / 2, "rise", "FB"), period)
    refn = edges(t, v["ref_n"], vdd / 2, "rise", "REF_N")
    pos = np.searchsorted(refn, window)
    if pos[-1] >= refn.size:
        raise MeasureError("no REF_N edge after the window's last REF edge")
    _, err_n = phase_errors(refn[pos], edges(t, v["fb_n"], vdd / 2, "rise", "FB_N"), period)
    # the source's current i(vhold) flows from its + node (the IP's VCTRL) through it: > 0 is net
    # current from the IP into VCTRL
    current = mean_current(t, v["i_hold"], first, t_to)
    half = first + MEAN_CYCLES // 2 * period
    current_drift = mean_current(t, v["i_hold"], half, t_to) - mean_current(t, v["i_hold"], first, half)
    error_drift = float(np.mean(err[MEAN_CYCLES // 2:]) - np.mean(err[:MEAN_CYCLES // 2]))
    slow = {name: mean_current(t, v[name], first, t_to) for name in COLUMNS[5:16]}
    return Point(vctrl=vctrl, error=float(np.mean(err)), falling_error=float(np.mean(err_n)),
                 error_spread=float(np.ptp(err)), current=current, error_drift=error_drift,
                 current_drift=current_drift, slow=slow)


# ---- the deck

def bench_parent(ana_text, variant, pfd_text=None):
    """kniq_ana as kniq_ana_charge: its net vctrl brought out as a last port VCTRL, and the
    variant's one change (VARIANTS): lines of the copy, or of a copy kniq_pfd_v of kniq_pfd
    (pfd_text, cells/kniq_pfd.sp) that both PFD instances of the copy then use. Raises ChargeError
    when kniq_ana or kniq_pfd does not have what is changed."""
    what, ana_changes, pfd_changes = VARIANTS[variant]
    joined = re.sub(r"\n\+", " ", ana_text)
    head = re.search(r"(?im)^\.subckt\s+kniq_ana\s+(.*)$", joined)
    if not head:
        raise ChargeError("cells/kniq_ana.sp has no .subckt kniq_ana line")
    if "vctrl" in (p.lower() for p in head[1].split()):
        raise ChargeError("kniq_ana already has a port named vctrl")
    text = joined.replace(head[0], f".subckt kniq_ana_charge {head[1]} vctrl", 1)
    if not re.search(r"(?im)^\.ends\s+kniq_ana\s*$", text):
        raise ChargeError("cells/kniq_ana.sp has no '.ends kniq_ana'")
    text = re.sub(r"(?im)^\.ends\s+kniq_ana\s*$", ".ends kniq_ana_charge", text)
    text = _changed(text, ana_changes, variant, "kniq_ana")
    pfd_copy = ""
    if pfd_changes:
        if pfd_text is None:
            raise ChargeError(f"variant {variant} changes kniq_pfd: its text is needed")
        pfd = re.sub(r"\n\+", " ", pfd_text)
        pfd, n_head = re.subn(r"(?im)^\.subckt\s+kniq_pfd\s", ".subckt kniq_pfd_v ", pfd)
        pfd, n_end = re.subn(r"(?im)^\.ends\s+kniq_pfd\s*$", ".ends kniq_pfd_v", pfd)
        if n_head != 1 or n_end != 1:
            raise ChargeError("cells/kniq_pfd.sp has no one .subckt kniq_pfd ... .ends kniq_pfd")
        pfd_copy = _changed(pfd, pfd_changes, variant, "kniq_pfd") + "\n"
        text, count = re.subn(r"(?im)^(xpfdn?\s.*\s)kniq_pfd\s*$", r"\g<1>kniq_pfd_v", text)
        if count != 2:
            raise ChargeError(f"kniq_ana has {count} PFD instances (xpfd, xpfdn), not two")
    return (f"* kniq_ana with its VCTRL as a port (written by benches/charge.py), variant {variant}: "
            f"{what}\n{pfd_copy}{text}\n")


def _changed(text, changes, variant, cell):
    for pattern, replacement, what in changes:
        text, count = re.subn(pattern, replacement, text, flags=re.M | re.I)
        if count != 1:
            raise ChargeError(f"variant {variant}: {what} matched {count} lines of {cell}, not one")
    return text


# Each variant changes one suspect in the bench's copy (never in a cell): (what, [(pattern,
# replacement, what it matches)]). A pump taken out keeps its PFD and its load: its steering
# inputs come from the copy's idle kit inverters.
_IDLE = (r"^(\.ends kniq_ana_charge)$",
         "xidle_hi VSS VDD VSS idle_hi INVx1_ASAP7_75t_R\nxidle_lo VSS VDD idle_hi idle_lo INVx1_ASAP7_75t_R\n"
         "cw_idle_hi idle_hi VSS {c_wire*wire_k}\ncw_idle_lo idle_lo VSS {c_wire*wire_k}\n\\1", "its .ends")
VARIANTS = {
    "none": ("nothing changed", [], []),
    # the falling PFD's pump idle (its PFD still runs, loaded as before by a dummy pump): the
    # curve of the rising PFD and its pump alone, with the other PFD's pulses still on the rails
    "rising_pump_only": ("the falling PFD's pump idle (UP and DN low from kit inverters), its "
                         "PFD still acting", [
        (r"^xcpn upn upbn dnn dnbn ", "xcpn idle_lo idle_hi idle_lo idle_hi ", "the falling PFD's pump"),
        _IDLE], []),
    "falling_pump_only": ("the rising PFD's pump idle, its PFD still acting", [
        (r"^xcp up upb dn dnb ", "xcp idle_lo idle_hi idle_lo idle_hi ", "the rising PFD's pump"),
        _IDLE], []),
    # both PFDs' EARLY flip-flops replaced by a kit INVx1 on each of their inputs (ref_ck, fb_ck):
    # loads that do not change with the flip-flop's state or with the time between REF and FB;
    # EARLY's inverter then takes VSS (EARLY high, as the loop's EARLY is low in lock)
    "no_early_ff": ("both PFDs' EARLY flip-flops replaced by a kit INVx1 on ref_ck and on fb_ck", [], [
        (r"^xearly_ff VSS VDD ref_ck fb_ck early_qn DFFHQNx1_ASAP7_75t_R$",
         "xearly_ck VSS VDD ref_ck early_ck_ld INVx1_ASAP7_75t_R\nxearly_d VSS VDD fb_ck early_d_ld INVx1_ASAP7_75t_R",
         "the EARLY flip-flop"),
        (r"^xearly_inv VSS VDD early_qn EARLY ", "xearly_inv VSS VDD VSS EARLY ", "EARLY's inverter"),
        (r"^Cw_early_qn early_qn VSS .*$", "Cw_early_ck_ld early_ck_ld VSS {c_wire*wire_k}\n"
         "Cw_early_d_ld early_d_ld VSS {c_wire*wire_k}", "early_qn's wire")]),
}


def body(deck_text, parent):
    """The deck less its title, the parents' includes made absolute, kniq_ana's replaced by the copy."""
    out = []
    for line in deck_text.split("\n")[1:]:
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            path = pathlib.Path(match[1])
            if path.name not in PARENTS:
                continue
            line = f".include {parent if path.name == 'kniq_ana.sp' else (DECK.parent / path).resolve()}"
        out.append(line)
    return "\n".join(out)


def set_params(deck_text, values):
    """The deck with each `.param NAME=...` of values replaced, each name once and only once."""
    for name, value in values.items():
        deck_text, count = re.subn(rf"(?m)^(\.param\b.*?\b{name}=)\S+", rf"\g<1>{value:.12g}", deck_text)
        if count != 1:
            raise ChargeError(f"benches/charge.sp has {count} '.param {name}=' settings, not one")
    return deck_text


def param(deck_text, name):
    """A .param value of the deck (s, V, Hz; the suffixes p, n, g read)."""
    found = re.findall(rf"(?m)^\.param\b.*?\b{name}=(\S+)", deck_text)
    if len(found) != 1:
        raise ChargeError(f"benches/charge.sp has {len(found)} '.param {name}=' settings, not one")
    match = re.fullmatch(r"([0-9.eE+-]+)(meg|[fpnumkg]?)", found[0], re.I)
    if not match:
        raise ChargeError(f"benches/charge.sp: .param {name}={found[0]} is not a number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9}[match[2].lower()]
    return float(match[1]) * scale


def levels(centre, span, count):
    """count levels (V) evenly from centre - span to centre + span."""
    if count < 2 or span <= 0:
        raise ChargeError("two or more levels and a positive span are needed")
    return list(np.linspace(centre - span, centre + span, count))


def run_point(pool, folder, header, netlist, parent, deck_text, vdd, vctrl):
    """Write, run and measure one held level in its own folder; returns a Point."""
    folder.mkdir(parents=True, exist_ok=True)
    period = 1.0 / param(deck_text, "fin")
    t_rel, t_stop = param(deck_text, "t_rel"), param(deck_text, "t_stop")
    text = set_params(deck_text, {"vhold": vctrl})
    # the solver may stop on a time step too small while the bias starts up (bench loop's runs at
    # ff, benches/loop.py): then again with the largest step at 3 ps, then 2 ps
    tries = [param(text, "tmax")] + [x for x in TMAX_RETRY_S if x < param(text, "tmax")]
    for k, tmax in enumerate(tries):
        run_text = set_params(text, {"tmax": tmax})
        run = folder / "charge_run.sp"
        run.write_text(f"* KNIQ charge curve, VCTRL held at {vctrl:.6f} V, tmax {tmax * 1e12:g} ps\n"
                       f".include {header}\n.include {netlist}\n{body(run_text, parent)}\n")
        wave = folder / WAVE
        if wave.exists():
            wave.unlink()
        done = pool.run(["ngspice", "-b", run.name], cwd=folder)
        log = done.stdout + done.stderr
        (folder / "charge_run.log").write_text(log)
        if not STEP_TOO_SMALL.search(log):
            break
        (folder / f"charge_run_try{k}.log").write_text(log)
    if done.returncode != 0 or ERROR_LINE.search(log) or STEP_TOO_SMALL.search(log):
        first = ERROR_LINE.search(log) or STEP_TOO_SMALL.search(log)
        raise ChargeError(f"ngspice failed at VCTRL {vctrl:.5f} V (exit {done.returncode}): "
                          f"{first[0] if first else 'see log'}; log in {folder}/charge_run.log")
    try:
        return measure_point(wave, vdd, vctrl, period, t_rel, t_stop)
    except MeasureError as error:
        raise ChargeError(f"VCTRL {vctrl:.5f} V: {error}") from None


def write_table(points, path, title):
    with open(path, "w") as out:
        out.write(f"# written by benches/charge.py: {title}\n")
        out.write("# vctrl_v error_ps falling_error_ps current_na error_spread_ps error_drift_ps "
                  "current_drift_na " + " ".join(f"{n}_v" for n in COLUMNS[5:16]) + "\n")
        for p in points:
            out.write(f"{p.vctrl:.6f} {p.error * 1e12:.5f} {p.falling_error * 1e12:.5f} "
                      f"{p.current * 1e9:.4f} {p.error_spread * 1e12:.5f} {p.error_drift * 1e12:.5f} "
                      f"{p.current_drift * 1e9:.4f} "
                      + " ".join(f"{p.slow[n]:.6f}" for n in COLUMNS[5:16]) + "\n")


def print_figures(points, period):
    for k, p in enumerate(points):
        print(f"vctrl_{k}_v = {p.vctrl:.6f}")
        print(f"error_{k}_ps = {p.error * 1e12:.4f}")
        print(f"falling_error_{k}_ps = {p.falling_error * 1e12:.4f}")
        print(f"error_spread_{k}_ps = {p.error_spread * 1e12:.4f}")
        print(f"current_{k}_na = {p.current * 1e9:.3f}")
        print(f"error_drift_{k}_ps = {p.error_drift * 1e12:.4f}")
        print(f"current_drift_{k}_na = {p.current_drift * 1e9:.3f}")
        print(f"charge_{k}_fc = {p.current * period * 1e15:.5f}")
    v = [p.vctrl for p in points]
    i = [p.current for p in points]
    zeros = curve_zeros(v, i)
    print(f"zeros = {len(zeros)}")
    for j, (vz, _, stable) in enumerate(zeros):
        print(f"zero_{j}_vctrl_v = {vz:.6f}")
        print(f"zero_{j}_error_ps = {interp_at(vz, v, [p.error for p in points]) * 1e12:.4f}")
        print(f"zero_{j}_falling_error_ps = {interp_at(vz, v, [p.falling_error for p in points]) * 1e12:.4f}")
        print(f"zero_{j}_stable = {int(stable)}")
    print(f"slope_ua_per_v = {np.polyfit(v, i, 1)[0] * 1e6:.3f}")


def fail(message):
    print(f"charge bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through scripts/deck.tcl")
    return value


def main(argv):
    """benches/charge.py [--band B] [--icp I] [--centre V] [--span V] [--points N] [--variant NAME]
    [--tmax S] [--reltol R] [--levels V,V,...]"""
    corner = environment("SIGNOFF_CORNER")
    key = corner.split("_")[0]
    if key not in CORNER_DEFAULTS:
        fail(f"no defaults for corner {corner}")
    band, icp, centre = CORNER_DEFAULTS[key]
    span, count, variant, tmax, reltol, given = 4e-3, 11, "none", None, None, None
    args = list(argv)
    try:
        while args:
            flag = args.pop(0)
            if not args:
                fail(main.__doc__)
            value = args.pop(0)
            if flag == "--band":
                band = int(value)
            elif flag == "--icp":
                icp = int(value)
            elif flag == "--centre":
                centre = float(value)
            elif flag == "--span":
                span = float(value)
            elif flag == "--points":
                count = int(value)
            elif flag == "--variant":
                variant = value
            elif flag == "--tmax":
                tmax = float(value)
            elif flag == "--reltol":
                reltol = float(value)
            elif flag == "--levels":
                given = [float(x) for x in value.split(",")]
            else:
                fail(main.__doc__)
    except ValueError as error:
        fail(f"{error}: {main.__doc__}")
    if variant not in VARIANTS:
        fail(f"no variant {variant}; the variants are {', '.join(VARIANTS)}")
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    try:
        parent = folder / "kniq_ana_charge.sp"
        parent.write_text(bench_parent((ROOT / "cells" / "kniq_ana.sp").read_text(), variant,
                                       (ROOT / "cells" / "kniq_pfd.sp").read_text()))
        deck_text = set_params(DECK.read_text(), {"band": band, "icp": icp})
        if tmax is not None:
            deck_text = set_params(deck_text, {"tmax": tmax})
        if reltol is not None:
            deck_text, count = re.subn(r"(?m)^(\.option method=trap klu)$", rf"\g<1> reltol={reltol:g}", deck_text)
            if count != 1:
                raise ChargeError("benches/charge.sp has no one '.option method=trap klu' line")
        period = 1.0 / param(deck_text, "fin")
        t_rel = param(deck_text, "t_rel")
        # the window's end: the settling, MEAN_CYCLES + 1 cycles (the first edge may come up to a
        # cycle late) and one for the falling PFD's partner edges
        t_stop = t_rel + SETTLE_S + (MEAN_CYCLES + 2) * period + 0.1e-9
        deck_text = set_params(deck_text, {"t_stop": t_stop})
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        with Pool(jobs=jobs_from_env()) as pool:
            points = pool.map(lambda a: run_point(pool, folder / f"p{a[0]:02d}", header, netlist, parent,
                                                  deck_text, vdd, a[1]),
                              list(enumerate(given if given else levels(centre, span, count))))
    except (ChargeError, MeasureError) as error:
        fail(str(error))
    print(f"band = {band}")
    print(f"icp = {icp}")
    print(f"points = {len(points)}")
    print(f"tmax_ps = {param(deck_text, 'tmax') * 1e12:g}")
    print(f"reltol = {reltol if reltol is not None else 1e-3:g}")
    write_table(points, folder / "charge_curve.txt",
                f"{corner}, band {band}, icp {icp}, variant {variant}; one line a held VCTRL")
    try:
        print_figures(points, period)
    except MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    main(sys.argv[1:])
