Design review of the Sabel plan
===============================

The plan was reviewed before any circuit was drawn. The cases of the first two sections come from
that review (Design review of the Sabel plan, first section), which states that they were worked
from the plan's figures and with short Python models of the ideal loop, not with circuit
simulations. The later sections come from reviews of the built tree, which read its files and ran
the simulations named in each row. The fix is now part of the plan and of the circuits, and the
last column names the test or run that covers it. Where that test is not built yet, the column says
so, and the item stands in the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``en`` was the logic's only reset, so every power-down lost the trim. Calibrated at +1.5 pF
       (trim 48), off for 20 us and woken with cdiff +0.25 pF, the loop sees 1.75 pF against 0.5 pF
       and reads all ones until a new search ends.
     - blocks wake-up in use
     - ``rst_n`` alone clears the trim; ``en`` low holds the sequencer, ``busy`` and ``dout``; a
       ``cal`` made while ``en`` is low is kept.
     - logic bench (benches/logic, around the loop model): trim kept across ``en`` low, cleared by ``rst_n`` only, a
       request made asleep runs after wake-up. The recorded transistor run (``make runs``, run
       folder build/runs/wake_kept_trim on the tree of aa9bcb1 with the host's second ``en`` edge,
       schematics, typical) calibrates at +1.5 pF, holds ``en`` low from 76 to 96 us while CS
       steps by +0.25 pF, and converts with the kept trim: ``busy`` stays low after the second
       edge, the density error is 0.015 % and every 128-cycle window from 0.5 us after ``en`` on
       meets the row.
   * - 2
     - A search started together with ``en`` ran its first step while vcom settled, putting 77 fF
       (typical) to 270 fF (slow) of false charge into CI, so +50 fF ended at trim -1.
     - blocks calibration of small offsets
     - The search starts no earlier than the fourth cycle after ``en``; ``busy`` rises with the
       request.
     - Icarus testbench (wake delay); calibration bench raises ``cal`` with ``en``. The recorded
       slow-corner run (``make runs``, run folder build/runs/small_offset_slow of commit b555f21,
       front end, OTA and comparator extracted) leaves 15.8 fF after the check step from +50 fF,
       and the same target on the schematics of aa9bcb1 (build/runs/small_offset_slow) 16.3 fF.
   * - 3
     - CQ was steered by the comparator's bit directly, which changes at the strobe while p2 is still
       closed, so a bit change flipped CQ's plate into a live integrator.
     - costs margin of the conversion row
     - The front end takes the bit through a latch open in phase 1 only.
     - Conversion rows; the conversion bench prints ``cq_move_mv``, CQ's plate movement between the
       strobe and p2 opening, over the judged cycles. A steering move would be VDDA; the ``.ci/run``
       of 31c772c shows 0.09 to 0.75 mV of coupling onto the held plate at the three corners.
   * - 4
     - Comparator kickback reached the integrator 5 ns before p2 opened, about 0.33 % of full scale
       that the error budget left out.
     - costs margin
     - A sampling switch opens before the strobe; the comparator's reference is its own filtered
       vcom tap; kickback is a budget line.
     - The conversion bench prints ``strobe_step_mv``, the integrator's step across the strobe, over
       the judged cycles: 0.005 to 0.019 mV at the three corners in the ``.ci/run`` of 31c772c. The
       7.7 to 8.3 mV printed before came from the first strobe after ``en``, while vcom settled and
       ``int_rst`` held the integrator in reset, and not from kickback.
   * - 5
     - Power-down relied on ``ibias`` falling to zero; the mirror gate then discharged only through
       its diode, about 130 nA averaged in the window.
     - costs margin of the power-down row
     - Switches on ``en`` pull every bias gate to its off rail.
     - powerdown_current row (power_down bench converts, drops ``en``, averages 10 to 20 us later);
       the planted fault ``vcom_header_polarity``.
   * - 6
     - Phase delays built from kit delay cells leaked about 270 nA at the fast corner.
     - puts the power-down row at risk
     - RC delays (rppd into a small cap_cmim, one inverter each).
     - powerdown_current row.
   * - 7
     - The CI budget had no basis; the estimate was 26 to 78 minutes.
     - blocks the CI aim
     - Time one converter cycle first; the calibration bench reads the residual from the integrator
       within the search; RC delays cut the device count.
     - CPU times in the design notes (section CPU time, before and after).
   * - 8
     - The gain row's fixed window of vcom +/- 0.3 V did not match the real swing at either extreme
       corner.
     - costs margin of the gain row
     - CI of 5 pF; the window is the corner's own swing, 1.95*CQ*VDDA/CI plus 20 mV.
     - ota_gain bench computes its window from VDDA and replicas of CQ and CI.
   * - 9
     - The MIM's low corner shrinks full scale to +/- 0.45 pF and the DAC to -1.80 to +1.77 pF, below
       the specified range, and no row reached the case.
     - blocks the specified range at the low-capacitance corner
     - The datasheet states the ranges per corner; a wide-range mode comes after the specification
       is built.
     - The model bench's full-range figure (``resolution_full_ff``) at every corner; the row
       ``range_low_capacitance_corner`` stays in the pending list until the wide-range mode.
   * - 10
     - Finite gain makes the integrator leak by Cp/(A*CI) a cycle, left out of the resolution budget.
     - costs margin of the resolution rows
     - Resolution is the deviation from the best-fit line; gain of 66 dB at the worst corner.
     - ota_gain row, and the ``loop_leakage`` row on the model bench's fitted leakage.
   * - 11
     - The calibration budget left out the OTA's offset, which the comparator sees after the reset.
     - cosmetic
     - Budget line corrected to 12 fF with CI of 5 pF.
     - calibration_mismatch row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - ``en`` falling during a search froze the sequencer; on wake-up it resumed at the decision with
       almost nothing integrated. From +1.5 pF (48 units), losing the +32 trial leaves at most +31
       units, so 0.53 pF remains and ``dout`` sticks at 1.
     - wrong trim kept in use
     - A search interrupted by ``en`` is discarded; the request stays pending and all seven steps run
       again from the fourth cycle after wake-up. ``trim`` keeps the code it had before.
     - Icarus testbench: ``en`` falls at eight points of a search (first step, step 2's last
       integration cycle and decision, the last step, and others) and the rerun ends on the right
       code.
   * - 13
     - A correct search leaves up to half a unit, and more with offsets, so at the edge of the range
       the loop sees more than CQ: with 48.5 units of offset, +15.6 fF remains and inputs from
       +0.484 to +0.5 pF read all ones.
     - blocks the full range with a trimmed offset
     - A wide-range CQ, sized for +/- 0.5 pF plus 40 fF at the low-capacitance corner, with the
       integrator swing to match. Not built yet.
     - The ``range_trimmed_full_scale`` row: the model bench sweeps +/- 0.5 pF after trims that
       leave a residual of each sign.

