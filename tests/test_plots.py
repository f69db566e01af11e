import numpy as np
import pytest

from denvmod import plots

RUN = "commit 1234567\ncommand signoff sim benches/datasheet.toml states\nview extracted vga\n"


def test_relative_phase_runs_from_0_to_337_deg():
    frequencies = np.linspace(22e9, 26.5e9, 46)
    delay = np.exp(-2j * np.pi * frequencies * 40e-12)
    s21 = np.array([delay * np.exp(1j * np.radians(22.5 * state + 0.5)) for state in range(16)])
    phase = plots.relative_phase_deg(s21)
    assert phase[:, 10] == pytest.approx(22.5 * np.arange(16), abs=1e-9)
    assert np.ptp(phase, axis=1).max() < 1e-9


def write_sample(folder, name, value):
    (folder / name).mkdir(parents=True)
    (folder / name / "post.log").write_text(f"rms_phase_err_deg = {value}\nrms_phase_within_6deg = 1\n")


def test_mismatch_samples_by_temperature(tmp_path):
    states = tmp_path / "spec" / "states"
    write_sample(states, "typical_temp_-40_vdd_1.14_sample_1", 1.5)
    write_sample(states, "typical_temp_85_vdd_1.14_sample_1", 2.5)
    write_sample(states, "typical_temp_-40_vdd_1.14_sample_2", 0.5)
    (states / "typical").mkdir()
    samples = plots.mismatch_samples(tmp_path)
    assert sorted(samples) == [-40.0, 85.0]
    assert sorted(samples[-40.0]) == [0.5, 1.5]
    assert samples[85.0] == [2.5]


def test_sample_without_figures_fails(tmp_path):
    states = tmp_path / "spec" / "states"
    write_sample(states, "typical_temp_-40_vdd_1.14_sample_1", 1.5)
    (states / "typical_temp_-40_vdd_1.14_sample_2").mkdir()
    with pytest.raises(plots.PlotError, match="sample_2"):
        plots.mismatch_samples(tmp_path)


def test_run_record_is_needed(tmp_path):
    with pytest.raises(plots.PlotError, match="no record"):
        plots.origin(tmp_path)
    (tmp_path / "origin.txt").write_text("commit 1234567\n")
    with pytest.raises(plots.PlotError, match="command, view"):
        plots.origin(tmp_path)
    (tmp_path / "origin.txt").write_text(RUN)
    assert plots.origin(tmp_path)["view"] == "extracted vga"


def test_histogram_is_written(tmp_path):
    states = tmp_path / "spec" / "states"
    for sample, value in enumerate((0.4, 1.1, 2.3), start=1):
        write_sample(states, f"typical_temp_85_vdd_1.14_sample_{sample}", value)
    (tmp_path / "origin.txt").write_text(RUN)
    [path] = plots.plot_mismatch(tmp_path, tmp_path)
    assert path.name == "mismatch.png" and 5e3 < path.stat().st_size < 100e3


def write_iref_sweep(folder, scale):
    folder.mkdir(parents=True)
    iref = np.arange(0, 151, 5.0)
    with open(folder / "iref_sweep.txt", "w") as handle:
        handle.write(" iref_ua supply_ma\n")
        np.savetxt(handle, np.column_stack([iref, scale * iref]), fmt="%.9e")


def test_iref_sweeps_of_every_corner(tmp_path):
    for index, corner in enumerate(plots.corner_names()):
        write_iref_sweep(tmp_path / "spec" / "iref_off" / corner, 0.1 * (index + 1))
    sweeps = plots.iref_sweeps(tmp_path)
    assert list(sweeps) == plots.corner_names()
    iref, supply = sweeps[plots.corner_names()[1]]
    assert supply[iref == 100][0] == pytest.approx(20.0)
    (tmp_path / "origin.txt").write_text(RUN)
    path, = plots.plot_iref(tmp_path, tmp_path)
    assert path.stat().st_size > 0


def test_iref_sweep_of_a_corner_missing_fails(tmp_path):
    write_iref_sweep(tmp_path / "spec" / "iref_off" / "typical", 0.1)
    with pytest.raises(plots.PlotError, match="slow_cold"):
        plots.iref_sweeps(tmp_path)


def write_window(folder, rows):
    (folder / "function").mkdir(parents=True)
    (folder / "function" / "origin.txt").write_text(RUN)
    header = "lo_dbm,slow_hot_rms_phase_err_deg,slow_hot_out_min_dbm,fast_cold_rms_phase_err_deg,fast_cold_out_min_dbm"
    (folder / "window.csv").write_text("\n".join([header] + rows) + "\n")


def test_window_plot_is_written(tmp_path):
    write_window(tmp_path, ["-12,1.0,-9.2,0.8,-1.5", "-8,1.1,-5.3,0.9,0.2", "-5,1.2,-2.8,1.0,1.1"])
    table = plots.window_table(tmp_path / "window.csv")
    assert table["fast_cold_out_min_dbm"] == pytest.approx([-1.5, 0.2, 1.1])
    [path] = plots.plot_window(tmp_path, tmp_path)
    assert path.name == "lo_window.png" and 5e3 < path.stat().st_size < 100e3


def test_window_table_garbled_fails(tmp_path):
    write_window(tmp_path, ["-12,1.0,-9.2,0.8", "-8,1.1,x,0.9,0.2"])
    with pytest.raises(plots.PlotError):
        plots.window_table(tmp_path / "window.csv")
