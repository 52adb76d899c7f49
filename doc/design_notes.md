# Design notes

Each design failure met while building Sabel, with its cause and fix, and the CPU time of the
benches. Figures here come from schematic netlists with estimated wire loads unless a note says
otherwise, and each names the bench that gave it.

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

### Front end and benches

- **The front-end bench stalled at the first phase change.** Its behavioural amplifier was an ideal
  VCVS of gain 1e5, which ran to kilovolts while both switches were open. The bench now uses a
  transconductor with finite output resistance and a slew limit (benches/fe_block.spice only).
- **Every bench ran at 1200 time points per microsecond.** ngspice takes the output step as the
  largest time step unless told otherwise. Every transient now gives a maximum step of 50 ns, which
  cut the front-end bench from 1576 to about 260 points per microsecond.
- **The first conversion run stopped with "timestep too small" at 28.5 us** (typical, reltol 1e-3).
  The configuration now uses reltol 1e-4 with gear integration, as the kit needs.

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
