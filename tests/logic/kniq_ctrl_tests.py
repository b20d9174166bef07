"""cocotb tests of kniq_ctrl (Icarus Verilog), closed around the model's plant a phase.

Run by benches/logic.py (bench `logic`), which builds the RTL and reads the results this module
writes to $KNIQ_LOGIC_RESULTS (a JSON list, one entry per check). Every cycle of every case also
runs the cycle-accurate Python mirror (model/kniq/logic.py, KniqCtrl with the per-phase trim
TrimPP) on the same inputs and compares every port (du_o and sh_o as words), the registered read
data, and the trim's registers (kniq_trim's, by the name map of TRIM_STATE) with the mirror's.

Timing of a cycle: the RTL's outputs are read at the falling edge of clk_i; the plant
(kniq.phaseplant.PhasePlant with the corner's tests/cases/params_<corner>.json, or the factory in
$KNIQ_LOGIC_PLANT for the bench's own tests) advances one logic cycle with them and gives early,
early_n, fbact (FBACT, the line's activity) and DET[3:0], which are driven with any register
write before the next rising edge, the edge at which the mirror steps too.

Cases: reset (every output known, asynchronous assertion); cold start at 2, 3 and 4 GHz at each
corner; cold start at a 40, 45, 50, 55 and 60 % input at 2 and 4 GHz at each corner; a duty and a
skew that saturate a loop (cal_fail after one retry, then park at the middle codes); a rate where
no band can lock (cal_fail, parked); loss of lock by input frequency steps both ways and the
relock; hold during the trim, hold and a restart in the band search's second pass; bypass and hold
over every code (DU 0..511, SH 0..127, through the registers); refused and accepted writes; DET
bits that flip at random (fixed seeds); the band search at 4 GHz with a 40 and a 60 % input at
each corner, whose plant passes no clock in its slower bands at VMID (the search's band against
the band nearest half a period, the lock, and the same search blind to the still line run on the
mirror); a line that passes no clock in any band (FBACT still: the search's edge flag, then
cal_fail).

Listed misses: a case whose outcome is a known shortfall of the design is named in KNOWN_MISSES
with the outcome it gives and why; its check verifies that outcome (so a listed case that starts to
pass fails its check, as a strict expected failure), and it writes a line to "misses", which bench
logic prints as a listed miss.
"""

from __future__ import annotations

import importlib
import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import Logic, LogicArray

from kniq.logic import (SEQ_BIAS, SEQ_CORR, SEQ_DONE, SEQ_IDLE, SEQ_LOCK, SEQ_NAMES, SEQ_PARK,
                        SEQ_SEARCH, KniqCtrl, pack, unpack)
from kniq.rtlparams import load
from standins import LiveFbact, NoisyBits

ROOT = Path(__file__).resolve().parents[2]
P = load()
DB, SB = P.TrimDutyBits, P.TrimShiftBits
DU_MID, SH_MID = 1 << (DB - 1), 1 << (SB - 1)
CORNERS = ("tt_0.70V_25C", "ss_0.665V_100C", "ff_0.735V_0C")
RATE_OF = {1.8e9: 0, 2.0e9: 0, 2.5e9: 1, 3.0e9: 2, 4.0e9: 3}  # nearest rate field
COLD_START_LIMIT_S = 3e-6     # the specification's cold-start limit (model), used as a time-out
OUTPUTS = ("band_o", "icp_o", "preset_o", "en_o", "sel_o", "du_o", "sh_o", "lock_o", "lol_o",
           "cal_fail_o", "done_o", "reg_rdata_o")
MIRROR_NAMES = dict(band_o="band", icp_o="icp", preset_o="preset", en_o="en", sel_o="sel",
                    du_o="du", sh_o="sh", lock_o="lock", lol_o="lol", cal_fail_o="cal_fail",
                    done_o="done")
CODE_OUTPUTS = ("band_o", "icp_o", "preset_o", "en_o", "sel_o", "du_o", "sh_o")

# The trim's registers in the RTL (kniq_ctrl's instance u_trim of kniq_trim) against the mirror's
# (TrimPP._registers()), by the name map in kniq_trim.sv's header: mirror register NAME is RTL
# register NAME_q; a tuple of four (or two) is a packed array, element k in bits k W .. k W + W - 1;
# a tuple of searches (Loop) is one packed array a field, NAME_FIELD_q. Values compare modulo
# 2^W (a signed value in two's complement).
TRIM_INSTANCE = "u_trim"
TRIM_STATE = True
# where the header's map names a register otherwise (mirror name: RTL name less _q)
TRIM_ALIASES = {"mclamped": "means_clamped"}

# Cases whose outcome is a known shortfall: case name -> (the outcome it gives, why).
_DUTY_2GHZ = ("at 2 GHz a {d} % input leaves {ph} about 50 ps of high time too long and {other} "
              "as much too short, against kniq_ddac's reach of +42.50 / -40.04 ps (tt), +57.94 / "
              "-50.62 ps (ss), +35.71 / -50.30 ps (ff) (bench act at 4 GHz); the trim saturates, "
              "retries once, saturates again and parks (pending startup-duty-range)")
# On the DAC tables of the present phase path (bench act, commit 97d63b6) the trim settles at ss
# at 4 GHz and at ff, but some loops rest a little beyond 1.5 of their codes' step: the shift
# DAC's step is smaller there (0.267 ps at ff against 0.341 before) while the count still reads a
# slice settling from the slot before (pending trim-count-settling)
_BEYOND = ("{loop} settles {by} from its trip, beyond 1.5 of its codes' step: a slot's count reads "
           "a slice still settling, against the shift DAC's smaller step of the present phase path "
           "(pending trim-count-settling)")
_SS4, _FF = "ss_0.665V_100C 4 GHz", "ff_0.735V_0C"
_BEYOND_CASES = (   # (case, the loop, how far from its trip)
    (f"cold_start {_SS4}", "spacing loop 3", "about 1.0 ps"),
    (f"duty_cold_start {_SS4} 50 % input", "spacing loop 3", "about 1.0 ps"),
    (f"duty_cold_start {_SS4} 40 % input", "spacing loop 3", "about 1.3 ps"),
    (f"duty_cold_start {_SS4} 45 % input", "PH90's duty loop", "about 0.5 ps (two codes)"),
    (f"duty_cold_start {_SS4} 55 % input", "PH90's duty loop", "about 0.35 ps (two codes)"),
    (f"duty_cold_start {_FF} 2 GHz 55 % input", "spacing loop 0", "about 0.9 ps"),
    (f"duty_cold_start {_FF} 4 GHz 40 % input", "spacing loop 2", "about 1.0 ps"),
    (f"duty_cold_start {_FF} 4 GHz 60 % input", "spacing loop 0", "about 0.7 ps"),
)
KNOWN_MISSES: dict[str, tuple[str, str]] = {
    **{f"duty_cold_start {c} 2 GHz 40 % input":
       ("cal_fail", _DUTY_2GHZ.format(d=40, ph="PH180 and PH270", other="PH0 and PH90")) for c in CORNERS},
    **{f"duty_cold_start {c} 2 GHz 60 % input":
       ("cal_fail", _DUTY_2GHZ.format(d=60, ph="PH0 and PH90", other="PH180 and PH270")) for c in CORNERS},
    **{case: ("done, not trimmed", _BEYOND.format(loop=loop, by=by)) for case, loop, by in _BEYOND_CASES},
    "duty_cold_start tt_0.70V_25C 2 GHz 55 % input": (
        "not done", "the trim neither settles nor saturates within 3 us (it dithers in Corr to the bench's "
        "limit): the shift table's bend couples the running sums' loops (pending trim-table-settling)"),
    **{f"duty_cold_start ss_0.665V_100C 4 GHz {d} % input": (
        "done, not trimmed", "PH90's duty loop settles about 0.5 ps (two codes) from its "
        "slices' chopped trip: a slot's count reads a slice still settling from the slot before "
        "(design note \"Logic bench on the plant a phase: a slot's count reads a slice still "
        "settling\")") for d in (60,)},
    "duty_cold_start ff_0.735V_0C 2 GHz 45 % input": (
        "done, not trimmed", "spacing loops 0 and 2 settle about 1.1 ps from their trips less the "
        "ring's share, beyond 1.5 of their codes' step; the cause not isolated (at ff the slices "
        "settle well within the wait)"),
    **{f"noisy_cold_start tt {g} GHz (5 % flips, seed {seed})": (
        "not done", "with 5 % of EARLY, EARLY_N and each DET bit flipped the trim does not settle "
        "within 3 us (its count window of 2 cycles: one flip decides or calms a search); the cause "
        "not isolated further") for g, seed in ((2, 1), (4, 2))},
    "loss_of_lock ff 4 -> 1.8 GHz": (
        "no loss of lock seen", "the line about 30 ps too fast leaves EARLY steady and the lock "
        "detector quiet; the per-phase trim rests at its frozen codes and judges no drift (design "
        "note \"Logic: a loss of lock that leaves EARLY steady is no longer seen once the trim has "
        "settled\")"),
}

