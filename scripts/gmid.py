#!/usr/bin/env python3

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent

DEVICES = [
    ("nfet_01v8", "n", [0.15, 0.3, 0.5, 1.0]),
    ("nfet_01v8_lvt", "n", [0.5, 1.0]),
    ("pfet_01v8", "p", [0.15, 0.5, 1.0]),
]

WIDTH = 10.0
FINGERS = 2
DIFFUSION = 0.29
VGS_STEP = 0.01
VGS_MAX = 1.8
VDS_POINTS = [0.3, 0.9]
SUMMARY_VDS = 0.3
SUMMARY_GM_ID = [8, 10, 12, 15]

CORNERS = {
    "tt": {"fet": "tt", "res": "nom", "cap": "nom", "rescap": "res_typical__cap_typical", "temp": 27},
    "ss": {"fet": "ss", "res": "high", "cap": "high", "rescap": "res_high__cap_high", "temp": -40},
    "ff": {"fet": "ff", "res": "low", "cap": "low", "rescap": "res_low__cap_low", "temp": 85},
}

OP_PARAMS = ["id", "gm", "gds", "vdsat", "cgg", "cgso", "cgdo", "cgbo"]
COLUMNS = ["vgs", "vds", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "vdsat"]


class GmidError(Exception):
    pass


def regenerate_command(corner):
    if corner == "tt":
        return "make gmid (python3 scripts/gmid.py)"
    return f"python3 scripts/gmid.py --corner {corner}"


def model_header(corner):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise GmidError(f"combined SKY130 models not found at {combined} (check PDK_ROOT)")

    setup = CORNERS[corner]
    files = [
        f"continuous/parameters_fet_{setup['fet']}.spice",
        f"continuous/parameters_res_{setup['res']}.spice",
        f"continuous/parameters_cap_{setup['cap']}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{setup['fet']}.spice",
        f"corners/{setup['fet']}/specialized_cells.spice",
        f"rescap/{setup['rescap']}.spice",
        f"rescap/{setup['rescap']}__lin.spice",
    ]

    lines = [f"* sky130A {corner} at {setup['temp']} C, mismatch off"]
    for name in ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                 "process_mc_factor=1", "mismatch_factor=1"]:
        lines.append(f".param {name}")
    for name in files:
        path = combined / name
        if not path.is_file():
            raise GmidError(f"model file missing: {path}")
        lines.append(f".include {path}")
    lines.append(".option seed=1")
    lines.append(f".temp {setup['temp']}")
    return "\n".join(lines) + "\n"


def diffusion_geometry():
    finger_width = WIDTH / FINGERS
    drains = (FINGERS + 1) // 2
    sources = (FINGERS + 2) // 2
    return {
        "ad": drains * finger_width * DIFFUSION,
        "as": sources * finger_width * DIFFUSION,
        "pd": 2 * drains * (finger_width + DIFFUSION),
        "ps": 2 * sources * (finger_width + DIFFUSION),
    }


def sweep_file(vds):
    return f"sweep_vds{vds:.1f}.txt"


