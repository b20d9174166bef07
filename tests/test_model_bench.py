"""Tests of bench model's own steps that need no simulator (benches/model.py): the band search on
measured delays, the model's line tables, the PFD's FB pattern, the per-cycle loop gain."""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from kniq.dll import SampledDLL

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


class FakeLine:
    """Delays at VMID linear in the band code, as a LineData would measure them."""

    def __init__(self, d0, step, vmid=0.325):
        self.d0, self.step, self.vmid = d0, step, vmid
        self.asked = []
        self.at_vmid, self.curves, self.ends, self.clock_of = {}, {}, {}, {}

    def vmid_delay(self, band, f_hz):
        self.asked.append(band)
        d = self.d0 + self.step * band
        self.at_vmid[(band, 2e9)] = d
        return d


@pytest.mark.parametrize("f_hz,want", [(4e9, 2), (2e9, 8)])
def test_band_search_picks_the_slowest_band_still_early(f_hz, want):
    # 70 ps + 22 ps a band: 4 GHz (125 ps) -> band 2 (114 ps), 2 GHz (250 ps) -> band 8 (246 ps)
    line = FakeLine(70e-12, 22e-12)
    band, fail, trials = bench.band_search(line, f_hz)
    assert band == want and fail == 0
    # the next band is late, this one early
    assert line.vmid_delay(want, f_hz) < 0.5 / f_hz < line.vmid_delay(want + 1, f_hz)
    # two passes (kniq_bandsearch: one on each PFD's EARLY, the same at a 50 % input), at most 8
    # trials each
    assert len(trials) <= 16


def test_band_search_flags_an_end_band():
    line = FakeLine(140e-12, 5e-12)            # every band too slow for 4 GHz (within a period)
    band, fail, _ = bench.band_search(line, 4e9)
    assert band == 0 and fail == 1


def test_line_tables_interpolate_unmeasured_bands():
    line = FakeLine(70e-12, 20e-12)
    for b in (1, 3, 7):
        line.vmid_delay(b, 2e9)
    # band 3's curve: 10 % slower 40 mV below VMID
    line.curves[4e9] = (3, [(0.285, 143e-12), (0.325, 130e-12)])
    tables = bench.line_tables(line)
    assert len(tables) == 16
    assert tables[3] == [[0.285, 143e-12], [0.325, 130e-12]]
    # band 5 (not measured): 170 ps at VMID by interpolation, the same shape as band 3
    v, d = np.array(tables[5]).T
    assert np.interp(0.325, v, d) == pytest.approx(170e-12)
    assert np.interp(0.285, v, d) == pytest.approx(170e-12 * 1.1, rel=1e-9)
    # band 0 extrapolated below the measured bands
    assert np.interp(0.325, *np.array(tables[0]).T) == pytest.approx(70e-12)


def test_fb_pattern_puts_each_offset_on_its_cycle():
    pwl = bench.fb_pwl(250e-12, 100e-12, [0.0, -10e-12, 5e-12])
    nums = [float(x) for x in pwl[4:-1].replace("{vdd}", "1").split()]
    times = nums[0::2][1:]
    rises = times[0::4]
    assert rises == pytest.approx([100e-12, 340e-12, 605e-12])


def test_per_cycle_gain_of_a_both_edge_loop():
    # one sample a cycle: 1 - r = a
    assert bench.per_cycle_gain(SampledDLL(0.05, 4e9), 4e9) == pytest.approx(0.05, rel=1e-9)
    # two samples a cycle: about 2 a
    g = bench.per_cycle_gain(SampledDLL(0.05, 8e9), 4e9)
    assert g == pytest.approx(1 - 0.95 ** 2, rel=1e-9)


def test_line_instance_of_either_port_list():
    old = ["INP", "INN", "T0P", "T0N", "T2P", "T2N", "T4P", "T4N", "B0", "B1", "B2", "B3", "VBN", "VBP", "VDD", "VSS"]
    inst, loads, probe = bench.line_instance(0, 5, old)
    assert probe == ("t0p0", "t4p0") and inst.endswith("kniq_line")
    assert "k_hi k_lo k_hi k_lo" in inst                     # band 5 = 0101, B0 first
    new = ["INP", "INN", "REF", "REF_N", "FB", "FB_N", "BI0", "BI90", "BI180", "BI270",
           "B0", "B1", "B2", "B3", "VBN", "VBP", "VDD", "VSS"]
    inst, loads, probe = bench.line_instance(1, 0, new)
    assert probe == ("ref1", "fb_n1")
    with pytest.raises(bench.BenchError):
        bench.line_instance(0, 0, old + ["SURPRISE"])


