# FINGER FRAME
# The row runs along x at y = 0 of the array frame. Cell A's parts lie
# above it and cell B's below, so every y of a finger or of a cell's parts is
# given for cell A and multiplied by the side.
set ::arl_side 1

proc arl_y {y} {
    expr {$::arl_side * $y}
}

proc arl_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 [arl_y $y1] $x2 [arl_y $y2]
}

proc arl_stack {from to x1 y1 x2 y2} {
    stack $from $to $x1 [arl_y $y1] $x2 [arl_y $y2]
}

proc arl_tag {name layer x1 y1 x2 y2} {
    tag $name $layer $x1 [arl_y $y1] $x2 [arl_y $y2]
}

proc arl_pin {name layer x1 y1 x2 y2} {
    pin $name $layer $x1 [arl_y $y1] $x2 [arl_y $y2]
}

# cap_cmim painted by hand, because the generator stops at 30 um
proc arl_mim {xc y1 w l} {
    set hw [expr {$w / 2.0}]
    set y2 [expr {$y1 + $l}]
    arl_rect mimcap [expr {$xc - $hw}] $y1 [expr {$xc + $hw}] $y2
    foreach layer {mimcc metal6} {
        arl_rect $layer [expr {$xc - $hw + 0.2}] [expr {$y1 + 0.2}] [expr {$xc + $hw - 0.2}] [expr {$y2 - 0.2}]
    }
    arl_rect metal5 [expr {$xc - $hw - 0.6}] [expr {$y1 - 0.6}] [expr {$xc + $hw + 0.6}] [expr {$y2 + 0.6}]
}

# Contacts on the substrate ring of an npn13G2 turned 90 at (x, y). Magic
# puts cuts flush with the psc edge, so psc is drawn 0.1 um inside the 0.5 um
# ring (Cnt.c, M1.c1).
proc arl_ring {x y} {
    set x1 [expr {$x - 3.13}]
    set x2 [expr {$x + 3.58}]
    set y1 [expr {$y - 3.15}]
    set y2 [expr {$y + 3.15}]
    foreach side [list [list $x1 $y1 [expr {$x1 + 0.5}] $y2] [list [expr {$x2 - 0.5}] $y1 $x2 $y2] \
            [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] [list $x1 [expr {$y2 - 0.5}] $x2 $y2]] {
        lassign $side a1 b1 a2 b2
        rect psd $a1 $b1 $a2 $b2
        rect psc [expr {$a1 + 0.1}] [expr {$b1 + 0.1}] [expr {$a2 - 0.1}] [expr {$b2 - 0.1}]
        rect metal1 $a1 $b1 $a2 $b2
    }
}

# FINGER
# One npn13G2 turned 90 with its base resistor R1 and degeneration R2 on its
# cell's side, its emitter rising to its bypass MIM and its collector stacked
# up to the TopMetal2 riser of the collector tree. A flipped finger is drawn
# in a mirrored frame, so its base faces right.
proc arl_finger {cell n x flip side} {
    lassign $::frame ax ay
    frame [expr {$ax + $x}] $ay $flip
    set ::arl_side $side

    place npn13G2 xcell_${cell}_q$n 0 0 90
    arl_ring 0 0

    # base through R1
    rect metal1 -2.4 -0.4 -1.0 0.4
    stack 1 2 -2.4 -0.4 -1.5 0.4
    arl_rect metal2 -2.4 -0.4 -1.75 4.9
    arl_tag xcell_${cell}_b$n metal2 -2.4 1.5 -1.5 2.5
    device rppd xcell_${cell}_r1$n $::arl_base_x [arl_y 5.2] 0 w 2.65 l 0.5 bar 0

    # emitter up to the MIM top plate, R2 to the return sheet
    arl_rect metal2 -0.7 -0.3 0.7 8.0
    arl_tag xcell_${cell}_e$n metal2 -0.7 1.5 0.7 2.5
    arl_stack 2 6 -1.5 7.5 1.5 11.0
    arl_rect metal6 -1.5 7.5 1.5 14.0
    device rppd xcell_${cell}_r2$n 2.9 [arl_y 5.4] 0 w 4 l 0.5 bar 0
    arl_rect metal2 0.7 4.575 2.2 4.945
    arl_rect metal2 1.97 5.855 3.83 7.6
    arl_stack 2 5 2.1 6.2 3.7 7.6
    arl_rect metal5 2.1 6.2 3.7 12.3

    # collector pad and stacks, the upper stack on the cell's own side so
    # that the facing collectors of the two cells overlap little
    rect metal1 1.0 -1.2 2.85 1.2
    foreach stack $::arl_collector_stacks {
        arl_stack {*}$stack
    }

    frame $ax $ay
    set ::arl_side 1
}

