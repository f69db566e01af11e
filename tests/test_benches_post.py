import numpy as np
import pytest

from denvmod import compress, function, post, tone

F = 24.125e9
SUPPLY = 1.2
ORDER = [0, 8, 4, 12, 1, 9, 5, 13, 2, 10, 6, 14, 3, 11, 7, 15]


def burst(phase_error=None, level_db=None, late=None, direction=1, order=ORDER):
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
        out[inside] = amplitude * np.cos(2 * np.pi * F * time[inside] + phase)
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


def test_function_missing_column(tmp_path):
    path = tmp_path / "function.txt"
    path.write_text(" time out_diff clock\n 0 0 0\n 1e-12 0 0\n")
    with pytest.raises(tone.ToneError, match="loading"):
        tone.read_wrdata(path, ["time", "out_diff", "clock", "loading"])


def write_compress_run(folder, small_out, large_out, small_source=0.001, large_source=0.1):
    time = np.arange(0, 4e-9, 1e-12)
    for name, amplitude in (("small.txt", small_out), ("large.txt", large_out)):
        out = amplitude * np.cos(2 * np.pi * F * time + 0.3)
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
