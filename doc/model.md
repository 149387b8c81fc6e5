# Behavioural model

## Design

The model stands for one amplifier cell together with its input and output matching, as seen from the two 50 ohm ports that the hybrids drive and load. `model/arl_cell.va` holds it, and `make model` compiles it with OpenVAF into `build/model/arl_cell.osdi`. The input is a shunt resistance, the output a shunt resistance in parallel with a current source controlled by the input voltage v:

    i = gm v - g3 v^3              for |v| < sqrt(gm / (3 g3))
    i = (2/3) gm sqrt(gm / (3 g3))  beyond, with the sign of v

The current is held at its peak beyond the compression peak, so the output never folds back as the drive rises. The output current leaves the output node, so the model inverts like the common-emitter cell.

| parameter | unit | fitted from |
|---|---|---|
| gm | S | \|S21\| of the cell in 50 ohm, with rin and rout as fitted |
| g3 | A/V^3 | transient power sweep of the cell at the code's centre |
| rin | ohm | real part of the cell's input admittance |
| rout | ohm | real part of the cell's output admittance |

The model driver puts two model cells between the generated hybrids (`spice/arl_hybrid.spice`), with arl_term at both isolated ports. Each bank is replaced by resistors and capacitors at the fitted values. A joined switch pair becomes a T, with the switch from each strip to the shared node (Ron with the gate high, Coff in parallel with Roff with the gate low) and a capacitor from the shared node to vss. The T is fitted from the strip impedances in the odd mode (the two strips in antiphase, where the shared node is a virtual ground) and the even mode (in phase).

## Fits

Every fit is made at the corner of the run, on the extracted core, by `python/arl/model/runs.py`:

- Cell A with its matching in 50 ohm, cell B terminated, as in the cell_alone bench. S-parameters give gm, rin and rout at the centre of each code. A transient power sweep at the same centre gives g3.
- The power sweep steps a tone through nine levels of available power (-30, -20, -16, -13, -10, -8, -6, -4 and -2 dBm). Each level lasts 12 periods at 64 time steps a period, and the fundamental is taken over its last 4 periods. The voltage gain is fitted as a line in v^2 over the levels that compress by at most 1.5 dB.
- Both banks of the core are driven at their twelve strip pins with AC sources, with the gates high and low, in the odd and the even mode.

The model bench (`python -m arl.model.bench`, bench `model`) runs these fits at its corner, then the model driver and the transistor driver (`spice/arl_driver.spice` on the extracted core) at codes 001 and 101. It prints gain_error_db, the larger difference of the two centre gains, and p1db_dbm, the output power at 1 dB compression of the model driver at 32.5 GHz and code 101. The model driver's power sweep runs from -24 to +8 dBm in 1 dB steps at 128 time steps a period. The bench checks that the transistor driver's six gate levels lie within 10 % of vdd of their rails. It fails when a run fails, when a data file is missing or garbled, and when a fit is not determined (no forward gain, a sweep that never compresses, or a switch that is no lower with its gate high).

## Results

All figures are from the model bench of the CI run (`signoff run signoff/arlbalanced.toml` as `.ci/run` runs it) at the four corners (typical, slow, slow_cold, fast), on the extracted core with the wiring model (spice/arl_parasitics.spice) and the PMOS reference source. The gains are centre gains of the model driver and of the transistor driver.

| corner | model, 001 (dB) | transistors, 001 (dB) | model, 101 (dB) | transistors, 101 (dB) | gain_error_db | p1db_dbm (model) |
|---|---|---|---|---|---|---|
| typical | 8.311 | 8.700 | 8.054 | 7.898 | 0.389 | 5.76 |
| slow | 6.479 | 6.959 | 6.309 | 6.137 | 0.480 | 4.69 |
| slow_cold | 7.914 | 8.289 | 7.619 | 7.387 | 0.375 | 5.32 |
| fast | 10.239 | 10.548 | 9.922 | 9.789 | 0.308 | 7.01 |

The fitted values at each corner are printed in the bench's command.log. At typical they are:

