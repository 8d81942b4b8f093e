Behavioural model
=================

The model describes the amplifier at 5.2 GHz as two identical memoryless stages between the
splitter's and the combiner's S-parameters. Every part of it is fitted at the corner being judged,
from block simulations that the ``model`` bench runs itself, and the same bench runs the whole
amplifier's input staircase on the transistors so that the two P1dB values can be compared. The
code is in ``model/``: ``behaviour.py`` holds the equations, ``blocks.py`` reads the simulations,
``ofdm.py`` makes and measures the OFDM burst, and ``bench.py`` is the command that the sign-off
runs.

The stage
---------

A stage is the branch as it sits in the top level between the two dividers: the input wire, the
drawn ``pa_stage`` with its emitter and collector straps and rail coil, its choke in
``collector_feed`` and the output wire, biased by its own copy of ``pa_reference``. Its AM-AM is a
Rapp curve and its AM-PM a saturating curve, both against the input wave ``a``:

.. math::

   |b| = \frac{g|a|}{\left(1 + (g|a|/b_\mathrm{sat})^{2p}\right)^{1/(2p)}}, \qquad
   \varphi = \varphi_0 + \Delta\varphi \frac{u^q}{1 + u^q}, \quad u = |a|/a_\varphi

Waves are power waves of peak amplitude, so a wave ``a`` carries ``|a|^2/2``. The AM-AM is fitted
in dB and the AM-PM in degrees, each by Levenberg-Marquardt. ``p`` is held between 0.5 and 10,
``q`` between 1 and 6, and ``a_phi`` below ten times the top drive, because an unbounded AM-PM fit
once ran off to a swing of over 1000 degrees that the data did not bound (design notes, "Model
AM-PM fit ran away").

The stage is described from the available power of its source to the power it delivers to its
load, with the source and the load at the impedances that the dividers present when both branches
are driven alike. At tt those are 36.3 + j9.6 ohm from the splitter and 16.9 - j9.1 ohm into the
combiner (the combiner's branch-side capacitance is tuned by the choke, which belongs to the
stage). The bench works them out from the dividers' S-parameters at each corner and writes them
into the stage deck as a series R-L or R-C source and a shunt R-C or R-L load, each behind an
ideal 1 nF DC block. Both return to VSS, as the dividers' branch-side elements do.

The cascade
-----------

The splitter's branch ports are renormalized to the conjugate of its even-mode output impedance
and the combiner's to the conjugate of its even-mode input impedance, with power waves. In that
frame a branch of a symmetric amplifier sees matched ports at the design frequency, so with both
branches on the model is the plain product

.. math::

   b_\mathrm{out} = S^c_{31} F(S^s_{21} a_\mathrm{in}) + S^c_{32} F(S^s_{31} a_\mathrm{in})

where ``F`` is the stage, ``S^s`` the splitter (IN, OUTA, OUTB) and ``S^c`` the combiner (INA, INB,
OUT). P1dB comes from ``pa.measure.p1db`` on this curve at the input steps of the transistor
staircase, so both values are interpolated the same way.

With one branch disabled the ports are no longer matched. Both dividers are then solved with their
branch ports terminated: the disabled stage's reflection at its input and at its output and its
feedthrough come from a small-signal run of a stage with DIS high, the working stage's input
reflection from its own staircase, and its output reflection from a small-signal run of an enabled
stage. The disabled stage's reverse transmission is left out (about -52 dB there and back).

The detector law is the log of VDET - VREF as a cubic in output dBm, fitted to a detector sweep. It
refuses powers more than 0.5 dB outside the sweep.

Block simulations
-----------------

Every deck includes signoff's header and netlist, so ``pa_stage`` is its extracted layout and the
other blocks their schematics. The transient decks start from the DC operating point with the
benches' starting guess, ramp each step over 1 ns and are measured over the last 8 ns (10 ns for
the detector).

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Deck
     - Contents
     - Gives
   * - ``dividers``
     - ``wilkinson_split`` at 50, 25, 25 ohm and ``wilkinson_combine`` at 18, 18, 50 ohm, .sp from
       5.0 to 5.5 GHz
     - ``splitter.s3p``, ``combiner.s3p`` and the branch impedances
   * - ``stage_small``
     - the stage at 25 and 18 ohm ports, .sp, once with DIS high and once with DIS low
     - the disabled stage's reflections and feedthrough, the enabled stage's output reflection
   * - ``stage``
     - the stage between the branch impedances, the amplifier's steps less the splitter's loss,
       and four more steps to 10 dBm at the amplifier's input
     - AM-AM, AM-PM and input reflection
   * - ``detector``
     - ``pa_detector`` biased by ``pa_reference``, -4 to 18 dBm at its pin through 50 ohm, 1 dB
       steps of 30 ns
     - the detector law
   * - ``amplifier``
     - the whole amplifier through ``benches/amplifier.inc``: -13, -9, -5 and -2 dBm for 15 ns,
       then 0.5 dB steps of 16 ns from -1 to 5.5 dBm
     - the transistors' P1dB, gain, AM-PM and detector reading

