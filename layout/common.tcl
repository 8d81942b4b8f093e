# Setup and drawing procedures shared by the layout scripts; the caller sets `top`

set root [file normalize [file join [file dirname [info script]] ..]]
set build $root/build/layout
set cells $build/cells/$top
file mkdir $cells
set pdk $::env(PDK_ROOT)/ihp-sg13g2
set ::env(KLAYOUT_PATH) $pdk/libs.tech/klayout

# Cell export
# A cell is exported again only when its parameters change.
proc export {name pcell params} {
    global root cells
    set stamp $cells/$name.params
    set old ""
    if {[file exists $stamp] && [file exists $cells/$name.gds]} {
        set channel [open $stamp]
        set old [read -nonewline $channel]
        close $channel
    }
    if {$old ne "$pcell $params"} {
        exec klayout -zz -r $root/layout/cells.py -rd name=$name -rd pcell=$pcell \
            -rd params=$params -rd out=$cells/$name.gds
        set channel [open $stamp w]
        puts $channel "$pcell $params"
        close $channel
    }
    gds read $cells/$name.gds
}

gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
export cut1 cut1 {}
export cut2 cut2 {}

# Drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc place {cell name x y {orient 0}} {
    box $x $y $x $y
    getcell $cell $orient child 0 0 parent $x $y
    identify $name
}

set cut_count 0
proc cut {which x y {vertical 0}} {
    global cut_count
    incr cut_count
    box $x $y $x $y
    if {$vertical} {
        getcell $which 90 child 0 0 parent $x $y
    } else {
        getcell $which child 0 0 parent $x $y
    }
    identify ${which}_$cut_count
}

# Via region from metal level `from` to `to`.  The metals are grown past the
# region, since Magic draws the cuts with only 5 nm of border and TopMetal1
# needs 0.42 um round TopVia1.
proc vias {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        set grow 0.06
        if {$level == 6 && $from <= 5} {set grow 0.45}
        rect metal$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
}

# Drop from a metal level to a track of the caller's `track` array
proc drop {level x y_from net} {
    global track
    set y $track($net)
    vwire metal$level $x $y_from [expr {$y - 0.6}] 0.7
    vias $level 4 [expr {$x - 0.35}] [expr {$y - 0.45}] [expr {$x + 0.35}] [expr {$y + 0.45}]
}

