Wilkinson splitter and combiner alone between resistive ports
* Run from build/design by design/dividers.py, which swaps the cap_typ line for each corner.

.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../spice/coil.spice
.include ../../benches/supply.inc
.include ../../build/xschem/wilkinson_split.spice
.include ../../build/xschem/wilkinson_combine.spice
.include ../../build/xschem/collector_feed.spice

* splitter, ports 1 to 3, at the 25 ohm real part that the stage bench takes for its source
V1 sin 0 dc 0 ac 1 portnum 1 z0 50
V2 sa 0 dc 0 ac 1 portnum 2 z0 25
V3 sb 0 dc 0 ac 1 portnum 3 z0 25
xsplit sin sa sb 0 wilkinson_split

* combiner with its collector feed, ports 4 to 6
* Cstage stands in for the stage output capacitance that the combiner's branch-side C assumes.
V4 ca 0 dc 0 ac 1 portnum 4 z0 18
V5 cb 0 dc 0 ac 1 portnum 5 z0 18
V6 cout 0 dc 0 ac 1 portnum 6 z0 50
Cstagea ca 0 0.3p
Cstageb cb 0 0.3p
xcombine ca cb cout 0 wilkinson_combine
xfeed vcc ca cb 0 collector_feed
xlead supply vcc supply_lead
Vsupply supply 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 5 5.15g 5.35g
wrdata dividers_sp.txt s_1_1 s_2_1 s_3_1 s_2_2 s_3_2 s_3_3 s_4_4 s_5_5 s_5_4 s_6_4 s_6_5 s_6_6
.endc
.end
