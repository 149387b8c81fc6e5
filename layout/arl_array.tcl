# PLACEMENT GRID
# Both halves are drawn by the same code, with dy measured away from the
# centre line and s = 1 above it, -1 below it. The lower half is the upper one
# mirrored with cells A and B exchanged, except for the risers and crossings.
set ::arl_array_yc 64.0
set ::arl_array_pitch 32.0

proc arl_array_y {s dy} {
    expr {$::arl_array_yc + $s*$dy}
}

proc arl_array_x {i} {
    expr {18.0 + $::arl_array_pitch*$i}
}

proc arl_array_rect {layer s x1 d1 x2 d2} {
    rect $layer $x1 [arl_array_y $s $d1] $x2 [arl_array_y $s $d2]
}

proc arl_array_stack {from to s x1 d1 x2 d2} {
    stack $from $to $x1 [arl_array_y $s $d1] $x2 [arl_array_y $s $d2]
}

proc arl_array_erase {layer s x1 d1 x2 d2} {
    area $x1 [arl_array_y $s $d1] $x2 [arl_array_y $s $d2]
    erase $layer
}

proc arl_array_tag {name layer s x1 d1 x2 d2} {
    tag $name $layer $x1 [arl_array_y $s $d1] $x2 [arl_array_y $s $d2]
}

proc arl_array_pin {name layer s x1 d1 x2 d2} {
    pin $name $layer $x1 [arl_array_y $s $d1] $x2 [arl_array_y $s $d2]
}

proc arl_array_device {generator inst s x dy args} {
    device $generator $inst $x [arl_array_y $s $dy] 0 {*}$args
}

# cap_cmim painted by hand, because the generator stops at 30 um
proc arl_array_mim {s xc dyc w l} {
    set hw [expr {$w/2.0}]
    set hl [expr {$l/2.0}]
    arl_array_rect mimcap $s [expr {$xc-$hw}] [expr {$dyc-$hl}] [expr {$xc+$hw}] [expr {$dyc+$hl}]
    foreach layer {mimcc metal6} {
        arl_array_rect $layer $s [expr {$xc-$hw+0.2}] [expr {$dyc-$hl+0.2}] \
            [expr {$xc+$hw-0.2}] [expr {$dyc+$hl-0.2}]
    }
    arl_array_rect metal5 $s [expr {$xc-$hw-0.6}] [expr {$dyc-$hl-0.6}] \
        [expr {$xc+$hw+0.6}] [expr {$dyc+$hl+0.6}]
}

# Contacts on the substrate ring of an npn13G2 turned 90 at (x, y), less the
# y range gap on its right side. Magic puts cuts flush with the psc edge, so
# psc is drawn 0.1 um inside the 0.5 um ring (Cnt.c, M1.c1).
proc arl_array_ring {x y {gap {}}} {
    set x1 [expr {$x-3.13}]
    set x2 [expr {$x+3.58}]
    set y1 [expr {$y-3.15}]
    set y2 [expr {$y+3.15}]
    set sides [list [list $x1 $y1 [expr {$x1+0.5}] $y2] \
        [list $x1 $y1 $x2 [expr {$y1+0.5}]] [list $x1 [expr {$y2-0.5}] $x2 $y2]]
    if {$gap eq ""} {
        lappend sides [list [expr {$x2-0.5}] $y1 $x2 $y2]
    } else {
        lassign $gap g1 g2
        lappend sides [list [expr {$x2-0.5}] $y1 $x2 $g1] [list [expr {$x2-0.5}] $g2 $x2 $y2]
    }
    foreach side $sides {
        lassign $side a1 b1 a2 b2
        rect psd $a1 $b1 $a2 $b2
        rect psc [expr {$a1+0.1}] [expr {$b1+0.1}] [expr {$a2-0.1}] [expr {$b2-0.1}]
        rect metal1 $a1 $b1 $a2 $b2
    }
}

# Cell of column i in half s: the outer cell owns columns 0, 1, 6 and 7
proc arl_array_cell {s i} {
    set outer [expr {$i < 2 || $i > 5}]
    if {($s > 0) == $outer} {return a}
    return b
}

