#!/usr/bin/env python3
"""Bench loop: the whole analog IP as transistors, closed, at 4 GHz, its logic (kniq_ctrl) in
d_cosim; after lock, a 40 ps phase step of the input.

The logic is kniq_ctrl through its per-phase d_cosim wrapper (rtl/kniq_ctrl_cosim.sv), compiled
by Icarus Verilog into the run folder from the source list rtl/kniq_ctrl.f with the short schedule
(build_image: no band search, the run's band from reset, short lock windows, the sequencer's bias
wait BIAS_WAIT_CYCLES). The deck knows this wrapper only: one whose ports are not its ports
(WRAPPER_PORTS) is refused with LoopError. Its reset is released at t_rst; from then on the
sequencer drives PRESET, the band and the pump code (its table), the lock detector reads EARLY
(and EARLY_N), and the per-phase trim reads DET0..DET3 and drives DU0..DU3, SH0..SH3 and SEL,
started where TrimPP settles on the corner's nominal plant with first steps of one code
(nominal_trim_start); every code bit reaches kniq_ana through a kit inverter of its own. EN
reaches kniq_ana from a kit inverter held high from power-up, not from the logic's en_o: kniq_seq
holds EN high from reset (the IP has no power-down), and the logic's EN is recorded at its own kit
inverter (st_en). The logic's state at the IP's inputs
goes to loop_logic.txt (measure_logic).

Run alone by the sign-off command as a command bench (one run a corner) or by `make sim
BENCH=loop`, which gives it the same variables; benches/model.py --loop calls run_loop() and
compares the step response with the model's. It writes the corner deck into the run folder from
the header (models, temperature, corner parameters), the netlist (the leaf blocks and the kit
cells) and the body of benches/loop.sp with its parents (kniq_line, kniq_ana), the input written
as one PWL source a side (input_pwl), runs ngspice and
measures. Printed figures (main), the lock figures over the last 20 input cycles before the step:

    lock_error_ps          largest |FB rising - REF rising| at the PFD's inputs
    lock_wander_ps         max minus min of that phase error
    static_phase_error_ps  its mean
    power_mw               average power from the IP's VDD over the same window
and, to read the run by:
    band, icp              the run's band and pump code (both pumps; the logic's, the same
                           from the release to the end or the run fails)
    start_error_ps         the phase error of the first cycle after PRESET's release
    vctrl_release_v, vmid_v  VCTRL and VMID at PRESET's release
    unpaired_start_cycles  cycles after the release left out because no FB edge came within half
                           a period
    settle_ns              from the release to when the error last left a band of 1 ps about the
                           static error; not printed when it never stayed in it
    falling_error_ps       the mean over the same window of the falling-edge PFD's error
                           (FB_N rising - REF_N rising); with the rising one's, the line delay:
    line_delay_error_ps    mean line delay T0 to T4 minus half a period (the both-edge lock: 0
                           whatever the input duty), from the two errors
    step_peak_ps           the largest deviation of the phase error from the static error after
                           the step cycle; step_cycle_error_ps the error of the step cycle itself
    step_settle_ns         from the step to when the error last left the 1 ps band
    cycles_after_step      REF cycles measured after the step cycle: the step comparison needs
                           ceil(5 tau) of them (benches/model.py --loop prints model_tau_cycles)
    end_error_ps, end_wander_ps
                           the mean and max - min of the phase error over the run's last 20 cycles,
                           where the loop rests after the step; rest_shift_ps that mean less the
                           static error: a loop with one resting state comes back to it (0)
    cycles, vctrl_end_v    REF cycles measured after the release; VCTRL at the end
    spacing_ph0_ps, spacing_ph90_ps, spacing_ph180_ps, spacing_ph270_ps
                           at the buffers' outputs (PH0..PH270, each loaded as the deck loads it),
                           the rising-edge spacing errors PH0 -> PH90, PH90 -> PH180,
                           PH180 -> PH270 and PH270 -> PH0 (each the mean gap less a quarter period,
                           kniq.spacing.spacing_errors) over the lock window's cycles but its last
                           (LOCK_WINDOW_CYCLES - 1 = 19, from the window's first REF edge: the wrap
                           to PH0's next edge stays before the step); spacing_worst_ps the largest |.|
    tap_skew_ps            the same largest |spacing error| under the name of the specification's
                           reported figure (line.tap_skew_ps: at the loop's lock point, codes at
                           their zero, which for these DACs is the middle code, 50 % input, no
                           mismatch), from the closed loop's own lock
    duty_ph0_pct .. duty_ph270_pct
                           each phase's mean high time over its period at the buffers' outputs over
                           the same cycles (kniq.spacing.phase_edges), at the loop's own lock and the
                           middle codes
    repeated_instants      rows of the waveform file that repeat the instant before them
and the logic's (print_logic), read at the IP's inputs:
    t_en_ns, t_release_ns  EN's rise and PRESET's fall (the loop's release), the sequencer's
    sel_start .. sh3_start, sel_end .. sh3_end
                           SEL, band, pump code, DU0..DU3 and SH0..SH3 just after the release and
                           at the end of the run
    en_at_step .. done_at_step, en_end .. done_end
                           EN, PRESET, lock, loss of lock, cal_fail and done at the step and at the end
    trim_moved, trim_code_changes
                           whether SEL or a trim code changed from the release to the end, and
                           how often

It exits non-zero when ngspice reports an error, stops short of the end, or a waveform cannot be
measured. The per-cycle trace (time, rising and falling errors, VCTRL) goes to loop_trace.txt in
the run folder.
"""

import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from kniq.spacing import phase_edges  # noqa: E402
from kniq.measure import (MeasureError, average_power, edges, phase_errors, read_wrdata,  # noqa: E402
                          LOCK_WINDOW_CYCLES, first_paired, repeated_instants, settle_time,
                          window_stats)

