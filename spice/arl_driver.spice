.include spice/arl_parasitics.spice
.include spice/arl_hybrid.spice
.include spice/arl_match.spice

.subckt arl_driver rf_in rf_out iref code2 code1 code0 vdd vss

* GATE DRIVERS
* A code bit of 1 leaves its strips floating, so each gate takes the inverted bit.
xinv2 gate2 code2 vdd vss sg13g2_inv_8
xinv1 gate1 code1 vdd vss sg13g2_inv_8
xinv0 gate0 code0 vdd vss sg13g2_inv_8

* INPUT HYBRID
xhybrid_in rf_in thru_in cpl_in iso_in
+ sin2_1 sin2_2 sin2_3 sin2_4 sin1_1 sin1_2 sin1_3 sin1_4 sin0_1 sin0_2 sin0_3 sin0_4
+ vss arl_hybrid
xterm_in iso_in vss arl_term

* INPUT MATCHING
* Each cell's matching shunts return to its own landing through the wiring model.
xmatch_in_a thru_in match_in_a shunt_a arl_match_in
xmatch_in_b cpl_in match_in_b shunt_b arl_match_in

* CORE
xcore base_a base_b col_a col_b iref
+ sin2_1 sin2_2 sin2_3 sin2_4 sin1_1 sin1_2 sin1_3 sin1_4 sin0_1 sin0_2 sin0_3 sin0_4
+ sout2_1 sout2_2 sout2_3 sout2_4 sout1_1 sout1_2 sout1_3 sout1_4 sout0_1 sout0_2 sout0_3 sout0_4
+ gate2 gate1 gate0 vdd gnd_a gnd_b vss arl_core

* WIRING OF THE DRAWN CORE
* Feeds and returns as drawn, which capacitance-only extraction can't see.
* The returns land on vss, the ground plane under the core's edges.
xwiring match_in_a match_in_b match_out_a match_out_b base_a base_b col_a col_b
+ gnd_a gnd_b vss shunt_a shunt_b decap_a decap_b arl_parasitics

* OUTPUT MATCHING
xmatch_out_a match_out_a load_a vdd shunt_a decap_a arl_match_out
xmatch_out_b match_out_b load_b vdd shunt_b decap_b arl_match_out

* OUTPUT HYBRID
* Cell A took the through path at the input, so it enters the coupled port
* here and both paths add at p1.
xhybrid_out rf_out load_b load_a iso_out
+ sout2_1 sout2_2 sout2_3 sout2_4 sout1_1 sout1_2 sout1_3 sout1_4 sout0_1 sout0_2 sout0_3 sout0_4
+ vss arl_hybrid
xterm_out iso_out vss arl_term
.ends arl_driver
