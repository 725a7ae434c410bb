import cmath
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fatmixer import terms

LISTING = """
  1 : m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8 xdut.xcore.tail xdut.xcore.xgm_g1 xdut.xcore.d1 0 xdut.xcore.x7:nshort_model l= 4.0e-01 w= 6.4e+01
  2 : m.xdut.xcore.x33.msky130_fd_pr__nfet_01v8 xdut.xcore.d2 xdut.xcore.xgm_g2 xdut.xcore.tail 0 xdut.xcore.x33:nshort_model l= 4.0e-01 w= 6.4e+01
  3 : m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8 xdut.xcore.d2 xdut.xcore.xquad_gn xdut.ifip 0 m:nshort_model l= 1.5e-01 w= 1.6e+01
  4 : m.xdut.xcore.x26.msky130_fd_pr__nfet_01v8 xdut.ifin xdut.xcore.xquad_gn xdut.xcore.d1 0 m:nshort_model l= 1.5e-01 w= 1.6e+01
  5 : m.xdut.xcore.x35.msky130_fd_pr__nfet_01v8 xdut.ifip xdut.xcore.xquad_gp xdut.xcore.d1 0 m:nshort_model l= 1.5e-01 w= 1.6e+01
  6 : m.xdut.xcore.x85.msky130_fd_pr__nfet_01v8 xdut.ifin xdut.xcore.xquad_gp xdut.xcore.d2 0 m:nshort_model l= 1.5e-01 w= 1.6e+01
  7 : m.xdut.xbuf.xm1.msky130_fd_pr__nfet_01v8_lvt vdd xdut.ifip xdut.ifp xdut.ifp m:lvt l= 5.0e-01 w= 4.0e+01
  8 : m.xdut.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt vdd xdut.ifin xdut.ifn xdut.ifn m:lvt l= 5.0e-01 w= 4.0e+01
  9 : r.xdut.xcore.x119.x0.rhead xdut.xcore.xload_top xdut.xcore.x119.x0.1 rhead_model
 10 : r.xdut.xcore.x119.x0.rbody xdut.xcore.x119.x0.1 xdut.ifin rbody_model
 11 : r.xdut.xcore.x139.x0.rhead xdut.xcore.xload_top xdut.xcore.x139.x0.1 rhead_model
 12 : r.xdut.xcore.x139.x0.rbody xdut.xcore.x139.x0.1 xdut.ifip rbody_model
 13 : r.xdut.xcore.x47.x0.rhead xdut.xcore.xgm_term a rhead_model
 14 : r.xdut.xcore.x47.x0.rbody a 0 rbody_model
 15 : r.xdut.xcore.x159.x0.rhead xdut.xcore.xgm_term b rhead_model
 16 : r.xdut.xcore.x159.x0.rbody b 0 rbody_model
 17 : r.xdut.xcore.x219.x0.rhead xdut.xcore.xgm_term c rhead_model
 18 : r.xdut.xcore.x219.x0.rbody c 0 rbody_model
 19 : r.xdut.xcore.x0.rsky130_fd_pr__res_generic_po xdut.xcore.net_33_6_123_96 xdut.xcore.xtc2_n1 r= 8.6
 20 : m.xdut.xcore.x34.msky130_fd_pr__nfet_01v8 xdut.xcore.xtc1_mid xdut.gc3 xdut.xcore.xtc1_n1 0 m l= 1.5e-01 w= 3.45
 21 : c.xdut.xcore.x22.c1 xdut.xcore.xtc1_mid xdut.lop c= 1.07e-13
 22 : c.xdut.xcore.x78.c1 xdut.ifip 0 c= 6.6e-13
 23 : m.xdut.xctrl.x_1_.x10.msky130_fd_pr__pfet_01v8_hvt xdut.gc3 a vdd vdd m l= 1.5e-01 w= 1.0
 24 : r.xdut.xcore.x120.rsky130_fd_pr__res_generic_po xdut.xcore.xquad_cp xdut.xcore.xquad_gp r= 1069.0
 25 : r.xdut.xcore.x187.rsky130_fd_pr__res_generic_po xdut.xcore.xquad_cn xdut.xcore.xquad_gn r= 1069.0
"""

