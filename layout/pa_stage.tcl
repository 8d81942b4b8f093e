# pa_stage layout, run by `make layout`

# Device sizes (w and l in um, MOS w per finger)
array set size {
    npn_nx          10
    ballast_w       2      ballast_l       3.6
    feed_w          2      feed_l          2.05
    base_w          10     base_l          4
    replica_count   10     replica_pitch   7.6
    replica_ballast_w 1    replica_ballast_l 103
    replica_feed_w  5      replica_feed_l  17.4
    feedback_w      2      feedback_l      2.7
    feedback_cap    36.5
    zero_w          10     zero_l          7.7
    zero_cap        58
    sense_w         4      sense_l         2
    rail_cap        58
}
# RSB is wide because MSB carries a fifth of the sink
array set size {sink_bias_w 3.5 sink_bias_l 24.4}
set rail_cap_net BDRIVE

# name type finger_w l nf strip_pattern gate body; the strips take the
# pattern in turn, so MP holds MP1 (PG) interdigitated with MP2 (DRV).
# Every drawn finger is its own PSP103 instance after extraction, and those
# instances set the transient time, so the fingers are few and wide.
set mos_devices {}
lappend mos_devices MD1 nmos 10   0.13 2  {VSS IBIAS}  DIS   VSS
lappend mos_devices MN1 nmos 10   0.5  1  {VSS PG}     IBIAS VSS  ;# one finger of the full 10 um
# two PG fingers centred among eight DRV ones, so the 1:4 mirror keeps a common centroid
lappend mos_devices MP  pmos 37.5 0.3  10 {VDD DRV VDD DRV VDD PG VDD DRV VDD DRV} PG VDD
lappend mos_devices MSB nmos 14   1    1  {SB VSS}     SB    VSS  ;# MSK's finger, so the 1:5 ratio holds
lappend mos_devices MSK nmos 14   1    5  {VSS BDRIVE} SB    VSS  ;# 70 um in five fingers of MSB's width
lappend mos_devices MD2 nmos 4    0.13 1  {VSS BDRIVE} DIS   VSS  ;# one finger of the full 4 um
lappend mos_devices MPD nmos 0.3  10   1  {DIS VSS}    VDD   VSS

set top pa_stage
source [file join [file dirname [info script]] common.tcl]

export npn_array npn13G2 Nx=$size(npn_nx)
export ballast rsil w=$size(ballast_w)u,l=$size(ballast_l)u
export feed rppd w=$size(feed_w)u,l=$size(feed_l)u
export base rppd w=$size(base_w)u,l=$size(base_l)u
export replica_ballast rsil w=$size(replica_ballast_w)u,l=$size(replica_ballast_l)u
export replica_feed rppd w=$size(replica_feed_w)u,l=$size(replica_feed_l)u
export feedback rppd w=$size(feedback_w)u,l=$size(feedback_l)u
export feedback_cap cmim w=$size(feedback_cap)u,l=$size(feedback_cap)u
export zero rppd w=$size(zero_w)u,l=$size(zero_l)u
export zero_cap cmim w=$size(zero_cap)u,l=$size(zero_cap)u
export sink_bias rppd w=$size(sink_bias_w)u,l=$size(sink_bias_l)u
export sense rsil w=$size(sense_w)u,l=$size(sense_l)u
export rail_cap cmim w=$size(rail_cap)u,l=$size(rail_cap)u
export substrate ptap1 w=3u,l=3u
load $top -force
box 0 0 0 0

# Array row.  Each npn is turned a quarter so its emitter fingers run up
# its column: the collector stack covers the device, the ballast hangs below
# and the base resistors sit above.
# The centre gap holds the replica row, so the replica shares the array's
# temperature.
set pitch 11.0
set gap [expr {$size(replica_count) * $size(replica_pitch)}]
set centres {}
for {set k 3} {$k >= 0} {incr k -1} {lappend centres [expr {-($gap / 2 + $pitch / 2 + $k * $pitch)}]}
for {set k 0} {$k <= 3} {incr k} {lappend centres [expr {$gap / 2 + $pitch / 2 + $k * $pitch}]}

