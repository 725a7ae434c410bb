#!/usr/bin/env python3
"""The trim rows on the transistors with long converged fits, and the testbench's error against a converged reference."""

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from fatmixer import feedthrough, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
LARGEST = 3

# settings run on the checked samples' points beside the reference
CHECKS = ("tighter", "longer", *feedthrough.ATTEMPTS)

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
            if name == "reference" and run_code == code and point != feedthrough.TRIM_POINT]
    worst = max(held, key=lambda item: abs(item[1]))[0]
    return [(0, feedthrough.TRIM_POINT), (code, feedthrough.TRIM_POINT), (code, worst)]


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
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "feedthrough.py"), *options],
                          env=environment, capture_output=True, text=True)
    (folder / "feedthrough.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{folder.name}: {done.stderr.strip()}")
    return done.stdout


def bound_main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    seeds, workers = feedthrough.sample_settings(os.environ)
    typical = os.environ.get("SIGNOFF_CORNER") == "tt"
    headers = {seed: feedthrough.sample_header(header, seed) for seed in seeds}

    # zero-code residues with the testbench's settings, to choose the samples
    with ThreadPoolExecutor(workers) as pool:
        outputs = pool.map(lambda seed: run(folder / f"zero_{seed:06d}", headers[seed], ["--zero-only"]), seeds)
        residues = {seed: feedthrough.read_figures(text, ("iso_zero_db",))["iso_zero_db"]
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
                    job = pool.submit(measure, seed, 0, feedthrough.TRIM_POINT, settings)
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
        print(f"trim_median_gain_db = {trim.median_gain(zero_db, trimmed_db):.3f}")
    if typical and 0 in results:
        print(f"iso_floor_db = {max(results[0]['iso_db']):.3f}")
        print(f"floor_testbench_error = {testbench_error(results[0]):.3e}")
    if failures:
        for failure in failures:
            print(f"failed: {failure}", file=sys.stderr)
        raise RuntimeError(f"{len(failures)} run(s) failed")


# the trim rows on the transistors: the search steered at the reference's settings, every compared value
# at that one precision, then the zero and kept codes again with a 96-period fit at a 64 ns stop
STEER = "reference"
LONG = "long"

# the largest, a median and the smallest zero-code residue of signoff's 11 samples at tt (run AA)
CHECKED = (11, 4, 5)
CHECK_SETTINGS = ("longest", "long_ground")


@dataclasses.dataclass
class Sample:
    search: object
    zero: complex
    trimmed: complex
    held: list


class Runs:
    """Single feedthrough runs, each an isolation process of its own on a shared pool of workers."""

    def __init__(self, folder, headers, workers):
        self.folder = folder
        self.headers = headers
        self.pool = ThreadPoolExecutor(workers)
        self.jobs = {}
        self.lock = threading.Lock()

    def submit(self, seed, settings, code, point):
        key = (seed, settings, code, point)
        with self.lock:
            if key not in self.jobs:
                self.jobs[key] = self.pool.submit(self._run, *key)
            return self.jobs[key]

    def value(self, seed, settings, code, point):
        return self.submit(seed, settings, code, point).result()[0]

    def _run(self, seed, settings, code, point):
        label = f"{sample_name(seed)}_{settings}_{code:+d}_{point[0]:g}_{point[1]:g}"
        text = run(self.folder / label, self.headers[seed],
                   ["--measure", str(code), f"{point[0]:g}", f"{point[1]:g}", settings])
        figures = parse(text)
        key = (settings, code, point)
        if key not in figures["phasors"]:
            raise ValueError(f"{label}: no phasor in the isolation output")
        value, cpu = figures["phasors"][key], figures["cpu"][key]
        print(f"run {sample_name(seed)} {settings} {code:+d} {point[0]:g} {point[1]:g} "
              f"{value.real:.6e} {value.imag:.6e} {cpu:.1f}", flush=True)
        return value, cpu

    def cpu(self):
        return sum(job.result()[1] for job in self.jobs.values() if job.done() and not job.exception())


def sample_name(seed):
    return f"sample_{seed:06d}" if seed else "nominal"


def trim_sample(runs, seed):
    """The production search at the reference's settings, its zero and kept codes again with the long fit,
    and the kept code held at the four extremes; the mismatch-free circuit is held with the long fit too."""
    point = feedthrough.TRIM_POINT
    runs.submit(seed, LONG, 0, point)
    for code in (0, trim.FULL_SCALE, -trim.FULL_SCALE):
        runs.submit(seed, STEER, code, point)
    zero, plus, minus = (runs.value(seed, STEER, code, point) for code in (0, trim.FULL_SCALE, -trim.FULL_SCALE))
    for code in trim.neighbours(zero, plus, minus)[1]:
        runs.submit(seed, STEER, code, point)
    result = trim.search(lambda code: runs.value(seed, STEER, code, point))
    runs.submit(seed, LONG, result.code, point)
    holding = LONG if seed == 0 else STEER
    for held in feedthrough.EXTREMES:
        runs.submit(seed, holding, result.code, held)
    if seed in CHECKED:
        for settings in CHECK_SETTINGS:
            runs.submit(seed, settings, result.code, point)
    trimmed = runs.value(seed, LONG, result.code, point)
    held = [(point, trimmed)] + [(held, runs.value(seed, holding, result.code, held)) for held in feedthrough.EXTREMES]
    return Sample(result, runs.value(seed, LONG, 0, point), trimmed, held)


def convergence(runs, kept):
    """Differences of the long fit from the longest fit and from the moved ground, at the zero and kept codes."""
    differences = []
    for seed in CHECKED:
        for code in sorted({0, kept[seed]}):
            value = runs.value(seed, LONG, code, feedthrough.TRIM_POINT)
            for settings in CHECK_SETTINGS:
                other = runs.value(seed, settings, code, feedthrough.TRIM_POINT)
                differences.append((seed, code, settings, value, abs(other - value)))
    return differences


def trim_rows_main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if os.environ.get("SIGNOFF_CORNER") != "tt":
        raise ValueError("the trim rows are taken at tt alone")
    seeds, workers = feedthrough.sample_settings(os.environ)
    missing = [seed for seed in CHECKED if seed not in seeds]
    if missing:
        raise ValueError(f"the convergence check needs samples {', '.join(map(str, missing))}")
    headers = {seed: feedthrough.sample_header(header, seed) for seed in seeds}
    headers[0] = header

    # the checks of the zero code go first, because the 128 ns runs are the longest
    runs = Runs(folder, headers, workers)
    for seed in CHECKED:
        for settings in CHECK_SETTINGS:
            runs.submit(seed, settings, 0, feedthrough.TRIM_POINT)
    results, failures = {}, []
    with ThreadPoolExecutor(len(seeds) + 1) as samples:
        jobs = {seed: samples.submit(trim_sample, runs, seed) for seed in CHECKED + tuple(
            seed for seed in [*seeds, 0] if seed not in CHECKED)}
        for seed, job in jobs.items():
            try:
                results[seed] = job.result()
            except (RuntimeError, ValueError) as error:
                failures.append(f"{sample_name(seed)}: {error}")
    differences = []
    try:
        if all(seed in results for seed in CHECKED):
            differences = convergence(runs, {seed: results[seed].search.code for seed in CHECKED})
    except (RuntimeError, ValueError) as error:
        failures.append(f"convergence check: {error}")
    runs.pool.shutdown()

    # convergence: the largest difference is the bound of every figure below
    for seed, code, settings, value, difference in differences:
        print(f"{sample_name(seed)} code {code:+d}: long fit {abs(value):.4e} at "
              f"{math.degrees(math.atan2(value.imag, value.real)):.1f} deg, {settings} differs by {difference:.2e}")
    bound = max((item[4] for item in differences), default=math.nan)
    print(f"trim_bound = {bound:.3e}")

    # samples, each gain with the bound on both sides
    for seed in [*seeds, 0]:
        if seed not in results:
            continue
        sample = results[seed]
        gain = trim.trim_figures(sample.zero, sample.trimmed, bound)[0] if math.isfinite(bound) else math.nan
        steered = dict(sample.search.measured)
        print(f"{sample_name(seed)} search: zero {abs(steered[0]):.3e}, code {sample.search.code:+d}, "
              f"trimmed {abs(sample.search.value):.3e}, predicted {sample.search.predicted:+.2f}")
        print(f"{sample_name(seed)}: zero {abs(sample.zero):.3e} ({trim.iso_db(sample.zero):.2f} dB), "
              f"code {sample.search.code:+d}, trimmed {abs(sample.trimmed):.3e} ({trim.iso_db(sample.trimmed):.2f} dB), "
              f"gain {trim.iso_db(sample.zero) - trim.iso_db(sample.trimmed):.2f} dB, "
              f"with the bound {trim.gain_text(gain)}; "
              "held " + ", ".join(f"{trim.iso_db(value):.2f}" for _, value in sample.held[1:]) + " dB")

    # figures
    if all(seed in results for seed in seeds) and math.isfinite(bound):
        zero = [results[seed].zero for seed in seeds]
        trimmed = [results[seed].trimmed for seed in seeds]
        share, median = trim.trim_rows(zero, trimmed, bound)
        print(f"trim_hit_share = {share:.4f}")
        print(f"trim_median_gain_db = {median:.3f}")
        share, median = trim.trim_rows(zero, trimmed, 0.0)
        print(f"trim_hit_share_unbounded = {share:.4f}")
        print(f"trim_median_gain_unbounded_db = {median:.3f}")
        held = [value for seed in seeds for _, value in results[seed].held]
        print(f"iso_db = {trim.iso_db(max(abs(value) for value in held)):.3f}")
    if 0 in results:
        held = [value for _, value in results[0].held]
        print(f"iso_floor_db = {trim.iso_db(max(abs(value) for value in held)):.3f}")
        if math.isfinite(bound):
            print(f"iso_floor_bounded_db = {trim.iso_db(max(trim.bounded(value, bound) for value in held)):.3f}")
    print(f"cpu_minutes = {runs.cpu() / 60:.1f}")
    if failures:
        for failure in failures:
            print(f"failed: {failure}", file=sys.stderr)
        raise RuntimeError(f"{len(failures)} sample(s) failed")


def main():
    if "--bound" in sys.argv[1:]:
        bound_main()
    else:
        trim_rows_main()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"converged: {error}", file=sys.stderr)
        sys.exit(1)
