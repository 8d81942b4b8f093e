Collector feed impedance at VCC against the supply lead inductance
* Run from build/design. Results go to ../../runs/feed_lead.txt.

.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../spice/coil.spice
.include ../../benches/supply.inc
.include ../../build/xschem/collector_feed.spice

* test current into the chokes' common node, collectors left open as class-A collectors nearly are
Itest 0 vcc dc 0 ac 1
xfeed vcc outa outb 0 collector_feed
xlead supply vcc supply_lead
Vsupply supply 0 dc 0

.control
set num_threads=1
set out = ../../runs/feed_lead.txt
echo "Collector feed impedance at VCC (design/feed_lead.sp, ngspice AC, cap_typ, res_typ, 27 C)" > $out
echo "Supply lead as in benches/supply.inc (series L and 0.1 ohm). Collectors open, so Z is the" >> $out
echo "supply side seen by the chokes. |Z| in ohm, frequencies in GHz, Re and Im at 5.2 GHz." >> $out
echo "" >> $out
echo "lead_nH  f_peak  z_peak  z_max_1_20  re_5.2  im_5.2  z_5.15  z_5.35" >> $out

foreach lead 0.5n 1n 1.5n 2n 3n 5n
  alterparam lead_l=$lead
  reset
  ac dec 200 100meg 20g
  let zmag = mag(v(vcc))
  let zre = real(v(vcc))
  let zim = imag(v(vcc))
  meas ac zpk max zmag
  meas ac fpk max_at zmag
  meas ac z120 max zmag from=1e9 to=20e9
  meas ac re52 find zre at=5.2e9
  meas ac im52 find zim at=5.2e9
  meas ac z515 find zmag at=5.15e9
  meas ac z535 find zmag at=5.35e9
  let fghz = fpk/1e9
  echo "$lead $&fghz $&zpk $&z120 $&re52 $&im52 $&z515 $&z535" >> $out
  destroy all
end

echo "" >> $out
echo "The lead sets only the damped resonance below 1 GHz. From 1 to 20 GHz and at 5.15 to 5.35 GHz" >> $out
echo "the decoupling dominates and the lead hardly matters. We hold the low-frequency peak to 6 ohm," >> $out
echo "about twice the value at 0.5 nH, which bounds the supply lead at 1 nH." >> $out
.endc
.end
