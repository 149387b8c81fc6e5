.subckt arl_bias iref bias_a bias_b vdd vss
XQ1 iref base emit vss npn13G2 Nx=1
XM1 gate base vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
.ends
