"""Calibration logic in Icarus around the loop model: python3 -m sabel.logic_bench.

Runs the self-checking testbench (benches/logic/sabel_ctrl_tb.sv) and the reset test
(benches/logic/sabel_ctrl_reset_tb.sv), and prints failures and unknown_outputs. A compile
error, a time-out of the testbench or a missing summary line fails the bench.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ("model/sabel_loop.sv", "rtl/sabel_ctrl.sv")
BENCHES = {"self_check": "benches/logic/sabel_ctrl_tb.sv",
           "reset": "benches/logic/sabel_ctrl_reset_tb.sv"}
# fewer checks than this means that the testbench stopped early
LEAST_CHECKS = 1000
LEAST_SAMPLES = 1000

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
VALUE = re.compile(r"^([a-z_]+) = (\d+)$")


class LogicError(Exception):
    """A testbench that did not run to its end or printed no usable summary."""


def values(text):
    """`name = whole number` lines of a testbench's output."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            found[match.group(1)] = int(match.group(2))
    return found


def self_check_figures(text):
    """(failures, checks) of the self-checking testbench's output."""
    if any(line.startswith("FAIL: time-out") for line in text.splitlines()):
        raise LogicError("the self-checking testbench timed out")
    summaries = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1:
        raise LogicError(f"{len(summaries)} summary lines in the self-checking testbench's "
                         "output, expected one")
    passed, failed = map(int, summaries[0].groups())
    printed = values(text).get("failures")
    if printed is None or printed != failed:
        raise LogicError(f"failures = {printed} against {failed} failed in the summary")
    if passed + failed < LEAST_CHECKS:
        raise LogicError(f"only {passed + failed} checks ran, at least {LEAST_CHECKS} expected")
    return failed, passed + failed


def reset_figures(text):
    """(unknown outputs, samples) of the reset test's output."""
    found = values(text)
    if "unknown_outputs" not in found or "samples" not in found:
        raise LogicError("the reset test printed no unknown_outputs or samples line")
    if found["samples"] < LEAST_SAMPLES:
        raise LogicError(f"the reset test sampled {found['samples']} times, at least "
                         f"{LEAST_SAMPLES} expected")
    return found["unknown_outputs"], found["samples"]


def run(name, folder):
    """Output of one testbench, compiled with the model and the logic in folder."""
    executable = Path(folder) / f"{name}.vvp"
    sources = [str(ROOT / path) for path in DESIGN + (BENCHES[name],)]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(executable)] + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"iverilog on {name}: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(executable)], cwd=folder, capture_output=True,
                            text=True)
    Path(folder, f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp on {name} exited with {result.returncode}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sabel.logic_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        output = run("self_check", folder)
        failures, checks = self_check_figures(output)
        unknown, samples = reset_figures(run("reset", folder))
    except (LogicError, OSError) as error:
        print(f"sabel.logic_bench: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_samples = {samples}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