RESULTS: list[dict] = []
FIGURES: dict[str, float] = {}
MISSES: list[dict] = []


def _save():
    path = os.environ.get("KNIQ_LOGIC_RESULTS")
    if path:
        Path(path).write_text(json.dumps({"checks": RESULTS, "figures": FIGURES,
                                          "misses": MISSES}, indent=1))


def check(case: str, what: str, ok: bool, detail: str = ""):
    RESULTS.append(dict(case=case, check=what, ok=bool(ok), detail=str(detail)))
    _save()


def listed_miss(case: str, what: str, detail: str):
    """A known shortfall of the design that the case shows (its checks verify the outcome)."""
    MISSES.append(dict(case=case, miss=what, detail=str(detail)))
    _save()


# ---- the plant ----------------------------------------------------------------------------------

def params_of(corner: str):
    """(BlockParams, PhaseParams) of the corner's committed parameter file."""
    from kniq.phaseplant import load_corner
    return load_corner(ROOT / "tests" / "cases" / f"params_{corner}.json")


def make_plant(figures, f_hz: float, duty_in: float = 0.5, spread=None, pass_ratio=None):
    """The model's plant a phase at an input of duty duty_in, or the factory named by
    $KNIQ_LOGIC_PLANT (module:function, called with the figures, f_hz and duty_in, and pass_ratio
    where one is given). The plant's pump cannot drive VCTRL out of its window
    (pump_window_bound): the line is tuned over what the transistors can be, not over the
    parameter table's straight extrapolation. pass_ratio: the line passes the input while its
    delay is at most this times the narrower half-cycle (None: the corner's, kniq.plant's
    PASS_RATIO)."""
    spec = os.environ.get("KNIQ_LOGIC_PLANT")
    if spec:
        mod, fn = spec.split(":")
        extra = {} if pass_ratio is None else dict(pass_ratio=pass_ratio)
        return getattr(importlib.import_module(mod), fn)(figures, f_hz, duty_in=duty_in, **extra)
    import copy
    from kniq.phaseplant import PhasePlant
    params, phase = figures
    return PhasePlant(copy.deepcopy(params), phase, f_hz, duty_in=duty_in, pump_window_bound=True,
                      spread=spread, pass_ratio=pass_ratio)


def inner_plant(plant):
    """The plant under the bench's wrappers."""
    while isinstance(plant, (NoisyBits, LiveFbact)):
        plant = plant.plant
    return plant


# ---- the bench ----------------------------------------------------------------------------------

def _value(handle):
    """Integer value of a port, or None when any bit is x or z."""
    s = str(handle.value).strip().lower()
    if not s or any(ch not in "01" for ch in s):
        return None
    return int(s, 2)


def det_word(det) -> int:
    """DET[3:0] as det_i's value (DET0 in bit 0)."""
    return sum(int(b) << k for k, b in enumerate(det))


def _packed(handle, elems, label):
    """Differences between a packed array's elements and the mirror's values (modulo 2^W)."""
    v = _value(handle)
    total = len(handle)
    if total % len(elems):
        return [f"{label}: {total} bits for {len(elems)} elements"]
    w = total // len(elems)
    if v is None:
        return [f"{label}: x or z"]
    out = []
    for k, m in enumerate(elems):
        r = (v >> (k * w)) & ((1 << w) - 1)
        if r != int(m) % (1 << w):
            out.append(f"{label}[{k}] rtl={r} mirror={int(m)}")
    return out


