import cmath
import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from fatmixer import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LO = 2.41e9
PERIOD = 1.0 / LO


def simulator_grid(periods, seed, points_per_period=200):
    rng = np.random.default_rng(seed)
    steps = PERIOD / points_per_period * rng.uniform(0.3, 1.7, size=int(periods * points_per_period * 1.5))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < periods * PERIOD]
    return np.append(time, periods * PERIOD)


def tone(time, amplitude, phase, harmonic=1):
    return amplitude * np.cos(2 * np.pi * harmonic * LO * time + phase)


def assert_phasor(value, amplitude, phase):
    assert abs(value) == pytest.approx(amplitude, rel=1e-3)
    error = cmath.phase(value * cmath.exp(-1j * phase))
    assert abs(error) < 1e-3


def record(name):
    return trim.read_record(CASES / name)


# phasor on synthetic arrays

@pytest.mark.parametrize("amplitude, phase", [
    (1.0, 0.0),
    (0.5, 0.7),
    (2e-3, 2.5),
    (40.0, -1.2),
    (0.3, -2.9),
    (1e-6, 1.9),
])
def test_phasor_amplitude_and_phase(amplitude, phase):
    time = simulator_grid(6, seed=1)
    assert_phasor(trim.phasor(time, tone(time, amplitude, phase), LO, 6), amplitude, phase)


def test_phasor_cosine_reference():
    time = simulator_grid(4, seed=2)
    cosine = trim.phasor(time, 0.2 * np.cos(2 * np.pi * LO * time), LO, 4)
    sine = trim.phasor(time, 0.2 * np.sin(2 * np.pi * LO * time), LO, 4)
    assert abs(cosine - 0.2) < 2e-4
    assert abs(sine - (-0.2j)) < 2e-4


def test_phasor_ignores_dc_and_harmonics():
    time = simulator_grid(5, seed=3)
    values = 0.9 + tone(time, 0.25, 1.1) + tone(time, 0.2, -0.4, 2) + tone(time, 0.05, 2.0, 3)
    assert_phasor(trim.phasor(time, values, LO, 5), 0.25, 1.1)


def test_phasor_ignores_a_settling_ramp():
    # a 1 mV drift over 24 periods would read as 13 % of this tone in a plain single-bin dft
    time = simulator_grid(24, seed=4, points_per_period=100)
    drift = 0.6 + 1e-3 * time / (24 * PERIOD)
    assert_phasor(trim.phasor(time, drift + tone(time, 1e-4, -2.2), LO, 24), 1e-4, -2.2)


def test_phasor_ignores_a_ramp_with_harmonics():
    time = simulator_grid(6, seed=5)
    values = 2e-3 * time / PERIOD + tone(time, 0.1, 0.3) + tone(time, 0.3, 1.0, 2) + tone(time, 0.1, -1.0, 3)
    assert_phasor(trim.phasor(time, values, LO, 6), 0.1, 0.3)


def test_phasor_independent_of_period_count_for_a_steady_tone():
    time = simulator_grid(8, seed=4)
    values = tone(time, 0.7, -0.8)
    for periods in (1, 3, 8):
        assert_phasor(trim.phasor(time, values, LO, periods), 0.7, -0.8)


def test_phasor_ignores_time_offset_of_record():
    time = simulator_grid(6, seed=5) + 13.25 * PERIOD
    assert_phasor(trim.phasor(time, tone(time, 0.1, 0.4), LO, 6), 0.1, 0.4)


# phasor on records

@pytest.mark.parametrize("name, amplitude, phase", [
    ("trim_sine_unit.txt", 1.0, 0.0),
    ("trim_sine_small.txt", 2.5e-3, 2.5),
    ("trim_sine_negative.txt", 0.04, -1.2),
    ("trim_harmonic.txt", 0.3, 0.8),
])
def test_phasor_of_records(name, amplitude, phase):
    time, columns = record(name)
    assert len(columns) == 1
    assert_phasor(trim.phasor(time, columns[0], LO, 8), amplitude, phase)