def write_deck(path, device, polarity, length):
    model = f"sky130_fd_pr__{device}"
    internal = f"@m.xm1.m{model}"
    sign = 1 if polarity == "n" else -1
    geometry = diffusion_geometry()
    sizes = " ".join(f"{key}={value:.4g}" for key, value in geometry.items())
    vectors = " ".join(f"{internal}[{name}]" for name in OP_PARAMS)

    # pfet is swept with source and body at ground and negative gate and drain
    lines = [
        f"* gm/ID sweep {device} L={length}",
        ".include header.spice",
        f"xm1 d g 0 0 {model} l={length} w={WIDTH:g} nf={FINGERS} {sizes}",
        f"vd d 0 {sign * VDS_POINTS[0]:g}",
        "vg g 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"save {vectors}",
    ]
    for vds in VDS_POINTS:
        lines += [
            f"alter vd dc={sign * vds:g}",
            f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
            f"wrdata {sweep_file(vds)} {vectors}",
        ]
    lines += [".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def run_ngspice(folder):
    if shutil.which("ngspice") is None:
        raise GmidError("ngspice not found on PATH")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise GmidError(f"ngspice failed in {folder} (exit {result.returncode})\n{tail}")

    # batch mode can exit with status 0 after an error in the control block
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise GmidError(f"ngspice reported errors in {folder}\n" + "\n".join(errors[:10]))


def read_sweep(path):
    if not path.is_file():
        raise GmidError(f"ngspice printed no data: {path} missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise GmidError(f"cannot parse {path}: {error}") from error

    expected = int(round(VGS_MAX / VGS_STEP)) + 1
    if data.shape != (expected, len(OP_PARAMS) + 1):
        raise GmidError(f"{path} holds {data.shape}, expected ({expected}, {len(OP_PARAMS) + 1})")
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path} contains non-finite values")

    sweep = {"vgs": np.abs(data[:, 0])}
    for index, name in enumerate(OP_PARAMS):
        sweep[name] = data[:, index + 1]
    return sweep


def derive(sweep, vds):
    current = np.abs(sweep["id"])
    gm = np.abs(sweep["gm"])
    gds = np.abs(sweep["gds"])
    if np.any(current <= 0) or np.any(gds <= 0):
        raise GmidError(f"zero drain current or output conductance at VDS={vds}")

    # op cgg is intrinsic only, so the overlap terms are added back for the total gate load
    gate_cap = sweep["cgg"] + sweep["cgso"] + sweep["cgdo"] + sweep["cgbo"]
    if np.any(gate_cap <= 0):
        raise GmidError(f"non-positive gate capacitance at VDS={vds}")

    return {
        "vgs": sweep["vgs"],
        "vds": np.full_like(current, vds),
        "id_per_um": current / WIDTH,
        "gm_id": gm / current,
        "gm_gds": gm / gds,
        "ft_ghz": gm / (2 * math.pi * gate_cap) / 1e9,
        "vdsat": np.abs(sweep["vdsat"]),
    }


def characterize(device, polarity, length, corner, run_root):
    folder = run_root / corner / f"{device}_L{length:.2f}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "header.spice").write_text(model_header(corner))
    write_deck(folder / "deck.spice", device, polarity, length)
    run_ngspice(folder)

    table = {name: [] for name in COLUMNS}
    for vds in VDS_POINTS:
        rows = derive(read_sweep(folder / sweep_file(vds)), vds)
        for name in COLUMNS:
            table[name].append(rows[name])
    return {name: np.concatenate(parts) for name, parts in table.items()}


def write_table(path, table, device, polarity, length, corner):
    setup = CORNERS[corner]
    bias = "source and body at 0" if polarity == "n" else "vgs and vds hold VSG and VSD, source and body at 0"
    lines = [
        f"# generated by scripts/gmid.py, regenerate with {regenerate_command(corner)}",
        f"# sky130_fd_pr__{device} W={WIDTH:g} nf={FINGERS} L={length} corner {corner} "
        f"{setup['temp']} C, {bias}",
        ",".join(COLUMNS),
    ]
    for index in range(len(table["vgs"])):
        lines.append(",".join([
            f"{table['vgs'][index]:.2f}",
            f"{table['vds'][index]:.2f}",
            f"{table['id_per_um'][index]:.4e}",
            f"{table['gm_id'][index]:.3f}",
            f"{table['gm_gds'][index]:.2f}",
            f"{table['ft_ghz'][index]:.4g}",
            f"{table['vdsat'][index]:.4f}",
        ]))
    path.write_text("\n".join(lines) + "\n")


def crossings(gm_id, target):
    above = gm_id[:-1] >= target
    below = gm_id[1:] < target
    return np.nonzero(above & below)[0]


def at_gm_id(table, vds, target):
    mask = np.isclose(table["vds"], vds)
    gm_id = table["gm_id"][mask]

    # the last falling crossing is taken because the short pfet has a gm/ID hump in moderate inversion
    found = crossings(gm_id, target)
    if len(found) == 0:
        return None
    index = found[-1]
    fraction = (gm_id[index] - target) / (gm_id[index] - gm_id[index + 1])

    def pick(name, log=False):
        low, high = table[name][mask][index:index + 2]
        if log:
            return float(math.exp(math.log(low) + fraction * (math.log(high) - math.log(low))))
        return float(low + fraction * (high - low))

    return {
        "id_per_um": pick("id_per_um", log=True),
        "ft_ghz": pick("ft_ghz"),
        "gm_gds": pick("gm_gds"),
        "vgs": pick("vgs"),
        "crossings": len(found),
    }


def write_summary(path, results, corner):
    setup = CORNERS[corner]
    rows = []
    humps = []
    for device, length, table in results:
        for target in SUMMARY_GM_ID:
            point = at_gm_id(table, SUMMARY_VDS, target)
            if point is None:
                rows.append(f"| {device} | {length} | {target} | out of range | | | |")
                continue
            rows.append(
                f"| {device} | {length} | {target} | {point['id_per_um'] * 1e6:.3g} | "
                f"{point['ft_ghz']:.3g} | {point['gm_gds']:.3g} | {point['vgs']:.3f} |")
            if point["crossings"] > 1:
                humps.append(f"{device} at L = {length} um (gm/ID = {target})")

    lines = [
        f"# gm/ID design tables ({corner}, {setup['temp']} C)",
        "",
        "These tables are generated by scripts/gmid.py with ngspice and the SKY130 combined "
        f"models, and are regenerated with `{regenerate_command(corner).split(' (')[0]}`.",
        "",
        f"Every device is simulated at W = {WIDTH:g} um with nf = {FINGERS}, source and body "
        f"at 0 V, while VGS is swept from 0 to {VGS_MAX} V in {VGS_STEP * 1000:g} mV steps "
        f"at VDS = {' and '.join(f'{vds} V' for vds in VDS_POINTS)}. For the pfet the gate "
        "and drain are taken below the source, and the tables list VSG and VSD.",
        "",
        "## Table columns",
        "",
        "| Column | Unit | Meaning |",
        "|---|---|---|",
        "| vgs | V | gate-source voltage (VSG for the pfet) |",
        "| vds | V | drain-source voltage (VSD for the pfet) |",
        "| id_per_um | A/um | drain current per micron of total width |",
        "| gm_id | 1/V | transconductance efficiency |",
        "| gm_gds | | intrinsic gain |",
        "| ft_ghz | GHz | gm / (2 pi Cgg), with Cgg the intrinsic plus overlap gate capacitance |",
        "| vdsat | V | saturation voltage reported by the model |",
        "",
        f"## Operating points at VDS = {SUMMARY_VDS} V",
        "",
        "Values are interpolated linearly in gm/ID, and logarithmically for the current density.",
        "",
        "| Device | L (um) | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | gm/gds | VGS (V) |",
        "|---|---|---|---|---|---|---|",
    ] + rows
    if humps:
        lines += [
            "",
            "gm/ID does not fall monotonically with VGS for " + ", ".join(humps) + ". "
            "The model shows a hump in moderate inversion there, and the row lists the "
            "crossing at the highest VGS.",
        ]
    path.write_text("\n".join(lines) + "\n")


def plot_nfet(path, results):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("gmid: matplotlib is not installed, skipping the plot")
        return

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for device, length, table in results:
        if device != "nfet_01v8":
            continue
        mask = np.isclose(table["vds"], SUMMARY_VDS)
        axes.semilogx(table["id_per_um"][mask], table["gm_id"][mask], label=f"L = {length} um")
    axes.set_xlabel("ID/W (A/um)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title(f"nfet_01v8, VDS = {SUMMARY_VDS} V, tt 27 C")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Generate SKY130 gm/ID tables with ngspice.")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--out", type=Path, default=REPO / "doc" / "gmid")
    parser.add_argument("--run", type=Path, default=REPO / "build" / "gmid")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    results = []
    try:
        for device, polarity, lengths in DEVICES:
            for length in lengths:
                table = characterize(device, polarity, length, args.corner, args.run)
                name = f"{device}_L{length:.2f}_{args.corner}.csv"
                write_table(args.out / name, table, device, polarity, length, args.corner)
                results.append((device, length, table))
                print(f"gmid: wrote {args.out / name}")

        summary = "summary.md" if args.corner == "tt" else f"summary_{args.corner}.md"
        write_summary(args.out / summary, results, args.corner)
        print(f"gmid: wrote {args.out / summary}")
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1

    if args.corner == "tt":
        plot_nfet(args.out / "nfet_gmid.png", results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
