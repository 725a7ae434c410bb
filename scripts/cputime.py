"""CPU time of each testbench of a sign-off run, taken from /proc while the run goes on.

signoff starts every bench in a folder of its own under ROOT/build/signoff/NAME/spec/BENCH/..., and a
command bench and everything that it starts carry that folder in SIGNOFF_DIR, while a deck bench's
ngspice runs in it. Every process whose SIGNOFF_DIR or working folder lies under ROOT is sampled each
PERIOD seconds, and its own user and system time at the last sample is charged to the bench of that
folder (children are sampled as processes of their own, so nothing is counted twice). A process's last
PERIOD before it ends is lost, and a process that ends before its first sample is not seen, so the
figures are a little low. The watch ends after a fixed number of samples, or after IDLE samples in a
row without a process of the run once one was seen.

python3 scripts/cputime.py ROOT OUT [--period 0.5] [--idle 1200] [--samples 40000]
"""

import argparse
import collections
import os
import pathlib
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")


def own_times(pid):
    """Start time (ticks since boot) and own user plus system CPU seconds of a process, or None."""
    try:
        text = pathlib.Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    fields = text[text.rindex(")") + 2:].split()
    # fields[0] is the state (field 3 of proc(5)); utime and stime are fields 14 and 15, starttime 22
    return int(fields[19]), (int(fields[11]) + int(fields[12])) / TICK


def folder_of(pid, root):
    """The bench folder of a process: its SIGNOFF_DIR, else its working folder, if under root."""
    try:
        environ = pathlib.Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
    except OSError:
        environ = []
    for entry in environ:
        if entry.startswith(b"SIGNOFF_DIR="):
            path = entry.partition(b"=")[2].decode(errors="replace")
            if path.startswith(root):
                return path
    try:
        cwd = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    return cwd if cwd.startswith(root) else None


def bench_of(folder, root):
    """NAME/BENCH for a folder ROOT/build/signoff/NAME/spec/BENCH/..., NAME/other for the rest of a
    sign-off folder, and "rest of the run" for the rest (make, pytest, the layout, signoff itself)."""
    parts = pathlib.PurePath(os.path.relpath(folder, root)).parts
    if len(parts) >= 3 and parts[:2] == ("build", "signoff"):
        if len(parts) >= 5 and parts[3] in ("spec", "faults"):
            return f"{parts[2]}/{parts[3]}/{parts[4]}"
        return f"{parts[2]}/other"
    return "rest of the run"


def watch(root, period, idle_limit, samples):
    seen = {}  # (pid, start) -> [bench, cpu seconds]
    idle = 0
    own = str(os.getpid())
    for _ in range(samples):
        found = False
        for entry in os.listdir("/proc"):
            # the watch itself is never a process of the run, even when started in its folder
            if not entry.isdigit() or entry == own:
                continue
            times = own_times(entry)
            if times is None:
                continue
            key = (entry, times[0])
            if key not in seen:
                folder = folder_of(entry, root)
                if folder is None:
                    continue
                seen[key] = [bench_of(folder, root), 0.0]
            seen[key][1] = times[1]
            found = True
        idle = 0 if found else idle + 1
        if seen and idle >= idle_limit:
            break
        time.sleep(period)
    totals = collections.Counter()
    for bench, cpu in seen.values():
        totals[bench] += cpu
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("root", type=pathlib.Path, help="the project's root of the run that is watched")
    parser.add_argument("out", type=pathlib.Path, help="file for the table of CPU minutes")
    parser.add_argument("--period", type=float, default=0.5)
    parser.add_argument("--idle", type=int, default=1200, help="samples without a process that end the watch")
    parser.add_argument("--samples", type=int, default=40000, help="samples at the most")
    options = parser.parse_args()
    root = str(options.root.resolve())
    totals = watch(root, options.period, options.idle, options.samples)
    if not totals:
        print(f"cputime: no process of {root} was seen", file=sys.stderr)
        sys.exit(1)
    lines = [f"# CPU minutes by testbench, sampled every {options.period:g} s from /proc (scripts/cputime.py)"]
    lines += [f"{bench}\t{cpu / 60:.1f}" for bench, cpu in sorted(totals.items())]
    lines.append(f"total\t{sum(totals.values()) / 60:.1f}")
    options.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
