"""Tests of bench lock_mm (benches/lock_mm.py): the device groups' patterns on the lock deck's own
device paths (each group exactly the devices meant, a pattern that matches nothing fails), the
statistics on known data, the worst seed in both orders, the seed counts, zeroed offsets in
kniq.mismatch.Unique and ppbench's Corner.top, a lock deck run through a runner (a fake ngspice:
its known zero, a missing or garbled log or wave failing), and the bench's main on fake runs:
what it prints, and that it exits non-zero where a run fails, a pattern matches nothing or the
seeds draw alike. No ngspice."""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import lock_mm as lm  # noqa: E402
import ppbench as pb  # noqa: E402
from kniq.measure import MeasureError  # noqa: E402
from kniq.mismatch import Unique, parse_subckts  # noqa: E402

PS = 1e-12
T = pb.PERIOD

# Stand-ins for the kit cells that the lock deck's blocks use: two devices each, named as the
# sign-off command's netlist names kit devices (NM0, NM1), with the kit's trailing comments.
KIT = "\n".join(f""".subckt {name} VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 $x=0.071 $y=0.027
NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3 $x=0.071 $y=0.162
.ends {name}""" for name in ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVxp67_ASAP7_75t_R",
                              "NAND2xp5_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")) + "\n"


def deck_cells(cp_text=None):
    cp = (ROOT / "cells" / "kniq_cp.sp").read_text() if cp_text is None else cp_text
    texts = [KIT, cp] + [(ROOT / "cells" / f"{c}.sp").read_text() for c in ("kniq_pfd", "kniq_bias")]
    return parse_subckts(*texts, pb.lock_top())


def deck_paths(cp_text=None):
    u = Unique(deck_cells(cp_text), 1)
    u.cell("xdut", pb.LOCK_TOP)
    return sorted(u.draws)


def devices_of(cell):
    """The device names (lower case) on the lines of a cell's file that start with N."""
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    return [m.lower() for m in re.findall(r"(?m)^(N\S+)\s", text)]


# ---- the groups

def test_patterns_star_stays_in_its_segment_and_double_star_crosses():
    paths = ["xdut.xcp.nsnk_0", "xdut.xcp.x1.nsnk_0", "xdut.xcpn.nsnk_0", "xdut.xcp.nsrc_0"]
    assert lm.select_devices(paths, ["xdut.xcp.nsnk_*"]) == ["xdut.xcp.nsnk_0"]
    assert lm.select_devices(paths, ["xdut.xcp.**"]) == ["xdut.xcp.nsnk_0", "xdut.xcp.nsrc_0", "xdut.xcp.x1.nsnk_0"]
    # the dot is itself, not any character: xcp.* does not reach xcpn
    assert "xdut.xcpn.nsnk_0" not in lm.select_devices(paths, ["xdut.xcp.*"])
    assert lm.select_devices([p.upper() for p in paths], ["XDUT.XCPN.*"]) == ["xdut.xcpn.nsnk_0"]


def test_each_group_selects_exactly_the_devices_meant():
    paths = deck_paths()
    groups = dict(lm.group_devices(paths))
    assert list(groups) == [name for name, _ in lm.GROUPS]
    pumps = ("xcp", "xcpn")
    cp_devices = devices_of("kniq_cp")
    # the pumps whole: every device under xcp and xcpn, the kit inverters inside them too
    under = {p for p in paths if p.startswith(("xdut.xcp.", "xdut.xcpn."))}
    assert set(groups["pumps"]) == under
    assert "xdut.xcp.xicp0_inv.nm0" in under and "xdut.xcpn.nsu_n" in under
    assert len(under) == 2 * (len(cp_devices) + 5 * 2)          # five kit INVx1 of two devices each
    slices = ["nsnk_base", "nsnk_0", "nsnk_1", "nsnk_2", "nsnk_3", "nsrc_base", "nsrc_0", "nsrc_1", "nsrc_2",
              "nsrc_3", "nrep_src", "nrep_snk"]
    assert groups["pump_slices"] == sorted(f"xdut.{p}.{d}" for p in pumps for d in slices)
    amp = ["nma_tail", "nma_r", "nma_v", "nma_md", "nma_mo", "nma_dd", "nvpg_fix", "nvpg_d"]
    assert groups["pump_amp"] == sorted(f"xdut.{p}.{d}" for p in pumps for d in amp)
    buf = ["nbf_tail", "nbf_p", "nbf_m", "nbf_md", "nbf_mo"]
    assert groups["pump_buffer"] == sorted(f"xdut.{p}.{d}" for p in pumps for d in buf)
    assert "xdut.xcp.ndum_cap" not in groups["pump_buffer"]
    assert groups["bias"] == sorted(f"xdut.xbias.{d}" for d in devices_of("kniq_bias"))
    pfds = {p for p in paths if p.startswith(("xdut.xpfd.", "xdut.xpfdn."))}
    assert set(groups["pfds"]) == pfds and "xdut.xpfdn.xearly_ff.nm0" in pfds
    # each PFD's own devices and its kit cells' devices, the same in both
    own = devices_of("kniq_pfd")
    assert {f"xdut.{p}.{d}" for p in ("xpfd", "xpfdn") for d in own} <= pfds
    rising = {q[len("xdut.xpfd."):] for q in pfds if q.startswith("xdut.xpfd.")}
    falling = {q[len("xdut.xpfdn."):] for q in pfds if q.startswith("xdut.xpfdn.")}
    assert rising == falling and len(rising) > len(own)
    # the top's own kit loads belong to no group
    every = set().union(*map(set, groups.values()))
    assert "xdut.xearly_n_load.nm0" in paths and "xdut.xearly_n_load.nm0" not in every


