"""Headroom of the OTA's devices over the output swing: python3 -m sabel.ota_headroom.

The post script of the ota_gain bench. At each of the bench's five output points (-100 % to
+100 % of its window) the deck shows vds and vdss, PSP's saturation voltage, of every MOS device
(`show n : vds vdss` after a line `headroom point FRAC`). This script reads those tables from
run.log in SIGNOFF_DIR, the OTA's netlist from cells.spice beside it, and prints

    headroom_mv      the least |vds| - vdss of the devices that must be saturated, over the swing
    headroom_mid_mv  the same at the middle point, out at vcom

with a line naming the device that sets headroom_mv and its point. The devices left out are
the enable inverter and the power-down switches (gate on en or en_n), diode-connected devices,
and the lower halves of the self-cascoded bias replicas (ref, bpm and cpm under ibias, cpr under
cp), whose vds the design sets below vdss. The fold sinks are checked.

An extraction names its devices X0, X1, ... and splits each schematic device into fingers, so
each extracted device is given the schematic name of the device with the same model, gate and
pair of channel nets (build/xschem/sabel_ota.spice), and a schematic device's headroom is the
least of its fingers.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "build" / "xschem" / "sabel_ota.spice"
CELL = "sabel_ota"
INSTANCE = "xota"
POINTS = (-1.0, -0.5, 0.0, 0.5, 1.0)
SWITCH_GATES = ("en", "en_n")
# (gate, inner net, rail) of the replicas' lower halves, in triode by design
REPLICA_HALVES = (("ibias", "ref", "vssa"), ("ibias", "bpm", "vssa"), ("ibias", "cpm", "vssa"),
                  ("cp", "cpr", "vdda"))

MARK = re.compile(r"^\s*headroom point\s+(\S+)\s*$")
SHOWN = re.compile(r"^n\." + INSTANCE + r"\.([^.\s]+)\.", re.IGNORECASE)


class HeadroomError(Exception):
    """A log or netlist that the headroom can't be taken from."""


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def mos_devices(netlist_text):
    """{name: (drain, gate, source, bulk, model)} of the sg13_lv MOS devices in sabel_ota."""
    devices = {}
    inside = False
    for line in logical_lines(netlist_text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in (".subckt", "**.subckt") and len(words) > 1:
            inside = words[1].lower() == CELL
            continue
        if keyword in (".ends", "**.ends"):
            inside = False
            continue
        if inside and words[0][0] in "xX" and len(words) >= 6 \
                and re.fullmatch(r"sg13_lv_[np]mos", words[5].lower()):
            devices[words[0].lower()] = tuple(word.lower() for word in words[1:6])
    if not devices:
        raise HeadroomError(f"no MOS device in {CELL}")
    return devices


def must_saturate(terminals):
    """Whether a device of these terminals must be in saturation."""
    drain, gate, source, _bulk, _model = terminals
    ends = {drain, source}
    if gate in SWITCH_GATES or gate in ends:
        return False
    return not any(gate == g and ends == {inner, rail} for g, inner, rail in REPLICA_HALVES)


def signature(terminals):
    drain, gate, source, _bulk, model = terminals
    return model, gate, frozenset((drain, source))


def schematic_names(devices, schematic):
    """{device name: schematic name} for the devices of an extraction, by their terminals.

    Devices whose names are already those of the schematic keep them. A signature that two
    schematic devices share gives both names, joined by a slash.
    """
    by_signature = {}
    for name, terminals in schematic.items():
        by_signature.setdefault(signature(terminals), []).append(name.upper())
    names = {}
    for name, terminals in devices.items():
        if name in schematic and signature(schematic[name]) == signature(terminals):
            names[name] = name.upper()
            continue
        found = by_signature.get(signature(terminals))
        if not found:
            drain, gate, source, _bulk, model = terminals
            raise HeadroomError(f"extracted {name.upper()} ({model}, gate {gate}, channel "
                                f"{drain}-{source}) matches no schematic device")
        names[name] = "/".join(sorted(found))
    return names


def shown_points(log_text):
    """{point: {device: (vds, vdss)}} from the marked `show` tables of a log."""
    points = {}
    current = None
    names = []
    mos = False
    for line in log_text.splitlines():
        mark = MARK.match(line)
        if mark:
            current = points.setdefault(float(mark.group(1)), {})
            names = []
            continue
        if current is None or not line.strip():
            continue
        if not line[0].isspace():
            # the tables are indented; any other line ends those of this point
            current = None
            continue
        words = line.split()
        if words[0].endswith(":"):
            # a table's header names its model: only PSP's devices are MOS transistors
            mos = words[0].startswith("PSP")
            names = []
            continue
        if not mos:
            continue
        if words[0] == "device":
            names = []
            for word in words[1:]:
                match = SHOWN.match(word)
                if not match:
                    raise HeadroomError(f"shown device {word} is not in {INSTANCE}, or its "
                                        "name is cut")
                names.append(match.group(1).lower())
        elif words[0] in ("vds", "vdss") and names:
            if len(words) != len(names) + 1:
                raise HeadroomError(f"{words[0]} line with {len(words) - 1} values for "
                                    f"{len(names)} devices")
            for name, text in zip(names, words[1:]):
                current.setdefault(name, {})[words[0]] = float(text)
    return {point: {name: (values["vds"], values["vdss"])
                    for name, values in shown.items() if "vds" in values and "vdss" in values}
            for point, shown in points.items()}


def headroom(log_text, netlist_text, schematic_text):
    """(least headroom in mV, its schematic name, its point, headroom at the middle in mV)."""
    devices = mos_devices(netlist_text)
    names = schematic_names(devices, mos_devices(schematic_text))
    checked = [name for name, terminals in devices.items() if must_saturate(terminals)]
    points = shown_points(log_text)
    missing = [point for point in POINTS if point not in points]
    if missing:
        raise HeadroomError(f"no device table at point {', '.join(f'{p:g}' for p in missing)}")
    worst = None
    middle = None
    for point in POINTS:
        shown = points[point]
        for name in checked:
            if name not in shown:
                raise HeadroomError(f"{name.upper()} is not shown at point {point:g}")
            vds, vdss = shown[name]
            margin = (abs(vds) - vdss) * 1e3
            if worst is None or margin < worst[0]:
                worst = (margin, names[name], point)
            if point == 0.0 and (middle is None or margin < middle):
                middle = margin
    return worst[0], worst[1], worst[2], middle


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("sabel.ota_headroom: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        log = (folder / "run.log").read_text(errors="replace")
        netlist = (folder / "cells.spice").read_text()
        if not SCHEMATIC.is_file():
            raise HeadroomError(f"{SCHEMATIC} is missing: run make netlists")
        least, device, point, middle = headroom(log, netlist, SCHEMATIC.read_text())
    except (HeadroomError, OSError, ValueError) as error:
        print(f"sabel.ota_headroom: {error}", file=sys.stderr)
        return 1
    print(f"least headroom: {device} at {point * 100:+.0f} % of the window")
    print(f"headroom_mv = {least:.6g}")
    print(f"headroom_mid_mv = {middle:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