set ballast_y [expr {-6.0 - $size(ballast_l)}]
set top_y 21.0
set feed_y [expr {$top_y + 0.61}]
set in_bus_y [expr {$top_y + 5.0}]
set feed_bus_y [expr {$top_y + 8.0}]
set ibias_y [expr {$top_y + 12.0}]

set i 0
foreach cx $centres {
    incr i
    place npn_array Q$i $cx 0 270

    # collector strip up to a TopMetal2 pad over the device
    for {set y 0.0} {$y <= 16.8} {set y [expr {$y + 0.6}]} {
        cut cut1 [expr {$cx - 1.24}] $y
        cut cut2 [expr {$cx - 1.24}] $y
    }
    rect metal2 [expr {$cx - 1.46}] -0.925 [expr {$cx - 1.02}] 17.575
    rect metal3 [expr {$cx - 3.3}] -0.9 [expr {$cx + 3.1}] 17.5
    vias 3 7 [expr {$cx - 3.0}] -0.5 [expr {$cx + 2.8}] 17.0

    # emitter down to its ballast
    place ballast RE$i [expr {$cx - $size(ballast_w) / 2.0}] $ballast_y
    set pad_bottom [expr {$ballast_y + $size(ballast_l) + 0.07}]
    rect metal1 [expr {$cx - 0.98}] $pad_bottom [expr {$cx + 0.98}] -5.5
    # Head array sized for 10.3 mA a device at the 11 dBm step at fast_hot, at 0.4 mA a Via1 cut
    rect metal1 [expr {$cx - 1.5}] -5.6 [expr {$cx + 1.5}] -2.5
    rect metal2 [expr {$cx - 0.77}] -6.0 [expr {$cx + 0.785}] -0.925
    rect metal2 [expr {$cx - 1.5}] -5.6 [expr {$cx + 1.5}] -2.5
    vias 1 2 [expr {$cx - 1.3}] -5.45 [expr {$cx + 1.3}] -2.65
    pin E$i metal2 $cx -3.0

    # ballast foot up to TopMetal1
    # Each Via1 to Via4 cut is about 9 ohm, so the foot and head arrays are
    # made as large as the column allows to keep them well under the ballast.
    rect metal1 [expr {$cx - 0.98}] [expr {$ballast_y - 0.6}] [expr {$cx + 0.98}] [expr {$ballast_y - 0.07}]
    rect metal1 [expr {$cx - 1.8}] [expr {$ballast_y - 5.7}] [expr {$cx + 1.8}] [expr {$ballast_y - 0.55}]
    vias 1 6 [expr {$cx - 1.6}] [expr {$ballast_y - 5.5}] [expr {$cx + 1.6}] [expr {$ballast_y - 0.7}]

    # base strip up to its two resistors
    place feed RF$i [expr {$cx - 2.4}] $feed_y
    place base RB$i [expr {$cx + 5.0}] $top_y 270
    rect metal1 [expr {$cx + 1.02}] 17.5 [expr {$cx + 1.26}] [expr {$top_y - 0.3}]
    rect metal1 [expr {$cx - 2.38}] [expr {$top_y - 0.9}] [expr {$cx + 1.26}] [expr {$top_y - 0.3}]
    rect metal1 [expr {$cx + 0.57}] [expr {$top_y - 0.9}] [expr {$cx + 0.87}] [expr {$top_y + 0.5}]
    rect metal1 [expr {$cx - 2.38}] [expr {$top_y - 0.9}] [expr {$cx - 0.42}] [expr {$feed_y - 0.13}]
    pin B$i metal1 [expr {$cx + 1.14}] 19.0

    # base resistor to the IN bus, feed resistor to the BFEED bus
    rect metal1 [expr {$cx + 5.13}] [expr {$in_bus_y - 0.75}] [expr {$cx + 6.6}] [expr {$in_bus_y + 0.75}]
    vias 1 4 [expr {$cx + 5.7}] [expr {$in_bus_y - 0.6}] [expr {$cx + 6.5}] [expr {$in_bus_y + 0.6}]
    rect metal1 [expr {$cx - 2.38}] [expr {$feed_y + $size(feed_l) + 0.13}] [expr {$cx - 0.42}] [expr {$feed_bus_y + 0.6}]
    vias 1 3 [expr {$cx - 2.3}] [expr {$feed_bus_y - 0.5}] [expr {$cx - 0.5}] [expr {$feed_bus_y + 0.5}]
}

