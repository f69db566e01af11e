"""Post step of the function benches: states in sector, recovery, settling and drift after each load."""

import re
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
SETTLE_FINE_DEG = 0.3
STATE_BITS = ["d_state0", "d_state1", "d_state2", "d_state3"]
EVENT_NODES = ["d_clk", "d_load", *STATE_BITS]
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path, names):
    """Value changes of one-bit wires in a VCD file: {name: [(time in s, 0 or 1), ...]}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise tone.ToneError(f"unreadable event file {path}: {error}") from error
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise tone.ToneError(f"{path}: no timescale")
    tick = int(scale.group(1)) * UNITS[scale.group(2)]
    codes = {code: name for code, name in re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text)}
    missing = sorted(set(names) - set(codes.values()))
    if missing:
        raise tone.ToneError(f"{path}: no wire {', '.join(missing)}")
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    changes = {name: [] for name in codes.values()}
    now = 0.0
    for word in body.split():
        if word in ("$dumpvars", "$end"):
            continue
        if word.startswith("#") and word[1:].isdigit():
            now = int(word[1:]) * tick
        elif word[0] in "01" and word[1:] in codes:
            changes[codes[word[1:]]].append((now, int(word[0])))
        else:
            raise tone.ToneError(f"{path}: unreadable value change {word!r}")
    return {name: changes[name] for name in names}


def value_at(changes, time):
    """The value of a wire just before time."""
    value = None
    for when, level in changes:
        if when >= time:
            break
        value = level
    return value


def loads(events):
    """(time, state) of every rising clock edge with load high."""
    result = []
    previous = 0
    for time, level in events["d_clk"]:
        if level == 1 and previous == 0 and value_at(events["d_load"], time) == 1:
            bits = [value_at(events[name], time) for name in STATE_BITS]
            if None in bits:
                raise tone.ToneError(f"state undefined at the load at {time * 1e9:.2f} ns")
            result.append((time, sum(bit << index for index, bit in enumerate(bits))))
        previous = level
    return result


def last_cycle_end(end):
    """Index of the last whole cycle boundary before end; a boundary at end itself is left out,
    so that no window reaches the next slot."""
    return int(np.floor(end * FREQUENCY_HZ - 1e-6))


def whole_cycles_before(end, cycles):
    return (last_cycle_end(end) - cycles) / FREQUENCY_HZ


def deviation(phasor, reference, state):
    """Phase error in degrees and level in dB of one state against the state 0 reference."""
    error = (np.degrees(np.angle(phasor / reference)) - STEP_DEG * state + 180) % 360 - 180
    return error, 20 * np.log10(abs(phasor) / abs(reference))


def in_sector(phasor, reference, state):
    error, level = deviation(phasor, reference, state)
    return abs(error) <= SECTOR_DEG and abs(level) <= AMPLITUDE_DB


def per_state(wave, schedule):
    """One row a load: state, load time, settled phase error and level, recovery time, the
    times until the phase stays within SETTLE_DEG and SETTLE_FINE_DEG of the settled phase,
    and the span of the phase of single cycles over the settled window (drift)."""
    time, out = wave["time"], wave["out_diff"]
    if not schedule or schedule[0][1] != 0:
        raise tone.ToneError(f"the first load must be state 0, loads found: {schedule}")
    ends = [start for start, _ in schedule[1:]] + [time[-1]]
    period = 1 / FREQUENCY_HZ
    settled = []
    for (start, state), end in zip(schedule, ends):
        window = whole_cycles_before(end, SETTLED_CYCLES)
        if window < start:
            raise tone.ToneError(f"slot of state {state} at {start * 1e9:.2f} ns is too short")
        settled.append(tone.tone(time, out, FREQUENCY_HZ, window, SETTLED_CYCLES))
    reference = settled[0]

    rows = []
    for (start, state), end, phasor in zip(schedule, ends, settled):
        last = last_cycle_end(end)
        last_out = last_off = last_off_fine = start
        window_phases = []
        for index in range(int(np.ceil(start * FREQUENCY_HZ - 1e-6)), last):
            cycle = index / FREQUENCY_HZ
            now = tone.tone(time, out, FREQUENCY_HZ, cycle, 1)
            turned = abs(np.degrees(np.angle(now / phasor)))
            if not in_sector(now, reference, state):
                last_out = cycle + period
            if turned > SETTLE_DEG:
                last_off = cycle + period
            if turned > SETTLE_FINE_DEG:
                last_off_fine = cycle + period
            if index >= last - SETTLED_CYCLES:
                window_phases.append(np.degrees(np.angle(now / phasor)))
        error, level = deviation(phasor, reference, state)
        rows.append({"state": state, "load_ns": start * 1e9, "phase_err_deg": error, "level_db": level,
                     "drift_deg": float(np.ptp(window_phases)), "in_sector": int(in_sector(phasor, reference, state)),
                     "recovery_ns": (last_out - start) * 1e9, "phase_settle_ns": (last_off - start) * 1e9,
                     "phase_settle_fine_ns": (last_off_fine - start) * 1e9})
    return rows


def summary(rows):
    """Figures over the loads, and the RMS errors and least level over the last load of every state
    as the states bench defines them (state 0 the phase and level reference, gain against the mean).
    Levels are relative only: at 4 ps steps the trapezoidal rule detunes the tanks, so an absolute
    level from this bench reads low."""
    last = {row["state"]: row for row in rows}
    errors = np.array([last[state]["phase_err_deg"] for state in sorted(last)])
    levels = np.array([last[state]["level_db"] for state in sorted(last)])
    return {"states_loaded": len({row["state"] for row in rows}),
            "states_in_sector": len({row["state"] for row in rows if row["in_sector"]}),
            "recovery_ns": max(row["recovery_ns"] for row in rows),
            "phase_settle_ns": max(row["phase_settle_ns"] for row in rows),
            "phase_settle_fine_ns": max(row["phase_settle_fine_ns"] for row in rows),
            "phase_drift_deg": max(row["drift_deg"] for row in rows),
            "rms_phase_err_deg": float(np.sqrt(np.mean(errors ** 2))),
            "rms_gain_err_db": float(np.sqrt(np.mean((levels - levels.mean()) ** 2))),
            "level_min_db": float(levels.min())}


def write_table(path, rows):
    columns = list(rows[0])
    lines = [",".join(columns)]
    for row in rows:
        lines.append(",".join(f"{row[column]:.6g}" for column in columns))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """{state: row} from a function_states.csv."""
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise tone.ToneError(f"unreadable state table {path}: {error}") from error
    columns = lines[0].split(",")
    rows = {}
    for line in lines[1:]:
        values = line.split(",")
        if len(values) != len(columns):
            raise tone.ToneError(f"{path}: a row of {len(values)} values under {len(columns)} columns")
        try:
            row = dict(zip(columns, map(float, values)))
        except ValueError as error:
            raise tone.ToneError(f"{path}: {error}") from error
        rows[int(row["state"])] = row
    return rows


def compare(first, second):
    """Greatest phase, level and drift distance of any state between two function runs, with its
    states, and the greatest drift of each run."""
    if set(first) != set(second):
        raise tone.ToneError(f"the runs loaded other states: {sorted(first)} and {sorted(second)}")
    phase = {state: abs((first[state]["phase_err_deg"] - second[state]["phase_err_deg"] + 180) % 360 - 180)
             for state in first}
    level = {state: abs(first[state]["level_db"] - second[state]["level_db"]) for state in first}
    drift = {state: abs(first[state]["drift_deg"] - second[state]["drift_deg"]) for state in first}
    worst_phase = max(phase, key=phase.get)
    worst_level = max(level, key=level.get)
    worst_drift = max(drift, key=drift.get)
    return {"phase_distance_deg": phase[worst_phase], "phase_distance_state": worst_phase,
            "level_distance_db": level[worst_level], "level_distance_state": worst_level,
            "drift_distance_deg": drift[worst_drift], "drift_distance_state": worst_drift,
            "drift_first_deg": max(row["drift_deg"] for row in first.values()),
            "drift_second_deg": max(row["drift_deg"] for row in second.values())}


def distinct_times(wave):
    """The waveform without points that repeat the time before them. ngspice steps down to
    1e-21 s at the edges of the line bridges, below the 11 digits that wrdata prints."""
    keep = np.concatenate([[True], np.diff(wave["time"]) != 0])
    return {name: values[keep] for name, values in wave.items()}


def figures(folder):
    wave = distinct_times(tone.read_wrdata(Path(folder) / "function.txt", ["time", "out_diff"]))
    post.waveform(wave, ["out_diff"])
    schedule = loads(read_vcd(Path(folder) / "function.vcd", EVENT_NODES))
    rows = per_state(wave, schedule)
    write_table(Path(folder) / "function_states.csv", rows)
    return summary(rows)


def main(argv):
    if argv[:1] == ["compare"] and len(argv) == 3:
        try:
            distance = compare(*(read_table(Path(folder) / "function_states.csv") for folder in argv[1:]))
        except tone.ToneError as error:
            print(f"function compare: {error}", file=sys.stderr)
            return 1
        for name, value in distance.items():
            print(f"{name} = {value:.6g}")
        return 0
    return post.main("function", figures, (tone.ToneError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
