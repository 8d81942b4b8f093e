* stability: Rollett K and |delta| from 1 to 20 GHz, both on, then A off, then B off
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
sp lin 191 1e9 20e9
wrdata stability_both.dat s_1_1 s_2_1 s_1_2 s_2_2

alterparam disa=1
reset
sp lin 191 1e9 20e9
wrdata stability_a_disabled.dat s_1_1 s_2_1 s_1_2 s_2_2

alterparam disa=0
alterparam disb=1
reset
sp lin 191 1e9 20e9
wrdata stability_b_disabled.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
