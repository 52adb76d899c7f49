# Sabel

Sabel is a capacitance-to-digital converter IP for a wearable biosensing chip, on IHP SG13G2
sg13_lv devices at 1.2 V (1.08 to 1.32 V, 0 to 70 C). It reads a thin-membrane sensor pair, a sense
capacitor CS and a reference CR, and turns CS - CR into a bitstream with a first-order
charge-balancing delta-sigma loop against an on-chip 0.5 pF MIM capacitor CQ. The density of ones is
d = (1 + (CS - CR)/CQ)/2, so full scale is +/- 0.5 pF at typical. A 7-bit charge DAC, set by a
successive-approximation search that runs on the same integrator and comparator, first cancels the
sensor's zero-point offset from -2.0 to +1.97 pF in 31.25 fF steps. The host decodes the bitstream
with a sinc2 filter over 256 cycles. The loop follows the converter of "A Delta-Sigma Interface
Circuit for Capacitive Sensors With an Automatically Calibrated Zero Point" (section 2.3 of "A Study
on Interface Circuits for CMOS-Integrable Bio-Chemical Sensors"), moved to 1.2 V and MIM capacitors.

```
 clk, en ──► sabel_phase ── p1 p2 p2d samp strobe (and complements) ──► fe, caldac, comp

 exc_s ◄──┐                 sense               out
 exc_r ◄──┼── sabel_fe ◄──────────► sabel_ota ─────► sabel_comp ──bit──┬──► sabel_fe (CQ steering, phase-1 latch)
 sense ◄──┘   (CI, CQ)    ▲          (bias, vcom)     ▲ vcom_cmp       └──► sabel_ctrl
              ▲           │ sense        ▲ ibias, en (pins)                       │
              │     sabel_caldac ◄────────── code_n[6:0], half_n ─────────────────┤
              │                                                                   │
              └──────────────────── int_rst, cq_en ───────────────────────────────┤
                                                                                  │
 clk, cal, en, rst_n ─────────────────────────────────────────────────────────────► sabel_ctrl ──► dout, busy, trim[6:0]
```

## Results

Every row of signoff/sabel.toml simulates the extractions of the drawn front end, OTA and
comparator (capacitance only), with the phase generator and the calibration DAC as schematics
and estimated wire loads on the nets between the blocks, and the model rows run the loop model
fitted to those same netlists at each corner. The converter decks run at reltol 1e-3 with a
10 ns maximum step (design notes, section Extracted core in the converter rows). The figures
below come from the `.ci/run` of commit 6e76a3c on a clean clone with an empty HOME and the
system's python3 first on PATH (32.0 min on 8 cores, 197.5 min of CPU; the run folders of
`signoff run signoff/sabel.toml` and of the three analog configurations). sabel ended SIGNOFF
OPEN, with range_low_capacitance_corner, ota_headroom and phase1_recovery its failing rows, which
the pending list holds. In "From", "extracted core" means the three drawn
blocks extracted with the phase generator and DAC as schematics.

