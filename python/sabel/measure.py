"""Conversion and calibration figures from the converter's waveforms."""

import numpy as np

from .waves import WaveformError, falling_edges, rising_edges, sample_bits

WINDOW = 128
CONVERSION_LIMIT_PCT = 1.5
SETTLE_US = 3.0
SAMPLE_BEFORE_EDGE = 5e-9

# Phase-1 recovery: back within 10 mV, the OTA's small-signal range, and settled within 0.1 mV,
# the charge of 1 fF on the summing node's 11.6 pF
RECOVERY_BAND = 10e-3
SETTLE_BAND = 0.1e-3


def ideal_density(cdiff, cq):
    """Ones density of the ideal loop for an input cdiff against CQ (same units)."""
    if not cq > 0:
        raise ValueError(f"CQ must be positive, got {cq}")
    return (1 + cdiff / cq) / 2


def window_error_pct(bits, ideal):
    """Error of the ones density of bits against ideal, in % of full scale."""
    return 100 * abs(float(np.mean(bits)) - ideal)


def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise WaveformError("bits must be a flat sequence of 0 and 1")
    return bits.astype(int)


def conversion_window(bits, edge_times, t_en):
    """The 128 bits whose edges come at or after t_en + 3 us (times in s)."""
    bits = _check_bits(bits)
    edge_times = np.asarray(edge_times, dtype=float)
    first = int(np.searchsorted(edge_times, t_en + SETTLE_US * 1e-6 - 1e-12))
    if len(bits) - first < WINDOW:
        raise WaveformError(
            f"only {max(len(bits) - first, 0)} bits from {t_en * 1e6 + SETTLE_US:.3f} us on, "
            f"{WINDOW} needed")
    return bits[first:first + WINDOW]


def conversion_error_pct(bits, edge_times, t_en, ideal):
    """Error of the 128 bits whose edges come at or after t_en + 3 us (times in s)."""
    return window_error_pct(conversion_window(bits, edge_times, t_en), ideal)


def agreement_pct(model_bits, transistor_bits):
    """Difference of the ones densities of two 128-bit windows, in % of full scale."""
    model_bits = _check_bits(model_bits)
    transistor_bits = _check_bits(transistor_bits)
    if len(model_bits) != WINDOW or len(transistor_bits) != WINDOW:
        raise WaveformError(f"windows of {len(model_bits)} and {len(transistor_bits)} bits, "
                            f"{WINDOW} each needed")
    return 100 * abs(float(np.mean(model_bits)) - float(np.mean(transistor_bits)))


def wake_up_us(bits, edge_times, t_en, ideal, limit_pct=CONVERSION_LIMIT_PCT):
    """Time from t_en to the first bit from which every later full window meets limit_pct.

    Bits are those taken after t_en. Raises WaveformError when no window fits or when
    even the last window misses the limit.
    """
    bits = _check_bits(bits)
    edge_times = np.asarray(edge_times, dtype=float)
    if len(bits) != len(edge_times):
        raise WaveformError("bits and edge times differ in length")
    first = int(np.searchsorted(edge_times, t_en, side="right"))
    bits = bits[first:]
    edge_times = edge_times[first:]
    starts = len(bits) - WINDOW + 1
    if starts < 1:
        raise WaveformError(f"only {len(bits)} bits after enable, a {WINDOW}-bit window needs more")
    sums = np.convolve(bits, np.ones(WINDOW, dtype=int), mode="valid")
    errors = 100 * np.abs(sums / WINDOW - ideal)
    failing = np.nonzero(errors > limit_pct)[0]
    if len(failing) == 0:
        return (edge_times[0] - t_en) * 1e6
    settled = failing[-1] + 1
    if settled >= starts:
        raise WaveformError(
            f"the last {WINDOW}-bit window still misses {limit_pct} % "
            f"({errors[-1]:.3f} %), so the conversion never settles in the record")
    return (edge_times[settled] - t_en) * 1e6


def conversion_figures(time, clk, dout, supply, t_en, cdiff, cq):
    """Yields ("error_pct", value) and then ("wake_us", value) for a conversion record.

    Times are in s, and cdiff and cq in the same unit. Each figure comes as soon as it
    is known, so the error survives a wake-up that never settles.
    """
    bits, edges = sample_bits(time, clk, dout, supply, start=t_en)
    ideal = ideal_density(cdiff, cq)
    yield "error_pct", conversion_error_pct(bits, edges, t_en, ideal)
    yield "wake_us", wake_up_us(bits, edges, t_en, ideal)


def calibration_residual_ff(time, clk, busy, out, ci, vdda):
    """Magnitude of the offset left after trim, in fF, read from the check step.

    ci is in F and vdda in V. The check step is the eight cycles that end at the rising
    clk edge where busy falls: the integrator is reset in its first cycle and integrates
    CS - CR - DAC with the kept code, no half unit and CQ still, in the next six. The
    integrator output is taken 5 ns before the edges that end cycles 1 and 7, and the
    residual is its swing times CI / (6 VDDA).
    """
    if not (ci > 0 and vdda > 0):
        raise WaveformError("CI and VDDA must both be positive")
    time = np.asarray(time, dtype=float)
    threshold = vdda / 2
    falls = falling_edges(time, busy, threshold, 0.1 * vdda)
    if len(falls) == 0:
        raise WaveformError("busy never falls, so no calibration ended in the record")
    busy_fall = falls[-1]

    edges = rising_edges(time, clk, threshold, 0.1 * vdda)
    ending = edges[edges <= busy_fall]
    if len(ending) == 0:
        raise WaveformError("no rising clk edge before busy falls")
    end_edge = ending[-1]
    if busy_fall - end_edge > 100e-9:
        raise WaveformError(
            f"busy falls {(busy_fall - end_edge) * 1e9:.1f} ns after the last clk edge, "
            "not just after it")
    if len(ending) < 8:
        raise WaveformError("fewer than eight clk edges before busy falls")
    cycle1_end = ending[-8]
    cycle7_end = ending[-2]
    if time[0] > cycle1_end - SAMPLE_BEFORE_EDGE:
        raise WaveformError("the record starts after the check step")

    before = np.interp([cycle1_end - SAMPLE_BEFORE_EDGE, cycle7_end - SAMPLE_BEFORE_EDGE],
                       time, out)
    swing = before[1] - before[0]
    return abs(swing) * ci / (6 * vdda) * 1e15


