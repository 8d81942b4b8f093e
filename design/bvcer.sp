* BVcer of the array: one stage fed by its reference, all collectors swept together at DC
Vdd VDD 0 {vdd}
xreference VDD 0 IA IB IDET pa_reference
Vib IB 0 0.8
Videt IDET 0 0.8

* the top level joins BSENSE to BDRIVE and hangs the rail choke between BDRIVE and BFEED
xstage IN OUT VDD 0 IA 0 BDRIVE BFEED BDRIVE pa_stage
xrail BDRIVE BFEED coil l=6n
Vout OUT 0 1.2

* starting guess from the amplifier benches' operating point
.nodeset v(xreference.base)=0.856 v(xreference.ptat)=0.563 v(xreference.ctat)=0.546
.nodeset v(xreference.kick)=1.105 v(xreference.zero)=0.856
.nodeset v(xstage.br)=0.988 v(xstage.b1)=0.988 v(xstage.b8)=0.988
.nodeset v(xstage.xqr1.t)=1.282 v(xstage.xqr5.t)=1.282 v(xstage.xqr10.t)=1.282

* copy of the driver's sense resistor, as in the compression bench
Vsense sense 0 0.1
Xsense sense 0 0 rsil w=4u l=2u m=1 b=0

.control
set wr_singlescale
set wr_vecnames
save all @q.xstage.xq1.qnpn13g2[ic] @q.xstage.xq1.qnpn13g2[ib]
dc Vout 0.8 4.0 0.01
wrdata bvcer.dat i(vout) v(xstage.drv) v(bdrive) v(bfeed) v(xstage.e1) @q.xstage.xq1.qnpn13g2[ic] @q.xstage.xq1.qnpn13g2[ib] i(vsense)
.endc
.end
