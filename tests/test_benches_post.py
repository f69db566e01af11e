import numpy as np
import pytest

from denvmod import compress, function, post, tone

F = 24.125e9
SUPPLY = 1.2
ORDER = [0, 8, 4, 12, 1, 9, 5, 13, 2, 10, 6, 14, 3, 11, 7, 15]


def burst(phase_error=None, level_db=None, late=None, direction=1, order=ORDER, ramp=None, settle=None):
    """Synthetic function-bench waveform: a load every 3 ns from 1 ns, 1 ps steps."""
    phase_error = phase_error or {}
    level_db = level_db or {}
    late = late or {}
    time = np.arange(0, 1e-9 + 3e-9 * len(order), 1e-12)
    wave = {name: np.zeros_like(time) for name in ("clock", "loading", "bit0", "bit1", "bit2", "bit3")}
    out = np.zeros_like(time)
    for slot, state in enumerate(order):
        start = 1e-9 + 3e-9 * slot
        inside = (time >= start) & (time < start + 3e-9)
        wave["clock"][(time >= start) & (time < start + 1e-9)] = SUPPLY
        wave["loading"][(time >= start - 0.5e-9) & (time < start + 0.5e-9)] = SUPPLY
        for bit in range(4):
            if (state >> bit) & 1:
                wave[f"bit{bit}"][(time >= start - 0.5e-9) & (time < start + 2.5e-9)] = SUPPLY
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
    wave["time"] = time
    wave["out_diff"] = out
    return wave


def test_all_states_in_sector():
    result = function.evaluate(burst(), SUPPLY)
    assert result["states_loaded"] == 16
    assert result["states_in_sector"] == 16
    assert result["recovery_ns"] < 0.05


def test_phase_and_amplitude_misses():
    result = function.evaluate(burst(phase_error={5: 12.0, 9: -10.0}, level_db={3: -3.5, 7: 2.5}), SUPPLY)
    assert result["states_in_sector"] == 14


def test_wrong_rotation_fails():
    assert function.evaluate(burst(direction=-1), SUPPLY)["states_in_sector"] == 2


def test_recovery_is_the_slowest_load():
    for late in ({4: 0.3e-9, 6: 0.6e-9}, {6: 0.6e-9, 4: 0.3e-9}):
        result = function.evaluate(burst(late=late), SUPPLY)
        assert result["recovery_ns"] == pytest.approx(0.6, abs=0.05)


def test_first_load_must_be_the_reference():
    with pytest.raises(tone.ToneError, match="state 0"):
        function.evaluate(burst(order=[8, 0, 4]), SUPPLY)


def test_per_state_phase_and_level():
    rows = function.per_state(burst(phase_error={5: 4.0, 9: -3.0}, level_db={3: -1.5, 12: 0.8}), SUPPLY)
    assert [row["state"] for row in rows] == ORDER
    by_state = {row["state"]: row for row in rows}
    assert by_state[5]["phase_err_deg"] == pytest.approx(4.0, abs=0.05)
    assert by_state[9]["phase_err_deg"] == pytest.approx(-3.0, abs=0.05)
    assert by_state[3]["level_db"] == pytest.approx(-1.5, abs=0.01)
    assert by_state[12]["level_db"] == pytest.approx(0.8, abs=0.01)
    assert by_state[0]["phase_err_deg"] == 0 and by_state[0]["level_db"] == 0
    assert abs(by_state[7]["phase_err_deg"]) < 0.05 and abs(by_state[7]["level_db"]) < 0.01


