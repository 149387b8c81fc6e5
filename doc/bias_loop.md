# Bias loop gain

M1 senses the iref node (Q1's collector), M3 turns its current into M2's gate voltage, and M2
feeds the base line from vdd. The loop is broken at M1's gate in a copy of the schematic
netlist of arl_bias (build/xschem/arl_bias.spice) and measured by Tian's method, a series
voltage probe and a shunt current probe at the break. Both cells of arl_cell hang on the base
line with their emitter returns, and iref is fed by the benches' PMOS mirror
(benches/iref_source.spice). The 3 pF MIM on M2's gate sets the dominant pole.

The figures are from the schematic, written by `make bias-loop`.

| corner | loop gain at 1 kHz (dB) | crossover (MHz) | phase margin (deg) | iref (V) |
|---|---|---|---|---|
| typical | 33.4 | 8.08 | 67 | 0.716 |
| slow | 33.3 | 3.78 | 77 | 0.710 |
| slow_cold | 8.5 | 0.12 | 112 | 0.715 |
| fast | 31.8 | 12.67 | 59 | 0.742 |

At slow_cold M2 works in triode with under 10 mV across it, so the loop gain is low and the
crossover falls to a few hundred kHz. Start-up from a 100 ns supply ramp is shown by the power
bench at every corner (`signoff sim signoff/arlbalanced.toml power --corner CORNER`), whose
headroom and current-error rows fail if the loop does not settle.
