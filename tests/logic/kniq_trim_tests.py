"""cocotb bench of kniq_trim alone (Icarus Verilog) against its cycle-accurate mirror, TrimPP
(model/kniq/logic.py).

Run by tests/test_trim_rtl.py. Every cycle of every case compares every port and every state
register of the RTL with the mirror's (the name map is in rtl/kniq_trim.sv's header), and counts
the cycles where one differs; a case passes when it ran all its cycles with none. Each case also
checks what it is for (that the trim settled, saturated by the rule named, held, restarted), so
that a stimulus that stopped exercising its path fails.

Timing of a cycle: at the falling edge of clk_i the RTL's registers and outputs are read and
compared with the mirror's state; the inputs for the next rising edge (det_i, clr_i, en_i,
hold_i) are then driven, and the mirror steps with the same inputs (the rising edge).

Cases: a plant (kniq.trimplant.TrimPlant: four DET bits from the duty and shift codes) of
straight-line DACs at RATE 0 and 3, to settled and on in the rest, a clear and a second run with
hold pulses and en low; bench act's measured shift DAC table (tt) with the chop's offset; random
DET streams of fixed seeds with holds, clears, en low and biases that move every search about,
and at the rails (saturation by range, rule 1); a plant whose spacing chop state's own codes need
more than the shift DAC's range (rule 2); an asynchronous reset in the middle of a run.
"""

from __future__ import annotations

import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from kniq.logic import N_PHASES, SAT_OWN, SAT_RANGE, TrimPP
from kniq.rtlparams import load
from kniq.trimplant import TrimPlant, linear_table, read_shift_table

ROOT = Path(__file__).resolve().parents[2]
P = load()
DW, SW = P.TrimDutyBits, P.TrimShiftBits
CW = max(P.TrimSettleDecisions, P.TrimSatDecisions).bit_length()
OW = P.TrimMeasCycles.bit_length()
XW = 12                 # kniq_trim's internal width (its localparam XW)
PS = 1e-12
T = 250 * PS
MAX_REPORTS = 8


def _u(handle) -> int:
    """A signal's value as an unsigned integer; raises on an x or z bit."""
    value = handle.value
    if not value.is_resolvable:
        raise AssertionError(f"{handle._name} = {value} (unknown bits)")
    return int(value)


def _field(vec: int, k: int, bits: int) -> int:
    return (vec >> (k * bits)) & ((1 << bits) - 1)


def _signed(x: int, bits: int) -> int:
    return x - (1 << bits) if x >> (bits - 1) & 1 else x


def _dir(x: int) -> int:
    return {0: 0, 1: 1, 3: -1}[x]


def rtl_state(dut) -> dict:
    """The RTL's registers and outputs in the mirror's terms."""
    s = {"state": _u(dut.state_q), "sel": _u(dut.sel_q), "cyc": _u(dut.cyc_q), "cfg": _u(dut.cfg_q),
         "clips": _u(dut.clips_q), "spacing_on": _u(dut.spacing_on_q), "judge": _u(dut.judge_q),
         "settled": _u(dut.settled_q), "sat": _u(dut.sat_q), "sat_rule": _u(dut.sat_rule_q),
         "clamped": _u(dut.clamped_q), "judge2": _u(dut.judge2_q), "judge3": _u(dut.judge3_q),
         "frz": _u(dut.frz_q), "mclamped": _u(dut.means_clamped_q)}
    for key, sig in (("pos", dut.pos_q), ("mpos", dut.mpos_q)):
        vec = _u(sig)
        s[key] = tuple(_signed(_field(vec, k, XW), XW) for k in range(N_PHASES))
    ones = _u(dut.ones_q)
    s["ones"] = tuple(_field(ones, k, OW) for k in range(N_PHASES))
    own = _u(dut.clip_own_q)
    s["clip_own"] = tuple(_field(own, k, CW) for k in range(4))
    shift = _u(dut.shift_q)
    s["shift"] = tuple(_field(shift, k, SW) for k in range(N_PHASES))
    for key, bits in (("da", DW), ("db", DW), ("sc", SW), ("se", SW)):
        val, step = _u(getattr(dut, f"{key}_val_q")), _u(getattr(dut, f"{key}_step_q"))
        dirs, calm = _u(getattr(dut, f"{key}_dir_q")), _u(getattr(dut, f"{key}_calm_q"))
        hits = _u(getattr(dut, f"{key}_hits_q"))
        s[key] = tuple((_signed(_field(val, k, bits), bits), _field(step, k, bits),
                        _dir(_field(dirs, k, 2)), _field(calm, k, CW), _field(hits, k, CW))
                       for k in range(N_PHASES))
    duty = _u(dut.duty_o)
    shift_o = _u(dut.shift_o)
    s["ports"] = (_u(dut.sel_o), tuple(_field(duty, k, DW) for k in range(N_PHASES)),
                  tuple(_field(shift_o, k, SW) for k in range(N_PHASES)), _u(dut.settled_o),
                  _u(dut.sat_o), _u(dut.sat_rule_o))
    return s


