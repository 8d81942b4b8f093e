* placeholder coil: series L only, replaced by the lumped model with its losses
.subckt coil P N l=1n
L1 P N {l}
.ends coil
