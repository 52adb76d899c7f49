import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def post(mode, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "sabel.post", mode], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_conversion_case():
    result = post("conversion", CASES / "post_conversion")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(
        {"error_pct": 0.3125, "wake_us": 1.501, "cq_move_mv": 4.0, "strobe_step_mv": 1.5,
         "settle_tail_mv": 0.3})


def test_calibration_case():
    result = post("calibration", CASES / "post_calibration")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"residual_ff": 9.375})


@pytest.mark.parametrize("mode, case, message", [
    ("conversion", "post_truncated", "2 values where the header names 8"),
    ("conversion", "post_garbled_log", "cdiff_pf is '5.0e-02pF', not a number"),
    ("calibration", "post_conversion", "no line for ci_pf"),
    ("conversion", "post_calibration", "no line for t_en_us, cdiff_pf, cq_pf"),
    ("noise", "post_conversion", "unknown bench 'noise'"),
])
def test_bad_inputs_fail(mode, case, message):
    result = post(mode, CASES / case)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def copy_case(tmp_path, case):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    return folder


def test_missing_files_fail(tmp_path):
    folder = copy_case(tmp_path, "post_conversion")
    (folder / "waves.txt").unlink()
    result = post("conversion", folder)
    assert result.returncode == 1 and "waveform file not found" in result.stderr
    (folder / "run.log").unlink()
    result = post("conversion", folder)
    assert result.returncode == 1 and "log not found" in result.stderr


def test_missing_column_fails(tmp_path):
    folder = copy_case(tmp_path, "post_calibration")
    waves = folder / "waves.txt"
    waves.write_text(waves.read_text().replace("v(out)", "v(sum)", 1))
    result = post("calibration", folder)
    assert result.returncode == 1 and "column v(out) missing" in result.stderr


def test_conflicting_log_values_fail(tmp_path):
    folder = copy_case(tmp_path, "post_calibration")
    log = folder / "run.log"
    log.write_text(log.read_text() + "ci_pf = 4.9\n")
    result = post("calibration", folder)
    assert result.returncode == 1 and "ci_pf printed twice" in result.stderr


def test_unsettled_wake_up_keeps_the_error_and_fails(tmp_path):
    folder = copy_case(tmp_path, "post_conversion")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("cdiff_pf = 5.000000e-02", "cdiff_pf = -5.0e-02"))
    result = post("conversion", folder)
    assert result.returncode == 1
    assert figures(result.stdout) == pytest.approx({"error_pct": 9.6875})
    assert "never settles" in result.stderr


def test_needs_signoff_dir():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT / "python")
    result = subprocess.run([sys.executable, "-m", "sabel.post", "conversion"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


# The host's reading for make sim


def test_reading_of_the_conversion_case():
    from sabel.reading import reading
    cdiff, cq, mean, sinc2 = reading(CASES / "post_conversion")
    assert (cdiff, cq) == (0.05, 0.5)
    # 70 ones in the 128 bits from 8 us on: (2*70/128 - 1)*0.5 pF
    assert mean == pytest.approx((2 * 70 / 128 - 1) * 0.5)
    assert len(sinc2) == 1 and sinc2[0] == pytest.approx(0.05, abs=0.01)


def test_reading_rejects_a_garbled_log():
    from sabel.reading import main
    assert main([str(CASES / "post_garbled_log")]) == 1