def mirror_state(trim: TrimPP) -> dict:
    r = trim._registers()
    s = {k: r[k] for k in ("state", "sel", "cyc", "cfg", "clips", "spacing_on", "judge", "judge2",
                           "judge3", "frz", "settled", "sat", "sat_rule", "clamped", "mclamped",
                           "ones", "clip_own", "shift", "pos", "mpos")}
    for key in ("da", "db", "sc", "se"):
        s[key] = tuple((l.val, l.step, l.dir, l.calm, l.hits) for l in r[key])
    o = trim.outputs()
    s["ports"] = (o.sel, tuple(o.duty), tuple(o.shift), o.settled, o.sat, o.sat_rule)
    return s


class Bench:
    """kniq_trim and TrimPP side by side, one cycle at a time."""

    def __init__(self, dut, trim: TrimPP, rate: int, name: str):
        self.dut, self.trim, self.name = dut, trim, name
        self.rate = rate
        self.cycles = self.mismatches = 0
        self.reports: list[str] = []
        dut.rate_i.value = rate
        dut.rst_ni.value = 0
        for s in ("clr_i", "hold_i", "det_i"):
            getattr(dut, s).value = 0
        dut.en_i.value = 1

    async def reset(self):
        """rst_ni low (at once, with no clock edge), three cycles compared in reset, then released
        at a falling edge with the inputs idle; the mirror takes the next rising edge with them."""
        dut = self.dut
        dut.rst_ni.value = 0
        await Timer(1, "ns")
        self.trim.reset()
        self.compare()
        for _ in range(3):
            await FallingEdge(dut.clk_i)
            self.compare()
        dut.rst_ni.value = 1
        dut.det_i.value, dut.clr_i.value, dut.en_i.value, dut.hold_i.value = 0, 0, 1, 0
        self.trim.step((0, 0, 0, 0))

    def compare(self):
        got, want = rtl_state(self.dut), mirror_state(self.trim)
        self.cycles += 1
        if got != want:
            self.mismatches += 1
            if len(self.reports) < MAX_REPORTS:
                diff = {k: (got[k], want[k]) for k in want if got[k] != want[k]}
                self.reports.append(f"{self.name} cycle {self.cycles}: rtl, mirror {diff}")

    async def cycle(self, det, clr=0, en=1, hold=0):
        """Compare at the falling edge, then drive the next rising edge's inputs and step the
        mirror with them."""
        await FallingEdge(self.dut.clk_i)
        self.compare()
        det = tuple(det)
        self.dut.det_i.value = sum(b << k for k, b in enumerate(det))
        self.dut.clr_i.value, self.dut.en_i.value, self.dut.hold_i.value = clr, en, hold
        self.trim.step(det, clr=clr, en=en, hold=hold)

    def finish(self):
        for line in self.reports:
            self.dut._log.error(line)
        self.dut._log.info(f"{self.name}: {self.cycles} cycles compared, {self.mismatches} differ")
        assert self.cycles > 0
        assert self.mismatches == 0, f"{self.name}: {self.mismatches} of {self.cycles} cycles differ"


