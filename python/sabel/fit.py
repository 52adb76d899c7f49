"""Parameters of the loop model from block simulations at one corner: python3 -m sabel.fit.

Each block deck runs through the corner's header and the cells' netlists in a folder of its own.
A deck that fails or prints no figure stops the fit, and so does a parameter outside its
physical range. The noise parameters are estimates from .noise, because ngspice has no periodic
noise analysis.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# The host's sensor on sense: CS and CR of 3 pF and 0.5 pF of stray
SENSOR_F = 6.5e-12

# Window fractions at which benches/ota_gain.spice prints the gain
GAIN_POINTS = (("gain_db_low_end", -1.0), ("gain_db_m50", -0.5), ("gain_db_0", 0.0),
               ("gain_db_p50", 0.5), ("gain_db_high_end", 1.0))


class FitError(Exception):
    """A block simulation or a parameter that the model can't be built from."""


@dataclass(frozen=True)
class Block:
    """A block deck, with text replacements that narrow it to what the fit needs."""
    name: str
    deck: str
    needs: tuple
    replace: tuple = ()


BLOCKS = (
    Block("ota_gain", "benches/ota_gain.spice",
          ("cq_pf", "ci_pf", "window_mv") + tuple(name for name, _ in GAIN_POINTS)),
    Block("caps", "benches/model_caps.spice", ("unit_ff", "half_ff", "sum_pf")),
    # the settling of conversion cycles alone, without the recovery from the integrator's limit
    Block("settling", "benches/fe_block.spice",
          ("step_cq_lo_mv", "tail_early_uv", "tail_late_uv"),
          (("foreach limit high low", "foreach limit"),)),
    Block("noise_phase1", "benches/model_noise.spice", ("sum_uv",)),
    Block("noise_phase2", "benches/model_noise.spice", ("out_uv", "hold_uv"),
          ((".param phase=1", ".param phase=2"),)),
    # the comparator's offset at vcom alone; the other common modes and the decision time
    # against input are for its own rows
    Block("comparator", "benches/comp_block.spice", ("offset_mv",),
          (("foreach frac 0.5 0.4 0.6", "foreach frac 0.5"),
           ("foreach cm_frac 0.5 0.4", "foreach cm_frac"))),
)

# name: (unit shown, scale from SI to that unit, lowest, highest)
RANGES = {
    "VDDA": ("V", 1.0, 1.0, 1.4),
    "CI": ("pF", 1e12, 3.0, 7.0),
    "CQ": ("pF", 1e12, 0.3, 0.7),
    "C_UNIT": ("fF", 1e15, 20.0, 45.0),
    "C_HALF": ("fF", 1e15, 8.0, 25.0),
    "C_SUM": ("pF", 1e12, 1.0, 20.0),
    "GAIN_DB": ("dB", 1.0, 30.0, 120.0),
    "GAIN_DB_SLOPE": ("dB/V", 1.0, -500.0, 500.0),
    "GAIN_DB_CURVE": ("dB/V^2", 1.0, -5000.0, 5000.0),
    "UNSETTLED": ("", 1.0, -0.05, 0.5),
    "COMP_OFFSET": ("mV", 1e3, -50.0, 50.0),
    "COMP_NOISE": ("uV rms", 1e6, 1.0, 3000.0),
    "Q1_NOISE": ("fC rms", 1e15, 0.001, 30.0),
    "Q2_NOISE": ("fC rms", 1e15, 0.001, 30.0),
}


def figures(log_text):
    """Dictionary of the `name = number` lines of a log; a name printed twice keeps its last."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def compose(block, header, netlist):
    """Text of the block's deck around the corner's header and the cells."""
    text = (ROOT / block.deck).read_text()
    for old, new in block.replace:
        if old not in text:
            raise FitError(f"{block.deck} no longer holds {old!r}")
        text = text.replace(old, new)
    lines = text.splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def simulate(block, folder, header, netlist):
    """Figures that the block's deck prints, run by ngspice in folder/block.name."""
    folder = Path(folder) / block.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(compose(block, header, netlist))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise FitError(f"{block.name}: ngspice exited with {result.returncode} "
                       f"(see {folder / 'run.log'})")
    values = figures(log)
    missing = [name for name in block.needs if name not in values]
    if missing:
        raise FitError(f"{block.name}: no figure for {', '.join(missing)}")
    for name in block.needs:
        if not math.isfinite(values[name]):
            raise FitError(f"{block.name}: {name} is {values[name]}")
    return values


def gain_curve(window_mv, gains_db):
    """Gain in dB at vcom, and its slope and curvature in dB/V and dB/V^2 over the swing."""
    if not window_mv > 0:
        raise FitError(f"OTA window of {window_mv} mV")
    volts = np.array([fraction for _, fraction in GAIN_POINTS]) * window_mv / 1000
    curve, slope, at_vcom = np.polyfit(volts, np.asarray(gains_db, dtype=float), 2)
    return float(at_vcom), float(slope), float(curve)


