import cmath
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fatmixer import blocks as bench
from fatmixer import model


def test_conversion_gain_is_two_over_pi_of_the_chain():
    assert model.conversion_gain(5e-3, 1000.0, 1.0, 1.0) == pytest.approx(10.0 / math.pi, rel=1e-12)
    assert model.conversion_gain(-5e-3 + 0j, 1000.0j, 0.9, 0.8) == pytest.approx(0.72 * 10.0 / math.pi, rel=1e-12)


def test_an_ideal_quad_switches_with_a_factor_of_one():
    drive = np.linspace(-1.0, 1.0, 2001)
    assert model.switching_factor(drive, np.sign(drive), 0.5, points=7200) == pytest.approx(1.0, abs=2e-3)


def test_a_soft_quad_follows_the_describing_function_of_a_limiter():
    drive = np.linspace(-1.0, 1.0, 4001)
    knee, amplitude = 0.25, 0.5
    steering = np.clip(drive / knee, -1.0, 1.0)
    ratio = knee / amplitude
    first = (2.0 / math.pi) * (math.asin(ratio) + ratio * math.sqrt(1.0 - ratio ** 2)) * amplitude / knee
    expected = first / (4.0 / math.pi)
    assert model.switching_factor(drive, steering, amplitude, points=7200) == pytest.approx(expected, rel=2e-3)


def test_switching_factor_needs_a_record_past_the_peak():
    drive = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(ValueError, match="does not span"):
        model.switching_factor(drive, np.sign(drive), 0.5)


def test_a_quad_record_of_ideal_commutation_gives_one():
    output = (2.0 / math.pi) * 1e-4 * 1200.0 * 0.95
    assert model.switching_from_record(output * cmath.exp(0.3j), 1e-4, 1200.0, 0.95) == pytest.approx(1.0)
    assert model.switching_from_record(output / 2, 1e-4, 1200.0, 0.95) == pytest.approx(0.5)


def test_odd_coefficients_of_a_cubic_with_an_even_term():
    drive = np.linspace(-0.2, 0.2, 401)
    response = 2.0 * drive + 0.7 * drive ** 2 - 0.5 * drive ** 3
    first, third = model.odd_coefficients(drive, response, 0.1)
    assert first == pytest.approx(2.0, rel=1e-9)
    assert third == pytest.approx(-0.5, rel=1e-6)


def test_odd_coefficients_refuse_a_short_record():
    drive = np.linspace(-0.02, 0.02, 5)
    with pytest.raises(ValueError):
        model.odd_coefficients(drive, drive, 0.1)


def test_intercepts_alone_and_in_cascade():
    assert model.intercept_amplitude(1.0, -1.0 / 3.0) == pytest.approx(2.0)
    assert model.intercept_amplitude(1.0, 0.0) == math.inf
    assert model.cascade_intercept(3.0, 4.0) == pytest.approx(2.4)
    assert model.cascade_intercept(3.0, math.inf) == pytest.approx(3.0)


def test_available_power_of_a_source():
    assert model.available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)
    assert model.available_dbm(0.2, resistance=100.0) == pytest.approx(-13.0103, abs=1e-4)


def test_iip3_refers_the_intercept_to_the_source():
    # a pair with A_IIP3 of 0.4 V at the gate, gates at half the pin, the pin at half the source,
    # and a linear load: 1.6 V at the source, 0.8**2/(8*50) W
    first, third = 1e-2, -1e-2 * 4.0 / 3.0 / 0.16
    value = model.iip3_dbm(first, third, 0.5, 1.0, 0.0, 1e-3, 0.5)
    assert value == pytest.approx(10.0 * math.log10(1.6 ** 2 / 400.0 / 1e-3), abs=1e-9)


def test_the_load_lowers_the_intercept():
    first, third = 1e-2, -1e-2 * 4.0 / 3.0 / 0.16
    load_third = -4.0 / 3.0 / 0.4 ** 2
    alone = model.iip3_dbm(first, third, 1.0, 1.0, 0.0, 1.0, 1.0)
    both = model.iip3_dbm(first, third, 1.0, 1.0, load_third, 1.0, 1.0)
    assert alone - both == pytest.approx(10.0 * math.log10(2.0), abs=1e-9)