# VSS
# Each half has a Metal3 strap along the device row, fed by the ring and
# resistor guard stacks, and shield lines between the buses. No vss plate
# lies over a long base line, because a plate costs far more capacitance than
# shield lines at the side. The shields carry Metal2 as well, since in the
# extraction only a shape on the base's own layer stops the fringe from a
# collector edge.
set ::arl_array_shields {50.4 54.9 59.9}   ;# inner, middle and outer shield (low edge)
set ::arl_array_bases {52.4 57.4}          ;# inner and outer base bus (low edge)
set ::arl_array_collector {61.5 64.0}      ;# outer collector bus

# Shield line on Metal2 and Metal3, the Metal2 broken where a base line
# crosses
proc arl_array_shield {s x1 x2 y {gaps {}}} {
    set top [expr {$y+0.5}]
    arl_array_rect metal3 $s $x1 $y $x2 $top
    set left $x1
    foreach gap [concat [lsort -real $gaps] $x2] {
        set right [expr {$gap == $x2 ? $x2 : $gap-0.65}]
        if {$right - $left > 1.0} {
            arl_array_stack 2 3 $s $left $y $right $top
        }
        set left [expr {$gap+0.65}]
    }
}

proc arl_array_vss {} {
    lassign $::arl_array_shields inner middle outer
    foreach s {1 -1} {
        # strap and fingers up to the shields
        arl_array_rect metal3 $s 0 43.5 262 46.0
        for {set i 0} {$i < 8} {incr i} {
            set xc [arl_array_x $i]
            set top [expr {($i < 2 || $i > 5 ? $outer : $middle) + 0.5}]
            arl_array_rect metal3 $s [expr {$xc-10.2}] 45 [expr {$xc-8.9}] $top
        }

        # outer shield, feedback resistor guard
        set drops {}
        foreach i {0 1 6 7} {lappend drops [expr {[arl_array_x $i]-7}]}
        arl_array_shield $s 10 262 $outer $drops
        arl_array_rect metal3 $s 253 45 254 52.5
    }

    # no strap under the collector risers
    foreach x {66 194} {
        arl_array_erase metal3 1 [expr {$x-9.0}] 43.5 [expr {$x-7.0}] 46.0
        arl_array_erase metal3 -1 [expr {$x-0.1}] 43.5 [expr {$x+1.9}] 46.0
    }

    # centre line to the bias and the bias decoupling plate
    arl_array_rect metal3 1 118 -3.5 280 -2.5
}

