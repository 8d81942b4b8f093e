# Combined 5.2 GHz WLAN power amplifier on IHP SG13G2

This is a 5.2 GHz transmit power amplifier for a dual-band WLAN front end, hard IP on IHP SG13G2.
Two class-A npn13G2 common-emitter stages sit between an impedance-transforming Wilkinson splitter
and combiner, each with its own bias and disable pin so a tester can screen either half with DC and
one CW tone, and an envelope detector reports the output level.

```
        VDD                                   VCC
         |                                     |
   pa_reference --IA--> pa_stage A (DISA) --+  collector_feed (two chokes, decoupling)
         |     --IB--> pa_stage B (DISB) --+--+--> wilkinson_combine --+--> RFOUT (50 ohm)
         |                                 |                          |
RFIN --> wilkinson_split --> IN A, IN B    |                  pa_detector --> VDET, VREF
(50 ohm)                                  (OUT A, OUT B)
```

Each divider is designed for the transistor ports rather than for 50 ohm. Its arms are lumped C-L-C
pi sections standing in for quarter-wave lines of Z0 = sqrt(2 Z1 Z2), so no separate matching network
is needed. The splitter goes from 50 ohm to the stage inputs (about 22 ohm) and the combiner from the
18 ohm collector load back to 50 ohm. The isolation resistors are larger than 2 Z2 (120 ohm in the
splitter, 100 ohm in the combiner), because a disabled stage reflects and the test-mode drop must stay
near 6 dB. A 0.8 pF capacitor across the combiner's resistor keeps the drop from following the passive
corner. Coils are a lumped model with Q = 15 at 5.2 GHz and stay outside the drawn core.

There is no clocked logic in this IP. The disable pins drive static switches inside each stage, so
there is no RTL and no digital (OpenROAD) flow. `doc/design.rst` explains the design,
`doc/model.rst` the behavioural model, and `doc/datasheet.md` (written by `make datasheet` from a
sign-off run) gives the figures an integrator needs.

## Results

