#!/usr/bin/env python3
"""The trim rows at 1.8 V and 27 C over the mismatch samples, each gain with a bound on both sides.

In CI: the isolation testbench's search on each sample at its own settings, with its error bound.
With --model (make modelcheck): each sample trimmed by the production search on its per-sample model,
whose terms come from block runs of the mismatch-free circuit at the corner (fatmixer/terms.py) and
whose only input from a sample is its draw, read at an operating point of its deck, with the model's
bound; with --compare TABLE the model is set beside the transistors' figures of make converged. The
model's block runs cost about 80 CPU minutes, past what CI can add (README, Testbenches).
"""

import math
import os
import pathlib
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fatmixer import feedthrough, model, terms, trim
from fatmixer.spice import SpiceError

SET_SIZE = 11
SETS = 10000


def principal_axes(residues):
    """Rms along the residues' principal axis and across it, and the axis angle folded to -90..90 degrees."""
    values = np.asarray(residues, dtype=complex)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need at least two finite residues")
    points = np.stack([values.real, values.imag])
    moments = points @ points.T / values.size
    eigenvalues, eigenvectors = np.linalg.eigh(moments)
    major = eigenvectors[:, 1]
    angle = (math.degrees(math.atan2(major[1], major[0])) + 90.0) % 180.0 - 90.0
    return math.sqrt(eigenvalues[1]), math.sqrt(max(eigenvalues[0], 0.0)), angle


def set_gains(zero_db, trimmed_db, size=SET_SIZE, sets=SETS, seed=1):
    """Median gain of random sets of samples, each set drawn without replacement, with a fixed seed."""
    if len(zero_db) != len(trimmed_db) or len(zero_db) < size:
        raise ValueError(f"need at least {size} paired samples")
    generator = np.random.default_rng(seed)
    zero = np.asarray(zero_db)
    trimmed = np.asarray(trimmed_db)
    gains = []
    for _ in range(sets):
        chosen = generator.choice(zero.size, size, replace=False)
        gains.append(np.median(zero[chosen]) - np.median(trimmed[chosen]))
    return np.asarray(gains)


def sample_values(blocks, seed):
    """The model's feedthrough of a sample at every signed code."""
    return {code: model.sample_feedthrough(code, blocks.deltas[seed], blocks.injections[seed], blocks.terms)
            for code in range(-trim.FULL_SCALE, trim.FULL_SCALE + 1)}


def trim_on_model(values):
    """The production search on a sample's model: its kept code, zero-code value and trimmed value."""
    result = trim.search(lambda code: values[code])
    return result.code, values[0], values[result.code]


def phasor_text(value):
    return f"{value.real:+.4e}{value.imag:+.4e}j"


def compare(blocks, seeds, path):
    """The model beside the transistors at each sample's zero code and at the code that make converged kept."""
    run, b, figures = trim.read_converged(pathlib.Path(path).read_text())
    missing = [seed for seed in seeds if seed not in figures]
    if missing:
        raise ValueError(f"{path} has no figures for seeds {missing}")
    differences = []
    for seed in seeds:
        values = sample_values(blocks, seed)
        for kind in ("zero", "kept"):
            code, transistors = figures[seed][kind]
            difference = abs(values[code] - transistors)
            differences.append(difference)
            print(f"compare sample {seed} code {code:+d}: model {phasor_text(values[code])} ({abs(values[code]):.3e}), "
                  f"transistors {phasor_text(transistors)} ({abs(transistors):.3e}), difference {difference:.2e}")
    largest = max(differences)
    print(f"model_difference = {largest:.3e}")
    print(f"converged_bound = {b:.3e}")
    print(f"model_bound = {largest + b:.3e}")
    if all(seed in figures for seed in seeds):
        zero = [figures[seed]["zero"][1] for seed in seeds]
        kept = [figures[seed]["kept"][1] for seed in seeds]
        share, median = trim.trim_rows(zero, kept, largest + b)
        print(f"transistors_trim_hit_share_at_model_bound = {share:.4f}")
        print(f"transistors_trim_median_gain_db_at_model_bound = {median:.3f}")
    print(f"compared with run {run}")