class FakeRun:
    """A loop run's result as benches/loop.py's LoopResult gives it: per-cycle errors and VCTRL,
    the step cycle at step_index; step_response() from 20 cycles before it."""

    def __init__(self, errors, vctrl, step_index, step_s, static_s, falling_static_s):
        self.errors_s, self.vctrl_v = np.asarray(errors), np.asarray(vctrl)
        self.step_index, self.step_s, self.static_error_s = step_index, step_s, static_s
        self.falling_static_error_s = falling_static_s

    def step_response(self, before=20):
        k0 = self.step_index - before
        return np.arange(k0, self.errors_s.size) - self.step_index, self.errors_s[k0:].copy()


def test_compare_step_catches_a_loop_gain_off_by_2():
    from kniq.dll import BlockParams
    from kniq.stepmodel import step_from_lock
    p = BlockParams.load(ROOT / "tests" / "cases" / "params_tt_0.70V_25C.json")
    band, code, f = 3, 2, 4e9
    v = p.lock_vctrl_v(band, f) + 0.02          # the whole IP locks 20 mV off the bare line
    dll = SampledDLL(p.loop_gain(band, code, f, v), 2 * f, p.late_share(band, f, v))
    tau = dll.time_constant_s() * f
    n_after = int(5 * tau) + 10
    # the "transistors": the model itself at rest at a lock of -1.5 ps (rising) and +0.9 ps (falling)
    truth, _ = step_from_lock(p, band, code, f, 40e-12, n_after, v, -1.5e-12, 0.9e-12, pre_cycles=30)
    static = float(np.mean(truth[10:30]))
    assert static == pytest.approx(-1.5e-12, abs=0.05e-12)
    run = FakeRun(truth, np.full(truth.size, v), 30, 40e-12, static, 0.9e-12)
    err, n, e_t, e_m, k, hold = bench.compare_step(p, band, code, f, v, run, tau)
    assert k == 20 and err < 5
    for scale in (2.0, 0.5):
        off = BlockParams.from_dict({**p.to_dict(), "i_step_a": p.i_step_a * scale})
        err_off = bench.compare_step(off, band, code, f, v, run, tau)[0]
        assert err_off >= 45
    # a step of the other sign: the model kicks the other way
    swapped = FakeRun(truth, np.full(truth.size, v), 30, -40e-12, static, 0.9e-12)
    assert bench.compare_step(p, band, code, f, v, swapped, tau)[0] >= 150
    # with the line's measured flight share (a lag 60 ps later than the bias path's) in both
    from kniq.dll import flight_share
    d = p.delay_s(band, v)
    share = [(x, flight_share(x, d, p.bias_delay_s + 60e-12, p.bias_tau_s)) for x in np.linspace(-d, 3e-9, 600)]
    truth_s, _ = step_from_lock(p, band, code, f, 40e-12, n_after, v, -1.5e-12, 0.9e-12, pre_cycles=30,
                                flight_share=share)
    run_s = FakeRun(truth_s, np.full(truth_s.size, v), 30, 40e-12, float(np.mean(truth_s[10:30])), 0.9e-12)
    assert bench.compare_step(p, band, code, f, v, run_s, tau, flight_share=share)[0] < 5
    assert bench.compare_step(p, band, code, f, v, run_s, tau)[0] > 5        # the lag misses it
    # twice the gain misses by 50 % or more; half of it by a little less at the response's peak,
    # where the halved loop's slower decay makes up some of its smaller kick (45 %, as above)
    for scale, least in ((2.0, 50), (0.5, 45)):
        off = BlockParams.from_dict({**p.to_dict(), "i_step_a": p.i_step_a * scale})
        assert bench.compare_step(off, band, code, f, v, run_s, tau, flight_share=share)[0] >= least
    short = FakeRun(truth[:30 + int(tau)], np.full(30 + int(tau), v), 30, 40e-12, static, 0.9e-12)
    with pytest.raises(bench.StepTooShort):
        bench.compare_step(p, band, code, f, v, short, tau)