def _strobe_edges(time, strobe, vdda, start):
    edges = rising_edges(time, strobe, vdda / 2, 0.1 * vdda, start)
    if len(edges) == 0:
        raise WaveformError("no rising strobe edge in the record")
    return edges


def _strobe_and_opening(time, strobe, p2, vdda, start):
    """Each rising strobe edge with the opening of p2 that follows it in the same phase."""
    strobes = _strobe_edges(time, strobe, vdda, start)
    opens = falling_edges(time, p2, vdda / 2, 0.1 * vdda, start)
    pairs = []
    for moment in strobes:
        later = opens[opens > moment]
        if len(later) == 0:
            continue
        if later[0] - moment > 0.25e-6:
            raise WaveformError(
                f"p2 opens {(later[0] - moment) * 1e9:.1f} ns after the strobe at "
                f"{moment * 1e6:.4f} us, not within the same phase")
        pairs.append((moment, later[0]))
    if not pairs:
        raise WaveformError("no strobe is followed by p2 opening in the record")
    return pairs


def plate_move_mv(time, strobe, p2, plate, vdda, start):
    """Largest movement of CQ's plate between each strobe and the opening of p2, in mV.

    The plate must be still there: a movement puts CQ's charge into a live integrator.
    """
    time = np.asarray(time, dtype=float)
    moves = [np.interp(opening, time, plate) - np.interp(moment, time, plate)
             for moment, opening in _strobe_and_opening(time, strobe, p2, vdda, start)]
    return float(np.max(np.abs(moves))) * 1e3


def strobe_step_mv(time, strobe, p2, out, vdda, start, before=1e-9, ahead=1e-9):
    """Largest step of the integrator output across a strobe, in mV.

    out is read `before` the strobe's rising edge and `ahead` of the opening of p2 that
    follows it, so the step is the comparator's kickback through its sampling switch while
    the integrator still holds CI.
    """
    time = np.asarray(time, dtype=float)
    steps = [np.interp(max(opening - ahead, moment), time, out)
             - np.interp(moment - before, time, out)
             for moment, opening in _strobe_and_opening(time, strobe, p2, vdda, start)]
    return float(np.max(np.abs(steps))) * 1e3


def settle_tail_mv(time, samp, out, vdda, start, window=100e-9, before=1e-9):
    """Largest movement of the integrator output in the last 100 ns of phase 2, in mV.

    The window ends `before` each falling edge of samp, where the comparator's sampling
    switch opens and takes the integrator's value, so the switch's own charge injection and
    the kickback are left out. The movement is the peak-to-peak of out inside the window.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    opens = falling_edges(time, samp, vdda / 2, 0.1 * vdda, start)
    opens = opens[opens - before - window >= time[0]]
    if len(opens) == 0:
        raise WaveformError("no opening of the sampling switch has a full phase 2 before it")
    movements = []
    for moment in opens:
        low, high = moment - before - window, moment - before
        inside = (time > low) & (time < high)
        values = np.concatenate([np.interp([low, high], time, out), out[inside]])
        movements.append(values.max() - values.min())
    return float(np.max(movements)) * 1e3


def phase1_recovery(time, p1, p2, out, vdda, band, held=10e-3, before=2e-9):
    """Recovery of the integrator output in the last whole phase 1 of a record, in s.

    Returns (recovery, width, limit). recovery runs from p1 rising (through vdda/2) until out
    stays within band of its value `before` p1 falls; width is that phase 1, and limit is out
    at the end of the phase 2 before it. The integrator must have sat at its limit: out at
    the ends of the last two phase 2s (1 ns before p2 opens) may differ by no more than held.
    """
    if not vdda > 0 or not band > 0:
        raise WaveformError("vdda and the band must both be positive")
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    rises = rising_edges(time, p1, vdda / 2, 0.1 * vdda)
    falls = falling_edges(time, p1, vdda / 2, 0.1 * vdda)
    whole = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if not whole:
        raise WaveformError("no whole phase 1 in the record")
    start, end = whole[-1]

    opens = falling_edges(time, p2, vdda / 2, 0.1 * vdda)
    opens = opens[(opens < start) & (opens - 1e-9 > time[0])]
    if len(opens) < 2:
        raise WaveformError("fewer than two phase 2s before the last phase 1")
    ends = np.interp(opens[-2:] - 1e-9, time, out)
    if abs(ends[1] - ends[0]) > held:
        raise WaveformError(
            f"out moved {abs(ends[1] - ends[0]) * 1e3:.1f} mV between the last two phase 2s, "
            "so the integrator was not held at its limit")

    settled = np.interp(end - before, time, out)
    inside = (time > start) & (time < end - before)
    window_t = np.concatenate([[start], time[inside], [end - before]])
    error = np.abs(np.interp(window_t, time, out) - settled)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        raise WaveformError(f"out stays within {band * 1e3:g} mV of its settled value in "
                            "phase 1, so there was no excursion to recover from")
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    crossing = window_t[last] + fraction * (window_t[last + 1] - window_t[last])
    return crossing - start, end - start, float(ends[1])
