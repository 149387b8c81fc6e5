driver stability from 1 to 60 GHz at every code
.include benches/driver_fixture.spice
vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
set k_least = 1e9
set delta_most = 0

foreach code 000 001 010 011 100 101 110 111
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

  sp lin 237 1e9 60e9
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2*mag(s_1_2*s_2_1))
  let k_code = vecmin(rollett)
  let delta_code = vecmax(mag(delta))
  echo k_$code = $&k_code
  echo delta_$code = $&delta_code
  if k_code < $k_least
    set k_least = "$&k_code"
  end
  if delta_code > $delta_most
    set delta_most = "$&delta_code"
  end
end

let k_min = $k_least
let delta_max = $delta_most
print k_min
print delta_max
.endc
.end
