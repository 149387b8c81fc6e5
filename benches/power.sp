driver supply power and cell currents, idle at the nominal low code
.include benches/driver_fixture.spice
rin rf_in 0 50
rout rf_out 0 50

.control
set num_threads=1
* An operating point can land on a wrong state silently, so the currents are
* read from a settled transient.
save all @r.xdut.xreturn.r_a[i] @r.xdut.xreturn.r_b[i]
tran 5p 2n
meas tran supply_a avg i(vsup) from=1n to=2n
meas tran reference_v avg v(iref) from=1n to=2n
meas tran return_a avg @r.xdut.xreturn.r_a[i] from=1n to=2n
meas tran return_b avg @r.xdut.xreturn.r_b[i] from=1n to=2n
meas tran supply_v avg v(vdd) from=1n to=2n
let supply_mw = 1e3*(-supply_a*supply_v + reference_v*0.3e-3)
let cell_a_ma = 1e3*return_a
let cell_b_ma = 1e3*return_b
let v_iref = reference_v
print supply_mw
print cell_a_ma
print cell_b_ma
print v_iref
.endc
.end
