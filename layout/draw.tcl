# DRAWING FRAME
# Procedures draw in microns of a local frame. The frame's origin sits at
# (x0, y0) of the top cell, and sign -1 mirrors it about its own y axis, so a
# block drawn once can be placed again mirrored.
set ::frame {0 0 1}

proc frame {x0 y0 {sign 1}} {
    set ::frame [list $x0 $y0 $sign]
}

proc at {x y} {
    lassign $::frame x0 y0 sign
    list [expr {$x0 + $sign*$x}] [expr {$y0 + $y}]
}

proc area {x1 y1 x2 y2} {
    lassign [at $x1 $y1] ax ay
    lassign [at $x2 $y2] bx by
    box [expr {min($ax, $bx)}]um [expr {min($ay, $by)}]um \
        [expr {max($ax, $bx)}]um [expr {max($ay, $by)}]um
}

# SHAPES
proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Every metal from metal$from to metal$to and the vias between them. TopVia1
# is held 0.45 um inside its metals, because TV1.d asks 0.42 um of TopMetal1
# around it, more than Magic leaves around its cuts.
proc stack {from to x1 y1 x2 y2} {
    for {set m $from} {$m <= $to} {incr m} {
        rect metal$m $x1 $y1 $x2 $y2
    }
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] left bottom right top
    for {set m $from} {$m < $to} {incr m} {
        set inset [expr {$m == 5 ? 0.45 : 0}]
        rect via$m [expr {$left + $inset}] [expr {$bottom + $inset}] \
            [expr {$right - $inset}] [expr {$top - $inset}]
    }
}

# LABELS
# A label sits on a shape drawn in the top cell itself. tag names an inner
# net for the decks' probes, pin makes a port.
proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    tag $name $layer $x1 $y1 $x2 $y2
    port make
}

# DEVICES
# Each device's origin goes to (x, y) of the frame. Orientations are Magic's
# (90 turns clockwise, h flips x); a mirrored frame adds an h flip after them.
proc orient {o} {
    if {[lindex $::frame 2] > 0} {return $o}
    return [dict get {0 h h 0 180 v v 180 90 90h 90h 90 270 270h 270h 270} $o]
}

proc place {cell inst x y {o 0}} {
    lassign [at $x $y] px py
    getcell $cell [orient $o] child 0 0 parent ${px}um ${py}um
    identify $inst
}

proc device {generator inst x y o args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $inst {*}$args
    select cell $inst
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    place $cell $inst $x $y $o
}
