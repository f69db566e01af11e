import math
from pathlib import Path

import numpy as np
import pytest

from denvmod import measure, states, tone

CASES = Path(__file__).resolve().parent / "cases"


def figures_of(name):
    return measure.figures(measure.load_states(CASES / name))


def test_ideal_states_have_no_error():
    result = figures_of("ideal")
    assert result["rms_phase_err_deg"] == pytest.approx(0.0, abs=1e-6)
    assert result["rms_gain_err_db"] == pytest.approx(0.0, abs=1e-6)
    assert result["gain_min_db"] == pytest.approx(10.0, abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(-20.0, abs=1e-6)
    assert result["rms_phase_within_6deg"] == 1


def test_known_errors():
    result = figures_of("known")
    assert result["rms_phase_err_deg"] == pytest.approx(3.0 * math.sqrt(15 / 16), abs=1e-4)
    assert result["rms_gain_err_db"] == pytest.approx(0.5, abs=1e-4)
    assert result["gain_min_db"] == pytest.approx(9.5, abs=1e-6)


def test_states_turning_the_wrong_way_fail():
    result = figures_of("reversed")
    assert result["rms_phase_err_deg"] == pytest.approx(105.53, abs=0.01)
    assert result["rms_phase_within_6deg"] == 0


@pytest.mark.parametrize("name", ["worst_first", "worst_last"])
def test_worst_band_frequency_is_taken(name):
    result = figures_of(name)
    assert result["rms_phase_err_deg"] == pytest.approx(4.0 * math.sqrt(15 / 16), abs=1e-4)
    assert result["rms_gain_err_db"] == pytest.approx(math.sqrt(0.1575), abs=1e-4)
    assert result["gain_min_db"] == pytest.approx(9.6, abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(-18.0, abs=1e-6)


def test_phase_error_sign():
    s21 = np.exp(1j * np.radians(22.5 * np.arange(16) + np.r_[0, 2.0, np.zeros(14)]))
    errors = measure.phase_errors_deg(s21)
    assert errors[1] == pytest.approx(2.0)
    assert errors[0] == 0 and np.allclose(errors[2:], 0)


def test_missing_state_fails():
    with pytest.raises(measure.MeasurementError, match="state 15"):
        measure.load_states(CASES / "missing")


def test_garbled_file_fails():
    with pytest.raises(measure.MeasurementError, match="state07"):
        measure.load_states(CASES / "garbled")


def test_band_point_must_exist():
    networks = measure.load_states(CASES / "ideal")
    with pytest.raises(measure.MeasurementError, match="24.2 GHz"):
        measure.figures(networks, frequencies=(24.2e9,))


def test_sp_columns_are_checked(tmp_path):
    path = tmp_path / "sp_00.txt"
    path.write_text(" frequency s_1_1 s_1_1 s_2_1 s_2_1\n 2.4e10 0 0 1 0\n")
    with pytest.raises(measure.MeasurementError, match="columns"):
        states.read_sp(path)


def test_sp_round_trip(tmp_path):
    names = " frequency" + "".join(f" {v} {v}" for v in states.PORT_VECTORS)
    rows = [f"{f:.6e} 0.1 0.05 2.0 -1.0 0.01 0 0.3 0.1" for f in measure.FREQUENCIES_HZ]
    for state in range(16):
        (tmp_path / f"sp_{state:02d}.txt").write_text(names + "\n" + "\n".join(rows) + "\n")
    states.convert(tmp_path)
    networks = measure.load_states(tmp_path)
    assert networks[3].s[1, 1, 0] == pytest.approx(2.0 - 1.0j)
    assert networks[3].s[1, 0, 1] == pytest.approx(0.01)


def test_tone_amplitude_and_phase():
    frequency = 24.125e9
    time = np.sort(np.random.default_rng(1).uniform(0, 2e-9, 20000))
    value = 0.3 * np.cos(2 * np.pi * frequency * time + np.radians(-40.0)) + 0.05
    phasor = tone.tone(time, value, frequency, start=0.5e-9, cycles=24)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(-40.0, abs=0.2)


def test_tone_rejects_bad_windows():
    time = np.linspace(0, 1e-9, 1000)
    with pytest.raises(tone.ToneError, match="whole number"):
        tone.tone(time, np.sin(time), 24e9, 0.0, 2.5)
    with pytest.raises(tone.ToneError, match="outside"):
        tone.tone(time, np.sin(time), 24e9, 0.5e-9, 20)
    with pytest.raises(tone.ToneError, match="not a number"):
        tone.tone(time, np.full(1000, np.nan), 24e9, 0.0, 2)
