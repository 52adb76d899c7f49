"""Figures of the conversion and calibration benches from the run folder in SIGNOFF_DIR."""

import math
import os
import re
import sys
from pathlib import Path

from .measure import (SETTLE_US, calibration_residual_ff, conversion_figures, plate_move_mv,
                      settle_tail_mv, strobe_step_mv)
from .waves import WaveformError, read_waves

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

NEEDS = {
    "conversion": (("t_en_us", "cdiff_pf", "cq_pf", "vdda_v"), ("v(clk)", "v(dout)")),
    "conversion_detail": ((), ("v(xdut.strobe)", "v(xdut.p2)", "v(xdut.xfe.qplate)",
                               "v(xdut.out)", "v(xdut.samp)")),
    "calibration": (("ci_pf", "vdda_v"), ("v(clk)", "v(busy)", "v(out)")),
}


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
    """Yields the bench's figures as (name, value), from run.log and waves.txt in folder."""
    if mode not in ("conversion", "calibration"):
        raise PostError(f"unknown bench {mode!r}, expected one of {', '.join(NEEDS)}")
    names, columns = NEEDS[mode]
    folder = Path(folder)
    values = read_log_values(folder / "run.log", names)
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


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m sabel.post conversion|calibration", file=sys.stderr)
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
