#!/usr/bin/env python3
"""Bench loop: the whole analog IP as transistors, closed, at 4 GHz, with the correction
integrators of the logic acting through ngspice's d_cosim.

Run by the sign-off command as a command bench (one run a corner), or by `make sim BENCH=loop`,
which gives it the same variables. It writes the corner deck into $SIGNOFF_DIR from
$SIGNOFF_HEADER (models, temperature, corner parameters), $SIGNOFF_NETLIST (the leaf blocks and the
kit cells) and the body of benches/loop.sp with its parents (kniq_line, kniq_ana), runs ngspice,
and prints, as the figure definitions say, over the last 20 input cycles:

    lock_error_ps          largest |FB rising - REF rising| at the PFD's inputs
    lock_wander_ps         max minus min of that phase error
    static_phase_error_ps  its mean
    power_mw               average power from the IP's VDD over the same window
and, to read the run by:
    start_error_ps         the first measured cycle's error (two input cycles after the link clock
                           starts, or later where unpaired_start_cycles is not zero)
    unpaired_start_cycles  REF cycles left out at the start because no FB edge came within half a
                           period (the line more than half a period off)
    settle_ns              from the first measured cycle to when the error last left a band of
                           1 ps about the static error; not printed when it never stayed in it
    cycles, vctrl_end_v    REF cycles measured; VCTRL at the end
    sel_changes            changes of the detector's select SEL (the integrators' schedule)
    dac_a_moves, dac_b_moves, dac_a_code, dac_b_code
                           changes of the codes of DAC A and DAC B, read at REF's rising edges,
                           and the codes at the end.

It exits non-zero when ngspice reports an error, stops short of the end, or a waveform cannot be
measured. Data for the lock-transient plot go to $SIGNOFF_DIR/loop_trace.txt.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from kniq.measure import (MeasureError, average_power, edges, phase_errors, read_wrdata,  # noqa: E402
                          LOCK_WINDOW_CYCLES, first_paired, settle_time, sign_magnitude_codes,
                          window_stats)

DECK = ROOT / "benches" / "loop.sp"
PARENTS = ("kniq_line.sp", "kniq_ana.sp")
START_CYCLES = 2       # the first measured REF edge comes this many input cycles after t_clk
# The preset band of each process corner, as the loop design in kniq_cp's header takes it: the band
# whose 4 GHz point lies inside the pump's window near VMID at the corner's temperature (from the
# line bench's tuning data: band 3 at tt 25 C, 125 ps at 0.357 V; band 1 at ss 100 C; band 5 at
# ff 0 C). The line bench's own band_4g figure picks band 2 at tt 25 C (125 ps at 0.281 V). The
# deck's own .param band is tt's.
BAND = {"tt": 3, "ss": 1, "ff": 5}
SETTLE_BAND_S = 1e-12
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters", re.M)


def fail(message):
    print(f"loop bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff or make sim")
    return value


STANDINS = ROOT / "benches" / "standins" / "standins.sp"
STANDIN_BLOCKS = ("pfd", "cp", "lcap")


def standin_parent(blocks, folder):
    """A copy of cells/kniq_ana.sp in the run folder with the named blocks' instances turned into
    their behavioural stand-ins (benches/standins/standins.sp), for closing the loop before a
    transistor block was ready. The sign-off never asks for it."""
    text = (ROOT / "cells" / "kniq_ana.sp").read_text()
    for block in blocks:
        text, count = re.subn(rf"(?m)^(x\S+ .*) kniq_{block}\s*$", rf"\1 kniq_{block}_bhv", text)
        if count != 1:
            fail(f"kniq_ana has {count} instances of kniq_{block}, not one")
    path = folder / "kniq_ana_standin.sp"
    path.write_text(f"* kniq_ana with stand-ins for {', '.join(blocks)} (written by benches/loop.py)\n"
                    f".include {STANDINS}\n{text}")
    return path


def body(deck_text, parent=None):
    """The deck less its title and its own leaf-block includes; parents and $ROOT made absolute.

    parent, where given, is read in place of cells/kniq_ana.sp.
    """
    lines = deck_text.split("\n")[1:]
    out = []
    for line in lines:
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            path = pathlib.Path(match[1])
            if path.name not in PARENTS and path.parent.name == "cells":
                continue
            target = (DECK.parent / path).resolve()
            if parent and path.name == "kniq_ana.sp":
                target = parent
            line = f".include {target}"
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out)


def param(deck_text, name):
    match = re.search(rf"(?im)^\.param\b.*?\b{name}\s*=\s*([0-9.eE+-]+)([a-z]*)", deck_text)
    if not match:
        fail(f"benches/loop.sp has no .param {name}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    unit = match[2].lower()
    unit = "meg" if unit.startswith("meg") else unit[:1]
    return float(match[1]) * scale[unit]


def main():
    standins = []
    if len(sys.argv) == 3 and sys.argv[1] == "--standins":
        standins = sys.argv[2].split(",")
        if not set(standins) <= set(STANDIN_BLOCKS):
            fail(f"stand-ins exist for {', '.join(STANDIN_BLOCKS)} only")
    elif len(sys.argv) != 1:
        fail("usage: benches/loop.py [--standins pfd,cp,lcap]")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vvp = ROOT / "build" / "rtl" / "kniq_integ_cosim_loop.vvp"
    if not vvp.exists():
        fail(f"{vvp.relative_to(ROOT)} is missing: build the RTL first (make rtl)")
    deck_text = DECK.read_text()
    period = 1.0 / param(deck_text, "fin")
    t_start = param(deck_text, "t_clk") + START_CYCLES * period
    t_stop = param(deck_text, "t_stop")
    folder.mkdir(parents=True, exist_ok=True)
    parent = standin_parent(standins, folder) if standins else None
    process = environment("SIGNOFF_PROCESS")
    if process not in BAND:
        fail(f"no preset band for process {process}")
    deck_text, count = re.subn(r"(?m)^\.param band=\d+ ", f".param band={BAND[process]} ", deck_text)
    if count != 1:
        fail("benches/loop.sp has no single '.param band=N icp=M' line")
    run = folder / "loop_run.sp"
    run.write_text(f"* KNIQ closed loop at {os.environ.get('SIGNOFF_CORNER', '?')}\n"
                   f".include {header}\n.include {netlist}\n{body(deck_text, parent)}\n")
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "loop_run.log").write_text(log)
    if done.returncode != 0 or ERROR_LINE.search(log):
        first = ERROR_LINE.search(log)
        fail(f"ngspice failed (exit {done.returncode}): {first[0] if first else 'see log'}; log in {folder}/loop_run.log")

    try:
        t, columns = read_wrdata(folder / "loop_wave.txt", 18)
        ref, fb, vctrl, isup, sel1, sel0 = columns[:6]
        bits_a, bits_b = columns[6:12], columns[12:18]
        if t[-1] < 0.999 * t_stop:
            fail(f"the run stopped at {t[-1]:.4g} s, short of {t_stop:.4g} s")
        ref_rise = edges(t, ref, vdd / 2, "rise", "REF")
        fb_rise = edges(t, fb, vdd / 2, "rise", "FB")
        ref_rise = ref_rise[ref_rise > t_start]
        # Where the line starts more than half a period off (a slow corner from a discharged
        # loop capacitor), no phase error can be given: measure from the first REF edge from
        # which every edge pairs, and print how many were left out.
        unpaired = first_paired(ref_rise, fb_rise, period)
        ref_rise = ref_rise[unpaired:]
        times, err = phase_errors(ref_rise, fb_rise, period)
        lock_error, wander, mean = window_stats(err, LOCK_WINDOW_CYCLES)
        t_from = times[-LOCK_WINDOW_CYCLES]
        t_to = min(t[-1], times[-1] + period)
        power = average_power(t, -isup, vdd, t_from, t_to)
        # The codes change a little after CKL's edges, which follow REF's: read them at REF's
        # rising edges, where they are settled.
        def at_ref(v):
            return np.interp(ref_rise, t, v)
        code_a = sign_magnitude_codes([at_ref(b) for b in bits_a], vdd)
        code_b = sign_magnitude_codes([at_ref(b) for b in bits_b], vdd)
        sel = 2 * (at_ref(sel1) > vdd / 2) + (at_ref(sel0) > vdd / 2)
        try:
            # settled: within 1 ps of the static error (the mean over the last 20 cycles)
            settled = settle_time(times, err - mean, SETTLE_BAND_S)
            settle_text = f"{(settled - times[0]) * 1e9:.4f}"
        except MeasureError:
            settled, settle_text = None, None
    except MeasureError as error:
        fail(str(error))

    with open(folder / "loop_trace.txt", "w") as trace:
        trace.write("# t_s phase_error_s vctrl_v  (REF rising edges from t_start)\n")
        for when, e in zip(times, err):
            trace.write(f"{when:.6e} {e:.6e} {float(vctrl[min(len(t) - 1, t.searchsorted(when))]):.6f}\n")

    if settled is None or settled > t_from:
        print(f"loop bench: note: the phase error had not stayed within {SETTLE_BAND_S * 1e12:g} ps of its mean "
              f"before the last {LOCK_WINDOW_CYCLES} cycles", file=sys.stderr)
    print(f"cycles = {len(err)}")
    print(f"unpaired_start_cycles = {unpaired}")
    print(f"start_error_ps = {err[0] * 1e12:.4f}")
    if settle_text is not None:
        print(f"settle_ns = {settle_text}")
    print(f"vctrl_end_v = {float(vctrl[-1]):.5f}")
    print(f"lock_error_ps = {lock_error * 1e12:.4f}")
    print(f"lock_wander_ps = {wander * 1e12:.4f}")
    print(f"static_phase_error_ps = {mean * 1e12:.4f}")
    print(f"power_mw = {power * 1e3:.5f}")
    print(f"sel_changes = {int(np.count_nonzero(np.diff(sel)))}")
    print(f"dac_a_moves = {int(np.count_nonzero(np.diff(code_a)))}")
    print(f"dac_b_moves = {int(np.count_nonzero(np.diff(code_b)))}")
    print(f"dac_a_code = {int(code_a[-1])}")
    print(f"dac_b_code = {int(code_b[-1])}")


if __name__ == "__main__":
    main()
