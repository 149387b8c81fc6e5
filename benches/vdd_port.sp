impedance into the driver's vdd pin from 1 to 60 GHz at every code
.include spice/arl_driver.spice
.include benches/iref_source.spice

* The supply holds DC through a choke, so the pin is open at RF to all but
* the test current.
vsource source 0 {vdd}
lchoke source vdd 1
iport 0 vdd dc 0 ac 1

xiref iref vdd 0 arl_iref_source
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 dc {vdd}
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
xdut rf_in rf_out iref code2 code1 code0 vdd 0 arl_driver
rin rf_in 0 50
rout rf_out 0 50

.control
set num_threads=1
op
let supply = v(source)
set supply = "$&supply"
set real_least = 1e9

foreach code 000 001 010 011 100 101 110 111
  .include benches/set_code.ctl
  let gates = vector(6)
  let gates[0] = v(xdut.xcore.xbank_in_g2_13)
  let gates[1] = v(xdut.xcore.xbank_in_g1_13)
  let gates[2] = v(xdut.xcore.xbank_in_g0_13)
  let gates[3] = v(xdut.xcore.xbank_out_g2_13)
  let gates[4] = v(xdut.xcore.xbank_out_g1_13)
  let gates[5] = v(xdut.xcore.xbank_out_g0_13)
  .include benches/check_gates.ctl

  ac lin 237 1e9 60e9
  let resistance = real(v(vdd))
  let real_code = vecmin(resistance)
  echo vdd_real_$code = $&real_code
  if real_code < $real_least
    set real_least = "$&real_code"
  end
  destroy all
end

let vdd_port_real_ohm = $real_least
print vdd_port_real_ohm
.endc
.end
