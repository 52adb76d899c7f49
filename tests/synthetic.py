"""Synthetic converter waveforms with known answers for the measurement tests.

Run as a script to write the post-processing cases and the flow's power reports in tests/cases.
"""

from pathlib import Path

import numpy as np

PERIOD = 1e-6
FIRST_RISE = 0.5e-6
RAMP = 2e-9
SUPPLY = 1.2


def piecewise(levels, times, ramp=RAMP):
    """Corner points of a signal that moves to levels[i] over ramp from times[i] on."""
    points_t = [0.0]
    points_v = [levels[0]]
    for level, moment in zip(levels[1:], times[1:]):
        if level == points_v[-1]:
            continue
        points_t += [moment, moment + ramp]
        points_v += [points_v[-1], level]
    return np.array(points_t), np.array(points_v)


def on_grid(grid, signal):
    return np.interp(grid, *signal)


def rise_time(edge):
    """Start of the ramp of rising clock edge number edge (0-based)."""
    return FIRST_RISE + edge * PERIOD


def clock(cycles, supply=SUPPLY):
    """Clock that rises at 0.5 us + k us; it crosses supply/2 one ns later."""
    times = [0.0]
    levels = [0.0]
    for edge in range(cycles):
        times += [rise_time(edge), rise_time(edge) + PERIOD / 2]
        levels += [supply, 0.0]
    return piecewise(levels, times)


def merge(end, *signals):
    """Signals on one time grid made of all their corner points, up to end."""
    grid = np.unique(np.concatenate([signal[0] for signal in signals] + [[end]]))
    grid = grid[grid <= end]
    return grid, [on_grid(grid, signal) for signal in signals]


def conversion_record(bits, supply=SUPPLY):
    """time, clk and dout for a host that reads bits[k] at rising edge k.

    dout changes 3 ns after the falling edge that precedes its rising edge.
    """
    cycles = len(bits)
    times = [0.0] + [rise_time(edge) - PERIOD / 2 + 3e-9 for edge in range(cycles)]
    levels = [0.0] + [supply * bit for bit in bits]
    dout = piecewise(levels, times)
    time, (clk, dout) = merge(rise_time(cycles) - 0.2e-6, clock(cycles, supply), dout)
    return time, clk, dout


def calibration_record(residual_f, ci=5e-12, vdda=SUPPLY, end_edge=64, after=4):
    """time, clk, busy and out around a calibration whose check step ends at edge end_edge.

    In the check step the integrator is reset in cycle 1 and moves by
    residual_f * vdda / ci in the phase 2 of each later cycle. busy falls 2 ns after
    edge end_edge.
    """
    cycles = end_edge + after
    first = end_edge - 8
    vcom = vdda / 2
    step = residual_f * vdda / ci

    out_t = [0.0]
    out_v = [vcom + 0.05]
    for edge in range(cycles):
        fall = rise_time(edge) + PERIOD / 2
        if edge < first:
            level = vcom + 0.05 * (-1) ** edge
        elif edge == first:
            level = vcom
        else:
            level = out_v[-1] + step
        out_t.append(fall + 20e-9)
        out_v.append(level)
    out = piecewise(out_v, out_t, ramp=100e-9)

    busy = piecewise([vdda, 0.0], [0.0, rise_time(end_edge) + 2e-9])
    time, (clk, busy, out) = merge(rise_time(cycles) - 0.2e-6, clock(cycles, vdda), busy, out)
    return time, clk, busy, out


def search_residual(offset, unit, half, half_sign=1):
    """Offset left after an ideal seven-step search, all in the same unit.

    The DAC's unit and half unit are the ones in the circuit, which may differ from their
    replicas. half_sign of -1 drives the half unit on the wrong phase, so it subtracts.
    """
    code = -64
    for trial in range(-64, 64):
        if offset + half_sign * half - trial * unit > 0:
            code = trial
    return offset - code * unit


