# pa_reference layout, run by `make layout`

# Branch mirrors.  The rows list their drain strips from left to right (A
# for IA, B for IB, - for a strip tied to VDD), with a VDD strip between
# neighbours, so an inner drain strip feeds two fingers and an end one feeds
# one.  B at both ends and A and B alternating puts IA and IB on one
# centroid with ten fingers each.  The end dummies repeat the end strip's
# net on their far side, so they carry no current.
array set size {
    finger_w 16  finger_l 0.5
    ptat_resistor_l 23.3  ctat_resistor_l 95.8
    idet_w 1.32  idet_half_w 0.66
}
set ptat_drains [list B {*}[lrepeat 5 A B]]
set ctat_drains [list B {*}[lrepeat 5 A B]]

# Strip nets of a mirror row from its drain list
proc mirror_strips {drains} {
    set nets {}
    foreach drain $drains {
        lappend nets [dict get {A IA B IB - VDD} $drain]
    }
    set strips [list [lindex $nets 0]]
    foreach net $nets {
        lappend strips $net VDD
    }
    lset strips end [lindex $nets end]
    return $strips
}
set ptat_strips [mirror_strips $ptat_drains]
set ctat_strips [mirror_strips $ctat_drains]

# name type finger_w l nf strip_pattern gate body
set core_devices {}
lappend core_devices M3  pmos $size(finger_w) $size(finger_l) 1 {VDD PTAT} PTAT VDD
lappend core_devices M4  pmos $size(finger_w) $size(finger_l) 1 {VDD CTAT} PTAT VDD
lappend core_devices M5  pmos $size(finger_w) $size(finger_l) 1 {VDD BASE} CTAT VDD
lappend core_devices M13 pmos 4    1  1 {VDD KICK} PTAT VDD
lappend core_devices M14 pmos 10   1  1 {VDD BASE} KICK VDD
lappend core_devices M12 nmos 0.3  20 1 {KICK VSS} VDD  VSS
set mirror_devices {}
lappend mirror_devices MPTAT pmos $size(finger_w) $size(finger_l) [expr {[llength $ptat_strips] - 1}] $ptat_strips PTAT VDD
lappend mirror_devices MCTAT pmos $size(finger_w) $size(finger_l) [expr {[llength $ctat_strips] - 1}] $ctat_strips CTAT VDD
# M11 in two halves either side of M10, so the IDET pair shares a centroid
lappend mirror_devices M11A  pmos $size(idet_half_w) $size(finger_l) 2 {VDD VDD IDET} CTAT VDD
lappend mirror_devices M10   pmos $size(idet_w)      $size(finger_l) 1 {VDD IDET}     PTAT VDD
lappend mirror_devices M11B  pmos $size(idet_half_w) $size(finger_l) 2 {IDET VDD VDD} CTAT VDD

set top pa_reference
source [file join [file dirname [info script]] common.tcl]

export q2_array npn13G2 Nx=8
export ptat_resistor rppd w=8u,l=$size(ptat_resistor_l)u
export ctat_resistor rppd w=4u,l=$size(ctat_resistor_l)u
export zero_resistor rppd w=1u,l=7u
export miller_cap cmim w=73.05u,l=73.05u
export decoupling_cap cmim w=58u,l=58u
export damping rsil w=2u,l=5.6u
export substrate ptap1 w=3u,l=3u
load $top -force
box 0 0 0 0

# Metal4 tracks under the MOS row, drawn once the row's length is known
array set track {VDD -5.5 IA -8.0 IB -10.0 IDET -12.0 PTAT -14.0 CTAT -16.0 KICK -18.0 BASE -20.0 VSS -23.0}

# MOS row, core and start-up on the left, mirrors on the right.  The
# metal3 drops of each device sit within 4.5 um of its ends and its body
# drop at its centre, so the risers from below must keep out of those bands.
set keep_out {}
set x 10.0
foreach group {core mirror} {
    if {$group eq "mirror"} {
        set x [expr {$x + 8.0}]
        set mirror_left $x
    }
    foreach {name type finger_w l nf pattern gate body} [set ${group}_devices] {
        set right [mos $name $type $finger_w $l $nf $pattern $gate $body $x 0.0]
        set centre [expr {($x + $right) / 2.0}]
        lappend keep_out [list [expr {$x - 4.6}] [expr {$x + 0.5}]] [list [expr {$right - 0.5}] [expr {$right + 2.0}]] \
            [list [expr {$centre - 0.8}] [expr {$centre + 0.8}]]
        set x [expr {$right + 8.0}]
    }
}
set track_left 0.0
set track_right [expr {max($x, 388.0)}]
foreach net [array names track] {
    set width 1.0
    if {$net eq "VDD"} {set width 2.0}
    if {$net eq "VSS"} {set width 2.6}
    hwire metal4 $track_left $track_right $track($net) $width
}
foreach net {VDD VSS IA IB IDET PTAT CTAT KICK BASE} {
    pin $net metal4 [expr {$track_left + 1.0}] $track($net)
}

