"""Loop model, its fit and the resolution figures, on inputs with known answers."""

import subprocess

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
    assert fitted["C_SUM"] == pytest.approx(4.5e-12)
    assert fitted["Q1_NOISE"] == pytest.approx(100e-6 * 11e-12)
    assert fitted["Q2_NOISE"] == pytest.approx(200e-6 * 5e-12)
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
    offsets, inputs = [1.0, -1.0], [0.0, 0.1, 0.2]
    reads = ["bits " + str(k % 2) * 8 for k in range(12)]
    text = "\n".join(["bits 0000", "trim 48"] + reads[:6] + ["trim -54"] + reads[6:] + ["done"])
    trims, streams = model_bench.parse_output(text, offsets, inputs)
    assert trims == [48, -54]
    # settling runs are even, reads odd, so every read is all ones
    assert all(bits == [1] * 8 for group in streams for bits in group)
    with pytest.raises(ModelError, match="did not finish"):
        model_bench.parse_output(text.replace("done", ""), offsets, inputs)
    with pytest.raises(ModelError, match="garbled"):
        model_bench.parse_output(text.replace("bits 0000", "bits 00x0"), offsets, inputs)
    with pytest.raises(ModelError, match="expected"):
        model_bench.parse_output(text.replace("trim -54\n", ""), offsets, inputs)
    with pytest.raises(ModelError, match="ERROR"):
        model_bench.parse_output("ERROR: the search did not end\ndone", offsets, inputs)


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


def test_model_bench_rejects_a_bad_command(model):
    with pytest.raises(ModelError):
        run(model, "reset\nenable\nrun x\n")


# The fast reading path

def test_capacitance_parsing():
    from sabel.model_reading import capacitance
    assert capacitance("0.25p") == pytest.approx(0.25e-12)
    assert capacitance("-120f") == pytest.approx(-120e-15)
    assert capacitance("1e-13") == pytest.approx(1e-13)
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


def test_reading_rejects_beyond_full_scale_and_a_bad_file(tmp_path):
    from sabel.model_reading import read
    parameters = tmp_path / "parameters.svh"
    parameters.write_text(fit.verilog_parameters(NOMINAL, 2))
    with pytest.raises(ValueError):
        read(0.6e-12, tmp_path / "run", parameters)
    parameters.write_text("`define SABEL_LOOP_PARAMS .VDDA(1.2)\n")
    with pytest.raises(ValueError):
        read(0.1e-12, tmp_path / "run", parameters)
