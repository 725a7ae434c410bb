#!/usr/bin/env python3
"""Linearity of the per-sample model's terms: each term's odd part at 3 and at 10 sigma, at the reference's settings.

The model takes every sensitivity from the odd part of two runs at plus and minus ten sigma of one
device with abstol 1e-10 (fatmixer/terms.py). Here each moved device is run at plus and minus three
and ten sigma at the reference's tolerances (abstol 1e-12), at code zero and 1.8 V, 27 C, and the two
odd parts are set side by side: their difference, carried to three sigma, is what a term's
curvature (or the model runs' own error) can cost a sample. For 'make linearity'; no row.
"""

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fatmixer import draw, feedthrough, terms
from fatmixer.spice import SpiceError

FACTORS = (0.3, 1.0)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    workers = int(os.environ.get("TRIM_WORKERS", str(os.cpu_count() or 1)))
    listing, nominal = terms.run_draw(folder / "draw_nominal", header, netlist)
    found, gates, _ = terms.find_terms(listing, netlist.read_text(), nominal)
    moves = [(term.name, term.moved, term.step) for term in found] + list(gates)
    settings = feedthrough.REFERENCE

    def run(name, device, amount):
        label = f"{name.replace(' ', '_')}_{amount:+.6g}"
        alters = [draw.alter_command(device, nominal[device] + amount)]
        return terms.run_phasor(folder / label, header, netlist, settings, 0, feedthrough.TRIM_POINT, alters)[0]

    failures = []
    with ThreadPoolExecutor(workers) as pool:
        jobs = {(name, factor, sign): pool.submit(run, name, device, sign * factor * step)
                for name, device, step in moves for factor in FACTORS for sign in (1, -1)}
        worst = 0.0
        for name, device, step in moves:
            odd = {}
            for factor in FACTORS:
                try:
                    plus, minus = (jobs[name, factor, sign].result() for sign in (1, -1))
                except (terms.TermError, ValueError) as error:
                    failures.append(f"{name} at {factor * terms.STEP_SIGMA:g} sigma: {error}")
                    break
                odd[factor] = (plus - minus) / (2 * factor * step)
            if len(odd) != len(FACTORS):
                continue
            three, ten = odd[FACTORS[0]], odd[FACTORS[1]]
            # the difference of the two slopes over three sigma, in units of the LO
            at_three = abs(ten - three) * FACTORS[0] * step
            worst = max(worst, at_three)
            print(f"{name}: odd part at 3 sigma {abs(three) * step / terms.STEP_SIGMA:.3e} a sigma, at 10 sigma "
                  f"{abs(ten) * step / terms.STEP_SIGMA:.3e} a sigma, slopes apart by {abs(ten / three - 1) * 100:.1f} %, "
                  f"{at_three:.2e} of the LO at 3 sigma ({device})")
    print(f"linearity_worst_at_3_sigma = {worst:.3e}")
    if failures:
        for failure in failures:
            print(f"failed: {failure}", file=sys.stderr)
        raise RuntimeError(f"{len(failures)} term(s) failed")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, SpiceError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
