.subckt arl_return cell vss
* Estimated ground return of one cell: emitter straps, via stack and the
* bypass capacitor's plate to the core's ground, about 20 um of 10 um wide
* Metal1 to TopMetal1. Capacitance-only extraction can't see it.
l1 cell m 10p
r1 m vss 0.1
.ends arl_return
