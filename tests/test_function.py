import re

import numpy as np
import pytest

from denvmod import function, post, stimulus, tone

F = 24.125e9
ORDER = [0, 8, 4, 12, 1, 9, 5, 13, 2, 10, 6, 14, 3, 11, 7, 15]
SLOT = 3e-9


def burst(phase_error=None, level_db=None, late=None, direction=1, order=ORDER, ramp=None, settle=None):
    """Synthetic function-bench output and its loads: a load every 3 ns from 1 ns, 1 ps steps."""
    phase_error = phase_error or {}
    level_db = level_db or {}
    late = late or {}
    time = np.arange(0, 1e-9 + SLOT * len(order), 1e-12)
    out = np.zeros_like(time)
    schedule = []
    for slot, state in enumerate(order):
        start = 1e-9 + SLOT * slot
        schedule.append((start, state))
        inside = (time >= start) & (time < start + SLOT)
        phase = np.radians(direction * 22.5 * state + phase_error.get(state, 0.0))
        amplitude = 0.2 * 10 ** (level_db.get(state, 0.0) / 20)
        # ramp[state] in deg/ns turns the phase through the slot
        turn = np.radians((ramp or {}).get(state, 0.0) * (time - start - 1.5e-9) * 1e9)
        # settle[state] = (step in deg, time constant in s) of a phase that decays to its final value
        step, constant = (settle or {}).get(state, (0.0, 1.0))
        turn += np.radians(step * np.exp(-np.clip(time - start, 0, None) / constant))
        out[inside] = amplitude * np.cos(2 * np.pi * F * time[inside] + phase + turn[inside])
        if state in late:
            wrong = inside & (time < start + late[state])
            out[wrong] = amplitude * np.cos(2 * np.pi * F * time[wrong] + phase + np.pi / 2)
    return {"time": time, "out_diff": out}, schedule


def evaluate(**kwargs):
    return function.summary(function.per_state(*burst(**kwargs)))


def test_all_states_in_sector():
    result = evaluate()
    assert result["states_loaded"] == 16
    assert result["states_in_sector"] == 16
    assert result["recovery_ns"] < 0.05
    assert result["phase_drift_deg"] < 0.01


def test_phase_and_amplitude_misses():
    assert evaluate(phase_error={5: 12.0, 9: -10.0}, level_db={3: -3.5, 7: 2.5})["states_in_sector"] == 14


def test_large_signal_figures():
    # two states 3 deg off in opposite directions, one 1 dB low
    result = evaluate(phase_error={5: 3.0, 9: -3.0}, level_db={3: -1.0})
    assert result["rms_phase_err_deg"] == pytest.approx(np.sqrt(18 / 16), abs=0.02)
    assert result["rms_gain_err_db"] == pytest.approx(np.sqrt((15 / 256 + 225 / 256) / 16), abs=0.01)
    assert result["level_min_db"] == pytest.approx(-1.0, abs=0.02)
    brighter = evaluate(level_db={3: 1.0, 11: -2.0})
    assert brighter["level_min_db"] == pytest.approx(-2.0, abs=0.02)
    assert evaluate(level_db={3: 1.0})["level_min_db"] == pytest.approx(0.0, abs=0.02)


def test_wrong_rotation_fails():
    assert evaluate(direction=-1)["states_in_sector"] == 2


def test_recovery_is_the_slowest_load():
    for late in ({4: 0.3e-9, 6: 0.6e-9}, {6: 0.6e-9, 4: 0.3e-9}):
        assert evaluate(late=late)["recovery_ns"] == pytest.approx(0.6, abs=0.05)


def test_first_load_must_be_the_reference():
    with pytest.raises(tone.ToneError, match="state 0"):
        evaluate(order=[8, 0, 4])


def test_per_state_phase_and_level():
    rows = function.per_state(*burst(phase_error={5: 4.0, 9: -3.0}, level_db={3: -1.5, 12: 0.8}))
    assert [row["state"] for row in rows] == ORDER
    by_state = {row["state"]: row for row in rows}
    assert by_state[5]["phase_err_deg"] == pytest.approx(4.0, abs=0.05)
    assert by_state[9]["phase_err_deg"] == pytest.approx(-3.0, abs=0.05)
    assert by_state[3]["level_db"] == pytest.approx(-1.5, abs=0.01)
    assert by_state[12]["level_db"] == pytest.approx(0.8, abs=0.01)
    assert by_state[0]["phase_err_deg"] == 0 and by_state[0]["level_db"] == 0
    assert abs(by_state[7]["phase_err_deg"]) < 0.05 and abs(by_state[7]["level_db"]) < 0.01


