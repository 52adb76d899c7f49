"""Loop model, its fit and the resolution figures, on inputs with known answers."""

import subprocess
from fractions import Fraction

import numpy as np
import pytest

from sabel import fit, model_bench
from sabel.model_bench import ModelError

NOMINAL = {"VDDA": 1.2, "CI": 5e-12, "CQ": 0.5e-12, "C_UNIT": 31.25e-15, "C_HALF": 15.625e-15,
           "C_SUM": 4.6e-12, "GAIN_DB": 75.0, "GAIN_DB_SLOPE": 6.0, "GAIN_DB_CURVE": -10.0,
           "UNSETTLED": -3e-4, "COMP_OFFSET": -5e-5, "COMP_NOISE": 3.5e-4, "Q1_NOISE": 1e-15,
           "Q2_NOISE": 1.4e-15}


# Fit

def test_unsettled_known_tail():
    # halves of 100 and 50 uV: ratio 0.5, so 50 uV are still to come, 1e-4 of a 500 mV step
    assert fit.unsettled(500.0, 100.0, 50.0) == pytest.approx(1e-4)
    assert fit.unsettled(-500.0, -100.0, -50.0) == pytest.approx(1e-4)
    assert fit.unsettled(500.0, -100.0, -50.0) == pytest.approx(-1e-4)


def test_unsettled_takes_a_ringing_tail_as_its_last_movement():
    # 50 uV after -100 uV rings, so the 50 uV are taken as still to come: 1e-4 of 500 mV
    assert fit.unsettled(500.0, -100.0, 50.0) == pytest.approx(1e-4)
    assert fit.unsettled(500.0, 100.0, 100.0) == pytest.approx(2e-4)
    with pytest.raises(fit.FitError):
        fit.unsettled(0.5, 100.0, 50.0)


def test_gain_curve_recovers_a_known_parabola():
    window_mv = 250.0
    volts = np.array([-1, -0.5, 0, 0.5, 1]) * 0.25
    gains = 75 + 6 * volts - 10 * volts**2
    at_vcom, slope, curve = fit.gain_curve(window_mv, gains)
    assert (at_vcom, slope, curve) == pytest.approx((75, 6, -10))


def test_parameters_from_known_figures():
    values = {
        "ota_gain": {"cq_pf": 0.5, "ci_pf": 5.0, "window_mv": 250.0, "gain_db_low_end": 72.0,
                     "gain_db_m50": 72.0, "gain_db_0": 72.0, "gain_db_p50": 72.0,
                     "gain_db_high_end": 72.0},
        "caps": {"unit_ff": 31.25, "half_ff": 15.6, "sum_pf": 16.0},
        "settling": {"step_cq_lo_mv": 180.0, "tail_early_uv": 100.0, "tail_late_uv": 50.0},
        "noise_phase1": {"sum_uv": 100.0},
        "noise_phase2": {"out_uv": 200.0, "hold_uv": 300.0},
        "comparator": {"offset_mv": -0.5},
    }
    fitted = fit.parameters(values, 1.2)
    # 16 pF at sum less CI and the sensor's 6.5 pF
    assert fitted["C_SUM"] == pytest.approx(4.5e-12, abs=1e-18)
    assert fitted["Q1_NOISE"] == pytest.approx(100e-6 * 11e-12, abs=1e-21)
    assert fitted["Q2_NOISE"] == pytest.approx(200e-6 * 5e-12, abs=1e-21)
    assert fitted["COMP_OFFSET"] == pytest.approx(-0.5e-3)
    assert fitted["GAIN_DB"] == pytest.approx(72.0)
    values["caps"]["sum_pf"] = 11.0
    with pytest.raises(fit.FitError, match="C_SUM"):
        fit.parameters(values, 1.2)


def test_leakage_known_answer():
    # 40 dB and (4.5 + 6.5) pF against 5 pF: 11/(5*101), about 2.1 %; at 60 dB about ten times less
    fitted = {**NOMINAL, "GAIN_DB": 40.0, "C_SUM": 4.5e-12}
    assert fit.leakage(fitted) == pytest.approx(1 - 1 / (1 + 11 / 505))
    assert fit.leakage({**fitted, "GAIN_DB": 60.0}) == pytest.approx(1 - 1 / (1 + 11 / 5005))


