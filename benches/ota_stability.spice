Sabel OTA loop gain and gain-boost loop gain in the autozero and integrating phases
* Circuit of the python3 -m sabel.ota_stability command bench, which adds the kit header, the
* cells, a copy of sabel_ota with the booster's input gate on its own port, and the analyses.

.param phase=1
.param main_v=0 main_i=0 booster_v=0 booster_i=0

* supply, enable and reference current
vdda vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 200
iref 0 ibias 1u

* phase inputs held at their levels in the chosen phase
vp1 p1 0 {phase == 1 ? vdd : 0}
vp1n p1_n 0 {phase == 1 ? 0 : vdd}
vp2 p2 0 {phase == 2 ? vdd : 0}
vp2n p2_n 0 {phase == 2 ? 0 : vdd}
vp2d p2d 0 {phase == 2 ? vdd : 0}
vp2dn p2d_n 0 {phase == 2 ? 0 : vdd}
vbit bit 0 0
vcqen cq_en 0 {vdd}
vrst int_rst 0 0
vcode code_n 0 {vdd}

* sensor model
rs exc_s es 200
rr exc_r er 200
cs es sum 3p
cr er sum 3p
ces es 0 0.2p
cer er 0 0.2p
csum sum 0 0.5p

xota sum_ota out vcom vcom_cmp ibias en vdda 0 f2 f2_booster sabel_ota_booster_probe
xfe sum out exc_s exc_r p1 p1_n p2 p2_n p2d p2d_n bit cq_en int_rst vdda 0 sabel_fe
xdac sum code_n code_n code_n code_n code_n code_n code_n code_n p2d p2d_n vdda 0 sabel_caldac

* comparator input: its sampling capacitor as a unit MIM; the latch itself is left out because
* its two stable states leave the operating point without a solution at the slow corner
xcmp out 0 cap_cmim w=4.51u l=4.51u m=1

* DC servo for phase 2, where CI leaves out without a DC path. 100 MOhm is 1e4 times CI's
* impedance at the crossover, and low enough against gmin that the operating point converges
* directly (1 TOhm left it to the transient fallback).
rservo out sum 100meg

* loop broken at the OTA's inverting input with a voltage and a current probe (Tian's method)
vprobe sum_ota sum dc 0 ac {main_v}
iprobe 0 sum_ota dc 0 ac {main_i}

* gain-boost loop broken at the gate of the booster's input device, on the f2 side
vbprobe f2_booster f2 dc 0 ac {booster_v}
ibprobe 0 f2_booster dc 0 ac {booster_i}

.end
