# ArlBalanced-driver

ArlBalanced-driver is a balanced driver amplifier for the transmit chain of a 5G millimetre-wave phased-array radio in IHP SG13G2. Two identical common-emitter npn13G2 cells sit between an input and an output quadrature hybrid. Each hybrid is a lumped twisted coupled-line coupler tuned by slow-wave strips under its lines, which sg13_lv NMOS switches join or leave floating. A 3-bit code selects the low range (27 to 30 GHz) or the high range (31 to 34 GHz) and a fine step inside it. The driver runs from one 1.2 V supply and a 0.3 mA bias reference.

```
             arl_hybrid (in)                                  arl_hybrid (out)
 rf_in ---- p1          p2 ---[match]--[cell A]--[match]--- p3          p1 ---- rf_out
            p4          p3 ---[match]--[cell B]--[match]--- p2          p4
            |  12 strips |            [arl_bias]            |  12 strips |
        arl_term    [arl_swbank]  <--- gate2..0 --->  [arl_swbank]    arl_term
                         ^   (cells, bias and both banks form arl_core)
 code2..0 --[gate drivers]--+
 clk rst_n load code --[arl_ctrl]--> code2..0          (arl_top = arl_ctrl + arl_driver)
```

## Results

Every figure below is from the schematic (xschem leaf netlists with estimated wire loads, hand-written upper levels, kit models), read from `signoff run signoff/arlbalanced.toml` as run by `.ci/run`. The core is not drawn yet, so no figure is from an extracted layout. Worst is the worst over the four corners (typical, slow, slow_cold, fast) unless a corner is named.

| row | limit | worst | at |
|---|---|---|---|
| S21 at 28.5 GHz, code 001 | at least 6 dB | 8.95 dB | slow |
| S21 at 32.5 GHz, code 101 | at least 6 dB | 8.73 dB | slow |
| S21 spread, 27 to 30 GHz | at most 1.5 dB | 0.54 dB | fast |
| S21 spread, 31 to 34 GHz | at most 1.5 dB | 0.62 dB | slow_cold |
| S11, 27 to 30 GHz | at most -10 dB | -16.1 dB | slow |
| S11, 31 to 34 GHz | at most -10 dB | -14.0 dB | fast |
| cell-input phase error, 27 to 30 GHz | at most 8 deg | 3.4 deg | slow |
| cell-input phase error, 31 to 34 GHz | at most 8 deg | 5.4 deg | slow_cold |
| cell-input imbalance, 27 to 30 GHz | at most 1 dB | 0.80 dB | slow_cold |
| cell-input imbalance, 31 to 34 GHz | at most 1 dB | 0.31 dB | slow_cold |
| cell gain difference, sigma of 30 samples, 28.5 GHz | at most 0.3 dB | 0.044 dB | typical |
| cell gain difference, sigma of 30 samples, 32.5 GHz | at most 0.3 dB | 0.089 dB | typical |
| Rollett K, 1 to 60 GHz, all codes | above 1 | 1.60 | fast |
| Rollett delta, 1 to 60 GHz, all codes | below 1 | 0.84 | fast |
| supply power, idle | at most 30 mW | 21.95 mW | typical |
| tone gain after the register loads each code | at least 6 dB | 10.51 dB typical, 8.66 dB worst | slow |
| hybrid loss beyond the split (stretch) | at most 2 dB | 0.98 dB | slow |
| one cell alone, Rollett K, 1 to 60 GHz | above 1 | 1.09 | fast |
| one cell alone, Rollett delta, 1 to 60 GHz | below 1 | 0.85 | fast |
| hybrid equal split at code 001 | 28 to 29 GHz | 28.53 to 28.84 GHz | all corners |
| hybrid equal split at code 101 | 32 to 33 GHz | 32.18 to 32.63 GHz | all corners |

The reference pin sits at 1.05 V at typical and 1.14 V at slow_cold (cell-alone bench), which is the compliance the 0.3 mA reference source must meet. The last two rows are the project's own, as are the cell-alone rows. Three more crossings of process, passives, supply and temperature were run once outside CI (`doc/crossings.md`). The behavioural model, the logic bench and the flow of the code register are not built yet, so their rows stand in `signoff/pending` with the other open items.

## Use

Two commands do all the set-up, each from a clean clone:

```
make sparams     # low range, nominal code 001, typical: Touchstone files in build/sparams/
make test        # builds everything, runs pytest and the whole sign-off
```

`make sparams RANGE=high CODE=101 CORNER=slow` picks another range, code and corner; the corners are those of `signoff/arlbalanced.limits.toml`. `make coupler F0=28.5e9 Z0=50 K=0.75` prints the coupler's L and C, bar inductances and capacitances, the centre check, the modal centres and crossover of every code, and writes `build/coupler/arl_coupler.spice`. `make ctrl` synthesises the code register to kit standard cells and writes it as SPICE.

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice, xschem, Yosys with read_slang, GNU make, Python 3.11 with venv, and the ihp-sg13g2 kit under `$PDK_ROOT`. Python packages (numpy, scikit-rf, pytest, matplotlib) come from PyPI into `.venv` through `requirements.txt`.

`signoff run signoff/arlbalanced.toml` judges the design against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: arl_cell, arl_bias, arl_swbank, arl_term |
| `spice/` | upper levels: arl_core, arl_hybrid, arl_match, arl_driver, arl_top, ind_q15, arl_return |
| `rtl/` | arl_ctrl, the code register |
| `python/arl/` | coupler calculator, Touchstone reader, `make sparams`, Verilog-to-SPICE converter |
| `benches/` | ngspice decks judged by the sign-off |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review, design failures, cell-alone notes, corner crossings |
| `design/` | configuration for the once-only crossings outside CI |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes |
