import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import converged
from fatmixer import feedthrough

OUTPUT = """trim_code = -4
trim_runs = 10
error_bound = 0.000e+00
iso_zero_db = -80.000
residue_phase_deg = -170.00
trim_gain_db = 20.000
trim_hit = 1
iso_db = -100.000
iso_db = -90.000
iso_db = -85.000
reference +0 1.8 27 -1.000000e-04 0.000000e+00 250.0
reference -4 1.8 27 1.000000e-06 0.000000e+00 250.0
reference -4 1.62 -40 3.000000e-05 0.000000e+00 250.0
reference -4 1.98 85 -5.000000e-05 1.000000e-05 250.0
testbench +0 1.8 27 -1.100000e-04 0.000000e+00 250.0
testbench -4 1.8 27 1.000000e-06 2.000000e-06 250.0
testbench -4 1.62 -40 3.000000e-05 0.000000e+00 250.0
testbench -4 1.98 85 -5.000000e-05 1.000000e-05 250.0
"""


def test_parse_reads_names_held_values_and_phasors():
    figures = converged.parse(OUTPUT)
    assert figures["trim_code"] == -4
    assert figures["iso_db"] == [-100.0, -90.0, -85.0]
    assert figures["phasors"][("reference", -4, (1.62, -40.0))] == pytest.approx(3e-5)
    assert figures["phasors"][("testbench", -4, (1.8, 27.0))] == pytest.approx(1e-6 + 2e-6j)
    assert figures["cpu"][("reference", 0, (1.8, 27.0))] == pytest.approx(250.0)


def test_testbench_error_is_the_largest_difference():
    assert converged.testbench_error(converged.parse(OUTPUT)) == pytest.approx(1e-5)


def test_full_scale_codes_have_their_own_error():
    text = OUTPUT + "reference +15 1.8 27 2.500000e-04 0.000000e+00 250.0\ntestbench +15 1.8 27 3.000000e-04 0.000000e+00 7.0\n"
    figures = converged.parse(text)
    assert converged.testbench_error(figures) == pytest.approx(1e-5)
    assert converged.testbench_error(figures, full_scale=True) == pytest.approx(5e-5)


def test_a_kept_full_scale_code_counts_with_the_trimmed_ones():
    text = OUTPUT.replace("trim_code = -4", "trim_code = 15")
    text += "reference +15 1.8 27 2.500000e-04 0.000000e+00 250.0\ntestbench +15 1.8 27 3.000000e-04 0.000000e+00 7.0\n"
    assert converged.testbench_error(converged.parse(text)) == pytest.approx(5e-5)


def test_testbench_error_needs_every_run():
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("testbench -4 1.62"))
    with pytest.raises(ValueError, match="no testbench run"):
        converged.testbench_error(converged.parse(text))


def test_check_points_take_the_worst_held_value():
    points = converged.check_points(converged.parse(OUTPUT))
    assert points == [(0, (1.8, 27.0)), (-4, (1.8, 27.0)), (-4, (1.98, 85.0))]


def test_check_points_in_the_other_order():
    text = OUTPUT.replace("reference -4 1.62 -40 3.000000e-05", "reference -4 1.62 -40 9.000000e-05")
    assert converged.check_points(converged.parse(text))[2] == (-4, (1.62, -40.0))


def test_a_missing_figure_or_phasor_fails():
    with pytest.raises(ValueError, match="trim_hit"):
        converged.require(converged.parse(OUTPUT.replace("trim_hit = 1\n", "")), ("trim_hit",))
    without = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("reference"))
    with pytest.raises(ValueError, match="reference phasor"):
        converged.require(converged.parse(without), ())
    with pytest.raises(ValueError, match="iso_db"):
        converged.require(converged.parse("trim_code = 1\n"), ())


def test_a_garbled_phasor_line_is_not_read():
    figures = converged.parse("reference +0 1.8 27 -1.0e-04 0.0\n")
    assert figures["phasors"] == {}


def test_largest_orders_by_residue_in_both_orders():
    assert converged.largest({1: -90.0, 2: -80.0, 3: -85.0, 4: -95.0}) == [2, 3, 1]
    assert converged.largest({1: -80.0, 2: -90.0, 3: -85.0, 4: -79.0}) == [4, 1, 3]


def test_largest_needs_enough_samples():
    with pytest.raises(ValueError):
        converged.largest({1: -80.0, 2: -90.0})


def test_for_check_takes_largest_median_and_smallest():
    residues = {seed: -80.0 - seed for seed in range(1, 12)}
    assert converged.for_check(residues) == [1, 6, 11]


class FakeRuns:
    """Feedthrough against code and point of a made-up sample, with every submitted run recorded."""

    def __init__(self, residue, step, drift=0.0):
        self.residue, self.step, self.drift = residue, step, drift
        self.submitted = []

    def submit(self, seed, settings, code, point):
        self.submitted.append((seed, settings, code, point))

    def value(self, seed, settings, code, point):
        self.submit(seed, settings, code, point)
        moved = self.drift * (point != feedthrough.TRIM_POINT)
        return self.residue + code * self.step + moved


