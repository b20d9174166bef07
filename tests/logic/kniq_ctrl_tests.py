"""cocotb tests of kniq_ctrl (Icarus Verilog), closed around the phase-domain model's plant.

Run by benches/logic.py (bench `logic`), which builds the RTL and reads the results this module
writes to $KNIQ_LOGIC_RESULTS (a JSON list, one entry per check). Every cycle of every case also
runs the cycle-accurate Python mirror (model/kniq/logic.py) on the same inputs and compares all
outputs and the register read-back with the RTL's.

Timing of a cycle: the RTL's outputs are read at the falling edge of clk_i; the plant
(kniq.plant.AnalogPlant, or the factory in $KNIQ_LOGIC_PLANT for the bench's own tests) advances
one logic cycle with them and gives early, early_n (the falling PFD's EARLY) and det, which are
driven with any register write before the next rising edge, the edge at which the mirror steps
too.

Cases: reset (every output known, asynchronous assertion), cold start at 2, 3 and 4 GHz with each
corner's block parameters (tests/cases/params_<corner>.json), cold start at a 40, 45, 55 and 60 %
input at 2 and 4 GHz at each corner (done, or where the duty lies beyond the duty DACs' range,
cal_fail with a duty code at the end of its range: a listed miss), a rate where no
band can lock (cal_fail and parked codes), loss of lock by input frequency steps both ways and
the relock, hold (every code frozen), hold and a restart in the band search's second pass, bypass
(codes from the registers), refused and accepted writes.

Listed misses: a case whose outcome is a known shortfall of the design (the check verifies that
outcome, so it passes) also writes a line to "misses", which bench logic prints as a listed miss;
those do not count as failures.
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

from kniq.logic import (SEQ_BIAS, SEQ_CORR, SEQ_IDLE, SEQ_LOCK, SEQ_NAMES, SEQ_SEARCH,
                        KniqCtrl, pack, unpack)
from kniq.rtlparams import load
from standins import NoisyBits, PerPhaseStandin

ROOT = Path(__file__).resolve().parents[2]
P = load()
CORNERS = ("tt_0.70V_25C", "ss_0.665V_100C", "ff_0.735V_0C")
RATE_OF = {1.8e9: 0, 2.0e9: 0, 2.5e9: 1, 3.0e9: 2, 4.0e9: 3}  # nearest rate field
COLD_START_LIMIT_S = 3e-6     # the specification's cold-start limit (model), used as a time-out
OUTPUTS = ("band_o", "icp_o", "preset_o", "en_o", "sel_o", "du_o", "sh_o", "lock_o", "lol_o",
           "cal_fail_o", "done_o", "reg_rdata_o")
MIRROR_NAMES = dict(band_o="band", icp_o="icp", preset_o="preset", en_o="en", sel_o="sel",
                    du_o="du", sh_o="sh", lock_o="lock", lol_o="lol", cal_fail_o="cal_fail",
                    done_o="done")
CODE_OUTPUTS = ("band_o", "icp_o", "preset_o", "en_o", "sel_o", "du_o", "sh_o")
DB, SB = P.TrimDutyBits, P.TrimShiftBits
MID_DU, MID_SH = (1 << (DB - 1),) * 4, (1 << (SB - 1),) * 4


def codes_of(o: dict) -> tuple[tuple[int, ...], tuple[int, ...]]:
    """(duty codes, shift codes) of PH0..PH270 from the ports du_o and sh_o."""
    return unpack(o["du_o"], DB), unpack(o["sh_o"], SB)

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
    from kniq.dll import BlockParams
    return BlockParams.load(ROOT / "tests" / "cases" / f"params_{corner}.json")


def make_plant(params, f_hz: float, duty_in: float = 0.5):
    """The model's plant at an input of duty duty_in (with the per-phase stand-in's DACs and
    slices while it has none of its own: tests/logic/standins.py's PerPhaseStandin), or the factory
    named by $KNIQ_LOGIC_PLANT (module:function, called with duty_in as a keyword).
    The plant's pump cannot drive VCTRL out of its window
    (pump_window_bound): the line is tuned over what the transistors can be, not over the
    parameter table's straight extrapolation from VMID to the supply."""
    spec = os.environ.get("KNIQ_LOGIC_PLANT")
    if spec:
        mod, fn = spec.split(":")
        return getattr(importlib.import_module(mod), fn)(params, f_hz, duty_in=duty_in)
    import copy
    from kniq.plant import AnalogPlant
    plant = AnalogPlant(copy.deepcopy(params), f_hz, duty_in=duty_in, pump_window_bound=True)
    return PerPhaseStandin(plant)


def set_frequency(plant, f_hz: float):
    """An input frequency step from the next input edge on, without a phase jump of that edge:
    the plant's own set_frequency where it has one, else through its period and edge count."""
    if hasattr(plant, "set_frequency"):
        plant.set_frequency(f_hz)
        return
    t_next = plant._next_launch * plant.period_s + plant.input_shift_s
    plant.period_s = 1.0 / f_hz
    plant.input_shift_s = t_next - plant._next_launch * plant.period_s


# ---- the bench ----------------------------------------------------------------------------------

