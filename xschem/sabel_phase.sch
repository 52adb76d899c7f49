v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-phase non-overlapping clock generator with sampling switch lines and strobe} 0 -300 0 0 0.4 0.4 {}
T {Clock gate and en delay} 0 -160 0 0 0.3 0.3 {}
T {Logic gates use 0.3u nmos at L=0.13u and pmos at L=0.25u, which leaks a sixth of a minimum-length one.
The delay chains use weak inverters with long pmos, so that every node switches with a gate edge and never with an RC ramp.
Their nmos stay at 0.15u/0.13u because long nmos leak more at the fast corner.
The six stages to en_dl_n (pmos 0.15u/3u) take longer than an early en takes to reach the falling clk edge,
so p1 and the strobe wait for the wake-up.} 0 -115 0 0 0.2 0.2 {}
T {Phase 1 gate, buffers and delay} 0 840 0 0 0.3 0.3 {}
T {p1 = NOR3(ck_n, p2x, en_dl_n). The pmos of the 3-high stack are 2u, twice those of a two-input gate.
Each line is driven by a 0.8u first stage and a 2.5u/1u driver, for edges under 2 ns at the slow corner into 150 fF of switch gates and line.
The four weak inverters to p1x (pmos 0.15u/2.3u) hold p2 off and set the non-overlap, at least 2 ns at ff, 0 C and 1.32 V.} 0 885 0 0 0.2 0.2 {}
T {Phase 2 gate, buffers, delay and p2d buffers} 0 1840 0 0 0.3 0.3 {}
T {p2 = NOT((c AND std) OR p1x OR en_n). The gate and the buffers are sized as in phase 1, and p2d carries 200 fF of plate logic and line.
The four weak inverters to p2x hold p1 off for the same non-overlap, and p2x drives p2d and p2d_n through a buffer pair of their own.} 0 1885 0 0 0.2 0.2 {}
T {Sampling switch lines} 0 2840 0 0 0.3 0.3 {}
T {samp = en ? NOT(c OR p2d_h) : 1. With en low the sampling switch is held closed, so the hold capacitors have a DC path in power-down.
MGSNE is in series with both pull-downs, and twice their width keeps the stack at two thirds of one pull-down.
The 1u/0.4u drivers carry 50 fF of comparator switch and line. sd follows samp_g through two weak inverters (pmos 0.15u/2u).} 0 2885 0 0 0.2 0.2 {}
T {Strobe latch and delay} 0 3840 0 0 0.3 0.3 {}
T {Set-reset latch of two NOR gates. The delayed samp fall sets it while clk is high, and the delayed samp rise clears it.
Gates are sized as the phase gates, and the 1u/0.4u driver carries 50 fF of comparator tail and line.
std follows strobe_g through two weak inverters (pmos 0.15u/2u) and ends p2.} 0 3885 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 4940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MCKPB l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 100 0 0 {name=MCKPA l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l1 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 480 0 0 {name=MCKNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 480 0 1 {name=l2 lab=vssa}
C {lab_pin.sym} 380 480 0 0 {name=l3 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=MCKNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 60 350 0 0 {name=p1 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=MCP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 570 350 0 0 {name=l4 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 820 350 0 1 {name=l5 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 100 0 0 {name=MENP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 600 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 940 350 0 0 {name=p2 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=MDEND1P l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 600 0 0 {name=MDEND1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MDEND2P l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MDEND2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1470 350 0 0 {name=l6 sig_type=std_logic lab=end1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 100 0 0 {name=MDEND3P l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 600 0 0 {name=MDEND3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1710 350 0 0 {name=l7 sig_type=std_logic lab=end2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 100 0 0 {name=MDEND4P l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MDEND4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1950 350 0 0 {name=l8 sig_type=std_logic lab=end3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 100 0 0 {name=MDEND5P l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 600 0 0 {name=MDEND5N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2190 350 0 0 {name=l9 sig_type=std_logic lab=end4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 100 0 0 {name=MDEND6P l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 600 0 0 {name=MDEND6N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2430 350 0 0 {name=l10 sig_type=std_logic lab=end5}
C {lab_wire.sym} 1200 350 0 0 {name=l11 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2660 350 0 1 {name=l12 lab=en_dl_n}
C {iopin.sym} 0 0 2 0 {name=p3 lab=vdda}
C {iopin.sym} 0 700 2 0 {name=p4 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MG1PA l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1100 0 0 {name=l13 lab=ck_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1220 0 0 {name=MG1PB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 140 1220 0 0 {name=l15 lab=p2x}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1340 0 0 {name=MG1PC l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1340 0 1 {name=l16 lab=vdda}
C {lab_pin.sym} 140 1340 0 0 {name=l17 lab=en_dl_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MG1NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1600 0 0 {name=l18 lab=ck_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1600 0 0 {name=MG1NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1600 0 0 {name=l19 lab=p2x}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MG1NC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1600 0 0 {name=l20 lab=en_dl_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=MP1HP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MP1HN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1100 0 0 {name=MP1AP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MP1AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1140 1350 0 0 {name=l21 sig_type=std_logic lab=p1_h}
C {opin.sym} 1400 1350 0 0 {name=p5 lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 1100 0 0 {name=MP1KP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1600 0 0 {name=MP1KN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 0 {name=l22 lab=p1_h}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1100 0 0 {name=MP1BP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1600 0 0 {name=MP1BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1860 1350 0 0 {name=l23 sig_type=std_logic lab=p1_k}
C {opin.sym} 2120 1350 0 0 {name=p6 lab=p1_n}
C {lab_wire.sym} 900 1480 0 0 {name=l24 sig_type=std_logic lab=p1_g}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 1100 0 0 {name=MDP1D1P l=2.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 1600 0 0 {name=MDP1D1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 1100 0 0 {name=MDP1D2P l=2.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1600 0 0 {name=MDP1D2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2530 1350 0 0 {name=l25 sig_type=std_logic lab=p1d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1100 0 0 {name=MDP1D3P l=2.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1600 0 0 {name=MDP1D3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2770 1350 0 0 {name=l26 sig_type=std_logic lab=p1d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 1100 0 0 {name=MDP1D4P l=2.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1600 0 0 {name=MDP1D4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3010 1350 0 0 {name=l27 sig_type=std_logic lab=p1d3}
C {lab_pin.sym} 2320 1350 0 0 {name=l28 lab=p1_g}
C {lab_pin.sym} 3240 1350 0 1 {name=l29 lab=p1x}
C {lab_pin.sym} 0 1000 0 0 {name=l30 lab=vdda}
C {lab_pin.sym} 0 1700 0 0 {name=l31 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2100 0 0 {name=MG2PA1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2100 0 0 {name=l32 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2100 0 0 {name=MG2PA2 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l33 lab=std}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2220 0 0 {name=MG2PB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 2220 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 380 2220 0 0 {name=l35 lab=p1x}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2340 0 0 {name=MG2PC l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 2340 0 1 {name=l36 lab=vdda}
C {lab_pin.sym} 380 2340 0 0 {name=l37 lab=en_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2490 0 0 {name=MG2NA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 2490 0 1 {name=l38 lab=vssa}
C {lab_pin.sym} 380 2490 0 0 {name=l39 lab=c}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2600 0 0 {name=MG2NA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2600 0 0 {name=l40 lab=std}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2600 0 0 {name=MG2NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2600 0 0 {name=l41 lab=p1x}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2600 0 0 {name=MG2NC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2600 0 0 {name=l42 lab=en_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2100 0 0 {name=MP2HP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2600 0 0 {name=MP2HN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 2100 0 0 {name=MP2AP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 2600 0 0 {name=MP2AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1420 2350 0 0 {name=l43 sig_type=std_logic lab=p2_h}
C {opin.sym} 1680 2350 0 0 {name=p7 lab=p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=MP2KP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2600 0 0 {name=MP2KN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2350 0 0 {name=l44 lab=p2_h}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2100 0 0 {name=MP2BP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2600 0 0 {name=MP2BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2140 2350 0 0 {name=l45 sig_type=std_logic lab=p2_k}
C {opin.sym} 2400 2350 0 0 {name=p8 lab=p2_n}
C {lab_wire.sym} 1180 2430 0 0 {name=l46 sig_type=std_logic lab=p2_g}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2100 0 0 {name=MDP2D1P l=2.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2600 0 0 {name=MDP2D1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 2100 0 0 {name=MDP2D2P l=2.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 2600 0 0 {name=MDP2D2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2810 2350 0 0 {name=l47 sig_type=std_logic lab=p2d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 2100 0 0 {name=MDP2D3P l=2.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 2600 0 0 {name=MDP2D3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3050 2350 0 0 {name=l48 sig_type=std_logic lab=p2d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 2100 0 0 {name=MDP2D4P l=2.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 2600 0 0 {name=MDP2D4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3290 2350 0 0 {name=l49 sig_type=std_logic lab=p2d3}
C {lab_pin.sym} 2600 2350 0 0 {name=l50 lab=p2_g}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 2100 0 0 {name=MP2DHP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 2600 0 0 {name=MP2DHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 2100 0 0 {name=MP2DAP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 2600 0 0 {name=MP2DAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3880 2350 0 0 {name=l51 sig_type=std_logic lab=p2d_h}
C {opin.sym} 4140 2350 0 0 {name=p9 lab=p2d}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 2100 0 0 {name=MP2DKP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 2600 0 0 {name=MP2DKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 2350 0 0 {name=l52 lab=p2d_h}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 2100 0 0 {name=MP2DBP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 2600 0 0 {name=MP2DBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4600 2350 0 0 {name=l53 sig_type=std_logic lab=p2d_k}
C {opin.sym} 4860 2350 0 0 {name=p10 lab=p2d_n}
C {lab_wire.sym} 3580 2350 0 0 {name=l54 sig_type=std_logic lab=p2x}
C {lab_pin.sym} 0 2000 0 0 {name=l55 lab=vdda}
C {lab_pin.sym} 0 2700 0 0 {name=l56 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3100 0 0 {name=MGSPA l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 3100 0 0 {name=l57 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3220 0 0 {name=MGSPB l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3220 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 140 3220 0 0 {name=l59 lab=p2d_h}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 3100 0 0 {name=MGSPE l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3100 0 0 {name=l60 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3480 0 0 {name=MGSNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 3480 0 1 {name=l61 lab=vssa}
C {lab_pin.sym} 380 3480 0 0 {name=l62 lab=c}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3480 0 0 {name=MGSNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3480 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 700 3480 0 0 {name=l64 lab=p2d_h}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3600 0 0 {name=MGSNE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3600 0 0 {name=l65 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3100 0 0 {name=MSAHP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3600 0 0 {name=MSAHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3100 0 0 {name=MSAAP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3600 0 0 {name=MSAAN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1240 3350 0 0 {name=l66 sig_type=std_logic lab=samp_h}
C {opin.sym} 1500 3350 0 0 {name=p11 lab=samp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 3100 0 0 {name=MSAKP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3600 0 0 {name=MSAKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 3350 0 0 {name=l67 lab=samp_h}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 3100 0 0 {name=MSABP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 3600 0 0 {name=MSABN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1960 3350 0 0 {name=l68 sig_type=std_logic lab=samp_k}
C {opin.sym} 2220 3350 0 0 {name=p12 lab=samp_n}
C {lab_wire.sym} 1000 3330 0 0 {name=l69 sig_type=std_logic lab=samp_g}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 3100 0 0 {name=MDSD1P l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 3600 0 0 {name=MDSD1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 3100 0 0 {name=MDSD2P l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 3600 0 0 {name=MDSD2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2630 3350 0 0 {name=l70 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 2420 3350 0 0 {name=l71 lab=samp_g}
C {lab_pin.sym} 2860 3350 0 1 {name=l72 lab=sd}
C {lab_pin.sym} 0 3000 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 0 3700 0 0 {name=l74 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4100 0 0 {name=MGXPA l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 4100 0 0 {name=l75 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4220 0 0 {name=MGXPB l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4220 0 1 {name=l76 lab=vdda}
C {lab_pin.sym} 140 4220 0 0 {name=l77 lab=strobe_g}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4600 0 0 {name=MGXNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 4600 0 0 {name=l78 lab=c}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 4600 0 0 {name=MGXNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 4600 0 0 {name=l79 lab=strobe_g}
C {lab_pin.sym} 560 4480 0 1 {name=l80 lab=strobe_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4100 0 0 {name=MGTPA l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 4100 0 0 {name=l81 lab=sd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4220 0 0 {name=MGTPB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4220 0 1 {name=l82 lab=vdda}
C {lab_pin.sym} 740 4220 0 0 {name=l83 lab=en_dl_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4340 0 0 {name=MGTPC l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4340 0 1 {name=l84 lab=vdda}
C {lab_pin.sym} 740 4340 0 0 {name=l85 lab=strobe_x}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4600 0 0 {name=MGTNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4600 0 0 {name=l86 lab=sd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 4600 0 0 {name=MGTNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 4600 0 0 {name=l87 lab=en_dl_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 4600 0 0 {name=MGTNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 4600 0 0 {name=l88 lab=strobe_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 4100 0 0 {name=MSTHP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 4600 0 0 {name=MSTHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1470 4480 0 0 {name=l89 sig_type=std_logic lab=strobe_g}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 4100 0 0 {name=MSTAP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 4600 0 0 {name=MSTAN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1780 4350 0 0 {name=l90 sig_type=std_logic lab=strobe_h}
C {opin.sym} 2040 4350 0 0 {name=p13 lab=strobe}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 4100 0 0 {name=MDSTD1P l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 4600 0 0 {name=MDSTD1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 4100 0 0 {name=MDSTD2P l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 4600 0 0 {name=MDSTD2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2450 4350 0 0 {name=l91 sig_type=std_logic lab=std1}
C {lab_pin.sym} 2240 4350 0 0 {name=l92 lab=strobe_g}
C {lab_pin.sym} 2680 4350 0 1 {name=l93 lab=std}
C {lab_pin.sym} 0 4000 0 0 {name=l94 lab=vdda}
C {lab_pin.sym} 0 4700 0 0 {name=l95 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 5100 0 0 {name=CWP1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 300 5040 0 0 {name=l96 lab=p1}
C {sg13g2_pr/cap_cpara.sym} 600 5100 0 0 {name=CWP1N model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 600 5040 0 0 {name=l97 lab=p1_n}
C {sg13g2_pr/cap_cpara.sym} 900 5100 0 0 {name=CWP2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 900 5040 0 0 {name=l98 lab=p2}
C {sg13g2_pr/cap_cpara.sym} 1200 5100 0 0 {name=CWP2N model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1200 5040 0 0 {name=l99 lab=p2_n}
C {sg13g2_pr/cap_cpara.sym} 1500 5100 0 0 {name=CWP2D model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1500 5040 0 0 {name=l100 lab=p2d}
C {sg13g2_pr/cap_cpara.sym} 1800 5100 0 0 {name=CWP2DN model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1800 5040 0 0 {name=l101 lab=p2d_n}
C {sg13g2_pr/cap_cpara.sym} 2100 5100 0 0 {name=CWSAMP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 5040 0 0 {name=l102 lab=samp}
C {sg13g2_pr/cap_cpara.sym} 2400 5100 0 0 {name=CWSAMPN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 5040 0 0 {name=l103 lab=samp_n}
C {sg13g2_pr/cap_cpara.sym} 2700 5100 0 0 {name=CWSTROBE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2700 5040 0 0 {name=l104 lab=strobe}
C {lab_pin.sym} 100 5200 0 0 {name=l105 lab=vssa}
N 220 0 220 70 {}
N 220 70 220 100 {}
N 460 0 460 70 {}
N 460 70 460 100 {}
N 380 100 420 100 {}
N 460 480 560 480 {}
N 380 480 420 480 {}
N 460 630 460 700 {}
N 460 600 460 630 {}
N 460 510 460 570 {}
N 220 130 220 200 {}
N 220 200 460 200 {}
N 460 130 460 200 {}
N 460 200 460 350 {}
N 460 350 460 450 {}
N 160 100 180 100 {}
N 160 100 160 350 {}
N 160 350 160 600 {}
N 160 600 420 600 {}
N 60 350 160 350 {}
N 740 0 740 70 {}
N 740 70 740 100 {}
N 740 630 740 700 {}
N 740 600 740 630 {}
N 740 130 740 350 {}
N 740 350 740 570 {}
N 680 100 700 100 {}
N 680 100 680 350 {}
N 680 350 680 600 {}
N 680 600 700 600 {}
N 460 350 570 350 {}
N 570 350 680 350 {}
N 740 350 820 350 {}
N 1080 0 1080 70 {}
N 1080 70 1080 100 {}
N 1080 630 1080 700 {}
N 1080 600 1080 630 {}
N 1080 130 1080 350 {}
N 1080 350 1080 570 {}
N 1020 100 1040 100 {}
N 1020 100 1020 350 {}
N 1020 350 1020 600 {}
N 1020 600 1040 600 {}
N 940 350 1020 350 {}
N 1380 0 1380 70 {}
N 1380 70 1380 100 {}
N 1380 630 1380 700 {}
N 1380 600 1380 630 {}
N 1380 130 1380 350 {}
N 1380 350 1380 570 {}
N 1320 100 1340 100 {}
N 1320 100 1320 350 {}
N 1320 350 1320 600 {}
N 1320 600 1340 600 {}
N 1620 0 1620 70 {}
N 1620 70 1620 100 {}
N 1620 630 1620 700 {}
N 1620 600 1620 630 {}
N 1620 130 1620 350 {}
N 1620 350 1620 570 {}
N 1560 100 1580 100 {}
N 1560 100 1560 350 {}
N 1560 350 1560 600 {}
N 1560 600 1580 600 {}
N 1380 350 1470 350 {}
N 1470 350 1560 350 {}
N 1860 0 1860 70 {}
N 1860 70 1860 100 {}
N 1860 630 1860 700 {}
N 1860 600 1860 630 {}
N 1860 130 1860 350 {}
N 1860 350 1860 570 {}
N 1800 100 1820 100 {}
N 1800 100 1800 350 {}
N 1800 350 1800 600 {}
N 1800 600 1820 600 {}
N 1620 350 1710 350 {}
N 1710 350 1800 350 {}
N 2100 0 2100 70 {}
N 2100 70 2100 100 {}
N 2100 630 2100 700 {}
N 2100 600 2100 630 {}
N 2100 130 2100 350 {}
N 2100 350 2100 570 {}
N 2040 100 2060 100 {}
N 2040 100 2040 350 {}
N 2040 350 2040 600 {}
N 2040 600 2060 600 {}
N 1860 350 1950 350 {}
N 1950 350 2040 350 {}
N 2340 0 2340 70 {}
N 2340 70 2340 100 {}
N 2340 630 2340 700 {}
N 2340 600 2340 630 {}
N 2340 130 2340 350 {}
N 2340 350 2340 570 {}
N 2280 100 2300 100 {}
N 2280 100 2280 350 {}
N 2280 350 2280 600 {}
N 2280 600 2300 600 {}
N 2100 350 2190 350 {}
N 2190 350 2280 350 {}
N 2580 0 2580 70 {}
N 2580 70 2580 100 {}
N 2580 630 2580 700 {}
N 2580 600 2580 630 {}
N 2580 130 2580 350 {}
N 2580 350 2580 570 {}
N 2520 100 2540 100 {}
N 2520 100 2520 350 {}
N 2520 350 2520 600 {}
N 2520 600 2540 600 {}
N 2340 350 2430 350 {}
N 2430 350 2520 350 {}
N 1080 350 1200 350 {}
N 1200 350 1320 350 {}
N 2580 350 2660 350 {}
N 0 0 220 0 {}
N 220 0 460 0 {}
N 460 0 740 0 {}
N 740 0 1080 0 {}
N 1080 0 1380 0 {}
N 1380 0 1620 0 {}
N 1620 0 1860 0 {}
N 1860 0 2100 0 {}
N 2100 0 2340 0 {}
N 2340 0 2580 0 {}
N 0 700 460 700 {}
N 460 700 740 700 {}
N 740 700 1080 700 {}
N 1080 700 1380 700 {}
N 1380 700 1620 700 {}
N 1620 700 1860 700 {}
N 1860 700 2100 700 {}
N 2100 700 2340 700 {}
N 2340 700 2580 700 {}
N 220 1000 220 1070 {}
N 220 1070 220 1100 {}
N 140 1100 180 1100 {}
N 220 1130 220 1190 {}
N 220 1220 320 1220 {}
N 140 1220 180 1220 {}
N 220 1250 220 1310 {}
N 220 1340 320 1340 {}
N 140 1340 180 1340 {}
N 220 1370 220 1480 {}
N 220 1630 220 1700 {}
N 220 1600 220 1630 {}
N 140 1600 180 1600 {}
N 220 1480 220 1570 {}
N 480 1630 480 1700 {}
N 480 1600 480 1630 {}
N 400 1600 440 1600 {}
N 480 1480 480 1570 {}
N 740 1630 740 1700 {}
N 740 1600 740 1630 {}
N 660 1600 700 1600 {}
N 740 1480 740 1570 {}
N 220 1480 480 1480 {}
N 480 1480 740 1480 {}
N 1020 1000 1020 1070 {}
N 1020 1070 1020 1100 {}
N 1020 1630 1020 1700 {}
N 1020 1600 1020 1630 {}
N 1020 1130 1020 1350 {}
N 1020 1350 1020 1570 {}
N 960 1100 980 1100 {}
N 960 1100 960 1480 {}
N 960 1480 960 1600 {}
N 960 1600 980 1600 {}
N 740 1480 900 1480 {}
N 900 1480 960 1480 {}
N 1320 1000 1320 1070 {}
N 1320 1070 1320 1100 {}
N 1320 1630 1320 1700 {}
N 1320 1600 1320 1630 {}
N 1320 1130 1320 1350 {}
N 1320 1350 1320 1570 {}
N 1260 1100 1280 1100 {}
N 1260 1100 1260 1350 {}
N 1260 1350 1260 1600 {}
N 1260 1600 1280 1600 {}
N 1020 1350 1140 1350 {}
N 1140 1350 1260 1350 {}
N 1320 1350 1400 1350 {}
N 1740 1000 1740 1070 {}
N 1740 1070 1740 1100 {}
N 1740 1630 1740 1700 {}
N 1740 1600 1740 1630 {}
N 1740 1130 1740 1350 {}
N 1740 1350 1740 1570 {}
N 1680 1100 1700 1100 {}
N 1680 1100 1680 1350 {}
N 1680 1350 1680 1600 {}
N 1680 1600 1700 1600 {}
N 1620 1350 1680 1350 {}
N 2040 1000 2040 1070 {}
N 2040 1070 2040 1100 {}
N 2040 1630 2040 1700 {}
N 2040 1600 2040 1630 {}
N 2040 1130 2040 1350 {}
N 2040 1350 2040 1570 {}
N 1980 1100 2000 1100 {}
N 1980 1100 1980 1350 {}
N 1980 1350 1980 1600 {}
N 1980 1600 2000 1600 {}
N 1740 1350 1860 1350 {}
N 1860 1350 1980 1350 {}
N 2040 1350 2120 1350 {}
N 2440 1000 2440 1070 {}
N 2440 1070 2440 1100 {}
N 2440 1630 2440 1700 {}
N 2440 1600 2440 1630 {}
N 2440 1130 2440 1350 {}
N 2440 1350 2440 1570 {}
N 2380 1100 2400 1100 {}
N 2380 1100 2380 1350 {}
N 2380 1350 2380 1600 {}
N 2380 1600 2400 1600 {}
N 2680 1000 2680 1070 {}
N 2680 1070 2680 1100 {}
N 2680 1630 2680 1700 {}
N 2680 1600 2680 1630 {}
N 2680 1130 2680 1350 {}
N 2680 1350 2680 1570 {}
N 2620 1100 2640 1100 {}
N 2620 1100 2620 1350 {}
N 2620 1350 2620 1600 {}
N 2620 1600 2640 1600 {}
N 2440 1350 2530 1350 {}
N 2530 1350 2620 1350 {}
N 2920 1000 2920 1070 {}
N 2920 1070 2920 1100 {}
N 2920 1630 2920 1700 {}
N 2920 1600 2920 1630 {}
N 2920 1130 2920 1350 {}
N 2920 1350 2920 1570 {}
N 2860 1100 2880 1100 {}
N 2860 1100 2860 1350 {}
N 2860 1350 2860 1600 {}
N 2860 1600 2880 1600 {}
N 2680 1350 2770 1350 {}
N 2770 1350 2860 1350 {}
N 3160 1000 3160 1070 {}
N 3160 1070 3160 1100 {}
N 3160 1630 3160 1700 {}
N 3160 1600 3160 1630 {}
N 3160 1130 3160 1350 {}
N 3160 1350 3160 1570 {}
N 3100 1100 3120 1100 {}
N 3100 1100 3100 1350 {}
N 3100 1350 3100 1600 {}
N 3100 1600 3120 1600 {}
N 2920 1350 3010 1350 {}
N 3010 1350 3100 1350 {}
N 2320 1350 2380 1350 {}
N 3160 1350 3240 1350 {}
N 0 1000 220 1000 {}
N 220 1000 1020 1000 {}
N 1020 1000 1320 1000 {}
N 1320 1000 1740 1000 {}
N 1740 1000 2040 1000 {}
N 2040 1000 2440 1000 {}
N 2440 1000 2680 1000 {}
N 2680 1000 2920 1000 {}
N 2920 1000 3160 1000 {}
N 0 1700 220 1700 {}
N 220 1700 480 1700 {}
N 480 1700 740 1700 {}
N 740 1700 1020 1700 {}
N 1020 1700 1320 1700 {}
N 1320 1700 1740 1700 {}
N 1740 1700 2040 1700 {}
N 2040 1700 2440 1700 {}
N 2440 1700 2680 1700 {}
N 2680 1700 2920 1700 {}
N 2920 1700 3160 1700 {}
N 220 2000 220 2070 {}
N 220 2070 220 2100 {}
N 140 2100 180 2100 {}
N 460 2000 460 2070 {}
N 460 2070 460 2100 {}
N 380 2100 420 2100 {}
N 220 2130 220 2160 {}
N 220 2160 460 2160 {}
N 460 2130 460 2160 {}
N 460 2160 460 2190 {}
N 460 2220 560 2220 {}
N 380 2220 420 2220 {}
N 460 2250 460 2310 {}
N 460 2340 560 2340 {}
N 380 2340 420 2340 {}
N 460 2370 460 2430 {}
N 460 2520 460 2570 {}
N 460 2490 560 2490 {}
N 380 2490 420 2490 {}
N 460 2630 460 2700 {}
N 460 2600 460 2630 {}
N 380 2600 420 2600 {}
N 460 2430 460 2460 {}
N 740 2630 740 2700 {}
N 740 2600 740 2630 {}
N 660 2600 700 2600 {}
N 740 2430 740 2570 {}
N 1000 2630 1000 2700 {}
N 1000 2600 1000 2630 {}
N 920 2600 960 2600 {}
N 1000 2430 1000 2570 {}
N 460 2430 740 2430 {}
N 740 2430 1000 2430 {}
N 1300 2000 1300 2070 {}
N 1300 2070 1300 2100 {}
N 1300 2630 1300 2700 {}
N 1300 2600 1300 2630 {}
N 1300 2130 1300 2350 {}
N 1300 2350 1300 2570 {}
N 1240 2100 1260 2100 {}
N 1240 2100 1240 2430 {}
N 1240 2430 1240 2600 {}
N 1240 2600 1260 2600 {}
N 1000 2430 1180 2430 {}
N 1180 2430 1240 2430 {}
N 1600 2000 1600 2070 {}
N 1600 2070 1600 2100 {}
N 1600 2630 1600 2700 {}
N 1600 2600 1600 2630 {}
N 1600 2130 1600 2350 {}
N 1600 2350 1600 2570 {}
N 1540 2100 1560 2100 {}
N 1540 2100 1540 2350 {}
N 1540 2350 1540 2600 {}
N 1540 2600 1560 2600 {}
N 1300 2350 1420 2350 {}
N 1420 2350 1540 2350 {}
N 1600 2350 1680 2350 {}
N 2020 2000 2020 2070 {}
N 2020 2070 2020 2100 {}
N 2020 2630 2020 2700 {}
N 2020 2600 2020 2630 {}
N 2020 2130 2020 2350 {}
N 2020 2350 2020 2570 {}
N 1960 2100 1980 2100 {}
N 1960 2100 1960 2350 {}
N 1960 2350 1960 2600 {}
N 1960 2600 1980 2600 {}
N 1900 2350 1960 2350 {}
N 2320 2000 2320 2070 {}
N 2320 2070 2320 2100 {}
N 2320 2630 2320 2700 {}
N 2320 2600 2320 2630 {}
N 2320 2130 2320 2350 {}
N 2320 2350 2320 2570 {}
N 2260 2100 2280 2100 {}
N 2260 2100 2260 2350 {}
N 2260 2350 2260 2600 {}
N 2260 2600 2280 2600 {}
N 2020 2350 2140 2350 {}
N 2140 2350 2260 2350 {}
N 2320 2350 2400 2350 {}
N 2720 2000 2720 2070 {}
N 2720 2070 2720 2100 {}
N 2720 2630 2720 2700 {}
N 2720 2600 2720 2630 {}
N 2720 2130 2720 2350 {}
N 2720 2350 2720 2570 {}
N 2660 2100 2680 2100 {}
N 2660 2100 2660 2350 {}
N 2660 2350 2660 2600 {}
N 2660 2600 2680 2600 {}
N 2960 2000 2960 2070 {}
N 2960 2070 2960 2100 {}
N 2960 2630 2960 2700 {}
N 2960 2600 2960 2630 {}
N 2960 2130 2960 2350 {}
N 2960 2350 2960 2570 {}
N 2900 2100 2920 2100 {}
N 2900 2100 2900 2350 {}
N 2900 2350 2900 2600 {}
N 2900 2600 2920 2600 {}
N 2720 2350 2810 2350 {}
N 2810 2350 2900 2350 {}
N 3200 2000 3200 2070 {}
N 3200 2070 3200 2100 {}
N 3200 2630 3200 2700 {}
N 3200 2600 3200 2630 {}
N 3200 2130 3200 2350 {}
N 3200 2350 3200 2570 {}
N 3140 2100 3160 2100 {}
N 3140 2100 3140 2350 {}
N 3140 2350 3140 2600 {}
N 3140 2600 3160 2600 {}
N 2960 2350 3050 2350 {}
N 3050 2350 3140 2350 {}
N 3440 2000 3440 2070 {}
N 3440 2070 3440 2100 {}
N 3440 2630 3440 2700 {}
N 3440 2600 3440 2630 {}
N 3440 2130 3440 2350 {}
N 3440 2350 3440 2570 {}
N 3380 2100 3400 2100 {}
N 3380 2100 3380 2350 {}
N 3380 2350 3380 2600 {}
N 3380 2600 3400 2600 {}
N 3200 2350 3290 2350 {}
N 3290 2350 3380 2350 {}
N 2600 2350 2660 2350 {}
N 3760 2000 3760 2070 {}
N 3760 2070 3760 2100 {}
N 3760 2630 3760 2700 {}
N 3760 2600 3760 2630 {}
N 3760 2130 3760 2350 {}
N 3760 2350 3760 2570 {}
N 3700 2100 3720 2100 {}
N 3700 2100 3700 2350 {}
N 3700 2350 3700 2600 {}
N 3700 2600 3720 2600 {}
N 3440 2350 3580 2350 {}
N 3580 2350 3700 2350 {}
N 4060 2000 4060 2070 {}
N 4060 2070 4060 2100 {}
N 4060 2630 4060 2700 {}
N 4060 2600 4060 2630 {}
N 4060 2130 4060 2350 {}
N 4060 2350 4060 2570 {}
N 4000 2100 4020 2100 {}
N 4000 2100 4000 2350 {}
N 4000 2350 4000 2600 {}
N 4000 2600 4020 2600 {}
N 3760 2350 3880 2350 {}
N 3880 2350 4000 2350 {}
N 4060 2350 4140 2350 {}
N 4480 2000 4480 2070 {}
N 4480 2070 4480 2100 {}
N 4480 2630 4480 2700 {}
N 4480 2600 4480 2630 {}
N 4480 2130 4480 2350 {}
N 4480 2350 4480 2570 {}
N 4420 2100 4440 2100 {}
N 4420 2100 4420 2350 {}
N 4420 2350 4420 2600 {}
N 4420 2600 4440 2600 {}
N 4360 2350 4420 2350 {}
N 4780 2000 4780 2070 {}
N 4780 2070 4780 2100 {}
N 4780 2630 4780 2700 {}
N 4780 2600 4780 2630 {}
N 4780 2130 4780 2350 {}
N 4780 2350 4780 2570 {}
N 4720 2100 4740 2100 {}
N 4720 2100 4720 2350 {}
N 4720 2350 4720 2600 {}
N 4720 2600 4740 2600 {}
N 4480 2350 4600 2350 {}
N 4600 2350 4720 2350 {}
N 4780 2350 4860 2350 {}
N 0 2000 220 2000 {}
N 220 2000 460 2000 {}
N 460 2000 1300 2000 {}
N 1300 2000 1600 2000 {}
N 1600 2000 2020 2000 {}
N 2020 2000 2320 2000 {}
N 2320 2000 2720 2000 {}
N 2720 2000 2960 2000 {}
N 2960 2000 3200 2000 {}
N 3200 2000 3440 2000 {}
N 3440 2000 3760 2000 {}
N 3760 2000 4060 2000 {}
N 4060 2000 4480 2000 {}
N 4480 2000 4780 2000 {}
N 4780 2000 4800 2000 {}
N 0 2700 460 2700 {}
N 460 2700 740 2700 {}
N 740 2700 1000 2700 {}
N 1000 2700 1300 2700 {}
N 1300 2700 1600 2700 {}
N 1600 2700 2020 2700 {}
N 2020 2700 2320 2700 {}
N 2320 2700 2720 2700 {}
N 2720 2700 2960 2700 {}
N 2960 2700 3200 2700 {}
N 3200 2700 3440 2700 {}
N 3440 2700 3760 2700 {}
N 3760 2700 4060 2700 {}
N 4060 2700 4480 2700 {}
N 4480 2700 4780 2700 {}
N 4780 2700 4800 2700 {}
N 220 3000 220 3070 {}
N 220 3070 220 3100 {}
N 140 3100 180 3100 {}
N 220 3130 220 3190 {}
N 220 3220 320 3220 {}
N 140 3220 180 3220 {}
N 220 3250 220 3330 {}
N 460 3000 460 3070 {}
N 460 3070 460 3100 {}
N 380 3100 420 3100 {}
N 460 3510 460 3540 {}
N 460 3480 560 3480 {}
N 380 3480 420 3480 {}
N 780 3510 780 3540 {}
N 780 3480 880 3480 {}
N 700 3480 740 3480 {}
N 780 3630 780 3700 {}
N 780 3600 780 3630 {}
N 700 3600 740 3600 {}
N 460 3130 460 3330 {}
N 460 3330 460 3450 {}
N 780 3330 780 3450 {}
N 460 3540 780 3540 {}
N 780 3540 780 3570 {}
N 220 3330 460 3330 {}
N 460 3330 780 3330 {}
N 1120 3000 1120 3070 {}
N 1120 3070 1120 3100 {}
N 1120 3630 1120 3700 {}
N 1120 3600 1120 3630 {}
N 1120 3130 1120 3350 {}
N 1120 3350 1120 3570 {}
N 1060 3100 1080 3100 {}
N 1060 3100 1060 3330 {}
N 1060 3330 1060 3600 {}
N 1060 3600 1080 3600 {}
N 780 3330 1000 3330 {}
N 1000 3330 1060 3330 {}
N 1420 3000 1420 3070 {}
N 1420 3070 1420 3100 {}
N 1420 3630 1420 3700 {}
N 1420 3600 1420 3630 {}
N 1420 3130 1420 3350 {}
N 1420 3350 1420 3570 {}
N 1360 3100 1380 3100 {}
N 1360 3100 1360 3350 {}
N 1360 3350 1360 3600 {}
N 1360 3600 1380 3600 {}
N 1120 3350 1240 3350 {}
N 1240 3350 1360 3350 {}
N 1420 3350 1500 3350 {}
N 1840 3000 1840 3070 {}
N 1840 3070 1840 3100 {}
N 1840 3630 1840 3700 {}
N 1840 3600 1840 3630 {}
N 1840 3130 1840 3350 {}
N 1840 3350 1840 3570 {}
N 1780 3100 1800 3100 {}
N 1780 3100 1780 3350 {}
N 1780 3350 1780 3600 {}
N 1780 3600 1800 3600 {}
N 1720 3350 1780 3350 {}
N 2140 3000 2140 3070 {}
N 2140 3070 2140 3100 {}
N 2140 3630 2140 3700 {}
N 2140 3600 2140 3630 {}
N 2140 3130 2140 3350 {}
N 2140 3350 2140 3570 {}
N 2080 3100 2100 3100 {}
N 2080 3100 2080 3350 {}
N 2080 3350 2080 3600 {}
N 2080 3600 2100 3600 {}
N 1840 3350 1960 3350 {}
N 1960 3350 2080 3350 {}
N 2140 3350 2220 3350 {}
N 2540 3000 2540 3070 {}
N 2540 3070 2540 3100 {}
N 2540 3630 2540 3700 {}
N 2540 3600 2540 3630 {}
N 2540 3130 2540 3350 {}
N 2540 3350 2540 3570 {}
N 2480 3100 2500 3100 {}
N 2480 3100 2480 3350 {}
N 2480 3350 2480 3600 {}
N 2480 3600 2500 3600 {}
N 2780 3000 2780 3070 {}
N 2780 3070 2780 3100 {}
N 2780 3630 2780 3700 {}
N 2780 3600 2780 3630 {}
N 2780 3130 2780 3350 {}
N 2780 3350 2780 3570 {}
N 2720 3100 2740 3100 {}
N 2720 3100 2720 3350 {}
N 2720 3350 2720 3600 {}
N 2720 3600 2740 3600 {}
N 2540 3350 2630 3350 {}
N 2630 3350 2720 3350 {}
N 2420 3350 2480 3350 {}
N 2780 3350 2860 3350 {}
N 0 3000 220 3000 {}
N 220 3000 460 3000 {}
N 460 3000 1120 3000 {}
N 1120 3000 1420 3000 {}
N 1420 3000 1840 3000 {}
N 1840 3000 2140 3000 {}
N 2140 3000 2540 3000 {}
N 2540 3000 2780 3000 {}
N 0 3700 780 3700 {}
N 780 3700 1120 3700 {}
N 1120 3700 1420 3700 {}
N 1420 3700 1840 3700 {}
N 1840 3700 2140 3700 {}
N 2140 3700 2540 3700 {}
N 2540 3700 2780 3700 {}
N 220 4000 220 4070 {}
N 220 4070 220 4100 {}
N 140 4100 180 4100 {}
N 220 4130 220 4190 {}
N 220 4220 320 4220 {}
N 140 4220 180 4220 {}
N 220 4250 220 4480 {}
N 220 4630 220 4700 {}
N 220 4600 220 4630 {}
N 140 4600 180 4600 {}
N 480 4630 480 4700 {}
N 480 4600 480 4630 {}
N 400 4600 440 4600 {}
N 220 4480 220 4570 {}
N 480 4480 480 4570 {}
N 220 4480 480 4480 {}
N 480 4480 560 4480 {}
N 820 4000 820 4070 {}
N 820 4070 820 4100 {}
N 740 4100 780 4100 {}
N 820 4130 820 4190 {}
N 820 4220 920 4220 {}
N 740 4220 780 4220 {}
N 820 4250 820 4310 {}
N 820 4340 920 4340 {}
N 740 4340 780 4340 {}
N 820 4370 820 4480 {}
N 820 4630 820 4700 {}
N 820 4600 820 4630 {}
N 740 4600 780 4600 {}
N 820 4480 820 4570 {}
N 1080 4630 1080 4700 {}
N 1080 4600 1080 4630 {}
N 1000 4600 1040 4600 {}
N 1080 4480 1080 4570 {}
N 1340 4630 1340 4700 {}
N 1340 4600 1340 4630 {}
N 1260 4600 1300 4600 {}
N 1340 4480 1340 4570 {}
N 820 4480 1080 4480 {}
N 1080 4480 1340 4480 {}
N 1660 4000 1660 4070 {}
N 1660 4070 1660 4100 {}
N 1660 4630 1660 4700 {}
N 1660 4600 1660 4630 {}
N 1660 4130 1660 4350 {}
N 1660 4350 1660 4570 {}
N 1600 4100 1620 4100 {}
N 1600 4100 1600 4480 {}
N 1600 4480 1600 4600 {}
N 1600 4600 1620 4600 {}
N 1340 4480 1470 4480 {}
N 1470 4480 1600 4480 {}
N 1960 4000 1960 4070 {}
N 1960 4070 1960 4100 {}
N 1960 4630 1960 4700 {}
N 1960 4600 1960 4630 {}
N 1960 4130 1960 4350 {}
N 1960 4350 1960 4570 {}
N 1900 4100 1920 4100 {}
N 1900 4100 1900 4350 {}
N 1900 4350 1900 4600 {}
N 1900 4600 1920 4600 {}
N 1660 4350 1780 4350 {}
N 1780 4350 1900 4350 {}
N 1960 4350 2040 4350 {}
N 2360 4000 2360 4070 {}
N 2360 4070 2360 4100 {}
N 2360 4630 2360 4700 {}
N 2360 4600 2360 4630 {}
N 2360 4130 2360 4350 {}
N 2360 4350 2360 4570 {}
N 2300 4100 2320 4100 {}
N 2300 4100 2300 4350 {}
N 2300 4350 2300 4600 {}
N 2300 4600 2320 4600 {}
N 2600 4000 2600 4070 {}
N 2600 4070 2600 4100 {}
N 2600 4630 2600 4700 {}
N 2600 4600 2600 4630 {}
N 2600 4130 2600 4350 {}
N 2600 4350 2600 4570 {}
N 2540 4100 2560 4100 {}
N 2540 4100 2540 4350 {}
N 2540 4350 2540 4600 {}
N 2540 4600 2560 4600 {}
N 2360 4350 2450 4350 {}
N 2450 4350 2540 4350 {}
N 2240 4350 2300 4350 {}
N 2600 4350 2680 4350 {}
N 0 4000 220 4000 {}
N 220 4000 820 4000 {}
N 820 4000 1660 4000 {}
N 1660 4000 1960 4000 {}
N 1960 4000 2360 4000 {}
N 2360 4000 2600 4000 {}
N 0 4700 220 4700 {}
N 220 4700 480 4700 {}
N 480 4700 820 4700 {}
N 820 4700 1080 4700 {}
N 1080 4700 1340 4700 {}
N 1340 4700 1660 4700 {}
N 1660 4700 1960 4700 {}
N 1960 4700 2360 4700 {}
N 2360 4700 2600 4700 {}
N 300 5040 300 5070 {}
N 300 5130 300 5200 {}
N 600 5040 600 5070 {}
N 600 5130 600 5200 {}
N 900 5040 900 5070 {}
N 900 5130 900 5200 {}
N 1200 5040 1200 5070 {}
N 1200 5130 1200 5200 {}
N 1500 5040 1500 5070 {}
N 1500 5130 1500 5200 {}
N 1800 5040 1800 5070 {}
N 1800 5130 1800 5200 {}
N 2100 5040 2100 5070 {}
N 2100 5130 2100 5200 {}
N 2400 5040 2400 5070 {}
N 2400 5130 2400 5200 {}
N 2700 5040 2700 5070 {}
N 2700 5130 2700 5200 {}
N 100 5200 300 5200 {}
N 300 5200 600 5200 {}
N 600 5200 900 5200 {}
N 900 5200 1200 5200 {}
N 1200 5200 1500 5200 {}
N 1500 5200 1800 5200 {}
N 1800 5200 2100 5200 {}
N 2100 5200 2400 5200 {}
N 2400 5200 2700 5200 {}
