import numpy as np
import pytest

from denvmod import post, powerup, tone

F = 24.125e9
AMPLITUDE = 0.2


def envelope_wave(tau=2e-9, stop=20e-9, dip=None):
    """Output that rises as 1 - exp(-t / tau); dip = (start, stop, dB) cuts it for a while."""
    time = np.arange(0, stop, 1e-12)
    envelope = AMPLITUDE * (1 - np.exp(-time / tau))
    if dip:
        inside = (time >= dip[0]) & (time < dip[1])
        envelope[inside] *= 10 ** (dip[2] / 20)
    return time, envelope * np.cos(2 * np.pi * F * time + 0.3)


def write_run(folder, time, value):
    with open(folder / "powerup.txt", "w") as handle:
        handle.write(" time out_diff\n")
        np.savetxt(handle, np.column_stack([time, value]), fmt="%.9e")


def test_known_settling_time():
    # within 0.5 dB once exp(-t / tau) < 1 - 10^(-0.5 / 20), at 2.884 tau
    result = powerup.settling(*envelope_wave(tau=2e-9))
    assert result["powerup_ns"] == pytest.approx(5.77, abs=0.08)
    # linear interpolation of 1 ps samples reads 0.02 dB low
    assert result["out_dbm"] == pytest.approx(10 * np.log10(AMPLITUDE ** 2 / 200 / 1e-3), abs=0.03)
    assert abs(result["settling_db"]) < 0.005


def test_slower_rise_takes_longer():
    assert powerup.settling(*envelope_wave(tau=1e-9))["powerup_ns"] == pytest.approx(2.88, abs=0.08)
    assert powerup.settling(*envelope_wave(tau=3e-9, stop=30e-9))["powerup_ns"] == pytest.approx(8.65, abs=0.08)


@pytest.mark.parametrize("tau, dip, expected", [(1e-9, (9e-9, 9.5e-9, -1.0), 9.5), (4e-9, (3e-9, 4e-9, 2.0), 11.53)])
def test_last_excursion_counts(tau, dip, expected):
    result = powerup.settling(*envelope_wave(tau=tau, stop=30e-9, dip=dip))
    assert result["powerup_ns"] == pytest.approx(expected, abs=0.08)


def test_never_settles_fails():
    with pytest.raises(tone.ToneError, match="moved"):
        powerup.settling(*envelope_wave(tau=30e-9))


def test_late_excursion_fails():
    with pytest.raises(tone.ToneError, match="last two windows"):
        powerup.settling(*envelope_wave(tau=1e-9, dip=(17e-9, 17.5e-9, -1.0)))


def test_short_run_fails():
    with pytest.raises(tone.ToneError, match="fewer than 144"):
        powerup.settling(*envelope_wave(tau=0.2e-9, stop=5e-9))


def test_figures_from_file(tmp_path):
    write_run(tmp_path, *envelope_wave(tau=2e-9))
    assert powerup.figures(tmp_path)["powerup_ns"] == pytest.approx(5.77, abs=0.08)


def test_missing_file_fails(tmp_path):
    with pytest.raises(tone.ToneError, match="unreadable"):
        powerup.figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "powerup.txt").write_text(" time out_diff\n0 0\n1e-12 nan?\n")
    with pytest.raises(tone.ToneError):
        powerup.figures(tmp_path)


def test_failed_post_prints_no_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, *envelope_wave(tau=30e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main("powerup", powerup.figures, (tone.ToneError,)) == 1
    assert "powerup_ns" not in capsys.readouterr().out
