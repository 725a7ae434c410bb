import cmath
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trimstats
from fatmixer import feedthrough, trim

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"


def test_median_gain_is_not_the_median_of_the_gains():
    zero = [-76.0] * 3 + [-82.0] * 5 + [-88.0] * 3
    trimmed = [-90.0] * 3 + [-90.0] * 5 + [-101.0] * 3
    assert trim.median_gain(zero, trimmed) == pytest.approx(8.0)


def test_median_gain_does_not_depend_on_order():
    zero = [-70.0, -80.0, -90.0]
    trimmed = [-95.0, -85.0, -100.0]
    assert trim.median_gain(zero, trimmed) == pytest.approx(15.0)
    assert trim.median_gain(zero[::-1], trimmed[::-1]) == pytest.approx(15.0)


def test_worse_after_trim_gives_a_negative_gain():
    assert trim.median_gain([-90.0, -91.0, -92.0], [-80.0, -81.0, -82.0]) == pytest.approx(-10.0)


def test_unequal_or_empty_lists_fail():
    with pytest.raises(ValueError):
        trim.median_gain([-80.0, -81.0], [-90.0])
    with pytest.raises(ValueError):
        trim.median_gain([], [])


def test_sample_header_switches_mismatch_on_and_sets_the_seed():
    text = feedthrough.sample_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param MC_MM_SWITCH=0" not in text
    assert ".option seed=7" in text
    assert ".param MC_PR_SWITCH=0" in text


def test_sample_header_without_the_switch_fails():
    with pytest.raises(ValueError, match="MC_MM_SWITCH"):
        feedthrough.sample_header("* tt\n.option seed=1\n", 3)


def test_sample_header_without_a_seed_fails():
    with pytest.raises(ValueError, match="seed"):
        feedthrough.sample_header("* tt\n.param MC_MM_SWITCH=0\n", 3)


SEARCH = ("trim_code = -3\nerror_bound = 2.000e-05\niso_zero_db = -77.125\niso_trim_db = -93.5\n"
          "residue_re = -1.25e-04\nresidue_im = 3e-05\ntrimmed_re = 1.0e-06\ntrimmed_im = -2e-06\n")


def test_read_figures():
    figures = feedthrough.read_figures(SEARCH)
    assert figures["trim_code"] == -3
    assert figures["error_bound"] == pytest.approx(2e-5)
    assert figures["residue_re"] == pytest.approx(-1.25e-4)
    assert figures["trimmed_im"] == pytest.approx(-2e-6)


@pytest.mark.parametrize("name", feedthrough.SEARCH_FIGURES)
def test_a_search_output_without_a_figure_fails(name):
    text = "\n".join(line for line in SEARCH.splitlines() if not line.startswith(name + " "))
    with pytest.raises(ValueError, match=f"{name} missing from the search output"):
        feedthrough.read_figures(text)


def test_a_garbled_search_output_fails():
    with pytest.raises(ValueError, match="trimmed_re missing"):
        feedthrough.read_figures(SEARCH.replace("trimmed_re = 1.0e-06", "trimmed_re = 1.0e-06j"))
    with pytest.raises(ValueError, match="missing"):
        feedthrough.read_figures("sample 1: timestep too small\n")


def test_trim_rows_of_a_known_case_in_both_orders():
    # 1e-4 trimmed to 1e-6 with a 1e-5 bound gains 20 log(9e-5 / 1.1e-5) = 18.26 dB, and 3e-5 trimmed
    # to 2e-6 gains 20 log(2e-5 / 1.2e-5) = 4.44 dB
    zero, trimmed = [1e-4, 3e-5, 1e-4], [1e-6, 2e-6, 1e-6]
    share, median = trim.trim_rows(zero, trimmed, 1e-5)
    assert share == pytest.approx(2 / 3)
    assert median == pytest.approx(20 * math.log10(9e-5 / 1.1e-5))
    share, median = trim.trim_rows(zero[::-1], trimmed[::-1], 1e-5)
    assert share == pytest.approx(2 / 3)
    assert median == pytest.approx(20 * math.log10(9e-5 / 1.1e-5))


def test_trim_rows_take_medians_and_not_the_median_gain():
    # medians 5e-5 at code zero and 5e-6 after trim: 20 dB, while the samples gain 0, 20 and 40 dB
    zero, trimmed = [1e-4, 5e-5, 1e-5], [1e-6, 5e-6, 1e-5]
    share, median = trim.trim_rows(zero, trimmed, 0.0)
    assert median == pytest.approx(20.0)
    assert share == pytest.approx(2 / 3)


def test_a_bound_larger_than_the_zero_code_value_shows_no_gain():
    zero, trimmed = [1e-4, 2e-6, 8e-5], [1e-6, 1e-7, 2e-6]
    share, median = trim.trim_rows(zero, trimmed, 5e-6)
    assert share == pytest.approx(2 / 3)
    assert median == pytest.approx(20 * math.log10(7.5e-5 / 6e-6))
    gain, hit = trim.trim_figures(2e-6, 1e-7, 5e-6)
    assert gain == -math.inf and hit == 0


def test_trim_rows_refuse_unpaired_values_and_a_bad_bound():
    with pytest.raises(ValueError):
        trim.trim_rows([1e-4], [1e-6, 1e-6], 1e-6)
    with pytest.raises(ValueError):
        trim.trim_rows([], [], 1e-6)
    with pytest.raises(ValueError, match="bound"):
        trim.trim_rows([1e-4], [1e-6], math.nan)
    with pytest.raises(ValueError, match="bound"):
        trim.trim_rows([1e-4], [1e-6], -1e-6)


