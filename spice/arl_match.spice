.subckt arl_match_in a b vss
* SHUNT CAPACITOR, 50 OHM SIDE
* Sized with the drawn core's base wiring (about 0.1 nF/m of base bus) and
* the hybrid's ports, for cell-input quadrature and flat gain across both ranges.
xc1 a vss cap_cmim w=8u l=8u
* SERIES INDUCTOR TO THE CELL
xl1 a b ind_q15 l=220p
.ends arl_match_in

.subckt arl_match_out c d vdd vss
* COLLECTOR FEED
* Resonates the collector and its drawn bus near the high range's top
xl1 c vdd ind_q15 l=165p
* DC BLOCK AND SHUNT TRIM
xc1 c d cap_cmim w=12u l=12u
xc2 d vss cap_cmim w=1.2u l=1.2u
* SUPPLY DECOUPLING
xc3 vdd vss cap_cmim w=30u l=30u
xc4 vdd vss cap_cmim w=30u l=30u
.ends arl_match_out