def test_a_renamed_device_fails_its_group_never_drops_out():
    cp = (ROOT / "cells" / "kniq_cp.sp").read_text().replace("Nbf_", "Nbuf_")
    with pytest.raises(lm.GroupError, match="pump_buffer"):
        lm.group_devices(deck_paths(cp))
    # one pattern of a group that finds nothing fails the group even where another finds devices
    with pytest.raises(lm.GroupError, match="nrep_snk"):
        lm.select_devices([p for p in deck_paths() if "nrep_snk" not in p], ["xdut.xcp.nsnk_*", "xdut.xcp.nrep_snk"])


@pytest.mark.parametrize("paths, patterns", [([], ["xdut.**"]), (["xdut.n1"], []), (["xdut.n1"], [""])])
def test_no_paths_no_pattern_or_an_empty_pattern_fail(paths, patterns):
    with pytest.raises(lm.GroupError):
        lm.select_devices(paths, patterns)


def test_a_repeated_group_name_fails():
    with pytest.raises(lm.GroupError):
        lm.group_devices(["xdut.n1"], [("a", ("xdut.*",)), ("a", ("xdut.**",))])


# ---- statistics and the worst seed

def test_summary_on_known_data_takes_the_sample_deviation():
    s = lm.summarize([(1, 1 * PS), (2, 3 * PS), (3, -2 * PS), (4, 6 * PS)])
    assert s.mean == pytest.approx(2 * PS, abs=1e-18)
    # deviations -1, 1, -4, 4 ps: 34 / 3 under n - 1 (the population's 34 / 4 would be 2.915 ps)
    assert s.sigma == pytest.approx(math.sqrt(34 / 3) * PS, rel=1e-9)
    assert (s.worst_seed, s.worst) == (4, pytest.approx(6 * PS, abs=1e-18))
    assert s.beyond == 1 and s.distinct == 4


def test_beyond_counts_either_sign_and_not_the_bound_itself():
    s = lm.summarize([(1, -6 * PS), (2, 5.5 * PS), (3, 5 * PS), (4, -4.9 * PS)])
    assert s.beyond == 2
    assert (s.worst_seed, s.worst) == (1, pytest.approx(-6 * PS, abs=1e-18))   # the sign is kept


@pytest.mark.parametrize("zeros", [[(1, 2 * PS), (2, -3 * PS)], [(2, -3 * PS), (1, 2 * PS)]])
def test_worst_seed_in_both_orders(zeros):
    assert lm.worst_seed(zeros) == (2, -3 * PS)


def test_worst_seed_of_a_tie_is_the_first():
    assert lm.worst_seed([(1, 3 * PS), (2, -3 * PS)]) == (1, 3 * PS)
    assert lm.worst_seed([(2, -3 * PS), (1, 3 * PS)]) == (2, -3 * PS)


def test_distinct_zeros_to_the_printed_resolution():
    assert lm.summarize([(1, 1.0 * PS), (2, 1.0 * PS), (3, 1.0004 * PS)]).distinct == 1
    assert lm.summarize([(1, 1.0 * PS), (2, 1.002 * PS), (3, -1.0 * PS)]).distinct == 3


@pytest.mark.parametrize("zeros", [[], [(1, 1 * PS)], [(1, 1 * PS), (1, 2 * PS)], [(1, 1 * PS), (2, math.nan)]])
def test_summary_refuses_too_few_repeated_or_garbled_seeds(zeros):
    with pytest.raises(MeasureError):
        lm.summarize(zeros)


