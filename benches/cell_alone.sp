cell-alone stability, match and gain, one arl_cell with its matching in 50 ohm
.include spice/arl_match.spice
.include spice/arl_return.spice

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iref 0 iref dc 0.3m
xbias iref bias_a bias_b vdd 0 arl_bias

* CELL UNDER TEST
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
xin_a p1 in_a 0 arl_match_in
xcell_a in_a col_a bias_a gnd_a arl_cell
xret_a gnd_a 0 arl_return
xout_a col_a p2 feed_a 0 arl_match_out
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
* Zero-volt ammeter on the collector feed
vsense vdd feed_a dc 0

* SECOND CELL, TERMINATED
xin_b t1 in_b 0 arl_match_in
xcell_b in_b col_b bias_b gnd_b arl_cell
xret_b gnd_b 0 arl_return
xout_b col_b t2 vdd 0 arl_match_out
rt1 t1 0 50
rt2 t2 0 50

.control
set num_threads=1

* OPERATING POINT
op
let ic_ma = 1e3*i(vsense)
let emit = vector(8)
let emit[0] = v(xcell_a.e1)
let emit[1] = v(xcell_a.e2)
let emit[2] = v(xcell_a.e3)
let emit[3] = v(xcell_a.e4)
let emit[4] = v(xcell_a.e5)
let emit[5] = v(xcell_a.e6)
let emit[6] = v(xcell_a.e7)
let emit[7] = v(xcell_a.e8)
let vce_min_v = v(col_a) - vecmax(emit)
let v_iref = v(iref)
print ic_ma
print vce_min_v
print v_iref

* Every analysis starts with no plots, so a failed one leaves no vectors to read.
* STABILITY, 1 TO 60 GHZ
destroy all
sp lin 119 1e9 60e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2*mag(s_1_2*s_2_1))
let k_min = vecmin(rollett)
let delta_max = vecmax(mag(delta))
print k_min
print delta_max

* INPUT MATCH, 27 TO 34 GHZ
destroy all
sp lin 15 27e9 34e9
let s11_max_db = vecmax(db(s_1_1))
print s11_max_db

* GAIN AT THE RANGE CENTRES AND THE TOP EDGE
destroy all
sp lin 1 28.5e9 28.5e9
let s21_low_db = db(s_2_1)
print s21_low_db
destroy all
sp lin 1 32.5e9 32.5e9
let s21_high_db = db(s_2_1)
print s21_high_db
destroy all
sp lin 1 34e9 34e9
let s21_34_db = db(s_2_1)
print s21_34_db

.endc
.end