DECK = ROOT / "benches" / "loop.sp"
PARENTS = ("kniq_line.sp", "kniq_ana.sp")
# The band of a run is bench model's (benches/model.py --loop, loop_band): the band search's band
# at 4 GHz or a neighbour, by a rule on the block runs of the same run; run alone, this script
# takes it from --band.
SETTLE_BAND_S = 1e-12
# The run's largest time step by corner (s). At 4 ps the solver's error in the PFDs' and pumps' net
# charge a cycle changed with the phase error as fast as the charge itself, and the loop had two
# resting states (design note "Closed loop: the loop's own charge curve at a held VCTRL"). Bench
# loop at tt: -1.870 ps before the step and back to -1.867 ps at 2 ps, -1.852 / -1.850 ps at 1 ps;
# at ff, with its faster edges, 2 ps still gave a slide over a near-zero of charge and rested
# 0.31 ps from the 1 ps run (-2.475 against -2.166 ps), 1.5 ps within 0.05 ps of it (-2.113 ps),
# both of these back after the step as one exponential, 1.5 ps at 0.73 times the 1 ps run's
# Newton iterations (design note "Bench loop: the largest time step by corner, and one resting
# state after the step"). With the logic clocked from the receiver and the four loop-side taps'
# equal dummy chains, 2 ps at tt rested 0.48 ps from its static error after the step again
# (model_error_pct 33.9 %; the same with the release two cycles earlier and without the dummy
# flip-flops), 1.5 ps 0.06 ps (5.1 %): tt runs at 1.5 ps too (design note "Band search: trials in
# which the line passes no clock").
TMAX_S = {"tt": 1.5e-12, "ss": 2e-12, "ff": 1.5e-12}
TMAX_RETRY_S = (1.5e-12, 1e-12, 0.75e-12)    # the largest time steps of the runs after a "Timestep too small"
WAVE = "loop_wave.txt"
# v(...) columns of the deck's wrdata, in order
COLUMNS = ("ref", "fb", "ref_n", "fb_n", "vctrl", "i_vdd", "vmid", "ph0", "ph90", "ph180", "ph270")
PHASE_COLUMNS = ("ph0", "ph90", "ph180", "ph270")   # the buffers' outputs, PH0 first
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters", re.M)
STANDINS = ROOT / "benches" / "standins" / "standins.sp"
STANDIN_BLOCKS = ("pfd", "cp", "lcap")


class LoopError(RuntimeError):
    """The loop bench could not run or measure."""


@dataclasses.dataclass
class LoopResult:
    """One closed-loop run. Times in s, voltages in V, power in W. Per-cycle arrays hold one value
    a REF rising edge from PRESET's release on (cycle_times_s); step_index is the index of the
    step cycle (the first REF edge of the stepped input) in them."""
    corner: str
    band: int
    icp: int
    period_s: float
    duty: float
    step_s: float
    t_release_s: float
    t_step_s: float
    cycle_times_s: np.ndarray
    errors_s: np.ndarray            # FB rising - REF rising (the rising-edge PFD's inputs)
    falling_errors_s: np.ndarray    # FB_N rising - REF_N rising (the falling-edge PFD's inputs)
    vctrl_v: np.ndarray             # VCTRL at each REF edge
    step_index: int
    unpaired_start_cycles: int
    start_error_s: float
    vctrl_release_v: float
    vmid_v: float
    settle_s: float | None          # from the release; None when it never settled
    lock_error_s: float
    lock_wander_s: float
    static_error_s: float
    falling_static_error_s: float
    line_delay_error_s: float
    power_w: float
    step_cycle_error_s: float
    step_peak_s: float
    step_settle_s: float | None     # from the step; None when it never settled
    vctrl_end_v: float
    repeated_instants: int
    spacing_errors_s: tuple = ()    # PH0 -> PH90, PH90 -> PH180, PH180 -> PH270, PH270 -> PH0 in lock
    high_times_s: tuple = ()        # PH0, PH90, PH180, PH270: mean high time (s) over the same cycles
    logic: object = None            # LogicState of the run (what the logic drove), set by run_loop
    image: dict = dataclasses.field(default_factory=dict)   # the image's overrides (image_params)

    @property
    def cycles_after_step(self):
        """The cycles measured after the step cycle (the step response's length)."""
        return int(self.errors_s.size - self.step_index - 1)

    def rest_after_step(self, count=LOCK_WINDOW_CYCLES):
        """(mean, max - min) of the rising-edge error (s) over the run's last `count` cycles: where
        the loop rests after the step, to hold against static_error_s (the mean over the `count`
        cycles before it). Raises MeasureError unless `count` cycles follow the step cycle."""
        if self.cycles_after_step < count:
            raise MeasureError(f"{self.cycles_after_step} cycles follow the step, fewer than the {count} "
                               f"of the rest window")
        _, wander, mean = window_stats(self.errors_s, count)
        return mean, wander

    def step_response(self, before=LOCK_WINDOW_CYCLES):
        """(cycle numbers relative to the step cycle, errors in s) from `before` cycles before
        the step cycle to the end of the run: the step cycle is cycle 0."""
        k0 = self.step_index - before
        if k0 < 0:
            raise LoopError(f"only {self.step_index} cycles before the step")
        n = np.arange(k0, self.errors_s.size) - self.step_index
        return n, self.errors_s[k0:].copy()


def rtl_link(folder, image, name):
    """Link `name` in `folder` to the compiled RTL `image` and return name (for a deck that
    co-simulates an image built elsewhere through d_cosim; the loop deck's image is built in its
    run folder, build_image).

    ngspice lowercases the deck, the file names in d_cosim's sim_args too: an image reached by a
    path with a capital letter is not found, and the run goes on without the logic. The deck names
    the image by this link, relative to the run folder (ngspice's working directory), so the name
    must be lowercase.
    """
    if name != name.lower() or "/" in name:
        raise ValueError(f"the link name {name!r} must be a lowercase plain file name")
    image = pathlib.Path(image)
    if not image.is_file():
        raise FileNotFoundError(f"{image} is missing: build the RTL first (make rtl)")
    link = pathlib.Path(folder) / name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image.resolve())
    return name


# ---- the logic in the deck: kniq_ctrl through its d_cosim wrapper

WRAPPER = ROOT / "rtl" / "kniq_ctrl_cosim.sv"
SOURCE_LIST = ROOT / "rtl" / "kniq_ctrl.f"
IMAGE_NAME = "kniq_ctrl_loop.vvp"      # in the run folder, reached by this lowercase relative name
# The per-phase wrapper, the one the deck knows: its ports' widths in declaration order
# (rtl/kniq_ctrl_cosim.sv), the A-device's input vector, MSB first, and its output vector, MSB
# first (DU0..DU3, SH0..SH3 and SEL from the per-phase trim). out_st_o carries the sixteen status
# bits that the interface lists (its [13:0] in the interface's text leaves two of them out): a
# wrapper of fourteen is refused, not guessed.
WRAPPER_PORTS = [("in_i", 9), ("out_st_o", 16), ("out_du_hi_o", 18), ("out_du_lo_o", 18), ("out_sh_o", 28)]
# in_i = {fbact, early_n, det[3:0], early, rst_n, clk}: fbact is kniq_ana's FBACT (net fbact)
LOGIC_INPUTS = ["fbact", "early_n", "det3", "det2", "det1", "det0", "early", "rst_n", "ckl"]
LOGIC_OUTPUTS = (["st_done", "st_cal_fail", "st_lol", "st_lock", "st_en", "preset", "sel1", "sel0",
                  "icp3", "icp2", "icp1", "icp0", "b3", "b2", "b1", "b0"]
                 + [f"du{k}_{b}" for k in (3, 2, 1, 0) for b in range(8, -1, -1)]
                 + [f"sh{k}_{b}" for k in (3, 2, 1, 0) for b in range(6, -1, -1)])
