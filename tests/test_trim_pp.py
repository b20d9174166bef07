"""Tests of the per-phase trim's algorithm (model/kniq/logic.py, TrimPP) on the block-figure plant
(model/kniq/trimplant.py): known answers, the chop, the range, polarity, hold, drift, bad input."""

import dataclasses

import pytest

from kniq.logic import SAT_OWN, SAT_RANGE, TrimPP, round_half, round_quarter, run_trim
from kniq.rtlparams import load
from kniq.trimplant import TrimPlant, TrimPlantError, linear_table

PS = 1e-12
T = 250 * PS
P = load()
DB, SB = P.TrimDutyBits, P.TrimShiftBits
DMID, SMID = 1 << (DB - 1), 1 << (SB - 1)
LD = 0.3 * PS     # duty DAC: high time a code
LS = 0.25 * PS    # shift DAC: shift a code


def plant(h0=(125, 125, 125, 125), r0=(0, 62.5, 125, 187.5), o=(0, 0, 0, 0), p=(0, 0, 0, 0),
          ld=LD, ls=LS, vh=0.0):
    """Phases at the middle codes (ps), duty trips T/2 -+ o, spacing trips T/4 -+ p (ps)."""
    return TrimPlant(T, [x * PS for x in h0], [x * PS for x in r0],
                     [linear_table(ld, DB)] * 4, [linear_table(ls, SB)] * 4, [linear_table(vh * PS, SB)] * 4,
                     [(T / 2 - o[k] * PS, T / 2 + o[k] * PS, T / 4 - p[k] * PS, T / 4 + p[k] * PS)
                      for k in range(4)], duty_bits=DB, shift_bits=SB)


class Flipped:
    """The plant with every DET bit inverted (a comparator of the other polarity)."""

    def __init__(self, inner, sels):
        self.inner, self.sels = inner, sels

    def det(self, sel, duty, shift):
        bits = self.inner.det(sel, duty, shift)
        return tuple(1 - b for b in bits) if sel in self.sels else bits


def params(**changes):
    p = load()
    return dataclasses.replace(p, values={**p.values, **changes})


def settled(pl, trim=None):
    r = run_trim(pl, trim)
    assert r["cycles"] is not None and not r["sat"], r
    return r["outputs"]


def test_known_answer_duty_and_spacing():
    h0 = (120.0, 118.5, 131.0, 125.0)
    pl = plant(h0=h0, r0=(0, 66.0, 125.0, 190.0))
    o = settled(pl)
    for k in range(4):
        # the code where h = T/2, within one LSB of dither and the mean's floor
        assert abs(o.duty[k] - (DMID + (125.0 - h0[k]) * PS / LD)) <= 1.0
    h, _ = pl.phases(o.duty, o.shift)
    assert max(abs(x - T / 2) for x in h) <= 0.35 * PS
    s = pl.spacings(o.duty, o.shift)
    assert max(abs(x - T / 4) for x in s) <= 0.6 * PS
    # PH90 arrived 3.5 ps late: the shift codes step up into PH90 by 14 and back down out of it
    assert o.shift[1] - o.shift[0] == pytest.approx(14, abs=1)
    assert o.shift[2] - o.shift[1] == pytest.approx(-14, abs=1)


@pytest.mark.parametrize("sign", (1, -1))
def test_the_chop_cancels_each_slices_offset(sign):
    """Offsets of both signs in both orders: the settled codes are those without offsets, while
    each chop state's own search sits off by the offset (a chop of the wrong sign would not)."""
    o = tuple(sign * x for x in (1.2, -0.9, 0.6, -1.5))
    p = tuple(sign * x for x in (0.5, -0.4, 0.8, -0.3))
    h0 = (121.0, 119.0, 124.0, 127.0)
    r0 = (0, 61.0, 126.0, 186.0)
    ref = settled(plant(h0=h0, r0=r0))
    trim = TrimPP()
    got = settled(plant(h0=h0, r0=r0, o=o, p=p), trim)
    for a, b in zip(ref.duty, got.duty):
        assert abs(a - b) <= 1
    for k in range(4):
        # SEL 0 trips at h = T/2 - o: its search lies o / LD codes below the mean, SEL 1's above
        assert trim.da[k].val - trim.db[k].val == pytest.approx(-2 * o[k] * PS / LD, abs=2.0)
    pl = plant(h0=h0, r0=r0, o=o, p=p)
    s = pl.spacings(got.duty, got.shift)
    assert max(abs(x - T / 4) for x in s[:3]) <= 0.6 * PS
    assert abs(s[3] - T / 4) <= 1.2 * PS


