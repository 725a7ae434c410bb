import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import stress

HEADER = ("* ff\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param mismatch_factor=1\n"
          ".option seed=1 reltol=1e-4\n.temp 85\n")


def test_scaled_header_sets_factor_seed_and_switch():
    text = stress.scaled_header(HEADER, 11, 2.75)
    assert ".param mismatch_factor=2.75" in text
    assert ".param mismatch_factor=1\n" not in text
    assert ".option seed=11 reltol=1e-4" in text
    assert ".param MC_MM_SWITCH=1" in text


def test_scaled_header_without_the_factor_fails():
    with pytest.raises(ValueError, match="mismatch_factor"):
        stress.scaled_header(HEADER.replace(".param mismatch_factor=1\n", ""), 11, 2.0)


def test_held_values_takes_every_held_line():
    text = "trim_code = 7\niso_zero_db = -70.4\niso_db = -90.5\niso_db = -79.0\niso_db = -85.25\n"
    assert stress.held_values(text) == [-90.5, -79.0, -85.25]


def test_held_values_without_a_held_line_fails():
    with pytest.raises(ValueError):
        stress.held_values("trim_code = 7\niso_zero_db = -70.4\n")
