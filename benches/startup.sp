* startup: VDD and VCC ramped from 0 to vdd in 1 us, then in 10 ns, both branches on, no RF
.param disa=0 disb=0
.include benches/amplifier.inc
.param supply_start=0 supply_ramp=1u

* idle 50 ohm source and load
Rsource RFIN 0 50
Rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF combined_pa

.control
set wr_singlescale
set wr_vecnames
save v(xdut.bfeeda) v(xdut.bfeedb) i(vcc)

* Both supplies start at zero, so every node does too, and uic starts there. A DC solution would
* begin with every npn13G2 junction at its critical voltage and needs gmin stepping at fast_hot.
tran 1n 8u 0 5n uic
wrdata startup_slow.dat v(xdut.bfeeda) v(xdut.bfeedb) i(vcc)

* The fast ramp stops 8 us after its end as well, so both records judge the same 5 us.
alterparam supply_ramp=10n
reset
tran 1n 8.01u 0 5n uic
wrdata startup_fast.dat v(xdut.bfeeda) v(xdut.bfeedb) i(vcc)
.endc
.end
