Design notes
============

Failures met while building the first cut, each with its cause and the fix now in the design.

Stage and bias
--------------

Double-integrator bias loop
   With the replica collector left at high impedance, that node and the rail capacitor were two
   integrators and the loop had no phase margin. A plain resistor on the node would have stolen
   IBIAS. A series R-C (2 kohm, 2 pF) on the replica collector keeps the DC current exact and is
   resistive near crossover, which gives 56 to 74 degrees in the stage fixture.

Too much stage gain, K below 1
   Small ballast (1.75 ohm), 250 ohm feedback and small base resistors gave 20 dB of gain, an input of
   6 - j11 ohm and K of about 0.53 at 11 to 16 GHz, because the base capacitance and transit phase make
   plain shunt feedback conditionally stable. 104 ohm base resistors per device, 3.5 ohm ballast,
   351 ohm feedback and a 16 ohm plus 9.6 pF shunt on IN gave K of at least 1.02 at every corner.

Shunt feedback alone cannot set both port resistances
   The input and output resistance equations between 12 and 18 ohm ports ask for a negative
   transconductance. A larger ballast lowers Gm and a lossy shunt sets the input. The input is still
   about 9 ohm rather than 12.

Array current low after the ballast change
   The replica runs at 0.2 mA a unit against 0.625 mA a unit in the array, so a larger array ballast
   lowered the array current (37 mA, then 45.8 mA). The replica ballast was raised to 441 ohm, which
   gives 46.7 to 50.2 mA over the corners with an ideal IBIAS.

``ac list`` is no ngspice sweep
   The first stage Y22 run stopped with "Missing DEC, OCT, or LIN". It now sweeps ``ac lin`` and
   picks the three frequencies.

Passives
--------

Coil self-resonance at 32.3 GHz
   The shunt capacitor was sized for the nominal inductance, but the loss branch lowers the
   inductance at high frequency. The capacitor went from 28.1 to 32.2 fF nH and the loss resistor was
   refitted, which puts the resonance at 30.0 GHz.

Combiner loss with a small decoupling
   With 8 pF of undamped decoupling VCC sat at 2.2 ohm at 5.2 GHz. The even-mode choke currents flow
   through it, so the chokes' effective Q halved and the combiner lost 0.24 dB more. 20 pF undamped
   plus six 20 pF cmim each with 12 ohm of rsil bring VCC to 1.2 ohm and damp the lead resonance.

Splitter DC block ate the arm-end capacitance
   A 10 pF block left only 26 fF of shunt capacitance at the arm end, nothing to retune against a
   capacitive stage input. A 20 pF block leaves 0.34 pF.

Lead resonance hidden by grounded collectors
   With the collectors grounded the chokes short VCC at low frequency. The feed run leaves them open,
   as a class-A collector nearly is.

Coil cells not found by the sign-off
   The dividers and the feed call the ``coil`` subcircuit, which the sign-off looks for among the
   cells. The coil model is listed as a cell of the configuration rather than only included.

Reference and detector
----------------------

Start-up released too early
   The first start-up device let go at a base voltage of about 0.3 V, before the bipolars conduct,
   and the reference sat at 54 uA. It now senses the PTAT current (a PMOS copy against a 1 uA
   pull-down) and injects into the base node while that current is absent.

Reference loop oscillated
   The core has two high-impedance nodes. With only gate capacitance it relaxed with a 2.7 us period.
   Miller capacitors of 1 to 4 pF alone still oscillated, and 10 pF to VDD was stable but slow to
   start. 2 pF with 22 kohm in series is stable at all five corners (7.9 kohm still rang at fast_hot).

Detector settling band below its ripple
   The hold ripple (4 uA into 0.3 pF at 5.2 GHz, about 2.6 mV peak to peak) crossed a 2 mV band on
   every cycle. The detector settling is measured against a 5 mV band.

Whole amplifier
---------------

Operating point found only by gmin stepping
   Every bench's first Newton step is singular at the replica collector of each stage (IBIAS): with
   all nodes at zero the reference mirror, the replica and the rail driver are all off, so the node
   has no conductance. ngspice then steps gmin and converges; no bench sets a node. The start-up
   bench ramps the supplies from zero and shows the loop comes up on its own in 0.12 us at tt. The
   resistor model warns of current density above its jmax (100 A/um, the model default) on the
   emitter ballasts, only during those first iterations, before the operating point is reached.

Stale pending row
   The model's EVM row is a stretch row, which the sign-off does not count as failing while its bench
   is missing, so listing it as open made the whole run fail. It is no longer on the list; the model
   itself still is.

