#!/usr/bin/env python3
"""Sensitivity of the zero-code LO residue to each mismatch source, mismatch-free, at 1.8 V and 27 C."""

import cmath
import collections
import functools
import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fatmixer import feedthrough, trim
from fatmixer.spice import SpiceError

WORKERS = 2
AXIS_CODE = trim.FULL_SCALE

# the kit's matching constants, one for each mismatch source
VTH = "sw_mm_vth0_sky130_fd_pr__nfet_01v8"
VTH_LVT = "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"
MIM = "sw_mm_cmim"
POLY = "sw_mm_sky130_fd_pr__res_generic_po"
HIGH_PO = "sw_mm_sky130_fd_pr__res_high_po"
# the kit applies this one to the contact heads of res_high_po, despite its name
HIGH_PO_HEAD = "sw_mm_sky130_fd_pr__res_generic_po_head"

Term = collections.namedtuple("Term", "name device constant count")

# one device stands for each group of matched devices, and count is the group's size;
# the four T networks are alike at code zero, so xtc1 stands for all four
TERMS = [
    Term("pair_vth", "xcore.xgm.xm1", VTH, 2),
    Term("quad1_vth", "xcore.xquad.xm1", VTH, 1),
    Term("quad2_vth", "xcore.xquad.xm2", VTH, 1),
    Term("quad3_vth", "xcore.xquad.xm3", VTH, 1),
    Term("quad4_vth", "xcore.xquad.xm4", VTH, 1),
    Term("trim_c1", "xcore.xtc1.xc1", MIM, 4),
    Term("trim_c2", "xcore.xtc1.xc2", MIM, 4),
    Term("trim_r3", "xcore.xtc1.xr3", POLY, 4),
    Term("trim_r2", "xcore.xtc1.xr2", POLY, 4),
    Term("trim_r1", "xcore.xtc1.xr1", POLY, 4),
    Term("trim_r0", "xcore.xtc1.xr0", POLY, 4),
    Term("trim_sw3_vth", "xcore.xtc1.xm3", VTH, 4),
    Term("trim_sw2_vth", "xcore.xtc1.xm2", VTH, 4),
    Term("trim_sw1_vth", "xcore.xtc1.xm1", VTH, 4),
    Term("trim_sw0_vth", "xcore.xtc1.xm0", VTH, 4),
    Term("load_r_body", "xcore.xload.xr1", HIGH_PO, 2),
    Term("load_r_head", "xcore.xload.xr1", HIGH_PO_HEAD, 2),
    Term("load_c", "xcore.xload.xc1", MIM, 2),
    Term("term_r_body", "xcore.xgm.xr3", HIGH_PO, 2),
    Term("term_r_head", "xcore.xgm.xr3", HIGH_PO_HEAD, 2),
    Term("term_fine_r_body", "xcore.xgm.xr5", HIGH_PO, 1),
    Term("term_fine_r_head", "xcore.xgm.xr5", HIGH_PO_HEAD, 1),
    Term("term_c", "xcore.xgm.xc2", MIM, 1),
    Term("rf_c", "xcore.xgm.xc1", MIM, 1),
    Term("gate_bias_r_body", "xcore.xgm.xr1", HIGH_PO, 2),
    Term("gate_bias_r_head", "xcore.xgm.xr1", HIGH_PO_HEAD, 2),
    Term("lo_c", "xcore.xquad.xc1", MIM, 2),
    Term("lo_gate_r", "xcore.xquad.xr3", POLY, 2),
    Term("lo_bias_r_body", "xcore.xquad.xr1", HIGH_PO, 2),
    Term("lo_bias_r_head", "xcore.xquad.xr1", HIGH_PO_HEAD, 2),
    Term("follower_vth", "xbuf.xm1", VTH_LVT, 2),
    Term("sink_vth", "xbuf.xm3", VTH, 2),
]

# the repeats move the RF coupling capacitor by a thousandth of its sigma, which changes nothing
# physically but changes the simulator's path; their spread shows the numerical scatter of one run
DITHERS = [(), (("xcore.xgm.xc1", MIM, 1e-3),), (("xcore.xgm.xc1", MIM, -1e-3),)]
REPEATED = {"pair_vth"}

DRAW = re.compile(r"MC_MM_SWITCH\s*\*\s*AGAUSS\s*\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)", re.I)
CONSTANT = re.compile(r"\bsw_mm_\w+", re.I)
SUFFIX = "_residue"


