"""Post step of the function bench: states in sector, recovery and phase settling after each load."""

import sys
from pathlib import Path

import numpy as np

from denvmod import post, tone

FREQUENCY_HZ = 24.125e9
STEP_DEG = 22.5
SECTOR_DEG = 11.25
AMPLITUDE_DB = 3.0
SETTLED_CYCLES = 24
SETTLE_DEG = 1.0


def rising_edges(time, value, threshold):
    above = value > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def loads(wave, supply):
    """(time, state) of every rising clock edge with load high."""
    time = wave["time"]
    result = []
    for edge in rising_edges(time, wave["clock"], supply / 2):
        at = np.searchsorted(time, edge)
        if wave["loading"][at] > supply / 2:
            word = sum(1 << bit for bit in range(4) if wave[f"bit{bit}"][at] > supply / 2)
            result.append((edge, word))
    return result


def whole_cycles_before(end, cycles):
    return (np.floor(end * FREQUENCY_HZ * (1 + 1e-12)) - cycles) / FREQUENCY_HZ


def deviation(phasor, reference, state):
    """Phase error in degrees and level in dB of one state against the state 0 reference."""
    error = (np.degrees(np.angle(phasor / reference)) - STEP_DEG * state + 180) % 360 - 180
    return error, 20 * np.log10(abs(phasor) / abs(reference))


def in_sector(phasor, reference, state):
    error, level = deviation(phasor, reference, state)
    return abs(error) <= SECTOR_DEG and abs(level) <= AMPLITUDE_DB


def per_state(wave, supply):
    """One row a load: state, load time, settled phase error and level, recovery time, the
    phase change from the first to the second half of the settled window (drift), and the time
    until the phase stays within SETTLE_DEG of the settled phase."""
    time, out = wave["time"], wave["out_diff"]
    schedule = loads(wave, supply)
    if not schedule or schedule[0][1] != 0:
        raise tone.ToneError(f"the first load must be state 0, loads found: {schedule}")
    ends = [start for start, _ in schedule[1:]] + [time[-1]]
    settled = []
    drift = []
    half = SETTLED_CYCLES // 2
    for (start, state), end in zip(schedule, ends):
        window = whole_cycles_before(end, SETTLED_CYCLES)
        if window < start:
            raise tone.ToneError(f"slot of state {state} at {start * 1e9:.2f} ns is too short")
        settled.append(tone.tone(time, out, FREQUENCY_HZ, window, SETTLED_CYCLES))
        early = tone.tone(time, out, FREQUENCY_HZ, window, half)
        late = tone.tone(time, out, FREQUENCY_HZ, window + half / FREQUENCY_HZ, half)
        drift.append(np.degrees(np.angle(late / early)))
    reference = settled[0]

    rows = []
    for (start, state), end, phasor, moved in zip(schedule, ends, settled, drift):
        first = np.ceil(start * FREQUENCY_HZ) / FREQUENCY_HZ
        last_out = start
        last_off = start
        cycle = first
        while cycle + 1 / FREQUENCY_HZ <= end:
            now = tone.tone(time, out, FREQUENCY_HZ, cycle, 1)
            if not in_sector(now, reference, state):
                last_out = cycle + 1 / FREQUENCY_HZ
            if abs(np.degrees(np.angle(now / phasor))) > SETTLE_DEG:
                last_off = cycle + 1 / FREQUENCY_HZ
            cycle += 1 / FREQUENCY_HZ
        error, level = deviation(phasor, reference, state)
        rows.append({"state": state, "load_ns": start * 1e9, "phase_err_deg": error, "level_db": level,
                     "drift_deg": moved, "in_sector": int(in_sector(phasor, reference, state)),
                     "recovery_ns": (last_out - start) * 1e9, "phase_settle_ns": (last_off - start) * 1e9})
    return rows


def summary(rows):
    return {"states_loaded": len({row["state"] for row in rows}),
            "states_in_sector": len({row["state"] for row in rows if row["in_sector"]}),
            "recovery_ns": max(row["recovery_ns"] for row in rows),
            "phase_settle_ns": max(row["phase_settle_ns"] for row in rows),
            "phase_drift_deg": max(abs(row["drift_deg"]) for row in rows)}


def evaluate(wave, supply):
    return summary(per_state(wave, supply))


def write_table(path, rows):
    columns = list(rows[0])
    lines = [",".join(columns)]
    for row in rows:
        lines.append(",".join(f"{row[column]:.6g}" for column in columns))
    Path(path).write_text("\n".join(lines) + "\n")


def figures(folder):
    columns = ["time", "out_diff", "clock", "loading", "bit0", "bit1", "bit2", "bit3"]
    wave = tone.read_wrdata(Path(folder) / "function.txt", columns)
    rows = per_state(wave, post.printed(folder, "supply_v"))
    write_table(Path(folder) / "function_states.csv", rows)
    return summary(rows)


if __name__ == "__main__":
    sys.exit(post.main("function", figures, (tone.ToneError,)))
