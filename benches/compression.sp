* compression: 5.2 GHz input staircase, 3 dB then 0.5 dB steps, from the DC operating point
.include spice/combined_pa.spice
.include benches/supply.inc
.param fin=5.2e9
* open-circuit peak of a 0 dBm available source into 50 ohm
.param vsrc_0dbm={2*sqrt(2*50*1e-3)}

Vcc vcc_src 0 {vdd}
xleadcc vcc_src VCC supply_lead
Vdd vdd_src 0 {vdd}
xleaddd vdd_src VDD supply_lead
Vdisa DISA 0 0
Vdisb DISB 0 0

* Envelope in units of the 0 dBm amplitude: -16, -13, -10, -7, -4, -2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4, 4.5, 5, 5.5, 6, 6.5, 7 dBm,
* 30 ns a step with 1 ns ramps, then 9.5 dBm held for 60 ns to drive 5 dB past P1dB.
Venv env 0 pwl(
+ 0n 0.000000 1n 0.158489 30n 0.158489 31n 0.223872 60n 0.223872 61n 0.316228
+ 90n 0.316228 91n 0.446684 120n 0.446684 121n 0.630957 150n 0.630957 151n 0.794328
+ 180n 0.794328 181n 0.841395 210n 0.841395 211n 0.891251 240n 0.891251 241n 0.944061
+ 270n 0.944061 271n 1.000000 300n 1.000000 301n 1.059254 330n 1.059254 331n 1.122018
+ 360n 1.122018 361n 1.188502 390n 1.188502 391n 1.258925 420n 1.258925 421n 1.333521
+ 450n 1.333521 451n 1.412538 480n 1.412538 481n 1.496236 510n 1.496236 511n 1.584893
+ 540n 1.584893 541n 1.678804 570n 1.678804 571n 1.778279 600n 1.778279 601n 1.883649
+ 630n 1.883649 631n 1.995262 660n 1.995262 661n 2.113489 690n 2.113489 691n 2.238721
+ 720n 2.238721 721n 2.985383 780n 2.985383
+ )
Brf src 0 v={vsrc_0dbm}*v(env)*sin(2*pi*fin*time)
Rsource src RFIN 50
Rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD 0 DISA DISB VDET VREF combined_pa

* Emitter of every array device, for the least collector-emitter voltage at P1dB (design review, R2)
.control
set emitters = ( )
foreach stage a b
  foreach k 1 2 3 4 5 6 7 8
    set emitters = ( $emitters v(xdut.xcore.xstage{$stage}.e{$k}) )
  end
end
save v(env) v(src) v(rfin) v(rfout) v(vcc_src) i(vcc) v(vdd_src) i(vdd) v(xdut.xcore.outa) v(xdut.xcore.outb) $emitters
tran 5p 780n
wrdata compression.dat v(env) v(src) v(rfin) v(rfout) v(vcc_src) i(vcc) v(vdd_src) i(vdd) v(xdut.xcore.outa) v(xdut.xcore.outb) $emitters
.endc
.end
