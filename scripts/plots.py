#!/usr/bin/env python3
"""Datasheet plots from the records of sign-off and testbench runs."""

import argparse
import csv
import dataclasses
import math
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trimpath
import wakeup_post
from fatmixer import trim

CORNERS = ("tt", "ss", "ff")
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40.0, 85.0)
CG_LIMIT_DB = 6.0
ISO_LIMIT_DB = -75.0
WAKE_TOLERANCE_DB = wakeup_post.TOLERANCE_DB

SIZE_INCHES = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
LIMIT_COLOUR = "tab:red"

TRIMPATH_COLUMNS = ("code", "|delta|", "angle_deg", "from_axis_deg")
HELD_COLUMNS = ("code", "injection", "angle_deg")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z]+)_sample_(?P<sample>\d+)$")


class PlotError(Exception):
    pass


def shown(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{what} {path} not found")
    return path.read_text()


# values.csv

def read_values(path, row_name):
    """Rows of one name from a sign-off values.csv, as (line, where, value, unit)."""
    text = read_text(path, "values file")
    reader = csv.DictReader(text.splitlines())
    missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
    if missing:
        raise PlotError(f"{path}: no {', '.join(sorted(missing))} column in the header line")
    rows = []
    for record in reader:
        if record["row"] != row_name:
            continue
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path} line {reader.line_num}: cannot read {record['value']!r} as a number")
        if not math.isfinite(value):
            raise PlotError(f"{path} line {reader.line_num}: {row_name} value is not finite")
        rows.append((reader.line_num, record["where"], value, record["unit"]))
    if not rows:
        raise PlotError(f"{path}: no {row_name} rows")
    return rows


def parse_where(text):
    """'tt temp=-40 vdd=1.62' as ('tt', {'temp': -40.0, 'vdd': 1.62})."""
    tokens = text.split()
    if not tokens or "=" in tokens[0]:
        raise ValueError(f"no corner in {text!r}")
    settings = {}
    for token in tokens[1:]:
        name, equals, value = token.partition("=")
        if not equals:
            raise ValueError(f"cannot read {token!r} in {text!r} as name=value")
        settings[name] = float(value)
    return tokens[0], settings


def read_gain(path):
    """Conversion gain in dB, keyed by (corner, supply) and then temperature."""
    gain = {}
    for line, where, value, unit in read_values(path, "cg"):
        if unit != "dB":
            raise PlotError(f"{path} line {line}: cg in {unit!r}, expected dB")
        try:
            corner, settings = parse_where(where)
            key = (corner, settings["vdd"])
            temperature = settings["temp"]
        except (ValueError, KeyError) as error:
            raise PlotError(f"{path} line {line}: cannot read where {where!r} ({error})")
        series = gain.setdefault(key, {})
        if temperature in series:
            raise PlotError(f"{path} line {line}: a second cg value at {where}")
        series[temperature] = value

    missing = [f"{corner} vdd={supply:g} temp={temperature:g}"
               for corner in CORNERS for supply in SUPPLIES for temperature in TEMPERATURES
               if temperature not in gain.get((corner, supply), {})]
    if missing:
        raise PlotError(f"{path}: no cg value at {', '.join(missing)}")
    return gain


# command logs

# the isolation testbench's line for a sample whose bound takes the whole zero-code value: no figure
NO_GAIN_LINE = f"trim gain with the bound: {trim.gain_text(-math.inf)}"


def read_figures(path):
    """Every 'name = value' line of a testbench log, as name -> list of values; the isolation testbench's
    no-gain line is the one other line that it takes, and it holds no figure."""
    figures = {}
    for number, line in enumerate(read_text(path, "log").splitlines(), 1):
        if not line.strip() or line.strip() == NO_GAIN_LINE:
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text) if equals else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{path} line {number}: cannot read {line.strip()!r} as name = value")
        figures.setdefault(name.strip(), []).append(value)
    return figures


