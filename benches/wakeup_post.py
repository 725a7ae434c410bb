#!/usr/bin/env python3
"""Wake-up time from the 10 MHz IF envelope that wakeup.sp writes."""

import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fatmixer import trim

F_IF = 10e6
RELEASE = 100e-9
FINAL = 200e-9
STEP = 5e-9
TOLERANCE_DB = 1.0


def envelope(time, values, frequency=F_IF, step=STEP):
    """Amplitude over each whole IF period, indexed by the period's end."""
    period = 1.0 / frequency
    ends = numpy.arange(time[0] + period, time[-1] + step / 2, step)
    amplitudes = []
    for end in ends:
        inside = (time >= end - period - 1e-15) & (time <= end + 1e-15)
        amplitudes.append(abs(trim.phasor(time[inside], values[inside], frequency, 1)))
    return ends, numpy.array(amplitudes)


def wake_time(time, values, release=RELEASE, frequency=F_IF, final=FINAL, tolerance_db=TOLERANCE_DB):
    """Time from release until the envelope stays within tolerance of its final amplitude."""
    if time[-1] - final < release + 1.0 / frequency:
        raise ValueError("record too short for a wake-up")
    reference = abs(trim.phasor(time, values, frequency, round(final * frequency)))
    if reference <= 0:
        raise ValueError("no IF signal at the end of the record")
    ends, amplitudes = envelope(time, values, frequency)
    error = numpy.abs(20 * numpy.log10(numpy.maximum(amplitudes, 1e-30) / reference))
    outside = ends[error > tolerance_db]
    settled = outside[-1] if len(outside) else ends[0]
    if settled > time[-1] - final:
        raise ValueError("the envelope does not settle before the final window")
    return max(settled - release, 0.0)


def main():
    record = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "wakeup.txt"
    time, columns = trim.read_record(record)
    print(f"t_wake_us = {wake_time(time, columns[0]) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"wakeup_post: {error}", file=sys.stderr)
        sys.exit(1)
