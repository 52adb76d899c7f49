import subprocess
import sys
from pathlib import Path

import pytest

from sabel import ota_headroom
from sabel.ota_headroom import (HeadroomError, headroom, must_saturate, mos_devices,
                                schematic_names, shown_points)

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "xschem" / "sabel_ota.spice"

# A small OTA-like cell: a fold sink and its boosted cascode, a mirror device, a diode, a
# switch and the pmos replica's lower half
SCHEMATIC_TEXT = """** sch_path: sabel_ota.sch
**.subckt sabel_ota sum out vcom vcom_cmp ibias en vdda vssa
XMFS2 f2 ibias vssa vssa sg13_lv_nmos w=2u l=2u ng=1 m=20
XMFC2 out boost f2 vssa sg13_lv_nmos w=10u l=1u ng=1 m=3
XMPM2 p2 x vdda vdda sg13_lv_pmos w=6u l=1u ng=1 m=2
XMPCD cp cp cpr vdda sg13_lv_pmos w=4u l=1u ng=1 m=2
XMPR cpr cp vdda vdda sg13_lv_pmos w=0.5u l=1.3u ng=1 m=1
XMOFF2 boost en_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XRTOP vtop vcom vssa rppd w=0.5u l=21.3u m=1 b=3
**.ends
"""

# The same cell as an extraction: renumbered, fingers apart, some channels reversed
EXTRACTED_TEXT = """* sabel_ota, extracted by Magic
.subckt sabel_ota sum out vcom vcom_cmp ibias en vdda vssa
X0 vssa ibias f2 vssa sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
X1 f2 ibias vssa vssa sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
X2 out boost f2 vssa sg13_lv_nmos
+ w=10u l=1u
X3 vdda x p2 vdda sg13_lv_pmos w=6u l=1u
X4 cpr cp cp vdda sg13_lv_pmos w=4u l=1u
X5 vdda cp cpr vdda sg13_lv_pmos w=0.5u l=1.3u
X6 boost en_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u
X7 vtop vcom vssa rppd l=21.3u w=0.5u
.ends
"""


def table(header, names, vds, vdss, instance="xota"):
    """Lines of one `show` table as ngspice prints it, names cut at 21 characters."""
    shown = [f"n.{instance}.{name}.nsg13_lv_nmos"[:21] for name in names]
    return [f" {header}: A simulator independent device loaded with OSDI",
            "     device " + " ".join(f"{name:>21}" for name in shown),
            "      model " + " ".join(f"{'xota.' + name + ':sg13g2':>21}" for name in names),
            "        vds " + " ".join(f"{value:>21}" for value in vds),
            "       vdss " + " ".join(f"{value:>21}" for value in vdss),
            ""]


def log_for(values, points=(-1, -0.5, 0, 0.5, 1), resistor=True):
    """A run.log with one marked set of tables for each point; values(point) gives
    {device: (vds, vdss)}."""
    lines = ["Circuit: * Sabel OTA open-loop DC gain", ""]
    for point in points:
        lines.append(f"headroom point {point:g}")
        shown = values(point)
        names = list(shown)
        for start in range(0, len(names), 3):
            part = names[start:start + 3]
            lines += table("PSP103VA", part, [shown[n][0] for n in part],
                           [shown[n][1] for n in part])
        if resistor:
            lines += [" r3_cmc: A simulator independent device loaded with OSDI",
                      "     device      n.xota.xrtop.nr1",
                      "        vds             ?????????",
                      "       vdss             ?????????", ""]
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    lines.append("gain_db = 70.1")
    return "\n".join(lines) + "\n"


def extracted_values(point):
    # X0 and X1 are fingers of XMFS2; X2 (XMFC2) loses headroom at the low end
    return {"x0": (0.150, 0.130), "x1": (-0.148, 0.130), "x2": (0.300 + 0.2 * point, 0.127),
            "x3": (0.200, 0.140), "x4": (0.300, 0.130), "x5": (0.050, 0.300),
            "x6": (0.0, 0.120)}


def test_devices_of_the_cell_with_continued_lines():
    devices = mos_devices(EXTRACTED_TEXT)
    assert sorted(devices) == [f"x{i}" for i in range(7)]
    assert devices["x2"] == ("out", "boost", "f2", "vssa", "sg13_lv_nmos")
    # xschem's commented subckt line of the schematic is read too
    assert mos_devices(SCHEMATIC_TEXT)["xmpr"] == ("cpr", "cp", "vdda", "vdda", "sg13_lv_pmos")
    with pytest.raises(HeadroomError, match="no MOS device"):
        mos_devices(EXTRACTED_TEXT.replace("sabel_ota", "sabel_amp"))


def test_switches_diodes_and_replica_halves_are_left_out_but_not_the_fold_sink():
    devices = mos_devices(SCHEMATIC_TEXT)
    kept = sorted(name for name, terminals in devices.items() if must_saturate(terminals))
    assert kept == ["xmfc2", "xmfs2", "xmpm2"]


