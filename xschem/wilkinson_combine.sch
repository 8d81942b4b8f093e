v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=INA}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=INB}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
