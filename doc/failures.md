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

# Coupler calculator

Figures in this part come from the calculator's lumped four-port (`make coupler`) unless a bench is named. Bench figures are from `signoff sim signoff/arlbalanced.toml hybrid --corner typical` on the extracted core.

## The report did not describe the netlisted coupler
The calculator printed an "f0 check" of equation (9) on the L and C of equations (1) and (2). These two equations are the inverse of equation (9), so the check returned F0 whatever was netlisted. It also printed a plate and fringe sum of 70.2 fF for a 338.3 um line pair 6 um wide, while the netlist held 39.22 fF line to line at each end (78.43 fF in all), fitted for the nominal equal split.

- Attempt 1: the line length was fitted for the nominal split with the line-to-line capacitance taken from equations (5) and (6). The lines came out 369.6 um long (464 pH, 1.33 times the L of equation (1)) and the strips 17 % smaller. At code 001 and 28.5 GHz the reflection at port 1 rose from -16.7 to -14.8 dB, the isolation from -21.9 to -21.0 dB and the loss by 0.04 dB, so this was not kept.
- Fix: the electrical fit is unchanged (line L of 1.2 times equation (1), line-to-line capacitance fitted for the split), and the drawn lines are sized to hold exactly those values. Equations (5) and (6) do not depend on the width, so the capacitance sets the length, and the width sets 2 Lp - M. The default lines are 378.1 um long and 17.35 um wide at the 2 um gap, with Cpar = 20.59 fF and Cfring = 57.84 fF. The calculator reads its written netlist back and builds its report and its four-port from those values, and equation (9) is printed for each mode. At code 001 it gives 21.41 GHz (even) and 27.39 GHz (odd), while the netlisted four-port splits equally at 28.500 GHz. The calculator now fails when that split is more than 1 % from F0. The default netlist is byte-identical to the one written before the change, and the hybrid bench still reads 28.463 GHz at code 001 and 32.511 GHz at code 101.

## Other values of K left no line that fits
With K = 0.9 the fitted line-to-line capacitance is 42.1 fF. Lines that short give less than the netlisted 368.6 pH even at the narrowest width (6 um), so sizing stopped with "lines of 42.1 fF give less than 368.6 pH at the narrowest width".

- Fix: when the narrowest line is still too short, the gap is widened instead, which lowers the capacitance per length and lengthens the lines. K = 0.9 gives lines 294.2 um long, 6 um wide and 3.98 um apart.

## The code plan ignored F0
Each code's planned equal split was a fixed frequency in GHz, so F0 = 29 GHz still planned 28.0 to 33.5 GHz (code 000 at 28.0 GHz, 3.4 % below its nominal), and F0 = 28 or 30 GHz stopped with "no strip size of bit 0 puts code 000 at 28.0 GHz".

- Fix: the plan is held as ratios of F0 that give the same 28.0 to 33.5 GHz at F0 = 28.5 GHz. F0 = 30 GHz now plans 29.47 to 35.26 GHz and passes its own check at 30.000 GHz.

## Every build refitted the coupler, and other values replaced the signed-off one
`coupler` was a phony prerequisite of `all`, `sparams`, `model-curves`, `model-sweep` and `datasheet`, so every call refitted for about 16 s, and `make coupler K=0.9` overwrote `build/coupler/arl_coupler.spice`, which the benches and the sign-off include.

- Fix: the default netlist is a file target of `coupler.py` and `mk/hybrid.mk` only, always built with the default values, and the other targets depend on that file. Other values write `build/coupler/arl_coupler_f<F0>_z<Z0>_k<K>.spice` beside it. `make coupler` prints the report that was kept with the netlist, so a second call takes no time.

# Hybrids that isolate

Bench figures in this part are from `signoff sim signoff/arlbalanced.toml hybrid` at the corners named, on the extracted core's banks with arl_term and the gate inverters from their schematics, unless `--schematic` is named, which takes the banks from the arl_swbank schematic. Figures marked four-port come from the coupler calculator's lumped four-port (`make coupler`), from neither a schematic nor a layout. Isolation is the worse of through to coupled port and input to isolated port across the range at its nominal code (001 for 27 to 30 GHz, 101 for 31 to 34 GHz).

## Starting point
The hybrid bench now prints isolation, split and the termination's return loss. The kept design reads, over typical, slow, slow_cold and fast (`--corner typical,slow,slow_cold,fast`): isolation -19.66 to -18.76 dB (low range) and -15.86 to -15.52 dB (high range), the same for both hybrids; split within 0.27 to 0.83 deg of 90 and 0.36 to 0.44 dB (low), 1.22 to 2.18 deg and 0.29 to 0.31 dB (high); termination return loss 26.1 to 32.9 dB. The four-port gives -21.52 and -17.45 dB at typical.

The calculator's report now takes each mode's node capacitance from the shunt network (switches with their on resistance and off capacitance) and prints equation (9) for each mode at every code without scaling them to code 001. The modes do not coincide at any code: 21.39 GHz (even) against 28.02 GHz (odd) at code 001, 21.86 against 30.69 GHz at code 101. The odd node holds 4.08 times the even node's capacitance at code 001 and 3.40 times at code 111, where equal modal phase, (1 + k) Ce = (1 - k) Co, asks 7.00 at k = 0.75. The even mode is too heavy at every code, not only too slow to move.

