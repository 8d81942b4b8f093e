* Supply lead from the tester's source to a pad: bond wire and pad as a series L-R.
* The pin table of the datasheet bounds the lead at these values.
.param lead_l=0.5n lead_r=0.1
.subckt supply_lead SRC PAD
Llead SRC mid {lead_l}
Rlead mid PAD {lead_r}
.ends supply_lead
