"""The isolation testbench's deck and runs: one feedthrough run of the whole macro at a code, supply and temperature.

The isolation, trimstats, converged and other testbenches build their decks and runs from here, so
that no testbench imports another. Moved from the isolation testbench unchanged.
"""

import dataclasses
import os
import pathlib
import re
import resource

from fatmixer import trim
from fatmixer.spice import Session

ROOT = pathlib.Path(__file__).resolve().parent.parent

F_LO = 2.41e9
PERIODS = 24
TRIM_POINT = (1.8, 27.0)
EXTREMES = [(1.62, -40.0), (1.62, 85.0), (1.98, -40.0), (1.98, 85.0)]

BENCH = """
.param code=0
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
* gear, because trapezoidal ringing moved this 1e-4 residue by about 1 dB from window to window;
* the tolerances are set by the session after every reset
.options method=gear
.param ground=0

* every source and load is referred to vss, which a run may move away from the simulator's ground
vground vss 0 {ground}

xdut rf lop lon ibias pd trim4 trim3 trim2 trim1 trim0 ifp ifn vdd vss fatmixer

vdd vdd vss {vdd}
ibias vdd ibias 20u

vpd pds vss 0
rpd pds pd 1k
vt4 t4s vss {vdd*b4}
vt3 t3s vss {vdd*b3}
vt2 t2s vss {vdd*b2}
vt1 t1s vss {vdd*b1}
vt0 t0s vss {vdd*b0}
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* rf off, its pin still terminated by the 50 ohm source
rrf rf vss 50
vlop lops vss sin(0 0.4472 2.41g)
vlon lons vss sin(0 -0.4472 2.41g)
rlop lops lop 50
rlon lons lon 50

cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k
.end
"""


@dataclasses.dataclass(frozen=True)
class Settings:
    """Simulator tolerances, maximum step, stop and fitted LO periods of one feedthrough run."""

    reltol: float
    vntol: float
    abstol: float
    chgtol: float
    step: float
    stop: float
    ground: float = 0.0
    periods: int = PERIODS

    def option_line(self):
        return (f"option reltol={self.reltol:g} vntol={self.vntol:g} abstol={self.abstol:g} "
                f"chgtol={self.chgtol:g}")

    def tighter(self, factor=10.0):
        # abstol stays, because at 1e-15 A a run at reltol 1e-7 stops 40 fs in, at the decoder's
        # power-down nodes, with 'timestep too small'
        return dataclasses.replace(self, reltol=self.reltol / factor, vntol=self.vntol / factor,
                                   chgtol=self.chgtol / factor)

    def longer(self, factor=4.0):
        return dataclasses.replace(self, stop=self.stop * factor)

    def fitted(self, stop, periods):
        return dataclasses.replace(self, stop=stop, periods=periods)


# CI's settings; their error against the reference is measured by 'make bound'
TESTBENCH = Settings(reltol=1e-4, vntol=1e-6, abstol=1e-12, chgtol=1e-14, step=8e-12, stop=32e-9)

# converged settings, shown against tolerances ten times tighter and a stop four times longer
REFERENCE = Settings(reltol=1e-6, vntol=1e-9, abstol=1e-12, chgtol=1e-18, step=8e-12, stop=32e-9)

# largest difference of the testbench from the reference over the zero-code, trimmed and held runs
# of 'make bound' at each corner, in units of the LO, rounded up (run AA in the README: 4.87e-5,
# 2.25e-5 and 3.76e-5); the mismatch-free circuit has its own (1.06e-5), because its symmetry
# cancels most of the error
ERROR_BOUND = {"tt": 4.9e-5, "ss": 2.3e-5, "ff": 3.8e-5}
FLOOR_BOUND = 1.1e-5


def error_bound(corner_name, header):
    """The testbench's error at a corner; a corner that the reference did not run takes the largest."""
    if re.search(r"^\.param MC_MM_SWITCH=0\s*$", header, flags=re.M):
        return FLOOR_BOUND
    if corner_name in ERROR_BOUND:
        return ERROR_BOUND[corner_name]
    return max(ERROR_BOUND.values())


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


def without_tolerances(header):
    """The header with its tolerances taken out of the .option lines, so that the deck's own hold."""
    pattern = re.compile(r"\s+(reltol|vntol|abstol|chgtol)=\S+", flags=re.I)
    return "\n".join(pattern.sub("", line) if line.lower().startswith(".option") else line
                     for line in header.splitlines()) + "\n"


def bench_text(ground):
    """The bench on the simulator's ground, or on vss held at ground by a source.

    With the source in place, runs at reltol 1e-7 stop 40 fs in at the decoder's power-down
    nodes, so it is there only where the ground is moved.
    """
    if ground:
        return BENCH
    lines = [line for line in BENCH.splitlines() if not line.startswith(("vground ", "* every source"))]
    return re.sub(r"\bvss\b", "0", "\n".join(lines)) + "\n"


def write_deck(folder, settings=TESTBENCH, extra=()):
    """The deck, read with the tolerances of its main runs, with any extra element lines before its end.

    The header's tolerances are taken out, so that the deck carries one set of them.
    """
    header = without_tolerances(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text())
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    options = "." + settings.option_line() + "\n"
    deck = folder / "isolation.sp"
    bench = bench_text(settings.ground)
    if extra:
        if not bench.endswith(".end\n"):
            raise ValueError("the bench does not end with .end")
        bench = bench[:-len(".end\n")] + "\n".join(extra) + "\n.end\n"
    deck.write_text("* fatmixer isolation\n" + header + "\n" + netlist + "\n" + top_subcircuit() + "\n" + options
                    + bench)
    return deck


