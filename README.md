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

The core (both cells, the bias and both switch banks) is drawn in Magic and extracted with capacitance only. The series R and L of its feeds and emitter returns, of each cell's vss shield, of its matching's ground and of its supply decoupling's plate, and every mutual between them, which that extraction can't see, are computed from the drawn geometry by `make returns` into `spice/arl_parasitics.spice`, which sits outside the core in arl_driver and in every bench, and every bench feeds iref from a kit PMOS mirror off vdd. Every figure below is from `signoff run signoff/arlbalanced.toml` and `signoff run signoff/arl_core.toml` as run by `.ci/run`. The rows tagged extracted are on the extracted core with that parasitic model, with arl_term, the matching, the hybrids and the kit gate inverters from their netlists. The rows marked model come from the Verilog-A model driver, fitted at each corner from the extracted core, and the register's rows from its RTL in Icarus and from the kit's OpenROAD flow. Worst is the worst over the four corners (typical, slow, slow_cold, fast) unless a corner is named. The [datasheet](doc/datasheet.md) (`make datasheet`) holds every row with its source and run, the main curves and the code table.

| row | limit | worst | at | source |
|---|---|---|---|---|
| S21 at 28.5 GHz, code 001 | at least 6 dB | 7.05 dB | slow | extracted with the parasitic model |
| S21 at 32.5 GHz, code 101 | at least 6 dB | 7.09 dB | slow | extracted with the parasitic model |
| S21 spread, 27 to 30 GHz | at most 1.5 dB | 0.19 dB | slow | extracted with the parasitic model |
| S21 spread, 31 to 34 GHz | at most 1.5 dB | 0.96 dB | slow_cold | extracted with the parasitic model |
| S11, 27 to 30 GHz | at most -10 dB | -14.2 dB | slow | extracted with the parasitic model |
| S11, 31 to 34 GHz | at most -10 dB | -12.4 dB | slow | extracted with the parasitic model |
| cell-input phase error, 27 to 30 GHz | at most 8 deg | 5.46 deg | fast | extracted with the parasitic model |
| cell-input phase error, 31 to 34 GHz | at most 8 deg | **9.72 deg, missed (pending)** | fast | extracted with the parasitic model |
| cell-input imbalance, 27 to 30 GHz | at most 1 dB | 0.59 dB | slow_cold | extracted with the parasitic model |
| cell-input imbalance, 31 to 34 GHz | at most 1 dB | **1.82 dB, missed (pending)** | fast | extracted with the parasitic model |
| cell gain difference, sigma of 30 samples, 28.5 GHz | at most 0.3 dB | 0.132 dB | typical | extracted with the parasitic model |
| cell gain difference, sigma of 30 samples, 32.5 GHz | at most 0.3 dB | 0.028 dB | typical | extracted with the parasitic model |
| Rollett K, 1 to 60 GHz, all codes | above 1 | 2.86 | fast | extracted with the parasitic model |
| Rollett delta, 1 to 60 GHz, all codes | below 1 | 0.70 | fast | extracted with the parasitic model |
| supply power, idle | at most 30 mW | 22.65 mW | typical | extracted with the parasitic model |
| tone gain after the register loads each code | at least 6 dB | 8.84 dB typical, 7.01 dB worst | slow | extracted with the parasitic model, register from kit cells |
| model centre gain against the transistors | at most 0.7 dB | 0.15 dB | slow | model |
| register testbench and reset test, failed checks | 0 | 0 | no corner | RTL, Icarus |
| register outputs unknown after reset | 0 | 0 | no corner | RTL, Icarus |
| register setup slack, 5 % derate | at least 0 ns | 5.10 ns | slow and fast Liberty | routed, OpenROAD |
| register hold slack, 5 % derate | at least 0 ns | 0.12 ns | slow and fast Liberty | routed, OpenROAD |
| register route violations | 0 | 0 | no corner | routed, OpenROAD |
| output P1dB (stretch) | at least 2 dBm | 5.14 dBm at code 101, 32.5 GHz (model); 4.03 dBm at 28.5 GHz on transistors (drive bench) | slow | model; drive bench extracted with the parasitic model |
| hybrid loss beyond the split (stretch) | at most 2 dB | 1.10 dB | slow | extracted banks |

