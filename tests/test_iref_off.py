import numpy as np
import pytest

from denvmod import iref_off, post, tone

SUPPLY_MA = 12.5
STEP = 10e-9
ARRIVAL = 10e-6
REMOVAL = 12e-6
STOP = 22e-6
RAMP = 10e-9


def iref_wave(zero_share=0.004, removed_share=0.5, on_share=1.0, pin_peak=(11e-6, 0.9)):
    """Supply at zero_share before iref, on_share while it is on and removed_share after it."""
    time = np.arange(1, int(round(STOP / STEP)) + 1) * STEP
    drive = np.interp(time, [0, ARRIVAL, ARRIVAL + RAMP, REMOVAL, REMOVAL + RAMP, STOP], [0, 0, 100, 100, 0, 0])

    # 20 ns rise after arrival, 100 ns decay after removal
    share = np.full(time.size, zero_share)
    on = time >= ARRIVAL
    share[on] = on_share + (zero_share - on_share) * np.exp(-(time[on] - ARRIVAL) / 20e-9)
    off = time >= REMOVAL
    share[off] = removed_share + (on_share - removed_share) * np.exp(-(time[off] - REMOVAL) / 100e-9)

    # iref pin at 0.5 V with one peak
    iref = np.full(time.size, 0.5)
    iref[np.argmin(np.abs(time - pin_peak[0]))] = pin_peak[1]
    return {"time": time, "supply_ma": SUPPLY_MA * share, "iref_v": iref, "drive_ua": drive}


def sweep_wave(dip_at=None, dip_ua=20.0):
    """Supply rising 80 uA a 5 uA step from 10.8 mA; dip_at lowers one point by dip_ua."""
    iref = np.arange(0, 151, 5.0)
    supply = 10.8 + 0.016 * iref
    if dip_at is not None:
        supply[np.argmin(np.abs(iref - dip_at))] -= dip_ua * 1e-3
    return {"iref_ua": iref, "supply_ma": supply}


def write_table(path, wave, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack([wave[name] for name in columns]), fmt="%.12e")


def write_run(folder, wave=None, sweep=None, log=None):
    (folder / "run.log").write_text(f"supply_op_ma = {SUPPLY_MA}\n" if log is None else log)
    write_table(folder / "iref_off.txt", iref_wave() if wave is None else wave, iref_off.COLUMNS)
    sweep = sweep_wave() if sweep is None else sweep

    # the deck's sweep file leads with the scale in amperes
    columns = ["i-sweep", *iref_off.SWEEP_COLUMNS]
    write_table(folder / "iref_sweep.txt", {"i-sweep": sweep["iref_ua"] * 1e-6, **sweep}, columns)