def test_seed_counts_by_process():
    assert [lm.seed_count(p) for p in ("tt", "ss", "ff")] == [20, 8, 8]
    with pytest.raises(MeasureError):
        lm.seed_count("sf")


# ---- zeroed offsets: Unique and Corner.top

def test_unique_zeroes_the_paths_given_and_keeps_every_other_draw():
    cells = deck_cells()
    whole = Unique(cells, 5)
    whole.cell("xdut", pb.LOCK_TOP)
    zero = ["xdut.xcp.nsnk_0", "xdut.xbias.nref_sw"]
    part = Unique(cells, 5, zero)
    part.cell("xdut", pb.LOCK_TOP)
    assert part.zeroed == set(zero) and set(part.draws) == set(whole.draws)
    for path, value in whole.draws.items():
        assert part.draws[path] == (0.0 if path in zero else value)
    assert whole.draws["xdut.xcp.nsnk_0"] != 0.0
    # the zeroed device's line carries 0, its twin in the other pump the draw
    lines = part.text().splitlines()
    written = [float(re.search(r"delvtrand=(\S+)", l)[1]) for l in lines if l.startswith("Nsnk_0 ")]
    assert sorted(written, key=abs)[0] == 0.0 and sum(v == 0.0 for v in written) == 1


class TopCorner:
    """ppbench.Corner's top() on the test's cells (no sign-off environment)."""
    top = pb.Corner.top

    def __init__(self, folder):
        self.cells, self.folder = deck_cells(), folder


def test_corner_top_zeroes_and_refuses_a_path_of_no_device(tmp_path):
    c = TopCorner(tmp_path)
    name, extra, draws = c.top(3, pb.LOCK_TOP, "s03_x", ("xdut.xbias.nref",))
    assert draws["xdut.xbias.nref"] == 0.0 and draws["xdut.xbias.nref_sw"] != 0.0
    assert "1 of them set to 0" in extra.read_text().splitlines()[0]
    with pytest.raises(pb.BenchError, match="name no device"):
        c.top(3, pb.LOCK_TOP, "s03_y", ("xdut.xbias.nosuch",))
    with pytest.raises(pb.BenchError):
        c.top(None, pb.LOCK_TOP, "nominal", ("xdut.xbias.nref",))
    # with nothing to zero, the seed's own draws (backward compatible): the same but for the one
    plain = c.top(3, pb.LOCK_TOP, "s03_z")[2]
    assert plain["xdut.xbias.nref"] != 0.0 and plain == {**draws, "xdut.xbias.nref": plain["xdut.xbias.nref"]}


# ---- a lock deck through a runner (a fake ngspice)

def fake_runner(log_text, e0=-1.9 * PS, k=0.25e-6 / PS, garble=None, returncode=0, wave=True):
    """A stand-in for Pool.run of `ngspice -b` on the lock deck: waves whose FB edges follow REF
    by the deck's offsets (plus 0.5 ps at the rising PFD, 0.8 ps at the falling one), and a held
    source current k (error - e0) on the mean of both PFDs' errors."""
    calls = []

    def run(args, cwd):
        calls.append(list(args))
        t0 = pb.T_CLK
        t = np.arange(0.0, t0 + (pb.LOCK_CYCLES_TOTAL + 0.3) * T, 1 * PS)
        deck = (pathlib.Path(cwd) / args[-1]).read_text()
        d = [float(x) for x in re.search(r"^\* fb delays: (\S+) (\S+)$", deck, re.M).groups()]

        def square(first, delays):
            pts = [(0.0, 0.0)]
            for n in range(pb.LOCK_CYCLES_TOTAL + 2):
                r = first + n * T + (delays[0] if n < pb.LOCK_SWITCH else delays[1])
                pts += [(r, 0.0), (r + 10 * PS, 0.7), (r + T / 2, 0.7), (r + T / 2 + 10 * PS, 0.0)]
            x, y = zip(*pts)
            return np.interp(t, x, y)
        first = t0 + 20 * PS
        off = (0.5 * PS, 0.8 * PS)
        errs = [d[j] + sum(off) / 2 for j in range(2)]
        cur = np.where(t < t0 + (pb.LOCK_SWITCH + 0.5) * T, k * (errs[0] - e0), k * (errs[1] - e0))
        cols = []
        for v in (square(first, (0, 0)), square(first, (d[0] + off[0], d[1] + off[0])),
                  square(first + T / 2, (0, 0)), square(first + T / 2, (d[0] + off[1], d[1] + off[1])), cur):
            cols += [t, v]
        path = pathlib.Path(cwd) / (pathlib.Path(args[-1]).stem + ".txt")
        if wave:
            np.savetxt(path, np.column_stack(cols), fmt="%.12e")
            if garble:
                garble(path)
        return type("Done", (), {"returncode": returncode, "stdout": log_text, "stderr": ""})()
    run.calls = calls
    return run


