.subckt arl_core in_a in_b out_a out_b iref
+ sin2_1 sin2_2 sin2_3 sin2_4 sin1_1 sin1_2 sin1_3 sin1_4 sin0_1 sin0_2 sin0_3 sin0_4
+ sout2_1 sout2_2 sout2_3 sout2_4 sout1_1 sout1_2 sout1_3 sout1_4 sout0_1 sout0_2 sout0_3 sout0_4
+ gate2 gate1 gate0 vdd gnd_a gnd_b vss

* BIAS
xbias iref bias_a bias_b vdd vss arl_bias

* AMPLIFIER CELLS
xcell_a in_a out_a bias_a gnd_a vss arl_cell
xcell_b in_b out_b bias_b gnd_b vss arl_cell

* STRIP SWITCH BANKS
xbank_in sin2_1 sin2_2 sin2_3 sin2_4 sin1_1 sin1_2 sin1_3 sin1_4 sin0_1 sin0_2 sin0_3 sin0_4
+ gate2 gate1 gate0 vss arl_swbank
xbank_out sout2_1 sout2_2 sout2_3 sout2_4 sout1_1 sout1_2 sout1_3 sout1_4 sout0_1 sout0_2 sout0_3 sout0_4
+ gate2 gate1 gate0 vss arl_swbank
.ends arl_core