@pytest.mark.parametrize("periods, amplitude", [(3, 1.0), (4, 0.875), (8, 0.6875)])
def test_phasor_takes_the_last_periods(periods, amplitude):
    time, columns = record("trim_step.txt")
    assert_phasor(trim.phasor(time, columns[0], LO, periods), amplitude, 0.6)


def test_phasor_accepts_record_of_exact_length():
    time, columns = record("trim_sine_unit.txt")
    assert_phasor(trim.phasor(time, columns[0], LO, 8), 1.0, 0.0)


# phasor input checks

def test_phasor_rejects_short_record():
    time, columns = record("trim_sine_unit.txt")
    with pytest.raises(ValueError, match="shorter than the 9 requested"):
        trim.phasor(time, columns[0], LO, 9)


def test_phasor_rejects_single_point():
    with pytest.raises(ValueError, match="at least 2"):
        trim.phasor([0.0], [1.0], LO, 1)


def test_phasor_rejects_time_not_increasing():
    time, columns = record("trim_backwards.txt")
    with pytest.raises(ValueError, match="not increasing"):
        trim.phasor(time, columns[0], LO, 1)


def test_phasor_rejects_repeated_time():
    time = simulator_grid(2, seed=6)
    time[10] = time[9]
    with pytest.raises(ValueError, match="not increasing"):
        trim.phasor(time, tone(time, 1.0, 0.0), LO, 1)


def test_phasor_rejects_nan():
    time = simulator_grid(2, seed=7)
    values = tone(time, 1.0, 0.0)
    values[20] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        trim.phasor(time, values, LO, 1)


def test_phasor_rejects_coarse_record():
    time = np.linspace(0.0, 4 * PERIOD, 9)
    with pytest.raises(ValueError, match="per period"):
        trim.phasor(time, tone(time, 1.0, 0.0), LO, 4)


@pytest.mark.parametrize("periods", [0, -2, 2.5])
def test_phasor_rejects_bad_period_count(periods):
    time = simulator_grid(4, seed=8)
    with pytest.raises(ValueError, match="periods"):
        trim.phasor(time, tone(time, 1.0, 0.0), LO, periods)


def test_phasor_rejects_mismatched_lengths():
    time = simulator_grid(2, seed=9)
    with pytest.raises(ValueError, match="equal length"):
        trim.phasor(time, tone(time, 1.0, 0.0)[:-1], LO, 1)


# feedthrough and isolation

@pytest.mark.parametrize("name, magnitude, phase", [
    ("trim_feedthrough_a.txt", 2e-4, -2.4),
    ("trim_feedthrough_b.txt", 8e-5, 2.7),
])
def test_feedthrough_of_records(name, magnitude, phase):
    time, columns = record(name)
    value = trim.feedthrough(time, columns[0], columns[1], LO, 5)
    assert_phasor(value, magnitude, phase)
    assert trim.iso_db(value) == pytest.approx(20 * math.log10(magnitude), abs=0.01)


def test_feedthrough_rejects_zero_lo():
    time = simulator_grid(2, seed=10)
    with pytest.raises(ValueError, match="LO phasor is zero"):
        trim.feedthrough(time, tone(time, 1.0, 0.0), np.zeros_like(time), LO, 1)


@pytest.mark.parametrize("value, expected", [
    (1.0, 0.0),
    (0.1j, -20.0),
    (-0.5, -6.0206),
    (3e-4 - 4e-4j, -66.0206),
])
def test_iso_db(value, expected):
    assert trim.iso_db(value) == pytest.approx(expected, abs=1e-4)


# records

def test_read_record_paired_layout():
    time, columns = record("trim_feedthrough_a.txt")
    assert len(columns) == 2
    assert time.shape == columns[0].shape == columns[1].shape
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(5 * PERIOD, rel=1e-8)
    assert columns[1][0] == pytest.approx(0.609437669, rel=1e-9)


