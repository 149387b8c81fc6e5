.subckt arl_match_in a b vss
* SHUNT CAPACITOR, 50 OHM SIDE
xc1 a vss cap_cmim w=6.3u l=6.3u
* SERIES INDUCTOR TO THE CELL
xl1 a b ind_q15 l=213p
.ends arl_match_in

.subckt arl_match_out c d vdd vss
* COLLECTOR FEED
xl1 c vdd ind_q15 l=250p
* DC BLOCK AND SHUNT TRIM
xc1 c d cap_cmim w=14.9u l=14.9u
xc2 d vss cap_cmim w=2u l=2u
* SUPPLY DECOUPLING
xc3 vdd vss cap_cmim w=30u l=30u
xc4 vdd vss cap_cmim w=30u l=30u
.ends arl_match_out
