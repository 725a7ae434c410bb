import math
import pathlib
import sys

import pytest
from fatmixer import feedthrough, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))



def test_gain_of_a_known_trim():
    gain, hit = trim.trim_figures(1e-4, 1e-5)
    assert gain == pytest.approx(20.0)
    assert hit == 1


def test_worse_after_trim_is_a_negative_gain_and_no_hit():
    gain, hit = trim.trim_figures(1e-5, 1e-4)
    assert gain == pytest.approx(-20.0)
    assert hit == 0


def test_hit_needs_the_full_twelve_db():
    assert trim.trim_figures(1.0, 10 ** (-11.9 / 20))[1] == 0
    assert trim.trim_figures(1.0, 10 ** (-12.1 / 20))[1] == 1


def test_gain_uses_magnitudes_of_complex_feedthrough():
    gain, _ = trim.trim_figures(1e-4j, -1e-5)
    assert gain == pytest.approx(20.0)


def test_held_points_at_typical_are_the_four_extremes():
    assert feedthrough.held_points((1.8, 27.0)) == feedthrough.EXTREMES


def test_held_points_at_a_corner_that_is_an_extreme_are_not_repeated():
    points = feedthrough.held_points((1.62, -40.0))
    assert points == feedthrough.EXTREMES
    assert len(set(points)) == 4


def test_held_points_put_the_corner_first():
    points = feedthrough.held_points((1.7, 0.0))
    assert points[0] == (1.7, 0.0)
    assert points[1:] == feedthrough.EXTREMES


# tolerances of the testbench whose error against the reference was measured (run Y in the README)
VALIDATED = feedthrough.Settings(reltol=1e-4, vntol=1e-6, abstol=1e-12, chgtol=1e-14, step=8e-12, stop=32e-9)


def test_testbench_settings_are_the_validated_ones():
    assert feedthrough.TESTBENCH == VALIDATED


def test_every_run_sets_the_tolerances_after_its_reset():
    commands = feedthrough.measure_commands(0, 1.8, 27.0, "record.txt")
    reset = commands.index("reset")
    options = [line for line in commands if line.startswith("option reltol")]
    assert options == ["option reltol=0.0001 vntol=1e-06 abstol=1e-12 chgtol=1e-14"]
    assert commands.index(options[0]) > reset
    tran = next(line for line in commands if line.startswith("tran ")).split()
    assert float(tran[2]) == pytest.approx(32e-9)
    assert float(tran[4]) == pytest.approx(8e-12)


def test_the_testbench_keeps_the_simulator_ground():
    commands = feedthrough.measure_commands(0, 1.8, 27.0, "record.txt")
    assert "alterparam ground=0" in commands
    assert commands.index("alterparam ground=0") < commands.index("reset")


def test_a_moved_ground_is_set_before_the_reset():
    commands = feedthrough.measure_commands(0, 1.8, 27.0, "record.txt", feedthrough.ATTEMPTS["ground"])
    assert commands.index("alterparam ground=-1.23") < commands.index("reset")


def test_the_deck_sets_no_tolerance_of_its_own():
    for name in ("reltol", "vntol", "abstol", "chgtol"):
        assert name not in feedthrough.BENCH


def test_a_deck_read_with_the_same_tolerances_gets_no_option_line():
    commands = feedthrough.measure_commands(0, 1.8, 27.0, "record.txt", feedthrough.REFERENCE, feedthrough.REFERENCE)
    assert not [line for line in commands if line.startswith("option reltol")]
    commands = feedthrough.measure_commands(0, 1.8, 27.0, "record.txt", feedthrough.TESTBENCH, feedthrough.REFERENCE)
    assert "option reltol=0.0001 vntol=1e-06 abstol=1e-12 chgtol=1e-14" in commands


def test_the_header_loses_its_tolerances_and_keeps_its_seed():
    header = "* tt sample 3\n.option seed=3 reltol=1e-4\n.options chgtol=1e-14 method=gear\n.temp 27\n"
    assert feedthrough.without_tolerances(header) == "* tt sample 3\n.option seed=3\n.options method=gear\n.temp 27\n"