Compression bench over its time budget
   With a 2 ps step limit one ``compression`` run took 13.7 CPU-minutes, against 8. Raising the
   limit to 4, 5 and 6 ps moved P1dB at tt by no more than 0.02 dB but saved little past 4 ps: the
   step count is then set by ngspice's truncation-error control (``rusage`` of ngspice runs of the
   700 ns fast_cold deck, schematic: about 169 000 accepted and 55 000 rejected time points at
   reltol 1e-4). Adding the 100 ns overdrive at 11 dBm brought fast_cold to 8.1 to 9.4 minutes
   (``signoff sim`` runs). The staircase is now written by
   ``benches/staircase.py``: 20 ns coarse steps, 25 ns fine steps from -1 to 6.5 dBm (the corners'
   input P1dB lies between 4.9 and 6.0 dBm), and the 100 ns overdrive, 580 ns in all.
   ``design/step_length.py`` compares it with steps twice as long at slow_hot and fast_hot
   (``runs/step_length.txt``). A looser reltol (1e-3) or trtol (20) halved or cut a third of the
   time but moved P1dB at fast_cold by 0.08 and 0.05 dB in the same runs, so the tolerances stay
   as they are.

Layout
------

The npn13G2 cells failed the DRC deck once their texts were gone
   The PCell export first stripped every text from the kit's cells, to keep the ptap's ``sub!``
   from naming a net. The DRC deck then reported CntB.h1 on all 240 collector and base contact
   bars and nSDB.e on every emitter finger, because it recognises an npn13G2 by its text. The
   export now drops only names that end in ``!``.

Magic's via areas enclose their cuts by 5 nm
   Magic draws a via cut 5 nm inside the via area, which is short of the 10 nm metal enclosure and
   the 50 nm end caps the deck wants, and its cuts sit on a fixed grid, so a via area under about
   0.6 um may hold no cut at all. Every via area now has its metals grown round it (TopMetal1 by
   0.45 um for TopVia1) and is at least 0.7 um a side. Thin pads (the collector strips, the MOS
   strips and gate bars) take single cuts from a small exported cell instead.

Metal2 notches and small areas in the bias devices
   The generator's Metal2 strips were replaced by our own, 0.2 um wide under 0.21 um cut pads, and
   each 5 nm step gave M2.b. The strips are now as wide as the pads. The 0.3 um finger of MPD and
   the top gate bar of MD1 were under the Metal1 area rule (M1.d), and MPD's gate cut under the
   Metal2 one (M2.d); each got a small patch of its own metal.

Emitter strap inductance of the first row
   With the devices lying along the row at a 26 um pitch, the emitter tree reached 118 um a device
   and its lumped inductance was about 44 pH, against the 25 pH that already costs 1.1 dB of
   slow_hot gain. Turning every device a quarter, with the collector stack over the device and
   the base resistors above it, brought the pitch to 11 um and the strap to 24 pH (the script
   prints the sum when it runs).

Emitter via arrays as large as the ballast
   The first emitter hookup had 6 Via1 cuts at the ballast head and 16 cuts a level (4 TopVia1)
   at the foot. At the kit's typical 9 ohm a Via1 to Via4 cut that is about 4.3 ohm a device,
   more than the 3.5 ohm rsil ballast, and the head cuts ran at 1 mA each against the kit's DC
   rating of 0.4 mA a cut. The head now holds 18 cuts and the foot 70 cuts a level with 20
   TopVia1, about 1.1 ohm a device, and the eight in parallel are counted in ``strap_r``. With
   the first arrays the stage would lose another 0.3 dB at slow_hot (``runs/stage_extracted.txt``,
   extracted layout).

Extracted stage five times slower in transients
   Every drawn MOS finger is its own instance in the extracted netlist, so the 100 PMOS and 35
   sink fingers of 2 to 3.75 um made 144 instances, and a 10 ns slice of the compression deck took
   15.3 s against 2.3 s on the schematic. The full ``compression`` run at tt did not finish in
   its 30 minutes. The mirror is now drawn as 20 fingers of 18.75 um (still four PG fingers
   among sixteen DRV ones, centred), which brought the slice to 8.8 s (3.0 s on the schematic in
   the same session). The sink was tried as 7 fingers of 10 um too, but its reference MSB is one
   2 um finger and the wider fingers raised the VDD current in ``main`` at tt from 5.13 to
   5.99 mA, so MSK keeps 35 fingers of 2 um. Most of the remaining time goes to the coupling
   capacitors and the floating resistor-body nets of the extraction.
