#!/usr/bin/env python3
"""The isolation testbench's whole procedure at converged settings, beside the testbench's own settings."""

import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import isolation
import trimstats
from fatmixer import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
LARGEST = 3

# settings run on the checked samples' points beside the reference
CHECKS = ("tighter", "longer", *isolation.ATTEMPTS)

NUMBER = r"-?[0-9.]+(?:e[-+]?\d+)?"
PHASOR = re.compile(rf"(\w+) ([-+]\d+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})")
NAMED = re.compile(rf"(\w+) = ({NUMBER})")


def parse(text):
    """Figures of one isolation run: values by name, iso_db as a list, phasors and CPU seconds by (settings, code, point)."""
    figures = {"iso_db": [], "phasors": {}, "cpu": {}}
    for line in text.splitlines():
        line = line.strip()
        match = NAMED.fullmatch(line)
        if match and match.group(1) == "iso_db":
            figures["iso_db"].append(float(match.group(2)))
        elif match:
            figures[match.group(1)] = float(match.group(2))
        match = PHASOR.fullmatch(line)
        if match:
            name, code, vdd, temp, real, imag, cpu = match.groups()
            key = (name, int(code), (float(vdd), float(temp)))
            figures["phasors"][key] = complex(float(real), float(imag))
            figures["cpu"][key] = float(cpu)
    return figures


def require(figures, names):
    for name in names:
        if name not in figures:
            raise ValueError(f"{name} missing from the isolation output")
    if not figures["iso_db"]:
        raise ValueError("no iso_db in the isolation output")
    if not any(key[0] == "reference" for key in figures["phasors"]):
        raise ValueError("no reference phasor in the isolation output")


def testbench_error(figures, full_scale=False):
    """Largest difference of the testbench's settings from the reference over the runs of one sample.

    The full-scale codes only steer the search, unless the search keeps one, so they are left out
    unless asked for, and the error is that of the zero code and of the codes that can be trimmed
    and held.
    """
    errors = []
    for (name, code, point), value in figures["phasors"].items():
        steering = abs(code) == trim.FULL_SCALE and code != figures.get("trim_code")
        if name == "reference" and steering == full_scale:
            other = figures["phasors"].get(("testbench", code, point))
            if other is None:
                raise ValueError(f"no testbench run for code {code} at {point}")
            errors.append(abs(other - value))
    return max(errors)


def check_points(figures):
    """The zero code, the trimmed code at the trim point and its worst held value."""
    code = int(figures["trim_code"])
    held = [(point, value) for (name, run_code, point), value in figures["phasors"].items()
            if name == "reference" and run_code == code and point != isolation.TRIM_POINT]
    worst = max(held, key=lambda item: abs(item[1]))[0]
    return [(0, isolation.TRIM_POINT), (code, isolation.TRIM_POINT), (code, worst)]


def largest(residues, count=LARGEST):
    """Seeds of the count largest zero-code residues, largest first."""
    if len(residues) < count:
        raise ValueError(f"need at least {count} residues, got {len(residues)}")
    return sorted(residues, key=lambda seed: -residues[seed])[:count]