- Attempt 1: a kit MIM from each pair's shared node to vss, sized so that each bit's change holds (1 + k) dCe = (1 - k) dCo with the switches as they are: 31.55 fF (bit 2), 6.24 fF (bit 1) and 2.22 fF (bit 0), MIMs of 4.53, 1.99 and 1.17 um square. With the strips and lines refitted for the plan, the four-port read -18.33 dB (low) and -15.76 dB (high) against -21.52 and -17.45 dB without the MIMs, and the equal splits moved as planned. On the schematic (`--schematic --corner typical,slow`, MIMs in arl_swbank, coupler not refitted), isolation went from -20.69 and -16.38 dB to -18.21 and -15.98 dB at typical and from -19.84 and -16.18 dB to -17.50 and -15.78 dB at slow; the low range's split rose from 0.39 to 0.44 dB, and code 101 moved to 33.41 GHz. The cause is the even mode's floor: a strip that is not grounded still reaches ground through its substrate capacitance, its bus and the switch's junctions, so each strip, floating or joined, loads the even mode with about a third of its own capacitance. With every strip floating (code 111) the even node holds 36.84 fF, 31.84 fF of it through the strips, while equal modal phase with that code's odd node allows 17.87 fF. A capacitor at the shared node adds even-mode capacitance to each change, which makes the even mode heavier still. The MIMs were not drawn, and the schematic was put back.
- Attempt 2: the coupler refitted for isolation in the kept topology, with the shared-node capacitor left free: a differential-evolution search over the line L, the line capacitances, the three strips and the three shared capacitors, scored on isolation, split and the crossovers of codes 000, 001, 011, 100, 101 and 111 at their plan, at the typical switch and at 1.4 times its on resistance. The search set every shared capacitor to zero. Its best point (1.184 times the L of equation (1), 5 fF to ground, 42.76 fF line to line, strips of 57.95, 15.40 and 6.86 fF) read -23.62 and -18.86 dB in the four-port, and -21.11 and -17.05 dB at typical and -20.33 and -16.96 dB at slow on the bench (coupler netlist replaced, `--corner typical,slow`), 1.2 to 1.6 dB better than the kept design and 0.09 dB less loss. It gets there by smaller fine strips: codes 000 and 011 split at 28.30 and 29.16 GHz (typical) instead of 28.06 and 29.33 GHz, and the low range's split still reads 0.36 and 0.44 dB. A LINE_SCALE sweep of the kept fit (1.0 to 1.4 times equation (1)) gave its best isolation at 1.2, the kept value. Not kept: it still misses every isolation row and narrows the fine steps.
- Attempt 3: attempt 2 with the range switch's width free as well, since its junctions are a third of a floating range strip's path to ground. The search chose 15.9 um in place of 23.2 um and read -24.34 and -19.28 dB in the four-port (-22.79 and -19.11 dB at 1.4 times the on resistance), 0.4 dB better than attempt 2, still 3.7 dB short in the high range before the 1.8 to 2 dB that the bench loses against the four-port. Not drawn.

The same search with the strips' substrate share cut from 0.3 to 0.1 of their capacitance and a 1 fF bus in place of 2 fF read -29.18 and -25.05 dB in the four-port. The substrate share of the slow-wave strips is therefore the lever, and the hybrids keep the kept design. The eight isolation and split rows that miss stay in `signoff/pending` with their best figures.

# Bias reference

## Reference in saturation
The first loop sensed iref with an NMOS whose gate sat at its own VGS (0.23 V to 0.39 V), so Q1 ran at a VCE of 0.05 V to 0.4 V and its collector node lost most of its impedance. Fix: M1 is a PMOS that senses iref against vdd, which puts the pin 0.36 V to 0.52 V under vdd and Q1's VCE near 0.5 V at every corner.

## Sense device on the emitter
Returning the NMOS sense device's source to Q1's emitter lifted the pin, but it formed a second loop through the emitter that bypassed the break and cut the stage gain to 0.23. Fix: the PMOS sense device above.

## No phase margin with the feeding mirror short
A 20 um by 2 um PMOS feed had only 4.7 kohm of output resistance at 0.65 V, and with it the loop crossed at 20 to 70 MHz with 0 to 35 deg of margin. A long feed (400 um by 4 um) raised the gain by 30 dB but left the three poles (iref node, M2's gate, the base line with the cells' 2.4 pF decoupling behind 330 ohm) within a decade, with negative margin. Miller capacitors across Q1 or a capacitor at any one node needed hundreds of pF. Fix: R2 (21 kohm) from the base line to the collector lowers the iref node to about 8 kohm, and the 3 pF MIM on M2's gate is then the dominant pole, giving 59 deg at fast and more elsewhere (doc/bias_loop.md). R2's 15 uA adds to Q1's current and is part of R1's sizing.

## Loop at its end stop at slow_cold
With R1 set for 9 mA cells at typical, slow_cold asked for the base line at 1.143 V on a 1.14 V supply, so the loop saturated and the ideal 0.3 mA drove iref to 2.4 V. Fix: R1 at 690 ohm, which gives 8.9 mA at typical and 9.1 mA at slow_cold with the base line 10 mV under vdd, and M2 at 40 um so its gate stays 0.43 V up.

