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

* CELLS
* Each cell's input (t1, t2) and output (t3, t4) through 50 ohm from a
* source that the output path's runs drive one at a time.
vcell1 cell1 0 dc 0 ac 0
vcell2 cell2 0 dc 0 ac 0
vcell3 cell3 0 dc 0 ac 0
vcell4 cell4 0 dc 0 ac 0
rcell1 t1 cell1 50
rcell2 t2 cell2 50
rcell3 t3 cell3 50
rcell4 t4 cell4 50

* A THIRD TERMINATION, PORT 7
* Its reflection is the return loss that both isolated ports see.
v7 term_probe 0 dc 0 ac 1 portnum 7 z0 50
xterm_probe term_probe 0 arl_term

.control
set num_threads=1

* Vectors live in the plot of their analysis, so values kept across
* analyses are held in variables.
op
let supply = v(vdd)
set supply = "$&supply"
set suffix = _ghz
set db_suffix = _db
set deg_suffix = _deg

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

  * TERMINATION
  * Worst return loss over both ranges, 27 to 34 GHz (points 70 to 140).
  if $code = 001
    let term_rl = -db(s_7_7)
    let term_rl_db = vecmin(term_rl[70,140])
    set term_rl_db = "$&term_rl_db"
  end

  * SPLIT AND ISOLATION ACROSS EACH RANGE AT ITS NOMINAL CODE
  * Points 70 to 100 are 27 to 30 GHz and points 110 to 140 are 31 to 34 GHz.
  * The split is taken into the 50 ohm ports at the through and coupled
  * ports, and the isolation between through and coupled ports with the
  * isolated port on its own termination.
  let first = 0
  if $code = 001
    let first = 70
    set range = low
  end
  if $code = 101
    let first = 110
    set range = high
  end
  if first > 0
    let last = first + 30
    let amp_in = abs(db(s_2_1) - db(s_3_1))
    let amp_out = abs(db(s_5_4) - db(s_6_4))
    let phase_in = abs(abs(180/pi*ph(s_2_1/s_3_1)) - 90)
    let phase_out = abs(abs(180/pi*ph(s_5_4/s_6_4)) - 90)
    let thru_in = db(s_3_2)
    let thru_out = db(s_6_5)
    let amp_in_db = vecmax(amp_in[first,last])
    let amp_out_db = vecmax(amp_out[first,last])
    let phase_in_deg = vecmax(phase_in[first,last])
    let phase_out_deg = vecmax(phase_out[first,last])
    let thru_in_db = vecmax(thru_in[first,last])
    let thru_out_db = vecmax(thru_out[first,last])
    echo split_amp_in_$range$db_suffix = $&amp_in_db
    echo split_amp_out_$range$db_suffix = $&amp_out_db
    echo split_phase_in_$range$deg_suffix = $&phase_in_deg
    echo split_phase_out_$range$deg_suffix = $&phase_out_deg
    echo thru_to_coupled_in_$range$db_suffix = $&thru_in_db
    echo thru_to_coupled_out_$range$db_suffix = $&thru_out_db
    set thru_in_db = "$&thru_in_db"
    set thru_out_db = "$&thru_out_db"

    let leak_out = db(s_6_5)
    let leak = leak_out[first,last]
    set hybrid_plot = $curplot

    * Input to isolated port: each hybrid driven alone at its input from 1 V
    * behind 50 ohm, so twice the voltage on its termination is the wave that
    * reaches it (S41 for a 50 ohm termination).
    let start = 20e9 + 0.1e9*first
    let stop = start + 3e9
    set start = "$&start"
    set stop = "$&stop"
    alter v2 ac = 0
    alter v3 ac = 0
    alter v4 ac = 0
    alter v5 ac = 0
    alter v6 ac = 0
    alter v7 ac = 0
    ac lin 31 $start $stop
    let iso_in_db = vecmax(db(2*v(i4)))
    echo input_to_isolated_in_$range$db_suffix = $&iso_in_db
    let worst = vector(2)
    let worst[0] = $thru_in_db
    let worst[1] = iso_in_db
    let isolation = vecmax(worst)
    echo isolation_in_$range$db_suffix = $&isolation
    alter v1 ac = 0
    alter v4 ac = 1
    ac lin 31 $start $stop
    let iso_out_db = vecmax(db(2*v(o4)))
    echo input_to_isolated_out_$range$db_suffix = $&iso_out_db
    let worst = vector(2)
    let worst[0] = $thru_out_db
    let worst[1] = iso_out_db
    let isolation = vecmax(worst)
    echo isolation_out_$range$db_suffix = $&isolation

    * OUTPUT PATH
    * A wave that leaves one cell's output leaks through the output hybrid
    * from its coupled to its through port and back through the other cell.
    * Each cell is driven alone from 1 V behind 50 ohm, so twice the voltage
    * at its far port is its S21 or S12.
    alter v4 ac = 0
    alter vcell1 ac = 1
    ac lin 31 $start $stop
    let forward = db(2*v(t3))
    set forward_a = $curplot
    alter vcell1 ac = 0
    alter vcell2 ac = 1
    ac lin 31 $start $stop
    let forward = db(2*v(t4))
    set forward_b = $curplot
    alter vcell2 ac = 0
    alter vcell3 ac = 1
    ac lin 31 $start $stop
    let reverse = db(2*v(t1))
    set reverse_a = $curplot
    alter vcell3 ac = 0
    alter vcell4 ac = 1
    ac lin 31 $start $stop
    let reverse = db(2*v(t2))
    alter vcell4 ac = 0
    let path_ab = {$forward_a}.forward + {$hybrid_plot}.leak + reverse
    let path_ba = {$forward_b}.forward + {$hybrid_plot}.leak + {$reverse_a}.reverse
    let output_path = max(vecmax(path_ab), vecmax(path_ba))
    echo output_path_$range$db_suffix = $&output_path
    alter v1 ac = 1
    alter v2 ac = 1
    alter v3 ac = 1
    alter v4 ac = 1
    alter v5 ac = 1
    alter v6 ac = 1
    alter v7 ac = 1
  end
end
echo term_return_loss_db = $term_rl_db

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
