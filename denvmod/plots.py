"""Datasheet curves (PNG) from the runs of make curves, make lo_window, a mismatch run of the states bench and the iref_off runs."""

import argparse
import io
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib import colormaps
from matplotlib.figure import Figure
from PIL import Image

from denvmod import iref_off, measure, model, states, tone

FREQUENCY_HZ = 24.125e9
BAND_HZ = (24.0e9, 24.25e9)
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "denvmod.limits.toml"
MISMATCH_LIMIT_DEG = 6.0
DPI = 100
COLOURS = 256
# progressive steps of -90 to +90 deg, beams from -30 to +30 deg
ARRAY_STEPS = (12, 14, 0, 2, 4)


class PlotError(RuntimeError):
    pass


def corner_names(limits=LIMITS):
    with open(limits, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def origin(folder):
    """commit, command and view of the run in folder, from the origin.txt that its make target writes."""
    path = Path(folder) / "origin.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: no record of the run that made {folder}") from error
    fields = dict(line.split(" ", 1) for line in lines if " " in line)
    missing = [key for key in ("commit", "command", "view") if not fields.get(key, "").strip()]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return fields


def caption(figure, run):
    figure.text(0.01, 0.01, f"{run['view']}, commit {run['commit']}: {run['command']}", fontsize=7, color="0.3")


def run_folders(out, bench):
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no runs of the {bench} bench")
    return folder


def sweep(folder):
    """Frequencies and S21 of the 16 states (rows) from the wrdata files of the sweep bench."""
    rows = []
    frequencies = None
    for state in range(measure.STATES):
        found, (_, s21, _, _) = states.read_sp(Path(folder) / f"sweep_{state:02d}.txt")
        if frequencies is not None and not np.array_equal(found, frequencies):
            raise PlotError(f"{folder}: state {state} has other frequencies than state 0")
        frequencies = found
        rows.append(s21)
    return frequencies, np.array(rows)


def relative_phase_deg(s21):
    """arg(S21_k / S21_0) in 0 to 360 deg, continuous over frequency."""
    relative = np.unwrap(np.angle(s21 / s21[0]), axis=-1)
    centre = relative[:, relative.shape[1] // 2]
    return np.degrees(relative - 2 * np.pi * np.floor((centre + np.radians(11.25)) / (2 * np.pi))[:, None])


def band_s21(folder, frequency=FREQUENCY_HZ):
    return np.array([measure.at_frequency(network, frequency)[1, 0] for network in measure.load_states(folder)])


def sample_figure(folder, name="rms_phase_err_deg"):
    path = Path(folder) / "post.log"
    try:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.M)
    except OSError as error:
        raise PlotError(f"{path}: no figures of this sample") from error
    if len(found) != 1:
        raise PlotError(f"{path} has {len(found)} values of {name}")
    return float(found[0])


def mismatch_samples(out):
    """RMS phase error of every mismatch sample of the states bench, by temperature."""
    by_temperature = {}
    for folder in sorted(run_folders(out, "states").iterdir()):
        match = re.search(r"_temp_(-?[0-9.]+)_.*_sample_(\d+)$", folder.name)
        if match:
            by_temperature.setdefault(float(match[1]), []).append(sample_figure(folder))
    if not by_temperature:
        raise PlotError(f"{out}: no mismatch samples of the states bench")
    return dict(sorted(by_temperature.items()))


