.subckt arl_match_in a b vss
* SHUNT CAPACITOR, 50 OHM SIDE
* Sized with the drawn core's base wiring (about 185 fF on each base) and the
* hybrid's ports: 8 um keeps S11 under -11 dB over both ranges at every corner.
xc1 a vss cap_cmim w=8u l=8u
* SERIES INDUCTOR TO THE CELL
* Absorbs the 39 pH of the base feed (spice/arl_parasitics.spice); 170 pH
* holds the high range's S21 at slow above 6 dB with a flat low range.
xl1 a b ind_q15 l=170p
.ends arl_match_in

.subckt arl_match_out c d vdd vss
* COLLECTOR FEED
* With the collector's 42 pH feed, resonates the collector and its drawn
* tree near the high range's top, which keeps the 31 to 34 GHz spread
* under 1.4 dB at slow.
xl1 c vdd ind_q15 l=175p
* DC BLOCK AND SHUNT TRIM
* 14 um (about 0.3 pF, 20 ohm at 27 GHz) is part of the output match and
* keeps the low range flat; the trim moved no row between 0.4 and 1.2 um in
* the retune on the extracted core, and 0.8 um was its best.
xc1 c d cap_cmim w=14u l=14u
xc2 d vss cap_cmim w=0.8u l=0.8u
* SUPPLY DECOUPLING
xc3 vdd vss cap_cmim w=30u l=30u
xc4 vdd vss cap_cmim w=30u l=30u
.ends arl_match_out
