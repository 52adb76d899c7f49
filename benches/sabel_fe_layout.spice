Sabel front end alone: integrator step for one CQ step
* The phases reach the block through 200 Ohm from 1 ns edges, and the drawn OTA closes the loop.
* The sensor is balanced (CS = CR), so each phase 2 moves the integrator by CQ*VDDA/CI alone, with
* the sign set by the latched bit.

vdda vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 200
iref 0 ibias 1u

* phases: clk rises at 0.5 us + n us
vp1 p1s 0 pulse(0 {vdd} 520n 1n 1n 477n 1u)
vp1n p1ns 0 pulse({vdd} 0 520n 1n 1n 477n 1u)
vp2 p2s 0 pulse({vdd} 0 510n 1n 1n 487n 1u)
vp2n p2ns 0 pulse(0 {vdd} 510n 1n 1n 487n 1u)
vp2d p2ds 0 pulse({vdd} 0 513n 1n 1n 487n 1u)
vp2dn p2dns 0 pulse(0 {vdd} 513n 1n 1n 487n 1u)
rp1 p1s p1 200
rp1n p1ns p1_n 200
rp2 p2s p2 200
rp2n p2ns p2_n 200
rp2d p2ds p2d 200
rp2dn p2dns p2d_n 200

* bit low for two cycles, then high; CQ enabled; integrator reset in the first cycle
vbit bits 0 pwl(0 0 2.7u 0 2.701u {vdd})
vcqen cqens 0 {vdd}
vrst rsts 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
rbit bits bit 200
rcqen cqens cq_en 200
rrst rsts int_rst 200

* balanced sensor
rs exc_s es 200
rr exc_r er 200
cs es sum 3p
cr er sum 3p
ces es 0 0.2p
cer er 0 0.2p
csum sum 0 0.5p

xota sum out vcm vcm_cmp ibias en vdda 0 sabel_ota
* comparator input: its hold capacitor as a unit MIM
xcmp out 0 cap_cmim w=5.77u l=5.77u m=1

xfe sum out exc_s exc_r p1 p1_n p2 p2_n p2d p2d_n bit cq_en int_rst vdda 0 sabel_fe

.control
save v(out) v(vdda)
tran 1n 5u 0 50n

* a run that stopped early prints no figure
let ran = 0
if length(time) > 1
  if time[length(time)-1] ge 4.99u
    let ran = 1
  end
end
if ran = 0
  echo "sabel_fe_layout: the transient did not reach its end, no figure"
  quit 1
end

* out at the end of each phase 2, just before the rising clk edge
let vsup = v(vdda)[0]
meas tran v1 find v(out) at=1.495u
meas tran v2 find v(out) at=2.495u
meas tran v3 find v(out) at=3.495u
meas tran v4 find v(out) at=4.495u
let step_lo_mv = (v2 - v1)*1000
let step_hi_mv = (v4 - v3)*1000
let cq_step_mv = (step_lo_mv - step_hi_mv)/2
let cq_step_mv_per_v = cq_step_mv/vsup
print step_lo_mv step_hi_mv cq_step_mv cq_step_mv_per_v
.endc
.end