def trim_differences(u, regs) -> list[str]:
    """The trim's registers in the RTL instance u that differ from the mirror's regs (TrimPP's
    _registers()), by TRIM_STATE's name rule; a register the RTL lacks is a difference."""
    import dataclasses
    out = []
    for mname, v in regs.items():
        name = TRIM_ALIASES.get(mname, mname)
        try:
            if isinstance(v, tuple) and v and dataclasses.is_dataclass(v[0]):
                for fld in dataclasses.fields(v[0]):
                    out += _packed(getattr(u, f"{name}_{fld.name}_q"),
                                   [getattr(l, fld.name) for l in v], f"{name}_{fld.name}_q")
            elif isinstance(v, tuple):
                out += _packed(getattr(u, f"{name}_q"), list(v), f"{name}_q")
            else:
                out += _packed(getattr(u, f"{name}_q"), [int(v)], f"{name}_q")
        except AttributeError:
            out.append(f"{name}: no RTL register {name}_q")
    return out


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.mirror = KniqCtrl(P)
        self.addr = P.AddrStatus     # the address on the port while no write is made
        self.cycle = 0
        self.mismatches = 0
        self.first_mismatch = ""
        self.trim_mismatches = 0
        self.first_trim_mismatch = ""
        self.trim_compared = 0
        self.unknown = 0
        self.last_det = (0, 0, 0, 0)
        self.last_fbact = 0

    def outputs(self) -> dict:
        return {name: _value(getattr(self.dut, name)) for name in OUTPUTS}

    def expected(self) -> dict:
        o = self.mirror.outputs().as_dict()
        exp = {rtl: o[m] for rtl, m in MIRROR_NAMES.items()}
        exp["reg_rdata_o"] = self.mirror.rdata
        return exp

    def compare(self, got: dict):
        exp = self.expected()
        bad = [f"{k} rtl={got[k]} mirror={exp[k]}" for k in OUTPUTS if got[k] != exp[k]]
        if bad:
            self.mismatches += 1
            if not self.first_mismatch:
                self.first_mismatch = (f"cycle {self.cycle} state "
                                       f"{SEQ_NAMES[self.mirror.state]}: " + ", ".join(bad))
        if any(v is None for v in got.values()):
            self.unknown += 1
        if TRIM_STATE:
            bad = trim_differences(getattr(self.dut, TRIM_INSTANCE), self.mirror.trim._registers())
            self.trim_compared = len(self.mirror.trim._registers())
            if bad:
                self.trim_mismatches += 1
                if not self.first_trim_mismatch:
                    self.first_trim_mismatch = f"cycle {self.cycle}: " + ", ".join(bad[:6])

    async def start(self):
        self.dut.early_i.value = 0
        self.dut.early_n_i.value = 0
        self.dut.fbact_i.value = 0
        self.dut.det_i.value = 0
        self.dut.reg_we_i.value = 0
        self.dut.reg_addr_i.value = self.addr
        self.dut.reg_wdata_i.value = 0
        self.dut.rst_ni.value = 0
        self.clock = Clock(self.dut.clk_i, 4, unit="ns")
        self.clock.start()
        await Timer(1, unit="ns")

    async def reset(self, cycles: int = 3):
        """rst_ni low for some cycles, released after a falling edge (synchronous release)."""
        self.dut.rst_ni.value = 0
        self.dut.reg_we_i.value = 0
        self.addr = P.AddrStatus
        self.dut.reg_addr_i.value = self.addr
        for _ in range(cycles):
            await FallingEdge(self.dut.clk_i)
        self.dut.rst_ni.value = 1
        self.mirror.reset()
        self.cycle = 0
        self.mismatches = 0
        self.first_mismatch = ""
        self.trim_mismatches = 0
        self.first_trim_mismatch = ""
        self.unknown = 0

    def codes(self, got: dict) -> dict:
        """The port values the plant takes (the mirror's where the RTL's are unknown)."""
        use = {}
        exp = None
        for name in CODE_OUTPUTS:
            if got[name] is None:
                exp = exp or self.expected()
                use[name] = exp[name]
            else:
                use[name] = got[name]
        return use

    async def cycle_once(self, plant, write=None):
        """One logic cycle: read and compare at the falling edge, plant, drive, rising edge."""
        got = self.outputs()
        self.compare(got)
        use = self.codes(got)
        early, det = plant.ckl_cycle(use["band_o"], use["icp_o"], use["preset_o"], use["en_o"],
                                     use["sel_o"], unpack(use["du_o"], DB), unpack(use["sh_o"], SB))
        det = tuple(det)
        self.last_det = det
        early_n, fbact = plant.early_n, plant.fbact
        self.last_fbact = int(fbact)
        self.dut.early_i.value = int(early)
        self.dut.early_n_i.value = int(early_n)
        self.dut.fbact_i.value = int(fbact)
        self.dut.det_i.value = det_word(det)
        if write is not None:
            addr, data = write
            self.dut.reg_we_i.value = 1
            self.dut.reg_addr_i.value = addr
            self.dut.reg_wdata_i.value = data & 0xFF
        else:
            self.dut.reg_we_i.value = 0
            self.dut.reg_addr_i.value = self.addr
        self.mirror.step(early, det, write, early_n=early_n, addr=self.addr, fbact=fbact)
        await RisingEdge(self.dut.clk_i)
        await FallingEdge(self.dut.clk_i)
        if write is not None:
            self.dut.reg_we_i.value = 0
            self.dut.reg_addr_i.value = self.addr
            await Timer(1, unit="ps")
        self.cycle += 1
        return got

    async def run(self, plant, cycles: int, until=None, write_at: dict | None = None):
        """Up to `cycles` cycles; stops when until(outputs) is true. Returns (cycles run, last)."""
        last = None
        for n in range(cycles):
            last = self.outputs()
            if until is not None and until(last):
                return n, last
            w = write_at.get(n) if write_at else None
            await self.cycle_once(plant, w)
        return cycles, self.outputs()

    async def write(self, plant, addr: int, data: int):
        await self.cycle_once(plant, (addr, data))

    async def read(self, plant, addr: int) -> int | None:
        """The register at addr: the address on the port for one cycle (kniq_regs registers its
        read data), the value then compared with the mirror's as every cycle."""
        self.addr = addr
        self.dut.reg_addr_i.value = addr
        await Timer(1, unit="ps")
        await self.cycle_once(plant)
        value = self.outputs()["reg_rdata_o"]
        self.addr = P.AddrStatus
        self.dut.reg_addr_i.value = self.addr
        await Timer(1, unit="ps")
        return value

    async def write_du(self, plant, k: int, code: int):
        """Bypass duty code k: its low byte, then its bit 8 (which commits it)."""
        await self.write(plant, P.AddrBypDu + 2 * k, code & 0xFF)
        await self.write(plant, P.AddrBypDu + 2 * k + 1, code >> 8)

    def mirror_check(self, case: str):
        check(case, "RTL agrees with the Python mirror every cycle (ports and read data)",
              self.mismatches == 0,
              f"{self.mismatches} cycles differ; first: {self.first_mismatch}"
              if self.mismatches else f"{self.cycle} cycles")
        if TRIM_STATE:
            check(case, "the trim's registers agree with the mirror's every cycle",
                  self.trim_mismatches == 0,
                  f"{self.trim_mismatches} cycles differ; first: {self.first_trim_mismatch}"
                  if self.trim_mismatches else f"{self.trim_compared} registers, {self.cycle} cycles")
        check(case, "no output unknown after reset", self.unknown == 0,
              f"{self.unknown} cycles with an x or z output")


def lockable(params, band: int, f_hz: float) -> bool:
    """The band reaches half the input's period inside the pump's window (the model)."""
    return params.lock_vctrl_v(band, f_hz) is not None


def reachable(params, band: int, f_hz: float, vrange=None) -> bool:
    """The band reaches half the input's period anywhere in VCTRL's range vrange (V, default 0
    to VDD, wider than the plant's: whatever fails to reach there cannot reach in the plant)."""
    half = 0.5 / f_hz
    lo, hi = (0.0, params.vdd_v) if vrange is None else vrange
    n = 141
    d = [params.delay_s(band, lo + (hi - lo) * k / (n - 1)) for k in range(n)]
    return min(d) <= half <= max(d)


def out_of_range_rate(params, side: str) -> float:
    """An input frequency 25 % beyond the plant's reach: below the slowest line (side "slow") or
    above the fastest (side "fast"), over every band and VCTRL from 0 to VDD."""
    n = 141
    d = [params.delay_s(b, params.vdd_v * k / (n - 1)) for b in range(16) for k in range(n)]
    if side == "slow":
        return 0.5 / (1.25 * max(d))
    return 0.5 / (0.8 * min(d))


def _clamp(c, bits):
    return min(max(c, 0), (1 << bits) - 1)


def trimmed(plant, duty, shift) -> tuple[bool, str]:
    """Each loop where the trim aims it, within 1.5 of its own codes' local step: duty loop k
    (slice k's SEL 0 quantity, PHk's high time less T/2) at the mean of its SEL 0 and SEL 1 trips,
    within 1.5 times the largest one-code move of that high time about its duty code; the four
    spacing loops (slice k's SEL 2 quantity, the XOR's reading of PHk -> PHk+1) each at the mean
    of its SEL 2 and SEL 3 trips less a quarter of the ring's closure error (the four readings sum
    to zero whatever the codes, so the trim spreads the trips' sum over the four: each reading's
    distance from its trip less the four distances' mean), within 1.5 times the largest one-code
    move of that reading by PHk+1's shift code plus half the two phases' duty steps (the XOR reads
    half their high times' difference)."""
    pl = inner_plant(plant)
    duty, shift = tuple(duty), tuple(shift)
    ok, out = True, []
    xd = pl.slice_inputs_s(0, duty, shift)
    lsb_d = []
    for k in range(4):
        m = (pl.trips_s[k][0] + pl.trips_s[k][1]) / 2
        steps = []
        for d in (-1, 1):
            c = _clamp(duty[k] + d, DB)
            dd = duty[:k] + (c,) + duty[k + 1:]
            steps.append(abs(pl.slice_inputs_s(0, dd, shift)[k] - xd[k]))
        lsb_d.append(max(steps))
        e = xd[k] - m
        ok &= abs(e) <= 1.5 * lsb_d[k] + 1e-16
        out.append(f"duty{k} {e * 1e12:+.3f} ps (step {lsb_d[k] * 1e12:.3f})")
    xs = pl.slice_inputs_s(2, duty, shift)
    dist = [xs[k] - (pl.trips_s[k][2] + pl.trips_s[k][3]) / 2 for k in range(4)]
    ring = sum(dist) / 4
    for k in range(4):
        j = (k + 1) % 4
        steps = []
        for d in (-1, 1):
            c = _clamp(shift[j] + d, SB)
            ss = shift[:j] + (c,) + shift[j + 1:]
            steps.append(abs(pl.slice_inputs_s(2, duty, ss)[k] - xs[k]))
        tol = 1.5 * max(steps) + 0.5 * (lsb_d[k] + lsb_d[j])
        e = dist[k] - ring
        ok &= abs(e) <= tol + 1e-16
        out.append(f"spacing{k} {e * 1e12:+.3f} ps (allowed {tol * 1e12:.3f})")
    out.append(f"ring's closure a spacing {ring * 1e12:+.3f} ps")
    return ok, ", ".join(out)