def measure_commands(pins, vdd, temp, record, settings=TESTBENCH, read_with=None, alters=()):
    """One feedthrough run of the deck, the same lines in a session and in a plain deck's .control.

    reset returns every option to the deck's, so the temperature is set after it, and so are the
    tolerances where the deck was read with others, and any alter of a device's value.
    """
    start = settings.stop - (settings.periods + 1) / F_LO
    tolerances = [] if read_with and read_with.option_line() == settings.option_line() else [settings.option_line()]
    return [
        f"alterparam code={pins}",
        f"alterparam vdd={vdd}",
        f"alterparam ground={settings.ground:g}",
        "reset",
        f"option temp={temp}",
        *tolerances,
        *alters,
        "save v(ifp) v(ifn) v(lop) v(lon)",
        f"tran {settings.step / 2:.6e} {settings.stop:.6e} {start:.6e} {settings.step:.6e}",
        "let ifd = v(ifp) - v(ifn)",
        "let lod = v(lop) - v(lon)",
        # time stamps to 1e-15 of the stop, because the reference's steps fall below the 1 fs that
        # ten digits give at 128 ns, and repeated stamps stop the phasor fit
        "set numdgt=15",
        f"wrdata {record} ifd lod",
        "destroy all",
    ]


class Bench:
    def __init__(self, folder, settings=TESTBENCH, extra=()):
        self.folder = folder
        self.session = Session(folder / "ngspice.log")
        self.session.source(write_deck(folder, settings, extra))
        self.read_with = settings
        self.runs = 0
        self.cpu = 0.0
        self.lo = None

    def measure(self, pins, vdd, temp, settings=TESTBENCH, alters=()):
        """Complex feedthrough, IF over LO, at one pin code, supply and temperature; the LO phasor is kept in lo."""
        record = self.folder / f"record_{self.runs:02d}.txt"
        before = resource.getrusage(resource.RUSAGE_SELF)
        for line in measure_commands(pins, vdd, temp, record, settings, self.read_with, alters):
            self.session.command(line)
        after = resource.getrusage(resource.RUSAGE_SELF)
        self.cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.runs += 1
        time, columns = trim.read_record(record)
        record.unlink()
        self.lo = trim.phasor(time, columns[1], F_LO, settings.periods)
        return trim.feedthrough(time, columns[0], columns[1], F_LO, settings.periods)


def held_values(corner, result, measure):
    """The trimmed code at the trim point, then held at the corner and at the four extremes."""
    values = [(TRIM_POINT, dict(result.measured)[result.code])]
    for point in held_points(corner):
        values.append((point, measure(result.pins, point)))
    return values


# cheaper arrangements tried against the reference: the macro's VSS moved to the IF common mode at
# the trim point, so that reltol no longer scales with the IF nodes' 1.2 V, at the testbench's
# tolerances, with reltol alone tightened, and with reltol, vntol and chgtol tightened
IF_LEVEL = -1.23
ATTEMPTS = {
    "ground": dataclasses.replace(TESTBENCH, ground=IF_LEVEL),
    "ground_reltol": dataclasses.replace(TESTBENCH, reltol=1e-5, ground=IF_LEVEL),
    "ground_tight": dataclasses.replace(TESTBENCH, reltol=1e-5, vntol=1e-8, chgtol=1e-18, ground=IF_LEVEL),
}

# the trim rows on the transistors: the reference's tolerances with a 96-period fit at a 64 ns stop,
# checked against a 240-period fit at 128 ns and against the same fit with the ground moved
LONG = REFERENCE.fitted(64e-9, 96)
LONGEST = REFERENCE.fitted(128e-9, 240)
LONG_GROUND = dataclasses.replace(LONG, ground=IF_LEVEL)

SETTINGS = {"testbench": TESTBENCH, "reference": REFERENCE, "tighter": REFERENCE.tighter(),
            "longer": REFERENCE.longer(), **ATTEMPTS,
            "long": LONG, "longest": LONGEST, "long_ground": LONG_GROUND}


def sample_settings(environ):
    """Sample count, draw and workers. The seeds are those that signoff gives the samples of a run with --seed draw."""
    samples = int(environ.get("TRIM_SAMPLES", "11"))
    draw = int(environ.get("TRIM_DRAW", "0"))
    workers = int(environ.get("TRIM_WORKERS", str(os.cpu_count() or 1)))
    if samples < 1 or workers < 1:
        raise ValueError("TRIM_SAMPLES and TRIM_WORKERS must be at least 1")
    seeds = [abs(draw) % 100_000 * 10_000 + sample + 1 for sample in range(samples)]
    return seeds, workers


def sample_header(header, seed):
    """The nominal header turned into the one signoff writes for mismatch sample seed."""
    switched, count = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header, flags=re.M)
    if count != 1:
        raise ValueError("header has no single '.param MC_MM_SWITCH=0' line")
    seeded, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", switched, flags=re.M)
    if count != 1:
        raise ValueError("header has no single '.option seed=' line")
    return seeded


SEARCH_FIGURES = ("trim_code", "error_bound", "residue_re", "residue_im", "trimmed_re", "trimmed_im")


def read_figures(text, names=SEARCH_FIGURES):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in names:
        if name not in figures:
            raise ValueError(f"{name} missing from the search output")
    return figures
