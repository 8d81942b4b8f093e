* startup: VDD and VCC ramped from 0 to vdd in 1 us, both branches on, no RF
.include spice/combined_pa.spice
.include benches/supply.inc
.include spice/ground_return.spice

* supplies through their leads
Vcc vcc_src 0 pwl(0 0 1u {vdd})
xleadcc vcc_src VCC supply_lead
Vdd vdd_src 0 pwl(0 0 1u {vdd})
xleaddd vdd_src VDD supply_lead
xground VSS 0 ground_lead
Vdisa DISA 0 0
Vdisb DISB 0 0

* idle 50 ohm source and load
Rsource RFIN 0 50
Rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF BFEEDA BFEEDA BFEEDB BFEEDB combined_pa_core

.control
save v(bfeeda) v(bfeedb) i(vcc)
tran 1n 8u 0 5n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(bfeeda) v(bfeedb) i(vcc)
.endc
.end
