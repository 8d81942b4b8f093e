* stage: one branch from the splitter's 25 ohm port into the combiner's 18 ohm port, small-signal gain at 5.2 GHz
.include benches/power.inc
.include build/xschem/pa_reference.spice
.include benches/stage_operating_point.inc

* stage enabled
Vdis DIS 0 0

* Bias from a copy of the amplifier's reference, so the stage current follows the corners as it
* does in the amplifier. Its other two outputs are parked at VDD.
xreference VDD VSS IBIAS VDD VDD pa_reference

* branch as in the top level: strap, rail choke and collector choke
xdut IN COLLECTOR VDD STRAP IBIAS DIS BDRIVE BFEED BDRIVE pa_stage
xstrap STRAP VSS emitter_strap
xcollector COLLECTOR OUT collector_strap
xrail BDRIVE BFEED coil l=6n
xchoke VCC OUT coil l=1.1n

* Resistive ports at the real parts that the dividers present at 5.2 GHz, typical corner (splitter
* 25 ohm with its stabiliser, combiner 18 ohm). The load leaves out the combiner's shunt capacitor
* that tunes out the choke. The dividers' DC blocks are taken as ideal (1 nF, 0.03 ohm at 5.2 GHz).
Vsource source 0 dc 0 ac 1
Rsource source port_in 25
Cblock_in port_in IN 1n
Cblock_out OUT port_out 1n
Rload port_out 0 18

.control
set num_threads=1
save v(port_out) i(vcc)
op
let stage_current_ma = -1e3*i(vcc)
print stage_current_ma
ac lin 5 5.15e9 5.35e9

* transducer gain, 25 ohm source into 18 ohm load
let gain = db(v(port_out)) + 10*log10(4*25/18)
meas ac gain_db find gain at=5.2e9
meas ac gain_low_db min gain
.endc
.end
