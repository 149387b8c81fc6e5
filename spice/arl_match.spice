.subckt arl_match_in a b vss
* One L-section can't hold abs(gamma) under 0.25 from 27 to 34 GHz at the
* base's Q, so the input match is a T with a shunt L at the cell side, which
* gives a second match point near 33 GHz. The cell's DC block keeps that L
* off the base line.
xl3 a m ind_q15 l=58p                 ; series, hybrid side
xc1 m vss cap_cmim w=8.94u l=8.94u    ; 121 fF shunt
xl1 m b ind_q15 l=127p                ; series to the cell, absorbs the base feed's 41 pH
xl2 b vss ind_q15 l=82p               ; shunt, cell side
.ends arl_match_in

.subckt arl_match_out c d vdd vss decap
* COLLECTOR FEED
xl1 c feed ind_q15 l=130p             ; resonates the collector and its tree near 34 GHz
* DC BLOCK AND SHUNT TRIM
xc1 c d cap_cmim w=19u l=19u          ; 0.54 pF, part of the output match
xc2 d vss cap_cmim w=0.8u l=0.8u
* SUPPLY DECOUPLING
* The feed's own RF ground. The MIMs return on their own plate (decap) to
* the plane, so no collector current flows in the matching's ground, and
* the rppd from vdd damps them against the supply's inductance.
xc3 feed decap cap_cmim w=30u l=30u
xc4 feed decap cap_cmim w=30u l=30u
xr1 feed vdd decap rppd w=100u l=0.5u b=0   ; 2 ohm, 18 mV at 9 mA
.ends arl_match_out
