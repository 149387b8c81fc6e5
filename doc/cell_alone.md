# Amplifier cell alone

## Design

Each arl_cell has eight npn13G2 devices (Nx = 1, each its own instance) in parallel. Every device has its own emitter resistor (rppd, 4 um x 0.5 um, about 50 ohm, 56 mV at 1.125 mA) bypassed by its own MIM (18.75 um x 48 um, the 1.36 pF of a 30 um square, whose narrow plate sets the finger pitch). We put one resistor on each device rather than one shared resistor because it ballasts each HBT against its neighbours and keeps the mismatch argument of the architecture per device. The drop was 150 mV in the first cut. It is lowered to 56 mV so that the base line sits at least 0.1 V under vdd at slow_cold, and the match rows (0.024 and 0.049 dB against 0.3 dB) leave room for it.

The bias arrives at the bias pin, which is decoupled to vss by a 40 um x 40 um MIM, and reaches the bases through about 200 ohm of rppd (R1). This is the low-band base load that cancels the negative base resistance of the bypassed emitter. A 30 um x 20.8 um MIM blocks DC between in and the bases. Two further elements keep Rollett K above 1 between 15 and 25 GHz, where the margin is smallest:

- a 75 ohm rppd in series with each base
- an RC feedback from collector to base (about 956 ohm and a 10 um x 10 um MIM)

The cell is drawn in the core, and its wiring capacitance comes from the extraction: 170.0 fF on cell A's base net (146.9 fF on cell B's), and the collector tree's load. The series R and L of the feeds and returns and the mutuals between them are computed from the drawn geometry by `make returns` into `spice/arl_parasitics.spice`, which sits between the core's ports and the matching in this bench as in arl_driver (about 39 pH and 0.9 ohm on a base, 42 pH and 0.8 ohm on a collector, 12 pH on a return).

arl_bias holds the reference loop: Q1 (one npn13G2, R1 390 ohm in its emitter) takes iref at its collector, a PMOS M1 senses that node against vdd, and M2 feeds the base line from vdd, with a 3 pF MIM on M2's gate as the loop's dominant pole. The cells' base current comes from M2, not from iref. Each cell's bias line leaves through its own 330 ohm rppd.

### Matching

One L-section can't hold abs(gamma) under 0.25 over 27 to 34 GHz at the base's Q, since the cell reflected 0.53 to 0.56 in the low range with the first cut's shunt MIM and series inductor. arl_match_in is now a T with a shunt inductor at the cell side, which adds a second match point near 33 GHz. It needs no control port.

| element | subcircuit | value | reason |
|---|---|---|---|
| xl3, series, hybrid side | arl_match_in | 58 pH | sets the low-range match point |
| xc1, shunt | arl_match_in | 8.94 um square MIM, 121 fF | |
| xl1, series to the cell | arl_match_in | 127 pH | absorbs the base feed's 41 pH |
| xl2, shunt, cell side | arl_match_in | 82 pH | second match point in the high range; the cell's DC block keeps it off the base line |
| xl1, collector feed | arl_match_out | 130 pH | resonates the collector and its tree near 34 GHz |
| xc1, DC block | arl_match_out | 19 um square MIM, 0.54 pF | part of the output match |
| xc2, trim | arl_match_out | 0.8 um square MIM | |
| xc3, xc4, supply decoupling | arl_match_out | two 30 um square MIMs | the feed's own RF ground, on their own plate to the plane |
| xr1, supply damping | arl_match_out | rppd, 100 um by 0.5 um, 2 ohm | from vdd to the feed; damps the decoupling against the supply's inductance |

The matching's shunts drop to the plane beside their port (2.4 pH in the wiring model), and the decoupling returns on its own plate (5.5 pH). The values come from a search over the six matching values, each point scored by its worst margin over the gain bench's S21, spread and S11 and this bench's gamma, reverse transfer and 34 GHz gain, on copies of both decks as `signoff sim` wrote them at all four corners (doc/failures.md, "The input match leaned on the ideal supply"). The inductors are ind_q15.

## Results

