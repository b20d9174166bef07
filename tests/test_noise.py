"""Tests of the random-jitter estimate's combination: signals with known answers, tight enough to
catch a factor of 2; both orders where a worst is picked; missing or garbled input, which must
fail."""

import math

import numpy as np
import pytest

from kniq import noise as nz
from kniq.noise import NoiseError

T = 250e-12          # 4 GHz
N = 20               # phases a cycle


def phases(n=N):
    return np.arange(n) * T / n


def window_isf(h0, first, count, n=N, lags=1):
    """An ISF of h0 s/C over `count` consecutive phases from `first`, zero elsewhere, lag 0."""
    h = np.zeros((n, lags))
    h[first:first + count, 0] = h0
    return h


def test_white_source_with_known_isf_gives_known_rms():
    h0, w = 2e4, 1e-22          # 20 ps/fC over 5 phases (62.5 ps); 1e-22 A^2/Hz white
    count = 5
    f = np.geomspace(1e6, 2e9, 400)
    e = nz.closed_loop_isf(window_isf(h0, 3, count), np.zeros((N, 1)), 0.0, f, T, None)
    psd = nz.time_error_psd(e, phases(), np.full(N, w), np.zeros(N), f, T)
    rms = nz.integrate_rms(f, psd, 1e6, 2e9)
    # variance per edge: two-sided density W/2 times the integral of h^2 over the window, of
    # which the band 1 MHz to 1/(2T) holds the share 1 - 2 T 1 MHz
    width = count * T / N
    expected = math.sqrt(w / 2 * h0 ** 2 * width * (1 - 2 * T * 1e6))
    assert rms == pytest.approx(expected, rel=1e-3)
    assert psd == pytest.approx(np.full(f.size, T * w * h0 ** 2 * width), rel=1e-9)


def test_white_rms_agrees_with_a_seeded_monte_carlo():
    """Each edge's error is the integral of h i over the cycle with white i of one-sided PSD W."""
    rng = np.random.default_rng(7)
    h0, w, count = 3e4, 4e-22, 4
    sub = 50                                  # samples a phase step
    dt = T / N / sub
    h = np.repeat(window_isf(h0, 2, count)[:, 0], sub)
    i = rng.normal(0.0, math.sqrt(w / 2 / dt), size=(4000, h.size))
    y = i @ h * dt
    f = np.linspace(1 / (4 * T) * 1e-6, 1 / (2 * T), 50)
    e = nz.closed_loop_isf(window_isf(h0, 2, count), np.zeros((N, 1)), 0.0, f, T, None)
    psd = nz.time_error_psd(e, phases(), np.full(N, w), np.zeros(N), f, T)
    rms = nz.integrate_rms(f, psd, f[0], f[-1])
    assert np.std(y) == pytest.approx(rms, rel=0.05)


def test_twice_the_sensitivity_twice_the_rms_and_twice_the_noise_root_two():
    f = nz.frequency_grid(4e9)
    base = window_isf(1e4, 0, 6)
    def rms(h, w):
        e = nz.closed_loop_isf(h, np.zeros((N, 1)), 0.0, f, T, None)
        return nz.integrate_rms(f, nz.time_error_psd(e, phases(), np.full(N, w), np.full(N, w * 1e7), f, T),
                                1e6, 2e9)
    r = rms(base, 1e-22)
    assert rms(2 * base, 1e-22) == pytest.approx(2 * r, rel=1e-9)
    assert rms(base, 4e-22) == pytest.approx(2 * r, rel=1e-9)
    assert rms(base, 2e-22) == pytest.approx(math.sqrt(2) * r, rel=1e-9)


def test_flicker_follows_the_isf_mean():
    f = np.array([1e6, 1e7])
    fl = np.full(N, 1e-15)                      # F / f, A^2
    balanced = window_isf(1e4, 0, 3) - window_isf(1e4, 10, 3)   # rising and falling cancel
    one_signed = window_isf(1e4, 0, 3)
    for h, mean in ((balanced, 0.0), (one_signed, 1e4 * 3 / N)):
        e = nz.closed_loop_isf(h, np.zeros((N, 1)), 0.0, f, T, None)
        psd = nz.time_error_psd(e, phases(), np.zeros(N), fl, f, T)
        expected = (mean * T) ** 2 * 1e-15 / f
        assert psd == pytest.approx(expected, rel=1e-9, abs=1e-60)


