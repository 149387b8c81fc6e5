driver gain and match at the nominal code of each range
.include benches/driver_fixture.spice
vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

foreach code 001 101
  .include benches/set_code.ctl
  * The gate probes are written out here, since only the deck's own lines
  * are mapped onto the extracted core's labelled nets.
  let gates = vector(6)
  let gates[0] = v(xdut.xcore.xbank_in_g2_13)
  let gates[1] = v(xdut.xcore.xbank_in_g1_13)
  let gates[2] = v(xdut.xcore.xbank_in_g0_13)
  let gates[3] = v(xdut.xcore.xbank_out_g2_13)
  let gates[4] = v(xdut.xcore.xbank_out_g1_13)
  let gates[5] = v(xdut.xcore.xbank_out_g0_13)
  .include benches/check_gates.ctl

  * RANGE SWEEP, 0.25 GHZ STEPS, CENTRE AT POINT 6
  if $code = 001
    sp lin 13 27e9 30e9
  else
    sp lin 13 31e9 34e9
  end
  let gain = db(s_2_1)
  let centre = gain[6]
  let spread = vecmax(gain) - vecmin(gain)
  let match = vecmax(db(s_1_1))
  set centre_$code = "$&centre"
  set spread_$code = "$&spread"
  set match_$code = "$&match"
end

let s21_low_db = $centre_001
let s21_high_db = $centre_101
let flat_low_db = $spread_001
let flat_high_db = $spread_101
let s11_low_db = $match_001
let s11_high_db = $match_101
print s21_low_db
print s21_high_db
print flat_low_db
print flat_high_db
print s11_low_db
print s11_high_db
.endc
.end
