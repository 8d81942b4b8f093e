v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=OUTA}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
