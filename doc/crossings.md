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

Every bench below was run at each crossing with the drawn core, arl_parasitics and the PMOS reference source in place, the matching retuned on that core and the calculator's fitted strips (`signoff sim` as above, run once, not in CI). Every row is met except the four quadrature rows, in bold, which miss at the four corners of CI as well and are pending (`signoff/pending`, doc/failures.md). The cell alone stays stable.

| figure | limit | fast_hot_low | fast_devices_slow_passives | slow_devices_fast_passives |
|---|---|---|---|---|
| gain.s21_low_db | at least 6 dB | 8.89 | 10.30 | 7.13 |
| gain.s21_high_db | at least 6 dB | 8.24 | 9.53 | 6.26 |
| gain.flat_low_db | at most 1.5 dB | 0.37 | 0.42 | 0.55 |
| gain.flat_high_db | at most 1.5 dB | 1.22 | 1.29 | 1.27 |
| gain.s11_low_db | at most -10 dB | -15.9 | -16.5 | -15.6 |
| gain.s11_high_db | at most -10 dB | -11.1 | -11.3 | -10.9 |
| quad.phase_error_low_deg | at most 8 deg | **17.0** | **17.2** | **14.4** |
| quad.phase_error_high_deg | at most 8 deg | **12.3** | **11.1** | **8.9** |
| quad.imbalance_low_db | at most 1 dB | **1.86** | **1.70** | **1.73** |
| quad.imbalance_high_db | at most 1 dB | **3.95** | **3.68** | **3.51** |
| stability.k_min | above 1 | 3.32 | 3.01 | 3.52 |
| stability.delta_max | below 1 | 0.86 | 0.83 | 0.86 |
| power.supply_mw | at most 30 mW | 19.95 | 23.30 | 19.95 |
| power.iref_headroom_v (project row) | at least 0.25 V | 0.437 | 0.480 | 0.479 |
| power.bias_error_pct (project row) | at most 5 % | 0.54 | 0.35 | 0.62 |
| function.gain_min_db | at least 6 dB | 8.14 | 9.44 | 6.17 |
| hybrid.xover_001_ghz | 28 to 29 GHz | 28.62 | 28.46 | 28.50 |
| hybrid.xover_101_ghz | 32 to 33 GHz | 32.95 | 32.24 | 32.85 |
| hybrid.loss_in_db (stretch) | at most 2 dB | 1.09 | 1.03 | 1.07 |
| cell_alone.k_min | above 1 | 1.62 | 1.54 | 1.70 |
| cell_alone.delta_max | below 1 | 0.88 | 0.87 | 0.88 |
| cell_alone.ic_ma |  | 8.58 | 9.54 | 8.13 |
| cell_alone.v_iref |  | 0.703 | 0.720 | 0.721 |

The match bench (30 mismatch samples) was not run at the crossings.

## Supply at the pin

The supply and vdd_port benches were run once outside CI on the present design, at the three crossings above and at fast and hot at high supply (fast_hot_high: ff, bcs, 1.26 V, 85 C), on the extracted core:

```
signoff sim design/crossings.toml supply vdd_port \
    --corner fast_hot_low,fast_hot_high,fast_devices_slow_passives,slow_devices_fast_passives \
    --out build/signoff/cross_supply -j 8
```

The other benches above were not run at fast_hot_high. Ring is in mV p-p 3.5 to 4 ns after the kick, the worst of codes 001, 101 and 111; K and delta are over all eight codes from 1 to 60 GHz.

| figure | limit | fast_hot_low | fast_hot_high | fast_devices_slow_passives | slow_devices_fast_passives |
|---|---|---|---|---|---|
| bond wire: ring, growth | at most 1 mV, at most 1 | 1.2e-5, 0.38 | 1.2e-5, 0.38 | 2.0e-5, 0.39 | 1.5e-5, 0.40 |
| bond wire: K, delta | above 1, below 1 | 3.00, 0.694 | 3.02, 0.694 | 3.16, 0.690 | 3.02, 0.694 |
| bond wire and 20 pF: ring, growth | at most 1 mV, at most 1 | 7.0e-5, 0.74 | 7.0e-5, 0.74 | 8.8e-5, 0.89 | 6.6e-5, 0.75 |
| bond wire and 20 pF: K, delta | above 1, below 1 | 3.17, 0.688 | 3.19, 0.688 | 3.27, 0.683 | 3.18, 0.688 |
| 20 pH wiring: ring, growth | at most 1 mV, at most 1 | 2.2e-8, 0.68 | 2.2e-8, 0.67 | 2.7e-8, 0.75 | 1.8e-8, 0.67 |
| 20 pH wiring: K, delta | above 1, below 1 | 3.08, 0.695 | 3.11, 0.695 | 3.22, 0.692 | 3.10, 0.695 |
| vdd_port.vdd_port_real_ohm | at least 0 ohm | 0.925 | 0.924 | 1.064 | 0.938 |

Every figure meets its row at every crossing.