def test_a_large_correction_lands_on_its_code():
    """+20 ps of high time is 66.7 codes at 0.3 ps: a factor of two in a step would miss it."""
    o = settled(plant(h0=(105.0, 125.0, 125.0, 145.0)))
    assert o.duty[0] == pytest.approx(DMID + 66.7, abs=1)
    assert o.duty[3] == pytest.approx(DMID - 66.7, abs=1)
    assert o.duty[1] == pytest.approx(DMID, abs=1)


def test_out_of_range_saturates():
    # short by more than the codes above the middle code span at 0.3 ps
    short = (DMID + 20) * LD / PS
    r = run_trim(plant(h0=(125.0 - short, 125.0, 125.0, 125.0)))
    assert r["sat"] == 1 and r["cycles"] is None
    # a spacing 20 ps off needs 80 shift codes of step, the DAC spans 127 over all four phases
    # only if the sum of the steps fits: +20 and -20 in a row do not
    r = run_trim(plant(r0=(0, 82.5, 105.0, 187.5)))
    assert r["sat"] == 1


@pytest.mark.parametrize("sels,flag", (((0, 1), "TrimDutyInvert"), ((2, 3), "TrimShiftInvert")))
def test_polarity(sels, flag):
    """A comparator of the other polarity runs the loop to its rail; the invert flag mends it."""
    pl = Flipped(plant(h0=(121.0, 123.0, 127.0, 129.0), r0=(0, 64.0, 124.0, 188.0)), sels)
    assert run_trim(pl)["sat"] == 1
    o = settled(pl, TrimPP(params(**{flag: 1})))
    h, _ = pl.inner.phases(o.duty, o.shift)
    assert max(abs(x - T / 2) for x in h) <= 0.35 * PS