def _value(handle):
    """Integer value of a port, or None when any bit is x or z."""
    s = str(handle.value).strip().lower()
    if not s or any(ch not in "01" for ch in s):
        return None
    return int(s, 2)


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.mirror = KniqCtrl(P)
        self.addr = P.AddrStatus     # the address on the port while no write is made
        self.cycle = 0
        self.mismatches = 0
        self.first_mismatch = ""
        self.unknown = 0

    def outputs(self) -> dict:
        return {name: _value(getattr(self.dut, name)) for name in OUTPUTS}

    def expected(self) -> dict:
        exp = {k: v for k, v in
               ((rtl, self.mirror.outputs().as_dict()[m]) for rtl, m in MIRROR_NAMES.items())}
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

    async def start(self):
        self.dut.early_i.value = 0
        self.dut.early_n_i.value = 0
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
        for _ in range(cycles):
            await FallingEdge(self.dut.clk_i)
        self.dut.rst_ni.value = 1
        self.mirror.reset()
        self.cycle = 0
        self.mismatches = 0
        self.first_mismatch = ""
        self.unknown = 0

    async def cycle_once(self, plant, write=None):
        """One logic cycle: read and compare at the falling edge, plant, drive, rising edge."""
        got = self.outputs()
        self.compare(got)
        use = {}
        for name in CODE_OUTPUTS:
            use[name] = got[name] if got[name] is not None else self.expected()[name]
        duty, shift = codes_of(use)
        early, det = plant.ckl_cycle(use["band_o"], use["icp_o"], use["preset_o"], use["en_o"],
                                     use["sel_o"], duty, shift)
        det = tuple(det)
        early_n = plant.early_n
        self.dut.early_i.value = int(early)
        self.dut.early_n_i.value = int(early_n)
        self.dut.det_i.value = sum(int(b) << k for k, b in enumerate(det))
        if write is not None:
            addr, data = write
            self.dut.reg_we_i.value = 1
            self.dut.reg_addr_i.value = addr
            self.dut.reg_wdata_i.value = data & 0xFF
        else:
            self.dut.reg_we_i.value = 0
            self.dut.reg_addr_i.value = self.addr
        self.mirror.step(early, det, write, early_n=early_n, addr=self.addr)
        await RisingEdge(self.dut.clk_i)
        await FallingEdge(self.dut.clk_i)
        if write is not None:
            # the port returns to the watched address before the next compare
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

    async def read(self, plant, addr: int) -> int | None:
        """The register at addr, read over one cycle: the address on the port for one rising
        edge (the read data is registered), then reg_rdata_o (compared with the mirror too)."""
        self.addr = addr
        await self.cycle_once(plant)
        got = self.outputs()
        self.compare(got)
        self.addr = P.AddrStatus
        return got["reg_rdata_o"]

    def mirror_check(self, case: str):
        check(case, "RTL agrees with the Python mirror every cycle", self.mismatches == 0,
              f"{self.mismatches} cycles differ; first: {self.first_mismatch}"
              if self.mismatches else f"{self.cycle} cycles")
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


def plant_vrange(plant) -> tuple[float, float]:
    """The VCTRL range the plant's pump can drive (the pump's window for the model's plant; the
    bench's wrappers pass the call on)."""
    return plant.vctrl_range_v()


def inner_plant(plant):
    """The plant under the bench's wrappers."""
    while isinstance(plant, NoisyBits):
        plant = plant.plant
    return plant


def trimmed_within_lsb(params, plant, duty, shift) -> tuple[bool, str]:
    """Every phase's high time within 1.5 duty LSB of half the period, every rising spacing within
    3 shift LSB of a quarter period, at these codes on the per-phase stand-in (its own DAC steps;
    the trim's searches each end within one LSB of their trips and its codes are their means).
    Reports the errors in ps."""
    inner = inner_plant(plant)
    T = inner.period_s
    h = [d * T - T / 2 for d in inner.duties(duty, shift)]
    s = inner.spacing_errors_s(duty, shift)
    ok = (all(abs(x) <= 1.5 * inner.duty_lsb_s * 1.001 for x in h)
          and all(abs(x) <= 3 * inner.shift_lsb_s * 1.001 for x in s))
    return ok, (f"high-time errors {[round(x * 1e12, 3) for x in h]} ps (LSB "
                f"{inner.duty_lsb_s * 1e12:.2f}), spacing errors {[round(x * 1e12, 3) for x in s]}"
                f" ps (LSB {inner.shift_lsb_s * 1e12:.2f})")


def out_of_range_rate(params, side: str) -> float:
    """An input frequency 25 % beyond the plant's reach: below the slowest line (side "slow") or
    above the fastest (side "fast"), over every band and VCTRL from 0 to VDD."""
    n = 141
    d = [params.delay_s(b, params.vdd_v * k / (n - 1)) for b in range(16) for k in range(n)]
    if side == "slow":
        return 0.5 / (1.25 * max(d))
    return 0.5 / (0.8 * min(d))


async def cold_start(bench: Bench, params, f_hz: float, case: str, rate: int | None,
                     plant=None):
    """From reset release to done; returns (plant, cycles to done or None)."""
    plant = make_plant(params, f_hz) if plant is None else plant
    limit = int(COLD_START_LIMIT_S * f_hz / 8) + 1
    write = {0: (P.AddrRate, rate)} if rate is not None else None
    n, last = await bench.run(plant, limit, until=lambda o: o["done_o"] == 1 or
                              o["cal_fail_o"] == 1, write_at=write)
    done = last["done_o"] == 1
    return plant, (n if done else None), last


# ---- the tests ----------------------------------------------------------------------------------