## Slow start at slow_cold
There M2's gate settles through M3 at tens of nA, and a 3 us transient read the cells at 8.5 mA against 9.1 mA settled. Fix: the power bench runs 8 us and averages from 7.5 us.

## The drawn core held the old bias
While only the schematic had the new reference, LVS of arl_core failed against it, and every bench on the extracted core saw the old diode-connected reference. Fed by the PMOS mirror it read 0.094 V of headroom, 0.203 mA delivered and 6.1 mA a cell at slow_cold (`signoff sim signoff/arlbalanced.toml power --corner slow_cold`), which the two new rows caught. Fix: the new reference drawn in `layout/arl_bias.tcl` and placed in the core (the next three entries). The same run on the extracted core now reads 0.424 V of headroom, 0.297 mA delivered, 9.11 mA a cell and 0.85 % against the ideal reference.

## Gate row of a long, narrow NMOS
Magic's generator draws the gate contact row of M3 (0.15 um by 8 um) on Metal1 along the whole gate, and its ends come 0.16 um from the source and drain pads (M1.b). The pads themselves, 0.3 um by 0.21 um on Metal1 and 0.2 um by 0.29 um on Metal2, are under the minimum areas (M1.d, M2.d). Fix: `polycov 50 viagate 50` keeps the contact row and its via to the middle half of the gate, and both pads are lengthened away from the gate row.

## Notch at a finger gate row
The Metal2 gate row that the generator draws over M2's eight fingers has a bump at every via. A strap that started 0.1 um past the last bump left a 0.115 um notch (M2.b). Fix: the strap starts on the last bump.

## N-well tie contacts at the strip's end
Magic puts the cuts flush with the end of an nsc strip, so Metal1 ending with it has no end enclosure (M1.c1). Fix: the nsc strip stops 0.1 um short of its Metal1.

## Bias block taller than its region
With its 45 um square C1 the new reference block is 67.6 um tall, while the free square left of the array is 60 um tall and the cells' decoupling C2 lie just above and below it. Fix: C1 is drawn 54.14 um by 37.4 um, which keeps the square's capacitance within 0.01 % (area and edge terms of cap_cmim), so the block is 56.24 um wide and exactly 60 um tall. The schematic's C1 carries the same size.

# Feed and return redraw

## Congruent feed trees made the lone cell oscillate
The first redraw put both trees of a cell in bands under and over the bypass MIMs, each with its leaf arms nearest the row and its long L1 arm furthest out, so the base tree lay 2 to 6 um below the collector tree level for level. `make returns` gave 23.5 pH between the base and collector feeds (k = 0.58), and `signoff sim signoff/arl_core.toml cell_alone --corner fast` read K = 0.16 with arl_parasitics in the bench (1.62 with the self inductances alone). Taking out single K elements showed that the cell needs both a small base-to-collector term and a small collector-to-return term, and that the sign of each matters: with the base-to-collector term alone removed K fell to 0.59. The trees now keep their levels apart: base arms at 14, 18 and 44.5 um from the row, collector arms at 16, 24 and 58 um, so the long L1 arms lie 13.5 um apart and each shorter collector level sits near a base level whose arms run in alternating directions. The base-to-collector mutual is 9.0 pH and `signoff run signoff/arl_core.toml` reads K = 1.55 at worst (fast). Turning the base tree over (leaf arms outermost) also gave a stable cell, but its long drops put 260 fF of wiring on each base, and its finger spread was 16 to 18 %.

## The model first ignored layer heights
The first version of the partial-inductance model measured the distance between two parallel bars in the plane only, so a TopMetal2 collector arm over a Metal2 base arm counted as touching. Bars are now apart by the height step of their metals in the kit's ITF as well. This took the base-to-collector mutual of the congruent trees from 23.5 pH to 12.2 pH, still enough to leave K at 0.55.

## Parts above the MIMs lengthened the returns
With the DC block, C3, R1 and R2 in a notch at the top edge, over the middle MIMs, every return ran 33 um past its MIM to the landing and the middle ones detoured round the notch: 22 pH a cell against the 15 pH budget. The parts now sit in a 60 um gap in the middle of the row, below and above a Metal5 strip that joins the two halves of each return sheet and shields the base and collector L1 arms from each other where they cross the gap. The sheets land on the core's edge right above the MIMs (11.9 pH and 12.0 pH).

## Stacked bars put Via2 arrays on top of each other
Drawing every Metal2 and Metal3 bar of the base tree as one stack filled each with its own Via2 array, and where two bars met the arrays overlapped: 48 V2.b violations, plus endcap violations where a trunk stopped without a cap. The two metals of a bar are now drawn apart, with one Via2 pad at each node of the tree and none at a port or a device end.

## A square DC block fault cut the base apart
Redrawn as a 10 um square, the fault's C1 left both its plates short of their straps, so the base split into three nets. The fault now narrows C1 to 10 um, and the C3 bridge runs under C1's plate to the base tab, so only the input strap is left open; `signoff extract` then reports just the two lost top plates.

