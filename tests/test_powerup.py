import shutil
from pathlib import Path

import numpy as np
import pytest

from denvmod import post, powerup, tone

CASES = Path(__file__).resolve().parent / "cases"
F = 24.125e9
SUPPLY_MA = 12.5
NODE_V = {"line_v": 0.8, "vb_drv_v": 0.79, "vb_vga_v": 0.78, "iref_v": 0.37}
OPERATING_POINT = {"supply_ma": SUPPLY_MA, **NODE_V}
LO_ON = 150e-9
AMPLITUDE = 0.2


def bias_wave(taus=None, stop=1e-6, bump=None):
    """Supply current and nodes rising as 1 - exp(-t / tau) from 1 ns steps; bump = (start, stop, share) on the current."""
    taus = {"supply_ma": 10e-9, "line_v": 5e-9, "vb_drv_v": 5e-9, "vb_vga_v": 5e-9, "iref_v": 1e-9, **(taus or {})}
    time = np.arange(1, int(round(stop / 1e-9)) + 1) * 1e-9
    wave = {"time": time}
    for column, target in OPERATING_POINT.items():
        wave[column] = target * (1 - np.exp(-time / taus[column]))
    if bump:
        wave["supply_ma"][(time >= bump[0]) & (time < bump[1])] *= 1 + bump[2]
    return wave


def rf_wave(amplitude=AMPLITUDE, start=LO_ON, tau=0.5e-9, length=8e-9, step=2e-12):
    """Output tone and a third harmonic from start, whose envelope rises as 1 - exp(-t / tau), at a settled supply."""
    time = start + np.arange(int(round(length / step)) + 1) * step
    envelope = amplitude * (1 - np.exp(-(time - start) / tau))
    phase = 2 * np.pi * F * (time - start)
    out = envelope * (np.cos(phase - 0.4) + 0.1 * np.cos(3 * phase + 1.0)) + 0.05
    return {"time": time, "out_diff": out, "supply_ma": np.full(time.size, SUPPLY_MA)}


def dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / 200 / 1e-3)


def write_columns(path, wave, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack([wave[name] for name in columns]), fmt="%.12e")


def write_run(folder, bias=None, window=None, reference=None, log=None):
    if log is None:
        log = "".join(f"{name}_op_v = {NODE_V[column]}\n" for name, column in powerup.NODES.items())
        log += f"supply_op_ma = {SUPPLY_MA}\nlo_on_ns = {LO_ON * 1e9}\n"
    (folder / "run.log").write_text(log)
    write_columns(folder / "bias.txt", bias or bias_wave(), powerup.BIAS_COLUMNS)
    write_columns(folder / "window.txt", window or rf_wave(), ["time", "out_diff", "supply_ma"])
    write_columns(folder / "reference.txt", reference or rf_wave(start=0.0), ["time", "out_diff"])


def test_known_settling_time():
    # current within 1 % at tau ln 100 = 46.05 ns for 10 ns, nodes within 1 mV well before
    result = powerup.bias_settling(bias_wave(), OPERATING_POINT)
    assert result["powerup_ns"] == pytest.approx(46.05, abs=0.1)
    assert result["supply_settled_ns"] == pytest.approx(46.05, abs=0.1)
    # line within 1 mV of 0.8 V at 5 ns ln 800 = 33.42 ns
    assert result["line_settled_ns"] == pytest.approx(33.42, abs=0.1)