<!-- results table: written by make datasheet (doc/datasheet.py) from the run it names; edit the script, not the table -->
The figures below are written by `make datasheet SIGNOFF=...` (SIGNOFF set to the runs' folder) from the sign-off run
`signoff run signoff/combined_pa.toml` (commit d172b6e, verdict OPEN), where pa_detector, pa_reference, pa_stage are the extracted layout and every other block the schematic, and the drawn cells' runs
`signoff run signoff/pa_stage.toml` (commit d172b6e, verdict PASS), `signoff run signoff/pa_reference.toml` (commit d172b6e, verdict PASS), `signoff run signoff/pa_detector.toml` (commit d172b6e, verdict PASS), each on its own extracted layout.
The datasheet (doc/datasheet.md) adds the margins, the plots, the pins, the production test and the layout.

| Figure | At tt | Worst corner | Limit | Netlist |
|---|---|---|---|---|
| 5.2 GHz tone amplified from 50 ohm to 50 ohm, both branches on, typical corner | 11.70 dB | 11.70 dB, tt | at least 9 dB | mixed |
| 5.2 GHz tone amplified from 50 ohm to 50 ohm, both branches on | 11.70 dB | 10.02 dB, slow_hot | at least 9 dB | mixed |
| Output 1 dB compression point at 5.2 GHz, into 50 ohm | 14.75 dBm | 13.10 dBm, slow_hot | at least 13 dBm | mixed |
| Power-added efficiency at P1dB | 20.66% | 15.69%, slow_hot | at least 12% | mixed |
| Small-signal gain, least from 5.15 to 5.35 GHz | 11.53 dB | 9.788 dB, slow_hot | at least 9 dB | mixed |
| Input reflection, greatest from 5.15 to 5.35 GHz | -18.56 dB | -14.38 dB, slow_hot | at most -10 dB | mixed |
| Output reflection, greatest from 5.15 to 5.35 GHz | -16.34 dB | -13.27 dB, slow_bcs_hot | at most -6 dB | mixed |
| Rollett K, least from 1 to 20 GHz, with both branches on and with either one disabled | 1.308 | 1.216, fast_cold | at least 1.001 | mixed |
| \|delta\|, greatest from 1 to 20 GHz, with both branches on and with either one disabled | 0.7528 | 0.7994, fast_cold | at most 0.999 | mixed |
| Output power drop at 0 dBm input with either branch disabled | 6.238 dB | 6.238 dB, tt | 4.5 to 7.5 dB | mixed |
| Detector output drop at 0 dBm input with either branch disabled | 56.97% | 54.68%, fast_cold | at least 30% | mixed |
| DC power from every supply, no RF drive | 129.6 mW | 129.6 mW, tt | at most 170 mW | mixed |
| Output power drop with either branch disabled, under mismatch | samples only | 6.297 dB, tt sample 6 | 4.5 to 7.5 dB | mixed |
| Detector output drop with either branch disabled, under mismatch | samples only | 55.44%, tt sample 7 | at least 30% | mixed |
| Phase margin of the base-current loop in the bias cell, with its branch as load | 60.20 deg | 53.60 deg, fast_hot | at least 45 deg | mixed |
| Time from the end of a 0 to vdd supply ramp until both branches hold their bias | 0.2549 us | 0.5435 us, slow_cold | at most 5 us | mixed |
| Model P1dB against the transistors' P1dB, magnitude of the difference | 0.07258 dB | 0.2885 dB, slow_hot | at most 1 dB | model |
| Model EVM, 64-QAM OFDM burst at 6 dB back-off from P1dB (stretch) | 3.488% | 3.541%, fast_cold | at most 5% | model |
| Output power drop with either branch disabled, under mismatch, at slow_cold and fast_hot | samples only | 6.239 dB, slow_cold sample 7 | 4.5 to 7.5 dB | mixed |
| Detector output drop with either branch disabled, under mismatch, at slow_cold and fast_hot | samples only | 54.66%, slow_cold sample 7 | at least 30% | mixed |
| VCC current of stage A alone over that of stage B alone, no RF | 1.000 | 1.000, tt | 0.935 to 1.085 | mixed |
| Sigma of the halves' current ratio under mismatch, 30 seeds | samples only | 0.01497, tt, sigma of 30 samples | at most 0.02 | mixed |
| Small-signal gain of one branch at 5.2 GHz from the splitter's port impedance into the combiner's, fed through its choke, with its emitter strap and the ground lead | 13.12 dB | 11.97 dB, slow_hot | at least 11.5 dB | extracted |
| Time from the end of a 0 to vdd supply ramp until IA, IB and IDET hold their final currents within 2%, the reference alone driving its three branch loads | 0.2387 us | 0.5254 us, slow_cold | at most 5 us | extracted |
| Drop of VDET minus VREF when the 5.2 GHz power at the detector's RF input falls by 4.5 dB, the least drop the specification allows with a branch disabled, from 14 dBm into 50 ohm, the detector alone | 44.21% | 43.72%, slow_cold | at least 30% | extracted |

The least margin for its size is in `p1db`, 13.10 dBm at slow_hot against at least 13 dBm.
<!-- end of the results table -->

In the amplifier's run (every drawn cell extracted) the stage current moves by at most 2.3% over the
100 ns hold at 11 dBm (slow_bcs_hot, R4 asks 10%), the collector peaks at 2.94 V at that step at
fast_cold, and the driver keeps sourcing at least 1.49 mA. The base rail moves by at most 0.48 mV
across a measured 10 ns window (slow_hot), inside the 0.5 mV that R7 asks. It moved by 1.0 to
2.0 mV with the reference's schematic and settles now that the drawn reference runs in its place.
Every log of the amplifier's benches, mismatch samples included, is free of the thermal NaN line,
gmin stepping and the transient fallback. The whole CI run took 1319 s on 8 cores (clean clone,
empty HOME, commit d172b6e), 1179 s of it in the amplifier's spec check, with the drawn cells'
configurations running beside it. Under that load the longest single runs were `model` (557 s a
corner), `compression` (500 s) and `testmode` (151 s). The staircase is 246 ns long (the 100 ns
hold kept) and reads P1dB within 0.001 dB of the earlier 605 ns one at all six corners with 0.58 to
0.70 of its CPU time (`runs/compression_length.txt`, extracted stage, `make compression_length`, on
the stage before the replica was redrawn).

The load-pull of one stage at slow_hot (`runs/loadpull_slow_hot.txt`, schematic) fed the stage
through the coil model's 1.1 nH choke from an ideal 200 uA bias and gave 12.5 dBm at 15 to 18 ohm.
With both stages, the dividers and the reference, the whole amplifier reaches 13.10 dBm there in
the CI run above, where the 16.9 ohm ballasts of the screen take their share of the headroom.

In simulation each stage's array runs hotter than its replica, because the kit keeps the thermal
node of every npn13G2 inside its own instance. `main` prints the array current over 25 times the
replica current (`mirror_ratio_a`, `mirror_ratio_b`), 25 being the design ratio of 80 units at
0.625 mA against ten replica units at 0.2 mA. With the ten-unit replica it reads 0.978 at tt
(schematic). The self-heating offset measured on the one-unit replica is in `runs/mirror_offset.txt`
and has not been run again.

## Production screen

A tester reads each half's VCC current with the other half disabled and no RF. Their ratio
(`half_ratio` of the `dc` bench) must lie between 0.935 and 1.085, and its sigma over the 30 fixed
mismatch seeds at tt must be at most 0.02. With every drawn cell extracted the ratio is 1.000 at
every corner and its sigma 1.50% (CI run of commit d172b6e; with only the stage extracted it was
1.78%, and the attempts are in `runs/half_ratio_attempts.txt`). One array device of stage A with an
open ballast reads 0.876 to 0.878 at tt, slow_cold and fast_hot, and a shorted one 1.36 to 1.73, all
outside the window, while every drop and detector figure stays inside its limits
(`runs/bad_device.txt`, schematic). The screen's planted fault, `tests/faults/ib_mirror_finger.patch`,
leaves out one finger in ten of stage B's branch mirror in the reference's schematic and drawing
alike, and reads 1.111 to 1.135 over the six corners (same CI run, extracted reference).

## Crossings

Outside CI the short benches run once at the crossings of the specification's ranges that no locked
corner covers, and `compression` runs at fast_hot_low, where fast bipolars meet the low supply.
`make crossings` writes every figure, signoff's verdict on each row and the log notices to
`runs/crossings.txt`, with the commit it ran on.

| Crossing | Process | HBT | Resistors and capacitors | Temperature | Supply |
|---|---|---|---|---|---|
| fast_hot_low | ff | bcs | bcs | 85 C | 1.14 V |
| slow_bcs_cold | ss | wcs | bcs | -20 C | 1.14 V |
| slow_bcs_hot | ss | wcs | bcs | 85 C | 1.14 V |
| fast_wcs_cold | ff | bcs | wcs | -20 C | 1.26 V |
| fast_wcs_hot | ff | bcs | wcs | 85 C | 1.26 V |

slow_bcs_hot is kept as a corner of `signoff/combined_pa.toml`, so CI runs every bench there, and
`make crossings` runs the other four.

The recorded run (`runs/crossings.txt`, commit 34cab0f, pa_stage extracted) met every row at every
crossing, and all 29 of its runs reached their operating point directly. The test-mode drop lies
between 5.38 dB (fast_hot_low) and 7.30 dB (fast_wcs_cold), the least K is 1.229 (slow_bcs_cold),
the least phase margin 49.5 deg (fast_hot_low), P1dB at fast_hot_low is 15.06 dBm, and the start-up
settles within 2.09 us (slow_bcs_cold). Earlier runs of the first cut needed gmin stepping or the
transient fallback there, before the benches started from `benches/operating_point.inc` (design
notes, "Operating point needed gmin stepping"). `runs/operating_point.txt` and
`runs/operating_point_schematic.txt` hold the same short benches at the six corners and the four
crossings from before the rail fixes, every run converging directly.
An earlier run, before the isolation resistors were raised and the start-up injector was weakened
(commit 043a465, not kept), missed the test-mode drop at three crossings (3.79 to 3.95 dB), and
its reference cycled after the 10 ns ramp at fast_wcs_cold.

## Drawn cells

Three cells are drawn, each by one Magic script in `layout/` that places the kit's cells and KLayout
PCells and draws every wire by coordinates (`layout/common.tcl` holds the setup and the drawing
procedures they share). `make layout` writes `build/layout/CELL.gds` for each, and `make
layout-picture` their pictures. Every bench of the amplifier simulates their extracted netlists
(capacitance only), and each cell has its own configuration of kind analog with DRC, LVS and one row
on the cell alone. The coils, the dividers' R and C and the collector feed stay schematics.

| Cell | Script | Area | DRC | LVS | Row on the cell alone, worst corner |
|---|---|---|---|---|---|
| `pa_stage` | `layout/pa_stage.tcl` | 91,204 um2 | no errors | 72 devices and 9 ports match | `stage_gain` 11.97 dB at slow_hot (at least 11.5 dB) |
| `pa_reference` | `layout/pa_reference.tcl` | 88,402 um2 | no errors | 37 devices and 5 ports match | `reference_startup` 0.53 us at slow_cold (at most 5 us) |
| `pa_detector` | `layout/pa_detector.tcl` | 15,544 um2 | no errors | 18 devices and 6 ports match | `detector_drop` 43.7% at slow_cold (at least 30%) |

The figures are from the CI run of commit d172b6e (`signoff run signoff/pa_stage.toml`,
`signoff/pa_reference.toml` and `signoff/pa_detector.toml`, each SIGNOFF PASS on its extracted
layout). LVS counts devices after parallel fingers merge; the extracted reference has 55 MOS
instances.

The two circuit faults of the reference (`mirror_width` and `ib_mirror_finger` in
`tests/faults/`) patch its layout script as well as its schematic, so LVS still matches under
each and the amplifier simulates the faulty drawing. In the same CI run `mirror_width` is caught by `dc_power`
(232.7 mW at tt against at most 170 mW) and `ib_mirror_finger` by `half_ratio` (1.111 to 1.135 over
the six corners against 0.935 to 1.085).

### pa_stage

`pa_stage` is drawn by `layout/pa_stage.tcl`.
The eight Nx = 10 devices stand in a row at an 11 um pitch, turned a quarter so that the emitter
fingers run up each column. The replica's ten Nx = 1 units fill a 76 um gap at the centre of the row
at a 7.6 um pitch, so they share the array's temperature. Each unit's 1 x 103 um rsil ballast hangs
below it, and the ballast feet join on a Metal1 bar tied to the substrate tap under the emitter
trunk. The units' collectors join on a Metal2 bar and their bases on a Metal1 bar just above the
units, and RFR stands above the bars.

Each ballast head array (Metal1 to Metal2 at the emitter pad) has 36 Via1 cuts, for up to 10.3 mA a
device at the 11 dBm step at fast_hot against the kit's 0.4 mA a cut. The via arrays of each column
are:

| Via array | Levels | Cuts a device |
|---|---|---|
| Ballast head | Via1 | 36 |
| Ballast foot | Via1, Via2, Via3, Via4 | 70 each |
| Ballast foot | TopVia1 | 20 |
| Collector strip | Via1, Via2 | 29 each |
| Collector stack | Via3, Via4 | 444 each |
| Collector stack | TopVia1 | 147 |
| Collector stack | TopVia2 | 16 |

The array's feed resistors join on a Metal3 bus above the row (BFEED). The replica's feed resistor
comes out instead as its own port, BSENSE, which the top level joins to BDRIVE. Its Metal3 run goes
down beside the replica and under the emitter tree to the end of the BDRIVE track, where the BSENSE
label sits, clear of the IN bus and the collector stacks. The collector tree on TopMetal2 and the
emitter return tree on TopMetal1 are binary trees fed from the middle (OUT and VSS), so every device
sees the same strap. Their level-1 branches cross half the replica row, so each device's path is
about 97 um. The rail capacitors sit two by two under the emitter tree, and the bias devices and the
two loop capacitors CZ1 and CZ2 at the right-hand end. Every drawn MOS finger becomes its own
instance in the extracted netlist, so the bias devices are drawn in few wide fingers, 21 in all
(design notes, "Finger count set the simulation time").

![pa_stage layout, drawn (make layout-picture)](doc/pa_stage_layout.png)

| Check | Command | Result |
|---|---|---|
| DRC | `signoff run signoff/pa_stage.toml --only drc -j 2` | no errors |
| LVS | `signoff run signoff/pa_stage.toml --only lvs` | matched |
| Open ballast fault | `signoff run signoff/pa_stage.toml --only faults` | caught by lvs |
| stage_gain, extracted, worst corner | `signoff sim signoff/pa_stage.toml stage --corner slow_hot` | 11.96 dB (`runs/stage_extracted.txt`) |

Extraction gives capacitance only, so the drawn straps come back as elements in
`spice/ground_return.spice`, worked out from the drawn squares, the via counts and 1 pH per um of
branch length:

| Strap | Metal | Resistance | Inductance |
|---|---|---|---|
| Emitter return (`emitter_strap`) | TopMetal1 tree and the emitter via arrays | 0.19 ohm | 41 pH |
| Collector (`collector_strap`) | TopMetal2 tree and the collector via stacks | 0.14 ohm | 41 pH |

Both straps sit in the top level and in the stage bench. The collector strap's resistance costs
about 0.04 dB of stage gain and 7 mV of collector headroom at 50 mA.

#### Current density

The table gives the mean current of each via array of one array device and of each branch of the
two trees at the rated maximum input (6 dBm) at fast_hot, the hottest junction, where the highest
of the sixteen devices carries 6.91 mA (`make ratings`, `runs/ratings.txt`, commit 602bf3d,
extracted stage). The ratings are the DC limits of the SG13G2 process specification, section 2.15
(11 years at 105 C), and the cuts are counted in the drawn GDS by `layout/via_cuts.py`.

| Array or branch | Cuts or width | Current | Rating | Use |
|---|---|---|---|---|
| Collector stack, Via1 | 29 cuts | 6.91 mA | 11.6 mA (0.4 mA a cut) | 60% |
| Collector stack, Via2 | 29 cuts | 6.91 mA | 11.6 mA (0.4 mA a cut) | 60% |
| Collector stack, Via3 and Via4 | 444 cuts each | 6.91 mA | 177.6 mA | 4% |
| Collector stack, TopVia1 | 147 cuts | 6.91 mA | 205.8 mA (1.4 mA a cut) | 3% |
| Collector stack, TopVia2 | 16 cuts | 6.91 mA | 160 mA (10 mA a cut) | 4% |
| Ballast head, Via1 | 36 cuts | 6.91 mA | 14.4 mA | 48% |
| Ballast foot, Via1 to Via4 | 70 cuts each | 6.91 mA | 28 mA | 25% |
| Ballast foot, TopVia1 | 20 cuts | 6.91 mA | 28 mA | 25% |
| Collector tree (TopMetal2), finger and level 3 | 4 um | 6.9 mA | 64 mA (16 mA/um) | 11% |
| Collector tree, level 2 | 6 um | 13.8 mA | 96 mA | 14% |
| Collector tree, level 1 | 10 um | 27.6 mA | 160 mA | 17% |
| Emitter tree (TopMetal1), finger | 3 um | 6.9 mA | 45 mA (15 mA/um) | 15% |
| Emitter tree, level 3 | 4 um | 6.9 mA | 60 mA | 12% |
| Emitter tree, level 2 | 6 um | 13.8 mA | 90 mA | 15% |
| Emitter tree, level 1 | 10 um | 27.6 mA | 150 mA | 18% |

The level above must land on the level-1 bar of each tree, where the OUT and VSS pins sit. The
4 um TopMetal2 trunk above the collector bar carries only the feedback current; if the whole stage
current (55 mA) were brought in through it instead, it would run at 86% of its rating. The peak
currents are about twice these means, which the DC ratings do not cover.

#### Absolute maximum input

The collectors swing past the open-base breakdown, so the RF input is rated where the greatest
peak collector-emitter voltage of any corner reaches the array's BVcer at that corner (design.rst,
"Bias loop"). `make ratings` runs the compression staircase, extended in 1 dB steps to 11 dBm, at
the six corners with the extracted stage, and a BVcer sweep (`make bvcer`) at each corner's process
and temperature. BVcer is taken where the stage's reversed base current has used up the standing
sink, so the driver no longer holds the rail.