set row_left [expr {[lindex $centres 0] - 8.0}]
set row_right [expr {[lindex $centres end] + 8.0}]
hwire metal3 $row_left [expr {$row_right + 3.0}] $feed_bus_y 1.4

# Replica units at the centre of the row, turned like the array, each with
# its ballast hanging below.  Collectors join on a Metal2 bar and bases on a
# Metal1 bar above the units.
set replica_ballast_y [expr {-6.0 - $size(replica_ballast_l)}]
set replica_centres {}
for {set k 0} {$k < $size(replica_count)} {incr k} {
    lappend replica_centres [expr {($k - ($size(replica_count) - 1) / 2.0) * $size(replica_pitch)}]
}
set replica_base_y 2.5
set replica_collector_y 3.8
set k 0
foreach cx $replica_centres {
    incr k
    place npn13G2 QR$k $cx 0 270

    # collector and base up to their bars
    foreach y {-0.5 0.1} {cut cut1 [expr {$cx - 1.13}] $y 1}
    rect metal2 [expr {$cx - 1.25}] -0.925 [expr {$cx - 1.01}] 0.925
    rect metal2 [expr {$cx - 1.7}] 0.6 [expr {$cx - 1.0}] [expr {$replica_collector_y + 0.4}]
    rect metal1 [expr {$cx + 1.02}] 0.9 [expr {$cx + 1.26}] [expr {$replica_base_y + 0.3}]

    # emitter down to its ballast
    place replica_ballast RR$k [expr {$cx - $size(replica_ballast_w) / 2.0}] $replica_ballast_y
    rect metal1 [expr {$cx - 0.48}] [expr {$replica_ballast_y + $size(replica_ballast_l) + 0.07}] [expr {$cx + 0.48}] -4.6
    rect metal2 [expr {$cx - 0.77}] -5.6 [expr {$cx + 0.785}] -0.925
    vias 1 2 [expr {$cx - 0.4}] -5.5 [expr {$cx + 0.4}] -4.75
    pin ER$k metal2 $cx -3.0
}
set replica_left [expr {[lindex $replica_centres 0] - 1.7}]
set replica_right [expr {[lindex $replica_centres end] + 1.26}]
hwire metal1 $replica_left $replica_right $replica_base_y 0.6
hwire metal2 $replica_left $replica_right $replica_collector_y 0.8
pin BR metal1 [expr {[lindex $replica_centres 0] + 1.14}] 1.5

# ballast feet on one Metal1 bar, tied to the substrate tap under the trunk
set replica_foot_y [expr {$replica_ballast_y - 1.1}]
rect metal1 [expr {$replica_left - 0.5}] [expr {$replica_foot_y - 1.0}] [expr {$replica_right + 0.5}] [expr {$replica_ballast_y - 0.07}]
vwire metal1 0 [expr {$replica_foot_y - 1.0}] -77.5 2.0

# collector bar up to the IBIAS bus
vwire metal2 0 [expr {$replica_collector_y - 0.4}] [expr {$ibias_y + 0.5}] 0.7
vias 2 3 -0.35 [expr {$ibias_y - 0.45}] 0.35 [expr {$ibias_y + 0.45}]
set ibias_x [expr {$row_right + 10.0}]
hwire metal3 -0.35 [expr {$ibias_x + 0.35}] $ibias_y 1.0

