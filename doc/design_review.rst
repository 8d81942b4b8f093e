Design review
=============

Each finding on the plan has its failing case, its severity, the fix that is in the design, and
the run that covers it. "Exists" says whether that run is in the project
now.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - R1
     - serious
     - A class-A collector is nearly a current source, so RFOUT would see 4 to 10 ohm through the
       combiner and S22 would sit near -3 dB.
     - Collector-to-base rppd and cmim feedback in ``pa_stage`` (384 ohm, 2 pF) sets the stage's
       parallel output resistance to 36 to 51 ohm.
     - ``design/stage_y22.sp`` (exists, the parallel form 1/Re(Y22) is recorded, and the series form
       Re(1/Y22) of 7 to 11 ohm with it); ``sparams`` row s22 at every corner (exists).
   * - R2
     - serious
     - The arm loss is 0.7 to 0.9 dB and a coil with only its RF resistance drops up to 174 mV of
       DC, so P1dB at slow_hot falls to 11 to 12.3 dBm with a 28 ohm load.
     - 50 mA a stage, Z2 of 18 ohm set at slow_hot, coil model with 0.5 ohm per nH of DC
       resistance, chokes of 1.1 nH.
     - Transient load-pull at slow_hot (exists, ``runs/loadpull_slow_hot.txt``, the stage fed
       through the coil model's 1.1 nH choke: 12.5 dBm at 15 to 18 ohm, schematic);
       ``compression`` prints the collector DC voltage, the least collector voltage and the least
       collector-emitter voltage of the sixteen array devices at the P1dB step, at
       every corner (exists).
   * - R3
     - serious
     - A constant-gm reference moves the stage current by 0.57 to 1.8 times over the corners.
     - PTAT plus CTAT reference in rppd, self-biased with start-up.
     - ``design/reference_corners.sp`` (exists, IA within -9.3 to +11.6% of typical); ``dc`` prints
       the VCC current at every corner (exists); ``main`` prints each stage's collector current at
       every corner (exists; 45.8 mA at slow_hot and 53.0 mA at fast_cold against 49.1 mA at tt,
       schematic).
   * - R4
     - serious
     - Past P1dB at the fast corners the avalanche current reverses the array's base current and a
       source-only driver turns off, so the current runs away.
     - Standing NMOS sink on the base rail, now 1.45 to 2.06 mA (V8).
     - ``compression`` holds 11 dBm, 5 dB past the greatest input P1dB of the corners, for 100 ns
       and prints the drift of the supply and stage currents and the least driver current at every
       corner (exists; the table under the review of the first cut). In the CI run of the README the
       stage current moves by at most 2.3% (slow_bcs_hot), with the replica fed from its own port
       and the reference decoupled (design notes, "Base rail drift in compression").
   * - R5
     - serious
     - Divider, choke and block losses of up to 2.2 dB at wcs caps with a 2.3 dB lower
       transconductance give 8.0 to 8.9 dB of gain at slow_hot.
     - Stage gain set by the feedback ratio.
     - ``sparams`` and ``main`` at slow_hot (exist); divider-only .sp at wcs caps
       (``design/dividers.sp``, exists, ``runs/dividers.txt``: the splitter dissipates 1.8 dB and
       the combiner 1.2 dB at tt). The stage gain (``stage`` bench of ``pa_stage``, extracted)
       spreads 13.42 to 15.30 dB over the corners, against a plan of under 1 dB.
   * - R6
     - moderate
     - With 40 units the peak current per unit passes ikf at the fast corners.
     - 80 units (eight npn13G2 with Nx = 10).
     - ``compression`` prints the peak collector current per emitter unit of the sixteen array
       devices at the P1dB step, at every corner (exists; 1.43 mA at fast_cold and 1.39 mA at
       fast_hot against an ikf of 2.25 mA, schematic).
   * - R7
     - moderate
     - Staircase steps shorter than the thermal and rail time constants make P1dB depend on the
       step length.
     - 20 pF rail decoupling as the dominant pole; 20 ns coarse and 25 ns fine steps with the last
       10 ns measured.
     - ``bias_loop`` at every corner (exists); ``design/step_length.py`` reruns ``compression``
       with every step twice as long at slow_hot and fast_hot (exists, ``runs/step_length.txt``:
       P1dB moves by -0.001 and +0.004 dB, schematic, on the present circuit). In the CI run of
       commit d172b6e the rail moves by at most 0.48 mV across a measured window (slow_hot), inside
       the 0.5 mV asked (table under the review of the first cut).
   * - R8
     - moderate
     - Separate collector pins are joined at DC through the chokes, arms and isolation resistor, so
       a pin's current does not identify its half.
     - One VCC pin, chokes in ``collector_feed``.
     - ``dc`` prints the VCC current with each half disabled (exists).
   * - R9
     - moderate
     - 25 fF into the detector base reverse-biases its junction by up to 2.4 V past P1dB.
     - Capacitive divider of about 0.4 at the detector base.
     - ``design/detector_law.sp`` prints the least base-emitter voltage at +17 dBm (exists, -0.91
       to -1.02 V); ``compression`` prints it at its top step, 11 dBm in, at every corner (exists;
       -1.17 V at fast_cold and -1.24 V at fast_hot, schematic).
   * - R10
     - moderate
     - In simulation the replica never shares the array's temperature, which adds 10 to 15% to the
       array current.
     - Ballast sized for the offset that the simulated netlist shows.
     - ``main`` prints each stage's array current, its replica current and the array current
       over 250 times the replica current at every corner (exists; 0.990 at tt, 0.961 to 1.019
       over the corners, schematic). ``runs/mirror_offset.txt`` gives the same ratio with
       self-heating off (0.928 at tt), so self-heating adds 4.6 to 9.4%.
   * - S1
     - serious
     - With an ideal supply in every bench the VCC decoupling is never tested. On the chip a lead
       of 0.5 nH makes each choke look like 2.1 nH without decoupling, and with 20 pF the lead
       resonates at 1.6 GHz, inside the band where K must exceed 1.
     - Every bench feeds VCC and VDD through a lead of 0.5 nH and 0.1 ohm. The feed has 20 pF of
       undamped and 120 pF of damped (2 ohm) decoupling, which puts the lead resonance at 0.71 GHz
       with a 3.2 ohm peak.
     - Every bench (exists); ``design/feed_lead.sp`` sweeps the lead from 0.5 to 5 nH (exists);
       ``tests/test_benches.py`` fails if a bench drives VCC or VDD other than through the lead
       (exists).

Review of the first cut
-----------------------

The rows below are the findings on the first cut: the stage, the dividers, the ground return, the
bias start-up, the operating point and the documents. Figures come from the
schematic (estimated wire loads, nothing drawn yet), from ``signoff sim signoff/combined_pa.toml
BENCH --corner NAME`` or ``signoff sim signoff/pa_stage.toml stage --corner NAME`` unless a file
under ``runs/`` is named.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - V1
     - serious
     - The emitters returned to an ideal VSS. 25 pH between the ballast bottoms and VSS in each stage
       took the slow_hot in-band gain from 9.81 to 8.69 dB, and a capacitance-only extraction will
       not show it.
     - Each stage returns to VSS through a stated strap and the die through a ground lead
       (``ground_l`` 50 pH, ``ground_r`` 0.02 ohm), both in ``spice/ground_return.spice``. The
       strap values come from the drawing: 41 pH and 0.19 ohm for the emitter tree with its via
       arrays, and a collector strap of 41 pH and 0.14 ohm in series with OUT. The top level and
       the stage bench use the same include, and the pin table bounds the ground connection.
     - ``runs/strap_sweep.txt`` (slow_hot: 12.72 dB with no strap, 12.13 dB at 20 pH, 9.91 dB at
       100 pH); every bench of both configurations returns through the lead, which
       ``tests/test_benches.py`` checks.
   * - V2
     - serious
     - The 19 ohm plus 9.6 pF input shunt loaded the stage above 0.9 GHz. Opening it raised the
       slow_hot gain from 9.81 to 12.98 dB, while K was 2.12 with it.
     - Shunt taken out of ``pa_stage``. A frequency-selective stabiliser sits in
       ``wilkinson_split`` (V10) and the splitter is recentred for the stage's input.
     - ``sparams`` at every corner (least gain 12.13 dB at slow_hot, S11 -14.9 dB and S22 -10.8 dB
       at fast_cold); ``stability`` at every corner (least K 1.145 at fast_cold);
       ``runs/stability_sweep.txt``.
   * - V3
     - serious
     - Every bench but ``startup`` needed dynamic gmin stepping after "The temperature limiting
       function received NaN". At slow_cold five benches fell through to the transient operating
       point, and at ss, hbt wcs, res and cap bcs, 85 C and 1.14 V no method converged.
     - Reference and detector devices without self-heating (a few microwatts each), which let
       that crossing converge again; it is kept as the corner slow_bcs_hot. The cause was the
       start of the iteration rather than the self-heating: VBIC's starting junction voltage comes
       from the 27 C saturation current, the Verilog-A MOS and resistor models have no limiting,
       and the bias loops' high-impedance nodes ran kilovolts off before the thermal nodes reached
       NaN. Every amplifier bench but ``startup`` now starts from
       ``benches/operating_point.inc``, nodesets from the slow_cold operating point with the
       bases 40 mV higher, which ngspice holds only in its first iterations (design notes,
       "Operating point needed gmin stepping"). ``startup`` starts from zero supplies with
       ``uic``. The stage bench of ``pa_stage``'s own configuration has the same guess, but on the
       extracted stage its thermal nodes are renamed by the sign-off's flattening, and at the two
       85 C corners it still needs gmin stepping (open, in ``signoff/pending``).
     - ``runs/operating_point.txt``: ``dc``, ``main``, ``sparams``, ``stability``, ``testmode``,
       ``bias_loop`` and ``startup`` at the six corners and the four other crossings, pa_stage
       extracted, every row met and no log notice; ``runs/operating_point_schematic.txt``, the
       same on the schematic; ``testmode`` with its eight mismatch samples at tt and
       ``compression`` at slow_cold (``signoff sim signoff/combined_pa.toml testmode --corner tt``
       and ``compression --corner slow_cold``, extracted), no log notice, a drop of 6.02 to
       6.49 dB over the samples and a P1dB of 14.77 dBm.
   * - V4
     - moderate
     - With 1.57 kohm per base, BVcer is near 2.2 V at 27 C and 1.9 V at a 95 C junction, while
       the collector peaks at 1.96 to 2.34 V at P1dB and 2.20 to 2.74 V at the top step. Nothing
       printed it.
     - 300 ohm base feeds (V7). ``compression`` prints the peak collector-emitter voltage at the
       P1dB step and at the top step, the net base current of each array and the least driver
       current.
     - ``compression`` at every corner, see the table below.
   * - V5
     - moderate
     - The start-up bench judged settling against each signal's own final value, so a reference
       stuck at 54 uA would pass.
     - The final VCC current must lie in an absolute window of 80 to 120 mA, and a 10 ns supply
       ramp runs after the 1 us one. The fast ramp found the reference cycling at fast_cold with
       the first injector, which was then weakened; the injector is now 8 um by 1 um (design
       notes).
     - ``startup`` at the six corners, settled within 0.23 us after either ramp, and at the four
       crossings, within 0.19 us, with the same VCC current after both ramps (``signoff sim`` with
       the extracted stage, design notes "Reference slow to start alone at slow_cold");
       ``tests/test_startup.py`` fails a steady 54 uA state.
   * - V6
     - low
     - The README and these documents said the slow_hot gain had the least margin of any row, that
       the load-pull used an ideal choke, and that the operating point came from a singular first
       step at IBIAS.
     - The least margin is now P1dB at slow_hot, 0.10 dB in the CI run of the README (it was the
       test-mode drop at slow_cold, 0.11 dB, before the combiner's isolation was recentred).
       The load-pull fed the stage through the coil model's 1.1 nH choke
       (``runs/loadpull_slow_hot.txt``). The operating-point note follows the logs of
       ``runs/crossings.txt``. The README gives the self-heating offset and the crossings with
       their runs.
     - None: these are documents (README section Results, these notes).
   * - V7
     - serious
     - Eight 300 ohm feeds to a rail that is an RF ground put 37.5 ohm across the bases and cost
       1.4 to 1.9 dB.
     - The 20 pF rail capacitor sits on BDRIVE, and a 6 nH coil joins BDRIVE to BFEED in the top
       level and in the stage bench. The replica's feed hangs from BDRIVE through its own port
       (BSENSE), because BFEED carries the bases' RF.
     - ``sparams`` at slow_hot (9.79 dB with the extracted stage, CI run of the README);
       ``bias_loop`` with the coil, its probe between BDRIVEA and BSENSEA (phase margin 60.9 deg at
       tt and 53.1 deg or more at every corner, same run).
   * - V8
     - serious
     - The PMOS driver only sources, and the 250 uA sink was a quarter of the 1.1 mA a stage that
       the base current reverses by at a 2.7 V peak and a 95 C junction. The rail then charges up
       and raises the bias.
     - Standing sink MSK of 1.45 to 2.06 mA over the corners, with the driver MP2 widened to
       source it as well as the base current. A 5.7 ohm rsil (RSNS) in the driver output lets a
       bench read the driver current from labelled nets.
     - ``compression`` prints the least driver current and the stage current drift over the held
       top step at every corner, see the table below.
   * - V9
     - serious
     - The worst-case gain budget was 9.25 dB before any strap, and 8.15 dB with 25 pH. A stage
       bench without the strap reads 1.1 dB high.
     - Budget lines for the strap, the stabiliser and the extracted capacitance. The stage row
       ``stage_gain`` (at least 11.5 dB) is judged with the strap and the ground lead in the stage
       bench.
     - ``stage`` at every corner on the extracted stage: 11.96 dB at slow_hot to 14.05 dB at
       fast_cold (``runs/stage_extracted.txt``, ten-unit replica). An earlier stage bench named the emitter node GND,
       which ngspice takes as node 0, so it bypassed the strap and read 16.40 to 19.27 dB.
       ``sparams`` at every corner with the extracted stage (CI run in the README).
   * - V10
     - serious
     - An R-C network can't load 3 to 4 GHz while sparing 5.2 GHz, and ``pa_stage`` holds no coil.
     - A series R-L-C shunt (19 ohm rppd, 3.3 nH, 1.92 pF, resonant at 2.0 GHz) at each output of
       ``wilkinson_split``. Its band comes from the K sweep without it, where K fell to 1.012 at
       2.0 GHz (fast_cold, both stages on). A 0.5 ohm rsil under the combiner's output
       capacitor and 2 ohm in series with RFIN add loss near 20 GHz.
     - ``stability`` at every corner; ``runs/stability_sweep.txt``. With the stage extracted the
       least K is 1.216 (fast_cold), above the 1.2 we aimed for (CI run in the README).
   * - V11
     - low
     - The plan's self-heating figures had the wrong sign. The array heats more than its replica,
       so the simulated array runs above its mirror ratio.
     - Plan corrected. ``main`` prints each stage's array current over 250 times its replica
       current as ``mirror_ratio_a`` and ``mirror_ratio_b``, which are no locked figures.
     - ``main`` at the five corners, 0.961 to 1.019 (``signoff sim``, schematic);
       ``runs/mirror_offset.txt``, where self-heating adds 6.7% at tt and 4.6 to 9.4% over the
       corners.

The ``compression`` figures behind R4, R7, V4 and V8 are below. The P1dB step is the
step nearest the input P1dB, and the top step is the 100 ns hold at 11 dBm in. Base current is the
net current that each rail choke carries into its stage's bases (positive into the bases), and the
driver current is averaged over one RF period. Both stages read the same at the nominal corners.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - slow_bcs_hot
   * - Peak collector-emitter voltage at P1dB, top step (V)
     - 2.11, 2.58
     - 2.01, 2.42
     - 1.88, 2.24
     - 2.35, 2.94
     - 2.27, 2.77
     - 1.94, 2.33
   * - Net base current at P1dB, top step (mA)
     - 0.09, 0.65
     - 0.11, 0.62
     - 0.21, 0.93
     - 0.02, 0.30
     - 0.05, 0.64
     - 0.22, 0.96
   * - Least driver current at P1dB, top step (mA)
     - 1.84, 1.85
     - 1.57, 1.50
     - 1.57, 1.58
     - 2.25, 2.32
     - 2.08, 2.14
     - 1.78, 1.82
   * - Stage current drift over the top step (%)
     - +0.8
     - +0.7
     - -1.4
     - -0.1
     - +0.3
     - -2.3
   * - Largest rail drift in a measured window of the staircase, over the top step (mV)
     - -0.07, -0.01
     - 0.13, 0.00
     - 0.48, -0.02
     - -0.04, -0.02
     - 0.05, 0.02
     - 0.25, 0.00

The figures are stage A's from the CI run of commit d172b6e (``signoff run
signoff/combined_pa.toml``, every drawn cell extracted); stage B reads the same. The driver sources
current at every step of every corner, and no corner reverses the net base current. R4 is met: the
stage current moves by at most 2.3% over the held top step (R4 allows 10%). R7 is met: P1dB moves by
at most 0.004 dB with steps twice as long (``runs/step_length.txt``), and the rail by at most
0.48 mV across a measured window (slow_hot) against the 0.5 mV allowed. With the reference's
schematic it moved by 1.0 to 2.0 mV (CI run of commit 6aea3aa), and longer steps did not shrink it;
with the drawn reference in its place it settles. An
earlier cut fell by up to 22% over the top step and moved the rail by up to 12.8 mV, because the
replica rectified the bases' RF on BFEED, VDD carried RF into the reference, and the reference's
own loop rang for about 150 ns after each step (design notes, "Base rail drift in compression").
The collector now peaks at 2.94 V at the top step at fast_cold; no locked row judges it.

Review of the drawn design
--------------------------

These findings are on the design with ``pa_stage`` drawn and extracted. Figures come from
``signoff sim signoff/combined_pa.toml BENCH --corner NAME`` with the extracted stage and the other
blocks from their schematics, unless a file under ``runs/`` is named. W8 is covered by the CI run
of commit d172b6e, where the reference and the detector are drawn and extracted as well.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - W1
     - serious
     - The test-mode drop followed the passive corner, 5.33 dB at best-case passives to 7.39 dB at
       slow_cold, and under mismatch at slow_cold it reached 7.62 dB (seed 6, B disabled).
     - The model sweep found the combiner's resistor and capacitors moving most of it. The
       combiner's isolation network is now 100 ohm with 0.8 pF across it, which damps the odd mode
       at the real stage output and no longer follows the passive corner.
     - ``runs/drop_sweep.txt`` (model); ``testmode`` at the six corners (6.03 to 6.19 dB) and the
       four crossings (``runs/crossings_testmode.txt``, 6.01 to 6.15 dB); rows
       ``disabled_drop_mismatch_corners`` and ``disabled_detector_mismatch_corners``, eight seeds at
       slow_cold and fast_hot (5.93 to 6.34 dB, detector drop at least 54.5%).
   * - W2
     - serious
     - One bad array device of eight passed every DC and CW reading: an open ballast took its half
       from 49.4 to 43.3 mA and a short raised it to 58.3 mA, with DC power, drop and detector drop
       inside their limits, while the halves' ratio spread 0.918 to 1.101 over eight seeds.
     - The screen is the ratio of the halves' VCC currents, each with the other half disabled, in
       0.935 to 1.085 (row ``half_ratio``), with a spread of at most 0.02 (W6). The design
       description no longer claims that a failed half shows outside the drop window.
     - Row ``half_ratio`` at every corner; ``runs/bad_device.txt``: an open ballast reads 0.877 to
       0.878 and a shorted one 1.36 to 1.73 at tt, slow_cold and fast_hot (schematic), against
       1.002 to 1.005 for the good part.
   * - W3
     - serious
     - Peak Vce reached 2.0 to 2.4 V at P1dB and up to 3.15 V at the 11 dBm step, past BVceo and
       the 2.0 V top of the model's fitted range, while the datasheet rated RFIN to 11 dBm from a
       100 ns hold.
     - Absolute maximum input taken where the worst corner's peak Vce meets BVcer of an array device
       with its real base impedance, both marked as extrapolations of the kit model.
     - ``make bvcer`` (``runs/bvcer.txt``) at -20, 27 and 85 C; ``make ratings``
       (``runs/ratings.txt``); the datasheet's absolute maximum ratings.
   * - W4
     - moderate
     - The ballast head via arrays (18 Via1 cuts, 0.4 mA a cut) carried 94% of their rating at
       fast_hot idle and 125 to 143% at the 11 dBm step.
     - Head arrays of 36 Via1 cuts; every via array and tree branch is listed against its rating at
       the rated maximum input at fast_hot.
     - ``make ratings`` and the README's current-density table.
   * - W5
     - low
     - README and datasheet named their run by a folder outside the project.
     - Runs are named by their command and commit.
     - Read at the next review.
   * - W6
     - serious
     - The kit draws each npn13G2 instance's emitter area with 10% sigma whatever its Nx, so the
       one-unit replica alone moved its half by about 3% and the ratio spread 4 to 6%.
     - Replica of ten Nx = 1 units, each with its own 716 ohm rsil ballast, at 2 mA; array ballasts
       raised from 8.0 to 16.9 ohm. The array stays at eight Nx = 10 devices, since sixteen of
       Nx = 5 would move a half by only 6.25% for one open device and pass the screen.
     - Row ``half_ratio_spread`` (sigma over 30 seeds at tt, at most 0.02);
       ``runs/half_ratio_budget.txt`` (replica 0.93%, array 1.24%) and
       ``runs/half_ratio_attempts.txt`` (0.0447, 0.0283, 0.0206, 0.0180 schematic, 0.0178
       extracted). The ballast costs gain and headroom: P1dB at slow_hot is 13.10 dBm.
   * - W7
     - serious
     - With the maximum input set where peak Vce meets BVcer, the rating fell at the P1dB drive
       itself at fast_hot.
     - The maximum must be at least 3 dB above the greatest input P1dB. BVcer is set by the
       standing sink rather than the feeds, and lower feeds made it worse. It is not met, and the
       shortfall is recorded below the table.
     - ``runs/ratings_attempts.txt`` (300, 150 and 100 ohm feeds) and ``runs/sink_trial.txt`` (a
       sink of seven fingers with a driver a third wider: BVcer 85 mV higher at fast_hot, but the
       stage current 4.6% lower at slow and 85 C, which the 0.1 dB of P1dB margin at slow_hot can't
       spare).
   * - W8
     - moderate
     - A mirror fault at three quarters width fails LVS once ``pa_reference`` is drawn, and a
       circuit fault that patches only a schematic is not simulated once its block is drawn.
     - Circuit faults in drawn blocks patch the layout script too. Both faults of ``pa_reference``
       (``mirror_width``, its branch mirrors four times as wide, and ``ib_mirror_finger``, one
       finger in ten of M8 and M9 left out) patch ``xschem/pa_reference.sch`` and
       ``layout/pa_reference.tcl`` alike, with finger counts as parameters of the script, so LVS
       matches under each and the amplifier simulates the faulty drawing.
     - Closed. In the CI run of commit d172b6e (``signoff run signoff/combined_pa.toml``, every
       drawn cell extracted) ``mirror_width`` is caught by ``dc_power`` (232.7 mW at tt) and
       ``ib_mirror_finger`` by ``half_ratio`` (1.111 to 1.135 over the six corners, every one outside
       0.935 to 1.085).
   * - W9
     - moderate
     - Eight seeds inside 0.92 to 1.08 can't show a 2% spread, and 0.92 lies only 2.5 sigma from
       an open ballast at 2%.
     - Window 0.935 to 1.085 and a sigma row over 30 seeds.
     - As W6.
