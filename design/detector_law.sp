* pa_detector law, settling and RF loading at 5.2 GHz
* Run from a folder two levels below the project root (build/design) with detector_law.corner.inc written for the corner (kit .lib lines, .param vdd, .temp).
.include detector_law.corner.inc
.include ../../build/xschem/pa_reference.spice
.include ../../build/xschem/pa_detector.spice
.options method=gear reltol=1e-4
.param fin=5.2e9 tstep=40n

* supply and the reference that biases the detector
Vdd vdd 0 {vdd}
Va ia 0 0.6
Vb ib 0 0.6
xref vdd 0 ia ib idet pa_reference

* RF power at the detector pin, in dBm, as a staircase: -5 to +17 dBm in 1 dB steps,
* then +5, +11, +5 dBm for the settling test. Each change ramps over 1 ns.
Vpow pow 0 pwl(0 -60 10n -60 11n -5 51n -5 52n -4 91n -4 92n -3 131n -3 132n -2 171n -2
+ 172n -1 211n -1 212n 0 251n 0 252n 1 291n 1 292n 2 331n 2 332n 3 371n 3 372n 4 411n 4
+ 412n 5 451n 5 452n 6 491n 6 492n 7 531n 7 532n 8 571n 8 572n 9 611n 9 612n 10 651n 10
+ 652n 11 691n 11 692n 12 731n 12 732n 13 771n 13 772n 14 811n 14 812n 15 851n 15
+ 852n 16 891n 16 892n 17 931n 17 932n 5 1031n 5 1032n 11 1131n 11 1132n 5 1231n 5)

* 50 ohm source whose available power equals the power delivered to the 50 ohm termination
Brf src 0 v=2*sqrt(2*50*1e-3*pwr(10, v(pow)/10))*sin(2*pi*fin*time)
Vac src srcac dc 0 ac 1
Rsource srcac rf 50
Rterm rf 0 50

xdet rf vdd 0 idet vdet vref pa_detector

.control
set num_threads=1

* loading: a bare termination would give exactly 0.5 at rf
op
ac lin 1 5.2e9 5.2e9
let loading_db = -20*log10(mag(v(rf))/0.5)
print loading_db

tran 2p 1231n
let level = v(vdet)-v(vref)
meas tran vref_v avg v(vref) from=5n to=10n
meas tran level0_mv avg level from=5n to=10n
let level0_mv = level0_mv*1000
print vref_v level0_mv

* law: last 10 ns of each step
let k = 0
while k < 23
  let t2 = 51e-9 + k*40e-9
  let t1 = t2 - 10e-9
  let p = k - 5
  meas tran lvl avg level from=$&t1 to=$&t2
  let level_mv = lvl*1000
  echo "p_dbm = $&p"
  print level_mv
  let k = k + 1
end

* junction stress at the +16 and +17 dBm steps
let vbe = v(xdet.db)-v(vdet)
meas tran vbe_min min vbe from=852n to=931n
print vbe_min

* settling after the steps to +11 dBm and back to +5 dBm: last time outside 5 mV of the final level (the hold ripple is about 3 mV peak to peak)
meas tran lvl5 avg level from=1021n to=1031n
meas tran lvl11 avg level from=1121n to=1131n
meas tran lvl5b avg level from=1221n to=1231n
let err_up = abs(level-lvl11)
let err_down = abs(level-lvl5b)
meas tran t_up when err_up=5m fall=last from=1031n to=1131n
meas tran t_down when err_down=5m fall=last from=1131n to=1231n
let settle_up_ns = (t_up-1031n)*1e9
let settle_down_ns = (t_down-1131n)*1e9
let drop_pct = 100*(1-lvl5/lvl11)
print settle_up_ns settle_down_ns drop_pct
.endc
.end