The bench reads both cells at once as a four-port, each cell's ports between its hybrid-side matching port and 50 ohm, and prints the weaker or worse cell. `reverse_low_db` and `reverse_high_db` are the cell's worst abs(S21 S12) over each range. The schematic run below printed `output_path` instead, that figure plus the output hybrid's -23 dB isolation limit.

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
| s21_34_db | >= 10.5 dB typical, >= 8.8 dB slow | 10.62 | 8.87 | 10.20 | 12.37 |
| s21_low_db, 28.5 GHz | | 10.95 | 9.13 | 10.65 | 12.80 |
| s21_high_db, 32.5 GHz | | 10.84 | 9.09 | 10.45 | 12.58 |
| k_min, 1 to 60 GHz | > 1 | 2.295 | 2.475 | 2.217 | 2.150 |
| delta_max, 1 to 60 GHz | < 1 | 0.870 | 0.869 | 0.869 | 0.871 |
| gamma_low, 27 to 30 GHz | <= 0.25 | 0.234 | 0.236 | 0.226 | 0.240 |
| gamma_high, 31 to 34 GHz | <= 0.25 | 0.079 | 0.082 | 0.069 | 0.127 |
| reverse_low_db, abs(S21 S12) | <= -11 dB | -13.10 | -13.89 | -12.76 | -12.57 |
| reverse_high_db, abs(S21 S12) | <= -11 dB | -13.24 | -13.94 | -12.93 | -12.92 |
| ic_ma, cell A | 9 mA | 9.26 | 7.97 | 9.67 | 10.74 |
| vce_min_v | >= 0.9 V at slow_cold | 1.100 | 1.050 | 1.029 | 1.148 |
| v_iref | at least 0.25 V under vdd | 0.648 | 0.649 | 0.620 | 0.661 |

## Bias under drive

`signoff sim signoff/arlbalanced.toml drive --corner CORNER` runs the driver on the extracted core with the wiring model, fed from the PMOS mirror as in the power bench. For each range's nominal code it first drives a staircase of -20 to 4 dBm available power (0.45 ns a step) and takes the fundamental at rf_out over the last nine periods of each step. The input 1 dB point is interpolated where the gain falls 1 dB under the -20 dBm step, and the deck then drives that level for 20 ns. Each cell's current is averaged over the last 4 ns in whole periods and compared with the operating point before the drive, and the iref pin and the base line are taken at their highest over the run.

| figure | limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| input 1 dB point, 28.5 GHz (dBm) | | -2.77 | -2.01 | -2.79 | -3.49 |
| input 1 dB point, 32.5 GHz (dBm) | | -1.68 | -1.12 | -1.77 | -2.57 |
| output 1 dB point, 28.5 GHz (dBm) | | 5.22 | 4.03 | 4.82 | 6.43 |
| output 1 dB point, 32.5 GHz (dBm) | | 6.19 | 4.92 | 5.55 | 7.08 |
| cell current change, 28.5 GHz (%) | | 6.57 | 1.45 | 1.82 | 7.99 |
| cell current change, 32.5 GHz (%) | | 3.11 | 0.11 | -2.03 | 3.94 |
| drive_current_pct, worse cell and range | >= -5 % | 3.11 | 0.11 | -2.03 | 3.94 |
| drive_iref_headroom_v | >= 0.25 V | 0.422 | 0.276 | 0.381 | 0.567 |
| drive_base_headroom_v | >= 0.1 V | 0.249 | 0.221 | 0.111 | 0.267 |

The figures are from `signoff run signoff/arlbalanced.toml`. The cells draw more current under drive with the 56 mV emitter drop, and this outweighs the base line's droop. The iref pin still rises while M2's gate slews, and M3 is 0.3 um wide so that the gate node follows fast enough to keep the pin 0.276 V under vdd at slow.

## Open points

- The output path through the output hybrid misses its row (-32.3 dB low range, -29.2 dB high range, against -34 dB), because the hybrids isolate at -18.8 dB and -15.5 dB. The cells' own share, abs(S21 S12), is met.
- The drive bench takes about 7 minutes a corner.
- The cell current spreads from 7.97 mA (slow) to 10.74 mA (fast), against 8.21 to 9.44 mA with the 150 mV drop, because the reference runs at a quarter of a finger's current density and its VBE step is a larger share of the smaller drops.