| Row | Limit | Typical | Slow | Fast | From |
|---|---|---|---|---|---|
| function_typical and conversion: density error, % of full scale (+0.25, -0.40 pF) | at most 1.5 | 0.015, 0.96 | 0.13, 0.25 | 0.37, 0.18 | extracted core |
| wake_up, us (+0.25, -0.40 pF) | at most 3 | 1.50, 0.50 | 1.50, 0.50 | 1.50, 0.50 | extracted core |
| active_power, uW (+0.25, -0.40 pF; the row is at typical) | at most 150 | 83.3, 83.3 | | | extracted core |
| the calibration logic beside it, uW (flow estimate, at the converter's activity; slow and fast Liberty corners) | | | 1.94 | 2.81 | routed logic |
| calibration and calibration_corners: residual after the check step, fF (+1.5, -1.7 pF) | at most 40 | 1.01, 13.2 | 7.91, 14.1 | 6.08, 8.78 | extracted core |
| calibration_mismatch: the same over four mismatch samples at typical, fF | at most 40 | 1.38 to 14.6 | | | extracted core |
| ota_gain, dB (window 1.2 times the full-scale swing) | at least 60 | 77.8 | 76.3 | 77.0 | extracted |
| ota_headroom: least vds - vdss over that window, mV | at least 50 | -22.7 | -27.6 | -20.5 (unmet, pending) | extracted |
| ota_stability: main loop margin, deg (phase 1, phase 2) | at least 60 | 73.8, 74.9 | 73.6, 74.8 | 72.6, 73.8 | extracted OTA and front end |
| booster_stability: gain-boost loop margin, deg (phase 1, phase 2) | at least 60 | 73.0, 74.2 | 71.9, 73.4 | 73.5, 74.7 | extracted OTA and front end |
| powerdown_current, nA (fast, 70 C) | at most 500 | | | 165 | extracted core |
| resolution, fF rms (sinc2 over 256 cycles, worst of the sweep and five windows on the dead zones) | at most 1.0 (stretch 0.5) | 0.584 | 0.630 | 0.466 | model |
| dead zone around mid-scale: width and largest deviation, fF | | 2.88, 3.30 | 3.25, 3.29 | 2.38, 2.35 | model |
| loop_leakage, % a cycle | at most 0.5 | 0.018 | 0.021 | 0.019 | model |
| range_trimmed_full_scale and range_low_capacitance_corner: resolution over +/- 0.5 pF, fF | at most 1.0 | 0.85 | 0.21 | 8.75 (unmet, pending) | model |
| model_agreement: model against transistors over 128 cycles, % of full scale (+0.25, -0.40 pF) | at most 1.0 | 0.78, 0.78 | 0.78, 0.78 | 0.78, 0.78 | model and extracted core |
| phase1_recovery: back within 10 mV in phase 1 after a limit in calibration, ns | at most 120 | 127 | 127 | 144 (unmet, pending) | extracted front end and OTA |
| phase_nonoverlap, phase_switch_before_plate, phase_samp_before_strobe: ns | at least 2, 1, 0.5 | 3.63, 3.53, 1.61 | 4.94, 4.81, 2.18 | 2.88, 2.85, 1.26 | schematic |
| phase_settle, ns; phase_first_after_en and phase_en_low_static, errors | at most 20; 0 and 0 | 11.9; 0, 0 | 16.4; 0, 0 | 9.7; 0, 0 | schematic |
| logic_bench: failed checks of 9975; logic_reset: unknown outputs | 0; 0 | 0; 0 | | | logic in Icarus |
| flow_violations; setup and hold slack, ns (slow; fast) | 0; at least 0 | 0; 98.5 and 0.397; 99.3 and 0.133 | | | routed logic |

No converter run of that CI stopped or was rerun. The run of 2a282e6 had one stop, in the third
mismatch sample of the typical calibration from +1.5 pF, which its rerun with a 2 ns maximum step
ran through (design notes, section Simulator stops on the extraction); its cause was not found,
so the fallback stays.

The model's agreement is a count of 128 bits, so it moves in steps of 0.78 %. In all six
conversions the model counted one more one than the transistors. The first bit of the window
comes from the first cycle that integrates after the wake-up reset, and that cycle's CQ follows
the comparator's decision in reset, which the model draws from its noise estimate while the
transistors, silent in transient, decide on their offsets alone. The OTA's own offset (0.23 mV at
typical), which the comparator sees beside its own, is not in the model.

The three planted faults of signoff/sabel.toml were caught (the vcom header's polarity by
powerdown_current, the booster's input on the wrong fold node by ota_gain (45 to 47 dB over the
window; its loop leakage of 0.33 to 0.37 % is inside loop_leakage's 0.5 %), each drawn in the
schematic and the layout alike, and the trial bit kept on the wrong comparator polarity by
logic_bench). The drawn blocks' own rows, from `signoff run signoff/sabel_ota.toml`,
`sabel_fe.toml` and `sabel_comp.toml` in the same run (SIGNOFF PASS on each, DRC clean, LVS
matched, and the planted layout fault of the front end caught):

| Row (configuration) | Limit | Typical | Slow | Fast | Netlist |
|---|---|---|---|---|---|
| ota_gain (sabel_ota), dB | at least 60 | 77.8 | 76.3 | 77.0 | extracted |
| cq_step (sabel_fe, with the drawn OTA), mV per V | 95.0 to 104.5 | 99.99 | 99.65 | 100.21 | extracted |
| cq_step_typical, cq_step_slow, cq_step_fast: the same within 0.3 % of the schematic's 99.88, 99.55 and 100.09 | 99.58 to 100.18, 99.25 to 99.85, 99.79 to 100.39 | 100.01 | 99.66 | 100.23 | extracted |
| decision_time (sabel_comp): 1 mV, worse of 0.4 and 0.5 of vdda, ns | at most 5 | 2.19 | 4.95 | 1.78 | extracted |
| decision_budget (sabel_comp): 1 uV, the same, ns | at most 495 | 4.54 | 9.06 | 3.03 | extracted |