@pytest.mark.parametrize("rate", [2.0, -2.0])
def test_drift_is_the_span_over_the_last_24_cycles(rate):
    # the first and last single-cycle phases of the window are 23 cycles, 0.953 ns, apart
    rows = function.per_state(*burst(ramp={10: rate, 3: rate / 4}))
    by_state = {row["state"]: row for row in rows}
    assert by_state[10]["drift_deg"] == pytest.approx(abs(rate) * 23 / F * 1e9, abs=0.02)
    assert by_state[3]["drift_deg"] == pytest.approx(abs(rate) / 4 * 23 / F * 1e9, abs=0.02)
    assert by_state[5]["drift_deg"] < 0.01
    assert function.summary(rows)["phase_drift_deg"] == pytest.approx(abs(rate) * 23 / F * 1e9, abs=0.02)


@pytest.mark.parametrize("large", [10, 3])
def test_drift_is_the_largest_of_the_loads(large):
    small = 13 - large
    rows = function.per_state(*burst(ramp={large: 1.0, small: 0.4}))
    assert function.summary(rows)["phase_drift_deg"] == pytest.approx(23 / F * 1e9, abs=0.02)


def settling_ns(step_deg, constant_s, within):
    return constant_s * np.log(abs(step_deg) / within) * 1e9


@pytest.mark.parametrize("step", [20.0, -6.0])
def test_phase_settle_known(step):
    rows = function.per_state(*burst(settle={9: (step, 0.3e-9)}))
    by_state = {row["state"]: row for row in rows}
    # a cycle is 0.041 ns, and the first whole cycle starts up to one cycle after the load
    assert by_state[9]["phase_settle_ns"] == pytest.approx(settling_ns(step, 0.3e-9, 1.0), abs=0.06)
    assert by_state[9]["phase_settle_fine_ns"] == pytest.approx(settling_ns(step, 0.3e-9, 0.3), abs=0.06)
    assert by_state[5]["phase_settle_ns"] < 0.05 and by_state[5]["phase_settle_fine_ns"] < 0.05
    result = function.summary(rows)
    assert result["phase_settle_ns"] == pytest.approx(settling_ns(step, 0.3e-9, 1.0), abs=0.06)
    assert result["phase_settle_fine_ns"] == pytest.approx(settling_ns(step, 0.3e-9, 0.3), abs=0.06)


def test_phase_settle_within_tolerance_is_zero():
    result = evaluate(settle={9: (0.25, 0.5e-9)})
    assert result["phase_settle_ns"] < 0.05 and result["phase_settle_fine_ns"] < 0.05


@pytest.mark.parametrize("slow", [4, 6])
def test_phase_settle_is_the_slowest_load(slow):
    # state 4 is loaded before state 6, so the slow one comes first in one case and last in the other
    fast = 10 - slow
    rows = function.per_state(*burst(settle={slow: (20.0, 0.4e-9), fast: (20.0, 0.15e-9)}))
    by_state = {row["state"]: row for row in rows}
    assert by_state[fast]["phase_settle_ns"] == pytest.approx(settling_ns(20.0, 0.15e-9, 1.0), abs=0.06)
    assert function.summary(rows)["phase_settle_ns"] == pytest.approx(settling_ns(20.0, 0.4e-9, 1.0), abs=0.06)
    assert function.summary(rows)["phase_settle_fine_ns"] == pytest.approx(settling_ns(20.0, 0.4e-9, 0.3), abs=0.06)


def write_vcd(path, schedule, end):
    """Clock, load and state wires as ngspice's eprvcd writes them, in fs."""
    changes = []
    for start, state in schedule:
        changes.append((start - 0.5e-9, "\""))
        changes += [(start - 0.5e-9, f"{(state >> bit) & 1}{code}") for bit, code in zip(range(4), "&%$#")]
        changes += [(start, "1!"), (start + 1e-9, "0!")]
    changes = [(time, text if text != "\"" else "1\"") for time, text in changes]
    lines = ["$date today $end", "$version ngspice 45 $end", "$timescale 1 fs $end"]
    for code, name in zip("!\"#$%&", ["d_clk", "d_load", "d_state3", "d_state2", "d_state1", "d_state0"]):
        lines.append(f"$var wire 1 {code} {name} $end")
    lines += ["$enddefinitions $end", "$dumpvars", "0!", "0\"", "0#", "0$", "0%", "0&", "$end"]
    for time in sorted({time for time, _ in changes}):
        lines.append(f"#{round(time * 1e15)}")
        lines += [text for when, text in changes if when == time]
    lines.append(f"#{round(end * 1e15)}")
    path.write_text("\n".join(lines) + "\n")


def write_function_run(folder, wave, schedule, vcd=True):
    data = np.column_stack([wave["time"], wave["out_diff"]])[::2]
    with open(folder / "function.txt", "w") as handle:
        handle.write(" time out_diff\n")
        np.savetxt(handle, data, fmt="%.9e")
    if vcd:
        write_vcd(folder / "function.vcd", schedule, wave["time"][-1])


