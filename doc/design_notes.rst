Design notes
============

Failures met while building the first cut, each with its cause and the fix now in the design.

Stage and bias
--------------

Double-integrator bias loop
   With the replica collector left at high impedance, that node and the rail capacitor were two
   integrators and the loop had no phase margin. A plain resistor on the node would have stolen
   IBIAS. A series R-C (2.05 kohm, 2 pF, now 1 pF) on the replica collector keeps the DC current exact and is
   resistive near crossover, which gives 56 to 74 degrees in the stage fixture.

Loop bench lost its loop when the replica feed moved
   With the replica's feed resistor (RFR) taken from BFEED to BDRIVE, the loop from the driver
   through the replica closed inside ``pa_stage``, and the ``bias_loop`` probe between BDRIVE and the
   rail choke saw no loop at all (the post script stopped with "loop gain never crosses unity",
   ``runs/replica_feed.txt``). The feed's upper end is now its own port, BSENSE, which the top level
   joins to BDRIVE, and the probe sits between BDRIVEA and BSENSEA, with the array on the driver side
   as its load. On the bench of ``signoff sim`` with the extracted stage the phase margin is 48.3 deg
   at fast_cold and 50.1 to 59.5 deg at the other corners, with a DC loop gain of 19.7 to 25.3 dB.
   At the earlier probe place, where the loop still ran through the rail choke, BFEED and the
   replica's feed, the DC loop gain read 52.6 dB at tt. The break at BSENSE leaves closed the weaker
   path through the array, the emitter strap and the replica's emitter. A break at the driver
   output, between RSNS and BDRIVE, would cut every path, but it takes one more port of
   ``pa_stage`` and is not in the bench yet.

