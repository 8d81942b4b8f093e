* detector: VDET - VREF at 14 dBm into 50 ohm at 5.2 GHz, then 4.5 dB lower
.param fin=5.2e9 pload_dbm=14
.param vsrc_peak={2*sqrt(2*50*1e-3*pwr(10, pload_dbm/10))}
.include benches/power.inc
.include build/xschem/pa_reference.spice

* starting guess, as in the amplifier benches
.nodeset v(xreference.base)=0.856 v(xreference.ptat)=0.563 v(xreference.ctat)=0.545
.nodeset v(xreference.kick)=1.105 v(xreference.zero)=0.856
.nodeset v(xdut.db)=1.010 v(xdut.rb)=1.010 v(xdut.vb)=1.010 v(xdut.pb)=0.632 v(ibias)=0.358

* VDD through its lead, VSS through the ground lead, and IBIAS from the
* amplifier's own reference (its IDET mirror). The stage branches IA and IB
* go into NMOS diodes, which hold them near the stage's bias input voltage.
xreference VDD VSS ia ib idet pa_reference
Videt idet ibias 0
xloada ia ia VSS VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xloadb ib ib VSS VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* 50 ohm source with a 1 ns ramp into the 50 ohm load that RFOUT presents.
* The detector's loading is a few thousandths of a dB, so the power in the
* load is the source's available power.
Venv env 0 pwl(0 0 1n 1)
Brf src 0 v={vsrc_peak}*v(env)*sin(2*pi*fin*time)
Rsource src rf 50
Rload rf 0 50

xdut rf VDD VSS ibias vdet vref pa_detector

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf) v(vdet) v(vref) v(ibias) i(videt)

op
let ibias_ua = 1e6*i(videt)
print ibias_ua

tran 2p 60n
wrdata detector_high.dat v(rf) v(vdet) v(vref)

alterparam pload_dbm=9.5
reset
tran 2p 60n
wrdata detector_low.dat v(rf) v(vdet) v(vref)
.endc
.end
