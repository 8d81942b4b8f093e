* startup: VDD and VCC ramped from 0 to vdd in 1 us, then in 10 ns, both branches on, no RF
.include spice/combined_pa.spice
.include benches/supply.inc
.include spice/ground_return.spice
.param ramp=1u

* supplies through their leads
Vcc vcc_src 0 pwl(0 0 {ramp} {vdd})
xleadcc vcc_src VCC supply_lead
Vdd vdd_src 0 pwl(0 0 {ramp} {vdd})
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
set wr_singlescale
set wr_vecnames
tran 1n 8u 0 5n
wrdata startup_slow.dat v(bfeeda) v(bfeedb) i(vcc)

* The fast ramp stops 8 us after its end as well, so both records judge the same 5 us.
alterparam ramp=10n
reset
tran 1n 8.01u 0 5n
wrdata startup_fast.dat v(bfeeda) v(bfeedb) i(vcc)
.endc
.end
