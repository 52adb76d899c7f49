import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sabel_ctrl.sv", ROOT / "tests" / "ctrl" / "sabel_ctrl_tb.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def test_ctrl_testbench(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    program = tmp_path / "sabel_ctrl_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, f"compile failed:\n{build.stderr}"

    run = subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    lines = run.stdout.strip().splitlines()
    assert run.returncode == 0, f"vvp exited with {run.returncode}:\n{run.stderr}"
    assert lines, "the testbench printed nothing"
    summary = SUMMARY.match(lines[-1])
    assert summary, f"no summary line at the end:\n{run.stdout[-2000:]}"
    passed, failed = map(int, summary.groups())
    failures = "\n".join(line for line in lines if line.startswith("FAIL"))
    assert failed == 0, f"{failed} checks failed:\n{failures[:4000]}"
    assert passed > 1000
    assert "unknown_outputs = 0" in lines