def plant(h0=(121.0, 123.0, 127.0, 129.0), r0=(0, 64.0, 124.0, 188.0), o=(0.8, -0.6, 0.4, 0.5),
          p=(0.5, 0.3, -0.4, 0.2), ld=0.3, ls=0.25, vs=None, vh=None):
    """Phases at the middle codes (ps), duty trips T/2 -+ o, spacing trips T/4 -+ p (ps)."""
    vs = [linear_table(ls * PS, SW)] * 4 if vs is None else [vs] * 4
    vh = [linear_table(0.0, SW)] * 4 if vh is None else [vh] * 4
    return TrimPlant(T, [x * PS for x in h0], [x * PS for x in r0], [linear_table(ld * PS, DW)] * 4, vs, vh,
                     [(T / 2 - o[k] * PS, T / 2 + o[k] * PS, T / 4 - p[k] * PS, T / 4 + p[k] * PS)
                      for k in range(4)], duty_bits=DW, shift_bits=SW)


async def start(dut):
    cocotb.start_soon(Clock(dut.clk_i, 4, "ns").start())


async def run_plant(b: Bench, pl, limit: int, until=None, hold_every=0, rng=None):
    """Close the loop around the plant for at most limit cycles, or until until(outputs)."""
    for n in range(limit):
        o = b.trim.outputs()
        if until is not None and until(o):
            return n
        hold = int(hold_every and rng.random() < hold_every)
        await b.cycle(pl.det(o.sel, o.duty, o.shift), hold=hold)
    return None


@cocotb.test()
async def plant_straight_rate0(dut):
    """A plant of straight-line DACs at RATE 0: to settled, on in the rest, clear, a second run with
    holds, en low and high again, to settled again."""
    await start(dut)
    b = Bench(dut, TrimPP(rate=0), 0, "plant_straight_rate0")
    await b.reset()
    pl = plant()
    n = await run_plant(b, pl, 3000, until=lambda o: o.settled or o.sat)
    assert n is not None and b.trim.settled and not b.trim.sat, "the trim did not settle"
    await run_plant(b, pl, 200)                      # in the rest
    assert b.trim.state == TrimPP.REST
    await b.cycle((0, 0, 0, 0), clr=1)
    rng = random.Random(5)
    n = await run_plant(b, pl, 4000, until=lambda o: o.settled or o.sat, hold_every=0.1, rng=rng)
    assert n is not None and b.trim.settled
    for _ in range(5):
        await b.cycle((1, 0, 1, 0), en=0)
    n = await run_plant(b, pl, 3000, until=lambda o: o.settled or o.sat)
    assert n is not None and b.trim.settled
    b.finish()


@cocotb.test()
async def plant_straight_rate3(dut):
    """The same plant with other offsets at RATE 3 (the longer wait)."""
    await start(dut)
    b = Bench(dut, TrimPP(rate=3), 3, "plant_straight_rate3")
    await b.reset()
    pl = plant(h0=(118.0, 130.0, 122.0, 126.0), r0=(0, 60.0, 127.0, 186.0), o=(-1.2, 0.9, -0.6, 1.5),
               p=(-0.5, 0.4, -0.8, 0.3))
    n = await run_plant(b, pl, 3000, until=lambda o: o.settled or o.sat)
    assert n is not None and b.trim.settled
    await run_plant(b, pl, 100)
    b.finish()


@cocotb.test()
async def plant_measured_table(dut):
    """Bench act's measured shift DAC (tt, sampled codes filled in linearly) with the chop's
    +7.3 ps on every slice's XOR, the duty DAC at tt's LSB."""
    await start(dut)
    vs, vh = read_shift_table(ROOT / "tests" / "cases" / "act_sdac_sampled_tt_0.70V_25C.csv", SW,
                              interpolate=True)
    b = Bench(dut, TrimPP(rate=0), 0, "plant_measured_table")
    await b.reset()
    pl = plant(h0=(113.0, 117.5, 115.0, 112.0), r0=(0, 64.0, 123.0, 189.5), o=(0.8, -0.6, 0.4, 0.5),
               p=(7.8, 7.0, 7.5, 6.9), ld=0.175, vs=vs, vh=vh)
    n = await run_plant(b, pl, 4000, until=lambda o: o.settled or o.sat)
    assert n is not None and b.trim.settled
    b.finish()


