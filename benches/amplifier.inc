* Amplifier bench frame: top level, supplies, ground lead and disable pins
.include spice/combined_pa.spice
.include benches/power.inc

* disable pins, high when the bench sets disa or disb to 1
Vdisa DISA 0 {disa*vdd}
Vdisb DISB 0 {disb*vdd}