# UNIT COLUMN
# The npn13G2 is turned 90, so its base faces left, its collector right and
# its emitter line runs straight to the bypass MIM nearer the centre line.
proc arl_array_column {s i} {
    set xc [arl_array_x $i]
    set cell [arl_array_cell $s $i]
    set n [expr {$i + 1}]
    set yq 48.5

    place npn13G2 xcell_${cell}_q$n $xc [arl_array_y $s $yq] 90
    arl_array_ring $xc [arl_array_y $s $yq]
    arl_array_device rppd xcell_${cell}_r1$n $s [expr {$xc-7}] $yq w 2.65 l 0.5 bar 0
    arl_array_device rppd xcell_${cell}_r2$n $s [expr {$xc+5}] 41.5 w 2 l 0.8 bar 0
    arl_array_device cap_cmim xcell_${cell}_c1$n $s $xc 22 w 30 l 30

    # emitter to bypass top plate and degeneration
    arl_array_rect metal2 $s [expr {$xc-0.7}] 42.5 [expr {$xc+0.7}] $yq
    arl_array_stack 2 6 $s [expr {$xc-2}] 39.5 [expr {$xc+2}] 43
    arl_array_rect metal6 $s [expr {$xc-2}] 30 [expr {$xc+2}] 43
    arl_array_rect metal2 $s [expr {$xc+1.9}] 41.95 [expr {$xc+4.5}] 42.33
    arl_array_tag xcell_${cell}_e$n metal2 $s [expr {$xc-0.7}] 44 [expr {$xc+0.7}] 46

    # degeneration return into the bypass bottom plate
    arl_array_rect metal2 $s [expr {$xc+4.2}] 38.2 [expr {$xc+5.8}] 41.0
    arl_array_stack 2 5 $s [expr {$xc+4.2}] 38.2 [expr {$xc+5.8}] 39.6
    arl_array_rect metal5 $s [expr {$xc+4.2}] 37.0 [expr {$xc+5.8}] 39.6

    # base through its resistor
    arl_array_rect metal1 $s [expr {$xc-2.4}] [expr {$yq-0.4}] [expr {$xc-1.0}] [expr {$yq+0.4}]
    arl_array_stack 1 2 $s [expr {$xc-2.4}] [expr {$yq-0.4}] [expr {$xc-1.5}] [expr {$yq+0.4}]
    arl_array_rect metal2 $s [expr {$xc-5.9}] [expr {$yq-0.675}] [expr {$xc-1.7}] [expr {$yq-0.305}]
    arl_array_tag xcell_${cell}_b$n metal2 $s [expr {$xc-4.5}] [expr {$yq-0.675}] [expr {$xc-3.0}] [expr {$yq-0.305}]

    # collector up to TopMetal2
    arl_array_rect metal1 $s [expr {$xc+1.0}] [expr {$yq-0.5}] [expr {$xc+2.6}] [expr {$yq+0.5}]
    arl_array_stack 1 4 $s [expr {$xc+1.6}] [expr {$yq-0.5}] [expr {$xc+2.6}] [expr {$yq+0.5}]
    arl_array_stack 4 7 $s [expr {$xc+1.6}] [expr {$yq-1.2}] [expr {$xc+4.0}] [expr {$yq+1.2}]

    # guard rings to the vss strap
    arl_array_rect metal1 $s [expr {$xc-5.1}] [expr {$yq+0.8}] [expr {$xc-3.0}] [expr {$yq+1.2}]
    arl_array_rect metal1 $s [expr {$xc+4.5}] 42.9 [expr {$xc+5.5}] 44.6
    arl_array_stack 1 3 $s [expr {$xc+4.5}] 43.6 [expr {$xc+5.5}] 44.6
    arl_array_stack 1 3 $s [expr {$xc-10.2}] [expr {$yq-0.5}] [expr {$xc-8.9}] [expr {$yq+0.5}]

    # screen over the base resistor and the base line into the device
    arl_array_rect metal3 $s [expr {$xc-5.2}] 46.0 [expr {$xc-1.2}] 48.8

    # drops to the buses (the inner collector bus lies on the stacks), the
    # outer collector crossing the outer base over a vss patch
    lassign $::arl_array_bases inner_base outer_base
    set outer_shield [lindex $::arl_array_shields 2]
    set outer [expr {$i < 2 || $i > 5}]
    if {$outer} {
        arl_array_rect metal2 $s [expr {$xc-7.25}] [expr {$yq+0.3}] [expr {$xc-6.75}] [expr {$outer_base+0.5}]
        arl_array_rect metal7 $s [expr {$xc+1.6}] [expr {$yq-1.2}] [expr {$xc+4.0}] [lindex $::arl_array_collector 1]
        arl_array_rect metal3 $s [expr {$xc+1.1}] [expr {$outer_base-0.5}] [expr {$xc+4.5}] [expr {$outer_shield+0.5}]
    } else {
        arl_array_rect metal2 $s [expr {$xc-7.25}] [expr {$yq+0.3}] [expr {$xc-6.75}] [expr {$inner_base+0.5}]
        # the inner collector bus passes over the base resistor
        arl_array_rect metal3 $s [expr {$xc-10.2}] 46.0 [expr {$xc-5.2}] [lindex $::arl_array_shields 0]
    }
}

# BUSES
# The inner cell's buses run along the device row and end at its riser, its
# collector bus on the TopMetal2 of the collector stacks. The outer cell's
# buses lie further out and run on to the cell parts. From the device row
# outwards: inner collector, shield, inner base, shield, outer base, shield,
# outer collector.
proc arl_array_buses {s} {
    if {$s > 0} {
        lassign {74.75 192.2 83.6 187.5 70 199} base1 base2 coll1 coll2 shield1 shield2
    } else {
        lassign {71.0 171.25 66.0 182 60 187} base1 base2 coll1 coll2 shield1 shield2
    }
    lassign $::arl_array_bases inner_base outer_base
    lassign $::arl_array_shields inner middle
    arl_array_rect metal2 $s $base1 $inner_base $base2 [expr {$inner_base+0.5}]
    arl_array_rect metal7 $s $coll1 47.3 $coll2 49.7
    # gaps for the inner drops and the base riser
    set drops {}
    foreach i {2 3 4 5} {lappend drops [expr {[arl_array_x $i]-7}]}
    lappend drops [expr {$s > 0 ? 191.95 : 71.25}]
    arl_array_shield $s $shield1 $shield2 $inner $drops
    arl_array_shield $s $shield1 $shield2 $middle
    arl_array_rect metal2 $s 10.75 $outer_base 280 [expr {$outer_base+0.5}]
    lassign $::arl_array_collector coll1 coll2
    arl_array_rect metal7 $s 19.6 $coll1 258 $coll2
}

