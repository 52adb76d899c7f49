"""Plots of the datasheet from recorded runs: python3 -m sabel.plots KIND RUN_FOLDER PNG.

KIND is model (a model bench run: transfer and deviation over the sweep), calibration (a
calibration bench run: the integrator output and busy through the search) or power_down
(a power-down bench run: supply current around the falling edge of en).
"""

import sys
from pathlib import Path

import numpy as np

from . import model_bench
from .model_reading import parameter
from .waves import WaveformError, read_waves

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WIDTH_IN, HEIGHT_IN, DPI = 7.0, 4.2, 110


def model_sweep(folder):
    """(inputs in pF, readings in pF per residual sign, residuals in fF) of a model run."""
    folder = Path(folder)
    text = (folder / "sabel_loop_params.svh").read_text()
    cq, unit = parameter(text, "CQ"), parameter(text, "C_UNIT")
    sizes = [len(inputs) for inputs in model_bench.input_groups(cq, 0.0).values()]
    readings, residuals = [], []
    for sign, units in zip(model_bench.SIGNS, model_bench.OFFSET_UNITS):
        output = (folder / f"trimmed_{sign}.out").read_text()
        trim, streams = model_bench.parse_output(output, sizes)
        readings.append(model_bench.readings(streams[0], cq))
        residuals.append((units - trim) * unit * 1e15)
    inputs = model_bench.sweep_inputs(min(model_bench.FULL_SCALE_F, 0.95 * cq))
    return inputs * 1e12, [values * 1e12 for values in readings], residuals


def plot_model(folder, png, label):
    inputs, readings, residuals = model_sweep(folder)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN * 1.3),
                                         dpi=DPI)
    for values, residual in zip(readings, residuals):
        slope, intercept = np.polyfit(inputs, values, 1)
        top.plot(inputs, values, ".", markersize=3, label=f"residual {residual:+.1f} fF")
        bottom.plot(inputs, (values - (slope * inputs + intercept)) * 1e3, ".-", linewidth=0.6,
                    markersize=3, label=f"residual {residual:+.1f} fF")
    top.set_ylabel("sinc2 reading (pF)")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_ylabel("deviation from line (fF)")
    bottom.set_xlabel("CS - CR (pF)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Loop model, sinc2 over 256 cycles, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def plot_calibration(folder, png, label):
    waves = read_waves(Path(folder) / "waves.txt", ("v(clk)", "v(busy)", "out"))
    time = waves["time"] * 1e6
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axis.plot(time, waves["out"], linewidth=0.7, label="integrator output out (V)")
    axis.plot(time, waves["v(busy)"] * 0.25, linewidth=0.9, label="busy (scaled to 1/4)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title(f"Calibration search and check step, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def plot_power_down(folder, png, label):
    waves = read_waves(Path(folder) / "waves.txt", ("v(en)", "supply_na"))
    time = waves["time"] * 1e6
    current = np.abs(waves["supply_na"])
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axis.semilogy(time, np.maximum(current, 1.0), linewidth=0.6, label="vdda and reference current")
    axis.axvspan(25, 35, color="grey", alpha=0.15, label="averaged for powerdown_current")
    axis.axhline(500, color="red", linewidth=0.8, linestyle="--", label="limit, 500 nA")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("current (nA)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title(f"Supply current, en falls at 15 us, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


KINDS = {"model": plot_model, "calibration": plot_calibration, "power_down": plot_power_down}


def main(argv):
    if len(argv) != 4 or argv[0] not in KINDS:
        print(f"usage: python3 -m sabel.plots {'|'.join(KINDS)} RUN_FOLDER PNG LABEL",
              file=sys.stderr)
        return 1
    try:
        KINDS[argv[0]](argv[1], argv[2], argv[3])
    except (OSError, ValueError, WaveformError, model_bench.ModelError) as error:
        print(f"sabel.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
