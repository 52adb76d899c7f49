# Design notes

Each design failure met while building Sabel, with its cause and fix, and the CPU time of the
benches. Figures here come from schematic netlists with estimated wire loads unless a note says
otherwise. The notes up to the section on the drawn core name their bench and corner only,
because the run that made each figure was not recorded.

## Failures and fixes

### Integrator OTA

- **An nmos input pair reached only 63 to 65 dB.** The sg13_lv nmos has an Early voltage of only
  1 to 2 V in weak inversion at any length, and at the slow corner only 0.31 V is left for the two
  devices above the output. We moved to a pmos input pair with a pmos cascode mirror on top (pmos
  Early voltage is 5 to 20 V), a gain-boosted nmos cascode on the fold side, and vcom at 0.44 of
  vdda. The gain is now 71 to 73 dB (ota_gain, all three corners).
- **Plain nmos mirrors were off by 30 to 40 %.** Their drains sat at 0.7 V against a diode at
  0.27 V. Every nmos mirror is now a copy of one self-cascoded reference pair, and lands within 2 %.
- **A wide pmos did not mirror a narrow unit.** One 32 um device gave 3.7 uA where 20 copies of a
  1.6 um unit gave 26 uA, because the threshold depends on width. Every ratioed device is now m
  copies of one unit.
- **Power-down drew 108 nA at the fast corner.** A pull-up on the mirror gate put the whole supply
  across an off cascode and sink, which leaked 85 nA. The pull-up was removed; with cp at vdda the
  pmos cascodes cut that branch, and the cell leaks 30 nA (ota_block, fast).
- **vcom took 1.9 us to settle at the slow corner.** The comparator tap's 1 pF drew its charge
  through the divider late. The tap is now 0.5 pF behind 200 kOhm (100 ns), and vcom settles to
  1 mV in 1.23 us (ota_block, slow).
- **The stability bench had no operating point at the slow corner with the real comparator,**
  whose latch is bistable. That bench loads out with one 31 fF MIM unit in place of the comparator.

### Comparator and phase generator

- **The comparator's offset was 4.3 to 5.6 mV rms** (8 and 16 seeds) with a 10/0.5 input pair and a
  2/0.13 nmos latch. Reading each device's threshold shift in the mismatch runs showed that the
  nmos latch pair's mismatch reaches the input at about 0.3 times, and that the input pair was too
  small. With a 20/0.5 pair, a 4/0.5 nmos latch and a 2/0.5 pmos latch the offset is 2.1 mV rms
  over 8 samples (comp_block, typical, `--samples 8`).
- **A 1 mV decision at a common mode of 0.4 of vdda took 5.1 to 5.8 ns at the slow corner** with the
  larger latch, because of the pmos latch pair's load on the outputs. A weaker pmos pair and a
  10 um tail bring it to 3.8 ns (comp_block, slow).
- **The bit pulsed during near-zero decisions.** Both latch outputs dipped together and asserted set
  and reset of the output latch at once. Set and reset are now each gated by the other side being
  back high.
- **A strobe fired when en rose 1 to 5 ns before the falling clock edge** (fast corner), because
  clk AND en gave a short pulse that armed the self-holding strobe gate. The strobe gate now takes
  the delayed en, as p1 does (phase_block, fast).
- **Mismatch runs with `mm_ok=0` on single devices cannot be compared seed by seed,** because
  disabling one device's mismatch changes the random sequence of the rest. Per-device parts were
  read with `show` on the full run instead.

### Front end and benches

- **The front-end bench stalled at the first phase change.** Its behavioural amplifier was an ideal
  VCVS of gain 1e5, which ran to kilovolts while both switches were open. The bench now uses a
  transconductor with finite output resistance and a slew limit (benches/fe_block.spice only).
- **Every bench ran at 1200 time points per microsecond.** ngspice takes the output step as the
  largest time step unless told otherwise. Every transient now gives a maximum step of 50 ns, which
  cut the front-end bench from 1576 to about 260 points per microsecond.
- **At the slow corner the whole converter had no operating point** (ss, 1.08 V, 0 C; typical and
  fast converged). We first blamed the summing node, and a trial with 1 TOhm from every node to
  ground (ngspice's `rshunt`, commit 25bb2ec, taken back out) got past it. Removing one block at a
  time from an operating-point run of the power_down deck at ss and 0 C then showed that only the
  comparator mattered, and a 1 TOhm trial resistor on each node of it in turn pointed at its two hold
  capacitors: with en low the sampling switch was open, so they had no DC path, and at 0 C the off
  switches leak too little for ngspice to find one. The phase generator now holds the sampling switch
  closed while en is low (MGSPE and MGSNE on `samp_g`), so the hold capacitors see the integrator
  output and the filtered vcom tap in power-down. The operating point now converges at ss and 0 C
  (`signoff sim ... power_down --corner slow`: 0.95 nA), and phase_block checks that `samp` is high
  and every other line low while en is low.
- **The first conversion run stopped with "timestep too small" at 28.5 us** (typical, reltol 1e-3).
  The configuration now uses reltol 1e-4 with gear integration, as the kit needs.
- **Converter runs stop with "timestep too small" now and then.** Every case so far ends with a
  step of 6.25e-20 s, an eighth of ngspice's floor of 1e-11 times the 50 ns maximum step, mostly
  with no trouble node named, within 35 ns of a clock edge. What we tried, each on the runs that
  had stopped (schematic netlists, Sparse 1.3 unless said):
  - ngspice's own options for a circuit with XSPICE devices (trtol 1, reltol 1e-4, gear): the
    `.ci/run` of d99605f stopped once in 18 runs (fast calibration from +1.5 pF at 59.5 us).
  - trtol back at 7 (`set xtrtol=7`), which takes about half the time points (24842 against 13358
    over the first 25 us at typical, the same bitstream, the integrator output within 0.06 mV): the
    `.ci/run` of 1134900 stopped in 3 of 20 runs (slow and fast from -0.40 pF at 88.53 and 89.50 us,
    slow calibration from +1.5 pF at 39.53 us with trouble at `en_in`). The slow one stops where
    the phase generator's RC node `p2_rc` crosses its inverter's threshold; `set ngdebug` there, and
    `itl4=50` on the KLU run below, changed nothing.
  - KLU with trtol 7: 95.5 s against 122.7 s for the first 25 us at typical, and the slow conversion
    from +0.25 pF stopped at 84.53 us at the same phase-generator edge.
  - Newton floors of 100 pA and 10 uV with trtol 7 let those three runs finish, but the `.ci/run`
    of 048e7c3 then stopped in 4 others of 20 (two conversions and two mismatch samples of the
    typical calibration), so they were dropped. A looser charge tolerance (`chgtol=1e-13`) stopped
    sooner and moved the fast conversion to 0.96 % with 125 mV of plate movement; a 1 ps
    `minbreak` changed nothing.
  - trtol 1 and trtol 3, each on the three runs that had stopped with trtol 7: all six finished,
    with the same figures to four digits (0.2539 % slow, 0.1817 % fast, 7.714 fF), trtol 3 in
    four fifths of the time.
  - trtol 1 in the `.ci/run` of f4bedd1: the fast conversion from +0.25 pF stopped at 14.5006 us,
    just after the rising clock edge, and so did the fast power-down run, which follows the same
    path until then. That stop stayed at 14.5006 us with 2 fF on the host's input nodes, with the
    input bridges' threshold at 0.4 of vddd, with 100 ps input bridge delays (naming `ibias` as the
    trouble node) and with 1 ns edges from the output bridges, so the bridges do not set it. A Newton voltage floor of 10 uV (`vntol=1e-5`) or a current floor of 100 pA each took
    the run past that edge (runs stopped at 14.6 us on purpose).
  - trtol 1 with the 10 uV floor: the `.ci/run` of 31c772c finished all 21 converter runs.
  The benches keep ngspice's own trtol 1 and take a 10 uV voltage floor (benches/include/host.spice).
  The cause inside ngspice has not been found; since the runs are deterministic, a run that finished
  once finishes again, but a changed circuit can meet such a stop anew.

### Logic and its co-simulation

- **XSPICE's d_inverter takes no vector ports.** The wrapper inverts each line into the analog
  blocks with its own instance, and a kit inverter on vddd turns it back with a real edge, which
  costs half the transistors of a kit buffer.
- **ngspice lowers the case of the d_cosim path,** so a path with capitals fails with only a
  warning and the logic stays dead. The path is written as `$ROOT/build/rtl/sabel_ctrl.vvp`, which
  signoff links into each run folder.
- **Icarus sees no falling edge of rst_n at time 0,** so the registers clear at the first clock
  edge with rst_n low. Every bench holds rst_n low across the first rising clock edge.
- **wrdata repeated time stamps around XSPICE events** at its default precision. The benches set
  numdgt to 15 before writing waveforms.

### Logic flow

The first run of `make flow` with the settings of flow/sabel_ctrl/config.mk routed without a
violation and met setup and hold at both corners, so the logic needed no repair of its own. Two
gaps in what the flow reports were met while building its reader.

- **The flow's final report gives one worst slack for both corners.** ORFS times the slow and fast
  Liberty corners in one OpenSTA session, and its report_worst_slack and metrics keep only the
  worse of the two, so the slack of each corner could not be read from it. A hook after the final
  report (flow/sabel_ctrl/corner_reports.tcl, as POST_FINAL_REPORT_TCL) writes the worst endpoints
  of each corner alone into 6_finish_corners.rpt, and the reader requires the worse corner to
  equal the flow's own figure in 6_report.json.
- **A flow whose router leaves violations still finishes.** With the detailed router stopped
  after its first iteration (a trial with `DETAILED_ROUTE_ARGS="-droute_end_iter 1 -verbose 1"`,
  up to `route`), ORFS exited 0 with 18 violations, and a clean route leaves an empty
  5_route_drc.rpt. The reader counts the report's entries and requires the router's own count in
  5_2_route.json to agree, so that neither a missing nor an emptied report reads as zero.

## Loop model, logic bench and fault

The figures in this section come from `signoff sim signoff/sabel.toml model` at the three
corners on the working tree of this change, with the model fitted to the schematics, and from
runs of the model and the logic in Icarus, in a folder outside the repository.

### Loop model

- **A 41-point sweep missed the dead zones.** With 41 inputs 23.7 fF apart the resolution of a
  model with the booster on the wrong fold node read 0.67 fF at typical, but most inputs fell
  between the dead zones that a leaky loop locks into near simple ratios. The sweep has 201
  inputs, 4.7 fF apart at typical, and the figures moved little for the landed circuit (0.171 to
  0.169 fF at typical) because its leakage is small.