def unsettled(step_mv, early_uv, late_uv):
    """Fraction of the phase-2 step still to come at its end, from the tail of out.

    The last 100 ns move out by early_uv and then late_uv. When the tail decays, their ratio
    is exp(-50 ns/tau), and what is left after the end is late_uv * ratio / (1 - ratio).
    A tail that rings or does not shrink is taken as late_uv still to come, the movement of
    the last 50 ns.
    """
    if abs(step_mv) < 1.0:
        raise FitError(f"phase-2 step of {step_mv} mV is too small to judge settling by")
    ratio = late_uv / early_uv if early_uv else 0.0
    left = late_uv * ratio / (1 - ratio) if 0 < ratio < 1 else late_uv
    return left * 1e-6 / (step_mv * 1e-3)


def parameters(values, vdda):
    """Model parameters, in SI units, from the blocks' figures."""
    ota = values["ota_gain"]
    caps = values["caps"]
    settle = values["settling"]
    ci = ota["ci_pf"] * 1e-12
    c_sum = caps["sum_pf"] * 1e-12 - ci - SENSOR_F
    gain_db, slope, curve = gain_curve(ota["window_mv"],
                                       [ota[name] for name, _ in GAIN_POINTS])
    fitted = {
        "VDDA": vdda,
        "CI": ci,
        "CQ": ota["cq_pf"] * 1e-12,
        "C_UNIT": caps["unit_ff"] * 1e-15,
        "C_HALF": caps["half_ff"] * 1e-15,
        "C_SUM": c_sum,
        "GAIN_DB": gain_db,
        "GAIN_DB_SLOPE": slope,
        "GAIN_DB_CURVE": curve,
        "UNSETTLED": unsettled(settle["step_cq_lo_mv"], settle["tail_early_uv"],
                               settle["tail_late_uv"]),
        "COMP_OFFSET": values["comparator"]["offset_mv"] * 1e-3,
        "COMP_NOISE": values["noise_phase2"]["hold_uv"] * 1e-6,
        # the summing node keeps phase 1's sample on all its capacitance, CI phase 2's
        "Q1_NOISE": values["noise_phase1"]["sum_uv"] * 1e-6 * (c_sum + SENSOR_F),
        "Q2_NOISE": values["noise_phase2"]["out_uv"] * 1e-6 * ci,
    }
    check(fitted)
    return fitted


def leakage(fitted):
    """Share of the integrator's charge lost each cycle at mid-scale: the summing node keeps
    x/(A+1) on all its capacitance but CI, so x falls by 1/(1 + (C_SUM + sensor)/(CI (A+1)))."""
    gain = 10 ** (fitted["GAIN_DB"] / 20)
    return 1 - 1 / (1 + (fitted["C_SUM"] + SENSOR_F) / (fitted["CI"] * (gain + 1)))


def check(fitted):
    """Fails on a missing parameter or one outside its physical range."""
    for name, (unit, scale, low, high) in RANGES.items():
        if name not in fitted:
            raise FitError(f"no value for {name}")
        value = fitted[name] * scale
        if not math.isfinite(value) or not low <= value <= high:
            raise FitError(f"{name} = {value:.6g} {unit}, outside {low} to {high} {unit}")


def describe(fitted):
    """One line a parameter, with its unit."""
    lines = []
    for name, (unit, scale, _low, _high) in RANGES.items():
        lines.append(f"fit: {name} {fitted[name] * scale:.6g} {unit}".rstrip())
    lines.append("fit: the noise parameters are estimates from .noise (no periodic noise "
                 "analysis in ngspice)")
    return lines


def verilog_parameters(fitted, seed=1):
    """Text of sabel_loop_params.svh, which hands the parameters to the model's testbench."""
    items = [f".{name}({value!r})" for name, value in fitted.items()]
    items.append(f".SEED({int(seed)})")
    return ("// Loop model parameters written by python3 -m sabel.fit\n"
            "`define SABEL_LOOP_PARAMS " + ", ".join(items) + "\n")


def supply(header):
    """The corner's vdd from the header's .param line."""
    for line in Path(header).read_text().splitlines():
        match = re.match(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", line.strip(), re.I)
        if match:
            return float(match.group(1))
    raise FitError(f"{header}: no .param vdd line")


def fit(folder, header, netlist):
    """Runs every block deck in folder and returns the fitted parameters."""
    values = {block.name: simulate(block, folder, header, netlist) for block in BLOCKS}
    return parameters(values, supply(header))


def seed():
    """The run's seed for the model's noise: signoff's, or 1 on a run with no mismatch seed."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return 1
    try:
        return int(text)
    except ValueError:
        raise FitError(f"SIGNOFF_SEED is {text!r}, not a whole number") from None


def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise FitError(f"{missing.args[0]} is not set") from None


def main():
    try:
        folder, header, netlist = environment()
        fitted = fit(folder, header, netlist)
    except (FitError, OSError) as error:
        print(f"sabel.fit: {error}", file=sys.stderr)
        return 1
    print("\n".join(describe(fitted)))
    Path(folder, "sabel_loop_params.svh").write_text(
        verilog_parameters(fitted, seed()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
