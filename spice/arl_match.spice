.subckt arl_match_in a b vss
* One L-section can't hold abs(gamma) under 0.25 from 27 to 34 GHz at the
* base's Q, so the input match is a T with a shunt L at the cell side, which
* gives a second match point near 33 GHz. The cell's DC block keeps that L
* off the base line.
xl3 a m ind_q15 l=74p                 ; series, hybrid side
xc1 m vss cap_cmim w=8.94u l=8.94u    ; 121 fF shunt
xl1 m b ind_q15 l=142p                ; series to the cell, absorbs the base feed's 39 pH
xl2 b vss ind_q15 l=90p               ; shunt, cell side
.ends arl_match_in

.subckt arl_match_out c d vdd vss
* COLLECTOR FEED
xl1 c vdd ind_q15 l=110p              ; resonates the collector and its tree near 34 GHz
* DC BLOCK AND SHUNT TRIM
xc1 c d cap_cmim w=14u l=14u          ; 0.3 pF, 19 ohm at 28.5 GHz, part of the output match
xc2 d vss cap_cmim w=0.8u l=0.8u
* SUPPLY DECOUPLING
xc3 vdd vss cap_cmim w=30u l=30u
xc4 vdd vss cap_cmim w=30u l=30u
.ends arl_match_out
