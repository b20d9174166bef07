"""Tests of bench det_pp's --seed-list parsing (benches/det_pp.py, seed_list)."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import det_pp as dp  # noqa: E402


def test_seed_list_known_answers_in_the_order_given():
    assert dp.seed_list("1,2,4") == [1, 2, 4]
    assert dp.seed_list("10, 3") == [10, 3]


@pytest.mark.parametrize("text", ["", "1", "1,1", "0,2", "1,-2", "1,,2", "a,b", "1.5,2"])
def test_seed_list_garbled_fails(text):
    with pytest.raises(ValueError):
        dp.seed_list(text)
