"""Post step of the stability bench: least stability factor mu over all states and the wide sweep."""

import sys
from pathlib import Path

import numpy as np

from denvmod import measure, post, states

LOWEST_HZ = 1e9
HIGHEST_HZ = 60e9


def sweep_path(folder, state):
    return Path(folder) / f"wide_{state:02d}.txt"


def least_mu(sweeps):
    """sweeps[k] = (frequencies, (s11, s21, s12, s22)) of state k; the least mu and where it lies."""
    if len(sweeps) != measure.STATES:
        raise measure.MeasurementError(f"{len(sweeps)} states given, {measure.STATES} needed")
    worst = (np.inf, None, None)
    for state, (frequencies, columns) in enumerate(sweeps):
        if frequencies[0] > LOWEST_HZ or frequencies[-1] < HIGHEST_HZ * (1 - 1e-6):
            raise measure.MeasurementError(
                f"state {state}: sweep {frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz "
                f"does not cover {LOWEST_HZ / 1e9:g} to {HIGHEST_HZ / 1e9:g} GHz")
        mu = measure.mu_factor(*columns)
        if not np.all(np.isfinite(mu)):
            raise measure.MeasurementError(f"state {state}: mu is not a number at some frequency")
        index = int(np.argmin(mu))
        if mu[index] < worst[0]:
            worst = (float(mu[index]), state, float(frequencies[index]))
    mu_min, state, frequency = worst
    return {"mu_min": mu_min, "mu_min_state": state, "mu_min_ghz": frequency / 1e9}


def figures(folder):
    sweeps = []
    for state in range(measure.STATES):
        path = sweep_path(folder, state)
        if not path.is_file():
            raise measure.MeasurementError(f"missing sweep of state {state}: {path}")
        sweeps.append(states.read_sp(path))
    return least_mu(sweeps)


if __name__ == "__main__":
    sys.exit(post.main("stability", figures, (measure.MeasurementError,)))
