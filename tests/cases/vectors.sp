* wrdata headers: a probe, a subcircuit voltage, a complex AC vector and S-parameters
.model generic npn bf=100
.subckt cell base collector
q1 collector base 0 generic
r1 collector mid 1k
r2 mid 0 1k
.ends cell

Vsupply supply 0 1.2
Vmeter supply collector 0
Vbase base 0 0.7
xdut base collector cell

* RC low-pass with its corner at 1 MHz
Vin in 0 dc 0 ac 1
Rfilter in out 1k
Cfilter out 0 159.154943p

* 1.59 pF between two 50 ohm ports, -j100 ohm at 1 GHz
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
Cseries p1 p2 1.59154943p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 4n
wrdata tran.dat v(xdut.mid) i(Vmeter) @q.xdut.q1[ic]
ac lin 3 1e6 2e6
wrdata ac.dat v(out)
sp lin 3 1e9 2e9
wrdata sp.dat s_1_1 s_2_1
.endc
.end
