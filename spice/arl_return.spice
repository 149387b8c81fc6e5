.subckt arl_return gnd_a gnd_b vss
* Emitter returns of both cells, from the core's gnd_a and gnd_b pins to the
* ground outside it. Capacitance-only extraction sees neither the self nor
* the mutual inductance, so they enter here.
* Estimate before drawing, at the budget's ceiling: 15 pH a cell, 2 pH mutual.
.param l_self = 15p
.param l_mutual = 2p
.param r_return = 0.1
l_a gnd_a m_a {l_self}
r_a m_a vss {r_return}
l_b gnd_b m_b {l_self}
r_b m_b vss {r_return}
k_ab l_a l_b {l_mutual/l_self}
.ends arl_return
