hybrids with their switch banks and terminations, every code
.include benches/hybrid_fixture.spice

* INPUT HYBRID, PORTS 1 TO 3
v1 i1 0 dc 0 ac 1 portnum 1 z0 50
v2 i2 0 dc 0 ac 1 portnum 2 z0 50
v3 i3 0 dc 0 ac 1 portnum 3 z0 50
xterm_in i4 0 arl_term

* OUTPUT HYBRID, PORTS 4 TO 6
v4 o1 0 dc 0 ac 1 portnum 4 z0 50
v5 o2 0 dc 0 ac 1 portnum 5 z0 50
v6 o3 0 dc 0 ac 1 portnum 6 z0 50
xterm_out o4 0 arl_term

.control
set num_threads=1

* Vectors live in the plot of their analysis, so values kept across
* analyses are held in variables.
op
let supply = v(vdd)
set supply = "$&supply"
set suffix = _ghz

foreach code 000 001 010 011 100 101 110 111
  .include benches/set_code.ctl
  * The gate probes are written out here, since only the deck's own lines
  * are mapped onto the extracted core's labelled nets.
  let gates = vector(6)
  let gates[0] = v(xcore.xbank_in.g2_13)
  let gates[1] = v(xcore.xbank_in.g1_13)
  let gates[2] = v(xcore.xbank_in.g0_13)
  let gates[3] = v(xcore.xbank_out.g2_13)
  let gates[4] = v(xcore.xbank_out.g1_13)
  let gates[5] = v(xcore.xbank_out.g0_13)
  .include benches/check_gates.ctl

  * CROSSOVER
  * meas on an sp plot crashes this ngspice, so the crossing is found by hand.
  sp lin 201 20e9 40e9
  let split = db(s_2_1) - db(s_3_1)
  let f = real(frequency)
  let crossing = -1
  let index = 0
  while index < length(split) - 1
    let here = split[index]
    let next = split[index + 1]
    if here >= 0 & next < 0 & crossing < 0
      let crossing = f[index] + (f[index + 1] - f[index])*here/(here - next)
    end
    let index = index + 1
  end
  if crossing < 0
    echo "Error: code $code has no crossover from 20 to 40 GHz"
  end
  let xover = crossing/1e9
  echo xover_$code$suffix = $&xover

  * LOSS BEYOND THE SPLIT AT THE NOMINAL CODES
  * Points 85 and 125 are 28.5 and 32.5 GHz.
  let loss = -10*log10(mag(s_2_1)^2 + mag(s_3_1)^2)
  let loss_out = -10*log10(mag(s_5_4)^2 + mag(s_6_4)^2)
  if $code = 001
    let loss_low_in = loss[85]
    let loss_low_out = loss_out[85]
    set loss_low_in = "$&loss_low_in"
    set loss_low_out = "$&loss_low_out"
  end
  if $code = 101
    let loss_high_in = loss[125]
    let loss_high_out = loss_out[125]
    set loss_high_in = "$&loss_high_in"
    set loss_high_out = "$&loss_high_out"
  end
end

let loss_in = vector(2)
let loss_in[0] = $loss_low_in
let loss_in[1] = $loss_high_in
let loss_out = vector(2)
let loss_out[0] = $loss_low_out
let loss_out[1] = $loss_high_out
let loss_in_db = vecmax(loss_in)
let loss_out_db = vecmax(loss_out)
print loss_in_db
print loss_out_db
.endc
.end