def test_read_record_single_scale_and_no_header(tmp_path):
    path = tmp_path / "single_scale.txt"
    path.write_text(" 0.0e+00 1.0 2.0\n 1.0e-12 3.0 4.0\n 2.0e-12 5.0 6.0\n")
    time, columns = trim.read_record(path)
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert [list(column) for column in columns] == [[1.0, 3.0, 5.0], [2.0, 4.0, 6.0]]


def test_read_record_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="not found"):
        trim.read_record(tmp_path / "nokit.txt")


@pytest.mark.parametrize("name, message", [
    ("trim_empty.txt", "is empty"),
    ("trim_header_only.txt", "no data rows"),
    ("trim_garbled.txt", r"line 7: cannot read '4\.75266264x-12' as a number"),
    ("trim_ragged.txt", "line 9 has 3 columns, expected 4"),
    ("trim_nan.txt", "line 5 holds a value that is not a finite number"),
    ("trim_single_column.txt", "single column"),
])
def test_read_record_rejects(name, message):
    with pytest.raises(ValueError, match=message):
        record(name)


def test_read_record_rejects_binary(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"\xff\xfe\x00\x81" * 8)
    with pytest.raises(ValueError, match="not a text file"):
        trim.read_record(path)


# command line

def run_command(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "fatmixer.trim", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, check=False)


def test_command_prints_iso_db():
    result = run_command(CASES / "trim_feedthrough_a.txt", "--frequency", "2.41e9", "--periods", "5")
    assert result.returncode == 0, result.stderr
    label, value = result.stdout.strip().split("=")
    assert label.strip() == "iso_db"
    assert float(value) == pytest.approx(20 * math.log10(2e-4), abs=0.01)


@pytest.mark.parametrize("name, periods, message", [
    ("nokit.txt", 1, "not found"),
    ("trim_garbled.txt", 1, "cannot read"),
    ("trim_empty.txt", 1, "is empty"),
    ("trim_sine_unit.txt", 1, "expected if_diff and lo_diff"),
    ("trim_feedthrough_a.txt", 6, "shorter"),
    ("trim_backwards.txt", 1, "not increasing"),
])
def test_command_fails_on_bad_input(name, periods, message):
    result = run_command(CASES / name, "--periods", periods)
    assert result.returncode != 0
    assert message in result.stderr
    assert "iso_db" not in result.stdout


def test_command_requires_periods():
    result = run_command(CASES / "trim_feedthrough_a.txt")
    assert result.returncode != 0
    assert "--periods" in result.stderr


# pins

@pytest.mark.parametrize("code, pins", [
    (0, 0), (1, 17), (7, 23), (15, 31), (-1, 1), (-7, 7), (-15, 15),
])
def test_pin_mapping(code, pins):
    assert trim.to_pins(code) == pins
    assert trim.from_pins(pins) == code


def test_pin_mapping_round_trip():
    for code in range(-15, 16):
        assert trim.from_pins(trim.to_pins(code)) == code
    assert trim.from_pins(16) == 0


@pytest.mark.parametrize("code", [16, -16, 31, 1.0, True])
def test_to_pins_rejects(code):
    with pytest.raises(ValueError, match="signed code"):
        trim.to_pins(code)


@pytest.mark.parametrize("pins", [32, -1, 100, 3.0])
def test_from_pins_rejects(pins):
    with pytest.raises(ValueError, match="pin code"):
        trim.from_pins(pins)


# search

PLUS_SLOPE = 4e-6 * cmath.exp(0.4j)
MINUS_SLOPE = -5.5e-6 * cmath.exp(0.55j)


class Bench:
    """Counts and logs the calls of a measure function."""

    def __init__(self, residue):
        self.residue = residue
        self.codes = []

    def __call__(self, code):
        assert isinstance(code, int) and -15 <= code <= 15
        self.codes.append(code)
        return self.residue(code)


