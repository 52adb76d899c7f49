v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with sampled inputs and a NOR set-reset latch} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -480 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -480 -160 0 0 {name=p2 lab=inm}
C {ipin.sym} -480 -120 0 0 {name=p3 lab=samp}
C {ipin.sym} -480 -80 0 0 {name=p4 lab=samp_n}
C {ipin.sym} -480 -40 0 0 {name=p5 lab=strobe}
C {opin.sym} -480 0 0 0 {name=p6 lab=bit}
C {iopin.sym} -480 40 0 0 {name=p7 lab=vdda}
C {iopin.sym} -480 80 0 0 {name=p8 lab=vssa}
T {Input sampling, both sides alike} 0 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MSPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=samp}
C {lab_pin.sym} 20 -130 0 1 {name=l10 lab=inp}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=hold_p}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vssa}
T {small switch: settles the 150 fF hold node in a few ns, little injected charge} 75 -125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=MSPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -100 0 0 {name=l13 lab=samp_n}
C {lab_pin.sym} 500 -130 0 1 {name=l14 lab=inp}
C {lab_pin.sym} 500 -70 0 1 {name=l15 lab=hold_p}
C {lab_pin.sym} 500 -100 0 1 {name=l16 lab=vdda}
T {same width as the nmos, so their injected charges roughly cancel} 555 -125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -100 0 0 {name=MSMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -100 0 0 {name=l17 lab=samp}
C {lab_pin.sym} 980 -130 0 1 {name=l18 lab=inm}
C {lab_pin.sym} 980 -70 0 1 {name=l19 lab=hold_m}
C {lab_pin.sym} 980 -100 0 1 {name=l20 lab=vssa}
T {copy of the inp switch, so injection and kickback are common mode} 1035 -125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -100 0 0 {name=MSMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -100 0 0 {name=l21 lab=samp_n}
C {lab_pin.sym} 1460 -130 0 1 {name=l22 lab=inm}
C {lab_pin.sym} 1460 -70 0 1 {name=l23 lab=hold_m}
C {lab_pin.sym} 1460 -100 0 1 {name=l24 lab=vdda}
T {copy of MSPP} 1515 -125 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 -100 0 0 {name=CHP model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l25 lab=hold_p}
C {lab_pin.sym} 1920 -70 0 1 {name=l26 lab=vssa}
T {50 fF beside the 100 fF gate: kT/C under 0.2 mV, holds the sample through the decision} 1995 -125 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2240 -100 0 0 {name=CHM model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -130 0 1 {name=l27 lab=hold_m}
C {lab_pin.sym} 2240 -70 0 1 {name=l28 lab=vssa}
T {matches CHP} 2315 -125 0 0 0.15 0.15 {}
T {StrongARM latch, evaluates while strobe is high} 0 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MT l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l29 lab=strobe}
C {lab_pin.sym} 20 470 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 20 530 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 20 500 0 1 {name=l32 lab=vssa}
T {tail switch: pulls the common source down within the strobe edge} 75 475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=M1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 400 0 0 {name=l33 lab=hold_p}
C {lab_pin.sym} 500 370 0 1 {name=l34 lab=di_p}
C {lab_pin.sym} 500 430 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 500 400 0 1 {name=l36 lab=vssa}
T {input pair: 10 um2 gives 1.7 mV sigma of offset, L=0.5u has the lower threshold} 555 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 400 0 0 {name=l37 lab=hold_m}
C {lab_pin.sym} 980 370 0 1 {name=l38 lab=di_m}
C {lab_pin.sym} 980 430 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 980 400 0 1 {name=l40 lab=vssa}
T {matches M1} 1035 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 300 0 0 {name=l41 lab=x_m}
C {lab_pin.sym} 500 270 0 1 {name=l42 lab=x_p}
C {lab_pin.sym} 500 330 0 1 {name=l43 lab=di_p}
C {lab_pin.sym} 500 300 0 1 {name=l44 lab=vssa}
T {regenerative nmos at L=0.5u: its mismatch reaches the input at about 0.3x} 555 275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 300 0 0 {name=l45 lab=x_p}
C {lab_pin.sym} 980 270 0 1 {name=l46 lab=x_m}
C {lab_pin.sym} 980 330 0 1 {name=l47 lab=di_m}
C {lab_pin.sym} 980 300 0 1 {name=l48 lab=vssa}
T {matches M3} 1035 275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 200 0 0 {name=l49 lab=x_m}
C {lab_pin.sym} 500 170 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 500 230 0 1 {name=l51 lab=x_p}
C {lab_pin.sym} 500 200 0 1 {name=l52 lab=vdda}
T {weak pmos pair: little output load keeps low common-mode decisions fast} 555 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 200 0 0 {name=l53 lab=x_p}
C {lab_pin.sym} 980 170 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 980 230 0 1 {name=l55 lab=x_m}
C {lab_pin.sym} 980 200 0 1 {name=l56 lab=vdda}
T {matches M5} 1035 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MRXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 200 0 0 {name=l57 lab=strobe}
C {lab_pin.sym} 1460 170 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 1460 230 0 1 {name=l59 lab=x_p}
C {lab_pin.sym} 1460 200 0 1 {name=l60 lab=vdda}
T {resets the outputs within a few ns} 1515 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=MRXM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 200 0 0 {name=l61 lab=strobe}
C {lab_pin.sym} 1780 170 0 1 {name=l62 lab=vdda}
C {lab_pin.sym} 1780 230 0 1 {name=l63 lab=x_m}
C {lab_pin.sym} 1780 200 0 1 {name=l64 lab=vdda}
T {matches MRXP} 1835 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MRDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 400 0 0 {name=l65 lab=strobe}
C {lab_pin.sym} 1460 370 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 1460 430 0 1 {name=l67 lab=di_p}
C {lab_pin.sym} 1460 400 0 1 {name=l68 lab=vdda}
T {resets the inner nodes, so no memory of the last decision} 1515 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 400 0 0 {name=MRDM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 400 0 0 {name=l69 lab=strobe}
C {lab_pin.sym} 1780 370 0 1 {name=l70 lab=vdda}
C {lab_pin.sym} 1780 430 0 1 {name=l71 lab=di_m}
C {lab_pin.sym} 1780 400 0 1 {name=l72 lab=vdda}
T {matches MRDP} 1835 375 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2080 300 0 0 {name=CWXP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 270 0 1 {name=l73 lab=x_p}
C {lab_pin.sym} 2080 330 0 1 {name=l74 lab=vssa}
T {wire estimate, matched} 2155 275 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2320 300 0 0 {name=CWXM model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l75 lab=x_m}
C {lab_pin.sym} 2320 330 0 1 {name=l76 lab=vssa}
T {wire estimate, matched} 2395 275 0 0 0.15 0.15 {}
T {Set-reset latch, holds the bit through reset} 0 700 0 0 0.25 0.25 {}
T {Set needs x_p low and x_m back high, so the common-mode dip of a slow decision never sets both} 0 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MXPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l77 lab=x_p}
C {lab_pin.sym} 20 770 0 1 {name=l78 lab=vdda}
C {lab_pin.sym} 20 830 0 1 {name=l79 lab=x_p_n}
C {lab_pin.sym} 20 800 0 1 {name=l80 lab=vdda}
T {sense inverter, same load on x_p and x_m} 75 775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MXPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l81 lab=x_p}
C {lab_pin.sym} 20 870 0 1 {name=l82 lab=x_p_n}
C {lab_pin.sym} 20 930 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 20 900 0 1 {name=l84 lab=vssa}
T {sense inverter nmos} 75 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=MXMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 800 0 0 {name=l85 lab=x_m}
C {lab_pin.sym} 500 770 0 1 {name=l86 lab=vdda}
C {lab_pin.sym} 500 830 0 1 {name=l87 lab=x_m_n}
C {lab_pin.sym} 500 800 0 1 {name=l88 lab=vdda}
T {matches MXPP} 555 775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 900 0 0 {name=MXMN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 900 0 0 {name=l89 lab=x_m}
C {lab_pin.sym} 500 870 0 1 {name=l90 lab=x_m_n}
C {lab_pin.sym} 500 930 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 500 900 0 1 {name=l92 lab=vssa}
T {matches MXPN} 555 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 800 0 0 {name=l93 lab=x_p}
C {lab_pin.sym} 980 770 0 1 {name=l94 lab=vdda}
C {lab_pin.sym} 980 830 0 1 {name=l95 lab=set_a}
C {lab_pin.sym} 980 800 0 1 {name=l96 lab=vdda}
T {nor pull-up, 2x for the stack} 1035 775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 900 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 900 0 0 {name=l97 lab=x_m_n}
C {lab_pin.sym} 980 870 0 1 {name=l98 lab=set_a}
C {lab_pin.sym} 980 930 0 1 {name=l99 lab=set}
C {lab_pin.sym} 980 900 0 1 {name=l100 lab=vdda}
T {nor pull-up, 2x for the stack} 1035 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1000 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1000 0 0 {name=l101 lab=x_p}
C {lab_pin.sym} 1300 970 0 1 {name=l102 lab=set}
C {lab_pin.sym} 1300 1030 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 1300 1000 0 1 {name=l104 lab=vssa}
T {nor pull-down} 1355 975 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l105 lab=x_m_n}
C {lab_pin.sym} 1620 970 0 1 {name=l106 lab=set}
C {lab_pin.sym} 1620 1030 0 1 {name=l107 lab=vssa}
C {lab_pin.sym} 1620 1000 0 1 {name=l108 lab=vssa}
T {nor pull-down} 1675 975 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 800 0 0 {name=MRP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 800 0 0 {name=l109 lab=x_m}
C {lab_pin.sym} 1940 770 0 1 {name=l110 lab=vdda}
C {lab_pin.sym} 1940 830 0 1 {name=l111 lab=rst_a}
C {lab_pin.sym} 1940 800 0 1 {name=l112 lab=vdda}
T {matches MSP1} 1995 775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 900 0 0 {name=MRP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 900 0 0 {name=l113 lab=x_p_n}
C {lab_pin.sym} 1940 870 0 1 {name=l114 lab=rst_a}
C {lab_pin.sym} 1940 930 0 1 {name=l115 lab=rst}
C {lab_pin.sym} 1940 900 0 1 {name=l116 lab=vdda}
T {matches MSP2} 1995 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1000 0 0 {name=MRN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1000 0 0 {name=l117 lab=x_m}
C {lab_pin.sym} 2260 970 0 1 {name=l118 lab=rst}
C {lab_pin.sym} 2260 1030 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 2260 1000 0 1 {name=l120 lab=vssa}
T {matches MSN1} 2315 975 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1000 0 0 {name=MRN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1000 0 0 {name=l121 lab=x_p_n}
C {lab_pin.sym} 2580 970 0 1 {name=l122 lab=rst}
C {lab_pin.sym} 2580 1030 0 1 {name=l123 lab=vssa}
C {lab_pin.sym} 2580 1000 0 1 {name=l124 lab=vssa}
T {matches MSN2} 2635 975 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l125 lab=rst}
C {lab_pin.sym} 20 1170 0 1 {name=l126 lab=vdda}
C {lab_pin.sym} 20 1230 0 1 {name=l127 lab=q_a}
C {lab_pin.sym} 20 1200 0 1 {name=l128 lab=vdda}
T {nor pull-up, 2x for the stack} 75 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MQP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l129 lab=qb}
C {lab_pin.sym} 20 1270 0 1 {name=l130 lab=q_a}
C {lab_pin.sym} 20 1330 0 1 {name=l131 lab=q}
C {lab_pin.sym} 20 1300 0 1 {name=l132 lab=vdda}
T {nor pull-up, 2x for the stack} 75 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1400 0 0 {name=MQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1400 0 0 {name=l133 lab=rst}
C {lab_pin.sym} 340 1370 0 1 {name=l134 lab=q}
C {lab_pin.sym} 340 1430 0 1 {name=l135 lab=vssa}
C {lab_pin.sym} 340 1400 0 1 {name=l136 lab=vssa}
T {nor pull-down} 395 1375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=MQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1400 0 0 {name=l137 lab=qb}
C {lab_pin.sym} 660 1370 0 1 {name=l138 lab=q}
C {lab_pin.sym} 660 1430 0 1 {name=l139 lab=vssa}
C {lab_pin.sym} 660 1400 0 1 {name=l140 lab=vssa}
T {nor pull-down} 715 1375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1200 0 0 {name=l141 lab=set}
C {lab_pin.sym} 980 1170 0 1 {name=l142 lab=vdda}
C {lab_pin.sym} 980 1230 0 1 {name=l143 lab=qb_a}
C {lab_pin.sym} 980 1200 0 1 {name=l144 lab=vdda}
T {matches MQP1} 1035 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=MBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1300 0 0 {name=l145 lab=q}
C {lab_pin.sym} 980 1270 0 1 {name=l146 lab=qb_a}
C {lab_pin.sym} 980 1330 0 1 {name=l147 lab=qb}
C {lab_pin.sym} 980 1300 0 1 {name=l148 lab=vdda}
T {matches MQP2} 1035 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1400 0 0 {name=MBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1400 0 0 {name=l149 lab=set}
C {lab_pin.sym} 1300 1370 0 1 {name=l150 lab=qb}
C {lab_pin.sym} 1300 1430 0 1 {name=l151 lab=vssa}
C {lab_pin.sym} 1300 1400 0 1 {name=l152 lab=vssa}
T {matches MQN1} 1355 1375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1400 0 0 {name=l153 lab=q}
C {lab_pin.sym} 1620 1370 0 1 {name=l154 lab=qb}
C {lab_pin.sym} 1620 1430 0 1 {name=l155 lab=vssa}
C {lab_pin.sym} 1620 1400 0 1 {name=l156 lab=vssa}
T {matches MQN2} 1675 1375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1200 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1200 0 0 {name=l157 lab=qb}
C {lab_pin.sym} 1940 1170 0 1 {name=l158 lab=vdda}
C {lab_pin.sym} 1940 1230 0 1 {name=l159 lab=bit}
C {lab_pin.sym} 1940 1200 0 1 {name=l160 lab=vdda}
T {drives about 40 fF of line and loads in well under 1 ns} 1995 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1300 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1300 0 0 {name=l161 lab=qb}
C {lab_pin.sym} 1940 1270 0 1 {name=l162 lab=bit}
C {lab_pin.sym} 1940 1330 0 1 {name=l163 lab=vssa}
C {lab_pin.sym} 1940 1300 0 1 {name=l164 lab=vssa}
T {half the pmos width} 1995 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1200 0 0 {name=l165 lab=q}
C {lab_pin.sym} 2420 1170 0 1 {name=l166 lab=vdda}
C {lab_pin.sym} 2420 1230 0 1 {name=l167 lab=q_dummy}
C {lab_pin.sym} 2420 1200 0 1 {name=l168 lab=vdda}
T {dummy load, balances q against qb} 2475 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1300 0 0 {name=l169 lab=q}
C {lab_pin.sym} 2420 1270 0 1 {name=l170 lab=q_dummy}
C {lab_pin.sym} 2420 1330 0 1 {name=l171 lab=vssa}
C {lab_pin.sym} 2420 1300 0 1 {name=l172 lab=vssa}
T {dummy load, as MON} 2475 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2880 1250 0 0 {name=CWBIT model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2880 1220 0 1 {name=l173 lab=bit}
C {lab_pin.sym} 2880 1280 0 1 {name=l174 lab=vssa}
T {estimate of the long bit line} 2955 1225 0 0 0.15 0.15 {}
