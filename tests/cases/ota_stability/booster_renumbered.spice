* sabel_ota as an extraction names it: devices renumbered, nets kept, drain and source of the
* booster input swapped, one line continued
.subckt sabel_ota sum out vcom vcom_cmp ibias en vdda vssa
X0 en_n en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
X1 ref ibias vssa vssa sg13_lv_nmos w=2u l=2u
X2 ibias ibias ref vssa sg13_lv_nmos w=10u l=1u
X3 vssa ibias f2 vssa sg13_lv_nmos w=2u l=2u
X4 out boost f2 vssa sg13_lv_nmos w=10u l=1u
X5 bt f2 boost vdda
+ sg13_lv_pmos w=4u l=1u
X6 bd f1 bt vdda sg13_lv_pmos w=4u l=1u
X7 boost en_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u
C0 f2 vssa 1.2f
.ends
.subckt sabel_fe sum out
X0 boost f2 bt vdda sg13_lv_pmos w=4u l=1u
.ends