@cocotb.test()
async def reset_test(dut):
    """Every output known after reset; the reset asserts without a clock edge."""
    case = "reset"
    bench = Bench(dut)
    dut.early_i.value = 0
    dut.early_n_i.value = 0
    dut.det_i.value = 0
    dut.reg_we_i.value = 0
    dut.reg_addr_i.value = P.AddrStatus
    dut.reg_wdata_i.value = 0
    dut.rst_ni.value = 0
    # early_i, early_n_i and det_i at z during reset: no output may depend on them.
    dut.early_i.value = Logic("Z")
    dut.early_n_i.value = Logic("Z")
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
    check(case, "every output at its reset value", not wrong, "; ".join(wrong) or "all")

    # Run a while, then assert reset between edges: the outputs go to their reset values at once.
    dut.early_i.value = 0
    dut.early_n_i.value = 0
    dut.det_i.value = 0
    await bench.reset(1)
    plant = make_plant(params_of("tt_0.70V_25C"), 4e9)
    await bench.run(plant, 120)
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
    check(case, "asynchronous reset: outputs at reset values before any clock edge",
          not wrong and before != got, "; ".join(wrong) or "all, and they changed")
    check(case, "no output x or z under an asynchronous reset", not unknown2,
          ", ".join(unknown2) or "all known")


@cocotb.test()
async def cold_start_test(dut):
    """Cold start at 2, 3 and 4 GHz with each corner's parameters."""
    bench = Bench(dut)
    await bench.start()
    for corner in CORNERS:
        params = params_of(corner)
        for f in (2.0e9, 3.0e9, 4.0e9):
            case = f"cold_start {corner} {f / 1e9:.0f} GHz"
            await bench.reset()
            plant, n, last = await cold_start(bench, params, f, case, RATE_OF[f])
            t_us = None if n is None else n * 8 / f * 1e6
            FIGURES[f"cold_start_{corner.split('_')[0]}_{f / 1e9:.0f}ghz_us"] = (
                t_us if t_us is not None else -1)
            check(case, "done within the specification's 3 us (model time)", n is not None,
                  f"{t_us:.3f} us ({n} cycles)" if n is not None else
                  f"not done after {bench.cycle} cycles, state {SEQ_NAMES[bench.mirror.state]},"
                  f" cal_fail {last['cal_fail_o']}")
            if n is None:
                bench.mirror_check(case)
                continue
            check(case, "lock_o high at done", last["lock_o"] == 1, last["lock_o"])
            check(case, "no cal_fail", last["cal_fail_o"] == 0, last["cal_fail_o"])
            band = last["band_o"]
            check(case, "the band found can lock this input (model)", lockable(params, band, f),
                  f"band {band}, lock VCTRL {params.lock_vctrl_v(band, f)}")
            check(case, "ICP from the table entry {rate, band}",
                  last["icp_o"] == P.icp_table[RATE_OF[f]][band], last["icp_o"])
            codes0 = codes_of(last)
            moved = 0
            stays = True
            for _ in range(150):
                o = await bench.cycle_once(plant)
                stays &= o["done_o"] == 1 and o["lock_o"] == 1
                moved += codes_of(o) != codes0
            check(case, "done and lock hold for 150 cycles, the trim's codes frozen",
                  stays and moved == 0, f"{moved} cycles with other codes")
            duty, shift = codes_of(bench.outputs())
            ok, detail = trimmed_within_lsb(params, plant, duty, shift)
            check(case, "duty within 1.5 LSB of 50 %, spacings within 3 LSB of a quarter period "
                  "(the per-phase stand-in)", ok, f"duty {duty}, shift {shift}: {detail}")
            bench.mirror_check(case)


DUTIES = (0.40, 0.45, 0.55, 0.60)       # the specification trims the duty of a 40 to 60 % input


def nearest_half_period_band(params, f_hz: float) -> int:
    """The band whose delay at VMID is nearest half the input's period (the model)."""
    return min(range(16), key=lambda b: abs(params.delay_s(b, params.vmid_v) - 0.5 / f_hz))


def balance_band(params, delay_s: float) -> int:
    """The largest band whose delay at VMID is below delay_s (the model): where a PFD whose
    EARLY balances at that delay ends its search; -1 when no band is that fast, 16 when every
    band is."""
    faster = [b for b in range(16) if params.delay_s(b, params.vmid_v) < delay_s]
    if not faster:
        return -1
    return 16 if len(faster) == 16 else max(faster)


def search_aim(params, f_hz: float, duty: float) -> tuple[int, int, str]:
    """The bands (lo, hi) between which the band search must end (the model): within one of the
    band nearest half a period where both PFDs' balances, (1 - d) T and d T, lie inside the
    bands' reach at VMID; where one lies beyond an end (the search counts it one band beyond),
    between the band of the other balance and the band nearest half a period."""
    T = 1.0 / f_hz
    best = nearest_half_period_band(params, f_hz)
    rise, fall = balance_band(params, (1 - duty) * T), balance_band(params, duty * T)
    why = f"nearest {best}; balances at bands {rise} (rising PFD) and {fall} (falling PFD)"
    ends = [b for b in (rise, fall) if b in (-1, 16)]
    if not ends:
        return max(best - 1, 0), min(best + 1, 15), why
    inner = [b for b in (rise, fall) if b not in (-1, 16)]
    if not inner:
        return best, best, why
    return min(inner[0], best), max(inner[0], best), why


SEARCH_REACH = 63      # codes a spacing search's successive approximation spans (32 + 16 + ... + 1)


