#!/usr/bin/env python3
"""Bench bsearch: the band search at 4 GHz with a 40 % and a 60 % input, on transistors.

Run by the sign-off command as a command bench (one run a corner), or by `make sim
BENCH=bsearch`, which gives it the same variables. For each input duty of DUTIES:

1. The trials (transistors). kniq_ana as it ships (benches/bsearch.sp), EN and PRESET high from
   power-up (the pumps' preset holds VCTRL at VMID, as through the search), the input at 4 GHz
   through 50 ohm a side with 20 ps edges, every code input from a kit INVx1, 8 fF on each phase,
   CKL, EARLY, EARLY_N and DET0..DET3 into kit BUFx2 inputs. Every band 0..15 is measured, so that
   any path the search takes is covered: one deck a group of bands (GROUPS), in which the band
   code steps through its bands in time. The bias starts up for BOOT_S with the group's first
   band; each band is then read for READ_S (READ_CKL = 4 CKL cycles, 32 input cycles) after a
   settle of SETTLE_S from its change (the band switches move the line's delay at once, VCTRL
   stays held; the search's own trial waits BandSettleCycles = 3 CKL cycles, then counts over
   BandWindowCycles = 8). In a band's read (measure_trials): both EARLYs at CKL's rising edges
   (the logic's samples: its sequence) and just before each REF rising edge (every decision the
   PFD makes); the rising edges of REF, FB, FB_N, T2P (the line's cell 2 output), PH90 and PH270;
   REF's mean high time; VCTRL and VMID. A band passes the clock when FB and FB_N each rise once
   for every REF rising edge of the read (one less at most, for an edge at the read's ends).
   The decks run side by side through the bench's pool (model/kniq/pool.py, KNIQ_JOBS).
2. The shipped search on those readings (RTL). benches/bsearch_tb.sv compiled with Icarus from
   rtl/kniq_pkg.sv and rtl/kniq_bandsearch.sv as they are, with kniq_pkg's parameters; each CKL
   cycle it drives early_i and early_n_i from the CKL samples of the band that band_o shows (the
   table file of write_table, one row a band and sample), until done_o. A band in which CKL does
   not run (REF, which the divider counts, stands still) stops the logic's clock: where the search
   reaches one it stalls there for good, PRESET high (stop_mask). The search is then run again
   with the logic clocked in every band and the EARLY flip-flops holding their last decisions
   where REF stands still (the "clocked" search: what the search would return were its clock
   not the line's), for the band of the loop below. It gives the returned band and fail_o, or
   the band of the stall, and the band of every trial.
3. The loop from PRESET's release in the returned band (the clocked search's band where the
   search stalls; transistors, the logic in d_cosim): benches/loop.py's deck and image (run_loop:
   the short schedule, SkipSearch = 1 and StartBand = that band, the pump code the logic's table
   entry), at the same duty, with no phase step, to LOOP_STOP_S (some 30 ns after the release at
   tt). Over the last LOCK_WINDOW_CYCLES input cycles (measure_lock): the line's delay error
   against half a period, each cycle the mean of the rising PFD's error (FB rising - REF rising)
   and the falling PFD's (FB_N rising - REF_N rising); at a duty d other than 1/2 each of these
   alone is (d - 1/2) T off by design, their mean is 0 at lock.

Figures, each duty's with the suffix _d40 or _d60:
    band_dNN, stalled_dNN            the band the search returns, or where it stalls (stalled 1)
    fail_dNN, trials_dNN             fail_o (not printed where it stalls), the trials begun
    band_clocked_dNN, fail_clocked_dNN   the clocked search's band and fail_o (the same as the
                                     search's where it does not stall)
    dead_bands_dNN                   bands of the 16 that do not pass the clock (FB or FB_N
                                     standing still, or fewer rising edges than REF)
    no_clock_bands_dNN               bands of the 16 in which CKL does not run
    loop_error_dNN_ps, loop_wander_dNN_ps   the loop's largest |line delay error| over the last
                                     20 input cycles and its max - min (band_clocked_dNN)
    rising_error_dNN_ps, falling_error_dNN_ps   each PFD's mean error over them
    fb_rises_dNN                     FB's rising edges over those 20 input cycles (20 when it runs)
    vctrl_end_dNN_v, vctrl_in_window_dNN   VCTRL at the end of the run and whether it lies within
                                     the pump's control-voltage window (WINDOW_V)
    released_dNN                     whether the logic released PRESET in the loop run (0: the line
                                     gave no REF in that band, so the logic had no CKL)
    loop_band_dNN, loop_icp_dNN, t_release_dNN_ns   the logic's band and pump code in the loop
                                     run and PRESET's release (where released)
    lock_error_dNN_ps, lock_wander_dNN_ps   the IP's: the loop's figures, or NO_LOCK_PS where
                                     the search stalls (PRESET is never released)
    bNN_dNN_pass, bNN_dNN_ref_high_ps, bNN_dNN_early, bNN_dNN_early_n
                                     per band: passes the clock (1) or not (0), REF's mean high
                                     time (0 where REF has no whole high pulse in the read), and
                                     the share of REF decisions with EARLY (EARLY_N) 1 (nan where
                                     REF stands still)
and over both duties:
    lock_error_ps, lock_wander_ps    the worse of the two duties (the rows' figures)
    cpu_s                            the CPU time of the bench's ngspice and Icarus runs (the
                                     loop runs' from their logs' analysis time)

A loop whose line delay error cannot be measured over the window (FB or FB_N missing an edge: a
line that does not pass the clock), or that the logic never releases because the line gives no
REF in its band (never_released), prints NO_LOCK_PS for its error and wander, which misses any
lock row; fb_rises and released say why. A simulation that fails, stops short, or gives a waveform that cannot
be read makes the bench exit non-zero after printing what it could measure.

`python3 benches/bsearch.py --trial DUTY B,B,... [--tmax PS] [--name NAME]`, with the sign-off
command's variables set, runs one trial deck of those bands in that order and prints its readings
(for checking a reading at another time step or after another band; no row reads it).
"""