| Corner | BVcer | Input P1dB | Peak Vce at P1dB | Peak Vce at 11 dBm | Input where Vce reaches BVcer |
|---|---|---|---|---|---|
| tt | 2.584 V | 4.14 dBm | 2.126 V | 2.575 V | above 11 dBm |
| slow_cold | 2.667 V | 3.90 dBm | 2.002 V | 2.380 V | above 11 dBm |
| slow_hot | 2.472 V | 4.19 dBm | 1.898 V | 2.166 V | above 11 dBm |
| fast_cold | 2.694 V | 4.17 dBm | 2.367 V | 2.924 V | 7.69 dBm |
| fast_hot | 2.470 V | 4.35 dBm | 2.254 V | 2.763 V | 6.37 dBm |
| slow_bcs_hot | 2.518 V | 4.19 dBm | 1.963 V | 2.206 V | above 11 dBm |

The rating is 6 dBm (6.37 dBm at fast_hot, rounded down to 0.5 dB). It is 1.65 dB above the
greatest input P1dB (4.35 dBm at fast_hot), short of the 3 dB the design aims for, and the item
stays open in `signoff/pending`. Three attempts did not mend it. Lower feed resistances lower BVcer
slightly, since BVcer is set by the standing sink (`runs/ratings_attempts.txt`, 300, 150 and 100 ohm
feeds, on the earlier stage). A sink of seven fingers with a driver a third wider raises BVcer by
85 mV at fast_hot, but takes 4.6% off the stage current at the slow corner at 85 C
(`runs/sink_trial.txt`, schematic), which the 0.1 dB of P1dB margin at slow_hot can't spare. Both
BVcer and these swings lie above 2.0 V, the top of the range the kit's HBT model was fitted on, so
every figure in this section is an extrapolation of the model.