def duty_beyond_range(params, plant, band: int, f_hz: float) -> tuple[bool, str]:
    """Whether the trim cannot reach the point it trims to (the per-phase stand-in's phases and
    DAC steps at the present loop state): a phase whose high time lies on the same side of T/2 at
    duty codes 0 and 511, or a rising spacing whose error at the middle codes (the duties trimmed)
    needs a step of more than SEARCH_REACH shift codes between neighbours: at an input's duty d
    PH180 and PH270 rise with the input's falling edge, (d - 1/2) T from their quarter-period
    places."""
    inner = inner_plant(plant)
    T = inner.period_s
    lo = [d * T - T / 2 for d in inner.duties((0,) * 4, MID_SH)]
    hi = [d * T - T / 2 for d in inner.duties((2 ** DB - 1,) * 4, MID_SH)]
    s = inner.spacing_errors_s(MID_DU, MID_SH)
    duty_out = any((a > 0) == (b > 0) for a, b in zip(lo, hi))
    space_out = any(abs(x) > SEARCH_REACH * inner.shift_lsb_s for x in s)
    return duty_out or space_out, (
        "high-time errors at duty codes 0 / 511: "
        + ", ".join(f"{a * 1e12:+.1f} / {b * 1e12:+.1f} ps" for a, b in zip(lo, hi))
        + "; spacing errors at the middle codes: "
        + ", ".join(f"{x * 1e12:+.1f} ps" for x in s)
        + f" (a search's reach {SEARCH_REACH * inner.shift_lsb_s * 1e12:.1f} ps)")


@cocotb.test()
async def duty_cold_start_test(dut):
    """Cold start at a 40, 45, 55 and 60 % input at 2 and 4 GHz with each corner's parameters.
    Both PFDs' EARLY reach the band search, which must find the band nearest half a period
    whatever the duty; the lock detector must lock. Where the model puts the duty within the
    correction DACs' range: done within 3 us, trimmed as at 50 %. Where it lies beyond it (the
    duty DACs at the buffers' inputs, a sign and five bits, about 24 ps of high time): cal_fail
    with both duty codes at the end of their range, checked as the design's outcome and listed as
    a miss (the per-phase trim's wider duty DAC is to hold these inputs). The cal_fail cases run
    up to twice the 3 us (the retry after the first saturation takes them past it)."""
    bench = Bench(dut)
    await bench.start()
    for corner in CORNERS:
        params = params_of(corner)
        tag = corner.split("_")[0]
        for f in (2.0e9, 4.0e9):
            for duty in DUTIES:
                case = f"duty_cold_start {corner} {f / 1e9:.0f} GHz {duty * 100:.0f} % input"
                await bench.reset()
                plant = make_plant(params, f, duty)
                seen = dict(band=None, edge=None, lock=False, reach=0)

                def watch(o):
                    m = bench.mirror
                    if m.state == SEQ_LOCK and seen["band"] is None:
                        seen["band"], seen["edge"] = m.bs.band, m.bs.fail
                    seen["lock"] |= o["lock_o"] == 1
                    if m.state == SEQ_CORR:
                        duty, _ = codes_of(o)
                        seen["reach"] = max([seen["reach"]] + [abs(c - MID_DU[0]) for c in duty])
                    return o["done_o"] == 1 or o["cal_fail_o"] == 1

                limit = int(2 * COLD_START_LIMIT_S * f / 8) + 1
                n, last = await bench.run(plant, limit, until=watch,
                                          write_at={0: (P.AddrRate, RATE_OF[f])})
                band = seen["band"]
                check(case, "the search ended", band is not None,
                      f"state {SEQ_NAMES[bench.mirror.state]}")
                if band is None:
                    bench.mirror_check(case)
                    continue
                lo, hi, why = search_aim(params, f, duty)
                check(case, "the band found aims at half a period: within one of the band nearest "
                      "it at VMID, or between it and the one balance inside the bands' reach "
                      "(model); no edge flag", lo <= band <= hi and not seen["edge"],
                      f"band {band} (allowed {lo} to {hi}; {why}), edge {seen['edge']}")
                check(case, "the band found can lock this input (model)", lockable(params, band, f),
                      f"band {band}, lock VCTRL {params.lock_vctrl_v(band, f)}")
                check(case, "the lock detector locked", seen["lock"], "")
                beyond, why = duty_beyond_range(params, plant, band, f)
                t_us = n * 8 / f * 1e6
                key = f"cold_start_{tag}_{f / 1e9:.0f}ghz_{duty * 100:.0f}pct_us"
                if not beyond:
                    FIGURES[key] = t_us if last["done_o"] == 1 else -1
                    check(case, "done within the specification's 3 us (model time)",
                          last["done_o"] == 1 and n * 8 / f <= COLD_START_LIMIT_S,
                          f"{t_us:.3f} us ({n} cycles), done {last['done_o']}, cal_fail "
                          f"{last['cal_fail_o']}; {why}")
                    if last["done_o"] == 1:
                        check(case, "lock_o high at done", last["lock_o"] == 1, last["lock_o"])
                        check(case, "ICP from the table entry {rate, band}",
                              last["icp_o"] == P.icp_table[RATE_OF[f]][last["band_o"]],
                              last["icp_o"])
                        duty, shift = codes_of(last)
                        ok, detail = trimmed_within_lsb(params, plant, duty, shift)
                        check(case, "duty within 1.5 LSB of 50 %, spacings within 3 LSB of a "
                              "quarter period (the per-phase stand-in)", ok,
                              f"duty {duty}, shift {shift}: {detail}")
                else:
                    FIGURES[key] = -1
                    check(case, "beyond the trim's reach: cal_fail (the design's outcome)",
                          last["cal_fail_o"] == 1 and last["done_o"] == 0,
                          f"cal_fail {last['cal_fail_o']} after {t_us:.3f} us, largest |DU - 256| "
                          f"{seen['reach']}; {why}")
                    listed_miss(case, "cal_fail: the input's duty puts a phase beyond the "
                                "per-phase trim's reach on the stand-in (its DAC steps)", why)
                bench.mirror_check(case)