## The DC block coupled to the collector trunk
The 25 um square C1 reached within 2 um of the collector trunk's TopMetal2, and cell B read 1.52 fF from base to collector. C1 is now 30 um by 20.8 um and sits under the base L1 arm, away from the collector tree, and each collector riser sits 0.2 um further from its base line: 0.88 fF (A) and 0.92 fF (B).

## The two cells' collectors faced each other along the row
Where the cells meet in the row, a finger of cell A and one of cell B turn their collectors to each other, and their stacks up to TopMetal2 stood 2.1 um apart over 4 um: 5.9 fF from out_a to out_b in the extraction. The upper stacks now sit on their own cell's side of the row and face each other over 1.2 um only, which gives 2.3 fF. The collector stack then holds one TopVia2 cut, so each finger's feed takes 1.1 ohm more (0.82 ohm port-referred).

## Drawn feeds and returns cost quadrature (open)
The redraw put 185 fF of wiring on each cell's base (59 fF to its return, 104 fF to vss) against 82 fF in the first drawing: meeting 1 ohm of port R takes about 1500 um2 of Metal2 and Metal3 in the base tree, under the Metal5 return sheet. `make returns` also gives partial mutuals over the 0.5 pH budget between every pair of nets of the two cells (up to 5.56 pH between the returns), because cell A's collector feed and return leave the row upwards and cell B's downwards, collinear and with opposite currents. With the matching tuned on the first drawing (220 pH, 8 um, 165 pH, 12 um and 1.2 um), arl_parasitics in every bench and the PMOS reference, `signoff sim signoff/arlbalanced.toml gain quad --corner typical,slow,slow_cold,fast` read 2.13 dB of high-range spread (slow), 15.20 deg (fast) and 11.32 deg (slow) of phase error and 2.11 and 4.21 dB of imbalance (fast).

Weighted by equal collector and return currents, the partial mutuals mostly cancel: the other cell adds -0.04 pH on an emitter, 0.08 pH on a collector and 0.46 pH on a base. A copy of the quad deck at typical with all nine cross-cell K elements taken out read 5.27 and 11.36 deg and 0.74 and 2.04 dB with the same matching, and taking out only the K between the two returns made the low range worse (18.13 deg), so the residue of the cancellation and the heavier base load both count.

The three retunes below ran in a scratch grid that is not kept in the project: the decks that `signoff sim` writes for the gain and quad benches at all four corners, with the matching rewritten and run in ngspice, each point scored by its worst margin over the gain, spread, S11, phase and imbalance rows (phase in units of 5 deg).
- Attempt 1: input series inductor 130 to 190 pH, input shunt MIM 6 to 15 um, collector feed 110 to 185 pH, DC block 10 and 14 um, trim 0.8 and 1.6 um. The best point (170 pH, 12 um, 185 pH, 14 um, 0.8 um) read 13.98 and 13.28 deg and 2.61 dB of high-range imbalance at fast, but 5.96 dB of high-range S21 and 3.07 dB of spread at slow. With the cross-cell K elements taken out, the same grid's best point still read 10.9 deg (phase_high, fast).
- Attempt 2: the grid moved to a larger collector feed and DC block (160 to 180 pH, 10 to 14 um, 185 to 240 pH, 12 to 17 um, trim 0.4 and 0.8 um). The best point (170 pH, 12 um, 210 pH, 17 um, 0.8 um) read 12.95 and 9.74 deg and 1.27 and 2.60 dB at fast, but 4.64 dB of high-range S21 and 3.10 dB of spread at slow.
- Attempt 3: each cell's input section sized on its own (150 to 210 pH and 8 to 14 um for each cell, 185 pH, 14 um, 0.8 um), since the cross-cell terms push the two cells' input impedances apart, then a local grid around the point that missed the fewest rows (170 to 190 pH, 7 to 9 um, 175 to 195 pH, 14 um, trim 0.8 and 1.2 um). No unequal pair missed fewer rows than equal sections. The kept matching, 170 pH, 8 um, 175 pH, 14 um and 0.8 um, meets every gain, spread and S11 row at every corner in `signoff sim signoff/arlbalanced.toml gain quad match stability function hybrid power model --corner typical,slow,slow_cold,fast` (6.14 dB worst S21 and 6.04 dB worst tone gain, both at slow) and misses the four quadrature rows: 17.73 and 13.33 deg, 2.13 and 4.43 dB, all at fast.

The four rows and the cross-cell mutual budget stay in `signoff/pending`. The next lever is the layout: a lighter base tree, and return exits placed so that the partial mutuals between the cells cancel pair by pair rather than only after weighting.

# Core in bundles

## Partial pairs weighted by equal currents hid the coupling between the cells
`make returns` held every partial mutual between the two cells to 0.5 pH and, weighted by equal collector and return currents, found at most 0.46 pH on a branch. Both figures miss the physics: two parallel runs 60 um long and 40 um apart carry 7.9 pH whatever the drawing, and only the voltage that the other cell induces on a branch acts. The 0.5 pH verdict is gone and `make returns` prints the partial pairs for diagnosis only. The wiring model now also holds each cell's vss shield (the vss spine at the row's left end, a loop closed on vss at both ends) and the ground run of its matching shunts and decoupling to the return's landing (shunt_a and shunt_b, new ports at the end of arl_parasitics). The coupling bench (`python/arl/coupling.py`) simulates the driver at 27, 28.5 and 30 GHz (code 001) and 31, 32.5 and 34 GHz (code 101), reads the current of every branch, and prints for each base feed, collector feed and return abs(sum M I) over the other cell's branches, divided by the branch's own current. On the ABBA core, extracted, `signoff sim signoff/arlbalanced.toml coupling --corner typical,slow,slow_cold,fast` reads:

