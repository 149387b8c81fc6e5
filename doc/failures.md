# Design failures

Each entry is a failure met while building the first cut, with its cause and fix. Bench figures are from the schematic, read with `signoff sim signoff/arlbalanced.toml BENCH --corner typical` unless a corner is named. Figures from the coupler calculator's lumped four-port (`make coupler`) are marked as such; they come from neither the schematic nor a layout.

## Grounded strips hardly tuned the hybrid
The coupler calculator's four-port (`make coupler`) showed that strips which only ground their own line node change both modal capacitances by the same amount. The even mode has about a seventh of the odd mode's capacitance, so code 101 moved the equal split by well under the planned 4 GHz. We now join the two strips of one bit at one coupler end, one under each line, through their switches at a shared node. A joined pair switches line-to-line capacitance, which is where the odd mode is, and the hybrid bench reads 28.6 GHz at code 001 and 32.4 GHz at code 101.

## Floating strips left too little even-mode capacitance
A floating strip still reaches ground through its substrate capacitance and its switch. Sized for a proportional change in both modes, the strips alone needed more even-mode capacitance than a homogeneous coupler has. The calculator now fits the line-to-line capacitance for the nominal equal split and accepts an even mode heavier than a homogeneous coupler's.

## One gate resistor per switch loaded the strips
With a 500 ohm resistor on each switch gate, each channel saw the resistor to ground through its gate capacitance, and the hybrid lost 1.7 dB beyond the split (an ngspice run of the hybrid bench's circuit at code 000, 28.5 GHz). The two switches of a pair now share one gate node and one resistor. The pair is driven in antiphase by the odd mode, so the gate node is a virtual ground there.

## The switch model missed the junction load
The calculator first took the switch as an on resistance and an off capacitance across it. An ngspice AC run of the bank alone at typical, 30 GHz (one range pair, odd and even drive, on and off) showed about 0.5 fF/um to ground as well, and the crossovers came out 0.6 GHz low. The calculator now uses the measured figures per width. Wider switches then cost more through their junctions than they save in resistance, so the strip branch Q is set to 4 (range) and 3 (fine), where the four-port's loss is least. The hybrid bench then reads 0.93 dB beyond the split.

## Cell-input imbalance above 1 dB
The quad bench read 1.28 dB over 27 to 30 GHz. A copy of its deck without the output hybrid (50 ohm in its place) brought it below 0.3 dB, so the cause is the cells' reverse transmission. Each cell's output sees the other cell's wave through the output hybrid's finite isolation between its through and coupled ports (-18 dB in the calculator's four-port), and passes it back to its input.
- Attempt 1: an input L-section sized for least S11 (280 pH, 90 fF). The imbalance rose to 2.0 dB in the high range, and the section was put back.
- Attempt 2: coupler lines 1.2 times the L of equation (1), which raises the port isolation to about -24 dB at 28.5 GHz in the calculator's four-port. The worst imbalance in the CI run (`signoff run signoff/arlbalanced.toml`) is now 0.80 dB at slow_cold, and the row is met.

## The function bench missed the second load
The register loaded 101 but not 001. Load and code changed 150 ps before the clock edge, which was inside the setup of the mux and flip-flop, so code and load now change 0.5 ns ahead. The range gates also took over 2 ns to settle behind sg13g2_inv_2 gate drivers, and these are now sg13g2_inv_8. The tones put a ripple of about 0.1 V on the gate nodes, so the function bench checks their average over each window.

## ngspice crashes on meas over an S-parameter plot
`meas sp` ended ngspice with a segmentation fault on the hybrid bench. The crossover is found by a loop over the swept vector instead.

## xschem netlists were not subcircuits
`set top_subckt 1` has no effect in this xschem, and the leaf netlists came out with `.subckt` commented out. The Makefile sets `top_is_subckt` instead.

## Cell gain budget short at 34 GHz
On the schematic the cell-alone bench gave 11.95 dB at 34 GHz at typical against its 12.5 dB budget, and the cell current falls to 7.4 mA at slow, because the base current taken through iref grows as beta falls. On the extracted core (`signoff sim signoff/arl_core.toml cell_alone`, with the matching of the next entries) it gives 10.73 dB at typical and 8.92 dB at slow, so the budget is missed by more. Every driver row is still met, because the matching was tuned with the hybrids around the cells rather than for the cell alone.

## The cell's return port shorted to ngspice ground
arl_cell first took a port named gnd for its emitter returns. ngspice treats a node named gnd as its ground node 0, so every emitter went straight to ground and arl_return had no effect (the cell-alone bench at fast gave the same figures with 10 pH and 15 pH). The port is now named ret. The core's ports gnd_a and gnd_b keep their names, because only gnd alone is an alias.

## Return mutual at its budget broke the low-range imbalance
With the floorplan's estimates at their budget (1 fF base to collector in each cell, 1 fF between the bases, 0.3 fF from a collector to the other base, 15 pH a return and 2 pH between the returns), `signoff sim signoff/arlbalanced.toml quad --corner slow_cold` on the schematic read 1.015 dB of cell-input imbalance over 27 to 30 GHz. Taking the couplings out left 1.039 dB, while taking the mutual out gave 0.73 dB. The mutual alone is the cause: 1 pH gives 0.87 dB and 0.5 pH gives 0.80 dB at slow_cold. The 2 pH budget of the plan is too loose. The drawn returns cross the centre line at two necks where the two cells' currents run in opposite directions, and `make returns` gives 0.17 pH of mutual (8.34 pH and 8.49 pH self) from the drawn planes, which is what arl_return now holds.

## Wire loads refused by LVS
The first LVS of the drawn core failed with "the schematic holds ideal elements", naming the kit cparasitic wire loads of arl_cell, arl_bias and arl_swbank. A drawn block's wiring comes from its extraction, so the estimated wire loads and the pre-drawing coupling estimates were taken out of the three leaves and out of arl_core. The runs made with the estimates are the ones in the entry on the return mutual above. arl_term stays schematic and keeps its wire load.

## Gate probes through the driver were not mapped
On the extracted core, a deck's probe of an inner core net through the driver (`v(xdut.xcore.xbank_in.g2_13)`) stayed as written and found no vector, so every gate check read 0 to 5 V and voided the run. A probe written on a core instance in the deck itself (`v(xcore.xcell_a.e1)` in the cell-alone bench) was mapped. The decks now probe the labelled names of the extracted core directly (`v(xdut.xcore.xbank_in_g2_13)`), and the gate probes moved out of the shared control file into each deck. Those names exist only in the extracted netlist, so a run with `--schematic` voids these benches.

## Drawn bank moved the high-range crossover
The first hybrid bench on the extracted core put the equal split of code 101 at 31.67 GHz (typical) and 31.56 GHz (slow), below the project's 32 GHz row. The drawn bank adds its finger wiring across each open switch (0.17 fF per um of width in the extraction, about 3.9 fF on a range switch) and loads the strip nodes. The calculator's across figure is fitted to the hybrid bench on the extracted core. With the switch widths still taken from the strip branch Q, 0.42 fF/um gave 31.92 GHz and 0.6 fF/um 32.20 GHz at typical. The calculator now takes the drawn switch widths as given, and with them 0.95 fF/um gave 32.46 GHz and 1.0 fF/um 32.51 GHz, which is kept. The strips grew to 58.2, 18.4 and 10.9 fF, and the hybrid's loss beyond the split rose from 0.93 to 1.05 dB.

## Drawn wiring cost gain and quadrature
The first extraction loaded each cell with about 107 fF of base wiring and 68 fF of collector wiring against the 10 fF and 15 fF the matching was designed with. The cell alone lost about 2.5 dB at 32 to 34 GHz and its S11 rose from -9.1 to -5.9 dB (typical), and the driver at slow read 5.78 dB at 32.5 GHz, 5.70 dB in the function bench and 1.11 dB of high-range imbalance.
- Attempt 1, the crossover fix above. Typical then read 9.72 and 9.03 deg of phase error and 1.74 dB of high-range imbalance, and S21 at slow fell to 5.54 dB, because the larger cell reflections meet the hybrids' imperfections.
- Attempt 2, matching tuned on the extracted core. A scratch grid (not kept in the project) ran the whole driver in ngspice over the input series inductor, input shunt MIM, collector feed, DC block and trim at all four corners, and scored each point by its worst margin over the gain and quadrature rows. With 240 pH, 8 um, 150 pH, 12 um and 1.2 um, `signoff sim signoff/arlbalanced.toml gain quad stability hybrid power function --corner typical,slow,slow_cold,fast` met every row (7.22 dB worst S21, 6.18 deg, 0.81 dB).
- Attempt 3, at the cause: the Metal3 vss sheet over the base buses was replaced by side shields and the buses were reordered, which cut the base side to 82 fF and the collector to 56 fF with the couplings still in budget (0.85 fF base to own collector, 0.055 fF collector to the other base). The matching was tuned again by the same grid to 220 pH, 8 um, 165 pH, 12 um and 1.2 um. The same `signoff sim` run then gave, as worst over the four corners, 7.58 dB S21 (slow), 0.92 dB spread, 5.46 deg and 0.66 dB.

## Model read low with port resistances from |S11| and |S22|
The first fit took each model cell's port resistances from the magnitudes of S11 and S22 of the cell with its matching. At typical the model driver then read 0.54 dB (001) and 0.82 dB (101) below the transistor driver on the extracted core, above the 0.7 dB of the model_gain row. The cell's port reactance and its reverse transmission, which the model leaves out, had been folded into the resistances. The fit now takes the real part of each port admittance, and the bench reads 0.37 dB at typical and 0.44 dB at slow, its worst corner (`signoff sim` of the model bench at the four corners). The model's limits are listed in doc/model.md.

## Cubic term carried across the ranges
g3 was first fitted at 32.5 GHz and used at both codes. At 28.5 GHz that put the model cell's 1 dB point about 4 dB above the extracted cell's own, because the cell's gain and its compression both differ between the ranges. The model bench now sweeps the cell at each code's own centre, and the model cell's 1 dB point lies within 0.8 dB of the extracted cell's at every code and corner (`make model-sweep`).