# RISERS
# Each cell's inner group joins its outer group at a column boundary where
# the cells change over, cell A at x = 66 and cell B at 194. Collector on
# Metal4, vss line on Metal2 and Metal3, and base on Metal2 run side by side
# under the cell's own bypass plates in each half, and step across at the
# centre line. The vss line leaves Metal2 short of the outer base bus. Cell A
# steps under cell B's Metal5 crossing, where its base is screened by a Metal3
# patch but its collector can only pass bare under Metal5.
proc arl_array_riser {x0 upper lower} {
    lassign $upper coll_up base_up shield_up
    lassign $lower coll_down base_down shield_down
    set upper_metal2 [expr {min($shield_up, [lindex $::arl_array_bases 1]-0.6)}]
    set lower_metal2 [expr {min($shield_down, [lindex $::arl_array_bases 1]-0.6)}]

    # collector
    rect metal4 [expr {$x0-8.5}] [arl_array_y -1 1.5] [expr {$x0-7.5}] [arl_array_y 1 $coll_up]
    rect metal4 [expr {$x0-8.5}] [arl_array_y -1 1.5] [expr {$x0+1.4}] [arl_array_y -1 2.5]
    rect metal4 [expr {$x0+0.4}] [arl_array_y -1 $coll_down] [expr {$x0+1.4}] [arl_array_y -1 2.5]

    # base
    rect metal2 [expr {$x0-2.3}] [arl_array_y 1 1.75] [expr {$x0-1.8}] [arl_array_y 1 $base_up]
    rect metal2 [expr {$x0-2.3}] [arl_array_y 1 1.75] [expr {$x0+5.5}] [arl_array_y 1 2.25]
    rect metal2 [expr {$x0+5.0}] [arl_array_y -1 $base_down] [expr {$x0+5.5}] [arl_array_y 1 2.25]

    # vss line between them, patch over the base step
    rect metal3 [expr {$x0-5.25}] [arl_array_y -1 0.25] [expr {$x0-4.75}] [arl_array_y 1 $shield_up]
    stack 2 3 [expr {$x0-5.25}] [arl_array_y -1 0.25] [expr {$x0-4.75}] [arl_array_y 1 $upper_metal2]
    stack 2 3 [expr {$x0-5.25}] [arl_array_y -1 0.25] [expr {$x0+3.45}] [arl_array_y 1 0.25]
    rect metal3 [expr {$x0+2.95}] [arl_array_y -1 $shield_down] [expr {$x0+3.45}] [arl_array_y 1 0.25]
    stack 2 3 [expr {$x0+2.95}] [arl_array_y -1 $lower_metal2] [expr {$x0+3.45}] [arl_array_y 1 0.25]
    rect metal3 [expr {$x0-5.25}] [arl_array_y 1 1.2] [expr {$x0+6.0}] [arl_array_y 1 2.8]
}

proc arl_array_risers {} {
    lassign $::arl_array_bases inner_base outer_base
    lassign $::arl_array_shields inner_shield middle_shield outer_shield
    set inner_top [expr {$inner_base+0.5}]
    set outer_top [expr {$outer_base+0.5}]
    set outer_edge [expr {$outer_shield+0.5}]

    # cell A: outer buses above, inner buses below
    lassign $::arl_array_collector coll1 coll2
    set coll_end [expr {($coll1+$coll2)/2}]
    arl_array_riser 66 [list $coll_end $outer_top $outer_edge] [list 48.5 $inner_top [expr {$inner_shield+0.5}]]
    arl_array_stack 4 7 1 57.0 $coll1 59.5 $coll2
    arl_array_stack 4 7 -1 66.0 47.3 68.5 49.7
    # patch where the collector crosses the outer base
    arl_array_rect metal3 1 57.0 [expr {$outer_base-0.5}] 61.25 $outer_edge

    # cell B: inner buses above, outer buses below
    arl_array_riser 194 [list 48.5 $inner_top [expr {$inner_shield+0.5}]] [list $coll_end $outer_top $outer_edge]
    arl_array_stack 4 7 1 185.0 47.3 187.5 49.7
    arl_array_stack 4 7 -1 194.0 $coll1 196.5 $coll2
    # patch where the collector crosses the outer base
    arl_array_rect metal3 -1 194.0 [expr {$outer_base-0.5}] 197.45 $outer_edge

    # vss lines between each riser and the other cell's devices
    arl_array_stack 2 3 1 70.3 43.5 70.8 [expr {$middle_shield+0.5}]
    arl_array_stack 2 3 -1 59.6 43.5 60.1 [expr {$middle_shield+0.5}]
    arl_array_stack 2 3 1 198 43.5 198.5 [expr {$middle_shield+0.5}]
    arl_array_stack 2 3 -1 186.6 43.5 187.1 [expr {$middle_shield+0.5}]
}

