"""Figures of the conversion and calibration benches from the run folder in SIGNOFF_DIR."""

import math
import os
import re
import sys
from pathlib import Path

from .measure import (RECOVERY_BAND, SETTLE_BAND, SETTLE_US, calibration_residual_ff,
                      conversion_figures, phase1_recovery, plate_move_mv, settle_tail_mv,
                      strobe_step_mv)
from .waves import WaveformError, read_waves

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

NEEDS = {
    "conversion": (("t_en_us", "cdiff_pf", "cq_pf", "vdda_v"), ("v(clk)", "v(dout)")),
    "conversion_detail": ((), ("v(xdut.strobe)", "v(xdut.p2)", "v(xdut.xfe.qplate)",
                               "v(xdut.out)", "v(xdut.samp)")),
    "calibration": (("ci_pf", "vdda_v"), ("v(clk)", "v(busy)", "v(out)")),
    "fe_block": (("vdda_v",), ("v(out)", "v(p1)", "v(p2)")),
}


MODES = ("conversion", "calibration", "fe_block")


class PostError(Exception):
    """An input that the figures can't be taken from."""


def read_log_values(path, names):
    """Values of `name = number` lines of the log for each of the given names."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: log not found")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PostError(f"{path}: {name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise PostError(f"{path}: {name} is {text}")
        if name in found and found[name] != value:
            raise PostError(f"{path}: {name} printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PostError(f"{path}: no line for {', '.join(missing)}")
    return found


def figures(mode, folder):
    """Yields the bench's figures as (name, value), from run.log and the waveforms in folder."""
    if mode not in MODES:
        raise PostError(f"unknown bench {mode!r}, expected one of {', '.join(MODES)}")
    names, columns = NEEDS[mode]
    folder = Path(folder)
    values = read_log_values(folder / "run.log", names)
    if mode == "fe_block":
        yield from recovery_figures(folder, columns, values["vdda_v"])
        return
    waves = read_waves(folder / "waves.txt", columns)

    if mode == "conversion":
        yield from conversion_figures(
            waves["time"], waves["v(clk)"], waves["v(dout)"], values["vdda_v"],
            values["t_en_us"] * 1e-6, values["cdiff_pf"], values["cq_pf"])
        detail = read_waves(folder / "waves.txt", NEEDS["conversion_detail"][1])
        # over the judged cycles, as the conversion row: the integrator is reset and vcom
        # settles in the cycles before them
        start = (values["t_en_us"] + SETTLE_US) * 1e-6
        yield "cq_move_mv", plate_move_mv(
            detail["time"], detail["v(xdut.strobe)"], detail["v(xdut.p2)"],
            detail["v(xdut.xfe.qplate)"], values["vdda_v"], start)
        yield "strobe_step_mv", strobe_step_mv(
            detail["time"], detail["v(xdut.strobe)"], detail["v(xdut.p2)"],
            detail["v(xdut.out)"], values["vdda_v"], start)
        yield "settle_tail_mv", settle_tail_mv(
            detail["time"], detail["v(xdut.samp)"], detail["v(xdut.out)"],
            values["vdda_v"], start)
        return
    yield "residual_ff", calibration_residual_ff(
        waves["time"], waves["v(clk)"], waves["v(busy)"], waves["v(out)"],
        values["ci_pf"] * 1e-12, values["vdda_v"])


def recovery_figures(folder, columns, vdda):
    """Phase-1 recovery of fe_block from its runs with out held at the high and low limit."""
    recovery = {}
    settle = {}
    widths = []
    for limit in ("high", "low"):
        waves = read_waves(Path(folder) / f"recovery_{limit}.txt", columns)
        signals = (waves["time"], waves["v(p1)"], waves["v(p2)"], waves["v(out)"], vdda)
        recovery[limit], width, level = phase1_recovery(*signals, RECOVERY_BAND)
        settle[limit] = phase1_recovery(*signals, SETTLE_BAND)[0]
        widths.append(width)
        yield f"out_{limit}_limit_v", level
    worst = max(recovery.values())
    width = min(widths)
    yield "p1_width_ns", width * 1e9
    yield "p1_recovery_ns", worst * 1e9
    yield "p1_recovery_margin_ns", (width - worst) * 1e9
    yield "p1_settle_ns", max(settle.values()) * 1e9


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m sabel.post conversion|calibration|fe_block", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        for name, value in figures(argv[0], folder):
            print(f"{name} = {value:.6g}", flush=True)
    except (PostError, WaveformError, ValueError) as error:
        print(f"sabel.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
