"""Post step of the startup bench: time from the start of the supply ramp until the bias reaches its operating point."""

import sys
from pathlib import Path

import numpy as np

from denvmod import post, tone

CURRENT_BAND = 0.01
LINE_BAND_V = 1e-3
SETTLED_SHARE = 0.2
RAMP_S = 1e-9
IREF_HIGH_V = 0.75
COLUMNS = ["time", "supply_ma", "line_v", "iref_v"]


def settled_from(time, value, target, band):
    """First time after which value stays within band of target, interpolated at the last exit."""
    excess = np.abs(value - target) - band
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last == time.size - 1:
        return np.inf
    share = excess[last] / (excess[last] - excess[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


def last_above(time, value, level):
    """Last time value is above level, interpolated at the fall; 0 if it never is."""
    above = np.flatnonzero(value > level)
    if above.size == 0:
        return 0.0
    last = above[-1]
    if last == time.size - 1:
        raise post.PostError(f"the iref pin ends the run above {level} V")
    share = (value[last] - level) / (value[last] - value[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


def startup(wave, supply_op_ma, line_op_v):
    # waveform and reference checks
    time, current, line, iref = post.waveform(wave, ("supply_ma", "line_v", "iref_v"))
    if time[0] < 0 or time[0] > RAMP_S:
        raise post.PostError(f"the waveform starts at {time[0] * 1e9:.3g} ns, not within the supply ramp")
    if not (np.isfinite(supply_op_ma) and supply_op_ma > 0 and np.isfinite(line_op_v)):
        raise post.PostError(f"operating point of {supply_op_ma} mA and {line_op_v} V is no bias")

    # both settled over the last share of the run
    current_s = settled_from(time, current, supply_op_ma, CURRENT_BAND * supply_op_ma)
    line_s = settled_from(time, line, line_op_v, LINE_BAND_V)
    latest_s = (1 - SETTLED_SHARE) * time[-1]
    for name, settled_s in (("supply current", current_s), ("bias line", line_s)):
        if np.isinf(settled_s):
            raise post.PostError(f"the {name} ends the {time[-1] * 1e9:.4g} ns run outside its band")
        if settled_s > latest_s:
            raise post.PostError(f"the {name} settles at {settled_s * 1e9:.4g} ns, after the first "
                                 f"{1 - SETTLED_SHARE:.0%} of the {time[-1] * 1e9:.4g} ns run")

    return {
        "startup_ns": max(current_s, line_s) * 1e9,
        "final_error_pct": 100 * (current[-1] / supply_op_ma - 1),
        "iref_peak_v": float(np.max(iref)),
        "iref_high_ns": last_above(time, iref, IREF_HIGH_V) * 1e9,
    }


def figures(folder):
    supply_op_ma = post.printed(folder, "supply_op_ma")
    line_op_v = post.printed(folder, "line_op_v")
    wave = tone.read_wrdata(Path(folder) / "startup.txt", COLUMNS)
    return startup(wave, supply_op_ma, line_op_v)


if __name__ == "__main__":
    sys.exit(post.main("startup", figures, (tone.ToneError,)))
