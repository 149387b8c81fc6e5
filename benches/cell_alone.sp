cell-alone stability, match and gain, both cells of arl_core with their matching between 50 ohm ports
.include spice/arl_parasitics.spice
.include spice/arl_core.spice
.include spice/arl_match.spice
.include benches/iref_source.spice

* SUPPLY, REFERENCE AND CODE
vsup vdd 0 {vdd}
xiref iref vdd 0 arl_iref_source
vg2 gate2 0 dc 0
vg1 gate1 0 dc 0
vg0 gate0 0 dc {vdd}

* CELL A, PORTS 1 AND 2
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
xmatch_in_a p1 match_in_a shunt_a arl_match_in
xmatch_out_a match_out_a p2 feed_a shunt_a decap_a arl_match_out
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
* Zero-volt ammeter on the collector feed
vsense vdd feed_a dc 0

* CELL B, PORTS 3 AND 4
* Each cell's two-port is read with the other cell's ports in 50 ohm.
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
xmatch_in_b p3 match_in_b shunt_b arl_match_in
xmatch_out_b match_out_b p4 vdd shunt_b decap_b arl_match_out
v4 p4 0 dc 0 ac 1 portnum 4 z0 50

* CORE
* The strip nodes stand alone here, so each is tied down for the operating point.
xcore base_a base_b col_a col_b iref
+ sa2_1 sa2_2 sa2_3 sa2_4 sa1_1 sa1_2 sa1_3 sa1_4 sa0_1 sa0_2 sa0_3 sa0_4
+ sb2_1 sb2_2 sb2_3 sb2_4 sb1_1 sb1_2 sb1_3 sb1_4 sb0_1 sb0_2 sb0_3 sb0_4
+ gate2 gate1 gate0 vdd gnd_a gnd_b 0 arl_core
* Feeds and returns of the drawn core, from make returns
xwiring match_in_a match_in_b match_out_a match_out_b base_a base_b col_a col_b
+ gnd_a gnd_b 0 shunt_a shunt_b decap_a decap_b arl_parasitics
.include benches/strip_ties.spice

.control
set num_threads=1

* OPERATING POINT
op
let ic_ma = 1e3*i(vsense)
let emit = vector(8)
let emit[0] = v(xcore.xcell_a.e1)
let emit[1] = v(xcore.xcell_a.e2)
let emit[2] = v(xcore.xcell_a.e3)
let emit[3] = v(xcore.xcell_a.e4)
let emit[4] = v(xcore.xcell_a.e5)
let emit[5] = v(xcore.xcell_a.e6)
let emit[6] = v(xcore.xcell_a.e7)
let emit[7] = v(xcore.xcell_a.e8)
let vce_min_v = v(col_a) - vecmax(emit)
let v_iref = v(iref)
print ic_ma
print vce_min_v
print v_iref

* Every analysis starts with no plots, so a failed one leaves no vectors to read.
* STABILITY, 1 TO 60 GHZ
destroy all
sp lin 119 1e9 60e9
let delta_a = s_1_1*s_2_2 - s_1_2*s_2_1
let delta_b = s_3_3*s_4_4 - s_3_4*s_4_3
let k_a = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta_a)^2) / (2*mag(s_1_2*s_2_1))
let k_b = (1 - mag(s_3_3)^2 - mag(s_4_4)^2 + mag(delta_b)^2) / (2*mag(s_3_4*s_4_3))
let k_min = min(vecmin(k_a), vecmin(k_b))
let delta_max = max(vecmax(mag(delta_a)), vecmax(mag(delta_b)))
print k_min
print delta_max

* REFLECTION AND REVERSE TRANSFER AT THE HYBRID PORTS
* The output path is the cell's abs(S21 S12) plus the output hybrid's
* isolation at its -23 dB limit.
* Band 0 is the low range, band 1 the high range.
foreach band 0 1
  destroy all
  if $band = 0
    sp lin 13 27e9 30e9
  else
    sp lin 13 31e9 34e9
  end
  let gamma = max(vecmax(mag(s_1_1)), vecmax(mag(s_3_3)))
  let reverse = max(vecmax(db(s_2_1*s_1_2)), vecmax(db(s_4_3*s_3_4)))
  set gamma_$band = "$&gamma"
  set reverse_$band = "$&reverse"
end
let gamma_low = $gamma_0
let gamma_high = $gamma_1
let reverse_low_db = $reverse_0
let reverse_high_db = $reverse_1
print gamma_low
print gamma_high
print reverse_low_db
print reverse_high_db

* GAIN AT THE RANGE CENTRES AND THE TOP EDGE, WEAKER CELL
destroy all
sp lin 1 28.5e9 28.5e9
let s21_low_db = min(db(s_2_1), db(s_4_3))
print s21_low_db
destroy all
sp lin 1 32.5e9 32.5e9
let s21_high_db = min(db(s_2_1), db(s_4_3))
print s21_high_db
destroy all
sp lin 1 34e9 34e9
let s21_34_db = min(db(s_2_1), db(s_4_3))
print s21_34_db

.endc
.end
