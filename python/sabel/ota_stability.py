"""OTA loop and gain-boost loop stability: python3 -m sabel.ota_stability (a signoff command bench).

The bench circuit is benches/ota_stability.spice. It uses a copy of the netlist's sabel_ota in
which the gate of the booster's input device (drain on boost, gate on f2) is taken out to a port
of its own, so that a probe can break the gain-boost loop there. With the probe at 0 V the copy
is the same circuit as the cell. The main loop is broken at the OTA's input as before.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "ota_stability.spice"
CELL = "sabel_ota"
COPY = "sabel_ota_booster_probe"

# Lower halves of the self-cascoded devices, in triode by design: (gate, inner net, rail). The
# nmos units on ibias run from ref, bpm, cpm and the fold nodes to vssa, and the pmos replica
# on cp from vdda to cpr; the upper device (or, on f2, the boosted cascode) above each one is
# checked instead. The headroom over the swing (sabel.ota_headroom) checks the fold sinks too.
SELF_CASCODE = (("ibias", "ref", "vssa"), ("ibias", "bpm", "vssa"), ("ibias", "cpm", "vssa"),
                ("ibias", "f1", "vssa"), ("ibias", "f2", "vssa"), ("cp", "cpr", "vdda"))
# Diode-connected devices are saturated whatever PSP's vdss says, so they are left out.
# Power-down switches and the enable inverter are on or off, never in saturation.
SWITCH_GATES = ("en", "en_n")
# The integrator output must sit within this of vcom at the operating point.
OUT_WINDOW_MV = 25.0

PRINTED = ("out_vcom_mv", "saturation_margin_mv", "phase_margin_deg", "unity_mhz", "loop_gain_db",
           "booster_margin_deg", "booster_unity_mhz", "booster_gain_db")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """A netlist or run that the figures can't be taken from."""


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def find_subckt(lines, name):
    """(index of the .subckt line, index of its .ends line) of subcircuit name."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 \
                and words[1].lower() == name:
            start = index
        elif start is not None and words[0].lower() == ".ends":
            return start, index
    raise BenchError(f"no subcircuit {name} in the netlist")


def mos_devices(lines):
    """(name, drain, gate, source, bulk, model) of every sg13_lv MOS instance in lines."""
    devices = []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and re.fullmatch(r"sg13_lv_[np]mos",
                                                                     words[5].lower()):
            devices.append((words[0], *[word.lower() for word in words[1:6]]))
    return devices


def booster_copy(netlist_text):
    """Text of the copy of sabel_ota with the booster input gate on a port of its own."""
    lines = logical_lines(netlist_text)
    start, end = find_subckt(lines, CELL)
    body = lines[start + 1:end]
    # an extraction may name either diffusion the drain
    inputs = [device for device in mos_devices(body)
              if device[2] == "f2" and "boost" in (device[1], device[3])]
    if len(inputs) != 1:
        raise BenchError(f"{len(inputs)} devices with gate f2 on boost in {CELL}, "
                         "expected exactly one")
    name = inputs[0][0]
    copied = [f"{lines[start].replace(lines[start].split()[1], COPY, 1)} f2 f2_booster"]
    for line in body:
        words = line.split()
        if words and words[0] == name:
            words[2] = "f2_booster"
            line = " ".join(words)
        copied.append(line)
    copied.append(".ends " + COPY)
    return "\n".join(copied) + "\n", name


def checked_devices(netlist_text):
    """Names of the OTA devices that must be in saturation at the operating point."""
    lines = logical_lines(netlist_text)
    start, end = find_subckt(lines, CELL)
    devices = mos_devices(lines[start + 1:end])
    if not devices:
        raise BenchError(f"no MOS device in {CELL}")
    checked = []
    for name, drain, gate, source, _bulk, model in devices:
        ends = {drain, source}
        if gate in SWITCH_GATES or gate in ends:
            continue
        if any(gate == g and ends == {inner, rail} for g, inner, rail in SELF_CASCODE):
            continue
        checked.append((name, model))
    return checked


def saturation_check(devices, instance="xota"):
    """Control lines that print the worst vds - vdss of devices and name its device."""
    lines = ["let sat_margin_mv = 1e9", "let sat_worst = 0"]
    for index, (name, model) in enumerate(devices):
        probe = f"@n.{instance}.{name.lower()}.n{model}"
        lines += [f"let margin = (abs({probe}[vds]) - {probe}[vdss])*1e3",
                  "if margin lt sat_margin_mv",
                  "  let sat_margin_mv = margin",
                  f"  let sat_worst = {index}",
                  "end"]
    for index, (name, _model) in enumerate(devices):
        lines += [f"if sat_worst = {index}", f"  echo \"least saturated device: {name}\"", "end"]
    return lines


def deck(header, netlist, copy, bench_text, devices, phase):
    """The run deck: kit header, cells, the copy, the bench circuit and its control lines."""
    title, _, circuit = bench_text.partition("\n")
    circuit = circuit.replace(".end\n", "").rstrip() + f"\n.param phase={phase}\n"
    control = [".control", "op",
               "let out_vcom_mv = (v(out) - v(vcom))*1e3",
               "echo \"out_vcom_mv = $&out_vcom_mv\""]
    control += saturation_check(devices)
    control += ["echo \"saturation_margin_mv = $&sat_margin_mv\"",
                f"if abs(out_vcom_mv) gt {OUT_WINDOW_MV} or sat_margin_mv lt 0",
                "  echo \"ota_stability: operating point check failed, no margin\"",
                "  quit 1",
                "end",
                "save v(sum_ota) i(vprobe) v(f2_booster) i(vbprobe)"]
    control += tian("main", "v(sum_ota)", "i(vprobe)", "ac1", "phase_margin_deg", "unity_mhz",
                    "loop_gain_db")
    control += tian("booster", "v(f2_booster)", "i(vbprobe)", "ac3", "booster_margin_deg",
                    "booster_unity_mhz", "booster_gain_db")
    control += [".endc", ".end"]
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {copy}",
                      circuit] + control) + "\n"


def tian(injection, voltage, current, first_plot, margin, unity, gain):
    """Control lines for Tian's two injections at the probe named `injection`.

    The probe is a series source with ac {INJECTION_v} and a shunt current source with
    ac {INJECTION_i}, both at the amplifier's input; every other probe stays at 0. The voltage
    injection runs first and ngspice names its plot first_plot. The loop must start with a
    positive real part at 1 Hz, or the margin would be read against the wrong branch.
    """
    loop = (f"-1/(1 - 1/(2*({first_plot}.iv*vi - {first_plot}.vv*ii) + {first_plot}.vv"
            " + ii))")
    return [
        f"alterparam {injection}_v=1", "reset", "ac dec 20 1 10g",
        f"let vv = {voltage}", f"let iv = {current}",
        f"alterparam {injection}_v=0", f"alterparam {injection}_i=1", "reset",
        "ac dec 20 1 10g",
        f"let vi = {voltage}", f"let ii = {current}",
        f"alterparam {injection}_i=0",
        f"let loop = {loop}",
        "let loop_mag = mag(loop)",
        "let loop_phase = cph(loop)*180/pi",
        "meas ac unity when loop_mag=1 fall=1",
        "meas ac phase_unity find loop_phase at=unity",
        "meas ac gain_peak max loop_mag",
        "meas ac phase_low find loop_phase at=1",
        f"let {margin} = 180 + phase_unity",
        f"let {unity} = unity/1e6",
        f"let {gain} = 20*log10(gain_peak)",
        "if abs(phase_low) lt 90",
        f"  echo \"{margin} = $&{margin}\"",
        f"  echo \"{unity} = $&{unity}\"",
        f"  echo \"{gain} = $&{gain}\"",
        "else",
        f"  echo \"ota_stability: {margin} loop phase at 1 Hz is $&phase_low degrees, no figure\"",
        "end",
    ]


def figures(log_text):
    """name = number lines of an ngspice log, in order."""
    found = []
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found.append((match.group(1), float(match.group(2))))
            except ValueError:
                continue
    return found


def run(folder, header, netlist, phase):
    netlist_text = Path(netlist).read_text()
    copy_text, _device = booster_copy(netlist_text)
    folder = Path(folder)
    copy = folder / "booster_copy.spice"
    copy.write_text(copy_text)
    deck_path = folder / "stability.sp"
    deck_path.write_text(deck(header, netlist, copy, BENCH.read_text(),
                              checked_devices(netlist_text), phase))
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "stability.log").write_text(log)
    if "Transient op" in log:
        raise BenchError("the operating point did not converge by itself (Transient op), "
                         "so no margin rests on it")
    if "no margin" in log or "no figure" in log:
        raise BenchError("\n".join(line for line in log.splitlines() if "ota_stability:" in line
                                   or "least saturated" in line))
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")
    values = [(name, value) for name, value in figures(log) if name in PRINTED]
    missing = [name for name in PRINTED if name not in dict(values)]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}")
    return values, log


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        phase = os.environ["SIGNOFF_PHASE"]
    except KeyError as missing:
        print(f"sabel.ota_stability: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    if phase not in ("1", "2"):
        print(f"sabel.ota_stability: phase {phase!r}, expected 1 or 2", file=sys.stderr)
        return 1
    try:
        values, log = run(folder, header, netlist, int(phase))
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sabel.ota_stability: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("least saturated device"):
            print(line)
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
