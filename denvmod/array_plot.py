"""Array-factor patterns of the four-element line with the model's errors, for the datasheet."""

import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib import colormaps
from matplotlib.figure import Figure

from denvmod import measure, model
from denvmod.plots import FREQUENCY_HZ, PlotError, caption, origin, run_folders, save

# progressive steps of -90 to +90 deg, beams from -30 to +30 deg
ARRAY_STEPS = (12, 14, 0, 2, 4)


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
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, run)
    path = Path(target_folder) / "array_factor.png"
    save(figure, path)
    return [path]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="output folder of a model run at typical")
    parser.add_argument("--out", default="doc", help="folder for the PNG file")
    arguments = parser.parse_args(argv)
    try:
        written = plot_array(arguments.model, arguments.out)
    except (PlotError, model.ModelError, measure.MeasurementError, OSError) as error:
        print(f"array_plot: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