def test_check_fails_out_of_range_and_missing():
    fit.check(NOMINAL)
    with pytest.raises(fit.FitError, match="GAIN_DB"):
        fit.check({**NOMINAL, "GAIN_DB": 200.0})
    # a badly settling phase 2 is a figure for the model, but more than half of the step
    # missing is no settling at all
    fit.check({**NOMINAL, "UNSETTLED": 0.045})
    with pytest.raises(fit.FitError, match="UNSETTLED"):
        fit.check({**NOMINAL, "UNSETTLED": 0.6})
    with pytest.raises(fit.FitError, match="no value for CQ"):
        fit.check({name: value for name, value in NOMINAL.items() if name != "CQ"})


def test_figures_and_compose(tmp_path):
    assert fit.figures("a = 1\nb = x\n c = 2e-3 \n") == {"a": 1.0, "c": 2e-3}
    block = fit.Block("gone", "benches/fe_block.spice", (), (("no such text", "x"),))
    with pytest.raises(fit.FitError, match="no longer holds"):
        fit.compose(block, "h.spice", "n.spice")


def test_supply_and_seed(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.08\n")
    assert fit.supply(header) == 1.08
    header.write_text(".temp 27\n")
    with pytest.raises(fit.FitError):
        fit.supply(header)
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert fit.seed() == 1
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert fit.seed() == 7
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(fit.FitError):
        fit.seed()


# Resolution figures

def test_deviation_rms_known_answer():
    inputs = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    deviation = np.array([1.0, -1.0, 0.0, -1.0, 1.0])  # orthogonal to any line
    values = 3.0 * inputs + 0.5 + 0.1 * deviation
    assert model_bench.deviation_rms(inputs, values) == pytest.approx(0.1 * np.sqrt(0.8))
    assert model_bench.deviation_rms(inputs, 3.0 * inputs) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ModelError):
        model_bench.deviation_rms(inputs, values[:4])
    with pytest.raises(ModelError):
        model_bench.deviation_rms(inputs, np.append(values[:4], np.nan))


def test_noise_part_and_worst_sign_in_both_orders():
    assert model_bench.noise_part(0.5, 0.3) == pytest.approx(0.4)
    assert model_bench.noise_part(0.3, 0.5) == 0.0
    assert model_bench.worst_sign([0.2, 0.5], [0.1, 0.3]) == (0.5, 0.3)
    assert model_bench.worst_sign([0.5, 0.2], [0.3, 0.1]) == (0.5, 0.3)
    with pytest.raises(ModelError):
        model_bench.worst_sign([0.5], [0.3, 0.1])


def test_readings_of_known_density_and_sign():
    three_quarters = [0, 1, 1, 1] * 64
    quarter = [1, 0, 0, 0] * 64
    readings = model_bench.readings([three_quarters, quarter], 0.5e-12)
    assert readings == pytest.approx([0.25e-12, -0.25e-12], abs=5e-15)
    with pytest.raises(ModelError):
        model_bench.readings([three_quarters[:200]], 0.5e-12)


def test_parse_output_orders_and_rejects():
    sizes = [1, 2]
    reads = ["bits " + str(k % 2) * 8 for k in range(6)]
    text = "\n".join(["bits 0000", "trim -54"] + reads + ["done"])
    trim, groups = model_bench.parse_output(text, sizes)
    assert trim == -54
    # settling runs are even, reads odd, so every read is all ones
    assert [len(group) for group in groups] == sizes
    assert all(bits == [1] * 8 for group in groups for bits in group)
    with pytest.raises(ModelError, match="did not finish"):
        model_bench.parse_output(text.replace("done", ""), sizes)
    with pytest.raises(ModelError, match="garbled"):
        model_bench.parse_output(text.replace("bits 0000", "bits 00x0"), sizes)
    with pytest.raises(ModelError, match="garbled"):
        model_bench.parse_output(text.replace("trim -54", "trim -5x"), sizes)
    with pytest.raises(ModelError, match="expected"):
        model_bench.parse_output(text.replace("trim -54\n", ""), sizes)
    with pytest.raises(ModelError, match="expected"):
        model_bench.parse_output(text, [1, 3])
    with pytest.raises(ModelError, match="ERROR"):
        model_bench.parse_output("ERROR: the search did not end\ndone", sizes)