def test_schedule_duty_slots_first_then_all_four():
    trim = TrimPP()
    pl = plant(h0=(121.0, 123.0, 127.0, 129.0))
    sels, lengths, run = [], [], 0
    for _ in range(30 * trim.slot_cycles):
        o = trim.outputs()
        trim.step(pl.det(o.sel, o.duty, o.shift))
        if trim.outputs().sel != o.sel:
            sels.append(o.sel)
            lengths.append(run + 1)
            run = 0
        else:
            run += 1
    # the duty searches halve their first step at every decision: down to TrimShiftStartStep
    # after n decisions, so n rounds of SEL 0 and 1, then SEL 2 and 3 join, each in the ring's
    # two configurations (A: loops 0 to 2 decide, B: loop 3)
    n = (P.TrimDutyStepInit // P.TrimShiftStartStep).bit_length() - 1
    assert n >= 2
    assert sels[:2 * n] == [0, 1] * n
    assert sels[2 * n:2 * n + 12] == [2, 3, 2, 3, 0, 1] * 2
    # a slot is the wait and the count (the first one also holds the cycle out of IDLE); a SEL 0
    # slot once the spacing slots run waits two cycles more (the spread means' codes take the SEL
    # 3 decision two cycles late, through the shift codes' two stages)
    slot = trim.wait + trim.meas
    assert set(lengths[1:2 * n]) == {slot}
    after = list(zip(sels[2 * n:], lengths[2 * n:]))[:24]
    assert {l for s_, l in after if s_ != 0} == {slot}
    assert {l for s_, l in after if s_ == 0} == {slot + 2}


def test_hold_clear_and_enable():
    trim = TrimPP()
    pl = plant(h0=(121.0, 123.0, 127.0, 129.0))
    for _ in range(100):
        o = trim.outputs()
        trim.step(pl.det(o.sel, o.duty, o.shift))
    before = {k: v for k, v in vars(trim).items() if k != "p"}
    for _ in range(40):
        o = trim.outputs()
        trim.step(pl.det(o.sel, o.duty, o.shift), hold=1)
    assert {k: v for k, v in vars(trim).items() if k != "p"} == before
    trim.step((0, 0, 0, 0), en=0)
    assert trim.state == trim.IDLE
    assert trim.da == tuple(dataclasses.replace(l, step=P.TrimDutyStepInit, dir=0, calm=0, hits=0)
                           for l in before["da"])
    assert any(l.val != 0 for l in trim.da)
    trim.step((0, 0, 0, 0), clr=1)
    assert trim.outputs().duty == (DMID,) * 4
    assert all(l.val == 0 for l in trim.da + trim.db + trim.sc + trim.se)
    # the shift codes follow through their two stages, two cycles later
    trim.step((0, 0, 0, 0), en=0)
    assert trim.outputs().shift != (SMID,) * 4
    trim.step((0, 0, 0, 0), en=0)
    assert trim.outputs().shift == (SMID,) * 4


def test_frozen_after_settling():
    trim = TrimPP()
    pl = plant(h0=(121.0, 123.0, 127.0, 129.0), o=(0.8, -0.6, 0.4, 0.5))
    frozen = settled(pl, trim)
    moved = plant(h0=(121.0, 123.0, 132.0, 129.0))       # PH180 5 ps longer: no code moves
    for _ in range(40 * trim.slot_cycles):
        o = trim.outputs()
        assert (o.duty, o.shift, o.settled) == (frozen.duty, frozen.shift, 1)
        trim.step(moved.det(o.sel, o.duty, o.shift))


def test_bad_inputs_fail():
    trim = TrimPP()
    with pytest.raises(ValueError):
        trim.step((0, 1, 0))
    with pytest.raises(ValueError):
        trim.step((0, 2, 0, 0))
    with pytest.raises(TrimPlantError):
        TrimPlant(T, [T / 2] * 4, [0, 1, 2, 3], [linear_table(LD, DB - 1)] * 4, [linear_table(LS, SB)] * 4,
                  [linear_table(0, SB)] * 4, [(0, 0, 0, 0)] * 4, duty_bits=DB, shift_bits=SB)
    with pytest.raises(TrimPlantError):
        plant().det(0, (DMID, DMID, DMID, 2 * DMID), (SMID,) * 4)
    with pytest.raises(TrimPlantError):
        plant().det(4, (DMID,) * 4, (SMID,) * 4)
    with pytest.raises(TrimPlantError):
        TrimPlant(T, [T / 2] * 3, [0, 1, 2], [linear_table(LD, DB)] * 3, [linear_table(LS, SB)] * 3,
                  [linear_table(0, SB)] * 3, [(0, 0, 0, 0)] * 3, duty_bits=DB, shift_bits=SB)


@pytest.mark.parametrize("sign,psign", ((1, 1), (1, -1), (-1, 1), (-1, -1)))
def test_a_clip_in_its_own_slot_saturates(sign, psign):
    """Spacings 4 ps each the same way (16 codes a step at 0.25 ps: the means' sums spread 48
    codes, inside the DAC's 127) and a chop offset of 8 ps on slices 0 to 2 (32 codes): one chop
    state's own searches need steps of 16 + 32 = 48 codes, sums spread 144, outside the range in
    their own slot (SEL 2 where the offset and the spacings lean the same way, SEL 3 where they
    lean apart). That clip saturates at the clip, with no search at its own range (before this
    rule these four plants saturated 8 slots later, once the searches misled by the clipped codes
    had run into their own range); the same plant with the offset at 2 ps (own sums spread 72)
    settles."""
    r0 = (0, 62.5 + sign * 4.0, 125.0 + sign * 8.0, 187.5 + sign * 12.0)
    trim = TrimPP()
    r = run_trim(plant(r0=r0, p=(psign * 8.0, psign * 8.0, psign * 8.0, 0.0)), trim)
    assert r["sat"] == 1 and r["cycles"] is None
    # configuration A's counter of the clipped chop state (B's codes fit: its break is elsewhere)
    assert trim.clip_own == ((P.TrimSatDecisions, 0, 0, 0) if sign == psign else (0, P.TrimSatDecisions, 0, 0))
    assert trim.sat_rule == SAT_OWN
    assert trim.clips == 0          # the means fit: only the own slot's clip counts here
    assert all(l.hits < P.TrimSatDecisions for l in trim.sc + trim.se)
    o = settled(plant(r0=r0, p=(psign * 2.0, psign * 2.0, psign * 2.0, 0.0)))
    steps = [o.shift[k + 1] - o.shift[k] for k in range(3)]
    assert steps == pytest.approx([sign * 16] * 3, abs=1)


@pytest.mark.parametrize("rest", (0, 3))
@pytest.mark.parametrize("sign", (1, -1))
def test_rest_sel_held_after_settling(rest, sign):
    """Once settled the trim stays in SEL TrimRestSel with the means driven, for every later
    cycle (TrimRestSel 0 and 3; offsets of both signs)."""
    trim = TrimPP(params(TrimRestSel=rest))
    pl = plant(h0=(121.0, 123.0, 127.0, 129.0), r0=(0, 64.0, 124.0, 188.0),
               o=tuple(sign * x for x in (0.8, -0.6, 0.4, 0.5)), p=tuple(sign * x for x in (0.5, 0.3, -0.4, 0.2)))
    frozen = settled(pl, trim)
    assert frozen.sel == rest and trim.state == trim.REST
    assert (frozen.duty, frozen.shift) == trim.mean_codes()
    moved = plant(h0=(121.0, 123.0, 132.0, 129.0))
    for _ in range(40 * trim.slot_cycles):
        o = trim.outputs()
        assert (o.sel, o.duty, o.shift, o.settled, o.sat) == (rest, frozen.duty, frozen.shift, 1, 0)
        trim.step(moved.det(o.sel, o.duty, o.shift))
    # a clear leaves the rest and runs the schedule again from SEL 0
    trim.step((0, 0, 0, 0), clr=1)
    assert trim.state == trim.IDLE and trim.outputs().sel == 0 and trim.outputs().settled == 0


@pytest.mark.parametrize("bad", (4, -1))
def test_a_rest_sel_that_is_no_state_fails(bad):
    with pytest.raises(ValueError):
        TrimPP(params(TrimRestSel=bad))


def _table_text(rows):
    return "code,rise_ps,fall_ps,high_ps,shift_ps\n" + "".join(
        f"{c},{r},{f},{f - r},{-(r + f) / 2}\n" for c, r, f in rows)


def test_a_measured_table_drives_the_plant(tmp_path):
    """A table whose rising edge moves 0.25 ps a code earlier, falling edge alike: the plant moves
    PH90's rising edge by the table (a convex end too: code 127 is 3 ps further)."""
    from kniq.trimplant import read_shift_table
    rows = [(c, -0.25 * (c - SMID) - (3.0 if c == 127 else 0.0), -0.25 * (c - SMID)) for c in range(128)]
    path = tmp_path / "sdac.csv"
    path.write_text(_table_text(rows))
    vs, vh = read_shift_table(path, SB)
    pl = TrimPlant(T, [T / 2] * 4, [0, T / 4, T / 2, 3 * T / 4], [linear_table(LD, DB)] * 4, [vs] * 4, [vh] * 4,
                   [(T / 2, T / 2, T / 4, T / 4)] * 4, duty_bits=DB, shift_bits=SB)
    h, r = pl.phases((DMID,) * 4, (SMID, 127, SMID, 0))
    assert r[1] == pytest.approx(T / 4 - (0.25 * 63 + 3.0) * PS)
    assert r[3] == pytest.approx(3 * T / 4 + 0.25 * 64 * PS)
    assert h[1] == pytest.approx(T / 2 + 3.0 * PS)        # the falling edge did not follow
    o = settled(pl)
    # every trip at the middle codes: each loop dithers about a step of zero and its mean rounds
    # (half to even) to 0 or +-1, the spread of the ring's closure to a code either way
    assert all(abs(c - SMID) <= 1 for c in o.shift)


@pytest.mark.parametrize("garble", ("header", "missing", "twice", "text", "nan", "mid", "inconsistent",
                                    "range", "nofile"))
def test_a_garbled_table_fails(tmp_path, garble):
    from kniq.trimplant import read_shift_table
    rows = [(c, -0.25 * (c - SMID), -0.25 * (c - SMID)) for c in range(128)]
    text = _table_text(rows)
    lines = text.splitlines()
    if garble == "header":
        lines[0] = "code,rise,fall,high,shift"
    elif garble == "missing":
        del lines[50]
    elif garble == "twice":
        lines[50] = lines[51]
    elif garble == "text":
        lines[50] = "49,0.1,x,0.2,0.3"
    elif garble == "nan":
        lines[50] = "49,nan,nan,nan,nan"
    elif garble == "mid":
        lines[1 + SMID] = f"{SMID},0.5,0.5,0.0,-0.5"
    elif garble == "inconsistent":
        lines[50] = "49,3.75,3.75,1.0,-3.75"
    elif garble == "range":
        lines[50] = "128,0,0,0,0"
    path = tmp_path / "sdac.csv"
    if garble != "nofile":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TrimPlantError):
        read_shift_table(path, SB)