def model_main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    if os.environ.get("SIGNOFF_CORNER") != "tt":
        raise ValueError("the model's bound was measured at tt, where the trim rows are taken")
    seeds, workers = feedthrough.sample_settings(os.environ)
    blocks = terms.measure(folder, header, netlist, seeds, workers)
    for line in blocks.lines:
        print(line)

    zero, trimmed = [], []
    bound = trim.MODEL_BOUND
    for seed in seeds:
        code, z, t = trim_on_model(sample_values(blocks, seed))
        zero.append(z)
        trimmed.append(t)
        gain = trim.trim_figures(z, t, bound)[0]
        print(f"sample {seed}: zero {phasor_text(z)} ({trim.iso_db(z):.2f} dB), code {code:+d}, "
              f"trimmed {phasor_text(t)} ({trim.iso_db(t):.2f} dB), gain with the bound {trim.gain_text(gain)}")
    major, minor, axis = principal_axes(zero)
    print(f"residue_major_db = {20 * math.log10(major):.3f}")
    print(f"residue_minor_ratio = {minor / major:.4f}")
    print(f"residue_axis_deg = {axis:.2f}")
    print(f"residue_median_db = {statistics.median(trim.iso_db(z) for z in zero):.3f}")
    print(f"error_bound = {bound:.3e}")
    share, median = trim.trim_rows(zero, trimmed, bound)
    print(f"trim_hit_share = {share:.4f}")
    print(f"trim_median_gain_db = {median:.3f}")
    print(f"model_cpu_s = {blocks.cpu:.0f}")
    if "--compare" in sys.argv[1:]:
        compare(blocks, seeds, ROOT / sys.argv[sys.argv.index("--compare") + 1])


REQUIRED_DB = trim.REQUIRED_DB


def run_sample(folder, header, seed, option):
    run = folder / f"sample_{seed:06d}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(feedthrough.sample_header(header, seed))
    environment = dict(os.environ, SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_DIR=str(run))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "isolation.py"), option],
                          env=environment, capture_output=True, text=True)
    (run / "search.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"sample {seed}: {done.stderr.strip()}")
    return done.stdout


def search_main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    seeds, workers = feedthrough.sample_settings(os.environ)
    zero_only = os.environ.get("TRIM_ZERO_ONLY", "0") == "1"
    option = "--zero-only" if zero_only else "--search-only"
    names = ("iso_zero_db", "residue_re", "residue_im") if zero_only else feedthrough.SEARCH_FIGURES

    with ThreadPoolExecutor(workers) as pool:
        outputs = list(pool.map(lambda seed: run_sample(folder, header, seed, option), seeds))
    results = [feedthrough.read_figures(text, names) for text in outputs]

    residues = [complex(figures["residue_re"], figures["residue_im"]) for figures in results]
    major, minor, axis = principal_axes(residues)
    print(f"residue_major_db = {20 * math.log10(major):.3f}")
    print(f"residue_minor_db = {20 * math.log10(minor):.3f}")
    print(f"residue_minor_ratio = {minor / major:.4f}")
    print(f"residue_axis_deg = {axis:.2f}")
    print(f"residue_median_db = {statistics.median(f['iso_zero_db'] for f in results):.3f}")
    if zero_only:
        for seed, figures in zip(seeds, results):
            print(f"sample {seed}: zero {figures['iso_zero_db']:.2f} dB")
        return

    # each gain with the testbench's error bound taken off the zero-code value and added to the trimmed one
    bounds = {figures["error_bound"] for figures in results}
    if len(bounds) != 1:
        raise ValueError(f"the samples carry different error bounds: {sorted(bounds)}")
    bound = bounds.pop()
    zero = [complex(f["residue_re"], f["residue_im"]) for f in results]
    trimmed = [complex(f["trimmed_re"], f["trimmed_im"]) for f in results]
    for seed, figures, z, t in zip(seeds, results, zero, trimmed):
        gain = trim.trim_figures(z, t, bound)[0]
        print(f"sample {seed}: zero {abs(z):.3e} ({trim.iso_db(z):.2f} dB), code {figures['trim_code']:+.0f}, "
              f"trimmed {abs(t):.3e} ({trim.iso_db(t):.2f} dB), gain with the bound {trim.gain_text(gain)}")
    print(f"error_bound = {bound:.3e}")
    share, median = trim.trim_rows(zero, trimmed, bound)
    print(f"trim_hit_share = {share:.4f}")
    print(f"trim_median_gain_db = {median:.3f}")
    if len(seeds) > SET_SIZE:
        zero_db = [trim.iso_db(trim.bounded_zero(z, bound)) for z in zero]
        trimmed_db = [trim.iso_db(trim.bounded(t, bound)) for t in trimmed]
        gains = set_gains(zero_db, trimmed_db)
        # no interpolation between percentiles, because a sample that shows no gain is minus infinity
        print(f"set_gain_p10_db = {np.percentile(gains, 10, method='inverted_cdf'):.3f}")
        print(f"set_gain_p50_db = {np.percentile(gains, 50, method='inverted_cdf'):.3f}")
        print(f"set_share_12db = {np.mean(gains >= REQUIRED_DB):.4f}")


def main():
    if "--model" in sys.argv[1:]:
        model_main()
    else:
        search_main()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, SpiceError) as error:
        print(f"trimstats: {error}", file=sys.stderr)
        sys.exit(1)
