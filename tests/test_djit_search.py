"""Tests of bench djit's lock-voltage search without a simulator (benches/djit.py): the next
point (interpolation inside a bracket, a secant outside it), the check that the delay falls with
VCTRL, the bracket run side by side with the guess taken where it is the lock, the refinement,
a search that does not converge, and when the ripple run started at the guess is kept."""

import importlib.util
import pathlib
import threading
import time

import pytest

from kniq.pool import Cancelled, Pool

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("djit_bench", ROOT / "benches" / "djit.py")
djit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(djit)

HALF = djit.PERIOD / 2          # 125 ps
PS = 1e-12


def line(v, v_lock=0.2240, gain=-245e-12):
    """A line whose delay is linear in vpre: half a period at v_lock, gain s/V."""
    return HALF + gain * (v - v_lock)


def test_next_point_interpolates_inside_the_bracket():
    pts = [(v, line(v)) for v in (0.2140, 0.2260, 0.2380)]
    assert djit.next_vpre(pts) == pytest.approx(0.2240, abs=1e-9)
    # the order of the points does not matter
    assert djit.next_vpre(pts[::-1]) == pytest.approx(0.2240, abs=1e-9)


def test_next_point_steps_by_a_secant_outside_the_bracket():
    # every point early (delay below half a period): the secant through the two nearest
    pts = [(v, line(v, v_lock=0.1900)) for v in (0.2140, 0.2260, 0.2380)]
    assert djit.next_vpre(pts) == pytest.approx(0.1900, abs=1e-9)
    # one point only: the guessed slope (KDL_GUESS) from it
    v = 0.2300
    d = HALF - 2 * PS
    assert djit.next_vpre([(v, d)]) == pytest.approx(v + 2 * PS / djit.KDL_GUESS, abs=1e-9)
    assert djit.next_vpre([(v, d)]) < v                  # early: a lower vpre slows the line


def test_next_point_is_clamped_to_the_window():
    pts = [(0.30, HALF - 40 * PS), (0.31, HALF - 41 * PS)]     # far off and nearly flat
    assert djit.next_vpre(pts, window=(0.123, 0.517)) == pytest.approx(0.123 - 0.05)


@pytest.mark.parametrize("pts", [[(0.20, HALF + 1 * PS), (0.22, HALF + 2 * PS)],
                                 [(0.22, HALF + 2 * PS), (0.20, HALF + 1 * PS)]])
def test_a_delay_that_rises_with_vctrl_fails(pts):
    with pytest.raises(djit.DjitError):
        djit.next_vpre(pts)
    points = [djit.SearchPoint(v, d, 0, None, f"s{k}") for k, (v, d) in enumerate(pts)]
    with pytest.raises(djit.DjitError):
        djit.check_monotonic(points)


def test_no_point_fails():
    with pytest.raises(djit.DjitError):
        djit.next_vpre([])


class FakeBench:
    """djit.Bench's search with search_run replaced by the linear line; the bracket's side runs
    take `side_s` seconds and end early when their ticket is cancelled."""

    def __init__(self, pool, delay, side_s=0.0):
        self.pool, self.delay_of, self.side_s = pool, delay, side_s
        self.process = "tt"
        self.rshunt_from = 0
        self.search_runs = 0
        self.asked, self.cancelled = [], []
        self._numbers = iter(range(100))
        self._lock = threading.Lock()

    name = djit.Bench.name
    search = djit.Bench.search
    _read = djit.Bench._read
    _drop = djit.Bench._drop

    def search_run(self, name, band, v, rshunt_from, ticket=None, priority=0):
        with self._lock:
            self.asked.append(round(v, 6))
        if ticket is not None and self.side_s and priority >= 0:
            t0 = time.monotonic()
            while time.monotonic() - t0 < self.side_s:
                if ticket.cancelled:
                    self.cancelled.append(round(v, 6))
                    raise Cancelled("cancelled")
                time.sleep(0.01)
        return djit.SearchPoint(v, self.delay_of(v), 0, None, name)


def test_the_guess_is_taken_where_it_is_the_lock_and_the_bracket_is_ended():
    seen = []
    with Pool(3) as pool:
        b = FakeBench(pool, lambda v: line(v, v_lock=0.2266), side_s=5.0)
        t0 = time.monotonic()
        p = b.search(2, 0.226575, on_centre=lambda point, ok: seen.append((point.v, ok)))
        assert time.monotonic() - t0 < 3.0              # the 5 s side runs were ended
    assert p.v == 0.226575 and abs(p.d - HALF) <= djit.SEARCH_TOL_S
    assert seen == [(0.226575, True)]
    assert b.search_runs == 1
    assert sorted(b.cancelled) == sorted([round(0.226575 - djit.BRACKET_V, 6), round(0.226575 + djit.BRACKET_V, 6)])


def test_a_bracket_point_within_the_tolerance_is_taken_without_a_refinement():
    # the guess 2.7 ps early; the lower side lands 0.24 ps from half a period
    with Pool(3) as pool:
        b = FakeBench(pool, lambda v: line(v, v_lock=0.2249))
        seen = []
        p = b.search(2, 0.2360, on_centre=lambda point, ok: seen.append(ok))
    assert seen == [False]
    assert p.v == pytest.approx(0.2360 - djit.BRACKET_V)
    assert b.search_runs == 3 and len(b.asked) == 3