Review of the first cut
-----------------------

The first cut was read as a design review, with short block simulations and probes of the
measurement code beside it. Each repair below has its test or run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The calibration residual was calculated from the last search step, with the trial bit and
       the half unit still on, by subtracting their replicas with a fixed sign. A half unit on the
       wrong phase, which leaves 45 fF, read 13.75 fF and passed.
     - a binding row can pass a wrong trim
     - sabel_ctrl runs a check step after the seventh decision: eight cycles with code = trim, no
       half unit and CQ still, and ``busy`` falls at its end. The bench reads
       |dV|*CI/(6*VDDA) over its six integrating cycles and no replica.
     - tests/test_measure.py: a check step that leaves 45 fF (the wrong-phase half unit) reads
       45 fF and fails 40 fF; a DAC unit twice its replica reads what the circuit leaves. The
       Icarus testbench and the d_cosim test follow the check step cycle by cycle, with ``en``
       falling inside it.
   * - 15
     - ota_block had no operating point at ss, 0 C, 1.08 V with bcs passives, because ``samp``
       started low and the comparator's hold capacitors floated, and then printed settling 0 ns
       and virtual-ground error 0 mV from worst-of values that start at 0.
     - a check that cannot run passes
     - ``samp`` starts high, as the phase generator holds it with ``en`` low. ota_block,
       comp_block, phase_block, fe_block and caldac_block print no figure when a transient stops
       early, and ota_block withholds its settling figures unless every find succeeded.
     - The crossing runs (``make crossings``), which include ss at 0 C with bcs passives.
   * - 16
     - The integrator output still moved 0.23 to 0.57 mV in the last 100 ns of phase 2.
     - costs margin of resolution and agreement
     - Part of that window's movement was the sampling switch's own charge injection as ``samp``
       opens, which the figure now leaves out: ``settle_tail_mv`` ends 1 ns before ``samp``
       falls. The tail itself follows vcom recovering from the input pair's
       kick through 59 kOhm. Over the judged cycles ``settle_tail_mv`` is 0.21 to 0.56 mV at the
       three corners (``.ci/run`` of 82792a1). A third of that resistance (20 kOhm, 14.7 uA) gave
       0.105 mV against 0.309 mV at typical, but is not in the design yet, because the converter
       with it and the other changes stopped with "timestep too small".
     - ``settle_tail_mv`` of the conversion bench; tests/test_measure.py covers its window;
       ``ota_vcom_settling`` in ``signoff/pending``.
   * - 17
     - signoff/sabel.toml listed benches/caldac_block.spice, which did not exist.
     - a check that cannot run passes
     - The bench measures each bit's charge against a replica of its capacitor, the half unit, and
       the sign of bit 6 and of the half unit.
     - ``signoff sim signoff/sabel.toml caldac_block``; the crossing runs.
   * - 18
     - The README block diagram left out four connections, and p1d and p1d_n drove nothing.
     - cosmetic
     - The diagram is complete. p1d and p1d_n still drive only their wire loads: removing their
       buffers, together with gate-capacitor delays, made the converter stop with "timestep too
       small" (design notes, section Simulator stops), so the phase generator
       stayed as it landed then. The phase generator of finding 24 has no p1d.
     - phase_block at every corner.
   * - 19
     - .ci/run never exported PDK_ROOT, and ``make signoff`` with no configuration exited 0.
     - a check that cannot run passes
     - .ci/run exports PDK_ROOT; the signoff target fails with no configuration.
     - tests/test_make.py.
   * - 20
     - ota_stability at the fast corner in phase 2 found its operating point only through the
       transient fallback, so its margin could rest on an unsettled point. The phase-2 servo of
       1 TOhm is the size of gmin.
     - a margin may be read on a wrong point
     - The servo is 100 MOhm, 1e4 times CI's impedance at the crossover, and the operating point
       converges directly. The bench (now python3 -m sabel.ota_stability) prints out - vcom and
       the least vds - vdss of the OTA's devices, leaves out switches, diodes and the triode
       halves of the self-cascodes, and prints no margin unless out is within 25 mV of vcom,
       every device is saturated and no transient fallback ran.
     - ota_stability and booster_stability rows; tests/test_ota_stability.py.
   * - 21
     - The gain-boost loop is a feedback amplifier whose stability no row showed.
     - the specification asks for every feedback amplifier
     - The bench breaks the booster loop at the gate of its input device in a copy of the cell
       and measures it with Tian's method in both phases.
     - booster_stability row; tests/test_ota_stability.py checks the copy on the schematic and on
       an extraction with renumbered devices.
   * - 22
     - ``en`` was sampled only at rising clock edges, while ``int_rst`` follows ``!en`` at once.
       With ``en`` low for 400 ns inside a search step, the search went on and the wake-up delay
       was not applied, which brought back finding 2.
     - a short power-down corrupts a calibration
     - A flag, set at once while ``en`` or ``rst_n`` is low and cleared at the first rising edge
       with both high, makes that edge the first cycle awake: the search is dropped and runs
       again from its first step after the wake-up delay. An ``en`` low that spans an edge
       behaves exactly as before.
     - logic_bench row: five searches cut by 400 ns of ``en`` low at cycles 3 to 60, each rerun
       to its expected trim (the landed logic fails 441 checks of the bench).
   * - 23
     - ``cal`` held high through the release of ``rst_n`` started a search, although only a
       rising edge requests one.
     - a search the host did not ask for
     - The previous value of ``cal`` resets to high, so a level held through reset is no edge.
     - logic_bench row: 20 cycles with no search after such a release, then a search on the next
       rising edge of ``cal``.