def test_commands_search_with_noise_then_set_the_scale():
    lines = model_bench.commands(1e-12, [[0.0, 1e-15]], 0.0).split("\n")
    assert lines[:7] == ["reset", "enable", "noise 1", "run 8", "input 0 1.000000e-12", "cal",
                         "noise 0"]
    assert lines[7:10] == ["input 0.000000e+00 1.000000e-12", "run 32", "run 256"]
    assert len([line for line in lines if line.startswith("input")]) == 3


# Windows on the dead zones

def test_window_inputs_sit_on_the_density_less_the_residual():
    # 1/4 of the ones at CQ 0.5 pF is -250 fF, less a residual of +9.4 fF
    inputs = model_bench.window_inputs(Fraction(1, 4), 0.5e-12, 9.4e-15) * 1e15
    assert len(inputs) == 161
    assert inputs[80] == pytest.approx(-259.4)
    assert inputs[0] == pytest.approx(-269.4)
    assert np.diff(inputs) == pytest.approx(np.full(160, 0.125))
    assert model_bench.window_inputs(Fraction(3, 4), 0.5e-12, -9.4e-15)[80] * 1e15 == \
        pytest.approx(259.4)
    assert model_bench.window_inputs(Fraction(1, 3), 0.45e-12, 0.0)[80] * 1e15 == \
        pytest.approx(-150.0)
    for density, cq, residual in ((0, 0.5e-12, 0.0), (1, 0.5e-12, 0.0), (0.5, 0.0, 0.0),
                                  (0.5, 0.5e-12, float("nan"))):
        with pytest.raises(ModelError):
            model_bench.window_inputs(density, cq, residual)
    with pytest.raises(ModelError):
        model_bench.window_inputs(0.5, 0.5e-12, 0.0, step=0.0)


def test_input_groups_names_and_sizes():
    groups = {name: inputs * 1e15
              for name, inputs in model_bench.input_groups(0.45e-12, -9e-15).items()}
    assert list(groups) == ["sweep", "mid", "quarter", "third", "two_thirds", "three_quarters",
                            "full"]
    assert groups["sweep"][-1] == pytest.approx(427.5)
    assert len(groups["sweep"]) == 201
    assert groups["full"][0] == pytest.approx(-500.0)
    assert groups["mid"][80] == pytest.approx(9.0)
    assert groups["two_thirds"][80] == pytest.approx(159.0)


def test_deviation_from_a_given_line():
    inputs = np.linspace(-1.0, 1.0, 5)
    # stuck at 0 against the line y = x: rms of the inputs, where their own line gives 0
    assert model_bench.deviation_rms(inputs, np.zeros(5), (1.0, 0.0)) == \
        pytest.approx(np.sqrt(np.mean(inputs**2)))
    assert model_bench.deviation_rms(inputs, np.zeros(5)) == pytest.approx(0.0, abs=1e-12)
    assert model_bench.best_line(inputs, 2 * inputs - 3) == pytest.approx((2.0, -3.0))
    with pytest.raises(ModelError):
        model_bench.deviation_rms(inputs, np.zeros(5), (float("nan"), 0.0))


def test_worst_deviation_in_both_orders():
    inputs = np.arange(5.0)
    line = (1.0, 0.0)
    assert model_bench.worst_deviation(line, inputs, inputs + [0, -3, 0, 2, 0]) == 3.0
    assert model_bench.worst_deviation(line, inputs, inputs + [0, 2, 0, -3, 0]) == 3.0
    assert model_bench.worst_deviation(line, inputs, inputs + [0, 3, 0, -2, 0]) == 3.0
    with pytest.raises(ModelError):
        model_bench.worst_deviation(line, inputs, inputs[:4])


