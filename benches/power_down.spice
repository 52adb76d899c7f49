Sabel power-down bench
* 10 us of conversion, then en low with the clock running; the mean analog supply current plus the
* reference current from 10 to 20 us after en falls

.param cdiff=0.25p offset=0
.param t_en=5u t_off=15u t_cal=1 t_on2=2
.include $ROOT/spice/sabel_cdc.spice
.include $ROOT/benches/include/host.spice

.control
save v(vdda) v(en) i(vdda) i(vref)
tran 1n 36u 0 10n

* time points and CPU time of the run, for the records of CPU time per simulated us
let points_per_us = length(time)/36
print points_per_us
rusage trantime
meas tran i_a avg i(vdda) from=25u to=35u
meas tran i_r avg i(vref) from=25u to=35u
let idd_na = -(i_a + i_r)*1e9
print idd_na

* supply current over the run, for the datasheet's plot
let supply_na = -(i(vdda) + i(vref))*1e9
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(en) supply_na
.endc
.end
