* sabel_phase block bench: phase order and margins, edges, first phase after en, en-low current

* Newton without limiting in the kit's PSP diverges on the direct operating point at ss, so
* we go straight to gmin stepping
.options noopiter

vsup vdda 0 {vdd}
vlogic vddd 0 {vddd}

* host clock and enable, each through a kit inverter on the logic supply
* en rises with the falling clk edge at 2.6 us, falls with the one at 5.6 us, and rises 5 ns early at 9.6 us
vclk clk_s 0 pulse({vddd} 0 100n 2n 2n 498n 1u)
ven en_s 0 pwl(0 {vddd} 2.6u {vddd} 2.602u 0 5.6u 0 5.602u {vddd} 9.595u {vddd} 9.597u 0)
rclk clk_s clk_i 200
ren en_s en_i 200
xclk clk clk_i vddd 0 sg13g2_inv_1
xen en en_i vddd 0 sg13g2_inv_1

xdut clk en p1 p1_n p2 p2_n p2d p2d_n samp samp_n strobe vdda 0 sabel_phase

* gate loads beyond the line estimates inside the cell
cp1 p1 0 100f
cp1n p1_n 0 100f
cp2 p2 0 100f
cp2n p2_n 0 100f
cp2d p2d 0 140f
cp2dn p2d_n 0 140f
csamp samp 0 30f
csampn samp_n 0 30f
cstrobe strobe 0 30f

.control
set noaskquit
save clk p1 p1_n p2 p2_n p2d p2d_n samp samp_n strobe vdda vsup#branch
tran 0.2n 10.7u 0 2n

* a run that stopped early prints no figure
let ran = 0
if length(time) > 1
  if time[length(time)-1] ge 10.69u
    let ran = 1
  end
end
if ran = 0
  echo "phase_block: the transient did not reach its end, no figure"
  quit 1
end

let vtop = v(vdda)[0]
let vh = vtop/2
let v10 = 0.1*vtop
let v90 = 0.9*vtop

* edge times after the rising clk edge at 4.1 us
let tr0 = 4.09u
let tr1 = 4.5u
meas tran a_samp when v(samp)=$&vh fall=1 from=$&tr0 to=$&tr1 > /dev/null
meas tran a_sampn when v(samp_n)=$&vh rise=1 from=$&tr0 to=$&tr1 > /dev/null
meas tran a_str when v(strobe)=$&vh rise=1 from=$&tr0 to=$&tr1 > /dev/null
meas tran a_p2 when v(p2)=$&vh fall=1 from=$&tr0 to=$&tr1 > /dev/null
meas tran a_p2n when v(p2_n)=$&vh rise=1 from=$&tr0 to=$&tr1 > /dev/null
meas tran a_p2d when v(p2d)=$&vh fall=1 from=$&tr0 to=$&tr1 > /dev/null
meas tran a_p2dn when v(p2d_n)=$&vh rise=1 from=$&tr0 to=$&tr1 > /dev/null
meas tran a_p1 when v(p1)=$&vh rise=1 from=$&tr0 to=$&tr1 > /dev/null
meas tran a_p1n when v(p1_n)=$&vh fall=1 from=$&tr0 to=$&tr1 > /dev/null
meas tran a_clk when v(clk)=$&vh rise=1 from=$&tr0 to=$&tr1 > /dev/null

* edge times after the falling clk edge at 4.6 us
let tf0 = 4.59u
let tf1 = 5.0u
meas tran b_p1 when v(p1)=$&vh fall=1 from=$&tf0 to=$&tf1 > /dev/null
meas tran b_p1n when v(p1_n)=$&vh rise=1 from=$&tf0 to=$&tf1 > /dev/null
meas tran b_p2 when v(p2)=$&vh rise=1 from=$&tf0 to=$&tf1 > /dev/null
meas tran b_p2n when v(p2_n)=$&vh fall=1 from=$&tf0 to=$&tf1 > /dev/null
meas tran b_p2d when v(p2d)=$&vh rise=1 from=$&tf0 to=$&tf1 > /dev/null
meas tran b_p2dn when v(p2d_n)=$&vh fall=1 from=$&tf0 to=$&tf1 > /dev/null
meas tran b_samp when v(samp)=$&vh rise=1 from=$&tf0 to=$&tf1 > /dev/null
meas tran b_sampn when v(samp_n)=$&vh fall=1 from=$&tf0 to=$&tf1 > /dev/null
meas tran b_str when v(strobe)=$&vh fall=1 from=$&tf0 to=$&tf1 > /dev/null
meas tran b_clk when v(clk)=$&vh fall=1 from=$&tf0 to=$&tf1 > /dev/null

