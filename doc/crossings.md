# Corner crossings

The four corners of the specification are run in CI. Three more crossings were run once outside CI, on the extracted core (arl_term and the kit gate inverters and logic from their SPICE netlists), with the configuration `design/crossings.toml`:

```
signoff sim design/crossings.toml gain stability quad power hybrid cell_alone function \
    --corner fast_hot_low,fast_devices_slow_passives,slow_devices_fast_passives --out build/signoff/cross -j 7
```

Slow and cold is the slow_cold corner itself, so it is in CI already.

| crossing | process, hbt | res, cap | vdd | temp |
|---|---|---|---|---|
| fast_hot_low | ff, bcs | bcs | 1.14 V | 85 C |
| fast_devices_slow_passives | ff, bcs | wcs | 1.20 V | 27 C |
| slow_devices_fast_passives | ss, wcs | bcs | 1.20 V | 27 C |

Every bench below was run at each crossing with the drawn core, the matching tuned on it and the calculator's fitted strips. All figures meet their rows of the specification, and the cell alone stays stable.

| figure | limit | fast_hot_low | fast_devices_slow_passives | slow_devices_fast_passives |
|---|---|---|---|---|
| gain.s21_low_db | at least 6 dB | 9.66 | 11.06 | 7.89 |
| gain.s21_high_db | at least 6 dB | 9.95 | 11.01 | 8.07 |
| gain.flat_low_db | at most 1.5 dB | 0.14 | 0.07 | 0.12 |
| gain.flat_high_db | at most 1.5 dB | 0.43 | 0.88 | 0.51 |
| gain.s11_low_db | at most -10 dB | -15.2 | -16.0 | -15.3 |
| gain.s11_high_db | at most -10 dB | -12.8 | -13.8 | -13.0 |
| quad.phase_error_low_deg | at most 8 deg | 5.9 | 4.1 | 5.8 |
| quad.phase_error_high_deg | at most 8 deg | 4.3 | 4.7 | 5.0 |
| quad.imbalance_low_db | at most 1 dB | 0.54 | 0.51 | 0.49 |
| quad.imbalance_high_db | at most 1 dB | 0.78 | 0.61 | 0.79 |
| stability.k_min | above 1 | 1.82 | 1.72 | 1.94 |
| stability.delta_max | below 1 | 0.85 | 0.81 | 0.85 |
| power.supply_mw | at most 30 mW | 20.9 | 24.9 | 18.8 |
| function.gain_min_db | at least 6 dB | 9.61 | 10.93 | 7.85 |
| hybrid.xover_001_ghz | 28 to 29 GHz | 28.62 | 28.46 | 28.50 |
| hybrid.xover_101_ghz | 32 to 33 GHz | 32.95 | 32.24 | 32.85 |
| hybrid.loss_in_db (stretch) | at most 2 dB | 1.09 | 1.03 | 1.07 |
| cell_alone.k_min | above 1 | 1.29 | 1.23 | 1.37 |
| cell_alone.delta_max | below 1 | 0.86 | 0.83 | 0.86 |
| cell_alone.ic_ma | | 9.04 | 10.26 | 7.71 |
| cell_alone.v_iref | | 0.97 | 1.07 | 1.03 |

The match bench (30 mismatch samples) was not run at the crossings.