# EMITTER RETURNS
# Each bypass bottom plate rises to TopMetal2 along its edge at the centre
# line, and TopMetal2 planes carry the return to gnd_a and gnd_b. Where the
# cells change over, cell A crosses on TopMetal2 and cell B on Metal5 below.
# The planes stay under 30 um wide (Slt.c.TM2) and 5 um apart (TM2.bR).
proc arl_array_returns {} {
    set necks {66 194}
    foreach s {1 -1} {
        for {set i 0} {$i < 8} {incr i} {
            set xc [arl_array_x $i]
            set cell [arl_array_cell $s $i]
            set x1 [expr {$xc-15.6}]
            set x2 [expr {$xc+15.6}]
            set t1 [expr {$xc-13}]
            set t2 [expr {$xc+13}]
            # clear the other cell's neck
            foreach x $necks {
                set gap [expr {$cell eq "a" ? 7 : 8.5}]
                if {$cell eq "a"} {
                    if {$x2 > $x-$gap && $x2 < $x+1} {set x2 [expr {$x-$gap}]}
                    if {$x1 < $x+$gap && $x1 > $x-1} {set x1 [expr {$x+$gap}]}
                }
                if {$t2 > $x-$gap && $t2 < $x+1} {set t2 [expr {$x-$gap}]}
                if {$t1 < $x+$gap && $t1 > $x-1} {set t1 [expr {$x+$gap}]}
            }
            arl_array_rect metal5 $s $x1 2 $x2 6.4
            arl_array_stack 5 7 $s $t1 2.6 $t2 5.4
            # merge plates of one cell
            if {$i < 7 && [arl_array_cell $s [expr {$i+1}]] eq $cell} {
                arl_array_rect metal5 $s [expr {$xc+15}] 2 [expr {$xc+17}] 37.6
            }
        }
    }

    # cell B crossings on Metal5
    foreach x $necks {
        rect metal5 [expr {$x-6}] [arl_array_y -1 2.4] [expr {$x+6}] [arl_array_y 1 2.4]
    }

    # TopMetal2 planes
    arl_array_rect metal7 1 2 2.5 72 32.3
    arl_array_rect metal7 1 188 2.5 258 32.3
    arl_array_rect metal7 -1 60 2.5 200 32.3
    arl_array_rect metal7 1 60 -2.5 72 2.5
    arl_array_rect metal7 1 188 -2.5 200 2.5
    arl_array_rect metal7 1 74 2.5 186 32.3
    arl_array_rect metal7 -1 2 2.5 58 32.3
    arl_array_rect metal7 -1 202 2.5 258 32.3

    arl_array_pin gnd_a metal7 -1 127 2.5 133 8.5
    arl_array_pin gnd_b metal7 1 127 2.5 133 8.5
}

# BIAS
# The reference block sits right of the array, above the output bank. Its
# output pads reach each cell's bias decoupling plate C2 on TopMetal1, down
# the gap between the array and the output bank, and the centre-line vss
# strap runs on into its vss pad.
set ::arl_array_bias_at {337.0 60.0}    ;# block origin in the array frame

proc arl_array_bias {} {
    set yc $::arl_array_yc
    lassign $::arl_array_bias_at bx by
    lassign $::frame x0 y0 sign
    frame [expr {$x0 + $sign*$bx}] [expr {$y0 + $by}] $sign
    arl_bias_block xbias

    # core pins on the block's own pads
    pin iref metal3 46.0 14.8 48.0 16.2
    pin vdd metal5 46.0 24.0 48.0 28.0

    frame $x0 $y0 $sign

    # vss strap into the vss pad
    rect metal3 280 [expr {$yc-3.5}] [expr {$bx+1.0}] [expr {$yc-2.5}]

    # bias_a up to C2 of cell A, bias_b down to C2 of cell B
    rect metal6 333.0 [expr {$by+10.9}] [expr {$bx+1.0}] [expr {$by+13.3}]
    rect metal6 333.0 [expr {$by+10.9}] 335.0 [arl_array_y 1 24.0]
    arl_array_rect metal6 1 325.0 22.0 335.0 24.0
    rect metal6 333.0 [expr {$by+4.6}] [expr {$bx+1.0}] [expr {$by+7.0}]
    rect metal6 333.0 [arl_array_y -1 24.0] 335.0 [expr {$by+7.0}]
    arl_array_rect metal6 -1 325.0 22.0 335.0 24.0

    # C2's bottom plates reach vss only through this strip
    arl_array_rect metal5 1 289.4 -18.2 292.2 18.2
    rect metal5 270 [expr {$yc-3.5}] 292.2 [expr {$yc-2.5}]
    stack 3 5 270 [expr {$yc-3.5}] 280 [expr {$yc-2.5}]
}