def detail_record(cycles, moves, kicks, tails=None, supply=SUPPLY):
    """time, strobe, p2, qplate, out and samp around each rising clock edge.

    samp falls 2 ns after each clk edge and rises 20 ns after the falling edge. The strobe
    rises 5 ns after each clk edge and falls at the falling edge; p2 opens 15 ns after the
    clk edge and closes 10 ns after the falling edge. In cycle k, CQ's
    plate moves by moves[k] V 8 ns after the clk edge (between the strobe and p2
    opening) and comes back 100 ns later; out steps by tails[k] V 50 ns before the clk
    edge (a settling tail inside the last 100 ns of phase 2), dips by 1 mV for 1 ns as samp
    opens (its charge injection), steps by kicks[k] V more 1 ns after the strobe, and comes
    back 300 ns after the edge.
    """
    tails = tails if tails is not None else [0.0] * cycles
    strobe_t, strobe_v = [0.0], [0.0]
    p2_t, p2_v = [0.0], [supply]
    plate_t, plate_v = [0.0], [0.0]
    out_t, out_v = [0.0], [supply / 2]
    samp_t, samp_v = [0.0], [supply]
    for edge in range(cycles):
        rise = rise_time(edge)
        strobe_t += [rise + 5e-9, rise + PERIOD / 2]
        strobe_v += [supply, 0.0]
        p2_t += [rise + 15e-9, rise + PERIOD / 2 + 10e-9]
        p2_v += [0.0, supply]
        plate_t += [rise + 8e-9, rise + 108e-9]
        plate_v += [moves[edge], 0.0]
        samp_t += [rise + 2e-9, rise + PERIOD / 2 + 20e-9]
        samp_v += [0.0, supply]
        settled = supply / 2 + tails[edge]
        out_t += [rise - 50e-9, rise + 2e-9, rise + 3e-9, rise + 6e-9, rise + 300e-9]
        out_v += [settled, settled - 0.001, settled, settled + kicks[edge], supply / 2]
    end = rise_time(cycles) - 0.2e-6
    signals = [piecewise(strobe_v, strobe_t, 0.5e-9), piecewise(p2_v, p2_t, 0.5e-9),
               piecewise(plate_v, plate_t, 0.5e-9), piecewise(out_v, out_t, 0.5e-9),
               piecewise(samp_v, samp_t, 0.5e-9)]
    time, (strobe, p2, plate, out, samp) = merge(end, *signals)
    return time, strobe, p2, plate, out, samp


def delta_sigma_bits(ratio, count, start=0.0):
    """First-order delta-sigma bitstream for input ratio = cdiff/CQ in (-1, 1)."""
    state = start
    bits = []
    for _ in range(count):
        bit = 1 if state > 0 else 0
        state += ratio - (2 * bit - 1)
        bits.append(bit)
    return np.array(bits)


