# Amplifier cell alone

## Design

Each arl_cell has eight npn13G2 devices (Nx = 1, each its own instance) in parallel. Every device has its own emitter resistor (rppd, 4 um x 0.5 um, about 50 ohm, 56 mV at 1.125 mA) bypassed by its own MIM (18.75 um x 48 um, the 1.36 pF of a 30 um square, whose narrow plate sets the finger pitch). We put one resistor on each device rather than one shared resistor because it ballasts each HBT against its neighbours and keeps the mismatch argument of the architecture per device. The drop was 150 mV in the first cut. It is lowered to 56 mV so that the base line sits at least 0.1 V under vdd at slow_cold, and the match rows (0.024 and 0.049 dB against 0.3 dB) leave room for it.

The bias arrives at the bias pin, which is decoupled to vss by a 40 um x 40 um MIM, and reaches the bases through about 200 ohm of rppd (R1). This is the low-band base load that cancels the negative base resistance of the bypassed emitter. A 30 um x 20.8 um MIM blocks DC between in and the bases. Two further elements keep Rollett K above 1 between 15 and 25 GHz, where the margin is smallest:

- a 75 ohm rppd in series with each base
- an RC feedback from collector to base (about 956 ohm and a 10 um x 10 um MIM)

The cell is drawn in the core, and its wiring capacitance comes from the extraction: 170.0 fF on cell A's base net (146.9 fF on cell B's), and the collector tree's load. The series R and L of the feeds and returns and the mutuals between them are computed from the drawn geometry by `make returns` into `spice/arl_parasitics.spice`, which sits between the core's ports and the matching in this bench as in arl_driver (about 39 pH and 0.9 ohm on a base, 42 pH and 0.8 ohm on a collector, 12 pH on a return).

arl_bias holds the reference loop: Q1 (one npn13G2, R1 390 ohm in its emitter) takes iref at its collector, a PMOS M1 senses that node against vdd, and M2 feeds the base line from vdd, with a 3 pF MIM on M2's gate as the loop's dominant pole. The cells' base current comes from M2, not from iref. Each cell's bias line leaves through its own 330 ohm rppd.

### Matching

One L-section can't hold abs(gamma) under 0.25 over 27 to 34 GHz at the base's Q, since the cell reflected 0.53 to 0.56 in the low range with the first cut's shunt MIM and series inductor. arl_match_in is now a T with a shunt inductor at the cell side, which adds a second match point near 33 GHz. It needs no control port, so the port lists of both matching subcircuits are unchanged.

| element | subcircuit | value | reason |
|---|---|---|---|
| xl3, series, hybrid side | arl_match_in | 74 pH | sets the low-range match point |
| xc1, shunt | arl_match_in | 8.94 um square MIM, 121 fF | |
| xl1, series to the cell | arl_match_in | 142 pH | absorbs the base feed's 39 pH |
| xl2, shunt, cell side | arl_match_in | 90 pH | second match point in the high range; the cell's DC block keeps it off the base line |
| xl1, collector feed | arl_match_out | 110 pH | resonates the collector and its tree near 34 GHz |
| xc1, DC block | arl_match_out | 14 um square MIM, 0.3 pF | part of the output match |
| xc2, trim | arl_match_out | 0.8 um square MIM | |

The values come from a fit over a cascade of each cell's two-port on the extracted core with the wiring model, once with the drawn 12 pH returns and once with them scaled to 8 pH, cells A and B apart, at all four corners (doc/failures.md, "Cell gain and match"). The inductors are ind_q15.

## Results

The bench reads both cells at once as a four-port, each cell's ports between its hybrid-side matching port and 50 ohm, and prints the weaker or worse cell. `output_path` is the cell's worst abs(S21 S12) over the range plus the output hybrid's -23 dB isolation limit.

### Schematic with the estimated wiring

This run was made before the drawing changed: the cell-alone deck of `signoff sim signoff/arl_core.toml cell_alone --schematic --corner CORNER` with the extracted wiring capacitance of the drawn cell lumped into arl_cell (base, collector, emitters, feedback and bias nodes) and l_gnd_a and l_gnd_b of the wiring model scaled to 8 pH, as the redrawn array is to give. The copy is not kept in the project.

| figure | limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| s21_34_db | >= 10.5 dB typical, >= 8.8 dB slow | 11.37 | 9.45 | 10.91 | 13.34 |
| k_min, 1 to 60 GHz | > 1 | 2.025 | 2.312 | 2.046 | 1.080 |
| delta_max, 1 to 60 GHz | < 1 | 0.857 | 0.857 | 0.857 | 0.857 |
| gamma_low, 27 to 30 GHz | <= 0.25 | 0.197 | 0.219 | 0.216 | 0.177 |
| gamma_high, 31 to 34 GHz | <= 0.25 | 0.121 | 0.128 | 0.122 | 0.158 |
| output_path_low_db | <= -34 dB | -36.37 | -37.34 | -35.99 | -35.59 |
| output_path_high_db | <= -34 dB | -36.53 | -37.39 | -36.17 | -35.97 |

