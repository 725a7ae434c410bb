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
from fatmixer.spice import Session, SpiceError

F_LO = 2.41e9
PERIODS = 24
T_STOP = 32e-9
TRIM_POINT = (1.8, 27.0)
EXTREMES = [(1.62, -40.0), (1.62, 85.0), (1.98, -40.0), (1.98, 85.0)]

BENCH = """
.param code=0
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
* gear, because trapezoidal ringing moved this 1e-4 residue by about 1 dB from window to window
.options reltol=1e-4 method=gear

xdut rf lop lon ibias pd trim4 trim3 trim2 trim1 trim0 ifp ifn vdd 0 fatmixer

vdd vdd 0 {vdd}
ibias vdd ibias 20u

vpd pds 0 0
rpd pds pd 1k
vt4 t4s 0 {vdd*b4}
vt3 t3s 0 {vdd*b3}
vt2 t2s 0 {vdd*b2}
vt1 t1s 0 {vdd*b1}
vt0 t0s 0 {vdd*b0}
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* rf off, its pin still terminated by the 50 ohm source
rrf rf 0 50
vlop lops 0 sin(0 0.4472 2.41g)
vlon lons 0 sin(0 -0.4472 2.41g)
rlop lops lop 50
rlon lons lon 50

cifp ifp 0 1p
rifp ifp 0 10k
cifn ifn 0 1p
rifn ifn 0 10k
.end
"""


def trim_figures(zero, trimmed, required_db=12.0):
    """Gain of the trim in dB and whether it reaches the required gain."""
    gain = trim.iso_db(zero) - trim.iso_db(trimmed)
    return gain, 1 if gain >= required_db else 0


def held_points(corner):
    """Supply and temperature points of the held code, the trim point excluded."""
    points = []
    for point in [corner] + EXTREMES:
        if point != TRIM_POINT and point not in points:
            points.append(point)
    return points


def top_subcircuit():
    lines = (ROOT / "circuits" / "fatmixer.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def write_deck(folder):
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck = folder / "isolation.sp"
    deck.write_text("* fatmixer isolation\n" + header + "\n" + netlist + "\n" + top_subcircuit() + "\n" + BENCH)
    return deck


def measure_commands(pins, vdd, temp, record, stop=T_STOP):
    """One feedthrough run of the deck, the same lines in a session and in a plain deck's .control.

    The step is held at 8 ps. A mismatch sample's residue scatters by about 2e-5 of the LO
    between steps of 0.25 and 8 ps without converging, so a finer step buys no accuracy, and at
    8 ps the phasor no longer moves from window to window. The phasor fit takes out the drift
    still left at 32 ns.
    """
    start = stop - (PERIODS + 1) / F_LO
    return [
        f"alterparam code={pins}",
        f"alterparam vdd={vdd}",
        "reset",
        f"option temp={temp}",
        "save v(ifp) v(ifn) v(lop) v(lon)",
        f"tran 4p {stop:.6e} {start:.6e} 8p",
        "let ifd = v(ifp) - v(ifn)",
        "let lod = v(lop) - v(lon)",
        f"wrdata {record} ifd lod",
        "destroy all",
    ]


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.session = Session(folder / "ngspice.log")
        self.session.source(write_deck(folder))
        self.runs = 0

    def measure(self, pins, vdd, temp, stop=T_STOP):
        """Complex feedthrough, IF over LO, at one pin code, supply and temperature."""
        record = self.folder / f"record_{self.runs:02d}.txt"
        for line in measure_commands(pins, vdd, temp, record, stop):
            self.session.command(line)
        self.runs += 1
        time, columns = trim.read_record(record)
        record.unlink()
        return trim.feedthrough(time, columns[0], columns[1], F_LO, PERIODS)


def main():
    search_only = "--search-only" in sys.argv[1:]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    bench = Bench(folder)

    if "--zero-only" in sys.argv[1:]:
        zero = bench.measure(trim.to_pins(0), *TRIM_POINT)
        bench.session.close()
        print(f"iso_zero_db = {trim.iso_db(zero):.3f}")
        print(f"residue_re = {zero.real:.6e}")
        print(f"residue_im = {zero.imag:.6e}")
        return

    # trim at 1.8 V and 27 C
    def at_trim_point(signed_code):
        return bench.measure(trim.to_pins(signed_code), *TRIM_POINT)

    result = trim.search(at_trim_point)
    measured = dict(result.measured)
    zero = measured[0]
    trimmed = measured[result.code]
    if search_only:
        bench.session.close()
        print(f"trim_code = {result.code}")
        print(f"iso_zero_db = {trim.iso_db(zero):.3f}")
        print(f"iso_trim_db = {trim.iso_db(trimmed):.3f}")
        print(f"residue_re = {zero.real:.6e}")
        print(f"residue_im = {zero.imag:.6e}")
        return

    # code held at the corner and at the four extremes
    held = [trimmed]
    for point in held_points(corner):
        held.append(bench.measure(result.pins, *point))
    bench.session.close()

    gain, hit = trim_figures(zero, trimmed)
    print(f"trim_code = {result.code}")
    print(f"trim_runs = {bench.runs}")
    print(f"iso_zero_db = {trim.iso_db(zero):.3f}")
    print(f"residue_phase_deg = {math.degrees(cmath.phase(zero)):.2f}")
    print(f"trim_gain_db = {gain:.3f}")
    print(f"trim_hit = {hit}")
    for value in held:
        print(f"iso_db = {trim.iso_db(value):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, KeyError, OSError) as error:
        print(f"isolation: {error}", file=sys.stderr)
        sys.exit(1)
