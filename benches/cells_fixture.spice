* BOTH CELLS WITH THEIR MATCHING BETWEEN 50 OHM PORTS
* Ports 1 and 2 are cell A's hybrid-side input and output, 3 and 4 cell B's.
* The deck includes the wiring model, the core, the matching and the iref
* source, and supplies vdd. This core's strips are tied down and its gates
* held at code 001, which the cells don't see.

xcells_iref cells_iref vdd 0 arl_iref_source
vcells_g2 cells_gate2 0 dc 0
vcells_g1 cells_gate1 0 dc 0
vcells_g0 cells_gate0 0 dc {vdd}

* CELL A, PORTS 1 AND 2
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
xmatch_in_a p1 match_in_a shunt_a arl_match_in
xmatch_out_a match_out_a p2 vdd shunt_a decap_a arl_match_out
v2 p2 0 dc 0 ac 1 portnum 2 z0 50

* CELL B, PORTS 3 AND 4
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
xmatch_in_b p3 match_in_b shunt_b arl_match_in
xmatch_out_b match_out_b p4 vdd shunt_b decap_b arl_match_out
v4 p4 0 dc 0 ac 1 portnum 4 z0 50

* CORE
xcore base_a base_b col_a col_b cells_iref
+ sa2_1 sa2_2 sa2_3 sa2_4 sa1_1 sa1_2 sa1_3 sa1_4 sa0_1 sa0_2 sa0_3 sa0_4
+ sb2_1 sb2_2 sb2_3 sb2_4 sb1_1 sb1_2 sb1_3 sb1_4 sb0_1 sb0_2 sb0_3 sb0_4
+ cells_gate2 cells_gate1 cells_gate0 vdd gnd_a gnd_b 0 arl_core
xwiring match_in_a match_in_b match_out_a match_out_b base_a base_b col_a col_b
+ gnd_a gnd_b 0 shunt_a shunt_b decap_a decap_b arl_parasitics
.include benches/strip_ties.spice