def linear(zero, plus=PLUS_SLOPE, minus=MINUS_SLOPE):
    def residue(code):
        return zero + (plus * code if code >= 0 else minus * -code)
    return residue


def needing(target):
    """A residue nulled at the real signed code target, with a quadrature floor."""
    slope = PLUS_SLOPE if target >= 0 else MINUS_SLOPE
    floor = 2e-7j * slope / abs(slope)
    return linear(-slope * abs(target) + floor)


def check_bookkeeping(result, bench, full_scale=15):
    codes = [code for code, _ in result.measured]
    assert codes == bench.codes
    assert codes[:3] == [0, full_scale, -full_scale]
    assert len(codes) == len(set(codes)) <= 6
    for code, value in result.measured:
        assert value == bench.residue(code)
    assert result.pins == trim.to_pins(result.code)
    assert result.value == bench.residue(result.code)


@pytest.mark.parametrize("target", [1, -1, 0, 15, -15, 7, -9, 4])
def test_search_finds_linear_null(target):
    bench = Bench(needing(target))
    result = trim.search(bench)
    check_bookkeeping(result, bench)
    assert result.code == target
    assert result.predicted == pytest.approx(target, abs=0.01)


def test_search_in_between_code():
    bench = Bench(needing(4.3))
    result = trim.search(bench)
    check_bookkeeping(result, bench)
    assert result.predicted == pytest.approx(4.3, abs=1e-6)
    assert result.code == 4
    assert [code for code, _ in result.measured] == [0, 15, -15, 4, 3, 5]


def test_search_clamps_beyond_full_scale():
    bench = Bench(needing(-18.5))
    result = trim.search(bench)
    check_bookkeeping(result, bench)
    assert result.predicted == -15
    assert result.code == -15
    assert [code for code, _ in result.measured] == [0, 15, -15, -14]


@pytest.mark.parametrize("plus_angle, minus_angle, expected", [
    (1.2, 0.1, -1),
    (0.1, 1.2, 1),
])
def test_search_picks_side_with_smaller_residue(plus_angle, minus_angle, expected):
    # both sides reduce the residue, the one at 0.1 rad far more
    plus = -0.1 * cmath.exp(1j * plus_angle)
    minus = -0.1 * cmath.exp(1j * minus_angle)
    bench = Bench(linear(1.0, plus, minus))
    result = trim.search(bench)
    check_bookkeeping(result, bench)
    assert result.predicted == pytest.approx(10 * math.cos(0.1) * expected, abs=1e-9)
    assert result.code == 10 * expected


def bowed(target, sign):
    """Injection bowed away from the line through its end points."""
    def residue(code):
        magnitude = abs(code) if code * sign >= 0 else 0
        injected = magnitude * (1 + 0.01 * (15 - magnitude))
        return PLUS_SLOPE * (injected - target) + 1e-7j
    return residue


@pytest.mark.parametrize("sign", [1, -1])
def test_search_neighbour_check_recovers_from_quantisation(sign):
    residue = bowed(6.6, sign)
    bench = Bench(residue)
    result = trim.search(bench)
    check_bookkeeping(result, bench)
    best = min(range(-15, 16), key=lambda code: abs(residue(code)))
    assert best == 6 * sign
    assert round(result.predicted) == 7 * sign
    assert result.code == best


@pytest.mark.parametrize("magnitudes, expected", [
    ({5: 3e-7, 6: 2e-7, 7: 1e-7}, 7),
    ({5: 1e-7, 6: 2e-7, 7: 3e-7}, 5),
    ({5: 2e-7, 6: 1e-7, 7: 3e-7}, 6),
    ({5: 3e-7, 6: 1e-7, 7: 2e-7}, 6),
])
def test_search_keeps_smallest_neighbour(magnitudes, expected):
    base = needing(6)

    def residue(code):
        if code in magnitudes:
            return magnitudes[code] * cmath.exp(1j * code)
        return base(code)

    bench = Bench(residue)
    result = trim.search(bench)
    check_bookkeeping(result, bench)
    assert result.code == expected


