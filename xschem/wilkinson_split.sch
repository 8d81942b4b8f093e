v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=23.1e-6 l=23.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 lab=DAMP}
T {0.8 pF: both arms' input shunt C, set with the stage's input and the ground lead in place} -170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -200 100 0 0 {name=R2 w=20e-6 l=10e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 70 0 0 {name=l17 lab=DAMP}
C {devices/lab_pin.sym} -200 130 0 0 {name=l18 lab=VSS}
T {4 ohm under C1 damps the ground lead's input-to-output path at high frequency} -170 90 0 0 0.2 0.2 {}
C {symbols/coil.sym} 0 -200 0 0 {name=L1 spiceprefix=X L=1.6n}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l4 lab=ARMA}
T {1.6 nH: Z0 near 47 ohm for the 22 ohm stage port, centred at 5.25 GHz} 30 -210 0 0 0.2 0.2 {}
C {symbols/coil.sym} 0 200 0 0 {name=L2 spiceprefix=X L=1.6n}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6 lab=ARMB}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l7 lab=ARMA}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l8 lab=VSS}
T {0.2 pF: pi end C less the stage's 0.88 pF input, which the stabiliser's coil partly cancels} 230 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l9 lab=ARMB}
C {devices/lab_pin.sym} 200 230 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=24e-6 l=10.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l11 lab=ARMA}
C {devices/lab_pin.sym} 400 30 0 0 {name=l12 lab=ARMB}
T {120 ohm rather than twice the 22 ohm port: a disabled stage reflects, so 2 Z2 let the other branch gain 1 to 2 dB and the test-mode drop fell to 3.7 dB at fast_cold} 430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C4 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l13 lab=ARMA}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l14 lab=OUTA}
T {20 pF DC block: 1.5 ohm at 5.2 GHz, absorbed into C2} 630 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C5 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l15 lab=ARMB}
C {devices/lab_pin.sym} 600 230 0 0 {name=l16 lab=OUTB}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RSA w=20e-6 l=1.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l19 lab=OUTA}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l20 lab=STA1}
C {symbols/coil.sym} 900 -200 0 0 {name=LSA spiceprefix=X L=3.3n}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l21 lab=STA1}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l22 lab=STA2}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=CSA model=cap_cmim w=35.8e-6 l=35.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l23 lab=STA2}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l24 lab=VSS}
T {stabiliser: 19 ohm, 3.3 nH and 1.92 pF resonate at 2.0 GHz, where K without it falls to 1.01 at fast_cold; about 0.15 dB at 5.2 GHz} 800 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RSB w=20e-6 l=1.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l25 lab=OUTB}
C {devices/lab_pin.sym} 800 230 0 0 {name=l26 lab=STB1}
C {symbols/coil.sym} 900 200 0 0 {name=LSB spiceprefix=X L=3.3n}
C {devices/lab_pin.sym} 900 170 0 0 {name=l27 lab=STB1}
C {devices/lab_pin.sym} 900 230 0 0 {name=l28 lab=STB2}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CSB model=cap_cmim w=35.8e-6 l=35.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l29 lab=STB2}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l30 lab=VSS}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=OUTA}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rsil.sym} -400 -200 0 0 {name=R3 w=16e-6 l=3.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l21 lab=RFIN}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l22 lab=IN}
T {2 ohm in series with RFIN: loss near 20 GHz, where C1 and the arms leave the passive input-to-output path nearly lossless and K is least. At the 50 ohm input it costs about 0.2 dB of gain and nothing of the output power.} -370 -210 0 0 0.2 0.2 {}
