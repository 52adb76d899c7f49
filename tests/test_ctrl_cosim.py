import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sabel.waves import falling_edges, logic_levels, read_waves, rising_edges

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "ctrl_cosim.spice"
WRAPPER = ROOT / "spice" / "sabel_ctrl_cosim.spice"
PROGRAM = ROOT / "build" / "rtl" / "sabel_ctrl.vvp"
SUPPLY = 1.2
SIMULATED_US = 81

# Rising clk edges at 0.5 us + k us. en and cal rise after the falling edge at 3 us, so
# the search starts at 6.5 us and its steps at 6.5 + 8 s us. The deck's comparator
# decides 1 0 1 1 0 0 1, which gives these trial codes and the kept code 25. The check step
# with the kept code follows from 62.5 us, and busy falls at its end.
STEP_CODES = [0, 32, 16, 24, 28, 26, 25]
FINAL_CODE = 25
SEARCH_START = 6.5
SEARCH_END = 62.5
CHECK_END = 70.5
EN_LOW = (74.02, 78.02)


@pytest.fixture(scope="module")
def cosim(tmp_path_factory):
    for tool in ("ngspice", "iverilog", "make"):
        assert shutil.which(tool), f"{tool} is not installed"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root and Path(pdk_root, "ihp-sg13g2").is_dir(), "PDK_ROOT has no ihp-sg13g2"

    build = subprocess.run(["make", "-s", "rtl"], cwd=ROOT, capture_output=True, text=True,
                           timeout=120)
    assert build.returncode == 0 and PROGRAM.is_file(), f"make rtl failed:\n{build.stderr}"

    # ngspice lowers the case of the path in sim_args, so the program is linked into the
    # run folder and named there by a relative path.
    folder = tmp_path_factory.mktemp("cosim")
    (folder / "sabel_ctrl.vvp").symlink_to(PROGRAM)
    wrapper = WRAPPER.read_text()
    assert "$ROOT/build/rtl/sabel_ctrl.vvp" in wrapper
    wrapper = wrapper.replace("$ROOT/build/rtl/sabel_ctrl.vvp", "./sabel_ctrl.vvp")
    assert "$ROOT" not in wrapper
    (folder / "sabel_ctrl_cosim.spice").write_text(wrapper)
    shutil.copy(DECK, folder / DECK.name)
    spiceinit = Path(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")

    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=900)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    assert run.returncode == 0, f"ngspice exited with {run.returncode}:\n{log[-3000:]}"
    problem = re.search(r"(?i)error|fatal|unable to open|mismatched|too small", log)
    assert not problem, f"ngspice reported '{problem and problem.group(0)}':\n{log[-3000:]}"
    assert re.search(r"Total analysis time \(seconds\) = [\d.]+", log), \
        "ngspice did not finish its analysis"

    names = ["v(clk)", "v(bit)", "v(en)", "v(dout)", "v(busy)", "v(half_n)", "v(int_rst)",
             "v(cq_en)"] + [f"v(trim{bit})" for bit in range(7)] + \
        [f"v(code{bit}_n)" for bit in range(7)]
    waves = read_waves(folder / "waves.txt", names)

    # the code and half lines leave active low; the checks read them as the logic drives them
    for name in ["half"] + [f"code{bit}" for bit in range(7)]:
        waves[f"v({name})"] = SUPPLY - waves[f"v({name}_n)"]

    assert waves["time"][-1] > (SIMULATED_US - 0.01) * 1e-6, "the transient stopped early"
    return waves


def level(waves, name, at_us):
    return int(logic_levels(waves["time"], waves[f"v({name})"], [at_us * 1e-6], SUPPLY)[0])


def number(waves, bus, at_us):
    value = sum(level(waves, f"{bus}{bit}", at_us) << bit for bit in range(7))
    return value - 128 if value >= 64 else value


def state(waves, at_us):
    return {name: level(waves, name, at_us) for name in ("busy", "half", "cq_en", "int_rst")}


def test_reset_values(cosim):
    assert state(cosim, 1.75) == {"busy": 0, "half": 0, "cq_en": 1, "int_rst": 1}
    assert number(cosim, "code", 1.75) == 0 and number(cosim, "trim", 1.75) == 0
    assert level(cosim, "dout", 1.75) == 0
    assert state(cosim, 2.75) == {"busy": 0, "half": 0, "cq_en": 1, "int_rst": 1}


