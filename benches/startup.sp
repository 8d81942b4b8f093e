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

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF combined_pa

.control
save v(xdut.bfeeda) v(xdut.bfeedb) i(vcc)
set wr_singlescale
set wr_vecnames

* Both supplies start at zero, so every node does too, and uic starts there. A DC solution would
* begin with every npn13G2 junction at its critical voltage and needs gmin stepping at fast_hot.
tran 1n 8u 0 5n uic
wrdata startup_slow.dat v(xdut.bfeeda) v(xdut.bfeedb) i(vcc)

* The fast ramp stops 8 us after its end as well, so both records judge the same 5 us.
alterparam ramp=10n
reset
tran 1n 8.01u 0 5n uic
wrdata startup_fast.dat v(xdut.bfeeda) v(xdut.bfeedb) i(vcc)
.endc
.end
