#!/usr/bin/env python3
"""Two-tone IIP3 of the whole circuit, one batch ngspice run a tone level."""

import concurrent.futures
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fatmixer import trim, twotone

F_LO = 2.41e9
F_RF = (2.400e9, 2.390e9)
F_TONE = 10e6
F_FUNDAMENTAL = 20e6
F_IM3 = 30e6
DEFAULT_LEVELS = "-30,-20"
COMPATIBILITY = "Compatibility modes selected: hs a"

# the record starts a little ahead of the window, because its first point falls after the start
MARGIN = 1e-9


@dataclasses.dataclass(frozen=True)
class Settings:
    reltol: float
    vntol: float
    abstol: float
    chgtol: float
    step: float
    stop: float
    window: float

    def option_line(self):
        return (f".options method=gear reltol={self.reltol:g} vntol={self.vntol:g} abstol={self.abstol:g} "
                f"chgtol={self.chgtol:g}")


# chgtol 1e-18 is what keeps the 30 MHz bin clean. With the default chgtol the step error at the LO
# edges, which turns with the RF-to-LO phase, puts lines on every harmonic of the 10 MHz beat, and at
# reltol 1e-4 they read -68 dBV at 30 MHz, 14 dB above the product at -30 dBm. The reference's tighter
# reltol and vntol cost three to four times the CPU time and move the product by 0.2 dB at tt and ss.
SETTINGS = {
    "testbench": Settings(reltol=1e-5, vntol=1e-8, abstol=1e-12, chgtol=1e-18, step=4e-12, stop=150e-9, window=100e-9),
    "reference": Settings(reltol=1e-6, vntol=1e-9, abstol=1e-12, chgtol=1e-18, step=4e-12, stop=150e-9, window=100e-9),
    "loose": Settings(reltol=1e-4, vntol=1e-6, abstol=1e-12, chgtol=1e-14, step=4e-12, stop=150e-9, window=100e-9),
}

BENCH = """
xdut rf lop lon ibias pd trim4 trim3 trim2 trim1 trim0 ifp ifn vdd 0 fatmixer

vdd vdd 0 {{vdd}}
ibias vdd ibias 20u

* code 0 on the logic pins from 1 kohm drivers
vpd pds 0 0
rpd pds pd 1k
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* two tones in series in one 50 ohm source, lo at 0 dBm from 100 ohm differential
vrf1 rfa 0 sin(0 {amplitude:.6e} {f1:.6e})
vrf2 rfs rfa sin(0 {amplitude:.6e} {f2:.6e})
rrf rfs rf 50
vlop lops 0 sin(0 0.4472 {lo:.6e})
vlon lons 0 sin(0 -0.4472 {lo:.6e})
rlop lops lop 50
rlon lons lon 50

cifp ifp 0 1p
rifp ifp 0 10k
cifn ifn 0 1p
rifn ifn 0 10k

.control
set num_threads=1
save v(ifp) v(ifn)
tran {step:.6e} {stop:.6e} {start:.6e} {step:.6e}
let ifd = v(ifp) - v(ifn)
set numdgt=15
wrdata {record} ifd
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def levels_from(text):
    try:
        levels = sorted(float(item) for item in text.split(",") if item.strip())
    except ValueError as error:
        raise BenchError(f"TWOTONE_LEVELS={text!r} is not a comma-separated list of dBm") from error
    if len(levels) < 2 or levels[-1] - levels[0] < 5.0:
        raise BenchError(f"TWOTONE_LEVELS={text!r} needs two levels at least 5 dB apart")
    return levels


def top_subcircuit():
    lines = (ROOT / "circuits" / "fatmixer.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def without_tolerances(header):
    pattern = re.compile(r"\s+(reltol|vntol|abstol|chgtol)=\S+", flags=re.I)
    return "\n".join(pattern.sub("", line) if line.lower().startswith(".option") else line
                     for line in header.splitlines()) + "\n"


def deck_text(header, netlist, level, settings, record):
    bench = BENCH.format(amplitude=twotone.source_amplitude(level), f1=F_RF[0], f2=F_RF[1], lo=F_LO,
                         step=settings.step, stop=settings.stop, start=settings.stop - settings.window - MARGIN,
                         record=record)
    return ("* fatmixer two-tone\n" + without_tolerances(header) + "\n" + netlist + "\n" + top_subcircuit()
            + "\n" + settings.option_line() + "\n" + bench)


def check_log(name, log):
    """A batch run can end with status 0 after its transient stopped, so its log is read as well."""
    if COMPATIBILITY not in log:
        raise BenchError(f"{name}: the kit's compatibility mode is not in the log")
    failed = re.search(r"^.*(error|timestep too small|aborted).*$", log, flags=re.I | re.M)
    if failed:
        raise BenchError(f"{name}: {failed.group(0).strip()}")


def simulate(folder, name, text):
    """Run one deck, and return the CPU time of its ngspice process."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    path = folder / f"{name}.log"
    with open(path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    code = process.returncode = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise BenchError(f"{name}: ngspice exited with {code}")
    check_log(name, path.read_text())
    return usage.ru_utime + usage.ru_stime


def bins(record, window):
    time, columns = trim.read_record(record)
    return {frequency: twotone.bin_phasor(time, columns[0], frequency, window)
            for frequency in (F_TONE, F_FUNDAMENTAL, F_IM3)}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    levels = levels_from(os.environ.get("TWOTONE_LEVELS", DEFAULT_LEVELS))
    name = os.environ.get("TWOTONE_SETTINGS", "testbench")
    if name not in SETTINGS:
        raise BenchError(f"TWOTONE_SETTINGS={name!r} is none of {', '.join(SETTINGS)}")
    settings = SETTINGS[name]

    workers = int(os.environ.get("TWOTONE_WORKERS", "1"))

    # one run a level
    def run(index, level):
        return simulate(folder, f"level_{index}", deck_text(header, netlist, level, settings, f"level_{index}.txt"))

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        cpus = list(pool.map(run, range(1, len(levels) + 1), levels))

    fundamental, product = [], []
    for index, (level, cpu) in enumerate(zip(levels, cpus), 1):
        phasors = bins(folder / f"level_{index}.txt", settings.window)
        fundamental.append(twotone.dbv(phasors[F_FUNDAMENTAL]))
        product.append(twotone.dbv(phasors[F_IM3]))
        print(f"level_{index}_dbm = {level:g}")
        print(f"tone10_{index}_dbv = {twotone.dbv(phasors[F_TONE]):.3f}")
        print(f"fund_{index}_dbv = {fundamental[-1]:.3f}")
        print(f"im3_{index}_dbv = {product[-1]:.3f}")
        print(f"im3_{index}_dbc = {product[-1] - fundamental[-1]:.3f}")
        print(f"iip3_{index}_dbm = {twotone.iip3_dbm(level, fundamental[-1], product[-1]):.3f}")
        print(f"cpu_{index}_s = {cpu:.1f}")

    # slopes over the lowest and the highest level
    fundamental_slope = twotone.slope(levels, fundamental)
    im3_slope = twotone.slope(levels, product)
    print(f"fund_slope = {fundamental_slope:.3f}")
    print(f"im3_slope = {im3_slope:.3f}")
    print(f"iip3_dbm = {twotone.iip3_dbm(levels[0], fundamental[0], product[0]):.3f}")
    print(f"iip3_valid = {int(twotone.valid(im3_slope, fundamental_slope))}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        sys.exit(1)
