Sabel calibration bench
* cal is raised together with en; sabel.post reads the residual from the integrator's swing over
* the check step that follows the search, with the kept code and no half unit

.param offset=1.5p cdiff=0
.param t_en=2u t_off=1 t_cal=2u t_on2=2
.include $ROOT/spice/sabel_cdc.spice
.include $ROOT/benches/include/host.spice

.control
save v(clk) v(busy) v(vdda) v(xdut.out) i(vrcu) i(vrch) i(vrci)
tran 1n 70u 0 10n

* time points and CPU time of the run, for the records of CPU time per simulated us
let points_per_us = length(time)/70
print points_per_us
rusage trantime

* corner values of CI, the unit and the half unit from their replicas
let vsup = v(vdda)[0]
meas tran i_ci avg i(vrci) from=0.5u to=1.5u
meas tran i_cu avg i(vrcu) from=0.5u to=1.5u
meas tran i_ch avg i(vrch) from=0.5u to=1.5u
let vdda_v = vsup
let ci_pf = abs(i_ci)*2e-6/vsup*1e12
let cu_ff = abs(i_cu)*2e-6/vsup*1e15
let chalf_ff = abs(i_ch)*2e-6/vsup*1e15
print vdda_v ci_pf cu_ff chalf_ff

let out = v(xdut.out)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt v(clk) v(busy) out
.endc
.end
