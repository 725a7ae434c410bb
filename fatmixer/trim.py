"""Production trim of the LO-to-IF feedthrough.

The search works in signed magnitude from -15 to +15 and maps to the
TRIM4..TRIM0 pins only through to_pins(), so that neighbouring codes never
cross the sign boundary. The same search runs on silicon and inside the
isolation testbench.
"""

import argparse
import dataclasses
import math
import numbers
import pathlib
import re
import statistics
import sys

import numpy as np

FULL_SCALE = 15
SIGN_PIN = 16
MIN_POINTS_PER_PERIOD = 64
HARMONICS = 8

# a record coarser than this cannot be interpolated to a useful phasor
MIN_SAMPLES_PER_PERIOD = 8


@dataclasses.dataclass
class TrimResult:
    code: int
    pins: int
    predicted: float
    measured: list

    @property
    def value(self):
        return dict(self.measured)[self.code]


def _integer(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


# pin mapping

def to_pins(signed_code):
    code = _integer(signed_code, "signed code")
    if not -FULL_SCALE <= code <= FULL_SCALE:
        raise ValueError(f"signed code {code} is out of range -{FULL_SCALE}..+{FULL_SCALE}")
    if code > 0:
        return SIGN_PIN + code
    return -code


def from_pins(pin_code):
    """Signed code of a TRIM4..TRIM0 word. Pin codes 0 and 16 both give 0."""
    pins = _integer(pin_code, "pin code")
    if not 0 <= pins < 2 * SIGN_PIN:
        raise ValueError(f"pin code {pins} is out of range 0..{2 * SIGN_PIN - 1}")
    if pins >= SIGN_PIN:
        return pins - SIGN_PIN
    return -pins


# phasors

def phasor(time, values, frequency, periods):
    """Peak phasor at frequency over the last whole periods of a record.

    A record A*cos(2*pi*f*t + phi) gives A*exp(1j*phi), with the phase
    referred to t = 0. An offset and a linear drift over the window are
    fitted with the tone and left out of it.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise ValueError(
            f"time and values must be 1-D and of equal length, got {time.shape} and {values.shape}")
    if time.size < 2:
        raise ValueError(f"record has {time.size} point(s), at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("record holds NaN or infinite values")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"record time is not increasing at point {index} (t = {time[index]:.9g} s)")
    frequency = float(frequency)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, got {frequency!r}")
    periods = _integer(periods, "periods")
    if periods < 1:
        raise ValueError(f"periods must be at least 1, got {periods}")

    # window
    period = 1.0 / frequency
    window = periods * period
    span = time[-1] - time[0]
    # allow for the rounding of the printed time stamps
    if span < window - 1e-6 * period:
        raise ValueError(
            f"record spans {span / period:.3f} periods, shorter than the {periods} requested")
    start = max(time[-1] - window, time[0])
    samples = np.count_nonzero(time >= start)
    if samples < MIN_SAMPLES_PER_PERIOD * periods:
        raise ValueError(
            f"record has {samples} points in the last {periods} periods, "
            f"at least {MIN_SAMPLES_PER_PERIOD} per period are needed")

    # uniform resampling
    points_per_period = max(MIN_POINTS_PER_PERIOD, 2 * math.ceil(samples / periods))
    count = points_per_period * periods
    grid = time[-1] - window + np.arange(count) * (window / count)
    resampled = np.interp(grid, time, values)

    # tone and its harmonics fitted with an offset and a ramp, so that the IF still settling does not
    # leak into the bin; the harmonics are fitted too because a short window correlates them with the ramp
    angle = 2.0 * np.pi * frequency * grid
    ramp = (grid - grid.mean()) / window
    columns = [np.ones(count), ramp]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    solution, *_ = np.linalg.lstsq(np.stack(columns, axis=1), resampled, rcond=None)
    return complex(solution[2], -solution[3])


def feedthrough(time, if_diff, lo_diff, frequency, periods):
    lo = phasor(time, lo_diff, frequency, periods)
    if lo == 0:
        raise ValueError("LO phasor is zero, the feedthrough ratio is undefined")
    return phasor(time, if_diff, frequency, periods) / lo


def iso_db(value):
    magnitude = abs(value)
    if magnitude == 0:
        return -math.inf
    return 20.0 * math.log10(magnitude)


# records

def _numbers(tokens):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        return None


def read_record(path):
    """Read a wrdata record and return (time, [value columns]).

    The usual wrdata layout repeats the time column before every vector
    (time v1 time v2 ...), and only the value columns are returned. A record
    written with a single scale (time v1 v2 ...) is read as well. A first
    line that is not numeric is taken as the vector names and skipped.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"record {path} not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise ValueError(f"record {path} is not a text file") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise ValueError(f"record {path} is empty")
    if _numbers(lines[0][1]) is None:
        lines = lines[1:]
    if not lines:
        raise ValueError(f"record {path} holds a header but no data rows")

    # rows
    width = len(lines[0][1])
    if width < 2:
        raise ValueError(f"record {path} has a single column, time and at least one value are needed")
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise ValueError(
                f"record {path} line {number} has {len(tokens)} columns, expected {width} (ragged rows)")
        row = _numbers(tokens)
        if row is None:
            bad = next(token for token in tokens if _numbers([token]) is None)
            raise ValueError(f"record {path} line {number}: cannot read {bad!r} as a number")
        if not all(math.isfinite(item) for item in row):
            raise ValueError(f"record {path} line {number} holds a value that is not a finite number")
        rows.append(row)

    # layout
    columns = np.array(rows).T
    time = columns[0]
    repeated = width % 2 == 0 and all(
        np.array_equal(columns[index], time) for index in range(2, width, 2))
    if repeated:
        return time, [columns[index] for index in range(1, width, 2)]
    return time, [columns[index] for index in range(1, width)]


# search

def _side_null(zero, end, full_scale):
    slope = (end - zero) / full_scale
    power = abs(slope) ** 2
    magnitude = 0.0 if power == 0 else -(slope.conjugate() * zero).real / power
    magnitude = min(max(magnitude, 0.0), float(full_scale))
    return magnitude, abs(zero + slope * magnitude)


def _round(value):
    # round half away from zero so that both signs behave alike
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def neighbours(zero, plus, minus, full_scale=FULL_SCALE):
    """Predicted real code from the linear null on each side, and the codes that the search measures next."""
    plus_magnitude, plus_residue = _side_null(zero, plus, full_scale)
    minus_magnitude, minus_residue = _side_null(zero, minus, full_scale)
    if minus_residue < plus_residue:
        predicted = -minus_magnitude
    else:
        predicted = plus_magnitude
    centre = _round(predicted)
    candidates = []
    for code in (centre, centre - 1, centre + 1):
        if -full_scale <= code <= full_scale and code not in candidates:
            candidates.append(code)
    return predicted, candidates


def search(measure, full_scale=FULL_SCALE):
    """Trim search. measure(signed_code) returns the complex feedthrough."""
    full_scale = _integer(full_scale, "full scale")
    if not 1 <= full_scale <= FULL_SCALE:
        raise ValueError(f"full scale {full_scale} is out of range 1..{FULL_SCALE}")
    measured = []
    values = {}

    def take(code):
        if code not in values:
            value = complex(measure(code))
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise ValueError(f"measurement at code {code} is not finite: {value}")
            values[code] = value
            measured.append((code, value))
        return values[code]

    # zero and both full scales
    zero = take(0)
    plus = take(full_scale)
    minus = take(-full_scale)

    # neighbour check
    predicted, candidates = neighbours(zero, plus, minus, full_scale)
    for code in candidates:
        take(code)
    best = min(candidates, key=lambda code: abs(values[code]))

    return TrimResult(code=best, pins=to_pins(best), predicted=predicted, measured=measured)


# bounded gains

REQUIRED_DB = 12.0

# the per-sample model's bound, taken off every zero-code value and added to every trimmed one by the
# trimstats testbench with --model: the largest difference of the model from make converged's long fits over the 11
# samples at their zero and kept codes (7.989e-6, sample 5 at its kept code +1), plus make converged's
# own bound b (2.624e-6, run AN), 1.0613e-5, rounded up; measured by make modelcheck (run AR) on the
# circuits and layout whose digest follows
MODEL_BOUND = 1.07e-5
MODEL_BOUND_RUN = "AR"
MODEL_BOUND_DIGEST = "dbbbbfa72c97c137ac197ae28b9602ffa5d27757b7f3958c61e10a0792979af0"

# the files whose edit changes the circuit that make converged and make modelcheck measured
DESIGN_FILES = ("circuits/*.spice", "layout/fm_core.py", "layout/sizes.py", "layout/devices.tcl", "layout/annotate.py",
                "rtl/fm_ctrl.sv")


def design_digest(root):
    """SHA-256 over the circuits and layout sources, each file's path and contents in path order."""
    import hashlib

    root = pathlib.Path(root)
    paths = sorted({path for pattern in DESIGN_FILES for path in root.glob(pattern)})
    if not paths:
        raise ValueError(f"no circuit or layout source under {root}")
    digest = hashlib.sha256()
    for path in paths:
        digest.update(path.relative_to(root).as_posix().encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


def bounded(value, bound):
    """Magnitude of a trimmed or held value with the testbench's error bound added."""
    return abs(value) + bound


def bounded_zero(value, bound):
    """Magnitude of a zero-code value with the bound taken off; a bound larger than it leaves nothing."""
    return max(abs(value) - bound, 0.0)


def trim_figures(zero, trimmed, bound=0.0, required_db=12.0):
    """Gain of the trim in dB, 20 log((|zero| - bound) / (|trimmed| + bound)), and whether it reaches the required gain.

    Where the bound takes the whole zero-code value the gain is minus infinity: that sample shows no gain.
    """
    gain = iso_db(bounded_zero(zero, bound)) - iso_db(bounded(trimmed, bound))
    return gain, 1 if gain >= required_db else 0


def gain_text(gain):
    return f"{gain:.2f} dB" if math.isfinite(gain) else "none (the bound takes the whole zero-code value)"


def median_gain(zero_db, trimmed_db):
    """Median isolation at code zero minus the median after trim, in dB."""
    if not zero_db or len(zero_db) != len(trimmed_db):
        raise ValueError("need one trimmed value for each zero-code value")
    return statistics.median(zero_db) - statistics.median(trimmed_db)


def trim_rows(zero, trimmed, bound, required_db=REQUIRED_DB):
    """Share of samples gaining the required dB, and the median gain, with the bound taken off each zero-code
    value and added to each trimmed one. A sample whose zero-code value the bound takes whole shows no gain."""
    if not zero or len(zero) != len(trimmed):
        raise ValueError("need one trimmed value for each zero-code value")
    if not (math.isfinite(bound) and bound >= 0):
        raise ValueError(f"the bound must be a finite magnitude, got {bound!r}")
    hits = [trim_figures(z, t, bound, required_db)[1] for z, t in zip(zero, trimmed)]
    zero_db = [iso_db(bounded_zero(z, bound)) for z in zero]
    trimmed_db = [iso_db(bounded(t, bound)) for t in trimmed]
    return sum(hits) / len(hits), median_gain(zero_db, trimmed_db)


# the transistors' figures of make converged, beside the model

class ConvergedError(ValueError):
    pass


def read_converged(text):
    """Run, bound b and figures of the table that scripts/converged_figures.py generates from make converged.

    figures maps each seed (0 for the mismatch-free circuit) to {"zero": (0, value), "kept": (code, value)}.
    """
    run = bound = None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("# generated"):
            found = re.search(r"\brun (\w+);", line)
            run = found.group(1) if found else None
            continue
        if line.startswith("# bound "):
            try:
                bound = float(line.split()[2])
            except (IndexError, ValueError):
                raise ConvergedError(f"line {number} is not a bound: {line!r}") from None
            continue
        if not line or line.startswith("#") or line == "seed,code,kind,real,imag":
            continue
        parts = line.split(",")
        try:
            if len(parts) != 5 or parts[2] not in ("zero", "kept"):
                raise ValueError
            seed, code, value = int(parts[0]), int(parts[1]), complex(float(parts[3]), float(parts[4]))
        except ValueError:
            raise ConvergedError(f"line {number} is not a figure: {line!r}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ConvergedError(f"line {number} holds a value that is not finite")
        if parts[2] == "zero" and code != 0:
            raise ConvergedError(f"line {number}: a zero-code value at code {code}")
        entry = figures.setdefault(seed, {})
        if parts[2] in entry:
            raise ConvergedError(f"line {number}: seed {seed} has two {parts[2]} values")
        entry[parts[2]] = (code, value)
    if run is None or bound is None:
        raise ConvergedError("the table does not name its run and bound")
    incomplete = sorted(seed for seed, entry in figures.items() if set(entry) != {"zero", "kept"})
    if incomplete or not figures:
        raise ConvergedError(f"the table lacks a zero or kept value for seeds {incomplete}")
    return run, bound, figures


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fatmixer.trim",
        description="LO-to-IF isolation of a wrdata record with columns time, if_diff, time, lo_diff.")
    parser.add_argument("record")
    parser.add_argument("--frequency", type=float, default=2.41e9, help="LO frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole LO periods at the end of the record")
    arguments = parser.parse_args(argv)

    try:
        time, columns = read_record(arguments.record)
        if len(columns) != 2:
            raise ValueError(
                f"record {arguments.record} holds {len(columns)} value column(s), expected if_diff and lo_diff")
        value = feedthrough(time, columns[0], columns[1], arguments.frequency, arguments.periods)
    except (OSError, ValueError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    print(f"iso_db = {iso_db(value):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
