#!/usr/bin/env python3
"""Held trim over supply and temperature: the model's terms at each point, and on a mismatch sample
its prediction beside the isolation testbench at the converged settings."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fatmixer import blocks, feedthrough, model, trim
from fatmixer.spice import SpiceError

LIMIT = 10 ** (-75 / 20)

# sigma of the zero-code residue along its principal axis over 96 samples at tt (run Q)
SIGMA_TT = 8.42e-5

# the mismatch-free circuit at the converged settings, worst held value at tt (run AA)
FLOOR = 10 ** (-104.8 / 20)

POINTS = [feedthrough.TRIM_POINT] + feedthrough.EXTREMES


def mismatched(header):
    return not re.search(r"^\.param MC_MM_SWITCH=0\s*$", header, flags=re.M)


def largest_residue(terms, full_scale_code=trim.FULL_SCALE, limit=LIMIT, floor=FLOOR, step=0.01):
    """Largest residue along the injection axis, in sigma at tt, whose held values stay within limit.

    Up to full scale a residue is trimmed to nothing at the trim point and returns as R (r - i) at a
    point; beyond it the full-scale injection is left, so R r - F i returns, R - F at the trim point
    itself. The floor adds in the worst phase.
    """
    trim_point = terms[feedthrough.TRIM_POINT]
    full_scale = abs(trim_point.cross_path[full_scale_code] - trim_point.cross_path[0])
    drifts = {}
    for point in POINTS:
        for code in (full_scale_code, -full_scale_code):
            drifts[(point, code)] = model.drift(trim_point, terms[point], code)
    residue = 0.0
    while True:
        trial = residue + step * SIGMA_TT
        worst = 0.0
        for (point, code), (residue_ratio, injection_ratio) in drifts.items():
            if trial <= full_scale:
                value = trial * abs(residue_ratio - injection_ratio)
            else:
                value = abs(trial * residue_ratio - full_scale * injection_ratio)
            worst = max(worst, value + floor)
        if worst > limit:
            return residue / SIGMA_TT, full_scale / SIGMA_TT
        residue = trial


def print_terms(terms):
    trim_point = terms[feedthrough.TRIM_POINT]
    print(f"{'vdd':>5} {'temp':>5} {'residue_ratio':>14} {'residue_deg':>12} {'injection_ratio':>16} "
          f"{'injection_deg':>14} {'gate_drain_ratio':>17}")
    for point in POINTS:
        residue, injection = model.drift(trim_point, terms[point], trim.FULL_SCALE)
        gate = terms[point].gate_drain / trim_point.gate_drain
        print(f"{point[0]:5g} {point[1]:5g} {abs(residue):14.3f} {model.phase_deg(residue):12.2f} "
              f"{abs(injection):16.3f} {model.phase_deg(injection):14.2f} {abs(gate):17.3f}")


def measure_sample(folder):
    """The sample trimmed at the testbench's settings, then measured at the converged settings."""
    bench = feedthrough.Bench(folder, feedthrough.REFERENCE)
    result = trim.search(lambda code: bench.measure(trim.to_pins(code), *feedthrough.TRIM_POINT, feedthrough.TESTBENCH))
    code = result.code
    measured = {}
    for point in POINTS:
        for held in sorted({0, code}):
            measured[(point, held)] = bench.measure(trim.to_pins(held), *point, feedthrough.REFERENCE)
    bench.session.close()
    return code, measured


def report(code, measured, terms):
    trim_point = terms[feedthrough.TRIM_POINT]
    zero = measured[(feedthrough.TRIM_POINT, 0)]
    trimmed = measured[(feedthrough.TRIM_POINT, code)]
    print(f"held_code = {code}")
    print(f"{'vdd':>5} {'temp':>5} {'zero_db':>8} {'zero_model_db':>14} {'held_db':>8} {'held_model_db':>14} "
          f"{'error':>10}")
    worst = 0.0
    for point in POINTS:
        predicted, residue = model.held_value(zero, trimmed, code, trim_point, terms[point])
        error = abs(predicted - measured[(point, code)])
        worst = max(worst, error)
        print(f"{point[0]:5g} {point[1]:5g} {trim.iso_db(measured[(point, 0)]):8.2f} {trim.iso_db(residue):14.2f} "
              f"{trim.iso_db(measured[(point, code)]):8.2f} {trim.iso_db(predicted):14.2f} {error:10.2e}")
    print(f"held_error = {worst:.3e}")
    return worst


def all_terms(folder, header, netlist, extra_codes=()):
    """Terms at every point: all codes at the trim point, full scale and the held code elsewhere."""
    full = trim.FULL_SCALE
    terms = {}
    for point in POINTS:
        codes = range(-full, full + 1) if point == feedthrough.TRIM_POINT else {0, full, -full, *extra_codes}
        terms[point] = blocks.terms_at(folder, header, netlist, point[0], point[1], codes)
    return terms


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    if mismatched(header):
        code, measured = measure_sample(folder)
        terms = all_terms(folder, header, netlist, [code])
        print_terms(terms)
        report(code, measured, terms)
        return

    terms = all_terms(folder, header, netlist)
    print_terms(terms)
    residue, full_scale = largest_residue(terms)
    print(f"full_scale_sigma = {full_scale:.2f}")
    print(f"largest_held_sigma = {residue:.2f}")
    trim_point = terms[feedthrough.TRIM_POINT]
    print(f"{'code':>5} {'injection':>11} {'angle_deg':>10}")
    for code in range(-trim.FULL_SCALE, trim.FULL_SCALE + 1):
        delta = trim_point.cross_path[code] - trim_point.cross_path[0]
        print(f"{code:5d} {abs(delta):11.4e} {model.phase_deg(delta):10.2f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, SpiceError, ValueError, KeyError, OSError) as error:
        print(f"held: {error}", file=sys.stderr)
        sys.exit(1)
