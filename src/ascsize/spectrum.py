import math

import numpy as np

from . import InputError

GRID_POINTS = 8192


def resample(time, values, start, stop, points=GRID_POINTS):
    """Uniform grid over [start, stop), linear between the simulator's time points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise InputError("waveform: time and values must be 1-D and of equal length")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise InputError("waveform: values are not all finite")
    if np.any(np.diff(time) < 0):
        raise InputError("waveform: time is not increasing")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise InputError(f"waveform: window {start:.4g} to {stop:.4g} s is outside the data "
                         f"({time[0]:.4g} to {time[-1]:.4g} s)")
    if points < GRID_POINTS:
        raise InputError(f"spectrum grid of {points} points is below {GRID_POINTS}")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def amplitude(time, values, frequency, start, stop, points=GRID_POINTS):
    """Peak amplitude of one tone over a window that holds a whole number of its periods."""
    cycles = frequency * (stop - start)
    if cycles < 0.5 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise InputError(f"window of {stop - start:.4g} s does not hold a whole number of "
                         f"{frequency:.4g} Hz periods ({cycles:.6g})")
    if frequency >= points / (stop - start) / 2:
        raise InputError(f"{frequency:.4g} Hz is above the grid's Nyquist frequency")
    grid, samples = resample(time, values, start, stop, points)
    phase = 2 * math.pi * frequency * (grid - start)
    return float(2 * abs(np.mean(samples * np.exp(-1j * phase))))


def db(ratio):
    if ratio <= 0:
        raise InputError(f"cannot take dB of {ratio}")
    return 20 * math.log10(ratio)


def open_circuit(dbm, source_ohm):
    """Peak differential open-circuit voltage for an available power in dBm."""
    return math.sqrt(8 * source_ohm * 10 ** (dbm / 10) * 1e-3)


def dbm(peak, ohm):
    """Power of a sinusoid of this peak voltage into ohm, in dBm."""
    if peak <= 0 or ohm <= 0:
        raise InputError("dBm needs a positive amplitude and resistance")
    return 10 * math.log10(peak**2 / (2 * ohm) / 1e-3)