def read_table(path, columns):
    """The rows below the header line that names exactly these columns, as a list of tuples."""
    lines = read_text(path, "log").splitlines()
    headers = [number for number, line in enumerate(lines) if tuple(line.split()) == tuple(columns)]
    if not headers:
        raise PlotError(f"{path}: no table headed {' '.join(columns)}")
    rows = []
    for number in range(headers[-1] + 1, len(lines)):
        tokens = lines[number].split()
        if not tokens:
            continue
        try:
            if len(tokens) != len(columns):
                raise ValueError
            rows.append(tuple(float(token) for token in tokens))
        except ValueError:
            raise PlotError(f"{path} line {number + 1}: cannot read {lines[number].strip()!r} "
                            f"as {len(columns)} numbers")
    return rows


def injection_by_code(path, columns, codes):
    """Magnitude and angle of the injection at each signed code of a trim table."""
    table = {}
    for row in read_table(path, columns):
        code = row[0]
        if code != int(code) or int(code) in table:
            raise PlotError(f"{path}: code {code:g} is not a whole number or appears twice")
        magnitude, angle = row[1], row[2]
        if not (math.isfinite(magnitude) and math.isfinite(angle)) or (code and magnitude <= 0):
            raise PlotError(f"{path}: code {code:g} has no finite, nonzero injection")
        table[int(code)] = (magnitude, angle)
    missing = sorted(set(codes) - set(table))
    if missing:
        raise PlotError(f"{path}: no row for code {', '.join(str(code) for code in missing)}")
    return table


def read_trimpath(path):
    codes = [sign * code for code in trimpath.CODES for sign in (1, -1)]
    return injection_by_code(path, TRIMPATH_COLUMNS, codes)


def read_held(path):
    codes = range(-trim.FULL_SCALE, trim.FULL_SCALE + 1)
    return injection_by_code(path, HELD_COLUMNS, codes)


@dataclasses.dataclass
class Isolation:
    zero: list
    held: list
    bounds: set


