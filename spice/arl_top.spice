.include build/ctrl/arl_ctrl.spice
.include spice/arl_driver.spice

.subckt arl_top rf_in rf_out iref clk rst_n load code2 code1 code0 vdd vss
xctrl clk rst_n load code2 code1 code0 q2 q1 q0 vdd vss arl_ctrl
xdriver rf_in rf_out iref q2 q1 q0 vdd vss arl_driver
.ends arl_top
