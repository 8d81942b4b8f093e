v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=DIS}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=BDRIVE}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=BFEED}
