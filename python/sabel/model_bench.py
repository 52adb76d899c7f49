"""Resolution of the loop model fitted at the corner: python3 -m sabel.model_bench.

The model, with sabel_ctrl, is calibrated from two offsets chosen so that the trim leaves a
residual of each sign. For each residual it reads a sweep across the trimmed range and fine
windows across the dead zones that a leaky first-order loop locks into, at mid-scale and at the
ones densities 1/4, 1/3, 2/3 and 3/4. Every input is read by the host's sinc2 over 256 cycles,
and a window's figure is the rms deviation of its readings from the best-fit line of the sweep.
"""

import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

from . import fit
from .decoder import DECIMATION, BitstreamError, sinc2_density

ROOT = fit.ROOT
SOURCES = ("model/sabel_loop.sv", "model/sabel_host_tb.sv", "rtl/sabel_ctrl.sv")
POINTS = 201
SETTLE_CYCLES = 32
READ_CYCLES = 2 * DECIMATION
FULL_SCALE_F = 0.5e-12
# offsets in DAC units: a trim of 48 or -54 units leaves about +0.3 or -0.3 of a unit
OFFSET_UNITS = (48.3, -54.3)
SIGNS = ("positive", "negative")

# Within about 6 fF of a dead zone the idle pattern slips fewer than 1.5 times in the 256
# cycles that sinc2 reads (once in 2 CQ/dC cycles), so a reading can sit several fF off its
# line. By 10 fF out the readings are back near the sweep's figure. A window of +/- 10 fF holds
# all of that, and a wider one would only dilute the rms with good readings.
WINDOW_HALF_F = 10e-15
WINDOW_STEP_F = 0.125e-15
WINDOWS = (("mid", Fraction(1, 2)), ("quarter", Fraction(1, 4)), ("third", Fraction(1, 3)),
           ("two_thirds", Fraction(2, 3)), ("three_quarters", Fraction(3, 4)))


class ModelError(Exception):
    """A model run or an output that the figures can't be taken from."""


def sweep_inputs(span, points=POINTS):
    """Equally spaced inputs from -span to +span."""
    if not span > 0 or points < 3:
        raise ModelError(f"sweep of {points} points over +/- {span}")
    return np.linspace(-span, span, points)


def window_inputs(density, cq, residual, half_width=WINDOW_HALF_F, step=WINDOW_STEP_F):
    """Inputs in equal steps over +/- half_width around the input that the loop converts at the
    given ones density once the residual is added: (2 d - 1) CQ - residual."""
    if not (0 < density < 1 and cq > 0 and step > 0 and half_width >= step
            and np.isfinite(residual)):
        raise ModelError(f"window at density {density} with CQ {cq}, residual {residual}, "
                         f"+/- {half_width} in steps of {step}")
    middle = (2 * float(density) - 1) * cq - residual
    points = int(round(2 * half_width / step)) + 1
    return np.linspace(middle - half_width, middle + half_width, points)


def input_groups(cq, residual):
    """Inputs of one residual's runs by name: the sweep, each window, and the full scale."""
    groups = {"sweep": sweep_inputs(min(FULL_SCALE_F, 0.95 * cq))}
    for name, density in WINDOWS:
        groups[name] = window_inputs(density, cq, residual)
    groups["full"] = sweep_inputs(FULL_SCALE_F)
    return groups


def commands(offset, groups, noise):
    """Command file of the host testbench: wake, calibrate, then settle and read each input.

    The search always runs with the model's noise and the noise scale is set after it. The
    draws up to the trim are then the same in every run, so a run without noise keeps the
    trim of the runs with it.
    """
    lines = ["reset", "enable", "noise 1", "run 8", f"input 0 {offset:.6e}", "cal",
             f"noise {noise:g}"]
    for inputs in groups:
        for cdiff in inputs:
            lines += [f"input {cdiff:.6e} {offset:.6e}", f"run {SETTLE_CYCLES}",
                      f"run {READ_CYCLES}"]
    return "\n".join(lines) + "\n"


