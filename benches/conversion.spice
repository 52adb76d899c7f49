Sabel conversion bench
* 132 cycles from en at 2 us; the density of the 128 bits after 3 us is judged by sabel.post

.param cdiff=0.25p offset=0
.param t_en=2u t_off=1 t_cal=1 t_on2=2
.include $ROOT/spice/sabel_cdc.spice
.include $ROOT/benches/include/host.spice

.control
save v(clk) v(dout) v(en) v(vdda) v(vddd) v(par_cdiff) v(par_ten)
+ i(vdda) i(vddd) i(vref) i(vrcq) i(vrci)
+ v(xdut.xfe.qplate) v(xdut.strobe) v(xdut.p2) v(xdut.out) v(xdut.samp)
tran 1n 134u 0 10n

* time points and CPU time of the run, for the records of CPU time per simulated us
let points_per_us = length(time)/134
print points_per_us
rusage trantime

* corner values of CQ and CI from their replicas
let vsup = v(vdda)[0]
let vlogic = v(vddd)[0]
meas tran i_cq avg i(vrcq) from=0.5u to=1.5u
meas tran i_ci avg i(vrci) from=0.5u to=1.5u
let cq_pf = abs(i_cq)*2e-6/vsup*1e12
let ci_pf = abs(i_ci)*2e-6/vsup*1e12
let vdda_v = vsup
let cdiff_pf = v(par_cdiff)[0]
let t_en_us = v(par_ten)[0]
print vdda_v cdiff_pf t_en_us cq_pf ci_pf

* active power over the 128 judged cycles
let judged_from = (t_en_us + 3)*1e-6
let judged_to = (t_en_us + 131)*1e-6
meas tran i_a avg i(vdda) from=$&judged_from to=$&judged_to
meas tran i_d avg i(vddd) from=$&judged_from to=$&judged_to
meas tran i_r avg i(vref) from=$&judged_from to=$&judged_to
let power_uw = -(vsup*i_a + vlogic*i_d + vsup*i_r)*1e6
print power_uw

set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt v(clk) v(dout) v(en) v(xdut.xfe.qplate) v(xdut.strobe) v(xdut.p2) v(xdut.out)
+ v(xdut.samp)
.endc
.end
