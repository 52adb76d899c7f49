Sabel front end and calibration DAC with a behavioural amplifier
* Phase sources stand in for sabel_phase and a high-gain VCVS for the OTA, so this deck checks only
* the charge bookkeeping of CI, CQ, the DAC weights and the excitation drivers.

.param cdiff=0.25p offset=0
vdda vdda 0 {vdd}
vcm vcm 0 {vdd/2}

* phases: clk rises at 0.5 us + n us
vp1 p1 0 pulse(0 {vdd} 520n 1n 1n 477n 1u)
vp1n p1_n 0 pulse({vdd} 0 520n 1n 1n 477n 1u)
vp2 p2 0 pulse({vdd} 0 510n 1n 1n 487n 1u)
vp2n p2_n 0 pulse(0 {vdd} 510n 1n 1n 487n 1u)
vp2d p2d 0 pulse({vdd} 0 513n 1n 1n 487n 1u)
vp2dn p2d_n 0 pulse(0 {vdd} 513n 1n 1n 487n 1u)

* bit, cq_en, reset and DAC code from the bench
vbit bit 0 pwl(0 0 2.7u 0 2.701u {vdd})
vcqen cq_en 0 {vdd}
vrst int_rst 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 {vdd}
vc6 code6 0 0
vhalf half 0 0

* sensor model
rs exc_s es 200
rr exc_r er 200
cs es sum {3p + (offset+cdiff)/2}
cr er sum {3p - (offset+cdiff)/2}
ces es 0 0.2p
cer er 0 0.2p
csum sum 0 0.5p

* behavioural transconductor, bench only: 1 mS, 50 uA slew limit, gain 1e4
bamp vcm out i = 50u*tanh((v(vcm) - v(sum))/0.05)
rout out vcm 10meg
cout out 0 0.2p

xfe sum out exc_s exc_r p1 p1_n p2 p2_n p2d p2d_n bit cq_en int_rst vdda 0 sabel_fe
xdac sum code0 code1 code2 code3 code4 code5 code6 half p2d p2d_n vdda 0 sabel_caldac

.control
save v(out) v(sum) v(p2) v(vdda)
tran 1n 6u 0 50n
* out at the end of each phase 2, just before the rising clk edge
let vsup = v(vdda)[0]
meas tran v1 find v(out) at=1.495u
meas tran v2 find v(out) at=2.495u
meas tran v3 find v(out) at=3.495u
meas tran v4 find v(out) at=4.495u
meas tran v5 find v(out) at=5.495u
let step_cq_lo_mv = (v2 - v1)*1000
let step_cq_hi_mv = (v4 - v3)*1000
print step_cq_lo_mv step_cq_hi_mv
.endc
.end
