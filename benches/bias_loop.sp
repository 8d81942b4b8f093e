* Base bias loop of stage A, double injection between BDRIVEA and the replica feed that senses it
.include spice/combined_pa.spice
.include benches/supply.inc
.include spice/ground_return.spice
.param disa=0 disb=0
.include benches/operating_point.inc

* supplies through their leads
Vcc vcc_src 0 {vdd}
xleadcc vcc_src VCC supply_lead
Vdd vdd_src 0 {vdd}
xleaddd vdd_src VDD supply_lead
xground VSS 0 ground_lead

* RF ports terminated, both stages on
Rin RFIN 0 50
Rload RFOUT 0 50
Vdisa DISA 0 {disa*vdd}
Vdisb DISB 0 {disb*vdd}

* The core sits one level down, as inside combined_pa, so the starting guess finds its nodes.
.subckt loop_amplifier RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF BDRIVEA BFEEDA BDRIVEB BFEEDB SENSEA SENSEB
xcore RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF BDRIVEA BFEEDA BDRIVEB BFEEDB SENSEA SENSEB combined_pa_core
.ends loop_amplifier
xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF BDRIVEA BFEEDA BDRIVEB BFEEDB PROBEA BDRIVEB loop_amplifier

* base rail chokes as in combined_pa; the array stays on the driver and the probe opens the sense path
xraila BDRIVEA BFEEDA coil l=6n
xrailb BDRIVEB BFEEDB coil l=6n

* loop probe: Vprobe carries the sense current from the driver side, Iprobe injects at PROBEA
Vprobe BDRIVEA PROBEA dc 0 ac 0
Iprobe 0 PROBEA dc 0 ac 0

.control
set num_threads=1
op

alter @Vprobe[acmag]=1
alter @Iprobe[acmag]=0
ac dec 20 100k 20g
wrdata bias_loop_v.txt v(BDRIVEA) v(PROBEA)

alter @Vprobe[acmag]=0
alter @Iprobe[acmag]=1
ac dec 20 100k 20g
wrdata bias_loop_i.txt i(Vprobe)
.endc
.end
