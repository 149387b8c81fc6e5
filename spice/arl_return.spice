.subckt arl_return gnd_a gnd_b vss
* Emitter returns of both cells, from the core's gnd_a and gnd_b pins to the
* ground outside it. Capacitance-only extraction sees neither the self nor
* the mutual inductance, so they enter here.
* From the drawn planes by make returns: each bypass MIM's Metal5 plate
* (30 um wide, 18 um to its TopVia strip), the TopMetal2 planes (29.8 um wide,
* 3 um thick) along the rows to the pins at the array centre, and the 12 um
* necks across the centre line (cell A on TopMetal2, cell B on Metal5 under
* it). Device paths run from 34 um (middle columns) to 165 um (end columns),
* with the current split equally over a cell's eight devices. The necks carry
* the two cells' currents in opposite directions, so the mutual nearly cancels.
* The TopVia strips from each plate to its plane (26 um wide, about 3 um
* high) add about 0.05 pH a cell in parallel and are left out.
* The series resistance is the earlier estimate for the metal stack.
.param l_a = 8.34p
.param l_b = 8.49p
.param l_mutual = 0.17p
.param r_return = 0.1
l_a gnd_a m_a {l_a}
r_a m_a vss {r_return}
l_b gnd_b m_b {l_b}
r_b m_b vss {r_return}
k_ab l_a l_b {l_mutual/sqrt(l_a*l_b)}
.ends arl_return
