"""Writes the synthetic per-state S-parameter cases of tests/test_measure.py (python3 tests/cases/make_cases.py)."""

import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FREQUENCIES = np.array([23.875e9, 24.0e9, 24.125e9, 24.25e9, 24.375e9])
BAND = [1, 2, 3]
STATES = 16


def write_case(name, s21, s11, states=range(STATES)):
    folder = HERE / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    for k in states:
        lines = ["! synthetic case written by tests/cases/make_cases.py", "# HZ S RI R 100"]
        for i, f in enumerate(FREQUENCIES):
            values = [s11[k][i], s21[k][i], 0.01 + 0j, 0.2 + 0j]
            lines.append(f"{f:.6e} " + " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in values))
        (folder / f"state{k:02d}.s2p").write_text("\n".join(lines) + "\n")


def phasor(gain_db, phase_deg):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))


def build(phase_error, gain_db, s11_db, direction=1):
    """phase_error[k][i], gain_db[k][i], s11_db[k][i] over states k and all frequencies i."""
    s21 = [phasor(gain_db[k], direction * 22.5 * k + np.asarray(phase_error[k])) for k in range(STATES)]
    s11 = [phasor(s11_db[k], 30.0) for k in range(STATES)]
    return s21, s11


def flat(value):
    return [[value] * len(FREQUENCIES) for _ in range(STATES)]


def main():
    # exact states, 10 dB gain, -20 dB match
    write_case("ideal", *build(flat(0.0), flat(10.0), flat(-20.0)))

    # +3 deg on every state but 0, gain 10 dB +-0.5 dB alternating
    error = [[0.0 if k == 0 else 3.0] * len(FREQUENCIES) for k in range(STATES)]
    gain = [[10.0 + (0.5 if k % 2 == 0 else -0.5)] * len(FREQUENCIES) for k in range(STATES)]
    write_case("known", *build(error, gain, flat(-20.0)))

    # states that turn the wrong way
    write_case("reversed", *build(flat(0.0), flat(10.0), flat(-20.0), direction=-1))

    # worst values at the first and at the last band frequency
    for name, order in (("worst_first", [4.0, 1.0, 2.0]), ("worst_last", [2.0, 1.0, 4.0])):
        scale = [10.0] + order + [10.0]
        error = [[(0.0 if k == 0 else s) * (1 if k % 2 else -1) for s in scale] for k in range(STATES)]
        gain = [[10.0 + 0.1 * s * (1 if k % 2 else -1) for s in scale] for k in range(STATES)]
        s11 = [[-30.0 + 3.0 * s if k == 5 else -25.0 for s in scale] for k in range(STATES)]
        gain[9] = [g - (0.2 * s) for g, s in zip(gain[9], scale)]
        write_case(name, *build(error, gain, s11))

    # a state missing, and a garbled file
    write_case("missing", *build(flat(0.0), flat(10.0), flat(-20.0)), states=range(STATES - 1))
    write_case("garbled", *build(flat(0.0), flat(10.0), flat(-20.0)))
    (HERE / "garbled" / "state07.s2p").write_text("# HZ S RI R 100\n2.4e10 0.1 0.2 nonsense\n")


if __name__ == "__main__":
    main()
