* stage with its emitter node named GND, which ngspice takes as the bench ground
.include benches/supply.inc
.include spice/ground_return.spice
Vcc vcc_src 0 1.2
xleadcc vcc_src VCC supply_lead
Vdd vdd_src 0 1.2
xleaddd vdd_src VDD supply_lead
xground VSS 0 ground_lead
xdut IN OUT VDD GND IBIAS DIS BDRIVE BFEED BDRIVE pa_stage
xstrap GND VSS emitter_strap
xchoke VCC OUT coil l=1.1n
.end