def save(figure, path):
    """PNG reduced to a palette, which keeps every figure well under 100 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=COLOURS, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)


def finish(figure, run, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, run)
    save(figure, path)
    return [path]


def band_shade(axis):
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9", zorder=0)


def sweep_corners(out):
    folder = run_folders(out, "sweep")
    order = corner_names()
    found = [name for name in order if (folder / name).is_dir()]
    if not found:
        raise PlotError(f"{folder}: no corner runs")
    return [(name, *sweep(folder / name)) for name in found]


def plot_sweep(out, target_folder):
    run = origin(out)
    corners = sweep_corners(out)
    colours = colormaps["tab20"].colors
    rows = {
        "phase": [("phase of S21 relative to state 0 (deg)", relative_phase_deg),
                  ("phase error (deg)", lambda s21: measure.wrap_deg(
                      relative_phase_deg(s21) - measure.STEP_DEG * np.arange(measure.STATES)[:, None]))],
        "gain": [("gain |S21| (dB)", lambda s21: 20 * np.log10(np.abs(s21)))],
    }
    written = []
    for kind, panels in rows.items():
        figure = Figure(figsize=(4.2 * len(corners), 1.2 + 3.2 * len(panels)))
        axes = figure.subplots(len(panels), len(corners), squeeze=False, sharex=True, sharey="row")
        for row, (label, values_of) in enumerate(panels):
            for axis, (corner, frequencies, s21) in zip(axes[row], corners):
                values = values_of(s21)
                for state in range(measure.STATES):
                    axis.plot(frequencies / 1e9, values[state], color=colours[state], lw=1.2, label=f"{state}")
                band_shade(axis)
                axis.grid(alpha=0.3)
                if row == 0:
                    axis.set_title(corner)
                if row == len(panels) - 1:
                    axis.set_xlabel("frequency (GHz)")
            axes[row, 0].set_ylabel(label)
        if kind == "phase":
            axes[0, 0].set_yticks(np.arange(0, 361, 45))
        axes[0, -1].legend(title="state", fontsize=6, title_fontsize=7, ncol=2, loc="upper left", bbox_to_anchor=(1.01, 1.0))
        figure.suptitle(f"{kind.capitalize()} of the 16 states, 100 ohm differential ports, band shaded", fontsize=10)
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        caption(figure, run)
        path = Path(target_folder) / f"states_{kind}.png"
        save(figure, path)
        written.append(path)
    return written


def plot_constellation(out, target_folder):
    run = origin(out)
    folder = run_folders(out, "states")
    corners = corner_names()
    missing = [name for name in corners if not (folder / name).is_dir()]
    if missing:
        raise PlotError(f"{folder}: no run at {', '.join(missing)}")
    points = {name: band_s21(folder / name) for name in corners}

    figure = Figure(figsize=(9.6, 6.8))
    axes = figure.subplots(2, 3)
    ideal = np.exp(1j * np.radians(measure.STEP_DEG * np.arange(measure.STATES)))
    for axis, name in zip(axes.flat, corners):
        s21 = points[name] * np.exp(-1j * np.angle(points[name][0]))
        radius = np.mean(np.abs(s21))
        circle = radius * np.exp(1j * np.linspace(0, 2 * np.pi, 181))
        axis.plot(circle.real, circle.imag, color="0.75", lw=0.8)
        for target in radius * ideal:
            axis.plot([0, target.real], [0, target.imag], color="0.88", lw=0.6)
        axis.plot(s21.real, s21.imag, "o", ms=4, color="tab:blue")
        for state, value in enumerate(s21):
            axis.annotate(str(state), (value.real, value.imag), fontsize=6, xytext=(3, 3), textcoords="offset points")
        limit = 1.2 * np.max(np.abs(s21))
        axis.set_xlim(-limit, limit)
        axis.set_ylim(-limit, limit)
        axis.set_aspect("equal")
        axis.set_title(f"{name}, RMS {measure.rms(measure.phase_errors_deg(points[name])):.2f} deg", fontsize=9)
        axis.set_xlabel("Re S21 (V/V)", fontsize=8)
        axis.set_ylabel("Im S21 (V/V)", fontsize=8)
        axis.tick_params(labelsize=7)

    axis = axes.flat[len(corners)]
    for name in corners:
        axis.plot(range(measure.STATES), measure.phase_errors_deg(points[name]), "o-", ms=3, lw=1, label=name)
    axis.set_xlabel("state", fontsize=8)
    axis.set_ylabel("phase error (deg)", fontsize=8)
    axis.set_xticks(range(0, measure.STATES, 2))
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6)
    axis.set_title("phase error of each state", fontsize=9)
    for axis in axes.flat[len(corners) + 1:]:
        axis.remove()

    figure.suptitle(f"States at {FREQUENCY_HZ / 1e9:g} GHz, S21 turned so that state 0 lies on the real axis", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, run)
    path = Path(target_folder) / "constellation.png"
    save(figure, path)
    return [path]


def plot_mismatch(out, target_folder):
    run = origin(out)
    samples = mismatch_samples(out)
    top = max(MISMATCH_LIMIT_DEG + 0.5, max(max(values) for values in samples.values()) + 0.5)
    bins = np.arange(0, top + 0.25, 0.25)
    figure = Figure(figsize=(6.4, 4.2))
    axis = figure.subplots()
    labels = []
    for temperature, values in samples.items():
        within = sum(value <= MISMATCH_LIMIT_DEG for value in values)
        labels.append(f"{temperature:g} C, {within} of {len(values)} at most {MISMATCH_LIMIT_DEG:g} deg, "
                      f"worst {max(values):.2f} deg")
    axis.hist(list(samples.values()), bins=bins, label=labels)
    axis.axvline(MISMATCH_LIMIT_DEG, color="tab:red", lw=1, label=f"limit of the mismatch row, {MISMATCH_LIMIT_DEG:g} deg")
    axis.set_xlabel("RMS phase error over 16 states, worst of 24.0, 24.125 and 24.25 GHz (deg)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    axis.set_title("Fixed-seed mismatch samples at typical process, 1.14 V", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, run)
    path = Path(target_folder) / "mismatch.png"
    save(figure, path)
    return [path]


def iref_sweeps(out):
    """iref and supply current of the DC sweep of the iref_off bench at every corner, in the limits' order."""
    folder = run_folders(out, "iref_off")
    sweeps = {}
    for corner in corner_names():
        try:
            wave = tone.read_wrdata(folder / corner / "iref_sweep.txt", iref_off.SWEEP_COLUMNS)
        except tone.ToneError as error:
            raise PlotError(str(error)) from error
        sweeps[corner] = (np.asarray(wave["iref_ua"]), np.asarray(wave["supply_ma"]))
    return sweeps


