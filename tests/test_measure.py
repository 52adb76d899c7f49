import numpy as np
import pytest

from sabel.measure import (calibration_residual_ff, conversion_error_pct, conversion_figures,
                           plate_move_mv, settle_tail_mv, strobe_step_mv,
                           ideal_density, wake_up_us)
from sabel.waves import WaveformError, sample_bits
from synthetic import (calibration_record, conversion_record, detail_record, repeating_bit,
                       search_residual)

# Conversion


def test_ideal_density():
    assert ideal_density(0.25, 0.5) == pytest.approx(0.75)
    assert ideal_density(-0.4, 0.5) == pytest.approx(0.1)
    assert ideal_density(0.25e-12, 0.5e-12) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        ideal_density(0.25, 0.0)


def window_bits(t_en_edge=5, cycles=150):
    """Ones before enable, zeros at edges 5 to 7, then 35 ones in every 64."""
    return [1 if k < t_en_edge else 0 if k < 8 else repeating_bit(k - 8) for k in range(cycles)]


def test_error_known_answer():
    # 70 ones in 128 from edge 8 (8.501 us) against 0.55: 0.3125 %
    time, clk, dout = conversion_record(window_bits())
    figures = dict(conversion_figures(time, clk, dout, 1.2, 5e-6, 0.05, 0.5))
    assert figures["error_pct"] == pytest.approx(0.3125, abs=1e-9)
    # a reversed sign of cdiff puts the ideal at 0.45, a doubled CQ at 0.525
    samples, edges = sample_bits(time, clk, dout, 1.2, start=5e-6)
    assert conversion_error_pct(samples, edges, 5e-6, ideal_density(-0.05, 0.5)) == \
        pytest.approx(9.6875, abs=1e-9)
    assert conversion_error_pct(samples, edges, 5e-6, ideal_density(0.05, 1.0)) == \
        pytest.approx(2.1875, abs=1e-9)


def test_error_window_starts_3_us_after_enable():
    bits = window_bits()
    time, clk, dout = conversion_record(bits)
    samples, edges = sample_bits(time, clk, dout, 1.2)
    # from t_en = 4 us the window starts at edge 7, one zero and 69 ones
    assert conversion_error_pct(samples, edges, 4e-6, 0.55) == \
        pytest.approx(100 * abs(69 / 128 - 0.55))
    assert conversion_error_pct(samples, edges, 5e-6, 0.55) == pytest.approx(0.3125)


def test_error_needs_128_bits():
    time, clk, dout = conversion_record(window_bits(cycles=135))
    with pytest.raises(WaveformError, match="128 needed"):
        dict(conversion_figures(time, clk, dout, 1.2, 5e-6, 0.05, 0.5))


def alternating_after(prefix, total, t_en_edge=2):
    """Bits that alternate from 0 after a prefix, which starts at the first edge after t_en."""
    body = list(prefix) + [k % 2 for k in range(total - len(prefix))]
    return [0] * t_en_edge + body


def test_wake_known_answer():
    # 20 ones after enable: a window from relative bit i holds 64 + floor((20 - i) / 2)
    # ones, which meets 1.5 % for i >= 17, the edge at 19.501 us
    bits = alternating_after([1] * 20, 300)
    time, clk, dout = conversion_record(bits)
    samples, edges = sample_bits(time, clk, dout, 1.2, start=2e-6)
    assert wake_up_us(samples, edges, 2e-6, 0.5) == pytest.approx(17.501, abs=1e-6)
    assert dict(conversion_figures(time, clk, dout, 1.2, 2e-6, 0.0, 0.5))["wake_us"] == \
        pytest.approx(17.501, abs=1e-6)


def with_bursts(bursts, total=320):
    """Alternating bits with runs of ones of the given lengths at the given positions."""
    body = [k % 2 for k in range(total)]
    for start, length in bursts:
        body[start:start + length] = [1] * length
    return [0, 0] + body


@pytest.mark.parametrize("bursts, expected", [
    # the last failing window decides, not the worst one
    ([(10, 6), (150, 4)], 151.501),
    ([(10, 4), (150, 6)], 153.501),
])
def test_wake_takes_the_last_failing_window(bursts, expected):
    # A run of 6 ones adds ones at +0, +2, +4, a run of 4 at +0 and +2. A window with two
    # of them holds 66 ones (1.56 %), so it fails; the last such one starts at +2 or +0.
    time, clk, dout = conversion_record(with_bursts(bursts))
    samples, edges = sample_bits(time, clk, dout, 1.2, start=2e-6)
    assert wake_up_us(samples, edges, 2e-6, 0.5) == pytest.approx(expected, abs=1e-6)


