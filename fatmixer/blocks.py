"""Block runs of the macro at a corner: the model bench's decks and readers, moved here so that the model and
held testbenches share them without importing each other.
"""

import math
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

from fatmixer import model

F_RF = 2.40e9
F_LO = 2.41e9
F_IF = F_LO - F_RF
LO_PEAK = 0.4472

# quad run: about the pair's output at -30 dBm, a few microamperes of imbalance, whole IF periods
RF_CURRENT = 50e-6
IMBALANCE = 5e-6
QUAD_START = 40e-9
QUAD_STOP = 140e-9

# the feedthrough runs' imbalance, large enough that the circuit's own floor is a few parts in a thousand
FEED_IMBALANCE = 25e-6

BENCH = """
xdut rf lop lon ibias pd trim4 trim3 trim2 trim1 trim0 ifp ifn vdd 0 fatmixer
vdd vdd 0 {vdd}
ibias vdd ibias 20u
rpd pd 0 1k
* the next stage is the bench's, so its resistors are kept out of the noise runs
cifp ifp 0 1p
rifp ifp 0 10k noisy=0
cifn ifn 0 1p
rifn ifn 0 10k noisy=0
"""

PINS_LOW = """
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
"""

PINS_CODE = """
.param code=0
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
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
"""

# quad held switched: the gates at VLO plus and minus the LO's peak at the gates
HELD = """
bgp xdut.xcore.xquad_gp 0 v=v(xdut.vlo)+{held}
bgn xdut.xcore.xquad_gn 0 v=v(xdut.vlo)-{held}
"""

QUIET_LO = """
rlop lop 0 50
rlon lon 0 50
"""

QUIET_RF = """
rrf rf 0 50
"""

