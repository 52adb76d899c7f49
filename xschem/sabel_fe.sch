v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -780 2 1 {name=MS1N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -780 2 0 {name=MS1P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -620 0 0 {name=MS2N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -620 0 1 {name=MS2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -400 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -400 0 1 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -330 0 1 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -470 0 1 {name=MRIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=CI1 model=cap_cmim w=28.82u l=28.82u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -490 0 0 {name=CI2 model=cap_cmim w=28.82u l=28.82u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -380 0 0 {name=CI3 model=cap_cmim w=28.82u l=28.82u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -270 0 0 {name=CI4 model=cap_cmim w=28.82u l=28.82u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=CQ1 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 170 0 0 {name=CQ2 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 280 0 0 {name=CQ3 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 390 0 0 {name=CQ4 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=CQ5 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 610 0 0 {name=CQ6 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 720 0 0 {name=CQ7 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 830 0 0 {name=CQ8 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 60 0 0 {name=CQ9 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 170 0 0 {name=CQ10 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 280 0 0 {name=CQ11 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 390 0 0 {name=CQ12 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 500 0 0 {name=CQ13 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 610 0 0 {name=CQ14 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 720 0 0 {name=CQ15 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 830 0 0 {name=CQ16 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 150 1040 0 0 {name=XLAT VDD=vdda VSS=vssa prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 450 1040 0 0 {name=XMUX VDD=vdda VSS=vssa prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 650 1060 0 0 {name=XNQ VDD=vdda VSS=vssa prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 850 1060 0 0 {name=XQDRV VDD=vdda VSS=vssa prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1350 0 0 {name=MXSP l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1490 0 0 {name=MXSN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1350 0 0 {name=MXRP l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1490 0 0 {name=MXRN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Switched-capacitor front end: CI, CQ with its steering latch, excitation drivers} -60 -1200 0 0 0.4 0.4 {}
N 780 -780 870 -780 {}
C {lab_pin.sym} 870 -780 0 1 {name=l1 lab=vssa}
N 1060 -780 970 -780 {}
C {lab_pin.sym} 970 -780 0 0 {name=l2 lab=vdda}
N 780 -620 870 -620 {}
C {lab_pin.sym} 870 -620 0 1 {name=l3 lab=vssa}
N 1060 -620 970 -620 {}
C {lab_pin.sym} 970 -620 0 0 {name=l4 lab=vdda}
N 780 -400 870 -400 {}
C {lab_pin.sym} 870 -400 0 1 {name=l5 lab=vssa}
N 1060 -400 970 -400 {}
C {lab_pin.sym} 970 -400 0 0 {name=l6 lab=vdda}
N 1280 -330 1280 -300 {}
N 1280 -470 1280 -500 {}
C {lab_pin.sym} 740 -780 0 0 {name=l7 lab=p1}
C {lab_pin.sym} 740 -620 0 0 {name=l8 lab=p2}
C {lab_pin.sym} 740 -400 0 0 {name=l9 lab=int_rst}
C {lab_pin.sym} 1100 -780 0 1 {name=l10 lab=p1_n}
C {lab_pin.sym} 1100 -620 0 1 {name=l11 lab=p2_n}
N 780 -650 780 -680 {}
N 1060 -650 1060 -680 {}
N 780 -750 780 -680 {}
N 1060 -750 1060 -680 {}
N 780 -680 1060 -680 {}
N 1060 -680 1440 -680 {}
N 1440 -680 1500 -680 {}
C {lab_pin.sym} 1500 -680 0 1 {name=l12 lab=out}
N 780 -590 780 -560 {}
N 780 -560 1060 -560 {}
N 1060 -560 1060 -590 {}
N 780 -430 780 -460 {}
N 780 -460 1060 -460 {}
N 1060 -460 1060 -430 {}
N 780 -560 780 -510 {}
N 780 -510 780 -460 {}
N 550 -510 700 -510 {}
N 700 -510 780 -510 {}
C {lab_wire.sym} 640 -510 0 0 {name=l14 lab=ci_top}
N 780 -370 780 -120 {}
N 1060 -370 1060 -120 {}
N 780 -810 780 -860 {}
N 1060 -810 1060 -860 {}
N 1060 -860 780 -860 {}
N 780 -860 0 -860 {}
N 0 -860 -60 -860 {}
C {lab_pin.sym} -60 -860 0 0 {name=l16 lab=sum}
N 1280 -500 1280 -530 {}
C {lab_pin.sym} 1280 -530 0 0 {name=l17 lab=vdda}
N 1280 -300 1280 -270 {}
C {lab_pin.sym} 1280 -270 0 0 {name=l18 lab=vssa}
N 1280 -440 1280 -400 {}
N 1280 -400 1280 -360 {}
N 1100 -400 1180 -400 {}
N 1180 -400 1280 -400 {}
C {lab_wire.sym} 1180 -400 0 0 {name=l19 lab=int_rst_n}
N 1320 -470 1340 -470 {}
N 1340 -470 1340 -400 {}
N 1340 -400 1340 -330 {}
N 1340 -330 1320 -330 {}
N 1340 -400 1400 -400 {}
C {lab_pin.sym} 1400 -400 0 1 {name=l20 lab=int_rst}
N 400 -630 400 -645 {}
N 400 -645 0 -645 {}
N 400 -570 400 -555 {}
N 400 -555 550 -555 {}
N 400 -520 400 -535 {}
N 400 -535 0 -535 {}
N 400 -460 400 -445 {}
N 400 -445 550 -445 {}
N 400 -410 400 -425 {}
N 400 -425 0 -425 {}
N 400 -350 400 -335 {}
N 400 -335 550 -335 {}
N 400 -300 400 -315 {}
N 400 -315 0 -315 {}
N 400 -240 400 -225 {}
N 400 -225 550 -225 {}
N 550 -555 550 -510 {}
N 550 -510 550 -445 {}
N 550 -445 550 -335 {}
N 550 -335 550 -225 {}
N 400 30 400 15 {}
N 400 15 0 15 {}
N 400 90 400 105 {}
N 400 105 550 105 {}
N 400 140 400 125 {}
N 400 125 0 125 {}
N 400 200 400 215 {}
N 400 215 550 215 {}
N 400 250 400 235 {}
N 400 235 0 235 {}
N 400 310 400 325 {}
N 400 325 550 325 {}
N 400 360 400 345 {}
N 400 345 0 345 {}
N 400 420 400 435 {}
N 400 435 550 435 {}
N 400 470 400 455 {}
N 400 455 0 455 {}
N 400 530 400 545 {}
N 400 545 550 545 {}
N 400 580 400 565 {}
N 400 565 0 565 {}
N 400 640 400 655 {}
N 400 655 550 655 {}
N 400 690 400 675 {}
N 400 675 0 675 {}
N 400 750 400 765 {}
N 400 765 550 765 {}
N 400 800 400 785 {}
N 400 785 0 785 {}
N 400 860 400 875 {}
N 400 875 550 875 {}
N 1100 30 1100 15 {}
N 1100 15 700 15 {}
N 1100 90 1100 105 {}
N 1100 105 1250 105 {}
N 1100 140 1100 125 {}
N 1100 125 700 125 {}
N 1100 200 1100 215 {}
N 1100 215 1250 215 {}
N 1100 250 1100 235 {}
N 1100 235 700 235 {}
N 1100 310 1100 325 {}
N 1100 325 1250 325 {}
N 1100 360 1100 345 {}
N 1100 345 700 345 {}
N 1100 420 1100 435 {}
N 1100 435 1250 435 {}
N 1100 470 1100 455 {}
N 1100 455 700 455 {}
N 1100 530 1100 545 {}
N 1100 545 1250 545 {}
N 1100 580 1100 565 {}
N 1100 565 700 565 {}
N 1100 640 1100 655 {}
N 1100 655 1250 655 {}
N 1100 690 1100 675 {}
N 1100 675 700 675 {}
N 1100 750 1100 765 {}
N 1100 765 1250 765 {}
N 1100 800 1100 785 {}
N 1100 785 700 785 {}
N 1100 860 1100 875 {}
N 1100 875 1250 875 {}
N 0 -645 0 -535 {}
N 0 -535 0 -425 {}
N 0 -425 0 -315 {}
N 0 -315 0 -120 {}
N 0 -120 0 15 {}
N 0 15 0 125 {}
N 0 125 0 235 {}
N 0 235 0 345 {}
N 0 345 0 455 {}
N 0 455 0 565 {}
N 0 565 0 675 {}
N 0 675 0 785 {}
N 0 -645 0 -860 {}
N 0 -120 700 -120 {}
N 700 -120 780 -120 {}
N 780 -120 900 -120 {}
N 900 -120 1060 -120 {}
N 700 -120 700 15 {}
N 700 15 700 125 {}
N 700 125 700 235 {}
N 700 235 700 345 {}
N 700 345 700 455 {}
N 700 455 700 565 {}
N 700 565 700 675 {}
N 700 675 700 785 {}
N 550 105 550 215 {}
N 550 215 550 325 {}
N 550 325 550 435 {}
N 550 435 550 545 {}
N 550 545 550 655 {}
N 550 655 550 765 {}
N 550 765 550 875 {}
N 550 875 550 900 {}
N 550 900 950 900 {}
N 950 900 1250 900 {}
N 1250 900 1250 875 {}
N 1250 875 1250 765 {}
N 1250 765 1250 655 {}
N 1250 655 1250 545 {}
N 1250 545 1250 435 {}
N 1250 435 1250 325 {}
N 1250 325 1250 215 {}
N 1250 215 1250 105 {}
C {lab_wire.sym} 800 900 0 0 {name=l21 lab=qplate}
C {lab_pin.sym} 60 1020 0 0 {name=l24 lab=p1}
C {lab_pin.sym} 60 1060 0 0 {name=l25 lab=bit}
N 240 1020 320 1020 {}
N 320 1020 320 1100 {}
N 320 1100 410 1100 {}
C {lab_pin.sym} 410 1020 0 0 {name=l26 lab=p2d_n}
C {lab_pin.sym} 410 1060 0 0 {name=l27 lab=p2d}
N 490 1040 540 1040 {}
N 540 1040 590 1040 {}
C {lab_pin.sym} 590 1080 0 0 {name=l28 lab=cq_en}
N 710 1060 810 1060 {}
N 890 1060 950 1060 {}
N 950 1060 950 900 {}
N 220 1350 220 1320 {}
N 220 1490 220 1520 {}
N 220 1320 220 1280 {}
N 220 1520 220 1560 {}
N 220 1380 220 1420 {}
N 220 1420 220 1460 {}
N 180 1350 160 1350 {}
N 160 1350 160 1420 {}
N 160 1420 160 1490 {}
N 160 1490 180 1490 {}
N 100 1420 160 1420 {}
C {lab_pin.sym} 100 1420 0 0 {name=l29 lab=p2d}
N 220 1420 320 1420 {}
C {lab_pin.sym} 320 1420 0 1 {name=l30 lab=exc_s}
N 620 1350 620 1320 {}
N 620 1490 620 1520 {}
N 620 1320 620 1280 {}
N 620 1520 620 1560 {}
N 620 1380 620 1420 {}
N 620 1420 620 1460 {}
N 580 1350 560 1350 {}
N 560 1350 560 1420 {}
N 560 1420 560 1490 {}
N 560 1490 580 1490 {}
N 500 1420 560 1420 {}
C {lab_pin.sym} 500 1420 0 0 {name=l31 lab=p2d_n}
N 620 1420 720 1420 {}
C {lab_pin.sym} 720 1420 0 1 {name=l32 lab=exc_r}
N 220 1280 620 1280 {}
C {lab_pin.sym} 220 1280 0 0 {name=l33 lab=vdda}
N 220 1560 620 1560 {}
C {lab_pin.sym} 220 1560 0 0 {name=l34 lab=vssa}
T {CI, 5 pF in four plates, top plates on sum} 20 -830 0 0 0.25 0.25 {}
T {1250 fF each: the integrator swing stays
within vcom +/- 0.25 V at the fast corner} 20 -790 0 0 0.2 0.2 {}
T {Phase-1 feedback switch, out to sum} 1180 -855 0 0 0.25 0.25 {}
T {6u both halves keeps the switch pole of the phase-1 loop
far above crossover (82 deg of phase margin at slow);
equal widths cancel most of the injected charge} 1180 -820 0 0 0.2 0.2 {}
T {Phase-2 integration switch, CI onto out} 1180 -655 0 0 0.25 0.25 {}
T {same as the phase-1 switch: in series with CI,
its charge lands on the floating plate} 1180 -622 0 0 0.2 0.2 {}
T {Integrator reset} 800 -330 0 0 0.25 0.25 {}
T {small: a whole cycle to empty 5 pF,
and it opens once a search step} 800 -298 0 0 0.2 0.2 {}
T {reset complement, minimum size} 1200 -245 0 0 0.2 0.2 {}
T {CQ, 16 units of 31.25 fF (4.51 um square), kept as separate plates for the common-centroid array} 20 -85 0 0 0.25 0.25 {}
T {CQ steering: bit taken in phase 1 only, plate CR-like for a 1, CS-like for a 0, still when cq_en is low} 20 935 0 0 0.25 0.25 {}
T {transparent while p1 is high, so CQ never moves while p2 is closed} 20 1120 0 0 0.2 0.2 {}
T {inv_4: 0.5 pF of CQ settles well within the phase} 760 1120 0 0 0.2 0.2 {}
T {Excitation drivers, CS plate high while p2d is low, CR plate high while p2d is high} 20 1200 0 0 0.25 0.25 {}
T {3.2 pF through 200 ohm settles well within the phase;
pmos at 0.2 um leaks several times less than at 0.13 um
while the plate is held low in power-down} 800 1330 0 0 0.2 0.2 {}
C {iopin.sym} 100 -1110 0 0 {name=p1 lab=sum}
C {iopin.sym} 250 -1110 0 0 {name=p2 lab=out}
C {opin.sym} 400 -1110 0 0 {name=p3 lab=exc_s}
C {opin.sym} 550 -1110 0 0 {name=p4 lab=exc_r}
C {ipin.sym} 700 -1110 0 0 {name=p5 lab=p1}
C {ipin.sym} 850 -1110 0 0 {name=p6 lab=p1_n}
C {ipin.sym} 1000 -1110 0 0 {name=p7 lab=p2}
C {ipin.sym} 1150 -1110 0 0 {name=p8 lab=p2_n}
C {ipin.sym} 100 -1060 0 0 {name=p9 lab=p2d}
C {ipin.sym} 250 -1060 0 0 {name=p10 lab=p2d_n}
C {ipin.sym} 400 -1060 0 0 {name=p11 lab=bit}
C {ipin.sym} 550 -1060 0 0 {name=p12 lab=cq_en}
C {ipin.sym} 700 -1060 0 0 {name=p13 lab=int_rst}
C {iopin.sym} 850 -1060 0 0 {name=p14 lab=vdda}
C {iopin.sym} 1000 -1060 0 0 {name=p15 lab=vssa}
