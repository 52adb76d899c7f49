Sabel recorded run: calibration from +1.5 pF, 20 us with en low, then conversion of +0.25 pF
* The sensor's input steps by cstep while en is low, and the conversion after the second rising
* edge of en must meet its row within 3 us with the trim kept from before.

.param offset=1.5p cdiff=0 cstep=0.25p
.param t_en=5u t_cal=5u t_off=76u t_on2=96u
.include $ROOT/spice/sabel_cdc.spice
.include $ROOT/benches/include/host.spice

* the sensor's step: cstep more on CS, switched onto its plate half way through power-down
cx plate_x sense {cstep}
rx plate_x 0 1g
sx plate_s plate_x step_on 0 sensor_step
.model sensor_step sw vt=0.5 vh=0.1 ron=200 roff=1e12
vstep step_on 0 pwl(0 0 86u 0 86.01u 1)
vpar_cstep par_cstep 0 {cstep*1e12}
vpar_ton2 par_ton2 0 {t_on2*1e6}

.control
save v(clk) v(dout) v(en) v(busy) v(vdda) v(par_cstep) v(par_ton2) i(vrcq)
+ v(xdut.xfe.qplate) v(xdut.strobe) v(xdut.p2) v(xdut.out) v(xdut.samp)
tran 1n 231u 0 10n

* time points and CPU time of the run, for the records of CPU time per simulated us
let points_per_us = length(time)/231
print points_per_us
rusage trantime

* CQ at the corner from its replica; the conversion is judged from the second rising edge of en
let vsup = v(vdda)[0]
meas tran i_cq avg i(vrcq) from=0.5u to=1.5u
let cq_pf = abs(i_cq)*2e-6/vsup*1e12
let vdda_v = vsup
let cdiff_pf = v(par_cstep)[0]
let t_en_us = v(par_ton2)[0]
print vdda_v cdiff_pf t_en_us cq_pf

set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt v(clk) v(dout) v(en) v(busy) v(xdut.xfe.qplate) v(xdut.strobe) v(xdut.p2)
+ v(xdut.out) v(xdut.samp)
.endc
.end
