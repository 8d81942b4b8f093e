* Lumped coil, Q = 15 at 5.2 GHz, self-resonance at 30 GHz
* Every element scales with l, so Q and the self-resonance do not depend on the value.
.subckt coil P N l=1n

* winding resistance, 0.5 ohm per nH at DC
Rdc P wind {0.5e9*l}

* main inductance
Lmain wind eddy {0.75*l}

* Eddy and skin loss. A quarter of the inductance is shunted by a resistor, so the
* series loss rises about as f^2 and adds 1.7 ohm per nH at 5.2 GHz. DC is unaffected.
Leddy eddy N {0.25*l}
Reddy eddy N {40.5e9*l}

* Interwinding and substrate capacitance. 32.2 fF at 1 nH puts the self-resonance at
* 30 GHz once the eddy branch has lowered the inductance seen at high frequency.
Cwind P N {32.2e-24/l}
.ends coil
