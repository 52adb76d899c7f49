import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sabel import ota_stability
from sabel.ota_stability import (BenchError, booster_copy, checked_devices, figures,
                                 saturation_check, tian)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ota_stability"
SCHEMATIC = ROOT / "build" / "xschem" / "sabel_ota.spice"
PDK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"


def schematic_netlist():
    assert SCHEMATIC.is_file(), "build/xschem/sabel_ota.spice is missing: run make netlists"
    text = SCHEMATIC.read_text()
    # xschem comments out the top cell's .subckt line, which signoff restores
    return text.replace("**.subckt sabel_ota", ".subckt sabel_ota").replace("**.ends", ".ends")


# Netlist handling

def test_copy_of_the_schematic_breaks_only_the_booster_input():
    copy, device = booster_copy(schematic_netlist())
    assert device == "XMBA"
    lines = copy.splitlines()
    assert lines[0].split() == [".subckt", "sabel_ota_booster_probe", "sum", "out", "vcom",
                                "vcom_cmp", "ibias", "en", "vdda", "vssa", "f2", "f2_booster"]
    assert lines[-1] == ".ends sabel_ota_booster_probe"
    changed = [line for line in lines if "f2_booster" in line and not line.startswith(".subckt")]
    assert changed == ["XMBA boost f2_booster bt vdda sg13_lv_pmos w=4u l=1u ng=1 m=1"]
    # every other device line is kept as it was
    original = [line for line in schematic_netlist().splitlines() if line.startswith("X")]
    kept = [line for line in lines if line.startswith("X") and not line.startswith("XMBA ")]
    assert kept == [line for line in original if not line.startswith("XMBA ")]


def test_copy_finds_a_renumbered_device_on_a_continued_line():
    copy, device = booster_copy((CASES / "booster_renumbered.spice").read_text())
    assert device == "X5"
    assert "X5 bt f2_booster boost vdda sg13_lv_pmos w=4u l=1u" in copy
    # the same pattern in another cell is not touched
    assert "sabel_fe" not in copy


def test_copy_fails_without_exactly_one_booster_input():
    text = (CASES / "booster_renumbered.spice").read_text()
    with pytest.raises(BenchError, match="0 devices with gate f2"):
        booster_copy(text.replace("X5 bt f2 boost", "X5 bt f1 boost"))
    with pytest.raises(BenchError, match="2 devices"):
        booster_copy(text.replace("X6 bd f1 bt", "X6 boost f2 bt"))
    with pytest.raises(BenchError, match="no subcircuit sabel_ota"):
        booster_copy(text.replace("sabel_ota", "sabel_amp"))


def test_checked_devices_leave_out_switches_diodes_and_self_cascode_bottoms():
    names = [name for name, _model in checked_devices(schematic_netlist())]
    for left_out in ("XMENP", "XMENN", "XMOFF1", "XMOFF4", "XMHDR", "XMREF", "XMBP", "XMBC",
                     "XMFS1", "XMFS2", "XMREFC", "XMPBD", "XMPCD", "XMBL1"):
        assert left_out not in names
    for kept in ("XMIN1", "XMIN2", "XMTAIL", "XMFC1", "XMFC2", "XMPM1", "XMPM2", "XMPC1",
                 "XMPC2", "XMBA", "XMBB", "XMBL2", "XMBPC", "XMBCC", "XMBT"):
        assert kept in names


def test_checked_devices_of_an_extraction_with_swapped_ends():
    names = [name for name, _model in checked_devices(
        (CASES / "booster_renumbered.spice").read_text())]
    # X0 is the enable inverter, X1 and X3 self-cascode bottoms, X2 a diode, X7 a switch
    assert names == ["X4", "X5", "X6"]


def test_figures_skip_words_and_keep_numbers():
    log = "phase_margin_deg = 61.5\nunity = 4e6 at= 1\nsomething = nan-ish\nx = 2\n"
    assert figures(log) == [("phase_margin_deg", 61.5), ("x", 2.0)]


def test_main_needs_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PHASE"):
        monkeypatch.delenv(name, raising=False)
    assert ota_stability.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# The margin measurement on a loop with a known answer

def run_control(tmp_path, circuit, control, spiceinit=""):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / ".spiceinit").write_text(spiceinit)
    deck = tmp_path / "deck.sp"
    deck.write_text(circuit.replace(".end\n", "") + "\n".join([".control"] + control +
                                                               [".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    return result.stdout + result.stderr


def two_pole_margin(gain=1000.0, pole1=1e3, pole2=2e6):
    frequency = np.logspace(3, 8, 200001)
    magnitude = gain / np.sqrt((1 + (frequency / pole1) ** 2) * (1 + (frequency / pole2) ** 2))
    unity = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2)), unity


@pytest.mark.parametrize("pole2", [2e6, 1e6])
def test_margin_of_a_two_pole_loop(tmp_path, pole2):
    circuit = (CASES / "two_pole_loop.spice").read_text().replace(
        "twopi*2e6*1e3", f"twopi*{pole2:g}*1e3")
    log = run_control(tmp_path, circuit, tian("main", "v(sum_ota)", "i(vprobe)", "ac1",
                                              "margin", "unity_mhz", "gain_db"))
    found = dict(figures(log))
    expected, unity = two_pole_margin(pole2=pole2)
    assert found["margin"] == pytest.approx(expected, abs=0.5)
    assert found["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    assert found["gain_db"] == pytest.approx(60.0, abs=0.1)


def test_positive_feedback_gives_no_margin(tmp_path):
    circuit = (CASES / "two_pole_loop.spice").read_text().replace("sign=1", "sign=-1")
    log = run_control(tmp_path, circuit, tian("main", "v(sum_ota)", "i(vprobe)", "ac1",
                                              "margin", "unity_mhz", "gain_db"))
    assert "margin" not in dict(figures(log))
    assert "no figure" in log


# The saturation check picks the worst device in either order

@pytest.mark.parametrize("order", [("xsat", "xlin"), ("xlin", "xsat")])
def test_saturation_check_names_the_worst_device_in_either_order(tmp_path, order):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    osdi = PDK / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    assert osdi.is_file(), f"{osdi} is missing"
    circuit = ("Two kit nmos in one subcircuit, one saturated and one in triode\n"
               f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
               ".subckt pair d1 d2 g\n"
               f"{order[0]} {'d1' if order[0] == 'xsat' else 'd2'} g 0 0 sg13_lv_nmos w=1u l=1u\n"
               f"{order[1]} {'d1' if order[1] == 'xsat' else 'd2'} g 0 0 sg13_lv_nmos w=1u l=1u\n"
               ".ends\n"
               "vg g 0 0.7\nvd1 d1 0 1.0\nvd2 d2 0 0.05\nxota d1 d2 g pair\n.end\n")
    devices = [(name, "sg13_lv_nmos") for name in order]
    control = ["op"] + saturation_check(devices) + ["echo \"margin_mv = $&sat_margin_mv\""]
    log = run_control(tmp_path, circuit, control, spiceinit=f"osdi {osdi}\n")
    found = dict(figures(log))
    assert found["margin_mv"] < 0, log[-2000:]
    assert "least saturated device: xlin" in log
