termination check
.param vdd=1.2
xt p 0 arl_term
vp p 0 dc 0 ac 1
.control
op
ac lin 3 1e9 30e9
let z = -v(p)/i(vp)
meas ac r_term find mag(z) at=1e9
.endc
.end
