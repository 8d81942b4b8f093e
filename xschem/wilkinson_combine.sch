v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=C1 model=cap_cmim w=26.9e-6 l=26.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l1 lab=INA}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l2 lab=VSS}
T {1.09 pF: 0.74 pF of pi shunt C, plus 0.65 pF to cancel the 1.1 nH choke, less 0.3 pF assumed for the stage output. Retune when the stage changes.} -170 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 200 0 0 {name=C2 model=cap_cmim w=26.9e-6 l=26.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 170 0 0 {name=l3 lab=INB}
C {devices/lab_pin.sym} -200 230 0 0 {name=l4 lab=VSS}
C {symbols/coil.sym} 0 -200 0 0 {name=L1 spiceprefix=X L=1.27n}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l5 lab=INA}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l6 lab=SUM}
T {1.27 nH, Z0 = 42.4 ohm arm centred at 5.25 GHz} 30 -210 0 0 0.2 0.2 {}
C {symbols/coil.sym} 0 200 0 0 {name=L2 spiceprefix=X L=1.27n}
C {devices/lab_pin.sym} 0 170 0 0 {name=l7 lab=INB}
C {devices/lab_pin.sym} 0 230 0 0 {name=l8 lab=SUM}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=R1 w=24e-6 l=8.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l9 lab=INA}
C {devices/lab_pin.sym} -400 30 0 0 {name=l10 lab=INB}
T {100 ohm with C5 across it sets the odd mode that the working stage sees when the other is disabled, so the test-mode drop stays near 6 dB. 24 um wide because it takes half a stage's power when the other stage is off.} -370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 200 0 0 {name=C5 model=cap_cmim w=23.1e-6 l=23.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 170 0 0 {name=l17 lab=INA}
C {devices/lab_pin.sym} -400 230 0 0 {name=l18 lab=INB}
T {0.8 pF across R1: with R1 alone the arms' cap_cmim corner moved the drop from 5.3 to 7.4 dB. Its susceptance grows with the same corner and holds the odd-mode match, and the even mode (both stages on) does not see it.} -370 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3 model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l11 lab=SUM}
C {devices/lab_pin.sym} 200 30 0 0 {name=l12 lab=DAMP}
T {1.25 pF: both arms' output shunt C} 230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 100 0 0 {name=R2 w=32e-6 l=1e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l15 lab=DAMP}
C {devices/lab_pin.sym} 200 130 0 0 {name=l16 lab=VSS}
T {0.5 ohm under C3 makes RFOUT lossy near 20 GHz, where C3 shorts it, and lifts K there from 1.09 to 1.22 at fast_cold for 0.3 dB in band} 230 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 lab=SUM}
C {devices/lab_pin.sym} 400 30 0 0 {name=l14 lab=OUT}
T {5 pF DC block: 6 ohm against 50 ohm, absorbed into C3} 430 -10 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=INA}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=INB}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
