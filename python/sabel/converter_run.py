"""Whole-converter decks, composed as signoff composes a deck and run with one fallback rerun."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOGIC = ROOT / "build" / "rtl" / "sabel_ctrl.vvp"
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.I)
PARAM = re.compile(r"^\s*\.param\s", re.I)
TRAN = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", re.I | re.M)
STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
RERUN_STEP = "2n"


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
    the deck's own, so that the corner's vdd and the row's parameters win."""
    params = [line for line in Path(header).read_text().splitlines() if PARAM.match(line)]
    lines = inline(deck_text, folder).splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError("the deck does not end with .end")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:-1]
                     + params + [".end"]) + "\n"


def with_step(deck_text, step):
    """The deck with the maximum step of its one transient replaced."""
    text, count = TRAN.subn(lambda match: match.group(1) + step + match.group(3), deck_text)
    if count != 1:
        raise BenchError(f"the deck has {count} transient lines, not one")
    return text


def stop_time(log):
    """Time in seconds of a 'timestep too small' stop in an ngspice log, or None."""
    match = STOP.search(log)
    return float(match.group(1)) if match else None


def ngspice(deck_text, folder):
    deck = Path(folder) / "run.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    Path(folder, "run.log").write_text(log)
    return result.returncode, log


def run(deck_path, folder, header, netlist):
    """Runs the deck in folder and returns its log and the number of reruns.

    A run that stops with 'timestep too small' is run once more with a 2 ns maximum step, and
    its log is kept as stopped.log. A rerun that stops too, or any other failure, raises.
    """
    text = compose(Path(deck_path).read_text(), header, netlist, folder)
    code, log = ngspice(text, folder)
    stop = stop_time(log)
    reruns = 0
    if stop is not None:
        Path(folder, "run.log").rename(Path(folder, "stopped.log"))
        print(f"stop_us = {stop * 1e6:.6g}", flush=True)
        reruns = 1
        code, log = ngspice(with_step(text, RERUN_STEP), folder)
        if stop_time(log) is not None:
            raise BenchError(f"the rerun with a {RERUN_STEP} maximum step stopped too "
                             f"(see {folder}/run.log)")
    if code != 0:
        raise BenchError(f"ngspice exited with {code} (see {folder}/run.log)")
    print(f"reruns = {reruns}", flush=True)
    return log