# Riser on Metal3 from a terminal below up to its track
proc rise {x y_from net} {
    global track keep_out
    foreach band $keep_out {
        lassign $band left right
        if {$x + 0.35 > $left && $x - 0.35 < $right} {
            error "riser for $net at x = $x runs into a MOS drop band ($left to $right)"
        }
    }
    vwire metal3 $x $y_from $track($net) 0.7
    vias 3 4 [expr {$x - 0.35}] [expr {$track($net) - 0.45}] [expr {$x + 0.35}] [expr {$track($net) + 0.45}]
}

# Core HBTs.  Q1's collector and base come off its bars at the centre; the
# base riser runs over the device.  Q2's emitter comes down on Metal2 and
# crosses to R1 on Metal3.
set hbt_y -36.0
set q1_x 185.0
place npn13G2 Q1 $q1_x $hbt_y
rect metal1 [expr {$q1_x - 0.925}] [expr {$hbt_y + 1.01}] [expr {$q1_x + 0.925}] [expr {$hbt_y + 2.4}]
vias 1 3 [expr {$q1_x - 0.4}] [expr {$hbt_y + 1.6}] [expr {$q1_x + 0.4}] [expr {$hbt_y + 2.2}]
rise $q1_x [expr {$hbt_y + 1.9}] PTAT
rect metal1 [expr {$q1_x - 0.975}] [expr {$hbt_y - 2.6}] [expr {$q1_x + 0.975}] [expr {$hbt_y - 1.02}]
vias 1 3 [expr {$q1_x - 0.4}] [expr {$hbt_y - 2.4}] [expr {$q1_x + 0.4}] [expr {$hbt_y - 1.8}]
hwire metal3 [expr {$q1_x - 2.85}] [expr {$q1_x + 0.4}] [expr {$hbt_y - 2.1}] 0.7
rise [expr {$q1_x - 2.5}] [expr {$hbt_y - 2.1}] BASE
hwire metal2 $q1_x [expr {$q1_x + 3.4}] $hbt_y 0.8
vias 2 3 [expr {$q1_x + 2.65}] [expr {$hbt_y - 0.3}] [expr {$q1_x + 3.35}] [expr {$hbt_y + 0.3}]
rise [expr {$q1_x + 3.0}] $hbt_y VSS
pin PTAT metal1 $q1_x [expr {$hbt_y + 1.13}]

set q2_x 140.0
place q2_array Q2 $q2_x $hbt_y
rect metal1 [expr {$q2_x + 3.5}] [expr {$hbt_y + 1.02}] [expr {$q2_x + 4.5}] [expr {$hbt_y + 2.4}]
vias 1 3 [expr {$q2_x + 3.6}] [expr {$hbt_y + 1.6}] [expr {$q2_x + 4.4}] [expr {$hbt_y + 2.2}]
rise [expr {$q2_x + 4.0}] [expr {$hbt_y + 1.9}] CTAT
rect metal1 [expr {$q2_x + 1.0}] [expr {$hbt_y - 2.6}] [expr {$q2_x + 2.0}] [expr {$hbt_y - 1.02}]
vias 1 3 [expr {$q2_x + 1.1}] [expr {$hbt_y - 2.4}] [expr {$q2_x + 1.9}] [expr {$hbt_y - 1.8}]
rise [expr {$q2_x + 1.5}] [expr {$hbt_y - 2.1}] BASE

