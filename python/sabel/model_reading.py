"""The host's reading of one input from the loop model: python3 -m sabel.model_reading CDIFF.

A fast path beside the transistor run of `make sim`: the model with the parameters of
model/sabel_loop_typical.svh converts CDIFF (for example 0.25p or -120f) for 32 cycles
to settle and 256 to read, and the host's sinc2 reads it.
"""

import re
import sys
from pathlib import Path

from . import model_bench
from .decoder import DECIMATION, BitstreamError, sinc2_density

ROOT = model_bench.ROOT
PARAMETERS = ROOT / "model" / "sabel_loop_typical.svh"
FOLDER = ROOT / "build" / "model_reading"
SUFFIX = {"p": 1e-12, "f": 1e-15, "": 1.0}


def capacitance(text):
    """Farads from a SPICE-style value such as 0.25p or -120f."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*([pf]?)\s*", text, re.I)
    if not match:
        raise ValueError(f"{text!r} is not a capacitance such as 0.25p or -120f")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def parameter(text, name):
    """A parameter's value from the text of a parameter file."""
    match = re.search(rf"\.{name}\(([^)]+)\)", text)
    if not match:
        raise ValueError(f"no {name} in the parameter file")
    return float(match.group(1))


def read(cdiff, folder=FOLDER, parameters=PARAMETERS):
    """(CQ in F, reading in F) of the model at cdiff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(parameters).read_text()
    (folder / "sabel_loop_params.svh").write_text(text)
    cq = parameter(text, "CQ")
    if abs(cdiff) >= cq:
        raise ValueError(f"{cdiff * 1e12:+.4f} pF is beyond full scale, +/- {cq * 1e12:.4f} pF")
    executable = model_bench.build(folder)
    output = model_bench.run_model(executable, folder, "reading",
                                   f"reset\nenable\nnoise 1\ninput {cdiff:.6e} 0\nrun 32\n"
                                   f"run {2 * DECIMATION}\n")
    streams = [line.split()[1] for line in output.splitlines() if line.startswith("bits ")]
    if len(streams) != 2:
        raise model_bench.ModelError("the model printed no reading")
    density = sinc2_density([int(bit) for bit in streams[1]], DECIMATION)[0]
    return cq, (2 * density - 1) * cq


def dead_zone_near(cdiff, cq):
    """Name of the model bench's window that holds cdiff, with no trim, or None."""
    for name, density in model_bench.WINDOWS:
        if abs(cdiff - (2 * float(density) - 1) * cq) <= model_bench.WINDOW_HALF_F:
            return name
    return None


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m sabel.model_reading CDIFF (for example 0.25p)", file=sys.stderr)
        return 1
    try:
        cq, value = read(capacitance(argv[0]))
    except (ValueError, OSError, model_bench.ModelError, BitstreamError) as error:
        print(f"sabel.model_reading: {error}", file=sys.stderr)
        return 1
    print(f"input CS - CR    {capacitance(argv[0]) * 1e12:+.5f} pF")
    print(f"sinc2 reading    {value * 1e12:+.5f} pF over 256 cycles (CQ {cq * 1e12:.4f} pF)")
    near = dead_zone_near(capacitance(argv[0]), cq)
    if near:
        print(f"near a dead zone (the model bench's {near} window): one reading here can stick "
              f"or be off by a few fF, see resolution_{near}_ff and dead_zone_ff")
    print("from the loop model with the parameters of model/sabel_loop_typical.svh, fitted at "
          "typical to the schematics; not a transistor run")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
