#!/usr/bin/env python3
"""Median isolation at code zero against the median after trim, over the mismatch samples at 1.8 V and 27 C."""

import math
import os
import pathlib
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import isolation
from fatmixer import trim

REQUIRED_DB = 12.0
SET_SIZE = 11
SETS = 10000


def settings(environ):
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
    hits = [isolation.trim_figures(z, t, bound, required_db)[1] for z, t in zip(zero, trimmed)]
    zero_db = [trim.iso_db(isolation.bounded_zero(z, bound)) for z in zero]
    trimmed_db = [trim.iso_db(isolation.bounded(t, bound)) for t in trimmed]
    return sum(hits) / len(hits), median_gain(zero_db, trimmed_db)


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


def run_sample(folder, header, seed, option):
    run = folder / f"sample_{seed:06d}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(sample_header(header, seed))
    environment = dict(os.environ, SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_DIR=str(run))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "isolation.py"), option],
                          env=environment, capture_output=True, text=True)
    (run / "search.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"sample {seed}: {done.stderr.strip()}")
    return done.stdout


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    seeds, workers = settings(os.environ)
    zero_only = os.environ.get("TRIM_ZERO_ONLY", "0") == "1"
    option = "--zero-only" if zero_only else "--search-only"
    names = ("iso_zero_db", "residue_re", "residue_im") if zero_only else None

    with ThreadPoolExecutor(workers) as pool:
        outputs = list(pool.map(lambda seed: run_sample(folder, header, seed, option), seeds))
    results = [read_figures(text, names) if names else read_figures(text) for text in outputs]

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
        gain = isolation.trim_figures(z, t, bound)[0]
        print(f"sample {seed}: zero {abs(z):.3e} ({trim.iso_db(z):.2f} dB), code {figures['trim_code']:+.0f}, "
              f"trimmed {abs(t):.3e} ({trim.iso_db(t):.2f} dB), gain with the bound {isolation.gain_text(gain)}")
    print(f"error_bound = {bound:.3e}")
    share, median = trim_rows(zero, trimmed, bound)
    print(f"trim_hit_share = {share:.4f}")
    print(f"trim_median_gain_db = {median:.3f}")
    if len(seeds) > SET_SIZE:
        zero_db = [trim.iso_db(isolation.bounded_zero(z, bound)) for z in zero]
        trimmed_db = [trim.iso_db(isolation.bounded(t, bound)) for t in trimmed]
        gains = set_gains(zero_db, trimmed_db)
        # no interpolation between percentiles, because a sample that shows no gain is minus infinity
        print(f"set_gain_p10_db = {np.percentile(gains, 10, method='inverted_cdf'):.3f}")
        print(f"set_gain_p50_db = {np.percentile(gains, 50, method='inverted_cdf'):.3f}")
        print(f"set_share_12db = {np.mean(gains >= REQUIRED_DB):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"trimstats: {error}", file=sys.stderr)
        sys.exit(1)
