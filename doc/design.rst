Design of the combined 5.2 GHz power amplifier
==============================================

The amplifier splits the 50 ohm input in a Wilkinson divider, amplifies each half in a class-A
common-emitter stage of npn13G2 devices, and adds the two halves again in a second Wilkinson divider
that brings the 18 ohm collector load back up to 50 ohm. A self-biased reference feeds each stage's
bias loop, and a small envelope detector on the output tells the system how much power goes out.
Either stage can be switched off by its disable pin, which is how a tester checks one half at a time.

.. code-block:: text

                VDD                                        VCC
                 |                                          |
           pa_reference --IA--> bias loop A (DISA)    collector_feed
                 |      --IB--> bias loop B (DISB)     (two 1.1 nH chokes)
                 |                   |        |             |     |
   RFIN --> wilkinson_split --> pa_stage A ---+-------------+     |
   50 ohm     50 : 22 ohm  \--> pa_stage B ---------------------- +--> wilkinson_combine --> RFOUT
                                                                        18 : 50 ohm      |   50 ohm
                                                                                    pa_detector
                                                                                    VDET, VREF

Every figure in this document is from the CI run of commit 76f341e (pa_stage extracted, the
other blocks schematic) unless another run is named. The datasheet gives the figures of the latest
run.

Dividers
--------

A Wilkinson divider joins one port of impedance Z1 to two ports of impedance Z2. Each arm is a
quarter-wave line that must turn 2 Z1 (each arm carries half the power) into Z2, so its impedance is
the geometric mean::

    Z0 = sqrt(2 Z1 Z2)

A quarter-wave line at 5.2 GHz would be several millimetres long, so each arm is a lumped C-L-C pi
section with the same Z0 and 90 degrees of phase at the centre frequency::

    L = Z0 / w        C = 1 / (w Z0)     (each end)

For the combiner, Z1 = 50 ohm and Z2 = 18 ohm, the collector load found by load-pull at slow_hot
(runs/loadpull_slow_hot.txt). That gives Z0 = 42.4 ohm, so at 5.25 GHz (w = 3.30e10 rad/s) the arm
wants L = 1.29 nH and C = 0.72 pF at each end. The drawn coil is 1.27 nH. The capacitors at the
branch side also carry the 0.65 pF that cancels the 1.1 nH collector choke, less the stage's own
output capacitance, and the capacitors at the 50 ohm side of both arms are merged into one.

For the splitter, the stage port is 22 ohm, so Z0 = sqrt(2 x 50 x 22) = 47 ohm. Its branch-side
capacitors shrink to 0.2 pF because the stage input already has about 0.9 pF, and the stabiliser
sits at each branch port (below). The end capacitors of both dividers are cap_cmim, whose 10% corner
moves the centre frequency by 5%, so the arms are centred at 5.25 GHz.

In a textbook Wilkinson the isolation resistor is 2 Z2. We use more because a disabled stage is no
matched load: it reflects most of what reaches it. With 2 Z2 the reflected power was partly sent on
into the other branch, which then gained 1 to 2 dB, and the output dropped by only 3.7 dB in test
mode at fast_cold. The splitter has 120 ohm. The combiner has 100 ohm with a 0.8 pF cap_cmim (C5)
across it. No current flows through either network when both stages are driven alike, so they act
only in the odd mode, which is what the working stage sees when its partner is off.

With resistors alone (120 and 60 ohm) the drop followed the passive corner, from 5.33 dB at
best-case passives to 7.39 dB at worst-case ones, because the arms' capacitors and the resistors
both move the odd-mode admittance with their corners. The combiner's resistor and capacitors moved
it most. C5 adds odd-mode susceptance that grows with the same cap_cmim corner, and with 100 ohm it
offsets the arms' shift, so the model's drop moves by 0.35 dB over the corners and crossings
instead of 1.5 dB (``runs/drop_sweep.txt``, model). On the transistors the
drop lies between 6.03 and 6.19 dB at the six corners and between 6.01 and 6.15 dB at the four
crossings, and under mismatch (eight seeds) between 6.00 and 6.24 dB at slow_cold and 5.91 and
6.16 dB at fast_hot (``testmode``
through ``signoff sim`` on commit 317482e, extracted stage, ``runs/crossings_testmode.txt`` for the
crossings). Between resistive 18 ohm ports the combiner now isolates its branches by only about
11 dB (``runs/dividers.txt``), since its odd mode is set for the stage's own output rather than
for 18 ohm.

The splitter turns 1.8 dB of its input power into heat at tt, twice the plan's 0.9 dB, and the
combiner 1.2 dB (runs/dividers.txt, schematic, branch ports at 25 and 18 ohm). In the splitter about
0.75 dB goes into the 4 ohm damping resistor under its input capacitor, 0.4 dB into the two
stabilisers and 0.15 dB into the series 2 ohm, and most of the rest into the Q = 15 arm coils. The
input-side loss costs gain but no output power, and the gain row still holds with 2.2 dB to spare
at slow_hot.

Stage
-----

