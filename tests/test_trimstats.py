import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trimstats

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"


def test_median_gain_is_not_the_median_of_the_gains():
    zero = [-76.0] * 3 + [-82.0] * 5 + [-88.0] * 3
    trimmed = [-90.0] * 3 + [-90.0] * 5 + [-101.0] * 3
    assert trimstats.median_gain(zero, trimmed) == pytest.approx(8.0)


def test_median_gain_does_not_depend_on_order():
    zero = [-70.0, -80.0, -90.0]
    trimmed = [-95.0, -85.0, -100.0]
    assert trimstats.median_gain(zero, trimmed) == pytest.approx(15.0)
    assert trimstats.median_gain(zero[::-1], trimmed[::-1]) == pytest.approx(15.0)


def test_worse_after_trim_gives_a_negative_gain():
    assert trimstats.median_gain([-90.0, -91.0, -92.0], [-80.0, -81.0, -82.0]) == pytest.approx(-10.0)


def test_unequal_or_empty_lists_fail():
    with pytest.raises(ValueError):
        trimstats.median_gain([-80.0, -81.0], [-90.0])
    with pytest.raises(ValueError):
        trimstats.median_gain([], [])


def test_sample_header_switches_mismatch_on_and_sets_the_seed():
    text = trimstats.sample_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param MC_MM_SWITCH=0" not in text
    assert ".option seed=7" in text
    assert ".param MC_PR_SWITCH=0" in text


def test_sample_header_without_the_switch_fails():
    with pytest.raises(ValueError, match="MC_MM_SWITCH"):
        trimstats.sample_header("* tt\n.option seed=1\n", 3)


def test_sample_header_without_a_seed_fails():
    with pytest.raises(ValueError, match="seed"):
        trimstats.sample_header("* tt\n.param MC_MM_SWITCH=0\n", 3)


def test_read_figures():
    figures = trimstats.read_figures("trim_code = -3\niso_zero_db = -77.125\niso_trim_db = -93.5\n")
    assert figures["iso_zero_db"] == pytest.approx(-77.125)
    assert figures["iso_trim_db"] == pytest.approx(-93.5)


@pytest.mark.parametrize("text", ["", "iso_zero_db = -77\n", "iso_zero_db = -77\niso_trim_db = n/a\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ValueError, match="missing"):
        trimstats.read_figures(text)