import dataclasses
import os
import pathlib
import re
import subprocess
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from kniq.measure import LOCK_WINDOW_CYCLES, MeasureError, edges, read_wrdata  # noqa: E402
from kniq.pool import Pool, PoolError  # noqa: E402

DECK = ROOT / "benches" / "bsearch.sp"
TESTBENCH = ROOT / "benches" / "bsearch_tb.sv"
RTL = (ROOT / "rtl" / "kniq_pkg.sv", ROOT / "rtl" / "kniq_bandsearch.sv")
PARENTS = ("kniq_line.sp", "kniq_ana.sp")
F_IN = 4e9
PERIOD = 1 / F_IN
DUTIES = (0.40, 0.60)
BANDS = tuple(range(16))
GROUPS = ((0, 1, 2, 3), (4, 5, 6, 7), (8, 9, 10, 11), (12, 13, 14, 15))
RATE = 3                  # the pump table's rate field at 4 GHz (3.5 to 4.0 GHz)
# Trial timing (s). The bias and VCTRL start up with the group's first band: in the decks' first
# runs at tt VCTRL came within 4 mV of VMID by 4 ns (REF running from 2.4 ns), held there from
# 5 ns. The read is 4 CKL cycles against the search's 8: at a held VCTRL a band's EARLY sequence
# is steady (all 32 REF decisions of every read alike in the bench's runs at tt and ff).
BOOT_S = 6e-9
SETTLE_S = 3e-9
CKL_PERIOD = 8 * PERIOD
READ_CKL = 4              # CKL samples a band: the logic's sequence, the table's rows a band
READ_S = READ_CKL * CKL_PERIOD
CODE_EDGE_S = 20e-12      # the band code's steps at the sources (each bit through a kit INVx1)
# The trials' largest time step by process corner (s). The decisions read here are edge counts
# and sampled levels, not charge figures: bench loop's 2 ps (tt, ss) and 1.5 ps (ff) are sized for
# the pumps' net charge a cycle. At tt 4 ps stopped with "Timestep too small" at the input's first
# edges; 3 ps ran (83 steps an input cycle), and bands 4 and 8 at 40 %, read again at 2 ps, gave
# the same readings (design note "Band search: trials in which the line passes no clock"). At ff 3 ps stopped at the
# input's first edges and 2 ps at 15.6 ns (an input falling edge) in every deck: ff starts at
# 1.5 ps. At tt one deck of four (60 %, bands 0..3) stopped at 3 ps (4.1 ns, the input's node) and
# at 2 ps (15.6 ns); 2 ps stopped at 15.6 ns in every deck tried at tt and ff, and is left out of
# the retries. After a time step too small a deck runs again at each shorter step of TMAX_RETRY_S.
TMAX_S = {"tt": 3e-12, "ss": 3e-12, "ff": 1.5e-12}
TMAX_RETRY_S = (1.5e-12, 1e-12)
# The closed loop: benches/loop.py's deck to LOOP_STOP_S, no phase step (step 0 at LOOP_STEP_S,
# an input rising edge near the end, where run_loop's deck wants its t_step)
LOOP_STOP_S = 40e-9
LOOP_STEP_S = 39e-9
NO_LOCK_PS = 1000.0
# The pump's control-voltage window at each corner (bench djit's table, from the pump bench)
WINDOW_V = {"tt": (0.123, 0.517), "ss": (0.144, 0.469), "ff": (0.121, 0.553)}
# wrdata columns of the trial deck, in order
COLUMNS = ("ref", "fb", "ref_n", "fb_n", "t2p", "ph90", "ph270", "ckl", "early", "early_n", "vctrl", "vmid",
           "band")
# The logic's inputs in the table, bit 0 first: one more per-band input is one more name here
# (and its column in benches/bsearch_tb.sv)
TABLE_COLUMNS = ("early", "early_n")
CODE_TOLERANCE = 0.05
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters|"
                        r"[Uu]nknown subckt|[Cc]ould not find", re.M)


class BenchError(RuntimeError):
    """A run or a measurement that voids a figure."""


def fail(message):
    print(f"bsearch bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff or make sim")
    return value


def duty_tag(duty):
    """'d40' for 0.40: the figures' suffix of a duty."""
    pct = round(duty * 100)
    if abs(duty * 100 - pct) > 1e-6 or not 0 < pct < 100:
        raise ValueError(f"duty {duty!r} is not a whole percentage between 0 and 100")
    return f"d{pct:02d}"


# ---- the trial decks

def schedule(count, boot=BOOT_S, settle=SETTLE_S, read=READ_S):
    """[(t_set, t_read_from, t_read_to)] for `count` bands stepped in time (s): the first band
    from t = 0 with its read from `boot`; every later band set when the read before it ends and
    read from `settle` after that. The deck's stop is the last read's end."""
    if count < 1 or not (0 < settle and 0 < read and settle <= boot):
        raise ValueError("a schedule needs one band or more, positive times, and a start-up no shorter than a settle")
    out = []
    for k in range(count):
        t_from = boot + k * (settle + read)
        out.append((0.0 if k == 0 else t_from - settle, t_from, t_from + read))
    return out