NETLIST = """.subckt fm_core RF LOP LON VRF VBT VLO PD IFIP IFIN GC3 GC2 GC1 GC0 GS3 GS2 GS1 GS0 VDD VSS
X47 xgm_term VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.6
X159 xgm_term VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.6
X219 xgm_term VSS VSS sky130_fd_pr__res_high_po_1p41 l=2.9
X119 xload_top IFIN VSS sky130_fd_pr__res_high_po_1p41 l=4
X139 xload_top IFIP VSS sky130_fd_pr__res_high_po_1p41 l=4
X120 xquad_cp xquad_gp sky130_fd_pr__res_generic_po w=1 l=18 r=162.5
X187 xquad_cn xquad_gn sky130_fd_pr__res_generic_po w=1 l=18 r=162.5
.ends fm_core
"""


def nominal_values(devices):
    values = {name: 0.0 for name in devices if name.startswith("m.")}
    values.update({name: 200.0 if name.endswith("rhead") else 1000.0 for name in devices if name.startswith("r.")})
    values.update({"r.xdut.xcore.x47.x0.rbody": 50.0, "r.xdut.xcore.x159.x0.rbody": 50.0,
                   "r.xdut.xcore.x219.x0.rbody": 700.0, "r.xdut.xcore.x47.x0.rhead": 60.0,
                   "r.xdut.xcore.x159.x0.rhead": 60.0, "r.xdut.xcore.x219.x0.rhead": 220.0})
    values.update({name: 1e-13 for name in devices if name.startswith("c.")})
    return values


def test_listing_gives_nodes_and_sizes():
    devices = terms.listed(LISTING)
    pair = devices["m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8"]
    assert pair.nodes == ("xdut.xcore.tail", "xdut.xcore.xgm_g1", "xdut.xcore.d1", "0")
    assert (pair.width, pair.length) == (64.0, 0.4)


def test_a_listing_without_the_macro_fails():
    with pytest.raises(terms.TermError):
        terms.listed("  1 : vdd vdd 0 1.8\n")


def test_network_devices_are_the_core_devices_on_network_nodes():
    devices = terms.listed(LISTING)
    assert terms.network_devices(devices) == ["c.xdut.xcore.x22.c1", "m.xdut.xcore.x34.msky130_fd_pr__nfet_01v8",
                                              "r.xdut.xcore.x0.rsky130_fd_pr__res_generic_po"]


def test_terms_are_found_by_their_nets_and_sized_by_the_kit():
    devices = terms.listed(LISTING)
    values = nominal_values(devices)
    found = {term.name: term for term in terms.terms(devices, NETLIST, values)}
    assert list(found) == ["pair 1", "pair 2", "quad 1", "quad 2", "quad 3", "quad 4", "follower p", "follower n",
                           "load p", "load n", "termination"]
    assert found["pair 1"].moved == "m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8"
    assert found["pair 1"].step == pytest.approx(10 * 3.356e-3 / math.sqrt(64 * 0.4))
    assert found["follower p"].step == pytest.approx(10 * 5.456e-3 / math.sqrt(40 * 0.5))
    load = found["load p"]
    assert load.moved == "r.xdut.xcore.x139.x0.rbody"
    assert dict(load.applies_to) == {"r.xdut.xcore.x139.x0.rbody": 1.0, "r.xdut.xcore.x139.x0.rhead": 1.0}
    assert load.step == pytest.approx(10 * 2.06e-2 / math.sqrt(1.41 * 4) * 1000.0)
    # parallel resistors carried by the square of the resistance ratio
    weights = dict(found["termination"].applies_to)
    assert weights["r.xdut.xcore.x219.x0.rbody"] == pytest.approx((110.0 / 920.0) ** 2)
    assert weights["r.xdut.xcore.x47.x0.rhead"] == pytest.approx(1.0)


