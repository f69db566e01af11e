"""Post step of the compress bench: gain drop from two settled transients."""

import sys
from pathlib import Path

import numpy as np

from denvmod import post, tone

FREQUENCY_HZ = 24.125e9
CYCLES = 48


def amplitude(path):
    wave = tone.read_wrdata(path, ["time", "out_diff"])
    time = wave["time"]
    start = (np.floor(time[-1] * FREQUENCY_HZ * (1 + 1e-12)) - CYCLES) / FREQUENCY_HZ
    return abs(tone.tone(time, wave["out_diff"], FREQUENCY_HZ, start, CYCLES))


def gain_drop(folder):
    small_source = post.printed(folder, "small_amplitude_v")
    large_source = post.printed(folder, "lo_amplitude_v")
    # s21 = 2 vout / vs with equal port impedances
    small = 20 * np.log10(2 * amplitude(Path(folder) / "small.txt") / small_source)
    large = 20 * np.log10(2 * amplitude(Path(folder) / "large.txt") / large_source)
    return {"gain_small_tran_db": small, "gain_large_tran_db": large, "gain_drop_db": small - large}


if __name__ == "__main__":
    sys.exit(post.main("compress", gain_drop, (tone.ToneError,)))