def test_a_sampled_table_is_filled_in_linearly(tmp_path):
    from kniq.trimplant import read_shift_table
    rows = [(0, 32.0, 32.0), (32, 10.0, 12.0), (SMID, 0.0, 0.0), (127, -21.0, -21.0)]
    path = tmp_path / "s.csv"
    path.write_text(_table_text(rows))
    with pytest.raises(TrimPlantError):
        read_shift_table(path, SB)                       # codes missing, no interpolation asked
    vs, vh = read_shift_table(path, SB, interpolate=True)
    assert vs[16] == pytest.approx(-21.0e-12)             # halfway from 32 to 10 ps later
    assert vh[16] == pytest.approx(1.0e-12)               # halfway from 0 to 2 ps
    assert vs[96] == pytest.approx(21.0 * 32 / 63 * 1e-12)
    path.write_text(_table_text(rows[1:]))                # code 0 not measured
    with pytest.raises(TrimPlantError):
        read_shift_table(path, SB, interpolate=True)


def test_rounding_half_to_even_known_answers_and_symmetry():
    """round_half and round_quarter: the nearest integer, ties to the even one, the same in both
    signs (a floor would give -2 for -1.5 and -1 for -0.5 and lean every mean a quarter LSB low)."""
    halves = {3: 2, 1: 0, -1: 0, -3: -2, 5: 2, -5: -2, 4: 2, -4: -2, 7: 4, -7: -4, 0: 0}
    for s, want in halves.items():
        assert round_half(s) == want, s
        assert round_half(-s) == -round_half(s)
    quarters = {2: 0, 6: 2, 10: 2, -2: 0, -6: -2, 1: 0, 3: 1, 5: 1, 7: 2, -3: -1, -5: -1, -7: -2, 8: 2}
    for q, want in quarters.items():
        assert round_quarter(q) == want, q
        assert round_quarter(-q) == -round_quarter(q)
    # over all values the ties cancel: no lean
    assert sum(round_half(s) - s / 2 for s in range(-64, 64)) == pytest.approx(0.0, abs=0.51)


