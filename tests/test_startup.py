import numpy as np
import pytest

from denvmod import post, startup, tone

SUPPLY_MA = 12.5
LINE_V = 0.8
STEP = 0.1e-9


def start_wave(current_tau=20e-9, line_tau=2e-9, stop=1e-6, bump=None):
    """Current and line rise as 1 - exp(-t / tau); bump = (start, stop, share) lifts the current for a while."""
    time = np.arange(1, int(round(stop / STEP)) + 1) * STEP
    current = SUPPLY_MA * (1 - np.exp(-time / current_tau))
    if bump:
        current[(time >= bump[0]) & (time < bump[1])] *= 1 + bump[2]
    line = LINE_V * (1 - np.exp(-time / line_tau))

    # iref pin pulse, up to 0.9 V at 30 ns and back to 0.5 V at 50 ns
    iref = np.interp(time, [0, 30e-9, 50e-9, stop], [0, 0.9, 0.5, 0.5])
    return {"time": time, "supply_ma": current, "line_v": line, "iref_v": iref}


def write_run(folder, wave, log=None):
    if log is None:
        log = f"supply_op_ma = {SUPPLY_MA}\nline_op_v = {LINE_V}\niref_op_v = 0.5\n"
    (folder / "run.log").write_text(log)
    with open(folder / "startup.txt", "w") as handle:
        handle.write(" " + " ".join(startup.COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack([wave[name] for name in startup.COLUMNS]), fmt="%.9e")


def test_known_settling_time():
    # within 1 % once exp(-t / tau) < 0.01, at tau ln 100 = 92.10 ns for 20 ns
    result = startup.startup(start_wave(current_tau=20e-9), SUPPLY_MA, LINE_V)
    assert result["startup_ns"] == pytest.approx(92.10, abs=0.1)
    assert abs(result["final_error_pct"]) < 1e-9


@pytest.mark.parametrize("current_tau, line_tau, expected", [
    # line within 1 mV of 0.8 V at tau ln 800: 66.85 ns for 10 ns, after the current's 23.03 ns
    (5e-9, 10e-9, 66.85),
    # current at 92.10 ns, after the line's 33.42 ns
    (20e-9, 5e-9, 92.10),
])
def test_later_of_current_and_line(current_tau, line_tau, expected):
    result = startup.startup(start_wave(current_tau=current_tau, line_tau=line_tau), SUPPLY_MA, LINE_V)
    assert result["startup_ns"] == pytest.approx(expected, abs=0.1)


def test_late_overshoot_counts():
    result = startup.startup(start_wave(current_tau=5e-9, bump=(300e-9, 310e-9, 0.02)), SUPPLY_MA, LINE_V)
    assert result["startup_ns"] == pytest.approx(310.0, abs=0.15)


def test_other_operating_point_fails():
    # settled, but 5 % below the operating point
    with pytest.raises(post.PostError, match="supply current ends"):
        startup.startup(start_wave(), SUPPLY_MA * 1.05, LINE_V)


@pytest.mark.parametrize("current_tau, message", [(400e-9, "ends the 1000 ns run"), (190e-9, "settles at 875")])
def test_never_settles_fails(current_tau, message):
    with pytest.raises(post.PostError, match=message):
        startup.startup(start_wave(current_tau=current_tau), SUPPLY_MA, LINE_V)


def test_iref_figures_of_a_known_pulse():
    # 0.9 V at 30 ns back to 0.5 V at 50 ns falls through 0.75 V at 37.5 ns
    result = startup.startup(start_wave(), SUPPLY_MA, LINE_V)
    assert result["iref_peak_v"] == pytest.approx(0.9, abs=1e-6)
    assert result["iref_high_ns"] == pytest.approx(37.5, abs=0.01)


def test_iref_never_high():
    wave = start_wave()
    wave["iref_v"] = np.minimum(wave["iref_v"], 0.6)
    assert startup.startup(wave, SUPPLY_MA, LINE_V)["iref_high_ns"] == 0


def test_iref_high_at_the_end_fails():
    wave = start_wave()
    wave["iref_v"][-5:] = 0.8
    with pytest.raises(post.PostError, match="iref pin ends"):
        startup.startup(wave, SUPPLY_MA, LINE_V)


def test_figures_from_files(tmp_path):
    write_run(tmp_path, start_wave())
    assert startup.figures(tmp_path)["startup_ns"] == pytest.approx(92.10, abs=0.1)


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text(f"supply_op_ma = {SUPPLY_MA}\nline_op_v = {LINE_V}\n")
    with pytest.raises(tone.ToneError, match="unreadable"):
        startup.figures(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        startup.figures(tmp_path)


def test_missing_value_fails(tmp_path):
    write_run(tmp_path, start_wave(), log=f"supply_op_ma = {SUPPLY_MA}\n")
    with pytest.raises(post.PostError, match="line_op_v"):
        startup.figures(tmp_path)


@pytest.mark.parametrize("rows", ["0 0 0 0\n1e-9 12.5 0.8 garbled\n", "0 0 0 0\n1e-9 12.5 nan 0.5\n", "0 0 0\n"])
def test_garbled_waveform_fails(tmp_path, rows):
    write_run(tmp_path, start_wave())
    (tmp_path / "startup.txt").write_text(" time supply_ma line_v iref_v\n" + rows)
    with pytest.raises((tone.ToneError, post.PostError)):
        startup.figures(tmp_path)


def test_failed_post_prints_no_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, start_wave(current_tau=400e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main("startup", startup.figures, (tone.ToneError,)) == 1
    assert "startup_ns" not in capsys.readouterr().out
