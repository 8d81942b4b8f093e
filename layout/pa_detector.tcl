# pa_detector layout, run by `make layout`

# Device sizes (w and l in um)
array set size {
    feed_w      0.5     feed_l      96
    couple_cap  4.08
    divide_cap  4.19
    hold_cap    14.1
}

# name type finger_w l nf strip_pattern gate body
set mos_devices {}
lappend mos_devices M2 nmos 4 1 1 {VDET VSS}   IBIAS VSS
lappend mos_devices M1 nmos 5 1 4 {VSS IBIAS}  IBIAS VSS
lappend mos_devices M3 nmos 4 1 1 {VSS VREF}   IBIAS VSS
lappend mos_devices M4 nmos 4 1 1 {VSS PB}     IBIAS VSS
lappend mos_devices M5 pmos 4 1 2 {VDD PB}     PB    VDD
lappend mos_devices M6 pmos 4 1 2 {VDD VB}     PB    VDD

set top pa_detector
source [file join [file dirname [info script]] common.tcl]

export feed rppd w=$size(feed_w)u,l=$size(feed_l)u
export couple_cap cmim w=$size(couple_cap)u,l=$size(couple_cap)u
export divide_cap cmim w=$size(divide_cap)u,l=$size(divide_cap)u
export hold_cap cmim w=$size(hold_cap)u,l=$size(hold_cap)u
export substrate ptap1 w=3u,l=3u
load $top -force
box 0 0 0 0

# Tracks under the MOS row on Metal4
set row_y 0.0
set track_left -29.0
set track_right 61.0
array set track {VSS -4.5 VDD -7.2 IBIAS -9.0 PB -10.8 VB -12.6 VDET -14.4 VREF -16.2}
foreach net [array names track] {
    set width 1.0
    if {$net eq "VSS"} {set width 2.6}
    hwire metal4 $track_left $track_right $track($net) $width
}
foreach net {VDD IBIAS VDET VREF PB} {
    pin $net metal4 [expr {$track_left + 1.0}] $track($net)
}

# MOS row.  M1 sits on the axis with the sinks M2 and M3 at equal
# distances either side; the VB mirror M4 to M6 follows on the replica side.
array set mos_x {M2 -13.75 M1 -3.27 M3 11.35 M4 26.0 M5 36.48 M6 48.34}
foreach {name type finger_w l nf pattern gate body} $mos_devices {
    mos $name $type $finger_w $l $nf $pattern $gate $body $mos_x($name) $row_y
}

# VSS spine up the axis on Metal5, with the substrate tap at the tracks' end
vwire metal5 0 [expr {$track(VSS) - 1.3}] 103.0 2.0
vias 4 5 -0.8 [expr {$track(VSS) - 0.8}] 0.8 [expr {$track(VSS) + 0.8}]
place substrate TAP -28.0 -6.0
vias 1 4 -27.4 -5.4 -25.6 -3.6
pin VSS metal4 -26.5 $track(VSS)

# VSS bar along the top on Metal5: the hold and divider capacitors' bottom
# plates and the head of R3
rect metal5 -37.6 101.0 71.25 103.0