@pytest.mark.parametrize("rate", [2.0, -2.0])
def test_drift_is_the_late_half_less_the_early_half(rate):
    # 12 cycles apart, 0.497 ns: a ramp of 2 deg/ns moves the phase by 0.995 deg
    rows = function.per_state(burst(ramp={10: rate, 3: rate / 4}), SUPPLY)
    by_state = {row["state"]: row for row in rows}
    assert by_state[10]["drift_deg"] == pytest.approx(rate * 12 / F * 1e9, abs=0.02)
    assert by_state[3]["drift_deg"] == pytest.approx(rate / 4 * 12 / F * 1e9, abs=0.02)
    assert abs(by_state[5]["drift_deg"]) < 0.01
    assert function.summary(rows)["phase_drift_deg"] == pytest.approx(abs(rate) * 12 / F * 1e9, abs=0.02)


def write_function_run(folder, wave):
    names = ["time", "out_diff", "clock", "loading", "bit0", "bit1", "bit2", "bit3"]
    data = np.column_stack([wave[name] for name in names])[::2]
    with open(folder / "function.txt", "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    (folder / "run.log").write_text(f"supply_v = {SUPPLY}\n")


def test_function_table_is_written(tmp_path):
    write_function_run(tmp_path, burst(phase_error={6: 2.0}))
    assert function.figures(tmp_path)["states_in_sector"] == 16
    lines = (tmp_path / "function_states.csv").read_text().splitlines()
    assert lines[0] == "state,load_ns,phase_err_deg,level_db,drift_deg,in_sector,recovery_ns,phase_settle_ns"
    assert len(lines) == 17
    row = next(line.split(",") for line in lines[1:] if line.startswith("6,"))
    assert float(row[2]) == pytest.approx(2.0, abs=0.1)


def settling_ns(step_deg, constant_s):
    return constant_s * np.log(abs(step_deg) / function.SETTLE_DEG) * 1e9


@pytest.mark.parametrize("step", [20.0, -6.0])
def test_phase_settle_known(step):
    rows = function.per_state(burst(settle={9: (step, 0.3e-9)}), SUPPLY)
    by_state = {row["state"]: row for row in rows}
    # a cycle is 0.041 ns, and the first whole cycle starts up to one cycle after the load
    assert by_state[9]["phase_settle_ns"] == pytest.approx(settling_ns(step, 0.3e-9), abs=0.06)
    assert by_state[5]["phase_settle_ns"] < 0.05
    assert function.summary(rows)["phase_settle_ns"] == pytest.approx(settling_ns(step, 0.3e-9), abs=0.06)


def test_phase_settle_within_tolerance_is_zero():
    rows = function.per_state(burst(settle={9: (0.8, 0.5e-9)}), SUPPLY)
    assert function.summary(rows)["phase_settle_ns"] < 0.05


@pytest.mark.parametrize("slow", [4, 6])
def test_phase_settle_is_the_slowest_load(slow):
    # state 4 is loaded before state 6, so the slow one comes first in one case and last in the other
    fast = 10 - slow
    rows = function.per_state(burst(settle={slow: (20.0, 0.4e-9), fast: (20.0, 0.15e-9)}), SUPPLY)
    by_state = {row["state"]: row for row in rows}
    assert by_state[fast]["phase_settle_ns"] == pytest.approx(settling_ns(20.0, 0.15e-9), abs=0.06)
    assert function.summary(rows)["phase_settle_ns"] == pytest.approx(settling_ns(20.0, 0.4e-9), abs=0.06)


def test_phase_settle_in_the_table(tmp_path):
    write_function_run(tmp_path, burst(settle={13: (20.0, 0.3e-9)}))
    assert function.figures(tmp_path)["phase_settle_ns"] == pytest.approx(settling_ns(20.0, 0.3e-9), abs=0.06)
    lines = (tmp_path / "function_states.csv").read_text().splitlines()
    row = next(line.split(",") for line in lines[1:] if line.startswith("13,"))
    assert float(row[7]) == pytest.approx(settling_ns(20.0, 0.3e-9), abs=0.06)


def test_function_missing_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text(f"supply_v = {SUPPLY}\n")
    with pytest.raises(tone.ToneError, match="unreadable waveform"):
        function.figures(tmp_path)


def test_function_garbled_waveform_fails(tmp_path):
    wave = burst(settle={9: (20.0, 0.3e-9)})
    wave["out_diff"][20000] = np.nan
    write_function_run(tmp_path, wave)
    with pytest.raises(tone.ToneError, match="not a number"):
        function.figures(tmp_path)


def test_function_cut_short_fails(tmp_path):
    wave = burst()
    keep = wave["time"] < 46.5e-9
    write_function_run(tmp_path, {name: value[keep] for name, value in wave.items()})
    with pytest.raises(tone.ToneError, match="too short"):
        function.figures(tmp_path)


def test_function_missing_column(tmp_path):
    path = tmp_path / "function.txt"
    path.write_text(" time out_diff clock\n 0 0 0\n 1e-12 0 0\n")
    with pytest.raises(tone.ToneError, match="loading"):
        tone.read_wrdata(path, ["time", "out_diff", "clock", "loading"])


def write_compress_run(folder, small_out, large_out, small_source=0.001, large_source=0.1, large_step_db=0.0):
    """4 ns runs, two 48-cycle windows; large_step_db raises the large drive's last window."""
    time = np.arange(0, 4e-9, 1e-12)
    last_window = time >= 48 / F
    for name, amplitude in (("small.txt", small_out), ("large.txt", large_out)):
        out = amplitude * np.cos(2 * np.pi * F * time + 0.3)
        if name == "large.txt":
            out[~last_window] *= 10 ** (-large_step_db / 20)
        rows = "\n".join(f"{t:.6e} {v:.9e}" for t, v in zip(time, out))
        (folder / name).write_text(" time out_diff\n" + rows + "\n")
    (folder / "run.log").write_text(f"small_amplitude_v = {small_source}\nlo_amplitude_v = {large_source}\n")


def test_gain_drop_known(tmp_path):
    # gain 2 vout / vs: small 20 dB, large 19.3 dB
    write_compress_run(tmp_path, 0.005, 0.5 * 10 ** (-0.7 / 20))
    result = compress.gain_drop(tmp_path)
    assert result["gain_small_tran_db"] == pytest.approx(20.0, abs=0.05)
    assert result["gain_drop_db"] == pytest.approx(0.7, abs=0.01)


def test_gain_expansion_is_negative(tmp_path):
    write_compress_run(tmp_path, 0.005, 0.5 * 10 ** (0.4 / 20))
    assert compress.gain_drop(tmp_path)["gain_drop_db"] == pytest.approx(-0.4, abs=0.01)


def test_compress_needs_its_log_values(tmp_path):
    write_compress_run(tmp_path, 0.005, 0.5)
    (tmp_path / "run.log").write_text("lo_amplitude_v = 0.1\n")
    with pytest.raises(post.PostError, match="small_amplitude_v"):
        compress.gain_drop(tmp_path)


@pytest.mark.parametrize("step_db", [0.03, -0.03])
def test_settling_is_the_last_window_less_the_one_before(tmp_path, step_db):
    write_compress_run(tmp_path, 0.005, 0.5 * 10 ** (-0.7 / 20), large_step_db=step_db)
    result = compress.gain_drop(tmp_path)
    assert result["large_settling_db"] == pytest.approx(step_db, abs=0.002)
    assert result["small_settling_db"] == pytest.approx(0.0, abs=1e-4)
    assert result["gain_drop_db"] == pytest.approx(0.7, abs=0.01)


def test_unsettled_drive_fails(tmp_path):
    write_compress_run(tmp_path, 0.005, 0.5, large_step_db=-0.08)
    with pytest.raises(tone.ToneError, match="large-drive gain moved -0.080 dB"):
        compress.gain_drop(tmp_path)


def test_compress_run_too_short_fails(tmp_path):
    write_compress_run(tmp_path, 0.005, 0.5)
    path = tmp_path / "large.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:3000]) + "\n")
    with pytest.raises(tone.ToneError, match="fewer than 96 cycles"):
        compress.gain_drop(tmp_path)