| corner | coupling_low_ph | coupling_high_ph | worst branch |
|---|---|---|---|
| typical | 6.68 | 11.12 | gnd_a |
| slow | 7.98 | 12.38 | gnd_a |
| slow_cold | 7.27 | 11.48 | gnd_a |
| fast | 5.74 | 9.89 | gnd_a |

At typical the branches read 2.66 and 2.76 pH (in_a, low and high range), 3.46 and 5.84 pH (out_a), 6.68 and 11.12 pH (gnd_a), 2.74 and 3.14 pH (in_b), 2.69 and 3.09 pH (out_b) and 5.07 and 8.44 pH (gnd_b). The shield loop and the matching ground runs move the other benches a little: `signoff run signoff/arl_core.toml` reads K = 1.25 at fast (1.40 before), and the quad bench at fast 16.50 and 12.73 deg, 1.95 and 4.19 dB (17.73, 13.33 deg, 2.13, 4.43 dB before). The worst S21 is 6.04 dB (slow, 32.5 GHz).

## The feeds' net current returns through vss
A bundle only helps when the currents in it cancel. Summed at each cell, the base feed plus the collector feed less the return carries 0.7 to 1.4 times the return's current (the coupling bench at typical). That current leaves the cell through the core's single vss port, which no branch of the model holds, so from the other cell the bundle looks like one conductor with about the return's current, and the 5.5 pH partial mutual between the cells' runs acts in full. We checked the cause on a copy of the coupling deck at typical with the extracted capacitors moved:
- the collectors' wiring capacitance to vss (about 40 fF a cell) moved onto each cell's own return: 1.76 and 3.69 pH (70 % of it: 2.95 and 6.68 pH; 40 %: 4.42 and 9.60 pH);
- the bases' (104 fF and 90 fF to vss) moved as well: 3.10 and 9.55 pH, and the bases' alone: 9.87 and 15.46 pH, since the base's current to vss partly cancels the collector's.

## The collector's capacitance to vss sits in the fingers
A copy of the core cut into pieces and extracted in Magic puts cell A's 37.6 fF from collector to vss at 2.6 fF in each finger's stack and riser below the leaf arms (20.8 fF), 13.2 fF in the tree over the MIMs and 3.6 fF in the trunk above the strip. Taking away the substrate ring's side and the rail next to one finger's collector removed 0.35 fF of its 2.6 fF, so most of it is the stack's own fringe to the substrate, which no return metal can screen there. Metal5 of the return under each collector riser (between the collector stack and R2's strip) and under the trunk up to the edge moved 1.2 fF (40.1 to 38.9 fF from out_a to vss in the extraction), and that drawing was not kept.

## The grouping of the fingers
Each grouping was simulated with the coupling deck at typical on today's extraction, with its wiring model built by the tree rules of `make returns` (each finger's return as a strip up its MIM column):

| grouping | coupling_low_ph | coupling_high_ph | return L (pH) |
|---|---|---|---|
| ABBA x4, as drawn | 6.47 | 10.86 | 12.9 |
| A4 B8 A4 | 6.24 | 10.27 | 15.1 and 16.2 |
| A8 and B8 in separate halves (not common-centroid, a bound) | 3.88 | 6.57 | 19.7 |
| ABBA x4, cell A's left half and cell B's right half above the row, the others below (a cross-quad folded into one row), each half-cell with its own trunk to its own edge | 1.69 | 2.37 | 8.3 and 8.4 |
| the same, each cell's two halves joined by a trunk down the middle gap to one pin | 28.85 | 16.57 | 8.3 and 8.4 |

Moving the collector's L1 arm to 34, 40 or 66 um changed the figure by under 2 %. The folded cross-quad is the only grouping that comes near 1 pH: each cell's two halves exit at opposite corners with opposite currents, so the far field of each cell is a quadrupole, and the two halves' returns cancel part of each other's L. It needs each cell's feeds to reach two edges. Joined to one pin by a trunk down the middle gap, the far half's feed current runs past the other cell's trunk: the figure rises to 28.85 pH, and the feeds reach 69 to 81 pH with their fingers between 46 and 110 pH. We kept ABBA x4 and the row-middle drawing.

## The base tree's long arm was wider than its share of R needed
The base L1 arm was 7 um of Metal2 and Metal3 on stubs 2 um wide, about 1070 um2 of each cell's 1640 um2. It is now 4 um wide on stubs 3.5 um wide, 1290 um2 in all: the port R rises from 0.910 to 0.955 ohm (cell A) and the fingers' L spread to 9.4 %, and the extraction reads 170.0 and 146.9 fF on the bases (185.3 and 162.2 fF before). The lighter base helps the match a little: `signoff sim signoff/arlbalanced.toml gain --corner slow` reads 6.95 and 6.15 dB (6.81 and 6.04 dB before), quad at fast 16.45 and 12.78 deg, 1.92 and 4.15 dB, and `signoff run signoff/arl_core.toml` K = 1.227 at fast. The coupling rows read 5.70 to 7.83 pH (low range) and 9.75 to 12.12 pH (high range) over the corners.

