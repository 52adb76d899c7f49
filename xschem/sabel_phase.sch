v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-phase non-overlapping generator with delayed phases, sampling and strobe} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -640 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -640 -260 0 0 {name=p2 lab=en}
C {opin.sym} -640 -220 0 0 {name=p3 lab=p1}
C {opin.sym} -640 -180 0 0 {name=p4 lab=p1_n}
C {opin.sym} -640 -140 0 0 {name=p5 lab=p1d}
C {opin.sym} -640 -100 0 0 {name=p6 lab=p1d_n}
C {opin.sym} -640 -60 0 0 {name=p7 lab=p2}
C {opin.sym} -640 -20 0 0 {name=p8 lab=p2_n}
C {opin.sym} -640 20 0 0 {name=p9 lab=p2d}
C {opin.sym} -640 60 0 0 {name=p10 lab=p2d_n}
C {opin.sym} -640 100 0 0 {name=p11 lab=samp}
C {opin.sym} -640 140 0 0 {name=p12 lab=samp_n}
C {opin.sym} -640 180 0 0 {name=p13 lab=strobe}
C {iopin.sym} -640 220 0 0 {name=p14 lab=vdda}
C {iopin.sym} -640 260 0 0 {name=p15 lab=vssa}
T {Clock gated by en at the input, so nothing inside toggles with en low} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MCKPA l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l16 lab=en}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 20 -170 0 1 {name=l18 lab=ck_n}
C {lab_pin.sym} 20 -200 0 1 {name=l19 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 75 -225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MCKPB l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 420 -170 0 1 {name=l22 lab=ck_n}
C {lab_pin.sym} 420 -200 0 1 {name=l23 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 475 -225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MCKNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l24 lab=en}
C {lab_pin.sym} 20 -130 0 1 {name=l25 lab=ck_n}
C {lab_pin.sym} 20 -70 0 1 {name=l26 lab=ck_s}
C {lab_pin.sym} 20 -100 0 1 {name=l27 lab=vssa}
T {en next to the output, so the toggling clk moves no charge from vdda} 75 -125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCKNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l28 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l29 lab=ck_s}
C {lab_pin.sym} 20 30 0 1 {name=l30 lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l31 lab=vssa}
T {en next to the output, so the toggling clk moves no charge from vdda} 75 -25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=MCP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -200 0 0 {name=l32 lab=ck_n}
C {lab_pin.sym} 980 -230 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 980 -170 0 1 {name=l34 lab=c}
C {lab_pin.sym} 980 -200 0 1 {name=l35 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1035 -225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -100 0 0 {name=MCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -100 0 0 {name=l36 lab=ck_n}
C {lab_pin.sym} 980 -130 0 1 {name=l37 lab=c}
C {lab_pin.sym} 980 -70 0 1 {name=l38 lab=vssa}
C {lab_pin.sym} 980 -100 0 1 {name=l39 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 1035 -125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -200 0 0 {name=MENP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 0 {name=l40 lab=en}
C {lab_pin.sym} 1460 -230 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1460 -170 0 1 {name=l42 lab=en_n}
C {lab_pin.sym} 1460 -200 0 1 {name=l43 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1515 -225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -100 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -100 0 0 {name=l44 lab=en}
C {lab_pin.sym} 1460 -130 0 1 {name=l45 lab=en_n}
C {lab_pin.sym} 1460 -70 0 1 {name=l46 lab=vssa}
C {lab_pin.sym} 1460 -100 0 1 {name=l47 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 1515 -125 0 0 0.15 0.15 {}
T {en delayed before it can release p1 or the strobe, so an en edge near a clk edge cannot cut a runt} 0 100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=REN w=0.5u l=155u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 1 {name=l48 lab=en}
C {lab_pin.sym} 0 280 0 1 {name=l49 lab=en_rc}
T {about 80 kOhm: with 300 fF, some 15 ns at the fast corner} 75 225 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 250 0 0 {name=CEN model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 220 0 1 {name=l50 lab=en_rc}
C {lab_pin.sym} 400 280 0 1 {name=l51 lab=vssa}
T {300 fF} 475 225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MIENP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l52 lab=en_rc}
C {lab_pin.sym} 820 170 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 820 230 0 1 {name=l54 lab=en_dl_n}
C {lab_pin.sym} 820 200 0 1 {name=l55 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 875 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MIENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l56 lab=en_rc}
C {lab_pin.sym} 820 270 0 1 {name=l57 lab=en_dl_n}
C {lab_pin.sym} 820 330 0 1 {name=l58 lab=vssa}
C {lab_pin.sym} 820 300 0 1 {name=l59 lab=vssa}
T {receiving inverter, switches near mid-rail} 875 275 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MG1NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=ck_n}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=p1_g}
C {lab_pin.sym} 20 930 0 1 {name=l74 lab=vssa}
C {lab_pin.sym} 20 900 0 1 {name=l75 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 75 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MG1NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l76 lab=p2d_g}
C {lab_pin.sym} 420 870 0 1 {name=l77 lab=p1_g}
C {lab_pin.sym} 420 930 0 1 {name=l78 lab=vssa}
C {lab_pin.sym} 420 900 0 1 {name=l79 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 475 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MG1NC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l80 lab=en_dl_n}
C {lab_pin.sym} 820 870 0 1 {name=l81 lab=p1_g}
C {lab_pin.sym} 820 930 0 1 {name=l82 lab=vssa}
C {lab_pin.sym} 820 900 0 1 {name=l83 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 875 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MP1HP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 600 0 0 {name=l84 lab=p1_g}
C {lab_pin.sym} 1460 570 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 1460 630 0 1 {name=l86 lab=p1_h}
C {lab_pin.sym} 1460 600 0 1 {name=l87 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1515 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 700 0 0 {name=MP1HN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 700 0 0 {name=l88 lab=p1_g}
C {lab_pin.sym} 1460 670 0 1 {name=l89 lab=p1_h}
C {lab_pin.sym} 1460 730 0 1 {name=l90 lab=vssa}
C {lab_pin.sym} 1460 700 0 1 {name=l91 lab=vssa}
T {first stage, a third of the driver} 1515 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 600 0 0 {name=MP1AP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 600 0 0 {name=l92 lab=p1_h}
C {lab_pin.sym} 1940 570 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 1940 630 0 1 {name=l94 lab=p1}
C {lab_pin.sym} 1940 600 0 1 {name=l95 lab=vdda}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 1995 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 700 0 0 {name=MP1AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 700 0 0 {name=l96 lab=p1_h}
C {lab_pin.sym} 1940 670 0 1 {name=l97 lab=p1}
C {lab_pin.sym} 1940 730 0 1 {name=l98 lab=vssa}
C {lab_pin.sym} 1940 700 0 1 {name=l99 lab=vssa}
T {driver nmos: 150 fF of switch gates and line} 1995 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MP1KP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 600 0 0 {name=l100 lab=p1_h}
C {lab_pin.sym} 2420 570 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 2420 630 0 1 {name=l102 lab=p1_k}
C {lab_pin.sym} 2420 600 0 1 {name=l103 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 2475 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MP1KN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 700 0 0 {name=l104 lab=p1_h}
C {lab_pin.sym} 2420 670 0 1 {name=l105 lab=p1_k}
C {lab_pin.sym} 2420 730 0 1 {name=l106 lab=vssa}
C {lab_pin.sym} 2420 700 0 1 {name=l107 lab=vssa}
T {first stage of the complement} 2475 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 600 0 0 {name=MP1BP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 600 0 0 {name=l108 lab=p1_k}
C {lab_pin.sym} 2900 570 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 2900 630 0 1 {name=l110 lab=p1_n}
C {lab_pin.sym} 2900 600 0 1 {name=l111 lab=vdda}
T {driver pmos: as the true output} 2955 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 700 0 0 {name=MP1BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 700 0 0 {name=l112 lab=p1_k}
C {lab_pin.sym} 2900 670 0 1 {name=l113 lab=p1_n}
C {lab_pin.sym} 2900 730 0 1 {name=l114 lab=vssa}
C {lab_pin.sym} 2900 700 0 1 {name=l115 lab=vssa}
T {driver nmos: 150 fF of switch gates and line} 2955 675 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3520 650 0 0 {name=RP1D w=0.5u l=77.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 620 0 1 {name=l116 lab=p1_h}
C {lab_pin.sym} 3520 680 0 1 {name=l117 lab=p1_rc}
T {40 kOhm: with 300 fF, above 5 ns at the fast corner} 3595 625 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3920 650 0 0 {name=CP1D model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3920 620 0 1 {name=l118 lab=p1_rc}
C {lab_pin.sym} 3920 680 0 1 {name=l119 lab=vssa}
T {300 fF} 3995 625 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 600 0 0 {name=MIP1DP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 600 0 0 {name=l120 lab=p1_rc}
C {lab_pin.sym} 4340 570 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} 4340 630 0 1 {name=l122 lab=p1d_g}
C {lab_pin.sym} 4340 600 0 1 {name=l123 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 4395 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 700 0 0 {name=MIP1DN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 700 0 0 {name=l124 lab=p1_rc}
C {lab_pin.sym} 4340 670 0 1 {name=l125 lab=p1d_g}
C {lab_pin.sym} 4340 730 0 1 {name=l126 lab=vssa}
C {lab_pin.sym} 4340 700 0 1 {name=l127 lab=vssa}
T {receiving inverter, switches near mid-rail} 4395 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 600 0 0 {name=MP1DHP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 600 0 0 {name=l128 lab=p1d_g}
C {lab_pin.sym} 4820 570 0 1 {name=l129 lab=vdda}
C {lab_pin.sym} 4820 630 0 1 {name=l130 lab=p1d_h}
C {lab_pin.sym} 4820 600 0 1 {name=l131 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 4875 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 700 0 0 {name=MP1DHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 700 0 0 {name=l132 lab=p1d_g}
C {lab_pin.sym} 4820 670 0 1 {name=l133 lab=p1d_h}
C {lab_pin.sym} 4820 730 0 1 {name=l134 lab=vssa}
C {lab_pin.sym} 4820 700 0 1 {name=l135 lab=vssa}
T {first stage, a third of the driver} 4875 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 600 0 0 {name=MP1DAP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 600 0 0 {name=l136 lab=p1d_h}
C {lab_pin.sym} 5300 570 0 1 {name=l137 lab=vdda}
C {lab_pin.sym} 5300 630 0 1 {name=l138 lab=p1d}
C {lab_pin.sym} 5300 600 0 1 {name=l139 lab=vdda}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 5355 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 700 0 0 {name=MP1DAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 700 0 0 {name=l140 lab=p1d_h}
C {lab_pin.sym} 5300 670 0 1 {name=l141 lab=p1d}
C {lab_pin.sym} 5300 730 0 1 {name=l142 lab=vssa}
C {lab_pin.sym} 5300 700 0 1 {name=l143 lab=vssa}
T {driver nmos: as p1} 5355 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 600 0 0 {name=MP1DKP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 600 0 0 {name=l144 lab=p1d_h}
C {lab_pin.sym} 5780 570 0 1 {name=l145 lab=vdda}
C {lab_pin.sym} 5780 630 0 1 {name=l146 lab=p1d_k}
C {lab_pin.sym} 5780 600 0 1 {name=l147 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 5835 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 700 0 0 {name=MP1DKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 700 0 0 {name=l148 lab=p1d_h}
C {lab_pin.sym} 5780 670 0 1 {name=l149 lab=p1d_k}
C {lab_pin.sym} 5780 730 0 1 {name=l150 lab=vssa}
C {lab_pin.sym} 5780 700 0 1 {name=l151 lab=vssa}
T {first stage of the complement} 5835 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6240 600 0 0 {name=MP1DBP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 600 0 0 {name=l152 lab=p1d_k}
C {lab_pin.sym} 6260 570 0 1 {name=l153 lab=vdda}
C {lab_pin.sym} 6260 630 0 1 {name=l154 lab=p1d_n}
C {lab_pin.sym} 6260 600 0 1 {name=l155 lab=vdda}
T {driver pmos: as the true output} 6315 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6240 700 0 0 {name=MP1DBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 700 0 0 {name=l156 lab=p1d_k}
C {lab_pin.sym} 6260 670 0 1 {name=l157 lab=p1d_n}
C {lab_pin.sym} 6260 730 0 1 {name=l158 lab=vssa}
C {lab_pin.sym} 6260 700 0 1 {name=l159 lab=vssa}
T {driver nmos: as p1} 6315 675 0 0 0.15 0.15 {}
T {Phase 2: clk low, after p1d has fallen, ended by the delayed strobe} 0 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MG2PA1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l160 lab=c}
C {lab_pin.sym} 20 1170 0 1 {name=l161 lab=vdda}
C {lab_pin.sym} 20 1230 0 1 {name=l162 lab=g2_s1}
C {lab_pin.sym} 20 1200 0 1 {name=l163 lab=vdda}
T {3-high pmos stack, twice the width} 75 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MG2PA2 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l164 lab=std}
C {lab_pin.sym} 420 1170 0 1 {name=l165 lab=vdda}
C {lab_pin.sym} 420 1230 0 1 {name=l166 lab=g2_s1}
C {lab_pin.sym} 420 1200 0 1 {name=l167 lab=vdda}
T {3-high pmos stack, twice the width} 475 1175 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MG2NA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l176 lab=c}
C {lab_pin.sym} 20 1470 0 1 {name=l177 lab=p2_g}
C {lab_pin.sym} 20 1530 0 1 {name=l178 lab=g2_s3}
C {lab_pin.sym} 20 1500 0 1 {name=l179 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 75 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MG2NA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l180 lab=std}
C {lab_pin.sym} 20 1570 0 1 {name=l181 lab=g2_s3}
C {lab_pin.sym} 20 1630 0 1 {name=l182 lab=vssa}
C {lab_pin.sym} 20 1600 0 1 {name=l183 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 75 1575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MG2NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l184 lab=p1d_g}
C {lab_pin.sym} 420 1470 0 1 {name=l185 lab=p2_g}
C {lab_pin.sym} 420 1530 0 1 {name=l186 lab=vssa}
C {lab_pin.sym} 420 1500 0 1 {name=l187 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 475 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MG2NC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l188 lab=en_n}
C {lab_pin.sym} 820 1470 0 1 {name=l189 lab=p2_g}
C {lab_pin.sym} 820 1530 0 1 {name=l190 lab=vssa}
C {lab_pin.sym} 820 1500 0 1 {name=l191 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 875 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MP2HP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1200 0 0 {name=l192 lab=p2_g}
C {lab_pin.sym} 1460 1170 0 1 {name=l193 lab=vdda}
C {lab_pin.sym} 1460 1230 0 1 {name=l194 lab=p2_h}
C {lab_pin.sym} 1460 1200 0 1 {name=l195 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1515 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=MP2HN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1300 0 0 {name=l196 lab=p2_g}
C {lab_pin.sym} 1460 1270 0 1 {name=l197 lab=p2_h}
C {lab_pin.sym} 1460 1330 0 1 {name=l198 lab=vssa}
C {lab_pin.sym} 1460 1300 0 1 {name=l199 lab=vssa}
T {first stage, a third of the driver} 1515 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1200 0 0 {name=MP2AP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1200 0 0 {name=l200 lab=p2_h}
C {lab_pin.sym} 1940 1170 0 1 {name=l201 lab=vdda}
C {lab_pin.sym} 1940 1230 0 1 {name=l202 lab=p2}
C {lab_pin.sym} 1940 1200 0 1 {name=l203 lab=vdda}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 1995 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1300 0 0 {name=MP2AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1300 0 0 {name=l204 lab=p2_h}
C {lab_pin.sym} 1940 1270 0 1 {name=l205 lab=p2}
C {lab_pin.sym} 1940 1330 0 1 {name=l206 lab=vssa}
C {lab_pin.sym} 1940 1300 0 1 {name=l207 lab=vssa}
T {driver nmos: 150 fF of switch gates and line} 1995 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MP2KP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1200 0 0 {name=l208 lab=p2_h}
C {lab_pin.sym} 2420 1170 0 1 {name=l209 lab=vdda}
C {lab_pin.sym} 2420 1230 0 1 {name=l210 lab=p2_k}
C {lab_pin.sym} 2420 1200 0 1 {name=l211 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 2475 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MP2KN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1300 0 0 {name=l212 lab=p2_h}
C {lab_pin.sym} 2420 1270 0 1 {name=l213 lab=p2_k}
C {lab_pin.sym} 2420 1330 0 1 {name=l214 lab=vssa}
C {lab_pin.sym} 2420 1300 0 1 {name=l215 lab=vssa}
T {first stage of the complement} 2475 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1200 0 0 {name=MP2BP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 1200 0 0 {name=l216 lab=p2_k}
C {lab_pin.sym} 2900 1170 0 1 {name=l217 lab=vdda}
C {lab_pin.sym} 2900 1230 0 1 {name=l218 lab=p2_n}
C {lab_pin.sym} 2900 1200 0 1 {name=l219 lab=vdda}
T {driver pmos: as the true output} 2955 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1300 0 0 {name=MP2BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 1300 0 0 {name=l220 lab=p2_k}
C {lab_pin.sym} 2900 1270 0 1 {name=l221 lab=p2_n}
C {lab_pin.sym} 2900 1330 0 1 {name=l222 lab=vssa}
C {lab_pin.sym} 2900 1300 0 1 {name=l223 lab=vssa}
T {driver nmos: 150 fF of switch gates and line} 2955 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3520 1250 0 0 {name=RP2D w=0.5u l=77.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 1220 0 1 {name=l224 lab=p2_h}
C {lab_pin.sym} 3520 1280 0 1 {name=l225 lab=p2_rc}
T {40 kOhm: with 300 fF, above 5 ns at the fast corner} 3595 1225 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3920 1250 0 0 {name=CP2D model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3920 1220 0 1 {name=l226 lab=p2_rc}
C {lab_pin.sym} 3920 1280 0 1 {name=l227 lab=vssa}
T {300 fF} 3995 1225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 1200 0 0 {name=MIP2DP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 1200 0 0 {name=l228 lab=p2_rc}
C {lab_pin.sym} 4340 1170 0 1 {name=l229 lab=vdda}
C {lab_pin.sym} 4340 1230 0 1 {name=l230 lab=p2d_g}
C {lab_pin.sym} 4340 1200 0 1 {name=l231 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 4395 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 1300 0 0 {name=MIP2DN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 1300 0 0 {name=l232 lab=p2_rc}
C {lab_pin.sym} 4340 1270 0 1 {name=l233 lab=p2d_g}
C {lab_pin.sym} 4340 1330 0 1 {name=l234 lab=vssa}
C {lab_pin.sym} 4340 1300 0 1 {name=l235 lab=vssa}
T {receiving inverter, switches near mid-rail} 4395 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1200 0 0 {name=MP2DHP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 1200 0 0 {name=l236 lab=p2d_g}
C {lab_pin.sym} 4820 1170 0 1 {name=l237 lab=vdda}
C {lab_pin.sym} 4820 1230 0 1 {name=l238 lab=p2d_h}
C {lab_pin.sym} 4820 1200 0 1 {name=l239 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 4875 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1300 0 0 {name=MP2DHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 1300 0 0 {name=l240 lab=p2d_g}
C {lab_pin.sym} 4820 1270 0 1 {name=l241 lab=p2d_h}
C {lab_pin.sym} 4820 1330 0 1 {name=l242 lab=vssa}
C {lab_pin.sym} 4820 1300 0 1 {name=l243 lab=vssa}
T {first stage, a third of the driver} 4875 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 1200 0 0 {name=MP2DAP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 1200 0 0 {name=l244 lab=p2d_h}
C {lab_pin.sym} 5300 1170 0 1 {name=l245 lab=vdda}
C {lab_pin.sym} 5300 1230 0 1 {name=l246 lab=p2d}
C {lab_pin.sym} 5300 1200 0 1 {name=l247 lab=vdda}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 5355 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 1300 0 0 {name=MP2DAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 1300 0 0 {name=l248 lab=p2d_h}
C {lab_pin.sym} 5300 1270 0 1 {name=l249 lab=p2d}
C {lab_pin.sym} 5300 1330 0 1 {name=l250 lab=vssa}
C {lab_pin.sym} 5300 1300 0 1 {name=l251 lab=vssa}
T {driver nmos: 200 fF of plate logic and line} 5355 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 1200 0 0 {name=MP2DKP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 1200 0 0 {name=l252 lab=p2d_h}
C {lab_pin.sym} 5780 1170 0 1 {name=l253 lab=vdda}
C {lab_pin.sym} 5780 1230 0 1 {name=l254 lab=p2d_k}
C {lab_pin.sym} 5780 1200 0 1 {name=l255 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 5835 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 1300 0 0 {name=MP2DKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 1300 0 0 {name=l256 lab=p2d_h}
C {lab_pin.sym} 5780 1270 0 1 {name=l257 lab=p2d_k}
C {lab_pin.sym} 5780 1330 0 1 {name=l258 lab=vssa}
C {lab_pin.sym} 5780 1300 0 1 {name=l259 lab=vssa}
T {first stage of the complement} 5835 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6240 1200 0 0 {name=MP2DBP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 1200 0 0 {name=l260 lab=p2d_k}
C {lab_pin.sym} 6260 1170 0 1 {name=l261 lab=vdda}
C {lab_pin.sym} 6260 1230 0 1 {name=l262 lab=p2d_n}
C {lab_pin.sym} 6260 1200 0 1 {name=l263 lab=vdda}
T {driver pmos: as the true output} 6315 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6240 1300 0 0 {name=MP2DBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 1300 0 0 {name=l264 lab=p2d_k}
C {lab_pin.sym} 6260 1270 0 1 {name=l265 lab=p2d_n}
C {lab_pin.sym} 6260 1330 0 1 {name=l266 lab=vssa}
C {lab_pin.sym} 6260 1300 0 1 {name=l267 lab=vssa}
T {driver nmos: 200 fF of plate logic and line} 6315 1275 0 0 0.15 0.15 {}
T {Sampling switch: opens at the rising clk edge, closes after p2d has risen; held closed while en is low} 0 1800 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MGSNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l276 lab=c}
C {lab_pin.sym} 20 2070 0 1 {name=l277 lab=samp_g}
C {lab_pin.sym} 20 2130 0 1 {name=l278 lab=gs_n}
C {lab_pin.sym} 20 2100 0 1 {name=l279 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 75 2075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MGSNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l280 lab=p2d_h}
C {lab_pin.sym} 420 2070 0 1 {name=l281 lab=samp_g}
C {lab_pin.sym} 420 2130 0 1 {name=l282 lab=gs_n}
C {lab_pin.sym} 420 2100 0 1 {name=l283 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 475 2075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1900 0 0 {name=MGSPE l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1900 0 0 {name=l901 lab=en}
C {lab_pin.sym} 820 1870 0 1 {name=l902 lab=vdda}
C {lab_pin.sym} 820 1930 0 1 {name=l903 lab=samp_g}
C {lab_pin.sym} 820 1900 0 1 {name=l904 lab=vdda}
T {en low closes the sampling switch, so the hold capacitors have a DC path in power-down and ngspice an operating point at ss and 0 C} 875 1875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MGSNE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l905 lab=en}
C {lab_pin.sym} 820 2070 0 1 {name=l906 lab=gs_n}
C {lab_pin.sym} 820 2130 0 1 {name=l907 lab=vssa}
C {lab_pin.sym} 820 2100 0 1 {name=l908 lab=vssa}
T {in series with both pull-downs; twice their width keeps the stack at two thirds of one pull-down} 875 2075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1900 0 0 {name=MSAHP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1900 0 0 {name=l284 lab=samp_g}
C {lab_pin.sym} 1460 1870 0 1 {name=l285 lab=vdda}
C {lab_pin.sym} 1460 1930 0 1 {name=l286 lab=samp_h}
C {lab_pin.sym} 1460 1900 0 1 {name=l287 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1515 1875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2000 0 0 {name=MSAHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2000 0 0 {name=l288 lab=samp_g}
C {lab_pin.sym} 1460 1970 0 1 {name=l289 lab=samp_h}
C {lab_pin.sym} 1460 2030 0 1 {name=l290 lab=vssa}
C {lab_pin.sym} 1460 2000 0 1 {name=l291 lab=vssa}
T {first stage, a third of the driver} 1515 1975 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1900 0 0 {name=MSAAP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1900 0 0 {name=l292 lab=samp_h}
C {lab_pin.sym} 1940 1870 0 1 {name=l293 lab=vdda}
C {lab_pin.sym} 1940 1930 0 1 {name=l294 lab=samp}
C {lab_pin.sym} 1940 1900 0 1 {name=l295 lab=vdda}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 1995 1875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2000 0 0 {name=MSAAN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2000 0 0 {name=l296 lab=samp_h}
C {lab_pin.sym} 1940 1970 0 1 {name=l297 lab=samp}
C {lab_pin.sym} 1940 2030 0 1 {name=l298 lab=vssa}
C {lab_pin.sym} 1940 2000 0 1 {name=l299 lab=vssa}
T {driver nmos: 50 fF of comparator switch and line} 1995 1975 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1900 0 0 {name=MSAKP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1900 0 0 {name=l300 lab=samp_h}
C {lab_pin.sym} 2420 1870 0 1 {name=l301 lab=vdda}
C {lab_pin.sym} 2420 1930 0 1 {name=l302 lab=samp_k}
C {lab_pin.sym} 2420 1900 0 1 {name=l303 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 2475 1875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=MSAKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 2000 0 0 {name=l304 lab=samp_h}
C {lab_pin.sym} 2420 1970 0 1 {name=l305 lab=samp_k}
C {lab_pin.sym} 2420 2030 0 1 {name=l306 lab=vssa}
C {lab_pin.sym} 2420 2000 0 1 {name=l307 lab=vssa}
T {first stage of the complement} 2475 1975 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1900 0 0 {name=MSABP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 1900 0 0 {name=l308 lab=samp_k}
C {lab_pin.sym} 2900 1870 0 1 {name=l309 lab=vdda}
C {lab_pin.sym} 2900 1930 0 1 {name=l310 lab=samp_n}
C {lab_pin.sym} 2900 1900 0 1 {name=l311 lab=vdda}
T {driver pmos: as the true output} 2955 1875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 2000 0 0 {name=MSABN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 2000 0 0 {name=l312 lab=samp_k}
C {lab_pin.sym} 2900 1970 0 1 {name=l313 lab=samp_n}
C {lab_pin.sym} 2900 2030 0 1 {name=l314 lab=vssa}
C {lab_pin.sym} 2900 2000 0 1 {name=l315 lab=vssa}
T {driver nmos: 50 fF of comparator switch and line} 2955 1975 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3520 1950 0 0 {name=RSD w=0.5u l=77.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 1920 0 1 {name=l316 lab=samp_h}
C {lab_pin.sym} 3520 1980 0 1 {name=l317 lab=samp_rc}
T {40 kOhm: with 100 fF, above 1 ns at the fast corner} 3595 1925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3920 1950 0 0 {name=CSD model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3920 1920 0 1 {name=l318 lab=samp_rc}
C {lab_pin.sym} 3920 1980 0 1 {name=l319 lab=vssa}
T {100 fF} 3995 1925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 1900 0 0 {name=MISDP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 1900 0 0 {name=l320 lab=samp_rc}
C {lab_pin.sym} 4340 1870 0 1 {name=l321 lab=vdda}
C {lab_pin.sym} 4340 1930 0 1 {name=l322 lab=sd}
C {lab_pin.sym} 4340 1900 0 1 {name=l323 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 4395 1875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 2000 0 0 {name=MISDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 2000 0 0 {name=l324 lab=samp_rc}
C {lab_pin.sym} 4340 1970 0 1 {name=l325 lab=sd}
C {lab_pin.sym} 4340 2030 0 1 {name=l326 lab=vssa}
C {lab_pin.sym} 4340 2000 0 1 {name=l327 lab=vssa}
T {receiving inverter, switches near mid-rail} 4395 1975 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MGXNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l336 lab=c}
C {lab_pin.sym} 20 2670 0 1 {name=l337 lab=strobe_x}
C {lab_pin.sym} 20 2730 0 1 {name=l338 lab=vssa}
C {lab_pin.sym} 20 2700 0 1 {name=l339 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 75 2675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MGXNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2700 0 0 {name=l340 lab=strobe_g}
C {lab_pin.sym} 420 2670 0 1 {name=l341 lab=strobe_x}
C {lab_pin.sym} 420 2730 0 1 {name=l342 lab=vssa}
C {lab_pin.sym} 420 2700 0 1 {name=l343 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 475 2675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2500 0 0 {name=MGTPA l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2500 0 0 {name=l344 lab=sd}
C {lab_pin.sym} 980 2470 0 1 {name=l345 lab=vdda}
C {lab_pin.sym} 980 2530 0 1 {name=l346 lab=gt_s1}
C {lab_pin.sym} 980 2500 0 1 {name=l347 lab=vdda}
T {3-high pmos stack, twice the width} 1035 2475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2600 0 0 {name=MGTPB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2600 0 0 {name=l348 lab=en_dl_n}
C {lab_pin.sym} 980 2570 0 1 {name=l349 lab=gt_s1}
C {lab_pin.sym} 980 2630 0 1 {name=l350 lab=gt_s2}
C {lab_pin.sym} 980 2600 0 1 {name=l351 lab=vdda}
T {3-high pmos stack, twice the width} 1035 2575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2700 0 0 {name=MGTPC l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2700 0 0 {name=l352 lab=strobe_x}
C {lab_pin.sym} 980 2670 0 1 {name=l353 lab=gt_s2}
C {lab_pin.sym} 980 2730 0 1 {name=l354 lab=strobe_g}
C {lab_pin.sym} 980 2700 0 1 {name=l355 lab=vdda}
T {3-high pmos stack, twice the width} 1035 2675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2800 0 0 {name=MGTNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2800 0 0 {name=l356 lab=sd}
C {lab_pin.sym} 980 2770 0 1 {name=l357 lab=strobe_g}
C {lab_pin.sym} 980 2830 0 1 {name=l358 lab=vssa}
C {lab_pin.sym} 980 2800 0 1 {name=l359 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 1035 2775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2800 0 0 {name=MGTNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2800 0 0 {name=l360 lab=en_dl_n}
C {lab_pin.sym} 1380 2770 0 1 {name=l361 lab=strobe_g}
C {lab_pin.sym} 1380 2830 0 1 {name=l362 lab=vssa}
C {lab_pin.sym} 1380 2800 0 1 {name=l363 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 1435 2775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2800 0 0 {name=MGTNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 2800 0 0 {name=l364 lab=strobe_x}
C {lab_pin.sym} 1780 2770 0 1 {name=l365 lab=strobe_g}
C {lab_pin.sym} 1780 2830 0 1 {name=l366 lab=vssa}
C {lab_pin.sym} 1780 2800 0 1 {name=l367 lab=vssa}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 1835 2775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2500 0 0 {name=MSTHP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 2500 0 0 {name=l368 lab=strobe_g}
C {lab_pin.sym} 2420 2470 0 1 {name=l369 lab=vdda}
C {lab_pin.sym} 2420 2530 0 1 {name=l370 lab=strobe_h}
C {lab_pin.sym} 2420 2500 0 1 {name=l371 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 2475 2475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2600 0 0 {name=MSTHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 2600 0 0 {name=l372 lab=strobe_g}
C {lab_pin.sym} 2420 2570 0 1 {name=l373 lab=strobe_h}
C {lab_pin.sym} 2420 2630 0 1 {name=l374 lab=vssa}
C {lab_pin.sym} 2420 2600 0 1 {name=l375 lab=vssa}
T {first stage} 2475 2575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 2500 0 0 {name=MSTAP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 2500 0 0 {name=l376 lab=strobe_h}
C {lab_pin.sym} 2900 2470 0 1 {name=l377 lab=vdda}
C {lab_pin.sym} 2900 2530 0 1 {name=l378 lab=strobe}
C {lab_pin.sym} 2900 2500 0 1 {name=l379 lab=vdda}
T {driver pmos: edge well under 2 ns} 2955 2475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 2600 0 0 {name=MSTAN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 2600 0 0 {name=l380 lab=strobe_h}
C {lab_pin.sym} 2900 2570 0 1 {name=l381 lab=strobe}
C {lab_pin.sym} 2900 2630 0 1 {name=l382 lab=vssa}
C {lab_pin.sym} 2900 2600 0 1 {name=l383 lab=vssa}
T {driver nmos: 50 fF of comparator tail and line} 2955 2575 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3520 2550 0 0 {name=RSTD w=0.5u l=77.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 2520 0 1 {name=l384 lab=strobe_h}
C {lab_pin.sym} 3520 2580 0 1 {name=l385 lab=strobe_rc}
T {40 kOhm: with 300 fF, above 5 ns at the fast corner} 3595 2525 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3920 2550 0 0 {name=CSTD model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3920 2520 0 1 {name=l386 lab=strobe_rc}
C {lab_pin.sym} 3920 2580 0 1 {name=l387 lab=vssa}
T {300 fF} 3995 2525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 2500 0 0 {name=MISTDP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 2500 0 0 {name=l388 lab=strobe_rc}
C {lab_pin.sym} 4340 2470 0 1 {name=l389 lab=vdda}
C {lab_pin.sym} 4340 2530 0 1 {name=l390 lab=std}
C {lab_pin.sym} 4340 2500 0 1 {name=l391 lab=vdda}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 4395 2475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 2600 0 0 {name=MISTDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 2600 0 0 {name=l392 lab=strobe_rc}
C {lab_pin.sym} 4340 2570 0 1 {name=l393 lab=std}
C {lab_pin.sym} 4340 2630 0 1 {name=l394 lab=vssa}
C {lab_pin.sym} 4340 2600 0 1 {name=l395 lab=vssa}
T {receiving inverter, switches near mid-rail} 4395 2575 0 0 0.15 0.15 {}
T {Estimated wire loads of the phase lines} 0 2900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 3050 0 0 {name=CWP1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 3020 0 1 {name=l396 lab=p1}
C {lab_pin.sym} 0 3080 0 1 {name=l397 lab=vssa}
T {line estimate: a third of the load} 75 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 320 3050 0 0 {name=CWP1N model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 320 3020 0 1 {name=l398 lab=p1_n}
C {lab_pin.sym} 320 3080 0 1 {name=l399 lab=vssa}
T {line estimate} 395 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 640 3050 0 0 {name=CWP1D model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 640 3020 0 1 {name=l400 lab=p1d}
C {lab_pin.sym} 640 3080 0 1 {name=l401 lab=vssa}
T {line estimate} 715 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 3050 0 0 {name=CWP1DN model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 960 3020 0 1 {name=l402 lab=p1d_n}
C {lab_pin.sym} 960 3080 0 1 {name=l403 lab=vssa}
T {line estimate} 1035 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 3050 0 0 {name=CWP2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1280 3020 0 1 {name=l404 lab=p2}
C {lab_pin.sym} 1280 3080 0 1 {name=l405 lab=vssa}
T {line estimate} 1355 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3050 0 0 {name=CWP2N model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 3020 0 1 {name=l406 lab=p2_n}
C {lab_pin.sym} 1600 3080 0 1 {name=l407 lab=vssa}
T {line estimate} 1675 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1920 3050 0 0 {name=CWP2D model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1920 3020 0 1 {name=l408 lab=p2d}
C {lab_pin.sym} 1920 3080 0 1 {name=l409 lab=vssa}
T {line estimate} 1995 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2240 3050 0 0 {name=CWP2DN model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 2240 3020 0 1 {name=l410 lab=p2d_n}
C {lab_pin.sym} 2240 3080 0 1 {name=l411 lab=vssa}
T {line estimate} 2315 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2560 3050 0 0 {name=CWSAMP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2560 3020 0 1 {name=l412 lab=samp}
C {lab_pin.sym} 2560 3080 0 1 {name=l413 lab=vssa}
T {line estimate} 2635 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2880 3050 0 0 {name=CWSAMPN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2880 3020 0 1 {name=l414 lab=samp_n}
C {lab_pin.sym} 2880 3080 0 1 {name=l415 lab=vssa}
T {line estimate} 2955 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3200 3050 0 0 {name=CWSTROBE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3200 3020 0 1 {name=l416 lab=strobe}
C {lab_pin.sym} 3200 3080 0 1 {name=l417 lab=vssa}
T {line estimate} 3275 3025 0 0 0.15 0.15 {}
