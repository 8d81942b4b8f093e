* sparams: small-signal S-parameters from 5.0 to 5.5 GHz, both branches on
.param disa=0 disb=0
.include benches/amplifier.inc
.include benches/operating_point.inc

* 50 ohm ports
Vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
Vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF combined_pa

.control
set wr_singlescale
set wr_vecnames
sp lin 51 5.0e9 5.5e9
wrdata sparams.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