def parse_output(text, sizes):
    """(trim, read bitstreams of each group of inputs) from the testbench's output."""
    trims, streams = [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("ERROR"):
            raise ModelError(line)
        if words[0] == "trim":
            if len(words) != 2:
                raise ModelError(f"garbled line {line!r}")
            try:
                trims.append(int(words[1]))
            except ValueError:
                raise ModelError(f"garbled line {line!r}") from None
        elif words[0] == "bits":
            if len(words) != 2 or set(words[1]) - {"0", "1"}:
                raise ModelError(f"garbled line {line!r}")
            streams.append([int(bit) for bit in words[1]])
    if "done" not in text.split():
        raise ModelError("the testbench did not finish")
    expected = 1 + 2 * sum(sizes)
    if len(trims) != 1 or len(streams) != expected:
        raise ModelError(f"{len(trims)} trims and {len(streams)} bitstreams, expected 1 and "
                         f"{expected}")

    # the wake-up run first, then a settling run and a read run for each input
    read = streams[2::2]
    groups, start = [], 0
    for size in sizes:
        groups.append(read[start:start + size])
        start += size
    return trims[0], groups


def readings(streams, cq):
    """CS - CR read by the host from each bitstream of READ_CYCLES bits."""
    values = []
    for bits in streams:
        if len(bits) != READ_CYCLES:
            raise ModelError(f"a read of {len(bits)} bits, expected {READ_CYCLES}")
        density = sinc2_density(bits, DECIMATION)
        values.append((2 * density[0] - 1) * cq)
    return np.array(values)


def _pairs(inputs, values):
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    if inputs.ndim != 1 or inputs.shape != values.shape or len(inputs) < 3:
        raise ModelError("a line needs at least three points, as many readings as inputs")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(inputs))):
        raise ModelError("a reading or an input is not a number")
    return inputs, values


def best_line(inputs, values):
    """(slope, intercept) of the least-squares line of values against inputs."""
    inputs, values = _pairs(inputs, values)
    slope, intercept = np.polyfit(inputs, values, 1)
    return float(slope), float(intercept)


def deviations(line, inputs, values):
    """Values less the line (slope, intercept) at their inputs."""
    inputs, values = _pairs(inputs, values)
    slope, intercept = line
    if not (np.isfinite(slope) and np.isfinite(intercept)):
        raise ModelError(f"line of slope {slope} and intercept {intercept}")
    return values - (slope * inputs + intercept)


def deviation_rms(inputs, values, line=None):
    """Rms deviation of values from a line against inputs, by default their own best fit."""
    if line is None:
        line = best_line(inputs, values)
    return float(np.sqrt(np.mean(deviations(line, inputs, values) ** 2)))


def worst_deviation(line, inputs, values):
    """Largest deviation of values from the line, by magnitude."""
    return float(np.max(np.abs(deviations(line, inputs, values))))


def noise_part(noisy, quiet):
    """Share of the noise in an rms deviation: the quadrature difference of the deviations with
    and without noise. Noise that happens not to raise the deviation counts as none."""
    if not (noisy >= 0 and quiet >= 0):
        raise ModelError(f"deviations of {noisy} and {quiet}")
    return float(np.sqrt(max(noisy**2 - quiet**2, 0.0)))


def worst_sign(with_noise, without):
    """(deviation with noise, without) of the residual sign whose deviation with noise is worst."""
    if len(with_noise) != len(without) or not with_noise:
        raise ModelError("deviations with and without noise differ in number")
    worst = int(np.argmax(with_noise))
    return with_noise[worst], without[worst]


def worst_window(windows):
    """The (name, with noise, without) of the window whose deviation with noise is worst."""
    if not windows:
        raise ModelError("no window to take the worst of")
    return max(windows, key=lambda window: window[1])