async def random_run(dut, seed: int, rate: int, cycles: int, bias_span: int, rails: bool):
    """Random DET bits with a bias a slice that changes every bias_span cycles (rails: the biases
    at 0 or 1, which run the searches to their ranges), holds, clears and en low at random."""
    await start(dut)
    rng = random.Random(seed)
    b = Bench(dut, TrimPP(rate=rate), rate, f"random_seed{seed}_rate{rate}")
    await b.reset()
    bias = [0.5] * 4
    seen = {"hold": 0, "clr": 0, "en_low": 0, "sat": set(), "settled": 0}
    low = 0
    for n in range(cycles):
        if n % bias_span == 0:
            bias = [rng.choice((0.0, 1.0)) if rails else rng.random() for _ in range(4)]
        if b.trim.sat:
            seen["sat"].add(b.trim.sat_rule)
        seen["settled"] |= b.trim.settled
        det = tuple(int(rng.random() < x) for x in bias)
        hold = int(rng.random() < 0.05)
        clr = int(rng.random() < (0.01 if b.trim.sat or b.trim.settled else 0.001))
        if low == 0 and rng.random() < 0.002:
            low = rng.randint(1, 6)
        en = 0 if low else 1
        low = max(0, low - 1)
        seen["hold"] += hold
        seen["clr"] += clr
        seen["en_low"] += 1 - en
        await b.cycle(det, clr=clr, en=en, hold=hold)
    dut._log.info(f"{b.name}: holds {seen['hold']}, clears {seen['clr']}, en low {seen['en_low']}, "
                  f"sat rules {sorted(seen['sat'])}, settled seen {seen['settled']}")
    assert seen["hold"] and seen["clr"] and seen["en_low"]
    b.finish()
    return seen


@cocotb.test()
async def random_streams(dut):
    """Random DET with moving biases, seed 1, RATE 0."""
    await random_run(dut, 1, 0, 6000, 150, rails=False)


@cocotb.test()
async def random_streams_rate2(dut):
    """Random DET with moving biases, seed 2, RATE 2."""
    await random_run(dut, 2, 2, 6000, 90, rails=False)


@cocotb.test()
async def random_rails_saturate(dut):
    """DET held at 0 or 1 a slice for long stretches: searches run to their ranges (rule 1)."""
    seen = await random_run(dut, 3, 1, 6000, 400, rails=True)
    assert SAT_RANGE in seen["sat"], f"no saturation by range: {seen['sat']}"


@cocotb.test()
async def own_clip_saturates(dut):
    """Spacings 4 ps each the same way and a chop offset of 8 ps on slices 0 to 2: one chop
    state's own codes need more than the shift DAC's range (rule 2); then a clear and the same
    phases with a 2 ps offset, which settle."""
    await start(dut)
    b = Bench(dut, TrimPP(rate=0), 0, "own_clip_saturates")
    await b.reset()
    r0 = (0, 66.5, 133.0, 199.5)
    pl = plant(h0=(125.0,) * 4, r0=r0, o=(0, 0, 0, 0), p=(8.0, 8.0, 8.0, 0.0))
    n = await run_plant(b, pl, 4000, until=lambda o: o.settled or o.sat)
    assert n is not None and b.trim.sat and b.trim.sat_rule == SAT_OWN, (b.trim.sat, b.trim.sat_rule)
    await run_plant(b, pl, 50)                       # held in the rest, sat standing
    await b.cycle((0, 0, 0, 0), clr=1)
    pl = plant(h0=(125.0,) * 4, r0=r0, o=(0, 0, 0, 0), p=(2.0, 2.0, 2.0, 0.0))
    n = await run_plant(b, pl, 4000, until=lambda o: o.settled or o.sat)
    assert n is not None and b.trim.settled
    b.finish()


@cocotb.test()
async def reset_in_a_run(dut):
    """rst_ni asserted without a clock edge in the middle of a run: every register at its reset
    value at once; the run then starts again."""
    await start(dut)
    b = Bench(dut, TrimPP(rate=0), 0, "reset_in_a_run")
    await b.reset()
    pl = plant()
    await run_plant(b, pl, 400)
    await Timer(1, "ns")
    await b.reset()
    n = await run_plant(b, pl, 3000, until=lambda o: o.settled or o.sat)
    assert n is not None and b.trim.settled
    b.finish()
