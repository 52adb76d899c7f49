"""Resolution of the loop model fitted at the corner: python3 -m sabel.model_bench.

The model, with sabel_ctrl, is calibrated from two offsets chosen so that the trim leaves a
residual of each sign, and then swept across the input range. Each input is read by the host's
sinc2 over 256 cycles, and the resolution is the rms deviation of the readings from their
best-fit line, the worse of the two residual signs.
"""

import os
import subprocess
import sys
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


class ModelError(Exception):
    """A model run or an output that the figures can't be taken from."""


def sweep_inputs(span, points=POINTS):
    """Equally spaced inputs from -span to +span."""
    if not span > 0 or points < 3:
        raise ModelError(f"sweep of {points} points over +/- {span}")
    return np.linspace(-span, span, points)


def commands(offsets, inputs, noise):
    """Command file of the host testbench: wake, then per offset a calibration and a sweep."""
    lines = ["reset", "enable", f"noise {noise:g}", "run 8"]
    for offset in offsets:
        lines += [f"input 0 {offset:.6e}", "cal"]
        for cdiff in inputs:
            lines += [f"input {cdiff:.6e} {offset:.6e}", f"run {SETTLE_CYCLES}",
                      f"run {READ_CYCLES}"]
    return "\n".join(lines) + "\n"


def parse_output(text, offsets, inputs):
    """(trim of each offset, read bitstreams per offset) from the testbench's output."""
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
    expected = 1 + len(offsets) * 2 * len(inputs)
    if len(trims) != len(offsets) or len(streams) != expected:
        raise ModelError(f"{len(trims)} trims and {len(streams)} bitstreams, expected "
                         f"{len(offsets)} and {expected}")
    # the wake-up run first, then a settling run and a read run for each input
    read = streams[2::2]
    return trims, [read[k * len(inputs):(k + 1) * len(inputs)] for k in range(len(offsets))]


def readings(streams, cq):
    """CS - CR read by the host from each bitstream of READ_CYCLES bits."""
    values = []
    for bits in streams:
        if len(bits) != READ_CYCLES:
            raise ModelError(f"a read of {len(bits)} bits, expected {READ_CYCLES}")
        density = sinc2_density(bits, DECIMATION)
        values.append((2 * density[0] - 1) * cq)
    return np.array(values)


def deviation_rms(inputs, values):
    """Rms deviation of values from their least-squares line against inputs."""
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    if inputs.shape != values.shape or len(inputs) < 3:
        raise ModelError("a line needs at least three points, as many readings as inputs")
    if not np.all(np.isfinite(values)):
        raise ModelError("a reading is not a number")
    slope, intercept = np.polyfit(inputs, values, 1)
    return float(np.sqrt(np.mean((values - (slope * inputs + intercept)) ** 2)))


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


def build(folder):
    """Compiles the model's testbench against the fitted parameters in folder."""
    executable = Path(folder) / "sabel_host.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(executable)]
                            + [str(ROOT / source) for source in SOURCES],
                            capture_output=True, text=True)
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


def sweep(executable, folder, name, fitted, span, noise):
    """Residuals (F) and rms deviations (F) of each residual sign over +/- span."""
    offsets = [units * fitted["C_UNIT"] for units in OFFSET_UNITS]
    inputs = sweep_inputs(span)
    output = run_model(executable, folder, name, commands(offsets, inputs, noise))
    trims, streams = parse_output(output, offsets, inputs)
    residuals = [offset - trim * fitted["C_UNIT"] for offset, trim in zip(offsets, trims)]
    values = [readings(group, fitted["CQ"]) for group in streams]
    return residuals, inputs, values


def figures(executable, folder, fitted):
    """The bench's figures, in fF and pF, as (name, value)."""
    span = min(FULL_SCALE_F, 0.95 * fitted["CQ"])
    residuals, inputs, noisy = sweep(executable, folder, "trimmed", fitted, span, 1.0)
    _, _, quiet = sweep(executable, folder, "trimmed_quiet", fitted, span, 0.0)
    _, full_inputs, full = sweep(executable, folder, "full", fitted, FULL_SCALE_F, 1.0)
    if not (residuals[0] > 0 > residuals[1]):
        print(f"model: the trims left residuals of {residuals[0] * 1e15:.3g} and "
              f"{residuals[1] * 1e15:.3g} fF, not one of each sign, so the figures below are "
              "taken with those", flush=True)
    yield "span_pf", span * 1e12
    yield "leakage_pct", fit.leakage(fitted) * 100
    yield "residual_positive_ff", residuals[0] * 1e15
    yield "residual_negative_ff", residuals[1] * 1e15
    with_noise, without = worst_sign([deviation_rms(inputs, values) for values in noisy],
                                     [deviation_rms(inputs, values) for values in quiet])
    yield "resolution_ff", with_noise * 1e15
    yield "resolution_quiet_ff", without * 1e15
    yield "resolution_noise_ff", noise_part(with_noise, without) * 1e15
    yield "resolution_full_ff", max(deviation_rms(full_inputs, values)
                                    for values in full) * 1e15


def main():
    try:
        folder, header, netlist = fit.environment()
        fitted = fit.fit(folder, header, netlist)
        print("\n".join(fit.describe(fitted)), flush=True)
        Path(folder, "sabel_loop_params.svh").write_text(
            fit.verilog_parameters(fitted, fit.seed()))
        executable = build(folder)
        for name, value in figures(executable, folder, fitted):
            print(f"{name} = {value:.6g}", flush=True)
    except (fit.FitError, ModelError, BitstreamError, OSError) as error:
        print(f"sabel.model_bench: {error}", file=sys.stderr)
        return 1
    print("resolution: model with parameters fitted at this corner; its noise part is an "
          "estimate from .noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