def read_isolation(folder, corners=CORNERS):
    """Zero-code and held isolation (dB) of every mismatch sample, by corner."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise PlotError(f"isolation folder {folder} not found")
    found = {}
    for sample in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(sample.name)
        if not match or not sample.is_dir():
            continue
        log = sample / "command.log"
        figures = read_figures(log)
        for name in ("iso_zero_db", "iso_db", "error_bound"):
            if name not in figures:
                raise PlotError(f"{log}: no {name} line")
        if len(figures["iso_zero_db"]) != 1:
            raise PlotError(f"{log}: {len(figures['iso_zero_db'])} iso_zero_db lines, expected one")
        entry = found.setdefault(match["corner"], Isolation([], [], set()))
        entry.zero.extend(figures["iso_zero_db"])
        entry.held.extend(figures["iso_db"])
        entry.bounds.update(figures["error_bound"])
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"{folder}: no CORNER_sample_N folder at {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


# converged trim rows

NUMBER = r"-?[0-9.]+(?:e[-+]?\d+)?"
CONVERGED_SAMPLE = re.compile(
    rf"^(?P<name>sample_\d+|nominal): zero (?P<zero>{NUMBER}) \((?P<zero_db>{NUMBER}) dB\), code (?P<code>[-+]?\d+), "
    rf"trimmed (?P<trimmed>{NUMBER}) \((?P<trimmed_db>{NUMBER}) dB\), .*; held (?P<held>.*) dB$")


@dataclasses.dataclass
class Converged:
    zero: list
    trimmed: list
    held: list
    bound: float


def read_converged(path):
    """Zero-code, trimmed and held isolation (dB) of the mismatch samples of a converged trim-rows log."""
    zero, trimmed, held, bounds = [], [], [], []
    for number, line in enumerate(read_text(path, "log").splitlines(), 1):
        line = line.strip()
        if line.startswith("trim_bound ="):
            try:
                bounds.append(float(line.partition("=")[2]))
            except ValueError:
                raise PlotError(f"{path} line {number}: cannot read {line!r} as name = value")
            continue
        if not re.match(r"sample_\d+:", line):
            continue
        match = CONVERGED_SAMPLE.match(line)
        try:
            if not match:
                raise ValueError
            values = [float(match["zero_db"]), float(match["trimmed_db"])]
            points = [float(item) for item in match["held"].split(",")]
        except ValueError:
            raise PlotError(f"{path} line {number}: cannot read {line!r} as a sample's figures")
        if len(points) != 4 or not all(math.isfinite(item) for item in values + points):
            raise PlotError(f"{path} line {number}: a sample needs finite zero, trimmed and four held values")
        zero.append(values[0])
        trimmed.append(values[1])
        held.extend([values[1]] + points)
    if not zero:
        raise PlotError(f"{path}: no sample lines")
    if len(bounds) != 1 or not (math.isfinite(bounds[0]) and bounds[0] >= 0):
        raise PlotError(f"{path}: needs one finite trim_bound line")
    return Converged(zero, trimmed, held, bounds[0])


# wake-up record

@dataclasses.dataclass
class Wakeup:
    ends: numpy.ndarray
    amplitudes: numpy.ndarray
    final: float
    wake: float


def read_wakeup(folder, corners=CORNERS):
    """Envelope, final amplitude and wake-up time of each corner's wakeup.txt."""
    folder = pathlib.Path(folder)
    records = {}
    for corner in corners:
        path = folder / corner / "wakeup.txt"
        if not path.is_file():
            raise PlotError(f"wake-up record {path} not found")
        try:
            time, columns = trim.read_record(path)
        except ValueError as error:
            raise PlotError(str(error))
        values = columns[0]
        try:
            ends, amplitudes = wakeup_post.envelope(time, values)
            periods = round(wakeup_post.FINAL * wakeup_post.F_IF)
            final = abs(trim.phasor(time, values, wakeup_post.F_IF, periods))
            wake = wakeup_post.wake_time(time, values)
        except ValueError as error:
            raise PlotError(f"{path}: {error}")
        records[corner] = Wakeup(ends, amplitudes, final, wake)
    return records


# figures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def footnote(figure, sources):
    runs = " and ".join(dict.fromkeys(f"run {run}" for run, _ in sources))
    figure.text(0.01, 0.01, f"generated by scripts/plots.py from {runs}", fontsize=5.5, color="0.4",
                ha="left", va="bottom", wrap=True)


def save(figure, folder, name):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    return path


def plot_gain(gain, run, source, folder):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    styles = {1.62: "-", 1.98: "--"}
    for corner in CORNERS:
        for supply in SUPPLIES:
            series = gain[(corner, supply)]
            temperatures = sorted(series)
            axes.plot(temperatures, [series[temperature] for temperature in temperatures],
                      styles[supply], marker="o", color=COLOURS[corner], label=f"{corner}, {supply:g} V")
    axes.axhline(CG_LIMIT_DB, color=LIMIT_COLOUR, linewidth=1, label=f"limit {CG_LIMIT_DB:g} dB")
    axes.set_xticks(TEMPERATURES)
    axes.set_xlim(-55, 100)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain")
    axes.grid(alpha=0.3)
    axes.legend(ncol=2, loc="upper right")
    footnote(figure, [(run, source)])
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, folder, "cg.png")


def folded_angle(code, angle):
    # the cross pair (positive codes) injects in antiphase to the straight pair, so it is turned by
    # 180 degrees to put both pairs on one scale of a few degrees
    if code > 0:
        angle += 180.0
    return (angle + 180.0) % 360.0 - 180.0