### Extracted core

The figures come from `signoff run signoff/arl_core.toml`, which runs the same deck on the extracted core with the wiring model as `make returns` wrote it (12 pH returns). LVS matches and DRC is clean.

| figure | limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| s21_34_db | >= 10.5 dB typical, >= 8.8 dB slow | 11.03 | 9.15 | 10.56 | 12.94 |
| s21_low_db, 28.5 GHz | | 11.36 | 9.34 | 10.99 | 13.44 |
| s21_high_db, 32.5 GHz | | 11.25 | 9.36 | 10.81 | 13.18 |
| k_min, 1 to 60 GHz | > 1 | 1.921 | 2.112 | 1.876 | 1.367 |
| delta_max, 1 to 60 GHz | < 1 | 0.857 | 0.857 | 0.857 | 0.857 |
| gamma_low, 27 to 30 GHz | <= 0.25 | 0.208 | 0.229 | 0.222 | 0.187 |
| gamma_high, 31 to 34 GHz | <= 0.25 | 0.138 | 0.114 | 0.110 | 0.185 |
| output_path_low_db | <= -34 dB | -34.92 | -35.99 | -34.67 | -34.10 |
| output_path_high_db | <= -34 dB | -35.02 | -35.99 | -34.79 | -34.41 |
| ic_ma, cell A | 9 mA | 9.12 | 7.87 | 9.59 | 10.52 |
| vce_min_v | >= 0.9 V at slow_cold | 1.122 | 1.070 | 1.053 | 1.173 |
| v_iref | at least 0.25 V under vdd | 0.713 | 0.704 | 0.662 | 0.740 |

A copy of the same decks with l_gnd_a and l_gnd_b at 8 pH reads 11.15 dB (typical) and 9.24 dB (slow) at 34 GHz, K of 1.15 at fast, gamma of 0.237 (slow, low range) and an output path of -34.13 dB (fast, low range), so the match holds on the redrawn returns as well.

## Bias under drive

`signoff sim signoff/arlbalanced.toml drive --corner CORNER` runs the driver on the extracted core with the wiring model, fed from the PMOS mirror as in the power bench. For each range's nominal code it first drives a staircase of -20 to 4 dBm available power (0.45 ns a step) and takes the fundamental at rf_out over the last nine periods of each step. The input 1 dB point is interpolated where the gain falls 1 dB under the -20 dBm step, and the deck then drives that level for 20 ns. Each cell's current is averaged over the last 4 ns in whole periods and compared with the operating point before the drive, and the iref pin and the base line are taken at their highest over the run.

| figure | limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| input 1 dB point, 28.5 GHz (dBm) | | -3.91 | -3.22 | -3.62 | -5.05 |
| input 1 dB point, 32.5 GHz (dBm) | | -3.08 | -2.03 | -3.06 | -4.00 |
| output 1 dB point, 28.5 GHz (dBm) | | 4.31 | 2.84 | 4.21 | 5.37 |
| output 1 dB point, 32.5 GHz (dBm) | | 5.62 | 4.67 | 5.05 | 6.67 |
| cell current change, 28.5 GHz (%) | | 7.13 | 0.92 | 3.17 | 9.29 |
| cell current change, 32.5 GHz (%) | | 2.52 | -1.17 | -1.50 | 3.79 |
| drive_current_pct, worse cell and range | >= -5 % | 2.52 | -1.17 | -1.50 | 3.79 |
| drive_iref_headroom_v | >= 0.25 V | 0.356 | 0.253 | 0.359 | 0.497 |
| drive_base_headroom_v | >= 0.1 V | 0.251 | 0.223 | 0.113 | 0.270 |

The cells draw more current under drive with the 56 mV emitter drop, and this outweighs the base line's droop, so the feed resistance and the loop's slew were left as they are. The iref pin rises 0.17 V at slow while M2's gate slews, and ends 2.5 mV inside its row there.

## Open points

- The output path at fast is 0.1 dB (12 pH returns) and 0.13 dB (8 pH) inside its limit, and cell B, whose base carries 23 fF less wiring than cell A's, sets it. The low-range gamma at slow is 0.02 inside its limit.
- The iref pin under drive at slow is 0.2525 V under vdd against 0.25 V. A base-line reservoir or a faster gate node is the lever.
- The drive bench takes about 7 minutes a corner.
- The cell current spreads from 7.87 mA (slow) to 10.52 mA (fast), against 8.21 to 9.44 mA with the 150 mV drop, because the reference runs at a quarter of a finger's current density and its VBE step is a larger share of the smaller drops.