@pytest.mark.parametrize("column, name, tau, expected", [
    # within 1 mV at tau ln(target / 1 mV)
    ("line_v", "line", 10e-9, 66.85),
    ("vb_drv_v", "vb_drv", 12e-9, 79.97),
    ("vb_vga_v", "vb_vga", 8e-9, 53.27),
    ("iref_v", "iref", 15e-9, 88.74),
])
def test_slowest_node_sets_the_time(column, name, tau, expected):
    result = powerup.bias_settling(bias_wave({column: tau}), OPERATING_POINT)
    assert result[f"{name}_settled_ns"] == pytest.approx(expected, abs=0.1)
    assert result["powerup_ns"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("supply_tau, line_tau, expected", [(20e-9, 5e-9, 92.10), (5e-9, 20e-9, 133.70)])
def test_later_of_current_and_line_in_both_orders(supply_tau, line_tau, expected):
    wave = bias_wave({"supply_ma": supply_tau, "line_v": line_tau})
    assert powerup.bias_settling(wave, OPERATING_POINT)["powerup_ns"] == pytest.approx(expected, abs=0.1)


def test_late_excursion_counts():
    wave = bias_wave(bump=(300e-9, 310e-9, 0.02))
    assert powerup.bias_settling(wave, OPERATING_POINT)["powerup_ns"] == pytest.approx(310.0, abs=0.6)


@pytest.mark.parametrize("first, second, expected_ns", [(4.0, 1.5, 2.0), (1.5, 4.0, 35.0)])
def test_supply_peak_in_both_orders(first, second, expected_ns):
    wave = bias_wave()
    wave["supply_ma"][1] = first * SUPPLY_MA
    wave["supply_ma"][34] = second * SUPPLY_MA
    result = powerup.bias_settling(wave, OPERATING_POINT)
    assert result["supply_peak_ma"] == pytest.approx(4 * SUPPLY_MA)
    assert result["supply_peak_ns"] == pytest.approx(expected_ns)


def test_iref_figures_of_a_known_pulse():
    # 0.9 V at 30 ns back to 0.37 V at 60 ns falls through 0.75 V at 38.49 ns
    wave = bias_wave()
    wave["iref_v"] = np.interp(wave["time"], [0, 30e-9, 60e-9, 1e-6], [0, 0.9, 0.37, 0.37])
    result = powerup.bias_settling(wave, OPERATING_POINT)
    assert result["iref_peak_v"] == pytest.approx(0.9, abs=1e-9)
    assert result["iref_above_compliance_ns"] == pytest.approx(30 + 30 * 0.15 / 0.53, abs=1e-6)


def test_iref_below_compliance():
    result = powerup.bias_settling(bias_wave(), OPERATING_POINT)
    assert result["iref_peak_v"] == pytest.approx(0.37, abs=1e-6)
    assert result["iref_above_compliance_ns"] == 0


@pytest.mark.parametrize("taus, message", [
    ({"supply_ma": 400e-9}, "supply ends"),
    ({"vb_drv_v": 140e-9}, "vb_drv settles at 934"),
])
def test_never_settles_fails(taus, message):
    with pytest.raises(post.PostError, match=message):
        powerup.bias_settling(bias_wave(taus), OPERATING_POINT)


def test_other_operating_point_fails():
    # settled, but the line 2 mV below its operating point
    with pytest.raises(post.PostError, match="line ends"):
        powerup.bias_settling(bias_wave(), {**OPERATING_POINT, "line_v": 0.802})


@pytest.mark.parametrize("point", [{**OPERATING_POINT, "supply_ma": -SUPPLY_MA}, {"supply_ma": SUPPLY_MA}])
def test_no_bias_fails(point):
    with pytest.raises(post.PostError, match="no bias"):
        powerup.bias_settling(bias_wave(), point)


@pytest.mark.parametrize("step", [2e-12, 0.5e-12])
def test_known_level(step):
    wave = rf_wave(step=step)
    level, change = powerup.settled_level(wave["time"], wave["out_diff"], LO_ON)
    assert level == pytest.approx(dbm(AMPLITUDE), abs=0.002)
    assert abs(change) < 0.002


def test_uneven_steps():
    wave = rf_wave(step=1e-12)
    keep = np.random.default_rng(7).random(wave["time"].size) < 0.5
    keep[[0, -1]] = True
    time, out = wave["time"][keep], wave["out_diff"][keep]
    assert powerup.settled_level(time, out, LO_ON)[0] == pytest.approx(dbm(AMPLITUDE), abs=0.002)


@pytest.mark.parametrize("amplitude, reference, expected", [(0.2, 0.1, 6.02), (0.1, 0.2, -6.02)])
def test_level_error_sign(amplitude, reference, expected):
    result = powerup.rf_window(rf_wave(amplitude), rf_wave(reference, start=0.0), LO_ON, 100e-9, SUPPLY_MA)
    assert result["rf_level_dbm"] == pytest.approx(dbm(amplitude), abs=0.002)
    assert result["reference_level_dbm"] == pytest.approx(dbm(reference), abs=0.002)
    assert result["rf_level_error_db"] == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("window, reference", [(dict(tau=3e-9), {}), ({}, dict(tau=3e-9))])
def test_unsettled_window_fails(window, reference):
    with pytest.raises(post.PostError, match="moved"):
        powerup.rf_window(rf_wave(**window), rf_wave(start=0.0, **reference), LO_ON, 100e-9, SUPPLY_MA)


def test_short_window_fails():
    with pytest.raises(post.PostError, match="fewer than 96"):
        powerup.rf_window(rf_wave(length=3e-9), rf_wave(start=0.0), LO_ON, 100e-9, SUPPLY_MA)


def test_lo_before_settling_fails():
    with pytest.raises(post.PostError, match="before the bias settles"):
        powerup.rf_window(rf_wave(), rf_wave(start=0.0), LO_ON, 151e-9, SUPPLY_MA)


def test_window_elsewhere_fails():
    with pytest.raises(post.PostError, match="not at the lo start"):
        powerup.rf_window(rf_wave(start=LO_ON + 1e-9), rf_wave(start=0.0), LO_ON, 100e-9, SUPPLY_MA)


def test_supply_off_at_lo_start_fails():
    window = rf_wave()
    window["supply_ma"] *= 1.02
    with pytest.raises(post.PostError, match="2.00 % off"):
        powerup.rf_window(window, rf_wave(start=0.0), LO_ON, 100e-9, SUPPLY_MA)


def test_figures_from_files(tmp_path):
    write_run(tmp_path, window=rf_wave(0.1))
    result = powerup.figures(tmp_path)
    assert result["powerup_ns"] == pytest.approx(46.05, abs=0.1)
    assert result["lo_on_ns"] == pytest.approx(150.0)
    assert result["rf_level_error_db"] == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("name", ["bias.txt", "window.txt", "reference.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(tone.ToneError, match="unreadable"):
        powerup.figures(tmp_path)


def test_missing_printed_value_fails(tmp_path):
    write_run(tmp_path, log=f"supply_op_ma = {SUPPLY_MA}\n")
    with pytest.raises(post.PostError, match="0 values of line_op_v"):
        powerup.figures(tmp_path)


def test_garbled_case_fails(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "powerup_garbled" / "bias.txt", tmp_path / "bias.txt")
    with pytest.raises(tone.ToneError, match="unreadable"):
        powerup.figures(tmp_path)


def test_failed_post_prints_no_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, window=rf_wave(tau=3e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main("powerup", powerup.figures, (tone.ToneError,)) == 1
    assert "powerup_ns" not in capsys.readouterr().out
