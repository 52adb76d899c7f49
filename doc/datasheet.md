# Sabel datasheet

Sabel is a capacitance-to-digital converter for a differential capacitive sensor pair, a sense
capacitor CS and a reference CR with a common electrode. It turns CS - CR into a bitstream with a
first-order charge-balancing delta-sigma loop against an on-chip 0.5 pF MIM capacitor CQ, so the
ones density is d = (1 + (CS - CR)/CQ)/2. Before a reading, a 7-bit charge DAC set by a
successive-approximation search cancels the sensor's zero-point offset. The host decodes the
bitstream with a sinc2 filter over 256 cycles. The IP is built on IHP SG13G2 sg13_lv devices at
1.2 V, with the kit's MIM capacitors, and powers down between readings.

The loop is the one of "A Delta-Sigma Interface Circuit for Capacitive Sensors With an
Automatically Calibrated Zero Point" (section 2.3 of "A Study on Interface Circuits for
CMOS-Integrable Bio-Chemical Sensors"), moved from a 0.35 um, 3.3 V process with double-poly
capacitors to 1.2 V and MIM capacitors.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.08 to 1.32 V |
| vddd, vssd | supply | logic supply, equal to vdda |
| rst_n | in | power-on reset of the logic; low clears the trim |
| clk | in | 1 MHz clock; the host changes en and cal after its falling edges |
| en | in | high to convert; low powers the analog blocks down and keeps the trim. Any low restarts the wake-up, however short; hold it low for at least one clock cycle to power down |
| cal | in | a rising edge requests a calibration, also while en is low (it then runs after wake-up) |
| ibias | in | 1 uA reference current, following en |
| exc_s, exc_r | out | excitation plates of CS and CR |
| sense | inout | common electrode of the sensor pair, the summing node |
| dout | out | bitstream, 1 when CQ was subtracted, valid after each falling clock edge |
| busy | out | high from a calibration request to the end of the search's check step |
| trim[6:0] | out | calibration code, two's complement, one DAC unit (31.25 fF at typical) each |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply vdda = vddd | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Clock | 1 MHz, 50 % duty |
| Reference current | 1 uA into ibias while en is high |
| Sensor pair | CS and CR of about 3 pF each with 0.5 pF of stray on sense, as the benches drive it through 200 Ohm |
| Wake-up | the bitstream meets the conversion row from at most 3 us after en rises |
| Calibration | 64 cycles from the request (seven search steps and a check step of eight cycles) |

## Operation

With en high, every clock cycle moves the excitation plates in phase 2 (clock low): CS's plate
falls from vdda to 0, CR's rises, CQ steps like CR after a one and like CS after a zero, and the
DAC's units with a one in the code step with CS. The integrator takes the net charge, and the
comparator decides at the rising edge, so that over many cycles the charge of CS - CR is balanced
by CQ. A host that averages N bits reads CS - CR = (2d - 1) CQ. Every charge is driven between
the same rails, so the density does not depend on the supply.

A calibration (a rising edge of cal) searches the DAC code for the offset that the sensor shows
at rest, one bit per eight cycles, with the integrator reset and CQ held still. One more
eight-cycle step integrates with the kept code, and busy falls at its end. The code stays in
trim through power-down and is cleared only by rst_n.

No block is self-biased, so none needs a start-up circuit. Every bias of the OTA, its cascode
replicas included, is a mirror of the 1 uA that the host drives into ibias, vcom is a divider of
vdda behind a header that en switches, and the comparator, the phase generator, the DAC and the
switches draw no static bias current. With ibias at 0 the OTA is off, and with it applied there is
one operating point. The power_down bench starts with en low and raises it at 5 us, so its plot
shows the supply current coming up with the reference.

## Ranges per capacitor corner

The full scale follows CQ, and the offset range follows the DAC unit, so both move with the kit's
MIM capacitance (0.9 times typical at the low corner bcs, 1.1 times at the high corner wcs). CQ
and the unit below are the replicas' values that the model bench's fit read at each corner
(`signoff sim signoff/sabel.toml model`, schematics):

| Capacitor corner | CQ, full scale | DAC unit | Offset range cancelled (-64 to +63 units) |
|---|---|---|---|
| low (bcs, at the fast corner) | 0.451 pF, +/- 0.451 pF | 28.2 fF | -1.80 to +1.78 pF |
| typical | 0.500 pF, +/- 0.500 pF | 31.2 fF | -2.00 to +1.97 pF |
| high (wcs, at the slow corner) | 0.548 pF, +/- 0.548 pF | 34.3 fF | -2.19 to +2.16 pF |