BLOCKS = {
    # gate drive of the quad per LO volt, and the IF node and follower at f_LO
    "lo": QUIET_RF + """
vlop lops 0 dc 0 ac 1
vlon lons 0 dc 0 ac 1 180
rlop lops lop 50
rlon lons lon 50
.control
set num_threads=1
ac lin 1 {f_lo} {f_lo}
let gate = (v(xdut.xcore.xquad_gp) - v(xdut.xcore.xquad_gn)) / (v(lops) - v(lons))
let pins = (v(lop) - v(lon)) / (v(lops) - v(lons))
print real(gate) imag(gate) real(pins) imag(pins)
.endc
""",
    # the pair's short-circuit drain current and its noise at f_RF, the quad's source nodes shorted
    # to ground at RF through sense sources; the 1 nF capacitors leave the operating point alone
    "rf": QUIET_LO + """
vrf rfs 0 dc 0 ac 1
rrf rfs rf 50
cs1 xdut.xcore.d1 s1 1n
vs1 s1 0 0
cs2 xdut.xcore.d2 s2 1n
vs2 s2 0 0
hs1 n1 0 vs1 1
hs2 n2 0 vs2 1
.control
set num_threads=1
ac lin 1 {f_rf} {f_rf}
let current = i(vs1) - i(vs2)
let gm = current / v(rf)
let gm_source = current / v(rfs)
let pin = v(rf) / v(rfs)
let gate = (v(xdut.xcore.xgm_g1) - v(xdut.xcore.xgm_g2)) / v(rf)
print real(gm) imag(gm) real(pin) imag(pin) real(gate) imag(gate)
.endc
""",
    # the LO's path to the IF pins at each signed code, and with one more femtofarad from a quad
    # gate to an IF node, without the sample's mismatch
    "feed": QUIET_RF + """
.param cgd=0
cgd xdut.xcore.xquad_gp xdut.ifip {cgd}
vlop lops 0 dc 0 ac 1
vlon lons 0 dc 0 ac 1 180
rlop lops lop 50
rlon lons lon 50
.control
set num_threads=1
foreach pins {pin_codes}
  alterparam code=$pins
  reset
  ac lin 1 {f_lo} {f_lo}
  let path = (v(ifp) - v(ifn)) / (v(lop) - v(lon))
  let path_re = real(path)
  let path_im = imag(path)
  echo feed_path $pins $&path_re $&path_im
  destroy all
end
alterparam code=0
alterparam cgd=1f
reset
ac lin 1 {f_lo} {f_lo}
let path = (v(ifp) - v(ifn)) / (v(lop) - v(lon))
let path_re = real(path)
let path_im = imag(path)
echo feed_gate $&path_re $&path_im
.endc
""",
    # noise of the transconductor and source as it leaves a quad held switched, at f_RF and at f_IF;
    # shorting the quad's source nodes instead would add the switches' own noise
    "noise": HELD + QUIET_LO + """
vrf rfs 0 dc 0 ac 1
rrf rfs rf 50
csp xdut.ifip sp 1n
vsp sp 0 0
csn xdut.ifin sn 1n
vsn sn 0 0
hsp np 0 vsp 1
hsn nn 0 vsn 1
.control
set num_threads=1
ac lin 1 {f_rf} {f_rf}
let held_source = (i(vsp) - i(vsn)) / v(rfs)
print real(held_source) imag(held_source)
destroy all
noise v(np,nn) vrf lin 1 {f_rf} {f_rf}
let rf_current_psd = onoise_spectrum^2
print rf_current_psd
destroy all
noise v(np,nn) vrf lin 1 {f_if} {f_if}
let if_current_psd = onoise_spectrum^2
print if_current_psd
.endc
""",
    # the quad, loads and followers under the LO, fed at the quad's source nodes by a differential
    # current at f_RF and a small imbalance, in place of the pair
    "quad": QUIET_RF + """
i1 0 xdut.xcore.d1 sin({imbalance} {rf_current} {f_rf})
i2 0 xdut.xcore.d2 sin(-{imbalance} -{rf_current} {f_rf})
vlop lops 0 sin(0 {lo_peak} {f_lo})
vlon lons 0 sin(0 -{lo_peak} {f_lo})
rlop lops lop 50
rlon lons lon 50
.options method=gear
.control
set num_threads=1
op
let pair_gm = @m.xdut.xcore.{pair1}.msky130_fd_pr__nfet_01v8[gm]
print pair_gm
save v(ifp) v(ifn) v(lop) v(lon)
tran 4p {quad_stop} {quad_start} 4p
linearize v(ifp) v(ifn) v(lop) v(lon)
let t = time
let vif = v(ifp) - v(ifn)
let vlo = v(lop) - v(lon)
let wif = 2*pi*{f_if}
let wlo = 2*pi*{f_lo}
let if_re = 2*mean(vif*cos(wif*t))
let if_im = -2*mean(vif*sin(wif*t))
let flo_re = 2*mean(vif*cos(wlo*t))
let flo_im = -2*mean(vif*sin(wlo*t))
let lo_re = 2*mean(vlo*cos(wlo*t))
let lo_im = -2*mean(vlo*sin(wlo*t))
print if_re if_im flo_re flo_im lo_re lo_im
.endc
""",
    # steering of a pair imbalance against the quad's differential gate drive
    "steer": QUIET_LO + QUIET_RF + """
vdrive drive 0 0
bgp xdut.xcore.xquad_gp 0 v=v(xdut.vlo)+v(drive)/2
bgn xdut.xcore.xquad_gn 0 v=v(xdut.vlo)-v(drive)/2
id1 0 xdut.xcore.d1 10u
id2 xdut.xcore.d2 0 10u
.control
set num_threads=1
dc vdrive -{drive_span} {drive_span} 0.005
let ifdiff = v(xdut.ifip) - v(xdut.ifin)
set wr_singlescale
set numdgt=12
wrdata {folder}/steer.txt ifdiff
.endc
""",
    # pair current against the differential gate voltage; driving both gates apart keeps the gate
    # bias resistors' currents out of VRF, which the bias stack feeds with 20 uA
    "pair": HELD + QUIET_LO + QUIET_RF + """
vgate gate 0 0
bg1 xdut.xcore.xgm_g1 0 v=v(xdut.vrf)+v(gate)/2
bg2 xdut.xcore.xgm_g2 0 v=v(xdut.vrf)-v(gate)/2
.control
set num_threads=1
save @m.xdut.xcore.{pair1}.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.{pair2}.msky130_fd_pr__nfet_01v8[id]
dc vgate -0.12 0.12 0.002
let pairdiff = @m.xdut.xcore.{pair1}.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.{pair2}.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set numdgt=12
wrdata {folder}/pair.txt pairdiff
.endc
""",
    # the IF pins against a differential current into the IF nodes, quad held switched
    "load": HELD + QUIET_LO + QUIET_RF + """
vcurrent current 0 0
bip 0 xdut.ifip i=v(current)/2
bin xdut.ifin 0 i=v(current)/2
iacp 0 xdut.ifip dc 0 ac 0.5
iacn 0 xdut.ifin dc 0 ac 0.5 180
* a differential ampere into the IF nodes, so node reads the impedance of one IF node
.control
set num_threads=1
ac lin 1 {f_if} {f_if}
let node = v(xdut.ifip) - v(xdut.ifin)
let buffer = (v(ifp) - v(ifn)) / (v(xdut.ifip) - v(xdut.ifin))
print real(node) imag(node) real(buffer) imag(buffer)
ac lin 1 {f_lo} {f_lo}
let node_lo = v(xdut.ifip) - v(xdut.ifin)
let buffer_lo = (v(ifp) - v(ifn)) / (v(xdut.ifip) - v(xdut.ifin))
print real(node_lo) imag(node_lo) real(buffer_lo) imag(buffer_lo)
dc vcurrent -{current_span} {current_span} {current_step}
let outdiff = v(ifp) - v(ifn)
set wr_singlescale
set numdgt=12
wrdata {folder}/load.txt outdiff
.endc
""",
    # noise at the IF pins with the quad's gates held apart by each differential drive in turn
    "switching": QUIET_LO + """
vrf rfs 0 dc 0 ac 1
rrf rfs rf 50
vdrive drive 0 0
bgp xdut.xcore.xquad_gp 0 v=v(xdut.vlo)+v(drive)/2
bgn xdut.xcore.xquad_gn 0 v=v(xdut.vlo)-v(drive)/2
.control
set num_threads=1
foreach drive {drives}
  alter vdrive dc = $drive
  noise v(ifp,ifn) vrf lin 1 {f_if} {f_if}
  let psd = onoise_spectrum^2
  echo drive_noise $drive $&psd
  destroy all
end
.endc
""",
    # the transistors' conversion gain, as in the convert testbench
    "convert": """
vrf rfs 0 sin(0 20m {f_rf})
rrf rfs rf 50
vlop lops 0 sin(0 {lo_peak} {f_lo})
vlon lons 0 sin(0 -{lo_peak} {f_lo})
rlop lops lop 50
rlon lons lon 50
.options method=gear
.control
set num_threads=1
save v(ifp) v(ifn) v(rf)
tran 4p 200n 100n 4p
linearize v(ifp) v(ifn) v(rf)
let t = time
let wif = 2*pi*{f_if}
let wrf = 2*pi*{f_rf}
let vif = v(ifp) - v(ifn)
let aif = 2*mean(vif*cos(wif*t))
let bif = 2*mean(vif*sin(wif*t))
let arf = 2*mean(v(rf)*cos(wrf*t))
let brf = 2*mean(v(rf)*sin(wrf*t))
let cg_transistors_db = 10*log10((aif^2 + bif^2)/(arf^2 + brf^2))
print cg_transistors_db
.endc
""",
}

