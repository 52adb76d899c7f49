"""Whole-converter calibration: python3 -m sabel.calibration_bench.

The run is benches/calibration.spice, composed and run by sabel.converter_run, and the residual
is read from it by sabel.post.
"""

import sys
from pathlib import Path

from . import converter_run, fit, post
from .converter_run import BenchError
from .waves import WaveformError

DECK = fit.ROOT / "benches" / "calibration.spice"


def main():
    try:
        folder, header, netlist = fit.environment()
        log = converter_run.run(DECK, folder, header, netlist)
        for name, value in fit.figures(log).items():
            print(f"{name} = {value:.6g}", flush=True)
        for name, value in post.figures("calibration", folder):
            print(f"{name} = {value:.6g}", flush=True)
    except (BenchError, fit.FitError, post.PostError, WaveformError, ValueError,
            OSError) as error:
        print(f"sabel.calibration_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