@pytest.mark.parametrize("slice_, x", ((0, 1.0), (3, 1.0), (1, -1.0), (2, -1.0)))
def test_the_ring_closure_is_spread_over_the_four_spacings(slice_, x):
    """One slice's chopped XOR trip x ps long (both chop states moved alike): its spacing rests
    about 3x/4 long and the other three x/4 short, whichever slice (slice 3, PH270 -> PH0, too).
    With three loops, slice 0's error landed whole on spacing 0 and, as the remainder, on spacing
    3 with the other sign; slice 3 was read by no loop."""
    p_trip = [0.0] * 4
    p_trip[slice_] = x
    pl = TrimPlant(T, [125 * PS] * 4, [0, 62.5 * PS, 125 * PS, 187.5 * PS], [linear_table(LD, DB)] * 4,
                   [linear_table(LS, SB)] * 4, [linear_table(0.0, SB)] * 4,
                   [(T / 2, T / 2, T / 4 + p_trip[k] * PS - 0.4 * PS, T / 4 + p_trip[k] * PS + 0.4 * PS)
                    for k in range(4)], duty_bits=DB, shift_bits=SB)
    o = settled(pl)
    s = pl.spacings(o.duty, o.shift)
    for k in range(4):
        want = (0.75 if k == slice_ else -0.25) * x * PS
        assert abs(s[k] - T / 4 - want) <= 0.3 * PS, (k, (s[k] - T / 4) / PS)