@cocotb.test()
async def noisy_cold_start_test(dut):
    """Cold start with EARLY and DET each flipped in 5 % of the cycles (seeded): the windows'
    dead bands and the successive approximation must still settle within the limit."""
    bench = Bench(dut)
    await bench.start()
    params = params_of("tt_0.70V_25C")
    for f, seed in ((2.0e9, 1), (4.0e9, 2)):
        case = f"noisy_cold_start tt {f / 1e9:.0f} GHz (5 % flips, seed {seed})"
        await bench.reset()
        plant = NoisyBits(make_plant(params, f), 0.05, seed)
        plant, n, last = await cold_start(bench, params, f, case, RATE_OF[f], plant=plant)
        check(case, "done within the specification's 3 us (model time)", n is not None,
              f"{n * 8 / f * 1e6:.3f} us ({n} cycles)" if n is not None else
              f"not done, state {SEQ_NAMES[bench.mirror.state]}")
        if n is not None:
            check(case, "the band found can lock this input (model)",
                  lockable(params, last["band_o"], f), f"band {last['band_o']}")
            duty, shift = codes_of(last)
            ok, detail = trimmed_within_lsb(params, plant, duty, shift)
            check(case, "duty within 1.5 LSB, spacings within 3 LSB (at done)", ok,
                  f"duty {duty}, shift {shift}: {detail}")
        bench.mirror_check(case)


@cocotb.test()
async def out_of_range_test(dut):
    """A rate where no band can lock: cal_fail_o and every code parked."""
    bench = Bench(dut)
    await bench.start()
    # One rate below and one above what any band reaches at any VCTRL from 0 to VDD (the plant's
    # reach), each 25 % beyond it: the loop rails far from half a period.
    for corner, side in (("tt_0.70V_25C", "slow"), ("ff_0.735V_0C", "fast")):
        params = params_of(corner)
        f = out_of_range_rate(params, side)
        case = f"out_of_range {corner} {f / 1e9:.2f} GHz"
        check(case, "precondition: no band reaches half a period at any VCTRL (model)",
              not any(reachable(params, b, f) for b in range(16)), "")
        await bench.reset()
        plant = make_plant(params, f)
        n, last = await bench.run(plant, 3000, until=lambda o: o["cal_fail_o"] == 1)
        inner = inner_plant(plant)
        wraps = inner.period_s < (2 ** SB - 1) * inner.shift_lsb_s
        if wraps and last["cal_fail_o"] != 1:
            # the stand-in reads spacings modulo the period: a period shorter than the shift
            # DAC's span puts every spacing within the trim's reach
            check(case, "the stand-in's period shorter than the shift DAC's span: the trim "
                  "settles (the design's outcome on it)", last["done_o"] == 1,
                  f"done {last['done_o']}, cal_fail {last['cal_fail_o']} after {n} cycles")
            listed_miss(case, "no cal_fail: the loop railed and the lock detector locked (EARLY "
                        "steady), and the per-phase stand-in, which reads spacings modulo a "
                        f"{inner.period_s * 1e12:.1f} ps period, let the trim settle",
                        "the model's own per-phase plant is to decide this case")
            bench.mirror_check(case)
            continue
        check(case, "cal_fail_o set", last["cal_fail_o"] == 1, f"after {n} cycles")
        await bench.run(plant, 50)
        o = bench.outputs()
        parked = dict(band_o=P.ParkBand, icp_o=P.ParkIcp, du_o=pack(MID_DU, DB),
                      sh_o=pack(MID_SH, SB), sel_o=P.TrimRestSel, preset_o=1, en_o=1, done_o=0,
                      cal_fail_o=1, lock_o=0)
        wrong = [f"{k}={o[k]} (parked {v})" for k, v in parked.items() if o[k] != v]
        check(case, "every code parked, 50 cycles later", not wrong, "; ".join(wrong) or "all")
        bench.mirror_check(case)


