* Sabel capacitance-to-digital converter, top level

.subckt sabel_cdc vdda vssa vddd vssd rst_n clk en cal ibias exc_s exc_r sense dout busy
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0

* Clock phases
xphase clk en p1 p1_n p2 p2_n p2d p2d_n samp samp_n strobe vdda vssa sabel_phase

* Front end and DAC; the summing node is the sensor's common electrode
xfe sense out exc_s exc_r p1 p1_n p2 p2_n p2d p2d_n bit cq_en int_rst vdda vssa sabel_fe
xdac sense code0_n code1_n code2_n code3_n code4_n code5_n code6_n half_n p2d p2d_n vdda vssa
+ sabel_caldac

* Integrator amplifier, bias and vcom
xota sense out vcom vcom_cmp ibias en vdda vssa sabel_ota

* Comparator
xcomp out vcom_cmp samp samp_n strobe bit vdda vssa sabel_comp

* Estimated wires between the blocks; the drawn blocks bring their own extraction
xwire_sense sense vssa cparasitic C=60f
xwire_out out vssa cparasitic C=50f
xwire_ibias ibias vssa cparasitic C=20f
xwire_vcom_cmp vcom_cmp vssa cparasitic C=10f
xwire_bit bit vssa cparasitic C=15f

* Calibration logic
xctrl clk en cal rst_n bit dout busy trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ code0_n code1_n code2_n code3_n code4_n code5_n code6_n half_n int_rst cq_en vddd vssd
+ sabel_ctrl_cosim

.ends sabel_cdc

.include $ROOT/spice/sabel_ctrl_cosim.spice