def test_search_reuses_zero_code():
    bench = Bench(needing(1))
    result = trim.search(bench)
    check_bookkeeping(result, bench)
    assert bench.codes == [0, 15, -15, 1, 2]


def test_search_smaller_full_scale():
    bench = Bench(needing(3))
    result = trim.search(bench, full_scale=7)
    check_bookkeeping(result, bench, full_scale=7)
    assert result.code == 3


def test_search_rejects_nan_measurement():
    with pytest.raises(ValueError, match="not finite"):
        trim.search(lambda code: complex(math.nan, 0.0))


@pytest.mark.parametrize("full_scale", [0, 16])
def test_search_rejects_full_scale(full_scale):
    with pytest.raises(ValueError, match="full scale"):
        trim.search(needing(1), full_scale=full_scale)


# generated records

def load_generator():
    spec = importlib.util.spec_from_file_location("make_records", CASES / "make_records.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_records_match_generator(tmp_path):
    load_generator().write_records(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.glob("trim_*"))
    assert written == committed
    for name in written:
        text = (CASES / name).read_text()
        assert text == (tmp_path / name).read_text(), name
        assert len(text) < 50_000, name
        assert name == "trim_empty.txt" or text.startswith("# generated by tests/cases/make_records.py")


# the model's bound and the circuits it was measured on

def test_model_bound_was_measured_on_these_circuits_and_layout():
    # a circuit or layout edit changes the digest: run make converged and make modelcheck again, then
    # write the new bound, its run and the new digest beside each other in fatmixer/trim.py
    assert trim.design_digest(ROOT) == trim.MODEL_BOUND_DIGEST, (
        "the circuits or layout differ from those of the model's bound (run "
        f"{trim.MODEL_BOUND_RUN}); rerun make converged and make modelcheck")


def test_design_digest_follows_a_one_byte_edit(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "layout").mkdir()
    (tmp_path / "circuits" / "fm_core.spice").write_text("* core\n")
    (tmp_path / "layout" / "sizes.py").write_text("W = 1\n")
    before = trim.design_digest(tmp_path)
    (tmp_path / "layout" / "sizes.py").write_text("W = 2\n")
    assert trim.design_digest(tmp_path) != before


def test_design_digest_of_no_sources_fails(tmp_path):
    with pytest.raises(ValueError, match="no circuit"):
        trim.design_digest(tmp_path)


CONVERGED = """# generated by scripts/converged_figures.py from the log of make converged, run AN; do not edit
# bound 2.624000e-06
seed,code,kind,real,imag
5,0,zero,1.911036e-05,1.489412e-06
5,1,kept,1.709028e-06,-2.299243e-06
"""


def test_converged_table_is_read():
    run, bound, figures = trim.read_converged(CONVERGED)
    assert (run, bound) == ("AN", 2.624e-6)
    assert figures[5]["kept"] == (1, complex(1.709028e-06, -2.299243e-06))


@pytest.mark.parametrize("broken", [
    CONVERGED.replace("run AN; ", ""),
    CONVERGED.replace("# bound 2.624000e-06\n", ""),
    CONVERGED.replace("5,1,kept,1.709028e-06,-2.299243e-06\n", ""),
    CONVERGED.replace("1.911036e-05", "1.9x"),
    CONVERGED.replace("5,0,zero", "5,3,zero"),
    CONVERGED + "5,1,kept,1e-6,1e-6\n",
])
def test_a_broken_converged_table_fails(broken):
    with pytest.raises(trim.ConvergedError):
        trim.read_converged(broken)


def test_the_committed_converged_table_holds_the_eleven_samples():
    run, bound, figures = trim.read_converged((ROOT / "fatmixer" / "converged.csv").read_text())
    assert run == "AN" and bound == 2.624e-6
    assert sorted(figures) == list(range(12))