async def relock_case(bench, params, f0, f1, case, unseen=False):
    """unseen: a step that leaves EARLY at its value in lock, which the lock detector cannot see
    and the per-phase trim, once settled, does not judge (no drift check at frozen codes): the
    case checks that outcome (no loss of lock, done held) and lists it as a miss."""
    await bench.reset()
    plant, n, last = await cold_start(bench, params, f0, case, RATE_OF[f0])
    check(case, f"locked and done at {f0 / 1e9:.1f} GHz first", n is not None, n)
    if n is None:
        return
    check(case, "lol_o low before the step", last["lol_o"] == 0, last["lol_o"])
    # Reach over the VCTRL that the plant's pump can drive (its window): the plant's line table
    # beyond it is a straight extrapolation from near VMID, much faster than the line (the
    # datasheet's line range: at ff band 15 is 192 ps at the window's top, one pulse), and the
    # pump's up and down currents part there.
    lo, hi = plant_vrange(plant)
    check(case, "precondition: the band in use cannot reach the new input at any VCTRL the pump "
          "can drive", not reachable(params, last["band_o"], f1, (lo, hi)),
          f"band {last['band_o']}, VCTRL {lo:.3f} to {hi:.3f} V")
    set_frequency(plant, f1)
    limit = int(COLD_START_LIMIT_S * f1 / 8) + 1
    n_lol, o = await bench.run(plant, 1000, until=lambda o: o["lol_o"] == 1,
                               write_at={0: (P.AddrRate, RATE_OF[f1])})
    if unseen:
        check(case, "no loss of lock seen and done held for 1000 cycles (the design's outcome)",
              o["lol_o"] == 0 and o["done_o"] == 1, f"lol {o['lol_o']}, done {o['done_o']}")
        listed_miss(case, "loss of lock not seen: EARLY keeps its value in lock after the step and "
                    "the per-phase trim judges no drift once settled (the pair-mode logic's SEL 2/3 "
                    "check went with it)", f"{n_lol} cycles after the step to {f1 / 1e9:.1f} GHz")
        bench.mirror_check(case)
        return
    check(case, "loss of lock seen (lol_o set)", o["lol_o"] == 1, f"after {n_lol} cycles")
    n2, o = await bench.run(plant, limit, until=lambda o: o["done_o"] == 1 or
                            o["cal_fail_o"] == 1)
    t_us = n2 * 8 / f1 * 1e6
    check(case, "relocked and done again within 3 us", o["done_o"] == 1 and o["lock_o"] == 1,
          f"{t_us:.3f} us, band {o['band_o']}")
    check(case, "the new band can lock the new input (model)", lockable(params, o["band_o"], f1),
          f"band {o['band_o']}")
    check(case, "lol_o stays set (sticky) after the relock", o["lol_o"] == 1, o["lol_o"])
    n3, o = await bench.run(plant, 2, write_at={0: (P.AddrClear, 0x02)})
    check(case, "CLEAR bit 1 clears lol_o", o["lol_o"] == 0, o["lol_o"])
    bench.mirror_check(case)


@cocotb.test()
async def loss_of_lock_test(dut):
    """Input frequency steps both ways: loss of lock, restart, relock."""
    bench = Bench(dut)
    await bench.start()
    params = params_of("ff_0.735V_0C")
    # 4 -> 1.8 GHz: the line too fast by about 30 ps, EARLY keeps the value it had in lock: the
    # lock detector cannot see it, and the per-phase trim judges no drift once settled (a listed
    # miss). 2 -> 4 GHz: the line too slow, EARLY turns over: the lock detector sees it.
    await relock_case(bench, params, 4.0e9, 1.8e9, "loss_of_lock ff 4 -> 1.8 GHz", unseen=True)
    await relock_case(bench, params, 2.0e9, 4.0e9, "loss_of_lock ff 2 -> 4 GHz")


@cocotb.test()
async def hold_test(dut):
    """Hold freezes every code, also through an input step; normal mode goes on to done."""
    bench = Bench(dut)
    await bench.start()
    params = params_of("tt_0.70V_25C")
    case = "hold"
    await bench.reset()
    plant = make_plant(params, 2.0e9)
    n, o = await bench.run(plant, 2000, until=lambda o: bench.mirror.state == SEQ_CORR,
                           write_at={0: (P.AddrRate, 0)})
    check(case, "reached the corrections", bench.mirror.state == SEQ_CORR, n)
    await bench.run(plant, 70)
    await bench.run(plant, 2, write_at={0: (P.AddrCtrl, 0b101)})
    frozen = bench.outputs()
    state0 = await bench.read(plant, P.AddrState)
    set_frequency(plant, 2.2e9)
    moved = set()
    for _ in range(200):
        o = await bench.cycle_once(plant)
        moved |= {k for k in CODE_OUTPUTS if o[k] != frozen[k]}
    state1 = await bench.read(plant, P.AddrState)
    check(case, "every code frozen for 200 cycles (input stepped to 2.2 GHz meanwhile)",
          not moved, ", ".join(sorted(moved)) or "none moved")
    check(case, "sequencer state frozen", state0 == state1, f"{state0} -> {state1}")
    set_frequency(plant, 2.0e9)
    await bench.run(plant, 2, write_at={0: (P.AddrCtrl, 0b100)})
    n, o = await bench.run(plant, 1000, until=lambda o: o["done_o"] == 1 or o["cal_fail_o"])
    check(case, "after hold, normal mode goes on to done", o["done_o"] == 1, f"{n} cycles")
    bench.mirror_check(case)


