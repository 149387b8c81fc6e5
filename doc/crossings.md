# Corner crossings

The four corners of the specification are run in CI. Three more crossings were run once outside CI, on the schematic, with the configuration `design/crossings.toml`:

```
signoff sim design/crossings.toml BENCH --corner NAME --out build/signoff/cross_NAME_BENCH
```

Slow and cold is the slow_cold corner itself, so it is in CI already.

| crossing | process, hbt | res, cap | vdd | temp |
|---|---|---|---|---|
| fast_hot_low | ff, bcs | bcs | 1.14 V | 85 C |
| fast_devices_slow_passives | ff, bcs | wcs | 1.20 V | 27 C |
| slow_devices_fast_passives | ss, wcs | bcs | 1.20 V | 27 C |

Every bench below was run at each crossing. All figures meet their rows of the specification, and the cell alone stays stable.

| figure | limit | fast_hot_low | fast_devices_slow_passives | slow_devices_fast_passives |
|---|---|---|---|---|
| gain.s21_low_db | at least 6 dB | 11.26 | 12.34 | 9.48 |
| gain.s21_high_db | at least 6 dB | 11.02 | 11.95 | 9.18 |
| gain.flat_low_db | at most 1.5 dB | 0.45 | 0.53 | 0.46 |
| gain.flat_high_db | at most 1.5 dB | 0.45 | 0.58 | 0.49 |
| gain.s11_low_db | at most -10 dB | -16.1 | -16.5 | -16.1 |
| gain.s11_high_db | at most -10 dB | -14.0 | -14.7 | -14.1 |
| quad.phase_error_low_deg | at most 8 deg | 3.3 | 2.6 | 3.2 |
| quad.phase_error_high_deg | at most 8 deg | 5.4 | 5.0 | 5.6 |
| quad.imbalance_low_db | at most 1 dB | 0.46 | 0.79 | 0.45 |
| quad.imbalance_high_db | at most 1 dB | 0.21 | 0.36 | 0.24 |
| stability.k_min | above 1 | 1.65 | 1.62 | 1.73 |
| stability.delta_max | below 1 | 0.84 | 0.80 | 0.84 |
| power.supply_mw | at most 30 mW | 20.9 | 24.9 | 18.8 |
| function.gain_min_db | at least 6 dB | 10.94 | 11.87 | 9.11 |
| hybrid.xover_001_ghz | 28 to 29 GHz | 28.76 | 28.61 | 28.68 |
| hybrid.xover_101_ghz | 32 to 33 GHz | 32.80 | 32.15 | 32.74 |
| hybrid.loss_in_db (stretch) | at most 2 dB | 0.97 | 0.92 | 0.95 |
| cell_alone.k_min | above 1 | 1.16 | 1.11 | 1.21 |
| cell_alone.delta_max | below 1 | 0.85 | 0.81 | 0.85 |
| cell_alone.ic_ma | | 9.04 | 10.25 | 7.71 |
| cell_alone.v_iref | | 0.97 | 1.07 | 1.03 |

The match bench (30 mismatch samples) was not run at the crossings.
