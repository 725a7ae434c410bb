#!/usr/bin/env python3
"""Step errors, monotonicity and offset of the four trim T networks, with mismatch draws."""

import cmath
import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fatmixer.feedthrough import sample_header

F_LO = 2.41e9
FULL_SCALE = 15
WORKERS = 2
PHASE_CODES = [1, 2, 4, 8]
COMPATIBILITY = "Compatibility modes selected: hs a"
INSTANCES = ["xtc1", "xtc2", "xts1", "xts2"]
NUDGE = 1e-12

# full-scale differential injection of the first-cut T networks (100 fF, 27.5 to 8.2 ohm
# segments, 20 um switches), mismatch-free at tt, 1.8 V, 27 C, in A for 1 V of LO
FIRST_CUT_FULL_SCALE = 4.9720e-5

BENCH = """
vlop lop 0 dc 0 ac 0.5
vlon lon 0 dc 0 ac 0.5 180
vifp ifp 0 0
vifn ifn 0 0
{gates}
{nudges}
xtc1 lop ifn gc3 gc2 gc1 gc0 0 fm_trim
xtc2 lon ifp gc3 gc2 gc1 gc0 0 fm_trim
xts1 lop ifp gs3 gs2 gs1 gs0 0 fm_trim
xts2 lon ifn gs3 gs2 gs1 gs0 0 fm_trim

.control
set num_threads=1
{steps}
.endc
.end
"""


class BankError(RuntimeError):
    pass


# deck

def gate_levels(code, vdd):
    """Gate voltages of the cross (gc) and straight (gs) banks for a signed code."""
    if not -FULL_SCALE <= code <= FULL_SCALE:
        raise ValueError(f"code {code} is out of range")
    cross = code if code > 0 else 0
    straight = -code if code < 0 else 0
    levels = {}
    for prefix, magnitude in (("gc", cross), ("gs", straight)):
        for bit in range(4):
            # a switch conducts, shorting its segment, while its bit is 0
            levels[f"{prefix}{bit}"] = 0.0 if magnitude >> bit & 1 else vdd
    return levels


def vector_name(code, direction):
    return f"inj_{'m' if code < 0 else 'p'}{abs(code)}_{direction}"


def bench_deck(header, netlist, vdd):
    gates = "\n".join(f"v{name} {name} 0 {level}" for name, level in gate_levels(0, vdd).items())

    # The string sits at 0 V, and the sign of a 1e-14 V drain-source voltage in the operating
    # point then picks the orientation of every switch, whose gate capacitances are unequal at
    # zero bias in this kit. A 1 pA nudge into MID sets the orientation, and both are averaged.
    nudges = "\n".join(f"inudge_{name} 0 {name}.mid dc 0" for name in INSTANCES)
    steps = []
    for code in range(-FULL_SCALE, FULL_SCALE + 1):
        for name, level in gate_levels(code, vdd).items():
            steps.append(f"alter v{name} dc={level}")
        for direction, current in (("up", NUDGE), ("down", -NUDGE)):
            steps.extend(f"alter inudge_{name} dc={current:g}" for name in INSTANCES)
            steps.append(f"ac lin 1 {F_LO:g} {F_LO:g}")
            steps.append(f"let {vector_name(code, direction)} = i(vifp) - i(vifn)")
            steps.append(f"print {vector_name(code, direction)}")
    body = BENCH.format(gates=gates, nudges=nudges, steps="\n".join(steps))
    return "* fatmixer trim bank\n" + header + "\n" + netlist + "\n" + body


def read_injections(text):
    """Differential injected current at every signed code, the mean of both nudges."""
    found = {}
    pattern = re.compile(r"inj_([mp])(\d+)_(up|down) = (\S+?),(\S+)")
    for line in text.splitlines():
        match = pattern.fullmatch(line.strip())
        if match:
            code = int(match.group(2)) * (-1 if match.group(1) == "m" else 1)
            try:
                value = complex(float(match.group(4)), float(match.group(5)))
            except ValueError:
                value = complex("nan")
            if not cmath.isfinite(value):
                raise BankError(f"garbled injection at code {code}: {line.strip()}")
            found[code, match.group(3)] = value
    codes = range(-FULL_SCALE, FULL_SCALE + 1)
    missing = [code for code in codes if (code, "up") not in found or (code, "down") not in found]
    if missing:
        raise BankError(f"no injection at codes {missing}")
    return {code: (found[code, "up"] + found[code, "down"]) / 2 for code in codes}


# figures

def side(injections, sign):
    """Injections at magnitudes 0..15 of one sign."""
    return [injections[sign * magnitude] for magnitude in range(FULL_SCALE + 1)]


def steps_in_lsb(values):
    """Each step projected on the bank's own full-scale axis, in units of (I15 - I0)/15."""
    if len(values) != FULL_SCALE + 1:
        raise ValueError(f"need {FULL_SCALE + 1} values, got {len(values)}")
    lsb = (values[-1] - values[0]) / FULL_SCALE
    if lsb == 0 or not cmath.isfinite(lsb):
        raise ValueError("full scale is zero or not finite")
    return [((upper - lower) / lsb).real for lower, upper in zip(values, values[1:])]


