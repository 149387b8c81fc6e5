# Run by make layout in an empty folder, where it writes arl_core.gds.
set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/arl_swbank.tcl
source $here/arl_floorplan.tcl
source $here/arl_array.tcl
source $here/arl_bias.tcl

# Magic's own npn13G2 gives GDS that the kit deck refuses, so the kit's cell
# is read with its layers kept.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load arl_core -silent

# FLOORPLAN
# Input bank, bias region, array and output bank from left to right. The
# array frame's origin is the row's left end, 70 um right of the bias
# region's left edge, and each side's edge lies 72 um from the row, so cell
# B's return lands on the core's bottom edge over the gate straps.
set bank_width 25.43
set array_x [expr {$bank_width + 5.0 + 70.0}]
set array_y 57.5
set array_right [expr {2 * $::arl_root - 5.275}]
set out_x [expr {$array_x + $array_right + 5.0 + $bank_width}]
set bank_y -8.0

# BLOCKS
frame 0 $bank_y
arl_swbank sin xbank_in
frame $array_x $array_y
arl_array
frame $out_x $bank_y -1
arl_swbank sout xbank_out

# BIAS REGION
# The bias block fills the 60 um square at (-68, -30) of the array frame,
# mirrored so that its vss and bias pads face the row. bias_a rises in the
# gap beside C1 and bias_b drops, both on TopMetal1, into the top plates of
# the cells' decoupling C2 above and below the square, whose bottom plates
# lie on the vss spine.
frame [expr {$array_x - 11.5}] [expr {$array_y - 30.0}] -1
arl_bias xbias
pin iref metal3 46.0 14.8 48.0 16.2
pin vdd metal5 46.0 24.0 48.0 28.0
rect metal6 -2.0 10.9 0.0 65.2
rect metal6 -2.0 63.2 12.5 65.2
rect metal6 0.0 -5.2 2.4 7.0
rect metal6 0.0 -5.2 12.5 -3.2
rect metal3 -9.5 0.5 0.0 2.5
frame $array_x $array_y
foreach cell {a b} side {1 -1} {
    set ::arl_side $side
    arl_mim -40.0 33.0 40.0 40.0
    arl_rect metal6 -20.2 61.0 -14.5 67.0
    arl_stack 2 6 -18.5 62.5 -15.0 66.5
    arl_rect metal5 -19.4 35.0 -2.0 38.0
    arl_stack 3 5 -4.0 35.0 -2.0 38.0
    arl_rect metal1 -8.0 2.65 -2.0 3.15
    arl_stack 1 3 -4.0 2.0 -2.0 3.15
}
set ::arl_side 1
rect metal3 -4.0 -72.0 -2.0 72.0
stack 1 3 -4.0 -72.0 -2.0 -71.0
frame 0 0

# GATE STRAPS
# Each bank's gate line comes down on Metal3 from the bank's bottom edge to
# its own Metal2 strap, passing over the straps above it.
set gate_lines {2 14.35 1 15.35 0 16.35}
set strap_y {2 -10.0 1 -11.0 0 -12.0}
foreach {bit line} $gate_lines {
    set y [dict get $strap_y $bit]
    rect metal2 2.0 [expr {$y - 0.25}] [expr {$out_x - 2.0}] [expr {$y + 0.25}]
    foreach x [list $line [expr {$out_x - $line}]] {
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$bank_y + 1.0}]
        stack 2 3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    pin gate$bit metal2 2.0 [expr {$y - 0.25}] 6.0 [expr {$y + 0.25}]
}

# VSS
# A Metal1 strap below the gate straps joins both banks' vss bars, and a
# Metal3 strap joins the input bank's spine to the array's vss on its left.
set vss_y -14.0
rect metal1 0.25 [expr {$vss_y - 0.5}] [expr {$out_x - 0.25}] [expr {$vss_y + 0.5}]
foreach x [list 1.0 [expr {$bank_width - 1.5}] [expr {$out_x - 1.0}] [expr {$out_x - $bank_width + 1.5}]] {
    rect metal1 [expr {$x - 0.5}] $vss_y [expr {$x + 0.5}] [expr {$bank_y + 0.28}]
}
rect metal1 [expr {$bank_width - 0.4}] 17.0 [expr {$bank_width + 2.5}] 19.0
stack 1 3 [expr {$bank_width + 1.0}] 17.0 [expr {$bank_width + 2.5}] 19.0
rect metal3 [expr {$bank_width + 1.0}] 17.0 [expr {$array_x - 2.0}] 19.0
pin vss metal1 [expr {$out_x / 2.0 - 2.0}] [expr {$vss_y - 0.5}] [expr {$out_x / 2.0 + 2.0}] [expr {$vss_y + 0.5}]

gds write arl_core.gds
puts "arl_core drawn"
quit -noprompt
