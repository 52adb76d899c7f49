v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode integrator OTA with its bias, vcom divider and comparator tap} 0 -300 0 0 0.4 0.4 {}
T {Enable complement} 20 -100 0 0 0.25 0.25 {}
T {Reference: ibias sunk by a self-cascoded unit} 460 -100 0 0 0.25 0.25 {}
T {Bias branches, 1 uA each} 1380 -100 0 0 0.25 0.25 {}
T {Input pair and tail} 3480 -100 0 0 0.25 0.25 {}
T {Folded cascode} 3200 -100 0 0 0.25 0.25 {}
T {x has no pull-up: one would put the whole supply across MFC1 and MFS1,
which leak about 85 nA at the fast corner. With cp at vdda, MPC1 and MPC2 cut the mirror.} 2760 740 0 0 0.15 0.15 {}
T {Gain booster of MFC2: holds f2 at f1} 4400 -100 0 0 0.25 0.25 {}
T {vcom divider, 0.44 of vdda, and the comparator's tap} 5300 -100 0 0 0.25 0.25 {}
T {minimum size, drives switch gates only} 280 80 0 0 0.15 0.15 {}
T {shortest nmos leaks least at the fast corner} 280 580 0 0 0.15 0.15 {}
T {nmos unit, 1 uA at 0.5 uA/sq; long for matching} 1040 580 0 0 0.15 0.15 {}
T {10x the unit's W/L: holds ref near 0.1 V,
the level of the fold nodes} 1100 440 0 0 0.15 0.15 {}
T {copy of MREF} 1580 580 0 0 0.15 0.15 {}
T {copy of MREFC, so ref and bpm sit alike} 1620 440 0 0 0.15 0.15 {}
T {pmos unit, 1 uA at 0.125 uA/sq: 0.14 V on MTAIL at ss, 0 C} 1580 80 0 0 0.15 0.15 {}
T {copy of MREF} 2280 580 0 0 0.15 0.15 {}
T {copy of MREFC} 2320 440 0 0 0.15 0.15 {}
T {two units: the density of MPC1/MPC2} 2320 200 0 0 0.15 0.15 {}
T {self-cascode replica under MPCD, in place of a resistor:
MPM1/MPM2 get vdss + 45 to 55 mV at every corner} 2320 80 0 0 0.15 0.15 {}
T {34 units, 34 uA} 3780 80 0 0 0.15 0.15 {}
T {weak inversion, 0.3 mS at 17 uA;
30 um2 for offset and flicker noise;
60 um and the body on tail keep
0.15 V on MTAIL at 1.08 V} 3570 300 0 0 0.15 0.15 {}
T {matches MIN1, inverting input} 3570 370 0 0 0.15 0.15 {}
T {20 units: 20 uA, 3 uA left
for the output branch} 3300 580 0 0 0.15 0.15 {}
T {matches MFS1} 3980 580 0 0 0.15 0.15 {}
T {3 copies of MREFC at 3 uA:
f1 sits at the level of ref} 3300 440 0 0 0.15 0.15 {}
T {matches MFC1, gate from the booster} 3890 440 0 0 0.15 0.15 {}
T {two units, 0.4 uA/sq; a small gate keeps the
mirror pole far above the 4 MHz crossover} 3300 80 0 0 0.15 0.15 {}
T {matches MPM1} 4060 80 0 0 0.15 0.15 {}
T {6 pmos units at 3 uA, density of MPCD} 3300 200 0 0 0.15 0.15 {}
T {matches MPC1} 3980 200 0 0 0.15 0.15 {}
T {one pmos unit, 1 uA} 4880 80 0 0 0.15 0.15 {}
T {pmos pair works with inputs near 0.1 V} 4340 260 0 0 0.15 0.15 {}
T {matches MBA} 4980 260 0 0 0.15 0.15 {}
T {0.5/3 um: 6 dB more booster gain,
its mirror pole far above 14 MHz} 4915 650 0 0 0.15 0.15 {}
T {matches MBL1} 4600 650 0 0 0.15 0.15 {}
T {small, the bias nodes
are only gates} 610 580 0 0 0.15 0.15 {}
T {as MOFF1} 4200 640 0 0 0.15 0.15 {}
T {as MOFF1} 5200 640 0 0 0.15 0.15 {}
T {small; 1 nA of leakage
when off is 0.1 % of bp's current} 1900 200 0 0 0.15 0.15 {}
T {as MOFF4} 2680 200 0 0 0.15 0.15 {}
T {20 mV drop at 15 uA;
leaks under 3 nA when off} 5480 80 0 0 0.15 0.15 {}
T {44 kOhm, with RBOT sets 0.44 of vdda} 5500 200 0 0 0.15 0.15 {}
T {36 kOhm, 80 kOhm in all: 20 kOhm on CVCOM
settles the input pair's kick in phase 2} 5510 440 0 0 0.15 0.15 {}
T {1.95 pF: vcom within 1 mV 1.3 us
after en at the slow corner} 5060 420 0 0 0.15 0.15 {}
T {200 kOhm: keeps comparator
kickback off vcom} 6220 430 0 0 0.15 0.15 {}
T {0.5 pF, 100 ns with RCMP;
more would slow vcom's wake-up} 6360 600 0 0 0.15 0.15 {}
N 4800 0 5400 0 {}
N 5400 700 6250 700 {}
N 200 0 200 100 {}
N 200 600 200 700 {}
N 140 100 160 100 {}
N 140 350 140 600 {}
N 140 600 160 600 {}
N 60 350 140 350 {}
N 200 350 200 570 {}
N 200 350 280 350 {}
N 540 600 540 700 {}
N 540 400 540 570 {}
N 920 400 980 400 {}
N 920 460 940 460 {}
N 920 460 920 600 {}
N 920 600 940 600 {}
N 980 400 980 430 {}
N 980 490 980 570 {}
N 980 460 1040 460 {}
N 980 600 980 700 {}
N 1500 0 1500 100 {}
N 1440 100 1460 100 {}
N 1440 100 1440 160 {}
N 1440 160 1500 160 {}
N 1500 300 1500 430 {}
N 1500 490 1500 570 {}
N 1500 460 1560 460 {}
N 1500 600 1500 700 {}
N 1820 0 1820 220 {}
N 1820 250 1820 300 {}
N 1500 300 1820 300 {}
N 2200 0 2200 70 {}
N 2140 100 2160 100 {}
N 2200 100 2260 100 {}
N 2200 130 2200 190 {}
N 2200 220 2260 220 {}
N 2140 220 2160 220 {}
N 2140 220 2140 300 {}
N 2140 300 2200 300 {}
N 2200 340 2200 430 {}
N 2200 490 2200 570 {}
N 2200 460 2260 460 {}
N 2200 600 2200 700 {}
N 2800 0 2800 220 {}
N 2800 250 2800 340 {}
N 2200 340 2800 340 {}
N 3700 0 3700 100 {}
N 3700 130 3700 160 {}
N 3700 160 3850 160 {}
N 3550 160 3550 220 {}
N 3850 160 3850 220 {}
N 3200 0 3200 100 {}
N 4200 0 4200 100 {}
N 3200 600 3200 700 {}
N 4200 600 4200 700 {}
N 3200 130 3200 190 {}
N 4200 130 4200 190 {}
N 3200 340 3200 430 {}
N 4200 340 4200 430 {}
N 3200 530 3200 570 {}
N 4200 530 4200 570 {}
N 3200 220 3260 220 {}
N 4140 220 4200 220 {}
N 3200 460 3260 460 {}
N 4140 460 4200 460 {}
N 2810 100 3160 100 {}
N 2810 100 2810 340 {}
N 2810 340 3200 340 {}
N 3550 250 3550 530 {}
N 3200 530 3550 530 {}
N 3850 250 3850 530 {}
N 3850 530 4200 530 {}
N 4200 340 4350 340 {}
N 4800 0 4800 100 {}
N 4800 130 4800 160 {}
N 4800 160 4900 160 {}
N 4700 160 4700 190 {}
N 4900 160 4900 190 {}
N 4700 220 4800 220 {}
N 4800 220 4900 220 {}
N 4800 220 4800 280 {}
N 4900 600 4900 700 {}
N 4700 600 4700 700 {}
N 4700 520 4700 570 {}
N 4900 540 4900 570 {}
N 4840 600 4860 600 {}
N 4840 540 4840 600 {}
N 4840 540 4900 540 {}
N 4240 460 4700 460 {}
N 4420 600 4420 700 {}
N 4420 520 4420 570 {}
N 4420 520 4700 520 {}
N 5140 600 5140 700 {}
N 5140 520 5140 570 {}
N 4900 520 5140 520 {}
N 5400 0 5400 100 {}
N 5400 130 5400 190 {}
N 5400 400 5400 430 {}
N 5400 490 5400 700 {}
N 5300 400 5400 400 {}
N 6100 400 6400 400 {}
N 5300 400 5300 430 {}
N 5300 490 5300 700 {}
N 6100 400 6100 430 {}
N 6100 490 6100 560 {}
N 6250 560 6400 560 {}
N 6250 560 6250 590 {}
N 6250 650 6250 700 {}
N 0 0 200 0 {}
N 0 700 200 700 {}
N 140 100 140 350 {}
N 200 130 200 350 {}
N 200 700 540 700 {}
N 460 400 540 400 {}
N 920 400 920 460 {}
N 540 700 980 700 {}
N 200 0 1500 0 {}
N 1500 130 1500 160 {}
N 980 700 1500 700 {}
N 1500 0 1820 0 {}
N 1500 160 1500 300 {}
N 1820 0 2200 0 {}
N 2200 250 2200 300 {}
N 1500 700 2200 700 {}
N 2200 0 2800 0 {}
N 2200 300 2200 340 {}
N 3200 0 3700 0 {}
N 3550 160 3700 160 {}
N 2800 0 3200 0 {}
N 3700 0 4200 0 {}
N 2200 700 3200 700 {}
N 3200 700 4200 700 {}
N 3200 250 3200 340 {}
N 3200 490 3200 530 {}
N 4200 490 4200 530 {}
N 4200 250 4200 340 {}
N 4200 0 4800 0 {}
N 4700 160 4800 160 {}
N 4700 700 4900 700 {}
N 4420 700 4700 700 {}
N 4740 600 4840 600 {}
N 4900 520 4900 540 {}
N 4700 250 4700 460 {}
N 4200 700 4420 700 {}
N 4700 460 4700 520 {}
N 4900 700 5140 700 {}
N 4900 250 4900 520 {}
N 5300 700 5400 700 {}
N 5400 250 5400 400 {}
N 5140 700 5300 700 {}
N 5400 400 6100 400 {}
N 6100 560 6250 560 {}
N 540 400 920 400 {}
C {ipin.sym} 3890 220 2 0 {name=p1 lab=sum}
C {opin.sym} 4350 340 0 0 {name=p2 lab=out}
C {opin.sym} 6400 400 0 0 {name=p3 lab=vcom}
C {opin.sym} 6400 560 0 0 {name=p4 lab=vcom_cmp}
C {iopin.sym} 460 400 2 0 {name=p5 lab=ibias}
C {ipin.sym} 60 350 0 0 {name=p6 lab=en}
C {iopin.sym} 0 0 2 0 {name=p7 lab=vdda}
C {iopin.sym} 0 700 2 0 {name=p8 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 100 0 0 {name=MENP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 600 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MREF l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 460 0 0 {name=MREFC l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 600 0 0 {name=MBP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 460 0 0 {name=MBPC l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 100 0 0 {name=MPBD l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 600 0 0 {name=MBC l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 460 0 0 {name=MBCC l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 220 0 0 {name=MPCD l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 100 0 0 {name=MPR l=1.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 100 0 0 {name=l48 lab=cp}
C {lab_pin.sym} 2260 100 0 1 {name=l49 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 100 0 0 {name=MTAIL l=1u w=8u ng=1 m=34 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3530 220 0 0 {name=MIN1 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3870 220 0 1 {name=MIN2 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 600 0 0 {name=MFS1 l=2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 600 0 1 {name=MFS2 l=2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 460 0 0 {name=MFC1 l=1u w=10u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 460 0 1 {name=MFC2 l=1u w=10u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 100 0 0 {name=MPM1 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4220 100 0 1 {name=MPM2 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 220 0 0 {name=MPC1 l=1u w=4u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4220 220 0 1 {name=MPC2 l=1u w=4u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 100 0 0 {name=MBT l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 220 0 0 {name=MBA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 220 0 1 {name=MBB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4880 600 0 0 {name=MBL1 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 600 0 1 {name=MBL2 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MOFF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 600 0 0 {name=MOFF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5160 600 0 1 {name=MOFF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=MOFF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 220 0 0 {name=MOFF5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5380 100 0 0 {name=MHDR l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5400 220 0 0 {name=RTOP w=0.5u l=21.3u model=rppd body=vssa spiceprefix=X b=3 m=1}
C {sg13g2_pr/rppd.sym} 5400 460 0 0 {name=RBOT w=0.5u l=17.3u model=rppd body=vssa spiceprefix=X b=3 m=1}
C {sg13g2_pr/cap_cmim.sym} 5300 460 0 0 {name=CVCOM model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6100 460 0 0 {name=RCMP w=0.5u l=97u model=rppd body=vssa spiceprefix=X b=3 m=1}
C {sg13g2_pr/cap_cmim.sym} 6250 620 0 0 {name=CCMP model=cap_cmim w=18.4u l=18.4u m=1 spiceprefix=X}
C {lab_pin.sym} 280 350 0 1 {name=l1 lab=en_n}
C {lab_pin.sym} 500 600 0 0 {name=l2 lab=en_n}
C {lab_wire.sym} 980 540 0 0 {name=l3 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1040 460 0 1 {name=l4 lab=vssa}
C {lab_pin.sym} 1460 460 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 1460 600 0 0 {name=l6 lab=ibias}
C {lab_wire.sym} 1500 260 0 0 {name=l7 sig_type=std_logic lab=bp}
C {lab_wire.sym} 1500 540 0 0 {name=l8 sig_type=std_logic lab=bpm}
C {lab_pin.sym} 1560 460 0 1 {name=l9 lab=vssa}
C {lab_pin.sym} 1780 220 0 0 {name=l10 lab=en}
C {lab_wire.sym} 2200 160 0 0 {name=l11 sig_type=std_logic lab=cpr}
C {lab_pin.sym} 2260 220 0 1 {name=l12 lab=vdda}
C {lab_pin.sym} 2160 460 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 2160 600 0 0 {name=l14 lab=ibias}
C {lab_wire.sym} 2200 400 0 0 {name=l15 sig_type=std_logic lab=cp}
C {lab_wire.sym} 2200 540 0 0 {name=l16 sig_type=std_logic lab=cpm}
C {lab_pin.sym} 2260 460 0 1 {name=l17 lab=vssa}
C {lab_pin.sym} 2760 220 0 0 {name=l18 lab=en}
C {lab_pin.sym} 3660 100 0 0 {name=l19 lab=bp}
C {lab_wire.sym} 3630 160 0 0 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3510 220 0 0 {name=l21 lab=vcom}
C {lab_wire.sym} 3200 160 0 0 {name=l22 sig_type=std_logic lab=p1}
C {lab_wire.sym} 4200 160 0 1 {name=l23 sig_type=std_logic lab=p2}
C {lab_pin.sym} 3260 220 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} 4140 220 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 3260 460 0 1 {name=l26 lab=vssa}
C {lab_pin.sym} 4140 460 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 3160 220 0 0 {name=l28 lab=cp}
C {lab_pin.sym} 4240 220 0 1 {name=l29 lab=cp}
C {lab_pin.sym} 3160 460 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 3160 600 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 4240 600 0 1 {name=l32 lab=ibias}
C {lab_pin.sym} 4240 100 0 1 {name=l33 lab=x}
C {lab_wire.sym} 3200 400 0 0 {name=l34 sig_type=std_logic lab=x}
C {lab_wire.sym} 3400 530 0 0 {name=l35 sig_type=std_logic lab=f1}
C {lab_wire.sym} 4000 530 0 0 {name=l36 sig_type=std_logic lab=f2}
C {lab_pin.sym} 4760 100 0 0 {name=l37 lab=bp}
C {lab_wire.sym} 4860 160 0 0 {name=l38 sig_type=std_logic lab=bt}
C {lab_pin.sym} 4660 220 0 0 {name=l39 lab=f2}
C {lab_pin.sym} 4940 220 0 1 {name=l40 lab=f1}
C {lab_pin.sym} 4800 280 3 0 {name=l41 lab=vdda}
C {lab_wire.sym} 4700 400 0 0 {name=l42 sig_type=std_logic lab=boost}
C {lab_wire.sym} 4900 400 0 1 {name=l43 sig_type=std_logic lab=bd}
C {lab_pin.sym} 4380 600 0 0 {name=l44 lab=en_n}
C {lab_pin.sym} 5180 600 0 1 {name=l45 lab=en_n}
C {lab_pin.sym} 5360 100 0 0 {name=l46 lab=en_n}
C {lab_wire.sym} 5400 160 0 0 {name=l47 sig_type=std_logic lab=vtop}
