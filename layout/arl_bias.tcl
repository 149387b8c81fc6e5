# BIAS REFERENCE
# C1 fills the upper part of the block and every device sits in a 21 um band
# below it. R2 runs straight along the bottom of the band, so its guard ring
# ties the substrate under the whole band, and the rings of the other devices
# join it on Metal1. R2's ends lie 40 um apart, at the base devices on the
# left and at the iref pad on the right, with Q1 between them.

# Pads in the block's own frame (um), the block spanning 0 0 56.24 60:
#   vss     Metal1 to Metal3     0.0  0.5  3.5  2.5  left edge
#   bias_b  Metal2 to TopMetal1  0.0  4.6  2.4  7.0  left edge
#   bias_a  Metal2 to TopMetal1  0.0 10.9  2.4 13.3  left edge
#   iref    Metal3              46.0 14.8 48.0 16.2
#   vdd     Metal5              46.0 24.0 48.0 28.0  on C1's bottom plate
proc arl_bias {inst} {
    # DEVICES
    # M2's source columns carry no Metal2 (viadrn 0), so its drain columns
    # drop on Metal2 under the device to the base bar. M3's gate contact
    # covers half its 8 um gate (polycov, viagate), since a full-length row
    # ends too close to the source pad (M1.b).
    device rppd ${inst}_r2 24.5 1.6 90 w 0.5 l 40 bar 0
    device rppd ${inst}_r4 6.0 6.6 0 w 1 l 1 bar 0
    device rppd ${inst}_r5 6.0 11.2 0 w 1 l 1 bar 0
    device sg13_lv_pmos ${inst}_m2 13.5 12.0 0 w 5 l 0.13 nf 8 \
        conn_gates 1 topc 1 botc 0 viadrn 0
    device sg13_lv_pmos ${inst}_m1 19.5 12.5 0 w 2 l 2 nf 1 botc 0
    place npn13G2 ${inst}_q1 27.5 11.0 90
    arl_ring 27.5 11.0
    device rppd ${inst}_r1 27.5 5.4 90 w 1 l 1.25 bar 0
    device sg13_lv_nmos ${inst}_m3 38.5 5.5 0 w 0.3 l 8 nf 1 botc 0 polycov 50 viagate 50

    # C1 keeps the 3.0 pF of a 45 um square in a block 60 um tall
    arl_mim 28.57 22.0 54.14 37.4

    # N-WELL AND ITS TIE
    rect nwell 8.9 8.6 22.0 15.2
    rect nsd 9.6 9.3 9.9 14.6
    rect nsc 9.67 9.8 9.83 14.0
    rect metal1 9.67 8.5 9.83 14.1

    # VSS
    # The rings of R4, R5, R1 and Q1 join R2's ring, and M3's source drops
    # onto it.
    stack 1 3 0.0 0.5 3.5 2.5
    rect metal1 6.7 2.4 7.1 9.8
    rect metal1 27.3 2.4 27.7 4.4
    rect metal1 25.3 6.4 25.965 8.0
    rect metal1 25.805 5.2 26.6 5.6
    rect metal1 42.57 2.4 42.87 5.4

    # VDD
    # A Metal1 bar under M2 takes its outer source columns, M1's source and
    # the well tie, and rises on Metal5 into C1's bottom plate.
    rect metal1 9.0 8.5 20.84 8.9
    foreach x {11.46 12.48 13.5 14.52 15.54} {
        rect metal1 [expr {$x - 0.13}] 8.5 [expr {$x + 0.13}] 9.6
    }
    rect metal1 20.54 8.5 20.84 11.6
    stack 1 5 9.0 7.9 10.4 8.9
    rect metal5 9.0 7.9 10.4 21.6
    rect metal5 46.0 24.0 48.0 28.0

    # BASE
    # M2's drain columns, R4 and R5, R2's left end and Q1's base
    foreach x {11.97 12.99 14.01 15.03} {
        rect metal2 [expr {$x - 0.1}] 7.2 [expr {$x + 0.1}] 9.6
    }
    rect metal2 3.9 7.2 23.5 7.6
    rect metal2 5.57 7.2 6.43 10.6
    rect metal2 23.1 7.2 23.5 11.4
    rect metal2 23.1 10.6 26.0 11.4
    rect metal1 25.1 10.6 26.5 11.4
    stack 1 2 25.1 10.6 26.0 11.4
    stack 2 3 4.0 1.35 4.5 1.85
    rect metal3 4.0 1.35 4.5 7.6
    stack 2 3 4.0 7.2 4.5 7.6

    # EMITTER
    rect metal2 26.8 6.6 28.2 11.0
    rect metal2 26.8 6.6 28.55 7.4
    rect metal2 28.18 5.4 28.55 7.4

    # GATE
    # M2's gate row, M1's drain and the M3 diode meet on a Metal4 spine that
    # rises into C1's top plate.
    rect metal2 15.18 14.48 18.6 14.77
    stack 2 4 17.9 14.35 18.6 14.9
    rect metal2 18.0 10.6 18.6 11.5
    stack 2 4 17.9 10.6 18.6 11.2
    rect metal4 17.9 10.6 18.6 20.8
    stack 4 6 16.8 18.2 19.8 20.8
    rect metal6 16.8 18.2 19.8 23.0
    rect metal4 17.9 17.0 38.8 17.6
    rect metal4 38.2 7.0 38.8 17.6
    rect metal2 38.3 5.6 38.7 7.6
    stack 2 4 38.2 7.0 38.8 7.6
    rect metal2 34.18 4.6 34.38 7.6
    rect metal2 34.18 7.0 38.8 7.6

    # M3's contact pads alone are under the Metal1 and Metal2 minimum areas
    # (M1.d, M2.d), so they are lengthened away from the gate row.
    rect metal1 34.13 4.9 34.43 5.5
    rect metal2 42.62 4.6 42.82 5.5

    # IREF
    # Q1's collector, R2's right end and M1's gate
    rect metal1 28.5 10.5 30.1 11.5
    stack 1 3 29.1 10.5 30.1 11.5
    rect metal3 29.1 10.5 30.1 16.0
    stack 2 3 19.2 13.4 19.8 13.85
    rect metal3 19.2 13.4 19.8 16.0
    rect metal3 19.2 15.5 48.0 16.0
    rect metal3 46.0 14.8 48.0 16.2
    stack 2 3 44.49 1.35 44.99 1.85
    rect metal3 44.49 1.35 44.99 16.0

    # OUTPUT RESISTORS TO THE PADS
    rect metal2 2.4 5.635 6.43 6.005
    stack 2 6 0.0 4.6 2.4 7.0
    rect metal2 2.4 11.795 6.43 12.165
    stack 2 6 0.0 10.9 2.4 13.3
}