The pictures doc/layout_sabel_fe.png, doc/layout_sabel_ota.png and doc/layout_sabel_comp.png are
written by `make layout_png` (python/sabel/layout_png.py) from the built layouts.
The schematic pictures doc/schematic_CELL.png are written by `make schematic_png`
(python/sabel/schematic_png.py), which takes xschem's headless SVG export of each sheet and draws
it with ImageMagick.

The conversion bench also prints, over the 128 judged cycles, CQ's plate movement between the
strobe and p2 opening (`cq_move_mv`, 0.28 to 0.75 mV of coupling onto a plate that its driver
holds at a rail), the integrator's step from 1 ns before the strobe to 1 ns before p2 opens
(`strobe_step_mv`, 0.034 to 0.10 mV, the kickback and what is left of the sampling switch's own
injection 1.6 ns earlier) and the largest movement of the integrator output in the 100 ns before
the sampling switch opens (`settle_tail_mv`, 0.041 to 0.209 mV), all from the same run. The
last one is the settling tail of phase 2. With the vcom divider at a third of its resistance it
fell from 0.21 to 0.56 mV (the `.ci/run` of 82792a1) to these figures; what is left at +0.25 pF
comes from the cycles with dout low, not from vcom (`ota_vcom_settling` in the pending list).

## Flow of the calibration logic

The calibration logic is taken through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
`$FLOW_HOME`, platform ihp-sg13g2) by `make flow`, which runs `flow/run.sh` into build/flow and
then `python3 -m sabel.flow_report`. The flow synthesises rtl/sabel_ctrl.sv with Yosys (read_slang),
places it at 30 % utilisation, builds the clock tree, routes, adds fillers and extracts the
parasitics for its final report. The constraints (flow/sabel_ctrl/constraint.sdc) give clk its
real period of 1 us, 0.2 ns of setup and 0.05 ns of hold uncertainty and 5 % early and late
derates. en, cal and rst_n, which the host moves just after the falling clock edge, are timed
from that edge, and comp_bit and the outputs from the rising edge, each port with at most 200 ns
(a fifth of the period) and at least 0 ns outside, driven by a sg13g2_buf_4 and loaded with
10 fF. The flow times
and repairs the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together,
with a hold margin of 0.1 ns, and a hook after its final report writes the worst endpoints of each
corner alone (6_finish_corners.rpt). The `flow` command bench of signoff/sabel.toml runs the script
and the reader, which also counts the detailed router's violations. The figures below come from
the `.ci/run` of commit 01f510a on a clean clone (the same as `signoff sim signoff/sabel.toml
flow` gave on that tree in 57 s of wall time). The six runs of the flow made while building it took 62 to 82 s each, on about one core,
and gave the same figures.

| Row | Limit | Figure | Worst path |
|---|---|---|---|
| flow_violations: detailed-routing violations | at most 0 | 0 | |
| slack_slow_setup, ns | at least 0 | 98.519 | en through to the int_rst output |
| slack_slow_hold, ns | at least 0 | 0.397 | between registers of the sequencer |
| slack_fast_setup, ns | at least 0 | 99.267 | en through to the int_rst output |
| slack_fast_hold, ns | at least 0 | 0.133 | between registers of the sequencer |

The routed block is 130 um square with 196 cells besides the fillers (28 flip-flops, 6 clock buffers and 39 buffers
and delay cells from timing repair) at 35 % utilisation of its core. The flow's KLayout deck
(`make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/sabel_ctrl/config.mk WORK_HOME=$PWD/build/flow drc`),
run on the result of `make flow` at 96e04f0, flags 15 items, every one a minimum-density rule over
the whole block (active, gate poly, Metal1 to Metal5, TopMetal1 and TopMetal2, with and without
fill), and none a width, spacing or enclosure rule. The block carries no fill of its own, so these
wait for the chip's fill and stand in the pending list (`logic_density`). That run is not part of
`make flow` or of the rows.

## How it works

