#!/usr/bin/env python3
"""Median isolation at code zero against the median after trim, over the mismatch samples at 1.8 V and 27 C."""

import os
import pathlib
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
SAMPLES = 11
WORKERS = os.cpu_count() or 1


def sample_header(header, seed):
    """The nominal header turned into the one signoff writes for mismatch sample seed."""
    switched, count = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header, flags=re.M)
    if count != 1:
        raise ValueError("header has no single '.param MC_MM_SWITCH=0' line")
    seeded, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", switched, flags=re.M)
    if count != 1:
        raise ValueError("header has no single '.option seed=' line")
    return seeded


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("iso_zero_db", "iso_trim_db"):
        if name not in figures:
            raise ValueError(f"{name} missing from the search output")
    return figures


def median_gain(zero_db, trimmed_db):
    """Median isolation at code zero minus the median after trim, in dB."""
    if not zero_db or len(zero_db) != len(trimmed_db):
        raise ValueError("need one trimmed value for each zero-code value")
    return statistics.median(zero_db) - statistics.median(trimmed_db)


def run_sample(folder, header, seed):
    run = folder / f"sample_{seed:02d}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(sample_header(header, seed))
    environment = dict(os.environ, SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_DIR=str(run))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "isolation.py"), "--search-only"],
                          env=environment, capture_output=True, text=True)
    (run / "search.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"sample {seed}: {done.stderr.strip()}")
    return read_figures(done.stdout)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda seed: run_sample(folder, header, seed), range(1, SAMPLES + 1)))
    for seed, figures in enumerate(results, 1):
        print(f"sample {seed}: zero {figures['iso_zero_db']:.2f} dB, trimmed {figures['iso_trim_db']:.2f} dB")
    gain = median_gain([f["iso_zero_db"] for f in results], [f["iso_trim_db"] for f in results])
    print(f"trim_median_gain_db = {gain:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"trimstats: {error}", file=sys.stderr)
        sys.exit(1)
