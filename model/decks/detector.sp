* model: detector law, pa_detector biased by pa_reference, 5.2 GHz staircase through 50 ohm
.include @HEADER@
.include @NETLIST@
.param fin=5.2e9

* The drawn followers self-heat, since their extracted devices take the kit's selft=1, and with
* KLU the followers' cut-off from about 8 dBm up gives a NaN in the thermal node and the run stops.
* Sparse 1.3 solves the same deck, so this small deck uses it.
.options sparse

* starting guess from the amplifier benches' (benches/operating_point.inc)
.nodeset v(xreference.base)=0.864 v(xreference.ptat)=0.506 v(xreference.ctat)=0.403
.nodeset v(xreference.kick)=1.112 v(xreference.zero)=0.864
.nodeset v(xreference.xq1.t)=0 v(xreference.xq2.t)=0
.nodeset v(xdet.db)=1.009 v(xdet.rb)=1.009 v(xdet.vb)=1.009 v(xdet.pb)=0.632 v(idet)=0.358
.nodeset v(xdet.xq1.t)=0 v(xdet.xq2.t)=0 v(xdet.xq3.t)=0

* supply and the reference that biases the detector; the stage outputs are parked at 0.6 V
Vdd vdd 0 {vdd}
Va ia 0 0.6
Vb ib 0 0.6
xreference vdd 0 ia ib idet pa_reference

* The staircase is in units of the 0 dBm amplitude. With a 50 ohm source and a 50 ohm termination
* the available power is the power delivered to the termination.
.include @STAIRCASE@
Brf src 0 v={2*sqrt(2*50*1e-3)}*v(env)*sin(2*pi*fin*time)
Rsource src rf 50
Rterm rf 0 50

xdet rf vdd 0 idet vdet vref pa_detector

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(env) v(rf) v(vdet) v(vref)
run
wrdata @OUTPUT@ v(env) v(rf) v(vdet) v(vref)
.endc
.end
