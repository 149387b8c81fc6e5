driver supply power, reference and cell currents, idle at the nominal low code, from a supply ramp
.include spice/arl_driver.spice
.include benches/iref_source.spice

* SUPPLY RAMP
* The supply rises over 100 ns, so the bias has to start by itself. A second
* driver on its own supply is fed by an ideal 0.3 mA and sets the currents
* that the PMOS-fed one is judged against.
vsup vdd 0 pwl(0 0 100n {vdd})
vsup_ideal vdd_ideal 0 pwl(0 0 100n {vdd})

* DRIVER UNDER TEST
xiref iref_feed vdd 0 arl_iref_source
vfeed iref_feed iref dc 0
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 pwl(0 0 100n {vdd})
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
xdut rf_in rf_out iref code2 code1 code0 vdd 0 arl_driver
rin rf_in 0 50
rout rf_out 0 50

* DRIVER ON THE IDEAL REFERENCE
iref_ideal 0 iref_ideal dc 0.3m
vc0_ideal c0_ideal 0 pwl(0 0 100n {vdd})
rc2_ideal c2 code2_ideal 1k
rc1_ideal c1 code1_ideal 1k
rc0_ideal c0_ideal code0_ideal 1k
xideal rf_in_ideal rf_out_ideal iref_ideal code2_ideal code1_ideal code0_ideal vdd_ideal 0 arl_driver
rin_ideal rf_in_ideal 0 50
rout_ideal rf_out_ideal 0 50

.control
set num_threads=1
* An operating point can land on a wrong state silently, and the bias must
* start from the ramp, so the currents are read late in a transient from 0 V.
* At slow_cold the bias loop settles in about 6 us, since M2's gate then
* discharges through M3 at tens of nA.
save v(vdd) v(iref) v(iref_ideal) i(vsup) i(vfeed)
* The base line (M2's drain) is probed by its extracted name.
save v(xdut.xcore.xbias_base)
save @r.xdut.xwiring.r_gnd_a[i] @r.xdut.xwiring.r_gnd_b[i]
save @r.xideal.xwiring.r_gnd_a[i] @r.xideal.xwiring.r_gnd_b[i]
tran 1n 8u 0 2n
meas tran supply_a avg i(vsup) from=7.5u to=8u
meas tran supply_v avg v(vdd) from=7.5u to=8u
meas tran reference_v avg v(iref) from=7.5u to=8u
meas tran base_v avg v(xdut.xcore.xbias_base) from=7.5u to=8u
meas tran feed_a avg i(vfeed) from=7.5u to=8u
meas tran return_a avg @r.xdut.xwiring.r_gnd_a[i] from=7.5u to=8u
meas tran return_b avg @r.xdut.xwiring.r_gnd_b[i] from=7.5u to=8u
meas tran ideal_a avg @r.xideal.xwiring.r_gnd_a[i] from=7.5u to=8u
meas tran ideal_b avg @r.xideal.xwiring.r_gnd_b[i] from=7.5u to=8u
let supply_mw = -1e3*supply_a*supply_v
let iref_ma = 1e3*feed_a
let cell_a_ma = 1e3*return_a
let cell_b_ma = 1e3*return_b
let v_iref = reference_v
let iref_headroom_v = supply_v - reference_v
let base_headroom_v = supply_v - base_v
let iref_error_pct = 100*abs(feed_a/0.3e-3 - 1)
let error_a = 100*abs(return_a/ideal_a - 1)
let error_b = 100*abs(return_b/ideal_b - 1)
let bias_error_pct = max(max(error_a, error_b), iref_error_pct)
print supply_mw
print iref_ma
print cell_a_ma
print cell_b_ma
print v_iref
print iref_headroom_v
print base_headroom_v
print iref_error_pct
print bias_error_pct
.endc
.end