def test_the_bench_stays_on_ground_unless_it_is_moved():
    grounded = feedthrough.bench_text(0.0)
    assert "vground" not in grounded and "vss" not in grounded
    assert "rifp ifp 0 10k" in grounded and "vdd vdd 0 {vdd}" in grounded
    moved = feedthrough.bench_text(-1.23)
    assert "vground vss 0 {ground}" in moved and "rifp ifp vss 10k" in moved


def test_reference_commands_carry_the_reference_tolerances():
    commands = feedthrough.measure_commands(0, 1.8, 27.0, "record.txt", feedthrough.REFERENCE)
    assert "option reltol=1e-06 vntol=1e-09 abstol=1e-12 chgtol=1e-18" in commands


def test_tighter_divides_the_tolerances_but_abstol_and_keeps_step_and_stop():
    tighter = VALIDATED.tighter()
    assert (tighter.reltol, tighter.vntol, tighter.abstol, tighter.chgtol) == pytest.approx((1e-5, 1e-7, 1e-12, 1e-15))
    assert (tighter.step, tighter.stop) == (VALIDATED.step, VALIDATED.stop)


def test_longer_multiplies_the_stop_alone():
    longer = VALIDATED.longer()
    assert longer.stop == pytest.approx(128e-9)
    assert longer.reltol == VALIDATED.reltol


def test_bound_adds_to_the_magnitude():
    assert trim.bounded(-3e-5j, 1e-5) == pytest.approx(4e-5)


def test_bound_is_taken_off_the_zero_code_value_and_added_to_the_trimmed_one():
    gain, hit = trim.trim_figures(1e-4, 1e-6, bound=1e-5)
    assert gain == pytest.approx(20 * math.log10(9e-5 / 1.1e-5))
    assert hit == 1
    assert trim.trim_figures(1e-4, 1e-6, bound=3e-5)[1] == 0


def test_bound_on_both_sides_in_the_review_case():
    # zero-code 2.07e-5 and trimmed 1.9e-6 of the LO with a 3e-6 bound: 12.5 dB on one side, 11.2 dB on both
    gain, hit = trim.trim_figures(2.07e-5, 1.9e-6, bound=3e-6)
    assert gain == pytest.approx(11.16, abs=0.01)
    assert hit == 0


def test_a_bound_as_large_as_the_residue_leaves_no_gain():
    gain, hit = trim.trim_figures(2e-5, 1e-7, bound=2e-5)
    assert gain == -math.inf
    assert hit == 0
    gain, hit = trim.trim_figures(1e-5, 1e-7, bound=2e-5)
    assert gain == -math.inf
    assert hit == 0


def test_bounded_zero_is_never_negative():
    assert trim.bounded_zero(-3e-5j, 1e-5) == pytest.approx(2e-5)
    assert trim.bounded_zero(1e-5, 2e-5) == 0.0


def test_a_gain_that_is_none_is_said_so():
    assert trim.gain_text(12.345) == "12.35 dB"
    assert "none" in trim.gain_text(-math.inf)


def test_every_corner_has_a_positive_bound():
    assert set(feedthrough.ERROR_BOUND) == {"tt", "ss", "ff"}
    assert all(bound > 0 for bound in feedthrough.ERROR_BOUND.values())


SAMPLE = "* tt sample 3\n.param MC_MM_SWITCH=1\n.option seed=3\n"
NOMINAL = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n"


def test_a_corner_without_a_bound_takes_the_largest():
    assert feedthrough.error_bound("ss_hot", SAMPLE) == max(feedthrough.ERROR_BOUND.values())
    assert feedthrough.error_bound("tt", SAMPLE) == feedthrough.ERROR_BOUND["tt"]


def test_the_mismatch_free_circuit_takes_the_floor_bound():
    assert feedthrough.error_bound("tt", NOMINAL) == feedthrough.FLOOR_BOUND
    assert feedthrough.error_bound("ff", NOMINAL) == feedthrough.FLOOR_BOUND
    assert feedthrough.FLOOR_BOUND > 0
