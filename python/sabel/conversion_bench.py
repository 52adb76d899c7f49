"""Whole-converter conversion with the loop model beside it: python3 -m sabel.conversion_bench.

The transistor run is benches/conversion.spice, composed with the corner's header and the cells
as signoff composes a deck, and judged by sabel.post. The loop model is then fitted at the same
corner, run at the same input and seed, and its ones density over the same 128 cycles is
compared with the transistors' as agreement_pct.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import fit, model_bench, post
from .measure import SETTLE_US, WINDOW, agreement_pct, conversion_window
from .waves import WaveformError, read_waves, sample_bits

ROOT = fit.ROOT
DECK = ROOT / "benches" / "conversion.spice"
LOGIC = ROOT / "build" / "rtl" / "sabel_ctrl.vvp"
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.I)
PARAM = re.compile(r"^\s*\.param\s", re.I)
# the model's first bit comes at the first falling edge after en rises, the transistors' first
# judged bit at the one SETTLE_US later
MODEL_FIRST_BIT = round(SETTLE_US) - 1
MODEL_CYCLES = MODEL_FIRST_BIT + WINDOW + 4


class BenchError(Exception):
    """A run or an input that the figures can't be taken from."""


def inline(text, folder, depth=0):
    """Deck text with every `.include $ROOT/...` replaced by that file's text, and the logic's
    compiled model copied into folder, as signoff does for a deck."""
    if depth > 4:
        raise BenchError("includes nested too deep")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = ROOT / match.group(1)
            if not path.is_file():
                raise BenchError(f"{path} not found")
            lines.append(inline(path.read_text(), folder, depth + 1))
            continue
        if "$ROOT/build/rtl/sabel_ctrl.vvp" in line:
            if not LOGIC.is_file():
                raise BenchError(f"{LOGIC} not found: run make rtl")
            shutil.copy(LOGIC, Path(folder) / "sabel_ctrl.vvp")
            line = line.replace("$ROOT/build/rtl/sabel_ctrl.vvp", "./sabel_ctrl.vvp")
        if "$ROOT" in line:
            raise BenchError(f"unresolved $ROOT in {line.strip()!r}")
        lines.append(line)
    return "\n".join(lines)


def compose(deck_text, header, netlist, folder):
    """The deck around the header and the cells, with the header's parameters repeated after
    the deck's own, so that the corner's vdd and the row's cdiff win."""
    params = [line for line in Path(header).read_text().splitlines() if PARAM.match(line)]
    lines = inline(deck_text, folder).splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError("the deck does not end with .end")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:-1]
                     + params + [".end"]) + "\n"


def transistor_run(folder, header, netlist):
    """Runs the deck in folder and returns its log text."""
    deck = Path(folder) / "run.sp"
    deck.write_text(compose(DECK.read_text(), header, netlist, folder))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    Path(folder, "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} (see {folder}/run.log)")
    return log


def transistor_window(folder):
    """The 128 judged bits of the transistor run, as sabel.post takes them."""
    values = post.read_log_values(Path(folder) / "run.log", ("t_en_us", "vdda_v"))
    waves = read_waves(Path(folder) / "waves.txt", ("v(clk)", "v(dout)"))
    t_en = values["t_en_us"] * 1e-6
    bits, edges = sample_bits(waves["time"], waves["v(clk)"], waves["v(dout)"],
                              values["vdda_v"], start=t_en)
    return conversion_window(bits, edges, t_en), values


def model_window(folder, fitted, cdiff_f, seed):
    """The model's 128 bits over the same cycles, at the same input and seed."""
    folder = Path(folder)
    (folder / "sabel_loop_params.svh").write_text(fit.verilog_parameters(fitted, seed))
    executable = model_bench.build(folder)
    output = model_bench.run_model(executable, folder, "conversion",
                                   f"reset\nenable\nnoise 1\ninput {cdiff_f:.6e} 0\n"
                                   f"run {MODEL_CYCLES}\n")
    streams = [line.split()[1] for line in output.splitlines()
               if line.startswith("bits ") and len(line.split()) == 2]
    if len(streams) != 1 or len(streams[0]) != MODEL_CYCLES or set(streams[0]) - {"0", "1"}:
        raise BenchError("the model printed no bitstream of the expected length")
    return [int(bit) for bit in streams[0][MODEL_FIRST_BIT:MODEL_FIRST_BIT + WINDOW]]


def log_figures(log):
    """`name = number` lines that the deck printed, in order."""
    return [(name, value) for name, value in fit.figures(log).items()]


def main():
    try:
        folder, header, netlist = fit.environment()
        log = transistor_run(folder, header, netlist)
        for name, value in log_figures(log):
            print(f"{name} = {value:.6g}", flush=True)
        for name, value in post.figures("conversion", folder):
            print(f"{name} = {value:.6g}", flush=True)

        window, values = transistor_window(folder)
        cdiff = post.read_log_values(Path(folder) / "run.log", ("cdiff_pf",))["cdiff_pf"]
        fitted = fit.fit(Path(folder) / "model", header, netlist)
        print("\n".join(fit.describe(fitted)), flush=True)
        model_bits = model_window(Path(folder) / "model", fitted, cdiff * 1e-12, fit.seed())
        print(f"model_density = {sum(model_bits) / WINDOW:.6g}")
        print(f"transistor_density = {float(sum(window)) / WINDOW:.6g}")
        print(f"agreement_pct = {agreement_pct(model_bits, window):.6g}")
    except (BenchError, fit.FitError, model_bench.ModelError, post.PostError, WaveformError,
            ValueError, OSError) as error:
        print(f"sabel.conversion_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