def plot_iref(out, target_folder):
    run = origin(out)
    figure = Figure(figsize=(6.4, 4.2))
    axis = figure.subplots()
    for corner, (iref, supply) in iref_sweeps(out).items():
        axis.plot(iref, supply, lw=1.2, label=corner)
    axis.axvline(100, color="0.5", lw=0.8, ls="--")
    axis.set_xlabel("iref (uA)")
    axis.set_ylabel("supply current (mA)")
    axis.set_title("Supply current against iref, state 0, no LO, DC sweep", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    return finish(figure, run, Path(target_folder) / "iref_supply.png")


def model_s21(out, corner="typical", frequency=FREQUENCY_HZ):
    """S21 of the 16 states at one frequency from the block results of a model run."""
    folder = run_folders(out, "model") / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no model run at {corner}")
    gains_i, gains_q = model.read_vga(folder / "model_vga")
    ppf_i, ppf_q = model.read_ppf(folder / "model_ppf")
    driver = model.read_driver(folder / "model_driver")
    s21 = model.outputs(gains_i, gains_q, ppf_i, ppf_q, driver)
    index = int(np.argmin(np.abs(np.asarray(model.FREQUENCIES_HZ) - frequency)))
    return s21[:, index]


def plot_array(out, target_folder, corner="typical"):
    run = origin(out)
    elements = model.element_gains(model_s21(out, corner))
    ideal = model.ideal_elements()
    angles = np.linspace(-90, 90, 1441)
    figure = Figure(figsize=(7.2, 4.4))
    axis = figure.subplots()
    colours = colormaps["tab10"].colors
    for colour, step in zip(colours, ARRAY_STEPS):
        shift = (step if step < 8 else step - 16) * model.STEP_DEG
        axis.plot(angles, model.pattern(ideal, step, angles), color=colour, lw=0.8, ls="--")
        axis.plot(angles, model.pattern(elements, step, angles), color=colour, lw=1.2,
                  label=f"step {shift:+g} deg")
    axis.set_ylim(-40, 1)
    axis.set_xlim(-90, 90)
    axis.set_xlabel("angle from broadside (deg)")
    axis.set_ylabel("array factor against the ideal peak (dB)")
    axis.set_title(f"Four elements at half a wavelength, model at {corner}, 24.125 GHz (dashed: ideal)", fontsize=10)
    axis.legend(fontsize=8, loc="lower center", ncol=len(ARRAY_STEPS))
    axis.grid(alpha=0.3)
    return finish(figure, run, Path(target_folder) / "array_factor.png")


def window_table(path):
    """Columns of the window.csv that make lo_window writes, as float arrays."""
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise PlotError(f"{path}: no window table") from error
    names = lines[0].split(",")
    try:
        rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from error
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise PlotError(f"{path}: fewer than two rows of {len(names)} values")
    return {name: rows[:, index] for index, name in enumerate(names)}


def plot_window(out, target_folder):
    """Least state output and RMS phase error against LO input, from make lo_window."""
    run = origin(Path(out) / "function")
    table = window_table(Path(out) / "window.csv")
    level = table["lo_dbm"]
    corners = [name for name in corner_names() if f"{name}_out_min_dbm" in table]
    if not corners:
        raise PlotError(f"{out}: no corner in the window table")
    figure = Figure(figsize=(7.2, 4.2))
    power, phase = figure.subplots(1, 2)
    for corner in corners:
        power.plot(level, table[f"{corner}_out_min_dbm"], marker="o", ms=3, lw=1.2, label=corner)
        phase.plot(level, table[f"{corner}_rms_phase_err_deg"], marker="o", ms=3, lw=1.2, label=corner)
    power.axhline(-9, color="0.5", lw=0.8, ls="--")
    phase.axhline(4, color="0.5", lw=0.8, ls="--")
    power.set_xlabel("available LO input (dBm)")
    power.set_ylabel("least output of the 16 states (dBm)")
    phase.set_xlabel("available LO input (dBm)")
    phase.set_ylabel("RMS phase error, 24.125 GHz (deg)")
    power.set_title("Least output, state 0 at 2 ps and levels from the function bench", fontsize=9)
    phase.set_title("Phase error over 16 states", fontsize=10)
    for axis in (power, phase):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    return finish(figure, run, Path(target_folder) / "lo_window.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", help="output folder of the sweep run (phase and gain against frequency)")
    parser.add_argument("--states", help="output folder of the states run at every corner (constellations)")
    parser.add_argument("--mismatch", help="output folder of a mismatch run of the states bench (histogram)")
    parser.add_argument("--model", help="output folder of a model run at typical (array-factor patterns)")
    parser.add_argument("--iref", help="output folder of iref_off runs at every corner (supply against iref)")
    parser.add_argument("--window", help="output folder of make lo_window (output and phase error against LO input)")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    if not (arguments.sweep or arguments.states or arguments.mismatch or arguments.model or arguments.iref
            or arguments.window):
        parser.error("give at least one run folder")
    written = []
    try:
        if arguments.sweep:
            written += plot_sweep(arguments.sweep, arguments.out)
        if arguments.states:
            written += plot_constellation(arguments.states, arguments.out)
        if arguments.mismatch:
            written += plot_mismatch(arguments.mismatch, arguments.out)
        if arguments.model:
            written += plot_array(arguments.model, arguments.out)
        if arguments.iref:
            written += plot_iref(arguments.iref, arguments.out)
        if arguments.window:
            written += plot_window(arguments.window, arguments.out)
    except (PlotError, model.ModelError, measure.MeasurementError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