Too much stage gain, K below 1
   Small ballast (1.75 ohm), 250 ohm feedback and small base resistors gave 20 dB of gain, an input of
   6 - j11 ohm and K of about 0.53 at 11 to 16 GHz, because the base capacitance and transit phase make
   plain shunt feedback conditionally stable. 111 ohm base resistors per device (rppd 10 x 4 um),
   8.0 ohm ballast (rsil 2 x 1 um), 384 ohm feedback (rppd 2 x 2.7 um) and a 19 ohm plus 9.6 pF
   shunt on IN brought K above 1 at every corner. The shunt has since left the stage (see "Broadband
   input shunt" below). Resistor values in these notes include the contacts and are at tt
   (``runs/resistor_values.txt``).

Shunt feedback alone cannot set both port resistances
   The input and output resistance equations between 12 and 18 ohm ports ask for a negative
   transconductance. A larger ballast lowers Gm and a lossy shunt sets the input. The input is still
   about 9 ohm rather than 12.

Array current low after the ballast change
   The replica runs at 0.2 mA a unit against 0.625 mA a unit in the array, so a larger array ballast
   lowered the array current (37 mA, then 45.8 mA). The replica ballast was raised to 441 ohm (rsil
   1 x 63 um), which gave 46.7 to 50.2 mA over the corners with an ideal IBIAS.

Array hotter than its replica
   The kit keeps the thermal node of each npn13G2 inside its own instance, so in simulation the
   replica never sees the array's temperature. ``main`` prints each stage's array current over 250
   times its replica current, 250 being the design ratio of the one-unit replica (80 units at
   0.625 mA against one unit at 0.2 mA; with ten units it is now 25). With self-heating off in the array and the replica that ratio falls by 6.7% at tt and by
   4.6 to 9.4% over the five corners (``runs/mirror_offset.txt``, schematic), so the simulated array
   runs about 6% above its mirrored current because it is hotter. The printed ratio stays between
   0.96 and 1.02, since the replica ballast was sized on the self-heated netlist.

Halves' current ratio spread 4.5%
   The ratio of the halves' VCC currents, each with the other half disabled, had a sigma of 4.47%
   over 30 mismatch seeds (extracted stage), where the screen needs 2%. The kit draws each npn13G2
   instance's emitter area with 10% sigma whatever its Nx, and the loop puts the rail where the
   replica's area puts it, so the one-unit replica alone moved its half by 3.3% for a 1 sigma draw
   (``runs/half_ratio_budget.txt``). The replica is now ten Nx = 1 units, each with its own ballast,
   which took the sigma to 2.83% (schematic).

Array devices' own draws above the estimate
   With the ten-unit replica the eight array devices still gave 2.04% of ratio sigma, half as much
   again as a hand estimate from VT over VT + I R (one device's draw moves it by about 0.41 of its
   area error, not 0.27). Self-heating adds to it, because a device that takes more current also
   runs hotter. The array ballast went from 8.0 to 13.8 ohm (2.06%) and then to 16.9 ohm (1.80%),
   with the replica ballasts raised to keep the stage current (``runs/half_ratio_attempts.txt``).
   It costs about 0.9 dB of gain at tt and leaves P1dB at slow_hot at 13.22 dBm (schematic).

Branch mirrors in wide fingers gave 8% less current
   The first ten-unit replica took its 2 mA from branch mirrors in 10 um fingers, while the core's
   mirror devices have 2 um fingers. IBIAS came out at 1.84 mA and each stage at 44.4 mA at tt.
   In the core's 2 um fingers IBIAS is 2.0 mA and the stage 49.3 mA.

Disabled stage kept drawing current
   With IBIAS at 2 mA the 2 um disable switch MD1 could not pull the replica collector down, and
   with DISA high the amplifier still drew 62 mA at slow_cold instead of one stage's 40 mA. MD1 is
   now two 10 um fingers.

Operating point of a disabled stage did not converge
   After the replica grew to ten units, ``design/operating_point.py`` failed at slow_cold with
   stage B disabled, from zero, through gmin stepping, source stepping and the transient fallback,
   while stage A disabled converged. The generator now solves tt first, which converges from zero
   (by gmin stepping), and starts slow_cold from that point. The slow_cold run then converges
   directly in all three states.

The kit's HBT library is not UTF-8
   The budget run reads the kit's npn13G2 subcircuit to give it an area parameter, and Python
   stopped on a byte of the file's header. It is read as Latin-1.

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
   plus six 20 pF cmim each with 12.1 ohm of rsil bring VCC to 1.2 ohm and damp the lead resonance.

Splitter DC block ate the arm-end capacitance
   A 10 pF block left only 26 fF of shunt capacitance at the arm end, nothing to retune against a
   capacitive stage input. A 20 pF block leaves 0.34 pF.

Lead resonance hidden by grounded collectors
   With the collectors grounded the chokes short VCC at low frequency. The feed run leaves them open,
   as a class-A collector nearly is.

Coil cells not found by the sign-off
   The dividers and the feed call the ``coil`` subcircuit, which the sign-off looks for among the
   cells. The coil model is listed as a cell of the configuration rather than only included.

Dividers and ground return
--------------------------

Broadband input shunt
   The first cut's 19 ohm plus 9.6 pF shunt on each stage input was resistive from 0.9 GHz up, so
   it cost about 3 dB of gain for a K of 2.1. We took it out of ``pa_stage`` and put a series R-L-C
   at each splitter output instead (19 ohm rppd, 3.3 nH, 1.92 pF, resonant at 2.0 GHz). Without any
   stabiliser K falls to 1.012 at 2.0 GHz (fast_cold, both stages on), and with it the least K is
   1.145 at 1.8 GHz (``runs/stability_sweep.txt``). Single runs at fast_cold with an ideal 12 or
   25 ohm, with 2.2 or 2.5 nH, and with the resonance moved to 1.7 GHz gave 1.06 to 1.16, so none
   reached the 1.2 we aimed for. K stays above the specification's bound at every corner.

K near 20 GHz
   With the input shunt gone K fell to 1.09 at 20 GHz at fast_cold. There the combiner's 1.25 pF
   output capacitor (C3) shorts RFOUT and S22 reaches 0.97, while S21 and S12 are both about -14 dB
   through the passive paths. A 0.5 ohm rsil (32 x 1 um) in series with C3 makes that short lossy
   and lifts K at 20 GHz to 1.20 at fast_cold and 1.33 at fast_hot. It costs 0.37 dB in band: the
   least gain at slow_hot with 20 pH straps went from 12.50 to 12.13 dB (``runs/strap_sweep.txt``
   before and after the change).

Damping at the input for K near 20 GHz
   With the stage extracted the least K was 1.174 at 20 GHz (fast_cold). There S21 and S12 are both
   about -14 dB through passive paths (C1, C3, the DC blocks and the shared ground lead), and the
   ports are nearly lossless (S11 -1.5 dB, S22 -0.5 dB). A passive reciprocal path has K of 1 only
   when it is lossless, so any loss on it raises K. We first moved the combiner's damping: the 0.5 ohm
   came out from under C3 and 1 ohm went in series with RFOUT, which lifted the least K to 1.237 and
   the slow_hot gain from 11.42 to 11.72 dB, but took the test-mode drop at slow_cold from 7.29 to
   7.45 dB, 0.05 dB inside its bound. That was undone. A 2 ohm rsil (16 x 3.2 um) in series with
   RFIN leaves the output alone and moves the drop at slow_cold only to 7.34 dB. The least K is
   1.240 (fast_cold, both on) and the slow_hot gain falls from 11.42 to 11.18 dB (single runs of
   ``signoff sim`` on the extracted stage, every corner, before the MOS fingers were redrawn). 1 ohm
   gave K 1.202 and 11.31 dB. In the CI run of the README, with the later bias changes, the least K
   is 1.228 and the test-mode drop at slow_cold 7.39 dB.

Test-mode drop with a reflecting disabled stage
   With isolation resistors of 2 Z2 the drop with one stage disabled was 4.39 dB at tt and 3.73 dB
   at fast_cold, against 4.5 to 7.5 dB, and the small-signal S21 showed the same. A disabled stage
   no longer has the input shunt, so both its input and its collector reflect strongly, and the
   dividers' 17 to 20 dB of isolation lets that wave reach the active stage. The active stage's
   input rose by 0.5 dB and its collector swing by 1.3 dB (AC run at fast_cold), so it delivered
   more than half its share. The ground lead was not the cause (a small-signal drop of 3.67 dB at
   fast_cold with no lead at all). A larger isolation resistor keeps the two arms apart when one
   port reflects, and sweeps of both resistors put the drop near 6 dB with 120 ohm in the splitter
   and 60 ohm in the combiner. The splitter's resistor spreads the drop less over the corners than
   the combiner's. Both are still rppd 24 um wide. Both-on figures do not change, since no current
   flows in either resistor when the stages are equal.

Test-mode drop followed the passive corner
   With 120 ohm in the splitter and 60 ohm in the combiner the drop ran from 5.34 dB at fast_cold
   to 7.39 dB at slow_cold, about 0.36 dB above the window's centre, and mismatch at slow_cold took
   it past 7.5 dB. The transistor corner hardly mattered (7.30 dB at fast_wcs_cold, 5.47 dB at
   slow_bcs_cold). In the model, with one divider's resistors or capacitors put back at typical
   passives, the combiner's resistor and capacitors gave 0.23 and 0.25 dB of the 0.72 dB between tt
   and slow_cold and the splitter's 0.08 and 0.12 dB (``runs/drop_sweep.txt``). Every element
   reaches the drop through the odd mode that the working stage sees with its partner off, and the
   rppd and cap_cmim corners push it the same way. A new pair of resistors alone could not fix it:
   every pair that puts the model's drop near 6 dB spreads it by 1.4 to 1.5 dB over the corners,
   and the transistors spread about 1.4 times as much as the model. A cap_cmim across the
   combiner's resistor acts in the odd mode only, and its susceptance grows with the same corner,
   so with 100 ohm and 0.8 pF the model's spread falls to 0.35 dB. The model reads the drop
   about 0.6 dB low with the capacitor in place, so the value was set from ``testmode`` at
   slow_cold and fast_cold: 0.65 pF gave 6.69 and 6.52 dB, 0.8 pF 6.12 and 6.04 dB (single
   ``signoff sim`` runs, extracted stage, not kept). With 0.8 pF the drop lies within 6.01 to
   6.19 dB at the six corners and four crossings, and S21, S11 and S22 did not move (even mode).

Stage bench bypassed its own strap
   The first ``stage`` bench named the stage's emitter node GND, which ngspice reads as node 0, so
   the emitter current skipped both the strap and the ground lead, and the figure did not move
   between ``strap_r`` of 0 and 1 ohm. It read 15.47 dB at slow_hot on the extracted stage, where
   the corrected bench read 13.17 dB (extracted layout of the one-unit replica). The node is
   now STRAP, and ``tests/test_benches.py`` follows the stage's VSS pin through ``emitter_strap``
   to the ground lead and fails a VSS node of 0.

Splitter fault not caught by S11
   The planned splitter fault sizes the arms for a 50 ohm stage input (2.16 nH with 0.43 pF at each
   end, Z0 of 70.7 ohm), as a designer would who took the stage port for 50 ohm. The plan expected
   the s11 row to catch it, from a 12 ohm stage port and arms of 34.6 ohm. The stage port is now
   about 22 ohm and the arms are 52 ohm, so the fault moves Z0 by only 1.36 times. S11 rises from
   -14.9 to -11.3 dB at fast_cold, its worst corner, and stays inside the -10 dB row at every
   corner (``sparams`` on the schematic with ``tests/faults/splitter_50ohm.patch`` applied to a
   copy, ``signoff sim`` at the five corners and at the five crossings, worst -11.6 dB at
   slow_bcs_cold). We keep the fault as it is, a listed miss in ``signoff/pending``, rather than
   make the fault larger than the slip it stands for.

Base rail drift in compression
   With the rail capacitor on BDRIVE and the 6 nH rail choke, the base rail kept moving across the
   measured windows of ``compression`` (10.4 mV at fast_cold in the CI run of 5b738bc, extracted),
   and the stage current fell by 21.9% over the 100 ns hold at fast_cold. Three faults added up.

   - The replica's feed resistor RFR hung from BFEED, which carries the bases' RF through the eight
     feeds once the rail capacitor sits behind the choke. The replica rectified it and the loop
     pulled the rail down. RFR now hangs from its own port BSENSE, which the top level joins to
     BDRIVE. That alone took the fast_cold drift from -28.8% to -14.1% on the extracted stage
     (``runs/replica_feed.txt``).
   - VDD had no decoupling on the die, so through its 0.5 nH lead it carried a few hundred mV of RF
     at the top steps, and the reference core rectified it. ``pa_reference`` now holds 10 pF plain
     and 30 pF behind 4 ohm of rsil from VDD to VSS, which damps the lead resonance near 1.3 GHz.
   - The reference's own loop had only 18 to 35 degrees of phase margin, so it rang for about 150 ns
     after every kick through the drains of its output mirrors. The core now runs at eight times its
     current (54 uA PTAT at tt) with 8 pF and 1.9 kohm of compensation, its resistors trimmed so that
     IA stays within 2% of its old value, and the start-up injector grown with it. The stage loop's
     zero capacitor CZ went from 2 to 1 pF, which shortened a 4 ns tail at slow_hot.

   The last two were found in single schematic runs that were not kept. In the CI run of the README
   (76f341e, extracted stage) the stage current moves by at most 1.7% over the hold and the rail by
   at most 0.28 mV across a measured window at every corner. PAE at P1dB fell by about 1.4 points at
   slow_hot (22.1 to 20.7%), because the bias no longer sags with drive and the reference draws more.

Absolute maximum input short of P1dB plus 3 dB
   At fast_hot the greatest peak Vce of the array reaches BVcer (2.59 V with 300 ohm feeds) at
   6.82 dBm, so the input is rated at 6.5 dBm, 2.5 dB above the greatest input P1dB (3.96 dBm at
   slow_bcs_hot) against the 3 dB aimed for (``runs/ratings.txt``, extracted stage). Lower feed
   resistances were tried and did not help (``runs/ratings_attempts.txt``): BVcer is where the
   array's reversed base current has taken the standing sink, so it hardly depends on the feeds,
   and 150 or 100 ohm lower it by 30 to 40 mV while the swing at 11 dBm grows by 50 to 70 mV. The
   rating fell to 6.18 dBm (150 ohm) and 6.00 dBm (100 ohm) at fast_hot. The feeds stay at 300 ohm. A larger sink would raise
   BVcer, at the cost of DC power and driver headroom, and was not tried here.

Reference and detector
----------------------

Start-up released too early
   The first start-up device let go at a base voltage of about 0.3 V, before the bipolars conduct,
   and the reference sat at 54 uA. It now senses the PTAT current (a PMOS copy against a 1 uA
   pull-down) and injects into the base node while that current is absent.

Reference loop oscillated
   The core has two high-impedance nodes. With only gate capacitance it relaxed with a 2.7 us period.
   Miller capacitors of 1 to 4 pF alone still oscillated, and 10 pF to VDD was stable but slow to
   start. 2 pF with 22 kohm in series was stable at all five corners (7.9 kohm still rang at
   fast_hot), but with 18 to 35 degrees of margin it rang for 150 ns after every kick. The core now
   runs at eight times that current with 8 pF and 1.9 kohm (see "Base rail drift in compression").

Start-up injector too strong for a fast supply ramp
   With both supplies ramped in 10 ns, the 1 um by 0.5 um injector drove the base node of the core
   to about 0.81 V at fast_cold, far past its bias. The PTAT side then took the current, the CTAT
   gate went to VDD and turned the base driver off, and the base fell until the injector fired
   again. The core cycled with a 22 ns period and VCC drew about 9 mA
   (``signoff sim signoff/combined_pa.toml startup --corner fast_cold``, and fast_wcs_cold in the
   first crossings run). In start-up decks run outside signoff (not kept), an injector of W/L 0.15
   left slow_cold stalled at 11 mA. The injector became 0.5 um by 1 um, and 4 um by 1 um, the same
   strength against the core, when the core went to eight times its current. It is now 8 um by
   1 um (see the next note).

Reference slow to start alone at slow_cold
   With the injector at 4 um by 1 um, the reference alone (IA and IB held at 0.6 V, VDD ramped in
   1 us) reached 90% of its current only 5.0 us after the start of the ramp at slow_cold and 1.14 V,
   and 2.4 us at fast_cold and 1.14 V. In the whole amplifier the start-up bench still settled within
   0.53 us, and within 2.09 us at the crossing slow_bcs_cold. The injector is now 8 um by 1 um. The
   reference alone starts within 1.3 us at every corner and supply with the same currents
   (``runs/reference_corners.txt``), and the amplifier's start-up bench settles within 0.23 us at
   the six corners and within 0.19 us at the four crossings, with the same supply current after the
   1 us and the 10 ns ramps, so the core does not cycle (``signoff sim`` of ``startup`` at each
   corner, and of ``design/crossings.toml`` at each crossing, extracted stage).

Start-up bench without the rail choke
   The start-up bench joined BDRIVE to BFEED directly, so the 6 nH rail choke of the top level was
   missing. It now runs the top level and reads the rails inside it.

Detector settling band below its ripple
   The hold ripple (4 uA into 0.3 pF at 5.2 GHz, about 2.6 mV peak to peak) crossed a 2 mV band on
   every cycle. The detector settling is measured against a 5 mV band.

Whole amplifier
---------------

Operating point needed gmin stepping
   Every bench but ``startup`` reached its operating point only by dynamic gmin stepping after
   "The temperature limiting function received NaN", and some by the transient fallback. ngspice
   starts the DC iteration with every node at 0 V and every npn13G2 junction at VBIC's critical
   voltage. VBIC computes that voltage from the 27 C saturation current with the corner's thermal
   voltage (``vbictemp.c`` in ngspice, where the SPICE BJT takes the saturation current at
   temperature), so at 85 C the devices start at 1.01 V and carry amperes, and at -20 C they start
   at 0.71 V and carry almost nothing. The MOS devices (PSP103) and the resistors (R3_CMC) are
   Verilog-A models without voltage limiting and start at 0 V. The first Newton steps therefore put
   the high-impedance nodes of the bias loops hundreds to thousands of volts off: the replica
   collector (IBIAS, 6 to 7 kV at the cold corners in a deck of the stage alone), the reference's
   PTAT and CTAT gates, and the detector's followers behind their 50 kohm base resistors. The
   thermal node of a self-heated npn13G2 follows the power of those states (iterates of -2226 K and
   +680 K in the disabled stage at tt), and VBIC's temperature functions, powers and logarithms of
   the device temperature, have no value at or below 0 K. The NaN from there is what ngspice's
   ``DEVlimitlog`` reports. We watched this with a Verilog-A probe that prints its terminal voltages
   at every iteration (OpenVAF, not kept). With self-heating off in every device the NaN line went,
   but every corner still needed gmin stepping, so self-heating was where the fault showed rather
   than its cause.

   Every bench of the amplifier but ``startup`` now includes ``benches/operating_point.inc``,
   nodesets on the bias network written by ``design/operating_point.py``
   (``make operating_point``). ngspice holds a nodeset node at its value in the first two phases of
   the iteration and then releases it (``cktload.c``, MODEINITJCT and MODEINITFIX), so the nodesets
   set the start and not the result. The values are the slow_cold operating point, where every base
   voltage is highest, with each base raised another 40 mV, and the thermal nodes at their
   slow_cold rise. A stage's entries follow its disable parameter, so every bench sets ``disa`` and
   ``disb``. From that start every junction approaches its solution from above, where a Newton step
   on an exponential lowers the current without overshoot, and the thermal nodes are released only
   once the electrical state has converged. In op runs at the ten corners and crossings, in the
   three branch states, on the schematic and the extracted stage (not kept), a guess taken from tt
   failed at the four cold ones, bases 20 mV below their slow_cold voltage failed at slow_cold and
   slow_bcs_cold with a branch disabled, and bases raised by up to 160 mV converged everywhere.
   Without the thermal nodes every 85 C corner failed again. Emitters are left free, because with
   base and emitter of a disabled device both held at 0 V the first phase never converged. The
   solution agrees with the gmin-stepped one within the solver's tolerance, except the PMOS mirror
   gate of a disabled stage (PG), a node set by leakage, which moved by 13 mV. The resistors'
   current-density warnings of the first iterations are gone too. The guess must be written again
   when the bias network changes.

   The stage bench of ``pa_stage``'s own configuration includes ``benches/stage_operating_point.inc``,
   the same values renamed for that bench, from the same generator. On the extracted stage signoff
   turns ``v(xdut.xq1.t)`` into the flat name ``v(xdut.xq1_t)``, which does not exist because the
   kit's npn13G2 keeps its own subcircuit in the extracted netlist. The thermal nodes then go free,
   and at slow_hot and fast_hot that bench still reaches its operating point by dynamic gmin
   stepping after the NaN line, while tt and the cold corners converge directly (``signoff sim
   signoff/pa_stage.toml stage``, extracted, five corners). Its gain rows are met at every corner.

Design runs lost the benches' nested includes
   The design runs (``design/corner_deck.py`` and the step-length run) build a bench deck of their
   own at a corner, and they copied each included file into the run folder or named it by its full
   path. Once the benches include ``benches/amplifier.inc``, which itself includes the top level and
   the supplies, that fails: ngspice looks for a nested include only beside the run and beside the
   file that names it, and a small deck of the same shape stopped with "Could not find include
   file". The design runs now inline every include, nested ones too.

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
   ``benches/staircase.py``: 20 ns coarse steps, 25 ns fine steps, and the 100 ns overdrive. The fine steps first ran from -1 to 6.5 dBm, for
   input P1dB between 4.9 and 6.0 dBm on the first cut. On the extracted stage the corners' input
   P1dB is 3.1 to 3.7 dBm (CI run of 5b738bc), so they now run from -3 to 5 dBm, 605 ns in all.
   ``design/step_length.py`` compares it with steps twice as long at slow_hot and fast_hot
   (``runs/step_length.txt``). A looser reltol (1e-3) or trtol (20) halved or cut a third of the
   time but moved P1dB at fast_cold by 0.08 and 0.05 dB in the same runs, so the tolerances first
   stayed as they were. On the extracted stage one run at tt took 25 CPU-minutes at reltol 1e-4
   (17 since the bias devices were redrawn, see "Finger count set the simulation time").
   We tried ngspice's default reltol of 1e-3 for ``compression`` alone, which took 10 CPU-minutes
   at tt and 11.5 at fast_cold and read P1dB 0.21 dB lower at tt (``runs/compression_tolerance.txt``,
   extracted layout). In a CI run on a clean clone it then stopped at slow_bcs_hot with "Timestep
   too small" in the reference's Q1, 18 ns into the 11 dBm step, so the bench went back to 1e-4 and
   its runs get 50 minutes instead of the sign-off's 30. A coarser step limit saved almost
   nothing, since the truncation-error control sets the steps. With the bias devices redrawn the
   matrix solution took about half the time of a step, and the extracted stage's coupling
   capacitors nearly double the matrix fill-in, so every bench now runs with ngspice's KLU solver
   (``klu`` in the configuration's options). On the same deck, first 30 ns at tt, KLU took 10.7 s
   against 19.1 s for the default solver, with the same accepted time points. A whole ``compression``
   run at tt then took 8.5 CPU-minutes against 17 (``signoff sim``, extracted stage), and none of its
   figures moved by more than 0.005 (P1dB 15.386 to 15.385 dBm). ``main``, ``dc``, ``sparams``,
   ``stability``, ``bias_loop`` and ``startup`` at tt printed the same figures with either solver
   (``runs/klu_solver.txt``). KLU is not used for ``.noise``, which it breaks, and no bench
   here runs a noise analysis.

Shorter staircase let the rail drift at the slow corners
   The first shorter staircase had 22 ns fine steps (11 ns of settling) and a 25 ns first fine
   step straight after the small-signal step. P1dB moved by at most 0.001 dB at every corner, but
   the rail drift across a measured window rose to 0.80 mV at slow_hot and 0.59 mV at slow_bcs_hot,
   against 0.23 and 0.19 mV with the 605 ns staircase, past the 0.5 mV the staircase must hold. The
   worst window was the first fine step, which follows a 15 dB jump, and the rail's tail at the slow
   corners decays in about 4 ns. The fine steps are now 24 ns and the first one 30 ns, which holds
   the drift within 0.30 mV at every corner with P1dB still within 0.001 dB of the old staircase
   (``runs/compression_length.txt``, extracted layout).

The overdrive step sets the compression bench's time
   The 605 ns staircase took 405 to 494 CPU-seconds and the first 233 ns one 243 to 333, so the
   100 ns at 11 dBm costs about 1.8 s/ns against 0.5 s/ns for the steps below it. That hold alone
   is about 180 s at tt, more than a third of the old run, so a bench that keeps it can't run in a
   third of the old time. The present 246 ns staircase takes 248 to 309 CPU-seconds, 0.58 to 0.70
   of the old one on the same loaded machine, and fewer steps below the hold would save little more.

BVcer sweep read constant device currents
   A ``.dc`` sweep wrote the same collector and base current at every point, because ngspice keeps a
   device's ``@q...[ic]`` vector from a sweep only when it is saved. ``design/bvcer.sp`` now saves
   both with ``save all`` before the sweep. Its first run at ss and 27 C with 100 ohm feeds also
   lost the operating point after gmin and source stepping, and nodesets on the reference core and
   the bases from ``benches/operating_point.inc`` brought every sweep to a direct solution.

DC sweep of the disable pin missed its operating point
   A ``.dc`` sweep of DISA, 0 to 1.26 V and back, reached its first point directly at tt, but at
   slow_cold the first point of each sweep went through gmin and source stepping to the transient
   fallback. The nodesets were the benches' own, from which their transient operating point
   converges directly at slow_cold. A first deck that drove DISA from a B source (VDD times a swept
   fraction) failed the same way at tt. We did not find why the sweep's operating point differs.
   ``design/disable_threshold.sp`` therefore ramps DISA in a transient from the bench's own
   operating point, 20 us up and 20 us down. It converges directly at all six corners, and the
   thresholds on the two ramps agree within 2 mV, so the ramp is slow enough to stand for a DC
   sweep (``runs/disable_threshold.txt``, schematic).

Behavioural model
-----------------

Stage characterized at the wrong ports
   The first model fed the stage from 25 ohm and loaded it with the combiner, at 25 and 18 ohm
   references, and read P1dB 0.57 dB low and the gain 0.59 dB low at tt. The splitter's even-mode
   output is 36.3 + j9.6 ohm and the combiner's even-mode input 16.9 - j9.1 ohm at tt, because the
   combiner's branch-side capacitance is tuned by the choke, which sits in the stage. The stage
   deck now takes a lumped source and load at those impedances, worked out from the dividers'
   S-parameters at each corner, and the model renormalizes the dividers to their conjugates, where
   a branch sees matched ports (``runs/model_attempts.txt``, attempts 1 and 2).

Ground lead inside the stage's loops
   With that source and load returned to the board ground the model's gain read 0.94 dB low at tt,
   since the ground lead then sat in the stage's input and output loops. In the amplifier the
   dividers' branch-side elements return to VSS. Returned to VSS the gain agrees within 0.08 dB and
   P1dB within 0.11 dB. The small-signal runs of the stage return their ports to VSS too.

Detector sweep needed gmin stepping
   The detector deck alone stopped with "Dynamic gmin stepping failed", the detector's followers
   running off behind their base resistors as in "Operating point needed gmin stepping". It now
   starts from the reference and detector nodesets of ``benches/operating_point.inc``.

Model AM-PM fit ran away
   Unbounded, the AM-PM fit once ended at a swing of -1190 degrees with an order of 15 and its knee
   past the data, which matched the steps but would have turned an OFDM peak by hundreds of
   degrees. The order is now held between 1 and 6 and the knee below ten times the top drive.

Port impedances taken per frequency
   scikit-rf reads a list of three reference impedances as one per frequency when a network has
   three frequency points, which renormalized an ideal test divider from 50 ohm on every port.
   The model's networks get a two-dimensional z0 (frequency by port).

Design scripts
--------------

Printed figures split by solver notes
   ``make operating_point`` stopped with "no voltage printed" for one node: ngspice's notes on
   stderr had landed in the middle of a printed line, since the design decks wrote stdout and stderr
   to one file. ``design/corner_deck.py`` now writes them to run.log and run.err and still fails on
   an error line in either.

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
   the first arrays the stage would lose another 0.24 dB at slow_hot (``runs/stage_extracted.txt``,
   extracted layout).

Replica row spacing on the top metals
   With the ten replica units in the centre gap, the first drawing failed DRC twice. The two
   58 um loop capacitors stood 1.2 um apart like the bottom plates of the rail capacitors, but the
   PCell's TopMetal1 plate reaches to 0.02 um of its edge, so the plates were 1.24 um apart
   against TM1.b's 1.64 um. They now stand 2.2 um apart, each with its own riser to ZC. The
   collector tree's level-1 branch, now more than 50 um long, ran 4.8 um from the feedback
   run on TopMetal2, and TM2.bR wants 5 um beside a wide line over such a run. The feedback
   run and the trunk top moved up by 0.5 um.

Emitter strap of the wider row
   The 76 um centre gap that the replica needs took each device's strap path from 65 to 97 um,
   and both trees from 24 to 41 pH. On the extracted stage that cost 0.41 dB of stage gain at
   slow_hot (12.37 to 11.96 dB, ``runs/stage_extracted.txt``). A replica in two rows of five
   would halve the gap, but the upper row's ballasts would then pass between the lower row's
   units, which needs a wider pitch, and it was not drawn.

Finger count set the simulation time
   Every drawn MOS finger is its own PSP103 instance in the extracted netlist. The first drawing
   had 144 (100 PMOS and 35 sink fingers of 2 to 3.75 um), and a 10 ns slice of the compression
   deck took 15.3 s against 2.3 s on the schematic. With the mirror in 20 fingers of 18.75 um the
   stage had 64, and ``compression`` at tt still took about 25 CPU-minutes. The bias devices are
   now drawn in few wide fingers, 20 instances in all: the mirror in 10 fingers of 37.5 um (two PG
   fingers centred among eight DRV ones), MN1 and MD2 in one finger each, and MSK in five fingers
   of 14 um. MSB has the same 14 um finger, so the sink ratio is 1:5 instead of 1:35, and RSB is
   3.5 by 24.4 um to feed MSB its larger share. With RSB at 3.5 by 23 um (seven of the old
   strips) the sink read 3.7 to 6.5% high, because a 14 um finger needs less gate voltage than a
   2 um one at the same current density. The longer RSB holds the sink within -0.5 to +2.0% of
   its old value at the five corners, and MSB's extra current adds about 1 mW of DC power. Side by
   side on a loaded machine, ``compression`` at tt took 1021 CPU-seconds against 1627 for the
   old drawing, with P1dB 0.008 dB lower (``runs/bias_fingers.txt``, extracted layout).

   That is still over the 8 minutes we aim for. In the first 30 ns of the deck the extracted
   stage spends about 10 s in matrix factoring against 2.6 s for the schematic, whose matrix has
   about half the fill-in (3091 against 5793 non-zeroes) without the extraction's extra nodes and
   coupling capacitors, so fewer fingers alone can't close the gap.

   The wide fingers cost some loop margin. The bias loop's phase margin at fast_cold went from
   54.2 to 52.2 degrees, and its DC gain at slow_hot from 42.5 to 39.5 dB. Putting back one
   device group at a time showed that the single MN1 finger (1.1 degrees) and the wide sink
   fingers (1.5 degrees) take the margin, while the wide mirror fingers give back 0.6 degrees but
   take 4.3 dB of the slow_hot gain. The stage current moved by 0.25% or less at every corner.

Reference core oscillated after the branch mirrors grew tenfold
   The ten-unit replica takes 2 mA, so the branch mirrors M6 to M9 of ``pa_reference`` were made
   ten times wider. Their gates load PTAT, the diode node of the core loop, and its pole fell from
   about 130 MHz to about 23 MHz, near the core's crossover. The core then oscillated at tt,
   fast_cold and fast_hot, growing from the operating point over about a microsecond, so the
   200 ns benches did not show it and the ``startup`` bench failed to settle (the base rails
   swung 50 mV peak to peak at 13 MHz). The Miller capacitor C1 went from 8 to 16 pF, which moves
   the crossover below the PTAT pole, and the start-up now settles within 0.7 us at the six
   corners (``signoff sim signoff/combined_pa.toml startup``, schematic reference, extracted stage).

Drawn base node lowered the detector level
   The first drawing of ``pa_detector`` kept the schematic's 30 fF divider capacitors. Its base
   node (the via stack up to the coupling capacitor's bottom plate, the TopMetal1 strap to the
   divider's top plate and the Metal1 run to the feed head) adds about 4.5 fF to VSS and 0.8 fF to
   RF, so less of RFOUT reached the follower's base. At tt the level at 14 dBm fell from 540.6 mV
   (schematic) to 509.7 mV, while the drop for 4.5 dB stayed at 44.4% (``signoff sim
   signoff/pa_detector.toml detector``). C2 and C5 went from 4.47 to 4.19 um a side (30 to 26 fF),
   which puts the divider back near 0.4 with the drawn node, and the extracted level is now
   540.9 mV at tt (``runs/detector_extracted.txt``).

Extracted detector devices self-heat
   The schematic draws the detector's three npn13G2 with self-heating off (``selft=0``), but the
   extracted netlist writes them as plain ``npn13g2 nx=1``, so the kit's default ``selft=1``
   applies. They dissipate a few microwatts, which moves nothing we measure, but at slow_hot and
   fast_hot the detector bench's operating point now starts with "The temperature limiting
   function received NaN" and needs dynamic gmin stepping, where the schematic converges directly.
   Nodesets of 0.25 V on VDET, VREF and EB made it worse (the rppd models warned of their vmax
   during the first iterations), and the thermal nodes can't be set on an extracted netlist
   (see "Operating point needed gmin stepping"). The same slow_hot deck run with ngspice alone,
   with ``selft=0`` put back on the three extracted devices, converges directly and reads the
   same level within 0.04 mV. With the extracted detector in the amplifier, ``compression`` at
   fast_hot also needs gmin stepping (a singular matrix at a detector PMOS, then the thermal NaN),
   and so does the first operating point of ``testmode`` at slow_hot and slow_bcs_hot, where the
   schematic detector converges directly.

   Once the reference was drawn too, its Q1 and Q2 self-heated as well, and ``dc`` at slow_bcs_hot
   failed outright: dynamic and true gmin stepping both gave up after the thermal NaN. In the
   amplifier the drawn devices keep their names, so their thermal nodes can be set there, unlike in
   the stage bench. ``benches/operating_point.inc`` now starts the thermal nodes of the reference's
   and detector's five HBTs at zero (``make operating_point``), and ``dc`` at slow_bcs_hot then
   converges directly. The model's decks do the same.

   The model's detector sweep still stopped, from about 8 dBm up, in the transient: "The
   temperature limiting function received NaN" at the follower Q1, at its cut-off near the negative
   RF peak, then "Timestep too small". A 2 ps step limit, 3 ns edges between the steps, itl4 = 200,
   gmin of 1e-10 or 1e-9, the trapezoidal method and reltol = 1e-3 all stopped the same way
   between 362 and 391 ns (the model's detector deck of ``signoff sim signoff/combined_pa.toml model
   --corner tt`` at commit 7df75e3, rerun with ngspice alone, extracted cells; not kept). With ``selft=0`` put back on the three devices, or with ngspice's Sparse
   1.3 solver in place of KLU, the deck runs through, so the model's detector deck sets
   ``.options sparse``. Sparse doubles that deck's time, and took a ``testmode`` run at tt (states of
   40 ns, 100-instance reference, ``signoff sim`` at commit 7df75e3 with the option changed, not
   kept) from 179 to 391 s, so the amplifier's benches keep KLU. The
   tool item is in ``signoff/pending``.

Reference mirrors in wide fingers ran a quarter low
   The first drawing of ``pa_reference`` put M6 and M8 in 20 um fingers, M7 and M9 in 38 um ones
   and the core in 16 and 30 um fingers, keeping the schematic's widths. The reference alone then
   gave 1.44 mA into each stage branch at tt instead of 2.0 mA, and IDET doubled to 43 uA. In the
   kit's PSP model a PMOS finger wider than about 19 um carries less current, not more: one 1 um
   long finger at 0.66 V of gate drive gives 25.5 uA at 19 um, 13.9 uA at 30 um and 8.6 uA at
   38 um, so the wide core fingers needed far more gate voltage and the mirrors no longer copied
   them. Every branch mirror now repeats the core's own 16 um finger, so the ratios are finger
   counts. A ratio of 12.5 would have put M8 in 25 fingers, which the screen's fault (one finger
   in ten) can't take, so the mirrors are tenfold (M6 and M8 in 20 fingers of a two-finger M3, M7
   and M9 in 20 fingers of a two-finger M5) and R1 and R2 are 20% shorter (841 ohm and
   5.92 kohm), which raises the core's currents by a quarter. IA is 1.998 mA at tt in the
   amplifier against 2.000 mA before, and IDET 20.5 uA in both, with M10 and M11 in 1.4 um fingers
   (``runs/reference_extracted.txt``, extracted layout).

