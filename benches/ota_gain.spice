Sabel OTA open-loop DC gain over the integrator swing

* supply, enable and reference current
vdda vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 200
iref 0 ibias 1u

xota sum out vcom vcom_cmp ibias en vdda 0 sabel_ota
ccmp out 0 30f

* DC servo: out - shift reaches sum through 1 GOhm, while the 1 F capacitor holds sum at the
* test source above a few nHz, so the loop is open at the 1 Hz test frequency
vshift out out_shift 0
rservo out_shift sum 1g
cservo sum test 1
vtest test 0 dc 0 ac 1

* replicas of CQ (16 units) and CI (4 plates), read by their current at 1 MHz
vcq cq_top 0 dc 0 ac 1
xcq cq_top 0 cap_cmim w=4.51u l=4.51u m=16
vci ci_top 0 dc 0 ac 1
xci ci_top 0 cap_cmim w=28.82u l=28.82u m=4

.control
save all

* capacitor replicas
ac lin 1 1meg 1meg
let cq = mag(i(vcq))/(2*pi*1e6)
let ci = mag(i(vci))/(2*pi*1e6)
let cq_pf = cq*1e12
let ci_pf = ci*1e12

* window from the corner's own supply, CQ and CI: 1.2 times the swing of a full-scale input,
* 1.95*CQ/CI*vsup + 20 mV, so that it covers a calibrated full-scale input with a 40 fF residual
set cq_pf = "$&cq_pf"
set ci_pf = "$&ci_pf"
op
let vsup = v(vdda)
let window = 1.2*(1.95*$cq_pf/$ci_pf*vsup + 0.02)
let window_mv = window*1000
let ok = ($cq_pf gt 0.3)*($cq_pf lt 0.7)*($ci_pf gt 3)*($ci_pf lt 7)*(vsup gt 1)*(v(vcom) gt 0.3)
set window = "$&window"
set window_mv = "$&window_mv"
set ok = "$&ok"

* gain at five points across the window; the shift is corrected once so that out lands on target.
* At each point every MOS device's vds and vdss are shown for the headroom (the bench's post).
set gain_db = 1000
foreach frac -1 -0.5 0 0.5 1
  let target = $window*$frac
  alter vshift dc = $&target
  op
  let shift = 2*$window*$frac - (v(out) - v(vcom))
  alter vshift dc = $&shift
  op
  let miss = abs(v(out) - v(vcom) - $window*$frac)
  * vds and vdss of every MOS device at this point, for the headroom of python3 -m sabel.ota_headroom
  echo "headroom point $frac"
  show n : vds vdss
  if miss gt 2e-3
    set ok = 0
  end
  if $frac = 0
    let offset = (v(sum) - v(vcom))*1e3
    set offset_mv = "$&offset"
  end
  ac lin 1 1 1
  let gain = db(mag(v(out)/v(sum)))
  let phase = abs(ph(v(out)/v(sum)))*180/pi
  if abs(phase - 180) gt 5
    set ok = 0
  end
  if gain lt $gain_db
    set gain_db = "$&gain"
  end
  if $frac = -1
    set gain_db_low_end = "$&gain"
  end
  if $frac = 1
    set gain_db_high_end = "$&gain"
  end
  if $frac = -0.5
    set gain_db_m50 = "$&gain"
  end
  if $frac = 0
    set gain_db_0 = "$&gain"
  end
  if $frac = 0.5
    set gain_db_p50 = "$&gain"
  end
end

if $ok = 1
  echo "gain_db = $gain_db"
  echo "gain_db_low_end = $gain_db_low_end"
  echo "gain_db_high_end = $gain_db_high_end"
  echo "gain_db_m50 = $gain_db_m50"
  echo "gain_db_0 = $gain_db_0"
  echo "gain_db_p50 = $gain_db_p50"
  echo "offset_mv = $offset_mv"
  echo "window_mv = $window_mv"
  echo "cq_pf = $cq_pf"
  echo "ci_pf = $ci_pf"
else
  echo "ota_gain: a measurement failed, no figure"
end
.endc

.end
