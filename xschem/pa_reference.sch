v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {symbols/npn_isothermal.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=PTAT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=BASE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {unit device, 67 uA. Self-heating off in the schematic (the extracted device keeps it): about 45 uW, 0.5 K at tt} 40 40 0 0 0.2 0.2 {}
C {symbols/npn_isothermal.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=CTAT}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=BASE}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=EMIT}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {area ratio 8 sets the delta-Vbe. Self-heating off in the schematic: about 47 uW, under 0.1 K} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=8e-6 l=23.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 lab=EMIT}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 lab=VSS}
T {delta-Vbe over R1 (765 ohm) gives 74 uA PTAT. A larger PTAT share than with the l = 1 um mirrors (841 ohm), whose current fell less at slow_hot} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=4e-6 l=95.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l11 lab=BASE}
C {devices/lab_pin.sym} 900 30 0 1 {name=l12 lab=VSS}
T {Vbe over R2 (6.23 kohm) gives about 126 uA CTAT} 940 40 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 1200 0 0 0 {name=M3 model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=PTAT}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=PTAT}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
C {symbols/lv_pmos.sym} 1500 0 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=PTAT}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l19 lab=CTAT}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l20 lab=VDD}
T {M3, M4 and M5 each in one finger of 16 um at l = 0.5 um, which carries what two 1 um long fingers did. Every branch mirror repeats this finger: in the kit model a finger wider than about 19 um carries less current, not more, so only equal fingers mirror true} 1240 40 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 0 250 0 0 {name=M5 model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 lab=CTAT}
C {devices/lab_pin.sym} 20 280 0 1 {name=l23 lab=BASE}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 lab=VDD}
T {drives the base node, 0.31 V of Vsd at slow_cold against a saturation voltage of 0.26 V} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C1A model=cap_cmim w=73.05e-6 l=73.05e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 220 0 1 {name=l25 lab=CTAT}
C {devices/lab_pin.sym} 300 280 0 1 {name=l26 lab=ZERO}
C {sg13g2_pr/cap_cmim.sym} 300 380 0 0 {name=C1B model=cap_cmim w=73.05e-6 l=73.05e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 350 0 1 {name=l114 lab=CTAT}
C {devices/lab_pin.sym} 300 410 0 1 {name=l115 lab=ZERO}
T {16 pF Miller capacitor across M5, in two 73.05 um squares (C1A, C1B) since one MIM device may hold at most 5625 um2. At 8 pF the core oscillated once the tenfold branch mirrors loaded PTAT, whose pole fell near the old crossover} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R3 w=1e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 220 0 1 {name=l27 lab=ZERO}
C {devices/lab_pin.sym} 600 280 0 1 {name=l28 lab=BASE}
T {1.9 kohm nulling resistor} 640 290 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 900 250 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=160u l=0.5u ng=10 as=30.4p ad=30.4p ps=163.8u pd=163.8u}
C {devices/lab_pin.sym} 920 220 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 880 250 0 0 {name=l30 lab=PTAT}
C {devices/lab_pin.sym} 920 280 0 1 {name=l31 lab=IA}
C {devices/lab_pin.sym} 920 250 0 1 {name=l32 lab=VDD}
T {10x PTAT share, for 2 mA into the ten-unit replica. 10 fingers of 16 um, alternating with M8 about one centroid} 940 290 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 1200 250 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=160u l=0.5u ng=10 as=30.4p ad=30.4p ps=163.8u pd=163.8u}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l34 lab=CTAT}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l35 lab=IA}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l36 lab=VDD}
T {10x CTAT share (of M5). 10 fingers of 16 um, alternating with M9 about one centroid. In the amplifier 0.36 V of Vsd at slow_hot against a saturation voltage of 0.30 V} 1240 290 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 1500 250 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X w=160u l=0.5u ng=10 as=30.4p ad=30.4p ps=163.8u pd=163.8u}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l38 lab=PTAT}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l39 lab=IB}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l40 lab=VDD}
C {symbols/lv_pmos.sym} 0 500 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=160u l=0.5u ng=10 as=30.4p ad=30.4p ps=163.8u pd=163.8u}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=CTAT}
C {devices/lab_pin.sym} 20 530 0 1 {name=l43 lab=IB}
C {devices/lab_pin.sym} 20 500 0 1 {name=l44 lab=VDD}
C {symbols/lv_pmos.sym} 300 500 0 0 {name=M10 model=sg13_lv_pmos spiceprefix=X w=1.32u l=0.5u ng=1 as=0.4488p ad=0.4488p ps=3.32u pd=3.32u}
C {devices/lab_pin.sym} 320 470 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 280 500 0 0 {name=l46 lab=PTAT}
C {devices/lab_pin.sym} 320 530 0 1 {name=l47 lab=IDET}
C {devices/lab_pin.sym} 320 500 0 1 {name=l48 lab=VDD}
C {symbols/lv_pmos.sym} 600 500 0 0 {name=M11A model=sg13_lv_pmos spiceprefix=X w=0.66u l=0.5u ng=1 as=0.2244p ad=0.2244p ps=2u pd=2u}
C {devices/lab_pin.sym} 620 470 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 500 0 0 {name=l50 lab=CTAT}
C {devices/lab_pin.sym} 620 530 0 1 {name=l51 lab=IDET}
C {devices/lab_pin.sym} 620 500 0 1 {name=l52 lab=VDD}
C {symbols/lv_pmos.sym} 600 650 0 0 {name=M11B model=sg13_lv_pmos spiceprefix=X w=0.66u l=0.5u ng=1 as=0.2244p ad=0.2244p ps=2u pd=2u}
C {devices/lab_pin.sym} 620 620 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 580 650 0 0 {name=l111 lab=CTAT}
C {devices/lab_pin.sym} 620 680 0 1 {name=l112 lab=IDET}
C {devices/lab_pin.sym} 620 650 0 1 {name=l113 lab=VDD}
T {M11A and M11B are the two halves of the detector's CTAT share, drawn either side of M10 (PTAT share) so the pair keeps one centroid. One finger of 1.32 um in M10 and one of 0.66 um in each half of M11 give about 20.5 uA} 640 690 0 0 0.2 0.2 {}
C {symbols/lv_nmos.sym} 900 500 0 0 {name=M12 model=sg13_lv_nmos spiceprefix=X w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 470 0 1 {name=l53 lab=KICK}
C {devices/lab_pin.sym} 880 500 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 920 530 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 1 {name=l56 lab=VSS}
T {weak pull-down, about 2 uA. 0.3/20 rather than 0.15/10, whose contacts broke the Metal1 spacing} 940 540 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 1200 500 0 0 {name=M13 model=sg13_lv_pmos spiceprefix=X w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l58 lab=PTAT}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l59 lab=KICK}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l60 lab=VDD}
T {senses the PTAT current, about 11 uA in saturation at tt against the 2 uA pull-down} 1240 540 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 1500 500 0 0 {name=M14 model=sg13_lv_pmos spiceprefix=X w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l62 lab=KICK}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l63 lab=BASE}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l64 lab=VDD}
T {start-up injection into the base node, W/L 10, since R2 draws a quarter more than at W/L 8. At W/L 4 the reference alone took 5 us to start at slow_cold and 1.14 V; with a core at a quarter of this current, W/L 0.5 left the DC solution in the off state} 1540 540 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=IA}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=IB}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=IDET}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CD1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 0 830 0 0 {name=l71 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 150 800 0 0 {name=CD2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 770 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 150 830 0 0 {name=l73 lab=VSS}
T {VDD decoupling, 10 pF plain} 0 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 800 0 0 {name=CD3 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 770 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 450 830 0 0 {name=l81 lab=DAMP1}
C {sg13g2_pr/rsil.sym} 450 920 0 0 {name=RD1 w=2e-6 l=5.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 950 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 450 890 0 0 {name=l100 lab=DAMP1}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CD4 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 600 830 0 0 {name=l84 lab=DAMP2}
C {sg13g2_pr/rsil.sym} 600 920 0 0 {name=RD2 w=2e-6 l=5.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 950 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 600 890 0 0 {name=l101 lab=DAMP2}
C {sg13g2_pr/cap_cmim.sym} 750 800 0 0 {name=CD5 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 770 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 750 830 0 0 {name=l87 lab=DAMP3}
C {sg13g2_pr/rsil.sym} 750 920 0 0 {name=RD3 w=2e-6 l=5.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 950 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 750 890 0 0 {name=l102 lab=DAMP3}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=CD6 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 900 830 0 0 {name=l90 lab=DAMP4}
C {sg13g2_pr/rsil.sym} 900 920 0 0 {name=RD4 w=2e-6 l=5.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 950 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 900 890 0 0 {name=l103 lab=DAMP4}
C {sg13g2_pr/cap_cmim.sym} 1050 800 0 0 {name=CD7 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 770 0 0 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 1050 830 0 0 {name=l93 lab=DAMP5}
C {sg13g2_pr/rsil.sym} 1050 920 0 0 {name=RD5 w=2e-6 l=5.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1050 950 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1050 890 0 0 {name=l104 lab=DAMP5}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CD8 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l96 lab=DAMP6}
C {sg13g2_pr/rsil.sym} 1200 920 0 0 {name=RD6 w=2e-6 l=5.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 950 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1200 890 0 0 {name=l105 lab=DAMP6}
T {30 pF behind 4 ohm of rsil damps the supply lead resonance near 1.3 GHz. Without the decoupling VDD carried up to 0.6 V p-p of RF at 11 dBm in, which the core rectified} 450 980 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 1800 250 0 0 {name=MDP model=sg13_lv_pmos spiceprefix=X w=32u l=0.5u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l120 lab=IB}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l121 lab=PTAT}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l122 lab=IB}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l123 lab=VDD}
C {symbols/lv_pmos.sym} 1800 500 0 0 {name=MDC model=sg13_lv_pmos spiceprefix=X w=32u l=0.5u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l124 lab=IB}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l125 lab=CTAT}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l126 lab=IB}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l127 lab=VDD}
C {symbols/lv_pmos.sym} 1800 650 0 0 {name=MDI model=sg13_lv_pmos spiceprefix=X w=1.32u l=0.5u ng=2 as=0.4488p ad=0.2508p ps=4u pd=2.08u}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l129 lab=CTAT}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l131 lab=VDD}
T {End dummies: MDP closes the PTAT row (M6, M8) and MDC the CTAT row (M7, M9), drain and source on IB, the net of each row's end strips. MDI closes the IDET group, drain and source on VDD} 1840 700 0 0 0.2 0.2 {}