CURRENT_SPAN = 0.4e-3
CURRENT_STEP = 5e-6
GATE_SPAN = 0.06
LOAD_SPAN = 0.3e-3


class BlockError(RuntimeError):
    pass


def top_subcircuit():
    lines = (ROOT / "circuits" / "fatmixer.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def pair_devices(netlist):
    """Instance names of the two pair transistors of the core, found by their gate nets."""
    names = []
    for gate in ("xgm_g1", "xgm_g2"):
        found = re.findall(rf"^(X\S+)\s+\S+\s+{gate}\s+\S+\s+\S+\s+sky130_fd_pr__nfet_01v8\s", netlist,
                           flags=re.M | re.I)
        if len(found) != 1:
            raise BlockError(f"expected one pair transistor on {gate} in the core's netlist, found {len(found)}")
        names.append(found[0].lower())
    return names


def point_header(header, vdd, temp, mismatch=True):
    """The header at another supply and temperature, and without the sample's mismatch if asked."""
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", header, flags=re.M)
    text, more = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text, flags=re.M)
    if count != 1 or more != 1:
        raise BlockError("the header does not hold exactly one .temp and one vdd parameter")
    if not mismatch:
        text, switches = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", ".param MC_MM_SWITCH=0", text, flags=re.M)
        if switches != 1:
            raise BlockError("the header does not hold the mismatch switch")
    return text


def write_deck(folder, name, header, netlist, values, deck_name=None, pins=PINS_LOW):
    text = BLOCKS[name]
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    deck = folder / f"{deck_name or name}.sp"
    deck.write_text(f"* fatmixer model block {name}\n" + header + "\n" + netlist + "\n" + top_subcircuit() + "\n"
                    + BENCH + pins + text + ".end\n")
    return deck


