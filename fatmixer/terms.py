"""Block runs behind the per-sample feedthrough model, at one corner.

* The draw of each mismatch sample, read at an operating point of its own deck (fatmixer/draw.py).
* The sensitivity of the feedthrough to each device that the trim networks do not hold, from the
  mismatch-free deck with the device's draw moved by plus and minus ten of its sigma, taking the
  odd part, so that the runs' even error and the device's even terms drop out.
* The transfer of a differential LO-frequency current at the IF nodes to the feedthrough, from
  runs with an imposed current, in phase and in quadrature with the LO, because the switching IF
  node is not time-invariant and the transfer need not be one complex number.
* The differential current that the four T networks inject into the IF nodes held at AC ground,
  at every signed code, by AC runs of the extracted core with the sample's own network values.
* The mismatch-free feedthrough at code zero, with a long fit at the reference's tolerances.

Every run is a process of its own (libngspice holds one session a process), in a folder of its own.
"""

import argparse
import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from fatmixer import draw, feedthrough, trim
from fatmixer.spice import Session, SpiceError

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the sensitivity runs: the reference's tolerances with abstol 1e-10, which costs a fifth of the
# reference and leaves a bias of a few 1e-6 that the odd part of a pair of runs takes out
SENSE = dataclasses.replace(feedthrough.REFERENCE, abstol=1e-10)
# the mismatch-free code-zero value: the long fit of 'make converged'
BASE = feedthrough.LONG

# imposed offset of a sensitivity run, in the device's sigma
STEP_SIGMA = 10.0