- **The 201-point sweep missed the dead zones as well.** Near an input that gives a simple ones
  density the idle pattern of a first-order loop slips once in 2 CQ/dC cycles (dC away from that
  input), so within a few fF of it one read of 256 cycles holds no slip or one. The reading then
  sits exactly on the density or several fF off, and inputs 4.75 fF apart stepped over all of
  that. The resolution is now the worst of the sweep and of windows of +/- 10 fF in 0.125 fF
  steps around mid-scale and the densities 1/4, 1/3, 2/3 and 3/4. Each window is centered at
  (2d - 1) CQ less the trim's residual, with the fitted CQ, and is held to the best-fit line of
  its own residual sign's sweep. The table gives the figures of `signoff sim signoff/sabel.toml
  model --corner C -j 1` on 7ef6acc, from the model fitted at each corner to the extracted front
  end, OTA and comparator with the DAC's schematic.

  | Figure, fF | typical | slow | fast |
  |---|---|---|---|
  | resolution_sweep_ff (the sweep alone) | 0.159 | 0.261 | 0.145 |
  | resolution_mid_ff | 0.565 | 0.699 | 0.522 |
  | resolution_quarter_ff | 0.239 | 0.264 | 0.230 |
  | resolution_third_ff | 0.377 | 0.422 | 0.309 |
  | resolution_two_thirds_ff | 0.358 | 0.471 | 0.312 |
  | resolution_three_quarters_ff | 0.234 | 0.277 | 0.193 |
  | resolution_ff (the worst) | 0.565 | 0.699 | 0.522 |
  | resolution_quiet_ff | 0.552 | 0.664 | 0.460 |
  | resolution_noise_ff (an estimate from .noise) | 0.120 | 0.220 | 0.248 |
  | resolution_full_ff | 0.850 | 0.190 | 8.73 |
  | dead_zone_ff | 2.375 | 3.125 | 2.625 |
  | dead_zone_quiet_ff | 3.0 | 3.5 | 2.25 |
  | dead_zone_worst_ff | 3.11 | 3.19 | 2.47 |

  Mid-scale is the worst window at every corner, so the stretch row of 0.5 fF is missed at all
  three, by the least at fast. It is not the leakage: with the typical fit of 7ef6acc and its
  gain set to 120 dB (0.0002 % a cycle), the same readings run in Icarus give 0.55 to 0.61 fF
  over the mid-scale window. The figure belongs to a first-order loop read by sinc2 over 256
  cycles, and no circuit change brings it under 0.5 fF. The width of the window sets the
  figure. Over +/- 2 fF of mid-scale the same readings give 1.02 to 1.32 fF rms, and over +/- 5
  fF 0.71 to 0.94 fF. We take +/- 10 fF because the readings come back to about the sweep's
  level between 6 and 10 fF out, where one read holds 1.5 to 2.5 slips, and a wider
  window would only dilute the rms. With 0.25 fF steps the mid-scale figure moved from 0.51 to
  0.73 fF over three noise seeds at typical, with 0.125 fF steps from 0.57 to 0.60 fF, so the
  bench takes 0.125 fF.
- **The dead zone.** Inputs close to mid-scale can read exactly mid-scale (density 1/2 reads 0
  exactly, and every sinc2 reading is a whole number of 2 CQ/128^2 steps). `dead_zone_ff` is the
  span from the lowest to the highest input of the mid-scale window that reads mid-scale to
  within half a step, the wider of the two residual signs, with the model's noise.
  `dead_zone_quiet_ff` is the same without noise, and `dead_zone_worst_ff` the largest deviation
  from the line anywhere in that window. A dead zone that reaches the window's edge stops the
  bench. In the landed circuit the zone is 2.25 to 3.5 fF wide, and the inputs that read zero
  lie within 1.9 fF of the zero point. So one reading of an input up to 1.9 fF from the zero
  point can be exactly zero, and one reading within 10 fF can be off by up to 3.2 fF. With the
  booster on the wrong fold node (the planted fault, on a patched copy of 7ef6acc) the zone
  grows to 5.1 to 8.6 fF.
- **Run time.** The windows add 1,610 readings with noise and 1,610 without to the 1,206 of the
  three sweeps. On 7ef6acc the bench took 89, 71 and 78 s (typical, slow, fast), against 55, 60 and
  75 s on 0d66c6d. Its Icarus part went from 6 to 9 s to 22 to 33 s, and the rest is the fit's
  block decks, whose time moved with the machine's load.
- **The resolution row does not see a broken booster.** The landed circuit reads 0.17, 0.22 and
  0.15 fF at typical, slow and fast against the 1.0 fF row. Slips that we tried on the OTA's
  netlist moved it no further than 0.82 fF (booster input on the wrong fold node: 0.67, 0.82 and
  0.53 fF at typical, slow and fast; the booster's other input on the same node: 0.66 fF; the
  output cascode on ibias, so not boosted: 0.39 fF; the pmos cascodes on bp: 0.18 fF; a tenth of
  the input pair's width: 0.20 fF). In the model alone the row is crossed only below about 36 dB
  of gain or with ten times the sampled noise. The leakage per cycle is therefore a figure of the
  model bench with a row of its own, loop_leakage at 0.5 %. The landed circuit leaks 0.040 %,
  0.046 % and 0.039 %, and the booster on the wrong fold node (gain 42 to 46 dB) leaks over 1 %,
  so that slip is the planted circuit fault of the model.
  With the fine windows of 7ef6acc the booster fault does cross the resolution row at typical and
  slow (1.33 and 1.73 fF, and 0.97 fF at fast, leaking 1.31, 1.55 and 1.18 %), but loop_leakage
  stays its row.
- **A ringing phase-2 tail stopped the fit.** The settling is taken from the last 100 ns of a
  phase 2 of fe_block as an exponential. At the fast corner with the booster fault the two halves
  moved by +28.2 and -5.4 uV, which no decaying exponential gives, and the fit stopped. Such a
  tail is now taken as its last 50 ns of movement still to come.
- **The calibration in the model depends on its noise draws.** With noise the trim from +1.5 pF
  plus 0.3 of a unit at slow with the booster fault once left +24 fF instead of -10 fF, because
  a decision near its threshold went the other way. The model bench calibrates with noise, as the
  transistors do, and prints the residuals it got. The trimmed rows are defined with a residual
  of each sign, so the bench now stops with no figure when the two trims leave residuals of one
  sign. It runs each offset's search once alone and again at the head of every reading run, with
  the noise scale set only after the search, so the runs with and without noise share the trim.
- **Icarus.** A `case` on a `string` variable gave "operand width mismatch" errors in vvp, so
  the host testbench reads its command words into a vector. `$fscanf` with `%d` reads a word
  such as "x" as an unknown number, which `cycles < 1` does not catch, so the testbench tests it
  with `$isunknown`. `$finish(1)` leaves vvp's exit status at 0, so the Python side fails on any
  line that starts with ERROR.
- **Icarus can take the parameters from the wrong folder.** iverilog looks for an included file
  in its working folder before the `-I` paths, so a sabel_loop_params.svh in the folder that
  Python runs from silently replaces the run's own. The benches run from the project's root,
  which holds none, but in a trial from a folder that did, three seeds gave the same bits.
  iverilog now runs in the run folder.
- **Poly resistors make noise in .noise.** One rppd of w = 0.5 um and l = 170 um (173 kOhm at
  typical, from its operating point) gave 2.396 uV over 1 to 3 kHz in `.noise`, against 2.39 uV
  from 4kTR. Checked once, at typical, outside the repository.

### Calibration logic

- **A short en low was missed.** sabel_ctrl sampled en only at rising clock edges, while int_rst
  follows !en at once, so 400 ns of en low inside a search step reset the integrator but left the
  search running without the wake-up delay. A flag set at once while en or rst_n is low, and
  cleared at the first rising edge with both high, now makes that edge the first cycle awake.
  An en low that spans an edge runs exactly as before. The logic bench's five searches cut by
  400 ns of en low fail 441 checks on the landed logic and none on the new one.
- **cal held high through reset started a search.** The previous value of cal reset to low, so a
  level held through the release of rst_n looked like a rising edge. It now resets to high.

- **The host's inputs were timed from the wrong edge.** The first constraints timed en and cal
  from the rising clock edge, but the host moves them just after the falling edge, where the
  falling-edge dout register takes en as its enable. They are now timed from the falling edge
  with no delay at the least, which makes that a hold path. The worst setup path became en
  through to the int_rst output (98.5 ns at the slow corner), and the hold slacks stayed 0.397 and
  0.133 ns.

## Drawn core, repairs and simulator stops

Unless a note names another run, the figures in this section come from `signoff sim` runs of
this working tree on the day the fix was made, at the corner named, and say whether the front
end, OTA and comparator were schematics or extractions.

### Calibration and the check step

- **The residual was calculated, not read.** The bench read the last search step, with the
  trial bit and the half unit on, and removed their replicas with a fixed sign, so a half unit on
  the wrong phase (45 fF left) read 13.75 fF. sabel_ctrl now runs an eight-cycle check step with
  code = trim, no half unit and CQ still, and busy falls at its end. The residual is
  |dV|*CI/(6*VDDA) over its six integrating cycles. Typical from +1.5 pF, front end and OTA
  extracted, comparator schematic: 1.15 fF (`signoff sim ... calibration --corner typical`,
  run folder build/cal_new), against 1.33 fF from the old reading in the `.ci/run` of 31c772c.

### Block benches

- **ota_block printed perfect figures from a failed run.** samp started low, so the
  comparator's hold capacitors floated at the operating point, and the settling figures started
  from 0. samp now starts high, and every block bench prints no figure from a transient that did
  not reach its end.
- **fe_block and the front end's layout bench used a behavioural transconductor in place of the
  OTA.** Both now close the loop with sabel_ota. The transconductor's finite gain made the bit-1
  steps of the layout bench 8 % uneven (-109.9 to -119.8 mV against +119.9 mV), which looked like
  charge injection onto ci_top; with the OTA the two steps agree within 0.2 %
  (sabel_fe_layout, typical, schematics: +119.80 and -119.82 mV).
- **caldac_block did not exist.** It now compares each bit's charge with a replica of its
  capacitor: bits 0 to 6 come out 0.3 to 1.0 % below their replicas (an error of the
  bench's integration of the summing node's current over fast edges, not of the DAC, as the
  calibration DAC note below shows), the half unit 0.13 % below, and bit 6
  and the half unit have the sign opposite to bits 0 to 5 (typical, schematic).

### OTA

- **Phase 2 settled with a tail.** Reading the integrator output in the 100 ns before the
  strobe, as first planned, mostly caught the sampling switch's own charge injection: out dips
  0.24 mV for a nanosecond as samp opens, 4 ns before the strobe. The true tail, read in the
  100 ns before samp falls, was about 0.05 mV a cycle at typical, and vcom moved with it: the input
  pair's kick at the start of phase 2 settled through the divider's 59 kOhm on 1.95 pF. With a
  third of the resistance (RTOP 21.3 um, RBOT 17.3 um, the header widened to 6 um to keep its
  20 mV drop) the tail is 0.015 to 0.023 mV after the first judged cycle and 0.087 mV in it, where
  vcom still settles from wake-up. The divider now draws 14.7 uA, about 10 uW more. These
  figures come from 12 us runs of the typical conversion deck at +0.25 pF with schematics, cycles
  8 to 11; `settle_tail_mv` in the conversion bench reads the same window over all judged cycles.
  Over all 128 judged cycles the figure is larger: 0.21 to 0.56 mV with the landed divider at the
  three corners (`.ci/run` of 82792a1), and 0.105 mV against 0.309 mV at typical from +0.25 pF
  with the lower divider (and the extracted core, run folder build/t2_typ of b555f21).
  The divider was taken back then, because the converter with it and the other changes stopped
  (simulator stops, below). It is in the design now, with the bias below (RTOP 21.3 um, RBOT
  17.3 um, header 6 um): the typical conversion from +0.25 pF on the extracted core ran through
  without a stop (on 729b7b0, whose mirror differs from the final one only in its finger width
  and MPR's length) and reads `settle_tail_mv` 0.148 mV, against 0.309 mV with the landed divider
  (`signoff sim signoff/sabel.toml conversion --corner typical --at cdiff=0.25p -j 1`, run folder
  build/conv_typ, 587 time points per simulated us, 950 s of transient analysis beside other
  load). All of it comes from the 32 cycles of 128 with dout low, where out ends phase 2 at 0.65
  to 0.71 V: after its first settling out drifts by about 0.02 mV every 10 ns, slowly decaying;
  the other 96 cycles move at most 0.005 mV in the window. That is no longer vcom's recovery,
  and ota_vcom_settling stays in signoff/pending with these figures.
- **A bias that tracks, and the headroom over the swing.** The pmos cascode gate cp came from
  1 uA through an 88 kOhm rppd, so the mirror's vsd followed neither the devices nor the
  temperature: over the 1.2 times wider ota_gain window (below) XMPM1/XMPM2 had -2.3 mV over
  vdss at ff, 70 C, 1.08 V and 7 to 42 mV at typical with bcs and wcs passives. XRCP is now XMPR
  (0.5/1.4 um), a self-cascode replica under two units of XMPCD (the density of XMPC1/XMPC2), so
  cp sits a replica's vsd below vdda: MPM1/MPM2 keep 45 to 55 mV over vdss at every corner and
  crossing. The fold cascodes keep the nmos self-cascode: XMFC1/XMFC2 carry the 3.2 uA of the
  output branch in three units, about the density of XMREFC, not the 20 uA of the sinks. Other
  sizes: mirror in fingers of 4 um, two each (ABBA), so that MPC1 keeps 17 mV at ff (6 um would
  leave 2 mV); XMPC1/XMPC2 in six units; tail, XMPBD and XMBT in fingers of 8 um and the input
  pair 60 um wide, so the tail keeps 51 mV at ss, 0 C, 1.08 V (25 mV before); the booster's load
  XMBL1/XMBL2 0.5/3 um (2/2 before), longer for gain and narrow so that its mirror pole stays
  clear of the booster's crossover (2/10 um left 58 degrees). Together these raise the gain at
  the low end of the window, where the output cascode leaves saturation, by 5.4 to 6.6 dB. ota_gain now prints `headroom_mv`, the least |vds| - vdss of the
  devices that must be saturated over its five points, fold sinks included (python3 -m
  sabel.ota_headroom, the bench's post), and the ota_headroom row asks 50 mV. No folded cascode
  meets it: PSP's vdss does not fall below about 4.2 kT/q (123 mV for an nmos at 70 C, 98 mV at
  0 C), so the fold sink and its cascode need 346 mV at 70 C, while out reaches 199 mV at
  1.08 V. The fold node is therefore held near 4 kT/q, where both lose about the same. Figures
  on the extraction (`signoff sim crossings/sabel_crossings.toml ota_gain ota_stability` at the
  seven crossings, run folder build/crossings_ota, and `signoff sim signoff/sabel.toml` at the
  three corners, build/corners_ota); before, the landed OTA with the same bench:

| Corner | ota_gain worst / low end / high end, dB | before | headroom_mv, device | before | main / booster margin, deg (phase 1, 2) |
|---|---|---|---|---|---|
| typical | 77.79 / 77.79 / 81.61 | 71.46 | -22.7 XMFS1 | -25.9 XMFS2 | 73.8, 74.9 / 73.0, 74.2 |
| slow | 76.27 / 76.27 / 78.34 | 69.88 | -27.6 XMFS1 | -31.3 XMFS2 | 73.6, 74.8 / 71.9, 73.4 |
| fast | 76.99 / 76.99 / 82.72 | 71.04 | -20.5 XMFS1 | -23.6 XMFS2 | 72.6, 73.8 / 73.5, 74.7 |
| ss 70 C 1.08 V | 67.50 / 67.50 / 73.67 | 61.48 | -43.8 XMFC2 at -100 % | -39.3 XMFC2 | 72.9, 74.0 / 72.4, 73.9 |
| ff 70 C 1.08 V | 66.94 / 66.94 / 75.94 | 61.52 | -50.5 XMFC2 at -100 % | -47.1 XMFC2 | 71.9, 73.3 / 73.3, 74.7 |
| ff 0 C 1.32 V | 81.60 / 81.60 / 84.96 | 75.47 | -15.8 XMFS1 | -18.4 XMFS2 | 73.8, 74.8 / 73.3, 74.4 |
| ss 0 C, bcs | 76.03 / 76.03 / 78.38 | 69.41 | -27.6 XMFS1 | -31.2 XMFS2 | 72.3, 73.8 / 71.9, 73.6 |
| ff 70 C, wcs | 77.26 / 77.26 / 82.71 | 71.43 | -20.5 XMFS1 | -23.7 XMFS2 | 74.0, 74.9 / 73.5, 74.5 |
| tt, bcs | 77.67 / 77.67 / 81.62 | 71.24 | -22.7 XMFS1 | -25.9 XMFS2 | 73.1, 74.3 / 73.0, 74.3 |
| tt, wcs | 77.88 / 77.88 / 81.60 | 71.62 | -22.7 XMFS1 | -25.9 XMFS2 | 74.5, 75.4 / 73.0, 74.2 |

  Outside the fold sinks and the output branch at the ends of the window, the least headroom is
  17.4 mV (XMPC1 at ff, 70 C) and every other device has 41 mV or more. The OTA draws 59.9 uA at
  typical with its reference and divider (ota_block, 1.2 V), against 50.2 uA before: the divider
  takes 9.7 uA more, the rest is unchanged. Power-down at fast reads 161 nA (147 nA before).
  The planted booster fault (its input on f1) is now caught by ota_gain, not loop_leakage: the
  faulty OTA reaches 45 to 47 dB over the window, and the model fitted to it leaks 0.33 to
  0.37 % a cycle, under the row's 0.5 % (the healthy OTA leaks 0.018 to 0.021 %, against 0.040
  to 0.046 % before; model resolution 0.221, 0.213 and 0.154 fF at typical, slow and fast).
- **ota_stability used the transient fallback in phase 2.** Its 1 TOhm servo equals gmin. With
  100 MOhm the operating point converges directly; the bench now checks out against vcom and the
  saturation of the OTA's devices before it prints a margin. The least margin is 4.5 to 5.2 mV of
  vds over vdss, in the pmos mirror at the fast corner.
- **The booster loop.** Broken at the gate of the booster's input device: 76 to 80 degrees with
  the drawn OTA at the three corners, 6 MHz crossover; the main loop has 76 to 78 degrees
  (`signoff sim signoff/sabel.toml ota_stability`, OTA and front end extracted).

### Phase generator

- **Tried and taken back: gate-capacitor delays and no p1d outputs.** The five RC delays were
  moved onto gate capacitors (nmos to vssa on nodes that rest low with en low, pmos to vdda on
  those that rest high, so no oxide has a voltage across it in power-down), and the eight p1d
  buffer transistors, which drive nothing at the top level, were removed. phase_block looked
  better (non-overlap 12.9 ns against 8.5 ns at the fast corner, the same 20.0 nA with en low),
  but the last landed converter with only this phase generator swapped in stopped with "timestep
  too small" at 31.0 us of the typical conversion (reltol 1e-4, trtol 1), where the landed one
  runs all 137 us. The phase generator is back as it landed, p1d and p1d_n included, until the
  stops are understood.

### Drawn blocks

- **Magic's kit generators.** cap_cmim stops at 30 um, so XCVCOM is a 2x2 array of 18 um
  units. The rppd generator puts Via1 and Metal2 pads on the contacts by default, and a Metal2
  strap shorted XRCMP until `vias 0`. A MOS generator with a guard ring and a gate contact at one
  end only gives pSD errors at the other end. Each was met while drawing and is mended in the
  scripts.
- **The drawn comparator has a systematic offset** of -0.7 to -2.1 mV with no mismatch
  (schematic 0 mV) from uneven coupling of di_p/di_m and x_p/x_m to their neighbours, and its x
  nodes carry 22 fF of wiring against the 2 fF estimate, so a decision at a common mode of 0.4 of
  vdda takes 6.9 ns at the slow corner (schematic 3.6 ns). The row's decision at 0.5 of vdda is
  3.3 ns. The x tracks are now minimum-width fourth metal without shields, swap places half
  way, and have mirrored neighbours; the latch gate contacts sit over their own sources, the SR
  latch's input columns are mirrored, and the di tracks no longer run beside the reset
  switches. The x nodes carry 11.8 fF and the di nodes 7.4 fF (before 23.5 and 10.5 fF), and the
  systematic offset is within 0.3 mV at every corner and common mode (comp_block on the
  extraction, `signoff sim` in a clone of aa9bcb1 with the change). The decision at 0.4 of vdda
  takes 5.29 ns at slow and 6.26 ns at ss, 0 C, 1.08 V with bcs passives (before 6.92 and
  8.19 ns), against 4.54 ns for the schematic at the latter. At about 0.15 ns a femtofarad, 5 ns
  there needs the SR latch's input gates beside the latch core, a new floorplan. The cell grew
  from 1,779 to 2,200 um2. Note that the offset moves by 4 to 5 mV for each femtofarad of
  difference between x_p and x_m, so every later edit near those nets must keep them equal.
- **CQ read 2 % high on the extraction.** The front end's `cq_step_mv_per_v` was 101.74 at
  typical on the extraction against 99.88 on the schematic, because 11.7 fF coupled qplate to
  sum. Most of it (4.8 fF) came from the Metal5 qplate sheet that filled the gaps of the CQ array,
  facing the top-plate edges and the sum strips. The sheet is now one narrow strap per column
  along the unit corners, joined on Metal4 under the dummy row. The coupling fell to 6.9 fF and
  the figure to 100.79 (slow 100.36 against 99.55, fast 101.09 against 100.09), from `signoff
  sim` of sabel_fe_layout in a clone of aa9bcb1 with the change. About 6.6 fF of what is left is
  Magic's fringe between each kit MIM unit's top plate and its own bottom-plate margin (0.41 fF a
  unit), which the model's sidewall term may already count. In the whole converter with the old
  drawing, the typical conversion from -0.4 pF read 0.96 % against 0.60 % on the schematics, and
  the 128-cycle window that starts 2.5 us after en missed 1.5 %, so the wake-up read 3.5 us
  against a limit of 3 us. A CQ 2 % high expects 13.8 ones in 128 where the replica expects 12.8,
  and the windows held 14 and 15, so the drawn front end must carry this fix before it goes into
  the converter rows.
- **CQ still read 0.9 % high after the strap change.** On the extraction of 05a4cc4,
  `cq_step_mv_per_v` was 100.79, 100.36 and 101.09 at typical, slow and fast, against 99.88,
  99.55 and 100.09 on the schematic. The kit's cap_cmim cells carry TopMetal1 to 0.2 um inside
  the MIM edge, and Magic puts 0.41 fF a unit between that edge and the unit's own Metal5
  margin, so qplate met sum through 6.92 fF (1.4 % of CQ). The script now repaints TopMetal1 on
  both MIM cells about 1.2 um inside the MIM edge (a 2 um square over one Vmim on a CQ unit, a
  26.4 um square on a CI plate), ties each CQ unit to sum through one TopVia2, and narrows the sum
  strips to 2 um over the CQ array. The extracted qplate to sum coupling fell to 2.37 fF and the
  figure to 100.01, 99.66 and 100.23, within 0.14 % of the schematic at every corner (`signoff
  sim signoff/sabel_fe.toml sabel_fe_layout --corner C` before and after, `--schematic` for the
  schematic). CI was off by a similar fringe. `signoff extract` gave 17.11 fF from sum to ci_top,
  0.34 % of the model's 5.00 pF at typical and 0.38 % at fast, and now gives 10.60 fF (0.21
  and 0.24 %). Note that the ratio lands this close partly because the integrating side is high as
  well. CQ alone is still 0.47 % above the model at typical and 0.53 % at fast, and sum couples
  9.9 fF to out in the switch row, which the integrator sees as CI. Any MIM array drawn later,
  such as the calibration DAC, should use the same pulled-in TopMetal1 so that it matches CQ.
- **Extraction is slower to simulate.** The front end's 20 dummy MIM units each add a node, and
  the extractions add about 1.4 pF of coupling capacitance in some 1,000 capacitors.
- **The OTA keeps its narrow mirror fingers.** Magic extracts every gate finger as its own
  instance, so the drawn OTA simulates as 125 MOS instances for 32 schematic devices, and fewer,
  wider fingers would make every converter run cheaper. The kit's PSP model rules this out in
  the two bias mirrors. At the OTA's bias the current per micron of an sg13_lv_nmos with l=2u
  grows with the finger width (0.50, 0.59, 0.80 and 1.03 uA/um at 2, 4, 10 and 20 um), and
  that of an sg13_lv_pmos with l=1u falls slowly to about 12 um and collapses beyond 15 um
  (0.253, 0.243, 0.218 and 0.013 uA/um at 4, 8.5, 17 and 34 um). These come from an ngspice
  operating point of single devices on the mos_tt models at 27 C (vgs 0.29 V and vds 0.1 V
  for the nmos, vsg 0.40 V and vsd 0.27 V for the pmos). Each fold branch carries only the
  3.3 uA between its 20.5 uA sink (XMFS1/XMFS2 against XMREF) and half of the 34.3 uA tail
  (XMTAIL against XMPBD). An error in either mirror ratio therefore reaches the branch five to
  six times larger, and the branch current sets the saturation margin of XMPM1/XMPM2. The
  table below gives the extracted figures of trial drawings on 81b4256 (`signoff extract` for
  the count, `signoff run signoff/sabel_ota.toml --only spec` for the gain, and an operating
  point of the extraction in the ota_gain bench at typical for the branch and the margin). The devices
  without a ratio move their neighbours too. The input pair in fingers of 10 um with
  XMPC1/XMPC2 as ABBA in fingers of 6 um (115 instances) keeps every row of `signoff sim
  signoff/sabel.toml ota_gain ota_stability --corner typical,slow,fast` within 0.15 dB and 0.15
  degrees, but takes the tail's saturation margin at fast from 5.22 to 3.69 mV. XMFC1/XMFC2 in
  fingers of 15 um raise the gain by 1.5 dB and the branch by 7 %. The rows therefore stay as
  drawn. The count could instead fall without a new drawing if the parallel fingers of each
  device were merged into one instance in the simulated netlist (32 instances), or with a bias
  in which each mirror's reference has the finger width of its copies.

| Drawing (extracted) | MOS instances | ota_gain typical / slow / fast, dB | Fold branch, uA | XMPM1 margin, mV |
|---|---|---|---|---|
| as landed | 125 | 72.84 / 71.07 / 73.25 | 3.27 | 25.6 |
| XMTAIL in 16 fingers of 8.5 um | 107 | 71.47 / 70.05 / 71.47 | 3.73 | 14.5 |
| XMTAIL in 8 fingers of 17 um | 99 | 68.11 / 67.06 / 67.91 | 4.93 | -11.5 |
| XMFS1/XMFS2 in fingers of 4 um | 105 | 65.79 / 62.73 / 67.81 | 5.66 | -26.2 |
| XMFS1/XMFS2 in fingers of 10 um | 93 | 53.35 / 50.73 / 56.04 | 10.11 | -112.7 |
| all rows wider, XMTAIL at 17 um and XMFS1/XMFS2 at 10 um | 55 | 49.43 / 46.84 / 51.79 | 12.39 | -167.3 |

The last drawing also fails the operating-point check of ota_stability at every corner.

### Calibration DAC

Each plate of the calibration DAC was driven by a kit AND gate (sg13g2_and2_1 on bits 0 to 3
and the half unit, sg13g2_and2_2 on bits 4 to 6), 48 transistors in all. The whole-converter
runs spend about 80 % of their CPU time in the PSP model, so we replaced each AND by an own NOR2
of four sg13_lv devices that takes its code line active low. Bits 0 to 5 are driven by
NOR(codeK_n, p2d_n), bit 6 by NOR(code6_n, p2d) and the half unit by NOR(half_n, p2d), which
gives each plate the same waveform as before. The DAC now has 32 transistors, and the converter
as simulated in the calibration row has 399 MOS instances instead of 415 (counted in the
composed decks of the two calibration runs below). The code and half lines leave the logic
wrapper (spice/sabel_ctrl_cosim.spice) through the same kit inverters as before but without the
digital inverters in front of them, so the kit inverters now give the active-low lines.

Each NOR is sized to be at least as strong as the output stage of the AND it replaces. The
pull-down devices are the AND's output nmos (0.74/0.13, or 1.48/0.13 in two fingers on bits 4 to
6), and each of the two series pmos is twice the AND's output pmos (2.24/0.13 in two fingers, or
4.48/0.13 in four). The static code input is on the pmos at vdda and the phase on the pmos at the
plate, so the inner node of a set bit stays at vdda and the phase edge only has to move the plate.
The MIM units, their m and the 10 fF wire estimate on each plate are unchanged.

Note that p2d_n now carries the gates of six NORs (about 24 um of gate width in the DAC against
3 um before), while p2d carries about 9 um as before. The phase generator drives both lines with
the same buffer, and phase_block still loads each with its own 140 fF estimate.

caldac_block, from `signoff sim signoff/sabel.toml caldac_block --corner typical,slow,fast -j 2`
on the schematics, before the change (on 7c0b014, run folder build/c0_before) and after it
(build/c1):

| Corner | bit_error_pct before, after | half_error_pct before, after | feedthrough_fc before, after | bit6_sign, half_sign |
|---|---|---|---|---|
| typical | 1.02, 1.20 | 0.13, 0.17 | 0.0014, 0.148 | 1, 1 before and after |
| slow | 0.91, 1.03 | 0.25, 1.37 | 0.0041, 0.239 | 1, 1 before and after |
| fast | 0.92, 1.68 | 0.70, 0.15 | 0.0007, -0.414 | 1, 1 before and after |

The larger spread after the change comes from the bench, not from the plates. The bench takes
each charge as `meas integ` of the summing source's current, a trapezoidal sum over the time
points of currents that ngspice computed with gear, and that sum misses part of the fast edges.
With the NOR the phase edge now reaches every plate through the gate-drain capacitance of its two
phase devices, set or not, so the error changes. We reran the six decks of both run folders by
hand in a scratch folder, with the charge taken instead from a current-controlled source into a
capacitor, which ngspice integrates with the same method as the circuit. Every bit and the half
unit then came within 0.004 % of its replica at every corner for both drivers, and the charge
with no bit set stayed within 0.0004 fC. So the 1 % deficit recorded when the bench was written
(under Block benches above) is also this integration error and not a voltage coefficient, which
the kit's cmim_core model does not have. The bench was left as it is.

In the whole converter the typical calibration from +1.5 pF
(`signoff sim signoff/sabel.toml calibration --corner typical --at offset=1.5p --samples 0`,
schematics with the drawn front end, OTA and comparator extracted) kept its residual, and the
run got cheaper. Each figure is from one run on one thread, made one after the other on this
machine but not under an identical load.

| Run | residual_ff | points_per_us | Transient analysis time |
|---|---|---|---|
| AND gates (7c0b014, build/c3_before) | 1.411 | 580.7 | 332.9 s |
| NOR2 (build/c3) | 1.415 | 574.6 | 311.9 s |

The benches that load the summing node with the DAC moved very little (`signoff sim
signoff/sabel.toml ota_stability model --corner typical -j 2`, before in build/c2_before and
after in build/c2). The main loop's phase margin went from 77.19 to 77.15 degrees in phase 1 and
from 78.08 to 77.96 in phase 2. The model's resolution went from 0.1713 to 0.1728 fF and its
leakage stayed at 0.0396 %.

### Comparator offset over mismatch

`make comp_offset` ran comp_block at typical over 30 mismatch samples (seeds 1 to 30) on the
schematic comparator, on the tree of aa9bcb1 (build/runs/comp_offset). The offset is -0.03 mV
on average with a standard deviation of 2.79 mV, from -5.82 to +6.62 mV. A search step
integrates six cycles before its decision, so an offset Vos at the integrator output moves the
decision by Vos·CI/(6·VDDA) of capacitance, 0.69 fF per mV. Three standard deviations are 5.8 fF
and the worst sample 4.6 fF of the 40 fF that the calibration residual may reach.

### Crossings

`make crossings` runs each block's shortest bench at the seven crossings of
crossings/sabel_crossings.toml, with the front end, OTA and comparator extracted (run folder
build/crossings of commit 6218087 plus the pending list). Every bench ran at every crossing, and
only the two cases below miss anything; both stand in signoff/pending. The comparator and front
end were drawn again later (see the drawn blocks above), so their columns here belong to the
earlier drawings; `make crossings` was not run again on the new ones.

| Crossing | OTA gain, dB | Main / booster margin, deg | Comparator decision, ns (cm 0.4) | Comparator offset, mV | Non-overlap, ns | DAC bit error, % |
|---|---|---|---|---|---|---|
| ss 70 C 1.08 V | 68.1 | 75.7 / 78.2 | 3.48 (4.45) | -1.04 | 17.2 | 0.93 |
| ff 70 C 1.08 V | 69.4 | none: mirror 1.4 mV out of saturation | 2.41 (3.04) | -1.84 | 13.8 | 0.93 |
| ff 0 C 1.32 V | 75.8 | 76.9 / 78.9 | 1.52 (1.93) | -1.74 | 13.0 | 0.99 |
| ss 0 C, bcs passives | 70.7 | 75.4 / 77.4 | 3.59 (8.19) | -0.64 | 14.9 | 0.75 |
| ff 70 C, wcs passives | 73.5 | 76.8 / 79.2 | 1.64 (1.95) | -2.14 | 15.3 | 0.99 |
| tt, bcs passives | 72.7 | 76.1 / 78.7 | 2.32 (2.51) | -1.44 | 13.7 | 0.95 |
| tt, wcs passives | 72.9 | 77.2 / 78.7 | 2.24 (2.65) | -1.44 | 16.2 | 0.93 |

The phase generator had no first-phase or en-low error anywhere, the DAC's bit 6 and half unit
kept their signs, and the comparator made no decision error or glitch. The phase-2 margins are
within 1.3 degrees of the phase-1 ones in the table.

### Simulator stops

- **"Timestep too small" near the clock edges, again.** Every converter run of the changed
  circuit tried stopped within 30 to 125 us, at a step of delmin/8 with no trouble node, mostly
  within a nanosecond of the clock source's corner at a falling edge: typical from +0.25 pF at
  41.0 us with reltol 1e-3 and with 1e-4, typical calibration at 34.0 us with 1e-4, slow from
  -0.4 pF at 21.53 us. On that typical run each of these still stopped, at another time: an
  ideal resistor in one delay, the MIM delay capacitors back, the old vcom divider, the
  schematic front end, the schematic OTA, the old host sources, the clock shifted by 0.1 ns, a
  49 ns maximum step, and hysteresis in the input bridges. A 0.5 % longer delay resistor took the
  slow run past its stop. trtol 2, 3 and 7 stopped sooner at the slow corner (with trtol 2, 1 of
  8 runs to 21.6 us).
- **One change at a time into the landed converter** (typical, +0.25 pF, 137 us, schematics of
  the last landed commit f3af4a3 with one piece swapped in, each run once, outside the repository and outside CI):
  the new phase generator alone stopped at 31.0 us; the comparator without its wire loads, the
  logic with the check step, and reltol 1e-3 each ran all 137 us. The run with the extracted
  front end and OTA was stopped unfinished to free the machine. With the landed phase generator
  and all three blocks extracted, the typical conversion ran (0.80 %, wake-up 2.50 us,
  settle_tail_mv 0.105) but the slow one from -0.4 pF stopped at 61.0 us and the fast one from
  +0.25 pF at 115.5 us.
- **What stands.** The clean-clone `.ci/run` of dc73927, with the landed phase generator, the
  blocks' schematics without their wire loads, the lower vcom divider and reltol 1e-3, stopped in
  the typical conversion from +0.25 pF at 111.5 us ("trouble with node ibias") and in one
  mismatch sample of the typical calibration at 73.5 us. The converter rows therefore simulate
  the circuit as it landed: the landed phase generator, the schematics with their wire loads,
  the landed vcom divider and reltol 1e-4. LVS of the drawn blocks compares against build/lvs,
  the same netlists less their estimated loads. The cause is in the next section.

### Cause of the simulator stops

The runs below were made outside the repository and outside CI on the tree of aa9bcb1, with the front end, OTA and
comparator extracted (the layout keys of 6218087 added to signoff/sabel.toml), reltol 1e-3 and
`noopiter` (see the operating point below). Each stop is reproducible: the same deck run again
stopped at the same time.

| Run | Stop |
|---|---|
| A: slow conversion from -0.4 pF | 36.0 us |
| A with `.options klu` | 21.53 us |
| A with ideal resistors in place of every rppd | 32.53 us |
| B: slow conversion from +0.25 pF | 51.03 us |
| typical conversion from +0.25 pF on dc73927 (schematics, reltol 1e-3, `noopiter`) | 98.02 us |
| slow conversion from -0.4 pF on 6218087 (`noopiter`) | 120.5 us |

- **Every stop is a NaN.** With `set ngdebug`, ngspice reports every node voltage as NaN
  before the message "Timestep too small ... cause unrecorded". The NaN node stops the Newton
  loop without naming a trouble node, which is why the earlier logs named none.
- **The NaN comes from the kit's PSP model.** We preloaded a small library into ngspice that
  unmasks the invalid-operation trap once the operating point is done and prints the faulting
  code and the instance name from the stack. In the five runs we trapped (all but A itself) the
  first invalid operation was a square root of a negative number in psp103.osdi, in a different
  transistor each time (the int_rst inverter of the logic, two comparator devices, the p2d_n
  buffer, a DAC gate). In A with KLU the argument was 1 - 2ψ*/(Vbi - Vjsrh) of the JUNCAP2 SRH
  current, 0.06199724 over 0.06199722, which only rounds negative at a junction voltage of order
  1e8 V.
- **How the iterates get there.** A second preloaded library wrapped the model's evaluation and
  printed the terminal voltages ngspice hands each PSP instance (A with KLU). The steps had grown
  to 4.4 ns in the quiet stretch 33 ns after the rising clock edge, and the next attempt (4.7 ns)
  spans the moment the phase generator's p2 delay node crosses its inverter's threshold. Within
  three Newton iterations the p1 gate and its PMOS stack sit at 4.8 and 5.8 V, by iteration 28
  nodes of the OTA and comparator sit at -96 V and +347 V, and the attempt ends in NaN after
  about 100 iterations. PSP103 in the kit has no Newton limiting, so nothing pulls the
  iterates back.
- **Why the step never recovers.** After a failed attempt ngspice cuts the step by 8 and starts
  again from the last iterate. The built-in device models predict their voltages from the
  accepted history on such a retry, but the OSDI models read the solution vector as it is, here
  NaN. Every retry down to delmin therefore fails in its first iteration, which is why the step
  falls from nanoseconds to delmin/8 in one go, at any step size and with either solver.
- **Why reltol 1e-3 and the extractions stop more often.** Both let the steps grow larger
  before a delayed edge of the phase generator, so more attempts span a whole cascade of logic
  switching. A maximum step bounds that: with 5 ns, A ran through but B stopped at 109.5 us;
  with 2 ns both ran through, at 8.0 and 8.3 s per simulated us with five to seven other runs
  going, which is no faster than reltol 1e-4 with the 50 ns maximum step. So neither a smaller step nor a looser
  tolerance gives the speed-up safely, and the extractions cost more on top (11.7 s per
  simulated us for the typical conversion from -0.4 pF at reltol 1e-4 with seven other runs
  going, against 7.8 s for the schematics in the sitting of the next section with three).
- **The operating point.** At the slow corner the direct Newton solve of the extracted core
  gives NaN in its first iterations (the kit's mux2 alone does this at ss), gmin and source
  stepping fail, and the transient operating point stopped with "timestep too small". With
  `noopiter` ngspice goes straight to gmin stepping, which converged. The rows keep the
  schematics, whose operating point converges by source stepping, so the option is not set.
- **What would fix it.** A model or simulator that limits the Newton step of PSP, or that
  restarts a failed attempt from the accepted solution, would end these stops. Neither is ours
  to change, so the converter rows stay at reltol 1e-4 on the schematics, which ran through in
  every clean-clone run at that tolerance so far, and the extracted core and the speed-up stay
  open in signoff/pending.

## Extracted core in the converter rows

From commit 81b4256 on, every row of signoff/sabel.toml simulates the extractions of the front
end, OTA and comparator (capacitance only), and the nets between blocks carry their estimated
wire loads at the top level. The converter decks run at reltol 1e-3 with a 10 ns maximum step,
KLU and `noopiter`.

### Phase generator without RC delays

- **The RC delays let the steps grow into the next switching.** The old generator delayed each
  edge through rppd into a MIM (about 12 ns) and a plain inverter, so ngspice grew its steps on
  the slow ramp and one step then spanned the inverter's switching and the cascade behind it
  (p2d, the strobe, the comparator). In the kit's PSP model, which has no Newton limiting, such a
  step can diverge to NaN (cause of the simulator stops, above). Each delay is now a chain of
  weak inverters with gate edges: nmos 0.15/0.13 um and pmos 0.15/2.3 um for the four-stage
  chains that set the non-overlap (p1x, p2x), pmos 0.15/2 um for the two-stage chains of the
  sampling switch and the strobe (sd, std), and six stages with pmos 0.15/3 um for en. Only the
  pmos are long, because a long nmos leaks more at the fast corner: a first cut with 1 um nmos
  drew 78 nA with en low at fast against 23 nA for the old generator, and the cell now draws
  21.5 nA. p1d and p1d_n are gone, and p2 is held off by p1x, a delayed copy of p1 inside the
  cell. The cell has 110 transistors.
- **en's delay must outlast an early en.** With an en chain of 4.5 ns the strobe fired when en
  rose 5 ns before a falling clk edge (phase_block's early case, typical and fast), because the
  strobe latch is armed while clk is high. The six-stage chain of 3 um pmos gives about 9 ns.
- **The non-overlap at ff, 0 C, 1.32 V** was 1.98 ns with 2 um pmos in the four-stage chains,
  under the 2 ns aimed at, and is 2.48 ns with 2.3 um.
- **The ss operating point.** The direct Newton solve of the new cell diverged at the slow corner,
  so phase_block takes `noopiter`, as the converter decks do.

The margins, from `signoff sim crossings/sabel_crossings.toml phase_block --corner ... -j 2` on
the tree of 81b4256 (schematic of the cell), in ns and nA; the rows hold the
non-overlap to 2 ns, the switch-to-plate time to 1 ns, the sampling switch to 0.5 ns ahead of
the strobe and the settling to 20 ns at the three corners:

| Corner | Non-overlap | Switch to plate | samp to strobe | strobe to p2 | Settle after a clk edge | First phase errors | en-low errors | Current with en low, nA |
|---|---|---|---|---|---|---|---|---|
| typical | 3.63 | 3.53 | 1.61 | 3.07 | 11.93 | 0 | 0 | 1.42 |
| slow | 4.94 | 4.81 | 2.18 | 4.11 | 16.38 | 0 | 0 | 0.17 |
| fast | 2.88 | 2.85 | 1.26 | 2.64 | 9.71 | 0 | 0 | 21.55 |
| slow_hot | 5.88 | 5.74 | 2.58 | 4.85 | 19.17 | 0 | 0 | 0.60 |
| fast_hot_low | 3.94 | 3.86 | 1.74 | 3.48 | 13.10 | 0 | 0 | 16.66 |
| fast_cold_high | 2.48 | 2.43 | 1.11 | 2.22 | 8.34 | 0 | 0 | 4.73 |
| slow_cold_bcs | 4.94 | 4.83 | 2.18 | 4.12 | 16.34 | 0 | 0 | 0.20 |
| fast_hot_wcs | 2.86 | 2.84 | 1.26 | 2.63 | 9.72 | 0 | 0 | 21.51 |
| typical_bcs | 3.63 | 3.53 | 1.61 | 3.07 | 11.91 | 0 | 0 | 1.46 |
| typical_wcs | 3.62 | 3.52 | 1.61 | 3.06 | 11.93 | 0 | 0 | 1.47 |

Settle is the time from a clock edge to the last phase edge that it sets off, the later of the
two edges (the strobe's fall after the falling edge).

### Simulator stops on the extraction

- **A stop inside the clock's ramp.** With the new phase generator, the fast calibration from
  +1.5 pF stopped at 52.0006 us, 0.6 ns into the 2 ns ramp of a falling clock edge (`signoff
  sim signoff/sabel.toml calibration --corner fast --at offset=1.5p --samples 0` on the tree of
  81b4256 before the clock change). We found the step with a small library preloaded into
  ngspice, kept outside the project, which unmasks the invalid-operation trap after 30 s of CPU
  and, when it fires, reads the simulation time from the model's arguments: the first invalid
  operation was in the kit's psp103.osdi, in an attempt that ended at 52.0014 us. ngspice had
  grown its step to 0.8 ns inside the ramp, and that step spanned the switching of the host's
  clock inverter and the phase generator behind it. The host's clock ramps are now broken into
  0.25 ns segments, whose corners are breakpoints, so no step inside a ramp is longer than
  0.25 ns. Both fast calibrations then ran (6.43 and 8.42 fF).
- **A stop in CI, rerun.** In the `.ci/run` of 2a282e6, the third mismatch sample of the typical
  calibration from +1.5 pF stopped at 51.0126 us and ran through on its rerun with a 2 ns
  maximum step (residual 1.92 fF). We ran its deck again with the 10 ns step under the trap
  library above, and the first invalid operation is in psp103.osdi, in the attempt from
  51.0126 us that ended at 51.01287 us, so the stop is reproducible. That is a step of 0.27 ns,
  12.6 ns after the falling clock edge, which is 0.7 ns after the strobe's fall has begun, while the
  comparator resets. So a long step is not the cause here. We think that a node of the reset
  moves so fast that Newton's first iterate from the last solution overshoots, and the kit's
  PSP has no limiting to pull it back, but we did not find the node, and the stop is not
  mended. It stands in signoff/pending as `converter_stop_comparator_reset`.
- **Settings side by side.** The first 30 us of the typical conversion from -0.4 pF, extracted
  core, reltol 1e-3, 10 ns maximum step (decks copied from the run folder of `signoff sim` on
  81b4256 with the transient cut to 30 us, four runs at once). The last column compares the
  integrator output 3 ns before each rising clock edge from 5.5 us on, and every run kept the
  same 24 bits:

  | Deck | CPU | Time points | Integrator against the first deck |
  |---|---|---|---|
  | pulse clock, Sparse 1.3 | 134.6 s | 14,269 | |
  | KLU | 128.2 s | 14,285 | 0.013 mV |
  | `set xtrtol=3` | 105.8 s | 10,294 | 0.28 mV |
  | clock ramps in 0.25 ns segments (run later, beside the two fast calibrations) | 123.6 s | 15,630 | 0.026 mV |

  KLU and the segmented ramps are kept. xtrtol 3 is not, because it moved the integrator by
  0.28 mV, the charge of 1.2 fF of input in one cycle, where the resolution row is 1 fF.
- **strobe_step_mv read p2's opening.** The measurement read the integrator 4 ns after the
  strobe, which the old generator held well ahead of p2 opening. The strobe now comes about
  3 ns before p2 opens, so the reading took the first millivolts of phase 1 (2.0 mV at slow).
  It now reads 1 ns before p2 opens, and its test catches a swapped strobe edge by that rule.

### Planted faults on the extraction

- **The booster fault read as a crash.** Both circuit faults now change the schematic and the
  layout alike, because the rows simulate the extraction. With the booster's input on the wrong
  fold node in the drawn OTA, the model's fit stopped at every corner on UNSETTLED = 0.043 to
  0.045, outside its bound of -0.01 to 0.01, so loop_leakage gave no value, and a crash is no
  catch. The bound was far inside the range that the model's charge term, (1 - UNSETTLED)
  times the plates' charge, describes. It is now -0.05 to 0.5, the fit of the landed circuit
  gives -0.00015 to 0.00097, and the fault reads 1.18 to 1.55 % of leakage a cycle against the
  row's 0.5 % (`signoff sim signoff/sabel.toml model --corner typical,slow,fast` on a patched
  copy of ed9b637). More than half of the step missing still stops the fit.

### Whole-converter runs on the extraction

`make runs` on the tree of 4100f6c (the commit with the NOR2 DAC drivers; build/runs), with
`-j 3`, `-j 2` and `-j 1` for its three groups and the kept-trim run beside them, eight runs at
once on this 8-core machine. Every run has the front end, OTA and comparator extracted, reltol
1e-3, a 10 ns maximum step, KLU, `noopiter` and the segmented clock ramps. The CPU column is
ngspice's own transient analysis time. None of the 18 runs stopped, and none was rerun.

| Run | Simulated, us | Maximum step | Points per us | CPU, s | CPU per us, s | Stop and rerun | Figure |
|---|---|---|---|---|---|---|---|
| calibration/fast_offset_-1.7p | 70 | 10n | 572 | 318 | 4.55 | none | residual_ff 8.424 |
| calibration/fast_offset_1.5p | 70 | 10n | 569 | 322 | 4.60 | none | residual_ff 6.439 |
| calibration/slow_offset_-1.7p | 70 | 10n | 570 | 342 | 4.89 | none | residual_ff 14.6 |
| calibration/slow_offset_1.5p | 70 | 10n | 572 | 335 | 4.79 | none | residual_ff 7.478 |
| calibration/typical_offset_-1.7p | 70 | 10n | 578 | 323 | 4.61 | none | residual_ff 12.77 |
| calibration/typical_offset_-1.7p_sample_1 | 70 | 10n | 579 | 340 | 4.85 | none | residual_ff 13.18 |
| calibration/typical_offset_-1.7p_sample_2 | 70 | 10n | 574 | 343 | 4.90 | none | residual_ff 6.975 |
| calibration/typical_offset_1.5p | 70 | 10n | 575 | 316 | 4.52 | none | residual_ff 1.415 |
| calibration/typical_offset_1.5p_sample_1 | 70 | 10n | 576 | 322 | 4.60 | none | residual_ff 2.716 |
| calibration/typical_offset_1.5p_sample_2 | 70 | 10n | 575 | 331 | 4.73 | none | residual_ff 2.298 |
| conversion/fast_cdiff_-0.4p | 134 | 10n | 573 | 613 | 4.57 | none | error_pct 0.1817 |
| conversion/fast_cdiff_0.25p | 134 | 10n | 577 | 625 | 4.66 | none | error_pct 0.3747 |
| conversion/slow_cdiff_-0.4p | 134 | 10n | 581 | 671 | 5.01 | none | error_pct 0.2539 |
| conversion/slow_cdiff_0.25p | 134 | 10n | 586 | 642 | 4.79 | none | error_pct 0.1343 |
| conversion/typical_cdiff_-0.4p | 134 | 10n | 580 | 627 | 4.68 | none | error_pct 0.1796 |
| conversion/typical_cdiff_0.25p | 134 | 10n | 586 | 632 | 4.72 | none | error_pct 0.7959 |
| calibration/slow_offset_0.05p | 70 | 10n | 567 | 326 | 4.65 | none | residual_ff 16.34 |
| wake_kept_trim/typical | 231 | 10n | 551 | 1029 | 4.45 | none | error_pct 0.7959 |

The conversions cover both inputs at every corner, the typical calibrations both offsets with
two mismatch samples each (seeds as signoff draws them for `--samples 2`), and the corner
calibrations both offsets at slow and fast. The last two rows are the recorded runs of the plan's
review: the slow calibration from +50 fF ends 16.3 fF from its offset, and after 20 us of
power-down with CS stepped by +0.25 pF the conversion with the kept trim meets its row from
0.5 us after the second rising edge of en.

### CPU time, before and after

The first 30 us of each converter bench, five runs at once in one sitting, with en at 5 us in
all five (the decks of this tree moved back from 2 us for the comparison) and the transient cut
to 30 us in decks copied from `signoff sim` run folders:

| Bench | Tree and settings | CPU | Time points | CPU per simulated us | Points per us |
|---|---|---|---|---|---|
| conversion, typical, +0.25 pF | 05a4cc4: schematics, reltol 1e-4, 50 ns | 175.1 s | 30,773 | 5.84 s | 1,026 |
| calibration, typical, +1.5 pF | 05a4cc4 | 179.2 s | 31,046 | 5.97 s | 1,035 |
| conversion | 4100f6c: extractions, reltol 1e-3, 10 ns, KLU, segmented clock ramps, NOR2 DAC | 123.0 s | 15,804 | 4.10 s | 527 |
| calibration | 4100f6c | 124.3 s | 15,536 | 4.14 s | 518 |
| conversion with the old phase generator | 4100f6c with 05a4cc4's sabel_phase (RC delays, p1d) | 137.2 s | 17,212 | 4.57 s | 574 |

power_down at fast, whole runs of 36 us beside `make runs`: 89.1 s on 05a4cc4 (2.47 s per
simulated us, 158.3 nA) and 75.4 s on 4100f6c (2.09 s, 313 points per us, 146.9 nA).

Against 05a4cc4 the converter benches cost 30 % less CPU per simulated microsecond with the
extracted core in them, and the runs are shorter (134 us and 70 us against 137 and 76). The new
phase generator alone takes 10 % off the CPU and 8 % off the time points of the same circuit.
Eight runs at once cost 10 to 20 % more per simulated microsecond than five (4.5 to 5.0 s in the
table of `make runs` above). The aim of 150 min of CPU for the whole `.ci/run` is not met: the six conversions
and fourteen calibrations of CI take about 140 min on their own at these rates (CI's own figures
are in the last section).

Two more ways to cut the time were tried and dropped. The OTA drawn with fewer, wider fingers
(from 125 extracted instances to 55) lost up to 24 dB of gain, because the kit's model gives a
different current per micron at each finger width, so the mirrors lose their ratios (drawn
blocks, above). `set xtrtol=3` took 21 % off but moved the integrator by 0.28 mV (simulator
stops on the extraction, above).

## CPU time of the converter runs

The converter benches stay at reltol 1e-4 with ngspice's trtol of 1, as they landed (see the
simulator stops above). Measured on this 8-core machine, one thread a run, with 8 to 13 other runs going at once:

| Run | Circuit | Options | Simulated | Time | Per simulated us |
|---|---|---|---|---|---|
| typical conversion, +0.25 pF (10:20 sitting, beside the first trials) | f3af4a3 | reltol 1e-4 | 137 us | 18 min 47 s | 8.2 s |
| the same (12:07 sitting, beside the one-change runs) | f3af4a3 | reltol 1e-3 | 137 us | 9 min 9 s | 4.0 s |
| first 12 us of the typical conversion, four at once | f3af4a3 | reltol 1e-4 | 12 us | 54.0 s, 9,091 points | 4.5 s |
| the same | f3af4a3 | reltol 1e-3 | 12 us | 31.4 s, 4,409 points | 2.6 s |

The two long runs were not made in one sitting, but under a similar load, and the 12 us pair ran
side by side. reltol 1e-3 halves the time points and takes 45 to 50 % off the time. Beside the
reltol 1e-4 run, the same typical calibration from +1.5 pF read 1.15 fF at reltol 1e-3; its
reltol 1e-4 twin stopped at 34.0 us (above), so that comparison is missing, and so is the density
comparison of the typical conversion, whose reltol 1e-4 twin of the changed circuit stopped at
41.0 us. Over the first 12 us at typical the integrator output at the end of each phase 2 stayed
within 0.010 mV of the reltol 1e-4 run, with the same bits.

The aim was twice the speed with the extracted core. With the schematics reltol 1e-3
gives a factor of 1.7 (12 us) to 2.05 (137 us); with the extracted core the runs were slower (41 us of the typical
conversion took 6 min 8 s under the same load) and stopped at two corners, so the aim is not met.

The host sources got their second rising edge of en back (t_on2, for the recorded run with the
kept trim). Every converter bench sets t_on2 after its end, so the change adds no breakpoint. In
one sitting, with three other runs going, the typical conversion from +0.25 pF took 1,088 s on
the changed tree and 1,074 s on aa9bcb1 (7.9 and 7.8 s per simulated us), and the two waveform
files were byte for byte the same.

| Run (16:02 sitting) | Circuit | Options | Simulated | Time | Per simulated us |
|---|---|---|---|---|---|
| typical conversion, +0.25 pF | aa9bcb1 | reltol 1e-4 | 137 us | 1,074 s | 7.8 s |
| the same | aa9bcb1 with the second en edge | reltol 1e-4 | 137 us | 1,088 s | 7.9 s |

The clean-clone `.ci/run` of 8f4f7ec (the tree of this change) took 40.2 min on 8 cores with an
empty HOME, against 35.4 min for 82792a1. Its six conversions took 1,018 to 1,063 s each, its 14
calibrations 563 to 617 s and power-down 112 s, with eight runs at once, about 244 min of run
time in all. On a 2-core machine that is some 122 min if the runs there are no faster than here
with eight at once, so the CI limit of 120 min is already at risk before the extracted core or
the loop model adds anything.

The conversion bench now runs as a command (python3 -m sabel.conversion_bench) that composes
the same deck as signoff did, with the same netlist, and then fits the loop model at its corner
(about 40 s of block decks) and runs it (under a second). In one sitting with the model's plot
runs going, the typical conversion from +0.25 pF took 1,139 s in all on this tree, against 1,074
and 1,088 s for the deck alone on aa9bcb1 and 8f4f7ec in the 16:02 sitting above, and its figures
were those of 8f4f7ec (0.0146 %, wake-up 1.50 us, 73.15 uW). The transistor part is unchanged at
about 7.9 s per simulated us; the fit adds about 0.3 s per simulated us of the 137 us run.

The clean-clone `.ci/run` of 92d6ad7, with the model bench, the logic bench, the flow and the
conversion as a command bench, took 37.6 min on 8 cores with an empty HOME, and 233 min of CPU,
against 40.2 min for 8f4f7ec; that of 01f510a (the flow's constraints changed) took 37.9 min and
235 min of CPU, with the same figures. On a 2-core machine that CPU alone is about 117 min, so
CI's 120 minutes would not hold there; the converter runs are still the cause, and `converter_speed` in
signoff/pending stays open.

## CPU time of the last landed run

The clean-clone `.ci/run` of 2a282e6, with an empty HOME and a copy of shared beside it, passed
(rc 0) in 33.1 min on this 8-core machine and used 214 min of CPU (user and system time of the
whole run, from `/usr/bin/time`), against 37.9 min and 235 min for 01f510a. sabel ended SIGNOFF
OPEN with range_low_capacitance_corner its only failing row, the three planted faults were
caught, and sabel_fe, sabel_ota and sabel_comp ended SIGNOFF PASS. Each converter run below is
ngspice's transient analysis time from its run folder, with eight runs going at once:

| Bench | Simulated | Runs | CPU of one run | Per simulated us |
|---|---|---|---|---|
| conversion (whole converter, each corner and input, with the model's fit after it) | 134 us | 6 | 765 to 837 s | 5.7 to 6.2 s |
| calibration (each corner, offset and mismatch sample) | 70 us | 14 | 399 to 451 s | 5.7 to 6.4 s |
| the same, the one run that stopped and was rerun with a 2 ns step | 51 us, then 70 us | 1 | 614 s, then 591 s | |
| power_down (fast) | 36 us | 1 | 97 s | 2.7 s |

With eight runs at once each run costs about a third more than with five (4.1 s per simulated us
in the side-by-side sitting above), so the CPU that a 2-core machine would spend is lower than
these figures. The transient analyses of the converter runs add up to 197 of the 214 min. The aims of 30 min on 8 cores
and 150 min of CPU are not met, and `converter_speed` stays in signoff/pending.

To see what a 2-core machine does, the same `.ci/run` was made on a clean clone of d1c6b15
(documents changed only) under `taskset -c 0,1`, so that signoff ran two jobs at once. It passed
(rc 0, the same verdicts) in 89.7 min of wall time and 177 min of CPU, inside CI's 120 min. Its
conversions took 639 to 738 s each and its calibrations 326 to 430 s, and the same mismatch
sample stopped at the same time and ran through on its rerun.

## Comparator budget and phase-1 recovery

The figures in this section come from `signoff sim` and `signoff run` on the commits named, with
the comparator, front end and OTA extracted unless a line says otherwise. The phase generator
is always its schematic.

### Comparator

- **Where the bit is used.** The comparator fires at the strobe, a few ns after the rising clock
  edge, and the bit is first taken at the falling clock edge, where sabel_ctrl registers it as
  dout. The CQ latch of the front end closes 0.6 to 1.3 ns later, when p1 falls. phase_block
  (4777dc6, schematic) gives the time from the strobe to those edges:

  | Corner | Strobe to falling clk edge, ns | Strobe to p1 falling, ns |
  |---|---|---|
  | typical | 497.34 | 498.18 |
  | slow | 496.26 | 497.49 |
  | fast | 497.93 | 498.58 |
  | ss 70 C 1.08 V (slowest) | 495.79 | 497.07 |
  | ff 0 C 1.32 V (fastest) | 498.15 | 498.75 |

  We synthesised sabel_ctrl with Yosys (read_slang, synth, dfflibmap and abc on the kit's slow
  Liberty) and timed it with OpenSTA on an ideal clock. From the comp_bit port to the dout
  register the input mux and the setup take 0.227 + 0.202 = 0.43 ns with the slow Liberty
  (1.08 V, 125 C) and 0.114 + 0.074 = 0.19 ns with the fast one (1.32 V, -40 C). The setup of
  sg13g2_dlhq_1 to GATE falling is 0.218 and 0.099 ns. The comparator therefore has 495.4 ns at
  the slowest corner and 498.0 ns at the fastest, where the plan held it to 5 ns. The
  decision_budget row holds the 1 uV decision to 495 ns. Note that the CQ latch is transparent in
  phase 1, so a bit that came late in phase 1 would move CQ's plate there, and the front end would
  have to settle that step before p1 opens. In fe_block the bit rises 181 ns into a phase 1, and
  the integrator step that follows (-60.79 mV at typical) lies within the 0.2 mV spread of the
  steady bit-1 steps (-60.58 and -60.39 mV).
- **Decision time against input.** comp_block now makes two decisions per run 1 us apart with
  1 kOhm sources, finds the trip of the second one by bisection to 1 nV, and times decisions
  1 mV, 100 uV, 10 uV and 1 uV beyond it. With 10 MHz decisions, as in the offset search, the
  hold capacitors had not settled from the previous kickback at the slow corner, and the outcome
  was not monotonic below about 10 uV. Below 100 uV each decade adds the same time, and the
  bench prints no figure when it does not, so the regeneration time constant is the added time
  over ln 10. At the slow corner it is 301 ps at a common mode of 0.5 of vdda and 618 ps at 0.4,
  where the input pair carries little current and the latch regenerates from starved sources.
- **Decisions are timed at reltol 1e-6.** At the configuration's 1e-4 a 1 mV decision at 0.4 of
  vdda came out 5 % early (2.838 ns at slow against 2.953, 2.980 and 2.986 ns at 1e-5, 1e-6 and
  1e-7) and a 1 uV decision 9 % early, so the decision parts of comp_block run at 1e-6. On the
  landed drawing (a944c11, slow) that moved the 1 mV decision at 0.4 of vdda from 5.29 to 5.60 ns.
- **The decision at 0.4 of vdda missed 5 ns at the slow corner.** On the landed drawing it took
  5.60 ns. The x nodes carry 11.8 fF of wiring, 3.5 fF of it between x_p and x_m. In trials that
  edited the extracted netlist (comp_block of 0d66c6d run at reltol 1e-6, slow, common modes 0.5
  and 0.4), halving every x wiring capacitor gave 4.89 ns, removing the x_p to x_m coupling alone
  5.09 ns, and removing all x wiring 4.20 ns. Extracting the core with the set-reset latch cut
  off left 6.3 to 6.5 fF on each x node, 2.5 fF of it x_p to x_m inside the core, so no placement
  of the set-reset latch's input gates reaches 5 ns alone. Three attempts were drawn, each
  checked by DRC and LVS and timed at slow on its extraction with the same deck:

  | Attempt | Change | x wiring, fF | 1 mV at 0.4 of vdda, ns | Offset at 0.5 of vdda, mV | Kept |
  |---|---|---|---|---|---|
  | landed (a944c11) | | 11.8 | 5.60 | -0.15 | |
  | 1 | the four x input columns of the set-reset latch beside the latch core, x tracks 8 um shorter | 11.5 | 5.59 | -2.34 | no: NWell width error, 2 mV of systematic offset from uneven neighbours |
  | 2 | input pair at L=0.8u instead of 0.5u | 11.8 | 5.16 | -0.15 | on the way |
  | 3 | 2, with the latch nmos at L=0.35u and a 20u tail in four fingers | 11.9 | 4.95 | -0.15 | yes (99e4418) |

  An input pair at L=0.35u took 6.94 ns, at 0.7u 5.20 ns and at 1.0u 5.28 ns, so the kit's nmos
  has its lowest threshold near L=0.8u, and the larger gate area costs speed beyond it. `signoff
  run signoff/sabel_comp.toml` on 99e4418 passes DRC, LVS, extraction and both rows.
- **Offset and kickback of the resized comparator.** Over 16 mismatch samples at typical (seeds
  1 to 16, comp_block without the input sweep, extraction), the offset is -0.28 mV on average
  with a standard deviation of 2.11 mV (-3.73 to +3.68 mV), against -0.37 and 2.66 mV for the
  landed comparator on the same seeds. The larger input gates raise the kick seen at the sources
  through 20 and 100 kOhm from 10.6 to 11.8 mV to 14.6 to 16.5 mV (inp) and from 32.9 to 34.3 mV
  to 44.0 to 47.0 mV (inm), while what reaches the integrator side within 100 ns of the strobe
  grows only from 95.6 to 98.8 uV to 97.4 to 101.6 uV.
- **Decision times over the corners.** comp_block on 99e4418, the three corners from `signoff run
  signoff/sabel_comp.toml` and the crossings from `signoff sim crossings/sabel_crossings.toml
  comp_block`. The margin is the budget (strobe to the falling clk edge less the slow Liberty's
  0.43 ns, at every corner) less the worse 1 uV decision.

  | Corner | 1 mV, cm 0.5 / 0.4, ns | 1 uV, cm 0.5 / 0.4, ns | tau, cm 0.5 / 0.4, ps | Offset, cm 0.5 / 0.4, mV | Margin, ns |
  |---|---|---|---|---|---|
  | typical | 1.871 / 2.188 | 3.003 / 4.538 | 152 / 268 | -0.146 / -0.047 | 492.4 |
  | slow | 2.811 / 4.950 | 4.997 / 9.057 | 301 / 618 | -0.146 / -0.047 | 486.8 |
  | fast | 1.403 / 1.777 | 2.226 / 3.027 | 118 / 177 | -0.146 / -0.146 | 494.5 |
  | ss 70 C 1.08 V | 2.881 / 3.723 | 4.950 / 7.249 | 264 / 433 | -0.097 / -0.047 | 488.1 |
  | ff 70 C 1.08 V | 1.989 / 2.507 | 3.157 / 4.183 | 167 / 234 | -0.146 / -0.047 | 492.6 |
  | ff 0 C 1.32 V | 1.268 / 1.407 | 1.998 / 3.024 | 102 / 185 | -0.146 / -0.146 | 494.7 |
  | ss 0 C 1.08 V, bcs | 2.983 / 5.616 | 5.331 / 9.995 | 322 / 626 | -0.146 / -0.047 | 485.9 |
  | ff 70 C 1.32 V, wcs | 1.352 / 1.674 | 2.139 / 2.733 | 113 / 150 | -0.146 / -0.146 | 494.7 |
  | tt, bcs | 1.914 / 2.171 | 3.084 / 4.768 | 156 / 294 | -0.146 / -0.047 | 492.1 |
  | tt, wcs | 1.837 / 2.247 | 2.940 / 4.306 | 148 / 245 | -0.146 / -0.047 | 492.6 |

  The offsets with no mismatch are quantised by the 0.1 mV steps of the search. No decision error
  or glitch of the bit came up at any corner.
- **Margin for metastability.** The loop's state at the strobe lies anywhere within one step
  CQ VDDA / CI of the trip (108 mV at 1.08 V to 132 mV at 1.32 V), so an input below v comes with
  a chance of about v / (CQ VDDA / CI) per decision, and the comparator's own noise (354 uV rms
  at typical, the fit's estimate from .noise) does not make small inputs rarer. At 1 MHz for ten
  years, 3.2e14 decisions, the smallest input to expect is about 0.108 V / 3.2e14 = 3.4e-16 V. At
  the worst corner (ss 0 C, bcs, 0.4 of vdda) 1 uV takes 10.0 ns and tau is 626 ps, so that input
  resolves in 10.0 + 0.626 ln(1e-6 / 3.4e-16) = 23.6 ns. Within the 495 ns budget the comparator
  resolves 1 uV x exp(-(495.4 - 10.0) / 0.626), about 1e-343 V, so a bit that is still
  undecided when it is taken does not occur.

### Front end

- **Recovery in phase 1 after calibration's open-loop excursion.** In a calibration's first
  search steps the residual drives the integrator into a limit through phase 2, so out sits at
  vdda (+1.5 pF) or within 20 mV of ground (-1.7 pF) when p2 opens, and phase 1 must bring it back
  to vcom. fe_block reproduces this after its conversion cycles: CQ still, the half unit on, the
  integrator reset and then four cycles with a residual of +1.5 pF or -1.7 pF, with the phases in
  the generator's order and its shortest phase 1 (486 ns). sabel.post then takes the time from p1
  rising until out stays within 10 mV of its value at the end of phase 1. The bench agrees with
  the whole converter: the typical calibration from +1.5 pF (the calibration bench cut to 14 us
  on 0d66c6d, schematic phase generator, core extracted) recovers in 81 ns to 10 mV and
  137 ns to 1 mV, where fe_block gives 88 and 145 ns, and from -1.7 pF in 133 and 173 ns against
  135 and 186 ns.
- **The recovery takes up to a third of phase 1.** From the high limit the output stays about
  30 mV off for 50 ns before it settles; from the low limit it slews at about 0.3 mV/ns, some
  3.5 uA into the summing node's 11.6 pF, which is about the current of one fold branch of the
  OTA. fe_block on 99e4418 (`signoff sim crossings/sabel_crossings.toml fe_block`, front end and
  OTA extracted; the comparator is not in this bench, a unit MIM stands for its hold capacitor):

  | Corner | From high, 10 mV / 1 mV, ns | From low, 10 mV / 1 mV, ns | p1_recovery_ns | Margin to 486 ns |
  |---|---|---|---|---|
  | typical | 90.3 / 145.2 | 135.4 / 185.6 | 135.4 | 350.6 |
  | slow | 75.9 / 122.3 | 98.8 / 139.1 | 98.8 | 387.2 |
  | fast | 94.0 / 128.4 | 151.9 / 255.9 | 151.9 | 334.1 |
  | ss 70 C 1.08 V | 85.0 / 151.0 | 121.2 / 169.9 | 121.2 | 364.8 |
  | ff 70 C 1.08 V | 86.0 / 134.0 | 131.0 / 204.4 | 131.0 | 355.0 |
  | ff 0 C 1.32 V | 86.2 / 120.7 | 139.1 / 183.2 | 139.1 | 346.9 |
  | ss 0 C 1.08 V, bcs | 75.3 / 123.1 | 95.3 / 134.6 | 95.3 | 390.7 |
  | ff 70 C 1.32 V, wcs | 100.8 / 145.6 | 164.9 / 271.6 | 164.9 | 321.1 |
  | tt, bcs | 88.3 / 136.2 | 130.6 / 179.2 | 130.6 | 355.4 |
  | tt, wcs | 92.7 / 152.8 | 139.2 / 188.9 | 139.2 | 346.8 |

  The phase1_recovery row holds it to a quarter of phase 1 (120 ns) and is missed at eight of the
  ten corners. Phase 1 still settles, because the remaining 320 ns are more than 7 time constants
  of the phase-1 loop (about 25 ns), but the excursion leaves out 0.5 mV below its usual phase-1
  value at the end of the phase (-1.7 pF at typical, the bench and the converter alike), where the
  vcom divider recovers slowly (ota_vcom_settling). The cure is in the OTA's output current, which
  the bias work on the OTA may change, so the row stays as written.

## Crossings of the drawn blocks

The crossing runs simulate the extractions of the drawn front end, OTA and comparator, because
crossings/sabel_crossings.toml includes signoff/sabel.toml with its layout keys (each run
folder's cells.spice carries the three cells as extracted by Magic, with the DAC and the phase
generator as schematics). `signoff sim crossings/sabel_crossings.toml ota_gain ota_stability
comp_block phase_block fe_block caldac_block` ran on ffd1599 at the three corners and the seven
crossings (run folder build/crossings), and fe_block again on 01f826c, where its own phases got
their non-overlap at the falling edge (build/crossings_fe, the same recovery figures). The
crossing ff, 70 C, 1.08 V with bcs passives is `fast_hot_low`.

| Corner | OTA gain, dB | Headroom, mV | main margin, deg (p1, p2) | booster margin, deg (p1, p2) | decision 1 mV, ns (cm 0.5, 0.4) | decision 1 uV, ns | tau, ps | non-overlap, ns | phase settle, ns | p1 recovery, ns | p1 settle to 0.1 mV, ns | DAC bit error, % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 77.8 | -22.707 | 73.8, 74.9 | 73.0, 74.2 | 1.871, 2.188 | 4.538 | 268 | 3.629 | 11.925 | 126.62 | 386.09 | 1.20 |
| slow | 76.3 | -27.637 | 73.6, 74.8 | 71.9, 73.4 | 2.811, 4.95 | 9.057 | 618 | 4.938 | 16.377 | 126.79 | 327.32 | 1.03 |
| fast | 77.0 | -20.455 | 72.6, 73.8 | 73.5, 74.7 | 1.403, 1.777 | 3.027 | 177 | 2.875 | 9.713 | 143.97 | 398.7 | 1.68 |
| ss 70 C 1.08 V | 67.5 | -43.769 | 72.9, 74.0 | 72.4, 73.9 | 2.881, 3.723 | 7.249 | 433 | 5.884 | 19.17 | 110.97 | 405.67 | 1.05 |
| ff 70 C 1.08 V, bcs | 66.9 | -50.529 | 71.9, 73.3 | 73.3, 74.7 | 1.989, 2.507 | 4.183 | 234 | 3.937 | 13.101 | 121.39 | 390.33 | 1.58 |
| ff 0 C 1.32 V | 81.6 | -15.772 | 73.8, 74.8 | 73.3, 74.4 | 1.268, 1.407 | 3.024 | 185 | 2.485 | 8.338 | 130.33 | 355.27 | 1.53 |
| ss 0 C 1.08 V, bcs | 76.0 | -27.59 | 72.3, 73.8 | 71.9, 73.6 | 2.983, 5.616 | 9.995 | 626 | 4.942 | 16.345 | 124.39 | 299.56 | 1.03 |
| ff 70 C 1.32 V, wcs | 77.3 | -20.474 | 74.0, 74.9 | 73.5, 74.5 | 1.352, 1.674 | 2.733 | 150 | 2.861 | 9.72 | 160.51 | 423.68 | 1.78 |
| tt, bcs | 77.7 | -22.693 | 73.1, 74.3 | 73.0, 74.3 | 1.914, 2.171 | 4.768 | 294 | 3.631 | 11.914 | 119.6 | 371.96 | 1.28 |
| tt, wcs | 77.9 | -22.719 | 74.5, 75.4 | 73.0, 74.2 | 1.837, 2.247 | 4.306 | 245 | 3.619 | 11.928 | 133.33 | 398.94 | 1.19 |

Every row of these benches holds at every crossing except two. `ota_headroom` is negative
everywhere (section OTA above), with the least at the hot 1.08 V crossings, where the output
cascode at the low end of the gain window sets it. `phase1_recovery` misses its 120 ns at eight
of ten (section Front end above). The comparator's 1 mV decision at 0.4 of vdda takes 5.62 ns
at ss, 0 C, 1.08 V with bcs passives, over the plan's 5 ns, which the decision_time row asks at
the slow corner (4.95 ns there), while its budget to the first use of the bit is 495 ns. The
OTA's gain over the wider window is 66.9 dB at worst, where the landed OTA read 61.5 dB over the
same window. The DAC bench's bit errors (1.0 to 1.8 %) are the bench's own integration error
(section Calibration DAC above).

## CI on a fresh machine, the logic's power and the records

- **CI's Python.** `.ci/run` installed NumPy and pytest with pip into the first python3 on
  PATH. On a machine whose first python3 is the system's own, pip refuses that as an externally
  managed environment (checked here with /usr/bin/python3 first on PATH). `.ci/run` now installs
  python3-venv from apt, makes build/venv with the first python3, installs the two packages there
  and puts build/venv/bin first on PATH, so every bench's python3 is that environment's. It also
  stops when PDK_ROOT, FLOW_HOME or PYTHON_EXE is not set, where it used to fall back to this
  machine's folders.
- **Power of the logic.** The logic runs in Icarus and draws nothing in the converter runs. The
  flow's final report now also reports power at the converter's activity, with the host's
  inputs still and the comparator's bit changing once a cycle, on the extracted parasitics
  (flow/sabel_ctrl/corner_reports.tcl, read by python3 -m sabel.flow_report). On the flow of
  96e04f0 the logic draws 1.94 uW with the slow Liberty (1.08 V, 125 C) and 2.81 uW with the fast
  one (1.32 V, -40 C), two thirds of it in the 28 flip-flops and a quarter in the clock tree.
  These are estimates of the flow, not simulations.
- **Part frames.** The host decoder dropped the bits after the last whole frame without a word.
  It now refuses a stream that does not hold 2M + kM bits, and every caller already passes whole
  frames.
- **Side by side.** The tracking bias and the resized comparator change the whole-converter
  runs, so the typical conversion from +0.25 pF was run on 0d66c6d and on 01f826c in one sitting,
  with six crossing runs beside them at first (`signoff sim signoff/sabel.toml conversion
  --corner typical --at cdiff=0.25p -j 1`, run folders build/sbs_conv):

  | Tree | Transient CPU | Per simulated us | Time points per us | error_pct | settle_tail_mv | strobe_step_mv | Power, uW |
  |---|---|---|---|---|---|---|---|
  | 0d66c6d | 741.6 s | 5.53 s | 586.3 | 0.796 | 0.364 | 0.068 | 71.6 |
  | 01f826c | 737.9 s | 5.51 s | 586.0 | 0.015 | 0.156 | 0.051 | 83.3 |

  The CPU time did not change. The OTA's lower vcom divider takes 9.7 uA more, which is the rise
  in power.

- **No operating point at the slow corner.** The clean-clone `.ci/run` of dd50536 failed: the
  four slow converter runs (both conversions and both calibrations) found no operating point.
  The decks start with en low, where the OTA's bias, fold and mirror nodes (cpr, ref, bpm, cpm,
  tail, f1, f2, x, p1, p2, bt) hang between devices that are all off, and at ss, 0 C their
  leakage is a few fA. noopiter sends ngspice straight to gmin stepping, which failed, and so did
  source stepping. The drawn OTA of 8722110 or the comparator of 99e4418, either one with the
  other block as it landed in 0d66c6d, was enough to make it fail, and the two landed blocks
  together converge (one ngspice run of the slow conversion deck each, cut to 20 ns). More gmin
  steps, source steps, iteration limits, reltol 1e-4 and dropping noopiter or KLU all failed as
  well. `.options rshunt=1e13` (10 TOhm from every node to ground) converges, and 1e14 to 1e16 do
  not. It draws 0.1 pA a volt, about 0.05 fC a cycle from the summing node, some 0.04 fF of
  input. Side by side with the typical conversion from +0.25 pF of 01f826c above (build/sbs_conv
  against build/rs_typ of 6e76a3c), all 131 bits after 3 us are the same, the integrator output
  5 ns before each rising edge is within 0.023 mV, settle_tail_mv reads 0.1563 against 0.1564 mV
  and the time points 586.0 a us in both. The slow conversions and calibrations of 6e76a3c then
  ran through (0.134 and 0.254 %, residuals 7.91 and 14.14 fF). The cure in the circuit is to tie
  those nodes to a rail while en is low, which needs the OTA redrawn once more; it stays open in
  the pending list (`ota_powerdown_nodes`).

## CPU time of the clean-clone run of 6e76a3c

The clean-clone `.ci/run` of dd50536 failed, because the slow converter runs found no operating
point (section CI on a fresh machine, above). That of 6e76a3c, with an empty HOME, a copy of
shared beside it and the system's python3 (/usr/bin/python3, externally managed) first on PATH,
passed (rc 0) in 32.0 min on this 8-core machine with 197.5 min of CPU (user and system time from
`/usr/bin/time`), against 33.1 min and 214 min for 2a282e6. pytest passed 233 tests, sabel ended
SIGNOFF OPEN with ota_headroom, phase1_recovery and range_low_capacitance_corner failing (all
three in the pending list), the three planted faults were caught, and sabel_fe, sabel_ota and
sabel_comp ended SIGNOFF PASS. No converter run stopped or was rerun.

| Bench | Simulated | Runs | Transient CPU of one run | Per simulated us |
|---|---|---|---|---|
| conversion | 134 us | 6 | 778 to 857 s | 5.8 to 6.4 s |
| calibration | 70 us | 14 | 342 to 434 s | 4.9 to 6.2 s |
| power_down (fast) | 36 us | 1 | 89 s | 2.5 s |

The aims of 30 min on 8 cores and 150 min of CPU are still not met, and `converter_speed` stays
in the pending list.
