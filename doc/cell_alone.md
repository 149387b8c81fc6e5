# Amplifier cell alone

## Design

Each arl_cell has eight npn13G2 devices (Nx = 1, each its own instance) in parallel. Every device has its own emitter resistor (rppd, 2 um x 0.8 um, about 140 ohm, 150 mV at 1.125 mA) bypassed by its own 30 um x 30 um MIM. We put one resistor on each device rather than one shared resistor because it ballasts each HBT against its neighbours and keeps the mismatch argument of the architecture per device.

The bias arrives at the bias pin, which is decoupled to vss by a 40 um x 40 um MIM, and reaches the bases through about 200 ohm of rppd. This is the low-band base load that cancels the negative base resistance of the bypassed emitter. A 25 um x 25 um MIM blocks DC between in and the bases. Two further elements keep Rollett K above 1 between 15 and 25 GHz, where the margin is smallest:

- a 76 ohm rppd in series with each base
- an RC feedback from collector to base (about 960 ohm and a 10 um x 10 um MIM)

Estimated wire loads are kit cparasitic capacitors: 10 fF on the base, 15 fF on the collector and 2 fF on each emitter.

arl_bias is a diode-connected npn13G2 (one device, area ratio 8 to a cell) with an 845 ohm rppd emitter resistor. Each output goes through its own 330 ohm rppd, and the reference node is decoupled by a 30 um x 30 um MIM. The cells' base current (about 50 uA) is drawn through iref, so the reference resistor is sized with it included. The reference device carries about 0.25 mA and its resistor drops about 210 mV.

arl_match_in is a shunt MIM (6.3 um square) at the 50 ohm side and a 213 pH series inductor to the cell. arl_match_out has a 250 pH shunt inductor from the collector to vdd, a 14.9 um square DC block, a 2 um square shunt trim at the 50 ohm side and 2.7 pF of supply decoupling. The inductors are ind_q15. Because its series resistance is fixed, it loads the collector heavily below a few GHz, which helps low-band stability.

## Results

The figures come from the schematic netlists (estimated wire loads) with `signoff sim signoff/arlbalanced.toml cell_alone --corner CORNER --out build/signoff/amp -j 2`. The second cell is a full arl_cell with its matching terminated in 50 ohm, so the mirror sees its real load. The gain slopes are not printed by the bench. They were read from the same deck with two extra sweeps (27 to 30 GHz and 31 to 34 GHz, 0.25 GHz steps) run on the kit models directly.

| figure | target | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| k_min, 1 to 60 GHz | > 1 | 1.152 | 1.236 | 1.116 | 1.093 |
| delta_max, 1 to 60 GHz | < 1 | 0.830 | 0.812 | 0.812 | 0.849 |
| s11_max_db, 27 to 34 GHz | <= -6 dB | -9.08 | -9.10 | -8.94 | -9.12 |
| s21_low_db, 28.5 GHz | | 12.90 | 10.95 | 12.48 | 14.77 |
| s21_high_db, 32.5 GHz | | 12.24 | 10.33 | 11.78 | 14.05 |
| s21_34_db, 34 GHz | >= 12.5 dB typical, >= 10 dB slow | 11.95 | 10.06 | 11.49 | 13.75 |
| gain slope 27 to 30 GHz | <= 0.8 dB | 0.44 | 0.39 | 0.46 | 0.49 |
| gain slope 31 to 34 GHz | <= 0.8 dB | 0.55 | 0.52 | 0.58 | 0.58 |
| ic_ma, one cell | 9 mA | 9.02 | 7.40 | 9.28 | 10.31 |
| vce_min_v | >= 0.9 V at slow_cold | 1.015 | 0.979 | 0.936 | 1.060 |
| v_iref | about 1.1 V at slow_cold | 1.048 | 0.998 | 1.135 | 1.094 |

## Open points

- The gain at 34 GHz is 11.95 dB at typical, which is 0.55 dB short of its 12.5 dB budget. The base resistors and the feedback are set for K just above 1 near 20 GHz, and that costs gain in the band.
- At slow the cell current falls to 7.4 mA, because the base current taken through iref grows as beta falls at wcs. The 34 GHz gain at slow holds its 10 dB budget by only 0.06 dB.
