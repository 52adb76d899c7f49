v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-phase non-overlapping generator with delayed phases, sampling and strobe} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=en}
C {opin.sym} -400 -220 0 0 {name=p3 lab=p1}
C {opin.sym} -400 -180 0 0 {name=p4 lab=p1_n}
C {opin.sym} -400 -140 0 0 {name=p5 lab=p1d}
C {opin.sym} -400 -100 0 0 {name=p6 lab=p1d_n}
C {opin.sym} -400 -60 0 0 {name=p7 lab=p2}
C {opin.sym} -400 -20 0 0 {name=p8 lab=p2_n}
C {opin.sym} -400 20 0 0 {name=p9 lab=p2d}
C {opin.sym} -400 60 0 0 {name=p10 lab=p2d_n}
C {opin.sym} -400 100 0 0 {name=p11 lab=samp}
C {opin.sym} -400 140 0 0 {name=p12 lab=samp_n}
C {opin.sym} -400 180 0 0 {name=p13 lab=strobe}
C {iopin.sym} -400 220 0 0 {name=p14 lab=vdda}
C {iopin.sym} -400 260 0 0 {name=p15 lab=vssa}
T {Clock gated by en at the input, so nothing inside toggles with en low} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MCKPA l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l16 lab=en}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 20 -170 0 1 {name=l18 lab=ck_n}
C {lab_pin.sym} 20 -200 0 1 {name=l19 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 75 -225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=MCKPB l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -200 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 270 -230 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 270 -170 0 1 {name=l22 lab=ck_n}
C {lab_pin.sym} 270 -200 0 1 {name=l23 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 325 -225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MCKNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l24 lab=en}
C {lab_pin.sym} 20 -130 0 1 {name=l25 lab=ck_n}
C {lab_pin.sym} 20 -70 0 1 {name=l26 lab=ck_s}
C {lab_pin.sym} 20 -100 0 1 {name=l27 lab=vssa}
T {en next to the output, so the toggling clk moves no charge from vdda} 75 -125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCKNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l28 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l29 lab=ck_s}
C {lab_pin.sym} 20 30 0 1 {name=l30 lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l31 lab=vssa}
T {en next to the output, so the toggling clk moves no charge from vdda} 75 -25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MCP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l32 lab=ck_n}
C {lab_pin.sym} 620 -230 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 620 -170 0 1 {name=l34 lab=c}
C {lab_pin.sym} 620 -200 0 1 {name=l35 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 675 -225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l36 lab=ck_n}
C {lab_pin.sym} 620 -130 0 1 {name=l37 lab=c}
C {lab_pin.sym} 620 -70 0 1 {name=l38 lab=vssa}
C {lab_pin.sym} 620 -100 0 1 {name=l39 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 675 -125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MENP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l40 lab=en}
C {lab_pin.sym} 920 -230 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 920 -170 0 1 {name=l42 lab=en_n}
C {lab_pin.sym} 920 -200 0 1 {name=l43 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 975 -225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l44 lab=en}
C {lab_pin.sym} 920 -130 0 1 {name=l45 lab=en_n}
C {lab_pin.sym} 920 -70 0 1 {name=l46 lab=vssa}
C {lab_pin.sym} 920 -100 0 1 {name=l47 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 975 -125 0 0 0.15 0.15 {}
T {en delayed before it can release p1, so an en edge near a clk edge cannot cut a runt} 0 100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=REN w=0.5u l=155u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 1 {name=l48 lab=en}
C {lab_pin.sym} 0 280 0 1 {name=l49 lab=en_rc}
T {about 80 kOhm: with 300 fF, some 15 ns at the fast corner} 75 225 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 250 250 0 0 {name=CEN model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 250 220 0 1 {name=l50 lab=en_rc}
C {lab_pin.sym} 250 280 0 1 {name=l51 lab=vssa}
T {300 fF} 325 225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MIENP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l52 lab=en_rc}
C {lab_pin.sym} 520 170 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 520 230 0 1 {name=l54 lab=en_dl_n}
C {lab_pin.sym} 520 200 0 1 {name=l55 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 575 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MIENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l56 lab=en_rc}
C {lab_pin.sym} 520 270 0 1 {name=l57 lab=en_dl_n}
C {lab_pin.sym} 520 330 0 1 {name=l58 lab=vssa}
C {lab_pin.sym} 520 300 0 1 {name=l59 lab=vssa}
T {receiving inverter, switches near mid-rail} 575 275 0 0 0.15 0.15 {}
T {Phase 1: clk high, after p2d has fallen} 0 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MG1PA l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l60 lab=ck_n}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 20 630 0 1 {name=l62 lab=g1_s1}
C {lab_pin.sym} 20 600 0 1 {name=l63 lab=vdda}
T {3-high pmos stack, twice the width} 75 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MG1PB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l64 lab=p2d_g}
C {lab_pin.sym} 20 670 0 1 {name=l65 lab=g1_s1}
C {lab_pin.sym} 20 730 0 1 {name=l66 lab=g1_s2}
C {lab_pin.sym} 20 700 0 1 {name=l67 lab=vdda}
T {3-high pmos stack, twice the width} 75 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MG1PC l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=en_dl_n}
C {lab_pin.sym} 20 770 0 1 {name=l69 lab=g1_s2}
C {lab_pin.sym} 20 830 0 1 {name=l70 lab=p1_g}
C {lab_pin.sym} 20 800 0 1 {name=l71 lab=vdda}
T {3-high pmos stack, twice the width} 75 775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MG1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=ck_n}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=p1_g}
C {lab_pin.sym} 20 930 0 1 {name=l74 lab=vssa}
C {lab_pin.sym} 20 900 0 1 {name=l75 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 75 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 900 0 0 {name=MG1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 900 0 0 {name=l76 lab=p2d_g}
C {lab_pin.sym} 270 870 0 1 {name=l77 lab=p1_g}
C {lab_pin.sym} 270 930 0 1 {name=l78 lab=vssa}
C {lab_pin.sym} 270 900 0 1 {name=l79 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 325 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MG1NC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=l80 lab=en_dl_n}
C {lab_pin.sym} 520 870 0 1 {name=l81 lab=p1_g}
C {lab_pin.sym} 520 930 0 1 {name=l82 lab=vssa}
C {lab_pin.sym} 520 900 0 1 {name=l83 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 575 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MP1HP l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l84 lab=p1_g}
C {lab_pin.sym} 920 570 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 920 630 0 1 {name=l86 lab=p1_h}
C {lab_pin.sym} 920 600 0 1 {name=l87 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 975 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MP1HN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 700 0 0 {name=l88 lab=p1_g}
C {lab_pin.sym} 920 670 0 1 {name=l89 lab=p1_h}
C {lab_pin.sym} 920 730 0 1 {name=l90 lab=vssa}
C {lab_pin.sym} 920 700 0 1 {name=l91 lab=vssa}
T {first stage, a fifth of the driver} 975 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP1AP l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l92 lab=p1_h}
C {lab_pin.sym} 1220 570 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 1220 630 0 1 {name=l94 lab=p1}
C {lab_pin.sym} 1220 600 0 1 {name=l95 lab=vdda}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 1275 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MP1AN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l96 lab=p1_h}
C {lab_pin.sym} 1220 670 0 1 {name=l97 lab=p1}
C {lab_pin.sym} 1220 730 0 1 {name=l98 lab=vssa}
C {lab_pin.sym} 1220 700 0 1 {name=l99 lab=vssa}
T {driver nmos: 150 fF of switch gates and line} 1275 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP1KP l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l100 lab=p1_h}
C {lab_pin.sym} 1520 570 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 1520 630 0 1 {name=l102 lab=p1_k}
C {lab_pin.sym} 1520 600 0 1 {name=l103 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1575 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MP1KN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 700 0 0 {name=l104 lab=p1_h}
C {lab_pin.sym} 1520 670 0 1 {name=l105 lab=p1_k}
C {lab_pin.sym} 1520 730 0 1 {name=l106 lab=vssa}
C {lab_pin.sym} 1520 700 0 1 {name=l107 lab=vssa}
T {first stage of the complement} 1575 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MP1BP l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l108 lab=p1_k}
C {lab_pin.sym} 1820 570 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 1820 630 0 1 {name=l110 lab=p1_n}
C {lab_pin.sym} 1820 600 0 1 {name=l111 lab=vdda}
T {driver pmos: as the true output} 1875 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MP1BN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 700 0 0 {name=l112 lab=p1_k}
C {lab_pin.sym} 1820 670 0 1 {name=l113 lab=p1_n}
C {lab_pin.sym} 1820 730 0 1 {name=l114 lab=vssa}
C {lab_pin.sym} 1820 700 0 1 {name=l115 lab=vssa}
T {driver nmos: 150 fF of switch gates and line} 1875 675 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2200 650 0 0 {name=RP1D w=0.5u l=77.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 620 0 1 {name=l116 lab=p1_h}
C {lab_pin.sym} 2200 680 0 1 {name=l117 lab=p1_rc}
T {40 kOhm: with 300 fF, above 5 ns at the fast corner} 2275 625 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2450 650 0 0 {name=CP1D model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2450 620 0 1 {name=l118 lab=p1_rc}
C {lab_pin.sym} 2450 680 0 1 {name=l119 lab=vssa}
T {300 fF} 2525 625 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=MIP1DP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 600 0 0 {name=l120 lab=p1_rc}
C {lab_pin.sym} 2720 570 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} 2720 630 0 1 {name=l122 lab=p1d_g}
C {lab_pin.sym} 2720 600 0 1 {name=l123 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 2775 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 700 0 0 {name=MIP1DN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 700 0 0 {name=l124 lab=p1_rc}
C {lab_pin.sym} 2720 670 0 1 {name=l125 lab=p1d_g}
C {lab_pin.sym} 2720 730 0 1 {name=l126 lab=vssa}
C {lab_pin.sym} 2720 700 0 1 {name=l127 lab=vssa}
T {receiving inverter, switches near mid-rail} 2775 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MP1DHP l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 600 0 0 {name=l128 lab=p1d_g}
C {lab_pin.sym} 3020 570 0 1 {name=l129 lab=vdda}
C {lab_pin.sym} 3020 630 0 1 {name=l130 lab=p1d_h}
C {lab_pin.sym} 3020 600 0 1 {name=l131 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 3075 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=MP1DHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 700 0 0 {name=l132 lab=p1d_g}
C {lab_pin.sym} 3020 670 0 1 {name=l133 lab=p1d_h}
C {lab_pin.sym} 3020 730 0 1 {name=l134 lab=vssa}
C {lab_pin.sym} 3020 700 0 1 {name=l135 lab=vssa}
T {first stage, a fifth of the driver} 3075 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 600 0 0 {name=MP1DAP l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 600 0 0 {name=l136 lab=p1d_h}
C {lab_pin.sym} 3320 570 0 1 {name=l137 lab=vdda}
C {lab_pin.sym} 3320 630 0 1 {name=l138 lab=p1d}
C {lab_pin.sym} 3320 600 0 1 {name=l139 lab=vdda}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 3375 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 700 0 0 {name=MP1DAN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 700 0 0 {name=l140 lab=p1d_h}
C {lab_pin.sym} 3320 670 0 1 {name=l141 lab=p1d}
C {lab_pin.sym} 3320 730 0 1 {name=l142 lab=vssa}
C {lab_pin.sym} 3320 700 0 1 {name=l143 lab=vssa}
T {driver nmos: as p1} 3375 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=MP1DKP l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 600 0 0 {name=l144 lab=p1d_h}
C {lab_pin.sym} 3620 570 0 1 {name=l145 lab=vdda}
C {lab_pin.sym} 3620 630 0 1 {name=l146 lab=p1d_k}
C {lab_pin.sym} 3620 600 0 1 {name=l147 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 3675 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 700 0 0 {name=MP1DKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 700 0 0 {name=l148 lab=p1d_h}
C {lab_pin.sym} 3620 670 0 1 {name=l149 lab=p1d_k}
C {lab_pin.sym} 3620 730 0 1 {name=l150 lab=vssa}
C {lab_pin.sym} 3620 700 0 1 {name=l151 lab=vssa}
T {first stage of the complement} 3675 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 600 0 0 {name=MP1DBP l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 600 0 0 {name=l152 lab=p1d_k}
C {lab_pin.sym} 3920 570 0 1 {name=l153 lab=vdda}
C {lab_pin.sym} 3920 630 0 1 {name=l154 lab=p1d_n}
C {lab_pin.sym} 3920 600 0 1 {name=l155 lab=vdda}
T {driver pmos: as the true output} 3975 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 700 0 0 {name=MP1DBN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 700 0 0 {name=l156 lab=p1d_k}
C {lab_pin.sym} 3920 670 0 1 {name=l157 lab=p1d_n}
C {lab_pin.sym} 3920 730 0 1 {name=l158 lab=vssa}
C {lab_pin.sym} 3920 700 0 1 {name=l159 lab=vssa}
T {driver nmos: as p1} 3975 675 0 0 0.15 0.15 {}
T {Phase 2: clk low, after p1d has fallen, ended by the delayed strobe} 0 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MG2PA1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l160 lab=c}
C {lab_pin.sym} 20 1170 0 1 {name=l161 lab=vdda}
C {lab_pin.sym} 20 1230 0 1 {name=l162 lab=g2_s1}
C {lab_pin.sym} 20 1200 0 1 {name=l163 lab=vdda}
T {3-high pmos stack, twice the width} 75 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1200 0 0 {name=MG2PA2 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1200 0 0 {name=l164 lab=std}
C {lab_pin.sym} 270 1170 0 1 {name=l165 lab=vdda}
C {lab_pin.sym} 270 1230 0 1 {name=l166 lab=g2_s1}
C {lab_pin.sym} 270 1200 0 1 {name=l167 lab=vdda}
T {3-high pmos stack, twice the width} 325 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MG2PB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l168 lab=p1d_g}
C {lab_pin.sym} 20 1270 0 1 {name=l169 lab=g2_s1}
C {lab_pin.sym} 20 1330 0 1 {name=l170 lab=g2_s2}
C {lab_pin.sym} 20 1300 0 1 {name=l171 lab=vdda}
T {3-high pmos stack, twice the width} 75 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MG2PC l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l172 lab=en_n}
C {lab_pin.sym} 20 1370 0 1 {name=l173 lab=g2_s2}
C {lab_pin.sym} 20 1430 0 1 {name=l174 lab=p2_g}
C {lab_pin.sym} 20 1400 0 1 {name=l175 lab=vdda}
T {3-high pmos stack, twice the width} 75 1375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MG2NA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l176 lab=c}
C {lab_pin.sym} 20 1470 0 1 {name=l177 lab=p2_g}
C {lab_pin.sym} 20 1530 0 1 {name=l178 lab=g2_s3}
C {lab_pin.sym} 20 1500 0 1 {name=l179 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 75 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MG2NA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l180 lab=std}
C {lab_pin.sym} 20 1570 0 1 {name=l181 lab=g2_s3}
C {lab_pin.sym} 20 1630 0 1 {name=l182 lab=vssa}
C {lab_pin.sym} 20 1600 0 1 {name=l183 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 75 1575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1500 0 0 {name=MG2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1500 0 0 {name=l184 lab=p1d_g}
C {lab_pin.sym} 270 1470 0 1 {name=l185 lab=p2_g}
C {lab_pin.sym} 270 1530 0 1 {name=l186 lab=vssa}
C {lab_pin.sym} 270 1500 0 1 {name=l187 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 325 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=MG2NC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1500 0 0 {name=l188 lab=en_n}
C {lab_pin.sym} 520 1470 0 1 {name=l189 lab=p2_g}
C {lab_pin.sym} 520 1530 0 1 {name=l190 lab=vssa}
C {lab_pin.sym} 520 1500 0 1 {name=l191 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 575 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MP2HP l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1200 0 0 {name=l192 lab=p2_g}
C {lab_pin.sym} 920 1170 0 1 {name=l193 lab=vdda}
C {lab_pin.sym} 920 1230 0 1 {name=l194 lab=p2_h}
C {lab_pin.sym} 920 1200 0 1 {name=l195 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 975 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MP2HN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1300 0 0 {name=l196 lab=p2_g}
C {lab_pin.sym} 920 1270 0 1 {name=l197 lab=p2_h}
C {lab_pin.sym} 920 1330 0 1 {name=l198 lab=vssa}
C {lab_pin.sym} 920 1300 0 1 {name=l199 lab=vssa}
T {first stage, a fifth of the driver} 975 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP2AP l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l200 lab=p2_h}
C {lab_pin.sym} 1220 1170 0 1 {name=l201 lab=vdda}
C {lab_pin.sym} 1220 1230 0 1 {name=l202 lab=p2}
C {lab_pin.sym} 1220 1200 0 1 {name=l203 lab=vdda}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 1275 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MP2AN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l204 lab=p2_h}
C {lab_pin.sym} 1220 1270 0 1 {name=l205 lab=p2}
C {lab_pin.sym} 1220 1330 0 1 {name=l206 lab=vssa}
C {lab_pin.sym} 1220 1300 0 1 {name=l207 lab=vssa}
T {driver nmos: 150 fF of switch gates and line} 1275 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MP2KP l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=l208 lab=p2_h}
C {lab_pin.sym} 1520 1170 0 1 {name=l209 lab=vdda}
C {lab_pin.sym} 1520 1230 0 1 {name=l210 lab=p2_k}
C {lab_pin.sym} 1520 1200 0 1 {name=l211 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1575 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MP2KN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=l212 lab=p2_h}
C {lab_pin.sym} 1520 1270 0 1 {name=l213 lab=p2_k}
C {lab_pin.sym} 1520 1330 0 1 {name=l214 lab=vssa}
C {lab_pin.sym} 1520 1300 0 1 {name=l215 lab=vssa}
T {first stage of the complement} 1575 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MP2BP l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1200 0 0 {name=l216 lab=p2_k}
C {lab_pin.sym} 1820 1170 0 1 {name=l217 lab=vdda}
C {lab_pin.sym} 1820 1230 0 1 {name=l218 lab=p2_n}
C {lab_pin.sym} 1820 1200 0 1 {name=l219 lab=vdda}
T {driver pmos: as the true output} 1875 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MP2BN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1300 0 0 {name=l220 lab=p2_k}
C {lab_pin.sym} 1820 1270 0 1 {name=l221 lab=p2_n}
C {lab_pin.sym} 1820 1330 0 1 {name=l222 lab=vssa}
C {lab_pin.sym} 1820 1300 0 1 {name=l223 lab=vssa}
T {driver nmos: 150 fF of switch gates and line} 1875 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2200 1250 0 0 {name=RP2D w=0.5u l=77.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1220 0 1 {name=l224 lab=p2_h}
C {lab_pin.sym} 2200 1280 0 1 {name=l225 lab=p2_rc}
T {40 kOhm: with 300 fF, above 5 ns at the fast corner} 2275 1225 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2450 1250 0 0 {name=CP2D model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2450 1220 0 1 {name=l226 lab=p2_rc}
C {lab_pin.sym} 2450 1280 0 1 {name=l227 lab=vssa}
T {300 fF} 2525 1225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=MIP2DP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1200 0 0 {name=l228 lab=p2_rc}
C {lab_pin.sym} 2720 1170 0 1 {name=l229 lab=vdda}
C {lab_pin.sym} 2720 1230 0 1 {name=l230 lab=p2d_g}
C {lab_pin.sym} 2720 1200 0 1 {name=l231 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 2775 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1300 0 0 {name=MIP2DN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1300 0 0 {name=l232 lab=p2_rc}
C {lab_pin.sym} 2720 1270 0 1 {name=l233 lab=p2d_g}
C {lab_pin.sym} 2720 1330 0 1 {name=l234 lab=vssa}
C {lab_pin.sym} 2720 1300 0 1 {name=l235 lab=vssa}
T {receiving inverter, switches near mid-rail} 2775 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=MP2DHP l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1200 0 0 {name=l236 lab=p2d_g}
C {lab_pin.sym} 3020 1170 0 1 {name=l237 lab=vdda}
C {lab_pin.sym} 3020 1230 0 1 {name=l238 lab=p2d_h}
C {lab_pin.sym} 3020 1200 0 1 {name=l239 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 3075 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1300 0 0 {name=MP2DHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 1300 0 0 {name=l240 lab=p2d_g}
C {lab_pin.sym} 3020 1270 0 1 {name=l241 lab=p2d_h}
C {lab_pin.sym} 3020 1330 0 1 {name=l242 lab=vssa}
C {lab_pin.sym} 3020 1300 0 1 {name=l243 lab=vssa}
T {first stage, a fifth of the driver} 3075 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1200 0 0 {name=MP2DAP l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 1200 0 0 {name=l244 lab=p2d_h}
C {lab_pin.sym} 3320 1170 0 1 {name=l245 lab=vdda}
C {lab_pin.sym} 3320 1230 0 1 {name=l246 lab=p2d}
C {lab_pin.sym} 3320 1200 0 1 {name=l247 lab=vdda}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 3375 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1300 0 0 {name=MP2DAN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 1300 0 0 {name=l248 lab=p2d_h}
C {lab_pin.sym} 3320 1270 0 1 {name=l249 lab=p2d}
C {lab_pin.sym} 3320 1330 0 1 {name=l250 lab=vssa}
C {lab_pin.sym} 3320 1300 0 1 {name=l251 lab=vssa}
T {driver nmos: 200 fF of plate logic and line} 3375 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1200 0 0 {name=MP2DKP l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 1200 0 0 {name=l252 lab=p2d_h}
C {lab_pin.sym} 3620 1170 0 1 {name=l253 lab=vdda}
C {lab_pin.sym} 3620 1230 0 1 {name=l254 lab=p2d_k}
C {lab_pin.sym} 3620 1200 0 1 {name=l255 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 3675 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1300 0 0 {name=MP2DKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1300 0 0 {name=l256 lab=p2d_h}
C {lab_pin.sym} 3620 1270 0 1 {name=l257 lab=p2d_k}
C {lab_pin.sym} 3620 1330 0 1 {name=l258 lab=vssa}
C {lab_pin.sym} 3620 1300 0 1 {name=l259 lab=vssa}
T {first stage of the complement} 3675 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1200 0 0 {name=MP2DBP l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 1200 0 0 {name=l260 lab=p2d_k}
C {lab_pin.sym} 3920 1170 0 1 {name=l261 lab=vdda}
C {lab_pin.sym} 3920 1230 0 1 {name=l262 lab=p2d_n}
C {lab_pin.sym} 3920 1200 0 1 {name=l263 lab=vdda}
T {driver pmos: as the true output} 3975 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1300 0 0 {name=MP2DBN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 1300 0 0 {name=l264 lab=p2d_k}
C {lab_pin.sym} 3920 1270 0 1 {name=l265 lab=p2d_n}
C {lab_pin.sym} 3920 1330 0 1 {name=l266 lab=vssa}
C {lab_pin.sym} 3920 1300 0 1 {name=l267 lab=vssa}
T {driver nmos: 200 fF of plate logic and line} 3975 1275 0 0 0.15 0.15 {}
T {Sampling switch: opens at the rising clk edge, closes after p2d has risen} 0 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MGSPA l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1900 0 0 {name=l268 lab=c}
C {lab_pin.sym} 20 1870 0 1 {name=l269 lab=vdda}
C {lab_pin.sym} 20 1930 0 1 {name=l270 lab=gs_s}
C {lab_pin.sym} 20 1900 0 1 {name=l271 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 75 1875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MGSPB l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l272 lab=p2d_h}
C {lab_pin.sym} 20 1970 0 1 {name=l273 lab=gs_s}
C {lab_pin.sym} 20 2030 0 1 {name=l274 lab=samp_g}
C {lab_pin.sym} 20 2000 0 1 {name=l275 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 75 1975 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MGSNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l276 lab=c}
C {lab_pin.sym} 20 2070 0 1 {name=l277 lab=samp_g}
C {lab_pin.sym} 20 2130 0 1 {name=l278 lab=vssa}
C {lab_pin.sym} 20 2100 0 1 {name=l279 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 75 2075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2100 0 0 {name=MGSNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 2100 0 0 {name=l280 lab=p2d_h}
C {lab_pin.sym} 270 2070 0 1 {name=l281 lab=samp_g}
C {lab_pin.sym} 270 2130 0 1 {name=l282 lab=vssa}
C {lab_pin.sym} 270 2100 0 1 {name=l283 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 325 2075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1900 0 0 {name=MSAHP l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1900 0 0 {name=l284 lab=samp_g}
C {lab_pin.sym} 920 1870 0 1 {name=l285 lab=vdda}
C {lab_pin.sym} 920 1930 0 1 {name=l286 lab=samp_h}
C {lab_pin.sym} 920 1900 0 1 {name=l287 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 975 1875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=MSAHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2000 0 0 {name=l288 lab=samp_g}
C {lab_pin.sym} 920 1970 0 1 {name=l289 lab=samp_h}
C {lab_pin.sym} 920 2030 0 1 {name=l290 lab=vssa}
C {lab_pin.sym} 920 2000 0 1 {name=l291 lab=vssa}
T {first stage, a fifth of the driver} 975 1975 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=MSAAP l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1900 0 0 {name=l292 lab=samp_h}
C {lab_pin.sym} 1220 1870 0 1 {name=l293 lab=vdda}
C {lab_pin.sym} 1220 1930 0 1 {name=l294 lab=samp}
C {lab_pin.sym} 1220 1900 0 1 {name=l295 lab=vdda}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 1275 1875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MSAAN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2000 0 0 {name=l296 lab=samp_h}
C {lab_pin.sym} 1220 1970 0 1 {name=l297 lab=samp}
C {lab_pin.sym} 1220 2030 0 1 {name=l298 lab=vssa}
C {lab_pin.sym} 1220 2000 0 1 {name=l299 lab=vssa}
T {driver nmos: 50 fF of comparator switch and line} 1275 1975 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1900 0 0 {name=MSAKP l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1900 0 0 {name=l300 lab=samp_h}
C {lab_pin.sym} 1520 1870 0 1 {name=l301 lab=vdda}
C {lab_pin.sym} 1520 1930 0 1 {name=l302 lab=samp_k}
C {lab_pin.sym} 1520 1900 0 1 {name=l303 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1575 1875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MSAKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2000 0 0 {name=l304 lab=samp_h}
C {lab_pin.sym} 1520 1970 0 1 {name=l305 lab=samp_k}
C {lab_pin.sym} 1520 2030 0 1 {name=l306 lab=vssa}
C {lab_pin.sym} 1520 2000 0 1 {name=l307 lab=vssa}
T {first stage of the complement} 1575 1975 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1900 0 0 {name=MSABP l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1900 0 0 {name=l308 lab=samp_k}
C {lab_pin.sym} 1820 1870 0 1 {name=l309 lab=vdda}
C {lab_pin.sym} 1820 1930 0 1 {name=l310 lab=samp_n}
C {lab_pin.sym} 1820 1900 0 1 {name=l311 lab=vdda}
T {driver pmos: as the true output} 1875 1875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MSABN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2000 0 0 {name=l312 lab=samp_k}
C {lab_pin.sym} 1820 1970 0 1 {name=l313 lab=samp_n}
C {lab_pin.sym} 1820 2030 0 1 {name=l314 lab=vssa}
C {lab_pin.sym} 1820 2000 0 1 {name=l315 lab=vssa}
T {driver nmos: 50 fF of comparator switch and line} 1875 1975 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2200 1950 0 0 {name=RSD w=0.5u l=77.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1920 0 1 {name=l316 lab=samp_h}
C {lab_pin.sym} 2200 1980 0 1 {name=l317 lab=samp_rc}
T {40 kOhm: with 100 fF, above 1 ns at the fast corner} 2275 1925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2450 1950 0 0 {name=CSD model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2450 1920 0 1 {name=l318 lab=samp_rc}
C {lab_pin.sym} 2450 1980 0 1 {name=l319 lab=vssa}
T {100 fF} 2525 1925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1900 0 0 {name=MISDP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1900 0 0 {name=l320 lab=samp_rc}
C {lab_pin.sym} 2720 1870 0 1 {name=l321 lab=vdda}
C {lab_pin.sym} 2720 1930 0 1 {name=l322 lab=sd}
C {lab_pin.sym} 2720 1900 0 1 {name=l323 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 2775 1875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2000 0 0 {name=MISDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 2000 0 0 {name=l324 lab=samp_rc}
C {lab_pin.sym} 2720 1970 0 1 {name=l325 lab=sd}
C {lab_pin.sym} 2720 2030 0 1 {name=l326 lab=vssa}
C {lab_pin.sym} 2720 2000 0 1 {name=l327 lab=vssa}
T {receiving inverter, switches near mid-rail} 2775 1975 0 0 0.15 0.15 {}
T {Strobe: set after the delayed samp fall while clk is high, cleared by the delayed samp rise} 0 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MGXPA l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2500 0 0 {name=l328 lab=c}
C {lab_pin.sym} 20 2470 0 1 {name=l329 lab=vdda}
C {lab_pin.sym} 20 2530 0 1 {name=l330 lab=gx_s}
C {lab_pin.sym} 20 2500 0 1 {name=l331 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 75 2475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MGXPB l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2600 0 0 {name=l332 lab=strobe_g}
C {lab_pin.sym} 20 2570 0 1 {name=l333 lab=gx_s}
C {lab_pin.sym} 20 2630 0 1 {name=l334 lab=strobe_x}
C {lab_pin.sym} 20 2600 0 1 {name=l335 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 75 2575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MGXNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l336 lab=c}
C {lab_pin.sym} 20 2670 0 1 {name=l337 lab=strobe_x}
C {lab_pin.sym} 20 2730 0 1 {name=l338 lab=vssa}
C {lab_pin.sym} 20 2700 0 1 {name=l339 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 75 2675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2700 0 0 {name=MGXNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 2700 0 0 {name=l340 lab=strobe_g}
C {lab_pin.sym} 270 2670 0 1 {name=l341 lab=strobe_x}
C {lab_pin.sym} 270 2730 0 1 {name=l342 lab=vssa}
C {lab_pin.sym} 270 2700 0 1 {name=l343 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 325 2675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2500 0 0 {name=MGTPA l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2500 0 0 {name=l344 lab=sd}
C {lab_pin.sym} 620 2470 0 1 {name=l345 lab=vdda}
C {lab_pin.sym} 620 2530 0 1 {name=l346 lab=gt_s1}
C {lab_pin.sym} 620 2500 0 1 {name=l347 lab=vdda}
T {3-high pmos stack, twice the width} 675 2475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=MGTPB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2600 0 0 {name=l348 lab=en_n}
C {lab_pin.sym} 620 2570 0 1 {name=l349 lab=gt_s1}
C {lab_pin.sym} 620 2630 0 1 {name=l350 lab=gt_s2}
C {lab_pin.sym} 620 2600 0 1 {name=l351 lab=vdda}
T {3-high pmos stack, twice the width} 675 2575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2700 0 0 {name=MGTPC l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2700 0 0 {name=l352 lab=strobe_x}
C {lab_pin.sym} 620 2670 0 1 {name=l353 lab=gt_s2}
C {lab_pin.sym} 620 2730 0 1 {name=l354 lab=strobe_g}
C {lab_pin.sym} 620 2700 0 1 {name=l355 lab=vdda}
T {3-high pmos stack, twice the width} 675 2675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2800 0 0 {name=MGTNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2800 0 0 {name=l356 lab=sd}
C {lab_pin.sym} 620 2770 0 1 {name=l357 lab=strobe_g}
C {lab_pin.sym} 620 2830 0 1 {name=l358 lab=vssa}
C {lab_pin.sym} 620 2800 0 1 {name=l359 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 675 2775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 2800 0 0 {name=MGTNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 2800 0 0 {name=l360 lab=en_n}
C {lab_pin.sym} 870 2770 0 1 {name=l361 lab=strobe_g}
C {lab_pin.sym} 870 2830 0 1 {name=l362 lab=vssa}
C {lab_pin.sym} 870 2800 0 1 {name=l363 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 925 2775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2800 0 0 {name=MGTNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2800 0 0 {name=l364 lab=strobe_x}
C {lab_pin.sym} 1120 2770 0 1 {name=l365 lab=strobe_g}
C {lab_pin.sym} 1120 2830 0 1 {name=l366 lab=vssa}
C {lab_pin.sym} 1120 2800 0 1 {name=l367 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 1175 2775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2500 0 0 {name=MSTHP l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2500 0 0 {name=l368 lab=strobe_g}
C {lab_pin.sym} 1520 2470 0 1 {name=l369 lab=vdda}
C {lab_pin.sym} 1520 2530 0 1 {name=l370 lab=strobe_h}
C {lab_pin.sym} 1520 2500 0 1 {name=l371 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1575 2475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2600 0 0 {name=MSTHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2600 0 0 {name=l372 lab=strobe_g}
C {lab_pin.sym} 1520 2570 0 1 {name=l373 lab=strobe_h}
C {lab_pin.sym} 1520 2630 0 1 {name=l374 lab=vssa}
C {lab_pin.sym} 1520 2600 0 1 {name=l375 lab=vssa}
T {first stage} 1575 2575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2500 0 0 {name=MSTAP l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2500 0 0 {name=l376 lab=strobe_h}
C {lab_pin.sym} 1820 2470 0 1 {name=l377 lab=vdda}
C {lab_pin.sym} 1820 2530 0 1 {name=l378 lab=strobe}
C {lab_pin.sym} 1820 2500 0 1 {name=l379 lab=vdda}
T {driver pmos: edge well under 2 ns} 1875 2475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2600 0 0 {name=MSTAN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2600 0 0 {name=l380 lab=strobe_h}
C {lab_pin.sym} 1820 2570 0 1 {name=l381 lab=strobe}
C {lab_pin.sym} 1820 2630 0 1 {name=l382 lab=vssa}
C {lab_pin.sym} 1820 2600 0 1 {name=l383 lab=vssa}
T {driver nmos: 50 fF of comparator tail and line} 1875 2575 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2200 2550 0 0 {name=RSTD w=0.5u l=77.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 2520 0 1 {name=l384 lab=strobe_h}
C {lab_pin.sym} 2200 2580 0 1 {name=l385 lab=strobe_rc}
T {40 kOhm: with 300 fF, above 5 ns at the fast corner} 2275 2525 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2450 2550 0 0 {name=CSTD model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2450 2520 0 1 {name=l386 lab=strobe_rc}
C {lab_pin.sym} 2450 2580 0 1 {name=l387 lab=vssa}
T {300 fF} 2525 2525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2500 0 0 {name=MISTDP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 2500 0 0 {name=l388 lab=strobe_rc}
C {lab_pin.sym} 2720 2470 0 1 {name=l389 lab=vdda}
C {lab_pin.sym} 2720 2530 0 1 {name=l390 lab=std}
C {lab_pin.sym} 2720 2500 0 1 {name=l391 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 2775 2475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2600 0 0 {name=MISTDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 2600 0 0 {name=l392 lab=strobe_rc}
C {lab_pin.sym} 2720 2570 0 1 {name=l393 lab=std}
C {lab_pin.sym} 2720 2630 0 1 {name=l394 lab=vssa}
C {lab_pin.sym} 2720 2600 0 1 {name=l395 lab=vssa}
T {receiving inverter, switches near mid-rail} 2775 2575 0 0 0.15 0.15 {}
T {Estimated wire loads of the phase lines} 0 2900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 3050 0 0 {name=CWP1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 3020 0 1 {name=l396 lab=p1}
C {lab_pin.sym} 0 3080 0 1 {name=l397 lab=vssa}
T {line estimate: a third of the load} 75 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 3050 0 0 {name=CWP1N model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 200 3020 0 1 {name=l398 lab=p1_n}
C {lab_pin.sym} 200 3080 0 1 {name=l399 lab=vssa}
T {line estimate} 275 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 3050 0 0 {name=CWP1D model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 400 3020 0 1 {name=l400 lab=p1d}
C {lab_pin.sym} 400 3080 0 1 {name=l401 lab=vssa}
T {line estimate} 475 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 3050 0 0 {name=CWP1DN model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 600 3020 0 1 {name=l402 lab=p1d_n}
C {lab_pin.sym} 600 3080 0 1 {name=l403 lab=vssa}
T {line estimate} 675 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 3050 0 0 {name=CWP2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 800 3020 0 1 {name=l404 lab=p2}
C {lab_pin.sym} 800 3080 0 1 {name=l405 lab=vssa}
T {line estimate} 875 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 3050 0 0 {name=CWP2N model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 3020 0 1 {name=l406 lab=p2_n}
C {lab_pin.sym} 1000 3080 0 1 {name=l407 lab=vssa}
T {line estimate} 1075 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3050 0 0 {name=CWP2D model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1200 3020 0 1 {name=l408 lab=p2d}
C {lab_pin.sym} 1200 3080 0 1 {name=l409 lab=vssa}
T {line estimate} 1275 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 3050 0 0 {name=CWP2DN model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1400 3020 0 1 {name=l410 lab=p2d_n}
C {lab_pin.sym} 1400 3080 0 1 {name=l411 lab=vssa}
T {line estimate} 1475 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3050 0 0 {name=CWSAMP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 3020 0 1 {name=l412 lab=samp}
C {lab_pin.sym} 1600 3080 0 1 {name=l413 lab=vssa}
T {line estimate} 1675 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 3050 0 0 {name=CWSAMPN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 3020 0 1 {name=l414 lab=samp_n}
C {lab_pin.sym} 1800 3080 0 1 {name=l415 lab=vssa}
T {line estimate} 1875 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3050 0 0 {name=CWSTROBE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 3020 0 1 {name=l416 lab=strobe}
C {lab_pin.sym} 2000 3080 0 1 {name=l417 lab=vssa}
T {line estimate} 2075 3025 0 0 0.15 0.15 {}
