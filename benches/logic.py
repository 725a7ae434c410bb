#!/usr/bin/env python3
"""Self-checking testbench and reset test of the decoder in Icarus, and the testbench on its gate netlist."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "fm_ctrl.sv"
NETLIST = ROOT / "build" / "ctrl" / "fm_ctrl.v"
TESTBENCH = ROOT / "benches" / "fm_ctrl_tb.sv"
RESET_TESTBENCH = ROOT / "benches" / "fm_ctrl_reset_tb.sv"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
TOOLS = ("iverilog", "vvp")

VECTORS = 64
RESET_CASES = 2

FIGURE = re.compile(r"([A-Za-z_]\w*) = (.*)")


class LogicError(RuntimeError):
    pass


# parsing

def read_counts(text, names, source):
    """Counts printed as 'name = number', each of the names exactly once."""
    counts = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{source}: cannot parse '{line.strip()}'")
        if name in counts:
            raise LogicError(f"{source}: {name} printed twice")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise LogicError(f"{source}: no {', '.join(missing)} line in its output")
    return counts


def bench_failures(text, source="fm_ctrl_tb"):
    """Mismatching combinations of the self-checking testbench, which must have applied every one."""
    counts = read_counts(text, ("vectors", "failures"), source)
    if counts["vectors"] != VECTORS:
        raise LogicError(f"{source}: applied {counts['vectors']} combinations, not {VECTORS}")
    return counts["failures"]


def reset_counts(text, source="fm_ctrl_reset_tb"):
    """Unknown and known but wrong outputs of the reset test."""
    counts = read_counts(text, ("cases", "unknown_outputs", "wrong_outputs"), source)
    if counts["cases"] != RESET_CASES:
        raise LogicError(f"{source}: ran {counts['cases']} cases, not {RESET_CASES}")
    return counts["unknown_outputs"], counts["wrong_outputs"]


# runs

def run(command, log, what):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise LogicError(f"{what} could not start: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip() or done.stdout.strip()).splitlines()[-5:]
        raise LogicError(f"{what} exited with {done.returncode}, see {log}:\n" + "\n".join(last))
    return done.stdout


def simulate(folder, name, top, sources, defines=()):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-s", top, "-o", str(image), *map(str, sources)],
        folder / f"{name}.compile.log", f"{name}: iverilog")
    return run(["vvp", "-n", str(image)], folder / f"{name}.log", f"{name}: vvp")


def cell_models():
    if not os.environ.get("PDK_ROOT"):
        raise LogicError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / name for name in CELL_MODELS]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise LogicError(f"missing cell models: {', '.join(missing)}")
    return models


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"missing tool: {', '.join(missing)}")
    if not NETLIST.is_file():
        raise LogicError(f"{NETLIST.relative_to(ROOT)} is missing: run 'make ctrl'")
    models = cell_models()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)

    failures = bench_failures(simulate(folder, "rtl", "fm_ctrl_tb", [RTL, TESTBENCH]))
    unknown, wrong = reset_counts(simulate(folder, "reset", "fm_ctrl_reset_tb", [RTL, RESET_TESTBENCH]))

    # the kit's functional models, without timing or power pins
    netlist_failures = bench_failures(
        simulate(folder, "netlist", "fm_ctrl_tb", [*models, NETLIST, TESTBENCH],
                 ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]),
        "fm_ctrl_tb on the gate netlist")

    print(f"{'run':<10} {'failures':>9} {'unknown':>8}")
    print(f"{'rtl':<10} {failures:9d} {'':>8}")
    print(f"{'reset':<10} {wrong:9d} {unknown:8d}")
    print(f"{'netlist':<10} {netlist_failures:9d} {'':>8}")
    # a known but wrong output in power-down is a failure of the decode
    print(f"failures = {failures + wrong}")
    print(f"unknown_outputs = {unknown}")
    print(f"netlist_failures = {netlist_failures}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
