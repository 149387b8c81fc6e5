kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 85

[[spec]]
name = "cell_k"
figure = "cell_alone.k_min"
min = 1
about = "least K of one cell, 1 to 60 GHz"