# R1 beside the VSS spine, its head on Q2's emitter through Metal3 over the
# spine and its foot on the spine
set r1_x 119.0
set r1_y -80.0
place ptat_resistor R1 $r1_x $r1_y
set r1_head [expr {$r1_y + $size(ptat_resistor_l) + 0.13}]
set emit_y [expr {$r1_head + 0.7}]
rect metal1 [expr {$r1_x + 0.02}] $r1_head [expr {$r1_x + 7.98}] [expr {$r1_head + 1.4}]
vias 1 3 [expr {$r1_x + 3.6}] [expr {$emit_y - 0.4}] [expr {$r1_x + 4.4}] [expr {$emit_y + 0.4}]
hwire metal3 [expr {$r1_x + 3.6}] [expr {$q2_x + 8.4}] $emit_y 0.8
vwire metal2 [expr {$q2_x + 8.0}] [expr {$hbt_y + 0.5}] [expr {$emit_y - 0.4}] 1.6
vias 2 3 [expr {$q2_x + 7.6}] [expr {$emit_y - 0.3}] [expr {$q2_x + 8.4}] [expr {$emit_y + 0.3}]
pin EMIT metal2 [expr {$q2_x + 8.0}] [expr {$hbt_y - 3.0}]

# VSS spine on Metal2 beside the decoupling block, with the substrate tap
set spine_x 132.0
set channel_y -129.0
vwire metal2 $spine_x [expr {$channel_y - 0.75}] [expr {$track(VSS) + 0.5}] 1.2
vias 2 4 [expr {$spine_x - 0.4}] [expr {$track(VSS) - 0.9}] [expr {$spine_x + 0.4}] [expr {$track(VSS) + 0.9}]
rect metal1 [expr {$r1_x + 0.02}] [expr {$r1_y - 1.5}] [expr {$spine_x + 0.6}] [expr {$r1_y - 0.13}]
vias 1 2 [expr {$spine_x - 0.4}] [expr {$r1_y - 1.3}] [expr {$spine_x + 0.4}] [expr {$r1_y - 0.4}]
place substrate TAP [expr {$spine_x - 1.5}] -52.0
vias 1 2 [expr {$spine_x - 0.4}] -51.2 [expr {$spine_x + 0.4}] -49.8
pin VSS metal1 [expr {$spine_x - 1.0}] -50.5

# Miller capacitor in two squares at the left, under the core, since one
# MIM device may hold at most 5625 um2.  Their bottom plates join on Metal5
# and one TopMetal1 riser takes both top plates to CTAT.
set c1_w 73.05
set c1_x 5.0
set c1_top -61.7
set c1a_y [expr {$c1_top - $c1_w}]
set c1b_y [expr {$c1a_y - $c1_w - 1.8}]
place miller_cap C1A $c1_x $c1a_y
place miller_cap C1B $c1_x $c1b_y
rect metal5 [expr {$c1_x - 0.6}] [expr {$c1b_y + $c1_w}] [expr {$c1_x + $c1_w + 0.6}] $c1a_y
vwire metal6 40.0 [expr {$c1b_y + 1.0}] [expr {$track(CTAT) + 0.5}] 3.0
vias 4 6 38.8 [expr {$track(CTAT) - 0.4}] 41.2 [expr {$track(CTAT) + 0.4}]

set r3_x 75.0
set r3_y -55.0
place zero_resistor R3 $r3_x $r3_y
rect metal1 [expr {$r3_x - 0.5}] [expr {$r3_y - 2.6}] [expr {$r3_x + 1.5}] [expr {$r3_y - 0.13}]
vias 1 5 [expr {$r3_x - 0.3}] [expr {$r3_y - 2.4}] [expr {$r3_x + 1.3}] [expr {$r3_y - 1.0}]
rect metal5 [expr {$r3_x - 0.4}] [expr {$c1_top + 0.3}] [expr {$r3_x + 1.4}] [expr {$r3_y - 1.0}]
pin ZERO metal5 [expr {$r3_x + 0.5}] [expr {$r3_y - 4.0}]
set r3_head [expr {$r3_y + 7.0 + 0.13}]
rect metal1 [expr {$r3_x - 0.5}] $r3_head [expr {$r3_x + 1.5}] [expr {$r3_head + 1.4}]
vias 1 3 [expr {$r3_x + 0.1}] [expr {$r3_head + 0.3}] [expr {$r3_x + 0.9}] [expr {$r3_head + 1.1}]
rise [expr {$r3_x + 0.5}] [expr {$r3_head + 0.7}] BASE