def test_wake_fails_when_no_window_fits_or_none_settles():
    time, clk, dout = conversion_record(alternating_after([], 120))
    samples, edges = sample_bits(time, clk, dout, 1.2, start=2e-6)
    with pytest.raises(WaveformError, match="window needs more"):
        wake_up_us(samples, edges, 2e-6, 0.5)
    time, clk, dout = conversion_record(alternating_after([1] * 200, 300))
    samples, edges = sample_bits(time, clk, dout, 1.2, start=2e-6)
    with pytest.raises(WaveformError, match="never settles"):
        wake_up_us(samples, edges, 2e-6, 0.5)


def test_bits_must_be_zero_or_one():
    with pytest.raises(WaveformError):
        wake_up_us([0, 1, 2] * 50, np.arange(150) * 1e-6, 0.0, 0.5)


# Calibration

CI = 5e-12
UNIT = 31.25e-15
HALF = 15.625e-15
LIMIT_FF = 40


def residual(record, ci=CI, vdda=1.2):
    return calibration_residual_ff(*record, ci, vdda)


@pytest.mark.parametrize("residual_ff", [4.375, -4.375, 35.625, -20.0, 1.0])
def test_residual_known_answers(residual_ff):
    assert residual(calibration_record(residual_ff * 1e-15)) == \
        pytest.approx(abs(residual_ff), abs=1e-6)


def test_residual_scales_with_ci_and_vdda():
    record = calibration_record(20e-15)
    assert residual(record, ci=2 * CI) == pytest.approx(40.0, abs=1e-6)
    # a swing made at 2.4 V reads as 20 fF at 2.4 V and as 40 fF at 1.2 V
    record = calibration_record(20e-15, vdda=2.4)
    assert residual(record, vdda=2.4) == pytest.approx(20.0, abs=1e-6)
    assert residual(record, vdda=1.2) == pytest.approx(40.0, abs=1e-6)


def test_residual_reads_the_check_step_only():
    # the search steps before it swing by 0.1 V a cycle, which would read as 70 fF
    record = calibration_record(12e-15, end_edge=72)
    assert residual(record) == pytest.approx(12.0, abs=1e-6)


def test_wrong_phase_half_unit_fails_the_limit():
    # driven like CR, the half unit makes the search keep one code too few
    left = search_residual(47 * UNIT + 45e-15, UNIT, HALF, half_sign=-1)
    assert left == pytest.approx(45e-15, abs=1e-18)
    assert search_residual(47 * UNIT + 45e-15, UNIT, HALF) == pytest.approx(45e-15 - UNIT, abs=1e-18)
    reading = residual(calibration_record(left))
    assert reading == pytest.approx(45.0, abs=1e-6)
    assert reading > LIMIT_FF


def test_dac_unit_twice_its_replica_reads_what_the_circuit_leaves():
    # a unit of 62.5 fF where the replica says 31.25 fF: the check step still shows
    # the true offset left, here 1.55 pF - 25 * 62.5 fF
    left = search_residual(1.55e-12, 2 * UNIT, 2 * HALF)
    assert left == pytest.approx(-12.5e-15, abs=1e-18)
    assert residual(calibration_record(left)) == pytest.approx(12.5, abs=1e-6)
    # beyond the doubled range the search clips at code 63 and leaves 1.0625 pF
    left = search_residual(5.0e-12, 2 * UNIT, 2 * HALF)
    assert left == pytest.approx(5.0e-12 - 63 * 2 * UNIT)
    reading = residual(calibration_record(left, ci=500e-12), ci=500e-12)
    assert reading == pytest.approx(1062.5, rel=1e-6)
    assert reading > LIMIT_FF


def test_residual_fails_without_a_calibration_end():
    time, clk, busy, out = calibration_record(20e-15)
    with pytest.raises(WaveformError, match="never falls"):
        residual((time, clk, np.full_like(busy, 1.2), out))
    keep = time > 57.499e-6
    with pytest.raises(WaveformError, match="starts after the check step"):
        residual((time[keep], clk[keep], busy[keep], out[keep]))
    with pytest.raises(WaveformError, match="must both be positive"):
        residual((time, clk, busy, out), ci=0)


