* sabel_ctrl_cosim in ngspice: reset, a calibration with a fixed comparator pattern, en low and wake-up

.param vddd=1.2
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include sabel_ctrl_cosim.spice
.options method=gear reltol=1e-4

vdd vddd 0 {vddd}

* Host through kit inverters from 200 Ohm sources with 2 ns edges
* Rising clk edges at 0.5 us + k us. en, cal and rst_n move 20 ns after falling edges.
vclk clk_s 0 pulse(1.2 0 0.5u 2n 2n 498n 1u)
vrst rst_s 0 pwl(0 1.2 2.02u 1.2 2.022u 0)
ven en_s 0 pwl(0 1.2 3.02u 1.2 3.022u 0 74.02u 0 74.022u 1.2 78.02u 1.2 78.022u 0)
vcal cal_s 0 pwl(0 1.2 3.02u 1.2 3.022u 0 5.02u 0 5.022u 1.2)
rclk clk_s clk_n 200
rrst rst_s rst_n_n 200
ren en_s en_n 200
rcal cal_s cal_n 200
xclk clk clk_n vddd 0 sg13g2_inv_1
xrst rst_n rst_n_n vddd 0 sg13g2_inv_1
xen en en_n vddd 0 sg13g2_inv_1
xcal cal cal_n vddd 0 sg13g2_inv_1

* Comparator bit, 5 ns after each rising edge. The cycles that start at the edges
* 11 + 8*s after en (13.5 us + 8*s us) carry the search decisions 1 0 1 1 0 0 1.
vbit bit_s 0 pwl(0 1.2 3.505u 1.2 3.507u 0 4.505u 0 4.507u 1.2 6.505u 1.2 6.507u 0
+ 8.505u 0 8.507u 1.2 10.505u 1.2 10.507u 0 11.505u 0 11.507u 1.2 13.505u 1.2 13.507u 0
+ 15.505u 0 15.507u 1.2 17.505u 1.2 17.507u 0 18.505u 0 18.507u 1.2 20.505u 1.2 20.507u 0
+ 21.505u 0 21.507u 1.2 24.505u 1.2 24.507u 0 25.505u 0 25.507u 1.2 27.505u 1.2 27.507u 0
+ 30.505u 0 30.507u 1.2 31.505u 1.2 31.507u 0 32.505u 0 32.507u 1.2 34.505u 1.2 34.507u 0
+ 36.505u 0 36.507u 1.2 37.505u 1.2 37.507u 0 39.505u 0 39.507u 1.2 41.505u 1.2 41.507u 0
+ 43.505u 0 43.507u 1.2 48.505u 1.2 48.507u 0 50.505u 0 50.507u 1.2 52.505u 1.2 52.507u 0
+ 53.505u 0 53.507u 1.2 55.505u 1.2 55.507u 0 57.505u 0 57.507u 1.2 59.505u 1.2 59.507u 0
+ 60.505u 0 60.507u 1.2 61.505u 1.2 61.507u 0 64.505u 0 64.507u 1.2 66.505u 1.2 66.507u 0
+ 67.505u 0 67.507u 1.2 69.505u 1.2 69.507u 0 71.505u 0 71.507u 1.2)
rbit bit_s bit_n 200
xbit bit bit_n vddd 0 sg13g2_inv_1

xctrl clk en cal rst_n bit dout busy trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ code0_n code1_n code2_n code3_n code4_n code5_n code6_n half_n int_rst cq_en vddd 0
+ sabel_ctrl_cosim

* Each output drives about one gate of the analog blocks
cdout dout 0 5f
cbusy busy 0 5f
ctrim0 trim0 0 5f
ctrim1 trim1 0 5f
ctrim2 trim2 0 5f
ctrim3 trim3 0 5f
ctrim4 trim4 0 5f
ctrim5 trim5 0 5f
ctrim6 trim6 0 5f
ccode0 code0_n 0 5f
ccode1 code1_n 0 5f
ccode2 code2_n 0 5f
ccode3 code3_n 0 5f
ccode4 code4_n 0 5f
ccode5 code5_n 0 5f
ccode6 code6_n 0 5f
chalf half_n 0 5f
cint_rst int_rst 0 5f
ccq_en cq_en 0 5f

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 5n 81u
wrdata waves.txt v(clk) v(bit) v(en) v(dout) v(busy) v(half_n) v(int_rst) v(cq_en)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+ v(code0_n) v(code1_n) v(code2_n) v(code3_n) v(code4_n) v(code5_n) v(code6_n)
rusage
.endc

.end
