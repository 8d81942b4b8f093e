* Combined 5.2 GHz power amplifier, top level

* Core with both base rails and the replica feeds brought out, so the loop bench can open them
.subckt combined_pa_core RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF BDRIVEA BFEEDA BDRIVEB BFEEDB BSENSEA BSENSEB
xreference VDD VSS IA IB IDET pa_reference
xsplit RFIN_W INA INB VSS wilkinson_split
xstagea INA_W COLA VDD GNDA IA DISA BDRIVEA BFEEDA BSENSEA pa_stage
xstageb INB_W COLB VDD GNDB IB DISB BDRIVEB BFEEDB BSENSEB pa_stage

* Drawn straps, which the capacitance-only extraction leaves out
xstrapa GNDA VSS emitter_strap
xstrapb GNDB VSS emitter_strap
xcollectora COLA OUTA collector_strap
xcollectorb COLB OUTB collector_strap
xfeed VCC OUTA OUTB VSS collector_feed
xcombine OUTA_W OUTB_W RFOUT_W VSS wilkinson_combine
xdetector RFOUT VDD VSS IDET VDET VREF pa_detector

* Estimated wire loads
* RF input pad to splitter: 100 um of 10 um top metal, about 15 fF and 0.1 ohm
Cw_rfin RFIN VSS 15f
Rw_rfin RFIN RFIN_W 0.1
* splitter to stage bases: 60 um each, 10 fF and 0.1 ohm
Rw_ina INA INA_W 0.1
Cw_ina INA_W VSS 10f
Rw_inb INB INB_W 0.1
Cw_inb INB_W VSS 10f
* collectors to combiner: 80 um of 10 um wide top metal for 50 mA, 15 fF and 0.1 ohm
Rw_outa OUTA OUTA_W 0.1
Cw_outa OUTA VSS 15f
Rw_outb OUTB OUTB_W 0.1
Cw_outb OUTB VSS 15f
* combiner to RF output pad, 100 um
Rw_rfout RFOUT_W RFOUT 0.1
Cw_rfout RFOUT VSS 15f
.ends combined_pa_core

.subckt combined_pa RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF
* each replica feed senses its own driver output
xcore RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF BDRIVEA BFEEDA BDRIVEB BFEEDB BDRIVEA BDRIVEB combined_pa_core

* Base rail chokes: the rail capacitor sits on BDRIVE, and 6 nH keeps it off the bases at RF
xraila BDRIVEA BFEEDA coil l=6n
xrailb BDRIVEB BFEEDB coil l=6n
.ends combined_pa