def test_trim_sample_keeps_the_production_search_code_at_one_precision():
    runs = FakeRuns(residue=-6.2e-5 + 3e-6j, step=1.7e-5)
    sample = converged.trim_sample(runs, 7)
    expected = converged.trim.search(lambda code: -6.2e-5 + 3e-6j + code * 1.7e-5)
    assert sample.search.code == expected.code == 4
    steering = {code for _, settings, code, point in runs.submitted if settings == "reference"
                and point == feedthrough.TRIM_POINT}
    assert steering == {0, 15, -15, 3, 4, 5}
    assert {code for _, settings, code, _ in runs.submitted if settings == "long"} == {0, 4}


def test_trim_sample_takes_zero_and_trimmed_from_the_long_fit():
    class Fits(FakeRuns):
        def value(self, seed, settings, code, point):
            self.submit(seed, settings, code, point)
            return super().value(seed, settings, code, point) + (1e-6 if settings == "long" else 0.0)

    sample = converged.trim_sample(Fits(residue=-6.2e-5, step=1.7e-5), 7)
    assert sample.zero == pytest.approx(-6.2e-5 + 1e-6)
    assert sample.trimmed == pytest.approx(-6.2e-5 + 4 * 1.7e-5 + 1e-6)
    assert sample.held[0] == (feedthrough.TRIM_POINT, sample.trimmed)
    assert [point for point, _ in sample.held[1:]] == feedthrough.EXTREMES


def test_trim_sample_of_the_other_sign():
    runs = FakeRuns(residue=4.1e-5, step=1.7e-5)
    assert converged.trim_sample(runs, 7).search.code == -2


def test_a_checked_sample_gets_its_kept_code_checked():
    runs = FakeRuns(residue=-6.2e-5, step=1.7e-5)
    sample = converged.trim_sample(runs, converged.CHECKED[0])
    checks = {(settings, code) for _, settings, code, _ in runs.submitted if settings in converged.CHECK_SETTINGS}
    assert checks == {(settings, sample.search.code) for settings in converged.CHECK_SETTINGS}


def test_held_values_are_those_of_the_kept_code_and_the_floor_is_held_with_the_long_fit():
    runs = FakeRuns(residue=-6.2e-5, step=1.7e-5, drift=1e-5)
    sample = converged.trim_sample(runs, 7)
    assert [value for _, value in sample.held[1:]] == pytest.approx([sample.search.value + 1e-5] * 4)
    held = {settings for _, settings, _, point in runs.submitted if point != feedthrough.TRIM_POINT}
    assert held == {"reference"}
    runs = FakeRuns(residue=3e-6, step=1.7e-5)
    converged.trim_sample(runs, 0)
    held = {settings for _, settings, _, point in runs.submitted if point != feedthrough.TRIM_POINT}
    assert held == {"long"}


def test_the_bound_is_the_largest_check_difference():
    class Checked(FakeRuns):
        def value(self, seed, settings, code, point):
            offsets = {"long": 0.0, "longest": 1e-6 * seed, "long_ground": -2e-6 if code else 5e-7}
            return self.residue + code * self.step + offsets[settings]

    runs = Checked(residue=-6.2e-5, step=1.7e-5)
    differences = converged.convergence(runs, {seed: 4 for seed in converged.CHECKED})
    assert len(differences) == 2 * 2 * len(converged.CHECKED)
    assert max(item[4] for item in differences) == pytest.approx(1e-6 * max(converged.CHECKED))


# the table of make converged's figures that the model is compared with

sys.path.insert(0, str(ROOT / "scripts"))
import converged_figures  # noqa: E402

LOG = """run sample_000005 long +0 1.8 27 1.911036e-05 1.489412e-06 671.1
run nominal long +0 1.8 27 1.637038e-06 9.978689e-07 1341.0
run sample_000005 long +1 1.8 27 1.709028e-06 -2.299243e-06 611.9
run nominal long +0 1.62 -40 5.496972e-06 -4.750596e-07 804.5
trim_bound = 2.624e-06
sample_000005: zero 1.917e-05 (-94.35 dB), code +1, trimmed 2.865e-06 (-110.86 dB), gain 16.51 dB, with the bound 9.58 dB; held -111.29 dB
nominal: zero 1.917e-06 (-114.35 dB), code +0, trimmed 1.917e-06 (-114.35 dB), gain 0.00 dB, with the bound none; held -105.17 dB
"""


def test_converged_table_round_trip():
    bound, figures = converged_figures.read_log(LOG)
    table = converged_figures.table("AN", bound, figures)
    assert table.startswith("# generated by scripts/converged_figures.py")
    run, read_bound, read = feedthrough_free_read(table)
    assert (run, read_bound) == ("AN", 2.624e-6)
    assert read[5]["kept"] == (1, complex(1.709028e-06, -2.299243e-06))
    assert read[0]["zero"] == (0, complex(1.637038e-06, 9.978689e-07))


def feedthrough_free_read(table):
    from fatmixer import trim
    return trim.read_converged(table)


def test_a_log_without_the_kept_codes_long_fit_fails():
    with pytest.raises(converged_figures.FiguresError, match="seed 5"):
        converged_figures.read_log(LOG.replace("run sample_000005 long +1", "run sample_000005 reference +1"))


def test_a_log_without_the_bound_fails():
    with pytest.raises(converged_figures.FiguresError, match="trim_bound"):
        converged_figures.read_log(LOG.replace("trim_bound = 2.624e-06\n", ""))
