* testmode: 0 dBm at 5.2 GHz with both branches on, then A disabled, then B disabled
.param fin=5.2e9 pavs_dbm=0 disa=0 disb=0
.param vsrc_peak={2*sqrt(2*50*1e-3*pwr(10, pavs_dbm/10))}
.include benches/amplifier.inc
.include benches/operating_point.inc

* 50 ohm source with a 1 ns amplitude ramp, 50 ohm load
Venv env 0 pwl(0 0 1n 1)
Brf src 0 v={vsrc_peak}*v(env)*sin(2*pi*fin*time)
Rsource src RFIN 50
Rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF combined_pa

.control
* Each state runs 20 ns and post_testmode.py reads its last 10 ns. States of 60 ns read over
* 50 to 60 ns give the same drops (runs/testmode_length.txt).
set wr_singlescale
set wr_vecnames

save v(src) v(rfout) v(vdet) v(vref) i(vcc)
tran 2p 20n
wrdata testmode_both.dat v(src) v(rfout) v(vdet) v(vref) i(vcc)

alterparam disa=1
reset
tran 2p 20n
wrdata testmode_a_disabled.dat v(src) v(rfout) v(vdet) v(vref) i(vcc)

alterparam disa=0
alterparam disb=1
reset
tran 2p 20n
wrdata testmode_b_disabled.dat v(src) v(rfout) v(vdet) v(vref) i(vcc)
.endc
.end
