import math

import numpy as np
import pytest

from sabel.measure import RECOVERY_BAND, SETTLE_BAND, phase1_recovery
from sabel.waves import WaveformError
from synthetic import recovery_record, write_recovery_case
from test_post import figures, post

# p1 crosses half supply at 2.5102 us in the last cycle and falls 486 ns later; out is read
# 2 ns before that as its settled value, where the exponential still has exp(-484 ns / tau)
# of the excursion left


def expected(excursion, tau, band):
    left = abs(excursion) * math.exp(-484e-9 / tau)
    return tau * math.log(abs(excursion) / (band + left))


def recovery(excursion, tau, band, **record):
    time, out, p1, p2 = recovery_record(excursion, tau, **record)
    return phase1_recovery(time, p1, p2, out, 1.2, band)


@pytest.mark.parametrize("excursion", [-0.3, 0.3])
def test_known_recovery_either_sign(excursion):
    value, width, limit = recovery(excursion, 30e-9, 10e-3)
    assert value == pytest.approx(expected(excursion, 30e-9, 10e-3), abs=0.05e-9)
    assert value == pytest.approx(30e-9 * math.log(30), abs=0.1e-9)
    assert width == pytest.approx(486e-9, abs=0.05e-9)
    assert limit == pytest.approx(1.2)


def test_band_and_time_constant_scale_the_answer():
    # a tenth of the band adds tau ln 10, and twice the time constant doubles the answer
    wide, _, _ = recovery(-0.3, 30e-9, 10e-3)
    narrow, _, _ = recovery(-0.3, 30e-9, 1e-3)
    assert narrow - wide == pytest.approx(30e-9 * math.log(10), abs=0.1e-9)
    slow, _, _ = recovery(-0.3, 60e-9, 10e-3)
    assert slow == pytest.approx(expected(-0.3, 60e-9, 10e-3), abs=0.05e-9)
    assert slow == pytest.approx(2 * wide, abs=1e-9)


def test_measured_from_p1_rising_not_falling():
    time, out, p1, p2 = recovery_record(-0.3, 30e-9)
    value, _, _ = phase1_recovery(time, 1.2 - p1, p2, out, 1.2, 10e-3)
    assert abs(value - 30e-9 * math.log(30)) > 20e-9


@pytest.mark.parametrize("change, message", [
    ({"drift": 0.05}, "not held at its limit"),
    ({"excursion": 0.005, "limit": 0.53}, "no excursion"),
    ({"cycles": 1}, "fewer than two phase 2s"),
])
def test_broken_records_fail(change, message):
    arguments = {"excursion": -0.3, "tau": 30e-9, **change}
    with pytest.raises(WaveformError, match=message):
        recovery(arguments.pop("excursion"), arguments.pop("tau"), 10e-3, **arguments)


def test_phase_cut_short_fails():
    time, out, p1, p2 = recovery_record(-0.3, 30e-9, cycles=1)
    keep = time < 0.8e-6
    with pytest.raises(WaveformError, match="no whole phase 1"):
        phase1_recovery(time[keep], p1[keep], p2[keep], out[keep], 1.2, 10e-3)


def test_bad_band_fails():
    time, out, p1, p2 = recovery_record(-0.3, 30e-9)
    with pytest.raises(WaveformError, match="positive"):
        phase1_recovery(time, p1, p2, out, 1.2, 0.0)


# sabel.post fe_block


@pytest.mark.parametrize("high, low", [((0.3, 40e-9), (-0.3, 20e-9)),
                                       ((0.3, 20e-9), (-0.3, 40e-9))])
def test_post_takes_the_worse_limit_in_either_order(tmp_path, high, low):
    write_recovery_case(tmp_path, high, low)
    result = post("fe_block", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    worst = expected(0.3, 40e-9, RECOVERY_BAND) * 1e9
    assert found["p1_recovery_ns"] == pytest.approx(worst, abs=0.05)
    assert found["p1_width_ns"] == pytest.approx(486, abs=0.05)
    assert found["p1_recovery_margin_ns"] == pytest.approx(486 - worst, abs=0.05)
    assert found["p1_settle_ns"] == pytest.approx(
        expected(0.3, 40e-9, SETTLE_BAND) * 1e9, abs=0.05)
    assert found["out_high_limit_v"] == pytest.approx(1.2)
    assert found["out_low_limit_v"] == pytest.approx(0.01)


def test_post_fails_on_a_missing_record(tmp_path):
    write_recovery_case(tmp_path, (0.3, 30e-9), (-0.3, 30e-9))
    (tmp_path / "recovery_low.txt").unlink()
    result = post("fe_block", tmp_path)
    assert result.returncode == 1 and "waveform file not found" in result.stderr


def test_post_fails_on_a_garbled_record(tmp_path):
    write_recovery_case(tmp_path, (0.3, 30e-9), (-0.3, 30e-9))
    record = tmp_path / "recovery_high.txt"
    lines = record.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    record.write_text("\n".join(lines) + "\n")
    result = post("fe_block", tmp_path)
    assert result.returncode == 1 and "not a number" in result.stderr


def test_post_fails_without_the_supply(tmp_path):
    write_recovery_case(tmp_path, (0.3, 30e-9), (-0.3, 30e-9))
    (tmp_path / "run.log").write_text("Circuit: fe_block\n")
    result = post("fe_block", tmp_path)
    assert result.returncode == 1 and "no line for vdda_v" in result.stderr
