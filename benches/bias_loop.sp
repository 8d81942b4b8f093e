* Base bias loop of stage A, double injection between BDRIVEA and the replica feed that senses it
.param disa=0 disb=0
.include benches/amplifier.inc
.include benches/operating_point.inc

* RF ports terminated, both stages on
Rin RFIN 0 50
Rload RFOUT 0 50

* The core sits one level down, as inside combined_pa, so the starting guess finds its nodes.
.subckt loop_amplifier RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF BDRIVEA BFEEDA BDRIVEB BFEEDB SENSEA SENSEB
xcore RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF BDRIVEA BFEEDA BDRIVEB BFEEDB SENSEA SENSEB combined_pa_core
.ends loop_amplifier
xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF BDRIVEA BFEEDA BDRIVEB BFEEDB PROBEA BDRIVEB loop_amplifier

* Base rail chokes as in combined_pa. The array stays on the driver, and the probe opens only the
* replica's sense path.
xraila BDRIVEA BFEEDA coil l=6n
xrailb BDRIVEB BFEEDB coil l=6n

* loop probe: Vprobe carries the sense current from the driver side, Iprobe injects at PROBEA
Vprobe BDRIVEA PROBEA dc 0 ac 0
Iprobe 0 PROBEA dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* voltage injection
alter @Vprobe[acmag]=1
alter @Iprobe[acmag]=0
ac dec 20 100k 20g
wrdata bias_loop_v.txt v(BDRIVEA) v(PROBEA)

* current injection
alter @Vprobe[acmag]=0
alter @Iprobe[acmag]=1
ac dec 20 100k 20g
wrdata bias_loop_i.txt i(Vprobe)
.endc
.end
