v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration DAC: binary-weighted units on sum,
each bit with its own driver} -300 -340 0 0 0.4 0.4 {}
T {Bits 0 to 5 weigh +1 to +32 units and are driven CR-like (high while p2d is high).
Bit 6 weighs -64 units and is driven CS-like, as is the half unit during a search.
A unit whose bit is low keeps its plate at vssa.} -300 -230 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 0 0 0 {name=XD0 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=code0}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=p2d}
C {sg13g2_pr/cap_cmim.sym} 520 -50 0 0 {name=CU0 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
N 60 0 520 0 {}
N 520 -20 520 0 {}
N 520 0 520 20 {}
C {sg13g2_pr/cap_cpara.sym} 520 50 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
N 520 80 520 90 {}
N 520 90 550 90 {}
C {lab_pin.sym} 550 90 0 1 {name=l3 lab=vssa}
N 520 -80 520 -100 {}
N 520 -100 720 -100 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 220 0 0 {name=XD1 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -60 200 0 0 {name=l4 lab=code1}
C {lab_pin.sym} -60 240 0 0 {name=l5 lab=p2d}
C {sg13g2_pr/cap_cmim.sym} 520 170 0 0 {name=CU1 model=cap_cmim w=4.51u l=4.51u m=2 spiceprefix=X}
N 60 220 520 220 {}
N 520 200 520 220 {}
N 520 220 520 240 {}
C {sg13g2_pr/cap_cpara.sym} 520 270 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
N 520 300 520 310 {}
N 520 310 550 310 {}
C {lab_pin.sym} 550 310 0 1 {name=l6 lab=vssa}
N 520 140 520 120 {}
N 520 120 720 120 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 440 0 0 {name=XD2 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -60 420 0 0 {name=l7 lab=code2}
C {lab_pin.sym} -60 460 0 0 {name=l8 lab=p2d}
C {sg13g2_pr/cap_cmim.sym} 520 390 0 0 {name=CU2 model=cap_cmim w=4.51u l=4.51u m=4 spiceprefix=X}
N 60 440 520 440 {}
N 520 420 520 440 {}
N 520 440 520 460 {}
C {sg13g2_pr/cap_cpara.sym} 520 490 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
N 520 520 520 530 {}
N 520 530 550 530 {}
C {lab_pin.sym} 550 530 0 1 {name=l9 lab=vssa}
N 520 360 520 340 {}
N 520 340 720 340 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 660 0 0 {name=XD3 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -60 640 0 0 {name=l10 lab=code3}
C {lab_pin.sym} -60 680 0 0 {name=l11 lab=p2d}
C {sg13g2_pr/cap_cmim.sym} 520 610 0 0 {name=CU3 model=cap_cmim w=4.51u l=4.51u m=8 spiceprefix=X}
N 60 660 520 660 {}
N 520 640 520 660 {}
N 520 660 520 680 {}
C {sg13g2_pr/cap_cpara.sym} 520 710 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
N 520 740 520 750 {}
N 520 750 550 750 {}
C {lab_pin.sym} 550 750 0 1 {name=l12 lab=vssa}
N 520 580 520 560 {}
N 520 560 720 560 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 0 880 0 0 {name=XD4 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -60 860 0 0 {name=l13 lab=code4}
C {lab_pin.sym} -60 900 0 0 {name=l14 lab=p2d}
C {sg13g2_pr/cap_cmim.sym} 520 830 0 0 {name=CU4 model=cap_cmim w=4.51u l=4.51u m=16 spiceprefix=X}
N 60 880 520 880 {}
N 520 860 520 880 {}
N 520 880 520 900 {}
C {sg13g2_pr/cap_cpara.sym} 520 930 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
N 520 960 520 970 {}
N 520 970 550 970 {}
C {lab_pin.sym} 550 970 0 1 {name=l15 lab=vssa}
N 520 800 520 780 {}
N 520 780 720 780 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 0 1100 0 0 {name=XD5 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -60 1080 0 0 {name=l16 lab=code5}
C {lab_pin.sym} -60 1120 0 0 {name=l17 lab=p2d}
C {sg13g2_pr/cap_cmim.sym} 520 1050 0 0 {name=CU5 model=cap_cmim w=4.51u l=4.51u m=32 spiceprefix=X}
N 60 1100 520 1100 {}
N 520 1080 520 1100 {}
N 520 1100 520 1120 {}
C {sg13g2_pr/cap_cpara.sym} 520 1150 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
N 520 1180 520 1190 {}
N 520 1190 550 1190 {}
C {lab_pin.sym} 550 1190 0 1 {name=l18 lab=vssa}
N 520 1020 520 1000 {}
N 520 1000 720 1000 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 0 1320 0 0 {name=XD6 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -60 1300 0 0 {name=l19 lab=code6}
C {lab_pin.sym} -60 1340 0 0 {name=l20 lab=p2d_n}
C {sg13g2_pr/cap_cmim.sym} 520 1270 0 0 {name=CU6 model=cap_cmim w=4.51u l=4.51u m=64 spiceprefix=X}
N 60 1320 520 1320 {}
N 520 1300 520 1320 {}
N 520 1320 520 1340 {}
C {sg13g2_pr/cap_cpara.sym} 520 1370 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
N 520 1400 520 1410 {}
N 520 1410 550 1410 {}
C {lab_pin.sym} 550 1410 0 1 {name=l21 lab=vssa}
N 520 1240 520 1220 {}
N 520 1220 720 1220 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 1540 0 0 {name=XD7 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -60 1520 0 0 {name=l22 lab=half}
C {lab_pin.sym} -60 1560 0 0 {name=l23 lab=p2d_n}
C {sg13g2_pr/cap_cmim.sym} 520 1490 0 0 {name=CHALF model=cap_cmim w=3.175u l=3.175u m=1 spiceprefix=X}
N 60 1540 520 1540 {}
N 520 1520 520 1540 {}
N 520 1540 520 1560 {}
C {sg13g2_pr/cap_cpara.sym} 520 1590 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
N 520 1620 520 1630 {}
N 520 1630 550 1630 {}
C {lab_pin.sym} 550 1630 0 1 {name=l24 lab=vssa}
N 520 1460 520 1440 {}
N 520 1440 720 1440 {}
N 720 -100 720 120 {}
N 720 120 720 340 {}
N 720 340 720 560 {}
N 720 560 720 780 {}
N 720 780 720 1000 {}
N 720 1000 720 1220 {}
N 720 1220 720 1440 {}
N 720 -100 720 -140 {}
N 720 -140 780 -140 {}
C {lab_pin.sym} 780 -140 0 1 {name=l25 lab=sum}
T {Unit 31.25 fF (4.51 um square), the same drawing as the CQ units.
m= only on the kit device, as 2^k parallel units of one bit.} 760 -40 0 0 0.2 0.2 {}
T {and2_2 on bits 4 to 6, whose plates carry up to 2 pF} -300 820 0 0 0.2 0.2 {}
T {Half unit 15.6 fF (3.175 um square):
the kept code rounds to the nearest unit} 760 1500 0 0 0.2 0.2 {}
C {iopin.sym} -260 -100 0 0 {name=p1 lab=sum}
C {ipin.sym} -260 -70 0 0 {name=p2 lab=code0}
C {ipin.sym} -260 -40 0 0 {name=p3 lab=code1}
C {ipin.sym} -260 -10 0 0 {name=p4 lab=code2}
C {ipin.sym} -260 20 0 0 {name=p5 lab=code3}
C {ipin.sym} -260 50 0 0 {name=p6 lab=code4}
C {ipin.sym} -260 80 0 0 {name=p7 lab=code5}
C {ipin.sym} -260 110 0 0 {name=p8 lab=code6}
C {ipin.sym} -260 140 0 0 {name=p9 lab=half}
C {ipin.sym} -260 170 0 0 {name=p10 lab=p2d}
C {ipin.sym} -260 200 0 0 {name=p11 lab=p2d_n}
C {iopin.sym} -260 230 0 0 {name=p12 lab=vdda}
C {iopin.sym} -260 260 0 0 {name=p13 lab=vssa}