# R2 beside C1, its own risers to BASE and VSS
set r2_x 113.0
set r2_y -180.0
place ctat_resistor R2 $r2_x $r2_y
set r2_head [expr {$r2_y + $size(ctat_resistor_l) + 0.13}]
rect metal1 [expr {$r2_x + 0.02}] $r2_head [expr {$r2_x + 3.98}] [expr {$r2_head + 1.4}]
vias 1 3 [expr {$r2_x + 2.6}] [expr {$r2_head + 0.3}] [expr {$r2_x + 3.4}] [expr {$r2_head + 1.1}]
rise [expr {$r2_x + 3.0}] [expr {$r2_head + 0.7}] BASE
rect metal1 [expr {$r2_x - 1.5}] [expr {$r2_y - 1.5}] [expr {$r2_x + 3.98}] [expr {$r2_y - 0.13}]
vias 1 3 [expr {$r2_x - 1.3}] [expr {$r2_y - 1.3}] [expr {$r2_x - 0.5}] [expr {$r2_y - 0.4}]
rise [expr {$r2_x - 0.9}] [expr {$r2_y - 0.85}] VSS

# VDD decoupling, two rows of four.  Row A holds CD1 to CD4 and row B CD5
# to CD8.  The damping resistors stand in the channel between the rows with
# their VSS ends on one Metal1 bar; the top plates join on TopMetal1 bars
# and a riser at the right up to the VDD track.
set cap_x 140.0
set cap_pitch 60.5
set row_a_y -120.0
set row_b_y -196.0
hwire metal1 [expr {$spine_x - 0.6}] [expr {$cap_x + 4 * $cap_pitch}] $channel_y 1.5
vias 1 2 [expr {$spine_x - 0.4}] [expr {$channel_y - 0.5}] [expr {$spine_x + 0.4}] [expr {$channel_y + 0.5}]
set damp 0
for {set k 0} {$k < 8} {incr k} {
    set row [expr {$k / 4}]
    set cx [expr {$cap_x + ($k % 4) * $cap_pitch}]
    set cy [expr {$row == 0 ? $row_a_y : $row_b_y}]
    place decoupling_cap CD[expr {$k + 1}] $cx $cy
    set mid [expr {$cx + 29.0}]
    if {$k < 2} {
        # plain decoupling, bottom plate on the VSS bar
        vias 1 5 [expr {$mid - 1.0}] [expr {$channel_y - 0.5}] [expr {$mid + 1.0}] [expr {$channel_y + 0.5}]
        rect metal5 [expr {$mid - 1.1}] [expr {$channel_y - 0.6}] [expr {$mid + 1.1}] [expr {$row_a_y - 0.3}]
        continue
    }
    incr damp
    if {$row == 0} {
        # head up to the bottom plate above, foot on the bar
        set ry [expr {$channel_y + 0.4}]
        place damping RD$damp [expr {$mid - 1.0}] $ry
        rect metal1 [expr {$mid - 0.98}] [expr {$ry + 5.67}] [expr {$mid + 0.98}] [expr {$ry + 7.6}]
        vias 1 5 [expr {$mid - 0.7}] [expr {$ry + 6.0}] [expr {$mid + 0.7}] [expr {$ry + 7.3}]
        rect metal5 [expr {$mid - 1.0}] [expr {$ry + 5.9}] [expr {$mid + 1.0}] [expr {$row_a_y - 0.3}]
    } else {
        # head on the bar, foot down to the bottom plate below
        set ry [expr {$channel_y - 6.5}]
        place damping RD$damp [expr {$mid - 1.0}] $ry
        rect metal1 [expr {$mid - 0.98}] [expr {$ry - 1.9}] [expr {$mid + 0.98}] [expr {$ry - 0.07}]
        vias 1 5 [expr {$mid - 0.7}] [expr {$ry - 1.6}] [expr {$mid + 0.7}] [expr {$ry - 0.3}]
        rect metal5 [expr {$mid - 1.0}] [expr {$row_b_y + 58.3}] [expr {$mid + 1.0}] [expr {$ry - 0.4}]
    }
}
set cap_right [expr {$cap_x + 3 * $cap_pitch + 58.0}]
hwire metal6 $cap_x [expr {$cap_right + 5.5}] [expr {$row_a_y + 58.0}] 4.0
hwire metal6 $cap_x [expr {$cap_right + 5.5}] $row_b_y 4.0
set vdd_riser_x [expr {$cap_right + 4.5}]
vwire metal6 $vdd_riser_x [expr {$row_b_y - 2.0}] [expr {$track(VDD) + 1.0}] 3.0
vias 4 6 [expr {$vdd_riser_x - 1.0}] [expr {$track(VDD) - 0.7}] [expr {$vdd_riser_x + 1.0}] [expr {$track(VDD) + 0.7}]

gds write $build/pa_reference.gds
puts "pa_reference written, $cut_count cuts, MOS row ends at $x"
quit -noprompt
