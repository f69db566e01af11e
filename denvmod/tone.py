"""Phasor of one tone in a transient waveform, over whole cycles."""

import numpy as np


class ToneError(RuntimeError):
    pass


def tone(time, value, frequency, start, cycles, points_per_cycle=64):
    """Complex amplitude A of v(t) = |A| cos(2 pi f t + arg A) over [start, start + cycles / f]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ToneError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ToneError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise ToneError("time is not monotonic")
    if cycles < 1 or int(cycles) != cycles:
        raise ToneError("the window must hold a whole number of cycles")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ToneError(f"window {start:.4g} to {stop:.4g} s is outside the waveform")
    samples = int(cycles * points_per_cycle)
    grid = start + np.arange(samples) * (stop - start) / samples
    resampled = np.interp(grid, time, value)
    return 2.0 * np.mean(resampled * np.exp(-2j * np.pi * frequency * grid))


def read_wrdata(path, columns):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ToneError(f"unreadable waveform file {path}: {error}") from error
    if data.shape[0] == 0 or data.shape[1] != len(names):
        raise ToneError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    found = {}
    for column in columns:
        if column not in names:
            raise ToneError(f"{path}: no column {column}")
        found[column] = data[:, names.index(column)]
    return found
