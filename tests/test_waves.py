import re

import numpy as np
import pytest

from sabel.waves import (WaveformError, falling_edges, logic_levels, read_waves, rising_edges,
                         sample_bits)
from synthetic import conversion_record, write_wrdata


def write(path, text):
    path.write_text(text)
    return path


# Reader

def test_reads_ngspice_layout(tmp_path):
    path = tmp_path / "waves.txt"
    write_wrdata(path, ["time", "v(clk)", "v(dout)"],
                 [[0.0, 1e-9, 2e-9], [0.0, 0.6, 1.2], [1.2, 1.1, 0.0]])
    waves = read_waves(path, ["v(dout)", "v(clk)"])
    assert list(waves) == ["time", "v(dout)", "v(clk)"]
    assert waves["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert waves["v(clk)"] == pytest.approx([0.0, 0.6, 1.2])
    assert waves["v(dout)"] == pytest.approx([1.2, 1.1, 0.0])


def test_bare_node_name_serves_for_v(tmp_path):
    path = write(tmp_path / "waves.txt", " time clk\n 0 0\n 1e-9 1.2\n")
    assert read_waves(path, ["v(clk)"])["v(clk)"] == pytest.approx([0.0, 1.2])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" v(clk) time\n 0 0\n 1 1\n", "start with 'time'"),
    (" time v(clk)\n 0 0\n 1e-9 1.2\n", "column v(dout) missing"),
    (" time v(clk) v(dout)\n 0 0 0\n 1e-9 1.2\n", "2 values where the header names 3"),
    (" time v(clk) v(dout)\n 0 0 0\n 1e-9 1.2 0 7\n", "4 values where the header names 3"),
    (" time v(clk) v(dout)\n 0 0 0\n 1e-9 1.2 high\n", "not a number"),
    (" time v(clk) v(dout)\n 0 0 0\n 1e-9 nan 0\n", "not finite"),
    (" time v(clk) v(dout)\n 0 0 0\n", "fewer than two rows"),
    (" time v(clk) v(dout)\n 0 0 0\n 2e-9 1 0\n 2e-9 1 1\n", "time does not increase"),
    (" time v(clk) v(dout)\n 0 0 0\n 2e-9 1 0\n 1e-9 1 1\n", "time does not increase"),
])
def test_rejects_bad_files(tmp_path, text, message):
    path = write(tmp_path / "waves.txt", text)
    with pytest.raises(WaveformError, match=re.escape(message)):
        read_waves(path, ["v(clk)", "v(dout)"])


def test_rejects_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        read_waves(tmp_path / "absent.txt", ["v(clk)"])


# Edges and sampling

def test_edge_times_interpolate_the_threshold_crossing():
    time = np.array([0.0, 10e-9, 12e-9, 30e-9, 32e-9, 50e-9])
    clk = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert rising_edges(time, clk, 0.6, 0.12) == pytest.approx([11e-9], abs=1e-15)
    assert rising_edges(time, clk, 0.3, 0.12) == pytest.approx([10.5e-9], abs=1e-15)
    assert falling_edges(time, clk, 0.6, 0.12) == pytest.approx([31e-9], abs=1e-15)


def test_ringing_near_the_threshold_gives_one_edge():
    time = np.arange(8) * 1e-9
    clk = np.array([0.0, 0.65, 0.55, 0.7, 0.58, 1.2, 0.0, 1.2])
    edges = rising_edges(time, clk, 0.6, 0.12)
    assert edges == pytest.approx([1e-9 * 0.6 / 0.65, 6.5e-9])


def test_samples_at_rising_edges_not_falling_ones():
    # data is high around every rising edge and low around every falling edge
    time, clk, _ = conversion_record([0] * 6)
    data = np.where((time % 1e-6 > 0.25e-6) & (time % 1e-6 < 0.75e-6), 1.2, 0.0)
    bits, edges = sample_bits(time, clk, data, 1.2)
    assert list(bits) == [1] * 6
    assert edges == pytest.approx(0.501e-6 + 1e-6 * np.arange(6), abs=1e-12)


def test_sampling_returns_known_bits_after_start():
    pattern = [1, 0, 0, 1, 1, 0, 1, 0]
    time, clk, dout = conversion_record(pattern)
    bits, edges = sample_bits(time, clk, dout, 1.2)
    assert list(bits) == pattern
    bits, edges = sample_bits(time, clk, dout, 1.2, start=3e-6)
    assert list(bits) == pattern[3:]
    assert edges[0] == pytest.approx(3.501e-6)


def test_sampling_uses_half_the_given_supply():
    # clk only reaches 0.8 V: with a 1.2 V supply it crosses 0.6 V; with 2 V it never
    # crosses 1 V, so no edge is found
    time, clk, dout = conversion_record([1, 0, 1])
    with pytest.raises(WaveformError, match="no rising clock edge"):
        sample_bits(time, clk * 2 / 3, dout, 2.0)
    bits, _ = sample_bits(time, clk * 2 / 3, dout, 1.2)
    assert list(bits) == [1, 0, 1]


def test_data_between_levels_is_an_error():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(WaveformError, match="between logic levels"):
        logic_levels(time, np.array([0.0, 0.6, 1.2]), [1e-9], 1.2)