def dead_zone(inputs, values, level, tolerance):
    """Width of the input interval that can read exactly level: from the lowest to the highest
    input whose reading is within tolerance of it, zero when at most one is."""
    inputs, values = _pairs(inputs, values)
    if not tolerance > 0 or not np.isfinite(level):
        raise ModelError(f"dead zone at {level} within {tolerance}")
    if np.any(np.diff(inputs) <= 0):
        raise ModelError("the inputs of a dead zone must rise")
    held = np.abs(values - level) <= tolerance
    if held[0] or held[-1]:
        raise ModelError("the dead zone reaches the edge of its window")
    if not held.any():
        return 0.0
    return float(inputs[held].max() - inputs[held].min())


def check_residuals(residuals):
    """Fails unless the first trim left a positive residual and the second a negative one."""
    if len(residuals) != 2 or not residuals[0] > 0 > residuals[1]:
        shown = " and ".join(f"{value * 1e15:.3g}" for value in residuals)
        raise ModelError(f"the trims left residuals of {shown} fF, not one of each sign, which "
                         "the trimmed rows are defined with")


def resolution_figures(groups, noisy, quiet, cq):
    """(figures in fF as (name, value), name of the worst window) from the readings.

    groups, noisy and quiet hold one dictionary for each residual sign: the inputs, and the
    readings with and without the model's noise, by group name. Every window is held to the
    best-fit line of its own sign's sweep, with noise or without.
    """
    if not (len(groups) == len(noisy) == len(quiet) == len(SIGNS)):
        raise ModelError("readings of both residual signs are needed")
    names = ["sweep"] + [name for name, _ in WINDOWS]
    for inputs, with_noise, without in zip(groups, noisy, quiet):
        missing = [name for name in names + ["full"]
                   if name not in inputs or name not in with_noise]
        missing += [name for name in names if name not in without]
        if missing:
            raise ModelError(f"no readings of {', '.join(sorted(set(missing)))}")
    noisy_lines = [best_line(inputs["sweep"], values["sweep"])
                   for inputs, values in zip(groups, noisy)]
    quiet_lines = [best_line(inputs["sweep"], values["sweep"])
                   for inputs, values in zip(groups, quiet)]

    windows = []
    for name in names:
        with_noise = [deviation_rms(inputs[name], values[name], line)
                      for inputs, values, line in zip(groups, noisy, noisy_lines)]
        without = [deviation_rms(inputs[name], values[name], line)
                   for inputs, values, line in zip(groups, quiet, quiet_lines)]
        windows.append((name,) + worst_sign(with_noise, without))
    worst, with_noise, without = worst_window(windows)

    # mid-scale reads exactly 0, and every sinc2 reading is a whole number of 2 CQ/M^2 steps
    tolerance = cq / DECIMATION**2
    zone = max(dead_zone(inputs["mid"], values["mid"], 0.0, tolerance)
               for inputs, values in zip(groups, noisy))
    zone_quiet = max(dead_zone(inputs["mid"], values["mid"], 0.0, tolerance)
                     for inputs, values in zip(groups, quiet))
    zone_worst = max(worst_deviation(line, inputs["mid"], values["mid"])
                     for inputs, values, line in zip(groups, noisy, noisy_lines))

    figures = [(f"resolution_{name}_ff", value * 1e15) for name, value, _ in windows]
    figures += [("resolution_ff", with_noise * 1e15),
                ("resolution_quiet_ff", without * 1e15),
                ("resolution_noise_ff", noise_part(with_noise, without) * 1e15),
                ("resolution_full_ff", max(deviation_rms(inputs["full"], values["full"])
                                           for inputs, values in zip(groups, noisy)) * 1e15),
                ("dead_zone_ff", zone * 1e15),
                ("dead_zone_quiet_ff", zone_quiet * 1e15),
                ("dead_zone_worst_ff", zone_worst * 1e15)]
    return figures, worst


def build(folder):
    """Compiles the model's testbench against the fitted parameters in folder."""
    folder = Path(folder).resolve()
    executable = folder / "sabel_host.vvp"
    # Icarus looks for an include in its working folder before the -I paths, so it runs in
    # folder to avoid taking a stray sabel_loop_params.svh from elsewhere
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(executable)]
                            + [str(ROOT / source) for source in SOURCES],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog: {result.stderr.strip()}")
    return executable