The amplifier staircase runs beside the others, so the bench never has more than two ngspice
processes. Any error line, gmin-stepping failure, transient fallback, nonzero exit, missing or
truncated output, nan, or a fit or law asked outside its data fails the bench.

EVM
---

The burst is 64-QAM OFDM with a 64-point FFT, 52 used subcarriers (-26 to 26 without DC, no pilots),
20 MHz, a 16-sample cyclic prefix, 4x oversampling and 100 symbols, drawn from a fixed seed
(``OFDM_SEED`` in ``model/ofdm.py``). It goes through the model's envelope transfer with its mean
output power 6 dB below the model's own output P1dB. The EVM is the RMS error of the received
symbols after the least-squares complex gain that maps the sent symbols onto them. The model is
memoryless and knows only 5.2 GHz, so the EVM holds the stage's AM-AM and AM-PM and nothing of the
band's ripple or of memory in the bias.

Files
-----

The bench leaves these in its run folder for the datasheet:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - File
     - Contents
   * - ``model_stage.csv``
     - input_dbm, output_dbm, gain_db, phase_deg of the stage staircase, and model_output_dbm,
       model_phase_deg of the fitted stage
   * - ``model_amplifier.csv``
     - input_dbm, output_dbm, phase_deg of the amplifier staircase, and model_output_dbm,
       model_phase_deg of the model at the same steps
   * - ``model_detector.csv``
     - output_dbm, level_mv of the detector sweep, and model_level_mv of the fitted law
   * - ``splitter.s3p``, ``combiner.s3p``
     - the dividers' S-parameters (Touchstone 2.0, one reference impedance a port)
   * - ``model.json``
     - the fitted parameters, the branch impedances, both P1dB values, both gains, the drop and
       detector-drop predictions, the EVM and the OFDM settings

Results
-------

The table is from one ``signoff sim signoff/combined_pa.toml model --corner X --samples 0`` run a
corner, with ``pa_stage`` simulated from its extracted layout and the other blocks from their
schematics (``runs/model_attempts.txt``, attempt 4). "Transistors" is the amplifier staircase of
the same run, and every other figure comes from the model.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 10 12 12 10 8

   * - Corner
     - P1dB, transistors (dBm)
     - P1dB, model (dBm)
     - Error (dB)
     - Gain, transistors (dB)
     - Gain, model (dB)
     - EVM (%)
     - CPU (s)
   * - tt
     - 15.64
     - 15.54
     - 0.11
     - 12.92
     - 12.84
     - 3.41
     - 320
   * - slow_cold
     - 15.03
     - 15.01
     - 0.02
     - 12.50
     - 12.36
     - 3.42
     - 345
   * - slow_hot
     - 14.24
     - 14.37
     - 0.14
     - 11.34
     - 11.21
     - 3.39
     - 272
   * - fast_cold
     - 16.69
     - 16.39
     - 0.30
     - 13.97
     - 14.01
     - 3.46
     - 345
   * - fast_hot
     - 16.03
     - 15.84
     - 0.19
     - 13.10
     - 13.11
     - 3.41
     - 293
   * - slow_bcs_hot
     - 14.62
     - 14.52
     - 0.09
     - 11.66
     - 11.64
     - 3.41
     - 277

The row model_p1db (at most 1 dB) is met at every corner, and the stretch row model_evm (at most
5%) too. The largest error, 0.30 dB at fast_cold, is mostly the stage bench against the amplifier
rather than the fit: the stage's own staircase in place of the Rapp curve still reads 0.24 dB low
there. The model's AM-PM follows the transistors' change of phase over the staircase within 0.3 to
0.8 degrees, while its absolute phase sits 2 to 3.7 degrees ahead, because the pad wires at RFIN and
RFOUT and the detector's loading are not in the cascade.

With one branch disabled at 0 dBm the model predicts a drop of 6.29 dB at tt and 7.01 dB at
slow_cold, against 6.39 and 7.39 dB from ``testmode``, and detector drops of 56.6 and 60.3% against
56.7 and 61.7%. The slow_cold difference is already there in small signal, so it comes from
coupling between the branches outside the dividers (the shared VCC node, the ground lead and the
reference), which the model leaves out.

With the capacitor across the combiner's isolation resistor the model reads the drop 0.6 to 0.7 dB
below ``testmode`` (5.38 against 6.11 dB at slow_cold, 5.43 against 6.03 dB at fast_cold). It still
follows how the isolation networks move the drop over the passive corners, which is what
``make drop_sweep`` uses it for (``runs/drop_sweep.txt``), but their final values come from
``testmode``.