def test_worst_window_in_both_orders():
    windows = [("mid", 0.6, 0.5), ("quarter", 0.3, 0.7)]
    assert model_bench.worst_window(windows) == ("mid", 0.6, 0.5)
    assert model_bench.worst_window(windows[::-1]) == ("mid", 0.6, 0.5)
    with pytest.raises(ModelError):
        model_bench.worst_window([])


def test_dead_zone_known_widths():
    inputs = np.arange(-40, 41) * 0.25e-15
    stuck = np.where(np.abs(inputs) <= 1.5001e-15, 0.0, inputs)
    tolerance = 0.03e-15
    assert model_bench.dead_zone(inputs, stuck, 0.0, tolerance) * 1e15 == pytest.approx(3.0)
    # off the middle, with a reading inside that slipped away
    uneven = np.where((inputs >= -0.5001e-15) & (inputs <= 2.0001e-15), 0.0, inputs)
    uneven[41] = -3.8e-15
    assert model_bench.dead_zone(inputs, uneven, 0.0, tolerance) * 1e15 == pytest.approx(2.5)
    # held at another level, and none held
    assert model_bench.dead_zone(inputs, stuck - 0.25e-12, -0.25e-12, tolerance) * 1e15 == \
        pytest.approx(3.0)
    assert model_bench.dead_zone(inputs, inputs + 0.1e-15, 0.0, tolerance) == 0.0


def test_dead_zone_rejects_what_it_cannot_measure():
    inputs = np.arange(-8, 9) * 0.25e-15
    tolerance = 0.03e-15
    with pytest.raises(ModelError, match="edge"):
        model_bench.dead_zone(inputs, np.zeros(17), 0.0, tolerance)
    with pytest.raises(ModelError):
        model_bench.dead_zone(inputs[::-1], inputs[::-1], 0.0, tolerance)
    with pytest.raises(ModelError):
        model_bench.dead_zone(inputs, inputs[:16], 0.0, tolerance)
    with pytest.raises(ModelError):
        model_bench.dead_zone(inputs, np.append(inputs[:16], np.nan), 0.0, tolerance)
    with pytest.raises(ModelError):
        model_bench.dead_zone(inputs, inputs, 0.0, 0.0)


def test_check_residuals_needs_a_positive_then_a_negative():
    model_bench.check_residuals([9.4e-15, -9.4e-15])
    for residuals in ([9.4e-15, 9.4e-15], [-9.4e-15, -9.4e-15], [-9.4e-15, 9.4e-15],
                      [0.0, -9.4e-15], [9.4e-15, float("nan")], [9.4e-15]):
        with pytest.raises(ModelError, match="each sign"):
            model_bench.check_residuals(residuals)


def synthetic(cq, residual, zone_noisy, zone_quiet):
    """Inputs and readings of one residual sign: every group on the line y = x + residual but a
    dead zone at mid-scale and 0.2 fF of offset in the quarter window."""
    groups = model_bench.input_groups(cq, residual)
    readings = []
    for zone in (zone_noisy, zone_quiet):
        values = {name: inputs + residual for name, inputs in groups.items()}
        loop = groups["mid"] + residual
        values["mid"] = np.where(np.abs(loop) <= zone + 1e-18, 0.0, loop)
        values["quarter"] = values["quarter"] + 0.2e-15
        readings.append(values)
    return groups, readings[0], {name: values for name, values in readings[1].items()
                                 if name != "full"}


def expected_rms(zone):
    # window points k * 0.125 fF from the zone's middle, k = -80 to 80, off by k * 0.125 fF
    held = np.arange(-80, 81) * 0.125e-15
    return float(np.sqrt(np.mean(np.where(np.abs(held) <= zone + 1e-18, held, 0.0) ** 2)))


@pytest.mark.parametrize("zones", [((1.5e-15, 1.0e-15), (1.0e-15, 0.5e-15)),
                                   ((1.0e-15, 0.5e-15), (1.5e-15, 1.0e-15))])