def report(plant, duty, shift) -> str:
    pl = inner_plant(plant)
    err = [round(e * 1e12, 2) for e in pl.spacing_errors_s(duty, shift)]
    dut = [round(100 * d, 2) for d in pl.duties(duty, shift)]
    return f"spacing errors {err} ps, duties {dut} %, codes DU {tuple(duty)} SH {tuple(shift)}"


def known(case: str):
    """(outcome, why) of a listed case, or None."""
    return KNOWN_MISSES.get(case)


def outcome_of(last: dict) -> str:
    if last["done_o"] == 1:
        return "done"
    if last["cal_fail_o"] == 1:
        return "cal_fail"
    return "not done"


async def cold_start(bench: Bench, figures, f_hz: float, rate: int | None, plant=None,
                     duty_in: float = 0.5, limit_s: float = COLD_START_LIMIT_S, watch=None):
    """From reset release to done or cal_fail, at most limit_s of model time; returns (plant,
    cycles to the end or None, last outputs)."""
    plant = make_plant(figures, f_hz, duty_in) if plant is None else plant
    limit = int(limit_s * f_hz / 8) + 1
    write = {0: (P.AddrRate, rate)} if rate is not None else None

    def until(o):
        if watch is not None:
            watch(o)
        return o["done_o"] == 1 or o["cal_fail_o"] == 1
    n, last = await bench.run(plant, limit, until=until, write_at=write)
    return plant, n, last


async def judge_start(bench, case, figures, f, plant, n, last, tag_key):
    """The checks of a cold start that reached its end: done within 3 us and trimmed, or the
    listed outcome ("cal_fail", "not done", or "done, not trimmed": done, a loop beyond its
    step)."""
    params = figures[0]
    t_us = n * 8 / f * 1e6
    out = outcome_of(last)
    trim = bench.mirror.trim
    duty, shift = unpack(last["du_o"], DB), unpack(last["sh_o"], SB)
    detail = (f"{t_us:.3f} us ({n} cycles), {out}, state {SEQ_NAMES[bench.mirror.state]}, band "
              f"{last['band_o']}, codes DU {duty} SH {shift}, "
              f"trim sat {trim.sat} rule {getattr(trim, 'sat_rule', '-')}")
    ok_trim, trim_detail = trimmed(plant, duty, shift) if out == "done" else (False, "")
    if out == "done" and not ok_trim:
        out = "done, not trimmed"
    FIGURES[tag_key] = t_us if out.startswith("done") else -1
    listed = known(case)
    if listed is not None:
        check(case, f"listed miss: the design's outcome is {listed[0]}", out == listed[0],
              f"{detail}; {trim_detail}" if trim_detail else detail)
        listed_miss(case, f"{listed[0]}: {listed[1]}", f"{detail}; {trim_detail}" if trim_detail else detail)
        return False
    check(case, "done within the specification's 3 us (model time)",
          out.startswith("done") and n * 8 / f <= COLD_START_LIMIT_S, detail)
    if not out.startswith("done"):
        return False
    check(case, "lock_o high at done", last["lock_o"] == 1, last["lock_o"])
    band = last["band_o"]
    check(case, "the band found can lock this input (model)", lockable(params, band, f),
          f"band {band}, lock VCTRL {params.lock_vctrl_v(band, f)}")
    check(case, "ICP from the table entry {rate, band}",
          last["icp_o"] == P.icp_table[RATE_OF[f]][band], last["icp_o"])
    check(case, "each loop at its slices' chopped trip within its codes' step (model)", ok_trim,
          trim_detail)
    check(case, "report: after trim (model)", True, report(plant, duty, shift))
    return True


# ---- the tests ----------------------------------------------------------------------------------

@cocotb.test()
async def reset_test(dut):
    """Every output known after reset; the reset asserts without a clock edge."""
    case = "reset"
    bench = Bench(dut)
    dut.reg_we_i.value = 0
    dut.reg_addr_i.value = P.AddrStatus
    dut.reg_wdata_i.value = 0
    dut.rst_ni.value = 0
    # early_i, early_n_i, fbact_i and det_i at z during reset: no output may depend on them.
    dut.early_i.value = Logic("Z")
    dut.early_n_i.value = Logic("Z")
    dut.fbact_i.value = Logic("Z")
    dut.det_i.value = LogicArray("ZZZZ")
    Clock(dut.clk_i, 4, unit="ns").start()
    for _ in range(3):
        await FallingEdge(dut.clk_i)
    got = bench.outputs()
    unknown = [k for k, v in got.items() if v is None]
    FIGURES["reset_unknown_outputs"] = len(unknown)
    check(case, "no output x or z after reset", not unknown, ", ".join(unknown) or "all known")
    exp = bench.expected()
    wrong = [f"{k}={got[k]} (reset value {exp[k]})" for k in OUTPUTS if got[k] != exp[k]]
    check(case, "every output at its reset value (duty codes 256, shift codes 64)", not wrong,
          "; ".join(wrong) or "all")
    check(case, "reset codes: du_o four 256s, sh_o four 64s",
          got["du_o"] == pack((DU_MID,) * 4, DB) and got["sh_o"] == pack((SH_MID,) * 4, SB),
          f"du_o {got['du_o']}, sh_o {got['sh_o']}")

    # Run a while, then assert reset between edges: the outputs go to their reset values at once.
    dut.early_i.value = 0
    dut.early_n_i.value = 0
    dut.fbact_i.value = 0
    dut.det_i.value = 0
    await bench.reset(1)
    plant = make_plant(params_of("tt_0.70V_25C"), 4e9)
    await bench.run(plant, 400, until=lambda o: bench.mirror.state == SEQ_CORR)
    await bench.run(plant, 60)
    before = bench.outputs()
    await Timer(1, unit="ns")          # inside the low half of the clock
    dut.rst_ni.value = 0
    await Timer(100, unit="ps")
    got = bench.outputs()
    bench.mirror.reset()
    exp = bench.expected()
    wrong = [f"{k}={got[k]} (reset value {exp[k]})" for k in OUTPUTS if got[k] != exp[k]]
    unknown2 = [k for k, v in got.items() if v is None]
    FIGURES["reset_unknown_outputs"] += len(unknown2)
    check(case, "asynchronous reset in the trim: outputs at reset values before any clock edge",
          not wrong and before != got, "; ".join(wrong) or "all, and they changed")
    check(case, "no output x or z under an asynchronous reset", not unknown2,
          ", ".join(unknown2) or "all known")


@cocotb.test()
async def cold_start_test(dut):
    """Cold start at 2, 3 and 4 GHz with each corner's figures; the codes hold after done."""
    bench = Bench(dut)
    await bench.start()
    for corner in CORNERS:
        figures = params_of(corner)
        for f in (2.0e9, 3.0e9, 4.0e9):
            case = f"cold_start {corner} {f / 1e9:.0f} GHz"
            await bench.reset()
            plant, n, last = await cold_start(bench, figures, f, RATE_OF[f])
            key = f"cold_start_{corner.split('_')[0]}_{f / 1e9:.0f}ghz_us"
            if await judge_start(bench, case, figures, f, plant, n, last, key):
                du0, sh0 = last["du_o"], last["sh_o"]
                stays = True
                for _ in range(150):
                    o = await bench.cycle_once(plant)
                    stays &= (o["done_o"] == 1 and o["lock_o"] == 1 and o["du_o"] == du0
                              and o["sh_o"] == sh0)
                check(case, "done, lock and every code hold for 150 cycles", stays, "")
            bench.mirror_check(case)


