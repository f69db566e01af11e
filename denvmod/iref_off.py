"""Post step of the iref_off bench: supply current with iref at 0, before iref arrives and after it is removed."""

import sys
from pathlib import Path

import numpy as np

from denvmod import post, tone

OFF_WINDOW_S = 1e-6
ON_WINDOW_S = 0.5e-6
ON_BAND = 0.05
DRIVE_LOW = 0.01
DRIVE_HIGH = 0.99
SWEEP_STEP_MAX_UA = 10.0
SWEEP_END_UA = 150.0
COLUMNS = ["time", "supply_ma", "iref_v", "drive_ua"]
SWEEP_COLUMNS = ["iref_ua", "supply_ma"]


def window_mean(time, value, start, stop):
    """Time-weighted mean of value from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def check_operating_point(supply_op_ma):
    if not (np.isfinite(supply_op_ma) and supply_op_ma > 0):
        raise post.PostError(f"operating point of {supply_op_ma} mA is no bias")


def drive_edges(time, drive):
    """Last low time before iref arrives, first and last high times, and first low time after it is removed."""
    peak = np.max(drive)
    if not peak > 0:
        raise post.PostError("the iref drive never turns on")
    low = drive <= DRIVE_LOW * peak
    high = drive >= DRIVE_HIGH * peak

    rise = np.argmax(~low)
    if rise == 0:
        raise post.PostError("the iref drive is on from the start of the run")
    first_high = np.argmax(high)
    last_high = high.size - 1 - np.argmax(high[::-1])
    if not np.all(high[first_high:last_high + 1]):
        raise post.PostError("the iref drive drops while it is on")
    if np.all(~low[last_high:]):
        raise post.PostError("the iref drive is still on at the end of the run")
    fall = last_high + np.argmax(low[last_high:])
    if not np.all(low[fall:]):
        raise post.PostError("the iref drive turns on a second time")
    return time[rise - 1], time[first_high], time[last_high], time[fall]


def transient(wave, supply_op_ma):
    # waveform and reference checks
    time, current, iref, drive = post.waveform(wave, ("supply_ma", "iref_v", "drive_ua"))
    check_operating_point(supply_op_ma)

    # windows before iref arrives, while it is on and after it is removed
    arrival, high_from, high_until, removal = drive_edges(time, drive)
    end = time[-1]
    if arrival - OFF_WINDOW_S < time[0]:
        raise post.PostError(f"iref arrives at {arrival * 1e6:.4g} us, within the first {OFF_WINDOW_S * 1e6:g} us")
    if high_until - ON_WINDOW_S < high_from:
        raise post.PostError(f"iref is on for {(high_until - high_from) * 1e6:.4g} us, "
                             f"less than {ON_WINDOW_S * 1e6:g} us")
    if end - OFF_WINDOW_S < removal:
        raise post.PostError(f"the run ends {(end - removal) * 1e6:.4g} us after iref is removed, "
                             f"less than {OFF_WINDOW_S * 1e6:g} us")

    zero_start = window_mean(time, current, arrival - OFF_WINDOW_S, arrival) / supply_op_ma
    on = window_mean(time, current, high_until - ON_WINDOW_S, high_until) / supply_op_ma
    removed = window_mean(time, current, end - OFF_WINDOW_S, end) / supply_op_ma

    # the off figures mean nothing unless iref did bring the macro to its operating point
    if abs(on - 1) > ON_BAND:
        raise post.PostError(f"with iref on, the supply reaches {on:.4g} of its operating point")

    return {
        "zero_start_share": zero_start,
        "on_share": on,
        "removed_share": removed,
        "iref_pin_peak_v": float(np.max(iref)),
    }


def sweep(wave, supply_op_ma):
    iref = np.asarray(wave["iref_ua"], dtype=float)
    current = np.asarray(wave["supply_ma"], dtype=float)
    if not (np.all(np.isfinite(iref)) and np.all(np.isfinite(current))):
        raise post.PostError("the sweep holds a value that is not a number")
    check_operating_point(supply_op_ma)
    if iref.size >= 2 and np.all(np.diff(iref) < 0):
        iref, current = iref[::-1], current[::-1]
    if iref.size < 2 or np.any(np.diff(iref) <= 0):
        raise post.PostError("iref does not run one way through the sweep")
    if abs(iref[0]) > 1e-9:
        raise post.PostError(f"the sweep starts at {iref[0]:.4g} uA, not at 0")
    if iref[-1] < SWEEP_END_UA * (1 - 1e-9):
        raise post.PostError(f"the sweep ends at {iref[-1]:.4g} uA, short of {SWEEP_END_UA:g} uA")
    if np.max(np.diff(iref)) > SWEEP_STEP_MAX_UA * (1 + 1e-9):
        raise post.PostError(f"the sweep steps {np.max(np.diff(iref)):.4g} uA, more than {SWEEP_STEP_MAX_UA:g} uA")
    return {
        "supply_rise_min_ua": float(np.min(np.diff(current))) * 1e3,
        "sweep_zero_share": current[0] / supply_op_ma,
    }


def figures(folder):
    supply_op_ma = post.printed(folder, "supply_op_ma")
    folder = Path(folder)
    result = sweep(tone.read_wrdata(folder / "iref_sweep.txt", SWEEP_COLUMNS), supply_op_ma)
    result.update(transient(tone.read_wrdata(folder / "iref_off.txt", COLUMNS), supply_op_ma))
    return result


if __name__ == "__main__":
    sys.exit(post.main("iref_off", figures, (tone.ToneError,)))
