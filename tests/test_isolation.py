import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import isolation


def test_gain_of_a_known_trim():
    gain, hit = isolation.trim_figures(1e-4, 1e-5)
    assert gain == pytest.approx(20.0)
    assert hit == 1


def test_worse_after_trim_is_a_negative_gain_and_no_hit():
    gain, hit = isolation.trim_figures(1e-5, 1e-4)
    assert gain == pytest.approx(-20.0)
    assert hit == 0


def test_hit_needs_the_full_twelve_db():
    assert isolation.trim_figures(1.0, 10 ** (-11.9 / 20))[1] == 0
    assert isolation.trim_figures(1.0, 10 ** (-12.1 / 20))[1] == 1


def test_gain_uses_magnitudes_of_complex_feedthrough():
    gain, _ = isolation.trim_figures(1e-4j, -1e-5)
    assert gain == pytest.approx(20.0)


def test_held_points_at_typical_are_the_four_extremes():
    assert isolation.held_points((1.8, 27.0)) == isolation.EXTREMES


def test_held_points_at_a_corner_that_is_an_extreme_are_not_repeated():
    points = isolation.held_points((1.62, -40.0))
    assert points == isolation.EXTREMES
    assert len(set(points)) == 4


def test_held_points_put_the_corner_first():
    points = isolation.held_points((1.7, 0.0))
    assert points[0] == (1.7, 0.0)
    assert points[1:] == isolation.EXTREMES
