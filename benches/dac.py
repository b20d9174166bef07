#!/usr/bin/env python3
"""Bench dac: the earlier correction DACs (kniq_dac, kniq_qdac) on their real nodes (transistors),
range and LSB, and the duty DAC's monotonicity under mismatch.

It characterises cells that are not in the IP: since commit 362a710 kniq_ana carries the
per-phase trim's kniq_ddac and kniq_sdac in their place (their bench is benches/act.py). The cells
are kept because the logic's present pair-mode plant (model/kniq/plant.py) and bench cosim_integ
still model them until the per-phase logic is built, and the datasheet's figures of them name
this bench's runs. The bench is in no configuration any more (it stood in signoff/kniq.toml, and
no row read it), and it does not run on today's tree: part 1 reads the analog IP through
benches/trimbench.py's copy of kniq_ana, whose DACs it steps by their pair-mode codes, and the IP
no longer has those DACs. Part 2 (one kniq_dac and kniq_bias on their own) needs no analog top, but
is reached only after part 1. To run it again, part 1 needs an analog top of its own with the
earlier DACs on the buffer inputs.

Part 1, no mismatch: the analog IP less its reference loop (benches/trimbench.py's copy of
kniq_ana) at 4 GHz, 50 % input, VCTRL held at the both-edge lock of the corner's band (the lock
search of trimbench), each phase into 8 fF and the detector. One transient steps the four duty
DACs together through the codes of CODES, then the quadrature DAC through QCODES; each segment's
edges are measured over 2 cycles, as shifts against the code-0 segment (positive = later):

    move_<c>_ph<k>_ps          half the change of phase k's high time at duty code c (positive
                               for S = 1: high time grows)
    rise_<c>_ph<k>_ps, fall_<c>_ph<k>_ps   the edges' shifts themselves
    range_pos_ps, range_neg_ps the smallest |move| at +31 and at -31 over the four phases
    step_ps                    the LSB at zero, (move(+1) - move(-1)) / 2, the largest of the four
    carry_rise_ps, carry_fall_ps, carry_move_ps   the smallest step from -15 to -16 and from
                               +15 to +16 of each edge's shift in its own direction and of the
                               move (negative: that edge steps back at the MSB carry)
    q_rise_<c>_ph<k>_ps, q_fall_<c>_ph<k>_ps, q_centre_<c>_pair_b_ps   the quadrature DAC
    q_lsb_centre_ps            the centre move of pair B against pair A a code, at +-31 / 31

Part 2, mismatch (SEEDS fixed seeds, delvtrand = agauss(0, 20 mV / sqrt(nfin)) on every
transistor): one DAC with kniq_bias, OUT held at vdd/2 by a source, the 63 signed codes stepped
through kit inverters in one transient (each code held 150 ps, its current averaged over the
last 100 ps); the current into OUT must rise strictly with the signed code:

    mm_monotonic_seeds         seeds whose current rises strictly over all 63 codes
    mm_dnl_worst_lsb           the worst step against the seed's mean LSB, less 1
    mm_seed<n>_lsb_ua, mm_seed<n>_dnl_lsb, mm_seed<n>_monotonic

It exits non-zero when a simulation fails or a waveform cannot be measured.
"""

import concurrent.futures
import resource
import sys

import numpy as np

import trimbench as tb
from kniq.measure import MeasureError, read_wrdata

BENCH = "dac"
CODES = (-31, -16, -15, -1, 1, 15, 16, 31)
QCODES = (-31, -1, 1, 31)
SEEDS = 3
T_CODE = 150e-12
T_AVG = 100e-12


def part1(corner):
    vctrl, band, _, _, _, _, _ = tb.lock_fixed(corner, None, tb.BAND[corner.process], 0.5, "nom")
    codes = [tb.ZERO] + [(c, c, c, c, 0) for c in CODES] + [(0, 0, 0, 0, q) for q in QCODES]
    starts, windows, t_stop = tb.plan([2 * tb.PERIOD] * len(codes), tb.PERIOD)
    segs = [(starts[k], vctrl, codes[k], t_stop) for k in range(len(codes))]
    data, _ = tb.run_phases(corner, None, band, segs, windows, 0.5, corner.folder / "dac_moves.sp", 2)
    zero = data[0]
    shift = {}
    for code, seg in zip(codes[1:], data[1:]):
        shift[code] = [(tb.wrap(seg.r_off[k] - zero.r_off[k]), tb.wrap(seg.f_off[k] - zero.f_off[k]))
                       for k in range(4)]
    print(f"band_used = {band}")
    print(f"vctrl_used_v = {vctrl:.5f}")
    print(f"line_delay_ps = {zero.delay * 1e12:.3f}")
    move = {}
    for c in CODES:
        r = shift[(c, c, c, c, 0)]
        move[c] = [(f - rr) / 2 for rr, f in r]
        for k in range(4):
            print(f"rise_{c}_ph{k}_ps = {r[k][0] * 1e12:.3f}")
            print(f"fall_{c}_ph{k}_ps = {r[k][1] * 1e12:.3f}")
            print(f"move_{c}_ph{k}_ps = {move[c][k] * 1e12:.3f}")
    print(f"range_pos_ps = {min(move[31]) * 1e12:.3f}")
    print(f"range_neg_ps = {max(move[-31]) * 1e12:.3f}")
    step = [(move[1][k] - move[-1][k]) / 2 for k in range(4)]
    print(f"step_ps = {max(step) * 1e12:.4f}")
    print(f"step_min_ps = {min(step) * 1e12:.4f}")
    rs = {c: shift[(c, c, c, c, 0)] for c in CODES}
    # in its own direction: S = 1 moves rising earlier (negative) and falling later (positive)
    carry_rise = min(min(rs[15][k][0] - rs[16][k][0], rs[-16][k][0] - rs[-15][k][0]) for k in range(4))
    carry_fall = min(min(rs[16][k][1] - rs[15][k][1], rs[-15][k][1] - rs[-16][k][1]) for k in range(4))
    carry_move = min(min(move[16][k] - move[15][k], move[-15][k] - move[-16][k]) for k in range(4))
    print(f"carry_rise_ps = {carry_rise * 1e12:.4f}")
    print(f"carry_fall_ps = {carry_fall * 1e12:.4f}")
    print(f"carry_move_ps = {carry_move * 1e12:.4f}")
    centre = {}
    for q in QCODES:
        r = shift[(0, 0, 0, 0, q)]
        for k in range(4):
            print(f"q_rise_{q}_ph{k}_ps = {r[k][0] * 1e12:.3f}")
            print(f"q_fall_{q}_ph{k}_ps = {r[k][1] * 1e12:.3f}")
        cen = [(rr + f) / 2 for rr, f in r]
        centre[q] = (cen[1] + cen[3]) / 2 - (cen[0] + cen[2]) / 2
        print(f"q_centre_{q}_pair_b_ps = {centre[q] * 1e12:.3f}")
    print(f"q_lsb_centre_ps = {(centre[-31] - centre[31]) / 62 * 1e12:.4f}")