### pa_reference

`pa_reference` is drawn by `layout/pa_reference.tcl`. Its MOS devices stand in one row above nine
Metal4 tracks. The IA and IB mirrors are two rows of 16 um fingers at l = 0.5 um, one on the PTAT
gate (M6 with M8) and one on the CTAT gate (M7 with M9). Each row has eleven drain strips, IB at
both ends and IA and IB alternating between them, with a VDD source strip between each two, so the
two branches share one centroid. A dummy finger with both its sides on IB closes each end of a row.
The IDET pair is drawn as M11A, M10, M11B about a common centroid. The core (Q1, Q2, R1 to R3, M3 to M5 and the two halves of the 16 pF
Miller capacitor), the start-up devices and the eight decoupling capacitors with their damping
resistors lie to one side. Each drawn MOS finger is its own instance once extracted, and the
simulation time of every amplifier bench follows their number, so the reference has 55 (design
notes, "Reference fingers at half the channel length").

The reference's own bench (`reference`) ramps VDD from zero in 10 us and in 10 ns with IA and IB
each loaded by an NMOS diode that holds them near the stage's bias input voltage and IDET by the
detector's bias diode, and prints the time from the end of each ramp until all three currents hold
within 2% of their final values.

![pa_reference layout, drawn (make layout-picture)](doc/pa_reference_layout.png)

