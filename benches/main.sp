* main: 5.2 GHz tone at -10 dBm available, both branches on, 50 ohm in and out
.include spice/combined_pa.spice
.include benches/supply.inc
.include spice/ground_return.spice
.param fin=5.2e9 pavs_dbm=-10
.param vsrc_peak={2*sqrt(2*50*1e-3*pwr(10, pavs_dbm/10))}
.param disa=0 disb=0
.include benches/operating_point.inc

* supplies through their leads
Vcc vcc_src 0 {vdd}
xleadcc vcc_src VCC supply_lead
Vdd vdd_src 0 {vdd}
xleaddd vdd_src VDD supply_lead
xground VSS 0 ground_lead
Vdisa DISA 0 {disa*vdd}
Vdisb DISB 0 {disb*vdd}

* 50 ohm source with a 1 ns amplitude ramp, 50 ohm load
Venv env 0 pwl(0 0 1n 1)
Brf src 0 v={vsrc_peak}*v(env)*sin(2*pi*fin*time)
Rsource src RFIN 50
Rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF combined_pa

* Collector current of each array device and of each replica, for the bias over corners and the
* mirror ratio that the simulated netlist shows (design review, R3 and R10).
.control
set currents = ( )
foreach stage a b
  foreach k 1 2 3 4 5 6 7 8
    set currents = ( $currents @q.xdut.xcore.xstage{$stage}.xq{$k}.qnpn13g2[ic] )
  end
  set currents = ( $currents @q.xdut.xcore.xstage{$stage}.xqr.qnpn13g2[ic] )
end
save v(src) v(rfin) v(rfout) i(vcc) i(vdd) $currents
tran 2p 12n
wrdata main.dat v(src) v(rfin) v(rfout) i(vcc) i(vdd) $currents
.endc
.end
