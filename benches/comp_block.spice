* sabel_comp block bench: offset, decision time, kickback, bit held through reset

vsup vdda 0 {vdd}

* comparator clocks, through a source impedance like the phase lines
vsamp samp_s 0 pulse({vdd} 0 20n 1n 1n 50n 100n)
vsampn sampn_s 0 pulse(0 {vdd} 20n 1n 1n 50n 100n)
vstrobe strobe_s 0 pulse(0 {vdd} 22n 1n 1n 50n 100n)
rsamp samp_s samp 300
rsampn sampn_s samp_n 300
rstrobe strobe_s strobe 300
csamp samp 0 30f
csampn samp_n 0 30f
cstrobe strobe 0 30f

* inputs: common mode plus a pattern and a fine level, which alter sets to full precision
vcm cm 0 {0.5*vdd}
vpat pat 0 0
vfine fine 0 0
bsrc srcp 0 v = v(cm) + v(pat) + v(fine)

* integrator output and filtered vcom tap
rinp srcp inp 1k
cinp inp 0 3p
rinm cm inm 1k
cinm inm 0 1p

xdut inp inm samp samp_n strobe bit vdda 0 sabel_comp

* front-end latch and cosim bridge on the bit line
cbit bit 0 20f

.control
set noaskquit

* Decisions are timed at reltol 1e-6. At the deck's own tolerance a decision came out 5 % early
* for 1 mV and 9 % for 1 uV against 1e-7 (slow corner, extraction), and 1e-6 is within 0.5 %.
set deck_reltol = $reltol

* The input sweep keeps its values in a plot of its own, at full precision across transients.
* let reaches another plot's vectors only once they exist there.
setplot new
set keep = $curplot
foreach name decision_worst small_worst tau_worst measured offset_cm50 offset_cm40 lo hi mid x ones zeros wrong t_1m t_100u t_10u t_1u small tau large
  let $name = -1
end

save bit pat inp inm cm srcp strobe vdda
op
let vsup = v(vdda)
set vsup = "$&vsup"
set errors = 0
set glitches = 0

