* pa_stage output resistance Re(1/Y22) with 12 ohm on IN
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.options method=gear reltol=1e-4
.include build/xschem/pa_stage.spice

* collector fed through a large ideal inductor, so Y22 is the stage alone
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd}
Ibias vdd ibias 200u
Vdis dis 0 0
Lfeed vcc out 1u
xdut in out vdd 0 ibias dis rail rail rail pa_stage

* 12 ohm on IN through a DC block, 1 A AC into OUT
Cin in inr 100p
Rsrc inr 0 12
Iout 0 out dc 0 ac 1

.control
set num_threads=1
op
ac lin 41 5.15e9 5.35e9
let zout = v(out)
print real(zout) imag(zout)
.endc
.end