# MOS devices from Magic's generator, wired on Metal2 and Metal3
proc mos {name type finger_w l nf pattern gate body x y} {
    set pitch [expr {$l + 0.38}]
    set strip_nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strip_nets [lindex $pattern [expr {$k % [llength $pattern]}]]
    }
    box $x $y $x $y
    magic::gencell sg13g2::sg13_lv_$type $name w $finger_w l $l nf $nf m 1 guard 1 \
        full_metal 1 conn_gates 1 topc 1 botc 1 viagate 0 viasrc 0 viadrn 0
    set ring_left [expr {$x - 0.08}]
    set last_strip [expr {$x + 0.36 + $nf * $pitch}]
    set ring_right [expr {$last_strip + 0.74}]
    set strip_top [expr {$y + 0.52 + $finger_w}]

    # gate bar widened for its cuts
    set bar_left [expr {$x + 0.51}]
    set bar_right [expr {$last_strip + 0.15}]
    if {$finger_w < 0.5} {
        set gate_x [expr {($x + 0.66 + $last_strip) / 2.0}]
        rect metal1 [expr {$gate_x - 0.5}] [expr {$y + 0.26}] [expr {$gate_x + 0.5}] [expr {$y + 0.47}]
        cut cut1 $gate_x [expr {$y + 0.365}]
        cut cut2 $gate_x [expr {$y + 0.365}]
        rect metal2 [expr {$gate_x - 0.4}] [expr {$y + 0.26}] [expr {$gate_x + 0.4}] [expr {$y + 0.47}]
        set up_y [expr {$y + 0.59 + $finger_w + 1.3}]
        vwire metal3 $gate_x [expr {$y + 0.26}] [expr {$up_y + 0.35}] 0.29
        hwire metal3 [expr {$ring_left - 2.75}] $gate_x $up_y 0.7
        drop 3 [expr {$ring_left - 2.4}] $up_y $gate
    } else {
        rect metal1 $bar_left [expr {$y + 0.26}] $bar_right [expr {$y + 0.47}]
        rect metal1 $bar_left [expr {$y + 0.71 + $finger_w}] $bar_right [expr {$y + 0.92 + $finger_w}]
        for {set k 0} {$k < $nf} {incr k} {
            cut cut1 [expr {$x + 0.70 + $k * $pitch + $l / 2.0}] [expr {$y + 0.365}]
        }
        rect metal2 [expr {$ring_left - 3.95}] [expr {$y + 0.26}] [expr {$x + 0.70 + ($nf - 1) * $pitch + $l / 2.0 + 0.145}] [expr {$y + 0.47}]
        drop 2 [expr {$ring_left - 3.6}] [expr {$y + 0.465}] $gate
    }

    # strips up to Metal2 and into one Metal3 band per net
    set nets {}
    foreach net $strip_nets {if {$net ni $nets} {lappend nets $net}}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + 0.51 + $k * $pitch}]
        if {$finger_w < 0.5} {
            set sy [expr {$y + 0.74}]
            cut cut1 $sx $sy
            cut cut2 $sx $sy
            set outward [expr {$k == 0 ? -0.7 : 0.7}]
            set inward [expr {$k == 0 ? 0.45 : -0.45}]
            rect metal1 [expr {$sx - 0.25 * ($k == 0 ? 1 : -1)}] [expr {$sy - 0.105}] [expr {$sx + $inward}] [expr {$sy + 0.105}]
            rect metal2 [expr {$sx - 0.145}] [expr {$sy - 0.105}] [expr {$sx + 0.145 + $outward}] [expr {$sy + 0.105}]
        } else {
            # narrow fingers: strip long enough for its band's cut and the Metal2 area rule
            set band [lsearch $nets [lindex $strip_nets $k]]
            set band_y [expr {$y + 0.85 + 0.6 * $band}]
            rect metal2 [expr {$sx - 0.105}] [expr {$y + 0.70}] [expr {$sx + 0.105}] [expr {max($strip_top, $band_y + 0.145, $y + 1.4)}]
            for {set cy [expr {$y + 0.85}]} {$cy <= $strip_top - 0.15} {set cy [expr {$cy + 0.5}]} {
                cut cut1 $sx $cy 1
            }
            cut cut2 $sx $band_y 1
        }
    }
    if {$finger_w < 0.5} {
        set sy [expr {$y + 0.74}]
        hwire metal3 [expr {$ring_left - 1.55}] [expr {$x + 0.51}] $sy 0.3
        drop 3 [expr {$ring_left - 1.2}] [expr {$sy + 0.15}] [lindex $strip_nets 0]
        hwire metal3 [expr {$x + 0.51 + $pitch}] [expr {$ring_right + 1.55}] $sy 0.3
        drop 3 [expr {$ring_right + 1.2}] [expr {$sy + 0.15}] [lindex $strip_nets 1]
    } else {
        set band 0
        foreach net $nets {
            set by [expr {$y + 0.85 + 0.6 * $band}]
            set first [expr {$x + 0.51 + [lsearch $strip_nets $net] * $pitch}]
            set last [expr {$x + 0.51 + [lindex [lsearch -all $strip_nets $net] end] * $pitch}]
            switch $band {
                0 {set drop_x [expr {$ring_left - 1.2}]}
                1 {set drop_x [expr {$ring_right + 1.2}]}
                2 {set drop_x [expr {$ring_left - 2.4}]}
            }
            hwire metal3 [expr {min($first - 0.145, $drop_x - 0.35)}] [expr {max($last + 0.145, $drop_x + 0.35)}] $by 0.3
            drop 3 $drop_x [expr {$by + 0.15}] $net
            incr band
        }
    }

    # body ring
    set body_x [expr {($ring_left + $ring_right) / 2.0}]
    vwire metal1 $body_x [expr {$y + 0.08}] [expr {$y - 1.0}] 1.0
    drop 1 $body_x [expr {$y - 0.9}] $body
    return $ring_right
}