# the kit's matching constants (models_global.spice of the combined models): one sigma of a
# threshold in V um, and of a resistor's body in um and its head in um^0.5, relative
VTH_SIGMA = {"sky130_fd_pr__nfet_01v8": 3.356e-3, "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3}
HIGH_PO_BODY = 2.06e-2
HIGH_PO_HEAD = 6.3e-2

# the calibration current, peak, into each IF node: it moves the feedthrough by about 1.1e-2 of
# the LO, 44 times the full-scale injection of the T networks (2.5e-4 at 1.8 V and 27 C)
CALIBRATION_CURRENT = 4.5e-4
CALIBRATION_PHASES = (0.0, 90.0)
CALIBRATION_OVER_FULL_SCALE = 40.0

# the quad's gate resistors: one sigma of res_generic_po is 12 % over sqrt(w l), taken on the
# whole resistor, heads included, which overstates it a little
GENERIC_PO = 0.12

# the trim networks' nodes in the extracted core, and their gates
NETWORK_NODE = re.compile(r"^xdut\.(xcore\.(xt[cs][12]_\w+|net_\w+)|g[cs][0-3])$")


class TermError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Term:
    """One device whose draw the model carries by a sensitivity: the device that is moved in the runs,
    the devices whose draws the sensitivity applies to, each with its weight (resistor elements in
    series with it take 1, a resistor in parallel the square of the ratio of the two resistances),
    and the step of the runs."""

    name: str
    moved: str
    applies_to: tuple
    step: float


# listing

@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    width: float
    length: float


LISTED = re.compile(r"^\s*\d+\s*:\s*([mrc]\.xdut\.\S+)\s+(.*)$", re.I)


def listed(listing):
    """Devices of the macro in an expanded listing, with their nodes, model and size where it has them."""
    devices = {}
    for line in listing.splitlines():
        match = LISTED.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        tokens = match.group(2).split()
        count = 4 if name.startswith("m.") else 2
        nodes = tuple(token.lower() for token in tokens[:count])
        model = tokens[count].lower() if name.startswith("m.") and len(tokens) > count else ""
        sizes = dict(re.findall(r"\b([wl])=\s*(\S+)", match.group(2)))
        devices[name] = Device(name, nodes, model.split(":")[-1] if model else "",
                               float(sizes.get("w", "nan")), float(sizes.get("l", "nan")))
    if not devices:
        raise TermError("the listing names no device of the macro")
    return devices


def network_devices(devices):
    """Devices of the four T networks: any of the core that touches a network node or is switched by a bank gate."""
    return sorted(name for name, device in devices.items()
                  if name.split(".", 1)[1].startswith("xdut.xcore.") and any(NETWORK_NODE.match(node) for node in device.nodes))


def _one(found, what):
    if len(found) != 1:
        raise TermError(f"expected one {what} in the listing, found {len(found)}: {sorted(found)[:4]}")
    return found[0]


def _kit_model(name):
    found = re.search(r"\.m(sky130_fd_pr__\w+)$", name)
    return found.group(1) if found else ""


def terms(devices, netlist, values):
    """The terms that the model carries by sensitivities, found by their nets.

    The pair (gates xgm_g1 and xgm_g2), each quad switch (between a pair drain and an IF node),
    each follower (gate on an IF node), each load resistor (between the load's top and an IF node,
    its head and body elements in series) and the pair's second-gate termination (three resistors in
    parallel, carried by the sensitivity to the first, scaled by the square of the ratio of the
    resistances). values are the mismatch-free deck's.
    """
    found = []

    def vth_term(label, name):
        device = devices[name]
        model = _kit_model(name)
        if model not in VTH_SIGMA:
            raise TermError(f"{name} is not a transistor of a known threshold law")
        sigma = VTH_SIGMA[model] / math.sqrt(device.width * device.length)
        found.append(Term(label, name, ((name, 1.0),), STEP_SIGMA * sigma))

    transistors = {name: device for name, device in devices.items() if name.startswith("m.")}
    for side, gate in (("1", "xdut.xcore.xgm_g1"), ("2", "xdut.xcore.xgm_g2")):
        vth_term(f"pair {side}", _one([n for n, d in transistors.items() if d.nodes[1] == gate], f"pair transistor on {gate}"))
    drains = {"xdut.xcore.d1", "xdut.xcore.d2"}
    outputs = {"xdut.ifip", "xdut.ifin"}
    quad = sorted(n for n, d in transistors.items()
                  if {d.nodes[0], d.nodes[2]} & drains and {d.nodes[0], d.nodes[2]} & outputs)
    if len(quad) != 4:
        raise TermError(f"expected four quad switches in the listing, found {len(quad)}")
    for index, name in enumerate(quad, 1):
        vth_term(f"quad {index}", name)
    for side, gate in (("p", "xdut.ifip"), ("n", "xdut.ifin")):
        vth_term(f"follower {side}", _one([n for n, d in transistors.items()
                                           if d.nodes[1] == gate and n.startswith("m.xdut.xbuf.")],
                                          f"follower on {gate}"))

    # resistors: the elements of one kit resistor share the instance path before their last part
    def elements(instance):
        return sorted(name for name in devices if name.startswith("r.") and name.rsplit(".", 1)[0] == instance)

    for side, node in (("p", "xdut.ifip"), ("n", "xdut.ifin")):
        instance = _load_instance(netlist, node)
        parts = elements(instance)
        body = _one([n for n in parts if n.endswith(".rbody")], f"body of {instance}")
        found.append(Term(f"load {side}", body, tuple((part, 1.0) for part in parts),
                          _resistor_step(netlist, instance, values)))
    termination = _termination_instances(netlist)
    moved = termination[0]
    resistance = {instance: sum(values[part] for part in elements(instance)) for instance in termination}
    weighted = tuple((part, (resistance[moved] / resistance[instance]) ** 2)
                     for instance in termination for part in elements(instance))
    body = _one([n for n in elements(moved) if n.endswith(".rbody")], f"body of {moved}")
    found.append(Term("termination", body, weighted, _resistor_step(netlist, moved, values)))
    return found


GATE_RESISTOR = re.compile(r"^(X\S+)\s+(xquad_c[pn])\s+(xquad_g[pn])\s+sky130_fd_pr__res_generic_po\s+w=(\S+)\s+l=(\S+)", re.I | re.M)


def gate_resistors(netlist, values):
    """The two quad gate resistors (coupling node to gate), as (label, device, step in ohm)."""
    found = []
    for match in GATE_RESISTOR.finditer(netlist):
        device = f"r.xdut.xcore.{match.group(1).lower()}.rsky130_fd_pr__res_generic_po"
        if device not in values:
            raise TermError(f"gate resistor {device} is not in the draw")
        sigma = GENERIC_PO / math.sqrt(float(match.group(4)) * float(match.group(5)))
        found.append((f"gate {match.group(3)[-1].lower()}", device, STEP_SIGMA * sigma * values[device]))
    if sorted(label for label, _, _ in found) != ["gate n", "gate p"]:
        raise TermError(f"expected the two quad gate resistors in the netlist, found {len(found)}")
    return sorted(found)


def _netlist_resistors(netlist):
    """Kit resistors of the extracted core: instance, nodes, model and length."""
    found = {}
    for line in netlist.splitlines():
        match = re.match(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_high_po_(\d+)p(\d+))\s+l=(\S+)", line, re.I)
        if match:
            width = float(f"{match.group(6)}.{match.group(7)}")
            found[match.group(1).lower()] = ((match.group(2).lower(), match.group(3).lower()),
                                             width, float(match.group(8)))
    return found


def _load_instance(netlist, node):
    pin = node.split(".")[-1]
    found = [name for name, (nodes, _, _) in _netlist_resistors(netlist).items()
             if pin in nodes and "xload_top" in nodes]
    return f"r.xdut.xcore.{_one(found, f'load resistor on {pin} in the netlist')}.x0"


def _termination_instances(netlist):
    found = sorted(name for name, (nodes, _, _) in _netlist_resistors(netlist).items() if "xgm_term" in nodes)
    if len(found) != 3:
        raise TermError(f"expected three termination resistors on xgm_term in the netlist, found {len(found)}")
    return [f"r.xdut.xcore.{name}.x0" for name in found]


def _resistor_step(netlist, instance, values):
    """Ten sigma of a high-resistance poly resistor's body, in ohms, moved on its body element."""
    short = instance.split(".")[3]
    width, length = _netlist_resistors(netlist)[short][1:]
    if instance + ".rbody" not in values:
        raise TermError(f"{instance} has no body element in the listing")
    return STEP_SIGMA * HIGH_PO_BODY / math.sqrt(width * length) * values[instance + ".rbody"]


# the T networks' injection, by AC runs of the extracted core

FULL_SCALE = trim.FULL_SCALE
NUDGE = 1e-12
MIDS = ("xtc1_mid", "xtc2_mid", "xts1_mid", "xts2_mid")

INJECTION_BENCH = """
* the core alone, its IF nodes held at DC and at AC ground, the LO pins driven by 1 V differential
vdd vdd 0 {vdd}
vlop lop 0 dc 0 ac 0.5
vlon lon 0 dc 0 ac 0.5 180
vifp ifip 0 dc {if_level}
vifn ifin 0 dc {if_level}
vrf vrf 0 0.6
vbt vbt 0 0.6
vlo vlo 0 0.45
vpd pd 0 0
rrf rf 0 50
{gates}
{nudges}
xcore rf lop lon vrf vbt vlo pd ifip ifin gc3 gc2 gc1 gc0 gs3 gs2 gs1 gs0 vdd 0 fm_core

.control
set num_threads=1
option temp={temp}
{steps}
.endc
.end
"""

MACRO_BENCH = """
* the whole macro, its IF nodes held at DC and at AC ground, the LO pins driven by 1 V differential;
* the trim code goes in at the pins, so that the decoder drives the bank gates as in a transient
xdut rf lop lon ibias pd trim4 trim3 trim2 trim1 trim0 ifp ifn vdd 0 fatmixer
vdd vdd 0 {vdd}
ibias vdd ibias 20u
vpd pd 0 0
{pins}
rrf rf 0 50
vlop lop 0 dc 0 ac 0.5
vlon lon 0 dc 0 ac 0.5 180
vifp xdut.ifip 0 dc {if_level}
vifn xdut.ifin 0 dc {if_level}
cifp ifp 0 1p
rifp ifp 0 10k
cifn ifn 0 1p
rifn ifn 0 10k
{nudges}

.control
set num_threads=1
option temp={temp}
{steps}
.endc
.end
"""

# the IF nodes' level at the trim point; the networks' injection does not depend on it, because
# their capacitors hold it off the strings
IF_LEVEL = 1.2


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


def injection_deck(header, netlist_text, alters, point=feedthrough.TRIM_POINT):
    """AC runs of the extracted core at every signed code, with the network devices altered to a draw.

    Every switch of a string sits at 0 V, where the sign of a femtovolt in the operating point picks
    which terminal the kit takes as the source, and the two gate capacitances differ; a 1 pA nudge
    into each MID sets it, and both signs are averaged, as in the bank testbench.
    """
    vdd, temp = point
    gates = "\n".join(f"v{name} {name} 0 {level}" for name, level in gate_levels(0, vdd).items())
    nudges = "\n".join(f"inudge_{mid} 0 xcore.{mid} dc 0" for mid in MIDS)
    steps = list(alters)
    for code in range(-FULL_SCALE, FULL_SCALE + 1):
        steps += [f"alter v{name} dc={level}" for name, level in gate_levels(code, vdd).items()]
        for direction, current in (("up", NUDGE), ("down", -NUDGE)):
            steps += [f"alter inudge_{mid} dc={current:g}" for mid in MIDS]
            steps.append(f"ac lin 1 {feedthrough.F_LO:g} {feedthrough.F_LO:g}")
            label = f"inj_{'m' if code < 0 else 'p'}{abs(code)}_{direction}"
            steps.append(f"let {label} = (i(vifp) - i(vifn)) / 2")
            steps.append(f"print {label}")
            steps.append("destroy all")
    body = INJECTION_BENCH.format(vdd=vdd, temp=temp, if_level=IF_LEVEL, gates=gates, nudges=nudges,
                                  steps="\n".join(steps))
    return "* fatmixer trim networks' injection\n" + header + "\n" + netlist_text + "\n" + body


def pin_levels(code, vdd):
    """TRIM4..TRIM0 pin voltages of a signed code."""
    pins = trim.to_pins(code)
    return {f"trim{bit}": vdd if pins >> bit & 1 else 0.0 for bit in range(5)}


def macro_injection_deck(header, netlist_text, alters, point=feedthrough.TRIM_POINT):
    """AC runs of the whole macro at every signed code, the code set at the pins, with the network devices
    altered to a draw; the nudges as in injection_deck."""
    vdd, temp = point
    pins = "\n".join(f"v{name} {name} 0 {level}" for name, level in pin_levels(0, vdd).items())
    nudges = "\n".join(f"inudge_{mid} 0 xdut.xcore.{mid} dc 0" for mid in MIDS)
    steps = list(alters)
    for code in range(-FULL_SCALE, FULL_SCALE + 1):
        steps += [f"alter v{name} dc={level}" for name, level in pin_levels(code, vdd).items()]
        for direction, current in (("up", NUDGE), ("down", -NUDGE)):
            steps += [f"alter inudge_{mid} dc={current:g}" for mid in MIDS]
            steps.append(f"ac lin 1 {feedthrough.F_LO:g} {feedthrough.F_LO:g}")
            label = f"inj_{'m' if code < 0 else 'p'}{abs(code)}_{direction}"
            steps.append(f"let {label} = (i(vifp) - i(vifn)) / 2")
            steps.append(f"print {label}")
            steps.append("destroy all")
    body = MACRO_BENCH.format(vdd=vdd, temp=temp, if_level=IF_LEVEL, pins=pins, nudges=nudges, steps="\n".join(steps))
    return ("* fatmixer trim networks' injection through the macro\n" + header + "\n" + netlist_text + "\n"
            + feedthrough.top_subcircuit() + "\n" + body)


INJECTION = re.compile(r"^inj_([mp])(\d+)_(up|down) = (\S+?),(\S+)$")


def read_injections(text):
    """Differential injected current at every signed code, A per V of LO, the mean of both nudges."""
    found = {}
    for line in text.splitlines():
        match = INJECTION.fullmatch(line.strip())
        if not match:
            continue
        code = int(match.group(2)) * (-1 if match.group(1) == "m" else 1)
        try:
            value = complex(float(match.group(4)), float(match.group(5)))
        except ValueError:
            raise TermError(f"garbled injection at code {code}: {line.strip()}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise TermError(f"injection at code {code} is not finite: {line.strip()}")
        found[code, match.group(3)] = value
    codes = range(-FULL_SCALE, FULL_SCALE + 1)
    missing = [code for code in codes if (code, "up") not in found or (code, "down") not in found]
    if missing:
        raise TermError(f"no injection at codes {missing[:6]}")
    return {code: (found[code, "up"] + found[code, "down"]) / 2 for code in codes}


def network_alters(sample, nominal, names, macro=True):
    """alter lines that carry a sample's draw of the network devices into the macro's (or the core-alone) deck."""
    changed = draw.differences({name: sample[name] for name in names}, {name: nominal[name] for name in names})
    return [draw.alter_command(name if macro else draw.renamed(name, "xdut.xcore.", "xcore."), value)
            for name, (_, value) in sorted(changed.items())]


def run_injection(folder, header, netlist, alters, macro=True):
    """Injection at every signed code from a plain ngspice run of the macro's (or the core-alone) deck."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "injection.sp"
    text = pathlib.Path(netlist).read_text()
    deck.write_text(macro_injection_deck(header, text, alters) if macro else injection_deck(header, text, alters))
    control = folder / "run.sp"
    # the kit's compatibility lines go first, as in a session
    from fatmixer.spice import start_lines
    control.write_text("* injection\n.control\n" + "\n".join(start_lines()) + f"\nsource {deck}\n.endc\n")
    done = subprocess.run(["ngspice", "-b", str(control)], capture_output=True, text=True, cwd=folder)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TermError(f"{folder.name}: ngspice exited with {done.returncode}")
    if "Compatibility modes selected: hs a" not in done.stdout + done.stderr:
        raise TermError(f"{folder.name}: the deck was not read in the kit's compatibility mode (hs a)")
    return read_injections(done.stdout)


# the calibration of the injection's transfer

def calibration_lines(amplitude, phase_deg):
    """A differential LO-frequency current into the IF nodes, +i into IFIP and -i into IFIN."""
    wave = f"sin(0 {amplitude:g} {feedthrough.F_LO:g} 0 0 {phase_deg:g})"
    return [f"iinjp 0 xdut.ifip {wave}", f"iinjn xdut.ifin 0 {wave}"]


def current_phasor(amplitude, phase_deg):
    """Phasor, referred to t = 0 as the phasor fit's, of amplitude sin(w t + phase)."""
    return amplitude * complex(math.cos(math.radians(phase_deg - 90.0)), math.sin(math.radians(phase_deg - 90.0)))


def transfer(runs):
    """The injection's transfer as two phasors (along, across): a current D, per volt of LO, adds
    along * Re(D) + across * Im(D) to the feedthrough.

    runs holds, for each of two phases, (current phasor per LO phasor, odd part of the feedthrough).
    """
    if len(runs) != 2:
        raise TermError("the transfer needs runs at two phases")
    (u1, f1), (u2, f2) = runs
    det = u1.real * u2.imag - u1.imag * u2.real
    if abs(det) < 1e-3 * abs(u1) * abs(u2):
        raise TermError("the two calibration currents are not apart in phase")
    along = (f1 * u2.imag - f2 * u1.imag) / det
    across = (u1.real * f2 - u2.real * f1) / det
    return along, across


# one run in a process of its own

def run_job(spec):
    """One feedthrough run: {settings, code, vdd, temp, alters, extra}. Returns value, LO phasor and CPU s."""
    settings = feedthrough.Settings(**spec["settings"])
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = feedthrough.Bench(folder, settings, spec.get("extra", ()))
    value = bench.measure(trim.to_pins(spec["code"]), spec["vdd"], spec["temp"], settings, spec.get("alters", ()))
    bench.session.close()
    return value, bench.lo, bench.cpu


def read_draw(folder, alters=()):
    """Listing and draw of the isolation deck of $SIGNOFF_HEADER at its operating point, in this process's session,
    after any alter lines."""
    deck = feedthrough.write_deck(folder)
    session = Session(folder / "ngspice.log")
    session.source(deck)
    for line in alters:
        session.command(line)
    session.command("op")
    before = len(session.output)
    session.command("listing e")
    listing = "\n".join(line.split(" ", 1)[1] if line.startswith("stdout ") else line
                        for line in session.output[before:])
    devices = listed(listing)
    names = sorted(devices)
    before = len(session.output)
    for command in draw.print_commands(names):
        session.command(command)
    printed = "\n".join(line.split(" ", 1)[1] if line.startswith("stdout ") else line
                        for line in session.output[before:])
    session.close()
    return listing, draw.read_values(printed, names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fatmixer.terms")
    parser.add_argument("job")
    arguments = parser.parse_args(argv)
    spec = json.loads(pathlib.Path(arguments.job).read_text())
    try:
        if spec["kind"] == "run":
            value, lo, cpu = run_job(spec)
            print(f"phasor {value.real:.9e} {value.imag:.9e} {lo.real:.9e} {lo.imag:.9e} {cpu:.1f}")
        elif spec["kind"] == "draw":
            folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
            listing, values = read_draw(folder, spec.get("alters", ()))
            (folder / "listing.txt").write_text(listing)
            (folder / "draw.json").write_text(json.dumps(values))
            print(f"devices {len(values)}")
        else:
            raise ValueError(f"unknown job kind {spec['kind']!r}")
    except (SpiceError, ValueError, KeyError, OSError, draw.DrawError, TermError) as error:
        print(f"terms: {error}", file=sys.stderr)
        return 1
    return 0


# running jobs

def settings_dict(settings):
    return dataclasses.asdict(settings)


PHASOR_LINE = re.compile(r"^phasor (\S+) (\S+) (\S+) (\S+) (\S+)$", re.M)


def submit(folder, header, netlist, spec):
    """Run one job in a process of its own, in its own folder; returns its printed text."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "job.json").write_text(json.dumps(spec))
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "fatmixer.terms", str(folder / "job.json")], env=environment,
                          capture_output=True, text=True, cwd=folder)
    (folder / "job.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TermError(f"{folder.name}: {done.stderr.strip() or 'failed with no message'}")
    return done.stdout


def run_phasor(folder, header, netlist, settings, code, point, alters=(), extra=()):
    spec = {"kind": "run", "settings": settings_dict(settings), "code": code, "vdd": point[0], "temp": point[1],
            "alters": list(alters), "extra": list(extra)}
    text = submit(folder, header, netlist, spec)
    match = PHASOR_LINE.search(text)
    if not match:
        raise TermError(f"{folder.name}: no phasor line in the run's output")
    numbers = [float(item) for item in match.groups()]
    return complex(numbers[0], numbers[1]), complex(numbers[2], numbers[3]), numbers[4]


def run_draw(folder, header, netlist, alters=()):
    """The listing and the draw of the isolation deck with this header, after any alter lines."""
    submit(folder, header, netlist, {"kind": "draw", "alters": list(alters)})
    values = json.loads((folder / "draw.json").read_text())
    return (folder / "listing.txt").read_text(), values


# the block runs and the model's terms

@dataclasses.dataclass
class Blocks:
    """The model's terms at the corner, and each sample's draw and injection."""

    terms: object
    deltas: dict
    injections: dict
    lines: list
    cpu: float


def find_terms(listing, netlist_text, nominal):
    """The sensitivity terms, the quad gate resistors and the T networks' devices of the mismatch-free deck."""
    devices = listed(listing)
    return terms(devices, netlist_text, nominal), gate_resistors(netlist_text, nominal), network_devices(devices)


def _odd(plus, minus, step):
    return (plus - minus) / (2 * step)


def measure(folder, header, netlist, seeds, workers):
    """Every block run of the per-sample model at the trim point, in a pool of workers.

    The draws are read first, because the terms are found and sized from the mismatch-free one.
    """
    from fatmixer import model

    netlist = pathlib.Path(netlist)
    netlist_text = netlist.read_text()
    point = feedthrough.TRIM_POINT
    lines = []
    cpu = []
    with ThreadPoolExecutor(workers) as pool:
        jobs = {seed: pool.submit(run_draw, folder / f"draw_{seed:06d}" if seed else folder / "draw_nominal",
                                  feedthrough.sample_header(header, seed) if seed else header, netlist)
                for seed in [0, *seeds]}
        draws = {seed: job.result() for seed, job in jobs.items()}
    listing, nominal = draws[0]
    found, gates, network = find_terms(listing, netlist_text, nominal)
    pair = (found[0].moved, found[1].moved)
    pair_step = found[0].step

    def phasor(label, settings, alters=(), extra=()):
        value, lo, seconds = run_phasor(folder / label, header, netlist, settings, 0, point, alters, extra)
        cpu.append(seconds)
        return value, lo

    def moved(device, amount):
        return draw.alter_command(device, nominal[device] + amount)

    with ThreadPoolExecutor(workers) as pool:
        base = pool.submit(phasor, "base", BASE)
        calibration = {(phase, sign): pool.submit(phasor, f"calibration_{phase:g}_{'p' if sign > 0 else 'm'}", SENSE,
                                                  extra=calibration_lines(sign * CALIBRATION_CURRENT, phase))
                       for phase in CALIBRATION_PHASES for sign in (1, -1)}
        gate_runs = {(label, p, k): pool.submit(
            phasor, f"gate_{label[-1]}_{'p' if p > 0 else 'm'}{'p' if k > 0 else 'm'}", SENSE,
            [moved(pair[0], p * pair_step), moved(pair[1], -p * pair_step), moved(device, k * step)])
            for label, device, step in gates for p in (1, -1) for k in (1, -1)}
        sensitivity = {(term.name, sign): pool.submit(
            phasor, f"sense_{term.name.replace(' ', '_')}_{'p' if sign > 0 else 'm'}", SENSE,
            [moved(term.moved, sign * term.step)]) for term in found for sign in (1, -1)}
        injection = {seed: pool.submit(run_injection, folder / (f"injection_{seed:06d}" if seed else "injection_nominal"),
                                       header, netlist,
                                       network_alters(draws[seed][1], nominal, network) if seed else [])
                     for seed in [0, *seeds]}
        base_value = base.result()[0]
        runs = []
        for phase in CALIBRATION_PHASES:
            (plus, lo_plus), (minus, lo_minus) = (calibration[phase, sign].result() for sign in (1, -1))
            current = current_phasor(CALIBRATION_CURRENT, phase) / ((lo_plus + lo_minus) / 2)
            runs.append((current, (plus - minus) / 2))
            lines.append(f"calibration at {phase:g} deg: current {abs(current):.4e} A per V of LO at "
                         f"{math.degrees(math.atan2(current.imag, current.real)):.1f} deg, odd part {abs((plus - minus) / 2):.4e}")
        along, across = transfer(runs)
        sensitivities = {}
        for term in found:
            plus, minus = (sensitivity[term.name, sign].result()[0] for sign in (1, -1))
            sensitivities[term.name] = (_odd(plus, minus, term.step), term.applies_to)
            lines.append(f"term {term.name}: {abs(plus - minus) / 2:.3e} at {STEP_SIGMA:g} sigma ({term.moved})")
        crossed = {}
        for label, device, step in gates:
            value = {(p, k): gate_runs[label, p, k].result()[0] for p in (1, -1) for k in (1, -1)}
            own = (value[1, 1] + value[-1, 1] - value[1, -1] - value[-1, -1]) / (4 * step)
            with_pair = (value[1, 1] - value[1, -1] - value[-1, 1] + value[-1, -1]) / (4 * step * pair_step)
            crossed[label] = (device, own, with_pair)
            lines.append(f"term {label}: {abs(own * step):.3e} at {STEP_SIGMA:g} sigma, with the pair at "
                         f"{STEP_SIGMA:g} sigma {abs(with_pair * step * pair_step):.3e} ({device})")
        injections = {seed: job.result() for seed, job in injection.items()}
    terms_found = model.SampleTerms(base=base_value, sensitivities=sensitivities, along=along, across=across,
                                    nominal_injection=injections[0][0], crossed=crossed, pair=pair)
    # the calibration must stand far above the injection that it calibrates (the review's F20)
    full_scale = max(abs(model.injection_term(injections[0][code], terms_found)) for code in (FULL_SCALE, -FULL_SCALE))
    ratio = min(abs(odd) for _, odd in runs) / full_scale
    lines.append(f"calibration over full scale: {ratio:.1f} (full scale {full_scale:.4e})")
    if ratio < CALIBRATION_OVER_FULL_SCALE:
        raise TermError(f"the calibration moved the feedthrough by {ratio:.1f} times full scale, "
                        f"less than {CALIBRATION_OVER_FULL_SCALE:g}")
    lines.insert(0, f"base: {base_value.real:.4e} {base_value.imag:+.4e}j")
    lines.append(f"transfer: along {along.real:.4e} {along.imag:+.4e}j, across {across.real:.4e} {across.imag:+.4e}j")
    deltas = {seed: {name: draws[seed][1][name] - nominal[name] for name in nominal} for seed in seeds}
    return Blocks(terms_found, deltas, {seed: injections[seed] for seed in seeds}, lines, sum(cpu))


if __name__ == "__main__":
    sys.exit(main())