def recovery_record(excursion, tau, limit=1.2, settled=0.53, cycles=3, drift=0.0,
                    supply=SUPPLY, step=0.5e-9):
    """time, out, p1 and p2 of fe_block's recovery runs, with edges as the deck sets them.

    p2 falls at 0.506 us + k us and rises 499 ns later; p1 rises at 0.5097 us + k us over
    1 ns and falls 486 ns after its 50 % point. out sits at limit (plus drift for each
    cycle) until p1 crosses half supply, then is settled + excursion * exp(-t / tau), so
    it recovers within a band b after tau * ln(|excursion| / b).
    """
    time = np.arange(0.0, cycles * PERIOD + 0.05e-6, step)
    p2_times, p2_levels = [0.0], [supply]
    p1_times, p1_levels = [0.0], [0.0]
    for cycle in range(cycles):
        start = FIRST_RISE + cycle * PERIOD
        p2_times += [start + 6e-9, start + 505e-9]
        p2_levels += [0.0, supply]
        p1_times += [start + 9.7e-9, start + 495.7e-9]
        p1_levels += [supply, 0.0]
    p2 = np.interp(time, *piecewise(p2_levels, p2_times, 1e-9))
    p1 = np.interp(time, *piecewise(p1_levels, p1_times, 1e-9))
    out = np.empty_like(time)
    for index, moment in enumerate(time):
        cycle = int((moment - FIRST_RISE) // PERIOD)
        rise = FIRST_RISE + cycle * PERIOD + 10.2e-9
        if cycle < 0 or moment < rise:
            out[index] = limit + drift * max(cycle, 0)
        elif moment < rise + 495e-9:
            out[index] = settled + excursion * np.exp(-(moment - rise) / tau)
        else:
            out[index] = limit + drift * (cycle + 1)
    return time, out, p1, p2


def write_recovery_case(folder, high, low, supply=SUPPLY):
    """A fe_block run folder: run.log and the two recovery records, each given as the
    (excursion, tau) of recovery_record."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (excursion, tau) in (("high", high), ("low", low)):
        limit = supply if name == "high" else 0.01
        time, out, p1, p2 = recovery_record(excursion, tau, limit=limit, supply=supply)
        write_wrdata(folder / f"recovery_{name}.txt", ["time", "v(out)", "v(p1)", "v(p2)"],
                     [time, out, p1, p2])
    (folder / "run.log").write_text(f"Circuit: fe_block\nvdda_v = {supply}\n")


def repeating_bit(index):
    """35 ones in every 64 bits, spread evenly."""
    return 1 if (index * 70) % 128 < 70 else 0


def write_wrdata(path, names, columns):
    """A file laid out as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def write_cases(folder):
    """Cases of sabel.post: see tests/cases/README.md for what each holds."""
    folder = Path(folder)

    # Conversion: enable at 5 us, 150 cycles, edges at 0.501 us + k us. From edge 8 on
    # the bits repeat 35 ones in 64, so every 128-bit window there holds 70 ones against
    # an ideal 0.55 (cdiff 0.05 pF, CQ 0.5 pF), 0.3125 % of full scale. Edges 5 to 7 are
    # zeros, which puts the window from edge 5 at 68 ones (1.875 %) and those from 6 and 7
    # at 69 (1.09 %), so wake_us is 6.501 - 5 = 1.501 us.
    bits = [1 if k < 5 else 0 if k < 8 else repeating_bit(k - 8) for k in range(150)]
    time, clk, dout = conversion_record(bits)
    # CQ's plate moves 4 mV in cycle 140 and -2 mV in cycle 141, and out steps 1.5 mV at
    # the strobe of cycle 100, so cq_move_mv is 4 and strobe_step_mv 1.5. In cycle 6, at
    # 6.501 us and so before the judged cycles, the plate moves 8 mV and out steps 9 mV, as
    # a wake-up does: neither counts.
    moves = [0.0] * 150
    moves[140], moves[141] = 0.004, -0.002
    moves[6] = 0.008
    kicks = [0.0] * 150
    kicks[100] = 0.0015
    kicks[6] = 0.009
    # out still moves 0.3 mV in the last 100 ns of the phase 2 before edge 120, and 0.7 mV
    # before edge 6, which is not judged, so settle_tail_mv is 0.3
    tails = [0.0] * 150
    tails[120] = 0.0003
    tails[6] = 0.0007
    detail = detail_record(150, moves, kicks, tails)
    grid = np.unique(np.concatenate([time, detail[0]]))
    grid = grid[grid <= time[-1]]
    columns = [np.interp(grid, time, clk), np.interp(grid, time, dout)]
    columns += [np.interp(grid, detail[0], signal) for signal in detail[1:]]
    case = folder / "post_conversion"
    case.mkdir(parents=True, exist_ok=True)
    write_wrdata(case / "waves.txt",
                 ["time", "v(clk)", "v(dout)", "v(xdut.strobe)", "v(xdut.p2)",
                  "v(xdut.xfe.qplate)", "v(xdut.out)", "v(xdut.samp)"], [grid] + columns)
    (case / "run.log").write_text(
        "Circuit: conversion\n"
        "t_en_us = 5.000000e+00\n"
        "cdiff_pf = 5.000000e-02\n"
        "cq_pf = 5.000000e-01\n"
        "vdda_v = 1.200000e+00\n")

    # Calibration: the check step shows 9.375 fF left
    time, clk, busy, out = calibration_record(9.375e-15)
    case = folder / "post_calibration"
    case.mkdir(parents=True, exist_ok=True)
    write_wrdata(case / "waves.txt", ["time", "v(clk)", "v(busy)", "v(out)"],
                 [time, clk, busy, out])
    (case / "run.log").write_text(
        "ci_pf = 5\n"
        "vdda_v = 1.2\n"
        "cu_ff = 31.25\n"
        "chalf_ff = 15.625\n")

    # Broken inputs: a record cut in the middle of a row, and a log with a garbled value
    case = folder / "post_truncated"
    case.mkdir(parents=True, exist_ok=True)
    text = (folder / "post_conversion" / "waves.txt").read_text()
    lines = text.splitlines()[:len(text.splitlines()) // 2]
    lines[-1] = " ".join(lines[-1].split()[:2])
    (case / "waves.txt").write_text("\n".join(lines) + "\n")
    (case / "run.log").write_text((folder / "post_conversion" / "run.log").read_text())

    case = folder / "post_garbled_log"
    case.mkdir(parents=True, exist_ok=True)
    (case / "waves.txt").write_text(text)
    (case / "run.log").write_text(
        (folder / "post_conversion" / "run.log").read_text().replace(
            "cdiff_pf = 5.000000e-02", "cdiff_pf = 5.0e-02pF"))


def power_table(groups):
    """Lines of one corner's table in OpenSTA's report_power layout, from (group, internal,
    switching, leakage) rows in W, with the totals and shares that follow from them."""
    grand = sum(sum(parts) for _, *parts in groups)
    rule = "-" * 64
    lines = ["Group                  Internal  Switching    Leakage      Total",
             "                          Power      Power      Power      Power (Watts)", rule]
    for name, *parts in groups:
        lines.append(f"{name:<20}" + "".join(f"{part:11.4e}" for part in parts)
                     + f"{sum(parts):11.4e}{100 * sum(parts) / grand:6.1f}%")
    columns = [sum(group[index] for group in groups) for index in (1, 2, 3)]
    lines += [rule, f"{'Total':<20}" + "".join(f"{part:11.4e}" for part in columns)
              + f"{grand:11.4e}{100.0:6.1f}%",
              f"{'':<20}" + "".join(f"{100 * part / grand:{width}.1f}%"
                                    for part, width in zip(columns, (9, 10, 10)))]
    return lines


def write_power_reports(folder):
    """6_finish_power.rpt of each flow case: 2.1 uW at slow and 3.0 uW at fast."""
    corners = {
        "slow": [("Sequential", 1.2e-6, 0.1e-6, 0.1e-6), ("Combinational", 0.1e-6, 0.1e-6, 0.1e-6),
                 ("Clock", 0.2e-6, 0.2e-6, 0.0), ("Macro", 0.0, 0.0, 0.0), ("Pad", 0.0, 0.0, 0.0)],
        "fast": [("Sequential", 1.8e-6, 0.2e-6, 0.0), ("Combinational", 0.1e-6, 0.1e-6, 0.0),
                 ("Clock", 0.4e-6, 0.3e-6, 0.1e-6), ("Macro", 0.0, 0.0, 0.0), ("Pad", 0.0, 0.0, 0.0)],
    }
    lines = []
    for corner, groups in corners.items():
        lines += ["", "=" * 74, f"corner {corner} power", "-" * 74] + power_table(groups)
    for case in ("clean", "violations", "garbled"):
        (folder / "flow_reports" / case / "6_finish_power.rpt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write_cases(Path(__file__).parent / "cases")
    write_power_reports(Path(__file__).parent / "cases")