foreach frac 0.5 0.4 0.6
  let vcmx = $frac*$vsup
  alter vcm dc = $&vcmx

  * offset search at 10 MHz with low source impedance
  alter rinp = 1k
  alter rinm = 1k
  alter @vsamp[pulse] = [ $vsup 0 20n 1n 1n 50n 100n ]
  alter @vsampn[pulse] = [ 0 $vsup 20n 1n 1n 50n 100n ]
  alter @vstrobe[pulse] = [ 0 $vsup 22n 1n 1n 50n 100n ]

  * coarse, 1 mV a decision upwards; bits are read 45 ns after each decision
  alter @vpat[pwl] = [ 0 -20m 4.02u 20m ]
  tran 1n 4.1u 0 5n

  * a run that stopped early prints no figure
  let ran = 0
  if length(time) > 1
    if time[length(time)-1] ge 4.09u
      let ran = 1
    end
  end
  if ran = 0
    echo "comp_block: a transient did not reach its end, no figure"
    quit 1
  end
  let vhalf = $vsup/2
  let found = 0
  let k = 1
  while k < 40
    let tb = 65n + k*100n
    meas tran bk find v(bit) at=$&tb > /dev/null
    if bk > vhalf
      let found = k
      break
    end
    let k = k + 1
  end
  if found < 1
    echo "coarse offset search found no trip"
    meas tran search_failed when v(bit)=10
  end
  let ts = 20n + found*100n
  meas tran dtrip find v(pat) at=$&ts > /dev/null
  let lo = dtrip - 2m
  let hi = dtrip + 1m

  * fine, 0.1 mV a decision up and down across the coarse trip, with a glitch check on bit
  alter @vpat[pwl] = [ 0 $&lo 3.02u $&hi 6.02u $&lo ]
  tran 1n 6.1u 0 5n

  * a run that stopped early prints no figure
  let ran = 0
  if length(time) > 1
    if time[length(time)-1] ge 6.09u
      let ran = 1
    end
  end
  if ran = 0
    echo "comp_block: a transient did not reach its end, no figure"
    quit 1
  end
  let vhalf = $vsup/2
  let v10 = 0.1*$vsup
  let v90 = 0.9*$vsup
  let up = 0
  let down = 0
  let glitches = $glitches
  let last = 0
  let k = 0
  while k < 60
    let ts = 20n + k*100n
    let tb = ts + 45n
    meas tran bk find v(bit) at=$&tb > /dev/null
    let now = bk > vhalf
    if k > 0
      if now = last
        let tg0 = ts - 2n
        let tg1 = ts + 95n
        meas tran gmax max v(bit) from=$&tg0 to=$&tg1 > /dev/null
        meas tran gmin min v(bit) from=$&tg0 to=$&tg1 > /dev/null
        if now > 0.5
          if gmin < v90
            let glitches = glitches + 1
          end
        else
          if gmax > v10
            let glitches = glitches + 1
          end
        end
      end
      if k < 31 and up = 0 and now > 0.5
        let up = k
      end
      if k > 30 and down = 0 and now < 0.5
        let down = k
      end
    end
    let last = now
    let k = k + 1
  end
  if up = 0 or down = 0
    echo "fine offset search found no trip"
    meas tran search_failed when v(bit)=10
  end
  let t1 = 20n + up*100n
  let t0 = t1 - 100n
  meas tran u1 find v(pat) at=$&t1 > /dev/null
  meas tran u0 find v(pat) at=$&t0 > /dev/null
  let t1 = 20n + down*100n
  let t0 = t1 - 100n
  meas tran d1 find v(pat) at=$&t1 > /dev/null
  meas tran d0 find v(pat) at=$&t0 > /dev/null
  let offset = (u0 + u1 + d0 + d1)/4
  let hysteresis = (u0 + u1)/2 - (d0 + d1)/2
  set offset = "$&offset"
  set hysteresis = "$&hysteresis"
  set glitches = "$&glitches"

  if $frac = 0.5
    let {$keep}.offset_cm50 = $offset
  end
  if $frac = 0.4
    let {$keep}.offset_cm40 = $offset
  end

  * 1 MHz decisions with the real source impedances: -1, +1, -1 mV about the trip, then +-300 mV
  option reltol=1e-6
  alter rinp = 20k
  alter rinm = 100k
  alter @vsamp[pulse] = [ $vsup 0 100n 1n 1n 520n 1u ]
  alter @vsampn[pulse] = [ 0 $vsup 100n 1n 1n 520n 1u ]
  alter @vstrobe[pulse] = [ 0 $vsup 102n 1n 1n 523n 1u ]
  let a = $offset - 1m
  let b = $offset + 1m
  let c = $offset + 300m
  let d = $offset - 300m
  alter @vpat[pwl] = [ 0 $&a 700n $&a 701n $&b 1.7u $&b 1.701u $&a 2.7u $&a 2.701u $&c 3.7u $&c 3.701u $&d ]
  tran 1n 4.7u 0 10n
  option reltol=$deck_reltol

  * a run that stopped early prints no figure
  let ran = 0
  if length(time) > 1
    if time[length(time)-1] ge 4.69u
      let ran = 1
    end
  end
  if ran = 0
    echo "comp_block: a transient did not reach its end, no figure"
    quit 1
  end

  let vhalf = $vsup/2
  let vtop = $vsup
  let expect = 0*vector(5)
  let expect[1] = 1
  let expect[3] = 1
  let errors = $errors
  let hold_dev = 0
  let kick_p = 0
  let kick_m = 0
  let kick_ms = 0
  let kick_ps = 0
  let k = 0
  while k < 5
    let ts = 100n + k*1u
    let tw = ts + 30n
    let te = ts + 995n
    let tk = ts - 5n
    let tq = ts + 595n
    meas tran bmax max v(bit) from=$&tw to=$&te > /dev/null
    meas tran bmin min v(bit) from=$&tw to=$&te > /dev/null
    if expect[k] > 0.5
      if bmin < vhalf
        let errors = errors + 1
      end
      let dev = vtop - bmin
    else
      if bmax > vhalf
        let errors = errors + 1
      end
      let dev = bmax
    end
    if dev > hold_dev
      let hold_dev = dev
    end
    meas tran kmmax max v(inm) from=$&tk to=$&tq > /dev/null
    meas tran kmmin min v(inm) from=$&tk to=$&tq > /dev/null
    meas tran vref find v(cm) at=$&ts > /dev/null
    let km = max(kmmax - vref, vref - kmmin)
    if km > kick_m
      let kick_m = km
    end
    meas tran vms find v(inm) at=$&ts > /dev/null
    if abs(vms - vref) > kick_ms
      let kick_ms = abs(vms - vref)
    end
    if k < 3
      meas tran kpmax max v(inp) from=$&tk to=$&tq > /dev/null
      meas tran kpmin min v(inp) from=$&tk to=$&tq > /dev/null
      meas tran vsrc find v(srcp) at=$&ts > /dev/null
      let kp = max(kpmax - vsrc, vsrc - kpmin)
      if kp > kick_p
        let kick_p = kp
      end
      let tsw = ts + 100n
      meas tran kpmax max v(inp) from=$&tk to=$&tsw > /dev/null
      meas tran kpmin min v(inp) from=$&tk to=$&tsw > /dev/null
      let kp = max(kpmax - vsrc, vsrc - kpmin)
      if kp > kick_ps
        let kick_ps = kp
      end
    end
    let k = k + 1
  end
  set errors = "$&errors"

  meas tran tsr when v(strobe)=$&vhalf rise=2 > /dev/null
  meas tran tbr when v(bit)=$&vhalf rise=1 from=1.1u > /dev/null
  meas tran tsf when v(strobe)=$&vhalf rise=3 > /dev/null
  meas tran tbf when v(bit)=$&vhalf fall=1 from=2.1u > /dev/null
  let decision = 1e9*max(tbr - tsr, tbf - tsf)
  let offset_mv = 1000*$offset
  let hysteresis_mv = 1000*$hysteresis
  if $frac < 0.55
    let {$keep}.decision_worst = max({$keep}.decision_worst, decision)
  end
  if $frac = 0.5
    let bit_hold_mv = 1000*hold_dev
    let kick_inp_mv = 1000*kick_p
    let kick_inm_mv = 1000*kick_m
    let kick_inm_sample_uv = 1e6*kick_ms
    let kick_inp_strobe_uv = 1e6*kick_ps
    echo "offset_mv = $&offset_mv"
    echo "hysteresis_mv = $&hysteresis_mv"
    echo "decision_cm50_ns = $&decision"
    echo "bit_hold_mv = $&bit_hold_mv"
    echo "kick_inp_mv = $&kick_inp_mv"
    echo "kick_inp_strobe_uv = $&kick_inp_strobe_uv"
    echo "kick_inm_mv = $&kick_inm_mv"
    echo "kick_inm_sample_uv = $&kick_inm_sample_uv"
  end
  if $frac = 0.4
    echo "offset_cm40_mv = $&offset_mv"
    echo "decision_cm40_ns = $&decision"
  end
  if $frac = 0.6
    echo "offset_cm60_mv = $&offset_mv"
    echo "decision_cm60_ns = $&decision"
  end