def rms(values):
    if not values:
        raise ValueError("rms of nothing")
    return math.sqrt(sum(value * value for value in values) / len(values))


def step_errors(banks):
    """Rms step error in LSB at each transition, over every bank (one sign of one draw)."""
    errors = [[step - 1.0 for step in steps_in_lsb(bank)] for bank in banks]
    if not errors:
        raise ValueError("no banks")
    return [rms([bank[transition] for bank in errors]) for transition in range(FULL_SCALE)]


def worst(values):
    """Index and value of the largest entry."""
    if not values:
        raise ValueError("no values")
    index = max(range(len(values)), key=lambda position: values[position])
    return index, values[index]


def monotonic(injections):
    """Whether every step of both signs moves forward along its own axis."""
    return all(step > 0 for sign in (1, -1) for step in steps_in_lsb(side(injections, sign)))


def offset_in_lsb(injections):
    """Code-zero differential injection over the mean LSB of the two signs."""
    lsb = sum(abs(injections[sign * FULL_SCALE] - injections[0]) for sign in (1, -1)) / (2 * FULL_SCALE)
    if lsb == 0:
        raise ValueError("full scale is zero")
    return abs(injections[0]) / lsb


def full_scale(injections):
    return sum(abs(injections[sign * FULL_SCALE] - injections[0]) for sign in (1, -1)) / 2


def relative_phase(injections, code):
    """Phase of the injection at code, from code zero, against that at full scale of the same sign, in degrees."""
    sign = 1 if code > 0 else -1
    return math.degrees(cmath.phase((injections[code] - injections[0])
                                    / (injections[sign * FULL_SCALE] - injections[0])))


def phase_spread(injections):
    """Largest phase from full scale over magnitudes 1..15 of both signs, and the range, in degrees."""
    phases = [relative_phase(injections, sign * magnitude)
              for sign in (1, -1) for magnitude in range(1, FULL_SCALE + 1)]
    return max(abs(phase) for phase in phases), max(phases) - min(phases)


def lag(injections):
    """Lag of the positive full-scale injection behind the LO, in degrees."""
    return -math.degrees(cmath.phase(injections[FULL_SCALE] - injections[0]))


# runs

def simulate(folder, name, header, netlist, vdd):
    deck = folder / f"{name}.sp"
    deck.write_text(bench_deck(header, netlist, vdd))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BankError(f"{name}: ngspice exited with {done.returncode}")
    if COMPATIBILITY not in log:
        raise BankError(f"{name}: the kit's compatibility mode is not in the log")
    return read_injections(done.stdout)


def run_worker(folder, header, netlist, vdd, seeds):
    folder.mkdir(parents=True, exist_ok=True)
    return {seed: simulate(folder, f"draw_{seed:03d}", sample_header(header, seed), netlist, vdd)
            for seed in seeds}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    draws = int(os.environ.get("BANK_DRAWS", "200"))
    if draws < 1:
        raise ValueError("BANK_DRAWS must be at least 1")

    (folder / "worker_0").mkdir(parents=True, exist_ok=True)
    nominal = simulate(folder / "worker_0", "nominal", header, netlist, vdd)
    seeds = list(range(1, draws + 1))
    with ThreadPoolExecutor(WORKERS) as pool:
        parts = pool.map(lambda worker: run_worker(folder / f"worker_{worker}", header, netlist, vdd,
                                                   seeds[worker::WORKERS]), range(WORKERS))
        results = {}
        for part in parts:
            results.update(part)

    print(f"{'code':>5} {'|I| (A)':>11} {'step (lsb)':>11} {'phase (deg)':>12}")
    nominal_steps = steps_in_lsb(side(nominal, 1))
    for magnitude in range(1, FULL_SCALE + 1):
        print(f"{magnitude:5d} {abs(nominal[magnitude] - nominal[0]):11.4e} "
              f"{nominal_steps[magnitude - 1]:11.4f} {relative_phase(nominal, magnitude):12.3f}")

    banks = [side(result, sign) for result in results.values() for sign in (1, -1)]
    errors = step_errors(banks)
    transition, worst_error = worst(errors)
    print(f"step_error_worst_lsb = {worst_error:.4f}")
    print(f"step_error_worst_to_code = {transition + 1}")
    for lower, error in enumerate(errors):
        print(f"step_error_{lower}_{lower + 1}_lsb = {error:.4f}")
    print(f"monotonic_draws = {sum(monotonic(result) for result in results.values())}")
    print(f"draws = {len(results)}")
    print(f"offset_lsb = {rms([offset_in_lsb(result) for result in results.values()]):.4f}")
    print(f"full_scale_a = {full_scale(nominal):.5e}")
    print(f"full_scale_ratio = {full_scale(nominal) / FIRST_CUT_FULL_SCALE:.4f}")
    for code in PHASE_CODES:
        print(f"phase_{code}_deg = {relative_phase(nominal, code):.3f}")
    largest, span = phase_spread(nominal)
    print(f"phase_largest_deg = {largest:.3f}")
    print(f"phase_range_deg = {span:.3f}")
    print(f"lag_15_deg = {lag(nominal):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BankError, ValueError, KeyError, OSError) as error:
        print(f"bank: {error}", file=sys.stderr)
        sys.exit(1)
