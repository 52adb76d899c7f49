Sabel loop model: sampled noise of the integrator in phase 1 and phase 2
* .noise at the operating point of each phase with its real loads, integrated from a tenth of
* the clock to 10 GHz. ngspice has no periodic noise analysis, so this is an estimate.

.param phase=1

vdda vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 200
iref 0 ibias dc 1u ac 1

* phase inputs held at their levels in the chosen phase
vp1 p1 0 {phase == 1 ? vdd : 0}
vp1n p1_n 0 {phase == 1 ? 0 : vdd}
vp2 p2 0 {phase == 2 ? vdd : 0}
vp2n p2_n 0 {phase == 2 ? 0 : vdd}
vp2d p2d 0 {phase == 2 ? vdd : 0}
vp2dn p2d_n 0 {phase == 2 ? 0 : vdd}
vbit bit 0 0
vcqen cq_en 0 {vdd}
vrst int_rst 0 0
vcode code_n 0 {vdd}

* sensor model
rs exc_s es 200
rr exc_r er 200
cs es sum 3p
cr er sum 3p
ces es 0 0.2p
cer er 0 0.2p
csense sum 0 0.5p

xota sum out vcom vcom_cmp ibias en vdda 0 sabel_ota
xfe sum out exc_s exc_r p1 p1_n p2 p2_n p2d p2d_n bit cq_en int_rst vdda 0 sabel_fe
xdac sum code_n code_n code_n code_n code_n code_n code_n code_n p2d p2d_n vdda 0 sabel_caldac

* The comparator's sampling switch and hold capacitor, sized as in sabel_comp, so that the
* noise it samples from out can be read; the latch is left out for a unique operating point.
vsamp samp 0 {vdd}
vsampn samp_n 0 0
xmsn out samp hold 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsp hold samp_n out vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xchold hold 0 cap_cmim w=5.77u l=5.77u m=1

* DC servo for phase 2, where CI leaves out without a DC path
rservo out sum 100meg

* the phase as a node voltage, for the control section
vpar_phase par_phase 0 {phase}

.control
op
let in_phase_1 = v(par_phase) lt 1.5
if in_phase_1
  noise v(sum) iref dec 20 100k 10g
  setplot noise2
  let sum_uv = onoise_total*1e6
  print sum_uv
else
  noise v(out) iref dec 20 100k 10g
  setplot noise2
  let out_uv = onoise_total*1e6
  print out_uv
  setplot const
  noise v(hold) iref dec 20 100k 10g
  setplot noise4
  let hold_uv = onoise_total*1e6
  print hold_uv
end
.endc
.end
