* model: whole amplifier, 5.2 GHz input staircase from the DC operating point
.include @HEADER@
.include @NETLIST@
.param fin=5.2e9
* open-circuit peak of a 0 dBm available source into 50 ohm
.param vsrc_0dbm={2*sqrt(2*50*1e-3)}
.param disa=0 disb=0
.include @ROOT@/benches/amplifier.inc
.include @ROOT@/benches/operating_point.inc

.include @STAIRCASE@
Brf src 0 v={vsrc_0dbm}*v(env)*sin(2*pi*fin*time)
Rsource src RFIN 50
Rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF combined_pa

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(env) v(src) v(rfin) v(rfout) v(vdet) v(vref)
run
wrdata @OUTPUT@ v(env) v(src) v(rfin) v(rfout) v(vdet) v(vref)
.endc
.end
