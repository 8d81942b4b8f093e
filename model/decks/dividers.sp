* model: splitter (50, 25, 25 ohm) and combiner (18, 18, 50 ohm) alone, S-parameters
.include @HEADER@
.include @NETLIST@

* splitter: ports 1 IN, 2 OUTA, 3 OUTB
V1 s1 0 dc 0 ac 1 portnum 1 z0 50
V2 s2 0 dc 0 ac 1 portnum 2 z0 25
V3 s3 0 dc 0 ac 1 portnum 3 z0 25
xsplit s1 s2 s3 0 wilkinson_split

* combiner: ports 4 INA, 5 INB, 6 OUT
V4 c1 0 dc 0 ac 1 portnum 4 z0 18
V5 c2 0 dc 0 ac 1 portnum 5 z0 18
V6 c3 0 dc 0 ac 1 portnum 6 z0 50
xcombine c1 c2 c3 0 wilkinson_combine

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 11 5.0e9 5.5e9
wrdata @OUTPUT@ s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3 s_4_4 s_4_5 s_4_6 s_5_4 s_5_5 s_5_6 s_6_4 s_6_5 s_6_6
.endc
.end