def plot_injection(tables, sources, folder):
    transistors, model = tables
    plt = pyplot()
    figure, (magnitude_axes, angle_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
    series = ((model, "model (held)", dict(linestyle="-", marker=".", color="tab:gray")),
              (transistors, "transistors (trimpath)", dict(linestyle="none", marker="o", color="tab:blue")))
    for table, label, style in series:
        # code zero injects nothing and has no angle, so the line breaks there
        codes = sorted(set(table) | {0})
        magnitudes = [20 * math.log10(table[code][0]) if code else math.nan for code in codes]
        angles = [folded_angle(code, table[code][1]) if code else math.nan for code in codes]
        magnitude_axes.plot(codes, magnitudes, label=label, **style)
        angle_axes.plot(codes, angles, label=label, **style)
    magnitude_axes.set_ylabel("injection (dB of LO)")
    magnitude_axes.set_title("Trim injection at 1.8 V and 27 C, tt, mismatch-free")
    magnitude_axes.legend(loc="upper center")
    angle_axes.set_ylabel("angle (deg)")
    angle_axes.set_xlabel("signed code (positive: cross pair, angle + 180 deg)")
    angle_axes.set_xticks(range(-trim.FULL_SCALE, trim.FULL_SCALE + 1, 5))
    for axes in (magnitude_axes, angle_axes):
        axes.grid(alpha=0.3)
    footnote(figure, sources)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, folder, "isolation_code.png")


def bound_text(bounds):
    low, high = min(bounds), max(bounds)
    return f"{low:.1e}" if low == high else f"{low:.1e} to {high:.1e}"


def strip(axes, position, values, colour, marker, label):
    # evenly spread offsets keep the strips the same from run to run
    spread = numpy.linspace(-0.08, 0.08, len(values)) if len(values) > 1 else numpy.zeros(1)
    axes.plot(position + spread, values, marker, markersize=3, alpha=0.8, color=colour, label=label,
              fillstyle="none" if marker == "s" else "full")


def plot_isolation(inputs, sources, folder):
    converged, isolation = inputs
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)

    # the transistors at converged fits, tt
    for shift, values, colour, label in ((-0.2, converged.zero, "tab:gray", "code zero, 1.8 V, 27 C"),
                                         (0.2, converged.held, "tab:blue", "trimmed and held")):
        axes.boxplot([values], positions=[shift], widths=0.25, showfliers=False,
                     medianprops=dict(color=colour), boxprops=dict(color="0.5"),
                     whiskerprops=dict(color="0.5"), capprops=dict(color="0.5"))
        strip(axes, shift, values, colour, "o", label)

    # the CI testbench, held values with its error bound added
    for index, corner in enumerate(CORNERS, 1):
        strip(axes, index, isolation[corner].held, "tab:orange", "s",
              "CI testbench, held, bound added" if index == 1 else None)
    axes.axhline(ISO_LIMIT_DB, color=LIMIT_COLOUR, linewidth=1, label=f"limit {ISO_LIMIT_DB:g} dB")
    labels = [f"tt, converged\n({len(converged.zero)} samples)"]
    labels += [f"{corner}, CI\n({len(isolation[corner].zero)} samples)" for corner in CORNERS]
    axes.set_xticks(range(len(labels)))
    axes.set_xticklabels(labels)
    axes.set_xlim(-0.6, len(labels) - 0.4)
    axes.set_ylabel("LO-to-IF isolation (dB)")
    axes.set_title("Isolation over mismatch samples, before and after trim (E)")
    axes.grid(axis="y", alpha=0.3)
    axes.legend(loc="lower right")
    bounds = ", ".join(f"{bound_text(isolation[corner].bounds)} at {corner}" for corner in CORNERS)
    axes.text(0.01, 0.98, f"converged: code zero and trimmed by 96-period fits at 64 ns, good to {converged.bound:.1e} of the LO,\n"
              f"held by 24-period fits at 32 ns; "
              f"CI bound {bounds}", transform=axes.transAxes, fontsize=6, va="top")
    highest = max(max(converged.zero + converged.held), *(max(entry.held) for entry in isolation.values()))
    axes.set_ylim(top=max(highest, ISO_LIMIT_DB) + 6)
    footnote(figure, sources)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, folder, "isolation_samples.png")


