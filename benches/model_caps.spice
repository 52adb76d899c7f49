Sabel loop model: capacitances at the corner
* The DAC unit and half unit from replicas, and the summing node from its admittance at 1 MHz,
* with phase 2 held, the OTA off and out held, so that the node's own capacitance is read
* rather than the virtual ground.

vdda vdda 0 {vdd}
vcu cu_top 0 dc 0 ac 1
xcu cu_top 0 cap_cmim w=4.51u l=4.51u m=1
vch ch_top 0 dc 0 ac 1
xch ch_top 0 cap_cmim w=3.175u l=3.175u m=1

* phase 2 held
vp1 p1 0 0
vp1n p1_n 0 {vdd}
vp2 p2 0 {vdd}
vp2n p2_n 0 0
vp2d p2d 0 {vdd}
vp2dn p2d_n 0 0
vbit bit 0 0
vcqen cq_en 0 {vdd}
vrst int_rst 0 0
vcode code_n 0 {vdd}
ven en 0 0
iref 0 ibias 0

* sensor model as the host's: 3 pF each side and 0.5 pF on sense
rs exc_s es 200
rr exc_r er 200
cs es sum 3p
cr er sum 3p
ces es 0 0.2p
cer er 0 0.2p
csense sum 0 0.5p

xota sum out vcom vcom_cmp ibias en vdda 0 sabel_ota
xfe sum out exc_s exc_r p1 p1_n p2 p2_n p2d p2d_n bit cq_en int_rst vdda 0 sabel_fe
xdac sum code_n code_n code_n code_n code_n code_n code_n code_n p2d p2d_n vdda 0 sabel_caldac
vout out 0 {vdd/2}

* test current into sum, and a DC path that is open at 1 MHz
isum 0 sum dc 0 ac 1
rdc sum out 1g

.control
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let unit_ff = mag(i(vcu))/w*1e15
let half_ff = mag(i(vch))/w*1e15
let sum_pf = imag(1/v(sum))/w*1e12
print unit_ff half_ff sum_pf
.endc
.end