class FakeCorner:
    """What run_lock needs of a corner; top() records the paths it was asked to zero."""
    name, process, band, icp, vdd, v_start = "tt_0.70V_25C", "tt", 2, 3, 0.7, 0.25
    header = "header.spice"

    def __init__(self, folder, draws):
        self.folder, self.draws, self.zeros = folder, draws, []

    def files(self):
        return []

    def top(self, seed, which, tag, zero=()):
        self.zeros.append(tuple(zero))
        return which, None, {k: (0.0 if k in zero else v) for k, v in self.draws.items()}


OFFSET_LOG = "@n.xdut.xbias.nref_sw[delvtrand] = {:.6e}\n"


def test_a_lock_job_through_the_runner_gives_the_known_zero_and_passes_the_zero_paths(tmp_path):
    corner = FakeCorner(tmp_path, {"xdut.xbias.nref_sw": 0.0123456})
    run = fake_runner(OFFSET_LOG.format(0.0123456), e0=-1.9 * PS)
    r = lm.lock_job(corner, run, ("s03", 3, ()))
    # the zero lies far outside the first deck's two points (0.65 and 2.65 ps): a deck more near
    # it, through the same runner
    assert not r.failure and run.calls == [["ngspice", "-b", "s03_lock.sp"], ["ngspice", "-b", "s03_lock1.sp"]]
    assert r.zero == pytest.approx(-1.9 * PS, abs=0.01 * PS) and r.zero < 0
    assert r.slope == pytest.approx(0.25e-6 / PS, rel=1e-3) and r.decks == 2
    assert r.offset == pytest.approx(0.0123456)
    # with the bias reference's offset zeroed, the deck must print 0 for it
    run0 = fake_runner(OFFSET_LOG.format(0.0), e0=+2.1 * PS)
    r0 = lm.lock_job(corner, run0, ("s03_without_bias", 3, ("xdut.xbias.nref_sw",)))
    assert not r0.failure and r0.zero == pytest.approx(2.1 * PS, abs=0.01 * PS) and r0.decks == 1
    assert corner.zeros[-1] == ("xdut.xbias.nref_sw",)


@pytest.mark.parametrize("log, kwargs", [
    ("no offset printed\n", {}),                                                   # the log line missing
    ("@n.xdut.xbias.nref_sw[delvtrand] = garbled\n", {}),                          # not a number
    (OFFSET_LOG.format(0.0), {}),                                                  # not the draw
    ("Error: unknown subckt kniq_cp\n" + OFFSET_LOG.format(0.01), {}),             # an error in the log
    (OFFSET_LOG.format(0.01), {"returncode": 1}),                                  # ngspice failed
    (OFFSET_LOG.format(0.01), {"wave": False}),                                    # no wave written
    (OFFSET_LOG.format(0.01), {"garble": lambda w: w.write_text(w.read_text().replace("e-", "x-", 1))}),
    (OFFSET_LOG.format(0.01), {"garble": lambda w: w.write_text("\n".join(w.read_text().splitlines()[:1500]))}),
    (OFFSET_LOG.format(0.01), {"k": -0.25e-6 / PS}),                               # the charge line's sign swapped
])
def test_a_lock_job_fails_on_a_missing_or_garbled_log_or_wave(tmp_path, log, kwargs):
    corner = FakeCorner(tmp_path, {"xdut.xbias.nref_sw": 0.01})
    r = lm.lock_job(corner, fake_runner(log, **kwargs), ("s01", 1, ()))
    assert r.failure and math.isnan(r.zero)


# ---- the bench's main on fake runs

ZEROS = {None: -0.5 * PS, 1: 1.0 * PS, 2: -7.0 * PS, 3: 3.0 * PS}
WITHOUT = {"pumps": -0.6 * PS, "pump_slices": -2.0 * PS, "pfds": -6.5 * PS, "bias": -7.1 * PS,
           "pump_amp": -5.0 * PS, "pump_buffer": -6.9 * PS}


class MainCorner:
    process = "tt"


def run_main(monkeypatch, capsys, fake_lock, paths=None):
    monkeypatch.setattr(lm, "report_at_exit", lambda: None)
    monkeypatch.setattr(lm, "SEEDS", {"tt": 3})
    monkeypatch.setattr(pb, "Corner", lambda mismatch: MainCorner())
    monkeypatch.setattr(lm, "lock_devices", lambda corner: paths if paths is not None else deck_paths())
    monkeypatch.setattr(pb, "run_lock", fake_lock)
    monkeypatch.setenv("KNIQ_JOBS", "2")
    code = 0
    try:
        lm.main()
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    figs = dict(re.findall(r"(?m)^(\S+) = (\S+)$", out))
    return code, figs, out, err