DUTIES = (0.40, 0.45, 0.50, 0.55, 0.60)   # the specification trims a 40 to 60 % input


@cocotb.test()
async def duty_cold_start_test(dut):
    """Cold start at a 40, 45, 50, 55 and 60 % input at 2 and 4 GHz with each corner's figures:
    done within 3 us and trimmed, or the listed outcome. A case that ends in cal_fail runs up to
    twice the 3 us (the retry after the first saturation takes it past them)."""
    bench = Bench(dut)
    await bench.start()
    for corner in CORNERS:
        figures = params_of(corner)
        tag = corner.split("_")[0]
        for f in (2.0e9, 4.0e9):
            for duty in DUTIES:
                case = f"duty_cold_start {corner} {f / 1e9:.0f} GHz {duty * 100:.0f} % input"
                await bench.reset()
                seen = dict(lock=False)
                plant, n, last = await cold_start(
                    bench, figures, f, RATE_OF[f], duty_in=duty, limit_s=2 * COLD_START_LIMIT_S,
                    watch=lambda o: seen.update(lock=seen["lock"] or o["lock_o"] == 1))
                check(case, "the lock detector locked", seen["lock"], "")
                key = f"cold_start_{tag}_{f / 1e9:.0f}ghz_{duty * 100:.0f}pct_us"
                await judge_start(bench, case, figures, f, plant, n, last, key)
                bench.mirror_check(case)


@cocotb.test()
async def saturation_test(dut):
    """A duty and a skew beyond the DACs' reach (tt, 4 GHz: PH0's high time 60 ps long, PH90's
    rising edge 40 ps late): the trim saturates, the sequencer retries once (CalRetries), saturates
    again and parks: cal_fail, PRESET, the park band and pump code, every duty code 256 and every
    shift code 64, SEL at the rest state."""
    from kniq.phaseplant import Spread
    bench = Bench(dut)
    await bench.start()
    figures = params_of("tt_0.70V_25C")
    for what, spread in (("duty", Spread(high_s=(60e-12, 0.0, 0.0, 0.0))),
                         ("skew", Spread(rise_s=(0.0, 40e-12, 0.0, 0.0)))):
        case = f"saturation: a {what} beyond the DACs' reach, tt 4 GHz"
        await bench.reset()
        plant = make_plant(figures, 4e9, spread=spread)
        corr_entries = [0]
        sat_seen = [0]

        def watch(o, state=[None]):
            m = bench.mirror
            if m.state == SEQ_CORR and state[0] != SEQ_CORR:
                corr_entries[0] += 1
            if m.trim.sat:
                sat_seen[0] = 1
            state[0] = m.state
        plant, n, last = await cold_start(bench, figures, 4e9, 3, plant=plant,
                                          limit_s=3 * COLD_START_LIMIT_S, watch=watch)
        check(case, "cal_fail_o set, never done", last["cal_fail_o"] == 1 and last["done_o"] == 0,
              f"after {n} cycles ({n * 8 / 4e9 * 1e6:.3f} us), state {SEQ_NAMES[bench.mirror.state]}")
        check(case, "the trim saturated", sat_seen[0] == 1, "")
        check(case, "one retry: the corrections ran twice", corr_entries[0] == 1 + P.CalRetries,
              f"{corr_entries[0]} runs of the corrections")
        await bench.run(plant, 20)
        o = bench.outputs()
        parked = dict(band_o=P.ParkBand, icp_o=P.ParkIcp, du_o=pack((DU_MID,) * 4, DB),
                      sh_o=pack((SH_MID,) * 4, SB), sel_o=P.TrimRestSel, preset_o=1, en_o=1,
                      done_o=0, cal_fail_o=1, lock_o=0)
        wrong = [f"{k}={o[k]} (parked {v})" for k, v in parked.items() if o[k] != v]
        check(case, "parked at the middle codes, 20 cycles later", not wrong, "; ".join(wrong) or "all")
        status = await bench.read(plant, P.AddrTrimStatus)
        check(case, "TRIM_STATUS keeps the saturation (sat bit)", status is not None and (status >> 1) & 1,
              status)
        bench.mirror_check(case)


@cocotb.test()
async def out_of_range_test(dut):
    """A rate where no band can lock: cal_fail_o and every code parked."""
    bench = Bench(dut)
    await bench.start()
    for corner, side in (("tt_0.70V_25C", "slow"), ("ff_0.735V_0C", "fast")):
        figures = params_of(corner)
        params = figures[0]
        f = out_of_range_rate(params, side)
        case = f"out_of_range {corner} {f / 1e9:.2f} GHz"
        check(case, "precondition: no band reaches half a period at any VCTRL (model)",
              not any(reachable(params, b, f) for b in range(16)), "")
        await bench.reset()
        plant = make_plant(figures, f)
        n, last = await bench.run(plant, 3000, until=lambda o: o["cal_fail_o"] == 1)
        check(case, "cal_fail_o set", last["cal_fail_o"] == 1, f"after {n} cycles")
        await bench.run(plant, 50)
        o = bench.outputs()
        parked = dict(band_o=P.ParkBand, icp_o=P.ParkIcp, du_o=pack((DU_MID,) * 4, DB),
                      sh_o=pack((SH_MID,) * 4, SB), sel_o=P.TrimRestSel, preset_o=1, en_o=1,
                      done_o=0, cal_fail_o=1, lock_o=0)
        wrong = [f"{k}={o[k]} (parked {v})" for k, v in parked.items() if o[k] != v]
        check(case, "every code parked, 50 cycles later", not wrong, "; ".join(wrong) or "all")
        bench.mirror_check(case)


async def relock_case(bench, figures, f0, f1, case):
    params = figures[0]
    await bench.reset()
    plant, n, last = await cold_start(bench, figures, f0, RATE_OF[f0])
    check(case, f"locked and done at {f0 / 1e9:.1f} GHz first", last["done_o"] == 1,
          f"{n} cycles, {outcome_of(last)}")
    if last["done_o"] != 1:
        bench.mirror_check(case)
        return
    check(case, "lol_o low before the step", last["lol_o"] == 0, last["lol_o"])
    lo, hi = plant.vctrl_range_v()
    check(case, "precondition: the band in use cannot reach the new input at any VCTRL the pump "
          "can drive", not reachable(params, last["band_o"], f1, (lo, hi)),
          f"band {last['band_o']}, VCTRL {lo:.3f} to {hi:.3f} V")
    plant.set_frequency(f1)
    limit = int(COLD_START_LIMIT_S * f1 / 8) + 1
    n_lol, o = await bench.run(plant, 1000, until=lambda o: o["lol_o"] == 1,
                               write_at={0: (P.AddrRate, RATE_OF[f1])})
    listed = known(case)
    if listed is not None:
        check(case, f"listed miss: the design's outcome is {listed[0]} (lol_o low, done_o held "
              "for 1000 cycles)", o["lol_o"] == 0 and o["done_o"] == 1,
              f"lol_o {o['lol_o']}, done_o {o['done_o']} after {n_lol} cycles")
        listed_miss(case, f"{listed[0]}: {listed[1]}", f"lol_o {o['lol_o']} after {n_lol} cycles")
        bench.mirror_check(case)
        return
    check(case, "loss of lock seen (lol_o set)", o["lol_o"] == 1, f"after {n_lol} cycles")
    n2, o = await bench.run(plant, limit, until=lambda o: o["done_o"] == 1 or o["cal_fail_o"] == 1)
    t_us = n2 * 8 / f1 * 1e6
    check(case, "relocked and done again within 3 us", o["done_o"] == 1 and o["lock_o"] == 1,
          f"{t_us:.3f} us, band {o['band_o']}, {outcome_of(o)}")
    check(case, "the new band can lock the new input (model)", lockable(params, o["band_o"], f1),
          f"band {o['band_o']}")
    check(case, "lol_o stays set (sticky) after the relock", o["lol_o"] == 1, o["lol_o"])
    await bench.write(plant, P.AddrClear, 0x02)
    await bench.run(plant, 1)
    o = bench.outputs()
    check(case, "CLEAR bit 1 clears lol_o", o["lol_o"] == 0, o["lol_o"])
    bench.mirror_check(case)


