Sabel calibration DAC block bench: each bit's charge against its replica, the half unit, the sign of bit 6
* One bit is set in each cycle (bits 0 to 6, then the half unit, then none), and the charge that
* the summing node takes at the p2d edges of that cycle is compared with a replica of the bit's
* capacitor. The summing node is held at vcom by a source, which stands in for the OTA's virtual
* ground and measures the charge.

vdda vdda 0 {vdd}
vsum sum 0 {0.44*vdd}

* p2d rises at 0.5 us + k us and falls at 0.9 us + k us, through 200 ohm with 1 ns edges
vp2d p2d_s 0 pulse(0 {vdd} 0.5u 1n 1n 399n 1u)
vp2dn p2dn_s 0 pulse({vdd} 0 0.5u 1n 1n 399n 1u)
rp2d p2d_s p2d 200
rp2dn p2dn_s p2d_n 200

* one-hot code on active-low lines, each line low from 0.1 us + k us to 1.1 us + k us for
* k = 0 to 7
vc0 c0_s 0 pwl(0 {vdd} 0.1u {vdd} 0.102u 0 1.1u 0 1.102u {vdd})
vc1 c1_s 0 pwl(0 {vdd} 1.1u {vdd} 1.102u 0 2.1u 0 2.102u {vdd})
vc2 c2_s 0 pwl(0 {vdd} 2.1u {vdd} 2.102u 0 3.1u 0 3.102u {vdd})
vc3 c3_s 0 pwl(0 {vdd} 3.1u {vdd} 3.102u 0 4.1u 0 4.102u {vdd})
vc4 c4_s 0 pwl(0 {vdd} 4.1u {vdd} 4.102u 0 5.1u 0 5.102u {vdd})
vc5 c5_s 0 pwl(0 {vdd} 5.1u {vdd} 5.102u 0 6.1u 0 6.102u {vdd})
vc6 c6_s 0 pwl(0 {vdd} 6.1u {vdd} 6.102u 0 7.1u 0 7.102u {vdd})
vch ch_s 0 pwl(0 {vdd} 7.1u {vdd} 7.102u 0 8.1u 0 8.102u {vdd})
rc0 c0_s code0_n 200
rc1 c1_s code1_n 200
rc2 c2_s code2_n 200
rc3 c3_s code3_n 200
rc4 c4_s code4_n 200
rc5 c5_s code5_n 200
rc6 c6_s code6_n 200
rch ch_s half_n 200

xdac sum code0_n code1_n code2_n code3_n code4_n code5_n code6_n half_n p2d p2d_n vdda 0
+ sabel_caldac

* replicas of each bit's capacitor and the half unit, charged by a 2 us ramp
vr0 r0 0 pwl(0 0 2u {vdd})
xr0 r0 0 cap_cmim w=4.51u l=4.51u m=1
vr1 r1 0 pwl(0 0 2u {vdd})
xr1 r1 0 cap_cmim w=4.51u l=4.51u m=2
vr2 r2 0 pwl(0 0 2u {vdd})
xr2 r2 0 cap_cmim w=4.51u l=4.51u m=4
vr3 r3 0 pwl(0 0 2u {vdd})
xr3 r3 0 cap_cmim w=4.51u l=4.51u m=8
vr4 r4 0 pwl(0 0 2u {vdd})
xr4 r4 0 cap_cmim w=4.51u l=4.51u m=16
vr5 r5 0 pwl(0 0 2u {vdd})
xr5 r5 0 cap_cmim w=4.51u l=4.51u m=32
vr6 r6 0 pwl(0 0 2u {vdd})
xr6 r6 0 cap_cmim w=4.51u l=4.51u m=64
vrh rh 0 pwl(0 0 2u {vdd})
xrh rh 0 cap_cmim w=3.175u l=3.175u m=1

.control
set noaskquit
save i(vsum) v(vdda) i(vr0) i(vr1) i(vr2) i(vr3) i(vr4) i(vr5) i(vr6) i(vrh)
tran 1n 9.1u 0 20n

* a run that stopped early prints no figure
let ran = 0
if length(time) > 1
  if time[length(time)-1] ge 9.09u
    let ran = 1
  end
end
if ran = 0
  echo "caldac_block: the transient did not reach its end, no figure"
  quit 1
end

let vsup = v(vdda)[0]

* charge into the summing node at the rising p2d edge of each cycle; cycle 8 has no bit set
* and gives the feedthrough of the gates alone
let charge = vector(9)
let k = 0
while k < 9
  let t0 = k*1u + 0.45u
  let t1 = k*1u + 0.7u
  meas tran qk integ i(vsum) from=$&t0 to=$&t1 > /dev/null
  let charge[k] = -qk
  let k = k + 1
end
let feedthrough_fc = charge[8]*1e15

* replica capacitances
let replica = vector(8)
meas tran a0 avg i(vr0) from=0.5u to=1.5u > /dev/null
meas tran a1 avg i(vr1) from=0.5u to=1.5u > /dev/null
meas tran a2 avg i(vr2) from=0.5u to=1.5u > /dev/null
meas tran a3 avg i(vr3) from=0.5u to=1.5u > /dev/null
meas tran a4 avg i(vr4) from=0.5u to=1.5u > /dev/null
meas tran a5 avg i(vr5) from=0.5u to=1.5u > /dev/null
meas tran a6 avg i(vr6) from=0.5u to=1.5u > /dev/null
meas tran ah avg i(vrh) from=0.5u to=1.5u > /dev/null
let replica[0] = abs(a0)*2e-6/vsup
let replica[1] = abs(a1)*2e-6/vsup
let replica[2] = abs(a2)*2e-6/vsup
let replica[3] = abs(a3)*2e-6/vsup
let replica[4] = abs(a4)*2e-6/vsup
let replica[5] = abs(a5)*2e-6/vsup
let replica[6] = abs(a6)*2e-6/vsup
let replica[7] = abs(ah)*2e-6/vsup

* bits 0 to 5 step like CR in phase 2 and put charge of one sign into the summing node; bit 6
* and the half unit step like CS and must put the other sign
let sign = vector(8)
let sign[0] = 1
let sign[1] = 1
let sign[2] = 1
let sign[3] = 1
let sign[4] = 1
let sign[5] = 1
let sign[6] = -1
let sign[7] = -1
let reference = 2*((charge[0] - charge[8]) gt 0) - 1
let ratio = vector(8)
let k = 0
while k < 8
  let ratio[k] = (charge[k] - charge[8])*reference/(sign[k]*replica[k]*vsup)
  let k = k + 1
end
let bit_error_pct = 100*vecmax(abs(ratio[0,6] - 1))
let half_error_pct = 100*abs(ratio[7] - 1)
let bit6_sign = 2*(ratio[6] gt 0) - 1
let half_sign = 2*(ratio[7] gt 0) - 1
let unit_ff = replica[0]*1e15
let half_ff = replica[7]*1e15
let k = 0
while k < 8
  let r = ratio[k]
  echo "bit_ratio_$&k = $&r"
  let k = k + 1
end
echo "unit_ff = $&unit_ff"
echo "half_ff = $&half_ff"
echo "feedthrough_fc = $&feedthrough_fc"
echo "bit_error_pct = $&bit_error_pct"
echo "half_error_pct = $&half_error_pct"
echo "bit6_sign = $&bit6_sign"
echo "half_sign = $&half_sign"
.endc

.end