def test_noise_figure_of_a_noiseless_mixer_counts_the_harmonic_bands():
    source = 1e-22
    nf = model.noise_figure_dsb(source, source, model.T0, 0.0, 500.0)
    assert nf == pytest.approx(10.0 * math.log10(model.HARMONIC_BANDS), abs=1e-12)


def test_noise_figure_with_the_transconductor_as_noisy_as_the_source():
    source = 1e-22
    nf = model.noise_figure_dsb(2 * source, source, model.T0, 0.0, 500.0)
    assert nf == pytest.approx(10.0 * math.log10(2 * model.HARMONIC_BANDS), abs=1e-12)


def test_noise_figure_adds_the_if_noise_at_the_conversion():
    source = 1e-22
    conversion = 500.0
    if_noise = 2.0 * conversion ** 2 * source
    nf = model.noise_figure_dsb(source, source, model.T0, if_noise, conversion)
    assert nf == pytest.approx(10.0 * math.log10(model.HARMONIC_BANDS + 1.0), abs=1e-12)


def test_noise_figure_takes_the_source_at_290_kelvin():
    source = 1e-22
    hot = model.noise_figure_dsb(2 * source, source, 2 * model.T0, 0.0, 500.0)
    assert hot == pytest.approx(10.0 * math.log10(model.HARMONIC_BANDS * 3.0), abs=1e-12)


def test_cycle_average_of_a_linear_figure():
    drive = np.linspace(0.0, 1.0, 101)
    assert model.cycle_average(drive, np.full(101, 3.0), 1.0) == pytest.approx(3.0)
    assert model.cycle_average(drive, drive, 1.0, points=7200) == pytest.approx(2.0 / math.pi, rel=1e-4)
    with pytest.raises(ValueError):
        model.cycle_average(drive, drive, 2.0)


def test_switching_noise_takes_out_the_pairs_share():
    drive = np.linspace(0.0, 1.0, 11)
    steering = drive
    pin = 1e-16 + steering ** 2 * 2e-21 * 1000.0 ** 2
    value = model.switching_noise(drive, pin, steering, 2e-21, 1000.0, 1.0)
    assert value == pytest.approx(1e-16, rel=1e-9)


def terms(scale=1.0, turn=0.0):
    axis = cmath.exp(1j * (0.19 + turn))
    cross = {code: -code * 1.67e-5 * cmath.exp(0.19j) * scale for code in range(-15, 16)}
    return model.Terms(switched=0.0759 * axis, gate_drain=4.9e10 * cmath.exp(-1.52j), cross_path=cross)


def test_feedthrough_is_the_sum_of_its_terms():
    point = terms()
    value = model.feedthrough(3, 1e-3, 2e-17, point)
    expected = 1e-3 * point.switched + 2e-17 * point.gate_drain + point.cross_path[3]
    assert value == pytest.approx(expected)
    assert abs(model.feedthrough(0, 0.0, 0.0, point)) == 0.0


def test_decompose_finds_the_offset_and_asymmetry_with_their_signs():
    point = terms()
    for offset, asymmetry in ((1.5e-3, 3e-17), (-2e-3, -1e-17), (1e-3, -4e-17)):
        residue = offset * point.switched + asymmetry * point.gate_drain
        found = model.decompose(residue, point.switched, point.gate_drain)
        assert found[0] == pytest.approx(offset, rel=1e-9)
        assert found[1] == pytest.approx(asymmetry, rel=1e-9)


def test_decompose_refuses_parallel_terms():
    with pytest.raises(ValueError, match="parallel"):
        model.decompose(1e-4, 0.07 + 0.01j, 0.14 + 0.02j)


def test_held_value_carries_residue_and_injection_by_their_own_laws():
    trim_point = terms()
    extreme = model.Terms(switched=1.28 * trim_point.switched, gate_drain=trim_point.gate_drain,
                          cross_path={code: value * 0.9 for code, value in trim_point.cross_path.items()})
    zero = 1.5e-3 * trim_point.switched
    trimmed = zero + trim_point.cross_path[7]
    held, residue = model.held_value(zero, trimmed, 7, trim_point, extreme)
    assert residue == pytest.approx(1.28 * zero)
    assert held == pytest.approx(1.28 * zero + 0.9 * trim_point.cross_path[7])
    same, _ = model.held_value(zero, trimmed, 7, trim_point, trim_point)
    assert same == pytest.approx(trimmed)


