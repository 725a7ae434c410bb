#!/usr/bin/env python3
"""Block runs at the corner, the model's figures, and the transistors' own conversion gain."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fatmixer.blocks import BlockError, figures, require, run_block


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    found, values = figures(folder, header, netlist, temperature)
    for name, value in found.items():
        print(f"{name} = {value:.4f}")

    transistors = run_block(folder, "convert", header, netlist, values)
    cg_transistors, = require(transistors, "convert", "cg_transistors_db")
    print(f"cg_transistors_db = {cg_transistors:.4f}")
    print(f"cg_error_signed_db = {found['cg_db'] - cg_transistors:.4f}")
    print(f"cg_error_db = {abs(found['cg_db'] - cg_transistors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
