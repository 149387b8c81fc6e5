# STRIP SWITCH BANK
# Six rows of switch pairs, from the bottom 2_13 2_24 1_13 1_24 0_13 0_24. In
# each row the switch of line 1 or 2 sits below the one of line 3 or 4, inside
# one substrate-tie ring, and their sources meet in a Metal1 row between them.
# The gate resistor lies over the tie resistor to the right of the pair, and
# the three gate lines run up on Metal3 right of the gate resistors.

# Via of layer n over an area, both metals grown by the endcap enclosure
proc arl_swbank_via {n x1 y1 x2 y2} {
    set m [expr {$n + 1}]
    foreach layer [list metal$n metal$m] {
        rect $layer [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    rect via$n $x1 $y1 $x2 $y2
}

# P+ substrate-tie ring, 0.3 um wide, on its outer box
proc arl_swbank_ring {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 [expr {$y1 + 0.3}]
    rect psd $x1 [expr {$y2 - 0.3}] $x2 $y2
    rect psd $x1 $y1 [expr {$x1 + 0.3}] $y2
    rect psd [expr {$x2 - 0.3}] $y1 $x2 $y2
    rect psc [expr {$x1 + 0.5}] [expr {$y1 + 0.07}] [expr {$x2 - 0.5}] [expr {$y1 + 0.23}]
    rect psc [expr {$x1 + 0.5}] [expr {$y2 - 0.23}] [expr {$x2 - 0.5}] [expr {$y2 - 0.07}]
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.5}] [expr {$x1 + 0.23}] [expr {$y2 - 0.5}]
    rect psc [expr {$x2 - 0.23}] [expr {$y1 + 0.5}] [expr {$x2 - 0.07}] [expr {$y2 - 0.5}]
    rect metal1 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y1 + 0.23}]
    rect metal1 [expr {$x1 + 0.07}] [expr {$y2 - 0.23}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x1 + 0.23}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x2 - 0.23}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc arl_swbank {port inst} {
    # SIZES AND ROWS
    # bit: finger width, fingers, row height, strip band (low, high) above the
    # source row, offset of the tie resistor from the source row
    set bits {
        2 {5.8  4 14.4 1.3 5.3  0.0}
        1 {2.9  2  9.0 1.0 3.6  0.0}
        0 {1.75 2  9.0 1.0 3.6 -0.1}
    }
    set pitch 0.51             ;# finger pitch of the generator
    set xc 2.0                 ;# switch centre
    set xr [expr {$xc + 2.12}] ;# left edge of the resistor rings
    set xg [expr {$xr + 0.3}]  ;# pair gate line
    set rg_len 9.78            ;# rppd 1 x 7.5 with its ring, turned
    set rb_len 21.28           ;# rppd 1 x 19 with its ring, turned
    set xspine [expr {$xr + $rb_len}]
    set gate_x [dict create]
    foreach bit {2 1 0} index {0 1 2} {
        dict set gate_x $bit [expr {$xr + $rg_len + 0.45 + $index}]
    }
    set gate_top [dict create]

    set rows {}
    set y 0.3
    foreach bit {2 2 1 1 0 0} pair {13 24 13 24 13 24} {
        set height [lindex [dict get $bits $bit] 2]
        lappend rows $bit $pair [expr {$y + $height / 2.0}]
        set y [expr {$y + $height}]
    }

    set previous_top 0.2
    foreach {bit pair ym} $rows {
        lassign [dict get $bits $bit] w nf height strip_lo strip_hi offset
        set name ${bit}_$pair
        set half_fingers [expr {$nf * $pitch / 2.0}]
        set ring_x [expr {$half_fingers + 0.8}]
        set ring_y [expr {$w + 1.25}]
        set gate_lo [expr {0.4 + $w + 0.12}]
        set gate_hi [expr {0.4 + $w + 0.32}]
        set plate_hi [expr {max($strip_hi, 0.4 + $w)}]
        set yrb [expr {$ym + $offset}]
        set yrg [expr {$yrb + 2.72}]

        # SWITCHES
        # side -1 is the lower switch, drawn upside down, side 1 the upper one
        foreach side {-1 1} line [split $pair ""] orient {v 0} {
            device sg13_lv_nmos ${inst}_xm${bit}_$line $xc [expr {$ym + $side * ($w / 2.0 + 0.495)}] $orient \
                w $w l 0.13 nf $nf guard 0 conn_gates 1 topc 1 botc 0 viadrn 0

            # drains up to the strip plate
            for {set k 1} {$k < $nf} {incr k 2} {
                set x [expr {$xc + ($k - $nf / 2.0) * $pitch}]
                rect metal3 [expr {$x - 0.1}] [expr {$ym + $side * 0.535}] \
                    [expr {$x + 0.1}] [expr {$ym + $side * (0.4 + $w - 0.135)}]
                foreach n {2 3} {
                    rect via$n [expr {$x - 0.1}] [expr {$ym + $side * 0.58}] \
                        [expr {$x + 0.1}] [expr {$ym + $side * (0.4 + $w - 0.18)}]
                }
            }
            foreach layer {metal4 metal5} {
                rect $layer 0 [expr {$ym + $side * 0.45}] [expr {$xc + 0.9}] [expr {$ym + $side * $plate_hi}]
            }
            rect via4 0.05 [expr {$ym + $side * 0.5}] [expr {$xc + 0.85}] [expr {$ym + $side * ($plate_hi - 0.05)}]
            rect metal6 0 [expr {$ym + $side * $strip_lo}] [expr {$xc + 0.9}] [expr {$ym + $side * $strip_hi}]
            rect via5 0.32 [expr {$ym + $side * ($strip_lo + 0.32)}] \
                [expr {$xc + 0.58}] [expr {$ym + $side * ($strip_hi - 0.32)}]
            pin ${port}${bit}_$line metal6 0 [expr {$ym + $side * $strip_lo}] 1.0 [expr {$ym + $side * $strip_hi}]

            # gate row out to the pair gate line
            rect metal2 [expr {$xc + $half_fingers - 0.1}] [expr {$ym + $side * $gate_lo}] \
                [expr {$xg + 0.15}] [expr {$ym + $side * $gate_hi}]
            set yv [expr {$ym + $side * ($gate_lo + $gate_hi) / 2.0}]
            arl_swbank_via 2 [expr {$xg - 0.1}] [expr {$yv - 0.1}] [expr {$xg + 0.1}] [expr {$yv + 0.1}]
        }
        arl_swbank_ring [expr {$xc - $ring_x}] [expr {$ym - $ring_y}] [expr {$xc + $ring_x}] [expr {$ym + $ring_y}]

        # SHARED SOURCE
        # The sources stay on Metal1, which is why the generator draws no via on
        # its drain columns (viadrn 0): its drain is the joined node here. Metal2
        # source columns beside the strip's own added 3.4 fF strip to source on
        # bit 2.
        for {set k 0} {$k <= $nf} {incr k 2} {
            set x [expr {$xc + ($k - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$x - 0.13}] [expr {$ym - 0.5}] [expr {$x + 0.13}] [expr {$ym + 0.5}]
        }
        rect metal1 [expr {$xc - $half_fingers - 0.13}] [expr {$ym - 0.15}] [expr {$xc + $half_fingers + 0.13}] [expr {$ym + 0.15}]
        arl_swbank_via 1 [expr {$xc + $half_fingers - 0.1}] [expr {$ym - 0.1}] [expr {$xc + $half_fingers + 0.1}] [expr {$ym + 0.1}]
        rect metal2 [expr {$xc + $half_fingers - 0.15}] [expr {$ym - 0.15}] [expr {$xr + 1.0}] [expr {$ym + 0.15}]
        tag ${inst}_j$name metal2 [expr {$xc + $ring_x + 0.05}] [expr {$ym - 0.15}] \
            [expr {$xc + $ring_x + 0.25}] [expr {$ym + 0.15}]

        # PAIR GATE
        # Where the upper gate row already lies on the gate resistor's
        # terminal, it is the join, so no second Metal2 row runs beside it.
        set upper_gate [expr {$ym + $gate_lo + 0.1}]
        set yjoin [expr {abs($upper_gate - $yrg) < 0.3 ? $upper_gate : $yrg}]
        rect metal3 [expr {$xg - 0.15}] [expr {$ym - $gate_hi - 0.05}] [expr {$xg + 0.15}] [expr {$ym + $gate_hi + 0.05}]
        tag ${inst}_g$name metal3 [expr {$xg - 0.15}] [expr {$ym - 0.8}] [expr {$xg + 0.15}] [expr {$ym - 0.5}]
        rect metal2 [expr {$xg - 0.15}] [expr {$yjoin - 0.1}] [expr {$xr + 1.0}] [expr {$yjoin + 0.1}]
        arl_swbank_via 2 [expr {$xg - 0.1}] [expr {$yjoin - 0.1}] [expr {$xg + 0.1}] [expr {$yjoin + 0.1}]

        # RESISTORS
        device rppd ${inst}_xrb$name [expr {$xr + $rb_len / 2.0}] $yrb 90 w 1 l 19 bar 0
        device rppd ${inst}_xrg$name [expr {$xr + $rg_len / 2.0}] $yrg 90 w 1 l 7.5 bar 0
        set xgate [dict get $gate_x $bit]
        rect metal2 [expr {$xr + 8.8}] [expr {$yrg - 0.1}] [expr {$xgate + 0.15}] [expr {$yrg + 0.1}]
        arl_swbank_via 2 [expr {$xgate - 0.1}] [expr {$yrg - 0.1}] [expr {$xgate + 0.1}] [expr {$yrg + 0.1}]
        dict set gate_top $bit [expr {$yrg + 0.15}]

        # VSS
        # Joins to a ring stay under 0.3 um wide, so no wide Metal1 faces the
        # gate row inside the ring.
        rect metal1 [expr {$xr + 20.3}] [expr {$yrb - 0.14}] [expr {$xr + 21.1}] [expr {$yrb + 0.14}]
        rect metal1 [expr {$xc + $ring_x - 0.2}] [expr {$yrb - 0.84}] [expr {$xr + 0.2}] [expr {$yrb - 0.56}]
        foreach x {2.5 7.0} {
            rect metal1 [expr {$xr + $x - 0.14}] [expr {$yrb + 1.0}] [expr {$xr + $x + 0.14}] [expr {$yrg - 1.0}]
        }
        rect metal1 [expr {$xc - 0.14}] $previous_top [expr {$xc + 0.14}] [expr {$ym - $ring_y + 0.15}]
        set previous_top [expr {$ym + $ring_y - 0.15}]
    }

    # GATE LINES
    foreach bit {2 1 0} {
        set x [dict get $gate_x $bit]
        rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [dict get $gate_top $bit]
        pin gate$bit metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 1.0
    }

    # VSS SPINE AND PIN
    lassign [lrange $rows end-2 end] bit pair ym
    set top [expr {$ym + [lindex [dict get $bits $bit] 5] + 1.14}]
    rect metal1 [expr {$xspine - 0.3}] 0 [expr {$xspine - 0.07}] $top
    pin vss metal1 0.25 0 [expr {$xspine - 0.07}] 0.28
}
