"""Shared frame of the post steps that signoff runs after a bench."""

import os
import re
import sys
from pathlib import Path

import numpy as np


class PostError(RuntimeError):
    pass


def waveform(wave, columns):
    """The named columns of a transient as float arrays, all finite, over a rising time axis."""
    arrays = [np.asarray(wave[name], dtype=float) for name in ("time", *columns)]
    if not all(np.all(np.isfinite(column)) for column in arrays):
        raise PostError("the waveform holds a value that is not a number")
    if arrays[0].size < 2 or np.any(np.diff(arrays[0]) <= 0):
        raise PostError("time does not rise through the waveform")
    return arrays


def printed(folder, name):
    """The one value that the deck printed as 'name = number' in run.log."""
    log = (Path(folder) / "run.log").read_text()
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise PostError(f"run.log has {len(found)} values of {name}")
    return float(found[0])


def main(bench, figures, errors=()):
    """Prints the figures that figures(folder) returns; a failure exits non-zero."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print(f"{bench}: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        result = figures(folder)
    except (PostError, OSError, *errors) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
