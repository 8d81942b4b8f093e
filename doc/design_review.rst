Design review
=============

The plan was reviewed before design work by reading and hand calculation, with nothing simulated.
A second reading added the supply-lead case (S1). Each finding below has its failing case, the fix
that is in the design, and the run that covers it. "Exists" says whether that run is in the project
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
     - Collector-to-base rppd and cmim feedback in ``pa_stage`` (351 ohm, 2 pF) sets the stage's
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
     - ``design/reference_corners.sp`` (exists, IA within -8.9 to +11.1% of typical); ``dc`` prints
       the VCC current at every corner (exists); ``main`` prints each stage's collector current at
       every corner (exists; 44.8 to 53.9 mA against 49.2 mA at tt, schematic).
   * - R4
     - serious
     - Past P1dB at the fast corners the avalanche current reverses the array's base current and a
       source-only driver turns off, so the current runs away.
     - Standing NMOS sink of about 250 uA on the base rail.
     - ``compression`` holds 11 dBm, 5 dB past the greatest input P1dB of the corners, for 100 ns
       and prints the drift of the supply current at every corner (exists; -0.28% at fast_cold,
       -0.47% at tt, -0.94% at slow_cold, schematic); the least driver current is not printed yet.
   * - R5
     - serious
     - Divider, choke and block losses of up to 2.2 dB at wcs caps with a 2.3 dB lower
       transconductance give 8.0 to 8.9 dB of gain at slow_hot.
     - Stage gain set by the feedback ratio.
     - ``sparams`` and ``main`` at slow_hot (exist); divider-only .sp at wcs caps
       (``design/dividers.sp``, exists). The stage gain still spreads 12.7 to 15.7 dB over the
       corners, against a plan of under 1 dB.
   * - R6
     - moderate
     - With 40 units the peak current per unit passes ikf at the fast corners.
     - 80 units (eight npn13G2 with Nx = 10).
     - ``compression`` prints the peak collector current per emitter unit of the sixteen array
       devices at the P1dB step, at every corner (exists; 1.48 mA at fast_cold against an ikf of
       2.25 mA, schematic).
   * - R7
     - moderate
     - Staircase steps shorter than the thermal and rail time constants make P1dB depend on the
       step length.
     - 20 pF rail decoupling as the dominant pole; 20 ns coarse and 25 ns fine steps with the last
       10 ns measured.
     - ``bias_loop`` at every corner (exists); ``design/step_length.py`` reruns ``compression``
       with every step twice as long at slow_hot and fast_hot (exists, ``runs/step_length.txt``:
       P1dB moves by +0.005 and +0.002 dB, schematic).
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
       -1.20 V at fast_cold, schematic).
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

First cut
---------

The first cut, with every row met on the schematic at the five corners, was read again as a designer
reads netlists and benches, with a few single-corner runs, and the revised plan by hand calculation.
The rows below are the findings on the bias, start-up, operating point and documents.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - V3
     - serious
     - Every bench but ``startup`` needed dynamic gmin stepping after "The temperature limiting
       function received NaN". At slow_cold five benches fell through to the transient operating
       point, and at ss, hbt wcs, res and cap bcs, 85 C and 1.14 V no method converged.
     - Reference and detector devices without self-heating (a few microwatts each). ``startup``
       starts from zero supplies with ``uic``. Not fixed for the other benches: ngspice starts
       every npn13G2 at its critical junction voltage, and the replica and reference collectors
       are high impedance (design notes, "Operating point needs gmin stepping").
     - ``runs/crossings.txt`` lists the log notices of every short bench at every crossing;
       ``startup`` logs none at the five corners (``signoff sim``, schematic);
       ``runs/operating_point.txt`` holds the short benches at tt, slow_cold, fast_cold and
       slow_bcs_hot.
   * - V5
     - moderate
     - The start-up bench judged settling against each signal's own final value, so a reference
       stuck at 54 uA would pass.
     - The final VCC current must lie in an absolute window of 80 to 120 mA, and a 10 ns supply
       ramp runs after the 1 us one. The fast ramp found the reference cycling at fast_cold, which
       a weaker start-up injector mends (design notes).
     - ``startup`` at the five corners, settled 0.26 to 0.59 us after the slower ramp
       (``signoff sim``, schematic), and at the crossings (``runs/crossings.txt``);
       ``tests/test_startup.py`` fails a steady 54 uA state.
   * - V6
     - low
     - The README and these documents said the slow_hot gain had the least margin of any row, that
       the load-pull used an ideal choke, and that the operating point came from a singular first
       step at IBIAS.
     - The least margin is the test-mode drop at fast_cold, 0.48 dB in the CI run of the README.
       The load-pull fed the stage through the coil model's 1.1 nH choke
       (``runs/loadpull_slow_hot.txt``). The operating-point note follows the logs of
       ``runs/crossings.txt``. The README gives the self-heating offset and the crossings with
       their runs.
     - Read at the next review.
   * - V11
     - low
     - The plan's self-heating figures had the wrong sign. The array heats more than its replica,
       so the simulated array runs above its mirror ratio.
     - Plan corrected. ``main`` prints each stage's array current over 250 times its replica
       current as ``mirror_ratio_a`` and ``mirror_ratio_b``, which are no locked figures.
     - ``main`` at the five corners, 0.961 to 1.019 (``signoff sim``, schematic);
       ``runs/mirror_offset.txt``, where self-heating adds 6.7% at tt and 4.6 to 9.4% over the
       corners.
