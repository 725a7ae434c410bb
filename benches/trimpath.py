#!/usr/bin/env python3
"""Injected phasor of the trim pairs against code, mismatch-free, at 1.8 V and 27 C."""

import cmath
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from fatmixer import feedthrough, trim
from fatmixer.spice import SpiceError

CODES = [1, 2, 4, 8, 15]


def angle_to_axis(value, axis_deg):
    """Signed angle of value from a residue axis, folded to -90..90 degrees."""
    offset = math.degrees(cmath.phase(value)) - axis_deg
    return (offset + 90.0) % 180.0 - 90.0


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    axis = float(os.environ.get("RESIDUE_PHASE_DEG", "nan"))
    bench = feedthrough.Bench(folder)
    zero = bench.measure(trim.to_pins(0), *feedthrough.TRIM_POINT)
    print(f"{'code':>5} {'|delta|':>11} {'angle_deg':>10} {'from_axis_deg':>14}")
    for magnitude in CODES:
        for code in (magnitude, -magnitude):
            delta = bench.measure(trim.to_pins(code), *feedthrough.TRIM_POINT) - zero
            from_axis = angle_to_axis(delta, axis) if math.isfinite(axis) else float("nan")
            print(f"{code:5d} {abs(delta):11.4e} {math.degrees(cmath.phase(delta)):10.2f} {from_axis:14.2f}")
    bench.session.close()


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, KeyError, OSError) as error:
        print(f"trimpath: {error}", file=sys.stderr)
        sys.exit(1)
