* Ground return of the amplifier: emitter and collector straps of each stage, and the package ground lead

* Emitter strap of one stage, from its VSS pin back to the ballast feet. The extracted netlist is
* capacitance only, so the drawn tree comes back here. Sheet resistance and via resistance are the
* typical values of the kit's Magic extraction rules (TopMetal1 18 mohm/sq, 9 ohm a Via1 to Via4 cut,
* 2.2 ohm a TopVia1 cut), and inductance is taken as 1 pH per um of branch length, which is on the
* high side for 3 to 14 um wide top metal.
*   TopMetal1 tree, branches of a level in parallel: 4.6 squares, 82 mohm, 41 pH
*   via arrays of each device (head 36 Via1, foot 70 cuts of Via1 to Via4 and 20 TopVia1),
*   0.87 ohm a device, 0.11 ohm for the eight in parallel
* The via arrays are in each emitter, but with equal currents they act as one common resistance.
* At the wcs via corner (20 ohm a cut, 4 ohm a TopVia1) strap_r would be about 0.32 ohm.
.param strap_l=41p strap_r=0.19
.subckt emitter_strap STAGE CORE
Lstrap STAGE mid {strap_l}
Rstrap mid CORE {strap_r}
.ends emitter_strap

* Collector strap of one stage, from the collectors to the OUT pin at the middle of the TopMetal2
* tree. Same method as the emitter strap, with TopMetal2 at 11 mohm/sq and 1.1 ohm a TopVia2 cut.
*   TopMetal2 tree: 4.6 squares, 50 mohm, 41 pH
*   via stack of each device (29 Via1, 29 Via2, 444 Via3, 444 Via4, 147 TopVia1, 16 TopVia2),
*   0.75 ohm a device, 0.09 ohm for the eight in parallel
* It drops 7 mV of collector headroom at 50 mA. The element goes in series with OUT, outside the
* stage, which moves the feedback tap from after the strap to before it. Against the few hundred
* ohms of feedback that difference is negligible.
.param collector_strap_l=41p collector_strap_r=0.14
.subckt collector_strap STAGE LOAD
Lstrap STAGE mid {collector_strap_l}
Rstrap mid LOAD {collector_strap_r}
.ends collector_strap

* Ground lead from the core's VSS to the board: ten down-bonds in parallel. The pin table bounds it
* at these values.
.param ground_l=50p ground_r=0.02
.subckt ground_lead CORE BOARD
Lground CORE mid {ground_l}
Rground mid BOARD {ground_r}
.ends ground_lead
