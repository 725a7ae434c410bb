import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import powerdown_post
import wakeup_post

NODES = ("xdut.vbt", "xdut.xcore.xgm.tail", "ifp", "ifn")


def powerdown_log(finals, supply):
    lines = []
    for (lo, start), current in supply.items():
        lines.append(f"supply {lo} {start} {-current:.6e} 0")
    for (lo, start), values in finals.items():
        for node, value in values.items():
            lines.append(f"final {lo} {start} {node} {value:.6e}")
    return lines


def quiet_runs():
    runs = [(lo, start) for lo in ("on", "off") for start in ("vss", "vdd")]
    finals = {run: {node: 0.001 for node in NODES} for run in runs}
    supply = {run: 10e-9 for run in runs}
    return finals, supply


def test_powerdown_quiet():
    finals, supply = quiet_runs()
    idd_ua, floating = powerdown_post.figures(powerdown_log(finals, supply))
    assert idd_ua == pytest.approx(0.01)
    assert floating == []


def test_powerdown_floating_node_from_vdd():
    finals, supply = quiet_runs()
    finals[("off", "vdd")]["xdut.xcore.xgm.tail"] = 0.9
    assert powerdown_post.figures(powerdown_log(finals, supply))[1] == ["xdut.xcore.xgm.tail"]


def test_powerdown_floating_node_from_vss():
    finals, supply = quiet_runs()
    finals[("on", "vdd")]["xdut.vbt"] = -0.2
    assert powerdown_post.figures(powerdown_log(finals, supply))[1] == ["xdut.vbt"]


def test_powerdown_if_pin_high_counts_even_when_both_starts_agree():
    finals, supply = quiet_runs()
    for start in ("vss", "vdd"):
        finals[("on", start)]["ifp"] = 0.3
    assert powerdown_post.figures(powerdown_log(finals, supply))[1] == ["ifp"]


@pytest.mark.parametrize("worse", [("on", "vss"), ("on", "vdd")])
def test_powerdown_takes_the_larger_current_with_lo_applied(worse):
    finals, supply = quiet_runs()
    supply[worse] = 1.5e-6
    supply[("off", "vss")] = 9e-6
    assert powerdown_post.figures(powerdown_log(finals, supply))[0] == pytest.approx(1.5)


def test_powerdown_missing_run_fails():
    finals, supply = quiet_runs()
    del finals[("off", "vdd")]
    with pytest.raises(ValueError, match="runs missing"):
        powerdown_post.figures(powerdown_log(finals, supply))


def test_powerdown_garbled_log_fails():
    with pytest.raises(ValueError, match="runs missing"):
        powerdown_post.figures(["final on vss", "supply x y z", "garbage"])


def test_powerdown_garbled_number_fails():
    finals, supply = quiet_runs()
    lines = powerdown_log(finals, supply)
    lines[0] = "supply on vss 1.0e-8x 0"
    with pytest.raises(ValueError):
        powerdown_post.figures(lines)


def settling(tau, amplitude=0.1, release=100e-9, stop=2e-6, step=0.1e-9):
    time = numpy.arange(0, stop + step / 2, step)
    rise = numpy.where(time > release, 1 - numpy.exp(-(time - release) / tau), 0.0)
    return time, amplitude * rise * numpy.sin(2 * math.pi * 10e6 * time)


def expected_wake(tau):
    # envelope within 1 dB once 1 - exp(-t/tau) > 10^(-1/20); the window trails by up to one period
    return -tau * math.log(1 - 10 ** (-1 / 20))


@pytest.mark.parametrize("tau", [50e-9, 150e-9])
def test_wake_time_of_a_known_settling(tau):
    time, values = settling(tau)
    found = wakeup_post.wake_time(time, values)
    assert expected_wake(tau) < found < expected_wake(tau) + 100e-9


def test_slower_settling_takes_longer():
    fast = wakeup_post.wake_time(*settling(50e-9))
    slow = wakeup_post.wake_time(*settling(150e-9))
    assert slow > 2 * fast


def test_wake_time_sees_a_late_dip():
    time, values = settling(20e-9)
    values = numpy.where((time > 1.0e-6) & (time < 1.1e-6), values * 0.5, values)
    assert wakeup_post.wake_time(time, values) > 0.9e-6


def test_wake_time_without_signal_fails():
    time = numpy.arange(0, 2e-6, 0.1e-9)
    with pytest.raises(ValueError, match="no IF signal"):
        wakeup_post.wake_time(time, numpy.zeros_like(time))


def test_short_record_fails():
    time, values = settling(20e-9, stop=0.3e-6)
    with pytest.raises(ValueError, match="too short"):
        wakeup_post.wake_time(time, values)
