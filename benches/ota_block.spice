Sabel OTA block bench: bias, vcom, transconductance, slewing, settling and power-down

.param cdiff=0.25p

* supplies, one per OTA copy so that each current is seen alone
vdda vdda 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}
vdd5 vdd5 0 {vdd}

* enable at 0.5 us and the reference current behind it
ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
ren en_src en 200
iref1 0 ibias1 pwl(0 0 0.5u 0 0.7u 1u)
iref2 0 ibias2 pwl(0 0 0.5u 0 0.7u 1u)
iref3 0 ibias3 pwl(0 0 0.5u 0 0.7u 1u)
iref4 0 ibias4 pwl(0 0 0.5u 0 0.7u 1u)

* integrator with the front end, DAC, comparator and sensor, clocked from 1 us on;
* clk rises at each whole microsecond, phase 1 while it is high
vp1 p1s 0 pulse(0 {vdd} 1.018u 1n 1n 480n 1u)
vp1n p1ns 0 pulse({vdd} 0 1.018u 1n 1n 480n 1u)
vp2 p2s 0 pulse(0 {vdd} 1.506u 1n 1n 500n 1u)
vp2n p2ns 0 pulse({vdd} 0 1.506u 1n 1n 500n 1u)
vp2d p2ds 0 pulse(0 {vdd} 1.510u 1n 1n 500n 1u)
vp2dn p2dns 0 pulse({vdd} 0 1.510u 1n 1n 500n 1u)
* samp starts high, as the phase generator holds it before the clock runs, so that the
* comparator's hold capacitors have a DC path at the operating point
vsamp samps 0 pulse({vdd} 0 1.999u 1n 1n 514n 1u)
vsampn sampns 0 pulse(0 {vdd} 1.999u 1n 1n 514n 1u)
vstrobe strobes 0 pulse(0 {vdd} 2.002u 1n 1n 512n 1u)
vrst rsts 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
rp1 p1s p1 200
rp1n p1ns p1_n 200
rp2 p2s p2 200
rp2n p2ns p2_n 200
rp2d p2ds p2d 200
rp2dn p2dns p2d_n 200
rsamp samps samp 200
rsampn sampns samp_n 200
rstrobe strobes strobe 200
rrst rsts int_rst 200
vcqen cq_en 0 {vdd}
vcode code_n 0 {vdd}

rs exc_s es 200
rr exc_r er 200
cs es sum {3p + cdiff/2}
cr er sum {3p - cdiff/2}
ces es 0 0.2p
cer er 0 0.2p
csum sum 0 0.5p

xota1 sum out vcom vcom_cmp ibias1 en vdd1 0 sabel_ota
xfe sum out exc_s exc_r p1 p1_n p2 p2_n p2d p2d_n bit cq_en int_rst vdda 0 sabel_fe
xdac sum code_n code_n code_n code_n code_n code_n code_n code_n p2d p2d_n vdda 0 sabel_caldac
xcmp out vcom_cmp samp samp_n strobe bit vdda 0 sabel_comp

* follower into the phase-1 load, its vcom pin stepped by 0.2 V at 5 and 6 us
xota2 sum2 out2 vcom2 vcom_cmp2 ibias2 en vdd2 0 sabel_ota
rsw2 out2 sum2 1k
cload2 sum2 0 11.6p
vstep step2 0 pwl(0 {0.44*vdd - 0.1} 5u {0.44*vdd - 0.1} 5.001u {0.44*vdd + 0.1} 6u {0.44*vdd + 0.1} 6.001u {0.44*vdd - 0.1})
rstep step2 vcom2 100

* output held at the copy's own vcom, input 1 mV below and then 1 mV above it
xota3 sum3 out3 vcom3 vcom_cmp3 ibias3 en vdd3 0 sabel_ota
vdiff diff3 0 pwl(0 -1m 4u -1m 4.001u 1m)
esum sum3_src diff3 vcom3 0 1
rsum sum3_src sum3 1k
eclamp out3 0 vcom3 0 1

* follower into the phase-1 load, woken with the others: vcom settling after en
xota4 sum4 out4 vcom4 vcom_cmp4 ibias4 en vdd4 0 sabel_ota
rsw4 out4 sum4 1k
cload4 sum4 0 11.6p

* a copy enabled until 1 us, then left off with its reference current gone
ven5 en5_src 0 pwl(0 0 0.2u 0 0.202u {vdd} 1u {vdd} 1.002u 0)
ren5 en5_src en5 200
iref5 0 ibias5 pwl(0 0 0.2u 0 0.4u 1u 1u 1u 1.2u 0)
xota5 sum5 out5 vcom5 vcom_cmp5 ibias5 en5 vdd5 0 sabel_ota
rsw5 out5 sum5 1k

.control
save v(vcom) v(vcom4) v(vcom_cmp4) v(out) v(sum) v(vdd1) v(sum2) i(vdd1) i(vdd3) i(vdd5) @iref1[current] @iref3[current] @iref5[current] i(eclamp)
tran 0.5n 9.5u 0 1n

