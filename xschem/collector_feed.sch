v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {symbols/coil.sym} -200 -200 0 0 {name=L1 spiceprefix=X L=1.1n}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l1 lab=VCC}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l2 lab=OUTA}
T {1.1 nH: 36 ohm at 5.2 GHz, 28 mV of DC drop at 50 mA} -170 -210 0 0 0.2 0.2 {}
C {symbols/coil.sym} -200 200 0 0 {name=L2 spiceprefix=X L=1.1n}
C {devices/lab_pin.sym} -200 170 0 0 {name=l3 lab=VCC}
C {devices/lab_pin.sym} -200 230 0 0 {name=l4 lab=OUTB}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l5 lab=VCC}
C {devices/lab_pin.sym} 0 30 0 0 {name=l6 lab=VSS}
T {20 pF undamped: RF ground for the chokes' even mode} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C2 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l7 lab=VCC}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l8 lab=DAMP1}
T {6 x 20 pF damped: holds the supply lead resonance near 0.7 GHz} 230 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 100 0 0 {name=R1 w=2e-6 l=2.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l9 lab=DAMP1}
C {devices/lab_pin.sym} 200 130 0 0 {name=l10 lab=VSS}
T {12 ohm each, 2 ohm in all: damps 0.5 nH against 140 pF} 230 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C3 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l11 lab=VCC}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l12 lab=DAMP2}
C {sg13g2_pr/rsil.sym} 400 100 0 0 {name=R2 w=2e-6 l=2.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l13 lab=DAMP2}
C {devices/lab_pin.sym} 400 130 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C4 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l15 lab=VCC}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l16 lab=DAMP3}
C {sg13g2_pr/rsil.sym} 600 100 0 0 {name=R3 w=2e-6 l=2.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l17 lab=DAMP3}
C {devices/lab_pin.sym} 600 130 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=C5 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l19 lab=VCC}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l20 lab=DAMP4}
C {sg13g2_pr/rsil.sym} 800 100 0 0 {name=R4 w=2e-6 l=2.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 70 0 0 {name=l21 lab=DAMP4}
C {devices/lab_pin.sym} 800 130 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=C6 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l23 lab=VCC}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l24 lab=DAMP5}
C {sg13g2_pr/rsil.sym} 1000 100 0 0 {name=R5 w=2e-6 l=2.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l25 lab=DAMP5}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=C7 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l27 lab=VCC}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l28 lab=DAMP6}
C {sg13g2_pr/rsil.sym} 1200 100 0 0 {name=R6 w=2e-6 l=2.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l29 lab=DAMP6}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l30 lab=VSS}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VCC}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=OUTA}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