The trim leaves up to half a DAC unit plus the comparator's offset, so the input range left
after calibration is full scale less that residual. At the low capacitor corner neither the
+/- 0.5 pF input range nor the -2.0 pF offset is covered: the specification's range needs a
wide-range mode (a larger CQ and DAC) that this version does not have. The model shows the cost:
over the full +/- 0.5 pF at the fast corner its readings clip near the ends.

## Results

Every figure below comes from the `.ci/run` of commit 2a282e6 on a clean clone (33.1 min on 8
cores), from the run folders of `signoff run signoff/sabel.toml` and of the three drawn blocks'
own configurations. "Extracted core" means the converter with the drawn front end, OTA and
comparator extracted and the phase generator and DAC as schematics, "extracted" a drawn block's
own extraction, "schematic" the cell's xschem netlist, and "model" the loop model fitted at that
corner to the same netlists' block decks. The corners are typical (tt, 1.2 V, 27 C), slow (ss,
1.08 V, 0 C, high capacitors and resistors) and fast (ff, 1.32 V, 70 C, low capacitors and
resistors).

| Figure | Limit | Typical | Slow | Fast | From |
|---|---|---|---|---|---|
| Density error over 128 cycles, % of full scale, at +0.25 and -0.40 pF | at most 1.5 | 0.80, 0.18 | 0.13, 0.25 | 0.37, 0.18 | extracted core |
| Wake-up from en, us, at +0.25 and -0.40 pF | at most 3 | 1.50, 0.50 | 1.50, 0.50 | 1.50, 0.50 | extracted core |
| Active power, uW | at most 150 at typical | 71.6 | 61.3 | 82.9 | extracted core |
| Residual after calibration from +1.5 and -1.7 pF, fF | at most 40 | 1.42, 12.8 | 7.48, 14.6 | 6.44, 8.42 | extracted core |
| The same over four mismatch samples, fF | at most 40 | 1.78 to 15.0 | | | extracted core |
| Powered-down current, vdda and reference, nA | at most 500 at fast | | | 147 | extracted core |
| OTA DC gain, lowest over the swing, dB | at least 60 | 72.8 | 71.1 | 73.3 | extracted |
| Charge of a CQ step at the integrator, mV per V | 95.0 to 104.5 | 100.01 | 99.66 | 100.23 | extracted front end and OTA |
| Comparator decision time, ns | at most 5 | 1.90 | 2.77 | 1.40 | extracted |
| OTA phase margin, deg, phase 1 and phase 2 | at least 60 | 77.1, 78.0 | 76.9, 77.8 | 76.1, 77.0 | extracted OTA and front end |
| Gain-boost loop phase margin, deg | at least 60 | 78.7, 79.9 | 77.5, 79.0 | 79.2, 80.3 | extracted OTA and front end |
| Non-overlap of p1 and p2, ns | at least 2 | 3.63 | 4.94 | 2.88 | schematic |
| Resolution, rms over a swept input, sinc2 over 256 cycles, fF | at most 1.0 | 0.173 | 0.209 | 0.152 | model |
| its noise part, fF (an estimate from .noise) | | 0 | 0.116 | 0.056 | model |
| The same over the full +/- 0.5 pF, fF | | 0.88 | 0.21 | 8.74 | model |
| Leakage of the integrator, % a cycle | at most 0.5 | 0.040 | 0.046 | 0.039 | model |
| Model against transistors, % of full scale, at +0.25 and -0.40 pF | at most 1.0 | 0.78, 0 | 0.78, 0.78 | 0.78, 0.78 | model and extracted core |

The resolution's sweep takes 201 inputs across +/- min(0.5 pF, 0.95 CQ) with the trim left at a
residual of about +0.3 and -0.3 of a unit, and reads each with the host's sinc2 after 32 cycles
to settle. Its noise part is the quadrature difference of the same sweep with and without the
noise charges, and reads 0 where the sweep with noise comes out no wider than the one without
(at typical, 0.173 against 0.178 fF). ngspice has no periodic noise analysis, so those charges are estimates from
`.noise` of each phase's operating point, integrated from 100 kHz to 10 GHz. The model and
transistor densities are counts of 128 bits, so their agreement moves in steps of 0.78 %.