def code_pwl(values, times, bit, edge=CODE_EDGE_S):
    """A PWL list (V in units of {vdd}) of the complement of bit `bit` of each code in `values`,
    held from each time of `times` (the first 0), so that a kit inverter gives the bit itself."""
    if len(values) != len(times) or not times or times[0] != 0:
        raise ValueError("one time a code, the first at 0")
    level = lambda v: "{vdd}" if not (int(v) >> bit) & 1 else "0"  # noqa: E731
    pts = [f"0 {level(values[0])}"]
    for prev, value, t in zip(values, values[1:], times[1:]):
        if level(value) != level(prev):
            pts += [f"{t:.6e} {level(prev)}", f"{t + edge:.6e} {level(value)}"]
    pts.append(f"1 {level(values[-1])}")      # a last point, so that no list is a single point
    return " ".join(pts)


def trial_codes(bands, icps, times):
    """The deck's band and pump code lines: per bit a PWL source of its complement and a kit
    INVx1 (B0..B3 and ICP0..ICP3 of kniq_ana), the codes of `bands` and `icps` from `times`."""
    if len(bands) != len(icps) or any(not 0 <= int(b) < 16 for b in list(bands) + list(icps)):
        raise ValueError("one pump code a band, each code 0..15")
    lines = []
    for name, codes, prefix in (("b", bands, "b"), ("icp", icps, "i")):
        for bit in range(4):
            lines.append(f"v{prefix}{bit}_b {prefix}{bit}_b 0 pwl({code_pwl(codes, times, bit)})")
            lines.append(f"xd{prefix}{bit} 0 vdd_tb {prefix}{bit}_b {name}{bit} INVx1_ASAP7_75t_R")
    return "\n".join(lines) + "\n"


def set_params(deck_text, values):
    """The deck with `.param NAME=...` values replaced, each name once and only once."""
    for name, value in values.items():
        deck_text, count = re.subn(rf"(?m)^(\.param\b.*?\b{name}=)\S+", rf"\g<1>{value}", deck_text)
        if count != 1:
            raise BenchError(f"benches/bsearch.sp has {count} '.param {name}=' settings, not one")
    return deck_text


def body(deck_text):
    """The deck less its title; its parents' includes made absolute, any other cells/ include
    left out (the netlist holds the leaf blocks)."""
    out = []
    for line in deck_text.split("\n")[1:]:
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            path = pathlib.Path(match[1])
            if path.name not in PARENTS:
                continue
            line = f".include {(DECK.parent / path).resolve()}"
        out.append(line)
    return "\n".join(out)


def trial_deck(header, netlist, duty, bands, icps, tmax, title=""):
    """The text of one trial deck: `bands` stepped in time (schedule), pump codes `icps`."""
    sched = schedule(len(bands))
    text = DECK.read_text()
    if text.count("\n* CODES\n") != 1:
        raise BenchError("benches/bsearch.sp has no single '* CODES' line")
    text = text.replace("\n* CODES\n", "\n" + trial_codes(bands, icps, [s[0] for s in sched]))
    text = set_params(text, {"duty": f"{duty:g}", "t_stop": f"{sched[-1][2]:.6e}", "tmax": f"{tmax:.3e}"})
    return (f"* KNIQ bench bsearch trial deck{title}: duty {duty:g}, bands {' '.join(map(str, bands))}\n"
            f".include {header}\n.include {netlist}\n{body(text)}\n")


@dataclasses.dataclass
class Reading:
    """One band's trial read. Counts over the read; times in s, voltages in V."""
    band: int
    ref_rises: int
    fb_rises: int
    fb_n_rises: int
    t2p_rises: int
    ph90_rises: int
    ph270_rises: int
    ref_high_s: float | None        # REF's mean high time (None: no whole high pulse in the read)
    ckl_rises: int                  # CKL's rising edges in the read (the logic's clock)
    early_ckl: tuple                # EARLY at CKL's rising edges (the logic's samples), 0 / 1; where
    early_n_ckl: tuple              # CKL stops, at the instants of a CKL period (the held level)
    early_ref: tuple                # EARLY just before each REF rising edge (every PFD decision)
    early_n_ref: tuple
    vctrl_v: float
    vmid_v: float

    @property
    def clock_runs(self):
        """CKL rises at least READ_CKL times in the read: the logic has its clock in this band."""
        return self.ckl_rises >= READ_CKL

    @property
    def passes(self):
        """FB and FB_N each rise once for every REF rising edge of the read (one less at most)."""
        return (self.ref_rises > 0 and self.fb_rises >= self.ref_rises - 1
                and self.fb_n_rises >= self.ref_rises - 1)

    @property
    def early_share(self):
        return float(np.mean(self.early_ref)) if self.early_ref else float("nan")

    @property
    def early_n_share(self):
        return float(np.mean(self.early_n_ref)) if self.early_n_ref else float("nan")


def _count(t, v, level, t_from, t_to, name):
    e = edges(t, v, level, "rise", name)
    return int(np.count_nonzero((e >= t_from) & (e < t_to)))


def _level_at(t, v, when, vdd):
    x = np.interp(when, t, v)
    return tuple(int(b) for b in (x >= vdd / 2))


