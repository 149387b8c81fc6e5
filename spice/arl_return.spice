.subckt arl_return cell vss
* Estimated ground return of one cell: emitter straps, via stack and the
* bypass capacitors' plates to the core's ground. Capacitance-only extraction
* can't see it. Grover's bar (equation 3 of the coupler calculator) gives
* 7.8 pH for 20 um of 10 um by 0.5 um metal; the via stack brings it to about
* 10 pH, and the metal stack in parallel to about 0.1 ohm.
l1 cell m 10p
r1 m vss 0.1
.ends arl_return