def plot_wakeup(records, run, source, folder):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    band = 10 ** (WAKE_TOLERANCE_DB / 20)
    for corner in CORNERS:
        record = records[corner]
        colour = COLOURS[corner]
        final = record.final * 1e3
        axes.plot(record.ends * 1e6, record.amplitudes * 1e3, color=colour,
                  label=f"{corner}, within {WAKE_TOLERANCE_DB:g} dB {record.wake * 1e6:.2f} us after release")
        axes.axhline(final, color=colour, linewidth=0.8, linestyle="--")
        axes.axhspan(final / band, final * band, color=colour, alpha=0.12, linewidth=0)
    axes.axvline(wakeup_post.RELEASE * 1e6, color="0.4", linewidth=0.8, linestyle=":")
    axes.text(wakeup_post.RELEASE * 1e6, 0.02, " PD released", transform=axes.get_xaxis_transform(),
              fontsize=6.5, color="0.3")
    axes.set_xlim(0, None)
    axes.set_ylim(0, None)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("IF envelope, differential (mV)")
    axes.set_title(f"Wake-up at 10 MHz IF, final amplitude dashed, {WAKE_TOLERANCE_DB:g} dB band shaded")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    footnote(figure, [(run, source)])
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, folder, "wakeup.png")


# command line

def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=pathlib.Path,
                        help="output folder of a sign-off run (holding spec/), "
                             "for cg, isolation_samples and wakeup")
    parser.add_argument("--run", help="name of the sign-off run, as in the README's table of runs")
    parser.add_argument("--converged", type=pathlib.Path,
                        help="output folder of a converged trim-rows run, for isolation_samples with --signoff")
    parser.add_argument("--converged-run", help="name of the converged run")
    parser.add_argument("--trimpath", type=pathlib.Path, help="output folder of a trimpath run at tt")
    parser.add_argument("--trimpath-run", help="name of the trimpath run")
    parser.add_argument("--held", type=pathlib.Path, help="output folder of a held run with --samples 0")
    parser.add_argument("--held-run", help="name of the held run")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots", help="folder for the PNGs")
    options = parser.parse_args(argv)

    if not (options.signoff or options.trimpath or options.held):
        parser.error("give --signoff, or --trimpath with --held, or all three")
    if bool(options.trimpath) != bool(options.held):
        parser.error("isolation_code.png needs both --trimpath and --held")
    if bool(options.signoff) != bool(options.converged):
        parser.error("isolation_samples.png needs both --signoff and --converged")
    for folder, run, flag in ((options.signoff, options.run, "--run"),
                              (options.converged, options.converged_run, "--converged-run"),
                              (options.trimpath, options.trimpath_run, "--trimpath-run"),
                              (options.held, options.held_run, "--held-run")):
        if folder and not run:
            parser.error(f"{flag} must name the run that {folder} comes from")
    return options


def make(options):
    # every input is read before the first PNG is written, so a bad record leaves the old plots alone
    plots = []
    if options.signoff:
        spec = options.signoff / "spec"
        values = spec / "values.csv"
        plots.append((plot_gain, read_gain(values), options.run, values))
        converged_log = options.converged / "spec" / "converged" / "tt" / "command.log"
        inputs = (read_converged(converged_log), read_isolation(spec / "isolation"))
        sources = [(options.converged_run, converged_log), (options.run, spec / "isolation")]
        plots.append((plot_isolation, inputs, sources))
        plots.append((plot_wakeup, read_wakeup(spec / "wakeup"), options.run, spec / "wakeup"))
    if options.trimpath:
        transistors_log = options.trimpath / "spec" / "trimpath" / "tt" / "command.log"
        model_log = options.held / "spec" / "held" / "tt" / "command.log"
        tables = (read_trimpath(transistors_log), read_held(model_log))
        sources = [(options.trimpath_run, transistors_log), (options.held_run, model_log)]
        plots.append((plot_injection, tables, sources))
    return [plot(*inputs, options.out) for plot, *inputs in plots]


def main(argv=None):
    options = arguments(argv)
    try:
        written = make(options)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(shown(path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
