"""Whole-converter conversion with the loop model beside it: python3 -m sabel.conversion_bench.

The transistor run is benches/conversion.spice, composed with the corner's header and the cells
as signoff composes a deck (sabel.converter_run), and judged by sabel.post. The loop model is
then fitted at the same corner, run at the same input and seed, and its ones density over the
same 128 cycles is compared with the transistors' as agreement_pct.
"""

import sys
from pathlib import Path

from . import converter_run, fit, model_bench, post
from .converter_run import BenchError
from .measure import SETTLE_US, WINDOW, agreement_pct, conversion_window
from .waves import WaveformError, read_waves, sample_bits

DECK = fit.ROOT / "benches" / "conversion.spice"
# the model's first bit comes at the first falling edge after en rises, the transistors' first
# judged bit at the one SETTLE_US later
MODEL_FIRST_BIT = round(SETTLE_US) - 1
MODEL_CYCLES = MODEL_FIRST_BIT + WINDOW + 4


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
        log = converter_run.run(DECK, folder, header, netlist)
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
