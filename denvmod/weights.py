"""Post step of the weights bench: phase spread of the signed weights against +13."""

import sys

from denvmod import post

WEIGHTS = (12, 9, 5, -5, -9, -12, -13)


def name(weight):
    return f"phase_deg_{'p' if weight > 0 else 'm'}{abs(weight)}"


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def spread(folder):
    """Largest deviation from the +13 phase; a negative weight is taken less 180 deg."""
    reference = post.printed(folder, name(13))
    worst = 0.0
    for weight in WEIGHTS:
        deviation = wrap(post.printed(folder, name(weight)) - reference - (180.0 if weight < 0 else 0.0))
        worst = max(worst, abs(deviation))
    return {"weight_phase_spread_deg": worst}


if __name__ == "__main__":
    sys.exit(post.main("weights", spread))
