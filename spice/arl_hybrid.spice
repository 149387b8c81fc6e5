.include build/coupler/arl_coupler.spice

.subckt arl_hybrid p1 p2 p3 p4
+ s2_1 s2_2 s2_3 s2_4 s1_1 s1_2 s1_3 s1_4 s0_1 s0_2 s0_3 s0_4 vss
xcoupler p1 p2 p3 p4
+ s2_1 s2_2 s2_3 s2_4 s1_1 s1_2 s1_3 s1_4 s0_1 s0_2 s0_3 s0_4 vss arl_coupler
.ends arl_hybrid