# CELL PARTS
# In the gap in the middle of the row, on the cell's side: C3 and the DC
# block C1 below the return strip, whose bottom plates take the base trunk
# and R1; above the strip R1 and the feedback resistor R2, turned 90, with
# the bias line. in reaches the edge on Metal4 under the strip, so the
# collector tree's TopMetal2 never lies over it.
proc arl_parts {cell side} {
    set ::arl_side $side
    set r $::arl_root
    set edge $::arl_edge

    # DC block C1 under the base L1 arm, its plate tab on the base trunk
    device cap_cmim xcell_${cell}_c1 $r [arl_y 16.9] 0 w 30 l 20.8
    arl_rect metal5 [expr {$r - 4}] 27.3 [expr {$r + 4}] 29.9
    arl_stack 3 5 [expr {$r - 3.5}] 28.3 [expr {$r + 3.5}] 29.7

    # input: top plate out to Metal4, up under the strip to the edge
    arl_rect metal6 [expr {$r + 12}] 16.0 [expr {$r + 26}] 22.0
    arl_rect metal5 [expr {$r + 19.7}] 15.7 [expr {$r + 26.3}] 22.3
    arl_rect metal4 [expr {$r + 19.7}] 15.7 [expr {$r + 26.3}] 22.3
    arl_stack 4 6 [expr {$r + 20}] 16.0 [expr {$r + 26}] 22.0
    arl_rect metal4 [expr {$r + 20}] 16.0 [expr {$r + 26}] 64.8
    arl_rect metal4 [expr {$r + 19.7}] 61.7 [expr {$r + 26.3}] 65.1
    arl_rect metal5 [expr {$r + 19.7}] 61.7 [expr {$r + 26.3}] 65.1
    arl_stack 4 6 [expr {$r + 20}] 62.0 [expr {$r + 26}] 64.8
    arl_rect metal6 [expr {$r + 20}] 62.0 [expr {$r + 26}] $edge
    arl_pin in_$cell metal6 [expr {$r + 20}] [expr {$edge - 2}] [expr {$r + 26}] $edge

    # feedback capacitor C3 beside C1, base on its bottom plate
    device cap_cmim xcell_${cell}_c3 [expr {$r - 23.5}] [arl_y 16.0] 0 w 10 l 10
    arl_rect metal5 [expr {$r - 18.1}] 13.0 [expr {$r - 4.0}] 19.0
    arl_rect metal6 [expr {$r - 24.5}] 20.0 [expr {$r - 20.5}] 24.5
    arl_rect metal5 [expr {$r - 24.5}] 21.9 [expr {$r - 20.4}] 24.8
    arl_rect metal4 [expr {$r - 24.5}] 21.9 [expr {$r - 20.4}] 24.8
    arl_stack 4 6 [expr {$r - 24.2}] 22.2 [expr {$r - 20.7}] 24.5
    arl_rect metal4 [expr {$r - 24.2}] 22.2 [expr {$r - 21.2}] 66.0

    # feedback resistor R2 from fb to the collector trunk
    device rppd xcell_${cell}_r2 [expr {$r - 20}] [arl_y 64.8] 90 w 1 l 3.45 bar 0
    arl_rect metal2 [expr {$r - 24.2}] 64.4 [expr {$r - 21.8}] 65.2
    arl_stack 2 4 [expr {$r - 24.5}] 63.8 [expr {$r - 22.5}] 66.0
    arl_rect metal2 [expr {$r - 18.2}] 64.4 [expr {$r - 14}] 65.2
    arl_stack 2 7 [expr {$r - 15}] 63.4 [expr {$r - 11}] 66.4
    arl_rect metal7 [expr {$r - 15}] 63.4 [expr {$r - 5}] 66.4

    # bias feed R1: bias line in on its left, base down to C3's plate,
    # passing the base L1 arm on Metal4
    device rppd xcell_${cell}_r1 [expr {$r - 27}] [arl_y 64.8] 90 w 0.983 l 0.5 bar 0
    arl_rect metal2 [expr {$r - 26.7}] 48.6 [expr {$r - 26.0}] 65.2
    arl_stack 2 4 [expr {$r - 27.2}] 48.6 [expr {$r - 25.5}] 50.0
    arl_rect metal4 [expr {$r - 27.2}] 22.0 [expr {$r - 25.8}] 50.0
    arl_rect metal5 [expr {$r - 27.6}] 21.4 [expr {$r - 25.4}] 23.6
    arl_stack 4 5 [expr {$r - 27.2}] 22.0 [expr {$r - 25.8}] 23.4
    arl_rect metal2 -16.0 64.5 [expr {$r - 27.3}] 65.1

    # collector pin on the trunk
    arl_pin out_$cell metal7 [expr {$r - 6}] [expr {$edge - 2}] [expr {$r + 6}] $edge
    set ::arl_side 1
}

# ROW
# Substrate rails along the row join every ring.
proc arl_row {} {
    set right [expr {2 * $::arl_root}]
    foreach y {2.65 -3.15} {
        rect metal1 -4.0 $y $right [expr {$y + 0.5}]
    }
}

# RETURN PINS
proc arl_return_pins {} {
    set x [expr {$::arl_root - 60}]
    foreach cell {a b} side {1 -1} {
        set ::arl_side $side
        arl_pin gnd_$cell metal5 [expr {$x - 20}] [expr {$::arl_edge - 2}] $x $::arl_edge
    }
    set ::arl_side 1
}

# ARRAY
proc arl_array {} {
    arl_row
    foreach finger $::arl_fingers {
        lassign $finger cell n x flip side xm
        arl_finger $cell $n $x $flip $side
        set ::arl_side $side
        arl_mim $xm $::arl_mim_bottom $::arl_mim_width $::arl_mim_length
        set ::arl_side 1
    }
    arl_floorplan_feeds
    arl_floorplan_returns
    arl_parts a 1
    arl_parts b -1
    arl_return_pins
}
