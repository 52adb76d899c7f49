v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode integrator OTA with its bias, vcom divider and comparator tap} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=sum}
C {opin.sym} 120 -200 0 0 {name=p2 lab=out}
C {opin.sym} 240 -200 0 0 {name=p3 lab=vcom}
C {opin.sym} 360 -200 0 0 {name=p4 lab=vcom_cmp}
C {iopin.sym} 480 -200 0 0 {name=p5 lab=ibias}
C {ipin.sym} 600 -200 0 0 {name=p6 lab=en}
C {iopin.sym} 720 -200 0 0 {name=p7 lab=vdda}
C {iopin.sym} 840 -200 0 0 {name=p8 lab=vssa}
T {Enable complement} 0 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MENP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 120 130 0 1 {name=l2 lab=en_n}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 80 100 0 0 {name=l4 lab=en}
T {minimum size, drives switch gates only} 180 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 70 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} 570 130 0 1 {name=l6 lab=vssa}
C {lab_pin.sym} 570 100 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 530 100 0 0 {name=l8 lab=en}
T {shortest nmos leaks least at the fast corner} 630 80 0 0 0.15 0.15 {}
T {Reference: ibias sunk by a self-cascoded unit} 0 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=MREF l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l9 lab=ref}
C {lab_pin.sym} 120 490 0 1 {name=l10 lab=vssa}
C {lab_pin.sym} 120 460 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 80 460 0 0 {name=l12 lab=ibias}
T {nmos unit, 1 uA at 0.5 uA/sq; long for matching} 180 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 460 0 0 {name=MREFC l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 430 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 570 490 0 1 {name=l14 lab=ref}
C {lab_pin.sym} 570 460 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 530 460 0 0 {name=l16 lab=ibias}
T {10x the unit's W/L: holds ref near 0.1 V,
the level of the fold nodes} 630 440 0 0 0.15 0.15 {}
T {Bias branches, 1 uA each} 0 720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 820 0 0 {name=MBP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 790 0 1 {name=l17 lab=bpm}
C {lab_pin.sym} 120 850 0 1 {name=l18 lab=vssa}
C {lab_pin.sym} 120 820 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 80 820 0 0 {name=l20 lab=ibias}
T {copy of MREF} 180 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 820 0 0 {name=MBPC l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 790 0 1 {name=l21 lab=bp}
C {lab_pin.sym} 570 850 0 1 {name=l22 lab=bpm}
C {lab_pin.sym} 570 820 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 530 820 0 0 {name=l24 lab=ibias}
T {copy of MREFC, so ref and bpm sit alike} 630 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 820 0 0 {name=MPBD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 790 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1020 850 0 1 {name=l26 lab=bp}
C {lab_pin.sym} 1020 820 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 980 820 0 0 {name=l28 lab=bp}
T {pmos unit, 1 uA at 0.25 uA/sq} 1080 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 820 0 0 {name=MBC l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 790 0 1 {name=l29 lab=cpm}
C {lab_pin.sym} 1470 850 0 1 {name=l30 lab=vssa}
C {lab_pin.sym} 1470 820 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 1430 820 0 0 {name=l32 lab=ibias}
T {copy of MREF} 1530 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1040 0 0 {name=MBCC l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l33 lab=cp}
C {lab_pin.sym} 120 1070 0 1 {name=l34 lab=cpm}
C {lab_pin.sym} 120 1040 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 80 1040 0 0 {name=l36 lab=ibias}
T {copy of MREFC} 180 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1040 0 0 {name=MPCD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 1010 0 1 {name=l37 lab=cpr}
C {lab_pin.sym} 570 1070 0 1 {name=l38 lab=cp}
C {lab_pin.sym} 570 1040 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 530 1040 0 0 {name=l40 lab=cp}
T {density of MPC1/MPC2} 630 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 1040 0 0 {name=RCP w=0.5u l=170u model=rppd body=vssa spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1000 1010 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1000 1070 0 1 {name=l42 lab=cpr}
T {175 kOhm: 0.17 V across MPM1/MPM2} 1080 1020 0 0 0.15 0.15 {}
T {Input pair and tail} 0 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=MTAIL l=1u w=4u ng=1 m=34 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 120 1430 0 1 {name=l44 lab=tail}
C {lab_pin.sym} 120 1400 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 80 1400 0 0 {name=l46 lab=bp}
T {34 units, 34 uA} 180 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1400 0 0 {name=MIN1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 1370 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 570 1430 0 1 {name=l48 lab=f1}
C {lab_pin.sym} 570 1400 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 530 1400 0 0 {name=l50 lab=vcom}
T {weak inversion, 0.3 mS at 17 uA;
20 um2 for offset and flicker noise;
body on tail keeps 0.14 V on MTAIL at 1.08 V} 630 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MIN2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1020 1430 0 1 {name=l52 lab=f2}
C {lab_pin.sym} 1020 1400 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 980 1400 0 0 {name=l54 lab=sum}
T {matches MIN1, inverting input} 1080 1380 0 0 0.15 0.15 {}
T {Folded cascode} 0 1660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1760 0 0 {name=MFS1 l=2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1730 0 1 {name=l55 lab=f1}
C {lab_pin.sym} 120 1790 0 1 {name=l56 lab=vssa}
C {lab_pin.sym} 120 1760 0 1 {name=l57 lab=vssa}
C {lab_pin.sym} 80 1760 0 0 {name=l58 lab=ibias}
T {20 units: 20 uA, 3 uA left
for the output branch} 180 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1760 0 0 {name=MFS2 l=2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 1730 0 1 {name=l59 lab=f2}
C {lab_pin.sym} 570 1790 0 1 {name=l60 lab=vssa}
C {lab_pin.sym} 570 1760 0 1 {name=l61 lab=vssa}
C {lab_pin.sym} 530 1760 0 0 {name=l62 lab=ibias}
T {matches MFS1} 630 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1760 0 0 {name=MFC1 l=1u w=10u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 1 {name=l63 lab=x}
C {lab_pin.sym} 1020 1790 0 1 {name=l64 lab=f1}
C {lab_pin.sym} 1020 1760 0 1 {name=l65 lab=vssa}
C {lab_pin.sym} 980 1760 0 0 {name=l66 lab=ibias}
T {3 copies of MREFC at 3 uA:
f1 sits at the level of ref} 1080 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1760 0 0 {name=MFC2 l=1u w=10u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 1730 0 1 {name=l67 lab=out}
C {lab_pin.sym} 1470 1790 0 1 {name=l68 lab=f2}
C {lab_pin.sym} 1470 1760 0 1 {name=l69 lab=vssa}
C {lab_pin.sym} 1430 1760 0 0 {name=l70 lab=boost}
T {matches MFC1, gate from the booster} 1530 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1980 0 0 {name=MPM1 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1950 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 120 2010 0 1 {name=l72 lab=p1}
C {lab_pin.sym} 120 1980 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 80 1980 0 0 {name=l74 lab=x}
T {0.5 uA/sq; a small gate keeps the
mirror pole far above the 4 MHz crossover} 180 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1980 0 0 {name=MPM2 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 1950 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 570 2010 0 1 {name=l76 lab=p2}
C {lab_pin.sym} 570 1980 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 530 1980 0 0 {name=l78 lab=x}
T {matches MPM1} 630 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1980 0 0 {name=MPC1 l=1u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1950 0 1 {name=l79 lab=p1}
C {lab_pin.sym} 1020 2010 0 1 {name=l80 lab=x}
C {lab_pin.sym} 1020 1980 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 980 1980 0 0 {name=l82 lab=cp}
T {3 pmos units at 3 uA} 1080 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 1980 0 0 {name=MPC2 l=1u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 1950 0 1 {name=l83 lab=p2}
C {lab_pin.sym} 1470 2010 0 1 {name=l84 lab=out}
C {lab_pin.sym} 1470 1980 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 1430 1980 0 0 {name=l86 lab=cp}
T {matches MPC1} 1530 1960 0 0 0.15 0.15 {}
T {Gain booster of MFC2: holds f2 at f1} 0 2240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2340 0 0 {name=MBT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2310 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 120 2370 0 1 {name=l88 lab=bt}
C {lab_pin.sym} 120 2340 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 80 2340 0 0 {name=l90 lab=bp}
T {one pmos unit, 1 uA} 180 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 2340 0 0 {name=MBA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 2310 0 1 {name=l91 lab=bt}
C {lab_pin.sym} 570 2370 0 1 {name=l92 lab=boost}
C {lab_pin.sym} 570 2340 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 530 2340 0 0 {name=l94 lab=f2}
T {pmos pair works with inputs near 0.1 V} 630 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2340 0 0 {name=MBB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2310 0 1 {name=l95 lab=bt}
C {lab_pin.sym} 1020 2370 0 1 {name=l96 lab=bd}
C {lab_pin.sym} 1020 2340 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} 980 2340 0 0 {name=l98 lab=f1}
T {matches MBA} 1080 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 2340 0 0 {name=MBL1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 2310 0 1 {name=l99 lab=bd}
C {lab_pin.sym} 1470 2370 0 1 {name=l100 lab=vssa}
C {lab_pin.sym} 1470 2340 0 1 {name=l101 lab=vssa}
C {lab_pin.sym} 1430 2340 0 0 {name=l102 lab=bd}
T {nmos unit} 1530 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2560 0 0 {name=MBL2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2530 0 1 {name=l103 lab=boost}
C {lab_pin.sym} 120 2590 0 1 {name=l104 lab=vssa}
C {lab_pin.sym} 120 2560 0 1 {name=l105 lab=vssa}
C {lab_pin.sym} 80 2560 0 0 {name=l106 lab=bd}
T {matches MBL1} 180 2540 0 0 0.15 0.15 {}
T {Pull-off switches, on while en is low} 0 2820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2920 0 0 {name=MOFF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2890 0 1 {name=l107 lab=ibias}
C {lab_pin.sym} 120 2950 0 1 {name=l108 lab=vssa}
C {lab_pin.sym} 120 2920 0 1 {name=l109 lab=vssa}
C {lab_pin.sym} 80 2920 0 0 {name=l110 lab=en_n}
T {small, the bias nodes
are only gates} 180 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 2920 0 0 {name=MOFF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 2890 0 1 {name=l111 lab=boost}
C {lab_pin.sym} 570 2950 0 1 {name=l112 lab=vssa}
C {lab_pin.sym} 570 2920 0 1 {name=l113 lab=vssa}
C {lab_pin.sym} 530 2920 0 0 {name=l114 lab=en_n}
T {as MOFF1} 630 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2920 0 0 {name=MOFF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2890 0 1 {name=l115 lab=bd}
C {lab_pin.sym} 1020 2950 0 1 {name=l116 lab=vssa}
C {lab_pin.sym} 1020 2920 0 1 {name=l117 lab=vssa}
C {lab_pin.sym} 980 2920 0 0 {name=l118 lab=en_n}
T {as MOFF1} 1080 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 2920 0 0 {name=MOFF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 2890 0 1 {name=l119 lab=vdda}
C {lab_pin.sym} 1470 2950 0 1 {name=l120 lab=bp}
C {lab_pin.sym} 1470 2920 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} 1430 2920 0 0 {name=l122 lab=en}
T {small; 1 nA of leakage
when off is 0.1 % of bp's current} 1530 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3140 0 0 {name=MOFF5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3110 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} 120 3170 0 1 {name=l124 lab=cp}
C {lab_pin.sym} 120 3140 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 80 3140 0 0 {name=l126 lab=en}
T {as MOFF4} 180 3120 0 0 0.15 0.15 {}
T {x has no pull-up: one would put the whole supply across MFC1 and MFS1,
which leak about 85 nA at the fast corner. With cp at vdda, MPC1 and MPC2 cut the mirror.} 100 3340 0 0 0.15 0.15 {}
T {vcom divider, 0.44 of vdda, and the comparator's tap} 0 3460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3560 0 0 {name=MHDR l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3530 0 1 {name=l127 lab=vdda}
C {lab_pin.sym} 120 3590 0 1 {name=l128 lab=vtop}
C {lab_pin.sym} 120 3560 0 1 {name=l129 lab=vdda}
C {lab_pin.sym} 80 3560 0 0 {name=l130 lab=en_n}
T {20 mV drop at 5 uA;
leaks under 1 nA when off} 180 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 550 3560 0 0 {name=RTOP w=0.5u l=64u model=rppd body=vssa spiceprefix=X b=3 m=1}
C {lab_pin.sym} 550 3530 0 1 {name=l131 lab=vtop}
C {lab_pin.sym} 550 3590 0 1 {name=l132 lab=vcom}
T {132 kOhm, with RBOT sets 0.44 of vdda} 630 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 3560 0 0 {name=RBOT w=0.5u l=52u model=rppd body=vssa spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1000 3530 0 1 {name=l133 lab=vcom}
C {lab_pin.sym} 1000 3590 0 1 {name=l134 lab=vssa}
T {108 kOhm, 241 kOhm in all} 1080 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1450 3560 0 0 {name=CVCOM model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 3530 0 1 {name=l135 lab=vcom}
C {lab_pin.sym} 1450 3590 0 1 {name=l136 lab=vssa}
T {1.95 pF: vcom within 1 mV 1.3 us
after en at the slow corner} 1530 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 3780 0 0 {name=RCMP w=0.5u l=97u model=rppd body=vssa spiceprefix=X b=3 m=1}
C {lab_pin.sym} 100 3750 0 1 {name=l137 lab=vcom}
C {lab_pin.sym} 100 3810 0 1 {name=l138 lab=vcom_cmp}
T {200 kOhm: keeps comparator
kickback off vcom} 180 3760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 550 3780 0 0 {name=CCMP model=cap_cmim w=18.4u l=18.4u m=1 spiceprefix=X}
C {lab_pin.sym} 550 3750 0 1 {name=l139 lab=vcom_cmp}
C {lab_pin.sym} 550 3810 0 1 {name=l140 lab=vssa}
T {0.5 pF, 100 ns with RCMP;
more would slow vcom's wake-up} 630 3760 0 0 0.15 0.15 {}
T {Estimated wire loads} 0 4040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 4140 0 0 {name=CWOUT model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 100 4110 0 1 {name=l141 lab=out}
C {lab_pin.sym} 100 4170 0 1 {name=l142 lab=vssa}
T {out to the front end and comparator} 180 4120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 550 4140 0 0 {name=CWBIAS model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 550 4110 0 1 {name=l143 lab=ibias}
C {lab_pin.sym} 550 4170 0 1 {name=l144 lab=vssa}
T {ibias across the cell} 630 4120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4140 0 0 {name=CWBP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 4110 0 1 {name=l145 lab=bp}
C {lab_pin.sym} 1000 4170 0 1 {name=l146 lab=vssa}
T {bp to the tail} 1080 4120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1450 4140 0 0 {name=CWCOM model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1450 4110 0 1 {name=l147 lab=vcom}
C {lab_pin.sym} 1450 4170 0 1 {name=l148 lab=vssa}
T {vcom to MIN1} 1530 4120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 4360 0 0 {name=CWF1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 4330 0 1 {name=l149 lab=f1}
C {lab_pin.sym} 100 4390 0 1 {name=l150 lab=vssa}
T {fold nodes, matched} 180 4340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 550 4360 0 0 {name=CWF2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 550 4330 0 1 {name=l151 lab=f2}
C {lab_pin.sym} 550 4390 0 1 {name=l152 lab=vssa}
T {matches CWF1} 630 4340 0 0 0.15 0.15 {}