def dc_deck(corner, seed, path):
    """One duty DAC and the bias, OUT at vdd/2, the 63 signed codes in a staircase."""
    order = list(range(-31, 32))
    times = [k * T_CODE for k in range(len(order))]
    lines = tb.header_lines(corner, seed, "duty DAC current over its codes")
    lines += ["xdut c_s c_d0 c_d1 c_d2 c_d3 c_d4 out vbncp vbpcp vdd 0 kniq_dac",
              "xbias vctrl en vbn vbp vbncp vbpcp vmid vdd 0 kniq_bias",
              "vdd vdd 0 {vdd}", "vdd_tb vdd_tb 0 {vdd}", "vctrl vctrl 0 0.3", "vout out 0 {vdd/2}"]
    lines += tb.driver("s_en", "0", "en")
    words = [tb.sign_magnitude(c, corner.dac_bits) for c in order]
    for bit in ["S"] + [f"D{k}" for k in range(corner.dac_bits)]:
        values = [w[0] if bit == "S" else w[1][int(bit[1:])] for w in words]
        comp = [corner.vdd * (1 - v) for v in values]
        lines += tb.driver(f"c_{bit.lower()}", f"pwl({tb.step_pwl(comp, times)})", f"c_{bit.lower()}")
    t_stop = len(order) * T_CODE
    wave = path.with_suffix(".txt").name
    lines += [".option method=trap rshunt=1e12", f".tran 1p {t_stop:.6e} 0 5p", ".control", "run",
              f"wrdata {wave} i(vout)", ".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return wave, order


def part2(corner, seed):
    path = corner.folder / f"dac_dc_s{seed:02d}.sp"
    wave, order = dc_deck(corner, seed, path)
    tb.run(path)
    t, (i_out,) = read_wrdata(path.parent / wave, 1)
    # ngspice: a source's current flows into its + node; the DAC sourcing into OUT pushes
    # current into vout's + node: positive i(vout) for S = 1
    cur = []
    for k in range(len(order)):
        sel = (t >= k * T_CODE + T_CODE - T_AVG) & (t <= (k + 1) * T_CODE)
        if np.count_nonzero(sel) < 3:
            raise MeasureError(f"seed {seed}: too few samples at code {order[k]}")
        cur.append(float(np.mean(i_out[sel])))
    cur = np.array(cur)
    steps = np.diff(cur)
    lsb = (cur[-1] - cur[0]) / (len(cur) - 1)
    return {"seed": seed, "monotonic": bool(np.all(steps > 0)), "lsb": lsb,
            "dnl": float(np.max(np.abs(steps / lsb - 1)))}


def main():
    if sys.argv[1:]:
        tb.fail(BENCH, "usage: benches/dac.py")
    try:
        nominal = tb.Corner(mismatch=False)
        part1(nominal)
        mm = tb.Corner(mismatch=True, netlist_name="cells_mismatch_dac.spice")
        with concurrent.futures.ThreadPoolExecutor(max_workers=tb.PARALLEL) as pool:
            rows = list(pool.map(lambda s: part2(mm, s), range(1, SEEDS + 1)))
    except (tb.BenchError, MeasureError) as error:
        tb.fail(BENCH, str(error))
    for r in rows:
        print(f"mm_seed{r['seed']}_lsb_ua = {r['lsb'] * 1e6:.4f}")
        print(f"mm_seed{r['seed']}_dnl_lsb = {r['dnl']:.3f}")
        print(f"mm_seed{r['seed']}_monotonic = {int(r['monotonic'])}")
    print(f"mm_seeds = {SEEDS}")
    print(f"mm_monotonic_seeds = {sum(r['monotonic'] for r in rows)}")
    print(f"mm_dnl_worst_lsb = {max(r['dnl'] for r in rows):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