# axis arithmetic

def along_across(value, axis):
    """Components of value along the axis direction and across it (counter-clockwise positive)."""
    if axis == 0:
        raise ValueError("trim axis is zero")
    turned = value * abs(axis) / axis
    return turned.real, turned.imag


def angle_from_axis(value, axis):
    """Angle of value from the axis line in degrees, folded to -90..90."""
    if value == 0 or axis == 0:
        raise ValueError("angle of a zero phasor")
    offset = math.degrees(cmath.phase(value / axis))
    return (offset + 90.0) % 180.0 - 90.0


def central_difference(plus, minus):
    """Change for one sigma from runs at +1 and -1 sigma."""
    return (plus - minus) / 2


def mean_and_spread(values):
    """Mean of repeated phasors and the largest angle, in degrees, of any of them from the mean."""
    if not values:
        raise ValueError("no values to average")
    mean = sum(values) / len(values)
    if mean == 0:
        raise ValueError("repeated phasors average to zero")
    return mean, max(abs(math.degrees(cmath.phase(value / mean))) for value in values)


def power_sums(terms, axis):
    """Root power sums along and across the axis of (phasor, count) pairs."""
    along = across = 0.0
    for value, count in terms:
        if count < 1:
            raise ValueError(f"device count {count} is not positive")
        component, normal = along_across(value, axis)
        along += count * component ** 2
        across += count * normal ** 2
    return math.sqrt(along), math.sqrt(across)


def principal_axes(terms, axis):
    """Major sigma, minor over major, and the major axis' angle from the trim axis in degrees."""
    xx = yy = xy = 0.0
    for value, count in terms:
        component, normal = along_across(value, axis)
        xx += count * component ** 2
        yy += count * normal ** 2
        xy += count * component * normal
    middle = (xx + yy) / 2
    spread = math.hypot((xx - yy) / 2, xy)
    major = math.sqrt(middle + spread)
    if major == 0:
        raise ValueError("every term is zero")
    minor = math.sqrt(max(middle - spread, 0.0))
    angle = math.degrees(0.5 * math.atan2(2 * xy, xx - yy))
    return major, minor / major, angle


def db(value):
    if not value > 0:
        raise ValueError(f"cannot take dB of {value}")
    return 20.0 * math.log10(value)


# worker output

def phasor_lines(values):
    return [f"phasor {code} {value.real!r} {value.imag!r}" for code, value in values.items()]