# replica feed from the base bar, head up to Metal3 below the IN bus
set replica_feed_x 2.0
set replica_feed_y 5.5
place replica_feed RFR $replica_feed_x $replica_feed_y
set replica_feed_right [expr {$replica_feed_x + $size(replica_feed_w) - 0.02}]
rect metal1 [expr {$replica_feed_x + 0.02}] [expr {$replica_base_y - 0.3}] $replica_feed_right [expr {$replica_feed_y - 0.13}]
set replica_head [expr {$replica_feed_y + $size(replica_feed_l) + 0.13}]
set replica_via_y [expr {$replica_head + 0.87}]
rect metal1 [expr {$replica_feed_x + 0.02}] $replica_head $replica_feed_right $replica_via_y
vias 1 3 [expr {$replica_feed_x + 0.5}] [expr {$replica_via_y - 0.4}] [expr {$replica_feed_right - 0.5}] [expr {$replica_via_y + 0.4}]

# Straps.  The collector tree on TopMetal2 above the row and the emitter
# return tree on TopMetal1 below it are binary trees fed from the middle, so
# every device sees the same path.  One branch at each level (um):
#
#   level                collector (TM2)         emitter return (TM1)     branches
#                        length      width       length      width
#   finger and level 3   4.1 + 5.5   4           3.7 + 5.5   3, 4         8
#   riser and level 2    7.0 + 11    6           6.8 + 11    6            4
#   riser and level 1    10 + 60     10          9.8 + 60    10           2
#
# Seen from OUT or from VSS, the branches of a level are in parallel:
#   R = sheet resistance x sum over levels of (squares of one branch / branches)
#   L = 1 pH/um x sum over levels of (length of one branch / branches)
# With 11 mohm/sq for TopMetal2 and 18 mohm/sq for TopMetal1 the collector
# strap is 50 mohm and 41 pH, the emitter return 82 mohm and 41 pH.  Each
# device's own path is about 97 um long, most of it the level-1 run across
# the replica row.  Via stacks and the pads over the
# devices are not counted.  The script prints the same sums when it runs.
proc strap {name sheet edge widths levels} {
    global centres
    lassign $widths w_finger w_level3 w_level2 w_level1
    lassign $levels y3 y2 y1
    set half3 [expr {([lindex $centres 5] - [lindex $centres 4]) / 2.0}]
    set half2 [expr {(([lindex $centres 6] + [lindex $centres 7]) - ([lindex $centres 4] + [lindex $centres 5])) / 4.0}]
    set half1 [expr {([lindex $centres 4] + [lindex $centres 7]) / 2.0}]
    set branches [list \
        [list [expr {abs($y3 - $edge)}] $w_finger 8] [list $half3 $w_level3 8] \
        [list [expr {abs($y2 - $y3)}] $w_level2 4] [list $half2 $w_level2 4] \
        [list [expr {abs($y1 - $y2)}] $w_level1 2] [list $half1 $w_level1 2]]
    set squares 0.0
    set length 0.0
    set path 0.0
    foreach branch $branches {
        lassign $branch piece width count
        set squares [expr {$squares + $piece / $width / $count}]
        set length [expr {$length + $piece / $count}]
        set path [expr {$path + $piece}]
    }
    puts [format "%s strap: %.1f mohm, %.1f pH, %.1f um a device" $name \
        [expr {$squares * $sheet}] $length $path]
}