Each stage is eight Nx = 10 npn13G2 devices (80 emitter units) at 50 mA in all. The load line is
set at slow_hot and 1.14 V, where the collector can swing only about 0.74 V. The combiner presents
18 ohm, so a stage delivers about 15 mW there.

A class-A collector is nearly a current source, so without feedback RFOUT would see only a few ohms
through the combiner. A 384 ohm rppd from collector to base, with a 2 pF DC block, sets the stage's
output resistance near the combiner's 18 ohm port and fixes the gain by a resistor ratio, which keeps
its spread over the corners near 2 dB (13.4 to 15.3 dB for the drawn stage between its ports). Each
device has its own 16.9 ohm rsil emitter ballast and a 111 ohm series base resistor. Both damp the
stage at high frequency, and the ballast shares the current evenly between the devices. The ballast
drops about 100 mV at idle, which is more than current sharing needs. It is sized for the production
screen (see Test mode): the kit draws each npn13G2 instance's emitter area with 10% sigma, and the
ballast keeps one device's draw from moving its half by more than about 0.3%.

Without further damping K falls to 1.01 near 2 GHz at fast_cold. A series R-L-C shunt (19 ohm,
3.3 nH, 1.92 pF) at each splitter output resonates there and takes almost nothing at 5.2 GHz
(about 0.15 dB). An R-C shunt could not do this, since the real part of its admittance never falls
with frequency. A 2 ohm rsil in series with RFIN adds loss near 20 GHz, where the dividers' passive
path is nearly lossless. With both, the least Rollett K over 1 to 20 GHz is 1.228 (fast_cold) with
both branches on or either off.

Emitter and collector straps are drawn as trees fed from the middle, so every device sees the same
strap. Extraction is capacitance only, so their resistance and inductance (0.19 ohm and 41 pH for
the emitter tree, with the replica row in the centre gap) come back as elements in the ground
return include. This matters: 25 pH of ground
is 0.8 ohm at 5.2 GHz against the array's 1.9 ohm of emitter resistance.

Bias loop
---------

The base rail must look like a low impedance in both directions, so the collector can swing past
the open-base breakdown (1.6 V). An emitter follower would need two Vbe of supply, which 1.14 V
cannot give, so the rail is driven by a low-voltage loop. The replica is ten Nx = 1 devices, each
like one of the array's 80 units and each with its own 716 ohm rsil ballast, and together they take
the reference current IBIAS, 2.0 mA at tt. Their joined collectors drive an NMOS whose drain current
a PMOS mirror returns to the base rail (BDRIVE). The loop settles where the replica carries exactly
IBIAS, so the array carries about 25 times that. Each unit runs at 0.2 mA, a third of an array unit's
density, and its ballast drops the array ballast's 100 mV plus that density and self-heating offset.

The replica is ten separate instances rather than one because the loop holds the rail where the
replica's mean emitter area puts it. A single unit's 10% area draw moved its whole half by 3.3%;
ten units, each drawn on its own, average that down by the square root of ten.

Past P1dB the array's avalanche current flows out of the base, and a PMOS can only source. A
standing sink of 1.35 to 2.22 mA over the corners keeps the driver conducting at the 11 dBm step of
the compression bench. The 20 pF rail capacitor on BDRIVE is the loop's dominant pole, and a series
R-C on the replica collector puts a zero near the crossover. Ten replica units have ten times one
unit's transconductance, so the R-C is 200 ohm and 10 pF, a tenth and ten times the one-unit
loop's 2 kohm and 1 pF, which leaves the loop's dynamics much as they were. On the schematic the
phase margin is 60.3 deg at fast_cold and 67.6 deg at slow_hot (the one-unit loop, extracted, had
48.3 deg at fast_cold and up to 59.5 deg at the other corners).

BDRIVE reaches the eight base feeds (300 ohm rppd each) through a 6 nH coil outside the cell, so at
5.2 GHz the rail capacitor does not load the bases.

The sink, not the feeds, sets how far the collector may swing. Avalanche current leaves each base
and is returned to the rail, and once the eight devices' reversed base current has taken the whole
sink the driver stops sourcing, the rail is no longer held and the current runs away. We call that
collector voltage BVcer. A DC sweep of the kit model (``make bvcer``, ``runs/bvcer.txt``) puts it at
2.47 to 2.52 V at 85 C and 2.67 to 2.71 V at -20 C with the 300 ohm feeds. Feeds of 100 ohm lower
it by about 10 mV, because the smaller drop of the base current in them leaves each device a little
more current (6.90 against 6.85 mA at 1.2 V, fast, 85 C), though they keep the device current flatter
on the way (it rises by half at 2.44 V with 300 ohm and 2.46 V with 100 ohm
at the fast corner, 85 C). Three sweeps at off-design feeds of the ss/bcs corner found no operating
point and are listed as failed in the record. Every figure above 2.0 V is an extrapolation of the model, which was
fitted up to that Vce. The replica's own feed hangs from BSENSE, which
the top level joins to BDRIVE, so the replica's base sees none of the array's RF. A high level on DIS diverts IBIAS, starves
the driver and grounds the rail.

Reference
---------