def test_loop_high_passes_what_it_corrects_and_passes_the_rest():
    a = 0.065
    f = np.array([1e6, a / (2 * np.pi * T), 2e9])
    l = nz.loop_transfer(f, T, a)
    assert abs(l[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(1 - l[1]) == pytest.approx(1 / math.sqrt(2), rel=0.05)   # -3 dB at a f_in / 2 pi
    assert abs(l[2]) == pytest.approx(a / (2 - a), rel=1e-6)            # z = -1
    # a source that moves the phase by exactly its share of the line delay is removed at low f
    h_d = window_isf(1e4, 4, 4)
    share = 0.75
    e = nz.closed_loop_isf(share * h_d, h_d, share, f, T, a)
    e_open = nz.closed_loop_isf(share * h_d, h_d, share, f, T, None)
    z = np.exp(2j * np.pi * f[0] * T)
    high_pass = abs(z - 1) / abs(z - 1 + a)             # about 2 pi f T / a = 0.024 at 1 MHz
    assert np.max(np.abs(e[:, 0])) == pytest.approx(high_pass * np.max(np.abs(e_open[:, 0])), rel=1e-6)
    assert high_pass < 0.03
    assert np.max(np.abs(e[:, 2])) == pytest.approx(np.max(np.abs(e_open[:, 2])) * 2 / (2 - a), rel=1e-6)
    # with the share's sign wrong the low frequencies double instead
    e_bad = nz.closed_loop_isf(share * h_d, h_d, -share, f, T, a)
    assert np.max(np.abs(e_bad[:, 0])) == pytest.approx(2 * np.max(np.abs(e_open[:, 0])), rel=1e-3)


def test_lags_delay_the_response():
    f = np.array([1e8])
    h = np.zeros((N, 2))
    h[0, 1] = 1.0
    hx = nz.lag_transform(h, f, T)
    assert hx[0, 0] == pytest.approx(np.exp(-2j * np.pi * 1e8 * T))


def test_split_white_flicker_recovers_both_parts():
    f = np.geomspace(1e6, 1e9, 7)
    w, fl = 2e-24, 3e-17
    d = np.sqrt(w + fl / f)
    rw, rf = nz.split_white_flicker(f, d)
    assert rw == pytest.approx(w, rel=1e-6)
    assert rf == pytest.approx(fl, rel=1e-6)
    assert nz.split_white_flicker(f, np.sqrt(np.full(7, w))) == pytest.approx((w, 0.0), rel=1e-6, abs=1e-40)


def test_worst_phase_in_both_orders():
    assert nz.worst({"PH0": 0.2, "PH90": 0.4}) == "PH90"
    assert nz.worst({"PH90": 0.4, "PH0": 0.2}) == "PH90"
    assert nz.worst({"PH0": 0.5, "PH90": 0.4}) == "PH0"
    with pytest.raises(NoiseError):
        nz.worst({})


def test_event_rows_lags_and_line_delay():
    t0 = 0.0
    ref = {"ref": 10e-12, "ref_n": 135e-12, "fb": 9e-12, "fb_n": 134e-12}
    pairs = nz.pfd_pairs(ref, T)
    # a kick in cycle 3 at phase 100 ps: FB_N's edge of cycle 3 moves by +2 ps, FB's of cycle 4
    # by +1 ps (for 0.1 fC)
    ev = nz.Event("x", 3 * T + 100e-12, {"fb_n": [(3 * T + 134e-12, 2e-12)], "ref_n": [(3 * T + 135e-12, 0.0)],
                                          "ref": [(4 * T + 10e-12, 0.0)], "fb": [(4 * T + 9e-12, 1e-12)]},
                  0.1e-15, "x", 3 * T + 100e-12)
    rows, d = nz.event_rows(ev, ref, t0, T, 3, pairs)
    assert rows["fb_n"] == pytest.approx([2e-12 / 0.1e-15, 0, 0])
    assert rows["fb"] == pytest.approx([0, 1e-12 / 0.1e-15, 0])
    # D: half of FB_N - REF_N at lag 0, half of FB - REF at lag 1
    assert d == pytest.approx([1e-12 / 0.1e-15, 0.5e-12 / 0.1e-15, 0])


def test_mirror_names_and_twin_events():
    assert nz.mirror("t1p") == "t1n"
    assert nz.mirror("rx_n") == "rx_p"
    assert nz.mirror("xbuf0p_mid") == "xbuf0n_mid"
    assert nz.mirror("vbn") == "vbn"
    assert nz.mirror("ref") == "ref_n" and nz.mirror("fb_n") == "fb"
    assert nz.mirror("ph90") == "ph270" and nz.mirror("bi180") == "bi0"
    assert nz.mirror("tap0p_midl") == "tap0n_midl"
    with pytest.raises(NoiseError):
        nz.mirror("vctrl")
    ev = nz.Event("t1p", 1e-9, {"t2p": [(1.05e-9, 1e-12)]}, 1e-16, "t1p", 1e-9)
    tw = nz.mirrored(ev, T)
    assert tw.node == "t1n" and tw.time_s == pytest.approx(1e-9 + T / 2)
    assert tw.shifts == {"t2n": [(pytest.approx(1.05e-9 + T / 2), 1e-12)]}
    assert tw.port == "t1p"


def test_flatten_names_inner_nets_and_keeps_the_kind():
    lib = nz._subckts(".subckt inv A Y VDD VSS\nNp Y A VDD VDD pmos_lvt l=20n nfin=2\n"
                      "Nn Y A VSS VSS nmos_lvt l=20n\n+ nfin=2\nCw mid VSS {c_wire*wire_k}\n.ends inv\n")
    lines = nz.flatten("xb", "inv", ["a", "y", "vdd", "0"], lib)
    assert lines == ["Np_xb y a vdd vdd pmos_lvt l=20n nfin=2", "Nn_xb y a 0 0 nmos_lvt l=20n nfin=2",
                     "Cw_xb xb_mid 0 {c_wire*wire_k}"]
    with pytest.raises(NoiseError):
        nz.flatten("xb", "inv", ["a", "y"], lib)
    with pytest.raises(NoiseError):
        nz.flatten("xb", "nothere", ["a"], lib)


def test_reference_edges_follow_a_drift():
    pl = nz.plan(T)
    t = np.arange(0, pl.t_stop_s, 0.5e-12)
    drift = 1e-4                                  # 0.1 ps a ns
    phase = 60e-12 + drift * t
    x = np.mod(t - phase, T)
    # trapezoid clock, 10 ps edges: the rising crossing is 5 ps after the phase
    v = 0.7 * np.where(x < T / 2, np.clip(x / 10e-12, 0, 1), np.clip(1 - (x - T / 2) / 10e-12, 0, 1))
    r = nz.reference_edges(t, v, 0.7, pl, "x")
    assert r.spread_s == pytest.approx(drift * T, rel=0.05)      # the drift within one block
    first, last = pl.refs[0][0], pl.refs[-1][0]
    for t_edge in (first + 3e-9, 0.5 * (first + last), last):
        expected = 60e-12 + 5e-12 + drift * t_edge
        k = np.rint((t_edge - expected) / T)
        assert r.time(t_edge, pl.t0_s, T) == pytest.approx(expected + k * T, abs=0.02e-12)
    with pytest.raises(NoiseError):
        nz.reference_edges(t, np.zeros_like(t), 0.7, pl, "flat")


@pytest.mark.parametrize("call", [
    lambda: nz.time_error_psd(np.zeros((N, 3)), phases(), np.ones(N), np.ones(N), np.ones(2), T),
    lambda: nz.time_error_psd(np.zeros((N, 2)), phases(), -np.ones(N), np.ones(N), np.ones(2), T),
    lambda: nz.time_error_psd(np.full((N, 2), np.nan), phases(), np.ones(N), np.ones(N), np.ones(2), T),
    lambda: nz.time_error_psd(np.zeros((N, 2)), phases()[::-1], np.ones(N), np.ones(N), np.ones(2), T),
    lambda: nz.integrate_rms(np.geomspace(1e7, 2e9, 10), np.ones(10)),
    lambda: nz.integrate_rms(np.geomspace(1e6, 2e9, 10), np.r_[np.ones(9), np.nan]),
    lambda: nz.integrate_rms(np.geomspace(1e6, 2e9, 10), np.ones(9)),
    lambda: nz.split_white_flicker(np.geomspace(1e6, 1e9, 7), np.r_[np.ones(6), np.inf]),
    lambda: nz.split_white_flicker(np.geomspace(1e6, 1e9, 2), np.ones(2)),
    lambda: nz.split_white_flicker(np.geomspace(1e6, 1e9, 7), np.array([1, 5, 1, 5, 1, 5, 1.0])),
    lambda: nz.loop_transfer(1e6, T, 0.0),
    lambda: nz.loop_transfer(1e6, T, 2.5),
    lambda: nz.lag_transform(np.zeros(5), np.ones(2), T),
])
def test_garbled_input_fails(call):
    with pytest.raises(NoiseError):
        call()


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(NoiseError):
        nz.rj_estimate(tmp_path / "no_header", tmp_path / "no_netlist", tmp_path / "run", 3, 0.35, 0.065, 4e9, 0.7)
    bad = tmp_path / "noise.dat"
    bad.write_text("1e6 2e-12\n1e7 garbled\n")
    with pytest.raises(NoiseError):
        nz.read_spectrum(bad)


def test_plan_steps_every_group_evenly_across_the_cycle():
    pl = nz.plan(T)
    for node, times in pl.kicks.items():
        ph = np.sort(np.mod(np.array(times) - pl.t0_s, T))
        n = len(times)
        assert ph == pytest.approx(np.arange(n) * T / n + ph[0], abs=1e-18)
        gaps = np.diff(times)
        assert np.all(gaps >= 0.55 * T - 1e-18)          # each kick has its window to itself
    with pytest.raises(NoiseError):
        nz.plan(T, n_bias=8)                              # 2.2 x 8 is not a whole number of steps


def test_upstream_edges_move_with_ref_and_ph0():
    ref = {"ref": 10e-12, "ref_n": 135e-12, "fb": 9e-12, "fb_n": 134e-12,
           "ph0": 40e-12, "ph90": 102e-12, "ph180": 165e-12, "ph270": 227e-12}
    ev = nz.Event("t0p", 1e-9, {"ref": [(1.01e-9, 1e-12)], "ref_n": [], "ph0": [(1.04e-9, 2e-12)], "ph180": []},
                  1e-16, "t0p", 1e-9)
    up = nz.upstream(ev, ref, T)
    assert up.shifts["ph90"] == [(pytest.approx(1.04e-9 + 62e-12), 2e-12)]
    assert up.shifts["fb_n"] == [(pytest.approx(1.01e-9 + 124e-12), 1e-12)]
    assert up.shifts["fb"] == [] and up.shifts["ph270"] == []


def test_derived_events_give_every_twin_and_like_node_once():
    ref = {"ref": 10e-12, "ref_n": 135e-12, "fb": 9e-12, "fb_n": 134e-12,
           "ph0": 40e-12, "ph90": 102e-12, "ph180": 165e-12, "ph270": 227e-12}
    def ev(node, taps, port=None, t=1e-9):
        return nz.Event(node, t, {tap: [(t + 50e-12, 1e-12)] for tap in taps}, 1e-16, port or node, t)
    measured = [ev("tsp", nz.UP), ev("t0p", nz.UP), ev("t1p", nz.LINE_TAPS), ev("t2p", nz.LINE_TAPS),
                ev("tap0p_midb", ("ph0",)), ev("xbuf180_mid", ("ph180",), port="xbuf0_mid"),
                ev("tap0p_midl", ("ref",)), ev("bi0", ("ph0",)), ev("ph180", ("ph180",), port="ph0"),
                ev("ref", ("ref",)), ev("vbn", nz.EDGE_NODES), ev("vbp", nz.EDGE_NODES)]
    out = nz.derived_events(measured, ref, T)
    nodes = sorted(e.node for e in out)
    assert len(nodes) == len(set(nodes))
    # 10 P-side line nodes measured or twinned, 8 derived, each with an N twin, and 2 bias nodes
    assert len(nodes) == 2 * (10 + len(nz.DERIVED)) + 2
    by = {e.node: e for e in out}
    # xbuf180_mid was kicked: its P twin xbuf0_mid is half a period later, on PH0, reading xbuf0_mid
    assert by["xbuf0_mid"].time_s == pytest.approx(1e-9 + T / 2)
    assert set(by["xbuf0_mid"].shifts) == {"ph0"} and by["xbuf0_mid"].port == "xbuf0_mid"
    # t3p acts on FB_N as t1p on PH90, two cells (half of REF to FB_N) later, reading t1p's noise
    assert set(by["t3p"].shifts) == {"fb_n", "fb"} and by["t3p"].port == "t1p"
    assert by["t3p"].time_s == pytest.approx(1e-9 + 62e-12)
    # upstream kicks move the edges after REF and PH0
    assert set(by["t0p"].shifts) == set(nz.EDGE_NODES)
    assert set(by["t0n"].shifts) == set(nz.EDGE_NODES)


def test_a_flat_spectrum_gives_the_white_formula_and_a_lowpass_cuts_above_its_pole():
    f = nz.frequency_grid(4e9)
    h = window_isf(2e4, 3, 5)
    e = nz.closed_loop_isf(h, np.zeros((N, 1)), 0.0, f, T, None)
    w = 1e-22
    white = nz.time_error_psd(e, phases(), np.full(N, w), np.zeros(N), f, T)
    flat = nz.spectrum_psd(e, phases(), np.full((N, f.size), w), f, T)
    assert flat == pytest.approx(white, rel=1e-12)
    pole = 100e6
    low = nz.spectrum_psd(e, phases(), np.tile(w / (1 + (f / pole) ** 2), (N, 1)), f, T)
    assert low[0] == pytest.approx(white[0], rel=1e-3)
    k = np.argmin(np.abs(f - pole))
    assert low[k] / white[k] == pytest.approx(1 / (1 + (f[k] / pole) ** 2), rel=1e-9)
    rms_low = nz.integrate_rms(f, low, 1e6, 2e9)
    rms_white = nz.integrate_rms(f, white, 1e6, 2e9)
    # the share of a one-pole spectrum's power from 1 MHz to 2 GHz: pole (atan(2G/pole) - atan(1M/pole)) / 2 GHz
    share = pole * (math.atan(2e9 / pole) - math.atan(1e6 / pole)) / (2e9 - 1e6)
    assert (rms_low / rms_white) ** 2 == pytest.approx(share, rel=0.01)


def test_a_stationary_port_uses_its_spectrum_and_matches_a_white_port():
    f = nz.frequency_grid(4e9)
    h = window_isf(3e4, 0, N)
    resp = nz.Response("vbp", phases(), {"ph270": h}, np.zeros((N, 1)), "vbp", phases())
    bp = np.array([0.0, T / 2])
    w = np.array([2e-22, 2e-22])
    plain = nz.source_psd(resp, "ph270", 1.0, {"vbp": (bp, w, np.zeros(2))}, f, T, None)
    spec = nz.source_psd(resp, "ph270", 1.0, {"vbp": (bp, w, np.zeros(2), np.tile(w[:, None], (1, f.size)))}, f, T, None)
    assert spec == pytest.approx(plain, rel=1e-12)
    half = nz.source_psd(resp, "ph270", 1.0, {"vbp": (bp, w, np.zeros(2), np.tile(w[:, None] / 2, (1, f.size)))}, f, T, None)
    assert half == pytest.approx(plain / 2, rel=1e-12)
    with pytest.raises(NoiseError):                       # a spectrum on another grid
        nz.source_psd(resp, "ph270", 1.0, {"vbp": (bp, w, np.zeros(2), np.ones((2, 3)))}, f, T, None)


def test_resample_spectrum_is_exact_for_a_power_law_and_refuses_a_short_or_bad_one():
    fm = np.geomspace(1e6, 3e9, 36)
    d = np.sqrt(1e-16 / fm)                          # PSD 1e-16 / f
    f = nz.frequency_grid(4e9)
    assert nz.resample_spectrum(fm, d, f) == pytest.approx(1e-16 / f, rel=1e-9)
    with pytest.raises(NoiseError):
        nz.resample_spectrum(fm[fm < 1.99e9], d[fm < 1.99e9], f)      # ends short of 2 GHz
    with pytest.raises(NoiseError):
        nz.resample_spectrum(fm, np.r_[d[:-1], 0.0], f)
    with pytest.raises(NoiseError):
        nz.resample_spectrum(fm[::-1], d, f)


def _fake_deck(tmp_path, monkeypatch, only=None):
    """noise_deck on a stand-in circuit (two held nets, one of them a noise port), ten points."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* stand-in\n")
    monkeypatch.setattr(nz, "circuit", lambda netlist_text, line_text, *codes, dac_net=None: (["* the circuit"], ["t0p", "vbn"]))
    points = [{"t0p": 0.1 + 0.01 * p, "vbn": 0.3, "ckp": 0.0, "ckn": 0.7} for p in range(nz.N_BIAS)]
    return nz.noise_deck("header.spice", str(netlist), 2, 0.25, points, nz.noise_files(), only=only)


def _analyses(deck):
    return [line for line in deck.splitlines() if line.startswith(("noise ", "wrdata ", "alter ", "* bias point"))]


def test_the_noise_decks_split_the_points_without_changing_a_run(tmp_path, monkeypatch):
    # the groups hold each bias point once, and together run what the one deck runs, in its order
    assert sorted(p for g in nz.NOISE_DECK_POINTS for p in g) == list(range(nz.N_BIAS))
    whole = _analyses(_fake_deck(tmp_path, monkeypatch))
    parts = []
    for group in nz.NOISE_DECK_POINTS:
        deck = _fake_deck(tmp_path, monkeypatch, only=group)
        parts += _analyses(deck)
        ran = sorted(int(line.split()[-1]) for line in deck.splitlines() if line.startswith("* bias point"))
        assert ran == sorted(group)
    assert parts == whole
    # the stationary ports' longer sweeps at points 0 and N_BIAS // 2 only, the other ports at all
    n_stat = len(nz.STATIONARY_PORTS)
    n_meas = len(nz.MEASURED_PORTS)
    assert sum(nz.NOISE_FREQS_STATIONARY in line for line in whole) == 2 * n_stat
    assert sum(nz.NOISE_FREQS_MEASURED in line for line in whole) == nz.N_BIAS * n_meas
    assert sum(nz.NOISE_FREQS in line for line in whole) == nz.N_BIAS * (len(nz.NOISE_PORTS) - n_stat - n_meas)


@pytest.mark.parametrize("only", [(), (nz.N_BIAS,), (-1, 2)])
def test_a_deck_of_points_that_do_not_exist_fails(tmp_path, monkeypatch, only):
    with pytest.raises(NoiseError):
        _fake_deck(tmp_path, monkeypatch, only=only)


def test_the_estimates_runs_go_through_the_pool_and_a_failed_deck_fails(tmp_path, monkeypatch):
    # a stand-in for ngspice: the kick run prints every held net's value at every bias point (as
    # its .meas lines do), each .noise deck prints its name; noise_1.sp fails where FAIL_DECK says
    import os
    from kniq.pool import Pool
    bindir = tmp_path / "bin"
    bindir.mkdir()
    meas = "\n".join(f"h{p}_{n} = {0.1 + 0.01 * p:.4f}" for p in range(nz.N_BIAS) for n in ("t0p", "vbn", "ckp", "ckn"))
    (bindir / "ngspice").write_text("#!/bin/sh\n"
                                    f"case \"$2\" in kick.sp) printf '%s\\n' '{meas}';;\n"
                                    "  \"$FAIL_DECK\") echo 'Error: stand-in failure'; exit 1;;\n"
                                    "  *) echo \"ran $2\";; esac\n")
    (bindir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(nz, "circuit", lambda netlist_text, line_text, *codes, dac_net=None: (["* the circuit"], ["t0p", "vbn"]))
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    args = (str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))
    monkeypatch.setenv("FAIL_DECK", "none")
    with Pool(3) as pool:
        nz.rj_runs(*args, tmp_path / "run", 2, 0.25, 4e9, 0.7, pool=pool)
        assert pool.runs == 1 + len(nz.NOISE_DECK_POINTS)
    for k in range(len(nz.NOISE_DECK_POINTS)):
        assert f"ran noise_{k}.sp" in (tmp_path / "run" / f"noise_{k}.log").read_text()
    monkeypatch.setenv("FAIL_DECK", "noise_1.sp")
    with Pool(3) as pool:
        with pytest.raises(NoiseError, match="noise_1.sp"):
            nz.rj_runs(*args, tmp_path / "run2", 2, 0.25, 4e9, 0.7, pool=pool)
    # without a pool, one run after the other: the same decks
    monkeypatch.setenv("FAIL_DECK", "none")
    nz.rj_runs(*args, tmp_path / "run3", 2, 0.25, 4e9, 0.7)
    for k in range(len(nz.NOISE_DECK_POINTS)):
        assert (tmp_path / "run3" / f"noise_{k}.sp").read_text() == (tmp_path / "run" / f"noise_{k}.sp").read_text()


# ---- The trim DACs: a spectrum as measured through every alias, and the phase path's decks ----

def test_alias_sum_of_a_flat_spectrum_is_the_white_formula():
    f = nz.frequency_grid(4e9)
    h = window_isf(2e4, 3, 5)
    e = nz.closed_loop_isf(h, np.zeros((N, 1)), 0.0, f, T, None)
    w = 1e-22
    white = nz.time_error_psd(e, phases(), np.full(N, w), np.zeros(N), f, T)
    flat = nz.alias_psd(e, phases(), lambda nu: np.full((N, nu.size), w), f, T)
    assert flat == pytest.approx(white, rel=1e-9)


def test_alias_sum_of_a_slow_spectrum_is_the_slow_sensitivity_times_the_current():
    # a slow source moves the edge by the ISF's sum (its sensitivity to a slow current) times the
    # current: |h0 count T / N|^2 S(f), a share count / N of the white formula's T h0^2 width S
    f = np.array([1e6, 1e7])
    h0, count, w0, pole = 2e4, 5, 1e-22, 5e6
    h = window_isf(h0, 3, count)
    e = nz.closed_loop_isf(h, np.zeros((N, 1)), 0.0, f, T, None)
    slow = lambda nu: np.tile(w0 / (1 + (nu / pole) ** 2), (N, 1))
    got = nz.alias_psd(e, phases(), slow, f, T)
    expected = (h0 * count * T / N) ** 2 * w0 / (1 + (f / pole) ** 2)
    assert got == pytest.approx(expected, rel=1e-3)
    white = nz.time_error_psd(e, phases(), np.full(N, w0), np.zeros(N), f, T)
    assert got[0] / white[0] == pytest.approx(count / N * (1 / (1 + (1e6 / pole) ** 2)), rel=1e-3)


def test_alias_sum_agrees_with_a_seeded_monte_carlo_of_a_slow_source():
    """A first-order low-passed white current (pole 300 MHz, far below 1 / T) through an ISF of a
    quarter period: the edges' rms against the alias sum over 0 to 1 / (2 T)."""
    rng = np.random.default_rng(11)
    h0, count, w0, pole = 3e4, 5, 4e-22, 300e6
    sub = 20
    dt = T / N / sub
    n_cycles = 6000
    tau = 1 / (2 * math.pi * pole)
    # AR(1) of the one-pole spectrum w0 / (1 + (f / pole)^2): variance w0 / (4 tau)
    rho = math.exp(-dt / tau)
    from scipy.signal import lfilter
    x = rng.normal(0.0, 1.0, size=n_cycles * N * sub)
    i = lfilter([math.sqrt(1 - rho ** 2) * math.sqrt(w0 / (4 * tau))], [1, -rho], x)
    weights = np.repeat(window_isf(h0, 2, count)[:, 0], sub)
    y = i.reshape(n_cycles, N * sub) @ weights * dt
    f = np.geomspace(1e5, 1 / (2 * T), 400)
    e = nz.closed_loop_isf(window_isf(h0, 2, count), np.zeros((N, 1)), 0.0, f, T, None)
    spec = lambda nu: np.tile(w0 / (1 + (nu / pole) ** 2), (N, 1))
    rms = nz.integrate_rms(f, nz.alias_psd(e, phases(), spec, f, T), f[0], f[-1])
    assert np.std(y) == pytest.approx(rms, rel=0.08)
    # the white formula would claim some twice as much here (N / count = 4 in power)
    white = nz.integrate_rms(f, nz.time_error_psd(e, phases(), np.full(N, w0), np.zeros(N), f, T), f[0], f[-1])
    assert white > 1.5 * np.std(y)


def test_measured_spectrum_interpolates_frequency_and_phase_and_refuses_what_it_does_not_span():
    fm = np.geomspace(1e6, 50e9, 48)
    bp = np.array([0.0, T / 2])
    psd = np.vstack([1e-16 / fm, 3e-16 / fm])              # 1/f, the second point three times the first
    spec = nz.measured_spectrum(nz.Measured(bp, fm, psd), np.array([0.0, T / 4, T / 2, 3 * T / 4]), T)
    nu = np.array([2e6, 7e9])
    got = spec(nu)
    assert got[0] == pytest.approx(1e-16 / nu, rel=1e-9)
    assert got[1] == pytest.approx(2e-16 / nu, rel=1e-9)    # halfway: the mean of the two
    assert got[2] == pytest.approx(3e-16 / nu, rel=1e-9)
    assert got[3] == pytest.approx(2e-16 / nu, rel=1e-9)    # periodic: halfway back to point 0
    with pytest.raises(NoiseError):
        spec(np.array([60e9]))
    with pytest.raises(NoiseError):
        spec(np.array([0.5e6]))
    with pytest.raises(NoiseError):
        nz.measured_spectrum(nz.Measured(bp, fm, np.vstack([psd[0], np.r_[psd[1][:-1], 0.0]])), phases(), T)
    with pytest.raises(NoiseError):
        nz.measured_spectrum(nz.Measured(bp, fm[::-1], psd), phases(), T)


def test_a_measured_port_goes_through_the_alias_sum():
    f = nz.frequency_grid(4e9)
    h = window_isf(3e4, 4, 6)
    resp = nz.Response("bi0:dacs", phases(), {"ph0": h}, np.zeros((N, 1)), nz.DAC_PORT, phases())
    fm = np.geomspace(1e6, 50e9, 48)
    meas = nz.Measured(np.arange(nz.N_BIAS) * T / nz.N_BIAS, fm, np.full((nz.N_BIAS, fm.size), 2e-22))
    got = nz.source_psd(resp, "ph0", 1.0, {nz.DAC_PORT: meas}, f, T, None)
    e = nz.closed_loop_isf(h, np.zeros((N, 1)), 0.0, f, T, None)
    assert got == pytest.approx(nz.time_error_psd(e, phases(), np.full(N, 2e-22), np.zeros(N), f, T), rel=1e-9)
    short = nz.Measured(meas.phase_s, fm[fm < 10e9], meas.psd_a2_hz[:, fm < 10e9])
    with pytest.raises(NoiseError):                    # the aliases reach 40 GHz at 20 kicks a period
        nz.source_psd(resp, "ph0", 1.0, {nz.DAC_PORT: short}, f, T, None)


def test_slow_sensitivity_is_the_isf_sum_with_its_sign():
    h = window_isf(-2e4, 3, 5, lags=2)
    h[4, 1] = -1e4
    resp = nz.Response("bi0", phases(), {"ph0": h}, np.zeros((N, 2)), "bi0", phases())
    assert nz.slow_sensitivity(resp, "ph0", T) == pytest.approx((-2e4 * 5 - 1e4) * T / N, rel=1e-12)
    with pytest.raises(NoiseError):
        nz.slow_sensitivity(resp, "ph90", T)


def test_every_buffer_input_carries_the_dacs_as_a_source_and_a_missing_one_fails():
    base = {n: nz.Response(n, phases(), {"ph0": window_isf(1e4, 0, 2)}, np.zeros((N, 1)), n, phases())
            for n in nz.DAC_NODES}
    dacs = nz.dac_responses(base)
    assert sorted(dacs) == sorted(f"{n}:dacs" for n in nz.DAC_NODES)
    assert all(r.port == nz.DAC_PORT for r in dacs.values())
    assert dacs["bi90:dacs"].taps is base["bi90"].taps
    assert nz.SOURCE_OF[nz.DAC_PORT] == "trim DACs"
    del base["bi270"]
    with pytest.raises(NoiseError):
        nz.dac_responses(base)


def _bits_of(lines, prefix, bits):
    """The code that the kit-inverter drivers give: a source at 0 V is a bit at 1."""
    value = 0
    for line in lines:
        toks = line.split()
        if toks[0].startswith(f"V{prefix}"):
            bit = int(toks[0][len(prefix) + 1:])
            if toks[3] == "0":
                value |= 1 << bit
    assert sum(1 for ln in lines if ln.startswith(f"V{prefix}")) == bits
    return value


@pytest.mark.parametrize("duty, shift", [(256, 64), (300, 17), (0, 127)])
def test_the_phase_path_drives_each_dac_at_its_code(duty, shift):
    lines = nz.phase_path(duty, shift)
    for k in range(4):
        assert _bits_of(lines, f"cdu{k}_", nz.DUTY_BITS) == duty
        assert _bits_of(lines, f"csh{k}_", nz.SHIFT_BITS) == shift
    assert _bits_of(lines, "csel", 2) == nz.TRIM_REST_SEL
    dd = [ln for ln in lines if ln.startswith("xddac")]
    sd = [ln for ln in lines if ln.startswith("xsdac")]
    assert [ln.split()[-4] for ln in dd] == ["bi0", "bi90", "bi180", "bi270"]
    assert [ln.split()[-5:-3] for ln in sd] == [["bi0", "ph0"], ["bi90", "ph90"], ["bi180", "ph180"], ["bi270", "ph270"]]
    split = nz.phase_path(duty, shift, dac_net=nz.DAC_PORT)
    assert [ln.split()[-4] for ln in split if ln.startswith("xddac")][0] == nz.DAC_PORT
    assert [ln.split()[-5] for ln in split if ln.startswith("xsdac")][0] == nz.DAC_PORT
    with pytest.raises(NoiseError):
        nz.phase_path(512, shift)
    with pytest.raises(NoiseError):
        nz.phase_path(duty, -1)


def test_the_noise_deck_holds_the_dac_port_at_bi0_and_leaves_codes_free():
    netlist = (nz.ROOT / "cells" / "kniq_ana.sp").read_text()     # stands in: the circuit reads subckts
    library = "\n".join((nz.ROOT / "cells" / f"{c}.sp").read_text() for c in
                        ("kniq_rx", "kniq_dcell", "kniq_bandcap", "kniq_tap", "kniq_buf"))
    lines, held = nz.circuit(library + netlist, nz.LINE.read_text(), dac_net=nz.DAC_PORT)
    assert nz.DAC_PORT in held and "bi0" in held and "rx_xn" in held
    assert not any(n.startswith(("cdu", "csh", "csel", "detp", "detn")) for n in held)
    _, plain = nz.circuit(library + netlist, nz.LINE.read_text())
    assert nz.DAC_PORT not in plain
    assert set(held) - set(plain) == {nz.DAC_PORT}


def test_the_receivers_clock_outputs_are_not_held():
    """kniq_line's CKD inverter and its dummy pair (ckd, ckd_n, ckd_nl) are left to their
    inverters in the .noise decks; the receiver's own outputs and the taps stay held."""
    from kniq.noise import NOT_HELD_NET
    for net in ("ckd", "ckd_n", "ckd_nl"):
        assert NOT_HELD_NET.fullmatch(net)
    for net in ("rx_p", "rx_xn", "ref", "fb", "ckdx", "xckd"):
        assert not NOT_HELD_NET.fullmatch(net)
