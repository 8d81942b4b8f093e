* compression: 5.2 GHz input staircase, 3 dB then 0.5 dB steps, from the DC operating point
.param fin=5.2e9
* open-circuit peak of a 0 dBm available source into 50 ohm
.param vsrc_0dbm={2*sqrt(2*50*1e-3)}
.param disa=0 disb=0
.include benches/amplifier.inc
.include benches/operating_point.inc

* staircase and .tran line, written by benches/staircase.py
.include benches/staircase.inc
Brf src 0 v={vsrc_0dbm}*v(env)*sin(2*pi*fin*time)
Rsource src RFIN 50
Rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF combined_pa

* A copy of the driver's sense resistor at 0.1 V gives its value at this corner. Its size must
* follow RSNS of pa_stage.
Vsense sense 0 0.1
Xsense sense 0 0 rsil w=4u l=2u m=1 b=0

.control
set wr_singlescale
set wr_vecnames

* Only labelled nets and npn probes are used, because they keep their names in the extracted stage.
set probes = ( )
foreach stage a b
  foreach k 1 2 3 4 5 6 7 8
    set probes = ( $probes v(xdut.xcore.xstage{$stage}.e{$k}) )
  end
end
foreach stage a b
  foreach k 1 2 3 4 5 6 7 8
    set probes = ( $probes @q.xdut.xcore.xstage{$stage}.xq{$k}.qnpn13g2[ic] )
  end
end
set probes = ( $probes v(xdut.xcore.xdetector.db) v(vdet) )
foreach stage a b
  set probes = ( $probes v(xdut.xcore.xstage{$stage}.drv) v(xdut.bdrive{$stage}) v(xdut.xrail{$stage}.wind) )
end

save v(env) v(src) v(rfin) v(rfout) v(vcc_src) i(vcc) v(vdd_src) i(vdd) v(xdut.xcore.outa) v(xdut.xcore.outb) $probes i(vsense)
run
wrdata compression.dat v(env) v(src) v(rfin) v(rfout) v(vcc_src) i(vcc) v(vdd_src) i(vdd) v(xdut.xcore.outa) v(xdut.xcore.outb) $probes i(vsense)
.endc
.end
