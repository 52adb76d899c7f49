* sabel_ctrl on Icarus through d_cosim, with kit inverters on the lines into the analog blocks

.subckt sabel_ctrl_cosim clk en cal rst_n bit dout busy trim0 trim1 trim2 trim3 trim4 trim5
+ trim6 code0_n code1_n code2_n code3_n code4_n code5_n code6_n half_n int_rst cq_en
+ vddd vssd

* Inputs
* One threshold with no unknown band: a clock passing through x would give Icarus two
* rising edges.
a_inputs [clk en cal rst_n bit] [clk_d en_d cal_d rst_n_d bit_d] sabel_ctrl_adc
.model sabel_ctrl_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p
+ fall_delay=10p)

* Logic
* Icarus hands each vector port over with its most significant bit first. It starts with
* every input at 0 and so sees no falling edge of rst_n at time 0: the registers clear at
* the first clk edge while rst_n is low, and until then only int_rst is valid.
a_logic [clk_d en_d cal_d rst_n_d bit_d]
+ [dout_d busy_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d half_d int_rst_d cq_en_d]
+ sabel_ctrl_vvp
.model sabel_ctrl_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sabel_ctrl.vvp"]
+ delay=300p)

* Outputs
* Every line into the analog blocks leaves through a kit inverter on vddd, which gives it a
* real edge at half the transistors of a kit buffer. The DAC takes the code and half lines
* active low, so they go into the bridge as the logic drives them. int_rst and cq_en are
* inverted digitally first.
a_not_int_rst int_rst_d int_rst_i sabel_ctrl_not
a_not_cq_en cq_en_d cq_en_i sabel_ctrl_not
.model sabel_ctrl_not d_inverter(rise_delay=10p fall_delay=10p)
a_outputs [dout_d busy_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d half_d int_rst_i cq_en_i]
+ [dout busy trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code6_a code5_a code4_a code3_a code2_a code1_a code0_a half_a int_rst_a cq_en_a]
+ sabel_ctrl_dac
.model sabel_ctrl_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p
+ t_fall=100p)

* Kit inverters on the lines into the analog blocks
* dout, busy and trim leave the IP for the host's logic, so they come straight from the bridge.
xcode0 code0_n code0_a vddd vssd sg13g2_inv_1
xcode1 code1_n code1_a vddd vssd sg13g2_inv_1
xcode2 code2_n code2_a vddd vssd sg13g2_inv_1
xcode3 code3_n code3_a vddd vssd sg13g2_inv_1
xcode4 code4_n code4_a vddd vssd sg13g2_inv_1
xcode5 code5_n code5_a vddd vssd sg13g2_inv_1
xcode6 code6_n code6_a vddd vssd sg13g2_inv_1
xhalf half_n half_a vddd vssd sg13g2_inv_1
xint_rst int_rst int_rst_a vddd vssd sg13g2_inv_1
xcq_en cq_en cq_en_a vddd vssd sg13g2_inv_1

.ends sabel_ctrl_cosim