# The short schedule of the image (iverilog -P on the wrapper's parameters): no band search, the
# run's band from the start, short lock windows; the per-phase trim's short waits and first steps
# of one code (TRIM_SCHEDULE), started where it settles on the corner's nominal plant (trim_start).
SHORT_SCHEDULE = {"LockWindowCycles": 2, "LockQuietWindows": 1, "SkipSearch": 1}
TRIM_SCHEDULE = {"TrimWaitCycles": "16'h2222", "TrimMeasCycles": 2, "DutyStepInit": 1, "ShiftStepInit": 1}
# the wrapper's parameters of the trim's start codes ({DU3, .., DU0}, {SH3, .., SH0})
START_PARAMS = ("DutyStart", "SpaceStart")
# CKL cycles from the logic's EN to PRESET's release in the run's image: three, as the IP's EN is
# high from power-up and the line must run and have settled by CKL's fifth edge. Scratch runs with
# PRESET held: tt's error settled within 0.05 ps by 6.1 ns, ss's within 0.1 ps by 9.1 ns. CKL, the
# receiver's output divided by 8, runs from the input's first edges (a scratch deck of kniq_ana at
# tt: its edges at 1.97 + 2 k ns), so its fifth edge comes near 10 ns (with a wait of one cycle, its
# third edge at 6 ns, before ss had settled).
BIAS_WAIT_CYCLES = 3


def wrapper_ports(text):
    """[(name, width)] of the ports of the module kniq_ctrl_cosim in its source, in order."""
    match = re.search(r"module\s+kniq_ctrl_cosim\b.*?\)\s*\((.*?)\);", text, re.S)
    if not match:
        raise LoopError("no module kniq_ctrl_cosim with a port list")
    ports = re.findall(r"\b(?:input|output)\s+(?:wire|logic)?\s*\[(\d+)\s*:\s*0\]\s*(\w+)", match[1])
    if not ports:
        raise LoopError("kniq_ctrl_cosim: no vector ports found")
    return [(name, int(msb) + 1) for msb, name in ports]


def check_wrapper(text):
    """Raise LoopError unless the wrapper source declares the per-phase wrapper's ports
    (WRAPPER_PORTS), the only ones the loop deck knows."""
    ports = wrapper_ports(text)
    if ports != WRAPPER_PORTS:
        raise LoopError(f"kniq_ctrl_cosim's ports {ports} are not the per-phase wrapper's "
                        f"{WRAPPER_PORTS}, the only ones the loop deck knows")


def wrapper_params(text):
    """The names of kniq_ctrl_cosim's parameters."""
    match = re.search(r"module\s+kniq_ctrl_cosim\b\s*#\s*\((.*?)\)\s*\(", text, re.S)
    return set(re.findall(r"parameter\s+(?:int\s+unsigned|bit|logic(?:\s*\[[^\]]*\])?|int)?\s*(\w+)\s*=",
                          match[1])) if match else set()


def rtl_sources(file_list):
    """The image's sources in compile order: kniq_pkg.sv, the wrapper (it holds the `timescale),
    then the rest of the one RTL source list, from rtl/kniq_ctrl.f's text (one file a line,
    relative to rtl/, // comments; kniq_pkg.sv first)."""
    names = [l.strip() for l in file_list.splitlines() if l.strip() and not l.strip().startswith("//")]
    if not names or names[0] != "kniq_pkg.sv" or any(len(n.split()) != 1 for n in names):
        raise LoopError("rtl/kniq_ctrl.f must list one file a line, kniq_pkg.sv first")
    rest = [f"rtl/{n}" for n in names[1:] if n != "kniq_ctrl_cosim.sv"]
    return ["rtl/kniq_pkg.sv", "rtl/kniq_ctrl_cosim.sv"] + rest


# The corner's nominal plant of the per-phase trim (model/kniq/trimplant.py): the phases at the
# middle codes as bench loop measured them at the buffers' outputs (duty_phK_pct, spacing_phK_ps:
# the clean-clone CI run of 6d1f302, transistors, every trim code at its middle), the duty DAC as a
# straight line of bench act's LSB (0.175 / 0.250 / 0.170 ps at tt / ss / ff, transistors) and the
# shift DAC as bench act's sampled table of the corner (tests/cases/act_sdac_sampled_CORNER.csv,
# filled in linearly), the slices without offsets. TrimPP run on it from reset gives the codes
# where the trim settles: the image's start codes (nominal_trim_start).
NOMINAL_PLANT = {
    "tt": dict(duty_pct=(46.1, 46.2, 46.1, 46.2), spacing_ps=(-0.97, 0.97, -0.97, 0.97), duty_lsb_ps=0.175),
    "ss": dict(duty_pct=(45.7, 45.7, 45.7, 45.7), spacing_ps=(0.06, -0.06, 0.06, -0.06), duty_lsb_ps=0.250),
    "ff": dict(duty_pct=(46.4, 46.4, 46.4, 46.4), spacing_ps=(-1.02, 1.02, -1.02, 1.02), duty_lsb_ps=0.170),
}
TRIM_MAX_SLOTS = 512


def nominal_trim_start(corner, period_s=250e-12):
    """(duty codes, shift codes), DU0 / SH0 first, where TrimPP settles on the corner's nominal
    plant (NOMINAL_PLANT). Raises LoopError for an unknown corner, a missing table, or a trim that
    saturates or does not settle within TRIM_MAX_SLOTS slots."""
    from kniq.logic import TrimPP, run_trim
    from kniq.trimplant import TrimPlant, TrimPlantError, linear_table, read_shift_table
    key = str(corner).split("_")[0].lower()
    if key not in NOMINAL_PLANT:
        raise LoopError(f"no nominal trim plant for corner {corner!r}")
    fig = NOMINAL_PLANT[key]
    ps = 1e-12
    h0 = [d / 100 * period_s for d in fig["duty_pct"]]
    r0 = [0.0]
    for s in fig["spacing_ps"][:3]:
        r0.append(r0[-1] + period_s / 4 + s * ps)
    try:
        vs, vh = read_shift_table(ROOT / "tests" / "cases" / f"act_sdac_sampled_{corner}.csv", 7, interpolate=True)
        plant = TrimPlant(period_s, h0, r0, [linear_table(fig["duty_lsb_ps"] * ps, 9)] * 4, [vs] * 4, [vh] * 4,
                          [(period_s / 2, period_s / 2, period_s / 4, period_s / 4)] * 4)
    except TrimPlantError as error:
        raise LoopError(f"the nominal trim plant at {corner}: {error}") from None
    result = run_trim(plant, TrimPP(), max_slots=TRIM_MAX_SLOTS)
    if result["sat"] or result["cycles"] is None:
        raise LoopError(f"TrimPP does not settle on the nominal plant at {corner}")
    return tuple(result["outputs"].duty), tuple(result["outputs"].shift)


