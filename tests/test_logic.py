import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow
import logic

BENCH_OUTPUT = """\
mismatch pd=0 trim=10011: pdb=1 pdx=0 gc=1111 gs=1100, expected pdb=1 pdx=0 gc=1100 gs=1111
mismatch pd=0 trim=00001: pdb=1 pdx=0 gc=1110 gs=1111, expected pdb=1 pdx=0 gc=1111 gs=1110
vectors = 64
failures = 2
fm_ctrl_tb.sv:60: $finish called at 640000 (1ps)
"""

RESET_OUTPUT = """\
unknown gc[0] with trim x: x
unknown gc[0] with trim z: x
wrong pdx with trim z: 0, expected 1
cases = 2
unknown_outputs = 2
wrong_outputs = 1
"""


def slack_output(setup, hold):
    lines = ["read_liberty -corner slow ss.lib", "[INFO ODB-0227] LEF file: tech.lef"]
    for corner in setup:
        lines.append(f"slack setup {corner} {setup[corner]}")
        lines.append(f"slack hold {corner} {hold[corner]}")
    lines.append("antenna nets 0")
    return "\n".join(lines)


# logic

def test_bench_record_gives_its_failure_count():
    assert logic.bench_failures(BENCH_OUTPUT) == 2


def test_reset_record_gives_unknown_and_wrong_counts():
    assert logic.reset_counts(RESET_OUTPUT) == (2, 1)


def test_bench_without_failure_line_fails():
    with pytest.raises(logic.LogicError, match="no failures line"):
        logic.bench_failures("vectors = 64\n")


def test_bench_with_garbled_count_fails():
    with pytest.raises(logic.LogicError, match="cannot parse 'failures = x'"):
        logic.bench_failures("vectors = 64\nfailures = x\n")


def test_bench_that_skipped_combinations_fails():
    with pytest.raises(logic.LogicError, match="applied 63 combinations, not 64"):
        logic.bench_failures("vectors = 63\nfailures = 0\n")


def test_count_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="failures printed twice"):
        logic.bench_failures(BENCH_OUTPUT + "failures = 0\n")


def test_reset_without_unknown_line_fails():
    with pytest.raises(logic.LogicError, match="no unknown_outputs line"):
        logic.reset_counts("cases = 2\nwrong_outputs = 0\n")


def test_empty_output_fails():
    with pytest.raises(logic.LogicError, match="no cases, unknown_outputs, wrong_outputs line"):
        logic.reset_counts("")


# flow slack

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_is_picked_in_either_order(order):
    setup = {"slow": 0.412, "fast": 2.75}
    hold = {"slow": 0.9, "fast": 0.125}
    slacks = flow.read_slacks(slack_output({corner: setup[corner] for corner in order},
                                           {corner: hold[corner] for corner in order}))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(0.412)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.125)


@pytest.mark.parametrize("slow, fast", [(-0.3, 0.2), (0.2, -0.3)])
def test_negative_slack_at_either_corner_is_the_worst(slow, fast):
    slacks = flow.read_slacks(slack_output({"slow": slow, "fast": fast}, {"slow": 1.0, "fast": 1.0}))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(-0.3)


def test_missing_corner_fails():
    slacks = flow.read_slacks(slack_output({"slow": 1.0}, {"slow": 0.5}))
    with pytest.raises(flow.FlowError, match="no setup slack at fast"):
        flow.worst_slack(slacks, "setup")


def test_no_slack_lines_fails():
    with pytest.raises(flow.FlowError, match="no hold slack at slow, fast"):
        flow.worst_slack(flow.read_slacks("Error: 6_final.odb not found"), "hold")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="cannot parse the slack"):
        flow.read_slacks("slack setup slow INF?")


def test_unconstrained_corner_fails():
    with pytest.raises(flow.FlowError, match="no constrained path for setup at fast"):
        flow.read_slacks("slack setup fast 1e+30")


def test_slack_printed_twice_fails():
    with pytest.raises(flow.FlowError, match="printed twice"):
        flow.read_slacks("slack hold fast 0.2\nslack hold fast 0.3")


# flow violations

def test_route_metrics_give_the_router_count():
    metrics = {"detailedroute__route__drc_errors__iter:0": 12, "detailedroute__route__drc_errors": 3}
    assert flow.read_route_errors(json.dumps(metrics)) == 3


def test_route_metrics_without_count_fail():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.read_route_errors(json.dumps({"detailedroute__antenna__violating__nets": 0}))


def test_garbled_route_metrics_fail():
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_route_errors('{"detailedroute__route__drc_errors": ')


def test_antenna_count_is_read():
    assert flow.read_antenna_nets(slack_output({"slow": 1}, {"slow": 1}).replace("nets 0", "nets 4")) == 4


def test_missing_antenna_count_fails():
    with pytest.raises(flow.FlowError, match="expected one antenna count, found 0"):
        flow.read_antenna_nets("slack setup slow 1.0")


def test_garbled_antenna_count_fails():
    with pytest.raises(flow.FlowError, match="cannot parse the antenna count"):
        flow.read_antenna_nets("antenna nets none")


# flow constraints

def test_project_constraints_carry_the_derate():
    flow.check_derate(flow.CONSTRAINTS.read_text())


def test_constraints_without_late_derate_fail():
    with pytest.raises(flow.FlowError, match="no late derate of 1.05"):
        flow.check_derate("set_timing_derate -early 0.95\n")
