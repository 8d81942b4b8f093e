* model: one stage between the dividers' branch impedances, 5.2 GHz input staircase
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/supply.inc
.include @ROOT@/spice/ground_return.spice
.include @ROOT@/benches/stage_operating_point.inc
.param fin=5.2e9

* supplies and ground through the amplifier's leads
Vcc vcc_src 0 {vdd}
xleadcc vcc_src VCC supply_lead
Vdd vdd_src 0 {vdd}
xleaddd vdd_src VDD supply_lead
xground VSS 0 ground_lead
Vdis DIS 0 0

* Bias from a copy of the amplifier's reference; its other two outputs are parked at VDD.
xreference VDD VSS IBIAS VDD VDD pa_reference

* Branch A as in the top level: input wire, stage, straps, rail coil, its choke in collector_feed and
* the output wire. Vprobe reads the current into the load.
Rw_ina IN IN_W 0.1
Cw_ina IN_W VSS 10f
xdut IN_W COLLECTOR VDD STRAP IBIAS DIS BDRIVE BFEED BDRIVE pa_stage
xstrap STRAP VSS emitter_strap
xcollector COLLECTOR OUTA collector_strap
xrail BDRIVE BFEED coil l=6n
xfeed VCC OUTA OUTB VSS collector_feed
Cw_outa OUTA VSS 15f
Rw_outa OUTA OUTA_W 0.1
Vprobe OUTA_W INA 0

* Thevenin source and load at the impedances that the splitter and the combiner present to a
* branch when both are driven alike (written by model/bench.py for the corner). The source drives
* node IN through the node drive, and the load is on INA.
* Both return to VSS, as the dividers' branch-side elements do. Returned to the board ground they
* would put the ground lead into the stage's input and output loops (the model's gain read 0.94 dB
* low that way).
.include @PORTS@
.include @STAIRCASE@
Brf src VSS v={vsrc_0dbm}*v(env)*sin(2*pi*fin*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(env) v(src) v(drive) v(in) v(ina) i(vprobe) v(vss)
run
wrdata @OUTPUT@ v(env) v(src) v(drive) v(in) v(ina) i(vprobe) v(vss)
.endc
.end