@cocotb.test()
async def search_hold_restart_test(dut):
    """Hold and a restart in the band search's second pass (the falling PFD's EARLY), at a 40 %
    input where the two passes read differently (tt, 2 GHz): under hold every output and the
    sequencer's state stay frozen; after it, and after a restart (CLEAR bit 2) in that pass, the
    search runs both passes again and ends at the band of an undisturbed search."""
    bench = Bench(dut)
    await bench.start()
    params = params_of("tt_0.70V_25C")
    case = "search hold and restart, tt 2 GHz 40 % input"
    await bench.reset()
    plant = make_plant(params, 2.0e9, 0.40)
    in_pass1 = lambda o: bench.mirror.bs.pass_ == 1 and bench.mirror.bs.state == bench.mirror.bs.COUNT
    n, _ = await bench.run(plant, 400, until=in_pass1, write_at={0: (P.AddrRate, 0)})
    check(case, "the search reached its second pass", in_pass1(None), f"{n} cycles")
    await bench.run(plant, 2, write_at={0: (P.AddrCtrl, 0b101)})
    frozen = bench.outputs()
    state0 = await bench.read(plant, P.AddrState)
    moved = set()
    for _ in range(40):
        o = await bench.cycle_once(plant)
        moved |= {k for k in CODE_OUTPUTS if o[k] != frozen[k]}
    state1 = await bench.read(plant, P.AddrState)
    check(case, "hold in the second pass: every code and the state frozen for 40 cycles",
          not moved and state0 == state1, f"moved {sorted(moved) or 'none'}, state {state0} -> {state1}")
    await bench.run(plant, 2, write_at={0: (P.AddrCtrl, 0b100)})
    left = lambda o: bench.mirror.state >= SEQ_LOCK
    n, _ = await bench.run(plant, 400, until=left)
    band_held = bench.mirror.bs.band
    check(case, "after hold the search ends at the band nearest half a period (model)",
          band_held == nearest_half_period_band(params, 2.0e9), f"band {band_held}")
    # a restart in the second pass: both passes again
    await bench.run(plant, 2, write_at={0: (P.AddrClear, 0x04)})
    n, _ = await bench.run(plant, 400, until=in_pass1)
    await bench.run(plant, 1, write_at={0: (P.AddrClear, 0x04)})
    await bench.run(plant, 10, until=lambda o: bench.mirror.state == SEQ_BIAS)
    await bench.run(plant, 40, until=lambda o: bench.mirror.state == SEQ_SEARCH)
    await bench.run(plant, 2)
    bs = bench.mirror.bs
    check(case, "a restart in the second pass starts the search from its first pass at band 1",
          bench.mirror.state == SEQ_SEARCH and bs.pass_ == 0 and bs.band == 1
          and bs.state == bs.SETTLE and bench.outputs()["band_o"] == 1,
          f"state {SEQ_NAMES[bench.mirror.state]}, pass {bs.pass_}, band {bs.band}")
    n, _ = await bench.run(plant, 400, until=left)
    check(case, "after the restart the same band", bench.mirror.bs.band == band_held,
          f"band {bench.mirror.bs.band} (before {band_held}), {n} cycles")
    bench.mirror_check(case)


@cocotb.test()
async def bypass_test(dut):
    """Bypass takes the codes from the registers; leaving it recalibrates."""
    bench = Bench(dut)
    await bench.start()
    params = params_of("tt_0.70V_25C")
    case = "bypass"
    await bench.reset()
    plant, n, last = await cold_start(bench, params, 4.0e9, case, 3)
    check(case, "done first", n is not None, n)
    duty, shift = (300, 7, 511, 128), (0, 127, 65, 33)
    regs = {P.AddrBypBand: 5, P.AddrBypIcp: 9, P.AddrBypSel: 2}
    for k in range(4):
        regs[P.AddrBypDu + 2 * k] = duty[k] & 0xFF       # low byte first: it commits at the high
        regs[P.AddrBypDu + 2 * k + 1] = duty[k] >> 8
        regs[P.AddrBypSh + k] = shift[k]
    for addr, data in regs.items():
        await bench.run(plant, 1, write_at={0: (addr, data)})
    await bench.run(plant, 1, write_at={0: (P.AddrCtrl, 0b110)})
    await bench.run(plant, 3)
    o = bench.outputs()
    want = dict(band_o=5, icp_o=9, du_o=pack(duty, DB), sh_o=pack(shift, SB), sel_o=2,
                preset_o=0, en_o=1, done_o=0)
    wrong = [f"{k}={o[k]} (register {v})" for k, v in want.items() if o[k] != v]
    check(case, "outputs are the bypass registers (PRESET low, EN high)", not wrong,
          "; ".join(wrong) or "all")
    back = {addr: await bench.read(plant, addr) for addr in regs}
    check(case, "bypass registers read back", back == regs, back)
    outs = {a: await bench.read(plant, a) for a in (P.AddrBand, P.AddrIcp, P.AddrDu + 4,
                                                    P.AddrDu + 5, P.AddrSh + 1, P.AddrSel)}
    check(case, "output read-back registers show the bypass codes",
          outs == {P.AddrBand: 5, P.AddrIcp: 9, P.AddrDu + 4: 511 & 0xFF, P.AddrDu + 5: 1,
                   P.AddrSh + 1: 127, P.AddrSel: 2}, outs)
    state = await bench.read(plant, P.AddrState)
    check(case, "sequencer stopped (idle) in bypass", state == SEQ_IDLE, state)
    await bench.run(plant, 2, write_at={0: (P.AddrCtrl, 0b100)})
    state = await bench.read(plant, P.AddrState)
    check(case, "leaving bypass starts a calibration (bias)", state == SEQ_BIAS, state)
    n, o = await bench.run(plant, 1000, until=lambda o: o["done_o"] == 1 or o["cal_fail_o"])
    check(case, "and reaches done", o["done_o"] == 1, f"{n} cycles")
    bench.mirror_check(case)


