gain difference of the two cells, each with its matching, driven alone
.include spice/arl_parasitics.spice
.include spice/arl_core.spice
.include spice/arl_match.spice
.include benches/iref_source.spice

vsup vdd 0 {vdd}
xiref iref vdd 0 arl_iref_source
vg2 gate2 0 dc 0
vg1 gate1 0 dc 0
vg0 gate0 0 dc {vdd}

* CELL A, PORTS 1 AND 2
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
xmatch_in_a p1 match_in_a shunt_a arl_match_in
xmatch_out_a match_out_a p2 vdd shunt_a arl_match_out
v2 p2 0 dc 0 ac 1 portnum 2 z0 50

* CELL B, PORTS 3 AND 4
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
xmatch_in_b p3 match_in_b shunt_b arl_match_in
xmatch_out_b match_out_b p4 vdd shunt_b arl_match_out
v4 p4 0 dc 0 ac 1 portnum 4 z0 50

* CORE
xcore base_a base_b col_a col_b iref
+ sa2_1 sa2_2 sa2_3 sa2_4 sa1_1 sa1_2 sa1_3 sa1_4 sa0_1 sa0_2 sa0_3 sa0_4
+ sb2_1 sb2_2 sb2_3 sb2_4 sb1_1 sb1_2 sb1_3 sb1_4 sb0_1 sb0_2 sb0_3 sb0_4
+ gate2 gate1 gate0 vdd gnd_a gnd_b 0 arl_core
xwiring match_in_a match_in_b match_out_a match_out_b base_a base_b col_a col_b
+ gnd_a gnd_b 0 shunt_a shunt_b arl_parasitics
.include benches/strip_ties.spice

.control
set num_threads=1
op
let cell_a_ma = 1e3*@r.xwiring.r_gnd_a[i]
let cell_b_ma = 1e3*@r.xwiring.r_gnd_b[i]
print cell_a_ma
print cell_b_ma

* Points 6 and 22 are 28.5 and 32.5 GHz.
sp lin 29 27e9 34e9
let difference = db(s_2_1) - db(s_4_3)
let gain_diff_low_db = difference[6]
let gain_diff_high_db = difference[22]
print gain_diff_low_db
print gain_diff_high_db
.endc
.end