``pa_reference`` adds a PTAT current (delta-Vbe of an 8:1 pair over 765 ohm, 74 uA at tt) to a CTAT
one (Vbe over 6.23 kohm, about 126 uA; ``runs/reference_sizing.txt``, schematic), so the sum is flat in temperature and follows only the rppd
corner. PMOS mirrors give IA, IB and the detector's IDET. Each branch mirror is ten times its core
device (M3 for the PTAT share, M5 for the CTAT share) and is built from the same finger, 16 um wide
and 0.5 um long. The finger can't be wider, because in the kit's model a finger wider than about
19 um carries less current and wide fingers would not mirror true. The core is self-biased, so a small injector (M14) pulls the
base node up until the PTAT branch conducts, and then turns off. A 16 pF Miller capacitor with a
1.9 kohm nulling resistor keeps the core loop well damped (8 pF was enough until the branch
mirrors grew tenfold for the replica's 2 mA, see the design notes). Each stage alone draws between 44.0 and
54.7 mA over the corners (``dc`` in the CI run of commit d172b6e, every drawn cell extracted).

The drawn reference puts its MOS devices in one row above nine Metal4 tracks. The IA and IB
mirrors sit in two rows of ten fingers each, one on the PTAT gate (M6 with M8) and one on the CTAT
gate (M7 with M9). A row has eleven drain strips, IB at both ends and IA and IB alternating between
them, so an inner strip feeds two fingers, an end strip one, and IA and IB share one centroid. A
dummy finger closes each end with both its sides on IB, so it carries no current. The IDET pair is
drawn as M11, M10, M11 in fingers of 0.66 and 1.32 um, so it shares a centroid too. The core, the
start-up devices, the two Miller capacitor squares and the eight decoupling capacitors with their
damping resistors sit to the left and below. Every finger is its own instance in the extracted
netlist, which has 55 MOS instances, and the amplifier's benches run it in place of the schematic.

Detector
--------

About 25 fF couples RFOUT into a capacitive divider of about 0.4 at the base of an npn emitter
follower, biased just below conduction. Its emitter charges a 0.3 pF hold capacitor against a 4 uA
sink, so VDET follows the peak of the RF. A replica follower with no RF gives VREF, and the level
VDET minus VREF cancels the Vbe and its temperature drift. The coupling loads RFOUT by a few
thousandths of a dB. With one branch disabled the detector level falls by 54.1% or more
(``testmode`` on commit 317482e at the six corners and four crossings).

In the drawn detector the follower and its replica are mirrored about a vertical axis. Each has its
coupling and divider capacitors at the RF edge, the hold capacitor beside the follower, and its
96 um base feed running down to the VB bus over the MOS row. The sinks M2 and M3 stand either side
of the bias diode M1, and the VB bias (M4 to M6, Q3 and R3) lies on the replica's side. The drawn
base node adds about 5 fF, so the divider capacitors are 26 fF rather than 30 fF, which keeps the
extracted detector's level at 14 dBm within 0.7% of the undrawn design at every corner
(``runs/detector_extracted.txt``).

Test mode
---------

A tester drives 0 dBm at 5.2 GHz, raises DISA, and reads the VCC current, the output power and the
detector level, then does the same with DISB. With one half off the output drops by 4.5 to 7.5 dB
(about 6 dB for the lost half, more or less for what the disabled stage reflects), and a failed half
shows as a drop far outside that window only when the whole half is dead. One bad device of eight
stays inside every drop and power limit (design review W2).

The screen for a bad device is the ratio of the halves' VCC currents, each read with the other half
disabled and no RF (``half_ratio`` of the ``dc`` bench). A matched pair reads 1.004 at tt. One array
device with an open ballast takes about an eighth off its half (about 0.875), and a shorted ballast
adds about a fifth (about 1.18). The window of 0.935 to 1.085 sits at the log midpoints between
those and a good pair. Under mismatch the ratio of a good part must stay inside it, so its sigma
over 30 seeds must be at most 0.02. The budget (``runs/half_ratio_budget.txt``) splits that sigma by
source:

===================================  ==========================  ============
Source                               One instance at 1 sigma     Ratio sigma
===================================  ==========================  ============
Replica units, 10 a half             -0.21%                      0.93%
Array devices, 8 a half              +0.31%                      1.24%
Both together                                                    1.55%
===================================  ==========================  ============

The 30 seeds give 1.80% (schematic), the rest being the PMOS branch mirrors, the resistors and the
scatter of 30 samples. The one-unit replica with 8 ohm ballasts gave 4.47% (extracted stage), and
``runs/half_ratio_attempts.txt`` holds the steps between. Splitting the array into more, smaller
devices would also cut the array's share, but with sixteen devices one open device takes only 6.25%
off its half and would pass the screen, so the array stays at eight.

The datasheet gives the step-by-step recipe with expected values and limits.

Behavioural model
-----------------

The model in ``model/`` predicts the whole amplifier from its blocks, all simulated at the same
corner by the ``model`` bench: one stage between its divider port impedances (AM-AM and AM-PM from
a 5.2 GHz staircase), the dividers' S-parameters and the detector law. The bench compares the
predicted P1dB with the amplifier's own staircase and passes a 64-QAM OFDM burst through the model
for its EVM.