def test_gate_resistors_are_found_and_sized():
    devices = terms.listed(LISTING)
    gates = terms.gate_resistors(NETLIST, nominal_values(devices))
    assert [label for label, _, _ in gates] == ["gate n", "gate p"]
    assert gates[1][2] == pytest.approx(10 * 0.12 / math.sqrt(18) * 1000.0)


def test_a_netlist_without_the_second_gate_resistor_fails():
    devices = terms.listed(LISTING)
    with pytest.raises(terms.TermError, match="gate resistors"):
        terms.gate_resistors(NETLIST.replace("X187 xquad_cn", "X187 other"), nominal_values(devices))


def test_a_listing_with_a_quad_switch_missing_fails():
    devices = terms.listed("\n".join(line for line in LISTING.splitlines() if "x85." not in line))
    with pytest.raises(terms.TermError, match="four quad switches"):
        terms.terms(devices, NETLIST, nominal_values(devices))


def injection_text(skip=None, garble=None):
    lines = []
    for code in range(-15, 16):
        for direction in ("up", "down"):
            label = f"inj_{'m' if code < 0 else 'p'}{abs(code)}_{direction}"
            if label == skip:
                continue
            value = "1.0e-06x" if label == garble else f"{code * 1e-6:.6e}"
            lines.append(f"{label} = {value},{-code * 2e-7:.6e}")
    return "\n".join(lines)


def test_injections_are_the_mean_of_both_nudges():
    found = terms.read_injections(injection_text())
    assert found[7] == pytest.approx(complex(7e-6, -1.4e-6))
    assert len(found) == 31


def test_a_missing_or_garbled_injection_fails():
    with pytest.raises(terms.TermError, match="no injection at codes \\[3\\]"):
        terms.read_injections(injection_text(skip="inj_p3_down"))
    with pytest.raises(terms.TermError, match="garbled"):
        terms.read_injections(injection_text(garble="inj_m4_up"))


def test_transfer_recovers_a_known_real_linear_map():
    along, across = complex(-17.5, -11.7), complex(12.5, -17.4)
    currents = [cmath.rect(1.1e-3, 0.3), cmath.rect(1.2e-3, 1.9)]
    runs = [(current, along * current.real + across * current.imag) for current in currents]
    found = terms.transfer(runs)
    assert found[0] == pytest.approx(along) and found[1] == pytest.approx(across)


def test_transfer_needs_two_phases_apart():
    with pytest.raises(terms.TermError, match="apart"):
        terms.transfer([(1e-3 + 0j, 1e-2 + 0j), (2e-3 + 0j, 2e-2 + 0j)])
    with pytest.raises(terms.TermError):
        terms.transfer([(1e-3 + 0j, 1e-2 + 0j)])


def test_current_phasor_of_a_sine_and_the_calibration_lines():
    assert terms.current_phasor(2.0, 0.0) == pytest.approx(-2j)
    assert terms.current_phasor(2.0, 90.0) == pytest.approx(2.0)
    lines = terms.calibration_lines(4.5e-4, 90.0)
    assert lines == ["iinjp 0 xdut.ifip sin(0 0.00045 2.41e+09 0 0 90)", "iinjn xdut.ifin 0 sin(0 0.00045 2.41e+09 0 0 90)"]


def test_pin_levels_follow_the_signed_code():
    assert terms.pin_levels(+5, 1.8) == {"trim0": 1.8, "trim1": 0.0, "trim2": 1.8, "trim3": 0.0, "trim4": 1.8}
    assert terms.pin_levels(-5, 1.8) == {"trim0": 1.8, "trim1": 0.0, "trim2": 1.8, "trim3": 0.0, "trim4": 0.0}
    assert terms.gate_levels(-3, 1.8)["gs0"] == 0.0 and terms.gate_levels(-3, 1.8)["gc0"] == 1.8
