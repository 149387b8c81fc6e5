# BIAS BLOCK
# Drawn in a 60 um square frame of its own. Connections on its edges:
# bias_a at (19.5, 60) and bias_b at (19.5, 0) on Metal2, vss at (60, 27) on
# Metal1, iref and vdd pins at (0, 40) and (0, 45) on Metal2.
proc arl_bias_ring {x y gap} {
    set x1 [expr {$x - 3.13}]
    set x2 [expr {$x + 3.58}]
    set y1 [expr {$y - 3.15}]
    set y2 [expr {$y + 3.15}]
    lassign $gap g1 g2
    set sides [list [list $x1 $y1 [expr {$x1 + 0.5}] $y2] \
        [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] [list $x1 [expr {$y2 - 0.5}] $x2 $y2] \
        [list [expr {$x2 - 0.5}] $y1 $x2 $g1] [list [expr {$x2 - 0.5}] $g2 $x2 $y2]]
    foreach side $sides {
        lassign $side a1 b1 a2 b2
        rect psd $a1 $b1 $a2 $b2
        rect psc [expr {$a1 + 0.1}] [expr {$b1 + 0.1}] [expr {$a2 - 0.1}] [expr {$b2 - 0.1}]
        rect metal1 $a1 $b1 $a2 $b2
    }
}

proc arl_bias {} {
    # reference HBT, iref leaving through the gap in its ring
    place npn13G2 xbias_q1 14 30 90
    arl_bias_ring 14 30 {29.1 30.9}
    rect metal1 6.5 32.4 11.0 32.795
    device rppd xbias_r1 6.5 30 0 w 1 l 3 bar 0

    # base tied to collector
    rect metal1 11.9 28.0 12.98 30.925
    rect metal1 15.01 28.0 15.8 30.925
    rect metal1 11.9 28.0 15.8 28.6

    # emitter to degeneration, far end to vss
    rect metal2 13.3 30.5 14.7 32.2
    rect metal2 6.07 31.78 14.7 32.2
    rect metal2 6.07 26.5 6.93 28.22
    rect metal1 6.0 26.4 7.0 27.3
    stack 1 3 6.0 26.5 7.0 27.5

    # iref line to the decoupling and both output resistors
    rect metal1 15.01 29.6 20.0 30.4
    stack 1 2 19.0 29.6 20.0 30.4
    rect metal2 19.1 12.5 19.9 47.5
    rect metal2 19.0 29.6 23.3 30.4
    rect metal2 0 39.6 19.9 40.4
    pin iref metal2 0 39.0 3.0 41.0
    pin vdd metal2 0 44.0 3.0 46.0

    # reference decoupling, top plate on iref, bottom plate to vss
    device cap_cmim xbias_c1 40.0 30.0 0 w 30 l 30
    stack 2 6 20.8 28.8 23.3 31.2
    rect metal6 20.8 28.8 25.9 31.2
    rect metal5 22.5 26.0 25.0 28.0
    stack 3 5 22.5 26.3 24.0 27.7

    # vss line out to the right edge
    rect metal3 6.0 26.5 60.0 27.5
    stack 1 3 57.5 26.5 60.0 27.5
    rect metal1 57.5 26.85 60.0 27.15

    # output resistors
    device rppd xbias_r4 19.5 49.0 0 w 1 l 1 bar 0
    device rppd xbias_r5 19.5 11.0 0 w 1 l 1 bar 0
    rect metal2 19.08 47.5 19.92 48.445
    rect metal2 19.08 49.555 19.92 60.0
    rect metal2 19.08 11.555 19.92 12.5
    rect metal2 19.08 0 19.92 10.445
}