def measure_trials(t, w, vdd, bands, sched, period=PERIOD, samples=READ_CKL):
    """The Reading of each band of a trial deck from its waveforms (t, {column: values}) and its
    schedule. EARLY and EARLY_N are sampled at the read's first `samples` CKL rising edges; where
    CKL rises fewer times (REF, and so the divider, stands still: the logic's clock stops in that
    band), at the read's start plus (k + 1/2) CKL periods instead, the levels that the EARLY
    flip-flops hold. Raises MeasureError where the run stops before the last read's end, or the
    band code in a read is not the band asked for."""
    if len(bands) != len(sched):
        raise MeasureError("one schedule entry a band")
    missing = [c for c in COLUMNS if c not in w]
    if missing:
        raise MeasureError(f"the waveforms lack {', '.join(missing)}")
    if t[-1] < sched[-1][2] - 1e-12:
        raise MeasureError(f"the run stops at {t[-1]:.4g} s, before the last read's end {sched[-1][2]:.4g} s")
    out = []
    for band, (_, t0, t1) in zip(bands, sched):
        inside = (t >= t0) & (t <= t1)
        code = w["band"][inside] / vdd
        if code.size == 0 or np.max(np.abs(code - band)) > CODE_TOLERANCE:
            raise MeasureError(f"the band code reads {code.min():.3f} to {code.max():.3f} in band {band}'s read")
        ckl = edges(t, w["ckl"], vdd / 2, "rise", "CKL")
        ckl = ckl[(ckl >= t0) & (ckl < t1)]
        ckl_rises = int(ckl.size)
        if ckl.size < samples:
            ckl = t0 + (np.arange(samples) + 0.5) * (t1 - t0) / samples
        ckl = ckl[:samples]
        ref = edges(t, w["ref"], vdd / 2, "rise", "REF")
        ref_in = ref[(ref >= t0 + period / 2) & (ref < t1)]
        # EARLY just before each REF rising edge: the decision of the edge before, held a cycle
        before = ref_in - 0.1 * period
        ref_fall = edges(t, w["ref"], vdd / 2, "fall", "REF")
        highs = []
        for r in ref[(ref >= t0) & (ref < t1)]:
            later = ref_fall[ref_fall > r]
            if later.size and later[0] < t1:
                highs.append(later[0] - r)
        out.append(Reading(
            band=int(band),
            ref_rises=_count(t, w["ref"], vdd / 2, t0, t1, "REF"),
            fb_rises=_count(t, w["fb"], vdd / 2, t0, t1, "FB"),
            fb_n_rises=_count(t, w["fb_n"], vdd / 2, t0, t1, "FB_N"),
            t2p_rises=_count(t, w["t2p"], vdd / 2, t0, t1, "T2P"),
            ph90_rises=_count(t, w["ph90"], vdd / 2, t0, t1, "PH90"),
            ph270_rises=_count(t, w["ph270"], vdd / 2, t0, t1, "PH270"),
            ckl_rises=ckl_rises,
            ref_high_s=float(np.mean(highs)) if highs else None,
            early_ckl=_level_at(t, w["early"], ckl, vdd),
            early_n_ckl=_level_at(t, w["early_n"], ckl, vdd),
            early_ref=_level_at(t, w["early"], before, vdd),
            early_n_ref=_level_at(t, w["early_n"], before, vdd),
            vctrl_v=float(np.mean(w["vctrl"][inside])),
            vmid_v=float(np.mean(w["vmid"][inside]))))
    return out


# ---- the table and the shipped search

