* Host, supplies, reference current and sensor pair around sabel_cdc

* Converter runs at reltol 1e-3 with a 10 ns maximum step in each deck. noopiter goes straight
* to gmin stepping, because the direct Newton solve of the kit's PSP model diverges at ss. KLU
* took 5 % off the time of the typical conversion and moved the integrator by 0.013 mV.
.options reltol=1e-3 noopiter klu

* Newton's voltage floor at 10 uV, against 0.2 mV of integrator output for 1 fF; with 1 uV the fast
* conversion from +0.25 pF stopped with "timestep too small" at the rising clock edge at 14.5 us
.options vntol=1e-5

* 10 TOhm from every node to ground, 0.1 pA a volt, about 0.05 fC a cycle on the summing node.
* With en low the OTA's bias, fold and mirror nodes hang between off devices, and at ss, 0 C their
* leakage is so small that gmin stepping finds no operating point for the drawn OTA and comparator
* (either one of 01f826c with the other as landed before is enough); 100 TOhm does not help.
.options rshunt=1e13

* Supplies; vref feeds the reference current so that its power is counted
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
vhost host 0 {vddd}

* Host drivers: 200 ohm sources with 2 ns edges into kit inverters.
* clk falls on whole microseconds and rises half way; en, cal and rst_n move on falling edges.
* en rises at t_en, falls at t_off and rises again at t_on2.
* The clock's ramps are broken into 0.25 ns segments. Each corner is a breakpoint, so no time
* step spans the host inverter's switching: a 0.8 ns step there diverged in the kit's PSP model
* at the fast corner.
vclk clk_src 0 pwl(0n {vddd*0} 0.25n {vddd*0.125} 0.5n {vddd*0.25} 0.75n {vddd*0.375} 1n {vddd*0.5} 1.25n {vddd*0.625} 1.5n {vddd*0.75} 1.75n {vddd*0.875} 2n {vddd*1}
+ 500n {vddd*1} 500.25n {vddd*0.875} 500.5n {vddd*0.75} 500.75n {vddd*0.625} 501n {vddd*0.5} 501.25n {vddd*0.375} 501.5n {vddd*0.25} 501.75n {vddd*0.125} 502n {vddd*0} 1u 0) r=0
rclk clk_src clk_in 200
xclk clk clk_in host 0 sg13g2_inv_1
ven en_src 0 pwl(0 {vddd} {t_en} {vddd} {t_en+2n} 0 {t_off} 0 {t_off+2n} {vddd} {t_on2} {vddd}
+ {t_on2+2n} 0)
ren en_src en_in 200
xen en en_in host 0 sg13g2_inv_1
vcal cal_src 0 pwl(0 {vddd} {t_cal} {vddd} {t_cal+2n} 0)
rcal cal_src cal_in 200
xcal cal cal_in host 0 sg13g2_inv_1
vrst rst_src 0 pwl(0 {vddd} 1u {vddd} 1.002u 0)
rrst rst_src rst_in 200
xrst rst_n rst_in host 0 sg13g2_inv_1

* Reference current, following en with 0.2 us edges
iref vref ibias pwl(0 0 {t_en} 0 {t_en+0.2u} 1u {t_off} 1u {t_off+0.2u} 0 {t_on2} 0 {t_on2+0.2u} 1u)

* Sensor pair: CS = 3 pF + delta/2, CR = 3 pF - delta/2, delta = offset + cdiff
rs exc_s plate_s 200
rr exc_r plate_r 200
cs plate_s sense {3p + (offset + cdiff)/2}
cr plate_r sense {3p - (offset + cdiff)/2}
cps plate_s 0 0.2p
cpr plate_r 0 0.2p
csense sense 0 0.5p

* Converter, with the host's input loads on its outputs
xdut vdda 0 vddd 0 rst_n clk en cal ibias exc_s exc_r sense dout busy
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sabel_cdc
cdout dout 0 5f
cbusy busy 0 5f
ctrim6 trim6 0 5f
ctrim5 trim5 0 5f
ctrim4 trim4 0 5f
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f

* Replicas of CQ, CI, the DAC unit and the half unit, charged by a 2 us ramp
vrcq rcq 0 pwl(0 0 2u {vdd})
xrcq rcq 0 cap_cmim w=4.51u l=4.51u m=16
vrci rci 0 pwl(0 0 2u {vdd})
xrci rci 0 cap_cmim w=28.82u l=28.82u m=4
vrcu rcu 0 pwl(0 0 2u {vdd})
xrcu rcu 0 cap_cmim w=4.51u l=4.51u m=1
vrch rch 0 pwl(0 0 2u {vdd})
xrch rch 0 cap_cmim w=3.175u l=3.175u m=1

* Bench parameters as node voltages, for the .control section
vpar_cdiff par_cdiff 0 {cdiff*1e12}
vpar_ten par_ten 0 {t_en*1e6}
