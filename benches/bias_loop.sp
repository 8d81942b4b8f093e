* Base bias loop of stage A, double injection between BDRIVEA and BFEEDA
.include spice/combined_pa.spice
.include benches/supply.inc

* supplies through their leads
Vcc vcc_src 0 {vdd}
xleadcc vcc_src VCC supply_lead
Vdd vdd_src 0 {vdd}
xleaddd vdd_src VDD supply_lead

* RF ports terminated, both stages on
Rin RFIN 0 50
Rload RFOUT 0 50
Vdisa DISA 0 0
Vdisb DISB 0 0
xcore RFIN RFOUT VCC VDD 0 DISA DISB VDET VREF BDRIVEA BFEEDA BRAILB BRAILB combined_pa_core

* loop probe: Vprobe carries the driver current into the rail side, Iprobe injects at BFEEDA
Vprobe BDRIVEA BFEEDA dc 0 ac 0
Iprobe 0 BFEEDA dc 0 ac 0

.control
set num_threads=1
op

alter @Vprobe[acmag]=1
alter @Iprobe[acmag]=0
ac dec 20 100k 20g
wrdata bias_loop_v.txt v(BDRIVEA) v(BFEEDA)

alter @Vprobe[acmag]=0
alter @Iprobe[acmag]=1
ac dec 20 100k 20g
wrdata bias_loop_i.txt i(Vprobe)
.endc
.end
