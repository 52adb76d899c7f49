Sabel OTA loop gain in the autozero and integrating phases

.param phase=1
.param probe=0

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
vcode code 0 0

* sensor model
rs exc_s es 200
rr exc_r er 200
cs es sum 3p
cr er sum 3p
ces es 0 0.2p
cer er 0 0.2p
csum sum 0 0.5p

xota sum_ota out vcom vcom_cmp ibias en vdda 0 sabel_ota
xfe sum out exc_s exc_r p1 p1_n p2 p2_n p2d p2d_n bit cq_en int_rst vdda 0 sabel_fe
xdac sum code code code code code code code code p2d p2d_n vdda 0 sabel_caldac

* comparator input: its sampling capacitor as a unit MIM; the latch itself is left out because
* its two stable states leave the operating point without a solution at the slow corner
xcmp out 0 cap_cmim w=4.51u l=4.51u m=1

* DC servo for phase 2, where CI leaves out without a DC path; 1 TOhm is far above CI's impedance
rservo out sum 1t

* loop broken at the OTA's inverting input with a voltage and a current probe (Tian's method)
vprobe sum_ota sum dc 0 ac {1 - probe}
iprobe 0 sum_ota dc 0 ac {probe}

.control
save v(sum_ota) i(vprobe)
ac dec 20 1 1g
let vv = v(sum_ota)
let iv = i(vprobe)
alterparam probe=1
reset
ac dec 20 1 1g
let vi = v(sum_ota)
let ii = i(vprobe)
let loop = -1/(1 - 1/(2*(ac1.iv*vi - ac1.vv*ii) + ac1.vv + ii))
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi

meas ac unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=unity
meas ac gain_peak max loop_mag
meas ac phase_low find loop_phase at=1
let phase_margin_deg = 180 + phase_unity
let unity_mhz = unity/1e6
let loop_gain_db = 20*log10(gain_peak)

* the loop must start with a positive real part, or the margin is read against the wrong branch
if abs(phase_low) lt 90
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_mhz = $&unity_mhz"
  echo "loop_gain_db = $&loop_gain_db"
else
  echo "ota_stability: loop phase at 1 Hz is $&phase_low degrees, no figure"
end
.endc

.end
