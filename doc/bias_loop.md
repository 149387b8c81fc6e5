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
| typical | 31.5 | 13.16 | 64 | 0.648 |
| slow | 33.2 | 7.80 | 71 | 0.649 |
| slow_cold | 32.2 | 9.05 | 69 | 0.621 |
| fast | 29.3 | 19.88 | 56 | 0.661 |

M2 stays saturated at every corner, because the cells' 56 mV emitter drop leaves the base line
at least 0.11 V under vdd (the power bench's base_headroom row). A loop gain under 20 dB would
show M2 in triode, and the command then fails. Start-up from a 100 ns supply ramp is shown by the power
bench at every corner (`signoff sim signoff/arlbalanced.toml power --corner CORNER`), whose
headroom and current-error rows fail if the loop does not settle.
