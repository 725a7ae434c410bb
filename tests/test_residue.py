import cmath
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import residue


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


AXIS = polar(7e-4, 30.0)


def test_components_of_a_phasor_on_and_across_the_axis():
    assert residue.along_across(polar(3e-5, 30.0), AXIS) == pytest.approx((3e-5, 0.0), abs=1e-12)
    assert residue.along_across(polar(3e-5, 120.0), AXIS) == pytest.approx((0.0, 3e-5), abs=1e-12)
    assert residue.along_across(polar(3e-5, -60.0), AXIS) == pytest.approx((0.0, -3e-5), abs=1e-12)
    assert residue.along_across(polar(3e-5, 210.0), AXIS) == pytest.approx((-3e-5, 0.0), abs=1e-12)


def test_components_do_not_depend_on_the_axis_magnitude():
    value = polar(2e-5, 75.0)
    along, across = residue.along_across(value, AXIS)
    assert residue.along_across(value, 10 * AXIS) == pytest.approx((along, across))
    assert along == pytest.approx(2e-5 * math.cos(math.radians(45.0)))
    assert across == pytest.approx(2e-5 * math.sin(math.radians(45.0)))


def test_angle_is_folded_because_an_axis_has_no_direction():
    assert residue.angle_from_axis(polar(1e-5, 35.6), AXIS) == pytest.approx(5.6)
    assert residue.angle_from_axis(polar(1e-5, 215.6), AXIS) == pytest.approx(5.6)
    assert residue.angle_from_axis(polar(1e-5, 130.0), AXIS) == pytest.approx(-80.0)


def test_power_sums_count_each_device():
    terms = [(polar(1e-5, 30.0), 2), (polar(1e-5, 120.0), 4), (polar(1e-5, 210.0), 1)]
    along, across = residue.power_sums(terms, AXIS)
    assert along == pytest.approx(1e-5 * math.sqrt(3))
    assert across == pytest.approx(2e-5)


def test_principal_axes_of_known_terms():
    major, ratio, angle = residue.principal_axes([(polar(1e-4, 40.0), 1)], AXIS)
    assert (major, ratio, angle) == pytest.approx((1e-4, 0.0, 10.0), abs=1e-9)
    major, ratio, angle = residue.principal_axes([(polar(1e-4, 30.0), 1), (polar(1.6e-5, -60.0), 1)], AXIS)
    assert (major, ratio, angle) == pytest.approx((1e-4, 0.16, 0.0), abs=1e-9)
    _, _, angle = residue.principal_axes([(polar(1e-4, 20.0), 1)], AXIS)
    assert angle == pytest.approx(-10.0)


def test_mean_and_spread_of_repeats():
    mean, spread = residue.mean_and_spread([polar(1e-4, 10.0), polar(1e-4, 12.0), polar(1e-4, 8.0)])
    assert abs(mean) == pytest.approx(1e-4, rel=1e-3)
    assert math.degrees(cmath.phase(mean)) == pytest.approx(10.0)
    assert spread == pytest.approx(2.0)
    with pytest.raises(ValueError):
        residue.mean_and_spread([])


def test_central_difference_is_the_change_for_one_sigma():
    assert residue.central_difference(3e-5 + 1e-6j, -1e-5 + 1e-6j) == pytest.approx(2e-5)


def test_zero_axis_or_zero_sum_raises():
    with pytest.raises(ValueError):
        residue.along_across(1e-5, 0)
    with pytest.raises(ValueError):
        residue.db(0.0)
    with pytest.raises(ValueError):
        residue.principal_axes([(0j, 2)], AXIS)


def test_worker_output_round_trips():
    values = {0: -2.3e-6 - 1.7e-6j, 15: 7.2e-4 + 1.2e-4j}
    assert residue.read_phasors("\n".join(residue.phasor_lines(values)), [0, 15]) == values


@pytest.mark.parametrize("text", [
    "",
    "phasor 15 1e-4 2e-4",
    "phasor 0 1e-4",
    "phasor 0 1e-4 abc",
    "phasor 0 nan 0.0",
])
def test_missing_or_garbled_worker_output_raises(text):
    with pytest.raises(ValueError):
        residue.read_phasors(text, [0])


KIT = """\
.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
.model rhead_model r
+ rsh = {300*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
.model rbody_model r
+ rsh = {325*(1+sw_mm_sky130_fd_pr__res_high_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
.ends sky130_fd_pr__res_high_po
"""

NETLIST = """\
.subckt leaf A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po w=1.41 l=4
.ends leaf
.subckt core A B VSS
X1 A B VSS leaf
X2 B A VSS leaf
.ends core
"""

TOP = """\
.subckt chip A B VSS
XCORE A B VSS core
.ends chip
"""


def test_perturbed_copy_clones_the_shared_cell_and_fixes_one_draw(tmp_path):
    kit = tmp_path / "models.spice"
    kit.write_text(KIT)
    copy = residue.perturbed_netlist(NETLIST, TOP, [("xcore.x2.xr1", residue.HIGH_PO, -1)], [kit])
    lines = copy.splitlines()
    assert "X1 A B VSS leaf" in lines
    assert "X2 B A VSS leaf_residue0" in lines
    assert "XR1 A B VSS sky130_fd_pr__res_high_po w=1.41 l=4" in lines
    assert "XR1 A B VSS sky130_fd_pr__res_high_po_residue0 w=1.41 l=4" in lines
    assert "AGAUSS" not in copy
    assert "sw_mm_sky130_fd_pr__res_high_po*mismatch_factor*(-1.0)/" in copy
    assert "sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*0/" in copy


def test_perturbed_copy_refuses_a_missing_device_or_draw(tmp_path):
    kit = tmp_path / "models.spice"
    kit.write_text(KIT)
    with pytest.raises(ValueError):
        residue.perturbed_netlist(NETLIST, TOP, [("xcore.x2.xr9", residue.HIGH_PO, 1)], [kit])
    with pytest.raises(ValueError):
        residue.perturbed_netlist(NETLIST, TOP, [("xcore.x2.xr1", residue.MIM, 1)], [kit])


def test_two_changes_leave_each_instance_its_own(tmp_path):
    kit = tmp_path / "models.spice"
    kit.write_text(KIT)
    changes = [("xcore.x2.xr1", residue.HIGH_PO, 1), ("xcore.x1.xr1", residue.HIGH_PO_HEAD, 1e-3)]
    lines = residue.perturbed_netlist(NETLIST, TOP, changes, [kit]).splitlines()
    assert "X1 A B VSS leaf" in lines
    assert "X2 B A VSS leaf_residue0" in lines
    assert lines.count("XR1 A B VSS sky130_fd_pr__res_high_po_residue1 w=1.41 l=4") == 1
    assert lines.count("XR1 A B VSS sky130_fd_pr__res_high_po_residue0 w=1.41 l=4") == 1


def test_continuation_after_a_comment_joins_the_element_line():
    lines = residue.join_continuations("M1 d g s b nch l=1\n* + deltox = 0\n+ delvto = 0.01\n")
    assert lines == ["M1 d g s b nch l=1 delvto = 0.01", "* + deltox = 0"]
