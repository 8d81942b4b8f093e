v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=4.08e-6 l=4.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=RF}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=DB}
T {25 fF coupling} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=4.19e-6 l=4.19e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=DB}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=VSS}
T {26 fF, divider near 0.4 with the base and the drawn base node (5 fF)} 340 40 0 0 0.2 0.2 {}
C {symbols/npn_isothermal.sym} 600 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=DB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VDET}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {rectifying follower. Self-heating off: about 3 uW, 0.04 K at tt} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=VB}
C {devices/lab_pin.sym} 900 30 0 1 {name=l10 lab=DB}
T {50 kohm base feed} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l11 lab=VDET}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l12 lab=VSS}
T {0.3 pF hold} 1240 40 0 0 0.2 0.2 {}
C {symbols/lv_nmos.sym} 1500 0 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=VDET}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {4 uA sink} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C4 model=cap_cmim w=4.08e-6 l=4.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 0 280 0 1 {name=l18 lab=RB}
T {replica of the coupling capacitor} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C5 model=cap_cmim w=4.19e-6 l=4.19e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 220 0 1 {name=l19 lab=RB}
C {devices/lab_pin.sym} 300 280 0 1 {name=l20 lab=VSS}
C {symbols/npn_isothermal.sym} 600 250 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 220 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 580 250 0 0 {name=l22 lab=RB}
C {devices/lab_pin.sym} 620 280 0 1 {name=l23 lab=VREF}
C {devices/lab_pin.sym} 620 250 0 1 {name=l24 lab=VSS}
T {replica follower, no RF} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R2 w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 220 0 1 {name=l25 lab=VB}
C {devices/lab_pin.sym} 900 280 0 1 {name=l26 lab=RB}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=C6 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l27 lab=VREF}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l28 lab=VSS}
C {symbols/lv_nmos.sym} 1500 250 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l29 lab=VREF}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l30 lab=IBIAS}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l32 lab=VSS}
C {symbols/lv_nmos.sym} 0 500 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {devices/lab_pin.sym} 20 470 0 1 {name=l33 lab=IBIAS}
C {devices/lab_pin.sym} -20 500 0 0 {name=l34 lab=IBIAS}
C {devices/lab_pin.sym} 20 530 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l36 lab=VSS}
T {20 uA, wide for a low Vdsat in the sinks} 40 540 0 0 0.2 0.2 {}
C {symbols/lv_nmos.sym} 300 500 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 320 470 0 1 {name=l37 lab=PB}
C {devices/lab_pin.sym} 280 500 0 0 {name=l38 lab=IBIAS}
C {devices/lab_pin.sym} 320 530 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 1 {name=l40 lab=VSS}
C {symbols/lv_pmos.sym} 600 500 0 0 {name=M5 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {devices/lab_pin.sym} 620 470 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 580 500 0 0 {name=l42 lab=PB}
C {devices/lab_pin.sym} 620 530 0 1 {name=l43 lab=PB}
C {devices/lab_pin.sym} 620 500 0 1 {name=l44 lab=VDD}
C {symbols/lv_pmos.sym} 900 500 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {devices/lab_pin.sym} 920 470 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 880 500 0 0 {name=l46 lab=PB}
C {devices/lab_pin.sym} 920 530 0 1 {name=l47 lab=VB}
C {devices/lab_pin.sym} 920 500 0 1 {name=l48 lab=VDD}
T {weak inversion, needs 0.15 V at slow_cold} 940 540 0 0 0.2 0.2 {}
C {symbols/npn_isothermal.sym} 1200 500 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l49 lab=VB}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l50 lab=VB}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l51 lab=EB}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l52 lab=VSS}
T {bias diode matched to the followers, self-heating off like them} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=R3 w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l53 lab=EB}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l54 lab=VSS}
T {lifts the followers 0.2 V above the sinks} 1540 540 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=RF}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=IBIAS}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VDET}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VREF}
