#!/usr/bin/env python3
"""Isolation of a mismatch sample scaled to a residue of 3.5 sigma, trimmed at 1.8 V and 27 C and held."""

import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from fatmixer import feedthrough

ROOT = pathlib.Path(__file__).resolve().parent.parent

# rms along the residue's principal axis over 96 samples at tt (run D in the README)
SIGMA = 8.67e-5
STRESS = 3.5

# the residue is not exactly proportional to the mismatch, so the factor is refined on zero-code runs
SCALINGS = 5
TOLERANCE = 0.03
MAX_FACTOR = 4.0


def scaled_header(header, seed, factor):
    """A mismatch sample's header with every mismatch term multiplied by factor."""
    sampled = feedthrough.sample_header(header, seed)
    lines = sampled.splitlines()
    matches = [index for index, line in enumerate(lines) if line.strip() == ".param mismatch_factor=1"]
    if len(matches) != 1:
        raise ValueError("header has no single '.param mismatch_factor=1' line")
    lines[matches[0]] = f".param mismatch_factor={factor:.6g}"
    return "\n".join(lines) + "\n"


def run(folder, header, option=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_DIR=str(folder))
    command = [sys.executable, str(ROOT / "benches" / "feedthrough.py")] + ([option] if option else [])
    done = subprocess.run(command, env=environment, capture_output=True, text=True)
    (folder / "feedthrough.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{folder.name}: {done.stderr.strip()}")
    return done.stdout


def held_values(text):
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("iso_db =")]
    if not values:
        raise ValueError("no held iso_db in the isolation output")
    return values


def stress_sample(folder, header, seed):
    """Scale the sample until its zero-code residue is STRESS sigma, then trim it and hold the code."""
    target = STRESS * SIGMA
    factor = 1.0
    for attempt in range(SCALINGS):
        zero = feedthrough.read_figures(run(folder / f"seed_{seed}_zero_{attempt}", scaled_header(header, seed, factor),
                                          "--zero-only"), ("iso_zero_db",))
        magnitude = 10 ** (zero["iso_zero_db"] / 20)
        if abs(magnitude / target - 1) <= TOLERANCE:
            break
        factor *= target / magnitude
        if factor > MAX_FACTOR:
            raise ValueError(f"seed {seed}: needs more than {MAX_FACTOR} times its mismatch, so its residue is not "
                             f"linear enough in the mismatch to stand for a {STRESS} sigma sample")
    else:
        raise ValueError(f"seed {seed}: residue not within {TOLERANCE:.0%} of {STRESS} sigma after {SCALINGS} scalings")
    text = run(folder / f"seed_{seed}_scaled", scaled_header(header, seed, factor))
    figures = feedthrough.read_figures(text, ("iso_zero_db", "trim_code"))
    return seed, factor, figures, held_values(text)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    seeds = [int(seed) for seed in os.environ.get("STRESS_SEEDS", "93,40").split(",")]

    with ThreadPoolExecutor(len(seeds)) as pool:
        results = list(pool.map(lambda seed: stress_sample(folder, header, seed), seeds))

    worst = max(max(held) for _, _, _, held in results)
    for seed, factor, figures, held in results:
        sigmas = 10 ** (figures["iso_zero_db"] / 20) / SIGMA
        print(f"seed {seed}: mismatch x{factor:.3f}, zero {figures['iso_zero_db']:.2f} dB ({sigmas:.2f} sigma), "
              f"code {figures['trim_code']:+.0f}, held " + ", ".join(f"{value:.2f}" for value in held) + " dB")
    print(f"stress_worst_db = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
