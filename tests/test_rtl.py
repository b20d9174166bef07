"""Builds every RTL image with scripts/rtl.tcl and runs the plain-Icarus bench of kniq_ctrl
(tests/rtl/tb_kniq_ctrl.sv: reset, band search on a known answer, registers, bypass, hold, park),
and checks its verdict and printed figures; builds a short d_cosim image with rtl.tcl's image
builder (-P overrides into a given folder) and runs the wrapper's bench on it. The closed-loop
bench around the model is bench logic."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]



def figure(text, name):
    """The number printed as `name = number`; fails when it is missing."""
    m = re.search(rf"^{re.escape(name)} = (-?\d+)$", text, re.M)
    assert m, f"{name} not printed"
    return int(m.group(1))


@pytest.fixture(scope="module")
def bench_output():
    build = subprocess.run(["tclsh", "scripts/rtl.tcl"], cwd=ROOT, capture_output=True,
                           text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr
    images = ["kniq_ctrl_cosim", "kniq_ctrl_cosim_short", "tb_kniq_ctrl", "tb_kniq_ctrl_cosim"]
    for name in images:
        assert (ROOT / f"build/rtl/{name}.vvp").is_file(), name
    run = subprocess.run(["vvp", "-n", "build/rtl/tb_kniq_ctrl.vvp"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    return run


def test_ctrl_bench_passes(bench_output):
    out = bench_output.stdout + bench_output.stderr
    assert bench_output.returncode == 0, out
    assert figure(out, "failures") == 0, out
    assert "FAIL" not in out


def test_ctrl_bench_ran_its_checks(bench_output):
    out = bench_output.stdout
    assert figure(out, "checks") >= 30, out
    assert re.search(r"^\d+ passed, 0 failed$", out, re.M), out


def test_ctrl_reset_leaves_no_unknown_output(bench_output):
    assert figure(bench_output.stdout, "reset_unknown_outputs") == 0


def test_cosim_image_keeps_its_timeline():
    """The closed-loop deck's short image: vector order and the timeline of its header."""
    run = subprocess.run(["vvp", "-n", "build/rtl/tb_kniq_ctrl_cosim.vvp"], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert figure(out, "failures") == 0, out
    assert figure(out, "checks") >= 10, out


def test_figure_parser_rejects_missing_and_garbled():
    with pytest.raises(AssertionError):
        figure("checks = 12\n", "failures")
    with pytest.raises(AssertionError):
        figure("failures = none\n", "failures")
    assert figure("x\nfailures = 3\n", "failures") == 3


def image(name, outdir, *args):
    return subprocess.run(["tclsh", "scripts/rtl.tcl", "image", name, str(outdir), *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_image_builder_builds_a_short_image_with_overrides(tmp_path):
    """The closed-loop deck's kind of image, built into a folder of the caller's with -P
    overrides, and the wrapper's bench built so on other parameters than rtl.tcl's own: the band
    and the bias wait move its timeline as its parameters say."""
    out = tmp_path / "run_tt"
    assert out.as_posix() == out.as_posix().lower()
    short = ["BiasWaitCycles=4", "LockWindowCycles=2", "LockQuietWindows=1", "TrimWaitCycles=16'h2222",
             "TrimMeasCycles=2", "DutyStepInit=1", "ShiftStepInit=1", "SkipSearch=1"]
    r = image("ctrl_tt", out, *short, "StartBand=11")
    assert r.returncode == 0, r.stdout + r.stderr
    assert (out / "ctrl_tt.vvp").is_file() and (out / "ctrl_tt.log").is_file()
    assert "StartBand=11" in r.stdout
    r = image("tb_tt", out, "-top", "tb_kniq_ctrl_cosim", *short, "StartBand=11")
    assert r.returncode == 0, r.stdout + r.stderr
    run = subprocess.run(["vvp", "-n", str(out / "tb_tt.vvp")], capture_output=True, text=True,
                         timeout=120)
    text = run.stdout + run.stderr
    assert run.returncode == 0, text
    assert figure(text, "failures") == 0 and figure(text, "checks") >= 10, text
    assert figure(text, "band") == 11 and figure(text, "start_band") == 11, text


@pytest.mark.parametrize("args", [
    ("ctrl", "UPPER"),                                   # a folder with a capital letter
    ("Ctrl", "out"),                                     # a name with a capital letter
    ("ctrl", "out", "NoSuchParam=1"),                    # not a parameter of the wrapper
    ("ctrl", "out", "StartBand=three"),                  # not a number
    ("ctrl", "out", "StartBand=3", "StartBand=4"),       # given twice
    ("ctrl", "out", "StartBand"),                        # no value
    ("ctrl", "out", "-top", "kniq_trim"),                # not a top it builds
    ("ctrl",),                                           # no folder
])
def test_image_builder_refuses_bad_arguments(tmp_path, args):
    name, *rest = args
    rest = [str(tmp_path / rest[0])] + rest[1:] if rest else []
    r = subprocess.run(["tclsh", "scripts/rtl.tcl", "image", name, *rest], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0, r.stdout
    assert not list(tmp_path.rglob("*.vvp"))
