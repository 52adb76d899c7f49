v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration DAC: binary-weighted units on sum,
each bit with its own NOR2 driver} -700 -520 0 0 0.4 0.4 {}
T {The code lines are active low. Bits 0 to 5 weigh +1 to +32 units, and a set bit's plate
follows p2d (CR-like). Bit 6 weighs -64 units and, like the half unit during a search,
follows p2d_n (CS-like). A unit whose code line is high keeps its plate at vssa.} -700 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -170 0 0 {name=MPC0 w=2.24u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=MPP0 w=2.24u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -170 0 0 {name=l1 lab=code0_n}
C {lab_pin.sym} 180 -80 0 0 {name=l2 lab=p2d_n}
N 220 -170 220 -200 {}
N 220 -200 300 -200 {}
C {lab_pin.sym} 300 -200 0 1 {name=l3 lab=vdda}
N 220 -140 220 -110 {}
N 220 -80 300 -80 {}
C {lab_pin.sym} 300 -80 0 1 {name=l4 lab=vdda}
N 220 -50 220 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNC0 w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 1 {name=MNP0 w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l5 lab=code0_n}
C {lab_pin.sym} 500 60 0 1 {name=l6 lab=p2d_n}
N 220 0 220 30 {}
N 220 0 460 0 {}
N 460 0 460 30 {}
N 220 60 220 90 {}
N 460 60 460 90 {}
N 220 90 460 90 {}
N 460 90 560 90 {}
C {lab_pin.sym} 560 90 0 1 {name=l7 lab=vssa}
N 460 0 640 0 {}
C {lab_wire.sym} 560 0 0 0 {name=l8 lab=plate0}
C {sg13g2_pr/cap_cmim.sym} 640 -50 0 0 {name=CU0 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
N 640 -20 640 0 {}
N 640 0 640 20 {}
C {sg13g2_pr/cap_cpara.sym} 640 50 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
N 640 80 640 90 {}
N 640 90 670 90 {}
C {lab_pin.sym} 670 90 0 1 {name=l9 lab=vssa}
N 640 -80 640 -100 {}
N 640 -100 840 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MPC1 w=2.24u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=MPP1 w=2.24u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l10 lab=code1_n}
C {lab_pin.sym} 180 240 0 0 {name=l11 lab=p2d_n}
N 220 150 220 120 {}
N 220 120 300 120 {}
C {lab_pin.sym} 300 120 0 1 {name=l12 lab=vdda}
N 220 180 220 210 {}
N 220 240 300 240 {}
C {lab_pin.sym} 300 240 0 1 {name=l13 lab=vdda}
N 220 270 220 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=MNC1 w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 380 0 1 {name=MNP1 w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 380 0 0 {name=l14 lab=code1_n}
C {lab_pin.sym} 500 380 0 1 {name=l15 lab=p2d_n}
N 220 320 220 350 {}
N 220 320 460 320 {}
N 460 320 460 350 {}
N 220 380 220 410 {}
N 460 380 460 410 {}
N 220 410 460 410 {}
N 460 410 560 410 {}
C {lab_pin.sym} 560 410 0 1 {name=l16 lab=vssa}
N 460 320 640 320 {}
C {lab_wire.sym} 560 320 0 0 {name=l17 lab=plate1}
C {sg13g2_pr/cap_cmim.sym} 640 270 0 0 {name=CU1 model=cap_cmim w=4.51u l=4.51u m=2 spiceprefix=X}
N 640 300 640 320 {}
N 640 320 640 340 {}
C {sg13g2_pr/cap_cpara.sym} 640 370 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
N 640 400 640 410 {}
N 640 410 670 410 {}
C {lab_pin.sym} 670 410 0 1 {name=l18 lab=vssa}
N 640 240 640 220 {}
N 640 220 840 220 {}
N 840 -100 840 220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 470 0 0 {name=MPC2 w=2.24u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 560 0 0 {name=MPP2 w=2.24u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 470 0 0 {name=l19 lab=code2_n}
C {lab_pin.sym} 180 560 0 0 {name=l20 lab=p2d_n}
N 220 470 220 440 {}
N 220 440 300 440 {}
C {lab_pin.sym} 300 440 0 1 {name=l21 lab=vdda}
N 220 500 220 530 {}
N 220 560 300 560 {}
C {lab_pin.sym} 300 560 0 1 {name=l22 lab=vdda}
N 220 590 220 640 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MNC2 w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 700 0 1 {name=MNP2 w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l23 lab=code2_n}
C {lab_pin.sym} 500 700 0 1 {name=l24 lab=p2d_n}
N 220 640 220 670 {}
N 220 640 460 640 {}
N 460 640 460 670 {}
N 220 700 220 730 {}
N 460 700 460 730 {}
N 220 730 460 730 {}
N 460 730 560 730 {}
C {lab_pin.sym} 560 730 0 1 {name=l25 lab=vssa}
N 460 640 640 640 {}
C {lab_wire.sym} 560 640 0 0 {name=l26 lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 640 590 0 0 {name=CU2 model=cap_cmim w=4.51u l=4.51u m=4 spiceprefix=X}
N 640 620 640 640 {}
N 640 640 640 660 {}
C {sg13g2_pr/cap_cpara.sym} 640 690 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
N 640 720 640 730 {}
N 640 730 670 730 {}
C {lab_pin.sym} 670 730 0 1 {name=l27 lab=vssa}
N 640 560 640 540 {}
N 640 540 840 540 {}
N 840 220 840 540 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 790 0 0 {name=MPC3 w=2.24u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 880 0 0 {name=MPP3 w=2.24u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 790 0 0 {name=l28 lab=code3_n}
C {lab_pin.sym} 180 880 0 0 {name=l29 lab=p2d_n}
N 220 790 220 760 {}
N 220 760 300 760 {}
C {lab_pin.sym} 300 760 0 1 {name=l30 lab=vdda}
N 220 820 220 850 {}
N 220 880 300 880 {}
C {lab_pin.sym} 300 880 0 1 {name=l31 lab=vdda}
N 220 910 220 960 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1020 0 0 {name=MNC3 w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1020 0 1 {name=MNP3 w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1020 0 0 {name=l32 lab=code3_n}
C {lab_pin.sym} 500 1020 0 1 {name=l33 lab=p2d_n}
N 220 960 220 990 {}
N 220 960 460 960 {}
N 460 960 460 990 {}
N 220 1020 220 1050 {}
N 460 1020 460 1050 {}
N 220 1050 460 1050 {}
N 460 1050 560 1050 {}
C {lab_pin.sym} 560 1050 0 1 {name=l34 lab=vssa}
N 460 960 640 960 {}
C {lab_wire.sym} 560 960 0 0 {name=l35 lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 640 910 0 0 {name=CU3 model=cap_cmim w=4.51u l=4.51u m=8 spiceprefix=X}
N 640 940 640 960 {}
N 640 960 640 980 {}
C {sg13g2_pr/cap_cpara.sym} 640 1010 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
N 640 1040 640 1050 {}
N 640 1050 670 1050 {}
C {lab_pin.sym} 670 1050 0 1 {name=l36 lab=vssa}
N 640 880 640 860 {}
N 640 860 840 860 {}
N 840 540 840 860 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1110 0 0 {name=MPC4 w=4.48u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPP4 w=4.48u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1110 0 0 {name=l37 lab=code4_n}
C {lab_pin.sym} 180 1200 0 0 {name=l38 lab=p2d_n}
N 220 1110 220 1080 {}
N 220 1080 300 1080 {}
C {lab_pin.sym} 300 1080 0 1 {name=l39 lab=vdda}
N 220 1140 220 1170 {}
N 220 1200 300 1200 {}
C {lab_pin.sym} 300 1200 0 1 {name=l40 lab=vdda}
N 220 1230 220 1280 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1340 0 0 {name=MNC4 w=1.48u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1340 0 1 {name=MNP4 w=1.48u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1340 0 0 {name=l41 lab=code4_n}
C {lab_pin.sym} 500 1340 0 1 {name=l42 lab=p2d_n}
N 220 1280 220 1310 {}
N 220 1280 460 1280 {}
N 460 1280 460 1310 {}
N 220 1340 220 1370 {}
N 460 1340 460 1370 {}
N 220 1370 460 1370 {}
N 460 1370 560 1370 {}
C {lab_pin.sym} 560 1370 0 1 {name=l43 lab=vssa}
N 460 1280 640 1280 {}
C {lab_wire.sym} 560 1280 0 0 {name=l44 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 640 1230 0 0 {name=CU4 model=cap_cmim w=4.51u l=4.51u m=16 spiceprefix=X}
N 640 1260 640 1280 {}
N 640 1280 640 1300 {}
C {sg13g2_pr/cap_cpara.sym} 640 1330 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
N 640 1360 640 1370 {}
N 640 1370 670 1370 {}
C {lab_pin.sym} 670 1370 0 1 {name=l45 lab=vssa}
N 640 1200 640 1180 {}
N 640 1180 840 1180 {}
N 840 860 840 1180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1430 0 0 {name=MPC5 w=4.48u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1520 0 0 {name=MPP5 w=4.48u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1430 0 0 {name=l46 lab=code5_n}
C {lab_pin.sym} 180 1520 0 0 {name=l47 lab=p2d_n}
N 220 1430 220 1400 {}
N 220 1400 300 1400 {}
C {lab_pin.sym} 300 1400 0 1 {name=l48 lab=vdda}
N 220 1460 220 1490 {}
N 220 1520 300 1520 {}
C {lab_pin.sym} 300 1520 0 1 {name=l49 lab=vdda}
N 220 1550 220 1600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1660 0 0 {name=MNC5 w=1.48u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1660 0 1 {name=MNP5 w=1.48u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1660 0 0 {name=l50 lab=code5_n}
C {lab_pin.sym} 500 1660 0 1 {name=l51 lab=p2d_n}
N 220 1600 220 1630 {}
N 220 1600 460 1600 {}
N 460 1600 460 1630 {}
N 220 1660 220 1690 {}
N 460 1660 460 1690 {}
N 220 1690 460 1690 {}
N 460 1690 560 1690 {}
C {lab_pin.sym} 560 1690 0 1 {name=l52 lab=vssa}
N 460 1600 640 1600 {}
C {lab_wire.sym} 560 1600 0 0 {name=l53 lab=plate5}
C {sg13g2_pr/cap_cmim.sym} 640 1550 0 0 {name=CU5 model=cap_cmim w=4.51u l=4.51u m=32 spiceprefix=X}
N 640 1580 640 1600 {}
N 640 1600 640 1620 {}
C {sg13g2_pr/cap_cpara.sym} 640 1650 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
N 640 1680 640 1690 {}
N 640 1690 670 1690 {}
C {lab_pin.sym} 670 1690 0 1 {name=l54 lab=vssa}
N 640 1520 640 1500 {}
N 640 1500 840 1500 {}
N 840 1180 840 1500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1750 0 0 {name=MPC6 w=4.48u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1840 0 0 {name=MPP6 w=4.48u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1750 0 0 {name=l55 lab=code6_n}
C {lab_pin.sym} 180 1840 0 0 {name=l56 lab=p2d}
N 220 1750 220 1720 {}
N 220 1720 300 1720 {}
C {lab_pin.sym} 300 1720 0 1 {name=l57 lab=vdda}
N 220 1780 220 1810 {}
N 220 1840 300 1840 {}
C {lab_pin.sym} 300 1840 0 1 {name=l58 lab=vdda}
N 220 1870 220 1920 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1980 0 0 {name=MNC6 w=1.48u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1980 0 1 {name=MNP6 w=1.48u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1980 0 0 {name=l59 lab=code6_n}
C {lab_pin.sym} 500 1980 0 1 {name=l60 lab=p2d}
N 220 1920 220 1950 {}
N 220 1920 460 1920 {}
N 460 1920 460 1950 {}
N 220 1980 220 2010 {}
N 460 1980 460 2010 {}
N 220 2010 460 2010 {}
N 460 2010 560 2010 {}
C {lab_pin.sym} 560 2010 0 1 {name=l61 lab=vssa}
N 460 1920 640 1920 {}
C {lab_wire.sym} 560 1920 0 0 {name=l62 lab=plate6}
C {sg13g2_pr/cap_cmim.sym} 640 1870 0 0 {name=CU6 model=cap_cmim w=4.51u l=4.51u m=64 spiceprefix=X}
N 640 1900 640 1920 {}
N 640 1920 640 1940 {}
C {sg13g2_pr/cap_cpara.sym} 640 1970 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
N 640 2000 640 2010 {}
N 640 2010 670 2010 {}
C {lab_pin.sym} 670 2010 0 1 {name=l63 lab=vssa}
N 640 1840 640 1820 {}
N 640 1820 840 1820 {}
N 840 1500 840 1820 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2070 0 0 {name=MPCH w=2.24u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2160 0 0 {name=MPPH w=2.24u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2070 0 0 {name=l64 lab=half_n}
C {lab_pin.sym} 180 2160 0 0 {name=l65 lab=p2d}
N 220 2070 220 2040 {}
N 220 2040 300 2040 {}
C {lab_pin.sym} 300 2040 0 1 {name=l66 lab=vdda}
N 220 2100 220 2130 {}
N 220 2160 300 2160 {}
C {lab_pin.sym} 300 2160 0 1 {name=l67 lab=vdda}
N 220 2190 220 2240 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2300 0 0 {name=MNCH w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2300 0 1 {name=MNPH w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2300 0 0 {name=l68 lab=half_n}
C {lab_pin.sym} 500 2300 0 1 {name=l69 lab=p2d}
N 220 2240 220 2270 {}
N 220 2240 460 2240 {}
N 460 2240 460 2270 {}
N 220 2300 220 2330 {}
N 460 2300 460 2330 {}
N 220 2330 460 2330 {}
N 460 2330 560 2330 {}
C {lab_pin.sym} 560 2330 0 1 {name=l70 lab=vssa}
N 460 2240 640 2240 {}
C {lab_wire.sym} 560 2240 0 0 {name=l71 lab=plate_half}
C {sg13g2_pr/cap_cmim.sym} 640 2190 0 0 {name=CHALF model=cap_cmim w=3.175u l=3.175u m=1 spiceprefix=X}
N 640 2220 640 2240 {}
N 640 2240 640 2260 {}
C {sg13g2_pr/cap_cpara.sym} 640 2290 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
N 640 2320 640 2330 {}
N 640 2330 670 2330 {}
C {lab_pin.sym} 670 2330 0 1 {name=l72 lab=vssa}
N 640 2160 640 2140 {}
N 640 2140 840 2140 {}
N 840 1820 840 2140 {}
N 840 -100 840 -140 {}
N 840 -140 900 -140 {}
C {lab_pin.sym} 900 -140 0 1 {name=l73 lab=sum}
T {Unit 31.25 fF (4.51 um square), the same drawing as the CQ units.
m= only on the kit device, as 2^k parallel units of one bit.} 880 -40 0 0 0.2 0.2 {}
T {Half unit 15.6 fF (3.175 um square):
the kept code rounds to the nearest unit} 880 2200 0 0 0.2 0.2 {}
T {Code pmos on vdda, phase pmos on the plate:
the inner node of a set bit stays at vdda,
so the phase edge moves the plate alone.} -300 -210 0 0 0.2 0.2 {}
T {Bits 0 to 3 and the half unit: the output stage of
sg13g2_and2_1, which they replace. One 0.74 um nmos
pulls down alone, and the two pmos in series are
twice its 1.12 um pmos.} -300 -110 0 0 0.2 0.2 {}
T {Bits 4 to 6, whose plates carry up to 2 pF: the
output stage of sg13g2_and2_2, 1.48 um nmos and
2 x 2.24 um pmos in series.} -300 1170 0 0 0.2 0.2 {}
C {iopin.sym} -660 -260 0 0 {name=p1 lab=sum}
C {ipin.sym} -660 -230 0 0 {name=p2 lab=code0_n}
C {ipin.sym} -660 -200 0 0 {name=p3 lab=code1_n}
C {ipin.sym} -660 -170 0 0 {name=p4 lab=code2_n}
C {ipin.sym} -660 -140 0 0 {name=p5 lab=code3_n}
C {ipin.sym} -660 -110 0 0 {name=p6 lab=code4_n}
C {ipin.sym} -660 -80 0 0 {name=p7 lab=code5_n}
C {ipin.sym} -660 -50 0 0 {name=p8 lab=code6_n}
C {ipin.sym} -660 -20 0 0 {name=p9 lab=half_n}
C {ipin.sym} -660 10 0 0 {name=p10 lab=p2d}
C {ipin.sym} -660 40 0 0 {name=p11 lab=p2d_n}
C {iopin.sym} -660 70 0 0 {name=p12 lab=vdda}
C {iopin.sym} -660 100 0 0 {name=p13 lab=vssa}