Each clock cycle has two phases. In phase 1 (clk high) the OTA is in unity feedback, so the sensor's
common electrode, which is also the summing node `sense`, sits at vcom plus the OTA's offset while
the integration capacitor CI (5 pF) keeps its charge with one plate open. In phase 2 CI closes the
loop and every driven plate steps: the excitation plate of CS falls from VDDA to 0, that of CR rises,
and CQ steps like CR after a 1 and like CS after a 0. The integrator output moves by
((CS - CR) -/+ CQ)*VDDA/CI, and the offset cancels because the summing node returns to the same
voltage in both phases. The StrongARM comparator reads the integrator through its own sampling switch
(held closed while `en` is low, so that its hold capacitors never float) at the rising clock edge,
while phase 2 is still held, and the front end takes its bit through a
latch that is open in phase 1 only, so CQ never moves while CI is connected.

A calibration starts when the host raises `cal`. No earlier than the fourth cycle after `en` rose,
seven search steps of eight cycles each (reset, six cycles integrating CS - CR - DAC with CQ still,
one decision) set the DAC code, with a half unit driven during the search so that the kept code
rounds to the nearest unit. One more eight-cycle step then integrates with the kept code, no half
unit and CQ still, so that the residual offset can be read from the integrator (the calibration
bench reads |dV|*CI/(6*VDDA) over its six integrating cycles), and `busy` falls at its end, 64
cycles after the search began. The code is kept through power-down and cleared only by `rst_n`.

No block is self-biased, so none needs a start-up circuit. Every bias of the OTA, its cascode
replicas included, is a mirror of the 1 uA that the host drives into ibias, vcom is a divider of
vdda behind a header that en switches, and the comparator, the phase generator, the DAC and the
switches draw no static bias current. With ibias at 0 the OTA is off, and with it applied there is
one operating point. The power_down bench starts with en low and raises it at 5 us, so its plot
shows the supply current coming up with the reference.

| Port | Direction | Meaning |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.08 to 1.32 V |
| vddd, vssd | supply | logic supply, equal to vdda |
| rst_n | in | power-on reset of the logic, low clears the trim |
| clk | in | 1 MHz clock |
| en | in | high to convert; low powers down and keeps the trim. Any low is caught, however short (the logic bench checks 400 ns), and restarts the wake-up; to power down the analog blocks, hold it low for at least one clock cycle |
| cal | in | a rising edge requests a calibration; cal held high through the release of rst_n is no request |
| ibias | in | 1 uA reference current, sunk by the bias mirror |
| exc_s, exc_r | out | excitation plates of CS and CR |
| sense | inout | common electrode of the sensor pair |
| dout | out | bitstream, 1 when CQ was subtracted; changes after the falling clock edge |
| busy | out | high from a calibration request to the end of the check step after the search |
| trim[6:0] | out | calibration code, two's complement, 31.25 fF per unit at typical |

The blocks are xschem schematics in `xschem/` (sabel_fe, sabel_ota, sabel_comp, sabel_caldac,
sabel_phase), the top level is `spice/sabel_cdc.spice`, and the calibration logic is
`rtl/sabel_ctrl.sv`, which runs in ngspice through d_cosim on Icarus. The benches are plain ngspice
decks in `benches/`, and `python/sabel/` holds the measurements and the host decoder. The design notes,
the design review and the datasheet for an integrator are in `doc/`.

### Loop model

`model/sabel_loop.sv` is a real-number model of the loop, one step a clock edge, for records too
long for the transistors. In phase 2 the integrator output x (against vcom) takes the plates'
charge, (CS - CR + offset - code*C_UNIT + half*C_HALF -/+ CQ)*VDDA/CI, of which a fraction
UNSETTLED is still missing at the end of phase 2, plus a sampled noise charge of each phase, and
the whole is divided by 1 + (C_SUM + CS + CR)/(CI*(A+1)), the charge that the summing node keeps
because the OTA's gain A(x) is finite. At the rising edge the comparator decides on
x/(1 + 1/A) - COMP_OFFSET plus its decision noise. It drives sabel_ctrl unchanged, so the same
model runs the calibration search.