# Collector tree on TopMetal2
proc tree {layer sign pad_edge widths levels} {
    global centres
    lassign $widths w_finger w_level3 w_level2 w_level1 w_trunk
    lassign $levels y3 y2 y1 y0
    foreach cx $centres {
        vwire $layer $cx $pad_edge [expr {$y3 + $sign * $w_finger / 2.0}] $w_finger
    }
    foreach side {-1 1} {
        set c0 [expr {$side * [lindex $centres 4]}]
        set c1 [expr {$side * [lindex $centres 5]}]
        set c2 [expr {$side * [lindex $centres 6]}]
        set c3 [expr {$side * [lindex $centres 7]}]
        set m01 [expr {($c0 + $c1) / 2.0}]
        set m23 [expr {($c2 + $c3) / 2.0}]
        set m03 [expr {($m01 + $m23) / 2.0}]
        hwire $layer [expr {$c0 - $side * $w_finger / 2.0}] [expr {$c1 + $side * $w_finger / 2.0}] $y3 $w_level3
        hwire $layer [expr {$c2 - $side * $w_finger / 2.0}] [expr {$c3 + $side * $w_finger / 2.0}] $y3 $w_level3
        vwire $layer $m01 $y3 $y2 $w_level2
        vwire $layer $m23 $y3 $y2 $w_level2
        hwire $layer [expr {$m01 - $side * $w_level2 / 2.0}] [expr {$m23 + $side * $w_level2 / 2.0}] $y2 $w_level2
        vwire $layer $m03 $y2 $y1 $w_level1
    }
    set m03 [expr {([lindex $centres 4] + [lindex $centres 7]) / 2.0}]
    hwire $layer [expr {-$m03 - $w_level1 / 2.0}] [expr {$m03 + $w_level1 / 2.0}] $y1 $w_level1
    vwire $layer 0 $y1 $y0 $w_trunk
}

tree metal7 1 16.5 {4 4 6 10 4} {21.2 28.2 38.2 52.5}
pin OUT metal7 0 38.2
strap collector 11.0 17.06 {4 4 6 10} {21.2 28.2 38.2}

# Emitter return tree on TopMetal1, VSS at its middle
set foot_edge [expr {$ballast_y - 2.0}]
tree metal6 -1 $foot_edge {3 4 6 10 14} {-16.4 -23.2 -33.0 -80}
pin VSS metal6 0 -33.0
strap emitter 18.0 [expr {$ballast_y - 3.1}] {3 4 6 10} {-16.4 -23.2 -33.0}
place substrate TAP -1.5 -79.5
vias 1 6 -1.1 -79.1 1.1 -76.9

# Feedback pair at the left end
set feedback_cap_x [expr {$row_left - 45.0}]
place feedback_cap CFB $feedback_cap_x 0.0
set cap_right [expr {$feedback_cap_x + $size(feedback_cap)}]
rect metal5 $cap_right [expr {$in_bus_y - 1.2}] [expr {$cap_right + 8.0}] [expr {$in_bus_y + 1.2}]
vias 4 5 [expr {$cap_right + 3.0}] [expr {$in_bus_y - 0.6}] [expr {$cap_right + 7.0}] [expr {$in_bus_y + 0.6}]
hwire metal4 [expr {$cap_right + 2.5}] [expr {$row_right - 2.0}] $in_bus_y 1.4
pin IN metal4 [expr {$row_left - 2.0}] $in_bus_y

set feedback_x [expr {$cap_right + 3.0}]
set feedback_y [expr {$size(feedback_cap) + 0.5}]
place feedback RFB $feedback_x $feedback_y
set fb_left [expr {$feedback_x + 0.02}]
set fb_right [expr {$feedback_x + $size(feedback_w) - 0.02}]
rect metal1 $fb_left [expr {$feedback_y - 2.4}] $fb_right [expr {$feedback_y - 0.13}]
vias 1 6 [expr {$fb_left + 0.13}] [expr {$feedback_y - 2.2}] [expr {$fb_right - 0.13}] [expr {$feedback_y - 0.5}]
rect metal6 [expr {$cap_right - 3.0}] [expr {$feedback_y - 4.0}] [expr {$fb_right + 0.45}] [expr {$feedback_y - 0.05}]
pin FB metal6 [expr {$cap_right + 1.0}] [expr {$feedback_y - 2.0}]
set fb_top [expr {$feedback_y + $size(feedback_l) + 0.13}]
rect metal1 [expr {$feedback_x - 1.2}] $fb_top [expr {$feedback_x + $size(feedback_w) + 1.2}] [expr {$fb_top + 4.6}]
vias 1 7 [expr {$feedback_x - 1.05}] [expr {$fb_top + 0.3}] [expr {$feedback_x + $size(feedback_w) + 1.05}] [expr {$fb_top + 4.45}]
# 5 um clear of the collector tree's top level, which runs over 50 um
vwire metal7 [expr {$feedback_x + $size(feedback_w) / 2.0}] [expr {$fb_top + 0.3}] 52.5 4.0
hwire metal7 [expr {$feedback_x - 1.0}] 0 50.5 4.0