The project's own rows, which hold the plan's budgets:

| row | limit | worst | at | source |
|---|---|---|---|---|
| one core cell alone, Rollett K, 1 to 60 GHz | above 1 | 2.150 | fast | extracted with the parasitic model |
| one core cell alone, Rollett delta, 1 to 60 GHz | below 1 | 0.871 | fast | extracted with the parasitic model |
| each cell with its matching, S21 at 34 GHz | at least 10.5 dB typical, 8.8 dB slow | 10.62 dB, 8.87 dB | typical, slow | extracted with the parasitic model |
| each cell's reflection at its hybrid port, 27 to 30 GHz | at most 0.25 | 0.240 | fast | extracted with the parasitic model |
| each cell's reflection at its hybrid port, 31 to 34 GHz | at most 0.25 | 0.127 | fast | extracted with the parasitic model |
| each cell's abs(S21 S12), each range | at most -11 dB | -12.57 dB | fast | extracted with the parasitic model |
| base wiring of each cell, extraction | at most 100 fF | **170.0 fF (A), 146.9 fF (B), missed (pending)** | no corner | extracted |
| difference of the two bases' wiring | at most 1.5 fF | **23.1 fF, missed (pending)** | no corner | extracted |
| coupling from the other cell, worst branch, 27 to 30 GHz | at most 1 pH | **2.75 pH, missed (pending)** | fast | extracted with the parasitic model |
| coupling from the other cell, worst branch, 31 to 34 GHz | at most 1 pH | **6.47 pH, missed (pending)** | slow | extracted with the parasitic model |
| hybrid isolation, each hybrid, 27 to 30 GHz | at most -23 dB | **-18.8 dB, missed (pending)** | slow | extracted banks |
| hybrid isolation, each hybrid, 31 to 34 GHz | at most -23 dB | **-15.5 dB, missed (pending)** | fast | extracted banks |
| hybrid split into 50 ohm, 27 to 30 GHz | within 2 deg and 0.35 dB | 0.83 deg, **0.44 dB, missed (pending)** | slow | extracted banks |
| hybrid split into 50 ohm, 31 to 34 GHz | within 2 deg and 0.35 dB | **2.18 deg, missed (pending)**, 0.31 dB | fast | extracted banks |
| termination return loss, 27 to 34 GHz | at least 20 dB | 26.1 dB | fast | extracted banks |
| output path through the output hybrid, 27 to 30 GHz | at most -34 dB | **-32.3 dB, missed (pending)** | slow_cold | extracted with the parasitic model |
| output path through the output hybrid, 31 to 34 GHz | at most -34 dB | **-29.2 dB, missed (pending)** | fast | extracted with the parasitic model |
| hybrid equal split at code 001 | 28 to 29 GHz | 28.31 to 28.74 GHz | all corners | extracted banks |
| hybrid equal split at code 101 | 32 to 33 GHz | 32.26 to 32.73 GHz | all corners | extracted banks |
| iref pin under vdd, idle after a supply ramp | at least 0.25 V | 0.491 V | slow | extracted with the parasitic model |
| reference and cell currents against an ideal 0.3 mA reference | at most 5 % | 0.58 % | slow | extracted with the parasitic model |
| base line under vdd, idle | at least 0.1 V | 0.112 V | slow_cold | extracted with the parasitic model |
| cell current under drive at the 1 dB point, against idle | at least -5 % | -2.0 % | slow_cold | extracted with the parasitic model |
| iref pin under vdd under drive | at least 0.25 V | 0.276 V | slow | extracted with the parasitic model |
| base line under vdd under drive | at least 0.1 V | 0.111 V | slow_cold |
| ring 3.5 to 4 ns after a 20 mV, 3 ps kick, codes 001, 101, 111, each supply below | at most 1 mV p-p, not growing | 8.4e-5 mV, growth 0.91 | slow | extracted with the parasitic model |
| Rollett K and delta, 1 to 60 GHz, all codes, each supply below | above 1, below 1 | 2.86, 0.695 | fast | extracted with the parasitic model |
| least real part into the vdd pin, 1 to 60 GHz, all codes | at least 0 ohm | 0.95 ohm | fast | extracted with the parasitic model | extracted with the parasitic model |

