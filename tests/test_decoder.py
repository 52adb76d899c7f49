import numpy as np
import pytest

from sabel.decoder import (BitstreamError, decode, density_to_capacitance, sinc2_density,
                           sinc2_weights)
from synthetic import delta_sigma_bits

CQ = 0.5  # pF


def test_weights_are_two_boxcars():
    weights = sinc2_weights(128)
    assert len(weights) == 256
    assert weights.sum() == 128 ** 2
    assert weights.max() == 128 and weights[128] == 128
    assert list(weights[:3]) == [0, 1, 2] and weights[-1] == 1
    assert np.array_equal(np.convolve(np.ones(128), np.ones(128)), weights[1:])


def test_density_to_capacitance():
    assert density_to_capacitance(0.75, CQ) == pytest.approx(0.25)
    assert density_to_capacitance(0.1, CQ) == pytest.approx(-0.4)
    assert density_to_capacitance([0.0, 0.5, 1.0], CQ) == pytest.approx([-0.5, 0.0, 0.5])


@pytest.mark.parametrize("cdiff", [0.25, -0.4, 0.47, -0.4999, 0.0123, 0.005, -0.001])
def test_decodes_delta_sigma_streams(cdiff):
    bits = delta_sigma_bits(cdiff / CQ, 128 * 60, start=0.3)
    outputs = decode(bits, CQ)
    assert len(outputs) == 59
    # Idle tones of the ideal first-order loop move single outputs by up to 3 fF near
    # zero input, while the mean of the outputs after the first stays within 0.2 fF.
    assert outputs[1:] == pytest.approx(cdiff, abs=3e-3)
    assert np.mean(outputs[1:]) == pytest.approx(cdiff, abs=2e-4)


def test_one_output_every_128_bits():
    assert len(decode([0, 1] * 128, CQ)) == 1
    assert len(decode([0, 1] * 192, CQ)) == 2
    assert len(decode([0, 1] * 64 * 7, CQ)) == 6


@pytest.mark.parametrize("length, extra", [(257, 1), (382, 126), (383, 127), (513, 1)])
def test_rejects_a_part_frame_at_the_end(length, extra):
    bits = ([0, 1] * 300)[:length]
    with pytest.raises(BitstreamError, match=f"part frame of {extra};"):
        decode(bits, CQ)


def test_part_frame_check_follows_the_decimation():
    assert len(decode([0, 1] * 96, CQ, decimation=64)) == 2
    with pytest.raises(BitstreamError, match="part frame of 32;"):
        decode([0, 1] * 112, CQ, decimation=64)


def test_triangular_weights_over_a_step():
    # 128 ones then zeros: weights 0..127 see the ones, 8128 of 16384
    bits = [1] * 128 + [0] * 256
    density = sinc2_density(bits)
    assert density == pytest.approx([8128 / 16384, 0.0])
    assert decode(bits, CQ)[0] == pytest.approx((2 * 8128 / 16384 - 1) * CQ)


def test_full_scale_ends():
    assert decode([1] * 256, CQ) == pytest.approx([CQ])
    assert decode([0] * 256, CQ) == pytest.approx([-CQ])


@pytest.mark.parametrize("bits", [[0, 1] * 127 + [1], [], [1] * 255])
def test_rejects_truncated_streams(bits):
    with pytest.raises(BitstreamError, match="fewer than the 256"):
        decode(bits, CQ)


@pytest.mark.parametrize("bad", [2, -1, 0.5, float("nan")])
def test_rejects_garbled_values(bad):
    bits = [0, 1] * 128
    bits[77] = bad
    with pytest.raises(BitstreamError, match="bit 77"):
        decode(bits, CQ)


@pytest.mark.parametrize("bits", ["01" * 128, [[0, 1]] * 128, [None] * 256, ["a"] * 256])
def test_rejects_other_shapes_and_types(bits):
    with pytest.raises(BitstreamError):
        decode(bits, CQ)