def test_loop_band_rule_takes_the_largest_start_inside_the_window():
    win = (0.12, 0.52)                       # 25 % of it: 0.10 V from either end
    # both neighbours start 20 ps off; the slower one's lock is too near the top: the faster one
    cands = {1: (-23e-12, 0.23), 2: (-3e-12, 0.31), 3: (+26e-12, 0.44)}
    assert bench.choose_loop_band(cands, win) == (1, 1)
    # the same starts in the other order of the bands: the rule follows the start, not the code
    cands = {1: (-26e-12, 0.44), 2: (-3e-12, 0.31), 3: (+23e-12, 0.23)}
    assert bench.choose_loop_band(cands, win) == (3, 1)
    # both inside: the larger start, whichever side
    assert bench.choose_loop_band({1: (-21e-12, 0.25), 3: (+24e-12, 0.40)}, win) == (3, 1)
    assert bench.choose_loop_band({1: (-24e-12, 0.25), 3: (+21e-12, 0.40)}, win) == (1, 1)


def test_loop_band_rule_flags_a_short_start_and_refuses_no_lock():
    win = (0.12, 0.52)
    # no band both starts 20 ps off and locks inside: the largest start inside, flagged
    cands = {0: (-35e-12, None), 1: (-13e-12, 0.24), 2: (+10e-12, 0.39)}
    assert bench.choose_loop_band(cands, win) == (1, 0)
    # ss as run: the slower band starts farther off but locks 22 % from the top: the other one
    assert bench.choose_loop_band({1: (-7.6e-12, 0.262), 2: (12.5e-12, 0.396)}, (0.144, 0.468)) == (1, 0)
    # a lock 0.09 V from the bottom end is not inside (0.10 V needed)
    assert bench.choose_loop_band({1: (-30e-12, 0.21), 2: (-5e-12, 0.3)}, win) == (2, 0)
    with pytest.raises(bench.BenchError):
        bench.choose_loop_band({1: (-30e-12, 0.17), 3: (30e-12, None)}, win)
    with pytest.raises(bench.BenchError):
        bench.choose_loop_band({1: (-30e-12, 0.3)}, (0.4, 0.4))


# ---- the runs through the pool, with a stand-in for ngspice on PATH --------------------------

import os  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402

from kniq.pool import Pool  # noqa: E402


def stand_in_ngspice(folder, script):
    """An executable `ngspice` in folder/bin running the given shell script; returns the PATH."""
    bindir = folder / "bin"
    bindir.mkdir(exist_ok=True)
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\n" + script)
    exe.chmod(0o755)
    return f"{bindir}{os.pathsep}{os.environ['PATH']}"


def bench_env(tmp_path, path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt_0.70V_25C",
            "SIGNOFF_PROCESS": "tt", "PATH": path}


def test_runs_side_by_side_each_get_their_own_files(tmp_path, monkeypatch):
    # the stand-in writes NAME_wave.txt holding the deck's name, after a pause that makes the
    # first deck end last
    path = stand_in_ngspice(tmp_path, 'n="${2%.sp}"; case "$n" in a) sleep 0.5;; esac; '
                                      'echo "$n" > "${n}_wave.txt"; echo done\n')
    for k, v in bench_env(tmp_path, path).items():
        monkeypatch.setenv(k, v)
    with Pool(3) as pool:
        run = bench.Runner(pool)
        waves = pool.map(lambda n: run.run(n, "test", f"* deck {n}"), ["a", "b", "c"])
    assert [w.read_text().strip() for w in waves] == ["a", "b", "c"]
    assert run.runs == 3 and pool.peak >= 2
    for n in "abc":
        assert f"* deck {n}" in (tmp_path / "run" / f"{n}.sp").read_text()


def test_a_failed_ngspice_run_fails_the_run_and_the_bench(tmp_path, monkeypatch):
    path = stand_in_ngspice(tmp_path, 'echo "Error: stand-in failure"; exit 1\n')
    env = bench_env(tmp_path, path)
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    with Pool(2) as pool:
        run = bench.Runner(pool)
        with pytest.raises(bench.BenchError, match="ngspice failed on x.sp"):
            run.run("x", "test", "* deck")
    # the whole bench: its first run fails, and it exits non-zero naming the run
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env={**os.environ, **env},
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "ngspice failed on pump.sp" in done.stderr


def test_a_run_that_writes_no_waveform_fails(tmp_path, monkeypatch):
    path = stand_in_ngspice(tmp_path, 'echo "all fine"; exit 0\n')
    for k, v in bench_env(tmp_path, path).items():
        monkeypatch.setenv(k, v)
    with Pool(1) as pool:
        with pytest.raises(bench.BenchError, match="wrote no"):
            bench.Runner(pool).run("y", "test", "* deck")


