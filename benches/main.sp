* main: 5.2 GHz tone at -10 dBm available, both branches on, 50 ohm in and out
.param fin=5.2e9 pavs_dbm=-10
.param vsrc_peak={2*sqrt(2*50*1e-3*pwr(10, pavs_dbm/10))}
.param disa=0 disb=0
.include benches/amplifier.inc
.include benches/operating_point.inc

* 50 ohm source with a 1 ns amplitude ramp, 50 ohm load
Venv env 0 pwl(0 0 1n 1)
Brf src 0 v={vsrc_peak}*v(env)*sin(2*pi*fin*time)
Rsource src RFIN 50
Rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF combined_pa

.control
set wr_singlescale
set wr_vecnames

* collector currents of the arrays and replicas
set currents = ( )
foreach stage a b
  foreach k 1 2 3 4 5 6 7 8
    set currents = ( $currents @q.xdut.xcore.xstage{$stage}.xq{$k}.qnpn13g2[ic] )
  end
  foreach k 1 2 3 4 5 6 7 8 9 10
    set currents = ( $currents @q.xdut.xcore.xstage{$stage}.xqr{$k}.qnpn13g2[ic] )
  end
end

save v(src) v(rfin) v(rfout) i(vcc) i(vdd) $currents
tran 2p 12n
wrdata main.dat v(src) v(rfin) v(rfout) i(vcc) i(vdd) $currents
.endc
.end