Review of the drawn core
------------------------

The landed tree with the drawn front end, OTA and comparator was read as a design review, with
whole-converter runs on the three extractions beside it. Its findings 19 to 28 (here 24 to 33)
are below, each with the run or test that covers its repair.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The conversion row asks for the extracted core, but every converter row simulated the
       schematics. With the extractions and the 50 ns maximum step, four of eight converter runs
       stopped with "timestep too small", and with 10 ns three of fourteen still did (the
       schematics at reltol 1e-3 as a step grew into p2d's RC-delayed edge, and both
       calibrations at the fast corner). On the extractions the typical conversion from
       -0.4 pF read 0.96 % with a wake-up of 3.50 us, over the 3 us row, and the drawn CQ read
       0.9 % above its schematic.
     - a binding row unmet, and the wake-up row fails once the extraction goes in
     - Every row of signoff/sabel.toml simulates the three extractions. The converter decks run
       at reltol 1e-3 with a 10 ns maximum step, KLU and ``noopiter``, with the phase generator
       of finding 25. The host's clock ramps are broken into 0.25 ns segments, because a
       0.8 ns step inside a ramp diverged at the fast corner. A run that still stops is rerun
       once with a 2 ns step and prints ``reruns = 1``. The drawn CQ's TopMetal1 ends 1.2 um
       inside the MIM edge, which takes its coupling to the summing node from 6.92 to 2.37 fF.
     - The conversion, function_typical, wake_up, active_power and calibration rows on the
       extraction; the rows cq_step_typical, cq_step_slow and cq_step_fast of
       signoff/sabel_fe.toml (within 0.3 % of the schematic); ``make runs`` (the recorded runs
       in the design notes, section on the extracted core).
   * - 25
     - A conversion cycle cost about 1200 time points, 950 of them in ten bursts at the clock
       edges and at the phase generator's delayed edges, which were RC ramps (rppd into a MIM,
       about 12 ns) into plain inverters. Steps grew on each ramp until one spanned the
       switching behind it.
     - causes stops and sets CI's time
     - Each delay is a short chain of weak inverters with gate edges, every phase edge comes
       within 12 ns of its clock edge at typical, and p1d and p1d_n are removed.
     - The rows phase_nonoverlap, phase_switch_before_plate, phase_samp_before_strobe,
       phase_settle, phase_first_after_en and phase_en_low_static at every corner; the
       crossings and the side-by-side CPU figures in the design notes.
   * - 26
     - The OTA's cascode-mirror headroom came from 1 uA through an 88 kOhm rppd, which tracks
       neither the devices nor temperature. At ff, 70 C, 1.08 V with bcs passives the fold sink
       was 30 mV out of saturation over the whole swing and the output cascode 24 mV out at
       the low end of the gain window, where the gain fell to 66.2 dB, and the gain window
       ended where a calibrated full-scale input with a 40 fF residual swings.
     - gain margin at a crossing
     - The cascode gate cp comes from a self-cascode replica (XMPR under two units of XMPCD) in
       place of the resistor, so the mirror keeps 45 to 55 mV over PSP's vdss at every corner
       and crossing. The mirror, cascodes, tail and input pair were resized with equal finger
       widths in each mirror, and the layout was redrawn (DRC, LVS and extraction pass). The
       gain window is 1.2 times the full-scale swing, and the gain over it is 66.9 dB at the
       worst crossing (61.5 dB for the landed OTA over the same window). 50 mV over vdss in
       every device over the whole window is out of reach for an output branch of four
       stacked devices at 1.08 V, because PSP's vdss does not fall below about 4.2 kT/q: the
       row ``ota_headroom`` prints -50.5 mV at that crossing and stays in the pending list
       with its attempts.
     - The rows ``ota_gain`` and ``ota_headroom`` (python3 -m sabel.ota_headroom, the least
       vds - vdss over the window, tests/test_ota_headroom.py); the crossing runs of finding
       31 and the table in the design notes, section OTA.
   * - 27
     - The comparator's pending row held it to 5 ns, but the bit is used by the falling-edge
       register and the CQ latch nearly 500 ns after the strobe, while the 5.29 ns at 0.4 of
       vdda at the slow corner stood in no row.
     - a pending row that is not true
     - The budget runs from the strobe to the falling clock edge, less the logic's input path and
       setup: 495.4 ns at the slowest crossing. comp_block times decisions at 0.4 and 0.5 of
       vdda from 1 mV down to 1 uV and prints the regeneration time constant (626 ps at worst).
       The input pair at L=0.8u, the latch nmos at L=0.35u and a 20u tail bring the 1 mV decision
       at 0.4 of vdda to 4.95 ns at the slow corner (three drawn attempts in the design notes).
       The loop's smallest input in ten years at 1 MHz, about 3e-16 V, resolves in 23.6 ns.
     - ``decision_time`` (5 ns, the worse of the two common modes) and ``decision_budget`` (the
       1 uV decision within 495 ns) in signoff/sabel_comp.toml, on the extraction; the
       crossing runs of finding 31.
   * - 28
     - The resolution sweep (201 inputs, 4.75 fF apart) under-sampled the dead zones of a
       first-order loop. The model read +1 fF as 0 and 0.51 fF rms over +/- 10 fF at typical,
       against 0.169 fF printed, and the bench only noted trims that left residuals of one sign.
     - overstated margin
     - ``resolution_ff`` is the worst of windows of +/- 10 fF in 0.125 fF steps around
       mid-scale and the densities 1/4, 1/3, 2/3 and 3/4, and of the sweep, each printed. The
       bench prints the dead zone's width and worst deviation, and fails when the trims do
       not leave one residual of each sign.
     - The resolution rows at every corner (the mid-scale window sets the figure, 0.584, 0.630
       and 0.466 fF at typical, slow and fast in the ``.ci/run`` of 6e76a3c, so the stretch row
       of 0.5 fF is missed at typical and slow);
       tests/test_model.py; the datasheet's dead zone.
   * - 29
     - .ci/run installed with pip into whatever python3 came first on PATH, which pip refuses
       where that is the system's own.
     - CI fails on a fresh machine
     - .ci/run installs python3-venv from apt and NumPy and pytest into build/venv, and puts
       its bin folder first on PATH, so every bench's python3 is that environment's.
     - The clean-clone ``.ci/run`` of 6e76a3c with the system's python3 first on PATH, rc 0
       (design notes, section CPU time of the clean-clone run of 6e76a3c).
   * - 30
     - The records drifted: a pending reason quoted 0.05 mV of tail where the bench printed 0.21
       to 0.56 mV; this table listed built rows as pending; the cases README misstated the
       synthetic residual and a header count; two documents said that a person did what a
       program did; machine paths and file-name citations stood in committed files; the
       decoder dropped a part frame at the end of a stream without a word; one test asserted
       only that a CPU time was positive.
     - records that mislead
     - Each record was restated with its run, or with how it was made. .ci/run, flow/run.sh,
       the layout pictures and the tests take the PDK and the flow from ``PDK_ROOT`` and
       ``FLOW_HOME`` and stop when they are not set. The decoder refuses a stream that ends in
       a part frame. The CPU-time test was removed. The routed logic's 15 density items stand
       in the pending list with their run.
     - tests/test_decoder.py (part frames at four lengths and two decimations); the pending
       list, which ``make test`` prints.
   * - 31
     - The crossing configuration included the converter's, which then simulated schematics,
       so ``make crossings`` no longer reproduced its record and the drawings never went
       through the crossings.
     - corners of the drawn blocks unproven
     - The converter's configuration has the layout keys of the three drawn blocks, so the
       crossings simulate their extractions. The six block benches ran on ffd1599 at the three
       corners and the seven crossings, ff, 70 C, 1.08 V with bcs passives among them.
     - The crossing table in the design notes (section Crossings of the drawn blocks), which
       names its commits; the misses there are ``ota_headroom`` and ``phase1_recovery``, both
       in the pending list.
   * - 32
     - The logic runs in Icarus and draws no current, so active_power left it out.
     - power understated
     - The flow reports the logic's power at the converter's activity (the host's inputs
       still, the comparator's bit changing once a cycle) at its two Liberty corners, and the
       README and the datasheet give it beside active_power as a flow estimate.
     - The flow bench's ``slow_power_uw`` and ``fast_power_uw`` (python3 -m
       sabel.flow_report, tests/test_flow_report.py).
   * - 33
     - During calibration the OTA is open-loop in the gap after p2, its output reaches a rail
       each cycle and recovers in phase 1, and no bench measured the recovery.
     - settling time
     - fe_block reproduces the first search steps from +1.5 and -1.7 pF with the phases in the
       generator's order and its shortest phase 1 (486 ns), and prints the time to come within
       10 mV in phase 1, its margin and the time to 0.1 mV. The recovery takes 111 to 161 ns, over
       the row's 120 ns at eight of ten corners, while the output settles to 0.1 mV within 300 to
       424 ns.
     - The ``phase1_recovery`` row (in the pending list) at every corner; tests/test_recovery.py;
       the crossing runs.
