# Amplifier cell alone

## Design

Each arl_cell has eight npn13G2 devices (Nx = 1, each its own instance) in parallel. Every device has its own emitter resistor (rppd, 2 um x 0.8 um, about 140 ohm, 150 mV at 1.125 mA) bypassed by its own MIM (18.75 um x 48 um, the 1.36 pF of a 30 um square, whose narrow plate sets the finger pitch). We put one resistor on each device rather than one shared resistor because it ballasts each HBT against its neighbours and keeps the mismatch argument of the architecture per device.

The bias arrives at the bias pin, which is decoupled to vss by a 40 um x 40 um MIM, and reaches the bases through about 200 ohm of rppd (R1). This is the low-band base load that cancels the negative base resistance of the bypassed emitter. A 30 um x 20.8 um MIM blocks DC between in and the bases. Two further elements keep Rollett K above 1 between 15 and 25 GHz, where the margin is smallest:

- a 75 ohm rppd in series with each base
- an RC feedback from collector to base (about 956 ohm and a 10 um x 10 um MIM)

The cell is drawn in the core, and its wiring capacitance comes from the extraction: 170.0 fF on cell A's base net (146.9 fF on cell B's) and the collector tree's load. Each cell's base and collector reach their eight fingers through binary trees rooted at the cell's port, and each cell's emitters return through a Metal5 sheet to its own edge of the core (gnd_a at the top, gnd_b at the bottom). Their series R and L and the mutuals between them, which a capacitance-only extraction can't see, are computed from the drawn geometry by `make returns` into `spice/arl_parasitics.spice`, which sits between the core's ports and the matching in this bench as in arl_driver (about 39 pH and 0.9 ohm on a base, 42 pH and 0.8 ohm on a collector, 12 pH on a return).

arl_bias holds the reference loop: Q1 (one npn13G2, R1 690 ohm in its emitter) takes iref at its collector, a PMOS M1 senses that node against vdd, and M2 feeds the base line from vdd, with a 3 pF MIM on M2's gate as the loop's dominant pole. The iref pin sits 0.42 V (slow_cold) to 0.52 V (fast) under vdd in the power bench (`signoff sim signoff/arlbalanced.toml power --corner typical,slow,slow_cold,fast`), and the bench feeds it from a kit PMOS mirror off vdd (`benches/iref_source.spice`), as every bench that holds the core does. The cells' base current comes from M2, not from iref. Each cell's bias line leaves through its own 330 ohm rppd.

arl_match_in is a shunt MIM (8 um square) at the 50 ohm side and a 170 pH series inductor to the cell. arl_match_out has a 175 pH shunt inductor from the collector to vdd, a 14 um square DC block, a 0.8 um square shunt trim at the 50 ohm side and 2.7 pF of supply decoupling. Both were tuned on the extracted core with the wiring model and the hybrids around the cells (doc/failures.md), so the cell alone is not matched for its own S11. The inductors are ind_q15. Because its series resistance is fixed, it loads the collector heavily below a few GHz, which helps low-band stability.

## Results

The figures come from the extracted core with `signoff sim signoff/arl_core.toml cell_alone --corner CORNER`, the same deck that `signoff run signoff/arl_core.toml` judges in CI. The second cell is a full cell of the core with its matching terminated in 50 ohm, so the bias loop sees its real load. The gain slopes were not run again on the extracted core.

| figure | target | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| k_min, 1 to 60 GHz | > 1 | 1.611 | 1.761 | 1.575 | 1.403 |
| delta_max, 1 to 60 GHz | < 1 | 0.858 | 0.842 | 0.845 | 0.875 |
| s11_max_db, 27 to 34 GHz | <= -6 dB | -5.12 | -5.33 | -5.38 | -5.08 |
| s21_low_db, 28.5 GHz | | 10.32 | 8.65 | 9.94 | 12.17 |
| s21_high_db, 32.5 GHz | | 9.55 | 7.84 | 9.14 | 11.43 |
| s21_34_db, 34 GHz | >= 12.5 dB typical, >= 10 dB slow | 9.13 | 7.39 | 8.70 | 11.04 |
| ic_ma, one cell | 9 mA | 8.87 | 8.21 | 9.10 | 9.44 |
| vce_min_v | >= 0.9 V at slow_cold | 1.019 | 0.962 | 0.941 | 1.078 |
| v_iref | at least 0.25 V under vdd | 0.716 | 0.710 | 0.715 | 0.742 |

## Open points

- The gain at 34 GHz is 9.13 dB at typical and 7.39 dB at slow, short of its 12.5 dB and 10 dB budgets. The drawn wiring (the base tree's load and the feeds' R and L) costs most of it. The driver's gain rows are still met, because the matching is tuned with the hybrids.
- The cell's own S11 misses its -6 dB budget at every corner by up to 0.9 dB. The balanced S11 of the driver is -11.0 dB or better at every corner.