# Bias block tracks on Metal4
set bias_x [expr {$row_right + 40.0}]
set bias_row_y -15.0
array set track {VSS -19.5 VDD -22.0 PG -23.8 IBIAS -25.6 BDRIVE -27.4 SB -29.2 DIS -31.0 ZC -32.8 DRV -34.6}
set track_left [expr {$row_right + 5.0}]
set track_right [expr {$bias_x + 175.0}]
foreach net [array names track] {
    set width 1.0
    if {$net eq "VSS"} {set width 2.6}
    hwire metal4 $track_left $track_right $track($net) $width
}
foreach net {VDD DIS BDRIVE IBIAS DRV PG SB ZC} {
    pin $net metal4 [expr {$track_right - 1.0}] $track($net)
}

# array nets into the tracks
pin BFEED metal3 [expr {$row_right + 2.0}] $feed_bus_y
drop 3 $ibias_x $ibias_y IBIAS

# The replica feed comes out as its own port, BSENSE, which the level above
# joins to BDRIVE (the loop bench breaks the loop there).  It must not hang
# from BFEED, which carries the bases' RF.  Its Metal3 run goes down beside the
# replica and along under the emitter tree to the BDRIVE track's end, clear of
# the IN bus and the collector stacks, and stops there without a via.
set replica_run_x [expr {$replica_feed_x + $size(replica_feed_w) / 2.0}]
set replica_run_w 0.5
vwire metal3 $replica_run_x [expr {$replica_via_y - 0.4}] [expr {$track(BDRIVE) - $replica_run_w / 2.0}] $replica_run_w
set replica_drop_x [expr {$track_left + 1.0}]
hwire metal3 [expr {$replica_run_x - $replica_run_w / 2.0}] [expr {$replica_drop_x + 0.4}] $track(BDRIVE) $replica_run_w
pin BSENSE metal3 $replica_drop_x $track(BDRIVE)

set x $bias_x
foreach {name type finger_w l nf pattern gate body} $mos_devices {
    set right [mos $name $type $finger_w $l $nf $pattern $gate $body $x $bias_row_y]
    set x [expr {$right + 8.0}]
}

# Bias resistors, feet on the tracks and heads dropped beside them
proc resistor {cell name w l x y foot_net head_net} {
    place $cell $name $x $y
    set left [expr {$x + 0.02}]
    set right [expr {$x + $w - 0.02}]
    set centre [expr {$x + $w / 2.0}]
    vwire metal1 $centre [expr {$y - 0.13}] [expr {$y - 1.2}] 1.0
    drop 1 $centre [expr {$y - 1.1}] $foot_net
    set head [expr {$y + $l + 0.13}]
    rect metal1 [expr {$centre - 0.5}] $head [expr {$centre + 0.5}] [expr {$head + 1.2}]
    vias 1 3 [expr {$centre - 0.35}] [expr {$head + 0.35}] [expr {$centre + 0.35}] [expr {$head + 1.05}]
    hwire metal3 [expr {$centre - 0.35}] [expr {$x + $w + 2.0}] [expr {$head + 0.7}] 0.7
    drop 3 [expr {$x + $w + 1.65}] [expr {$head + 0.7}] $head_net
}
resistor zero RZ $size(zero_w) $size(zero_l) [expr {$x + 1.0}] $bias_row_y IBIAS ZC
set x [expr {$x + $size(zero_w) + 6.0}]
resistor sink_bias RSB $size(sink_bias_w) $size(sink_bias_l) [expr {$x + 1.0}] $bias_row_y VDD SB
set x [expr {$x + $size(sink_bias_w) + 6.0}]
resistor sense RSNS $size(sense_w) $size(sense_l) [expr {$x + 1.0}] $bias_row_y DRV BDRIVE
set bias_right [expr {$x + $size(sense_w) + 6.0}]

