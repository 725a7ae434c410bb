import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import twotone as bench
from fatmixer import twotone

WINDOW = 200e-9
LEVELS = [-35.0, -25.0]


def record(level, response, floor=None, step=20e-12, stop=300e-9):
    """Time and IF of two RF tones of the given available power per tone, through response and an ideal mixer."""
    time = np.arange(0.0, stop + step / 2, step)
    amplitude = twotone.source_amplitude(level)
    tones = amplitude * sum(np.cos(2 * np.pi * frequency * time) for frequency in bench.F_RF)
    values = response(tones) * 2 * np.cos(2 * np.pi * bench.F_LO * time)
    if floor:
        values += floor(level) * np.cos(2 * np.pi * bench.F_IM3 * time)
    return time, values


def linear(x):
    return 3.0 * x


def figures(response, floor=None, levels=LEVELS):
    fundamental, product = [], []
    for level in levels:
        time, values = record(level, response, floor)
        fundamental.append(twotone.dbv(twotone.bin_phasor(time, values, bench.F_FUNDAMENTAL, WINDOW)))
        product.append(twotone.dbv(twotone.bin_phasor(time, values, bench.F_IM3, WINDOW)))
    return fundamental, product


def cubic(gain, intercept_dbm):
    """y = a1 x + a3 x^3, compressive, with |a3| A^2 = (4/3) a1 at the amplitude A of intercept_dbm."""
    third = -4.0 / 3.0 * gain / twotone.source_amplitude(intercept_dbm) ** 2
    return lambda x: gain * x + third * x ** 3


def test_available_power_of_the_convert_source():
    assert twotone.source_amplitude(-30.0) == pytest.approx(0.02)


def test_iip3_of_a_cubic():
    fundamental, product = figures(cubic(3.0, 0.0))
    assert twotone.iip3_dbm(LEVELS[0], fundamental[0], product[0]) == pytest.approx(0.0, abs=0.05)
    assert twotone.iip3_dbm(LEVELS[1], fundamental[1], product[1]) == pytest.approx(0.0, abs=0.1)
    assert twotone.slope(LEVELS, product) == pytest.approx(3.0, abs=0.01)
    assert twotone.slope(LEVELS, fundamental) == pytest.approx(1.0, abs=0.02)
    assert twotone.valid(twotone.slope(LEVELS, product), twotone.slope(LEVELS, fundamental))


def test_iip3_equation():
    assert twotone.iip3_dbm(-30.0, -28.0, -68.0) == pytest.approx(-10.0)


def test_flat_floor_in_dbc_is_rejected():
    # a 30 MHz line that follows the fundamental at -63 dBc, as leakage or a linear path would
    fundamental, product = figures(linear, lambda level: 10 ** (-63 / 20) * 3.0 * twotone.source_amplitude(level))
    assert twotone.slope(LEVELS, product) == pytest.approx(1.0, abs=0.01)
    assert not twotone.valid(twotone.slope(LEVELS, product), twotone.slope(LEVELS, fundamental))


def test_fixed_floor_is_rejected():
    fundamental, product = figures(linear, lambda level: 1e-5)
    assert twotone.slope(LEVELS, product) == pytest.approx(0.0, abs=0.01)
    assert not twotone.valid(twotone.slope(LEVELS, product), twotone.slope(LEVELS, fundamental))


def test_slope_limits():
    assert twotone.valid(3.29, 1.0)
    assert not twotone.valid(3.31, 1.0)
    assert not twotone.valid(2.69, 1.0)
    assert not twotone.valid(3.0, 0.8)


def test_window_must_hold_whole_periods():
    time, values = record(-30.0, linear)
    with pytest.raises(ValueError, match="periods"):
        twotone.bin_phasor(time, values, bench.F_IM3, 105e-9)


def test_short_record_fails():
    time, values = record(-30.0, linear, stop=150e-9)
    with pytest.raises(ValueError, match="shorter than"):
        twotone.bin_phasor(time, values, bench.F_IM3, WINDOW)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="not found"):
        bench.bins(tmp_path / "level_1.txt", WINDOW)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "level_1.txt"
    path.write_text(" 1.0e-07 -1.05e-01\n 1.1e-07 -1.0x5e-01\n")
    with pytest.raises(ValueError, match="cannot read"):
        bench.bins(path, WINDOW)


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "level_1.txt"
    time, values = record(-30.0, linear, stop=150e-9)
    path.write_text("".join(f" {t:.15e} {v:.15e}\n" for t, v in zip(time, values)))
    with pytest.raises(ValueError, match="shorter than"):
        bench.bins(path, WINDOW)


def test_log_of_a_stopped_transient_fails():
    log = f"Note: {bench.COMPATIBILITY}\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n"
    with pytest.raises(bench.BenchError, match="Timestep too small"):
        bench.check_log("level_1", log)


def test_log_without_the_kit_mode_fails():
    with pytest.raises(bench.BenchError, match="compatibility mode"):
        bench.check_log("level_1", "Note: No compatibility mode selected!\n")
    bench.check_log("level_1", f"Note: {bench.COMPATIBILITY}\nNote: Dynamic gmin stepping completed\n")


def test_levels_must_be_five_db_apart():
    assert bench.levels_from("-20,-30") == [-30.0, -20.0]
    with pytest.raises(bench.BenchError, match="5 dB"):
        bench.levels_from("-30,-27")
    with pytest.raises(bench.BenchError, match="dBm"):
        bench.levels_from("-30,low")


def test_deck_holds_both_tones_and_one_thread():
    settings = bench.SETTINGS["testbench"]
    text = bench.deck_text(".option seed=1 reltol=1e-4\n", "", -30.0, settings, "level_1.txt")
    assert "set num_threads=1" in text
    assert text.count("sin(0 2.000000e-02") == 2
    assert "reltol=1e-4" not in text
    assert f"reltol={settings.reltol:g}" in text
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    assert stop == pytest.approx(settings.stop)
    assert math.isclose(settings.window * bench.F_TONE, round(settings.window * bench.F_TONE))
