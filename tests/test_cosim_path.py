"""ngspice lowercases the deck, d_cosim's sim_args file names too: from a folder whose path has a
capital letter, an image named by its absolute path is not found and the transient runs on
without the logic (ngspice exits 0). The benches reach the compiled RTL by a lowercase link in
their run folder (benches/loop.py: rtl_link). This runs a tiny deck (tests/cases/cosim_path.sp)
from a folder with capitals through such a link and checks that the logic acted."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

from kniq.measure import read_wrdata  # noqa: E402

IMAGE = ROOT / "build" / "rtl" / "kniq_ctrl_cosim_short.vvp"


def levels(values, vdd=0.7):
    """Logic levels of sampled bits: 1 above vdd/2, 0 below; a level within 10 % of vdd of vdd/2
    (neither) fails."""
    v = np.asarray(values, dtype=float)
    assert np.all(np.abs(v - vdd / 2) > 0.1 * vdd), "a bit neither high nor low"
    return (v > vdd / 2).astype(int)


def test_cosim_image_found_from_a_folder_with_capitals(tmp_path):
    import loop
    assert IMAGE.is_file(), f"{IMAGE} is missing: build the RTL first (make rtl)"
    folder = tmp_path / "Run With Capitals" / "LoopRun"
    folder.mkdir(parents=True)
    assert folder.as_posix() != folder.as_posix().lower()
    name = loop.rtl_link(folder, IMAGE, "rtl_image.vvp")
    assert name == "rtl_image.vvp" and (folder / name).resolve() == IMAGE.resolve()
    shutil.copy(ROOT / "tests" / "cases" / "cosim_path.sp", folder)
    run = subprocess.run(["ngspice", "-b", "cosim_path.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "Unable to open" not in log, log
    t, bits = read_wrdata(folder / "cosim_path.txt", 6)
    assert t[-1] == pytest.approx(20e-9)
    # sampled between CKL's rising edges (1, 3, 5 ... ns; the outputs change 10 ps after one)
    at = np.array([2e-9, 4e-9, 6e-9, 8e-9, 12e-9, 14e-9, 16e-9, 19.5e-9])
    idx = np.searchsorted(t, at)
    b3, b2, b1, b0, en, preset = (levels(np.asarray(b)[idx]) for b in bits)
    band = 8 * b3 + 4 * b2 + 2 * b1 + b0
    # RST_N low until 4 ns: the wrapper's reset vector (band 8, EN high, PRESET high); the logic
    # acted: band 3 from the first edge after the release (5 ns), PRESET released at the sixth
    # (15 ns) in the short schedule; EN high throughout (the logic's clock needs the bias)
    assert list(band) == [8, 8, 3, 3, 3, 3, 3, 3], band
    assert list(en) == [1, 1, 1, 1, 1, 1, 1, 1], en
    assert list(preset) == [1, 1, 1, 1, 1, 1, 0, 0], preset


def test_rtl_link_refuses_an_uppercase_name_and_a_missing_image(tmp_path):
    import loop
    with pytest.raises(ValueError):
        loop.rtl_link(tmp_path, IMAGE, "Rtl.vvp")
    with pytest.raises(FileNotFoundError):
        loop.rtl_link(tmp_path, tmp_path / "missing.vvp", "rtl.vvp")
