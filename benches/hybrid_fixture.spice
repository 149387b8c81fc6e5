* HYBRIDS ON THE CORE'S OWN BANKS
* Ports i1 to i4 and o1 to o4 are the input and output hybrid's input,
* through, coupled and isolated ports.
.include spice/arl_hybrid.spice
.include spice/arl_parasitics.spice
.include spice/arl_core.spice
.include spice/arl_match.spice
.include benches/iref_source.spice

* SUPPLY AND CODE
vsup vdd 0 {vdd}
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 dc 0
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
xinv2 gate2 code2 vdd 0 sg13g2_inv_8
xinv1 gate1 code1 vdd 0 sg13g2_inv_8
xinv0 gate0 code0 vdd 0 sg13g2_inv_8

* HYBRIDS
xhybrid_in i1 i2 i3 i4
+ a2_1 a2_2 a2_3 a2_4 a1_1 a1_2 a1_3 a1_4 a0_1 a0_2 a0_3 a0_4 0 arl_hybrid
xhybrid_out o1 o2 o3 o4
+ b2_1 b2_2 b2_3 b2_4 b1_1 b1_2 b1_3 b1_4 b0_1 b0_2 b0_3 b0_4 0 arl_hybrid

* CORE, CELLS IDLE
* Each hybrid takes its own bank of the core. The cells are biased and
* reach t1 and t2 (inputs) and t3 and t4 (outputs) through their matching,
* where the deck terminates them in 50 ohm.
xiref iref vdd 0 arl_iref_source
xcore base_a base_b col_a col_b iref
+ a2_1 a2_2 a2_3 a2_4 a1_1 a1_2 a1_3 a1_4 a0_1 a0_2 a0_3 a0_4
+ b2_1 b2_2 b2_3 b2_4 b1_1 b1_2 b1_3 b1_4 b0_1 b0_2 b0_3 b0_4
+ gate2 gate1 gate0 vdd gnd_a gnd_b 0 arl_core
xwiring match_in_a match_in_b match_out_a match_out_b base_a base_b col_a col_b
+ gnd_a gnd_b 0 shunt_a shunt_b decap_a decap_b arl_parasitics
xmatch_in_a t1 match_in_a shunt_a arl_match_in
xmatch_in_b t2 match_in_b shunt_b arl_match_in
xmatch_out_a match_out_a t3 vdd shunt_a decap_a arl_match_out
xmatch_out_b match_out_b t4 vdd shunt_b decap_b arl_match_out
