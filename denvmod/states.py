"""Post step of the states bench: Touchstone files and figures from the per-state sp runs."""

import sys
from pathlib import Path

import numpy as np

from denvmod import measure, post

PORT_VECTORS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def read_sp(path):
    """Frequencies and complex S11, S21, S12, S22 from an ngspice wrdata file of the sp analysis."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"unreadable sp data {path}: {error}") from error
    expected = ["frequency"] + [name for vector in PORT_VECTORS for name in (vector, vector)]
    if names != expected or data.shape[1] != len(expected) or data.shape[0] == 0:
        raise measure.MeasurementError(f"{path}: columns {names}, expected {expected}")
    columns = [data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i in range(4)]
    return data[:, 0], columns


def convert(folder):
    for state in range(measure.STATES):
        source = Path(folder) / f"sp_{state:02d}.txt"
        frequencies, (s11, s21, s12, s22) = read_sp(source)
        measure.write_touchstone(measure.state_path(folder, state), frequencies, s11, s21, s12, s22,
                                 comment=f"state {state}, differential, written from the states bench")


def figures(folder):
    convert(folder)
    return measure.figures(measure.load_states(folder))


if __name__ == "__main__":
    sys.exit(post.main("states", figures, (measure.MeasurementError,)))