@cocotb.test()
async def loss_of_lock_test(dut):
    """Input frequency steps both ways: loss of lock, restart, relock."""
    bench = Bench(dut)
    await bench.start()
    figures = params_of("ff_0.735V_0C")
    await relock_case(bench, figures, 4.0e9, 1.8e9, "loss_of_lock ff 4 -> 1.8 GHz")
    await relock_case(bench, figures, 2.0e9, 4.0e9, "loss_of_lock ff 2 -> 4 GHz")


@cocotb.test()
async def hold_test(dut):
    """Hold in the trim freezes every code and the trim, also through an input step; normal
    mode goes on to done."""
    bench = Bench(dut)
    await bench.start()
    figures = params_of("tt_0.70V_25C")
    case = "hold in the trim"
    await bench.reset()
    plant = make_plant(figures, 2.0e9)
    n, o = await bench.run(plant, 2000, until=lambda o: bench.mirror.state == SEQ_CORR,
                           write_at={0: (P.AddrRate, 0)})
    check(case, "reached the corrections", bench.mirror.state == SEQ_CORR, n)
    await bench.run(plant, 70)
    await bench.write(plant, P.AddrCtrl, 0b101)
    await bench.run(plant, 1)
    frozen = bench.outputs()
    trim0 = dict(bench.mirror.trim._registers())
    state0 = await bench.read(plant, P.AddrState)
    plant.set_frequency(2.2e9)
    moved = set()
    for _ in range(200):
        o = await bench.cycle_once(plant)
        moved |= {k for k in CODE_OUTPUTS if o[k] != frozen[k]}
    state1 = await bench.read(plant, P.AddrState)
    trim1 = bench.mirror.trim._registers()
    check(case, "every code frozen for 200 cycles (input stepped to 2.2 GHz meanwhile)",
          not moved, ", ".join(sorted(moved)) or "none moved")
    check(case, "sequencer state frozen", state0 == state1, f"{state0} -> {state1}")
    check(case, "the trim's registers frozen (mirror, compared with the RTL every cycle)",
          trim0 == trim1, "")
    plant.set_frequency(2.0e9)
    await bench.write(plant, P.AddrCtrl, 0b100)
    n, o = await bench.run(plant, 1500, until=lambda o: o["done_o"] == 1 or o["cal_fail_o"])
    check(case, "after hold, normal mode goes on to done", o["done_o"] == 1, f"{n} cycles")
    bench.mirror_check(case)


@cocotb.test()
async def search_hold_restart_test(dut):
    """Hold and a restart in the band search's second pass (the falling PFD's EARLY), at a 40 %
    input (tt, 2 GHz): under hold every output and the state stay frozen; after it, and after a
    restart (CLEAR bit 2) in that pass, the search runs both passes again and ends at the band of
    an undisturbed search."""
    bench = Bench(dut)
    await bench.start()
    figures = params_of("tt_0.70V_25C")
    case = "search hold and restart, tt 2 GHz 40 % input"
    await bench.reset()
    plant = make_plant(figures, 2.0e9, 0.40)
    in_pass1 = lambda o: bench.mirror.bs.pass_ == 1 and bench.mirror.bs.state == bench.mirror.bs.COUNT
    n, _ = await bench.run(plant, 400, until=in_pass1, write_at={0: (P.AddrRate, 0)})
    check(case, "the search reached its second pass", in_pass1(None), f"{n} cycles")
    await bench.write(plant, P.AddrCtrl, 0b101)
    await bench.run(plant, 1)
    frozen = bench.outputs()
    state0 = await bench.read(plant, P.AddrState)
    moved = set()
    for _ in range(40):
        o = await bench.cycle_once(plant)
        moved |= {k for k in CODE_OUTPUTS if o[k] != frozen[k]}
    state1 = await bench.read(plant, P.AddrState)
    check(case, "hold in the second pass: every code and the state frozen for 40 cycles",
          not moved and state0 == state1, f"moved {sorted(moved) or 'none'}, state {state0} -> {state1}")
    await bench.write(plant, P.AddrCtrl, 0b100)
    left = lambda o: bench.mirror.state >= SEQ_LOCK
    n, _ = await bench.run(plant, 400, until=left)
    band_held = bench.mirror.bs.band
    await bench.write(plant, P.AddrClear, 0x04)
    n, _ = await bench.run(plant, 400, until=in_pass1)
    await bench.write(plant, P.AddrClear, 0x04)
    await bench.run(plant, 10, until=lambda o: bench.mirror.state == SEQ_BIAS)
    await bench.run(plant, 40, until=lambda o: bench.mirror.state == SEQ_SEARCH)
    await bench.run(plant, 2)
    bs = bench.mirror.bs
    check(case, "a restart in the second pass starts the search from its first pass",
          bench.mirror.state == SEQ_SEARCH and bs.pass_ == 0 and bs.state == bs.SETTLE,
          f"state {SEQ_NAMES[bench.mirror.state]}, pass {bs.pass_}, band {bs.band}")
    n, _ = await bench.run(plant, 400, until=left)
    check(case, "after the restart the same band", bench.mirror.bs.band == band_held,
          f"band {bench.mirror.bs.band} (before {band_held}), {n} cycles")
    bench.mirror_check(case)


@cocotb.test()
async def bypass_hold_codes_test(dut):
    """Bypass and hold over every code, through the registers: for each step c of 512, DU k =
    (c + 128 k) mod 512 and SH k = (c + 32 k) mod 128 (every code on every phase), written in
    bypass: du_o, sh_o and the DU / SH read-back registers show them; then hold, new bypass codes
    written under it: the outputs keep the held codes; back to bypass: the new codes appear."""
    bench = Bench(dut)
    await bench.start()
    figures = params_of("tt_0.70V_25C")
    case = "bypass and hold over every code"
    await bench.reset()
    plant = make_plant(figures, 4.0e9)
    for addr, data in ((P.AddrBypBand, 5), (P.AddrBypIcp, 9), (P.AddrBypSel, 2)):
        await bench.write(plant, addr, data)
    await bench.write(plant, P.AddrCtrl, 0b110)            # bypass, run
    await bench.run(plant, 2)
    o = bench.outputs()
    want = dict(band_o=5, icp_o=9, sel_o=2, preset_o=0, en_o=1, done_o=0)
    wrong = [f"{k}={o[k]} (register {v})" for k, v in want.items() if o[k] != v]
    check(case, "bypass: band, pump code and SEL from their registers, PRESET low, EN high",
          not wrong, "; ".join(wrong) or "all")
    state = await bench.read(plant, P.AddrState)
    check(case, "sequencer stopped (idle) in bypass", state == SEQ_IDLE, state)
    wrong_byp, wrong_hold, wrong_back, wrong_read = [], [], [], []

    def codes_at(c):
        return (tuple((c + 128 * k) % 512 for k in range(4)), tuple((c + 32 * k) % 128 for k in range(4)))

    for c in range(512):
        du, sh = codes_at(c)
        for k in range(4):
            await bench.write_du(plant, k, du[k])
            await bench.write(plant, P.AddrBypSh + k, sh[k])
        await bench.run(plant, 1)
        o = bench.outputs()
        if o["du_o"] != pack(du, DB) or o["sh_o"] != pack(sh, SB):
            wrong_byp.append(f"c {c}: du {o['du_o']}, sh {o['sh_o']}")
        if c % 64 == 5:
            for k in range(4):
                lo = await bench.read(plant, P.AddrDu + 2 * k)
                hi = await bench.read(plant, P.AddrDu + 2 * k + 1)
                s = await bench.read(plant, P.AddrSh + k)
                if (hi << 8 | lo) != du[k] or s != sh[k]:
                    wrong_read.append(f"c {c} phase {k}: DU {hi}:{lo}, SH {s}")
        if c % 8 == 3:
            await bench.write(plant, P.AddrCtrl, 0b101)    # hold
            await bench.run(plant, 1)
            held = bench.outputs()
            du2, sh2 = codes_at((c + 7) % 512)
            for k in range(4):
                await bench.write_du(plant, k, du2[k])
                await bench.write(plant, P.AddrBypSh + k, sh2[k])
            await bench.run(plant, 2)
            o = bench.outputs()
            if (o["du_o"] != held["du_o"] or o["sh_o"] != held["sh_o"]
                    or held["du_o"] != pack(du, DB) or held["sh_o"] != pack(sh, SB)):
                wrong_hold.append(f"c {c}")
            await bench.write(plant, P.AddrCtrl, 0b110)    # bypass again
            await bench.run(plant, 1)
            o = bench.outputs()
            if o["du_o"] != pack(du2, DB) or o["sh_o"] != pack(sh2, SB):
                wrong_back.append(f"c {c}")
    check(case, "bypass: du_o and sh_o are the bypass registers at every code (DU 0..511, SH 0..127)",
          not wrong_byp, "; ".join(wrong_byp[:5]) or "512 steps")
    check(case, "read-back registers DU and SH show the codes", not wrong_read,
          "; ".join(wrong_read[:5]) or "8 steps x 4 phases")
    check(case, "hold keeps the held codes while new bypass codes are written", not wrong_hold,
          "; ".join(wrong_hold[:5]) or "64 steps")
    check(case, "back in bypass the new codes appear", not wrong_back,
          "; ".join(wrong_back[:5]) or "64 steps")
    await bench.write(plant, P.AddrCtrl, 0b100)
    await bench.run(plant, 1)
    state = await bench.read(plant, P.AddrState)
    check(case, "leaving bypass starts a calibration (bias, two cycles after the write: the "
          "sequencer's edge and the registered read)", state == SEQ_BIAS, state)
    n, o = await bench.run(plant, 1500, until=lambda o: o["done_o"] == 1 or o["cal_fail_o"])
    check(case, "and reaches done", o["done_o"] == 1, f"{n} cycles, {outcome_of(o)}")
    bench.mirror_check(case)


