"""Waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or signal that can't be measured."""


def _column_index(names, wanted):
    # ngspice writes a node as v(name) or as its bare name, depending on how the
    # deck asked for it, so either spelling is accepted.
    if wanted in names:
        return names.index(wanted)
    if wanted.startswith("v(") and wanted.endswith(")") and wanted[2:-1] in names:
        return names.index(wanted[2:-1])
    return None


def read_waves(path, columns):
    """Read the named columns of a wrdata file into arrays, with the time column first.

    Returns a dict from each requested name (and "time") to a numpy array.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: waveform file is empty")

    names = lines[0].split()
    if names[0] != "time":
        raise WaveformError(f"{path}: header must start with 'time', found {lines[0].strip()!r}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names in the header")
    indices = {}
    for name in columns:
        index = _column_index(names, name)
        if index is None:
            raise WaveformError(f"{path}: column {name} missing (header: {' '.join(names)})")
        indices[name] = index

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} values where the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows of data")

    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}: time does not increase at row {bad + 2} ({time[bad - 1]:.9g} s, "
            f"then {time[bad]:.9g} s)")

    waves = {"time": time}
    for name, index in indices.items():
        waves[name] = data[:, index]
    return waves


def rising_edges(time, signal, threshold, hysteresis, start=None):
    """Times at which signal rises through threshold, by linear interpolation.

    An edge counts only after the signal has been below threshold - hysteresis since
    the previous edge. With start given, only edges after it are returned.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise WaveformError("time and signal must be 1-D arrays of the same length")
    edges = []
    armed = False
    low = threshold - hysteresis
    for index in range(len(signal)):
        value = signal[index]
        if value < low:
            armed = True
        elif armed and value >= threshold and index > 0:
            before = signal[index - 1]
            if before < threshold:
                fraction = (threshold - before) / (value - before)
                crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
            else:
                crossing = time[index]
            edges.append(crossing)
            armed = False
    edges = np.array(edges)
    if start is not None:
        edges = edges[edges > start]
    return edges


def falling_edges(time, signal, threshold, hysteresis, start=None):
    """Times at which signal falls through threshold (see rising_edges)."""
    return rising_edges(time, -np.asarray(signal, dtype=float), -threshold, hysteresis, start)


def logic_levels(time, signal, times, supply):
    """Logic values of signal at the given times: 0 below 30 % and 1 above 70 % of supply.

    A value in between means the signal was moving when it was sampled, which is an error.
    """
    values = np.interp(times, time, signal)
    bits = []
    for moment, value in zip(times, values):
        if value < 0.3 * supply:
            bits.append(0)
        elif value > 0.7 * supply:
            bits.append(1)
        else:
            raise WaveformError(
                f"signal at {value:.3f} V between logic levels at {moment * 1e6:.4f} us")
    return np.array(bits, dtype=int)


def sample_bits(time, clk, data, supply, start=None):
    """Take data at each rising clk edge (clk rising through supply/2) after start.

    Returns the bits and the edge times.
    """
    if not supply > 0:
        raise WaveformError(f"logic supply must be positive, got {supply}")
    edges = rising_edges(time, clk, supply / 2, 0.1 * supply, start)
    if len(edges) == 0:
        raise WaveformError("no rising clock edge in the record")
    return logic_levels(time, data, edges, supply), edges