# Rail capacitors two by two under the emitter tree, either side of its
# trunk.  Their bottom plates form one Metal5 sheet tied to the trunk; the top
# plates join on a TopMetal1 bar between the two rows, which runs on to BDRIVE.
set rail_top -41.0
set rail_span [expr {$size(rail_cap) + 1.2}]
set rail_left [expr {-9.6 - $size(rail_cap)}]
set rail_bottom [expr {$rail_top - 2 * $size(rail_cap) - 2.2}]
foreach name {CR1 CR2 CR3 CR4} x [list $rail_left 9.6 $rail_left 9.6] \
        y [list [expr {$rail_top - $size(rail_cap)}] [expr {$rail_top - $size(rail_cap)}] $rail_bottom $rail_bottom] {
    place rail_cap $name $x $y
}
set sheet_left [expr {$rail_left - 0.6}]
set sheet_right [expr {9.6 + $size(rail_cap) + 0.6}]
rect metal5 $sheet_left [expr {$rail_bottom - 0.6}] $sheet_right [expr {$rail_top + 0.6}]
vias 5 6 -5.0 [expr {$rail_top - 24.0}] 5.0 [expr {$rail_top - 18.0}]

set rail_bar_y [expr {$rail_top - $size(rail_cap) - 1.1}]
set rail_riser_x [expr {max($sheet_right + 4.0, $track_left + 4.0)}]
hwire metal6 [expr {$rail_left + 10.0}] [expr {$rail_riser_x + 1.5}] $rail_bar_y 2.8
vwire metal6 $rail_riser_x $rail_bar_y [expr {$track($rail_cap_net) + 1.0}] 3.0
vias 4 6 [expr {$rail_riser_x - 1.0}] [expr {$track($rail_cap_net) - 0.8}] [expr {$rail_riser_x + 1.0}] [expr {$track($rail_cap_net) + 0.8}]

# Metal5 from the sheet to the bias VSS track
set vss_riser_x [expr {$rail_riser_x + 4.0}]
rect metal5 [expr {$sheet_right - 1.0}] [expr {$rail_top - 3.0}] [expr {$vss_riser_x + 1.0}] [expr {$rail_top - 1.0}]
vwire metal5 $vss_riser_x [expr {$track(DRV) - 19.0}] [expr {$track(VSS) + 1.0}] 2.0
vias 4 5 [expr {$vss_riser_x - 0.8}] [expr {$track(VSS) - 1.0}] [expr {$vss_riser_x + 0.8}] [expr {$track(VSS) + 1.0}]

# Compensation capacitor under the tracks
set zero_x [expr {$bias_x + 5.0}]
set zero_top [expr {$track(DRV) - 7.0}]
set zero_span [expr {$size(zero_cap) + 2.2}]
rect metal5 [expr {$vss_riser_x - 1.0}] [expr {$track(DRV) - 19.0}] [expr {$zero_x + $zero_span + 1.0}] [expr {$track(DRV) - 15.0}]
foreach name {CZ1 CZ2} x [list $zero_x [expr {$zero_x + $zero_span}]] {
    place zero_cap $name $x [expr {$zero_top - $size(zero_cap)}]
    rect metal6 [expr {$x + 10.0}] [expr {$zero_top - 1.0}] [expr {$x + 12.0}] [expr {$track(ZC) + 1.0}]
    vias 4 6 [expr {$x + 10.1}] [expr {$track(ZC) - 0.8}] [expr {$x + 11.9}] [expr {$track(ZC) + 0.8}]
}

if {$bias_right > $track_right} {
    error "bias block ends at $bias_right, past the tracks at $track_right"
}

gds write $build/pa_stage.gds
puts "pa_stage written, $cut_count cuts, bias block ends at $bias_right"
quit -noprompt
