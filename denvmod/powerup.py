"""Post step of the powerup bench: time from the start of the supply ramp until the output amplitude settles."""

import sys
from pathlib import Path

import numpy as np

from denvmod import post, tone

FREQUENCY_HZ = 24.125e9
BAND_DB = 0.5
WINDOW_CYCLES = 48
SETTLED_DB = 0.05
LOAD_OHM = 100.0


def cycle_levels(time, value, frequency=FREQUENCY_HZ):
    """Output level in dBV (peak) of every whole LO cycle from t = 0, and the end time of each cycle.

    A run with uic writes no point at t = 0, so a cycle that starts before the first point gets no
    level (nan) and counts as unsettled.
    """
    cycles = int(np.floor(time[-1] * frequency * (1 + 1e-12)))
    starts = np.arange(cycles) / frequency
    levels = np.full(cycles, np.nan)
    for cycle in np.flatnonzero(starts >= time[0]):
        levels[cycle] = abs(tone.tone(time, value, frequency, starts[cycle], 1))
    with np.errstate(divide="ignore"):
        return starts + 1 / frequency, 20 * np.log10(levels)


def settling(time, value, frequency=FREQUENCY_HZ):
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[0] < 0 or time[0] >= 1 / frequency:
        raise tone.ToneError("the waveform must start within one cycle of the supply ramp at t = 0")
    cycles = int(np.floor(time[-1] * frequency * (1 + 1e-12)))
    if cycles < 3 * WINDOW_CYCLES:
        raise tone.ToneError(f"the run holds {cycles} whole cycles, fewer than {3 * WINDOW_CYCLES}")

    # settled level and its last move
    last_start = (cycles - WINDOW_CYCLES) / frequency
    prior_start = (cycles - 2 * WINDOW_CYCLES) / frequency
    last = abs(tone.tone(time, value, frequency, last_start, WINDOW_CYCLES))
    prior = abs(tone.tone(time, value, frequency, prior_start, WINDOW_CYCLES))
    if last <= 0 or prior <= 0:
        raise tone.ToneError("no output tone in the last two windows")
    settled_db = 20 * np.log10(last)
    change_db = settled_db - 20 * np.log10(prior)
    if abs(change_db) > SETTLED_DB:
        raise tone.ToneError(f"the output level moved {change_db:+.3f} dB between its last two windows, "
                             f"so the run ends before the output settles")

    # last whole cycle outside the band
    ends, levels = cycle_levels(time, value, frequency)
    outside = np.flatnonzero(~(np.abs(levels - settled_db) <= BAND_DB))
    settle_s = ends[outside[-1]] if outside.size else 0.0
    if settle_s > prior_start * (1 + 1e-9):
        raise tone.ToneError(f"the output left the {BAND_DB} dB band at {settle_s * 1e9:.3f} ns, "
                             f"inside the last two windows")

    return {
        "powerup_ns": settle_s * 1e9,
        "out_dbm": 10 * np.log10(last ** 2 / (2 * LOAD_OHM) / 1e-3),
        "settling_db": change_db,
    }


def figures(folder):
    wave = tone.read_wrdata(Path(folder) / "powerup.txt", ["time", "out_diff"])
    return settling(wave["time"], wave["out_diff"])


if __name__ == "__main__":
    sys.exit(post.main("powerup", figures, (tone.ToneError,)))