* a switch is open once both of its lines have crossed, and starts to close at the first one
let samp_to_strobe = 1e9*(a_str - max(a_samp, a_sampn))
let strobe_to_p2 = 1e9*(min(a_p2, a_p2n) - a_str)
let p2_to_p2d = 1e9*(min(a_p2d, a_p2dn) - max(a_p2, a_p2n))
let nonoverlap_21 = 1e9*(min(a_p1, a_p1n) - max(a_p2, a_p2n))
let nonoverlap_12 = 1e9*(min(b_p2, b_p2n) - max(b_p1, b_p1n))
let p1_to_p2d = 1e9*(min(b_p2d, b_p2dn) - max(b_p1, b_p1n))
let p2_to_p2d_rise = 1e9*(min(b_p2d, b_p2dn) - max(b_p2, b_p2n))
let p2_to_samp = 1e9*(min(b_samp, b_sampn) - max(b_p2, b_p2n))
let samp_to_strobe_fall = 1e9*(b_str - max(b_samp, b_sampn))
let settle_rise = 1e9*(max(a_p1, a_p1n) - a_clk)
let settle_fall = 1e9*(b_str - b_clk)
let nonoverlap = min(nonoverlap_21, nonoverlap_12)
let switch_to_plate = min(p2_to_p2d, p1_to_p2d)
let settle = max(settle_rise, settle_fall)

* where the comparator's bit is taken: the falling clk edge (dout) and p1 opening (the CQ latch)
let strobe_to_clk_fall = 1e9*(b_clk - a_str)
let strobe_to_p1_fall = 1e9*(b_p1 - a_str)

echo "samp_to_strobe_ns = $&samp_to_strobe"
echo "strobe_to_p2_ns = $&strobe_to_p2"
echo "p2_to_p2d_fall_ns = $&p2_to_p2d"
echo "p2_to_p1_ns = $&nonoverlap_21"
echo "p1_to_p2_ns = $&nonoverlap_12"
echo "p1_to_p2d_rise_ns = $&p1_to_p2d"
echo "p2_to_p2d_rise_ns = $&p2_to_p2d_rise"
echo "p2_to_samp_ns = $&p2_to_samp"
echo "samp_to_strobe_fall_ns = $&samp_to_strobe_fall"
echo "nonoverlap_ns = $&nonoverlap"
echo "switch_to_plate_ns = $&switch_to_plate"
echo "settle_rise_ns = $&settle_rise"
echo "settle_fall_ns = $&settle_fall"
echo "settle_ns = $&settle"
echo "strobe_to_clk_fall_ns = $&strobe_to_clk_fall"
echo "strobe_to_p1_fall_ns = $&strobe_to_p1_fall"

* supply power with the loads over two running cycles
meas tran irun avg i(vsup) from=3.09u to=5.09u > /dev/null
let power_active = -1e6*irun*vtop
echo "power_active_uw = $&power_active"

* 10 to 90 % edges over the same cycle
let edge_phase = 0
let edge_comp = 0
foreach line p1 p1_n p2 p2_n p2d p2d_n samp samp_n strobe
  meas tran r10 when v($line)=$&v10 rise=1 from=$&tr0 to=5.09u > /dev/null
  meas tran r90 when v($line)=$&v90 rise=1 from=$&tr0 to=5.09u > /dev/null
  meas tran f90 when v($line)=$&v90 fall=1 from=$&tr0 to=5.09u > /dev/null
  meas tran f10 when v($line)=$&v10 fall=1 from=$&tr0 to=5.09u > /dev/null
  let edge = 1e9*max(r90 - r10, f10 - f90)
  if $line = samp or $line = samp_n or $line = strobe
    let edge_comp = max(edge_comp, edge)
  else
    let edge_phase = max(edge_phase, edge)
  end
end
echo "edge_phase_ns = $&edge_phase"
echo "edge_comp_ns = $&edge_comp"

* first phase after each en rise: one clean p2, no p1 or strobe before the next rising clk edge
let first_errors = 0
foreach tenable 2.5u 9.5u
  let w0 = $tenable
  let w1 = $tenable + 590n
  let w2 = $tenable + 200n
  let w3 = $tenable + 700n
  let w4 = $tenable + 1.09u
  meas tran p1_max max v(p1) from=$&w0 to=$&w1 > /dev/null
  meas tran st_max max v(strobe) from=$&w0 to=$&w1 > /dev/null
  meas tran p2_min min v(p2) from=$&w2 to=$&w1 > /dev/null
  meas tran samp_min min v(samp) from=$&w2 to=$&w1 > /dev/null
  meas tran p1_min min v(p1) from=$&w3 to=$&w4 > /dev/null
  if p1_max > v10
    let first_errors = first_errors + 1
  end
  if st_max > v10
    let first_errors = first_errors + 1
  end
  if p2_min < v90
    let first_errors = first_errors + 1
  end
  if samp_min < v90
    let first_errors = first_errors + 1
  end
  if p1_min < v90
    let first_errors = first_errors + 1
  end
end
echo "first_phase_errors = $&first_errors"

* en low from 5.6 us with the clock running: every line static at its rail (the sampling switch
* held closed, every other switch open), supply current
let tl0 = 6.65u
let tl1 = 8.65u
let static_errors = 0
foreach line p1 p2 p2d samp_n strobe
  meas tran hi max v($line) from=$&tl0 to=$&tl1 > /dev/null
  if hi > v10
    let static_errors = static_errors + 1
  end
end
foreach line p1_n p2_n p2d_n samp
  meas tran lo min v($line) from=$&tl0 to=$&tl1 > /dev/null
  if lo < v90
    let static_errors = static_errors + 1
  end
end
meas tran iavg avg i(vsup) from=$&tl0 to=$&tl1 > /dev/null
let idd_en_low = -1e9*iavg
echo "en_low_errors = $&static_errors"
echo "idd_en_low_na = $&idd_en_low"
.endc

.end
