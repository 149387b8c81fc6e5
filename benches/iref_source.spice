* REFERENCE SOURCE
* A kit PMOS mirror off vdd feeds iref, as the chip's own source would. Its
* diode side runs from a copy of vdd, so the 0.3 mA that programs it is not
* counted in the supply power. The long channel holds the delivered current
* within about 2 % while the pin moves from 0.25 V to 0.85 V under vdd.
.subckt arl_iref_source out vdd vss
evdd vprog vss vdd vss 1
xdiode prog prog vprog vprog sg13_lv_pmos w=400u l=4u ng=20 m=1 as=23.2p ad=23.2p ps=496u pd=496u
xout out prog vdd vdd sg13_lv_pmos w=400u l=4u ng=20 m=1 as=23.2p ad=23.2p ps=496u pd=496u
iprog prog vss dc 0.3m
.ends arl_iref_source