### pa_detector

`pa_detector` is drawn by `layout/pa_detector.tcl`. The follower and its replica are mirrored about
a vertical axis, so VDET minus VREF cancels their offset and drift. Each side has its coupling and
divider capacitors at the top (RF) edge, where RF enters on TopMetal1, the hold capacitor beside the
follower, and its 96 um base feed running down to the VB bus. The sinks M2 and M3 stand either side
of the bias diode M1 on the axis, and the VB bias (M4 to M6, Q3, R3) lies on the replica's side. The
drawn base node adds about 5 fF, so the divider capacitors are 26 fF rather than 30 fF, which keeps
the detector's level at 14 dBm within 0.7% of the undrawn design (`runs/detector_extracted.txt`).

The detector's own bench (`detector`) drives RF at 5.2 GHz from 50 ohm into the 50 ohm load that the
amplifier's output presents, at 14 dBm and 4.5 dB lower, with IBIAS from the reference's IDET
mirror (its schematic, IA and IB loaded by NMOS diodes), and prints the drop of VDET minus VREF.

![pa_detector layout, drawn (make layout-picture)](doc/pa_detector_layout.png)

The three drawn HBTs of the detector and the two of the reference are drawn with self-heating off
in their schematics (they dissipate microwatts), but signoff's extraction writes them with the
kit's default, so they self-heat in every extracted run. The benches start their thermal nodes at
zero, and the model's detector sweep runs on ngspice's Sparse 1.3 solver, since with KLU it stopped
with a thermal NaN at the follower's cut-off. The item is open in `signoff/pending`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC blocked |
| RFOUT | output | 50 ohm RF output, DC blocked |
| VCC | supply | collector supply of both stages, 1.14 to 1.26 V |
| VDD | supply | bias, reference and detector supply, 1.14 to 1.26 V |
| VSS | ground | ground of every block, returned to the board through a lead of at most 50 pH and 0.02 ohm |
| DISA, DISB | input | disable stage A or B when high (CMOS levels on VDD), pulled low inside |
| VDET, VREF | output | detector output and its replica; the level is VDET minus VREF |