# Detector (side -1) and replica (side 1), mirrored about the axis.  From
# the RF edge down: coupling and divider capacitors, follower, hold
# capacitor beside it, base feed down to the VB bus over the MOS row.
set feed_y 14.0
set q_y 108.0
set cap_y 116.5
set hold_y 101.0
array set branch {-1 {Q1 C1 C2 R1 C3 DB VDET} 1 {Q2 C4 C5 R2 C6 RB VREF}}
foreach side {-1 1} {
    lassign $branch($side) q couple divide feed hold base emitter

    # u is the distance from the axis
    proc at {u} "expr {$side * \$u}"
    proc span {layer u1 y1 u2 y2} {
        rect $layer [at $u1] $y1 [at $u2] $y2
    }
    proc stack {from to u1 y1 u2 y2} {
        set x1 [at $u1]
        set x2 [at $u2]
        vias $from $to [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
    }

    # devices
    place npn13G2 $q [at 8.0] $q_y 180
    set feed_x [expr {$side < 0 ? -3.0 : 2.5}]
    place feed $feed $feed_x $feed_y
    place couple_cap $couple [expr {[at 8.0] - $size(couple_cap) / 2.0}] $cap_y
    place divide_cap $divide [expr {[at 14.8] - $size(divide_cap) / 2.0}] $cap_y
    set hold_x [expr {$side < 0 ? -37.0 : 22.9}]
    place hold_cap $hold $hold_x $hold_y

    # base node: follower base, feed head, coupling bottom plate (Metal5)
    # and divider top plate (TopMetal1)
    span metal1 7.5 109.0 8.5 112.2
    span metal1 2.25 [expr {$feed_y + $size(feed_l) + 0.13}] 3.25 111.6
    span metal1 2.25 111.0 8.5 111.6
    stack 1 6 7.5 112.2 8.5 113.2
    span metal5 7.44 112.14 8.56 [expr {$cap_y - 0.5}]
    span metal6 7.05 111.75 15.7 113.65
    span metal6 13.9 111.75 15.7 [expr {$cap_y + 1.0}]
    pin $base metal1 [at 5.0] 111.3

    # divider bottom plate down to the VSS bar, and up to a TopVia1 pad
    # that takes the replica's coupling top plate
    span metal5 14.3 103.0 15.3 [expr {$cap_y - 0.5}]
    span metal5 13.8 [expr {$cap_y + $size(divide_cap)}] 15.8 124.5
    stack 5 6 14.3 123.0 15.3 124.0

    # coupling top plate up to the RF edge
    span metal6 7.0 [expr {$cap_y + 2.5}] 9.0 126.0

    # emitter to the hold capacitor's top plate and down to its track
    span metal2 8.9 107.4 21.06 108.6
    stack 2 6 20.0 107.5 21.0 108.5
    span metal6 19.55 107.05 23.3 108.95
    drop 3 [at 20.5] 108.0 $emitter

    # collector to the VDD run on Metal4
    span metal1 7.5 104.1 8.5 [expr {$q_y - 1.01}]
    stack 1 4 7.6 104.2 8.4 105.0

    # feed foot to the VB bus on Metal2
    span metal1 2.25 11.4 3.25 [expr {$feed_y - 0.13}]
    stack 1 2 2.4 11.6 3.1 12.4
}
pin RF metal6 -8.0 125.5

# The replica's coupling capacitor has VSS on its top plate
hwire metal6 7.0 15.75 124.5 1.8

# VDD run from the collectors to the bias block's riser
hwire metal4 -8.46 56.85 104.6 1.0
vias 3 4 56.15 104.15 56.85 105.05
drop 3 56.5 104.6 VDD

# VB bus from the feed feet to Q3 and down to its track
hwire metal2 -3.3 63.6 12.0 1.0
pin VB metal2 -1.5 12.0
vias 2 3 59.15 11.6 59.85 12.4
drop 3 59.5 12.0 VB

# VB bias: Q3 as a diode on VB with R3 from its emitter (EB) to the VSS bar
set q3_x 65.0
set q3_y 20.0
place npn13G2 Q3 $q3_x $q3_y
rect metal1 62.6 [expr {$q3_y - 1.26}] [expr {$q3_x - 0.7}] [expr {$q3_y - 1.02}]
rect metal1 62.6 [expr {$q3_y + 1.01}] [expr {$q3_x - 0.7}] [expr {$q3_y + 1.25}]
rect metal1 62.6 11.4 63.6 [expr {$q3_y + 1.25}]
vias 1 2 62.75 11.6 63.45 12.4

set r3_x 70.0
set r3_y 24.0
place feed R3 $r3_x $r3_y
rect metal2 [expr {$q3_x - 0.5}] [expr {$q3_y - 0.6}] 70.91 [expr {$q3_y + 0.6}]
rect metal1 69.75 [expr {$q3_y - 0.7}] 70.75 [expr {$r3_y - 0.13}]
vias 1 2 69.9 [expr {$q3_y - 0.5}] 70.6 [expr {$q3_y + 0.5}]
set r3_head [expr {$r3_y + $size(feed_l) + 0.13}]
rect metal1 69.75 $r3_head 70.75 [expr {$r3_head + 1.5}]
vias 1 5 69.9 [expr {$r3_head + 0.5}] 70.6 [expr {$r3_head + 1.3}]
rect metal5 69.25 101.0 71.25 [expr {$r3_head + 1.36}]

gds write $build/pa_detector.gds
puts "pa_detector written, $cut_count cuts"
quit -noprompt