| code | GHz | gm (mS) | g3 (mA/V^3) | rin (ohm) | rout (ohm) |
|---|---|---|---|---|---|
| 001 | 28.5 | 127.7 | 839 | 39.4 | 69.9 |
| 101 | 32.5 | 84.6 | 314 | 64.6 | 84.8 |

| bit | Ron at 28.5 GHz (ohm) | Coff at 28.5 GHz (fF) | Ron at 32.5 GHz (ohm) | Coff at 32.5 GHz (fF) |
|---|---|---|---|---|
| 2 | 26.0 | 24.1 | 25.9 | 24.1 |
| 1 | 107.2 | 8.2 | 106.1 | 8.2 |
| 0 | 181.2 | 6.0 | 178.5 | 6.0 |

The two banks fit alike to the digits shown. Ron rises to 32.5 ohm (bit 2) at slow and falls to 22.2 ohm at fast, while Coff stays within 0.6 fF of its typical value.

`make model-sweep` runs the same fits for all eight codes at the four corners, each code at its own centre, and writes `doc/model_sweep.md` with the model and transistor gains, the model's P1dB and the compression curves. In the run on the CI build, the model driver reads 0.27 to 0.53 dB below the transistor driver at the low range's codes and 0.01 to 0.49 dB above it at the high range's. The cell's input 1 dB point from its fitted model lies within 0.8 dB of the extracted cell's own, at every code and corner.

`make model-curves` writes `build/model/curves/s21_typical.csv` (S21 of both drivers from 20 to 40 GHz at codes 001 and 101) and `build/model/curves/compression_typical.csv` (the model driver's power sweep at code 001, 28.5 GHz and code 101, 32.5 GHz) for the datasheet, from its own decks at typical.

## Limits

The model is fitted for the centre gain and the compression at a code's own centre, and we use it for nothing else. It leaves out:

- Phase. S21 of the model is real, so the model driver's phase and group delay mean nothing. The two cells are identical, so the sum at rf_out does not depend on it.
- The port susceptances. Only the real part of each port admittance is kept, so the model's reflections lack the phase with which they meet the hybrid's own port mismatch. This and the missing reverse transmission are the likely reason that the model driver reads 0.31 to 0.48 dB low at code 001 and 0.13 to 0.23 dB high at code 101 in the CI run. An earlier fit that kept \|S11\| and \|S22\| instead of the conductances, with the shared-node conductance still in the banks, read 0.54 dB (001) and 0.82 dB (101) low at typical, above the 0.7 dB row.
- Reverse transmission. S12 of the cell is about -20 dB and the model has none, so the model driver's S12, S22 and stability figures are not usable.
- Frequency dependence between the fit points. gm, rin and rout are constants, so away from the fitted centre the model's S21 is flat. At typical the model driver fitted at 28.5 GHz reads 8.5 dB at 20 GHz, where the transistor driver reads 7.2 dB (`make model-curves` of the CI run's build).
- Bias shift with drive. Each level of the power sweep lasts 12 periods (0.37 ns at 32.5 GHz), far shorter than the bias network's time constants. The fitted g3 therefore holds the bias fixed, and the model's P1dB is that of a short burst, not of a continuous tone.
- Harmonics, AM-PM and memory. The output is a resistor at every frequency, so the harmonic terminations of the real matching are absent.
- Cell B. Both model cells are fitted from cell A with its matching. A difference between the two cells, or between their matching in arl_driver, is invisible to the model, which is what the planted fault fault_circuit_model relies on.
- The shared node's conductance. The T's shunt is a capacitor only, because the fitted conductance came out slightly negative at slow once the strip's own junction was folded into the T. A 1 Mohm resistor gives each shared node a DC path. Keeping the fitted conductance at typical lowered the model's centre gains by 0.08 and 0.09 dB.

## Planted fault

`tests/faults/match_in_b_reversed.patch` instantiates cell B's input L-section in arl_driver with its ports swapped, so the shunt capacitor sits at the base. The transistor driver loses gain and the model does not see it. In the faults check of the CI run, with the patch applied, gain_error_db rose from 0.39 dB to 1.32 dB at typical and lay between 1.17 and 1.48 dB at the four corners, so the model_gain row caught it at every corner. The transistor driver's centre gains fell to 7.38 dB (001) and 6.73 dB (101) at typical.
