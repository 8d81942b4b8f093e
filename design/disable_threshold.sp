* disable_threshold: DISA ramped slowly from 0 to vdd and back, no RF, stage B on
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
Rsource RFIN 0 50
Rload RFOUT 0 50

* A .dc sweep reached its first point only by the transient fallback at slow_cold, so DISA is
* ramped from the transient operating point instead. Each ramp takes 20 us, far slower than the
* rail loop and the thermal nodes, and the ramp down checks that it is.
.param ramp=20u hold=1u
Vdis dis_src 0 pwl(0 0 {hold} 0 {hold+ramp} {vdd} {2*hold+ramp} {vdd} {2*hold+2*ramp} 0 {3*hold+2*ramp} 0)
Vdisa dis_src DISA 0
Vdisb DISB 0 {disb*vdd}

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF combined_pa

.control
set wr_singlescale
set wr_vecnames
save v(disa) i(vdisa) i(vcc) i(vdd) i(l.xdut.xcore.xcollectora.lstrap) i(l.xdut.xcore.xcollectorb.lstrap) v(vdet) v(vref)
tran 10n 43u 0 10n
wrdata disable_threshold.dat v(disa) i(vdisa) i(vcc) i(vdd) i(l.xdut.xcore.xcollectora.lstrap) i(l.xdut.xcore.xcollectorb.lstrap) v(vdet) v(vref)
.endc
.end
