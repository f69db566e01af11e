"""Post step of the compress bench: gain drop from two settled transients."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from denvmod import tone

FREQUENCY_HZ = 24.125e9
CYCLES = 48


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise tone.ToneError(f"run.log has {len(found)} values of {name}")
    return float(found[0])


def amplitude(path):
    wave = tone.read_wrdata(path, ["time", "out_diff"])
    time = wave["time"]
    start = (np.floor(time[-1] * FREQUENCY_HZ * (1 + 1e-12)) - CYCLES) / FREQUENCY_HZ
    return abs(tone.tone(time, wave["out_diff"], FREQUENCY_HZ, start, CYCLES))


def gain_drop(folder):
    log = (Path(folder) / "run.log").read_text()
    small_source = printed(log, "small_amplitude_v")
    large_source = printed(log, "lo_amplitude_v")
    # s21 = 2 vout / vs with equal port impedances
    small = 20 * np.log10(2 * amplitude(Path(folder) / "small.txt") / small_source)
    large = 20 * np.log10(2 * amplitude(Path(folder) / "large.txt") / large_source)
    return {"gain_small_tran_db": small, "gain_large_tran_db": large, "gain_drop_db": small - large}


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("compress: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        result = gain_drop(folder)
    except (tone.ToneError, OSError) as error:
        print(f"compress: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