@pytest.mark.parametrize("jobs", ["0", "many"])
def test_a_garbled_pool_size_fails_the_bench(tmp_path, jobs):
    env = {**os.environ, **bench_env(tmp_path, os.environ["PATH"]), "KNIQ_JOBS": jobs}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=env, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode != 0 and "KNIQ_JOBS" in done.stderr


def test_bench_loop_block_runs_side_by_side_keep_the_printed_order(tmp_path, monkeypatch, capsys):
    # bench loop's runs at the transistors' lock point, with stand-ins that end in the reverse
    # of the order they start in: the figures still come in the bench's order, from the right run
    import time as _time
    from types import SimpleNamespace

    from kniq.dll import BlockParams

    calls = []

    def slow(seconds, value, name):
        def f(*args, **kwargs):
            calls.append(name)
            _time.sleep(seconds)
            return value
        return f
    curve = [(e, 31e-6 * e) for e in (-10e-12, -5e-12, 0.0, 5e-12, 10e-12, -30e-12, -40e-12, -50e-12)]
    monkeypatch.setattr(bench, "measure_pfd", slow(0.6, (1.02, 0.2e-12, 31e-6, 0.0, 0.0, curve), "pfd"))
    monkeypatch.setattr(bench, "measure_bias_path", slow(0.3, (42e-12, 190e-12), "bias"))
    from kniq.stepmodel import FlightShare
    share = FlightShare([(-100e-12, 0.0), (0.0, 0.0), (200e-12, 0.7), (600e-12, 1.0)])
    monkeypatch.setattr(bench, "measure_line_step", slow(0.45, (share, 2.4e-12), "flight"))
    monkeypatch.setattr(bench, "measure_caps", lambda run, centres: [120e-15] * len(centres))
    params = BlockParams.load(ROOT / "tests" / "cases" / "params_tt_0.70V_25C.json")
    monkeypatch.setattr(bench, "model_params", lambda *a, **k: params)

    def too_short(*a, **k):
        raise bench.StepTooShort("stand-in")
    monkeypatch.setattr(bench, "compare_step", too_short)
    monkeypatch.setattr(bench, "loop_of", lambda *a, **k: (SampledDLL(0.05, 8e9, 0.0, 0.0), 23e-6))

    class Line:
        def __init__(self):
            self.curves = {}

        def vmid_delay(self, band, f_hz):
            calls.append(f"vmid{band}")
            _time.sleep(0.1)
            return 130e-12
    result = SimpleNamespace(step_index=40, vctrl_v=np.full(80, 0.2425), step_s=40e-12)
    with Pool(3) as pool:
        run = SimpleNamespace(pool=pool, folder=tmp_path, corner="tt_0.70V_25C")
        bench.loop_bench(run, None, {}, Line(), (2, 2, result), (0.2425, -240e-12, [(0.2325, 127e-12),
                                                                                     (0.2525, 122e-12)]))
    out = capsys.readouterr().out
    names = [line.split(" = ")[0] for line in out.splitlines() if " = " in line]
    assert names[:4] == ["model_vlock_blocks_v", "model_v0_v", "model_bias_delay_ps", "model_bias_tau_ps"]
    assert "model_bias_delay_ps = 42.000" in out and "model_kpfd = 1.0200" in out
    assert "model_flight_change_ps = 2.4000" in out
    assert sorted(calls) == ["bias", "flight", "pfd", "vmid1"]
    assert pool.peak == 0                # the stand-ins start no process


def test_cold_start_takes_the_committed_per_phase_figures():
    """The cold start's plant: this run's loop figures, the committed file's buffers' duty, taps'
    skew and per-phase figures (not BlockParams' defaults); a corner without a file fails."""
    import dataclasses
    from kniq.dll import BlockParams
    committed = BlockParams.load(ROOT / "tests" / "cases" / "params_ss_0.665V_100C.json")
    run = dataclasses.replace(committed, buf_duty_offset=0.0, tap_skew_s=(0.0, 0.0, 0.0, 0.0),
                              kpfd=1.5)
    params, phase = bench.cold_start_params(run)
    assert params.kpfd == 1.5                                    # the run's own figure kept
    assert params.buf_duty_offset == pytest.approx(committed.buf_duty_offset) != 0.0
    assert params.tap_skew_s == pytest.approx(committed.tap_skew_s)
    assert phase.corner == "ss_0.665V_100C"
    assert phase.slice_gain_v_per_s[0] == pytest.approx(4.71e9)  # bench det_pp at ss
    other = dataclasses.replace(committed, corner="xx_0.70V_25C")
    with pytest.raises(bench.BenchError):
        bench.cold_start_params(other)
