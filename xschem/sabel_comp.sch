v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -520 -880 0 0 {name=p1 lab=inp}
C {ipin.sym} -370 -880 0 0 {name=p2 lab=inm}
C {ipin.sym} -220 -880 0 0 {name=p3 lab=samp}
C {ipin.sym} -70 -880 0 0 {name=p4 lab=samp_n}
C {ipin.sym} 80 -880 0 0 {name=p5 lab=strobe}
C {opin.sym} 230 -880 0 0 {name=p6 lab=bit}
C {iopin.sym} 380 -880 0 0 {name=p7 lab=vdda}
C {iopin.sym} 530 -880 0 0 {name=p8 lab=vssa}
T {StrongARM comparator with sampled inputs and a NOR set-reset latch} -640 -960 0 0 0.4 0.4 {}
T {Input sampling, both sides alike} -640 -810 0 0 0.25 0.25 {}
N -560 -620 -650 -620 {}
C {lab_pin.sym} -650 -620 0 0 {name=l1 lab=vssa}
N -300 -620 -210 -620 {}
C {lab_pin.sym} -210 -620 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -520 -620 0 1 {name=l3 lab=samp}
C {lab_pin.sym} -340 -620 0 0 {name=l4 lab=samp_n}
N -560 -650 -560 -680 {}
N -560 -680 -300 -680 {}
N -300 -680 -300 -650 {}
N -620 -680 -560 -680 {}
C {lab_pin.sym} -620 -680 0 0 {name=l5 lab=inp}
N -560 -590 -560 -560 {}
N -560 -560 -300 -560 {}
N -300 -560 -300 -590 {}
N -300 -560 -140 -560 {}
N -140 -560 -140 -540 {}
C {lab_wire.sym} -200 -560 0 0 {name=l6 lab=hold_p}
N -140 -480 -140 -440 {}
N 560 -620 650 -620 {}
C {lab_pin.sym} 650 -620 0 1 {name=l7 lab=vssa}
N 300 -620 210 -620 {}
C {lab_pin.sym} 210 -620 0 0 {name=l8 lab=vdda}
C {lab_pin.sym} 520 -620 0 0 {name=l9 lab=samp}
C {lab_pin.sym} 340 -620 0 1 {name=l10 lab=samp_n}
N 560 -650 560 -680 {}
N 560 -680 300 -680 {}
N 300 -680 300 -650 {}
N 620 -680 560 -680 {}
C {lab_pin.sym} 620 -680 0 1 {name=l11 lab=inm}
N 560 -590 560 -560 {}
N 560 -560 300 -560 {}
N 300 -560 300 -590 {}
N 300 -560 140 -560 {}
N 140 -560 140 -540 {}
C {lab_wire.sym} 200 -560 0 1 {name=l12 lab=hold_m}
N 140 -480 140 -440 {}
N -140 -440 140 -440 {}
C {lab_pin.sym} -140 -440 0 0 {name=l13 lab=vssa}
T {small switch: settles the 210 fF hold node
in a few ns, little injected charge} -660 -770 0 0 0.2 0.2 {}
T {same width as the nmos, so their
injected charges roughly cancel} -330 -770 0 0 0.2 0.2 {}
T {copy of the inp switch, so injection
and kickback are common mode} 440 -770 0 0 0.2 0.2 {}
T {copy of MSPP} 210 -770 0 0 0.2 0.2 {}
T {50 fF beside the 160 fF gate: kT/C under 0.2 mV,
holds the sample through the decision} -500 -470 0 0 0.2 0.2 {}
T {matches CHP} 300 -470 0 0 0.2 0.2 {}
T {StrongARM latch, evaluates while strobe is high} -640 -400 0 0 0.25 0.25 {}
N -140 -200 -140 -230 {}
N -140 -60 -230 -60 {}
C {lab_pin.sym} -230 -60 0 0 {name=l14 lab=vssa}
N -140 80 -230 80 {}
C {lab_pin.sym} -230 80 0 0 {name=l15 lab=vssa}
N -320 -200 -320 -230 {}
N -540 -200 -540 -230 {}
N -140 -230 -140 -280 {}
N -320 -230 -320 -280 {}
N -540 -230 -540 -280 {}
C {lab_pin.sym} -360 -200 0 0 {name=l16 lab=strobe}
C {lab_pin.sym} -580 -200 0 0 {name=l17 lab=strobe}
C {lab_pin.sym} -100 80 0 1 {name=l18 lab=hold_p}
N -140 -170 -140 -140 {}
N -140 -140 -140 -120 {}
N -140 -120 -140 -100 {}
N -140 -100 -140 -90 {}
N -140 -30 -140 10 {}
N -140 10 -140 50 {}
N -320 -170 -320 -100 {}
N -320 -100 -140 -100 {}
C {lab_wire.sym} -260 -100 0 0 {name=l19 lab=x_p}
N -540 -170 -540 10 {}
N -540 10 -140 10 {}
C {lab_wire.sym} -420 10 0 0 {name=l20 lab=di_p}
N -140 110 -140 150 {}
N -140 150 0 150 {}
N 140 -200 140 -230 {}
N 140 -60 230 -60 {}
C {lab_pin.sym} 230 -60 0 1 {name=l22 lab=vssa}
N 140 80 230 80 {}
C {lab_pin.sym} 230 80 0 1 {name=l23 lab=vssa}
N 320 -200 320 -230 {}
N 540 -200 540 -230 {}
N 140 -230 140 -280 {}
N 320 -230 320 -280 {}
N 540 -230 540 -280 {}
C {lab_pin.sym} 360 -200 0 1 {name=l24 lab=strobe}
C {lab_pin.sym} 580 -200 0 1 {name=l25 lab=strobe}
C {lab_pin.sym} 100 80 0 0 {name=l26 lab=hold_m}
N 140 -170 140 -140 {}
N 140 -140 140 -120 {}
N 140 -120 140 -100 {}
N 140 -100 140 -90 {}
N 140 -30 140 10 {}
N 140 10 140 50 {}
N 320 -170 320 -100 {}
N 320 -100 140 -100 {}
C {lab_wire.sym} 260 -100 0 1 {name=l27 lab=x_m}
N 540 -170 540 10 {}
N 540 10 140 10 {}
C {lab_wire.sym} 420 10 0 1 {name=l28 lab=di_m}
N 140 110 140 150 {}
N 140 150 0 150 {}
N -100 -200 -100 -140 {}
N -100 -140 -100 -60 {}
N -100 -140 140 -140 {}
N 100 -200 100 -120 {}
N 100 -120 100 -60 {}
N 100 -120 -140 -120 {}
N 0 210 0 240 {}
N 0 180 0 150 {}
C {lab_wire.sym} -60 150 0 0 {name=l30 lab=tail}
C {lab_pin.sym} -40 210 0 0 {name=l31 lab=strobe}
N 0 240 0 280 {}
N -560 -280 560 -280 {}
C {lab_pin.sym} -560 -280 0 0 {name=l32 lab=vdda}
N -420 280 0 280 {}
C {lab_pin.sym} -420 280 0 0 {name=l33 lab=vssa}
T {weak pmos pair: little output
load keeps low common-mode
decisions fast} -95 -265 0 0 0.2 0.2 {}
T {matches M5} 150 -162 0 0 0.2 0.2 {}
T {regenerative nmos: L=0.35u
regenerates faster at low common
mode, and its mismatch reaches
the input at about 0.3x} -520 -70 0 0 0.2 0.2 {}
T {matches M3} 240 -40 0 0 0.2 0.2 {}
T {input pair: 16 um2 gives 1.3 mV
sigma of offset; L=0.8u has a lower
threshold than 0.5u, which keeps
decisions at a common mode of 0.4
of vdda fast} -520 40 0 0 0.2 0.2 {}
T {matches M1} 240 100 0 0 0.2 0.2 {}
T {resets the outputs
within a few ns} -309 -165 0 0 0.2 0.2 {}
T {matches MRXP} 235 -165 0 0 0.2 0.2 {}
T {resets the inner nodes, so no
memory of the last decision} -529 -165 0 0 0.2 0.2 {}
T {matches MRDP} 455 -165 0 0 0.2 0.2 {}
T {tail switch: pulls the
common source down within the
strobe edge; 20u leaves the input
pair more of a low common mode} 90 185 0 0 0.2 0.2 {}
T {Set-reset latch, holds the bit through reset} -640 330 0 0 0.25 0.25 {}
T {Set needs x_p low and x_m back high, so the common-mode dip of a slow decision never sets both} -640 365 0 0 0.2 0.2 {}
N -400 490 -400 460 {}
N -400 630 -400 660 {}
N -400 460 -400 420 {}
N -400 660 -400 700 {}
N -400 520 -400 560 {}
N -400 560 -400 600 {}
N -440 490 -460 490 {}
N -460 490 -460 560 {}
N -460 560 -460 630 {}
N -460 630 -440 630 {}
N -520 560 -460 560 {}
C {lab_pin.sym} -520 560 0 0 {name=l34 lab=x_p}
N -400 560 -280 560 {}
T {sense inverter, same load
on x_p and x_m} -320 468 0 0 0.2 0.2 {}
T {sense inverter nmos} -320 608 0 0 0.2 0.2 {}
N 200 490 200 460 {}
N 200 630 200 660 {}
N 200 460 200 420 {}
N 200 660 200 700 {}
N 200 520 200 560 {}
N 200 560 200 600 {}
N 160 490 140 490 {}
N 140 490 140 560 {}
N 140 560 140 630 {}
N 140 630 160 630 {}
N 80 560 140 560 {}
C {lab_pin.sym} 80 560 0 0 {name=l35 lab=x_m}
N 200 560 320 560 {}
T {matches MXPP} 280 468 0 0 0.2 0.2 {}
T {matches MXPN} 280 608 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 560 0 1 {name=l36 lab=x_p_n}
C {lab_pin.sym} 320 560 0 1 {name=l37 lab=x_m_n}
N -400 420 200 420 {}
C {lab_pin.sym} -400 420 0 0 {name=l38 lab=vdda}
N -400 700 200 700 {}
C {lab_pin.sym} -400 700 0 0 {name=l39 lab=vssa}
N -380 880 -380 850 {}
N -380 1000 -470 1000 {}
C {lab_pin.sym} -470 1000 0 0 {name=l40 lab=vdda}
N -480 1140 -480 1170 {}
N -280 1140 -280 1170 {}
N -380 850 -380 810 {}
N -380 910 -380 940 {}
N -380 940 -380 970 {}
C {lab_wire.sym} -380 940 0 1 {name=l41 lab=set_a}
N -380 1030 -380 1080 {}
N -480 1110 -480 1080 {}
N -480 1080 -380 1080 {}
N -380 1080 -280 1080 {}
N -280 1080 -280 1110 {}
C {lab_wire.sym} -430 1080 0 0 {name=l42 lab=set}
N -480 1170 -480 1210 {}
N -280 1170 -280 1210 {}
N -420 880 -540 880 {}
N -540 880 -540 1010 {}
N -540 1010 -540 1140 {}
N -540 1140 -520 1140 {}
N -600 1010 -540 1010 {}
C {lab_pin.sym} -600 1010 0 0 {name=l43 lab=x_p}
N -340 1000 -220 1000 {}
N -220 1000 -220 1070 {}
N -220 1070 -220 1140 {}
N -220 1140 -240 1140 {}
N -160 1070 -220 1070 {}
C {lab_pin.sym} -160 1070 0 1 {name=l44 lab=x_m_n}
T {nor pull-up, 2x for the stack} -300 868 0 0 0.2 0.2 {}
T {nor pull-up, 2x for the stack} -369 1036 0 0 0.2 0.2 {}
T {nor pull-down} -560 1176 0 0 0.2 0.2 {}
T {nor pull-down} -268 1176 0 0 0.2 0.2 {}
N 280 880 280 850 {}
N 280 1000 190 1000 {}
C {lab_pin.sym} 190 1000 0 0 {name=l45 lab=vdda}
N 180 1140 180 1170 {}
N 380 1140 380 1170 {}
N 280 850 280 810 {}
N 280 910 280 940 {}
N 280 940 280 970 {}
C {lab_wire.sym} 280 940 0 1 {name=l46 lab=rst_a}
N 280 1030 280 1080 {}
N 180 1110 180 1080 {}
N 180 1080 280 1080 {}
N 280 1080 380 1080 {}
N 380 1080 380 1110 {}
C {lab_wire.sym} 230 1080 0 0 {name=l47 lab=rst}
N 180 1170 180 1210 {}
N 380 1170 380 1210 {}
N 240 880 120 880 {}
N 120 880 120 1010 {}
N 120 1010 120 1140 {}
N 120 1140 140 1140 {}
N 60 1010 120 1010 {}
C {lab_pin.sym} 60 1010 0 0 {name=l48 lab=x_m}
N 320 1000 440 1000 {}
N 440 1000 440 1070 {}
N 440 1070 440 1140 {}
N 440 1140 420 1140 {}
N 500 1070 440 1070 {}
C {lab_pin.sym} 500 1070 0 1 {name=l49 lab=x_p_n}
T {matches MSP1} 360 868 0 0 0.2 0.2 {}
T {matches MSP2} 291 1036 0 0 0.2 0.2 {}
T {matches MSN1} 100 1176 0 0 0.2 0.2 {}
T {matches MSN2} 392 1176 0 0 0.2 0.2 {}
N -380 810 280 810 {}
C {lab_pin.sym} -380 810 0 0 {name=l50 lab=vdda}
N -480 1210 380 1210 {}
C {lab_pin.sym} -480 1210 0 0 {name=l51 lab=vssa}
N -380 1370 -380 1340 {}
N -380 1490 -470 1490 {}
C {lab_pin.sym} -470 1490 0 0 {name=l52 lab=vdda}
N -480 1630 -480 1660 {}
N -280 1630 -280 1660 {}
N -380 1340 -380 1300 {}
N -380 1400 -380 1430 {}
N -380 1430 -380 1460 {}
C {lab_wire.sym} -380 1430 0 1 {name=l53 lab=q_a}
N -380 1520 -380 1570 {}
N -480 1600 -480 1570 {}
N -480 1570 -380 1570 {}
N -380 1570 -280 1570 {}
N -280 1570 -280 1600 {}
C {lab_wire.sym} -430 1570 0 0 {name=l54 lab=q}
N -480 1660 -480 1700 {}
N -280 1660 -280 1700 {}
N -420 1370 -540 1370 {}
N -540 1370 -540 1500 {}
N -540 1500 -540 1630 {}
N -540 1630 -520 1630 {}
N -600 1500 -540 1500 {}
C {lab_pin.sym} -600 1500 0 0 {name=l55 lab=rst}
N -340 1490 -220 1490 {}
N -220 1490 -220 1560 {}
N -220 1560 -220 1630 {}
N -220 1630 -240 1630 {}
N -160 1560 -220 1560 {}
C {lab_pin.sym} -160 1560 0 1 {name=l56 lab=qb}
T {nor pull-up, 2x for the stack} -300 1358 0 0 0.2 0.2 {}
T {nor pull-up, 2x for the stack} -369 1526 0 0 0.2 0.2 {}
T {nor pull-down} -560 1666 0 0 0.2 0.2 {}
T {nor pull-down} -268 1666 0 0 0.2 0.2 {}
N 280 1370 280 1340 {}
N 280 1490 190 1490 {}
C {lab_pin.sym} 190 1490 0 0 {name=l57 lab=vdda}
N 180 1630 180 1660 {}
N 380 1630 380 1660 {}
N 280 1340 280 1300 {}
N 280 1400 280 1430 {}
N 280 1430 280 1460 {}
C {lab_wire.sym} 280 1430 0 1 {name=l58 lab=qb_a}
N 280 1520 280 1570 {}
N 180 1600 180 1570 {}
N 180 1570 280 1570 {}
N 280 1570 380 1570 {}
N 380 1570 380 1600 {}
C {lab_wire.sym} 230 1570 0 0 {name=l59 lab=qb}
N 180 1660 180 1700 {}
N 380 1660 380 1700 {}
N 240 1370 120 1370 {}
N 120 1370 120 1500 {}
N 120 1500 120 1630 {}
N 120 1630 140 1630 {}
N 60 1500 120 1500 {}
C {lab_pin.sym} 60 1500 0 0 {name=l60 lab=set}
N 320 1490 440 1490 {}
N 440 1490 440 1560 {}
N 440 1560 440 1630 {}
N 440 1630 420 1630 {}
N 500 1560 440 1560 {}
C {lab_pin.sym} 500 1560 0 1 {name=l61 lab=q}
T {matches MQP1} 360 1358 0 0 0.2 0.2 {}
T {matches MQP2} 291 1526 0 0 0.2 0.2 {}
T {matches MQN1} 100 1666 0 0 0.2 0.2 {}
T {matches MQN2} 392 1666 0 0 0.2 0.2 {}
N -380 1300 280 1300 {}
C {lab_pin.sym} -380 1300 0 0 {name=l62 lab=vdda}
N -480 1700 380 1700 {}
C {lab_pin.sym} -480 1700 0 0 {name=l63 lab=vssa}
N -400 1860 -400 1830 {}
N -400 2000 -400 2030 {}
N -400 1830 -400 1790 {}
N -400 2030 -400 2070 {}
N -400 1890 -400 1930 {}
N -400 1930 -400 1970 {}
N -440 1860 -460 1860 {}
N -460 1860 -460 1930 {}
N -460 1930 -460 2000 {}
N -460 2000 -440 2000 {}
N -520 1930 -460 1930 {}
C {lab_pin.sym} -520 1930 0 0 {name=l64 lab=qb}
N -400 1930 -280 1930 {}
T {drives about 40 fF of line
and loads in well under 1 ns} -320 1838 0 0 0.2 0.2 {}
T {half the pmos width} -320 1978 0 0 0.2 0.2 {}
N 200 1860 200 1830 {}
N 200 2000 200 2030 {}
N 200 1830 200 1790 {}
N 200 2030 200 2070 {}
N 200 1890 200 1930 {}
N 200 1930 200 1970 {}
N 160 1860 140 1860 {}
N 140 1860 140 1930 {}
N 140 1930 140 2000 {}
N 140 2000 160 2000 {}
N 80 1930 140 1930 {}
C {lab_pin.sym} 80 1930 0 0 {name=l65 lab=q}
N 200 1930 320 1930 {}
T {dummy load, balances
q against qb} 280 1838 0 0 0.2 0.2 {}
T {dummy load, as MON} 280 1978 0 0 0.2 0.2 {}
N -280 1930 -200 1930 {}
N -200 1930 -120 1930 {}
C {lab_pin.sym} -120 1930 0 1 {name=l66 lab=bit}
C {lab_pin.sym} 320 1930 0 1 {name=l67 lab=q_dummy}
N -400 1790 200 1790 {}
C {lab_pin.sym} -400 1790 0 0 {name=l68 lab=vdda}
N -400 2070 200 2070 {}
C {lab_pin.sym} -400 2070 0 0 {name=l69 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -620 0 1 {name=MSPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -620 0 0 {name=MSPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -620 0 0 {name=MSMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -620 0 1 {name=MSMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -140 -510 0 0 {name=CHP model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 140 -510 0 1 {name=CHM model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 210 0 0 {name=MT l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 80 0 1 {name=M1 l=0.8u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 80 0 0 {name=M2 l=0.8u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -60 0 1 {name=M3 l=0.35u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -60 0 0 {name=M4 l=0.35u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -200 0 1 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -200 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -200 0 0 {name=MRXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 1 {name=MRXM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -200 0 0 {name=MRDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 1 {name=MRDM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 490 0 0 {name=MXPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 630 0 0 {name=MXPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 490 0 0 {name=MXMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 630 0 0 {name=MXMN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 880 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 1000 0 1 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1140 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 1140 0 1 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 880 0 0 {name=MRP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 1 {name=MRP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1140 0 0 {name=MRN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 1 {name=MRN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1370 0 0 {name=MQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 1490 0 1 {name=MQP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1630 0 0 {name=MQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 1630 0 1 {name=MQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1370 0 0 {name=MBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1490 0 1 {name=MBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1630 0 0 {name=MBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1630 0 1 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 1860 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 2000 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1860 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2000 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
