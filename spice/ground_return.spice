* Ground return of the amplifier: emitter strap of each stage and the ground lead of the package

* Strap from a stage's VSS pin to the middle of the core's ground comb. 20 pH and 0.05 ohm is an
* estimate for about 150 um of stacked top metal; replace it with the drawn length and squares.
.param strap_l=20p strap_r=0.05
.subckt emitter_strap STAGE CORE
Lstrap STAGE mid {strap_l}
Rstrap mid CORE {strap_r}
.ends emitter_strap

* Ground lead from the core's VSS to the board: ten down-bonds in parallel. The pin table bounds it
* at these values.
.param ground_l=50p ground_r=0.02
.subckt ground_lead CORE BOARD
Lground CORE mid {ground_l}
Rground mid BOARD {ground_r}
.ends ground_lead
