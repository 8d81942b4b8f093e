* testmode: 0 dBm at 5.2 GHz with both branches on, then A disabled, then B disabled
.include spice/combined_pa.spice
.include benches/supply.inc
.include spice/ground_return.spice
.param fin=5.2e9 pavs_dbm=0 disa=0 disb=0
.param vsrc_peak={2*sqrt(2*50*1e-3*pwr(10, pavs_dbm/10))}
.include benches/operating_point.inc

Vcc vcc_src 0 {vdd}
xleadcc vcc_src VCC supply_lead
Vdd vdd_src 0 {vdd}
xleaddd vdd_src VDD supply_lead
xground VSS 0 ground_lead
Vdisa DISA 0 {disa*vdd}
Vdisb DISB 0 {disb*vdd}

Venv env 0 pwl(0 0 1n 1)
Brf src 0 v={vsrc_peak}*v(env)*sin(2*pi*fin*time)
Rsource src RFIN 50
Rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF combined_pa

.control
save v(src) v(rfout) v(vdet) v(vref) i(vcc)
tran 2p 60n
wrdata testmode_both.dat v(src) v(rfout) v(vdet) v(vref) i(vcc)
alterparam disa=1
reset
tran 2p 60n
wrdata testmode_a_disabled.dat v(src) v(rfout) v(vdet) v(vref) i(vcc)
alterparam disa=0
alterparam disb=1
reset
tran 2p 60n
wrdata testmode_b_disabled.dat v(src) v(rfout) v(vdet) v(vref) i(vcc)
.endc
.end