def test_resolution_figures_known_answers_in_both_orders(zones):
    cq = 0.5e-12
    data = [synthetic(cq, residual, *zone) for residual, zone in zip((9.4e-15, -9.4e-15), zones)]
    groups, noisy, quiet = ([item[k] for item in data] for k in range(3))
    figures, worst = model_bench.resolution_figures(groups, noisy, quiet, cq)
    figures = dict(figures)
    noisy_rms, quiet_rms = expected_rms(1.5e-15), expected_rms(1.0e-15)
    assert worst == "mid"
    assert noisy_rms * 1e15 == pytest.approx(0.3552, abs=1e-4)
    assert figures["resolution_mid_ff"] == pytest.approx(noisy_rms * 1e15)
    assert figures["resolution_quarter_ff"] == pytest.approx(0.2)
    assert figures["resolution_sweep_ff"] == pytest.approx(0.0, abs=1e-9)
    assert figures["resolution_third_ff"] == pytest.approx(0.0, abs=1e-9)
    assert figures["resolution_ff"] == pytest.approx(noisy_rms * 1e15)
    assert figures["resolution_quiet_ff"] == pytest.approx(quiet_rms * 1e15)
    assert figures["resolution_noise_ff"] == \
        pytest.approx(np.sqrt(noisy_rms**2 - quiet_rms**2) * 1e15)
    assert figures["resolution_full_ff"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dead_zone_ff"] == pytest.approx(3.0)
    assert figures["dead_zone_quiet_ff"] == pytest.approx(2.0)
    assert figures["dead_zone_worst_ff"] == pytest.approx(1.5)


def test_resolution_figures_take_the_worst_window():
    cq = 0.5e-12
    data = [synthetic(cq, residual, 0.25e-15, 0.25e-15) for residual in (9.4e-15, -9.4e-15)]
    groups, noisy, quiet = ([item[k] for item in data] for k in range(3))
    figures, worst = model_bench.resolution_figures(groups, noisy, quiet, cq)
    assert worst == "quarter"
    assert dict(figures)["resolution_ff"] == pytest.approx(0.2)
    with pytest.raises(ModelError):
        model_bench.resolution_figures(groups[:1], noisy[:1], quiet[:1], cq)
    del noisy[1]["mid"]
    with pytest.raises(ModelError, match="mid"):
        model_bench.resolution_figures(groups, noisy, quiet, cq)


def test_bench_prints_nothing_when_the_residuals_share_a_sign(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(fit, "environment", lambda: (str(tmp_path), "h.spice", "n.spice"))
    monkeypatch.setattr(fit, "fit", lambda folder, header, netlist: dict(NOMINAL))
    monkeypatch.setattr(model_bench, "build", lambda folder: tmp_path / "none.vvp")
    # -54.3 units trimmed to -55 leaves +0.7 of a unit, the same sign as the first
    trims = iter([48, -55])
    monkeypatch.setattr(model_bench, "calibrate", lambda *arguments: next(trims))

    def no_reads(*arguments):
        raise AssertionError("read runs after a failed search")

    monkeypatch.setattr(model_bench, "read_groups", no_reads)
    assert model_bench.main() == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "each sign" in captured.err


# The model itself, in Icarus

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    (folder / "sabel_loop_params.svh").write_text(fit.verilog_parameters(NOMINAL, 3))
    return folder, model_bench.build(folder)


def run(model, text):
    folder, executable = model
    return model_bench.run_model(executable, folder, "case", text)


def test_model_density_follows_the_input(model):
    output = run(model, "reset\nenable\nnoise 0\ninput 0.25e-12 0\nrun 64\nrun 256\n"
                 "input -0.4e-12 0\nrun 64\nrun 256\n")
    bits = [line.split()[1] for line in output.splitlines() if line.startswith("bits")]
    # density (1 + cdiff/CQ)/2: 0.75 and 0.1
    assert bits[1].count("1") / 256 == pytest.approx(0.75, abs=0.01)
    assert bits[3].count("1") / 256 == pytest.approx(0.10, abs=0.01)


@pytest.mark.parametrize("offset, trim", [(1.5e-12, 48), (-1.7e-12, -54), (0.3e-12, 10),
                                          (-0.3e-12, -10)])
def test_model_calibration_cancels_both_signs(model, offset, trim):
    output = run(model, f"reset\nenable\nrun 4\ninput 0 {offset}\ncal\n")
    assert f"trim {trim}" in output.split("\n")


def test_windows_sit_on_the_dead_zones_of_the_model(model):
    # Without noise the nominal loop holds 1010... at mid-scale, which reads exactly 0, and
    # 10 fF either side reads close to its line. A window put on the wrong side of the
    # residual would miss the zone by twice the residual.
    folder, executable = model
    offset = 48.3 * NOMINAL["C_UNIT"]
    trim = model_bench.calibrate(executable, folder, "search", offset)
    residual = offset - trim * NOMINAL["C_UNIT"]
    assert trim == 48
    mid = model_bench.window_inputs(Fraction(1, 2), NOMINAL["CQ"], residual)
    groups = {"mid": mid[[0, 80, 160]]}
    values = model_bench.read_groups(executable, folder, "window", offset, trim, groups, 0.0,
                                     NOMINAL["CQ"])["mid"]
    assert values[1] == 0.0
    assert values[[0, 2]] == pytest.approx([-10e-15, 10e-15], abs=1e-15)
    with pytest.raises(ModelError, match="trim"):
        model_bench.read_groups(executable, folder, "window", offset, trim + 1, groups, 0.0,
                                NOMINAL["CQ"])


def test_model_bench_rejects_a_bad_command(model):
    with pytest.raises(ModelError):
        run(model, "reset\nenable\nrun x\n")


# The fast reading path

def test_capacitance_parsing():
    from sabel.model_reading import capacitance
    assert capacitance("0.25p") == pytest.approx(0.25e-12, abs=1e-18)
    assert capacitance("-120f") == pytest.approx(-120e-15, abs=1e-18)
    assert capacitance("1e-13") == pytest.approx(1e-13, abs=1e-18)
    for text in ("", "0.25 pF", "p", "0.2.5p"):
        with pytest.raises(ValueError):
            capacitance(text)


@pytest.mark.parametrize("cdiff", [0.3e-12, -0.3e-12, 0.05e-12])
def test_reading_follows_input_and_sign(tmp_path, cdiff):
    from sabel.model_reading import read
    parameters = tmp_path / "parameters.svh"
    parameters.write_text(fit.verilog_parameters(NOMINAL, 2))
    cq, value = read(cdiff, tmp_path / "run", parameters)
    assert cq == NOMINAL["CQ"]
    assert value == pytest.approx(cdiff, abs=3e-15)


def test_reading_names_the_dead_zone_it_is_near():
    from sabel.model_reading import dead_zone_near
    assert dead_zone_near(1e-15, 0.5e-12) == "mid"
    assert dead_zone_near(-9.9e-15, 0.5e-12) == "mid"
    assert dead_zone_near(10.5e-15, 0.5e-12) is None
    assert dead_zone_near(-0.245e-12, 0.5e-12) == "quarter"
    assert dead_zone_near(0.245e-12, 0.5e-12) == "three_quarters"
    assert dead_zone_near(0.16e-12, 0.5e-12) == "two_thirds"
    assert dead_zone_near(0.16e-12, 0.25e-12) is None
    assert dead_zone_near(0.1e-12, 0.5e-12) is None


def test_reading_rejects_beyond_full_scale_and_a_bad_file(tmp_path):
    from sabel.model_reading import read
    parameters = tmp_path / "parameters.svh"
    parameters.write_text(fit.verilog_parameters(NOMINAL, 2))
    with pytest.raises(ValueError):
        read(0.6e-12, tmp_path / "run", parameters)
    parameters.write_text("`define SABEL_LOOP_PARAMS .VDDA(1.2)\n")
    with pytest.raises(ValueError):
        read(0.1e-12, tmp_path / "run", parameters)
