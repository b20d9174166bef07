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

from kniq.measure import read_wrdata, sign_magnitude_codes  # noqa: E402

IMAGE = ROOT / "build" / "rtl" / "kniq_integ_cosim_short.vvp"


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
    assert t[-1] == pytest.approx(40e-9)
    code = sign_magnitude_codes([b[-1:] for b in bits], 0.7)
    # DET high in the duty slot: the first decision sinks by the first step (5 codes)
    assert int(code[0]) == -5
    assert np.all(sign_magnitude_codes([b[:10] for b in bits], 0.7) == 0)


def test_rtl_link_refuses_an_uppercase_name_and_a_missing_image(tmp_path):
    import loop
    with pytest.raises(ValueError):
        loop.rtl_link(tmp_path, IMAGE, "Rtl.vvp")
    with pytest.raises(FileNotFoundError):
        loop.rtl_link(tmp_path, tmp_path / "missing.vvp", "rtl.vvp")
