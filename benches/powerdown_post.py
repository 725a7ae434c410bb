#!/usr/bin/env python3
"""Power-down figures from the final node voltages of the four runs in run.log."""

import collections
import os
import pathlib
import sys

FLOAT_LIMIT = 0.05
PINS = ("ifp", "ifn")


def figures(lines):
    finals = collections.defaultdict(dict)
    supply = {}
    for line in lines:
        words = line.split()
        if len(words) == 5 and words[0] == "final":
            finals[(words[1], words[2])][words[3]] = float(words[4])
        elif len(words) == 5 and words[0] == "supply":
            supply[(words[1], words[2])] = -float(words[3]) - float(words[4])

    runs = [(lo, start) for lo in ("on", "off") for start in ("vss", "vdd")]
    missing = [run for run in runs if run not in finals or run not in supply]
    if missing:
        raise ValueError(f"runs missing from the log: {missing}")
    nodes = sorted(finals[runs[0]])
    if any(sorted(finals[run]) != nodes for run in runs):
        raise ValueError("the runs report different nodes")

    floating = set()
    for lo in ("on", "off"):
        low, high = finals[(lo, "vss")], finals[(lo, "vdd")]
        for node in nodes:
            if abs(high[node] - low[node]) > FLOAT_LIMIT:
                floating.add(node)
        for pin in PINS:
            if max(low[pin], high[pin]) > FLOAT_LIMIT:
                floating.add(pin)

    idd = max(supply[("on", "vss")], supply[("on", "vdd")])
    return idd * 1e6, sorted(floating)


def main():
    log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    idd_ua, floating = figures(log.read_text(errors="replace").splitlines())
    for node in floating:
        print(f"floating: {node}")
    print(f"idd_ua = {idd_ua:.4f}")
    print(f"floating_nodes = {len(floating)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"powerdown_post: {error}", file=sys.stderr)
        sys.exit(1)