def test_read_figures_of_a_zero_code_run():
    figures = feedthrough.read_figures("iso_zero_db = -80\nresidue_re = 1e-4\nresidue_im = 0\n",
                                     ("iso_zero_db", "residue_re", "residue_im"))
    assert figures["residue_im"] == 0.0


@pytest.mark.parametrize("text", ["", "trim_code = -7\n", "trim_code = -7\nerror_bound = n/a\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ValueError, match="missing"):
        feedthrough.read_figures(text)


def test_seeds_are_those_of_the_signoff_samples():
    seeds, workers = feedthrough.sample_settings({"TRIM_SAMPLES": "3", "TRIM_WORKERS": "2"})
    assert seeds == [1, 2, 3]
    assert workers == 2
    seeds, _ = feedthrough.sample_settings({"TRIM_SAMPLES": "2", "TRIM_DRAW": "7"})
    assert seeds == [70001, 70002]


def test_settings_refuse_no_samples():
    with pytest.raises(ValueError):
        feedthrough.sample_settings({"TRIM_SAMPLES": "0"})


def test_principal_axes_of_a_known_cloud():
    # points along 30 degrees with rms 2, and across it with rms 0.5
    axis = cmath.exp(1j * math.radians(30))
    residues = [axis * (2.0 * a + 0.5j * b) for a in (-1, 1) for b in (-1, 1)]
    major, minor, angle = trimstats.principal_axes(residues)
    assert major == pytest.approx(2.0)
    assert minor == pytest.approx(0.5)
    assert angle == pytest.approx(30.0)


def test_principal_axis_is_folded_and_order_free():
    axis = cmath.exp(1j * math.radians(-160))
    residues = [axis * 3.0, -axis * 1.0, 0.1j * axis, -0.1j * axis]
    first = trimstats.principal_axes(residues)
    second = trimstats.principal_axes(residues[::-1])
    assert first[2] == pytest.approx(20.0)
    assert second == pytest.approx(first)
    assert first[0] > first[1]


@pytest.mark.parametrize("residues", [[1e-4], [1e-4, float("nan")]])
def test_principal_axes_need_finite_residues(residues):
    with pytest.raises(ValueError):
        trimstats.principal_axes(residues)


def test_set_gains_of_equal_samples_are_exact():
    gains = trimstats.set_gains([-80.0] * 20, [-95.0] * 20, sets=50)
    assert gains.shape == (50,)
    assert gains == pytest.approx(15.0)


def test_set_gains_are_repeatable_and_need_enough_samples():
    zero = [-70.0 - k for k in range(15)]
    trimmed = [-90.0 - 2 * k for k in range(15)]
    assert trimstats.set_gains(zero, trimmed, sets=20) == pytest.approx(trimstats.set_gains(zero, trimmed, sets=20))
    with pytest.raises(ValueError):
        trimstats.set_gains(zero[:10], trimmed[:10])


# the production search on the per-sample model, on synthetic residues

LSB = complex(-1.7e-5, -1.5e-6)


def synthetic_blocks(residues, device_terms=None):
    """Blocks whose model is the residue plus the code times one LSB: base zero, the transfer the identity."""
    from fatmixer import model, terms

    sensitivities = {"pair": (complex(5e-2, 5e-3), (("m.pair", 1.0),))} if device_terms else {}
    blocks_terms = model.SampleTerms(base=0j, sensitivities=sensitivities, along=1 + 0j, across=1j,
                                     nominal_injection=0j)
    injections = {seed: {code: residue + code * LSB for code in range(-15, 16)} for seed, residue in residues.items()}
    deltas = {seed: dict(device_terms or {}) for seed in residues}
    return terms.Blocks(blocks_terms, deltas, injections, [], 0.0)


def test_model_trim_between_two_codes():
    blocks = synthetic_blocks({1: -4.4 * LSB})
    code, zero, trimmed = trimstats.trim_on_model(trimstats.sample_values(blocks, 1))
    assert code == 4
    assert zero == pytest.approx(-4.4 * LSB)
    assert trimmed == pytest.approx(-0.4 * LSB)


def test_model_trim_beyond_full_scale_keeps_full_scale():
    blocks = synthetic_blocks({1: 20 * LSB})
    code, _, trimmed = trimstats.trim_on_model(trimstats.sample_values(blocks, 1))
    assert code == -15
    assert trimmed == pytest.approx(5 * LSB)


def test_model_trim_across_the_axis_keeps_code_zero():
    residue = 3 * LSB * 1j
    blocks = synthetic_blocks({1: residue})
    code, zero, trimmed = trimstats.trim_on_model(trimstats.sample_values(blocks, 1))
    assert code == 0 and trimmed == zero == pytest.approx(residue)


def test_model_adds_each_device_term():
    blocks = synthetic_blocks({1: 0j}, {"m.pair": 1e-3})
    values = trimstats.sample_values(blocks, 1)
    assert values[0] == pytest.approx(complex(5e-5, 5e-6))
    assert values[2] == pytest.approx(complex(5e-5, 5e-6) + 2 * LSB)


def test_model_without_a_device_of_a_term_fails():
    blocks = synthetic_blocks({1: 0j}, {"m.other": 1e-3})
    with pytest.raises(ValueError, match="m.pair"):
        trimstats.sample_values(blocks, 1)


def test_model_without_an_injection_code_fails():
    blocks = synthetic_blocks({1: 0j})
    del blocks.injections[1][7]
    with pytest.raises(ValueError, match="no injection at code 7"):
        trimstats.sample_values(blocks, 1)
