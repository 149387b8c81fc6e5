cell-input quadrature with the output hybrid replaced by 50 ohm loads
* The driver's chain up to the output matching, whose outputs each see 50 ohm,
* so the output hybrid's share of the quadrature error drops out.
.include spice/arl_parasitics.spice
.include spice/arl_hybrid.spice
.include spice/arl_match.spice
.include spice/arl_core.spice
.include benches/iref_source.spice

* SUPPLY, REFERENCE AND CODE
vsup vdd 0 {vdd}
xiref iref vdd 0 arl_iref_source
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 dc {vdd}
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
xinv2 gate2 code2 vdd 0 sg13g2_inv_8
xinv1 gate1 code1 vdd 0 sg13g2_inv_8
xinv0 gate0 code0 vdd 0 sg13g2_inv_8

* SOURCE AND INPUT HYBRID
vsource source 0 dc 0 ac 1
rsource source rf_in 50
xhybrid_in rf_in thru_in cpl_in iso_in
+ sin2_1 sin2_2 sin2_3 sin2_4 sin1_1 sin1_2 sin1_3 sin1_4 sin0_1 sin0_2 sin0_3 sin0_4
+ 0 arl_hybrid
xterm_in iso_in 0 arl_term

* CELLS
xmatch_in_a thru_in match_in_a shunt_a arl_match_in
xmatch_in_b cpl_in match_in_b shunt_b arl_match_in
xcore base_a base_b col_a col_b iref
+ sin2_1 sin2_2 sin2_3 sin2_4 sin1_1 sin1_2 sin1_3 sin1_4 sin0_1 sin0_2 sin0_3 sin0_4
+ sb2_1 sb2_2 sb2_3 sb2_4 sb1_1 sb1_2 sb1_3 sb1_4 sb0_1 sb0_2 sb0_3 sb0_4
+ gate2 gate1 gate0 vdd gnd_a gnd_b 0 arl_core
xwiring match_in_a match_in_b match_out_a match_out_b base_a base_b col_a col_b
+ gnd_a gnd_b 0 shunt_a shunt_b decap_a decap_b arl_parasitics
xmatch_out_a match_out_a load_a vdd shunt_a decap_a arl_match_out
xmatch_out_b match_out_b load_b vdd shunt_b decap_b arl_match_out

* LOADS IN PLACE OF THE OUTPUT HYBRID
rload_a load_a 0 50
rload_b load_b 0 50

* OUTPUT BANK'S STRIPS, TIED DOWN
.param tie = 10k
rb21 sb2_1 0 {tie}
rb22 sb2_2 0 {tie}
rb23 sb2_3 0 {tie}
rb24 sb2_4 0 {tie}
rb11 sb1_1 0 {tie}
rb12 sb1_2 0 {tie}
rb13 sb1_3 0 {tie}
rb14 sb1_4 0 {tie}
rb01 sb0_1 0 {tie}
rb02 sb0_2 0 {tie}
rb03 sb0_3 0 {tie}
rb04 sb0_4 0 {tie}

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

foreach code 001 101
  .include benches/set_code.ctl
  let gates = vector(6)
  let gates[0] = v(xcore.xbank_in_g2_13)
  let gates[1] = v(xcore.xbank_in_g1_13)
  let gates[2] = v(xcore.xbank_in_g0_13)
  let gates[3] = v(xcore.xbank_out_g2_13)
  let gates[4] = v(xcore.xbank_out_g1_13)
  let gates[5] = v(xcore.xbank_out_g0_13)
  .include benches/check_gates.ctl

  if $code = 001
    ac lin 13 27e9 30e9
  else
    ac lin 13 31e9 34e9
  end
  let ratio = v(base_b)/v(base_a)
  let phase = 180/pi*cph(ratio)
  let phase_error = vecmax(abs(abs(phase) - 90))
  let imbalance = vecmax(abs(db(ratio)))
  set phase_$code = "$&phase_error"
  set imbalance_$code = "$&imbalance"
end

let loads_phase_low_deg = $phase_001
let loads_phase_high_deg = $phase_101
let loads_imbalance_low_db = $imbalance_001
let loads_imbalance_high_db = $imbalance_101
print loads_phase_low_deg
print loads_phase_high_deg
print loads_imbalance_low_db
print loads_imbalance_high_db
.endc
.end