def test_the_fourth_loop_decides_in_configuration_b_only():
    """In a SEL 2 or 3 slot of configuration A loops 0 to 2 decide and loop 3 holds; in B loop 3
    alone decides."""
    trim = TrimPP()
    pl = plant(h0=(121.0, 123.0, 127.0, 129.0), r0=(0, 64.0, 124.0, 190.0))
    seen = {0: 0, 1: 0}
    for _ in range(60 * trim.slot_cycles):
        before = (trim.sc, trim.se, trim.cfg, trim.sel, trim.state, trim.cyc)
        o = trim.outputs()
        trim.step(pl.det(o.sel, o.duty, o.shift))
        sc, se, cfg, sel, state, cyc = before
        if state == trim.COUNT and cyc == trim.meas - 1 and sel in (2, 3):
            old, new = (sc, trim.sc) if sel == 2 else (se, trim.se)
            moved = [k for k in range(4) if old[k] != new[k]]
            assert all((k == 3) == bool(cfg) for k in moved), (cfg, moved)
            seen[cfg] += 1
    assert seen[0] > 4 and seen[1] > 4


def test_sat_rule_names_the_range():
    """A high time out of the duty DAC's reach: sat with rule 1 (range), and the schedule stops in
    the rest with sat standing until a clear."""
    short = (DMID + 20) * LD / PS
    trim = TrimPP()
    r = run_trim(plant(h0=(125.0 - short, 125.0, 125.0, 125.0)), trim)
    assert r["sat"] == 1 and r["outputs"].sat_rule == SAT_RANGE
    assert trim.state == trim.REST and trim.outputs().sel == P.TrimRestSel
    frozen = trim.outputs()
    for _ in range(50):
        trim.step((1, 0, 1, 0))
    assert trim.outputs() == frozen
    trim.step((0, 0, 0, 0), clr=1)
    assert trim.outputs().sat == 0 and trim.outputs().sat_rule == 0


def test_start_codes_and_a_start_from_them():
    """A trim started at another's means (start_codes, kniq_trim's DutyStartP and SpaceStartP) with
    first steps of one LSB settles near the same codes."""
    pl = plant(h0=(121.0, 123.0, 127.0, 129.0), r0=(0, 64.0, 124.0, 188.0), o=(0.8, -0.6, 0.4, 0.5))
    first = TrimPP()
    a = settled(pl, first)
    duty_start, space_start = first.start_codes()
    again = TrimPP(duty_start=duty_start, space_start=space_start, duty_step_init=1, shift_step_init=1)
    assert again.outputs().duty == a.duty
    b = settled(pl, again)
    assert max(abs(x - y) for x, y in zip(a.duty, b.duty)) <= 1
    assert max(abs(x - y) for x, y in zip(a.shift, b.shift)) <= 1
    with pytest.raises(ValueError):
        TrimPP(duty_start=(DMID,) * 3)
    with pytest.raises(ValueError):
        TrimPP(space_start=(1 << SB,) * 4)


def test_resume_runs_one_more_round_from_the_frozen_state():
    pl = plant(h0=(121.0, 123.0, 127.0, 129.0), o=(0.8, -0.6, 0.4, 0.5))
    trim = TrimPP()
    a = settled(pl, trim)
    trim.resume()
    assert trim.state == trim.WAIT and trim.sel == 0 and not trim.settled
    for _ in range(trim.round_cycles):
        o = trim.outputs()
        trim.step(pl.det(o.sel, o.duty, o.shift))
    duty, shift = trim.mean_codes()
    assert max(abs(x - y) for x, y in zip(a.duty, duty)) <= 1
    assert max(abs(x - y) for x, y in zip(a.shift, shift)) <= 1


@pytest.mark.parametrize("rate", (0, 1, 2, 3))
def test_the_wait_follows_rate(rate):
    trim = TrimPP(rate=rate)
    assert trim.wait == P[f"TrimWaitRate{rate}"]
    assert trim.slot_cycles == trim.wait + P.TrimMeasCycles
    with pytest.raises(ValueError):
        TrimPP(rate=4)