def parse_printed(text):
    """Every 'name = value' line that ngspice printed, and the echoed records by their keys.

    'drive_noise DRIVE PSD' lines go under drive_noise by drive, 'feed_path PINS RE IM' under
    feed_path by pin code, and 'feed_gate RE IM' under feed_gate.
    """
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("drive_noise", "feed_path", "feed_gate"):
            try:
                numbers = [float(word) for word in words[1:]]
            except ValueError as error:
                raise BlockError(f"unreadable line '{line.strip()}'") from error
            if words[0] == "drive_noise" and len(numbers) == 2:
                values.setdefault("drive_noise", {})[numbers[0]] = numbers[1]
            elif words[0] == "feed_path" and len(numbers) == 3:
                values.setdefault("feed_path", {})[int(numbers[0])] = complex(numbers[1], numbers[2])
            elif words[0] == "feed_gate" and len(numbers) == 2:
                values["feed_gate"] = complex(numbers[0], numbers[1])
            else:
                raise BlockError(f"unreadable line '{line.strip()}'")
            continue
        match = re.match(r"^\s*([A-Za-z_][\w()\[\].@]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run_block(folder, name, header, netlist, values, deck_name=None, pins=PINS_LOW):
    deck = write_deck(folder, name, header, netlist, values, deck_name, pins)
    log = folder / f"{deck.stem}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    said = result.stdout + result.stderr
    if result.returncode != 0:
        raise BlockError(f"block {deck.stem}: ngspice exited with {result.returncode}, see {log}")
    if "Compatibility modes selected: hs a" not in said:
        raise BlockError(f"block {name}: not run in the kit's compatibility mode (hs a), see {log}")
    for line in said.splitlines():
        if re.match(r"^\s*(error|.*simulation interrupted|.*timestep too small)", line, flags=re.I):
            raise BlockError(f"block {name}: {line.strip()}")
    return parse_printed(result.stdout)


def require(values, block, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BlockError(f"block {block}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


def complex_of(values, block, name):
    real, imaginary = require(values, block, f"real({name})", f"imag({name})")
    return complex(real, imaginary)


def read_drive_noise(text_values, drives):
    """The noise of each static drive, from the block's 'drive_noise DRIVE PSD' lines."""
    found = text_values.get("drive_noise", {})
    psd = []
    for drive in drives:
        match = [value for key, value in found.items() if abs(key - drive) < 1e-6]
        if len(match) != 1:
            raise BlockError(f"block switching: no noise at a drive of {drive:.5f} V")
        psd.append(match[0])
    return np.array(psd)


def read_sweep(path, block):
    """Scale and value columns of a wrdata record."""
    if not path.is_file():
        raise BlockError(f"block {block}: no record {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"block {block}: {path.name} is garbled ({error})") from error
    if data.shape[1] < 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BlockError(f"block {block}: {path.name} holds no usable sweep")
    return data[:, 0], data[:, 1]


def figures(folder, header, netlist, temperature):
    values = {"f_rf": F_RF, "f_lo": F_LO, "f_if": F_IF, "lo_peak": LO_PEAK, "folder": str(folder),
              "rf_current": RF_CURRENT, "imbalance": IMBALANCE, "quad_start": QUAD_START, "quad_stop": QUAD_STOP,
              "current_span": CURRENT_SPAN, "current_step": CURRENT_STEP}
    pair1, pair2 = pair_devices(netlist)
    values.update(pair1=pair1, pair2=pair2)
    for record in ("steer.txt", "pair.txt", "load.txt"):
        (folder / record).unlink(missing_ok=True)

    # quad drive
    lo = run_block(folder, "lo", header, netlist, values)
    gate_per_source = complex_of(lo, "lo", "gate")
    held = abs(gate_per_source) * 2 * LO_PEAK / 2
    values["held"] = f"{held:.6f}"
    values["drive_span"] = f"{2.5 * held:.3f}"

    # transconductor
    rf = run_block(folder, "rf", header, netlist, values)
    gm = complex_of(rf, "rf", "gm")
    pin_per_source = complex_of(rf, "rf", "pin")
    gate_per_pin = complex_of(rf, "rf", "gate")

    # commutation, quasi-static for the noise and under the LO for the gain
    run_block(folder, "steer", header, netlist, values)
    drive, if_diff = read_sweep(folder / "steer.txt", "steer")
    unit = float(np.interp(2 * held, drive, if_diff))
    if unit == 0.0:
        raise BlockError("block steer: no steering at the LO's peak")
    quad = run_block(folder, "quad", header, netlist, values)
    if_out = complex(*require(quad, "quad", "if_re", "if_im"))

    # load
    load = run_block(folder, "load", header, netlist, values)
    z_load = complex_of(load, "load", "node")
    a_buf = complex_of(load, "load", "buffer")
    current, out_diff = read_sweep(folder / "load.txt", "load")
    load_first, load_third = model.odd_coefficients(current, out_diff, LOAD_SPAN)
    k_sw = model.switching_from_record(if_out, 2 * RF_CURRENT, z_load, a_buf)
    k_sw_static = model.switching_factor(drive, if_diff / unit, 2 * held)

    # pair nonlinearity
    run_block(folder, "pair", header, netlist, values)
    gate, pair_diff = read_sweep(folder / "pair.txt", "pair")
    gate_first, gate_third = model.odd_coefficients(gate, pair_diff, GATE_SPAN)

    # noise over the lo cycle
    noise = run_block(folder, "noise", header, netlist, values)
    held_source = complex_of(noise, "noise", "held_source")
    rf_current_psd, if_current_psd = require(noise, "noise", "rf_current_psd", "if_current_psd")
    drives = np.unique(np.round(np.concatenate([np.arange(0.0, 0.2, 0.02), np.linspace(0.2, 2 * held + 1e-5, 6)]), 5))
    values["drives"] = " ".join(f"{drive:.5f}" for drive in drives)
    switching = run_block(folder, "switching", header, netlist, values)
    pin_psd = read_drive_noise(switching, drives)
    steering = np.interp(drives, drive, if_diff / unit)
    if_voltage_psd = model.switching_noise(drives, pin_psd, steering, if_current_psd, z_load * a_buf, 2 * held)

    cg = model.conversion_gain(gm, z_load, a_buf, k_sw)
    if_current_per_pin = 2 / math.pi * k_sw * abs(gm)
    iip3 = model.iip3_dbm(gate_first, gate_third, gate_per_pin, load_first, load_third, if_current_per_pin,
                          pin_per_source)
    kelvin = temperature + 273.15
    source_psd = model.thermal_current_psd(model.SOURCE_OHMS, kelvin, held_source)
    conversion = 2 / math.pi * k_sw * abs(z_load) * abs(a_buf)
    nf = model.noise_figure_dsb(rf_current_psd, source_psd, kelvin, if_voltage_psd, conversion)

    return {
        "gm_ms": abs(gm) * 1e3,
        "z_load_ohm": abs(z_load),
        "a_buf": abs(a_buf),
        "k_sw": k_sw,
        "k_sw_static": k_sw_static,
        "lo_gate_peak_v": held,
        "gate_iip3_v": model.intercept_amplitude(gate_first, gate_third) / abs(gate_per_pin),
        "load_iip3_v": model.intercept_amplitude(load_first, load_third) / if_current_per_pin,
        "cg_db": model.db20(cg),
        "iip3_dbm": iip3,
        "nf_dsb_db": nf,
    }, values


def terms_at(folder, header, netlist, vdd, temp, codes):
    """The feedthrough terms at one supply and temperature, from the circuit without mismatch."""
    from fatmixer import trim

    values = {"f_rf": F_RF, "f_lo": F_LO, "f_if": F_IF, "lo_peak": LO_PEAK, "folder": str(folder),
              "rf_current": 0, "imbalance": FEED_IMBALANCE, "quad_start": QUAD_START, "quad_stop": QUAD_STOP}
    pair1, _ = pair_devices(netlist)
    values["pair1"] = pair1
    codes = sorted(set(codes) | {0})
    values["pin_codes"] = " ".join(str(trim.to_pins(code)) for code in codes)
    nominal = point_header(header, vdd, temp, mismatch=False)
    label = f"{vdd:g}_{temp:g}"

    feed = run_block(folder, "feed", nominal, netlist, values, f"feed_{label}", PINS_CODE)
    paths = feed.get("feed_path", {})
    cross_path = {}
    for code in codes:
        if trim.to_pins(code) not in paths:
            raise BlockError(f"block feed_{label}: no path at code {code}")
        cross_path[code] = paths[trim.to_pins(code)]
    if "feed_gate" not in feed:
        raise BlockError(f"block feed_{label}: no gate-drain path")
    gate_drain = (feed["feed_gate"] - cross_path[0]) / 1e-15

    # an injected imbalance of +d into d1 and -d out of d2 is a pair imbalance of -2d
    quad = run_block(folder, "quad", nominal, netlist, values, f"quad_{label}")
    flo = complex(*require(quad, "quad", "flo_re", "flo_im"))
    lo = complex(*require(quad, "quad", "lo_re", "lo_im"))
    pair_gm, = require(quad, "quad", "pair_gm")
    switched = -(flo / lo) / (2 * FEED_IMBALANCE) * pair_gm
    return model.Terms(switched=switched, gate_drain=gate_drain, cross_path=cross_path)
