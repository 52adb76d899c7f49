"""Host decoder: sinc2 decimation of the bitstream and density to capacitance."""

import numpy as np

DECIMATION = 128


class BitstreamError(ValueError):
    """A bitstream that can't be decoded."""


def sinc2_weights(decimation=DECIMATION):
    """Triangular weights of one sinc2 output over 2M bits, summing to M squared.

    The first of the 2M bits has weight zero, which is the same filter as the
    2M - 1 taps of two cascaded M-bit boxcars.
    """
    index = np.arange(2 * decimation)
    return np.minimum(index, 2 * decimation - index)


def _check_bitstream(bits, decimation):
    if isinstance(bits, (str, bytes)):
        raise BitstreamError("bitstream must be a sequence of 0 and 1, not a string")
    try:
        array = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise BitstreamError("bitstream holds values that are not numbers") from None
    if array.ndim != 1:
        raise BitstreamError("bitstream must be one-dimensional")
    garbled = ~np.isin(array, (0.0, 1.0))
    if garbled.any():
        position = int(np.argmax(garbled))
        raise BitstreamError(f"bit {position} is {bits[position]!r}, not 0 or 1")
    if len(array) < 2 * decimation:
        raise BitstreamError(
            f"{len(array)} bits, fewer than the {2 * decimation} that one sinc2 output needs")

    # A part frame at the end would be dropped without a word, so it is refused
    extra = (len(array) - 2 * decimation) % decimation
    if extra:
        raise BitstreamError(
            f"{len(array)} bits end with a part frame of {extra}; a stream of "
            f"{2 * decimation} + k*{decimation} bits is needed")
    return array


def sinc2_density(bits, decimation=DECIMATION):
    """Ones density from a sinc2 decimator, one output every M bits.

    Output k is taken over bits k*M to k*M + 2M - 1. The stream must hold 2M + k*M bits.
    """
    array = _check_bitstream(bits, decimation)
    weights = sinc2_weights(decimation)
    count = (len(array) - 2 * decimation) // decimation + 1
    outputs = [
        float(np.dot(weights, array[k * decimation:k * decimation + 2 * decimation]))
        for k in range(count)
    ]
    return np.array(outputs) / decimation**2


def density_to_capacitance(density, cq):
    """CS - CR from the ones density, in the unit of cq."""
    if not cq > 0:
        raise ValueError(f"CQ must be positive, got {cq}")
    return (2 * np.asarray(density, dtype=float) - 1) * cq


def decode(bits, cq, decimation=DECIMATION):
    """CS - CR for each sinc2 output of the bitstream, in the unit of cq."""
    return density_to_capacitance(sinc2_density(bits, decimation), cq)