def image_params(band, bias_wait=BIAS_WAIT_CYCLES, trim_start=None):
    """The -P overrides of the run's image: the short schedule in `band` and the trim's start
    codes trim_start = (duty codes, shift codes), DU0 / SH0 first (LoopError when not given)."""
    values = {"BiasWaitCycles": bias_wait, **SHORT_SCHEDULE, "StartBand": band, **TRIM_SCHEDULE}
    if trim_start is None:
        raise LoopError("the per-phase trim's start codes are needed (trim_start)")
    duty, shift = trim_start
    if len(duty) != 4 or len(shift) != 4 or not all(0 <= c < 512 for c in duty) or not all(0 <= c < 128 for c in shift):
        raise LoopError(f"trim start codes {trim_start!r}: four duty codes 0..511 and four shift codes 0..127")
    # sized literals (an unsized one is a 32-bit integer): {DU3, .., DU0}, {SH3, .., SH0}
    values[START_PARAMS[0]] = f"36'h{sum(int(c) << (9 * k) for k, c in enumerate(duty)):09x}"
    values[START_PARAMS[1]] = f"28'h{sum(int(c) << (7 * k) for k, c in enumerate(shift)):07x}"
    return values


def build_image(folder, band, bias_wait=BIAS_WAIT_CYCLES, trim_start=None):
    """Compile the run's image of kniq_ctrl_cosim into `folder` (iverilog -g2012, the sources of
    rtl_sources, the overrides of image_params). Returns (the image's file name, the overrides).
    Raises LoopError when the wrapper's ports are not the per-phase wrapper's (check_wrapper),
    the wrapper lacks a parameter that the image sets, rtl/kniq_ctrl.f or a source is missing, or
    iverilog fails."""
    text = WRAPPER.read_text()
    check_wrapper(text)
    values = image_params(band, bias_wait, trim_start)
    missing = set(values) - wrapper_params(text)
    if missing:
        raise LoopError(f"kniq_ctrl_cosim has no parameter {', '.join(sorted(missing))}")
    folder = pathlib.Path(folder)
    image = folder / IMAGE_NAME
    if image.exists():
        image.unlink()
    # iverilog straight from the one source list rtl/kniq_ctrl.f: scripts/rtl.tcl's image builder
    # refuses an OUTDIR with a capital letter, and the run folders of the sign-off command have one
    # (tt_0.70V_25C); the deck reaches the image by its lowercase name relative to the run folder,
    # which needs no lowercase path
    if not SOURCE_LIST.is_file():
        raise LoopError(f"the RTL source list {SOURCE_LIST} is missing")
    sources = [ROOT / s for s in rtl_sources(SOURCE_LIST.read_text())]
    for s in sources:
        if not s.is_file():
            raise LoopError(f"RTL source {s.relative_to(ROOT)} is missing")
    cmd = (["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "kniq_ctrl_cosim"]
           + [f"-Pkniq_ctrl_cosim.{k}={v}" for k, v in values.items()] + ["-o", str(image)]
           + [str(s) for s in sources])
    done = subprocess.run(cmd, capture_output=True, text=True, cwd=folder)
    (folder / "kniq_ctrl_loop_build.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise LoopError(f"the loop's image was not built (exit {done.returncode}): "
                        f"{(done.stderr or done.stdout).strip()[:400]}")
    return IMAGE_NAME, values


def _vector(names, suffix):
    rows = [" ".join(f"{n}{suffix}" for n in names[i:i + 12]) for i in range(0, len(names), 12)]
    return "[" + "\n+ ".join(rows) + "]"


def logic_lines(image):
    """The deck's logic section for the per-phase wrapper's compiled image (a lowercase file name
    in the run folder): the reset source; CKL, RST_N, EARLY, EARLY_N, FBACT and the DET bits into
    d_cosim through an adc_bridge; each output bit through an inverting dac_bridge and one kit inverter of
    its own (INVx1, the code inputs of transistor blocks from a kit cell), the status bits to probe
    nets; EN from a kit inverter held high from power-up. Every XSPICE delay is set (the defaults
    are 1 ns)."""
    if image != image.lower() or "/" in image:
        raise LoopError(f"the image {image!r} must be a lowercase file name in the run folder")
    ins, outs = LOGIC_INPUTS, LOGIC_OUTPUTS
    lines = [f"* The logic: kniq_ctrl through kniq_ctrl_cosim (per_phase wrapper), image {image} (benches/loop.py, logic_lines)",
             "vrst rst_n 0 pwl(0 0 {t_rst} 0 {t_rst+20p} {vdd})",
             f"aadc {_vector(ins, '')}\n+ {_vector(ins, '_l')} adc_logic",
             ".model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
             f"acosim {_vector(ins, '_l')}\n+ {_vector(outs, '_l')} ctrl",
             f'.model ctrl d_cosim simulation="ivlng" sim_args=["{image}"] delay=10p']
    lines += [f"adac {_vector(outs, '_l')}\n+ {_vector(outs, '_b')} dac_inv",
              ".model dac_inv dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=15p t_fall=15p"]
    for n in outs:
        lines.append(f"xd_{n} 0 vdd_tb {n}_b {n} INVx1_ASAP7_75t_R")
    for n in outs:
        if n.startswith("st_"):
            lines.append(f"c{n} {n} 0 {{c_wire}}")
    # EN of the IP high from power-up, from a kit inverter: the logic's clock CKL is the IP's REF
    # divided by 8, and REF (cell 0's tap) runs only once EN has started the bias, so a sequencer
    # that raises EN from CKL never gets a clock (design note "Bench loop: the logic's clock needs
    # the EN that the logic gives"); the logic's EN is recorded at its own kit inverter (st_en)
    lines += ["ven_b en_b 0 0", "xden 0 vdd_tb en_b en INVx1_ASAP7_75t_R"]
    return "\n".join(lines) + "\n"


def with_logic(deck_text, image):
    """The deck with its logic section (logic_lines) in place of its `* LOGIC` line."""
    if deck_text.count("\n* LOGIC\n") != 1:
        raise LoopError("benches/loop.sp has no single '* LOGIC' line for the logic section")
    return deck_text.replace("\n* LOGIC\n", "\n" + logic_lines(image))


def standin_parent(blocks, folder):
    """A copy of cells/kniq_ana.sp in the run folder with the named blocks' instances turned into
    their behavioural stand-ins (benches/standins/standins.sp), for closing the loop before a
    transistor block was ready. The sign-off never asks for it."""
    text = (ROOT / "cells" / "kniq_ana.sp").read_text()
    for block in blocks:
        text, count = re.subn(rf"(?m)^(x\S+ .*) kniq_{block}\s*$", rf"\1 kniq_{block}_bhv", text)
        if count < 1:
            raise LoopError(f"kniq_ana has no instance of kniq_{block}")
    path = folder / "kniq_ana_standin.sp"
    path.write_text(f"* kniq_ana with stand-ins for {', '.join(blocks)} (written by benches/loop.py)\n"
                    f".include {STANDINS}\n{text}")
    return path


def body(deck_text, parent=None):
    """The deck less its title and its own leaf-block includes; parents and $ROOT made absolute.

    parent, where given, is read in place of cells/kniq_ana.sp.
    """
    out = []
    for line in deck_text.split("\n")[1:]:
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


_SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_PARAM = r"(?im)^(\.param\b.*?\b{name}\s*=\s*)([0-9.eE+-]+[a-z]*)"


def param(deck_text, name):
    """The value of `name` in the deck's .param lines (SI suffixes read); LoopError if absent."""
    found = re.findall(_PARAM.format(name=re.escape(name)), deck_text)
    if len(found) != 1:
        raise LoopError(f"benches/loop.sp has {len(found)} .param {name}, not one")
    match = re.fullmatch(r"([0-9.eE+-]+)([a-z]*)", found[0][1], re.I)
    unit = match[2].lower()
    unit = "meg" if unit.startswith("meg") else unit[:1]
    return float(match[1]) * _SCALE[unit]


def set_params(deck_text, values):
    """The deck with each name=value of `values` (numbers, SI units) written into its .param line."""
    for name, value in values.items():
        param(deck_text, name)
        deck_text = re.sub(_PARAM.format(name=re.escape(name)), lambda m: f"{m[1]}{value:.12g}", deck_text)
    return deck_text


# The input's six pulse sources (the clock and, on each side, the two edge trains of the step)
INPUT_LINES = re.compile(r"(?m)^vck(p|n)(_r|_f)? .*\n")


def input_pwl(deck_text):
    """The deck with the link clock's pulse sources (vckp, vckn and the step's edge trains
    vckp_r, vckp_f, vckn_r, vckn_f) replaced by one PWL source a side with the same edges: the
    clock at t_clk plus whole periods, 15 ps edges, high for duty/fin, every edge from t_step on
    `step` later, up to t_stop. The solver then meets the same breakpoints, one at each end of every
    edge, before the step and after it (the pulse trains put two more in each flat stretch from
    the step on). Values in the deck's units: V from {vdd}, times in s."""
    found = INPUT_LINES.findall(deck_text)
    if len(found) != 6:
        raise LoopError(f"benches/loop.sp has {len(found)} of the input's six pulse sources")
    fin, duty, tedge, t_clk, t_step, step, t_stop = (param(deck_text, n) for n in
                                                     ("fin", "duty", "tedge", "t_clk", "t_step", "step", "t_stop"))
    per = 1.0 / fin
    if not (0 < tedge < duty * per - tedge and 0 <= step < (1 - duty) * per - tedge and t_clk < t_step):
        raise LoopError("the input's edges, duty and step do not fit in a period")
    points = {"p": ["0 0"], "n": ["0 {vdd}"]}
    k = 0
    while True:
        t_rise = t_clk + k * per
        if t_rise > t_stop:
            break
        if t_rise >= t_step - 1e-15:
            t_rise += step
        t_fall = t_rise + duty * per
        for side, (lo, hi) in (("p", ("0", "{vdd}")), ("n", ("{vdd}", "0"))):
            points[side] += [f"{t_rise:.9e} {lo}", f"{t_rise + tedge:.9e} {hi}",
                             f"{t_fall:.9e} {hi}", f"{t_fall + tedge:.9e} {lo}"]
        k += 1
    text = INPUT_LINES.sub("", deck_text)
    lines = []
    for side in ("p", "n"):
        pts = points[side]
        rows = [" ".join(pts[i:i + 8]) for i in range(0, len(pts), 8)]
        lines.append(f"vck{side} ck{side}_s 0 pwl(" + "\n+ ".join(rows) + ")\n")
    at = text.index("rckp ")
    return text[:at] + "".join(lines) + text[at:]


def header_vdd(header):
    """The supply (V) that a corner's header sets (its `.param vdd=...` line)."""
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", pathlib.Path(header).read_text())
    if len(found) != 1:
        raise LoopError(f"{header}: {len(found)} '.param vdd=' lines, not one")
    return float(found[0])


def corner_tmax(corner):
    """The largest time step (s) of the run at `corner` (a name such as tt_0.70V_25C): TMAX_S by
    its process part. Raises LoopError for a corner it does not know."""
    key = str(corner).split("_")[0].lower()
    if key not in TMAX_S:
        raise LoopError(f"no largest time step for corner {corner!r} (known: {', '.join(TMAX_S)})")
    return TMAX_S[key]


def run_loop(header, netlist, folder, corner, band, vdd=None, duty=0.5, step_s=40e-12,
             times=None, standins=(), bias_wait=BIAS_WAIT_CYCLES, trim_start=None, measure_run=True):
    """Write, run and measure the closed loop at one corner; returns a LoopResult.

    header, netlist: the corner's header and the leaf blocks with their kit cells (the sign-off's
    $SIGNOFF_HEADER and $SIGNOFF_NETLIST); folder: the run folder (made); corner: its name (for
    the deck's title and the run's largest time step, corner_tmax); band, icp: the codes of the run
    (bench model's loop_band gives the band; icp is both pumps' code); vdd: the corner's supply (V;
    read from the header when None); duty: the input's duty; step_s: the input's phase step (s,
    later for > 0); times: a dict of the deck's time parameters to change (t_rel, t_step, t_stop,
    tmax, ...: s); standins: blocks to replace by their behavioural stand-ins (designing only).
    Raises LoopError when ngspice fails or a waveform cannot be measured.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if vdd is None:
        vdd = header_vdd(header)
    deck_text = DECK.read_text()
    values = {"duty": duty, "step": step_s, "tmax": corner_tmax(corner)}
    values.update(times or {})
    deck_text = input_pwl(set_params(deck_text, values))
    period = 1.0 / param(deck_text, "fin")
    t_clk, t_rst, t_step, t_stop = (param(deck_text, n) for n in ("t_clk", "t_rst", "t_step", "t_stop"))
    whole = (t_step - t_clk) / period
    if abs(whole - round(whole)) > 1e-6 or not t_rst < t_step:
        raise LoopError("t_step must be a rising edge of the input (t_clk plus whole periods) after t_rst")
    image, image_values = build_image(folder, band, bias_wait, trim_start)
    deck_text = with_logic(deck_text, image)
    parent = standin_parent(list(standins), folder) if standins else None
    run = folder / "loop_run.sp"
    run.write_text(f"* KNIQ closed loop at {corner}, band {band}, duty {duty:g}\n"
                   f".include {header}\n.include {netlist}\n{body(deck_text, parent)}\n")
    wave = folder / WAVE
    for old in (wave, folder / LOGIC_WAVE):
        if old.exists():
            old.unlink()
    # the solver may give up on a time step while the bias starts up (at ff with tmax = 4 ps, at
    # 1.55 ns): one time point's Newton iteration diverges at a tap stage of the line (the kit's
    # BSIM-CMG has no voltage limiting), runs on to an overflowed iterate (ngspice gives a transient
    # point at least 100 iterations), and every shorter retry starts from that iterate (an OSDI
    # device takes its voltages from the last iterate), so no step recovers. No option and no
    # local change of the taps kept the 4 ps run going (design note 'Bench loop: "time step too
    # small" at ff with the 4 ps largest step'): the run goes again at each shorter step of
    # TMAX_RETRY_S (ff passed at 3 ps and at 2 ps)
    ladder = [param(deck_text, "tmax")] + [x for x in TMAX_RETRY_S if x < param(deck_text, "tmax")]
    for attempt, tmax in enumerate(ladder):
        if attempt:
            print(f"loop bench: note: time step too small at tmax = {ladder[attempt - 1] * 1e12:g} ps; "
                  f"running again at {tmax * 1e12:g} ps", file=sys.stderr)
            deck_text = set_params(deck_text, {"tmax": tmax})
            run.write_text(f"* KNIQ closed loop at {corner}, band {band}, duty {duty:g}, "
                           f"tmax {tmax * 1e12:g} ps\n"
                           f".include {header}\n.include {netlist}\n{body(deck_text, parent)}\n")
        done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "loop_run.log").write_text(log)
        if "Timestep too small" not in log:
            break
        # the stopped attempt's log stays beside the run's, for where and why it stopped
        (folder / f"loop_run_tmax{tmax * 1e12:g}ps.log").write_text(log)
    if done.returncode != 0 or ERROR_LINE.search(log):
        first = ERROR_LINE.search(log)
        raise LoopError(f"ngspice failed (exit {done.returncode}): {first[0] if first else 'see log'}; "
                        f"log in {folder}/loop_run.log")
    if not measure_run:
        return None
    try:
        logic = measure_logic(folder / LOGIC_WAVE, vdd, t_rst, t_step, t_stop)
        # band and pump code are the logic's (its pump table at RATE 3): one pair for the whole run
        for name, want in (("band", band), ("icp", logic.start["icp"])):
            seen = {logic.start[name], logic.at_step[name], logic.end[name]}
            if seen != {want}:
                raise MeasureError(f"the logic's {name} was {sorted(seen)} over the run, not {want} throughout")
        result = measure(wave, corner, vdd, band, logic.start["icp"], duty, step_s, period, logic.t_release_s,
                         t_step, t_stop)
    except MeasureError as error:
        raise LoopError(str(error)) from None
    result.logic = logic
    result.image = dict(image_values)
    return result


def measure(wave, corner, vdd, band, icp, duty, step_s, period, t_rel, t_step, t_stop):
    """The figures of one run from its wrdata file (see LoopResult). Raises MeasureError."""
    t, columns = read_wrdata(wave, len(COLUMNS))
    v = dict(zip(COLUMNS, columns))
    if t[-1] < 0.999 * t_stop:
        raise MeasureError(f"the run stopped at {t[-1]:.4g} s, short of {t_stop:.4g} s")
    ref_rise = edges(t, v["ref"], vdd / 2, "rise", "REF")
    fb_rise = edges(t, v["fb"], vdd / 2, "rise", "FB")
    refn_rise = edges(t, v["ref_n"], vdd / 2, "rise", "REF_N")
    fbn_rise = edges(t, v["fb_n"], vdd / 2, "rise", "FB_N")
    # from the first REF edge after PRESET's release (the PFDs are cleared until then)
    # and up to a period before the end (the partners of a later edge, at FB and at the falling
    # PFD, may lie beyond it)
    ref_rise = ref_rise[(ref_rise > t_rel + 20e-12) & (ref_rise < t[-1] - period)]
    unpaired = first_paired(ref_rise, fb_rise, period)
    ref_rise = ref_rise[unpaired:]
    times, err = phase_errors(ref_rise, fb_rise, period)
    # the falling-edge PFD's error of the same cycle: its REF_N edge is the first after REF's
    pos = np.searchsorted(refn_rise, times)
    if pos[-1] >= refn_rise.size:
        times, err, pos = times[:-1], err[:-1], pos[:-1]
    _, err_n = phase_errors(refn_rise[pos], fbn_rise, period)
    # the step cycle: the first REF edge after t_step, which must come a step late
    k = int(np.searchsorted(times, t_step))
    if k < LOCK_WINDOW_CYCLES + 1 or k >= times.size - 2:
        raise MeasureError(f"the step cycle {k} leaves no lock window or no response")
    if abs(times[k] - times[k - 1] - period - step_s) > 0.25 * abs(step_s) + 2e-12:
        raise MeasureError(f"the REF period at the step is {(times[k] - times[k - 1]) * 1e12:.2f} ps, "
                           f"not the period plus the step")
    lock_error, wander, mean = window_stats(err[:k], LOCK_WINDOW_CYCLES)
    _, _, mean_n = window_stats(err_n[:k], LOCK_WINDOW_CYCLES)
    t_from = times[k - LOCK_WINDOW_CYCLES]
    t_to = times[k - 1] + period
    power = average_power(t, -v["i_vdd"], vdd, t_from, t_to)
    at = lambda when, name: np.interp(when, t, v[name])  # noqa: E731
    try:
        settled = settle_time(times[:k], err[:k] - mean, SETTLE_BAND_S) - t_rel
    except MeasureError:
        settled = None
    after = err[k + 1:] - mean
    try:
        step_settle = settle_time(times[k + 1:], after, SETTLE_BAND_S) - times[k]
    except MeasureError:
        step_settle = None
    repeated, _ = repeated_instants(wave)
    spacing, high = lock_spacings(t, [v[p] for p in PHASE_COLUMNS], vdd, t_from, period)
    return LoopResult(
        corner=corner, band=band, icp=icp, period_s=period, duty=duty, step_s=step_s,
        t_release_s=t_rel, t_step_s=t_step, cycle_times_s=times, errors_s=err,
        falling_errors_s=err_n, vctrl_v=at(times, "vctrl"), step_index=k,
        unpaired_start_cycles=unpaired, start_error_s=float(err[0]),
        vctrl_release_v=float(at(t_rel, "vctrl")), vmid_v=float(at(t_rel, "vmid")),
        settle_s=settled, lock_error_s=lock_error, lock_wander_s=wander, static_error_s=mean,
        falling_static_error_s=mean_n, line_delay_error_s=(mean + mean_n) / 2, power_w=power,
        step_cycle_error_s=float(err[k]), step_peak_s=float(np.max(np.abs(after))),
        step_settle_s=step_settle, vctrl_end_v=float(v["vctrl"][-1]), repeated_instants=repeated,
        spacing_errors_s=tuple(spacing), high_times_s=tuple(high))


LOGIC_WAVE = "loop_logic.txt"
# the vectors of the deck's second wrdata, in order: status bits (V) and codes (weighted sums, V)
LOGIC_COLUMNS = ("en", "preset", "lock", "lol", "cal_fail", "done", "sel", "band", "icp",
                 "du0", "du1", "du2", "du3", "sh0", "sh1", "sh2", "sh3")
CODE_COLUMNS = ("sel", "band", "icp", "du0", "du1", "du2", "du3", "sh0", "sh1", "sh2", "sh3")
STATUS_COLUMNS = ("en", "preset", "lock", "lol", "cal_fail", "done")
CODE_TOLERANCE = 0.05     # a code read off its bits' weighted sum lies this close to a whole number
SETTLED_AFTER_S = 100e-12  # codes are read this long after a CKL edge's changes (bridge and inverter)


@dataclasses.dataclass
class LogicState:
    """What the logic did in one run, read at the IP's inputs. Times in s; codes as integers."""
    t_en_s: float                  # EN's rise (the sequencer's)
    t_release_s: float             # PRESET's fall (the loop released)
    start: dict                    # codes just after the release (CODE_COLUMNS)
    at_step: dict                  # codes at the input's phase step
    end: dict                      # codes at the end of the run
    status_at_step: dict           # status bits (0 or 1) at the step
    status_end: dict               # status bits at the end
    code_changes: int              # changes of SEL, DU0..DU3, SH0..SH3 from the release to the end


CODE_LOOK_BACK = 5        # a code between levels at an instant is read up to this many SETTLED_AFTER_S earlier


def _code_at(t, v, name, when, vdd):
    """The code of `name` at `when`; where its bits are on their way (a CKL edge's change caught at
    that instant), the last whole reading up to CODE_LOOK_BACK x SETTLED_AFTER_S before it (the
    logic changes codes only on CKL edges, 2 ns or more apart). MeasureError when none is whole."""
    for back in range(CODE_LOOK_BACK + 1):
        x = float(np.interp(when - back * SETTLED_AFTER_S, t, v)) / vdd
        code = int(round(x))
        if abs(x - code) <= CODE_TOLERANCE and code >= 0:
            return code
    x = float(np.interp(when, t, v)) / vdd
    raise MeasureError(f"{name} at {when * 1e9:.3f} ns reads {x:.3f}, between codes: a bit between levels "
                       f"(and over the {CODE_LOOK_BACK * SETTLED_AFTER_S * 1e12:.0f} ps before it)")


def _bit_at(t, v, name, when, vdd):
    x = float(np.interp(when, t, v)) / vdd
    if 0.1 < x < 0.9:
        raise MeasureError(f"{name} at {when * 1e9:.3f} ns is {x * vdd:.3f} V, between levels")
    return int(x >= 0.5)


def measure_logic(path, vdd, t_rst, t_step, t_stop):
    """The logic's state (LogicState) from the deck's second wrdata file. Raises MeasureError when
    EN never rises, falls after rising, or PRESET never falls after the reset's release with EN
    high (the logic did not act: an image not loaded runs the deck without it), a code lies
    between levels, or the file is short."""
    t, columns = read_wrdata(path, len(LOGIC_COLUMNS))
    v = dict(zip(LOGIC_COLUMNS, columns))
    if t[-1] < 0.999 * t_stop:
        raise MeasureError(f"{path}: the logic's record stops at {t[-1]:.4g} s, short of {t_stop:.4g} s")
    # EN is high from reset (kniq_seq holds it high in every state): it rises with the
    # supplies, before or after the reset's release, and never falls after that
    en_up = edges(t, v["en"], vdd / 2, "rise", "EN")
    if en_up.size == 0:
        raise MeasureError("EN never rose: the logic did not act")
    en_down = edges(t, v["en"], vdd / 2, "fall", "EN")
    en_down = en_down[en_down > en_up[0]]
    if en_down.size:
        raise MeasureError(f"EN fell at {en_down[0] * 1e9:.3f} ns after rising: the IP was powered down")
    pre_down = edges(t, v["preset"], vdd / 2, "fall", "PRESET")
    pre_down = pre_down[pre_down > max(en_up[0], t_rst)]
    if pre_down.size == 0:
        raise MeasureError("PRESET never fell after the reset's release with EN high: the loop was never released")
    t_rel = float(pre_down[0])
    if not t_rel + SETTLED_AFTER_S < t_step:
        raise MeasureError(f"PRESET fell at {t_rel * 1e9:.3f} ns, not before the step at {t_step * 1e9:.3f} ns")
    t_end = float(t[-1])

    def codes(when):
        return {c: _code_at(t, v[c], c, when, vdd) for c in CODE_COLUMNS}

    def status(when):
        return {c: _bit_at(t, v[c], c, when, vdd) for c in STATUS_COLUMNS}
    # the trim codes sampled every SETTLED_AFTER_S from the release: a change is a new tuple
    grid = np.arange(t_rel + SETTLED_AFTER_S, t_end, SETTLED_AFTER_S)
    trim = [c for c in CODE_COLUMNS if c not in ("band", "icp")]
    x = np.array([np.interp(grid, t, v[c]) / vdd for c in trim])
    whole = np.all(np.abs(x - np.rint(x)) <= CODE_TOLERANCE, axis=0)   # samples off an edge
    sums = np.rint(x[:, whole]).T
    # runs of equal codes; a run of one sample is an edge caught on its way (bits change one by
    # one, and a weighted sum can pass a whole number between them): left out
    runs = []
    for row in map(tuple, sums):
        if runs and runs[-1][0] == row:
            runs[-1][1] += 1
        else:
            runs.append([row, 1])
    held = [r[0] for r in runs if r[1] > 1]
    changes = sum(1 for a, b in zip(held, held[1:]) if a != b)
    return LogicState(t_en_s=float(en_up[0]), t_release_s=t_rel, start=codes(t_rel + SETTLED_AFTER_S),
                      at_step=codes(t_step), end=codes(t_end), status_at_step=status(t_step),
                      status_end=status(t_end), code_changes=changes)


def print_logic(state):
    """The logic's figures of a run (LogicState)."""
    print(f"t_en_ns = {state.t_en_s * 1e9:.4f}")
    print(f"t_release_ns = {state.t_release_s * 1e9:.4f}")
    for when, codes in (("start", state.start), ("end", state.end)):
        for name in CODE_COLUMNS:
            print(f"{name}_{when} = {codes[name]}")
    for name in STATUS_COLUMNS:
        print(f"{name}_at_step = {state.status_at_step[name]}")
    for name in STATUS_COLUMNS:
        print(f"{name}_end = {state.status_end[name]}")
    moved = int(any(state.start[c] != state.end[c] for c in CODE_COLUMNS if c not in ("band", "icp")))
    print(f"trim_moved = {int(moved or state.code_changes > 0)}")
    print(f"trim_code_changes = {state.code_changes}")


def worst_spacing(errors):
    """The largest |spacing error| (s) of the four phases; raises MeasureError unless four finite
    values are given."""
    e = np.asarray(errors, dtype=float)
    if e.shape != (4,) or not np.all(np.isfinite(e)):
        raise MeasureError(f"four finite spacing errors are needed, got {errors!r}")
    return float(np.max(np.abs(e)))


def lock_spacings(t, phases, vdd, t_from, period):
    """(rising, high): the four rising-edge spacing errors (s; PH0 -> PH90, ..., PH270 -> PH0) and
    the four mean high times (s; PH0 .. PH270) at the buffers' outputs over LOCK_WINDOW_CYCLES - 1
    cycles from t_from (the lock window's first REF edge), so that the last gap (PH270 to PH0's
    next edge) ends before the step reaches PH0. Raises MeasureError when a phase has too few edges
    or a gap is missing."""
    rising, _, high = phase_edges(t, phases, vdd, t_from, period, LOCK_WINDOW_CYCLES - 1)
    return rising, high


def write_trace(result, path):
    """The per-cycle record of a run: time, both PFDs' errors, VCTRL (the lock-transient plot's data)."""
    with open(path, "w") as trace:
        trace.write(f"# written by benches/loop.py: {result.corner}, band {result.band}, icp {result.icp}; "
                    f"one line a REF rising edge from PRESET's release; the step cycle is line {result.step_index + 1}\n")
        trace.write("# t_s phase_error_s falling_error_s vctrl_v\n")
        for row in zip(result.cycle_times_s, result.errors_s, result.falling_errors_s, result.vctrl_v):
            trace.write("{:.6e} {:.6e} {:.6e} {:.6f}\n".format(*row))


def print_figures(r):
    ps = 1e12
    print(f"band = {r.band}")
    print(f"icp = {r.icp}")
    print(f"cycles = {r.errors_s.size}")
    print(f"unpaired_start_cycles = {r.unpaired_start_cycles}")
    print(f"vctrl_release_v = {r.vctrl_release_v:.5f}")
    print(f"vmid_v = {r.vmid_v:.5f}")
    print(f"start_error_ps = {r.start_error_s * ps:.4f}")
    if r.settle_s is not None:
        print(f"settle_ns = {r.settle_s * 1e9:.4f}")
    print(f"lock_error_ps = {r.lock_error_s * ps:.4f}")
    print(f"lock_wander_ps = {r.lock_wander_s * ps:.4f}")
    print(f"static_phase_error_ps = {r.static_error_s * ps:.4f}")
    print(f"falling_error_ps = {r.falling_static_error_s * ps:.4f}")
    print(f"line_delay_error_ps = {r.line_delay_error_s * ps:.4f}")
    print(f"power_mw = {r.power_w * 1e3:.5f}")
    print(f"step_cycle_error_ps = {r.step_cycle_error_s * ps:.4f}")
    print(f"step_peak_ps = {r.step_peak_s * ps:.4f}")
    if r.step_settle_s is not None:
        print(f"step_settle_ns = {r.step_settle_s * 1e9:.4f}")
    print(f"cycles_after_step = {r.cycles_after_step}")
    end, end_wander = r.rest_after_step()
    print(f"end_error_ps = {end * ps:.4f}")
    print(f"end_wander_ps = {end_wander * ps:.4f}")
    print(f"rest_shift_ps = {(end - r.static_error_s) * ps:.4f}")
    print(f"vctrl_end_v = {r.vctrl_end_v:.5f}")
    print(f"repeated_instants = {r.repeated_instants}")
    if r.logic is not None:
        print("logic_wrapper_per_phase = 1")     # the one wrapper the deck knows (check_wrapper)
        print(f"bias_wait_cycles = {r.image.get('BiasWaitCycles')}")
        print_logic(r.logic)
    for name, e in zip(PHASE_COLUMNS, r.spacing_errors_s):
        print(f"spacing_{name}_ps = {e * ps:.4f}")
    print(f"spacing_worst_ps = {worst_spacing(r.spacing_errors_s) * ps:.4f}")
    print(f"tap_skew_ps = {worst_spacing(r.spacing_errors_s) * ps:.4f}")
    for name, h in zip(PHASE_COLUMNS, r.high_times_s):
        print(f"duty_{name}_pct = {h / r.period_s * 100:.3f}")


def fail(message):
    print(f"loop bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff or make sim")
    return value


def main(argv):
    """benches/loop.py --band B [--standins pfd,cp,lcap] [--duty D]"""
    standins, duty, band = [], 0.5, None
    args = list(argv)
    while args:
        flag = args.pop(0)
        if flag in ("--standins", "--duty", "--band") and args:
            value = args.pop(0)
            if flag == "--standins":
                standins = value.split(",")
                if not set(standins) <= set(STANDIN_BLOCKS):
                    fail(f"stand-ins exist for {', '.join(STANDIN_BLOCKS)} only")
            elif flag == "--duty":
                duty = float(value)
            else:
                band = int(value)
        else:
            fail(main.__doc__)
    if band is None:
        fail("--band is needed: the run's band is bench model's (benches/model.py --loop) " + main.__doc__)
    corner = environment("SIGNOFF_CORNER")
    try:
        result = run_loop(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                          environment("SIGNOFF_DIR"), corner,
                          band, vdd=float(environment("SIGNOFF_VDD")),
                          duty=duty, standins=standins, trim_start=nominal_trim_start(corner))
    except LoopError as error:
        fail(str(error))
    write_trace(result, pathlib.Path(environment("SIGNOFF_DIR")) / "loop_trace.txt")
    if result.settle_s is None or result.t_release_s + result.settle_s > result.cycle_times_s[result.step_index - LOCK_WINDOW_CYCLES]:
        print(f"loop bench: note: the phase error had not stayed within {SETTLE_BAND_S * 1e12:g} ps of its mean "
              f"before the lock window", file=sys.stderr)
    print_figures(result)


if __name__ == "__main__":
    main(sys.argv[1:])
