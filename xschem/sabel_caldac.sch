v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration DAC: binary-weighted units on sum, each bit with its own driver} 0 -200 0 0 0.4 0.4 {}
T {Bits 0 to 5 weigh +1 to +32 units and are driven CR-like (high while p2d is high).
Bit 6 weighs -64 units and is driven CS-like, as is the half unit during a search.
A unit whose bit is low keeps its plate at vssa.} 0 -140 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 0 0 0 {name=XD0 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -60 -20 0 0 {name=l0 lab=code0}
C {lab_pin.sym} -60 20 0 0 {name=l1 lab=p2d}
C {lab_pin.sym} 60 0 0 1 {name=l2 lab=plate0}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CU0 model=cap_cmim w=4.51u l=4.51u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=sum}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=plate0}
C {sg13g2_pr/cap_cpara.sym} 100 200 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l5 lab=plate0}
C {lab_pin.sym} 100 230 0 0 {name=l6 lab=vssa}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 0 0 0 {name=XD1 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 240 -20 0 0 {name=l7 lab=code1}
C {lab_pin.sym} 240 20 0 0 {name=l8 lab=p2d}
C {lab_pin.sym} 360 0 0 1 {name=l9 lab=plate1}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CU1 model=cap_cmim w=4.51u l=4.51u m=2 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l10 lab=sum}
C {lab_pin.sym} 300 230 0 0 {name=l11 lab=plate1}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l12 lab=plate1}
C {lab_pin.sym} 400 230 0 0 {name=l13 lab=vssa}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 0 0 0 {name=XD2 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 540 -20 0 0 {name=l14 lab=code2}
C {lab_pin.sym} 540 20 0 0 {name=l15 lab=p2d}
C {lab_pin.sym} 660 0 0 1 {name=l16 lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CU2 model=cap_cmim w=4.51u l=4.51u m=4 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l17 lab=sum}
C {lab_pin.sym} 600 230 0 0 {name=l18 lab=plate2}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l19 lab=plate2}
C {lab_pin.sym} 700 230 0 0 {name=l20 lab=vssa}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 900 0 0 0 {name=XD3 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 840 -20 0 0 {name=l21 lab=code3}
C {lab_pin.sym} 840 20 0 0 {name=l22 lab=p2d}
C {lab_pin.sym} 960 0 0 1 {name=l23 lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CU3 model=cap_cmim w=4.51u l=4.51u m=8 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l24 lab=sum}
C {lab_pin.sym} 900 230 0 0 {name=l25 lab=plate3}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l26 lab=plate3}
C {lab_pin.sym} 1000 230 0 0 {name=l27 lab=vssa}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1200 0 0 0 {name=XD4 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 1140 -20 0 0 {name=l28 lab=code4}
C {lab_pin.sym} 1140 20 0 0 {name=l29 lab=p2d}
C {lab_pin.sym} 1260 0 0 1 {name=l30 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CU4 model=cap_cmim w=4.51u l=4.51u m=16 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l31 lab=sum}
C {lab_pin.sym} 1200 230 0 0 {name=l32 lab=plate4}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l33 lab=plate4}
C {lab_pin.sym} 1300 230 0 0 {name=l34 lab=vssa}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1500 0 0 0 {name=XD5 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 1440 -20 0 0 {name=l35 lab=code5}
C {lab_pin.sym} 1440 20 0 0 {name=l36 lab=p2d}
C {lab_pin.sym} 1560 0 0 1 {name=l37 lab=plate5}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=CU5 model=cap_cmim w=4.51u l=4.51u m=32 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l38 lab=sum}
C {lab_pin.sym} 1500 230 0 0 {name=l39 lab=plate5}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l40 lab=plate5}
C {lab_pin.sym} 1600 230 0 0 {name=l41 lab=vssa}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1800 0 0 0 {name=XD6 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 1740 -20 0 0 {name=l42 lab=code6}
C {lab_pin.sym} 1740 20 0 0 {name=l43 lab=p2d_n}
C {lab_pin.sym} 1860 0 0 1 {name=l44 lab=plate6}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CU6 model=cap_cmim w=4.51u l=4.51u m=64 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l45 lab=sum}
C {lab_pin.sym} 1800 230 0 0 {name=l46 lab=plate6}
C {sg13g2_pr/cap_cpara.sym} 1900 200 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l47 lab=plate6}
C {lab_pin.sym} 1900 230 0 0 {name=l48 lab=vssa}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2100 0 0 0 {name=XD7 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 2040 -20 0 0 {name=l49 lab=half}
C {lab_pin.sym} 2040 20 0 0 {name=l50 lab=p2d_n}
C {lab_pin.sym} 2160 0 0 1 {name=l51 lab=plate_half}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CHALF model=cap_cmim w=3.175u l=3.175u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l52 lab=sum}
C {lab_pin.sym} 2100 230 0 0 {name=l53 lab=plate_half}
C {sg13g2_pr/cap_cpara.sym} 2200 200 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l54 lab=plate_half}
C {lab_pin.sym} 2200 230 0 0 {name=l55 lab=vssa}
T {Unit 31.25 fF (4.51 um square), the same drawing as the CQ units.
m= only on the kit device, as 2^k parallel units of one bit.} 0 280 0 0 0.2 0.2 {}
T {Half unit 15.6 fF (3.175 um square): the kept code rounds to the nearest unit} 2100 280 0 0 0.2 0.2 {}
T {and2_2 on bits 4 to 6, whose plates carry up to 2 pF} 1200 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=sum}
C {ipin.sym} -300 30 0 0 {name=p2 lab=code0}
C {ipin.sym} -300 60 0 0 {name=p3 lab=code1}
C {ipin.sym} -300 90 0 0 {name=p4 lab=code2}
C {ipin.sym} -300 120 0 0 {name=p5 lab=code3}
C {ipin.sym} -300 150 0 0 {name=p6 lab=code4}
C {ipin.sym} -300 180 0 0 {name=p7 lab=code5}
C {ipin.sym} -300 210 0 0 {name=p8 lab=code6}
C {ipin.sym} -300 240 0 0 {name=p9 lab=half}
C {ipin.sym} -300 270 0 0 {name=p10 lab=p2d}
C {ipin.sym} -300 300 0 0 {name=p11 lab=p2d_n}
C {iopin.sym} -300 330 0 0 {name=p12 lab=vdda}
C {iopin.sym} -300 360 0 0 {name=p13 lab=vssa}
