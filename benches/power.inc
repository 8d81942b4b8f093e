* Bench supplies through their leads, and the ground lead
.include benches/supply.inc
.include spice/ground_return.spice

* Both supplies hold vdd. A bench that ramps them sets supply_start and supply_ramp again after
* this include, because ngspice keeps the last value of a .param.
.param supply_start={vdd} supply_ramp=1n
Vcc vcc_src 0 pwl(0 {supply_start} {supply_ramp} {vdd})
xleadcc vcc_src VCC supply_lead
Vdd vdd_src 0 pwl(0 {supply_start} {supply_ramp} {vdd})
xleaddd vdd_src VDD supply_lead
xground VSS 0 ground_lead