The supply rows feed vdd through a 1 nH, 0.3 ohm bond wire to a 150 fF pad with nothing else at the pin, through the same bond wire with 20 pF (10 pH, 0.2 ohm) at the pin, and through 20 pH and 0.1 ohm of wiring from an ideal source; each supply has its own ring, growth, K and delta rows, and the worst of the three is given above. The other benches hold vdd with an ideal source at the pin, but for the vdd port bench, which holds it through a choke.

The core passes DRC with the kit deck and matches its schematic in LVS (131 devices, 64 of them rppd, and 36 ports), and `make rules` is clean. Both configurations end in SIGNOFF OPEN, and every row that misses is listed in `signoff/pending` with its best figure and its analysis. `signoff/arl_core.toml` misses the three base-wiring rows. `signoff/arlbalanced.toml` misses the two high-range quadrature rows (in bold), the coupling, hybrid isolation, hybrid split and output-path rows. Every gain, spread, S11, low-range quadrature, match, stability, supply, power, function, model, register, bias and drive row is met. The four planted faults are each caught: an output hybrid wired with its through and coupled ports swapped (S21 row), a DC block drawn too small for its input strap (S21 row), cell B's input matching instantiated with its ports swapped, which the model fitted from cell A does not see (model row), and a register that resets to 101 (logic row).

Each collector feed ends on its own node, grounded at RF by the driver's own decoupling (two 30 um MIMs a cell on their own plate to the plane) and fed from vdd through a 2 ohm rppd that damps that decoupling against the supply's inductance. The matching's shunts drop to the plane beside their port. With the decoupling returned through the input match's ground run instead, the driver rang at 0.57 to 1.08 V p-p on the bond wire and vdd's real part fell to -716 ohm (doc/failures.md, "The driver on a real supply"). The input T and the output match were retuned for the new grounds at all four corners, which met the low range's phase error and imbalance at every corner (5.46 deg and 0.59 dB worst) and brought the high range's to 9.72 deg and 1.82 dB at fast, from 29.3 deg and 2.16 dB. Copies of the quad and quad_loads decks showed on the design before this one that the coupling between the cells and the output path through the output hybrid hold most of the quadrature error (doc/failures.md, "Quadrature on the new cell"). The coupling bench weighs the wiring model's mutuals by the branch currents of a driver simulation at the edges and the centre of each range. Each cell's feeds carry a net current that leaves through the core's single vss port, so the bundles do not cancel and the coupling stays at 2.4 to 6.5 pH. The hybrids' strips load the even mode through their substrate capacitance whether they float or not, so no strip arrangement makes the two modes move in step, and the isolation stays at -15.5 dB in the high range (doc/failures.md, "Hybrids that isolate").

The reference HBT's collector is the iref pin, and a loop drives the cells' base line from vdd, so the pin sits at least 0.49 V under vdd at every corner when idle and 0.28 V at the 1 dB point; every bench feeds it from a kit PMOS mirror off vdd. `make returns` prints every feed budget met and both returns over their 8 pH budget (11.9 and 12.0 pH, from the drawn geometry), and the partial mutuals between the two cells for diagnosis only. Three more crossings of process, passives, supply and temperature were run once outside CI on the extracted core before the cell changed (`doc/crossings.md`).

![arl_core as drawn](doc/plots/arl_core.png)

The drawn core is 363 um by 147 um: the input bank on the left, then the bias reference (layout/arl_bias.tcl, 56 um by 60 um, mirrored) between the two cells' bias decoupling MIMs, then the sixteen npn13G2 in one common-centroid row (ABBA four times at 10.5 um pitch) with a 60 um gap in its middle for the DC blocks and the feedback parts, and the output bank mirrored at the right edge. Each cell's base and collector reach its eight fingers through binary trees rooted at the row's middle gap, cell A's above the row and cell B's below, and each cell's emitters return through a Metal5 sheet straight from its bypass MIMs to its own edge of the core: cell A at the top, cell B at the bottom. The gate straps run along the bottom.

## Use

Two commands do all the set-up, each from a clean clone:

```
make sparams     # low range, nominal code 001, typical: Touchstone files in build/sparams/
make test        # builds everything, runs pytest and the whole sign-off
```

