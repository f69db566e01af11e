"""Post step of the powerup bench: bias settling after a supply ramp with the LO off, and the level of an LO window after it."""

import sys
from pathlib import Path

import numpy as np

from denvmod import post, tone
from denvmod.startup import last_above, settled_from

FREQUENCY_HZ = 24.125e9
LOAD_OHM = 100.0
CURRENT_BAND = 0.01
NODE_BAND_V = 1e-3
SETTLED_SHARE = 0.2
RAMP_S = 1e-9
IREF_COMPLIANCE_V = 0.75
WINDOW_CYCLES = 48
SETTLED_DB = 0.05
NODES = {"line": "line_v", "vb_drv": "vb_drv_v", "vb_vga": "vb_vga_v", "iref": "iref_v"}
BIAS_COLUMNS = ["time", "supply_ma", *NODES.values()]


def bias_settling(wave, operating_point):
    """Settling of the supply current and the bias nodes against the operating point, and the iref pin's overshoot.

    operating_point maps supply_ma and every column of NODES to its value at the operating point.
    """
    columns = ("supply_ma", *NODES.values())
    time, current, *nodes = post.waveform(wave, columns)
    if time[0] < 0 or time[0] > RAMP_S:
        raise post.PostError(f"the waveform starts at {time[0] * 1e9:.3g} ns, not within the supply ramp")
    targets = [operating_point.get(column, np.nan) for column in columns]
    if not (np.all(np.isfinite(targets)) and targets[0] > 0):
        raise post.PostError(f"operating point {operating_point} is no bias")

    # each settled over the last share of the run
    traces = [("supply", current, CURRENT_BAND * targets[0])]
    traces += [(name, node, NODE_BAND_V) for name, node in zip(NODES, nodes)]
    latest_s = (1 - SETTLED_SHARE) * time[-1]
    result = {}
    for (name, trace, band), target in zip(traces, targets):
        settled_s = settled_from(time, trace, target, band)
        if np.isinf(settled_s):
            raise post.PostError(f"{name} ends the {time[-1] * 1e9:.4g} ns run outside its band")
        if settled_s > latest_s:
            raise post.PostError(f"{name} settles at {settled_s * 1e9:.4g} ns, after the first "
                                 f"{1 - SETTLED_SHARE:.0%} of the {time[-1] * 1e9:.4g} ns run")
        result[f"{name}_settled_ns"] = settled_s * 1e9

    iref = nodes[list(NODES).index("iref")]
    peak = np.argmax(current)
    return {
        "powerup_ns": max(result.values()),
        **result,
        "supply_peak_ma": current[peak],
        "supply_peak_ns": time[peak] * 1e9,
        "iref_peak_v": float(np.max(iref)),
        "iref_above_compliance_ns": last_above(time, iref, IREF_COMPLIANCE_V) * 1e9,
    }


def amplitude(time, value, start_s, cycles, frequency=FREQUENCY_HZ, harmonics=5):
    """Amplitude of the fundamental over whole cycles, fitted to the samples with their harmonics and offset.

    The fit reads the solver's own points, because linear interpolation between steps of up to
    2 ps reads a 24 GHz tone up to 0.07 dB low.
    """
    stop_s = start_s + cycles / frequency
    inside = (time >= start_s) & (time <= stop_s * (1 + 1e-12))
    if start_s < time[0] or stop_s > time[-1] * (1 + 1e-12) or np.count_nonzero(inside) < 4 * harmonics + 2:
        raise post.PostError(f"window {start_s:.4g} to {stop_s:.4g} s is outside the waveform or too sparse")
    phase = 2 * np.pi * frequency * time[inside]
    basis = [np.ones_like(phase)]
    for harmonic in range(1, harmonics + 1):
        basis += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    weights = np.linalg.lstsq(np.column_stack(basis), value[inside], rcond=None)[0]
    return float(np.hypot(weights[1], weights[2]))


def settled_level(time, value, start_s=0.0, frequency=FREQUENCY_HZ):
    """Output level in dBm over the last whole-cycle window counted from start_s, and its move from the window before."""
    time, value = post.waveform({"time": time, "value": value}, ("value",))
    cycles = np.floor((time[-1] - start_s) * frequency * (1 + 1e-12))
    levels = []
    for first in (cycles - WINDOW_CYCLES, cycles - 2 * WINDOW_CYCLES):
        begin = start_s + first / frequency
        if first < 0 or begin < time[0]:
            raise post.PostError(f"the window from {start_s * 1e9:.4g} ns holds fewer than "
                                 f"{2 * WINDOW_CYCLES} whole cycles")
        peak = amplitude(time, value, begin, WINDOW_CYCLES, frequency)
        if peak <= 0:
            raise post.PostError("no output tone in the window")
        levels.append(10 * np.log10(peak ** 2 / (2 * LOAD_OHM) / 1e-3))
    change_db = levels[0] - levels[1]
    if abs(change_db) > SETTLED_DB:
        raise post.PostError(f"the output level moved {change_db:+.3f} dB between its last two windows")
    return levels[0], change_db


def rf_window(window, reference, lo_on_s, powerup_s, supply_op_ma):
    """Level of the LO window after the ramp against the level from the operating point."""
    time, out_diff, current = post.waveform(window, ("out_diff", "supply_ma"))
    if powerup_s >= lo_on_s:
        raise post.PostError(f"the lo starts at {lo_on_s * 1e9:.4g} ns, before the bias settles "
                             f"at {powerup_s * 1e9:.4g} ns")
    if abs(time[0] - lo_on_s) > 1 / FREQUENCY_HZ:
        raise post.PostError(f"the window starts at {time[0] * 1e9:.4g} ns, not at the lo start")
    supply_error = current[0] / supply_op_ma - 1
    if abs(supply_error) > CURRENT_BAND:
        raise post.PostError(f"the supply current is {100 * supply_error:+.2f} % off its operating point "
                             f"when the lo starts")
    level, change = settled_level(time, out_diff, lo_on_s)
    reference_time, reference_out = post.waveform(reference, ("out_diff",))[:2]
    reference_level, reference_change = settled_level(reference_time, reference_out)
    return {
        "lo_on_ns": lo_on_s * 1e9,
        "lo_on_supply_error_pct": 100 * supply_error,
        "rf_level_dbm": level,
        "reference_level_dbm": reference_level,
        "rf_level_error_db": level - reference_level,
        "rf_settling_db": change,
        "reference_settling_db": reference_change,
    }


def figures(folder):
    folder = Path(folder)
    operating_point = {"supply_ma": post.printed(folder, "supply_op_ma")}
    for name, column in NODES.items():
        operating_point[column] = post.printed(folder, f"{name}_op_v")
    bias = bias_settling(tone.read_wrdata(folder / "bias.txt", BIAS_COLUMNS), operating_point)

    window = tone.read_wrdata(folder / "window.txt", ["time", "out_diff", "supply_ma"])
    reference = tone.read_wrdata(folder / "reference.txt", ["time", "out_diff"])
    lo_on_s = post.printed(folder, "lo_on_ns") * 1e-9
    rf = rf_window(window, reference, lo_on_s, bias["powerup_ns"] * 1e-9, operating_point["supply_ma"])
    return {**bias, **rf}


if __name__ == "__main__":
    sys.exit(post.main("powerup", figures, (tone.ToneError,)))
