"""Figures of the states bench, from per-state differential S-parameters."""

from pathlib import Path

import numpy as np
import skrf

STATES = 16
STEP_DEG = 360.0 / STATES
FREQUENCIES_HZ = (24.0e9, 24.125e9, 24.25e9)
Z0 = 100.0


class MeasurementError(RuntimeError):
    pass


def state_path(folder, state):
    return Path(folder) / f"state{state:02d}.s2p"


def load_states(folder, states=STATES):
    networks = []
    for state in range(states):
        path = state_path(folder, state)
        if not path.is_file():
            raise MeasurementError(f"missing S-parameters of state {state}: {path}")
        try:
            network = skrf.Network(str(path))
        except Exception as error:
            raise MeasurementError(f"unreadable Touchstone file {path}: {error}") from error
        if network.nports != 2 or len(network.f) == 0:
            raise MeasurementError(f"{path} is not a two-port with data")
        if not np.all(np.isfinite(network.s)):
            raise MeasurementError(f"{path} holds a value that is not a number")
        networks.append(network)
    return networks


def at_frequency(network, frequency):
    index = np.flatnonzero(np.isclose(network.f, frequency, rtol=0, atol=1e3))
    if index.size != 1:
        raise MeasurementError(f"{network.name}: no point at {frequency / 1e9:g} GHz")
    return network.s[index[0]]


def wrap_deg(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def phase_errors_deg(s21):
    """e_k = wrap(arg(S21_k / S21_0) - k x step), one frequency."""
    s21 = np.asarray(s21, dtype=complex)
    relative = np.degrees(np.angle(s21 / s21[0]))
    return wrap_deg(relative - STEP_DEG * np.arange(len(s21)))


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values ** 2)))


def mu_factor(s11, s21, s12, s22):
    """Edwards-Sinsky stability factor; above 1 at every frequency means unconditionally stable."""
    s11, s21, s12, s22 = (np.asarray(s, dtype=complex) for s in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def figures(networks, frequencies=FREQUENCIES_HZ):
    if len(networks) != STATES:
        raise MeasurementError(f"{len(networks)} states given, {STATES} needed")
    phase_err = []
    gain_err = []
    gain_min = np.inf
    s11_max = -np.inf
    mu_min = np.inf
    for frequency in frequencies:
        s = np.array([at_frequency(network, frequency) for network in networks])
        s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
        gain_db = 20 * np.log10(np.abs(s21))
        phase_err.append(rms(phase_errors_deg(s21)))
        gain_err.append(rms(gain_db - gain_db.mean()))
        gain_min = min(gain_min, float(gain_db.min()))
        s11_max = max(s11_max, float((20 * np.log10(np.abs(s11))).max()))
        mu_min = min(mu_min, float(mu_factor(s11, s21, s12, s22).min()))
    rms_phase = max(phase_err)
    return {
        "rms_phase_err_deg": rms_phase,
        "rms_gain_err_db": max(gain_err),
        "gain_min_db": gain_min,
        "s11_max_db": s11_max,
        "mu_min": mu_min,
        "rms_phase_within_6deg": 1 if rms_phase <= 6.0 else 0,
    }


def write_touchstone(path, frequencies, s11, s21, s12, s22, comment=""):
    lines = [f"! {comment}"] if comment else []
    lines.append(f"# HZ S RI R {Z0:g}")
    for row in zip(frequencies, s11, s21, s12, s22):
        frequency, values = row[0], row[1:]
        parts = [f"{frequency:.6e}"] + [f"{v.real:.9e} {v.imag:.9e}" for v in values]
        lines.append(" ".join(parts))
    Path(path).write_text("\n".join(lines) + "\n")
