import pytest

from denvmod import window

LIMITS = {"vce_max_v": 1.6, "vcb_max_v": 3.8, "mos_pair_max_v": 1.6, "supply_ratio": 1.5}
LEVELS = [-14.0, -12.0, -10.0, -8.0, -6.0]


def function_runs(out=None, phase=None):
    out = out or {}
    phase = phase or {}
    runs = {}
    for corner, gain in (("slow_hot", 3.0), ("typical", 7.0), ("fast_cold", 11.0)):
        for level in LEVELS:
            runs[(corner, level)] = {"rms_phase_err_deg": phase.get((corner, level), 1.0),
                                     "out_min_dbm": out.get((corner, level), level + gain)}
    return runs


def overdrive_runs(vce=None, supply=None):
    vce = vce or {}
    supply = supply or {}
    runs = {}
    for corner in ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"):
        for level in LEVELS:
            runs[(corner, level)] = {"vce_max_v": vce.get((corner, level), 1.4), "vcb_max_v": 1.3,
                                     "mos_pair_max_v": 1.3, "supply_ratio": supply.get((corner, level), 1.1)}
    return runs


def test_window_on_the_grid():
    result, table = window.window(function_runs(), overdrive_runs(vce={("fast_cold", -8.0): 1.65}), LIMITS, -10.0)
    # slow_hot reaches -9 dBm at -12 dBm (3 dB of gain), the fast_cold collector passes 1.6 V at -8 dBm
    assert result["floor_dbm"] == -12.0
    assert result["top_dbm"] == -10.0
    assert result["width_db"] == pytest.approx(2.0)
    assert result["rated_dbm"] == -10.0
    assert len(table) == len(LEVELS)


def test_window_ends_at_the_absolute_maximum():
    result, _ = window.window(function_runs(), overdrive_runs(), LIMITS, -8.0)
    assert result["top_dbm"] == -8.0 and result["rated_dbm"] == -6.0


def test_absolute_maximum_above_the_ratings_fails():
    with pytest.raises(window.WindowError):
        window.window(function_runs(), overdrive_runs(vce={("fast_hot", -8.0): 1.61}), LIMITS, -8.0)


def test_phase_error_ends_the_window_at_any_corner():
    for corner in ("slow_hot", "fast_cold"):
        result, _ = window.window(function_runs(phase={(corner, -6.0): 4.2}), overdrive_runs(), LIMITS, -6.0)
        assert result["top_dbm"] == -8.0
        assert result["rated_dbm"] == -6.0


def test_supply_sets_the_absolute_maximum_only():
    result, _ = window.window(function_runs(), overdrive_runs(supply={("slow_cold", -10.0): 1.6}), LIMITS, -12.0)
    assert result["rated_dbm"] == -12.0
    assert result["top_dbm"] == -12.0


def test_no_floor_gives_no_window():
    result, _ = window.window(function_runs(out={("slow_hot", level): -10.0 for level in LEVELS}),
                              overdrive_runs(), LIMITS, -6.0)
    assert result["floor_dbm"] is None and result["width_db"] is None


def test_missing_run_fails():
    runs = overdrive_runs()
    del runs[("fast_hot", -10.0)]
    with pytest.raises(window.WindowError):
        window.window(function_runs(), runs, LIMITS, -6.0)


def test_runs_from_post_logs(tmp_path):
    for name, text in (("slow_hot_lo_dbm_-12.0", "rms_phase_err_deg = 1.5\nout_min_dbm = -8.2\n"),
                       ("fast_cold_lo_dbm_-6.5", "rms_phase_err_deg = 2.5\nout_min_dbm = 1.0\n")):
        run = tmp_path / "spec" / "function" / name
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)
    runs = window.read_runs(tmp_path, "function")
    assert runs[("slow_hot", -12.0)]["out_min_dbm"] == -8.2
    assert runs[("fast_cold", -6.5)]["rms_phase_err_deg"] == 2.5


def test_empty_post_log_fails(tmp_path):
    run = tmp_path / "spec" / "overdrive" / "typical_lo_dbm_-8.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("overdrive: the raw file is missing\n")
    with pytest.raises(window.WindowError):
        window.read_runs(tmp_path, "overdrive")


def test_no_sweep_fails(tmp_path):
    with pytest.raises(window.WindowError):
        window.read_runs(tmp_path, "function")


def test_limits_from_the_configuration():
    limits = window.overdrive_limits()
    assert limits == {"vce_max_v": 1.6, "vcb_max_v": 3.8, "mos_pair_max_v": 1.6, "supply_ratio": 1.5}


def test_configuration_without_rows_fails(tmp_path):
    (tmp_path / "empty.toml").write_text('kind = "models"\n')
    with pytest.raises(window.WindowError):
        window.overdrive_limits(tmp_path / "empty.toml")


def test_absolute_maximum_from_the_deck(tmp_path):
    (tmp_path / "overdrive.sp").write_text("title\n.param lo_dbm = -6.5\n.csparam lo_dbm_v = {lo_dbm}\n")
    assert window.absolute_maximum(tmp_path / "overdrive.sp") == -6.5
    assert window.absolute_maximum() < 0
    (tmp_path / "overdrive.sp").write_text("title\n.param lo_dbm = -6\n.param lo_dbm = -4\n")
    with pytest.raises(window.WindowError):
        window.absolute_maximum(tmp_path / "overdrive.sp")