`python3 -m sabel.fit` takes every parameter from block decks simulated at the corner: the OTA's
gain over the swing (benches/ota_gain.spice), CI and CQ from their replicas there, the DAC unit,
the half unit and the summing node from benches/model_caps.spice, the phase-2 settling from the
tail of benches/fe_block.spice, the comparator's offset from benches/comp_block.spice at vcom, and
the noise of each phase and the comparator's decision noise from `.noise` in
benches/model_noise.spice. ngspice has no periodic noise analysis, so the noise parameters are
estimates, and the model's output says so. The fit stops when a deck fails or a parameter leaves
its physical range. The model bench (`python3 -m sabel.model_bench`) calibrates the model from
two offsets that leave a residual of each sign, and stops with no figure when the trims do not.
For each residual it sweeps 201 inputs across +/- min(0.5 pF, 0.95*CQ) and reads five windows of
+/- 10 fF in 0.125 fF steps, around mid-scale and around the inputs of the ones densities 1/4,
1/3, 2/3 and 3/4, where a first-order loop locks into dead zones. Each input is read with the
host's sinc2 over 256 cycles. Each window's figure is the rms deviation of its readings from the
best-fit line of the sweep, and `resolution_ff` is the worst of the windows and the sweep. The
bench also prints the dead zone around mid-scale (the span of inputs that read exactly
mid-scale, and the largest deviation there), the noise part, the deviation over the full
+/- 0.5 pF and the leakage per cycle. The conversion bench runs the same fit and the model at its own input and
seed, and prints `agreement_pct`, the difference of the two ones densities over the judged 128
cycles.

## Setting up and running

```
bash .ci/run              # installs the Debian packages and a Python environment, then runs make test
make sim                  # the whole converter at typical, then the host's reading of its bitstream
make reading CDIFF=0.25p  # one reading from the loop model fitted at typical, in under a second
```

`make sim` is the transistor run: 134 us of the whole converter with the front end, OTA and
comparator extracted, on one ngspice thread, which took 632 s of ngspice's CPU time at typical
from +0.25 pF with seven other runs going (`make runs` on 4100f6c), before the model's fit
that follows it. It prints nothing until it ends. It then prints the host's reading of
the 128 judged bits. `make reading` answers in under a second from the loop model with the
parameters in model/sabel_loop_typical.svh (written by `make model_params`), and says that its
reading comes from the model, not from transistors. At +0.25 pF it read +0.2514 pF; a single
sinc2 reading of the model can sit a pattern step (1.6 fF) away from its input when noise shifts
the bit pattern's phase.

`make` netlists every cell, builds the logic for d_cosim and draws the front end, OTA and
comparator from their Magic scripts in `layout/` into build/layout; `make test` runs pytest and
`signoff run` on every configuration in `signoff/`: sabel.toml for the rows of the specification,
and one configuration of kind analog for each drawn block (DRC, LVS, extraction and one row of
that block). Runs outside CI write their figures into the design notes and the
design review:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of crossings/sabel_crossings.toml |
| `make runs` | the recorded whole-converter runs on the extracted core: every conversion of the rows, the typical calibration with two mismatch samples, the calibration at slow and fast, the trim kept through 20 us of power-down and the slow calibration from +50 fF, then their table of time points and CPU time (python/sabel/run_table.py) |
| `make comp_offset` | comp_block over 30 fixed-seed mismatch samples at typical |
| `make layout_png` | doc/layout_*.png, pictures of the drawn blocks, made by python/sabel/layout_png.py |
| `make flow` | the calibration logic through the kit's OpenROAD flow into build/flow, and its figures |
| `make schematic_png` | doc/schematic_*.png, pictures of the cells' schematics, made by python/sabel/schematic_png.py |
| `make plots` | the datasheet's plots from recorded runs at one corner each, made by python/sabel/plots.py |
| `make model_params` | model/sabel_loop_typical.svh, the parameters of `make reading`, from the model bench's fit at typical |

Tools: xschem, ngspice 45 with d_cosim, Icarus Verilog, Yosys (read_slang), OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic, KLayout's Python module
(`$PYTHON_EXE`), ImageMagick for the schematic pictures, Python 3 with its venv module, NumPy and
pytest (and Matplotlib 3.10.8 for `make plots`, which CI does not run), the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. `.ci/run` needs `PDK_ROOT`,
`FLOW_HOME` and `PYTHON_EXE` set, as the machine image sets them, and stops if one is missing. It
installs NumPy and pytest into a virtual environment in build/venv and puts its bin folder first
on PATH, so that every bench's `python3` is that environment's, also on a machine whose first
`python3` is the system's own, where pip refuses to install. The last line of `signoff run` is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in the pending list (`signoff/pending`), which `make test` prints.
