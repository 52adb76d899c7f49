Sabel front end and calibration DAC around the integrator OTA
* Phase sources stand in for sabel_phase, so this deck checks the charge bookkeeping of CI, CQ,
* the DAC weights and the excitation drivers.

.param cdiff=0.25p offset=0
vdda vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 200
iref 0 ibias 1u

* phases: clk rises at 0.5 us + n us, each line through 200 ohm; p1 opens 3 ns before p2 closes
vp1 p1_s 0 pulse(0 {vdd} 520n 1n 1n 474n 1u)
vp1n p1n_s 0 pulse({vdd} 0 520n 1n 1n 474n 1u)
vp2 p2_s 0 pulse({vdd} 0 510n 1n 1n 487n 1u)
vp2n p2n_s 0 pulse(0 {vdd} 510n 1n 1n 487n 1u)
vp2d p2d_s 0 pulse({vdd} 0 513n 1n 1n 487n 1u)
vp2dn p2dn_s 0 pulse(0 {vdd} 513n 1n 1n 487n 1u)
rp1 p1_s p1 200
rp1n p1n_s p1_n 200
rp2 p2_s p2 200
rp2n p2n_s p2_n 200
rp2d p2d_s p2d 200
rp2dn p2dn_s p2d_n 200

* bit, cq_en, reset and DAC code from the bench
vbit bit 0 pwl(0 0 2.7u 0 2.701u {vdd})
vcqen cq_en 0 {vdd}
vrst int_rst 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vc0 code0_n 0 {vdd}
vc1 code1_n 0 {vdd}
vc2 code2_n 0 {vdd}
vc3 code3_n 0 {vdd}
vc4 code4_n 0 {vdd}
vc5 code5_n 0 {vdd}
vc6 code6_n 0 {vdd}
vhalf half_n 0 {vdd}

* sensor model
rs exc_s es 200
rr exc_r er 200
cs es sum {3p + (offset+cdiff)/2}
cr er sum {3p - (offset+cdiff)/2}
ces es 0 0.2p
cer er 0 0.2p
csum sum 0 0.5p

xota sum out vcm vcm_cmp ibias en vdda 0 sabel_ota
* comparator input: its hold capacitor as a unit MIM
xcmp out 0 cap_cmim w=5.77u l=5.77u m=1

xfe sum out exc_s exc_r p1 p1_n p2 p2_n p2d p2d_n bit cq_en int_rst vdda 0 sabel_fe
xdac sum code0_n code1_n code2_n code3_n code4_n code5_n code6_n half_n p2d p2d_n vdda 0
+ sabel_caldac

.control
save v(out) v(sum) v(p1) v(p2) v(vdda)
tran 1n 6u 0 50n

* a run that stopped early prints no figure
let ran = 0
if length(time) > 1
  if time[length(time)-1] ge 5.99u
    let ran = 1
  end
end
if ran = 0
  echo "fe_block: the transient did not reach its end, no figure"
  quit 1
end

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

* movement of out in the last 100 ns of that phase 2, in two halves, for the loop model's
* settling
meas tran vtail1 find v(out) at=2.395u
meas tran vtail2 find v(out) at=2.445u
let tail_early_uv = (vtail2 - vtail1)*1e6
let tail_late_uv = (v2 - vtail2)*1e6
print tail_early_uv tail_late_uv

* Recovery in phase 1 from the integrator's limit, as in a calibration's first search step:
* CQ still, the half unit on, the integrator reset until 1.5 us and then driven into its limit
* by a residual of +1.5 pF (cdiff with bits 6, 4 and 3) or -1.7 pF (bits 0 to 5), which moves
* out by about 0.35 V a cycle. The last phase 1 follows four integrating cycles. The phases
* keep the generator's order, with p1 and p2d closing together 3.5 ns after p2 opens, and its
* shortest phase 1 (486 ns, ss 70 C). sabel.post reads the waveforms.
let vsup = v(vdda)[0]
set vsupply = "$&vsup"
echo "vdda_v = $vsupply"
alter @vp2[pulse] = [ $vsupply 0 506n 1n 1n 498n 1u ]
alter @vp2n[pulse] = [ 0 $vsupply 506n 1n 1n 498n 1u ]
alter @vp2d[pulse] = [ $vsupply 0 509.5n 1n 1n 498n 1u ]
alter @vp2dn[pulse] = [ 0 $vsupply 509.5n 1n 1n 498n 1u ]
alter @vp1[pulse] = [ 0 $vsupply 509.7n 1n 1n 485n 1u ]
alter @vp1n[pulse] = [ $vsupply 0 509.7n 1n 1n 485n 1u ]
alter vcqen dc = 0
alter vhalf dc = 0
set wr_singlescale
set wr_vecnames
set numdgt=15
foreach limit high low
  strcmp other $limit high
  if $other = 0
    foreach line vc3 vc4 vc6
      alter $line dc = 0
    end
  else
    foreach line vc0 vc1 vc2 vc3 vc4 vc5
      alter $line dc = 0
    end
    alter vc6 dc = $vsupply
  end
  tran 1n 6.05u 0 50n
  let ran = 0
  if length(time) > 1
    if time[length(time)-1] ge 6.04u
      let ran = 1
    end
  end
  if ran = 0
    echo "fe_block: the transient did not reach its end, no figure"
    quit 1
  end
  wrdata recovery_{$limit}.txt v(out) v(p1) v(p2)
end
.endc
.end