@cocotb.test()
async def register_test(dut):
    """Writes out of range and to read-only addresses are refused and flagged, never clipped;
    valid ones are taken."""
    bench = Bench(dut)
    await bench.start()
    figures = params_of("tt_0.70V_25C")
    case = "registers"
    await bench.reset()
    plant = make_plant(figures, 4.0e9)
    readable = [a for a in range(1 << P.RegAddrBits)]
    moving = {P.AddrStatus, P.AddrState, P.AddrBand, P.AddrIcp, P.AddrDet, P.AddrSel,
              P.AddrTrimStatus} | set(range(P.AddrDu, P.AddrDu + 8)) | set(range(P.AddrSh, P.AddrSh + 4))

    async def snapshot():
        return {a: await bench.read(plant, a) for a in readable if a not in moving}

    refused = [(P.AddrCtrl, 0x03, "MODE 3"), (P.AddrCtrl, 0x08, "CTRL bit 3"),
               (P.AddrRate, 0x04, "RATE 4"), (P.AddrStatus, 0x00, "STATUS is read-only"),
               (P.AddrBypBand, 0x10, "band 16"), (P.AddrBypIcp, 0x10, "ICP 16"),
               (P.AddrBypSel, 0x04, "SEL 4"),
               (P.AddrBypDu + 1, 0x02, "DU0 above 511 (bit 9)"),
               (P.AddrBypDu + 7, 0x80, "DU3 above 511"),
               (P.AddrBypSh, 0x80, "SH0 above 127"), (P.AddrBypSh + 3, 0xFF, "SH3 above 127"),
               (P.AddrDu, 0x00, "DU0 at the outputs is read-only"),
               (P.AddrDu + 7, 0x01, "DU3's bit 8 at the outputs is read-only"),
               (P.AddrSh + 2, 0x10, "SH2 at the outputs is read-only"),
               (P.AddrTrimStatus, 0x00, "TRIM_STATUS is read-only"),
               (P.AddrDet, 0x00, "DET is read-only"), (P.AddrSel, 0x00, "SEL is read-only"),
               (P.AddrBand, 0x01, "BAND is read-only"), (P.AddrState, 0x00, "STATE is read-only"),
               (P.AddrTblIdx, 0x40, "index 64"), (P.AddrTblData, 0x00, "TBL_DATA is read-only"),
               (15, 0x00, "unmapped 15"), ((1 << P.RegAddrBits) - 1, 0xFF, "unmapped, the last address")]
    for addr, data, what in refused:
        await bench.write(plant, P.AddrClear, 0x01)
        err0 = (await bench.read(plant, P.AddrStatus) >> 4) & 1
        before = await snapshot()
        await bench.write(plant, addr, data)
        err = (await bench.read(plant, P.AddrStatus) >> 4) & 1
        after = await snapshot()
        changed = {a: (before[a], after[a]) for a in before if before[a] != after[a]}
        check(case, f"refused: {what} (addr {addr}, data {data:#04x})",
              err0 == 0 and err == 1 and not changed, f"err {err0} -> {err}; changed {changed}")
    await bench.write(plant, P.AddrClear, 0x01)
    accepted = [(P.AddrRate, 2), (P.AddrBypSel, 3), (P.AddrTblIdx, 0x23), (P.AddrBypSh + 1, 0x7F)]
    for addr, data in accepted:
        await bench.write(plant, addr, data)
        back = await bench.read(plant, addr)
        check(case, f"accepted: addr {addr} data {data:#04x} reads back", back == data, back)
    await bench.write_du(plant, 2, 511)
    lo, hi = await bench.read(plant, P.AddrBypDu + 4), await bench.read(plant, P.AddrBypDu + 5)
    check(case, "accepted: BYP_DU2 = 511 (low byte, then bit 8) reads back", (hi << 8 | lo) == 511,
          f"{hi}:{lo}")
    err = (await bench.read(plant, P.AddrStatus) >> 4) & 1
    check(case, "no err after accepted writes", err == 0, err)
    wrong = []
    for idx in range(64):
        await bench.write(plant, P.AddrTblIdx, idx)
        got = await bench.read(plant, P.AddrTblData)
        want = P.icp_table[idx >> 4][idx & 15]
        if got != want:
            wrong.append(f"{{rate {idx >> 4}, band {idx & 15}}}: {got} (table {want})")
    check(case, "TBL_DATA reads the table at every TBL_IDX", not wrong, "; ".join(wrong) or "64")
    n, o = await bench.run(plant, 2000, until=lambda o: o["done_o"] == 1 or o["cal_fail_o"])
    band = o["band_o"]
    check(case, "icp_o is the table entry {rate 2, band} in use",
          o["done_o"] == 1 and o["icp_o"] == P.icp_table[2][band],
          f"band {band}, icp {o['icp_o']}, {outcome_of(o)}")
    det = await bench.read(plant, P.AddrDet)
    check(case, "DET reads a four-bit value", det is not None and 0 <= det < 16, det)
    await bench.write(plant, P.AddrCtrl, 0b110)
    wrong = []
    for code in range(16):
        await bench.write(plant, P.AddrBypIcp, code)
        await bench.run(plant, 1)
        got = bench.outputs()["icp_o"]
        if got != code:
            wrong.append(f"{code}: {got}")
    check(case, "bypass sets every pump code 0 to 15", not wrong, "; ".join(wrong) or "16")
    bench.mirror_check(case)