Mirror fingers over 38 um broke the latch-up rule
   With 40 um fingers the middle of each finger lay just over 20 um from the guard ring's well tie
   (LU.a). The 16 um fingers of the note above keep every finger well inside it.

Miller capacitor over the MIM area limit
   C1 was one 103.3 um square, and the kit allows at most 5625 um2 of MIM in one device (MIM.g).
   It is now two squares of 73.05 um (C1A, C1B) on one Metal5 sheet, and their TopMetal1 plates
   stand 1.8 um apart, since 1.5 um left the plates 1.54 um apart against TM1.b's 1.64 um.

Narrow start-up pull-down broke the Metal1 spacing
   M12 at 0.15 um by 10 um gave M1.b at its contacts in Magic's generator. It is now 0.3 um by
   20 um, the same W/L, and sinks about 2.2 uA at tt against 2.1 uA.

End dummies of the mirror rows counted in LVS
   The VDD-VDD dummy fingers at the ends of the mirror rows were not dropped as shorted devices,
   and LVS reported 13 PMOS groups in the layout against 11 in the schematic. The schematic now
   lists them (MDP on PTAT, MDC and MDI on CTAT), and they are simulated as drawn.

Reference came up late in a slow ramp
   With the core at a quarter more current, R2 draws a quarter more from the base node and the
   W/L 8 injector brought the core up only when a 10 us ramp passed 1.09 to 1.12 V at slow_cold,
   against 1.05 to 1.08 V for the first cut (``signoff sim signoff/pa_reference.toml reference``,
   extracted layout, and the same bench on the first cut's schematic). The injector M14 is now
   W/L 10, which brings it back to 1.05 to 1.08 V.

Extracted reference doubled the amplifier's simulation time
   Each drawn finger of ``pa_reference`` is its own PSP103 instance once extracted, where the
   schematic had twelve multi-finger devices. With 144 instances ``testmode`` at tt took 330 s
   against 152 s with the reference's schematic. The finger width can't grow past about 16 um
   (see "Reference mirrors in wide fingers ran a quarter low"), so the count was cut instead: M5
   went to two fingers, which halves the CTAT mirror rows, and the IDET devices lost a finger each.
   With 100 instances ``testmode`` takes 262 s. Merging each device's parallel fingers into one
   instance would bring a dc run from 15.6 to 8.0 CPU-seconds, but the amplifier then no longer
   simulates the netlist that signoff extracts, so it has not been done
   (``runs/reference_extracted.txt``).

Reference fingers at half the channel length
   With 100 instances ``testmode`` at tt still took about 280 s against 152 s with the reference's
   schematic. A 16 um finger at
   l = 0.5 um carries 1.76 times the current of one at l = 1 um (69.7 against 39.7 uA at 0.6 V of
   Vsd and Vsg), so the whole PMOS family went to l = 0.5 um at the same W/L: M3, M4 and M5 in one
   finger each and the branch mirrors in ten. Ten is the least the screen's fault can take, since
   it leaves one finger out. Five two-finger drain strips per device can't share a centroid in one
   row, because the two devices' strip positions would each have to sum to a half-integer. Each row
   therefore has eleven drain strips with IB at both ends, where an end strip feeds a single
   finger, and its end dummies have both sides on IB. The IDET devices went to 1.32 and 0.66 um
   fingers at the same length. The extracted reference now has 55 MOS instances. Run side by side,
   ``testmode`` at tt took 217 s against 281 s with 100 instances, and ``compression`` at
   slow_hot 357 against 461 CPU-seconds.
   IA and IDET at tt and the testmode drops moved by 0.4% or less, and the amplifier's start-up
   at slow_cold settles sooner (``runs/reference_extracted.txt``).

Shorter mirrors fell at slow_hot
   With the resistors of the l = 1 um drawing the new mirrors gave the same IA at tt (1.999 mA) but
   1.813 mA at slow_hot against 1.830 mA before (the reference alone, schematic). P1dB at slow_hot
   has about 0.1 dB of margin and follows the stage current, so the PTAT share grew: R1 went from
   25.63 to 23.3 um (765 ohm) and R2 from 90.98 to 95.8 um (6.23 kohm). In the amplifier IA is
   now 2.005 mA at tt and 1.824 mA at slow_hot, against 1.998 and 1.819 mA with the l = 1 um
   drawing, and P1dB at slow_hot is 13.102 dBm against 13.100 dBm. Each stage alone now draws
   44.0 mA at slow_cold and 54.7 mA at fast_hot (``runs/reference_sizing.txt``,
   ``runs/reference_extracted.txt``).

Narrow IDET fingers broke the Metal2 area rule
   The shared MOS procedure ends each Metal2 strip at the top of its finger. The 0.66 um fingers of
   M11A and M11B then had 0.48 um strips of 0.10 um2 against the 0.144 um2 of M2.d, and their
   second band's cut would have sat above the strip. A strip now runs on up to its band's cut and
   to at least 0.7 um. Every other MOS finger of the drawn cells is wide enough to keep its old strip,
   and the stage's and detector's GDS came out unchanged (``strmxor``).

Whole CI run past 25 minutes with every drawn cell extracted
   With the reference (55 MOS instances) and the detector extracted, ``testmode`` at tt took 217 s
   and the model bench about 550 CPU-seconds a corner, which put a whole CI run near 30 minutes
   against the 25 asked. ``testmode`` ran each state for 60 ns and read the last 10 ns. The drops
   and levels have settled by 10 ns: read over 10 to 20 ns they differ from the 50 to 60 ns reading
   by 0.0001 dB and 0.015 percentage points at most at tt, slow_cold, fast_cold, fast_hot and
   slow_bcs_hot (``runs/testmode_length.txt``, extracted cells), so each state now stops at 20 ns.
   A first CI run with 30 ns states took 1591 s, 1435 s of it in the amplifier's spec check. A 4 ps
   step limit instead moved the output power by 0.06 dB (``testmode`` at tt, 60 ns states,
   ``signoff sim`` at commit 7df75e3 with the step changed, extracted cells, not kept), since the gear method damps the carrier when
   it has fewer points a period, so the 2 ps limit stays. The model's detector steps went from 30
   to 15 ns, read over their last 5 ns, which moves the detector law by 0.035% at most
   (``runs/detector_step_length.txt``). The drawn cells' own configurations now run beside the
   amplifier's in ``make test``.