def for_check(residues):
    """The largest residue, a median one and the smallest."""
    ordered = largest(residues, len(residues))
    return [ordered[0], ordered[len(ordered) // 2], ordered[-1]]


def run(folder, header, options):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "isolation.py"), *options],
                          env=environment, capture_output=True, text=True)
    (folder / "isolation.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{folder.name}: {done.stderr.strip()}")
    return done.stdout


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    seeds, workers = trimstats.settings(os.environ)
    typical = os.environ.get("SIGNOFF_CORNER") == "tt"
    headers = {seed: trimstats.sample_header(header, seed) for seed in seeds}

    # zero-code residues with the testbench's settings, to choose the samples
    with ThreadPoolExecutor(workers) as pool:
        outputs = pool.map(lambda seed: run(folder / f"zero_{seed:06d}", headers[seed], ["--zero-only"]), seeds)
        residues = {seed: trimstats.read_figures(text, ("iso_zero_db",))["iso_zero_db"]
                    for seed, text in zip(seeds, outputs)}
    checked = for_check(residues) if typical else []
    chosen = checked + [seed for seed in seeds if seed not in checked] if typical else largest(residues)
    if typical:
        chosen.append(0)
        headers[0] = header

    def name(seed):
        return f"sample_{seed:06d}" if seed else "nominal"

    def measure(seed, code, point, settings):
        label = f"{name(seed)}_{settings}_{code:+d}_{point[0]:g}_{point[1]:g}"
        return run(folder / label, headers[seed], ["--measure", str(code), f"{point[0]:g}", f"{point[1]:g}", settings])

    # the reference runs, then the checks and the cheaper arrangements on the chosen samples' points
    results = {}
    checks = {}
    failures = []
    with ThreadPoolExecutor(workers) as pool:
        pending = {}
        for seed in chosen:
            if seed in checked:
                for settings in CHECKS:
                    job = pool.submit(measure, seed, 0, isolation.TRIM_POINT, settings)
                    pending[job] = ("check", seed, f"{settings} code 0")
            pending[pool.submit(run, folder / name(seed), headers[seed], ["--reference"])] = ("reference", seed, "")
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for job in done:
                kind, seed, what = pending.pop(job)
                try:
                    figures = parse(job.result())
                    if kind == "reference":
                        require(figures, ("trim_code", "iso_zero_db", "trim_gain_db", "trim_hit"))
                except (RuntimeError, ValueError) as error:
                    failures.append(f"{name(seed)} {kind} {what}: {error}")
                    continue
                if kind == "check":
                    checks.setdefault(seed, {"phasors": {}, "cpu": {}})
                    checks[seed]["phasors"].update(figures["phasors"])
                    checks[seed]["cpu"].update(figures["cpu"])
                    continue
                results[seed] = figures
                if seed in checked:
                    for code, point in check_points(figures)[1:]:
                        for settings in CHECKS:
                            job = pool.submit(measure, seed, code, point, settings)
                            pending[job] = ("check", seed, f"{settings} code {code} at {point}")

    # samples
    for seed in chosen:
        if seed not in results:
            continue
        figures = results[seed]
        print(f"{name(seed)}: zero {figures['iso_zero_db']:.2f} dB, code {figures['trim_code']:+.0f}, "
              f"gain {figures['trim_gain_db']:.2f} dB, held " + ", ".join(f"{v:.2f}" for v in figures["iso_db"])
              + f" dB, testbench error {testbench_error(figures):.2e}, "
              f"{sum(value for key, value in figures['cpu'].items() if key[0] == 'reference'):.0f} CPU s")

    # convergence and the cheaper arrangements, against the reference on the same points
    errors = {settings: [] for settings in CHECKS}
    cpu = {settings: [] for settings in CHECKS}
    for seed in checked:
        if seed not in results:
            continue
        for code, point in check_points(results[seed]):
            value = results[seed]["phasors"][("reference", code, point)]
            for settings in CHECKS:
                other = checks.get(seed, {"phasors": {}})["phasors"].get((settings, code, point))
                if other is None:
                    failures.append(f"{name(seed)}: no {settings} run for code {code} at {point}")
                    continue
                errors[settings].append(abs(other - value))
                cpu[settings].append(checks[seed]["cpu"][(settings, code, point)])
                print(f"{name(seed)} {settings} code {code:+d} at {point[0]:g} V {point[1]:g} C: reference "
                      f"{value.real:+.4e}{value.imag:+.4e}j, error {abs(other - value):.2e}")
    reference_cpu = [value for figures in results.values() for key, value in figures["cpu"].items()
                     if key[0] == "reference"]
    testbench_cpu = [value for figures in results.values() for key, value in figures["cpu"].items()
                     if key[0] == "testbench"]

    # figures
    samples = [seed for seed in chosen if seed and seed in results]
    if samples:
        print(f"iso_db = {max(max(results[seed]['iso_db']) for seed in samples):.3f}")
        print(f"testbench_error = {max(testbench_error(results[seed]) for seed in samples):.3e}")
        print(f"full_scale_testbench_error = {max(testbench_error(results[seed], True) for seed in samples):.3e}")
    if reference_cpu and testbench_cpu:
        print(f"reference_run_cpu_s = {sum(reference_cpu) / len(reference_cpu):.1f}")
        print(f"testbench_run_cpu_s = {sum(testbench_cpu) / len(testbench_cpu):.1f}")
    for settings in CHECKS:
        if errors[settings]:
            print(f"{settings}_error = {max(errors[settings]):.3e}")
            print(f"{settings}_run_cpu_s = {sum(cpu[settings]) / len(cpu[settings]):.1f}")
    if typical and all(seed in results for seed in seeds):
        hits = [results[seed]["trim_hit"] for seed in seeds]
        print(f"trim_hit = {sum(hits) / len(hits):.4f}")
        zero_db = [results[seed]["iso_zero_db"] for seed in seeds]
        trimmed_db = [results[seed]["iso_zero_db"] - results[seed]["trim_gain_db"] for seed in seeds]
        print(f"trim_median_gain_db = {trimstats.median_gain(zero_db, trimmed_db):.3f}")
    if typical and 0 in results:
        print(f"iso_floor_db = {max(results[0]['iso_db']):.3f}")
        print(f"floor_testbench_error = {testbench_error(results[0]):.3e}")
    if failures:
        for failure in failures:
            print(f"failed: {failure}", file=sys.stderr)
        raise RuntimeError(f"{len(failures)} run(s) failed")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"converged: {error}", file=sys.stderr)
        sys.exit(1)