def test_loads_from_the_event_file(tmp_path):
    schedule = [(1e-9 + SLOT * slot, state) for slot, state in enumerate(ORDER)]
    write_vcd(tmp_path / "function.vcd", schedule, 50e-9)
    found = function.loads(function.read_vcd(tmp_path / "function.vcd", function.EVENT_NODES))
    assert [state for _, state in found] == ORDER
    assert [time for time, _ in found] == pytest.approx([time for time, _ in schedule], abs=1e-15)


def test_clock_edges_without_load_are_not_loads(tmp_path):
    path = tmp_path / "function.vcd"
    write_vcd(path, [(1e-9, 0), (4e-9, 5)], 8e-9)
    text = path.read_text().replace("#500000\n1\"", "#500000\n0\"")
    path.write_text(text)
    found = function.loads(function.read_vcd(path, function.EVENT_NODES))
    assert found == [(pytest.approx(4e-9), 5)]


def test_function_table_is_written(tmp_path):
    write_function_run(tmp_path, *burst(phase_error={6: 2.0}, settle={13: (20.0, 0.3e-9)}))
    result = function.figures(tmp_path)
    assert result["states_in_sector"] == 16
    assert result["phase_settle_ns"] == pytest.approx(settling_ns(20.0, 0.3e-9, 1.0), abs=0.06)
    lines = (tmp_path / "function_states.csv").read_text().splitlines()
    assert lines[0] == ("state,load_ns,phase_err_deg,level_db,drift_deg,in_sector,recovery_ns,"
                        "phase_settle_ns,phase_settle_fine_ns")
    assert len(lines) == 17
    rows = function.read_table(tmp_path / "function_states.csv")
    assert rows[6]["phase_err_deg"] == pytest.approx(2.0, abs=0.1)
    assert rows[13]["phase_settle_fine_ns"] == pytest.approx(settling_ns(20.0, 0.3e-9, 0.3), abs=0.06)


def test_function_missing_waveform_fails(tmp_path):
    wave, schedule = burst()
    write_vcd(tmp_path / "function.vcd", schedule, wave["time"][-1])
    with pytest.raises(tone.ToneError, match="unreadable waveform"):
        function.figures(tmp_path)


def test_function_missing_event_file_fails(tmp_path):
    write_function_run(tmp_path, *burst(), vcd=False)
    with pytest.raises(tone.ToneError, match="unreadable event file"):
        function.figures(tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("$var wire 1 # d_state3 $end\n", "", "no wire d_state3"),
    ("$timescale 1 fs $end", "$timescale 1 parsec $end", "no timescale"),
    ("\n1!\n", "\n1?\n", "unreadable value change"),
])
def test_garbled_event_file_fails(tmp_path, old, new, message):
    write_function_run(tmp_path, *burst())
    path = tmp_path / "function.vcd"
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(tone.ToneError, match=message):
        function.figures(tmp_path)


def test_timescale_is_read(tmp_path):
    path = tmp_path / "function.vcd"
    write_vcd(path, [(1e-9, 0)], 4e-9)
    text = path.read_text().replace("1 fs", "1 ps")
    path.write_text(re.sub(r"^#(\d+)000$", r"#\1", text, flags=re.M))
    found = function.loads(function.read_vcd(path, function.EVENT_NODES))
    assert found[0][0] == pytest.approx(1e-9)


def test_function_garbled_waveform_fails(tmp_path):
    wave, schedule = burst(settle={9: (20.0, 0.3e-9)})
    wave["out_diff"][20000] = np.nan
    write_function_run(tmp_path, wave, schedule)
    with pytest.raises(post.PostError, match="not a number"):
        function.figures(tmp_path)


def test_repeated_times_are_dropped(tmp_path):
    wave, schedule = burst(phase_error={6: 2.0})
    index = 20000
    doubled = {name: np.insert(values, [index + 1, index + 1], values[index]) for name, values in wave.items()}
    assert np.count_nonzero(np.diff(doubled["time"][::2]) == 0) == 1
    write_function_run(tmp_path, doubled, schedule)
    assert function.figures(tmp_path)["states_in_sector"] == 16
    kept = function.distinct_times({"time": np.array([0.0, 1.0, 1.0, 2.0]), "out_diff": np.array([0, 1, 2, 3])})
    assert list(kept["time"]) == [0.0, 1.0, 2.0] and list(kept["out_diff"]) == [0, 1, 3]


def test_falling_time_fails(tmp_path):
    wave, schedule = burst()
    wave["time"] = wave["time"].copy()
    wave["time"][20000] = wave["time"][19980]
    write_function_run(tmp_path, wave, schedule)
    with pytest.raises(post.PostError, match="time does not rise"):
        function.figures(tmp_path)