def read_phasors(text, codes):
    """Phasors printed by a worker, one for each code asked for."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("phasor "):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"garbled phasor line {line!r}")
        try:
            code = int(fields[1])
            value = complex(float(fields[2]), float(fields[3]))
        except ValueError as error:
            raise ValueError(f"garbled phasor line {line!r}") from error
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ValueError(f"phasor at code {code} is not finite")
        values[code] = value
    missing = [code for code in codes if code not in values]
    if missing:
        raise ValueError(f"no phasor for code(s) {missing}")
    return values


# netlist copies

def join_continuations(text):
    """Lines with their continuations joined; as in ngspice, a continuation skips comment and blank lines."""
    lines = []
    last = None
    for line in text.splitlines():
        stripped = line.strip()
        if line.startswith("+") and last is not None:
            lines[last] += " " + line[1:].strip()
            continue
        lines.append(line)
        if stripped and not stripped.startswith("*"):
            last = len(lines) - 1
    return lines


def subckt_spans(lines):
    spans = {}
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            start = index
            name = fields[1].lower()
        elif keyword == ".ends" and start is not None:
            spans[name] = (start, index)
            start = None
    return spans


def fields_of(line):
    return re.sub(r"\s*=\s*", "=", line).split()


def instance_target(line):
    """Subcircuit called by an X line: its last field that is not a parameter."""
    fields = [field for field in fields_of(line) if "=" not in field]
    return fields[-1]


def find_instance(lines, span, name):
    for index in range(span[0] + 1, span[1]):
        fields = lines[index].split()
        if fields and fields[0].lower() == name:
            return index
    cell = lines[span[0]].split()[1]
    raise ValueError(f"instance {name} not found in {cell}; the terms name schematic instances, "
                     "so an extracted cell must be run with --schematic")


def retarget(line, old, new):
    fields = fields_of(line)
    for position in range(len(fields) - 1, -1, -1):
        if "=" not in fields[position]:
            if fields[position].lower() != old.lower():
                raise ValueError(f"cannot retarget {line!r}")
            fields[position] = new
            return " ".join(fields)
    raise ValueError(f"cannot retarget {line!r}")


def uses(lines, name):
    return sum(1 for line in lines
               if line.split() and line.split()[0][0] in "xX" and instance_target(line).lower() == name)


@functools.lru_cache(maxsize=None)
def read_lines(path):
    return pathlib.Path(path).read_text().splitlines()


def kit_subckt(files, name):
    """The lines of a device subcircuit of the kit, from .subckt to .ends."""
    pattern = re.compile(r"^\s*\.subckt\s+" + re.escape(name) + r"\s", re.I)
    for path in files:
        lines = read_lines(str(path))
        for start, line in enumerate(lines):
            if pattern.match(line):
                for end in range(start + 1, len(lines)):
                    if lines[end].strip().lower().startswith(".ends"):
                        return lines[start:end + 1]
                raise ValueError(f"{name} in {path} has no .ends")
    raise ValueError(f"device {name} not found in the kit's model files")


def fixed_draw(device_lines, name, constant, sigmas, suffix):
    """Private copy of a kit device whose draw for constant is fixed at sigmas and every other draw at zero."""
    copy = []
    chosen = 0
    for line in device_lines:
        if not line.lstrip().startswith("*") and DRAW.search(line):
            found = {match.lower() for match in CONSTANT.findall(line)}
            if len(found) != 1 or len(DRAW.findall(line)) != 1:
                raise ValueError(f"cannot tell which draw of {name} this line holds: {line.strip()}")
            if constant.lower() in found:
                line = DRAW.sub(f"({float(sigmas)!r})", line)
                chosen += 1
            else:
                line = DRAW.sub("0", line)
        copy.append(line)
    if chosen != 1:
        raise ValueError(f"{name} has {chosen} draws scaled by {constant}, expected one")
    copy[0] = re.sub(re.escape(name), name + suffix, copy[0], count=1, flags=re.I)
    copy[-1] = f".ends {name}{suffix}"
    return copy


def header_files(header):
    return [line.split(None, 1)[1].strip().strip("'\"") for line in header.splitlines()
            if line.lower().startswith(".include")]


def perturbed_netlist(netlist, top, changes, model_files):
    """Copy of the netlist with each (device, constant, sigmas) of changes moved by its own kit draw.

    A subcircuit on a device's path that is called more than once is cloned, so that only
    the one instance named by the path changes.
    """
    lines = join_continuations(netlist)
    top_lines = join_continuations(top)
    top_spans = subckt_spans(top_lines)
    if len(top_spans) != 1:
        raise ValueError("top cell text must hold exactly one subcircuit")
    top_span = next(iter(top_spans.values()))

    for number, (device, constant, sigmas) in enumerate(changes):
        suffix = f"{SUFFIX}{number}"
        path = device.lower().split(".")

        # first level is an instance of the top cell
        cell = instance_target(top_lines[find_instance(top_lines, top_span, path[0])]).lower()
        if uses(lines + top_lines, cell) != 1:
            raise ValueError(f"{cell} is called more than once, so {path[0]} cannot be changed alone")

        # walk down, cloning shared cells
        for part in path[1:-1]:
            spans = subckt_spans(lines)
            if cell not in spans:
                raise ValueError(f"subcircuit {cell} not in the netlist")
            index = find_instance(lines, spans[cell], part)
            child = instance_target(lines[index]).lower()
            if child not in spans:
                raise ValueError(f"subcircuit {child} not in the netlist")
            if uses(lines + top_lines, child) > 1:
                start, end = spans[child]
                clone = [f".subckt {child}{suffix} " + " ".join(lines[start].split()[2:])]
                clone += lines[start + 1:end] + [f".ends {child}{suffix}"]
                lines[index] = retarget(lines[index], child, child + suffix)
                lines += [""] + clone
                child += suffix
            cell = child

        # the device itself
        spans = subckt_spans(lines)
        index = find_instance(lines, spans[cell], path[-1])
        model = instance_target(lines[index])
        if not model.lower().startswith("sky130_fd_pr__"):
            raise ValueError(f"{device} is not a kit device ({model})")
        lines[index] = retarget(lines[index], model, model + suffix)
        lines += [""] + fixed_draw(kit_subckt(model_files, model), model, constant, sigmas, suffix)
    return "\n".join(lines) + "\n"


# runs

def worker(folder, codes):
    bench = feedthrough.Bench(folder)
    values = {code: bench.measure(trim.to_pins(code), *feedthrough.TRIM_POINT) for code in codes}
    bench.session.close()
    print("\n".join(phasor_lines(values)))


def run(folder, netlist, codes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                       TMPDIR="/tmp")
    command = [sys.executable, str(pathlib.Path(__file__).resolve()), "--worker", str(folder)]
    done = subprocess.run(command + [str(code) for code in codes], env=environment, capture_output=True, text=True)
    (folder / "worker.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{folder.name}: {done.stderr.strip() or 'worker failed'}")
    return read_phasors(done.stdout, codes)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", header, re.M):
        raise ValueError("header is not mismatch-free (no '.param MC_MM_SWITCH=0')")
    top = feedthrough.top_subcircuit()
    model_files = header_files(header)

    # each term is half the difference of a +1 and a -1 sigma run, so that second-order parts cancel
    # and the scatter of the one nominal run does not land on every term alike
    jobs = {}
    for number, dither in enumerate(DITHERS):
        jobs[f"nominal{number or ''}"] = (list(dither), [0, AXIS_CODE])
    for term in TERMS:
        for number, dither in enumerate(DITHERS if term.name in REPEATED else DITHERS[:1]):
            for sign, side in ((1, "plus"), (-1, "minus")):
                jobs[f"{term.name}_{side}{number or ''}"] = ([(term.device, term.constant, sign)] + list(dither), [0])
    copies = {name: perturbed_netlist(netlist, top, changes, model_files) if changes else netlist
              for name, (changes, codes) in jobs.items()}

    with ThreadPoolExecutor(WORKERS) as pool:
        done = pool.map(lambda name: run(folder / name, copies[name], jobs[name][1]), list(jobs))
        results = dict(zip(jobs, done))

    zero = results["nominal"][0]
    axes = [values[AXIS_CODE] - values[0] for name, values in results.items() if name.startswith("nominal")]
    axis, axis_spread = mean_and_spread(axes)
    terms = {}
    spreads = {}
    for term in TERMS:
        repeats = [central_difference(results[name][0], results[name.replace("_plus", "_minus")][0])
                   for name in results if re.fullmatch(term.name + r"_plus\d*", name)]
        value, spreads[term.name] = mean_and_spread(repeats)
        terms[term.name] = (value, term.count)

    print(f"zero_db = {db(abs(zero)):.3f}")
    print(f"zero_deg = {angle_from_axis(zero, axis):.3f}")
    print(f"axis_re = {axis.real:.6e}")
    print(f"axis_im = {axis.imag:.6e}")
    print(f"axis_phase_deg = {math.degrees(cmath.phase(axis)):.3f}")
    print(f"axis_spread_deg = {axis_spread:.3f}")

    # table, then the same as figures
    rows = []
    for name, (value, count) in terms.items():
        rows.append((name, count, db(abs(value)), angle_from_axis(value, axis)) + along_across(value, axis))
    print(f"{'term':<18} {'count':>5} {'dB':>9} {'deg':>8} {'along':>12} {'across':>12}")
    for row in rows:
        print("{:<18} {:5d} {:9.2f} {:8.2f} {:12.4e} {:12.4e}".format(*row))
    for name, count, level, angle, along, across in rows:
        value = terms[name][0]
        print(f"term_{name}_re = {value.real:.6e}")
        print(f"term_{name}_im = {value.imag:.6e}")
        print(f"term_{name}_db = {level:.3f}")
        print(f"term_{name}_deg = {angle:.3f}")
        print(f"term_{name}_along = {along:.6e}")
        print(f"term_{name}_across = {across:.6e}")
        if name in REPEATED:
            print(f"term_{name}_spread_deg = {spreads[name]:.3f}")

    along, across = power_sums(terms.values(), axis)
    major, ratio, angle = principal_axes(terms.values(), axis)
    print(f"sum_along_db = {db(along):.3f}")
    print(f"sum_across_db = {db(across):.3f}")
    print(f"across_ratio = {across / along:.4f}")
    print(f"principal_db = {db(major):.3f}")
    print(f"principal_deg = {angle:.3f}")
    print(f"minor_ratio = {ratio:.4f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--worker"]:
            worker(pathlib.Path(sys.argv[2]), [int(code) for code in sys.argv[3:]])
        else:
            main()
    except (SpiceError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"residue: {error}", file=sys.stderr)
        sys.exit(1)