# CQ's plate and the strobe step


def detail(moves, kicks):
    return detail_record(len(moves), moves, kicks)


def test_plate_move_known_answer_and_worst_in_both_orders():
    moves = [0.0] * 10
    moves[3], moves[6] = 0.003, -0.005
    time, strobe, p2, plate, out, samp = detail(moves, [0.0] * 10)
    assert plate_move_mv(time, strobe, p2, plate, 1.2, 0.0) == pytest.approx(5.0, abs=1e-6)
    moves[3], moves[6] = -0.005, 0.003
    time, strobe, p2, plate, out, samp = detail(moves, [0.0] * 10)
    assert plate_move_mv(time, strobe, p2, plate, 1.2, 0.0) == pytest.approx(5.0, abs=1e-6)


def test_plate_move_still_plate_is_zero_and_swapped_edge_is_caught():
    moves = [0.0] * 10
    time, strobe, p2, plate, out, samp = detail(moves, [0.0] * 10)
    assert plate_move_mv(time, strobe, p2, plate, 1.2, 0.0) == pytest.approx(0.0, abs=1e-9)
    # p2 closing in place of opening lies half a period after the strobe
    with pytest.raises(WaveformError, match="not within the same phase"):
        plate_move_mv(time, strobe, 1.2 - p2, plate, 1.2, 0.0)


def test_strobe_step_known_answer_sign_and_worst():
    kicks = [0.0] * 10
    kicks[2], kicks[7] = -0.002, 0.001
    time, strobe, p2, plate, out, samp = detail([0.0] * 10, kicks)
    assert strobe_step_mv(time, strobe, p2, out, 1.2, 0.0) == pytest.approx(2.0, abs=1e-6)
    kicks[2], kicks[7] = 0.001, -0.002
    time, strobe, p2, plate, out, samp = detail([0.0] * 10, kicks)
    assert strobe_step_mv(time, strobe, p2, out, 1.2, 0.0) == pytest.approx(2.0, abs=1e-6)
    # read on the falling strobe edge, no p2 opening follows within the phase
    with pytest.raises(WaveformError, match="not within the same phase"):
        strobe_step_mv(time, 1.2 - strobe, p2, out, 1.2, 0.0)


def test_settle_tail_known_answer_worst_in_both_orders_and_sign():
    tails = [0.0] * 10
    tails[3], tails[7] = 0.0002, -0.0005
    time, strobe, p2, plate, out, samp = detail_record(10, [0.0] * 10, [0.0] * 10, tails)
    assert settle_tail_mv(time, samp, out, 1.2, 0.0) == pytest.approx(0.5, abs=1e-6)
    tails[3], tails[7] = -0.0005, 0.0002
    time, strobe, p2, plate, out, samp = detail_record(10, [0.0] * 10, [0.0] * 10, tails)
    assert settle_tail_mv(time, samp, out, 1.2, 0.0) == pytest.approx(0.5, abs=1e-6)
    # the 1 mV dip as samp opens and a kick after the strobe are no tail, and cycles
    # before start do not count
    kicks = [0.004] * 10
    time, strobe, p2, plate, out, samp = detail_record(10, [0.0] * 10, kicks, tails)
    assert settle_tail_mv(time, samp, out, 1.2, 0.0) == pytest.approx(0.5, abs=1e-6)
    assert settle_tail_mv(time, samp, out, 1.2, 5e-6) == pytest.approx(0.2, abs=1e-6)
    # read at the strobe in place of samp, the window would hold the dip
    assert settle_tail_mv(time, 1.2 - strobe, out, 1.2, 5e-6) == pytest.approx(1.0, abs=1e-6)


def test_detail_figures_reject_missing_strobe():
    time, strobe, p2, plate, out, samp = detail([0.0] * 4, [0.0] * 4)
    flat = np.zeros_like(strobe)
    with pytest.raises(WaveformError, match="no rising strobe"):
        plate_move_mv(time, flat, p2, plate, 1.2, 0.0)
    with pytest.raises(WaveformError, match="no rising strobe"):
        strobe_step_mv(time, flat, p2, out, 1.2, 0.0)
    with pytest.raises(WaveformError, match="no opening of the sampling switch"):
        settle_tail_mv(time, 1.2 + flat, out, 1.2, 0.0)
