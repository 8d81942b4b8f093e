* model: one stage, small-signal two-port at the splitter's and the combiner's ports
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/supply.inc
.include @ROOT@/spice/ground_return.spice

* disable pin and starting guess of the stage's state
.include @STATE@

Vcc vcc_src 0 {vdd}
xleadcc vcc_src VCC supply_lead
Vdd vdd_src 0 {vdd}
xleaddd vdd_src VDD supply_lead
xground VSS 0 ground_lead

xreference VDD VSS IBIAS VDD VDD pa_reference

* branch as in the stage staircase, from the splitter's port to the combiner's
Rw_ina IN IN_W 0.1
Cw_ina IN_W VSS 10f
xdut IN_W COLLECTOR VDD STRAP IBIAS DIS BDRIVE BFEED BDRIVE pa_stage
xstrap STRAP VSS emitter_strap
xcollector COLLECTOR OUTA collector_strap
xrail BDRIVE BFEED coil l=6n
xfeed VCC OUTA OUTB VSS collector_feed
Cw_outa OUTA VSS 15f
Rw_outa OUTA OUTA_W 0.1

* ports at the dividers' impedances, DC blocked by ideal 1 nF and returned to VSS as in the
* stage staircase
Vport1 P1 VSS dc 0 ac 1 portnum 1 z0 25
Cblock1 P1 IN 1n
Vport2 P2 VSS dc 0 ac 1 portnum 2 z0 18
Cblock2 P2 OUTA_W 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 11 5.0e9 5.5e9
wrdata @OUTPUT@ s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