* a run that stopped early prints no figure
let ran = 0
if length(time) > 1
  if time[length(time)-1] ge 9.49u
    let ran = 1
  end
end
if ran = 0
  echo "ota_block: the transient did not reach its end, no figure"
  quit 1
end

* static current of the clamped copy and the average of the clocked one over cycle 8
let vsup = v(vdd1)[0]
meas tran i3 avg i(vdd3) from=3.5u to=3.9u
meas tran r3 avg @iref3[current] from=3.5u to=3.9u
let idd_ua = (r3 - i3)*1e6
meas tran i1 avg i(vdd1) from=8u to=9u
meas tran r1 avg @iref1[current] from=8u to=9u
let idd_active_ua = (r1 - i1)*1e6

* vcom and its ratio; wake-up on the follower copy, which sees no clock
meas tran vcom_v find v(vcom) at=9.4u
meas tran vcom_final find v(vcom4) at=9.4u
meas tran vcom_cmp_final find v(vcom_cmp4) at=9.4u
let vcom_ratio = vcom_v/vsup
let late = (abs(v(vcom4) - vcom_final) gt 1m)*time
let vcom_settle_us = (vecmax(late) - 0.5u)*1e6
let late = (abs(v(vcom_cmp4) - vcom_cmp_final) gt 1m)*time
let vcom_cmp_settle_us = (vecmax(late) - 0.5u)*1e6

* largest excursion of vcom while the integrator runs, cycles 5 to 8
let running = (time ge 5u)*(time le 9u)
let vcom_kick_mv = vecmax(abs(v(vcom) - vcom_v)*running)*1e3

* transconductance from the output current of the clamped copy
meas tran iout_low find i(eclamp) at=3.9u
meas tran iout_high find i(eclamp) at=4.9u
let gm_us = abs(iout_high - iout_low)/2m*1e6

* slewing of the loaded node after the 0.2 V steps
let slope = deriv(v(sum2))/1e6
meas tran slew_rise max slope from=5u to=5.5u
let slew_rise_v_us = slew_rise
meas tran slew_fall min slope from=6u to=6.5u
let slew_fall_v_us = -slew_fall

* settling of out within 1 mV of its end-of-phase value, worst of cycles 5 to 8;
* phase 2 from p2 rising, phase 1 from p1 rising. Each find starts from a value that no
* waveform gives, so a find that fails leaves it there and the figures are withheld.
set settle_p1 = 0
set settle_p2 = 0
set vg_error = 0
let measured = 0
foreach cycle 5 6 7 8
  let t2 = ($cycle + 0.506)*1e-6
  let t2end = ($cycle + 0.998)*1e-6
  let t1 = ($cycle + 1.018)*1e-6
  let t1end = ($cycle + 1.498)*1e-6
  let end2 = -1e3
  let end1 = -1e3
  let sum_p1 = -1e3
  let sum_p2 = -1e3
  meas tran end2 find v(out) at=$&t2end
  meas tran end1 find v(out) at=$&t1end
  let window2 = (time ge t2)*(time le t2end)
  let window1 = (time ge t1)*(time le t1end)
  let late2 = (abs(v(out) - end2) gt 1m)*window2*time
  let late1 = (abs(v(out) - end1) gt 1m)*window1*time
  let s2 = (vecmax(late2) - t2)*1e9
  let s1 = (vecmax(late1) - t1)*1e9
  if s2 gt $settle_p2
    set settle_p2 = "$&s2"
  end
  if s1 gt $settle_p1
    set settle_p1 = "$&s1"
  end
  let t1prev = ($cycle + 0.498)*1e-6
  meas tran sum_p1 find v(sum) at=$&t1prev
  meas tran sum_p2 find v(sum) at=$&t2end
  let vg = abs(sum_p2 - sum_p1)*1e3
  if vg gt $vg_error
    set vg_error = "$&vg"
  end
  if end2 gt -1 and end1 gt -1 and sum_p1 gt -1 and sum_p2 gt -1
    let measured = measured + 1
  end
end

* power-down copy, 4 to 8.5 us after en fell
meas tran i5 avg i(vdd5) from=5u to=9.5u
meas tran r5 avg @iref5[current] from=5u to=9.5u
let idd_off_na = (r5 - i5)*1e9

echo "idd_ua = $&idd_ua"
echo "idd_active_ua = $&idd_active_ua"
echo "gm_us = $&gm_us"
echo "vcom_ratio = $&vcom_ratio"
echo "vcom_settle_us = $&vcom_settle_us"
echo "vcom_cmp_settle_us = $&vcom_cmp_settle_us"
echo "vcom_kick_mv = $&vcom_kick_mv"
echo "slew_rise_v_us = $&slew_rise_v_us"
echo "slew_fall_v_us = $&slew_fall_v_us"
if measured = 4
  echo "settle_p1_ns = $settle_p1"
  echo "settle_p2_ns = $settle_p2"
  echo "virtual_ground_error_mv = $vg_error"
else
  echo "ota_block: settling measured in $&measured of 4 cycles, no settling figure"
end
echo "idd_off_na = $&idd_off_na"
.endc

.end
