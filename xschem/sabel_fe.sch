v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor front end: CI, CQ with its steering latch, excitation drivers} 0 -260 0 0 0.4 0.4 {}
T {Phase-1 feedback switch, out to sum} 0 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sum}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MS1P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=p1_n}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=sum}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdda}
T {6u both halves keeps the switch pole of the phase-1 loop
far above crossover (82 deg of phase margin at slow);
equal widths cancel most of the injected charge} 0 60 0 0 0.2 0.2 {}
T {Phase-2 integration switch, CI onto out} 400 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS2N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=p2}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=ci_top}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MS2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=p2_n}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=ci_top}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdda}
T {same as the phase-1 switch: in series with CI,
its charge lands on the floating plate} 400 60 0 0 0.2 0.2 {}
T {Integrator reset} 800 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=ci_top}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=int_rst}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=sum}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=ci_top}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=int_rst_n}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=sum}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdda}
T {small: a whole cycle to empty 5 pF,
and it opens once a search step} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=int_rst_n}
C {lab_pin.sym} 1180 60 0 0 {name=l26 lab=int_rst}
C {lab_pin.sym} 1220 90 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 1220 60 0 1 {name=l28 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MRIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 1180 -60 0 0 {name=l30 lab=int_rst}
C {lab_pin.sym} 1220 -30 0 1 {name=l31 lab=int_rst_n}
C {lab_pin.sym} 1220 -60 0 1 {name=l32 lab=vdda}
T {reset complement, minimum size} 1260 -20 0 0 0.2 0.2 {}
T {CI, 5 pF in four plates, top plates on sum} 0 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CI1 model=cap_cmim w=28.82u l=28.82u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=sum}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=ci_top}
C {sg13g2_pr/cap_cmim.sym} 150 400 0 0 {name=CI2 model=cap_cmim w=28.82u l=28.82u m=1 spiceprefix=X}
C {lab_pin.sym} 150 370 0 0 {name=l35 lab=sum}
C {lab_pin.sym} 150 430 0 0 {name=l36 lab=ci_top}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CI3 model=cap_cmim w=28.82u l=28.82u m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l37 lab=sum}
C {lab_pin.sym} 300 430 0 0 {name=l38 lab=ci_top}
C {sg13g2_pr/cap_cmim.sym} 450 400 0 0 {name=CI4 model=cap_cmim w=28.82u l=28.82u m=1 spiceprefix=X}
C {lab_pin.sym} 450 370 0 0 {name=l39 lab=sum}
C {lab_pin.sym} 450 430 0 0 {name=l40 lab=ci_top}
T {1250 fF each: the integrator swing stays
within vcom +/- 0.25 V at the fast corner} 0 460 0 0 0.2 0.2 {}
T {CQ, 16 units of 31.25 fF (4.51 um square), kept as separate plates for the common-centroid array} 0 560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CQ1 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=lq0 lab=sum}
C {lab_pin.sym} 0 730 0 0 {name=lq1 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 100 700 0 0 {name=CQ2 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=lq2 lab=sum}
C {lab_pin.sym} 100 730 0 0 {name=lq3 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 200 700 0 0 {name=CQ3 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=lq4 lab=sum}
C {lab_pin.sym} 200 730 0 0 {name=lq5 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 300 700 0 0 {name=CQ4 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=lq6 lab=sum}
C {lab_pin.sym} 300 730 0 0 {name=lq7 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=CQ5 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=lq8 lab=sum}
C {lab_pin.sym} 400 730 0 0 {name=lq9 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 500 700 0 0 {name=CQ6 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=lq10 lab=sum}
C {lab_pin.sym} 500 730 0 0 {name=lq11 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CQ7 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=lq12 lab=sum}
C {lab_pin.sym} 600 730 0 0 {name=lq13 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=CQ8 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=lq14 lab=sum}
C {lab_pin.sym} 700 730 0 0 {name=lq15 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 800 700 0 0 {name=CQ9 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=lq16 lab=sum}
C {lab_pin.sym} 800 730 0 0 {name=lq17 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 900 700 0 0 {name=CQ10 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=lq18 lab=sum}
C {lab_pin.sym} 900 730 0 0 {name=lq19 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=CQ11 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=lq20 lab=sum}
C {lab_pin.sym} 1000 730 0 0 {name=lq21 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 1100 700 0 0 {name=CQ12 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 670 0 0 {name=lq22 lab=sum}
C {lab_pin.sym} 1100 730 0 0 {name=lq23 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 1200 700 0 0 {name=CQ13 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=lq24 lab=sum}
C {lab_pin.sym} 1200 730 0 0 {name=lq25 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 1300 700 0 0 {name=CQ14 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 670 0 0 {name=lq26 lab=sum}
C {lab_pin.sym} 1300 730 0 0 {name=lq27 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 1400 700 0 0 {name=CQ15 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=lq28 lab=sum}
C {lab_pin.sym} 1400 730 0 0 {name=lq29 lab=qplate}
C {sg13g2_pr/cap_cmim.sym} 1500 700 0 0 {name=CQ16 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=lq30 lab=sum}
C {lab_pin.sym} 1500 730 0 0 {name=lq31 lab=qplate}
T {CQ steering: bit taken in phase 1 only, plate CR-like for a 1, CS-like for a 0, still when cq_en is low} 0 860 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 100 1000 0 0 {name=XLAT VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 10 1020 0 0 {name=l41 lab=bit}
C {lab_pin.sym} 10 980 0 0 {name=l42 lab=p1}
C {lab_pin.sym} 190 980 0 1 {name=l43 lab=bitl}
T {transparent while p1 is high, so CQ never moves while p2 is closed} 0 1060 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 400 1000 0 0 {name=XMUX VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 360 980 0 0 {name=l44 lab=p2d_n}
C {lab_pin.sym} 360 1020 0 0 {name=l45 lab=p2d}
C {lab_pin.sym} 360 1060 0 0 {name=l46 lab=bitl}
C {lab_pin.sym} 440 1000 0 1 {name=l47 lab=qsel}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1000 0 0 {name=XNQ VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 540 980 0 0 {name=l48 lab=qsel}
C {lab_pin.sym} 540 1020 0 0 {name=l49 lab=cq_en}
C {lab_pin.sym} 660 1000 0 1 {name=l50 lab=qdrive_n}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 800 1000 0 0 {name=XQDRV VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 760 1000 0 0 {name=l51 lab=qdrive_n}
C {lab_pin.sym} 840 1000 0 1 {name=l52 lab=qplate}
T {inv_4: 0.5 pF of CQ settles well within the phase} 760 1040 0 0 0.2 0.2 {}
T {Excitation drivers, CS plate high while p2d is low, CR plate high while p2d is high} 0 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1260 0 0 {name=MXSP l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} -20 1260 0 0 {name=l54 lab=p2d}
C {lab_pin.sym} 20 1290 0 1 {name=l55 lab=exc_s}
C {lab_pin.sym} 20 1260 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1380 0 0 {name=MXSN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l57 lab=exc_s}
C {lab_pin.sym} -20 1380 0 0 {name=l58 lab=p2d}
C {lab_pin.sym} 20 1410 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 20 1380 0 1 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1260 0 0 {name=MXRP l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 280 1260 0 0 {name=l62 lab=p2d_n}
C {lab_pin.sym} 320 1290 0 1 {name=l63 lab=exc_r}
C {lab_pin.sym} 320 1260 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1380 0 0 {name=MXRN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1350 0 1 {name=l65 lab=exc_r}
C {lab_pin.sym} 280 1380 0 0 {name=l66 lab=p2d_n}
C {lab_pin.sym} 320 1410 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 320 1380 0 1 {name=l68 lab=vssa}
T {3.2 pF through 200 ohm settles well within the phase;
pmos at 0.2 um leaks several times less than at 0.13 um
while the plate is held low in power-down} 400 1300 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1580 0 0 {name=CW1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 0 1550 0 0 {name=l69 lab=sum}
C {lab_pin.sym} 0 1610 0 0 {name=l70 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 150 1580 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 1550 0 0 {name=l71 lab=out}
C {lab_pin.sym} 150 1610 0 0 {name=l72 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 1580 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1550 0 0 {name=l73 lab=ci_top}
C {lab_pin.sym} 300 1610 0 0 {name=l74 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 1580 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 450 1550 0 0 {name=l75 lab=qplate}
C {lab_pin.sym} 450 1610 0 0 {name=l76 lab=vssa}
T {sum runs across the CQ, CI and DAC arrays} 0 1640 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=sum}
C {iopin.sym} -300 30 0 0 {name=p2 lab=out}
C {opin.sym} -300 60 0 0 {name=p3 lab=exc_s}
C {opin.sym} -300 90 0 0 {name=p4 lab=exc_r}
C {ipin.sym} -300 120 0 0 {name=p5 lab=p1}
C {ipin.sym} -300 150 0 0 {name=p6 lab=p1_n}
C {ipin.sym} -300 180 0 0 {name=p7 lab=p2}
C {ipin.sym} -300 210 0 0 {name=p8 lab=p2_n}
C {ipin.sym} -300 240 0 0 {name=p9 lab=p2d}
C {ipin.sym} -300 270 0 0 {name=p10 lab=p2d_n}
C {ipin.sym} -300 300 0 0 {name=p11 lab=bit}
C {ipin.sym} -300 330 0 0 {name=p12 lab=cq_en}
C {ipin.sym} -300 360 0 0 {name=p13 lab=int_rst}
C {iopin.sym} -300 390 0 0 {name=p14 lab=vdda}
C {iopin.sym} -300 420 0 0 {name=p15 lab=vssa}
