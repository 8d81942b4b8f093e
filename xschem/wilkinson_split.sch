v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=32.9e-6 l=32.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 lab=VSS}
T {1.63 pF: both arms' input shunt C for Z0 = 34.6 ohm} -170 -10 0 0 0.2 0.2 {}
C {symbols/coil.sym} 0 -200 0 0 {name=L1 spiceprefix=X L=1.04n}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l4 lab=ARMA}
T {1.04 nH, Z0/w less the coil's own C, centred at 5.25 GHz} 30 -210 0 0 0.2 0.2 {}
C {symbols/coil.sym} 0 200 0 0 {name=L2 spiceprefix=X L=1.04n}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6 lab=ARMB}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C2 model=cap_cmim w=15.1e-6 l=15.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l7 lab=ARMA}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l8 lab=VSS}
T {0.34 pF: pi shunt C less what the DC block absorbs} 230 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C3 model=cap_cmim w=15.1e-6 l=15.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l9 lab=ARMB}
C {devices/lab_pin.sym} 200 230 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=24e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l11 lab=ARMA}
C {devices/lab_pin.sym} 400 30 0 0 {name=l12 lab=ARMB}
T {23 ohm, twice the 12 ohm port as seen through the DC block} 430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C4 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l13 lab=ARMA}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l14 lab=OUTA}
T {20 pF DC block: 1.5 ohm at 5.2 GHz, absorbed into C2} 630 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C5 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l15 lab=ARMB}
C {devices/lab_pin.sym} 600 230 0 0 {name=l16 lab=OUTB}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=OUTA}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
