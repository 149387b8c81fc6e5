gain difference of the two cells, each with its matching, driven alone
.include spice/arl_parasitics.spice
.include spice/arl_core.spice
.include spice/arl_match.spice
.include benches/iref_source.spice
.include benches/cells_fixture.spice
vsup vdd 0 {vdd}

.control
set num_threads=1
op
let cell_a_ma = 1e3*@r.xwiring.r_gnd_a[i]
let cell_b_ma = 1e3*@r.xwiring.r_gnd_b[i]
print cell_a_ma
print cell_b_ma

* Points 6 and 22 are 28.5 and 32.5 GHz.
sp lin 29 27e9 34e9
let difference = db(s_2_1) - db(s_4_3)
let gain_diff_low_db = difference[6]
let gain_diff_high_db = difference[22]
print gain_diff_low_db
print gain_diff_high_db
.endc
.end