def write_table(path, readings, columns=TABLE_COLUMNS, samples=READ_CKL, bands=BANDS):
    """The testbench's table (benches/bsearch_tb.sv): for each band of `bands`, in order, `samples`
    rows, each the logic's inputs at one CKL sample as a binary word, bit k from column k of
    `columns` (a Reading attribute NAME_ckl). Raises ValueError for a band missing or read twice,
    or a column with other than `samples` samples or a value other than 0 and 1."""
    by_band = {}
    for r in readings:
        if r.band in by_band:
            raise ValueError(f"band {r.band} is read twice")
        by_band[r.band] = r
    lines = ["// written by benches/bsearch.py (write_table): one row a band and CKL sample, band-major;",
             f"// {samples} samples a band; bit k of a row is column k of: " + ", ".join(columns)]
    for band in bands:
        if band not in by_band:
            raise ValueError(f"band {band} has no reading")
        r = by_band[band]
        cols = []
        for name in columns:
            seq = tuple(getattr(r, f"{name}_ckl"))
            if len(seq) != samples or any(b not in (0, 1) for b in seq):
                raise ValueError(f"band {band}: {name} has {len(seq)} samples {seq}, not {samples} of 0 / 1")
            cols.append(seq)
        for s in range(samples):
            word = "".join(str(cols[k][s]) for k in reversed(range(len(columns))))
            lines.append(f"{word} // band {band} sample {s}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


@dataclasses.dataclass
class SearchResult:
    """The search's end: the returned band and fail_o, or (stalled) the band in which the logic's
    clock stopped, band and fail then None; the band of every trial begun, in order."""
    band: int | None
    fail: int | None
    stalled: int | None
    trials: int
    visited: tuple


def parse_search(text):
    """The SearchResult of the testbench's output. Raises ValueError where it reports an error, a
    line is missing or repeated, it gives both a result and a stall or neither, the visited list
    does not hold `trials` bands, a stall is not at the last band visited, or a band lies outside
    0..15."""
    if re.search(r"(?m)^bsearch_tb: error", text) or not re.search(r"(?m)^bsearch_tb: done\s*$", text):
        first = re.search(r"(?m)^bsearch_tb: error.*$", text)
        raise ValueError(f"the search testbench did not end: {first[0] if first else 'no done line'}")
    got = {}
    for key in ("band", "fail", "stalled", "trials", "visited"):
        found = re.findall(rf"(?m)^bsearch_tb: {key} = (.*?)\s*$", text)
        if len(found) > 1 or (not found and key in ("trials", "visited")):
            raise ValueError(f"the search testbench printed {len(found)} '{key}' lines, not one")
        got[key] = found[0] if found else None
    ended = got["band"] is not None and got["fail"] is not None and got["stalled"] is None
    stalled = got["band"] is None and got["fail"] is None and got["stalled"] is not None
    if not (ended or stalled):
        raise ValueError(f"the search testbench gave neither a result (band, fail) nor a stall alone: {got}")
    try:
        number = lambda s: None if s is None else int(s)  # noqa: E731
        band, fail_, stall, trials = (number(got[k]) for k in ("band", "fail", "stalled", "trials"))
        visited = tuple(int(b) for b in got["visited"].split())
    except ValueError:
        raise ValueError(f"the search testbench printed a value that is not a whole number: {got}") from None
    if len(visited) != trials or trials < 1 or any(not 0 <= b < 16 for b in visited) \
            or (ended and (not 0 <= band < 16 or fail_ not in (0, 1))) \
            or (stalled and stall != visited[-1]):
        raise ValueError(f"the search testbench's result does not hold together: {got}")
    return SearchResult(band, fail_, stall, trials, visited)


def stop_mask(readings):
    """The testbench's StopMask: bit b set where CKL does not run in band b's trial."""
    mask = 0
    for r in readings:
        if not 0 <= r.band < 16:
            raise ValueError(f"band {r.band} lies outside 0..15")
        if not r.clock_runs:
            mask |= 1 << r.band
    return mask


def run_search(folder, table, samples=READ_CKL, pool=None, mask=0, hold=False, name="bsearch_tb"):
    """Build the testbench with the shipped RTL and run it on `table`, the bands of `mask`
    stopping the logic's clock (stop_mask), or with `hold` keeping the clock and holding the
    inputs in those bands at their values before (the EARLY flip-flops' last decisions); returns
    (SearchResult, CPU s). Raises BenchError where a source is missing, Icarus fails, or the
    output cannot be read."""
    folder = pathlib.Path(folder)
    image = folder / f"{name}.vvp"
    if not 0 <= int(mask) < 1 << 16:
        raise BenchError(f"a stop mask of 16 bits, not {mask!r}")
    for s in list(RTL) + [TESTBENCH]:
        if not s.is_file():
            raise BenchError(f"{s} is missing")
    build = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "tb_bsearch_table",
             f"-Ptb_bsearch_table.Samples={samples}", f"-Ptb_bsearch_table.Columns={len(TABLE_COLUMNS)}",
             f"-Ptb_bsearch_table.StopMask=16'h{int(mask):04x}", f"-Ptb_bsearch_table.Hold={int(bool(hold))}",
             "-o", str(image)] + [str(s) for s in RTL] + [str(TESTBENCH)]
    cpu = 0.0
    for cmd in (build, ["vvp", "-n", str(image), f"+table={table}"]):
        if pool is not None:
            done = pool.run(cmd, cwd=folder)
            cpu += done.cpu_s
        else:
            done = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
        (folder / f"{name}_{pathlib.Path(cmd[0]).name}.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{cmd[0]} failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
    try:
        return parse_search(done.stdout), cpu
    except ValueError as error:
        raise BenchError(str(error)) from None


# ---- the lock

@dataclasses.dataclass
class Lock:
    """The closed loop's figures over its last `count` REF cycles (s, V)."""
    lock_error_s: float | None      # largest |line delay error|; None when it cannot be measured
    wander_s: float | None
    rising_s: float | None          # mean rising PFD error
    falling_s: float | None
    fb_rises: int                   # FB's rising edges over the window
    vctrl_end_v: float
    why: str = ""                   # why the error could not be measured


def _paired(ref, fb, period):
    """FB minus REF for each REF edge, FB the edge nearest to it; None where one lies half a
    period or more away (or FB has no edge)."""
    if fb.size == 0:
        return None
    pos = np.searchsorted(fb, ref)
    before = fb[np.clip(pos - 1, 0, fb.size - 1)]
    after = fb[np.clip(pos, 0, fb.size - 1)]
    near = np.where(np.abs(after - ref) < np.abs(before - ref), after, before) - ref
    return None if np.any(np.abs(near) >= period / 2) else near


def measure_lock(t, w, vdd, period, t_release, count=LOCK_WINDOW_CYCLES):
    """The Lock of a closed-loop run from its waveforms (t, {ref, fb, ref_n, fb_n, vctrl}) over the
    last `count` REF rising edges after t_release that lie a period or more before the run's end.
    The line's delay error of a cycle is the mean of the rising PFD's error (FB rising - REF rising)
    and the falling PFD's (FB_N rising - REF_N rising, REF_N's the first edge after REF's). Where
    FB or FB_N lacks a partner within half a period in the window, the error is None and `why`
    says so. Raises MeasureError where REF has fewer than `count` edges there (a run too short
    or a dead input: nothing to hold the loop against)."""
    for name in ("ref", "fb", "ref_n", "fb_n", "vctrl"):
        if name not in w:
            raise MeasureError(f"the loop's waveforms lack {name}")
    ref = edges(t, w["ref"], vdd / 2, "rise", "REF")
    ref = ref[(ref > t_release) & (ref < t[-1] - period)]
    if ref.size < count:
        raise MeasureError(f"{ref.size} REF rising edges after the release, fewer than the window's {count}")
    ref = ref[-count:]
    fb = edges(t, w["fb"], vdd / 2, "rise", "FB")
    fb_n = edges(t, w["fb_n"], vdd / 2, "rise", "FB_N")
    ref_n = edges(t, w["ref_n"], vdd / 2, "rise", "REF_N")
    t_from, t_to = ref[0] - period / 2, ref[-1] + period / 2
    fb_rises = int(np.count_nonzero((fb >= t_from) & (fb < t_to)))
    vend = float(w["vctrl"][-1])
    pos = np.searchsorted(ref_n, ref)
    if np.any(pos >= ref_n.size) or np.any(ref_n[np.minimum(pos, ref_n.size - 1)] - ref >= period):
        return Lock(None, None, None, None, fb_rises, vend, "REF_N has no edge within a period after a REF edge")
    e_r = _paired(ref, fb, period)
    e_f = _paired(ref_n[pos], fb_n, period)
    if e_r is None or e_f is None:
        which = "FB" if e_r is None else "FB_N"
        return Lock(None, None, None, None, fb_rises, vend,
                    f"{which} has no rising edge within half a period of a reference edge in the window")
    d = (e_r + e_f) / 2
    return Lock(float(np.max(np.abs(d))), float(np.max(d) - np.min(d)), float(np.mean(e_r)), float(np.mean(e_f)),
                fb_rises, vend)


# ---- the bench

class Bench:
    def __init__(self, pool):
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = pathlib.Path(environment("SIGNOFF_DIR"))
        self.corner = environment("SIGNOFF_CORNER")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.process = environment("SIGNOFF_PROCESS")
        if self.process not in WINDOW_V or self.process not in TMAX_S:
            fail(f"no control-voltage window or time step for process {self.process}")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.pool = pool
        self.cpu_s = 0.0
        self._lock = threading.Lock()
        from kniq.rtlparams import load
        self.icp_table = load().icp_table[RATE]

    def add_cpu(self, s):
        with self._lock:
            self.cpu_s += s

    def trial_group(self, duty, bands, priority=0, tmax_ladder=None, name=None):
        """Run one trial deck and return the Readings of its bands."""
        name = name or f"trial_{duty_tag(duty)}_b{bands[0]:02d}_{bands[-1]:02d}"
        sub = self.folder / name
        sub.mkdir(exist_ok=True)
        icps = [self.icp_table[b] for b in bands]
        first = TMAX_S[self.process]
        ladder = tmax_ladder or (first,) + tuple(x for x in TMAX_RETRY_S if x < first)
        for attempt, tmax in enumerate(ladder):
            (sub / "bsearch_wave.txt").unlink(missing_ok=True)
            deck = sub / f"{name}.sp"
            deck.write_text(trial_deck(self.header, self.netlist, duty, bands, icps, tmax,
                                       f" at {self.corner}, tmax {tmax * 1e12:g} ps"))
            done = self.pool.run(["ngspice", "-b", deck.name], cwd=sub, priority=priority)
            self.add_cpu(done.cpu_s)
            log = done.stdout + done.stderr
            (sub / f"{name}.log").write_text(log)
            print(f"bsearch bench: {name}: tmax {tmax * 1e12:g} ps, {done.cpu_s:.0f} s of CPU, {done.wall_s:.0f} s",
                  file=sys.stderr)
            if "Timestep too small" in log and attempt + 1 < len(ladder):
                (sub / f"{name}_tmax{tmax * 1e12:g}ps.log").write_text(log)
                print(f"bsearch bench: note: {name}: time step too small at {tmax * 1e12:g} ps; again at "
                      f"{ladder[attempt + 1] * 1e12:g} ps", file=sys.stderr)
                continue
            break
        if done.returncode != 0 or ERROR_LINE.search(log):
            first = ERROR_LINE.search(log)
            raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {first[0] if first else 'see log'}")
        try:
            t, cols = read_wrdata(sub / "bsearch_wave.txt", len(COLUMNS))
            return measure_trials(t, dict(zip(COLUMNS, cols)), self.vdd, bands, schedule(len(bands)))
        except MeasureError as error:
            raise BenchError(f"{name}: {error}") from None

    def trials(self, duty, priority=0):
        futures = [self.pool.submit(self.trial_group, duty, g, priority) for g in GROUPS]
        readings = []
        for f in futures:
            readings += f.result()
        return sorted(readings, key=lambda r: r.band)

    def loop(self, duty, band):
        """The closed loop in `band` at `duty` from PRESET's release (benches/loop.py's deck)."""
        import loop as loopbench
        folder = self.folder / f"loop_{duty_tag(duty)}"
        t_clk = loopbench.param(loopbench.DECK.read_text(), "t_clk")
        t_step = t_clk + round((LOOP_STEP_S - t_clk) / PERIOD) * PERIOD
        with self.pool.slot():
            try:
                loopbench.run_loop(self.header, self.netlist, folder, self.corner, band, vdd=self.vdd, duty=duty,
                                   step_s=0.0, times={"t_step": t_step, "t_stop": LOOP_STOP_S},
                                   trim_start=loopbench.nominal_trim_start(self.corner), measure_run=False)
            except loopbench.LoopError as error:
                raise BenchError(f"the loop at {duty_tag(duty)}: {error}") from None
        try:
            self.add_cpu(log_cpu(folder / "loop_run.log"))
            t_rst = loopbench.param(loopbench.DECK.read_text(), "t_rst")
            t, cols = read_wrdata(folder / loopbench.WAVE, len(loopbench.COLUMNS))
            if t[-1] < 0.999 * LOOP_STOP_S:
                raise MeasureError(f"the loop run stops at {t[-1]:.4g} s")
            w = dict(zip(loopbench.COLUMNS, cols))
            t_l, cols_l = read_wrdata(folder / loopbench.LOGIC_WAVE, len(loopbench.LOGIC_COLUMNS))
            preset = dict(zip(loopbench.LOGIC_COLUMNS, cols_l))["preset"]
            if never_released(t, w["ref"], t_l, preset, self.vdd, t_rst):
                # the line gives no REF in this band, so the logic gets no CKL and never releases
                # PRESET: no lock, and nothing the logic did to read
                fb = edges(t, w["fb"], self.vdd / 2, "rise", "FB")
                return Lock(None, None, None, None, int(np.count_nonzero(fb > t_rst)), float(w["vctrl"][-1]),
                            "REF stands still from the logic's reset on: CKL does not run and PRESET is never "
                            "released"), None
            logic = loopbench.measure_logic(folder / loopbench.LOGIC_WAVE, self.vdd, t_rst, t_step, LOOP_STOP_S)
            for key in ("band", "icp"):
                seen = {logic.start[key], logic.end[key]}
                if len(seen) != 1 or (key == "band" and seen != {band}):
                    raise MeasureError(f"the logic's {key} was {sorted(seen)} over the run")
            lock = measure_lock(t, w, self.vdd, PERIOD, logic.t_release_s)
        except MeasureError as error:
            raise BenchError(f"the loop at {duty_tag(duty)}: {error}") from None
        return lock, logic


# REF rising edges after the logic's reset below which its clock CKL (REF / 8) cannot have given
# the sequencer the edges that release PRESET (BIAS_WAIT_CYCLES + 2 in the loop's image)
MIN_REF_RISES = 3 * 8


def never_released(t, ref, t_logic, preset, vdd, t_rst):
    """Whether the loop run never left PRESET because the line gave no clock: PRESET (the logic's
    record, t_logic and preset in V) stays above vdd/2 from t_rst to the end, and REF rises fewer
    than MIN_REF_RISES times after t_rst. False where PRESET falls. Raises MeasureError where
    PRESET stays high although REF runs (the logic did not act: not this bench's case to name),
    or a record is empty after t_rst."""
    t_logic, preset = np.asarray(t_logic, dtype=float), np.asarray(preset, dtype=float)
    after = t_logic >= t_rst
    if not np.any(after):
        raise MeasureError("the logic's record holds nothing after its reset")
    if np.min(preset[after]) < vdd / 2:
        return False
    rises = edges(t, ref, vdd / 2, "rise", "REF")
    count = int(np.count_nonzero(rises > t_rst))
    if count >= MIN_REF_RISES:
        raise MeasureError(f"PRESET stays high although REF rises {count} times after the reset: the logic did not act")
    return True


def log_cpu(path):
    """The analysis time (s) that an ngspice log's `rusage all` gives (its last "Total analysis
    time"): the CPU of a run that the pool did not start (run_loop's). Raises MeasureError where
    the log is missing or has none."""
    try:
        found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", pathlib.Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not found:
        raise MeasureError(f"{path}: no 'Total analysis time' line (rusage all)")
    return float(found[-1])


def worst_lock(locks):
    """(largest lock error, largest wander) over {duty: (error, wander)}; ValueError when empty."""
    if not locks:
        raise ValueError("no lock figures")
    return max(v[0] for v in locks.values()), max(v[1] for v in locks.values())


def print_readings(tag, readings):
    print(f"bsearch bench: {tag}: band pass REF FB FB_N T2P PH90 PH270 ref_high_ps EARLY@CKL EARLY_N@CKL "
          f"early_share early_n_share vctrl vmid", file=sys.stderr)
    for r in readings:
        high = f"{r.ref_high_s * 1e12:.1f}" if r.ref_high_s is not None else "-"
        print(f"bsearch bench: {tag}: {r.band:2d} {int(r.passes)} {r.ref_rises} {r.fb_rises} {r.fb_n_rises} "
              f"{r.t2p_rises} {r.ph90_rises} {r.ph270_rises} {high} {''.join(map(str, r.early_ckl))} "
              f"{''.join(map(str, r.early_n_ckl))} {r.early_share:.2f} {r.early_n_share:.2f} "
              f"{r.vctrl_v:.4f} {r.vmid_v:.4f}", file=sys.stderr)
    for r in readings:
        print(f"b{r.band:02d}_{tag}_pass = {int(r.passes)}")
        # a REF with no whole high pulse in the read: 0 ps
        print(f"b{r.band:02d}_{tag}_ref_high_ps = {(r.ref_high_s or 0.0) * 1e12:.2f}")
        print(f"b{r.band:02d}_{tag}_early = {r.early_share:.3f}")
        print(f"b{r.band:02d}_{tag}_early_n = {r.early_n_share:.3f}")


def trial_only(argv):
    """--trial DUTY B,B,.. [--tmax PS] [--name NAME]: one trial deck of these bands in this order
    at this largest time step, its readings printed (stderr) and as figures; for checking a
    reading against another step or another order of bands (no row reads it)."""
    duty, bands, tmax, name = float(argv[0]), tuple(int(b) for b in argv[1].split(",")), None, None
    rest = list(argv[2:])
    while rest:
        flag = rest.pop(0)
        if flag == "--tmax" and rest:
            tmax = float(rest.pop(0)) * 1e-12
        elif flag == "--name" and rest:
            name = rest.pop(0)
        else:
            fail(trial_only.__doc__)
    pool = Pool()
    pool.stop_on_signals()
    bench = Bench(pool)
    try:
        readings = bench.trial_group(duty, bands, tmax_ladder=(tmax,) if tmax else None, name=name)
    except (BenchError, PoolError) as error:
        fail(str(error))
    print_readings(duty_tag(duty), readings)
    print(f"cpu_s = {bench.cpu_s:.0f}")
    pool.close()


def main():
    if sys.argv[1:2] == ["--trial"] and len(sys.argv) >= 4:
        return trial_only(sys.argv[2:])
    if sys.argv[1:]:
        fail(f"unknown arguments {sys.argv[1:]}; {trial_only.__doc__}")
    pool = Pool()
    pool.stop_on_signals()
    bench = Bench(pool)
    failures = []
    locks = {}
    # the trials of both duties at once, 40 % first; each duty's search and loop as soon as its
    # trials are in
    trial_futures = {d: pool.submit(bench.trials, d, k) for k, d in enumerate(DUTIES)}

    def search_and_loop(duty):
        tag = duty_tag(duty)
        readings = trial_futures[duty].result()
        folder = bench.folder / f"search_{tag}"
        folder.mkdir(exist_ok=True)
        write_table(folder / "table.txt", readings)
        mask = stop_mask(readings)
        result, cpu = run_search(folder, folder / "table.txt", pool=pool, mask=mask)
        bench.add_cpu(cpu)
        clocked = result
        if result.stalled is not None:
            # the same search with the logic clocked in every band, the EARLY flip-flops holding
            # their last decisions in the bands where REF stands still: the band it would return,
            # and its loop
            clocked, cpu = run_search(folder, folder / "table.txt", pool=pool, mask=mask, hold=True,
                                      name="bsearch_tb_clocked")
            bench.add_cpu(cpu)
        lock, logic = bench.loop(duty, clocked.band)
        return readings, mask, result, clocked, lock, logic

    jobs = {d: pool.submit(search_and_loop, d) for d in DUTIES}
    for duty in DUTIES:
        tag = duty_tag(duty)
        try:
            readings, mask, result, clocked, lock, logic = jobs[duty].result()
        except (BenchError, PoolError, ValueError, MeasureError) as error:
            failures.append(f"{tag}: {error}")
            print(f"bsearch bench: {tag}: {error}", file=sys.stderr)
            continue
        print_readings(tag, readings)
        dead = [r.band for r in readings if not r.passes]
        stopped = [r.band for r in readings if not r.clock_runs]
        ended = (f"stalled in band {result.stalled} (CKL stops there)" if result.stalled is not None
                 else f"returned band {result.band}, fail {result.fail}")
        print(f"bsearch bench: {tag}: search visited {' '.join(map(str, result.visited))}, {ended}; bands passing "
              f"no clock: {' '.join(map(str, dead)) or 'none'}; bands with no CKL: "
              f"{' '.join(map(str, stopped)) or 'none'}", file=sys.stderr)
        if result.stalled is not None:
            print(f"bsearch bench: {tag}: clocked in every band the search visits "
                  f"{' '.join(map(str, clocked.visited))} and returns band {clocked.band}, fail {clocked.fail}",
                  file=sys.stderr)
        stalled = result.stalled is not None
        print(f"band_{tag} = {result.stalled if stalled else result.band}")
        print(f"stalled_{tag} = {int(stalled)}")
        if not stalled:
            print(f"fail_{tag} = {result.fail}")
        print(f"trials_{tag} = {result.trials}")
        print(f"dead_bands_{tag} = {len(dead)}")
        print(f"no_clock_bands_{tag} = {len(stopped)}")
        print(f"band_clocked_{tag} = {clocked.band}")
        print(f"fail_clocked_{tag} = {clocked.fail}")
        lo, hi = WINDOW_V[bench.process]
        if lock.lock_error_s is None:
            print(f"bsearch bench: {tag}: the loop's line delay error in band {clocked.band} cannot be measured "
                  f"({lock.why}): printed as {NO_LOCK_PS:g} ps", file=sys.stderr)
            err_ps, wander_ps = NO_LOCK_PS, NO_LOCK_PS
        else:
            err_ps, wander_ps = lock.lock_error_s * 1e12, lock.wander_s * 1e12
            print(f"rising_error_{tag}_ps = {lock.rising_s * 1e12:.4f}")
            print(f"falling_error_{tag}_ps = {lock.falling_s * 1e12:.4f}")
        print(f"loop_error_{tag}_ps = {err_ps:.4f}")
        print(f"loop_wander_{tag}_ps = {wander_ps:.4f}")
        print(f"fb_rises_{tag} = {lock.fb_rises}")
        print(f"vctrl_end_{tag}_v = {lock.vctrl_end_v:.5f}")
        print(f"vctrl_in_window_{tag} = {int(lo <= lock.vctrl_end_v <= hi)}")
        print(f"released_{tag} = {int(logic is not None)}")
        if logic is not None:
            print(f"loop_band_{tag} = {logic.start['band']}")
            print(f"loop_icp_{tag} = {logic.start['icp']}")
            print(f"t_release_{tag}_ns = {logic.t_release_s * 1e9:.4f}")
        if stalled:
            # the IP never leaves the search: PRESET stays high, no lock
            print(f"bsearch bench: {tag}: the search stalls, PRESET is never released: lock figures "
                  f"printed as {NO_LOCK_PS:g} ps", file=sys.stderr)
            err_ps, wander_ps = NO_LOCK_PS, NO_LOCK_PS
        print(f"lock_error_{tag}_ps = {err_ps:.4f}")
        print(f"lock_wander_{tag}_ps = {wander_ps:.4f}")
        locks[duty] = (err_ps, wander_ps)
        sys.stdout.flush()
    if len(locks) == len(DUTIES):
        worst_error, worst_wander = worst_lock(locks)
        print(f"lock_error_ps = {worst_error:.4f}")
        print(f"lock_wander_ps = {worst_wander:.4f}")
    print(f"cpu_s = {bench.cpu_s:.0f}")
    pool.close()
    if failures:
        fail("; ".join(failures))


if __name__ == "__main__":
    main()