def test_deck_runs_to_the_end_of_the_stimulus():
    lines = [line.split() for line in open("benches/function.sp") if line.startswith("tran ")]
    assert len(lines) == 1
    assert float(lines[0][2].rstrip("n")) == pytest.approx(stimulus.end_ns())


def test_function_cut_short_fails(tmp_path):
    wave, schedule = burst()
    keep = wave["time"] < 46.5e-9
    write_function_run(tmp_path, {name: value[keep] for name, value in wave.items()}, schedule)
    with pytest.raises(tone.ToneError, match="too short"):
        function.figures(tmp_path)


def test_function_missing_column(tmp_path):
    path = tmp_path / "function.txt"
    path.write_text(" time clock\n 0 0\n 1e-12 0\n")
    with pytest.raises(tone.ToneError, match="out_diff"):
        tone.read_wrdata(path, ["time", "out_diff"])


def table(errors, levels, drifts=None):
    return {state: {"state": state, "phase_err_deg": errors.get(state, 0.0), "level_db": levels.get(state, 0.0),
                    "drift_deg": (drifts or {}).get(state, 0.1)} for state in ORDER}


@pytest.mark.parametrize("swap", [False, True])
def test_compare_finds_the_worst_state(swap):
    first = table({3: 0.4, 9: -1.2}, {5: 0.15}, {2: 0.25, 11: 0.05})
    second = table({3: -0.1, 9: 0.3}, {5: -0.05, 7: 0.1}, {2: 0.2, 11: 0.4})
    pair = (second, first) if swap else (first, second)
    distance = function.compare(*pair)
    assert distance["phase_distance_deg"] == pytest.approx(1.5)
    assert distance["phase_distance_state"] == 9
    assert distance["level_distance_db"] == pytest.approx(0.2)
    assert distance["level_distance_state"] == 5
    assert distance["drift_distance_deg"] == pytest.approx(0.35)
    assert distance["drift_distance_state"] == 11
    assert (distance["drift_first_deg"], distance["drift_second_deg"]) == pytest.approx((0.4, 0.25) if swap else (0.25, 0.4))


def test_compare_wraps_the_phase():
    distance = function.compare(table({4: 179.5}, {}), table({4: -179.7}, {}))
    assert distance["phase_distance_deg"] == pytest.approx(0.8)


def test_compare_needs_the_same_states():
    second = table({}, {})
    del second[15]
    with pytest.raises(tone.ToneError, match="other states"):
        function.compare(table({}, {}), second)


def test_compare_garbled_table_fails(tmp_path):
    path = tmp_path / "function_states.csv"
    path.write_text("state,phase_err_deg,level_db\n0,0,0\n8,zero,0\n")
    with pytest.raises(tone.ToneError, match="could not convert"):
        function.read_table(path)
    path.write_text("state,phase_err_deg,level_db\n0,0\n")
    with pytest.raises(tone.ToneError, match="a row of 2 values"):
        function.read_table(path)


def test_compare_command(tmp_path, capsys):
    for name, errors in (("fine", {2: 0.5}), ("coarse", {2: -0.25})):
        folder = tmp_path / name
        folder.mkdir()
        rows = [{"state": state, "load_ns": 0.0, "phase_err_deg": errors.get(state, 0.0), "level_db": 0.0,
                 "drift_deg": 0.1} for state in ORDER]
        function.write_table(folder / "function_states.csv", rows)
    assert function.main(["compare", str(tmp_path / "fine"), str(tmp_path / "coarse")]) == 0
    assert "phase_distance_deg = 0.75" in capsys.readouterr().out
    assert function.main(["compare", str(tmp_path / "fine"), str(tmp_path / "none")]) == 1


def test_stimulus_file_is_the_generator_output():
    assert stimulus.lines() == open("benches/function_stimulus.txt").read().splitlines()


def test_stimulus_loads_every_state_once_in_order():
    loads = []
    previous = {}
    for time, change in stimulus.events():
        now = {**previous, **change}
        if now["clock"] == 1 and previous.get("clock") == 0 and now["load"] == 1:
            loads.append((time, now["state"]))
        previous = now
    assert [state for _, state in loads] == ORDER
    assert [time for time, _ in loads] == pytest.approx([4.45 + 4.5 * slot for slot in range(16)])
    assert stimulus.end_ns() == pytest.approx(76.45)


def test_no_stimulus_event_in_the_last_nanosecond_of_a_slot():
    times = [time for time, _ in stimulus.events()]
    for slot in range(16):
        end = stimulus.FIRST_LOAD_NS + (slot + 1) * stimulus.SLOT_NS
        assert not [time for time in times if end - 1.0 <= time < end]
