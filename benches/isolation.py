#!/usr/bin/env python3
"""LO-to-IF isolation with the production trim, one ngspice session a sample."""

import cmath
import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fatmixer import trim
from fatmixer.feedthrough import REFERENCE, SETTINGS, TESTBENCH, TRIM_POINT, Bench, error_bound, held_values
from fatmixer.spice import SpiceError


def print_figures(result, held, runs, bound):
    zero = dict(result.measured)[0]
    gain, hit = trim.trim_figures(zero, held[0][1], bound)
    print(f"trim_code = {result.code}")
    print(f"trim_runs = {runs}")
    print(f"error_bound = {bound:.3e}")
    print(f"iso_zero_db = {trim.iso_db(zero):.3f}")
    print(f"residue_phase_deg = {math.degrees(cmath.phase(zero)):.2f}")
    if math.isfinite(gain):
        print(f"trim_gain_db = {gain:.3f}")
    else:
        print(f"trim gain with the bound: {trim.gain_text(gain)}")
    print(f"trim_hit = {hit}")
    for _, value in held:
        print(f"iso_db = {trim.iso_db(trim.bounded(value, bound)):.3f}")


def print_phasor(label, code, point, value, cpu):
    print(f"{label} {code:+d} {point[0]:g} {point[1]:g} {value.real:.6e} {value.imag:.6e} {cpu:.1f}")


def main():
    arguments = sys.argv[1:]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    reference = "--reference" in arguments
    settings = REFERENCE if reference else TESTBENCH
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    bound = 0.0 if reference else error_bound(os.environ.get("SIGNOFF_CORNER", ""), header)

    # one run: --measure CODE VDD TEMP SETTINGS, for the convergence check
    if "--measure" in arguments:
        code, vdd, temp, name = arguments[arguments.index("--measure") + 1:][:4]
        point = (float(vdd), float(temp))
        bench = Bench(folder, SETTINGS[name])
        value = bench.measure(trim.to_pins(int(code)), *point, SETTINGS[name])
        bench.session.close()
        print_phasor(name, int(code), point, value, bench.cpu)
        return

    bench = Bench(folder, settings)
    if "--zero-only" in arguments:
        zero = bench.measure(trim.to_pins(0), *TRIM_POINT, settings)
        bench.session.close()
        print(f"iso_zero_db = {trim.iso_db(zero):.3f}")
        print(f"residue_re = {zero.real:.6e}")
        print(f"residue_im = {zero.imag:.6e}")
        return

    # trim at 1.8 V and 27 C
    cpus = []

    def measure(pins, point):
        value = bench.measure(pins, *point, settings)
        cpus.append(bench.cpu)
        return value

    result = trim.search(lambda code: measure(trim.to_pins(code), TRIM_POINT))
    zero = dict(result.measured)[0]
    if "--search-only" in arguments:
        bench.session.close()
        print(f"trim_code = {result.code}")
        print(f"error_bound = {bound:.3e}")
        print(f"iso_zero_db = {trim.iso_db(zero):.3f}")
        print(f"iso_trim_db = {trim.iso_db(result.value):.3f}")
        print(f"residue_re = {zero.real:.6e}")
        print(f"residue_im = {zero.imag:.6e}")
        print(f"trimmed_re = {result.value.real:.6e}")
        print(f"trimmed_im = {result.value.imag:.6e}")
        return

    # code held at the corner and at the four extremes
    held = held_values(corner, result, measure)
    runs = bench.runs
    print_figures(result, held, runs, bound)
    if not reference:
        bench.session.close()
        return

    # every run of the reference, and the same runs with the testbench's settings
    runs = [(code, TRIM_POINT, value, cpu) for (code, value), cpu in zip(result.measured, cpus)]
    runs += [(result.code, point, value, cpu) for (point, value), cpu in zip(held[1:], cpus[len(result.measured):])]
    for code, point, value, cpu in runs:
        print_phasor("reference", code, point, value, cpu)
    for code, point, _, _ in runs:
        value = bench.measure(trim.to_pins(code), *point, TESTBENCH)
        print_phasor("testbench", code, point, value, bench.cpu)
    bench.session.close()


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, KeyError, OSError) as error:
        print(f"isolation: {error}", file=sys.stderr)
        sys.exit(1)