def fake_lock_of(groups, fail_tag=None, same_offsets=False):
    by_paths = {tuple(p): n for n, p in groups}
    asked = []

    def run_lock(corner, seed, tag, zero=(), runner=None):
        asked.append(tag)
        if tag == fail_tag:
            raise pb.BenchError(f"{tag}: the lock deck failed (Timestep too small)")
        offset = 0.0 if seed is None or same_offsets else 0.001 * seed
        if zero:
            return WITHOUT[by_paths[tuple(zero)]], 0.3e-6 / PS, offset, [(0, 0), (1, 1)], False
        return ZEROS[seed], (0.3e-6 + 1e-9 * (seed or 0)) / PS, offset, [(0, 0), (1, 1), (2, 2)], False
    run_lock.asked = asked
    return run_lock


def test_main_prints_the_seeds_summary_and_the_worst_seeds_group_table(monkeypatch, capsys):
    groups = lm.group_devices(deck_paths())
    fake = fake_lock_of(groups)
    code, figs, out, err = run_main(monkeypatch, capsys, fake)
    assert code == 0, err
    assert figs["lock_mm_seeds"] == "3" and figs["lock_mm_nominal_zero_ps"] == "-0.500"
    assert [figs[f"lock_mm_seed_{s}_zero_ps"] for s in (1, 2, 3)] == ["1.000", "-7.000", "3.000"]
    assert figs["lock_mm_seed_2_slope_na_per_ps"] == "302.0" and figs["lock_mm_seed_2_lock_decks"] == "2"
    assert figs["lock_mm_zero_mean_ps"] == "-1.000"
    assert float(figs["lock_mm_zero_sigma_ps"]) == pytest.approx(np.std([1, -7, 3], ddof=1), abs=1e-3)
    assert (figs["lock_mm_worst_seed"], figs["lock_mm_worst_zero_ps"]) == ("2", "-7.000")
    assert figs["lock_mm_beyond_5ps"] == "1" and figs["lock_mm_distinct_zeros"] == "3"
    assert figs["lock_mm_distinct_offsets"] == "3"
    for name, value in WITHOUT.items():
        assert float(figs[f"lock_mm_without_{name}_ps"]) == pytest.approx(value / PS)
        assert float(figs[f"lock_mm_without_{name}_moved_ps"]) == pytest.approx(value / PS + 7.0)
    assert figs["lock_mm_group_pump_slices_devices"] == "24"
    # in the order asked: the nominal deck, the seeds, then the worst seed's groups
    assert fake.asked == ["nominal", "s01", "s02", "s03"] + [f"s02_without_{n}" for n, _ in lm.GROUPS]


def test_main_fails_on_a_failed_seed_and_prints_no_summary_nor_groups(monkeypatch, capsys):
    fake = fake_lock_of(lm.group_devices(deck_paths()), fail_tag="s03")
    code, figs, out, err = run_main(monkeypatch, capsys, fake)
    assert code == 1 and "s03" in err and "Timestep too small" in err
    assert "lock_mm_seed_1_zero_ps" in figs and "lock_mm_seed_3_zero_ps" not in figs
    assert "lock_mm_zero_mean_ps" not in figs and not any("without" in t for t in fake.asked)


def test_main_fails_on_a_failed_group_deck(monkeypatch, capsys):
    fake = fake_lock_of(lm.group_devices(deck_paths()), fail_tag="s02_without_pfds")
    code, figs, out, err = run_main(monkeypatch, capsys, fake)
    assert code == 1 and "s02_without_pfds" in err
    assert "lock_mm_without_pfds_ps" not in figs and "lock_mm_without_bias_ps" in figs


def test_main_fails_before_any_run_where_a_pattern_matches_nothing(monkeypatch, capsys):
    paths = [p for p in deck_paths() if ".nbf_" not in p]
    fake = fake_lock_of([])
    code, figs, out, err = run_main(monkeypatch, capsys, fake, paths)
    assert code == 1 and "pump_buffer" in err and fake.asked == []


def test_main_fails_where_the_seeds_draw_alike(monkeypatch, capsys):
    fake = fake_lock_of(lm.group_devices(deck_paths()), same_offsets=True)
    code, figs, out, err = run_main(monkeypatch, capsys, fake)
    assert code == 1 and "do not draw anew" in err
