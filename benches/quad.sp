quadrature and amplitude balance at the cell inputs, nominal codes
.include benches/driver_fixture.spice
.include spice/arl_core.spice
.include benches/cells_fixture.spice
vsource source 0 dc 0 ac 1
rsource source rf_in 50
rload rf_out 0 50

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

  if $code = 001
    ac lin 13 27e9 30e9
  else
    ac lin 13 31e9 34e9
  end
  let ratio = v(xdut.base_b)/v(xdut.base_a)
  let phase = 180/pi*cph(ratio)
  let phase_error = vecmax(abs(abs(phase) - 90))
  let imbalance = vecmax(abs(db(ratio)))
  set phase_$code = "$&phase_error"
  set imbalance_$code = "$&imbalance"

  * CELL REFLECTION AT THE HYBRID PORTS
  * Each cell with its matching and wiring, the other ports in 50 ohm
  if $code = 001
    sp lin 13 27e9 30e9
  else
    sp lin 13 31e9 34e9
  end
  let gamma_a = vecmax(mag(s_1_1))
  let gamma_b = vecmax(mag(s_3_3))
  let reverse_a = vecmax(db(s_2_1*s_1_2))
  let reverse_b = vecmax(db(s_4_3*s_3_4))
  set gamma_a_$code = "$&gamma_a"
  set gamma_b_$code = "$&gamma_b"
  set reverse_a_$code = "$&reverse_a"
  set reverse_b_$code = "$&reverse_b"
end

let phase_error_low_deg = $phase_001
let phase_error_high_deg = $phase_101
let imbalance_low_db = $imbalance_001
let imbalance_high_db = $imbalance_101
print phase_error_low_deg
print phase_error_high_deg
print imbalance_low_db
print imbalance_high_db

let gamma_a_low = $gamma_a_001
let gamma_b_low = $gamma_b_001
let gamma_a_high = $gamma_a_101
let gamma_b_high = $gamma_b_101
let gamma_low = max(gamma_a_low, gamma_b_low)
let gamma_high = max(gamma_a_high, gamma_b_high)
let reverse_a_low_db = $reverse_a_001
let reverse_b_low_db = $reverse_b_001
let reverse_a_high_db = $reverse_a_101
let reverse_b_high_db = $reverse_b_101
print gamma_a_low
print gamma_b_low
print gamma_a_high
print gamma_b_high
print gamma_low
print gamma_high
print reverse_a_low_db
print reverse_b_low_db
print reverse_a_high_db
print reverse_b_high_db
.endc
.end