def test_a_bracket_that_holds_the_lock_needs_one_refinement():
    # the lock 6 mV below the guess: the bracket's points 1.5 and 1.5 ps off, the refinement on it
    with Pool(3) as pool:
        b = FakeBench(pool, lambda v: line(v, v_lock=0.2300))
        p = b.search(2, 0.2360)
    assert abs(p.d - HALF) <= 0.01 * PS
    assert b.search_runs == 4 and len(b.asked) == 4


def test_a_lock_outside_the_bracket_is_reached_by_secant_steps():
    with Pool(3) as pool:
        b = FakeBench(pool, lambda v: line(v, v_lock=0.1800))
        p = b.search(2, 0.2360)
    assert abs(p.v - 0.1800) < 0.004 and abs(p.d - HALF) <= djit.SEARCH_TOL_S
    assert b.search_runs <= djit.SEARCH_RUNS


def test_a_search_that_does_not_converge_fails():
    # a delay that jumps by 6 ps at 0.23 V: bracketed, but never within 1 ps of half a period
    def jump(v):
        return (HALF + 3 * PS if v < 0.23 else HALF - 3 * PS) - 10e-12 * (v - 0.23)
    with Pool(3) as pool:
        b = FakeBench(pool, jump)
        with pytest.raises(djit.DjitError, match="no lock voltage"):
            b.search(2, 0.2360)
    assert b.search_runs == djit.SEARCH_RUNS


def test_a_search_pinned_at_the_window_edge_fails():
    # a delay that falls by only 0.1 ps a volt: the steps run to 50 mV beyond the window and stop
    with Pool(3) as pool:
        b = FakeBench(pool, lambda v: HALF + 20 * PS - 0.1 * PS * v)
        with pytest.raises(djit.DjitError, match="no lock voltage"):
            b.search(2, 0.2360)
    assert b.search_runs < djit.SEARCH_RUNS


def test_a_delay_that_rises_in_the_bracket_fails():
    with Pool(3) as pool:
        b = FakeBench(pool, lambda v: HALF + 5 * PS + 100e-12 * (v - 0.2360))
        with pytest.raises(djit.DjitError, match="does not fall"):
            b.search(2, 0.2360)


@pytest.mark.parametrize("band,vpre,rshunt,ripple_rshunt,keep", [
    (2, 0.226575, 0, 0, True),
    (1, 0.226575, 0, 0, False),     # the search moved a band down
    (2, 0.226576, 0, 0, False),     # another preset level
    (2, 0.226575, 1, 0, False),     # a search run needed the second rshunt, the ripple run did not
    (2, 0.226575, 1, 1, True),      # both needed it (ff): the same deck
    (2, 0.226575, 0, 1, True),      # the ripple run alone needed it: so would the run after the search
])
def test_the_ripple_run_at_the_guess_is_kept_only_where_it_is_the_bench_run(band, vpre, rshunt, ripple_rshunt,
                                                                            keep):
    assert djit.ripple_run_is_kept(band, 2, vpre, 0.226575, rshunt, ripple_rshunt) is keep


def test_the_guesses_lie_in_their_corner_windows_as_the_decks_write_them():
    for corner, v in djit.GUESS_V.items():
        lo, hi = djit.WINDOW_V[corner]
        assert lo < v < hi
        # the deck writes vpre with six decimals: the guess is that number exactly, so the ripple
        # run at the guess and the one at the lock the search takes are the same deck
        assert float(f"{v:.6f}") == v


def test_a_failed_ngspice_run_fails_the_bench(tmp_path):
    # a stand-in for ngspice on PATH that fails every run: the bench exits non-zero naming the run
    import os
    import subprocess
    import sys
    bindir = tmp_path / "bin"
    bindir.mkdir()
    (bindir / "ngspice").write_text('#!/bin/sh\necho "Error: stand-in failure"; exit 1\n')
    (bindir / "ngspice").chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt kniq_cp UP UPB DN DNB ICP0 ICP1 ICP2 ICP3 PRESET VCTRL VMID "
                                          "VBNCP VBPCP VDD VSS\n.ends\n")
    env = {**os.environ, "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path / "run"),
           "SIGNOFF_VDD": "0.7", "SIGNOFF_PROCESS": "tt", "SIGNOFF_CORNER": "tt_0.70V_25C",
           "PATH": f"{bindir}{os.pathsep}{os.environ['PATH']}"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "djit.py")], env=env, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode != 0
    assert "ngspice failed in run search0" in done.stderr
    assert "dj_pp_ps" not in done.stdout


def test_the_guess_takes_the_first_slot_and_the_sides_are_never_run_where_it_is_the_lock(tmp_path):
    # one slot, real processes: the guess's run starts first, so that where it is the lock the
    # bracket's sides are refused before they start
    import sys

    class ProcessBench(FakeBench):
        def search_run(self, name, band, v, rshunt_from, ticket=None, priority=0):
            self.pool.run([sys.executable, "-c", "import time; time.sleep(0.2)"], tmp_path, priority=priority,
                          ticket=ticket)
            with self._lock:
                self.asked.append(round(v, 6))
            return djit.SearchPoint(v, self.delay_of(v), 0, None, name)
    for _ in range(3):
        with Pool(1) as pool:
            b = ProcessBench(pool, lambda v: line(v, v_lock=0.2266))
            p = b.search(2, 0.226575)
            assert pool.runs == 1
        assert p.v == 0.226575 and b.asked == [0.226575]
