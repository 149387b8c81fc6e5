* DRIVER UNDER TEST
.include spice/arl_driver.spice
.include benches/iref_source.spice

vsup vdd 0 {vdd}
xiref iref vdd 0 arl_iref_source
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 dc {vdd}
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
xdut rf_in rf_out iref code2 code1 code0 vdd 0 arl_driver
