driver on real supplies at its vdd pin, kicked and swept at every code
.include spice/arl_driver.spice
.include benches/iref_source.spice

* SUPPLY NETWORK
* supply_network.ctl sets its values for each of the three supplies.
vsource source 0 {vdd}
lsupply source supply_mid 1n
rsupply supply_mid vdd 0.3
cpad vdd 0 150f
cdecap vdd decap_mid 20p
ldecap decap_mid decap_end 10p
rdecap decap_end 0 1e12

* DRIVER UNDER TEST
xiref iref vdd 0 arl_iref_source
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 dc {vdd}
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
xdut rf_in rf_out iref code2 code1 code0 vdd 0 arl_driver

* PORTS
* The input port also carries the kick: 20 mV open circuit for 3 ps.
vin rf_in 0 dc 0 ac 1 portnum 1 z0 50 pulse(0 20m 100p 1p 1p 3p 1)
vout rf_out 0 dc 0 ac 1 portnum 2 z0 50

* Trapezoidal steps otherwise ring from one point to the next at about
* 0.5 uV on rf_out, which swamps the decayed ring and its growth; xmu=0.49
* damps that and moved a self-sustained ring by 0.6 %.
.option xmu=0.49

* With the 20 pF branch at the pin the operating point of code 101 at slow
* failed in gmin and source stepping; 1e12 ohm (1 pA per volt) from every
* node to ground lets it converge.
.option rshunt=1e12

.control
set num_threads=1
op
let supply = v(source)
set supply = "$&supply"

* STABILITY
* Each code starts from the netlist, as in the kick loop below.
foreach network 1 2 3
  set k_least = 1e9
  set delta_most = 0
  foreach code 000 001 010 011 100 101 110 111
    reset
    .include benches/supply_network.ctl
    .include benches/set_code.ctl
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
    echo k_{$supply_name}_$code = $&k_code
    echo delta_{$supply_name}_$code = $&delta_code
    if k_code < $k_least
      set k_least = "$&k_code"
    end
    if delta_code > $delta_most
      set delta_most = "$&delta_code"
    end
    destroy all
  end
  let k_{$supply_name} = $k_least
  let delta_{$supply_name} = $delta_most
  print k_{$supply_name} delta_{$supply_name}
end

* KICK
* The ring is read 3.5 to 4 ns after the kick, and its growth is its
* peak-to-peak there over that of the half nanosecond before. A run that
* ends in a ring leaves the next operating point no start, so each code
* starts again from the netlist.
foreach network 1 2 3
  set ring_most = 0
  set growth_most = 0
  foreach code 001 101 111
    reset
    .include benches/supply_network.ctl
    save v(rf_out) v(xdut.xcore.xbank_in_g2_13) v(xdut.xcore.xbank_in_g1_13) v(xdut.xcore.xbank_in_g0_13)
    save v(xdut.xcore.xbank_out_g2_13) v(xdut.xcore.xbank_out_g1_13) v(xdut.xcore.xbank_out_g0_13)
    .include benches/set_code.ctl
    let gates = vector(6)
    let gates[0] = v(xdut.xcore.xbank_in_g2_13)
    let gates[1] = v(xdut.xcore.xbank_in_g1_13)
    let gates[2] = v(xdut.xcore.xbank_in_g0_13)
    let gates[3] = v(xdut.xcore.xbank_out_g2_13)
    let gates[4] = v(xdut.xcore.xbank_out_g1_13)
    let gates[5] = v(xdut.xcore.xbank_out_g0_13)
    .include benches/check_gates.ctl
    tran 1p 4.1n 0 2p
    meas tran late_top max v(rf_out) from=3.6n to=4.1n
    meas tran late_bottom min v(rf_out) from=3.6n to=4.1n
    meas tran early_top max v(rf_out) from=3.1n to=3.6n
    meas tran early_bottom min v(rf_out) from=3.1n to=3.6n
    let ring = 1e3*(late_top - late_bottom)
    let growth = (late_top - late_bottom)/(early_top - early_bottom)
    echo ring_{$supply_name}_$code = $&ring
    echo growth_{$supply_name}_$code = $&growth
    if ring > $ring_most
      set ring_most = "$&ring"
    end
    if growth > $growth_most
      set growth_most = "$&growth"
    end
    destroy all
  end
  let ring_{$supply_name}_mv = $ring_most
  let growth_{$supply_name} = $growth_most
  print ring_{$supply_name}_mv growth_{$supply_name}
end
.endc
.end