def run_model(executable, folder, name, text):
    """Runs the testbench on the command text and returns its output."""
    command_file = Path(folder) / f"{name}.commands"
    command_file.write_text(text)
    result = subprocess.run(["vvp", "-n", str(executable), f"+commands={command_file}"],
                            cwd=folder, capture_output=True, text=True)
    Path(folder, f"{name}.out").write_text(result.stdout + result.stderr)
    # Icarus exits with 0 after $finish(1), so the testbench's errors are read from its output
    errors = [line for line in result.stdout.splitlines() if line.startswith("ERROR")]
    if result.returncode != 0 or errors:
        raise ModelError(f"vvp on {name}: " + (errors[0] if errors else
                                                f"exit status {result.returncode}"))
    return result.stdout


def calibrate(executable, folder, name, offset):
    """Trim that the search leaves from offset."""
    trim, _ = parse_output(run_model(executable, folder, name, commands(offset, [], 1.0)), [])
    return trim


def read_groups(executable, folder, name, offset, trim, groups, noise, cq):
    """Readings of each group of inputs after the same search, by group name."""
    output = run_model(executable, folder, name, commands(offset, groups.values(), noise))
    found, streams = parse_output(output, [len(inputs) for inputs in groups.values()])
    if found != trim:
        raise ModelError(f"{name}: the search left trim {found}, where the same search gave "
                         f"{trim} before")
    return {group: readings(group_streams, cq) for group, group_streams in zip(groups, streams)}


def figures(executable, folder, fitted):
    """The bench's figures, in fF, pF and %, as (name, value), and the worst window's name."""
    cq, unit = fitted["CQ"], fitted["C_UNIT"]
    offsets = [units * unit for units in OFFSET_UNITS]
    trims = [calibrate(executable, folder, f"search_{sign}", offset)
             for sign, offset in zip(SIGNS, offsets)]
    residuals = [offset - trim * unit for offset, trim in zip(offsets, trims)]
    check_residuals(residuals)

    groups, noisy, quiet = [], [], []
    for sign, offset, trim, residual in zip(SIGNS, offsets, trims, residuals):
        inputs = input_groups(cq, residual)
        groups.append(inputs)
        noisy.append(read_groups(executable, folder, f"trimmed_{sign}", offset, trim, inputs,
                                 1.0, cq))
        quiet.append(read_groups(executable, folder, f"quiet_{sign}", offset, trim,
                                 {name: values for name, values in inputs.items()
                                  if name != "full"}, 0.0, cq))
    resolution, worst = resolution_figures(groups, noisy, quiet, cq)

    return [("span_pf", min(FULL_SCALE_F, 0.95 * cq) * 1e12),
            ("leakage_pct", fit.leakage(fitted) * 100),
            ("residual_positive_ff", residuals[0] * 1e15),
            ("residual_negative_ff", residuals[1] * 1e15)] + resolution, worst


def main():
    try:
        folder, header, netlist = fit.environment()
        fitted = fit.fit(folder, header, netlist)
        print("\n".join(fit.describe(fitted)), flush=True)
        Path(folder, "sabel_loop_params.svh").write_text(
            fit.verilog_parameters(fitted, fit.seed()))
        executable = build(folder)
        values, worst = figures(executable, folder, fitted)
    except (fit.FitError, ModelError, BitstreamError, OSError) as error:
        print(f"sabel.model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    print(f"resolution: model with parameters fitted at this corner, the worst of the sweep and "
          f"of windows of +/- {WINDOW_HALF_F * 1e15:g} fF in {WINDOW_STEP_F * 1e15:g} fF steps "
          f"({worst} window); its noise part is an estimate from .noise")
    print("dead zone: the inputs around mid-scale that can read exactly mid-scale, with the "
          "model's noise and without; dead_zone_worst_ff is the largest deviation in that window")
    return 0


if __name__ == "__main__":
    sys.exit(main())