## Open
The coupling rows, both returns (11.9 and 12.0 pH against 8 pH) and the three base-wiring rows (170.0 and 146.9 fF, 23.1 fF apart) stay in `signoff/pending`. The bases differ because ABBA gives cell A the outer pair of each group of four (leaf arms 19.55 um long) and cell B the inner pair (3.65 um). Both the coupling and the return point at the folded cross-quad with a second connection for each cell's feeds and return, and the coupling at a path for each cell's substrate current back to its own landing.


# Cell gain and match

Figures in this part come from a cascade, in Python, of each cell's two-port with the matching's elements (ind_q15 and the kit's MIM capacitance per corner), unless a bench is named. The two-ports were simulated in ngspice at all four corners between the hybrid-side pins of the wiring model, first on the schematic with the drawn cell's extracted capacitance lumped into arl_cell and the returns at 8 pH (the estimate), then on the extracted core with the returns at 12 pH and at 8 pH. The estimate read 9.50 dB at 34 GHz at typical and 7.74 dB at slow with the first cut's matching and 12 pH returns, 0.36 dB above the extracted core. None of these scratch decks is kept in the project.

## One L-section held the cell at abs(gamma) 0.55
The first cut's shunt MIM and series inductor left the cell at 0.53 to 0.56 in the low range and 9.13 dB at 34 GHz (typical). The cell seen through its wiring is about 7.6 - j13 ohm across 27 to 34 GHz.
- Attempt 1: a topology fit on the estimate, each point scored by its worst margin over the four figures at the four corners. The best single L-section reached 0.31 to 0.33 and 9.66 dB, and two L-sections reached 0.27 with 8.70 dB at slow. A T ending in a shunt inductor at the cell side met all four on the cascade, but the fit held the MIMs at their typical value. The kit moves them by 10 % (cap wcs and bcs), and the cell-alone deck read 0.284 at slow.
- Attempt 2: the same T fitted with the MIMs scaled per corner, after the emitter drop was lowered for the bias (next part). The schematic run with the estimated wiring (doc/cell_alone.md) met all four, but `signoff run signoff/arl_core.toml` missed the output path at fast, -33.60 dB. The bench now reads both cells, and cell B's reverse product is 0.8 dB above cell A's, while the estimate had taken cell A's wiring. In copies of the extracted decks, R2 at twice its length gave -32.86 dB, R2 at half gave -34.12 dB for 1.24 dB less gain, returns at 8 pH gave -33.62 dB, and base resistors of 100 ohm gave -34.39 dB but 8.71 dB at slow. 90 ohm raised gamma at slow to 0.259.
- Attempt 3: the match fitted on the extracted two-ports of both cells, with 12 pH and 8 pH returns, at all four corners: 74 pH, 121 fF, 142 pH, 90 pH and a 110 pH collector feed. `signoff run signoff/arl_core.toml` ends in SIGNOFF PASS with 11.03 dB (typical), 9.15 dB (slow), gamma 0.229 and -34.10 dB as the worst figures, and the 8 pH copy meets all four as well.

## The shorter return gave little gain
Scaling l_gnd_a and l_gnd_b from 12 pH to 8 pH in the wiring model raised S21 at 34 GHz by 0.04 dB on the estimate and by 0.12 dB on the extracted core (typical), not the 1 dB that 0.25 dB a pH predicts. The bypass was therefore left at 1.36 pF a finger. Base resistors of 50 ohm were tried on the estimate and raised the reverse product (-11.07 dB at fast against -11.81 dB) and gamma, so the 75 ohm resistors stay.

## The collector feed that meets the cell rows costs quadrature (open)
With the new cell and input match, `signoff sim signoff/arlbalanced.toml quad` reads 17.0 deg of high-range phase error at slow and 33.8 deg at fast, against 13.3 deg before. A copy of the slow deck with the first cut's 175 pH collector feed read 5.6 deg and 1.71 dB, so the cell's output reflection through the output hybrid's present isolation is the cause. The cascade fit with the feed held at 130, 150 and 175 pH could not meet the cell rows (worst gamma 0.252 to 0.262, output path down to -33.6 dB, 8.54 dB at slow for 175 pH), so the 110 pH feed is kept. The driver's gain rows are met with more margin than before (7.05 dB worst S21 at slow, 0.59 dB spread). The output reflection has no budget of its own, and the hybrids' isolation rows are the lever.

# Bias headroom and drive

## Base line at the supply at slow_cold
With 150 mV of emitter drop the base line sat 10 mV under vdd at slow_cold and M2 worked in triode (8.5 dB of loop gain). In the scratch DC runs of the cell and bias schematics, a 69 ohm emitter resistor with a 1.5 um reference resistor left 0.090 V, and 50 ohm with 1.2 um left 0.117 V but only 7.63 mA a cell at slow. The kept pair is 50 ohm (rppd 4 um by 0.5 um) with a 1.25 um reference resistor (390 ohm): `signoff sim signoff/arlbalanced.toml power` reads 0.113 V at slow_cold and 0.22 V or more elsewhere on the extracted core, and `make bias-loop` 31.5 to 35.0 dB of loop gain with 69 deg of phase margin or more.

## The drive deck failed its second operating point
An operating point taken after a driven transient, for the drive run and for the next code, failed in gmin stepping. The deck now reads the circuit again (`reset`) before each code and before the drive run, and sets the code and tone anew.

## The drive transient was too slow at the sign-off's tolerance
At reltol 1e-4 the extracted driver ran at about 8 s per ns. reltol 1e-3 gave cell currents within 1 % of it at 3.6 s per ns, while trtol 20 on top lost 2.7 %, so the deck sets reltol 1e-3 alone. A first drive run of 13 ns read the iref pin 10 mV low at slow: a 40 ns copy of the deck put its peak 24 to 28 ns into the drive (0.257 V under vdd), so the run is now 20 ns. Two ranges with a 3.6 ns compression staircase and a 20 ns drive run take about 7 minutes a corner, over the 2 minute aim.

## The iref pin under drive at its limit at slow
At the 1 dB point the cells' average current falls by at most 1.5 % (slow_cold, 32.5 GHz) and rises by up to 9.3 % (fast, 28.5 GHz), because the lower emitter drop makes the cells draw more current under drive and this outweighs the base line's droop. The iref pin still rises: the base line droops by about 10 mV while M2's gate slews (2 uA into 3 pF), Q1 loses about 20 uA, and the 8 kohm iref node turns that into 0.17 V. At slow it reached 0.2525 V under vdd, 2.5 mV inside its row, and 0.2473 V once the matching was retuned for the feeds' own decoupling, which moves the 1 dB point 1.2 dB up in drive (the drive bench at slow in `signoff run signoff/arlbalanced.toml`). Copies of that run's slow deck with one bias part changed in the extracted netlist read 0.2764 V with M3 0.3 um wide instead of 0.15 um, which doubles the gate node's pull-down, and 0.2525 V with C1 halved instead. M3 is now 0.3 um wide in the schematic and the drawing: the loop keeps 29.3 to 33.2 dB of gain and 56 to 71 deg of phase margin (`make bias-loop`, schematic), and the CI run reads 0.276 V at slow.

# Quadrature on the new cell

With the new cell, its T input match, the wiring model with each cell's shield and matching ground run, and the hybrids as they are, `signoff run signoff/arlbalanced.toml` reads 5.55 to 8.18 deg (low range) and 15.42 to 29.26 deg (high range) of phase error and 1.34 to 2.13 dB and 1.30 to 2.16 dB of imbalance over the four corners, all worst at fast. The cell rows and every gain, spread and S11 row are met.

## The causes, split on copies of the decks
Copies of the quad deck and of the quad_loads deck (the output hybrid replaced by 50 ohm loads), as `signoff run` wrote them on the extracted core, were run with the nine cross-cell K elements of the wiring model taken out. The figures are phase error low and high, then imbalance low and high:

| corner | as built | no cross-cell K | output hybrid replaced | both |
|---|---|---|---|---|
| typical | 6.43, 20.71 deg, 1.64, 1.63 dB | 6.68, 8.81 deg, 1.07, 0.60 dB | 4.20, 8.36 deg, 0.85, 0.62 dB | 4.74, 1.00 deg, 0.46, 0.37 dB |
| fast | 8.18, 29.26 deg, 2.13, 2.16 dB | 7.03, 10.87 deg, 1.13, 0.70 dB | 5.72, 12.01 deg, 1.11, 0.77 dB | 4.79, 0.88 deg, 0.42, 0.46 dB |

The coupling between the cells (6.8 to 9.4 pH in the high range, the coupling row) and the output path through the output hybrid (-28.2 to -32.2 dB against -34 dB, its leakage of -15.5 dB in the high range) each hold most of the error, and what is left with both removed sits inside the allocation's 5.1 deg and 0.82 dB.

## Collector feed and DC block grid
The collector feed sets how much of a cell's output reflection the output hybrid sends back. The decks that `signoff run` wrote for the gain and quad benches at all four corners were run with the feed at 110, 130, 140, 150, 160, 175 and 200 pH, the DC block at 11, 14, 17 and 20 um and the trim at 0.8, 2, 4 and 6 um (a subset of the grid, not every combination). A 200 pH feed brought the phase rows under 8 deg at every corner (with a 20 um DC block, 7.71 and 5.68 deg at fast), but feeds of 175 and 200 pH put the high range's spread at 1.57 to 1.85 dB at typical or slow, against the 1.5 dB row that the kept design meets with 0.72 dB. Every point read 2.05 to 3.25 dB of high-range imbalance at fast, and 130 pH, the largest feed that keeps the spread row, read 23.35 deg. The 110 pH feed is kept. The rows stay in `signoff/pending`, and the coupling figure and the hybrids' isolation are the levers, neither of which the matching reaches.

## Cell ports on the hybrid bench hung its second operating point
The output path first took each cell's S21 and S12 from four more RF ports (ports 8 to 11) on the cells' hybrid-side pins in the hybrid bench. ngspice converged on the first operating point and then stalled in the operating point of the first code for more than 25 minutes (`signoff sim signoff/arlbalanced.toml hybrid --corner typical`), while the same deck with 50 ohm resistors in place of the ports reached its gate check in seconds. The cells now keep 50 ohm terminations, each behind a source that stays at zero except in the output path's own AC runs, and the bench reads each cell's transfer as twice the voltage at its far port.

## make returns stopped on the new matching
`make returns` reads the matching's inductors from spice/arl_match.spice to set each feed's budget, and its pattern wanted nothing after the value. The T input match carries its reason as a comment at the end of each line, so the command stopped with "arl_match_in holds 0 ind_q15 inductors named xl1". The pattern now takes a trailing comment, and a test holds that case.

# The driver on a real supply

Every bench held vdd with an ideal source at the driver's pin. The supply bench (`benches/supply.sp`) feeds the pin through a 1 nH, 0.3 ohm bond wire to a 150 fF pad (bond), the same with 20 pF of 10 pH and 0.2 ohm at the pin (bond_decap), and 20 pH and 0.1 ohm of wiring from an ideal source (wiring), kicks rf_in with 20 mV for 3 ps, and sweeps K and delta at every code. The vdd_port bench reads the real part into the pin. On the design before the repair (`signoff sim signoff/arlbalanced.toml supply --corner CORNER` and the same for vdd_port, in a checkout of that design with these two benches added, extracted core with the wiring model):

| corner | bond: ring, K | bond_decap: K | wiring: ring, growth, K, delta | vdd port, least real part |
|---|---|---|---|---|
| typical | 882 mV, 0.297 | 1.74 | 4.33 mV, 1.52, -1.24, 1.33 | -26.8 ohm |
| slow | 570 mV, -1.14 | 2.93 | 0.10 mV, 0.97, -1.24, 1.61 | -715.8 ohm |
| slow_cold | 830 mV, 0.669 | 2.15 | 1.44 mV, 1.36, -1.43, 1.12 | -23.9 ohm |
| fast | 1076 mV, 2.00 | 0.913 | 474 mV, 1.65, -0.65, 0.75 | -12.3 ohm |

## The decoupling returned through the input match's ground
Both collector feeds ended on vdd, and their only decoupling (two 30 um MIMs a cell) returned through the 59 pH ground run that the input match's shunts shared. A scratch copy of the driver with the feeds' supply ends brought out apart read: cell A's feed side alone passive (at least 4.4 ohm from 0.1 to 60 GHz, typical), the pin passive with the MIMs taken out (at least 5.7 ohm), and the pin passive with the same MIMs returned to an ideal ground instead (at least 0.02 ohm). The collector current in the MIMs raised the input match's ground, and that path carried the negative resistance into vdd.

Each feed now ends on its own node, decoupled by the same two MIMs on their own plate to the plane (5.5 pH, `make returns`), and reaches vdd through a 2 ohm rppd (100 um by 0.5 um, 18 mV at 9 mA). The pin then reads about half that resistance at its least, 0.95 to 1.08 ohm over the corners, and on every supply the ring 3.5 to 4 ns after the kick is under 1e-4 mV and decaying, with K at least 2.86 (`signoff run signoff/arlbalanced.toml`).

## The input match leaned on the ideal supply
With the ideal source at the pin, the decoupling MIMs had also grounded the input match's shunt node through vdd, so the match was tuned on a ground of about -j2 ohm where the 59 pH run alone is +j11 ohm. With the decoupling on its own plate, the same matching lost the high range: 1.83 dB of spread at typical and 2.51 dB at slow on the gain bench's circuit, and cell gamma of 0.33 to 0.40 (scratch decks from `signoff sim` at the four corners).
- Attempt 1, the T retuned on the 93 um run, each point scored by its worst margin over the gain bench's S21, spread and S11 and the cell-alone bench's gamma and 34 GHz gain at the four corners. The best point (no hybrid-side series inductor) left gamma at 0.26 to 0.30, the cell's S21 S12 at -9.7 dB at fast against -11 dB, and 8.58 dB at 34 GHz at slow against 8.8 dB.
- Attempt 2, the matching's shunts dropped to the plane beside their port on a 10 um TopMetal2 strap (2.4 pH), as the decoupling does, and the T retuned in the same way with the cell's reverse transfer in the score: 58 pH, 121 fF, 127 pH and 82 pH, a 130 pH feed and a 19 um DC block. The scratch decks read 7.03 dB of S21 at slow, gamma 0.226 to 0.242 in the low range and 0.070 to 0.126 in the high range, and 10.60 and 8.85 dB at 34 GHz at typical and slow. This is the design now.

## The supply bench's operating points
Two operating points failed in the supply bench. After a transient that ended in a ring, the next code's operating point had no start, so the kick loop reads the circuit again (`reset`) before each code. At slow, with the 20 pF branch at the pin, the operating point of code 101 failed in gmin and source stepping even from the netlist, while every other code and supply converged. The deck sets rshunt=1e12, 1 pA per volt from every node to ground, with which it converges.

The trapezoidal rule rang from one time point to the next at about 0.5 uV on rf_out after the kick, so the growth figure read noise (0.99 where the ring had decayed for 3 ns). The deck sets xmu=0.49, which damps that ringing and moved a self-sustained ring of the design before the repair by 0.6 % (813.96 against 818.61 mV p-p, typical, code 001).

