"""Table of whole-converter runs: python3 -m sabel.run_table FOLDER.

Every run folder below FOLDER that holds a converter deck (run.sp with one transient) gives a
row: the simulated time, the time points and CPU seconds per simulated microsecond, ngspice's
own transient analysis time, whether the run was rerun after a simulator stop, and its main
figure. A run with no analysis time in its log did not finish and fails the table.
"""

import re
import sys
from pathlib import Path

from .converter_run import STOP

TRAN = re.compile(r"^\s*tran\s+\S+\s+([0-9.]+)u\s+\S+\s+(\S+)", re.I | re.M)
CPU = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)\s*$", re.M)
FIGURE = re.compile(r"^(points_per_us|error_pct|wake_us|residual_ff|reruns|stop_us)\s*=\s*"
                    r"([-+0-9.eE]+)\s*$", re.M)
MAIN = ("error_pct", "residual_ff")


class TableError(Exception):
    """A run folder whose figures can't be read."""


def row(folder):
    """Figures of one run folder as a dictionary."""
    folder = Path(folder)
    deck = (folder / "run.sp").read_text()
    trans = TRAN.findall(deck)
    if len(trans) != 1:
        raise TableError(f"{folder}: {len(trans)} transient lines in run.sp")
    simulated_us, step = float(trans[0][0]), trans[0][1]
    log = (folder / "run.log").read_text()
    cpu = CPU.findall(log)
    if len(cpu) != 1:
        raise TableError(f"{folder}: no transient analysis time in run.log")
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    for name in ("command.log", "post.log"):
        if (folder / name).is_file():
            figures.update({n: float(v) for n, v in FIGURE.findall((folder / name).read_text())})
    if "points_per_us" not in figures:
        raise TableError(f"{folder}: no points_per_us in run.log")
    stopped = folder / "stopped.log"
    stop = STOP.search(stopped.read_text()) if stopped.is_file() else None
    return {
        "run": f"{folder.parent.name}/{folder.name}",
        "simulated_us": simulated_us,
        "step": step,
        "points_per_us": figures["points_per_us"],
        "cpu_s": float(cpu[0]),
        "cpu_per_us": float(cpu[0]) / simulated_us,
        "stop_us": float(stop.group(1)) * 1e6 if stop else None,
        "figure": next((f"{name} {figures[name]:.4g}" for name in MAIN if name in figures), ""),
    }


def folders(top):
    return sorted(path.parent for path in Path(top).rglob("run.sp")
                  if TRAN.search(path.read_text()) and "sabel_cdc" in path.read_text())


def table(rows):
    lines = ["| Run | Simulated, us | Maximum step | Points per us | CPU, s | CPU per us, s | Stop "
             "and rerun | Figure |", "|---|---|---|---|---|---|---|---|"]
    for item in rows:
        stop = f"stopped at {item['stop_us']:.4f} us, rerun" if item["stop_us"] else "none"
        lines.append(f"| {item['run']} | {item['simulated_us']:g} | {item['step']} | "
                     f"{item['points_per_us']:.0f} | {item['cpu_s']:.0f} | "
                     f"{item['cpu_per_us']:.2f} | {stop} | {item['figure']} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m sabel.run_table FOLDER", file=sys.stderr)
        return 1
    try:
        found = folders(argv[0])
        if not found:
            raise TableError(f"no converter run below {argv[0]}")
        rows = [row(folder) for folder in found]
    except (TableError, OSError, ValueError) as error:
        print(f"sabel.run_table: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
