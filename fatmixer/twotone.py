"""Two-tone intermodulation: the IF bins, the slopes and the IIP3 extrapolation."""

import math

import numpy as np

SOURCE_OHMS = 50.0

# slope limits of a valid extrapolation, in dB/dB
IM3_SLOPE = 3.0
IM3_SLOPE_TOLERANCE = 0.3
FUNDAMENTAL_SLOPE = 1.0
FUNDAMENTAL_SLOPE_TOLERANCE = 0.1

# resampling grid of the bin
POINTS_PER_NANOSECOND = 2000


def source_amplitude(dbm, ohms=SOURCE_OHMS):
    """Peak EMF of a source that makes dbm of available power into a matched load."""
    return math.sqrt(8.0 * ohms * 1e-3 * 10.0 ** (dbm / 10.0))


def dbv(phasor):
    """Level of a peak phasor in dBV (rms)."""
    magnitude = abs(phasor)
    if magnitude == 0.0:
        return -math.inf
    return 20.0 * math.log10(magnitude / math.sqrt(2.0))


def bin_phasor(time, values, frequency, window):
    """Peak phasor at frequency from a single-bin DFT over the last window seconds.

    The record is resampled onto a uniform grid by linear interpolation. The window must hold
    a whole number of periods of every tone that is read from it, or they leak into each other.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise ValueError(f"time and values must be 1-D and of equal length, got {time.shape} and {values.shape}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("record time must hold at least 2 points and increase")
    if time[-1] - time[0] < window * (1 - 1e-9):
        raise ValueError(f"record spans {(time[-1] - time[0]) * 1e9:.3f} ns, shorter than the {window * 1e9:.3f} ns window")
    periods = frequency * window
    if abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"the {window * 1e9:.3f} ns window holds {periods:.6f} periods of {frequency / 1e6:g} MHz")

    count = int(round(window * 1e9 * POINTS_PER_NANOSECOND))
    grid = time[-1] - window + np.arange(count) * (window / count)
    resampled = np.interp(grid, time, values)
    return 2.0 * np.mean(resampled * np.exp(-2j * np.pi * frequency * grid))


def slope(levels_dbm, values_db):
    """Slope in dB/dB between the lowest and the highest level."""
    low = int(np.argmin(levels_dbm))
    high = int(np.argmax(levels_dbm))
    if levels_dbm[high] == levels_dbm[low]:
        raise ValueError("a slope needs two different levels")
    return (values_db[high] - values_db[low]) / (levels_dbm[high] - levels_dbm[low])


def iip3_dbm(level_dbm, fundamental_db, im3_db):
    """Input intercept per tone: IIP3 = P_in + (P_fund - P_im3) / 2."""
    return level_dbm + (fundamental_db - im3_db) / 2.0


def valid(im3_slope, fundamental_slope):
    """Whether the product grows as third-order intermodulation and the fundamental as a linear gain."""
    return (abs(im3_slope - IM3_SLOPE) <= IM3_SLOPE_TOLERANCE
            and abs(fundamental_slope - FUNDAMENTAL_SLOPE) <= FUNDAMENTAL_SLOPE_TOLERANCE)
