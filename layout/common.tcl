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
