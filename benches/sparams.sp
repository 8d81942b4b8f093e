* sparams: small-signal S-parameters from 5.0 to 5.5 GHz, both branches on
.include spice/combined_pa.spice
.include benches/supply.inc
.include spice/ground_return.spice
.param disa=0 disb=0
.include benches/operating_point.inc

Vcc vcc_src 0 {vdd}
xleadcc vcc_src VCC supply_lead
Vdd vdd_src 0 {vdd}
xleaddd vdd_src VDD supply_lead
xground VSS 0 ground_lead
Vdisa DISA 0 {disa*vdd}
Vdisb DISB 0 {disb*vdd}

Vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
Vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF combined_pa

.control
sp lin 51 5.0e9 5.5e9
wrdata sparams.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
