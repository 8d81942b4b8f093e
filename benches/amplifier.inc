* Supplies, ground lead and disable pins of the amplifier benches
.include spice/combined_pa.spice
.include benches/supply.inc
.include spice/ground_return.spice

* Supplies hold vdd. A bench that ramps them sets supply_start and supply_ramp after this include
* (ngspice keeps the last value of a .param).
.param supply_start={vdd} supply_ramp=1n
Vcc vcc_src 0 pwl(0 {supply_start} {supply_ramp} {vdd})
xleadcc vcc_src VCC supply_lead
Vdd vdd_src 0 pwl(0 {supply_start} {supply_ramp} {vdd})
xleaddd vdd_src VDD supply_lead
xground VSS 0 ground_lead

* disable pins, high when the bench sets disa or disb to 1
Vdisa DISA 0 {disa*vdd}
Vdisb DISB 0 {disb*vdd}
