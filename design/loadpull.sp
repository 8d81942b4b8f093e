* pa_stage transient load-pull at slow_hot, one load per run
.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 85
.param vdd=1.14 rload=18
.options method=gear reltol=1e-4
.include build/xschem/pa_stage.spice
.include spice/coil.spice

* supplies, bias and choke
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd}
Ibias vdd ibias 200u
Vdis dis 0 0
xchoke vcc out coil l=1.1n
xdut in out vdd 0 ibias dis rail rail rail pa_stage

* 12 ohm source with an amplitude staircase, DC blocked both sides
Vamp amp 0 pwl(STAIRCASE)
Bsrc src 0 v=v(amp)*sin(2*pi*5.2e9*time)
Rsrc src srcr 12
Cin srcr in 100p
Cout out ld 100p
Rload ld 0 {rload}

.control
set num_threads=1
tran 2p TSTOP 0 4p
MEASURES
.endc
.end
