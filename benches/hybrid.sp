hybrids with their switch banks and terminations, every code
.include spice/arl_hybrid.spice
.include spice/arl_return.spice
.include spice/arl_core.spice
.include spice/arl_match.spice
.include benches/iref_source.spice

* SUPPLY AND CODE
vsup vdd 0 {vdd}
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 dc 0
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
xinv2 gate2 code2 vdd 0 sg13g2_inv_8
xinv1 gate1 code1 vdd 0 sg13g2_inv_8
xinv0 gate0 code0 vdd 0 sg13g2_inv_8

* INPUT HYBRID, PORTS 1 TO 3
v1 i1 0 dc 0 ac 1 portnum 1 z0 50
v2 i2 0 dc 0 ac 1 portnum 2 z0 50
v3 i3 0 dc 0 ac 1 portnum 3 z0 50
xhybrid_in i1 i2 i3 i4
+ a2_1 a2_2 a2_3 a2_4 a1_1 a1_2 a1_3 a1_4 a0_1 a0_2 a0_3 a0_4 0 arl_hybrid
xterm_in i4 0 arl_term

* OUTPUT HYBRID, PORTS 4 TO 6
v4 o1 0 dc 0 ac 1 portnum 4 z0 50
v5 o2 0 dc 0 ac 1 portnum 5 z0 50
v6 o3 0 dc 0 ac 1 portnum 6 z0 50
xhybrid_out o1 o2 o3 o4
+ b2_1 b2_2 b2_3 b2_4 b1_1 b1_2 b1_3 b1_4 b0_1 b0_2 b0_3 b0_4 0 arl_hybrid
xterm_out o4 0 arl_term

* CORE, CELLS IDLE
* Each hybrid takes its own bank of the core. The cells are biased and
* terminated in 50 ohm through their matching.
xiref iref vdd 0 arl_iref_source
xcore base_a base_b col_a col_b iref
+ a2_1 a2_2 a2_3 a2_4 a1_1 a1_2 a1_3 a1_4 a0_1 a0_2 a0_3 a0_4
+ b2_1 b2_2 b2_3 b2_4 b1_1 b1_2 b1_3 b1_4 b0_1 b0_2 b0_3 b0_4
+ gate2 gate1 gate0 vdd gnd_a gnd_b 0 arl_core
xreturn gnd_a gnd_b 0 arl_return
xmatch_in_a t1 base_a 0 arl_match_in
xmatch_in_b t2 base_b 0 arl_match_in
xmatch_out_a col_a t3 vdd 0 arl_match_out
xmatch_out_b col_b t4 vdd 0 arl_match_out
rt1 t1 0 50
rt2 t2 0 50
rt3 t3 0 50
rt4 t4 0 50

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
