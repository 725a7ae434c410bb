import cmath
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bank

AXIS = cmath.exp(-0.3j)


def bank_from_steps(steps, start=0.2 + 0.1j, axis=AXIS):
    values = [start]
    for step in steps:
        values.append(values[-1] + step * axis)
    return values


def injections(cross_steps, straight_steps, zero=0j):
    """A synthetic pair of banks sharing code zero, the straight one pointing the other way."""
    found = {0: zero}
    for magnitude, value in enumerate(bank_from_steps(cross_steps, zero)[1:], 1):
        found[magnitude] = value
    for magnitude, value in enumerate(bank_from_steps(straight_steps, zero, -AXIS)[1:], 1):
        found[-magnitude] = value
    return found


def printed(values):
    lines = []
    for code, value in values.items():
        sign = "m" if code < 0 else "p"
        for direction in ("up", "down"):
            lines.append(f"inj_{sign}{abs(code)}_{direction} = {value.real:.10e},{value.imag:.10e}")
    return "\n".join(lines)


# steps

def test_binary_bank_has_unit_steps_whatever_its_axis_and_offset():
    assert bank.steps_in_lsb(bank_from_steps([1.0] * 15)) == pytest.approx([1.0] * 15)
    assert bank.steps_in_lsb(bank_from_steps([2.0] * 15, 5 - 3j, -1j)) == pytest.approx([1.0] * 15)


def test_large_msb_gives_its_known_step_error():
    steps = [1.0] * 15
    steps[7] = 2.5
    measured = bank.steps_in_lsb(bank_from_steps(steps))
    assert measured[7] - 1 == pytest.approx(15 * 2.5 / 16.5 - 1)
    assert measured[0] - 1 == pytest.approx(15 / 16.5 - 1)


def test_quadrature_part_of_a_step_is_projected_out():
    steps = [1.0] * 15
    steps[3] = 1.0 + 0.4j
    measured = bank.steps_in_lsb(bank_from_steps(steps))
    lsb = (15 + 0.4j) / 15
    assert measured[3] == pytest.approx(((1 + 0.4j) / lsb).real)
    assert measured[3] == pytest.approx(1.00995, abs=1e-5)
    assert measured[0] == pytest.approx(0.99929, abs=1e-5)


def test_step_errors_are_rms_over_banks():
    high = [1.0] * 15
    low = [1.0] * 15
    high[7], low[7] = 1.3, 0.7
    errors = bank.step_errors([bank_from_steps(high), bank_from_steps(low)])
    expected_high = 15 * 1.3 / 15.3 - 1
    expected_low = 15 * 0.7 / 14.7 - 1
    assert errors[7] == pytest.approx(math.sqrt((expected_high ** 2 + expected_low ** 2) / 2))
    assert errors[0] == pytest.approx(math.sqrt(((15 / 15.3 - 1) ** 2 + (15 / 14.7 - 1) ** 2) / 2))


def test_worst_picks_the_largest_in_either_order():
    assert bank.worst([0.1, 0.3, 0.2]) == (1, 0.3)
    assert bank.worst([0.3, 0.1, 0.2]) == (0, 0.3)
    assert bank.worst([0.2, 0.1, 0.3]) == (2, 0.3)


# monotonicity, offset, phase

def test_monotonic_needs_both_signs():
    good = [1.0] * 15
    backwards = [1.0] * 15
    backwards[7] = -0.2
    assert bank.monotonic(injections(good, good))
    assert not bank.monotonic(injections(backwards, good))
    assert not bank.monotonic(injections(good, backwards))


def test_offset_is_in_units_of_the_mean_lsb():
    values = injections([1.0] * 15, [3.0] * 15, zero=0.5 * AXIS)
    assert bank.offset_in_lsb(values) == pytest.approx(0.25)


def test_phase_and_lag_of_a_rotated_step():
    steps = [1.0] * 15
    steps[0] = cmath.exp(0.05j)
    values = injections(steps, [1.0] * 15)
    assert bank.relative_phase(values, 1) == pytest.approx(math.degrees(0.05 - cmath.phase(values[15] / AXIS)))
    assert bank.relative_phase(values, -1) == pytest.approx(0.0, abs=1e-9)
    largest, span = bank.phase_spread(values)
    assert largest == pytest.approx(bank.relative_phase(values, 1))
    assert span == pytest.approx(largest - min(bank.relative_phase(values, code) for code in range(1, 16)))
    assert bank.lag(injections([1.0] * 15, [1.0] * 15)) == pytest.approx(math.degrees(0.3))


def test_full_scale_is_the_mean_of_both_signs():
    assert bank.full_scale(injections([1.0] * 15, [3.0] * 15)) == pytest.approx(30.0)


# deck and results

def test_gate_levels_follow_sign_and_bits():
    levels = bank.gate_levels(5, 1.8)
    assert [levels[f"gc{bit}"] for bit in range(4)] == [0.0, 1.8, 0.0, 1.8]
    assert all(levels[f"gs{bit}"] == 1.8 for bit in range(4))
    levels = bank.gate_levels(-12, 1.8)
    assert [levels[f"gs{bit}"] for bit in range(4)] == [1.8, 1.8, 0.0, 0.0]
    assert all(levels[f"gc{bit}"] == 1.8 for bit in range(4))
    with pytest.raises(ValueError):
        bank.gate_levels(16, 1.8)


def test_read_injections_averages_both_nudges():
    values = {code: complex(code, -code) for code in range(-15, 16)}
    text = printed(values).replace("inj_p3_down = 3.0000000000e+00", "inj_p3_down = 5.0000000000e+00")
    found = bank.read_injections(text)
    assert found[-7] == pytest.approx(-7 + 7j)
    assert found[3] == pytest.approx(4 - 3j)


def test_missing_or_garbled_results_raise():
    values = {code: complex(code, 1) for code in range(-15, 16)}
    text = printed(values)
    with pytest.raises(bank.BankError):
        bank.read_injections(text.replace("inj_m4_up", "inj_m4_xx"))
    with pytest.raises(bank.BankError):
        bank.read_injections(text.replace("inj_p9_down = 9.0000000000e+00", "inj_p9_down = nan"))
    with pytest.raises(bank.BankError):
        bank.read_injections(text.replace("inj_p9_down = 9.0000000000e+00", "inj_p9_down = 9.0e+00x"))
    with pytest.raises(bank.BankError):
        bank.read_injections("")


def test_flat_or_short_bank_raises():
    with pytest.raises(ValueError):
        bank.steps_in_lsb([1j] * 16)
    with pytest.raises(ValueError):
        bank.steps_in_lsb(bank_from_steps([1.0] * 14))
    with pytest.raises(ValueError):
        bank.step_errors([])
