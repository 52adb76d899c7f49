v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-phase non-overlapping generator with delayed phases, sampling and strobe} 0 -300 0 0 0.4 0.4 {}
T {Clock gated by en at the input, so nothing inside toggles with en low} 0 -80 0 0 0.25 0.25 {}
T {en delayed before it can release p1 or the strobe, so an en edge near a clk edge cannot cut a runt} 2060 -80 0 0 0.25 0.25 {}
T {Phase 1: clk high, after p2d has fallen} 0 920 0 0 0.25 0.25 {}
T {Phase 2: clk low, after p1d has fallen, ended by the delayed strobe} 0 1920 0 0 0.25 0.25 {}
T {Sampling switch: opens at the rising clk edge, closes after p2d has risen; held closed while en is low} 0 2920 0 0 0.25 0.25 {}
T {Strobe: set after the delayed samp fall while clk is high, cleared by the delayed samp rise} 0 3920 0 0 0.25 0.25 {}
T {Estimated wire loads of the phase lines} 200 4920 0 0 0.25 0.25 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 710 20 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 230 20 0 0 0.15 0.15 {}
T {en next to the output, so the toggling clk moves no charge from vdda} 820 460 0 0 0.15 0.15 {}
T {en next to the output, so the toggling clk moves no charge from vdda} 710 650 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1270 20 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 1270 650 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1790 20 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 1790 650 0 0 0.15 0.15 {}
T {about 80 kOhm: with 300 fF, some 15 ns at the fast corner} 2290 200 0 0 0.15 0.15 {}
T {300 fF} 2280 450 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 2830 20 0 0 0.15 0.15 {}
T {receiving inverter, switches near mid-rail} 2830 650 0 0 0.15 0.15 {}
T {3-high pmos stack, twice the width} 230 1020 0 0 0.15 0.15 {}
T {3-high pmos stack, twice the width} 340 1200 0 0 0.15 0.15 {}
T {3-high pmos stack, twice the width} 340 1320 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 280 1580 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 800 1580 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 1320 1580 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1810 1020 0 0 0.15 0.15 {}
T {first stage, a third of the driver} 1810 1650 0 0 0.15 0.15 {}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 2230 1020 0 0 0.15 0.15 {}
T {driver nmos: 150 fF of switch gates and line} 2230 1650 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 2650 1020 0 0 0.15 0.15 {}
T {first stage of the complement} 2650 1650 0 0 0.15 0.15 {}
T {driver pmos: as the true output} 3070 1020 0 0 0.15 0.15 {}
T {driver nmos: 150 fF of switch gates and line} 3070 1650 0 0 0.15 0.15 {}
T {40 kOhm: with 300 fF, above 5 ns at the fast corner} 3570 1200 0 0 0.15 0.15 {}
T {300 fF} 3560 1450 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 4110 1020 0 0 0.15 0.15 {}
T {receiving inverter, switches near mid-rail} 4110 1650 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 4530 1020 0 0 0.15 0.15 {}
T {first stage, a third of the driver} 4530 1650 0 0 0.15 0.15 {}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 4950 1020 0 0 0.15 0.15 {}
T {driver nmos: as p1} 4950 1650 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 5370 1020 0 0 0.15 0.15 {}
T {first stage of the complement} 5370 1650 0 0 0.15 0.15 {}
T {driver pmos: as the true output} 5790 1020 0 0 0.15 0.15 {}
T {driver nmos: as p1} 5790 1650 0 0 0.15 0.15 {}
T {3-high pmos stack, twice the width} 230 2020 0 0 0.15 0.15 {}
T {3-high pmos stack, twice the width} 750 2020 0 0 0.15 0.15 {}
T {3-high pmos stack, twice the width} 340 2200 0 0 0.15 0.15 {}
T {3-high pmos stack, twice the width} 340 2320 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 340 2460 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 230 2650 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 800 2580 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 1320 2580 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1810 2020 0 0 0.15 0.15 {}
T {first stage, a third of the driver} 1810 2650 0 0 0.15 0.15 {}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 2230 2020 0 0 0.15 0.15 {}
T {driver nmos: 150 fF of switch gates and line} 2230 2650 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 2650 2020 0 0 0.15 0.15 {}
T {first stage of the complement} 2650 2650 0 0 0.15 0.15 {}
T {driver pmos: as the true output} 3070 2020 0 0 0.15 0.15 {}
T {driver nmos: 150 fF of switch gates and line} 3070 2650 0 0 0.15 0.15 {}
T {40 kOhm: with 300 fF, above 5 ns at the fast corner} 3570 2200 0 0 0.15 0.15 {}
T {300 fF} 3560 2450 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 4110 2020 0 0 0.15 0.15 {}
T {receiving inverter, switches near mid-rail} 4110 2650 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 4530 2020 0 0 0.15 0.15 {}
T {first stage, a third of the driver} 4530 2650 0 0 0.15 0.15 {}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 4950 2020 0 0 0.15 0.15 {}
T {driver nmos: 200 fF of plate logic and line} 4950 2650 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 5370 2020 0 0 0.15 0.15 {}
T {first stage of the complement} 5370 2650 0 0 0.15 0.15 {}
T {driver pmos: as the true output} 5790 2020 0 0 0.15 0.15 {}
T {driver nmos: 200 fF of plate logic and line} 5790 2650 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 230 3020 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 340 3200 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 340 3460 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 860 3460 0 0 0.15 0.15 {}
T {en low closes the sampling switch, so the hold capacitors have a DC path in power-down and ngspice an operating point at ss and 0 C} 750 3020 0 0 0.15 0.15 {}
T {in series with both pull-downs; twice their width keeps the stack at two thirds of one pull-down} 280 3580 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 1470 3020 0 0 0.15 0.15 {}
T {first stage, a third of the driver} 1470 3650 0 0 0.15 0.15 {}
T {driver pmos: edge under 2 ns at the slow corner, L=0.25u for leakage} 1890 3020 0 0 0.15 0.15 {}
T {driver nmos: 50 fF of comparator switch and line} 1890 3650 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 2310 3020 0 0 0.15 0.15 {}
T {first stage of the complement} 2310 3650 0 0 0.15 0.15 {}
T {driver pmos: as the true output} 2730 3020 0 0 0.15 0.15 {}
T {driver nmos: 50 fF of comparator switch and line} 2730 3650 0 0 0.15 0.15 {}
T {40 kOhm: with 100 fF, above 1 ns at the fast corner} 3230 3200 0 0 0.15 0.15 {}
T {100 fF} 3220 3450 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 3770 3020 0 0 0.15 0.15 {}
T {receiving inverter, switches near mid-rail} 3770 3650 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 230 4020 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 340 4200 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 280 4580 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 800 4580 0 0 0.15 0.15 {}
T {3-high pmos stack, twice the width} 1310 4020 0 0 0.15 0.15 {}
T {3-high pmos stack, twice the width} 1420 4200 0 0 0.15 0.15 {}
T {3-high pmos stack, twice the width} 1420 4320 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 1360 4580 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 1880 4580 0 0 0.15 0.15 {}
T {logic gate: small nmos, pmos L=0.25u for low leakage with en low} 2400 4580 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 2890 4020 0 0 0.15 0.15 {}
T {first stage} 2890 4650 0 0 0.15 0.15 {}
T {driver pmos: edge well under 2 ns} 3310 4020 0 0 0.15 0.15 {}
T {driver nmos: 50 fF of comparator tail and line} 3310 4650 0 0 0.15 0.15 {}
T {40 kOhm: with 300 fF, above 5 ns at the fast corner} 3810 4200 0 0 0.15 0.15 {}
T {300 fF} 3800 4450 0 0 0.15 0.15 {}
T {pmos at L=0.25u leaks a sixth of a minimum-length one} 4350 4020 0 0 0.15 0.15 {}
T {receiving inverter, switches near mid-rail} 4350 4650 0 0 0.15 0.15 {}
T {line estimate: a third of the load} 390 5080 0 0 0.15 0.15 {}
T {line estimate} 790 5080 0 0 0.15 0.15 {}
T {line estimate} 1190 5080 0 0 0.15 0.15 {}
T {line estimate} 1590 5080 0 0 0.15 0.15 {}
T {line estimate} 1990 5080 0 0 0.15 0.15 {}
T {line estimate} 2390 5080 0 0 0.15 0.15 {}
T {line estimate} 2790 5080 0 0 0.15 0.15 {}
T {line estimate} 3190 5080 0 0 0.15 0.15 {}
T {line estimate} 3590 5080 0 0 0.15 0.15 {}
T {line estimate} 3990 5080 0 0 0.15 0.15 {}
T {line estimate} 4390 5080 0 0 0.15 0.15 {}
N 680 0 680 100 {}
N 200 0 200 100 {}
N 680 600 680 700 {}
N 680 480 740 480 {}
N 200 130 200 160 {}
N 200 160 680 160 {}
N 680 300 680 450 {}
N 680 510 680 570 {}
N 140 100 160 100 {}
N 140 100 140 600 {}
N 60 600 140 600 {}
N 140 600 640 600 {}
N 620 100 640 100 {}
N 620 290 620 480 {}
N 620 480 640 480 {}
N 580 290 620 290 {}
N 1240 0 1240 100 {}
N 1240 600 1240 700 {}
N 1240 350 1240 570 {}
N 1180 100 1200 100 {}
N 1180 300 1180 600 {}
N 1180 600 1200 600 {}
N 680 300 1180 300 {}
N 1240 350 1300 350 {}
N 1760 0 1760 100 {}
N 1760 600 1760 700 {}
N 1760 350 1760 570 {}
N 1700 100 1720 100 {}
N 1700 350 1700 600 {}
N 1700 600 1720 600 {}
N 1640 350 1700 350 {}
N 1760 350 1820 350 {}
N 2180 160 2180 220 {}
N 2180 350 2180 440 {}
N 2180 500 2180 700 {}
N 2800 0 2800 100 {}
N 2800 600 2800 700 {}
N 2800 350 2800 570 {}
N 2740 100 2760 100 {}
N 2740 350 2740 600 {}
N 2740 600 2760 600 {}
N 2180 350 2740 350 {}
N 2800 350 2860 350 {}
N 200 1000 200 1100 {}
N 200 1220 260 1220 {}
N 200 1130 200 1190 {}
N 200 1340 260 1340 {}
N 200 1250 200 1310 {}
N 200 1600 200 1700 {}
N 200 1520 200 1570 {}
N 720 1600 720 1700 {}
N 720 1520 720 1570 {}
N 1240 1600 1240 1700 {}
N 1240 1520 1240 1570 {}
N 720 1520 1240 1520 {}
N 1240 1520 1720 1520 {}
N 1780 1000 1780 1100 {}
N 1780 1600 1780 1700 {}
N 1780 1460 1780 1570 {}
N 1720 1100 1740 1100 {}
N 1720 1520 1720 1600 {}
N 1720 1600 1740 1600 {}
N 2200 1000 2200 1100 {}
N 2200 1600 2200 1700 {}
N 2200 1350 2200 1570 {}
N 2140 1100 2160 1100 {}
N 2140 1460 2140 1600 {}
N 2140 1600 2160 1600 {}
N 1780 1460 2140 1460 {}
N 2200 1350 2260 1350 {}
N 2140 1460 2560 1460 {}
N 2620 1000 2620 1100 {}
N 2620 1600 2620 1700 {}
N 2620 1350 2620 1570 {}
N 2560 1100 2580 1100 {}
N 2560 1460 2560 1600 {}
N 2560 1600 2580 1600 {}
N 2620 1350 2980 1350 {}
N 3040 1000 3040 1100 {}
N 3040 1600 3040 1700 {}
N 3040 1350 3040 1570 {}
N 2980 1100 3000 1100 {}
N 2980 1350 2980 1600 {}
N 2980 1600 3000 1600 {}
N 3040 1350 3100 1350 {}
N 3460 1160 3460 1220 {}
N 3460 1350 3460 1440 {}
N 3460 1500 3460 1700 {}
N 4080 1000 4080 1100 {}
N 4080 1600 4080 1700 {}
N 4080 1350 4080 1570 {}
N 4020 1100 4040 1100 {}
N 4020 1350 4020 1600 {}
N 4020 1600 4040 1600 {}
N 3460 1350 4020 1350 {}
N 4080 1350 4440 1350 {}
N 4500 1000 4500 1100 {}
N 4500 1600 4500 1700 {}
N 4500 1460 4500 1570 {}
N 4440 1100 4460 1100 {}
N 4440 1350 4440 1600 {}
N 4440 1600 4460 1600 {}
N 4920 1000 4920 1100 {}
N 4920 1600 4920 1700 {}
N 4920 1350 4920 1570 {}
N 4860 1100 4880 1100 {}
N 4860 1460 4860 1600 {}
N 4860 1600 4880 1600 {}
N 4500 1460 4860 1460 {}
N 4920 1350 4980 1350 {}
N 4860 1460 5280 1460 {}
N 5340 1000 5340 1100 {}
N 5340 1600 5340 1700 {}
N 5340 1350 5340 1570 {}
N 5280 1100 5300 1100 {}
N 5280 1460 5280 1600 {}
N 5280 1600 5300 1600 {}
N 5340 1350 5700 1350 {}
N 5760 1000 5760 1100 {}
N 5760 1600 5760 1700 {}
N 5760 1350 5760 1570 {}
N 5700 1100 5720 1100 {}
N 5700 1350 5700 1600 {}
N 5700 1600 5720 1600 {}
N 5760 1350 5820 1350 {}
N 200 2000 200 2100 {}
N 720 2000 720 2100 {}
N 720 2130 720 2160 {}
N 200 2160 720 2160 {}
N 200 2220 260 2220 {}
N 200 2340 260 2340 {}
N 200 2160 200 2190 {}
N 200 2250 200 2310 {}
N 200 2480 260 2480 {}
N 200 2600 200 2700 {}
N 200 2410 200 2450 {}
N 200 2510 200 2570 {}
N 720 2600 720 2700 {}
N 1240 2600 1240 2700 {}
N 720 2410 720 2570 {}
N 1240 2410 1240 2570 {}
N 720 2410 1240 2410 {}
N 1240 2410 1720 2410 {}
N 1780 2000 1780 2100 {}
N 1780 2600 1780 2700 {}
N 1780 2460 1780 2570 {}
N 1720 2100 1740 2100 {}
N 1720 2410 1720 2600 {}
N 1720 2600 1740 2600 {}
N 2200 2000 2200 2100 {}
N 2200 2600 2200 2700 {}
N 2200 2350 2200 2570 {}
N 2140 2100 2160 2100 {}
N 2140 2460 2140 2600 {}
N 2140 2600 2160 2600 {}
N 1780 2460 2140 2460 {}
N 2200 2350 2260 2350 {}
N 2140 2460 2560 2460 {}
N 2620 2000 2620 2100 {}
N 2620 2600 2620 2700 {}
N 2620 2350 2620 2570 {}
N 2560 2100 2580 2100 {}
N 2560 2460 2560 2600 {}
N 2560 2600 2580 2600 {}
N 2620 2350 2980 2350 {}
N 3040 2000 3040 2100 {}
N 3040 2600 3040 2700 {}
N 3040 2350 3040 2570 {}
N 2980 2100 3000 2100 {}
N 2980 2350 2980 2600 {}
N 2980 2600 3000 2600 {}
N 3040 2350 3100 2350 {}
N 3460 2160 3460 2220 {}
N 3460 2350 3460 2440 {}
N 3460 2500 3460 2700 {}
N 4080 2000 4080 2100 {}
N 4080 2600 4080 2700 {}
N 4080 2350 4080 2570 {}
N 4020 2100 4040 2100 {}
N 4020 2350 4020 2600 {}
N 4020 2600 4040 2600 {}
N 3460 2350 4020 2350 {}
N 4080 2350 4440 2350 {}
N 4500 2000 4500 2100 {}
N 4500 2600 4500 2700 {}
N 4500 2460 4500 2570 {}
N 4440 2100 4460 2100 {}
N 4440 2350 4440 2600 {}
N 4440 2600 4460 2600 {}
N 4920 2000 4920 2100 {}
N 4920 2600 4920 2700 {}
N 4920 2350 4920 2570 {}
N 4860 2100 4880 2100 {}
N 4860 2460 4860 2600 {}
N 4860 2600 4880 2600 {}
N 4500 2460 4860 2460 {}
N 4920 2350 4980 2350 {}
N 4860 2460 5280 2460 {}
N 5340 2000 5340 2100 {}
N 5340 2600 5340 2700 {}
N 5340 2350 5340 2570 {}
N 5280 2100 5300 2100 {}
N 5280 2460 5280 2600 {}
N 5280 2600 5300 2600 {}
N 5340 2350 5700 2350 {}
N 5760 2000 5760 2100 {}
N 5760 2600 5760 2700 {}
N 5760 2350 5760 2570 {}
N 5700 2100 5720 2100 {}
N 5700 2350 5700 2600 {}
N 5700 2600 5720 2600 {}
N 5760 2350 5820 2350 {}
N 200 3000 200 3100 {}
N 200 3220 260 3220 {}
N 200 3130 200 3190 {}
N 200 3480 260 3480 {}
N 720 3480 780 3480 {}
N 720 3000 720 3100 {}
N 200 3600 200 3700 {}
N 200 3320 200 3450 {}
N 720 3130 720 3320 {}
N 720 3320 720 3450 {}
N 200 3320 720 3320 {}
N 200 3540 200 3570 {}
N 720 3510 720 3540 {}
N 200 3540 720 3540 {}
N 720 3320 1380 3320 {}
N 1440 3000 1440 3100 {}
N 1440 3600 1440 3700 {}
N 1440 3460 1440 3570 {}
N 1380 3100 1400 3100 {}
N 1380 3320 1380 3600 {}
N 1380 3600 1400 3600 {}
N 1860 3000 1860 3100 {}
N 1860 3600 1860 3700 {}
N 1860 3350 1860 3570 {}
N 1800 3100 1820 3100 {}
N 1800 3460 1800 3600 {}
N 1800 3600 1820 3600 {}
N 1440 3460 1800 3460 {}
N 1860 3350 1920 3350 {}
N 1800 3460 2220 3460 {}
N 2280 3000 2280 3100 {}
N 2280 3600 2280 3700 {}
N 2280 3350 2280 3570 {}
N 2220 3100 2240 3100 {}
N 2220 3460 2220 3600 {}
N 2220 3600 2240 3600 {}
N 2280 3350 2640 3350 {}
N 2700 3000 2700 3100 {}
N 2700 3600 2700 3700 {}
N 2700 3350 2700 3570 {}
N 2640 3100 2660 3100 {}
N 2640 3350 2640 3600 {}
N 2640 3600 2660 3600 {}
N 2700 3350 2760 3350 {}
N 3120 3160 3120 3220 {}
N 3120 3350 3120 3440 {}
N 3120 3500 3120 3700 {}
N 3740 3000 3740 3100 {}
N 3740 3600 3740 3700 {}
N 3740 3350 3740 3570 {}
N 3680 3100 3700 3100 {}
N 3680 3350 3680 3600 {}
N 3680 3600 3700 3600 {}
N 3120 3350 3680 3350 {}
N 3740 3350 3800 3350 {}
N 200 4000 200 4100 {}
N 200 4220 260 4220 {}
N 200 4130 200 4190 {}
N 200 4600 200 4700 {}
N 200 4520 200 4570 {}
N 720 4600 720 4700 {}
N 720 4520 720 4570 {}
N 200 4520 720 4520 {}
N 720 4520 780 4520 {}
N 1280 4000 1280 4100 {}
N 1280 4220 1340 4220 {}
N 1280 4130 1280 4190 {}
N 1280 4340 1340 4340 {}
N 1280 4250 1280 4310 {}
N 1280 4600 1280 4700 {}
N 1280 4520 1280 4570 {}
N 1800 4600 1800 4700 {}
N 1800 4520 1800 4570 {}
N 2320 4600 2320 4700 {}
N 2320 4520 2320 4570 {}
N 1800 4520 2320 4520 {}
N 2320 4520 2800 4520 {}
N 2860 4000 2860 4100 {}
N 2860 4600 2860 4700 {}
N 2860 4460 2860 4570 {}
N 2800 4100 2820 4100 {}
N 2800 4520 2800 4600 {}
N 2800 4600 2820 4600 {}
N 3280 4000 3280 4100 {}
N 3280 4600 3280 4700 {}
N 3280 4350 3280 4570 {}
N 3220 4100 3240 4100 {}
N 3220 4460 3220 4600 {}
N 3220 4600 3240 4600 {}
N 2860 4460 3220 4460 {}
N 3280 4350 3340 4350 {}
N 3700 4160 3700 4220 {}
N 3700 4350 3700 4440 {}
N 3700 4500 3700 4700 {}
N 4320 4000 4320 4100 {}
N 4320 4600 4320 4700 {}
N 4320 4350 4320 4570 {}
N 4260 4100 4280 4100 {}
N 4260 4350 4260 4600 {}
N 4260 4600 4280 4600 {}
N 3700 4350 4260 4350 {}
N 4320 4350 4380 4350 {}
N 300 5130 300 5160 {}
N 700 5130 700 5160 {}
N 1100 5130 1100 5160 {}
N 1500 5130 1500 5160 {}
N 1900 5130 1900 5160 {}
N 2300 5130 2300 5160 {}
N 2700 5130 2700 5160 {}
N 3100 5130 3100 5160 {}
N 3500 5130 3500 5160 {}
N 3900 5130 3900 5160 {}
N 4300 5130 4300 5160 {}
N 3900 5160 4300 5160 {}
N 1760 0 2800 0 {}
N 2180 700 2800 700 {}
N 5340 1000 5760 1000 {}
N 5340 1700 5760 1700 {}
N 5340 2000 5760 2000 {}
N 5340 2700 5760 2700 {}
N 2700 3000 3740 3000 {}
N 3120 3700 3740 3700 {}
N 3280 4000 4320 4000 {}
N 3700 4700 4320 4700 {}
N 200 0 680 0 {}
N 0 0 200 0 {}
N 0 700 680 700 {}
N 680 130 680 160 {}
N 620 100 620 290 {}
N 680 0 1240 0 {}
N 680 700 1240 700 {}
N 680 160 680 300 {}
N 1180 100 1180 300 {}
N 1240 130 1240 350 {}
N 1240 0 1760 0 {}
N 1240 700 1760 700 {}
N 1700 100 1700 350 {}
N 1760 130 1760 350 {}
N 1760 700 2180 700 {}
N 2180 280 2180 350 {}
N 2740 100 2740 350 {}
N 2800 130 2800 350 {}
N 0 1000 200 1000 {}
N 0 1700 200 1700 {}
N 200 1700 720 1700 {}
N 200 1520 720 1520 {}
N 720 1700 1240 1700 {}
N 1720 1100 1720 1520 {}
N 200 1000 1780 1000 {}
N 1240 1700 1780 1700 {}
N 1780 1000 2200 1000 {}
N 1780 1700 2200 1700 {}
N 1780 1130 1780 1460 {}
N 2140 1100 2140 1460 {}
N 2200 1130 2200 1350 {}
N 2560 1100 2560 1460 {}
N 2200 1000 2620 1000 {}
N 2200 1700 2620 1700 {}
N 2620 1130 2620 1350 {}
N 2980 1100 2980 1350 {}
N 2620 1000 3040 1000 {}
N 2620 1700 3040 1700 {}
N 3040 1130 3040 1350 {}
N 3040 1700 3460 1700 {}
N 3040 1000 4080 1000 {}
N 3460 1700 4080 1700 {}
N 3460 1280 3460 1350 {}
N 4020 1100 4020 1350 {}
N 4080 1130 4080 1350 {}
N 4440 1100 4440 1350 {}
N 4080 1000 4500 1000 {}
N 4080 1700 4500 1700 {}
N 4500 1000 4920 1000 {}
N 4500 1700 4920 1700 {}
N 4500 1130 4500 1460 {}
N 4860 1100 4860 1460 {}
N 4920 1130 4920 1350 {}
N 5280 1100 5280 1460 {}
N 4920 1000 5340 1000 {}
N 4920 1700 5340 1700 {}
N 5340 1130 5340 1350 {}
N 5700 1100 5700 1350 {}
N 5760 1130 5760 1350 {}
N 0 2000 200 2000 {}
N 200 2000 720 2000 {}
N 200 2130 200 2160 {}
N 0 2700 200 2700 {}
N 200 2700 720 2700 {}
N 720 2700 1240 2700 {}
N 200 2410 720 2410 {}
N 1720 2100 1720 2410 {}
N 720 2000 1780 2000 {}
N 1240 2700 1780 2700 {}
N 1780 2000 2200 2000 {}
N 1780 2700 2200 2700 {}
N 1780 2130 1780 2460 {}
N 2140 2100 2140 2460 {}
N 2200 2130 2200 2350 {}
N 2560 2100 2560 2460 {}
N 2200 2000 2620 2000 {}
N 2200 2700 2620 2700 {}
N 2620 2130 2620 2350 {}
N 2980 2100 2980 2350 {}
N 2620 2000 3040 2000 {}
N 2620 2700 3040 2700 {}
N 3040 2130 3040 2350 {}
N 3040 2700 3460 2700 {}
N 3040 2000 4080 2000 {}
N 3460 2700 4080 2700 {}
N 3460 2280 3460 2350 {}
N 4020 2100 4020 2350 {}
N 4080 2130 4080 2350 {}
N 4440 2100 4440 2350 {}
N 4080 2000 4500 2000 {}
N 4080 2700 4500 2700 {}
N 4500 2000 4920 2000 {}
N 4500 2700 4920 2700 {}
N 4500 2130 4500 2460 {}
N 4860 2100 4860 2460 {}
N 4920 2130 4920 2350 {}
N 5280 2100 5280 2460 {}
N 4920 2000 5340 2000 {}
N 4920 2700 5340 2700 {}
N 5340 2130 5340 2350 {}
N 5700 2100 5700 2350 {}
N 5760 2130 5760 2350 {}
N 0 3000 200 3000 {}
N 200 3000 720 3000 {}
N 0 3700 200 3700 {}
N 200 3250 200 3320 {}
N 200 3510 200 3540 {}
N 1380 3100 1380 3320 {}
N 720 3000 1440 3000 {}
N 200 3700 1440 3700 {}
N 1440 3000 1860 3000 {}
N 1440 3700 1860 3700 {}
N 1440 3130 1440 3460 {}
N 1800 3100 1800 3460 {}
N 1860 3130 1860 3350 {}
N 2220 3100 2220 3460 {}
N 1860 3000 2280 3000 {}
N 1860 3700 2280 3700 {}
N 2280 3130 2280 3350 {}
N 2640 3100 2640 3350 {}
N 2280 3000 2700 3000 {}
N 2280 3700 2700 3700 {}
N 2700 3130 2700 3350 {}
N 2700 3700 3120 3700 {}
N 3120 3280 3120 3350 {}
N 3680 3100 3680 3350 {}
N 3740 3130 3740 3350 {}
N 0 4000 200 4000 {}
N 0 4700 200 4700 {}
N 200 4700 720 4700 {}
N 200 4250 200 4520 {}
N 200 4000 1280 4000 {}
N 720 4700 1280 4700 {}
N 1280 4700 1800 4700 {}
N 1280 4520 1800 4520 {}
N 1800 4700 2320 4700 {}
N 2800 4100 2800 4520 {}
N 1280 4000 2860 4000 {}
N 2320 4700 2860 4700 {}
N 2860 4000 3280 4000 {}
N 2860 4700 3280 4700 {}
N 2860 4130 2860 4460 {}
N 3220 4100 3220 4460 {}
N 3280 4130 3280 4350 {}
N 3280 4700 3700 4700 {}
N 3700 4280 3700 4350 {}
N 4260 4100 4260 4350 {}
N 4320 4130 4320 4350 {}
N 200 5160 300 5160 {}
N 300 5160 700 5160 {}
N 700 5160 1100 5160 {}
N 1100 5160 1500 5160 {}
N 1500 5160 1900 5160 {}
N 1900 5160 2300 5160 {}
N 2300 5160 2700 5160 {}
N 2700 5160 3100 5160 {}
N 3100 5160 3500 5160 {}
N 3500 5160 3900 5160 {}
N 200 1370 200 1520 {}
N 200 2370 200 2410 {}
N 1280 4370 1280 4520 {}
C {ipin.sym} 60 600 0 0 {name=p1 lab=clk}
C {ipin.sym} 1640 350 0 0 {name=p2 lab=en}
C {opin.sym} 2260 1350 0 0 {name=p3 lab=p1}
C {opin.sym} 3100 1350 0 0 {name=p4 lab=p1_n}
C {opin.sym} 4980 1350 0 0 {name=p5 lab=p1d}
C {opin.sym} 5820 1350 0 0 {name=p6 lab=p1d_n}
C {opin.sym} 2260 2350 0 0 {name=p7 lab=p2}
C {opin.sym} 3100 2350 0 0 {name=p8 lab=p2_n}
C {opin.sym} 4980 2350 0 0 {name=p9 lab=p2d}
C {opin.sym} 5820 2350 0 0 {name=p10 lab=p2d_n}
C {opin.sym} 1920 3350 0 0 {name=p11 lab=samp}
C {opin.sym} 2760 3350 0 0 {name=p12 lab=samp_n}
C {opin.sym} 3340 4350 0 0 {name=p13 lab=strobe}
C {iopin.sym} 0 0 2 0 {name=p14 lab=vdda}
C {iopin.sym} 0 700 2 0 {name=p15 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 100 0 0 {name=MCKPA l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 100 0 0 {name=MCKPB l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 480 0 0 {name=MCKNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 600 0 0 {name=MCKNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 100 0 0 {name=MCP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 600 0 0 {name=MCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 100 0 0 {name=MENP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 600 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2180 250 0 0 {name=REN w=0.5u l=155u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2180 470 0 0 {name=CEN model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 100 0 0 {name=MIENP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 600 0 0 {name=MIENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1100 0 0 {name=MG1PA l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1220 0 0 {name=MG1PB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1340 0 0 {name=MG1PC l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1600 0 0 {name=MG1NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MG1NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1600 0 0 {name=MG1NC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1100 0 0 {name=MP1HP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1600 0 0 {name=MP1HN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 1100 0 0 {name=MP1AP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1600 0 0 {name=MP1AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1100 0 0 {name=MP1KP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1600 0 0 {name=MP1KN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 1100 0 0 {name=MP1BP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 1600 0 0 {name=MP1BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3460 1250 0 0 {name=RP1D w=0.5u l=77.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3460 1470 0 0 {name=CP1D model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 1100 0 0 {name=MIP1DP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 1600 0 0 {name=MIP1DN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 1100 0 0 {name=MP1DHP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 1600 0 0 {name=MP1DHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1100 0 0 {name=MP1DAP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1600 0 0 {name=MP1DAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5320 1100 0 0 {name=MP1DKP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5320 1600 0 0 {name=MP1DKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5740 1100 0 0 {name=MP1DBP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5740 1600 0 0 {name=MP1DBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2100 0 0 {name=MG2PA1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2100 0 0 {name=MG2PA2 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2220 0 0 {name=MG2PB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2340 0 0 {name=MG2PC l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2480 0 0 {name=MG2NA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2600 0 0 {name=MG2NA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2600 0 0 {name=MG2NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2600 0 0 {name=MG2NC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2100 0 0 {name=MP2HP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2600 0 0 {name=MP2HN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 2100 0 0 {name=MP2AP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 2600 0 0 {name=MP2AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2100 0 0 {name=MP2KP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2600 0 0 {name=MP2KN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 2100 0 0 {name=MP2BP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 2600 0 0 {name=MP2BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3460 2250 0 0 {name=RP2D w=0.5u l=77.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3460 2470 0 0 {name=CP2D model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 2100 0 0 {name=MIP2DP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 2600 0 0 {name=MIP2DN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 2100 0 0 {name=MP2DHP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 2600 0 0 {name=MP2DHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 2100 0 0 {name=MP2DAP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 2600 0 0 {name=MP2DAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5320 2100 0 0 {name=MP2DKP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5320 2600 0 0 {name=MP2DKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5740 2100 0 0 {name=MP2DBP l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5740 2600 0 0 {name=MP2DBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 3100 0 0 {name=MGSPA l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 3220 0 0 {name=MGSPB l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 3480 0 0 {name=MGSNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3480 0 0 {name=MGSNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3100 0 0 {name=MGSPE l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 3600 0 0 {name=MGSNE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 3100 0 0 {name=MSAHP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 3600 0 0 {name=MSAHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 3100 0 0 {name=MSAAP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 3600 0 0 {name=MSAAN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 3100 0 0 {name=MSAKP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 3600 0 0 {name=MSAKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 3100 0 0 {name=MSABP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 3600 0 0 {name=MSABN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3120 3250 0 0 {name=RSD w=0.5u l=77.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3120 3470 0 0 {name=CSD model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 3100 0 0 {name=MISDP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 3600 0 0 {name=MISDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 4100 0 0 {name=MGXPA l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 4220 0 0 {name=MGXPB l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 4600 0 0 {name=MGXNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4600 0 0 {name=MGXNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4100 0 0 {name=MGTPA l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4220 0 0 {name=MGTPB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4340 0 0 {name=MGTPC l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4600 0 0 {name=MGTNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 4600 0 0 {name=MGTNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 4600 0 0 {name=MGTNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 4100 0 0 {name=MSTHP l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 4600 0 0 {name=MSTHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 4100 0 0 {name=MSTAP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 4600 0 0 {name=MSTAN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3700 4250 0 0 {name=RSTD w=0.5u l=77.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3700 4470 0 0 {name=CSTD model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 4100 0 0 {name=MISTDP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 4600 0 0 {name=MISTDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 5100 0 0 {name=CWP1 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 5100 0 0 {name=CWP1N model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 5100 0 0 {name=CWP1D model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1500 5100 0 0 {name=CWP1DN model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1900 5100 0 0 {name=CWP2 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2300 5100 0 0 {name=CWP2N model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2700 5100 0 0 {name=CWP2D model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3100 5100 0 0 {name=CWP2DN model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3500 5100 0 0 {name=CWSAMP model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3900 5100 0 0 {name=CWSAMPN model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4300 5100 0 0 {name=CWSTROBE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 740 480 0 1 {name=l1 lab=vssa}
C {lab_pin.sym} 580 290 0 0 {name=l2 lab=en}
C {lab_wire.sym} 880 300 0 0 {name=l3 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1300 350 0 1 {name=l4 lab=c}
C {lab_pin.sym} 1820 350 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} 2180 160 0 0 {name=l6 lab=en}
C {lab_wire.sym} 2380 350 0 0 {name=l7 sig_type=std_logic lab=en_rc}
C {lab_pin.sym} 2860 350 0 1 {name=l8 lab=en_dl_n}
C {lab_pin.sym} 160 1100 0 0 {name=l9 lab=ck_n}
C {lab_pin.sym} 160 1220 0 0 {name=l10 lab=p2d_g}
C {lab_pin.sym} 260 1220 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 160 1340 0 0 {name=l12 lab=en_dl_n}
C {lab_pin.sym} 260 1340 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 160 1600 0 0 {name=l14 lab=ck_n}
C {lab_pin.sym} 680 1600 0 0 {name=l15 lab=p2d_g}
C {lab_pin.sym} 1200 1600 0 0 {name=l16 lab=en_dl_n}
C {lab_wire.sym} 1440 1520 0 0 {name=l17 sig_type=std_logic lab=p1_g}
C {lab_wire.sym} 2780 1350 0 0 {name=l18 sig_type=std_logic lab=p1_k}
C {lab_wire.sym} 1920 1460 0 0 {name=l19 sig_type=std_logic lab=p1_h}
C {lab_pin.sym} 3460 1160 0 0 {name=l20 lab=p1_h}
C {lab_wire.sym} 3660 1350 0 0 {name=l21 sig_type=std_logic lab=p1_rc}
C {lab_wire.sym} 4240 1350 0 0 {name=l22 sig_type=std_logic lab=p1d_g}
C {lab_wire.sym} 5500 1350 0 0 {name=l23 sig_type=std_logic lab=p1d_k}
C {lab_wire.sym} 4640 1460 0 0 {name=l24 sig_type=std_logic lab=p1d_h}
C {lab_pin.sym} 160 2100 0 0 {name=l25 lab=c}
C {lab_pin.sym} 680 2100 0 0 {name=l26 lab=std}
C {lab_pin.sym} 160 2220 0 0 {name=l27 lab=p1d_g}
C {lab_pin.sym} 260 2220 0 1 {name=l28 lab=vdda}
C {lab_pin.sym} 160 2340 0 0 {name=l29 lab=en_n}
C {lab_pin.sym} 260 2340 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 160 2480 0 0 {name=l31 lab=c}
C {lab_pin.sym} 260 2480 0 1 {name=l32 lab=vssa}
C {lab_pin.sym} 160 2600 0 0 {name=l33 lab=std}
C {lab_pin.sym} 680 2600 0 0 {name=l34 lab=p1d_g}
C {lab_pin.sym} 1200 2600 0 0 {name=l35 lab=en_n}
C {lab_wire.sym} 1440 2410 0 0 {name=l36 sig_type=std_logic lab=p2_g}
C {lab_wire.sym} 2780 2350 0 0 {name=l37 sig_type=std_logic lab=p2_k}
C {lab_wire.sym} 1920 2460 0 0 {name=l38 sig_type=std_logic lab=p2_h}
C {lab_pin.sym} 3460 2160 0 0 {name=l39 lab=p2_h}
C {lab_wire.sym} 3660 2350 0 0 {name=l40 sig_type=std_logic lab=p2_rc}
C {lab_wire.sym} 4240 2350 0 0 {name=l41 sig_type=std_logic lab=p2d_g}
C {lab_wire.sym} 5500 2350 0 0 {name=l42 sig_type=std_logic lab=p2d_k}
C {lab_wire.sym} 4640 2460 0 0 {name=l43 sig_type=std_logic lab=p2d_h}
C {lab_pin.sym} 160 3100 0 0 {name=l44 lab=c}
C {lab_pin.sym} 160 3220 0 0 {name=l45 lab=p2d_h}
C {lab_pin.sym} 260 3220 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 160 3480 0 0 {name=l47 lab=c}
C {lab_pin.sym} 260 3480 0 1 {name=l48 lab=vssa}
C {lab_pin.sym} 680 3480 0 0 {name=l49 lab=p2d_h}
C {lab_pin.sym} 780 3480 0 1 {name=l50 lab=vssa}
C {lab_pin.sym} 680 3100 0 0 {name=l51 lab=en}
C {lab_pin.sym} 160 3600 0 0 {name=l52 lab=en}
C {lab_wire.sym} 1100 3320 0 0 {name=l53 sig_type=std_logic lab=samp_g}
C {lab_wire.sym} 2440 3350 0 0 {name=l54 sig_type=std_logic lab=samp_k}
C {lab_wire.sym} 1580 3460 0 0 {name=l55 sig_type=std_logic lab=samp_h}
C {lab_pin.sym} 3120 3160 0 0 {name=l56 lab=samp_h}
C {lab_wire.sym} 3320 3350 0 0 {name=l57 sig_type=std_logic lab=samp_rc}
C {lab_pin.sym} 3800 3350 0 1 {name=l58 lab=sd}
C {lab_pin.sym} 160 4100 0 0 {name=l59 lab=c}
C {lab_pin.sym} 160 4220 0 0 {name=l60 lab=strobe_g}
C {lab_pin.sym} 260 4220 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 160 4600 0 0 {name=l62 lab=c}
C {lab_pin.sym} 680 4600 0 0 {name=l63 lab=strobe_g}
C {lab_pin.sym} 780 4520 0 1 {name=l64 lab=strobe_x}
C {lab_pin.sym} 1240 4100 0 0 {name=l65 lab=sd}
C {lab_pin.sym} 1240 4220 0 0 {name=l66 lab=en_dl_n}
C {lab_pin.sym} 1340 4220 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 1240 4340 0 0 {name=l68 lab=strobe_x}
C {lab_pin.sym} 1340 4340 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 1240 4600 0 0 {name=l70 lab=sd}
C {lab_pin.sym} 1760 4600 0 0 {name=l71 lab=en_dl_n}
C {lab_pin.sym} 2280 4600 0 0 {name=l72 lab=strobe_x}
C {lab_wire.sym} 2520 4520 0 0 {name=l73 sig_type=std_logic lab=strobe_g}
C {lab_wire.sym} 3000 4460 0 0 {name=l74 sig_type=std_logic lab=strobe_h}
C {lab_pin.sym} 3700 4160 0 0 {name=l75 lab=strobe_h}
C {lab_wire.sym} 3900 4350 0 0 {name=l76 sig_type=std_logic lab=strobe_rc}
C {lab_pin.sym} 4380 4350 0 1 {name=l77 lab=std}
C {lab_pin.sym} 300 5070 0 0 {name=l78 lab=p1}
C {lab_pin.sym} 700 5070 0 0 {name=l79 lab=p1_n}
C {lab_pin.sym} 1100 5070 0 0 {name=l80 lab=p1d}
C {lab_pin.sym} 1500 5070 0 0 {name=l81 lab=p1d_n}
C {lab_pin.sym} 1900 5070 0 0 {name=l82 lab=p2}
C {lab_pin.sym} 2300 5070 0 0 {name=l83 lab=p2_n}
C {lab_pin.sym} 2700 5070 0 0 {name=l84 lab=p2d}
C {lab_pin.sym} 3100 5070 0 0 {name=l85 lab=p2d_n}
C {lab_pin.sym} 3500 5070 0 0 {name=l86 lab=samp}
C {lab_pin.sym} 3900 5070 0 0 {name=l87 lab=samp_n}
C {lab_pin.sym} 4300 5070 0 0 {name=l88 lab=strobe}
C {lab_pin.sym} 200 5160 0 0 {name=l89 lab=vssa}
C {lab_pin.sym} 0 1000 0 0 {name=l90 lab=vdda}
C {lab_pin.sym} 0 1700 0 0 {name=l91 lab=vssa}
C {lab_pin.sym} 0 2000 0 0 {name=l92 lab=vdda}
C {lab_pin.sym} 0 2700 0 0 {name=l93 lab=vssa}
C {lab_pin.sym} 0 3000 0 0 {name=l94 lab=vdda}
C {lab_pin.sym} 0 3700 0 0 {name=l95 lab=vssa}
C {lab_pin.sym} 0 4000 0 0 {name=l96 lab=vdda}
C {lab_pin.sym} 0 4700 0 0 {name=l97 lab=vssa}
