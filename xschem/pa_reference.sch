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
T {unit device, 7 uA. Self-heating off: about 5 uW, 0.05 K at tt} 40 40 0 0 0.2 0.2 {}
C {symbols/npn_isothermal.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=CTAT}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=BASE}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=EMIT}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {area ratio 8 sets the delta-Vbe. Self-heating off: about 4 uW, under 0.01 K} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=1e-6 l=30.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 lab=EMIT}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 lab=VSS}
T {delta-Vbe over R1 gives 7 uA PTAT} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=0.5e-6 l=109e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l11 lab=BASE}
C {devices/lab_pin.sym} 900 30 0 1 {name=l12 lab=VSS}
T {Vbe over R2 gives 13 uA CTAT} 940 40 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 1200 0 0 0 {name=M3 model=sg13_lv_pmos spiceprefix=X w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=PTAT}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=PTAT}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
C {symbols/lv_pmos.sym} 1500 0 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=PTAT}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l19 lab=CTAT}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l20 lab=VDD}
C {symbols/lv_pmos.sym} 0 250 0 0 {name=M5 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 lab=CTAT}
C {devices/lab_pin.sym} 20 280 0 1 {name=l23 lab=BASE}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 lab=VDD}
T {drives the base node, 0.35 V of Vsd at slow_cold} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C1 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 220 0 1 {name=l25 lab=CTAT}
C {devices/lab_pin.sym} 300 280 0 1 {name=l26 lab=ZERO}
T {2 pF Miller capacitor across M5} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R3 w=1e-6 l=85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 220 0 1 {name=l27 lab=ZERO}
C {devices/lab_pin.sym} 600 280 0 1 {name=l28 lab=BASE}
T {22 kohm nulling resistor, since 3 kohm rang at fast_hot} 640 290 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 900 250 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=40u l=1u ng=20 as=7.48p ad=6.8p ps=51.48u pd=46.8u}
C {devices/lab_pin.sym} 920 220 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 880 250 0 0 {name=l30 lab=PTAT}
C {devices/lab_pin.sym} 920 280 0 1 {name=l31 lab=IA}
C {devices/lab_pin.sym} 920 250 0 1 {name=l32 lab=VDD}
T {10x PTAT share} 940 290 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 1200 250 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=80u l=1u ng=40 as=14.28p ad=13.6p ps=98.28u pd=93.6u}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l34 lab=CTAT}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l35 lab=IA}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l36 lab=VDD}
T {10x CTAT share} 1240 290 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 1500 250 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X w=40u l=1u ng=20 as=7.48p ad=6.8p ps=51.48u pd=46.8u}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l38 lab=PTAT}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l39 lab=IB}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l40 lab=VDD}
C {symbols/lv_pmos.sym} 0 500 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=80u l=1u ng=40 as=14.28p ad=13.6p ps=98.28u pd=93.6u}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=CTAT}
C {devices/lab_pin.sym} 20 530 0 1 {name=l43 lab=IB}
C {devices/lab_pin.sym} 20 500 0 1 {name=l44 lab=VDD}
C {symbols/lv_pmos.sym} 300 500 0 0 {name=M10 model=sg13_lv_pmos spiceprefix=X w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {devices/lab_pin.sym} 320 470 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 280 500 0 0 {name=l46 lab=PTAT}
C {devices/lab_pin.sym} 320 530 0 1 {name=l47 lab=IDET}
C {devices/lab_pin.sym} 320 500 0 1 {name=l48 lab=VDD}
C {symbols/lv_pmos.sym} 600 500 0 0 {name=M11 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u}
C {devices/lab_pin.sym} 620 470 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 500 0 0 {name=l50 lab=CTAT}
C {devices/lab_pin.sym} 620 530 0 1 {name=l51 lab=IDET}
C {devices/lab_pin.sym} 620 500 0 1 {name=l52 lab=VDD}
C {symbols/lv_nmos.sym} 900 500 0 0 {name=M12 model=sg13_lv_nmos spiceprefix=X w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 920 470 0 1 {name=l53 lab=KICK}
C {devices/lab_pin.sym} 880 500 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 920 530 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 1 {name=l56 lab=VSS}
T {weak pull-down, about 1 uA} 940 540 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 1200 500 0 0 {name=M13 model=sg13_lv_pmos spiceprefix=X w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l58 lab=PTAT}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l59 lab=KICK}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l60 lab=VDD}
T {senses the PTAT current, 7 uA against 1 uA} 1240 540 0 0 0.2 0.2 {}
C {symbols/lv_pmos.sym} 1500 500 0 0 {name=M14 model=sg13_lv_pmos spiceprefix=X w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l62 lab=KICK}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l63 lab=BASE}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l64 lab=VDD}
T {start-up injection into the base node. W/L 0.5: at 2 the base overshot and the core cycled after a 10 ns ramp at fast_cold, at 0.15 slow_cold stalled} 1540 540 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=IA}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=IB}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=IDET}
