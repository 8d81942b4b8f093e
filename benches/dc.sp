* dc: supply power with no RF, both branches on, then each branch alone
.param disa=0 disb=0
.include benches/amplifier.inc
.include benches/operating_point.inc

* idle 50 ohm source and load
Rsource RFIN 0 50
Rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF combined_pa

.control
set wr_singlescale
set wr_vecnames

* Idle currents come from a transient, because a failed operating point would silently become a
* transient one.
save v(vcc_src) i(vcc) v(vdd_src) i(vdd)
tran 0.1n 200n
wrdata dc_both.dat v(vcc_src) i(vcc) v(vdd_src) i(vdd)

alterparam disa=1
reset
tran 0.1n 200n
wrdata dc_a_disabled.dat v(vcc_src) i(vcc) v(vdd_src) i(vdd)

alterparam disa=0
alterparam disb=1
reset
tran 0.1n 200n
wrdata dc_b_disabled.dat v(vcc_src) i(vcc) v(vdd_src) i(vdd)
.endc
.end
