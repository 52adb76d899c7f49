"""The host's reading of a conversion run: python3 -m sabel.reading RUN_FOLDER."""

import sys
from pathlib import Path

import numpy as np

from .decoder import decode, density_to_capacitance
from .measure import SETTLE_US, WINDOW
from .post import PostError, read_log_values
from .waves import WaveformError, read_waves, sample_bits

# The 140-cycle bench holds too few bits for the host's 256-bit sinc2, so the reading
# uses the same filter shape over the 128 judged bits.
SHORT_DECIMATION = WINDOW // 2


def reading(folder):
    """(cdiff set in pF, CQ in pF, mean over 128 bits in pF, sinc2 outputs in pF)."""
    folder = Path(folder)
    values = read_log_values(folder / "run.log", ("t_en_us", "cdiff_pf", "cq_pf", "vdda_v"))
    waves = read_waves(folder / "waves.txt", ("v(clk)", "v(dout)"))
    start = (values["t_en_us"] + SETTLE_US) * 1e-6
    bits, _ = sample_bits(waves["time"], waves["v(clk)"], waves["v(dout)"],
                          values["vdda_v"], start=start - 1e-9)
    if len(bits) < WINDOW:
        raise WaveformError(f"{len(bits)} bits after the wake-up time, {WINDOW} needed")
    window = bits[:WINDOW]
    mean = float(density_to_capacitance(np.mean(window), values["cq_pf"]))
    sinc2 = decode(window, values["cq_pf"], SHORT_DECIMATION)
    return values["cdiff_pf"], values["cq_pf"], mean, sinc2


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m sabel.reading RUN_FOLDER", file=sys.stderr)
        return 1
    try:
        cdiff, cq, mean, sinc2 = reading(argv[0])
    except (PostError, WaveformError, ValueError) as error:
        print(f"sabel.reading: {error}", file=sys.stderr)
        return 1
    print(f"input CS - CR        {cdiff:+.4f} pF (schematic run, CQ {cq:.4f} pF)")
    print(f"128-bit mean         {mean:+.4f} pF")
    print(f"sinc2 over 128 bits  {', '.join(f'{value:+.4f}' for value in sinc2)} pF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
