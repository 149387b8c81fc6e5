.subckt ind_q15 a b l=100p
* the kit has no inductor model, so a series resistance sets Q = 15 at 30 GHz
.param rs = {2*3.14159265*30e9*l/15}
l1 a m {l}
r1 m b {rs}
.ends ind_q15
