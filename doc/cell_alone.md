# Amplifier cell alone

## Design

Each arl_cell has eight npn13G2 devices (Nx = 1, each its own instance) in parallel. Every device has its own emitter resistor (rppd, 2 um x 0.8 um, about 140 ohm, 150 mV at 1.125 mA) bypassed by its own 30 um x 30 um MIM. We put one resistor on each device rather than one shared resistor because it ballasts each HBT against its neighbours and keeps the mismatch argument of the architecture per device.

The bias arrives at the bias pin, which is decoupled to vss by a 40 um x 40 um MIM, and reaches the bases through about 200 ohm of rppd. This is the low-band base load that cancels the negative base resistance of the bypassed emitter. A 25 um x 25 um MIM blocks DC between in and the bases. Two further elements keep Rollett K above 1 between 15 and 25 GHz, where the margin is smallest:

- a 76 ohm rppd in series with each base
- an RC feedback from collector to base (about 960 ohm and a 10 um x 10 um MIM)

The cell is drawn in the core, and its wiring comes from the extraction: about 82 fF from the base side (base and the eight device bases) to vss and 56 fF from the collector, against the 10 fF and 15 fF wire loads it was first designed with. The emitters return through TopMetal2 planes to the core's gnd_a and gnd_b pins, and arl_return (8.3 pH a cell, 0.17 pH between the cells) stands for those planes outside the core.

arl_bias is a diode-connected npn13G2 (one device, area ratio 8 to a cell) with an 845 ohm rppd emitter resistor. Each output goes through its own 330 ohm rppd, and the reference node is decoupled by a 30 um x 30 um MIM. The cells' base current (about 50 uA) is drawn through iref, so the reference resistor is sized with it included. The reference device carries about 0.25 mA and its resistor drops about 210 mV.

arl_match_in is a shunt MIM (8 um square) at the 50 ohm side and a 220 pH series inductor to the cell. arl_match_out has a 165 pH shunt inductor from the collector to vdd, a 12 um square DC block, a 1.2 um square shunt trim at the 50 ohm side and 2.7 pF of supply decoupling. Both were tuned on the extracted core with the hybrids around the cells (doc/failures.md), so the cell alone is not matched for its own S11. The inductors are ind_q15. Because its series resistance is fixed, it loads the collector heavily below a few GHz, which helps low-band stability.

## Results

The figures come from the extracted core with `signoff sim signoff/arl_core.toml cell_alone --corner CORNER`, the same deck that `signoff run signoff/arl_core.toml` judges in CI. The second cell is a full cell of the core with its matching terminated in 50 ohm, so the mirror sees its real load. The gain slopes were not run again on the extracted core.

| figure | target | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| k_min, 1 to 60 GHz | > 1 | 1.289 | 1.409 | 1.260 | 1.196 |
| delta_max, 1 to 60 GHz | < 1 | 0.843 | 0.826 | 0.826 | 0.861 |
| s11_max_db, 27 to 34 GHz | <= -6 dB | -5.97 | -6.30 | -6.24 | -5.70 |
| s21_low_db, 28.5 GHz | | 11.52 | 9.63 | 11.18 | 13.32 |
| s21_high_db, 32.5 GHz | | 11.04 | 9.22 | 10.66 | 12.78 |
| s21_34_db, 34 GHz | >= 12.5 dB typical, >= 10 dB slow | 10.73 | 8.92 | 10.32 | 12.47 |
| ic_ma, one cell | 9 mA | 9.02 | 7.40 | 9.28 | 10.31 |
| vce_min_v | >= 0.9 V at slow_cold | 1.024 | 0.986 | 0.946 | 1.071 |
| v_iref | about 1.1 V at slow_cold | 1.048 | 0.998 | 1.135 | 1.094 |

## Open points

- The gain at 34 GHz is 10.73 dB at typical and 8.92 dB at slow, short of its 12.5 dB and 10 dB budgets. The drawn wiring costs most of it. The driver rows are still met, because the matching is tuned with the hybrids.
- The cell's own S11 misses its -6 dB budget at typical and fast by up to 0.3 dB. The balanced S11 of the driver is -13.0 dB or better at every corner.
- At slow the cell current falls to 7.4 mA, because the base current taken through iref grows as beta falls at wcs.