@pytest.mark.parametrize("zero_share, removed_share", [(0.004, 0.5), (0.5, 0.004)])
def test_known_shares(zero_share, removed_share):
    result = iref_off.transient(iref_wave(zero_share, removed_share), SUPPLY_MA)
    assert result["zero_start_share"] == pytest.approx(zero_share, rel=1e-6)
    assert result["removed_share"] == pytest.approx(removed_share, rel=1e-6)
    assert result["on_share"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("supply_op_ma", [SUPPLY_MA / 2, SUPPLY_MA * 2])
def test_other_operating_point_fails(supply_op_ma):
    with pytest.raises(post.PostError, match="with iref on"):
        iref_off.transient(iref_wave(0.004, 0.5), supply_op_ma)


def test_late_decay_counts():
    # a 1 us decay leaves exp(-9) of the on current in the removal window, which starts 9 us after removal
    wave = iref_wave(0.004, 0.004)
    time = wave["time"]
    off = time >= REMOVAL
    wave["supply_ma"][off] = SUPPLY_MA * (0.004 + 0.996 * np.exp(-(time[off] - REMOVAL) / 1e-6))
    expected = 0.004 + 0.996 * (np.exp(-9) - np.exp(-10))
    assert iref_off.transient(wave, SUPPLY_MA)["removed_share"] == pytest.approx(expected, rel=1e-3)


def test_window_mean_weights_time():
    # a ramp sampled densely near its end still averages to its midpoint
    time = np.concatenate([np.linspace(0, 0.9, 4), np.linspace(0.91, 1.0, 50)])
    assert iref_off.window_mean(time, time, 0.0, 1.0) == pytest.approx(0.5, abs=1e-12)
    assert iref_off.window_mean(time, time, 0.25, 0.75) == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("pin_peak", [(5e-6, 1.03), (15e-6, 1.03)])
def test_pin_peak_either_side_of_iref(pin_peak):
    assert iref_off.transient(iref_wave(pin_peak=pin_peak), SUPPLY_MA)["iref_pin_peak_v"] == pytest.approx(1.03)


@pytest.mark.parametrize("on_share", [0.004, 0.5, 1.2])
def test_missed_operating_point_fails(on_share):
    with pytest.raises(post.PostError, match="with iref on"):
        iref_off.transient(iref_wave(0.004, 0.004, on_share=on_share), SUPPLY_MA)


def test_no_drive_fails():
    wave = iref_wave()
    wave["drive_ua"][:] = 0
    with pytest.raises(post.PostError, match="never turns on"):
        iref_off.transient(wave, SUPPLY_MA)


@pytest.mark.parametrize("levels, message", [
    ([100, 100, 100, 0, 0, 0], "on from the start"),
    ([0, 0, 100, 100, 100, 100], "still on"),
])
def test_wrong_drive_fails(levels, message):
    wave = iref_wave()
    wave["drive_ua"] = np.interp(wave["time"], [0, 5e-6, 5.01e-6, 12e-6, 12.01e-6, STOP], levels)
    with pytest.raises(post.PostError, match=message):
        iref_off.transient(wave, SUPPLY_MA)


@pytest.mark.parametrize("level, message", [(100, "drops while it is on"), (50, "second time")])
def test_second_pulse_fails(level, message):
    wave = iref_wave()
    wave["drive_ua"][(wave["time"] > 16e-6) & (wave["time"] < 17e-6)] = level
    with pytest.raises(post.PostError, match=message):
        iref_off.transient(wave, SUPPLY_MA)


def test_short_run_fails():
    wave = iref_wave()
    keep = wave["time"] <= 12.5e-6
    with pytest.raises(post.PostError, match="run ends"):
        iref_off.transient({name: column[keep] for name, column in wave.items()}, SUPPLY_MA)


def test_no_operating_point_fails():
    with pytest.raises(post.PostError, match="no bias"):
        iref_off.transient(iref_wave(), 0.0)


def test_monotonic_sweep():
    result = iref_off.sweep(sweep_wave(), SUPPLY_MA)
    assert result["supply_rise_min_ua"] == pytest.approx(80.0, rel=1e-9)
    assert result["sweep_zero_share"] == pytest.approx(10.8 / SUPPLY_MA, rel=1e-9)


@pytest.mark.parametrize("dip_at", [5.0, 145.0])
def test_sweep_fall_either_end(dip_at):
    # a point 20 uA low makes the step into it 60 uA and the step out of it 100 uA
    assert iref_off.sweep(sweep_wave(dip_at=dip_at), SUPPLY_MA)["supply_rise_min_ua"] == pytest.approx(60.0)
    falling = iref_off.sweep(sweep_wave(dip_at=dip_at, dip_ua=130.0), SUPPLY_MA)
    assert falling["supply_rise_min_ua"] == pytest.approx(-50.0)


@pytest.mark.parametrize("iref, message", [
    (np.arange(5, 156, 5.0), "not at 0"),
    (np.arange(0, 151, 15.0), "more than 10 uA"),
    (np.concatenate([np.arange(0, 76, 5.0), np.arange(150, 79, -5.0)]), "does not run one way"),
    (np.arange(0, 101, 5.0), "short of 150 uA"),
])
def test_wrong_sweep_fails(iref, message):
    with pytest.raises(post.PostError, match=message):
        iref_off.sweep({"iref_ua": iref, "supply_ma": 10.8 + 0.016 * iref}, SUPPLY_MA)


def test_figures_from_files(tmp_path):
    write_run(tmp_path)
    result = iref_off.figures(tmp_path)
    assert result["zero_start_share"] == pytest.approx(0.004, rel=1e-6)
    assert result["removed_share"] == pytest.approx(0.5, rel=1e-6)
    assert result["supply_rise_min_ua"] == pytest.approx(80.0, rel=1e-6)


@pytest.mark.parametrize("name", ["iref_off.txt", "iref_sweep.txt"])
def test_missing_waveform_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(tone.ToneError, match="unreadable"):
        iref_off.figures(tmp_path)


def test_missing_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(OSError):
        iref_off.figures(tmp_path)


@pytest.mark.parametrize("log", ["", "supply_op_ma = 12.5\nsupply_op_ma = 12.6\n", "supply_op_ma = garbled\n"])
def test_wrong_log_fails(tmp_path, log):
    write_run(tmp_path, log=log)
    with pytest.raises(post.PostError, match="supply_op_ma"):
        iref_off.figures(tmp_path)


@pytest.mark.parametrize("name, text", [
    ("iref_off.txt", " time supply_ma iref_v drive_ua\n0 0 0 0\n1e-9 12.5 garbled 0\n"),
    ("iref_off.txt", " time supply_ma iref_v drive_ua\n0 0 0 0\n1e-9 nan 0.5 0\n"),
    ("iref_off.txt", " time supply_ma iref_v\n0 0 0\n1e-9 12.5 0.5\n"),
    ("iref_sweep.txt", " iref_ua supply_ma\n0 10.8\n5\n"),
    ("iref_sweep.txt", " iref_ua supply_ma\n0 10.8\n5 inf\n"),
    ("iref_sweep.txt", " iref_ua\n0\n5\n"),
])
def test_garbled_waveform_fails(tmp_path, name, text):
    write_run(tmp_path)
    (tmp_path / name).write_text(text)
    with pytest.raises((tone.ToneError, post.PostError)):
        iref_off.figures(tmp_path)


def test_failed_post_prints_no_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, wave=iref_wave(0.004, 0.004, on_share=0.004))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main("iref_off", iref_off.figures, (tone.ToneError,)) == 1
    assert "share" not in capsys.readouterr().out


def test_sweep_down_reads_as_sweep_up():
    up = sweep_wave(dip_at=60.0)
    down = {name: values[::-1] for name, values in up.items()}
    assert iref_off.sweep(down, SUPPLY_MA) == pytest.approx(iref_off.sweep(up, SUPPLY_MA))
    # a point 20 uA low makes the step into it 60 uA, whichever way the sweep ran
    assert iref_off.sweep(down, SUPPLY_MA)["supply_rise_min_ua"] == pytest.approx(60.0)