def test_drift_ratios():
    trim_point = terms()
    extreme = terms(scale=0.8, turn=0.1)
    residue, injection = model.drift(trim_point, extreme, 15)
    assert abs(residue) == pytest.approx(1.0)
    assert math.degrees(cmath.phase(residue)) == pytest.approx(math.degrees(0.1))
    assert injection == pytest.approx(0.8)


def test_bench_reads_printed_values_and_echoed_records():
    text = "\n".join([
        "cg_transistors_db = 9.2151",
        "real(gm) = -4.8e-03",
        "drive_noise 0.02000 2.23637E-15",
        "feed_path 31 1.2e-04 -3.4e-05",
        "feed_gate 2.6e-06 -4.9e-05",
        "Note: Simulation executed",
    ])
    values = bench.parse_printed(text)
    assert values["cg_transistors_db"] == pytest.approx(9.2151)
    assert values["real(gm)"] == pytest.approx(-4.8e-3)
    assert values["drive_noise"][0.02] == pytest.approx(2.23637e-15)
    assert values["feed_path"][31] == pytest.approx(1.2e-4 - 3.4e-5j)
    assert values["feed_gate"] == pytest.approx(2.6e-6 - 4.9e-5j)


def test_bench_refuses_a_garbled_record_line():
    with pytest.raises(bench.BlockError, match="unreadable"):
        bench.parse_printed("feed_path 31 1.2e-04 nonsense")
    with pytest.raises(bench.BlockError, match="unreadable"):
        bench.parse_printed("drive_noise 0.02")


def test_bench_refuses_a_missing_value():
    with pytest.raises(bench.BlockError, match="no value for real\\(gm\\)"):
        bench.complex_of({"imag(gm)": 1.0}, "rf", "gm")
    with pytest.raises(bench.BlockError, match="no noise at a drive"):
        bench.read_drive_noise({"drive_noise": {0.0: 1e-15}}, [0.0, 0.02])


def test_bench_refuses_a_missing_or_garbled_sweep(tmp_path):
    with pytest.raises(bench.BlockError, match="no record"):
        bench.read_sweep(tmp_path / "steer.txt", "steer")
    garbled = tmp_path / "pair.txt"
    garbled.write_text("0.1 0.2\nnot numbers\n")
    with pytest.raises(bench.BlockError, match="garbled"):
        bench.read_sweep(garbled, "pair")
    short = tmp_path / "load.txt"
    short.write_text("0.1 0.2\n0.2 0.3\n")
    with pytest.raises(bench.BlockError, match="no usable sweep"):
        bench.read_sweep(short, "load")


def test_bench_finds_the_pair_by_its_gates():
    netlist = "\n".join([
        "X7 tail xgm_g1 d1 VSS sky130_fd_pr__nfet_01v8 w=64 l=0.4 nf=8",
        "X33 d2 xgm_g2 tail VSS sky130_fd_pr__nfet_01v8 w=64 l=0.4 nf=8",
        "X3 VSS VBT tail VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=50",
    ])
    assert bench.pair_devices(netlist) == ["x7", "x33"]
    with pytest.raises(bench.BlockError, match="xgm_g2"):
        bench.pair_devices(netlist.replace("xgm_g2", "xgm_gx"))


def test_point_header_moves_supply_and_temperature_and_drops_mismatch():
    header = ".param MC_MM_SWITCH=1\n.option seed=3 reltol=1e-4\n.temp 27\n.param vdd=1.8\n"
    moved = bench.point_header(header, 1.62, -40, mismatch=False)
    assert ".temp -40" in moved and ".param vdd=1.62" in moved and ".param MC_MM_SWITCH=0" in moved
    with pytest.raises(bench.BlockError):
        bench.point_header(".temp 27\n", 1.62, -40)
