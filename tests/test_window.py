import pytest

from denvmod import window

LIMITS = {"vce_max_v": 1.6, "vcb_max_v": 3.8, "mos_pair_max_v": 1.6, "supply_ratio": 1.5}
LEVELS = [-14.0, -12.0, -10.0, -8.0, -6.0]


GAINS = {"typical": 7.0, "slow_cold": 6.0, "slow_hot": 3.5, "fast_cold": 11.0, "fast_hot": 8.0}


def function_runs(phase=None, spread=None, gain_error=None, in_sector=None):
    """State 0 sets the output; spread[(corner, level)] is the least state's level against it."""
    phase = phase or {}
    spread = spread or {}
    gain_error = gain_error or {}
    in_sector = in_sector or {}
    runs = {}
    for corner in ("slow_hot", "typical", "fast_cold"):
        for level in LEVELS:
            runs[(corner, level)] = {"rms_phase_err_deg": phase.get((corner, level), 1.0),
                                     "rms_gain_err_db": gain_error.get((corner, level), 0.3),
                                     "states_in_sector": in_sector.get((corner, level), 16),
                                     "level_min_db": spread.get((corner, level), -0.5)}
    return runs


def overdrive_runs(vce=None, supply=None, out=None):
    vce = vce or {}
    supply = supply or {}
    out = out or {}
    runs = {}
    for corner, gain in GAINS.items():
        for level in LEVELS:
            runs[(corner, level)] = {"vce_max_v": vce.get((corner, level), 1.4), "vcb_max_v": 1.3,
                                     "mos_pair_max_v": 1.3, "supply_ratio": supply.get((corner, level), 1.1),
                                     "out_dbm": out.get((corner, level), level + gain)}
    return runs


def test_window_on_the_grid():
    result, table = window.window(function_runs(), overdrive_runs(vce={("fast_cold", -8.0): 1.65}), LIMITS, -10.0)
    # the least state at slow_hot reaches -9 dBm at -12 dBm (3.5 dB of gain, 0.5 dB below state 0),
    # the fast_cold collector passes 1.6 V at -8 dBm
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


def test_gain_error_or_a_state_out_of_sector_ends_the_window():
    for runs in (function_runs(gain_error={("typical", -8.0): 0.9}), function_runs(in_sector={("fast_cold", -8.0): 15})):
        result, _ = window.window(runs, overdrive_runs(), LIMITS, -6.0)
        assert result["top_dbm"] == -10.0


def test_supply_sets_the_absolute_maximum_only():
    result, _ = window.window(function_runs(), overdrive_runs(supply={("slow_cold", -10.0): 1.6}), LIMITS, -12.0)
    assert result["rated_dbm"] == -12.0
    assert result["top_dbm"] == -12.0


def test_no_floor_gives_no_window():
    result, _ = window.window(function_runs(), overdrive_runs(out={("slow_hot", level): -9.0 for level in LEVELS}),
                              LIMITS, -6.0)
    assert result["floor_dbm"] is None and result["width_db"] is None


def test_floor_follows_the_least_state():
    result, table = window.window(function_runs(spread={("slow_hot", -12.0): -1.0}), overdrive_runs(), LIMITS, -6.0)
    assert result["floor_dbm"] == -10.0
    assert table[1]["slow_hot_out_min_dbm"] == pytest.approx(-9.5)
    result, _ = window.window(function_runs(spread={("slow_hot", -12.0): 0.0}), overdrive_runs(), LIMITS, -6.0)
    assert result["floor_dbm"] == -12.0


def test_missing_run_fails():
    runs = overdrive_runs()
    del runs[("fast_hot", -10.0)]
    with pytest.raises(window.WindowError):
        window.window(function_runs(), runs, LIMITS, -6.0)


def write_state_table(run, levels):
    rows = ["state,load_ns,phase_err_deg,level_db,drift_deg"]
    rows += [f"{state},{4.45 + 4.5 * state},0.5,{level},0.1" for state, level in enumerate(levels)]
    (run / "function_states.csv").write_text("\n".join(rows) + "\n")


def test_runs_from_post_logs(tmp_path):
    for name, text, least in (("slow_hot_lo_dbm_-12.0", "rms_phase_err_deg = 1.5\n", -0.7),
                              ("fast_cold_lo_dbm_-6.5", "rms_phase_err_deg = 2.5\n", -0.2)):
        run = tmp_path / "spec" / "function" / name
        run.mkdir(parents=True)
        (run / "post.log").write_text(text + "rms_gain_err_db = 0.2\nstates_in_sector = 16\n")
        write_state_table(run, [0.0] * 7 + [least] + [0.1] * 8)
    runs = window.read_runs(tmp_path, "function")
    assert runs[("slow_hot", -12.0)]["level_min_db"] == -0.7
    assert runs[("fast_cold", -6.5)]["level_min_db"] == -0.2
    assert runs[("fast_cold", -6.5)]["rms_phase_err_deg"] == 2.5


def test_short_state_table_fails(tmp_path):
    run = tmp_path / "spec" / "function" / "typical_lo_dbm_-8.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("rms_phase_err_deg = 1.0\n")
    write_state_table(run, [0.0] * 15)
    with pytest.raises(window.WindowError):
        window.read_runs(tmp_path, "function")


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