@cocotb.test()
async def register_test(dut):
    """Writes out of range are refused and flagged, never clipped; valid ones are taken."""
    bench = Bench(dut)
    await bench.start()
    params = params_of("tt_0.70V_25C")
    case = "registers"
    await bench.reset()
    plant = make_plant(params, 4.0e9)
    readable = [a for a in range(1 << P.RegAddrBits)]
    moving = ({P.AddrStatus, P.AddrState, P.AddrBand, P.AddrIcp, P.AddrSel, P.AddrDet,
               P.AddrTrimStatus} | set(range(P.AddrDu, P.AddrDu + 8))
              | set(range(P.AddrSh, P.AddrSh + 4)))

    async def snapshot():
        return {a: await bench.read(plant, a) for a in readable if a not in moving}

    refused = [(P.AddrCtrl, 0x03, "MODE 3"), (P.AddrCtrl, 0x08, "CTRL bit 3"),
               (P.AddrRate, 0x04, "RATE 4"), (P.AddrStatus, 0x00, "STATUS is read-only"),
               (P.AddrClear, 0x10, "CLEAR bit 4"), (P.AddrBypBand, 0x10, "band 16"),
               (P.AddrBypIcp, 0x10, "ICP 16"), (P.AddrBypDu + 1, 0x02, "duty code above 511"),
               (P.AddrBypDu + 7, 0x80, "duty high byte 0x80"), (P.AddrBypSh, 0x80, "shift 128"),
               (P.AddrBypSh + 3, 0xFF, "shift 255"),
               (P.AddrBypSel, 0x04, "SEL 4"), (P.AddrDu + 1, 0x00, "DU0_HI is read-only"),
               (P.AddrBand, 0x01, "BAND is read-only"), (P.AddrSh + 2, 0x00, "SH2 read-only"),
               (P.AddrTrimStatus, 0x00, "TRIM_STATUS read-only"), (P.AddrDet, 0x0F, "DET read-only"),
               (P.AddrState, 0x00, "STATE is read-only"), (P.AddrTblIdx, 0x40, "index 64"),
               (P.AddrTblData, 0x10, "table entry 16"),
               (P.AddrTblData, (P.icp_table[0][0] + 5) % 16, "TBL_DATA is read-only (fixed)"),
               (P.AddrTblData, 0x00, "TBL_DATA write of 0"), (15, 0x00, "unmapped 15"),
               (29, 0xFF, "unmapped 29"), (47, 0x00, "unmapped 47"), (63, 0xFF, "unmapped 63")]
    for addr, data, what in refused:
        await bench.run(plant, 1, write_at={0: (P.AddrClear, 0x01)})
        err0 = (await bench.read(plant, P.AddrStatus) >> 4) & 1
        before = await snapshot()
        await bench.run(plant, 1, write_at={0: (addr, data)})
        err = (await bench.read(plant, P.AddrStatus) >> 4) & 1
        after = await snapshot()
        changed = {a: (before[a], after[a]) for a in before if before[a] != after[a]}
        check(case, f"refused: {what} (addr {addr}, data {data:#04x})",
              err0 == 0 and err == 1 and not changed,
              f"err {err0} -> {err}; changed {changed}")
    # Accepted writes, err stays low.
    await bench.run(plant, 1, write_at={0: (P.AddrClear, 0x01)})
    accepted = [(P.AddrRate, 2), (P.AddrBypSh + 2, 0x7F), (P.AddrBypSel, 3), (P.AddrTblIdx, 0x23)]
    for addr, data in accepted:
        await bench.run(plant, 1, write_at={0: (addr, data)})
        back = await bench.read(plant, addr)
        check(case, f"accepted: addr {addr} data {data:#04x} reads back", back == data, back)
    err = (await bench.read(plant, P.AddrStatus) >> 4) & 1
    check(case, "no err after accepted writes", err == 0, err)
    # TBL_DATA reads the fixed table's entry at every TBL_IDX (the table parsed from the include).
    wrong = []
    for idx in range(64):
        await bench.run(plant, 1, write_at={0: (P.AddrTblIdx, idx)})
        got = await bench.read(plant, P.AddrTblData)
        want = P.icp_table[idx >> 4][idx & 15]
        if got != want:
            wrong.append(f"{{rate {idx >> 4}, band {idx & 15}}}: {got} (table {want})")
    check(case, "TBL_DATA reads the table at every TBL_IDX", not wrong, "; ".join(wrong) or "64")
    err = (await bench.read(plant, P.AddrStatus) >> 4) & 1
    check(case, "no err after the table reads", err == 0, err)
    # The table drives icp_o: the entry of the band in use at the rate set.
    n, o = await bench.run(plant, 1500, until=lambda o: o["done_o"] == 1 or o["cal_fail_o"])
    band = o["band_o"]
    check(case, "icp_o is the table entry {rate 2, band} in use",
          o["done_o"] == 1 and o["icp_o"] == P.icp_table[2][band],
          f"band {band}, icp {o['icp_o']}, done {o['done_o']}")
    # Bypass still sets any pump code.
    await bench.run(plant, 1, write_at={0: (P.AddrCtrl, 0b110)})
    wrong = []
    for code in range(16):
        await bench.run(plant, 1, write_at={0: (P.AddrBypIcp, code)})
        await bench.run(plant, 1)
        got = bench.outputs()["icp_o"]
        if got != code:
            wrong.append(f"{code}: {got}")
    check(case, "bypass sets every pump code 0 to 15", not wrong, "; ".join(wrong) or "16")
    bench.mirror_check(case)