def test_extracted_devices_take_their_schematic_names_whichever_end_is_the_drain():
    names = schematic_names(mos_devices(EXTRACTED_TEXT), mos_devices(SCHEMATIC_TEXT))
    assert names == {"x0": "XMFS2", "x1": "XMFS2", "x2": "XMFC2", "x3": "XMPM2",
                     "x4": "XMPCD", "x5": "XMPR", "x6": "XMOFF2"}
    # the schematic keeps its own names
    schematic = mos_devices(SCHEMATIC_TEXT)
    assert schematic_names(schematic, schematic)["xmfc2"] == "XMFC2"


def test_a_device_that_two_schematic_devices_fit_gets_both_names():
    twin = SCHEMATIC_TEXT.replace("XMPM2 p2 x vdda", "XMPM2 p2 x vdda").replace(
        "**.ends", "XMPM3 vdda x p2 vdda sg13_lv_pmos w=6u l=1u ng=1 m=1\n**.ends")
    names = schematic_names(mos_devices(EXTRACTED_TEXT), mos_devices(twin))
    assert names["x3"] == "XMPM2/XMPM3"


def test_an_extracted_device_without_a_schematic_match_stops_the_figure():
    wrong = EXTRACTED_TEXT.replace("X3 vdda x p2", "X3 vdda x p9")
    with pytest.raises(HeadroomError, match="X3 .*matches no schematic device"):
        schematic_names(mos_devices(wrong), mos_devices(SCHEMATIC_TEXT))


def test_tables_are_read_per_point_and_other_models_are_skipped():
    points = shown_points(log_for(extracted_values))
    assert sorted(points) == [-1, -0.5, 0, 0.5, 1]
    assert points[-1]["x2"] == pytest.approx((0.1, 0.127))
    assert points[0.5]["x1"] == (-0.148, 0.130)
    assert "xrtop" not in points[0]


def test_a_cut_name_stops_the_reading():
    text = log_for(extracted_values).replace("n.xota.x3.nsg13_lv_nm", "n.xota.x3_very_long")
    with pytest.raises(HeadroomError, match="name is cut"):
        shown_points(text)


def test_least_headroom_over_the_swing_names_the_schematic_device_and_its_point():
    least, device, point, middle = headroom(log_for(extracted_values), EXTRACTED_TEXT,
                                            SCHEMATIC_TEXT)
    # XMFC2 at -100 %: 0.1 - 0.127 V; the replica half XMPR and the switch are left out
    assert device == "XMFC2"
    assert point == -1
    assert least == pytest.approx(-27.0)
    # at the middle the fold sink's worse finger sets it: 0.148 - 0.130 V
    assert middle == pytest.approx(18.0)


def test_a_missing_point_or_device_stops_the_figure():
    with pytest.raises(HeadroomError, match="no device table at point 1"):
        headroom(log_for(extracted_values, points=(-1, -0.5, 0, 0.5)), EXTRACTED_TEXT,
                 SCHEMATIC_TEXT)

    def without_x3(point):
        values = extracted_values(point)
        del values["x3"]
        return values

    with pytest.raises(HeadroomError, match="X3 is not shown at point -1"):
        headroom(log_for(without_x3), EXTRACTED_TEXT, SCHEMATIC_TEXT)


def test_the_schematic_netlist_of_the_cell_maps_onto_itself():
    assert SCHEMATIC.is_file(), "build/xschem/sabel_ota.spice is missing: run make netlists"
    text = SCHEMATIC.read_text()
    devices = mos_devices(text)
    names = schematic_names(devices, devices)
    assert all(names[name] == name.upper() for name in devices)
    kept = {name.upper() for name, terminals in devices.items() if must_saturate(terminals)}
    # the fold sinks and the output branch are checked; replica halves, diodes and switches not
    assert {"XMFS1", "XMFS2", "XMFC2", "XMPC2", "XMPM1", "XMPM2", "XMTAIL"} <= kept
    assert not kept & {"XMREF", "XMBP", "XMBC", "XMPR", "XMPCD", "XMPBD", "XMREFC", "XMBL1",
                       "XMOFF1", "XMOFF5", "XMENP", "XMHDR"}


def test_command_prints_the_figures_from_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_for(extracted_values))
    (tmp_path / "cells.spice").write_text("* The cells of bench ota_gain\n" + EXTRACTED_TEXT)
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC_TEXT)
    monkeypatch.setattr(ota_headroom, "SCHEMATIC", schematic)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_headroom.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["least headroom: XMFC2 at -100 % of the window", "headroom_mv = -27",
                       "headroom_mid_mv = 18"]


def test_command_fails_without_its_tables(tmp_path):
    (tmp_path / "run.log").write_text("gain_db = 70\n")
    (tmp_path / "cells.spice").write_text(EXTRACTED_TEXT)
    result = subprocess.run([sys.executable, "-m", "sabel.ota_headroom"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT / "python")},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no device table at point -1" in result.stderr
    assert "headroom_mv" not in result.stdout