def test_request_with_en_waits_for_the_fourth_cycle(cosim):
    assert state(cosim, 3.25)["busy"] == 0
    assert state(cosim, 3.75) == {"busy": 1, "half": 0, "cq_en": 1, "int_rst": 1}
    assert state(cosim, 4.75) == {"busy": 1, "half": 0, "cq_en": 1, "int_rst": 0}
    assert state(cosim, 5.75) == {"busy": 1, "half": 0, "cq_en": 1, "int_rst": 0}
    assert state(cosim, 6.25)["half"] == 0
    assert state(cosim, 6.75) == {"busy": 1, "half": 1, "cq_en": 0, "int_rst": 1}


@pytest.mark.parametrize("step", range(7))
def test_search_step(cosim, step):
    start = SEARCH_START + 8 * step
    assert state(cosim, start + 0.25) == {"busy": 1, "half": 1, "cq_en": 0, "int_rst": 1}
    for cycle in range(1, 8):
        assert state(cosim, start + cycle + 0.25) == \
            {"busy": 1, "half": 1, "cq_en": 0, "int_rst": 0}
    for cycle in (0, 4, 7):
        assert number(cosim, "code", start + cycle + 0.25) == STEP_CODES[step]
        assert number(cosim, "trim", start + cycle + 0.25) == 0


def test_search_end_and_check_step(cosim):
    assert state(cosim, SEARCH_END - 0.25)["half"] == 1
    assert state(cosim, SEARCH_END + 0.25) == {"busy": 1, "half": 0, "cq_en": 0, "int_rst": 1}
    for cycle in range(1, 8):
        assert state(cosim, SEARCH_END + cycle + 0.25) == \
            {"busy": 1, "half": 0, "cq_en": 0, "int_rst": 0}
    for at in (SEARCH_END + 0.25, SEARCH_END + 7.25):
        assert number(cosim, "trim", at) == FINAL_CODE
        assert number(cosim, "code", at) == FINAL_CODE
    assert state(cosim, CHECK_END + 0.25) == {"busy": 0, "half": 0, "cq_en": 1, "int_rst": 1}
    assert state(cosim, CHECK_END + 1.25) == {"busy": 0, "half": 0, "cq_en": 1, "int_rst": 0}
    for at in (CHECK_END + 0.25, CHECK_END + 3.25):
        assert number(cosim, "trim", at) == FINAL_CODE
        assert number(cosim, "code", at) == FINAL_CODE


def test_en_low_and_wake_up_keep_the_trim(cosim):
    for at in (74.75, 75.75, 77.75):
        assert state(cosim, at) == {"busy": 0, "half": 0, "cq_en": 1, "int_rst": 1}
        assert number(cosim, "trim", at) == FINAL_CODE
    assert state(cosim, 78.75)["int_rst"] == 1
    assert state(cosim, 79.75)["int_rst"] == 0
    assert number(cosim, "trim", 80.75) == FINAL_CODE
    assert number(cosim, "code", 80.75) == FINAL_CODE


def test_dout_takes_bit_at_falling_edges(cosim):
    held = None
    checked = 0
    for fall in range(4, 81):
        bit = level(cosim, "bit", fall - 0.1)
        before = level(cosim, "dout", fall - 0.05)
        after = level(cosim, "dout", fall + 0.25)
        through_rise = level(cosim, "dout", fall + 0.75)
        assert through_rise == after, f"dout moved at the rising edge after {fall} us"
        if EN_LOW[0] < fall < EN_LOW[1] + 0.5:
            assert after == held, f"dout moved at {fall} us with en low"
        else:
            assert after == bit, f"dout missed bit at the falling edge at {fall} us"
            held = after
            checked += before != after
    assert checked > 10, "the bit pattern moved dout too seldom to tell edges apart"


def test_outputs_have_real_edges(cosim):
    time, busy, clk = cosim["time"], cosim["v(busy)"], cosim["v(clk)"]
    rise = rising_edges(time, busy, SUPPLY / 2, 0.1 * SUPPLY)
    fall = falling_edges(time, busy, SUPPLY / 2, 0.1 * SUPPLY)
    assert len(rise) == 1 and len(fall) == 1
    clock = rising_edges(time, clk, SUPPLY / 2, 0.1 * SUPPLY)
    delay = rise[0] - clock[clock < rise[0]][-1]
    assert 0.3e-9 < delay < 5e-9, f"busy follows clk by {delay * 1e9:.2f} ns"

    # 10 % to 90 % of the buffer's own edge
    low = rising_edges(time, busy, 0.1 * SUPPLY, 0.05 * SUPPLY)[0]
    high = rising_edges(time, busy, 0.9 * SUPPLY, 0.05 * SUPPLY)[0]
    assert 5e-12 < high - low < 1e-9
    settled = np.interp([3.75e-6, 30e-6], time, busy)
    assert settled[0] > 0.98 * SUPPLY and settled[1] > 0.98 * SUPPLY
