"""Post step of the compress bench: gain drop from two settled transients."""

import sys
from pathlib import Path

import numpy as np

from denvmod import post, tone

FREQUENCY_HZ = 24.125e9
CYCLES = 48
SETTLED_DB = 0.05


def window_gains(path, source):
    """Gain 2 vout / vs (s21 with equal port impedances) over the last whole-cycle window and the one before."""
    wave = tone.read_wrdata(path, ["time", "out_diff"])
    time = wave["time"]
    last = np.floor(time[-1] * FREQUENCY_HZ * (1 + 1e-12))
    gains = []
    for start in (last - CYCLES, last - 2 * CYCLES):
        if start < 0:
            raise tone.ToneError(f"{path} holds fewer than {2 * CYCLES} cycles")
        phasor = tone.tone(time, wave["out_diff"], FREQUENCY_HZ, start / FREQUENCY_HZ, CYCLES)
        gains.append(20 * np.log10(2 * abs(phasor) / source))
    return gains


def gain_drop(folder):
    small, small_prior = window_gains(Path(folder) / "small.txt", post.printed(folder, "small_amplitude_v"))
    large, large_prior = window_gains(Path(folder) / "large.txt", post.printed(folder, "lo_amplitude_v"))
    for name, change in (("small", small - small_prior), ("large", large - large_prior)):
        if abs(change) > SETTLED_DB:
            raise tone.ToneError(f"the {name}-drive gain moved {change:+.3f} dB between its last two windows")
    return {"gain_small_tran_db": small, "gain_large_tran_db": large, "gain_drop_db": small - large,
            "small_settling_db": small - small_prior, "large_settling_db": large - large_prior}


if __name__ == "__main__":
    sys.exit(post.main("compress", gain_drop, (tone.ToneError,)))
