* pa_reference output currents against corner and supply
* Run from a folder two levels below the project root (build/design) with reference_corners.corner.inc written for the corner (kit .lib lines, .param vdd, .temp).
.include reference_corners.corner.inc
.include ../../build/xschem/pa_reference.spice
.options method=gear reltol=1e-4
.param vsupply={vdd}

* supply ramp from zero, so every run also starts the reference
Vdd vdd 0 pwl(0 0 1u {vsupply})

* stage and detector bias pins held at their working voltages
Va ia 0 0.6
Vb ib 0 0.6
Vdet idet 0 0.5

xref vdd 0 ia ib idet pa_reference

.control
set num_threads=1
foreach supply 1.14 1.2 1.26
  alterparam vsupply=$supply
  reset
  tran 5n 6u
  meas tran ia find i(va) at=5.9u
  meas tran ib find i(vb) at=5.9u
  meas tran idet find i(vdet) at=5.9u
  meas tran start_us when i(va)=180u cross=1
  let ia_ua = ia*1e6
  let ib_ua = ib*1e6
  let idet_ua = idet*1e6
  let t90_us = start_us*1e6
  echo "vdd = $supply"
  print ia_ua ib_ua idet_ua t90_us
end
.endc
.end