The calibration logic is checked in Icarus around the loop model (9975 checks, none failed, and
no unknown output after reset) and routed through the kit's OpenROAD flow with no violation. Its
worst slacks with a 5 % derate are 98.5 ns setup and 0.397 ns hold at the slow Liberty corner,
and 99.3 ns and 0.133 ns at the fast one, with en, cal and rst_n timed from the falling clock edge
at which the host moves them.

Not yet covered: the phase generator and the DAC are not drawn, so the converter rows simulate
their schematics beside the extracted core. The design notes and the pending list say what else is
open.

## What 1.2 V and MIM capacitors changed

The converter of section 2.3 of "A Study on Interface Circuits for CMOS-Integrable Bio-Chemical
Sensors" ran from 3.3 V in a 0.35 um double-poly process, with CQ of 0.5 pF, CI of 2 pF and a
31.25 fF calibration unit, at 1 MS/s with an oversampling ratio of 128 and a sinc2 filter. Its
measured figures were 0.49 fF of resolution (63.3 dB of SNR, 10.2 effective bits), a range of
+/- 0.5 pF, offsets cancelled from -2 to +2 pF in 31.25 fF steps, and 0.048 mm2 of active area.
Sabel keeps the loop, CQ, the unit, the clock and the filter. What the move changed:

| Quantity | Section 2.3, 0.35 um, 3.3 V | Sabel, 1.2 V, MIM | Why |
|---|---|---|---|
| Charge a femtofarad moves each cycle | 3.3 fC | 1.2 fC | every plate swings the supply, so the signal charge falls with it, 2.75 times |
| CI | 2 pF | 5 pF | the integrator's swing, CQ*VDDA/CI a cycle, must fit the OTA's window at 1.08 V: 0.12 V here against 0.83 V there |
| Integrator step for 1 fF | 1.65 mV | 0.24 mV | the two changes above together, so the comparator and the OTA's offset must be 7 times finer |
| Capacitors | double poly | MIM, 1.5 fF/um2 | MIM's bottom plate is not on the summing node, and its 55 mOhm series resistance is far below the switches' |
| Offset correction | -2 to +2 pF, 31.25 fF | -2.00 to +1.97 pF, 31.25 fF at typical | two's complement code of 7 bits; moves with the capacitor corner (table above) |
| Resolution | 0.49 fF, from a measured SNR | 0.15 to 0.22 fF rms over the corners, from the model | the model's figure is the rms deviation of static sinc2 readings from their line, with the noise as an estimate from .noise, not a measured SNR |
| Area | 0.048 mm2, whole active circuit | 0.034 mm2 for the drawn front end, OTA and comparator, and 0.017 mm2 for the routed logic | the DAC and the phase generator are not drawn yet |
| Current in power-down | not given | 147 nA at the fast corner, 70 C (extracted core) | the IP powers down between readings |

The 2.75 times smaller charge is why the integrator gets the larger CI, the OTA a gain boost
(about 73 dB against the 60 dB row) and the comparator a sampled input with a 150 fF hold
node. The noise of each phase, sampled as charge on the 11 pF summing node and on CI, is about 1
to 1.5 fC rms a cycle at typical (model fit), and the sinc2 filter averages it to 0.03 to 0.12 fF
of the resolution over the corners.

## Plots

The plots come from recorded runs at one corner each, made by `make plots`
(python/sabel/plots.py); the pictures of the cells come from `make layout_png` and
`make schematic_png`.

The model's readings over the swept input at typical, and their deviation from the best-fit
line, for a trimmed residual of each sign (model fitted to the schematics):

![Model transfer and deviation](plot_model_typical.png)

A calibration from +1.5 pF and its check step at typical (schematics), which left 1.34 fF:

![Calibration search](plot_calibration_typical.png)

The supply and reference current before, during and after a conversion at the fast corner, 70 C,
with the window that the powered-down current is averaged over (schematics):

![Power-down current](plot_power_down_fast.png)

The drawn front end, OTA and comparator:

![Front end layout](layout_sabel_fe.png)
![OTA layout](layout_sabel_ota.png)
![Comparator layout](layout_sabel_comp.png)

The schematics of the five cells:

![Front end schematic](schematic_sabel_fe.png)
![OTA schematic](schematic_sabel_ota.png)
![Comparator schematic](schematic_sabel_comp.png)
![Calibration DAC schematic](schematic_sabel_caldac.png)
![Phase generator schematic](schematic_sabel_phase.png)
