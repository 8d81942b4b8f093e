* reference: pa_reference alone into its three branch loads, VDD ramped from 0 to vdd in 10 us, then in 10 ns
.include benches/supply.inc
.include spice/ground_return.spice
.param supply_ramp=10u

Vdd VDD_SRC 0 PWL(0 0 {supply_ramp} {vdd})
xlead VDD_SRC VDD supply_lead
xground VSS 0 ground_lead

xdut VDD VSS IA IB IDET pa_reference

* Stage branch loads. A stage holds its IBIAS pin at MN1's gate-source voltage (0.69 V at tt in the
* dc bench) while its replica sinks the branch current, so a diode-connected NMOS that stands at
* 0.70 V with 2 mA at tt is the closer load. Ten diode-connected replica units with their ballasts
* would stand near 0.95 V and starve the mirrors at slow_cold.
Vsense_a IA LOAD_A 0
xload_a LOAD_A LOAD_A VSS VSS sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
Vsense_b IB LOAD_B 0
xload_b LOAD_B LOAD_B VSS VSS sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* detector bias diode, as M1 of pa_detector
Vsense_det IDET LOAD_DET 0
xload_det LOAD_DET LOAD_DET VSS VSS sg13_lv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u

.control
set wr_singlescale
set wr_vecnames
save i(vsense_a) i(vsense_b) i(vsense_det)

* The supply starts at zero, so every node does too, and uic starts there.
tran 2n 18u 0 10n uic
wrdata reference_slow.dat i(vsense_a) i(vsense_b) i(vsense_det)

* The fast ramp also runs 8 us past its end.
alterparam supply_ramp=10n
reset
tran 1n 8.01u 0 5n uic
wrdata reference_fast.dat i(vsense_a) i(vsense_b) i(vsense_det)
.endc
.end