@cocotb.test()
async def noisy_cold_start_test(dut):
    """Cold start with EARLY, EARLY_N and each DET bit flipped in 5 % of the cycles (fixed seeds):
    the windows' counts and the searches must still settle within the limit."""
    bench = Bench(dut)
    await bench.start()
    figures = params_of("tt_0.70V_25C")
    for f, seed in ((2.0e9, 1), (4.0e9, 2)):
        case = f"noisy_cold_start tt {f / 1e9:.0f} GHz (5 % flips, seed {seed})"
        await bench.reset()
        plant = NoisyBits(make_plant(figures, f), 0.05, seed)
        plant, n, last = await cold_start(bench, figures, f, RATE_OF[f], plant=plant)
        key = f"cold_start_tt_{f / 1e9:.0f}ghz_noisy_us"
        await judge_start(bench, case, figures, f, plant, n, last, key)
        check(case, "report: bits flipped", True, f"{plant.flips} flips in {bench.cycle} cycles")
        bench.mirror_check(case)


# ---- the band search and a line that passes no clock ----------------------------------------------

STILL_F = 4.0e9
NO_CLOCK_RATIO = 0.3   # below the fastest band's delay at the window's top over the narrower half-cycle


def nearest_band(params, f_hz: float) -> int:
    """The band whose delay at VMID is nearest half the input's period (the model)."""
    return min(range(16), key=lambda b: abs(params.delay_s(b, params.vmid_v) - 0.5 / f_hz))


def blind_search(figures, f_hz: float, duty_in: float):
    """(band, edge) where the search ends on a fresh plant of the same inputs when it cannot see a
    still line: the mirror alone from reset, FBACT forced to change every cycle (LiveFbact), RATE
    written at the first edge as the bench's cold starts do."""
    plant = LiveFbact(make_plant(figures, f_hz, duty_in))
    c = KniqCtrl(P)
    for n in range(600):
        o = c.outputs()
        if c.state >= SEQ_LOCK:
            return o.band, c.bs.fail
        early, det = plant.ckl_cycle(o.band, o.icp, o.preset, o.en, o.sel, o.duty, o.shift)
        write = (P.AddrRate, RATE_OF[f_hz]) if n == 0 else None
        c.step(early, tuple(det), write, early_n=plant.early_n, fbact=plant.fbact)
    raise RuntimeError("the blind search did not end")


@cocotb.test()
async def still_line_test(dut):
    """The band search at 4 GHz with a 40 and a 60 % input at each corner, on plants whose slower
    bands pass no clock at VMID (the corner's pass ratio): the search's band is the band nearest
    half a period or its neighbour, without the edge flag, and the loop locks inside the pump's
    window; the same search blind to the still line (the mirror, FBACT forced live) would have
    ended more than one band away. Then a line that passes no clock in any band (FBACT still):
    the search ends at band 0 with its edge flag, and the calibration in cal_fail."""
    bench = Bench(dut)
    await bench.start()
    f = STILL_F
    T = 1 / f
    for corner in CORNERS:
        figures = params_of(corner)
        params = figures[0]
        for duty in (0.40, 0.60):
            case = f"still_line {corner} 4 GHz {duty * 100:.0f} % input"
            plant = make_plant(figures, f, duty)
            pl = inner_plant(plant)
            narrow_ps = min(duty, 1 - duty) * T * 1e12
            still = [b for b in range(16) if not pl.passes(b, params.vmid_v)]
            check(case, "the plant passes no clock at VMID in its slower bands",
                  bool(still) and still == list(range(still[0], 16)),
                  f"bands {still} (delay at VMID above {pl.pass_ratio:g} x {narrow_ps:.0f} ps)")
            best = nearest_band(params, f)
            blind, blind_edge = blind_search(figures, f, duty)
            check(case, "blind to the still line (the mirror, FBACT forced live) the search would "
                  "end more than one band from the nearest", abs(blind - best) > 1,
                  f"band {blind} (edge {blind_edge}), nearest {best}, lock VCTRL "
                  f"{params.lock_vctrl_v(blind, f)}")
            await bench.reset()
            n, _ = await bench.run(plant, 600, until=lambda o: bench.mirror.state >= SEQ_LOCK,
                                   write_at={0: (P.AddrRate, RATE_OF[f])})
            band = bench.mirror.bs.band
            status = await bench.read(plant, P.AddrStatus)
            check(case, "the search's band is the band nearest half a period at VMID or its "
                  "neighbour, no edge flag", abs(band - best) <= 1 and status is not None
                  and not status >> 5 & 1,
                  f"band {band}, nearest {best} ({params.delay_s(band, params.vmid_v) * 1e12:.0f} "
                  f"against {T / 2 * 1e12:.0f} ps), STATUS {status}, {n} cycles")
            check(case, "the band can lock inside the pump's window (model)", lockable(params, band, f),
                  f"lock VCTRL {params.lock_vctrl_v(band, f)}")
            n2, o = await bench.run(plant, 8 * (P.LockTimeoutWindows + 2),
                                    until=lambda o: o["lock_o"] == 1 or o["cal_fail_o"] == 1)
            v, err_ps = pl.vctrl_v, (pl.delay_s() - T / 2) * 1e12
            inside = params.vwin_lo_v + 0.005 < v < params.vwin_hi_v - 0.005
            check(case, "the loop locks inside the pump's window, the line at half a period",
                  o["lock_o"] == 1 and inside and abs(err_ps) < 3.0,
                  f"lock {o['lock_o']} after {n2} cycles, VCTRL {v:.3f} V (window {params.vwin_lo_v:.3f} "
                  f"to {params.vwin_hi_v:.3f}), line {err_ps:+.2f} ps from T/2")
            bench.mirror_check(case)

    # No band passes the clock: the pass ratio 0.3 (30 ps against the narrower half-cycle of
    # 100 ps) lies below every band's delay, even at the top of the pump's window.
    figures = params_of("tt_0.70V_25C")
    params = figures[0]
    case = "still_line tt 4 GHz 40 % input, no band passes the clock"
    await bench.reset()
    plant = make_plant(figures, f, 0.40, pass_ratio=NO_CLOCK_RATIO)
    pl = inner_plant(plant)
    check(case, "no band passes the clock anywhere in the pump's window (model)",
          not any(pl.passes(b, v) for b in range(16) for v in (params.vwin_lo_v, params.vmid_v, params.vwin_hi_v)),
          f"fastest {params.delay_s(0, params.vwin_hi_v) * 1e12:.0f} ps against "
          f"{NO_CLOCK_RATIO} x {0.4 * T * 1e12:.0f} ps")
    seen = dict(changes=0, last=None, search_end=None)

    def watch(o):
        if seen["last"] is not None and bench.last_fbact != seen["last"]:
            seen["changes"] += 1
        seen["last"] = bench.last_fbact
        if seen["search_end"] is None and bench.mirror.state >= SEQ_LOCK:
            seen["search_end"] = (bench.mirror.bs.band, bench.mirror.bs.fail, o["band_o"])
    plant, n, last = await cold_start(bench, figures, f, RATE_OF[f], plant=plant,
                                      limit_s=2 * COLD_START_LIMIT_S, watch=watch)
    check(case, "FBACT never changes", seen["changes"] == 0, f"{seen['changes']} changes in {n} cycles")
    check(case, "the search ends at band 0 with its edge flag (both passes beyond the fast end)",
          seen["search_end"] is not None and seen["search_end"][:2] == (0, 1),
          f"(band, edge, band_o) at the search's end: {seen['search_end']}")
    status = await bench.read(plant, P.AddrStatus)
    out = outcome_of(last)
    check(case, "the calibration ends in cal_fail, STATUS.edge and STATUS.cal_fail set",
          out == "cal_fail" and status is not None and status >> 5 & 1 and status >> 3 & 1,
          f"{out} after {n} cycles ({n * 8 / f * 1e6:.3f} us), state {SEQ_NAMES[bench.mirror.state]}, "
          f"STATUS {status}, VCTRL {pl.vctrl_v:.3f} V")
    bench.mirror_check(case)