end

echo "decision_errors = $errors"
echo "bit_glitches = $glitches"

* Decision time against input, 1 mV down to 1 uV beyond the trip, at the two common modes that
* bracket vcom (0.44 of vdda). Each run makes two decisions 1 us apart with 1 kOhm sources, so that
* the hold capacitors settle fully between them: the first, 20 mV beyond, puts the bit on the
* other side, and the second is the one timed.
option reltol=1e-6
alter rinp = 1k
alter rinm = 1k
alter @vsamp[pulse] = [ $vsup 0 100n 1n 1n 520n 1u ]
alter @vsampn[pulse] = [ 0 $vsup 100n 1n 1n 520n 1u ]
alter @vstrobe[pulse] = [ 0 $vsup 102n 1n 1n 523n 1u ]
let {$keep}.measured = 0
let {$keep}.small_worst = -1
let {$keep}.tau_worst = -1
foreach cm_frac 0.5 0.4
  let vcmx = $cm_frac*$vsup
  alter vcm dc = $&vcmx
  let {$keep}.small = -1
  let {$keep}.tau = -1
  let {$keep}.large = -1

  foreach rising 1 0
    if $rising = 1
      alter @vpat[pwl] = [ 0 -20m 700n -20m 701n 0 ]
    else
      alter @vpat[pwl] = [ 0 20m 700n 20m 701n 0 ]
    end

    * trip of the second decision by bisection over 1 mV about the offset, to 1 nV
    if $cm_frac = 0.5
      let {$keep}.lo = {$keep}.offset_cm50 - 1m
    else
      let {$keep}.lo = {$keep}.offset_cm40 - 1m
    end
    let {$keep}.hi = {$keep}.lo + 2m
    let {$keep}.ones = 0
    let {$keep}.zeros = 0
    let {$keep}.wrong = 0
    repeat 21
      let {$keep}.mid = ({$keep}.lo + {$keep}.hi)/2
      alter vfine dc = {$keep}.mid
      tran 0.1n 1.2u 0 10n
      if time[length(time)-1] lt 1.19u
        echo "comp_block: a transient did not reach its end, no figure"
        quit 1
      end
      let vhalf = $vsup/2
      meas tran first find v(bit) at=600n > /dev/null
      meas tran second find v(bit) at=1.19u > /dev/null
      if $rising = 1
        if first > vhalf
          let {$keep}.wrong = {$keep}.wrong + 1
        end
      else
        if first < vhalf
          let {$keep}.wrong = {$keep}.wrong + 1
        end
      end
      if second > vhalf
        let {$keep}.hi = {$keep}.mid
        let {$keep}.ones = {$keep}.ones + 1
      else
        let {$keep}.lo = {$keep}.mid
        let {$keep}.zeros = {$keep}.zeros + 1
      end
    end
    let ones = {$keep}.ones
    let zeros = {$keep}.zeros
    let wrong = {$keep}.wrong
    if ones < 1 or zeros < 1 or wrong > 0
      echo "comp_block: the trip is outside the bisection or the first decision failed, no figure"
      meas tran search_failed when v(bit)=10
    end

    * decision times beyond that trip
    foreach beyond 1m 100u 10u 1u
      if $rising = 1
        let {$keep}.x = {$keep}.hi + $beyond
      else
        let {$keep}.x = {$keep}.lo - $beyond
      end
      alter vfine dc = {$keep}.x
      tran 0.1n 1.2u 0 10n
      if time[length(time)-1] lt 1.19u
        echo "comp_block: a transient did not reach its end, no figure"
        quit 1
      end
      let vhalf = $vsup/2
      let tstrobe = -1
      let tbit = -1
      meas tran tstrobe when v(strobe)=$&vhalf rise=2 > /dev/null
      if $rising = 1
        meas tran tbit when v(bit)=$&vhalf rise=1 from=1.05u > /dev/null
      else
        meas tran tbit when v(bit)=$&vhalf fall=1 from=1.05u > /dev/null
      end
      if tstrobe < 0 or tbit < tstrobe
        echo "comp_block: no decision $beyond beyond the trip, no figure"
        meas tran search_failed when v(bit)=10
      end
      let {$keep}.t_$beyond = 1e9*(tbit - tstrobe)
    end

    * below 100 uV each decade must add the same time, the latch's exponential regeneration,
    * or the sweep has met the simulator's resolution
    let decade1 = {$keep}.t_10u - {$keep}.t_100u
    let decade2 = {$keep}.t_1u - {$keep}.t_10u
    if decade1 <= 0 or decade2 <= 0 or abs(decade2 - decade1) > 0.2*decade1
      echo "comp_block: decision time is not exponential in the input below 100 uV, no figure"
      meas tran search_failed when v(bit)=10
    end
    let {$keep}.tau = max({$keep}.tau, 1000*(decade1 + decade2)/(2*ln(10)))
    let {$keep}.small = max({$keep}.small, {$keep}.t_1u)
    let {$keep}.large = max({$keep}.large, {$keep}.t_1m)
  end

  let small = {$keep}.small
  let tau = {$keep}.tau
  let large = {$keep}.large
  if $cm_frac = 0.5
    echo "decision_1mv_cm50_ns = $&large"
    echo "decision_1uv_cm50_ns = $&small"
    echo "tau_cm50_ps = $&tau"
  else
    echo "decision_1mv_cm40_ns = $&large"
    echo "decision_1uv_cm40_ns = $&small"
    echo "tau_cm40_ps = $&tau"
  end
  let {$keep}.small_worst = max({$keep}.small_worst, small)
  let {$keep}.tau_worst = max({$keep}.tau_worst, tau)
  let {$keep}.measured = {$keep}.measured + 1
end

option reltol=$deck_reltol

* worst of the common modes 0.5 and 0.4 of vdda, printed only when both were measured
let measured = {$keep}.measured
if measured > 1
  let decision_worst = {$keep}.decision_worst
  let small_worst = {$keep}.small_worst
  let tau_worst = {$keep}.tau_worst
  echo "decision_ns = $&decision_worst"
  echo "decision_1uv_ns = $&small_worst"
  echo "tau_ps = $&tau_worst"
end
.endc

.end