The benches feed VCC and VDD through a lead of 0.5 nH and 0.1 ohm, and the supply lead must stay at
or below that. VSS returns through a ground lead of 50 pH and 0.02 ohm (about ten down-bonds in
parallel), and the ground connection must stay at or below that, because the emitter current of
both stages returns through it and its inductance degenerates the stages. The feed run (`runs/feed_lead.txt`) shows the decoupling keeps VCC near 1.2 ohm across
the band for leads up to 5 nH, with a damped lead resonance of 3.2 ohm at 0.71 GHz for 0.5 nH, but
only 0.5 nH has been through the stability bench.

## Commands

The main job prints the main benches at the typical corner:

    make main

The tests, which CI runs (`.ci/run`) after installing what they use:

    make test

`make test` builds the netlists, runs the project's own tests with pytest, then `signoff run` on
every configuration in `signoff/`. The design runs that sized the first cut are `make design`, and
their results are in `runs/`.

Every bench but `startup` starts from `benches/operating_point.inc` and the stage bench from
`benches/stage_operating_point.inc`, nodesets of the slow_cold operating point. When the bias
network changes they must be written again:

    make operating_point

Every run of `sparams` leaves the amplifier's S-parameters from 5.0 to 5.5 GHz in its run folder
as `combined_pa.s2p`, and every run of `stability` leaves `combined_pa_both.s2p`,
`combined_pa_a_disabled.s2p` and `combined_pa_b_disabled.s2p` from 1 to 20 GHz, all in 50 ohm.
Comment lines in each file name the bench, the corner and which cells were extracted. The typical
one is copied to `build/combined_pa_tt.s2p` by

    make sparams

## Sign-off

`signoff` is the sign-off tool this project needs (installed on the machines, `signoff help`). A
configuration is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN
means every failing item is on the pending list in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic, and the project's MOS and coil symbols |
| `layout/` | the Magic scripts that draw `pa_stage`, `pa_reference` and `pa_detector`, their shared procedures, the PCell export and the picture renderer |
| `spice/` | the coil model, the top level `combined_pa` and the ground return |
| `benches/` | ngspice testbenches and their Python post scripts |
| `pa/` | measurement code (numpy, scikit-rf) |
| `model/` | the behavioural model and the `model` bench's command and decks |
| `design/` | design runs that size the blocks; results in `runs/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
| `tests/` | tests of the measurement code and the coil model |