The first `make sparams` on a clean clone builds the leaf netlists, the coupler, the layout (`make layout`) and its extraction (`make extract`, the sign-off's own extraction), so it takes a few minutes; later calls only simulate. It simulates the driver on the extracted core with the parasitic model, and each hybrid on its own extracted bank, and writes to `build/sparams/<range>_<code>_<corner>/` (it prints the folder): `driver.s2p`, one four-port for each distinct hybrid circuit (`hybrid_in.s4p`, `hybrid_out.s4p`, whose headers name the through, coupled and isolated ports), `cell_inputs.csv` (the voltages at both cells' inputs, both isolated ports and the RF ports) and each deck with its log. `make sparams RANGE=high CODE=101 CORNER=slow` picks another range, code and corner; the corners are those of `signoff/arlbalanced.limits.toml`. RANGE only repeats bit 2 of CODE, and a RANGE that disagrees with it is refused. `make layout` draws the core and writes `build/layout/arl_core.gds`, `make rules` measures latch-up (LU.b) and the wide-metal spacing rules on it with the project's own script, and `make returns` computes the R and L of the drawn feeds and emitter returns from one geometry, prints them against their budgets, and writes `spice/arl_parasitics.spice` and the generated `layout/arl_floorplan.tcl` that the drawing sources. `make coupler F0=28.5e9 Z0=50 K=0.75` sizes the coupler, writes `build/coupler/arl_coupler.spice` (the netlist that the benches and the sign-off include) and prints its report, which is kept beside it. The report gives the netlisted line L (Grover's 2 Lp - M of the drawn lines) and two capacitances: the line-to-line capacitance that the netlist holds (the plate and fringe capacitance of the drawn lines) and the strips' capacitance at code 001, each mode's equation (9) from those, the modal centres and crossover of every code, and the nominal equal split of the netlisted four-port. The command fails when that split is more than 1 % from F0, and it reruns only when the calculator, `mk/hybrid.mk` or the values change. Other values write beside the default, for example `make coupler F0=30e9` writes `build/coupler/arl_coupler_f30e9_z50_k0.75.spice`, which no bench includes. `make ctrl` synthesises the code register to kit standard cells and writes it as SPICE. `make model` compiles the Verilog-A cell model with OpenVAF, `make model-sweep` runs the model over all eight codes at the four corners (`doc/model_sweep.md`), `make logic` runs the register's testbench and reset test, and `make flow` takes the register through the kit's OpenROAD flow. `make datasheet` (after `make test`) simulates the curves and writes `doc/datasheet.md` and its plots.

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice, xschem, Magic, netgen, Yosys with read_slang, OpenVAF, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, GNU make, Python 3.11 with venv and PyYAML (for the flow scripts), a Python with the klayout module at `$PYTHON_EXE`, and the ihp-sg13g2 kit under `$PDK_ROOT`. `.ci/run` installs Icarus Verilog and PyYAML from apt when they are missing. Python packages (numpy, scikit-rf, pytest, matplotlib, pillow) come from PyPI into `.venv` through `requirements.txt`.

`signoff run signoff/arl_core.toml` (the drawn core: DRC, LVS, extraction and the cell-alone rows) and `signoff run signoff/arlbalanced.toml` (every row of the specification) judge the design against the locked limits. The last line of each is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: arl_cell, arl_bias, arl_swbank, arl_term |
| `layout/` | Magic scripts of the core, the EXTBlock step, the rule script and the snapshot |
| `spice/` | upper levels: arl_core, arl_hybrid, arl_match, arl_driver, arl_top, ind_q15, arl_parasitics (generated by `make returns`) |
| `rtl/` | arl_ctrl, the code register |
| `model/` | arl_cell, the Verilog-A cell model |
| `flow/` | the register's OpenROAD flow configuration, constraints and run script |
| `python/arl/` | coupler calculator, feed and return inductance (`returns.py`), common-return sweep, bias loop, Touchstone reader, `make sparams`, Verilog-to-SPICE converter, model fits and bench (`model/`), flow report reader, datasheet |
| `benches/` | ngspice decks judged by the sign-off |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | datasheet, design review, design failures, model, model sweep, code register, cell-alone notes, corner crossings |
| `design/` | configuration for the once-only crossings outside CI |
| `tests/` | pytest; `tests/logic/` the register's testbenches, `tests/cases/` inputs the project writes, `tests/faults/` the planted faults |