# CELL PARTS
proc arl_array_parts {s} {
    set cell [expr {$s > 0 ? "a" : "b"}]
    lassign $::arl_array_bases inner_base outer_base

    # output pin on the collector bus
    arl_array_pin out_$cell metal7 $s 252 59.7 258 64

    # feedback resistor R2, out at its outer end
    arl_array_device rppd xcell_${cell}_r2 $s 256 52 w 1 l 3.45 bar 0
    arl_array_rect metal2 $s 255.4 53.7 256.6 55.2
    arl_array_stack 2 4 $s 255.4 54.2 256.6 55.2
    arl_array_rect metal4 $s 255.4 54.2 256.6 60.3
    arl_array_stack 4 7 $s 255 59.7 257.4 62.2
    arl_array_rect metal2 $s 255.57 49.8 272.7 50.3
    arl_array_rect metal1 $s 253 51.5 254.95 52.5
    arl_array_stack 1 3 $s 253 51.5 254 52.5

    # vss patch where the outer base bus passes under the R2 riser
    arl_array_rect metal3 $s 254.9 [expr {$outer_base-0.5}] 257.1 [expr {[lindex $::arl_array_shields 2]+0.5}]

    # feedback capacitor C3, fb on its top plate, base on its bottom plate
    arl_array_device cap_cmim xcell_${cell}_c3 $s 279.6 51.6 w 10 l 10
    arl_array_stack 2 6 $s 270.5 49 272.7 51
    arl_array_rect metal6 $s 270.5 49 276 51
    arl_array_rect metal5 $s 276 57 280 [expr {$outer_base+1.3}]
    arl_array_stack 2 5 $s 276 $outer_base 280 [expr {$outer_base+1.3}]
    arl_array_rect metal5 $s 276 43.5 285 46.2

    # DC block C1, input on its top plate
    arl_array_device cap_cmim xcell_${cell}_c1 $s 275.1 30.7 w 25 l 25
    arl_array_rect metal6 $s 262.8 40 268.5 64
    arl_array_pin in_$cell metal6 $s 262.8 61 268.5 64

    # bias decoupling C2, bottom plate joined to the reference decoupling's
    arl_array_mim $s 310 38.6 40 40
    arl_array_rect metal5 $s 289.4 15 292.2 18.2

    # base feed R1
    arl_array_device rppd xcell_${cell}_r1 $s 287.3 50 w 0.983 l 0.5 bar 0
    arl_array_rect metal2 $s 286.88 50.3 287.72 52.6
    arl_array_stack 2 5 $s 286.7 51.6 287.9 52.8
    arl_array_rect metal5 $s 285 51.6 287.9 52.8
    arl_array_rect metal2 $s 286.88 45.5 287.72 49.7
    arl_array_stack 2 6 $s 286.5 45 288.5 46.8
    arl_array_rect metal6 $s 286.5 45 291 46.8
    arl_array_rect metal1 $s 288.3 49.5 289.6 51
    arl_array_rect metal5 $s 288.6 49.5 289.6 51
    arl_array_stack 1 5 $s 288.6 49.5 289.6 51
}

# ARRAY
proc arl_array {} {
    arl_array_vss
    for {set i 0} {$i < 8} {incr i} {
        arl_array_column 1 $i
        arl_array_column -1 $i
    }
    arl_array_buses 1
    arl_array_buses -1
    arl_array_risers
    arl_array_returns
    arl_array_bias
    arl_array_parts 1
    arl_array_parts -1

    arl_array_pin vss metal3 1 0 45 4 47
    arl_array_pin vss metal3 -1 0 45 4 47
}
