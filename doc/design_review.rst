Design review
=============

The plan was reviewed before design work by working concrete cases through it, again with three more cases, and once more before the core was drawn (C1 to C6). A designer's review of the drawn core (W1 to W4) and a review of its repair plan (D1 to D6) followed, then a review of the quadrature lost on the redrawn core (E1 to E7) and of its repair plan (F1 to F5), and the driver on a real supply (G1). The table keeps each finding with its failing case, severity, fix and the test or run that covers it. "Run" says whether that test or run has been carried out on the present design, and where. "CI" is ``signoff run signoff/arl_core.toml`` and ``signoff run signoff/arlbalanced.toml`` as ``.ci/run`` runs them. Their figures are from the extracted core with the wiring model (``spice/arl_parasitics.spice``) and the PMOS reference source in every bench, with arl_term and the kit gate inverters from their netlists. The same figures were read before CI from ``signoff sim signoff/arlbalanced.toml BENCH --corner typical,slow,slow_cold,fast`` on the same decks. Figures marked "schematic" are from the runs before drawing.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - R1
     - One strip set under both lines floats at the mid-point of the two line voltages, so it tunes only the even mode and code 101 centres near 30.4 GHz.
     - serious
     - One set per line node and bit, twelve per hybrid. S1 below later replaced the grounded sets by joined pairs.
     - hybrid bench, crossover of every code; quad bench at 101; ``test_floating_set_tunes_the_odd_mode``
     - yes, CI, four corners
   * - R2
     - A floating set reaches ground through its substrate capacitance and bus, and strips on Metal3 would need more capacitance than the coupler has.
     - serious
     - Strips on TopMetal1 under TopMetal2 lines (substrate share 0.5 of the strip capacitance in the calculator), full expression for the floating remainder.
     - calculator output and tests; hybrid bench at slow and fast
     - yes, CI
   * - R3
     - The range step is 6.7 fine LSBs, so a binary weight of 4 puts code 101 at 30.7 GHz.
     - serious
     - Range strips sized on their own by the calculator's fit.
     - ``test_fitted_codes_split_at_their_plan``, ``test_range_step_is_not_a_binary_weight``, ``test_all_codes_rise_and_stay_near_the_plan``
     - yes, pytest
   * - R4
     - Ratio 8 with equal degeneration drops gives 5.4 mA a cell.
     - serious
     - Reference drop about 210 mV against 150 mV in the cells.
     - power bench prints each cell's current (typical, its row's only corner); cell-alone bench prints ic_ma at every corner
     - yes, CI on the extracted core: 8.88 mA a cell at typical in the power bench; 8.21 to 9.44 mA over the corners in the cell-alone bench
   * - R5
     - The slow corner cuts cell gain to about 8.5 dB and S21 to about 5.4 dB.
     - serious
     - Cell gain budget 12.5 dB typical and 10 dB slow at 34 GHz.
     - gain bench s21_high_db at slow; cell-alone S21 at every corner
     - yes, CI on the extracted core: 6.96 dB (28.5 GHz) and 6.14 dB (32.5 GHz) at slow. The cell alone gives 9.13 dB at 34 GHz typical, under its 12.5 dB budget (doc/cell_alone.md)
   * - R6
     - An operating point can't clock a flip-flop, so S-parameter benches can't hold a code through the register.
     - serious
     - Static code through kit inverters in arl_driver; arl_ctrl only in arl_top. Every S-parameter deck prints its six gate levels and writes an error line when one is more than 10 % of vdd off its rail.
     - gain, stability, quad and hybrid benches; function bench compares with s21_high_db
     - yes, CI on the extracted core: function 7.81 dB (its lesser tone) against S21 of 8.70 and 7.90 dB at typical
   * - R7
     - The device's own slope makes the current spread 0.43 of the area spread, for a gain-difference sigma up to 0.42 dB.
     - moderate
     - 150 mV of degeneration, one resistor per device.
     - match bench, 30 samples, each cell's current
     - yes, CI on the extracted core: 0.024 and 0.049 dB at typical, the rows' corner. The 300-sample run is not run yet
   * - R8
     - The MIM-bypassed emitter gives a negative base resistance below the band, and a cell's S11 exceeds 1 at 3 and 12 GHz.
     - moderate
     - About 200 ohm resistive base feed, series base resistors and an RC feedback.
     - cell-alone bench, with project rows on K and delta at every corner
     - yes, CI on the extracted core: K at least 1.403 (fast)
   * - R9
     - The function bench never loads the low range, so a register that can't load a 0 into bit 2 passes.
     - moderate
     - Reset, load 101 and measure 32.5 GHz, then load 001 and measure 28.5 GHz, in whole 2 ns windows. The bench also checks the gate levels in each window, because the other range still gives gain at either tone.
     - function bench at every corner; the planted logic fault
     - bench yes, CI. The planted fault_logic (the register resets to 101, so bit 2 is held at 1 after reset) is caught in CI by the logic_bench row with 18 failed checks. The function bench was not run with that patch
   * - R10
     - Bad inputs to the daily commands pass, and a Touchstone file cut at a line end loads without error.
     - moderate
     - Checked K, F0, Z0, RANGE, CODE and CORNER; sweep header checked on reading.
     - pytest, ``tests/test_coupler.py``, ``tests/test_sparams_args.py``, ``tests/test_touchstone.py``
     - yes, pytest
   * - R11
     - A simple mirror puts the reference node at VBE plus the drop, about 1.1 V at slow_cold.
     - moderate
     - First: no beta helper, the iref voltage printed and stated. Replaced under W4 and D4 by a loop that drives the base line, with the pin at Q1's collector.
     - power bench rows ``iref_headroom`` and ``bias_current_error`` at every corner; cell-alone bench prints v_iref
     - yes, CI on the extracted core: 0.716 V at typical, headroom 0.424 V at slow_cold
   * - S1
     - Grounding strips only adds ground capacitance. With k = 0.75 the even mode has a seventh of the odd mode's capacitance, so 001 to 101 moves the equal split by well under 1 GHz.
     - serious
     - The two same-bit strips at one coupler end are joined through their switches at a shared node, which switches line-to-line capacitance. Sized in the calculator's four-port from both modes.
     - hybrid bench crossovers; calculator crossover tests
     - yes, CI on the extracted core: 28.46 to 32.51 GHz for 001 to 101 at typical
   * - S2
     - Capacitance-only extraction leaves the emitter return ideal, while 10 pH would cost about 2.5 dB of gain.
     - serious
     - First ``arl_return`` between the core's gnd_a and gnd_b pins and vss. Now ``arl_parasitics`` (``make returns``, W1 and D3) holds every feed and return of the drawn core with its mutuals, in arl_driver and in every bench that holds the core: 11.9 and 12.0 pH a return.
     - every bench that holds a cell
     - yes, CI
   * - S3
     - Far below the band the hybrids hardly couple, so the driver's K stays large whatever the cells do, and the cell-alone deck gated nothing.
     - serious
     - Project rows ``cell_rollett_k`` and ``cell_rollett_delta`` on the cell-alone bench at every corner, now the locked rows ``cell_k`` and ``cell_delta`` of ``signoff/arl_core.toml``.
     - cell-alone bench in CI
     - yes, CI on the extracted core: K 1.403, delta 0.875 (fast)
   * - C1
     - The cell alone read K = 1.09 at fast, and 2 fF more of base-to-collector wiring would take it below 1.
     - serious
     - Couplings estimated before drawing and put in as cparasitic at their budget (1 fF base to collector). No base and collector on adjacent layers, vss shields where they pass. Redrawn feeds: 0.88 and 0.92 fF, with 9.0 pH of base-to-collector mutual in the wiring model.
     - cell_alone at fast with the estimates, then the locked cell_k and cell_delta rows on the extracted core
     - yes: schematic with estimates K 1.139 (fast); CI on the extracted core with the wiring model K 1.403 (fast)
   * - C2
     - Capacitance between the two cells' bases turns into cell-input imbalance, and 2 to 4 fF would use up the 0.2 dB margin at slow_cold.
     - serious
     - Common centroid, first AABBBBAA over BBAAAABB, now one row of ABBA four times; each cell's feed trees on its own side of the row, A above and B below.
     - quad at slow_cold with the estimates, then the imbalance rows on the extracted core
     - yes: schematic with estimates 1.015 dB at slow_cold, which traced to the return mutual (C3, doc/failures.md). CI on the redrawn core with the wiring model: 2.13 and 4.43 dB worst (fast), missed and pending after three retunes (W1, D1)
   * - C3
     - Interleaved emitter returns exceed 10 pH and couple, and no bench sees it.
     - serious
     - First: TopMetal2 return planes with the pins at the array centre. Now (W3, D2) each cell's Metal5 sheet runs straight from its MIMs to its own edge of the core, and ``make returns`` computes the self and mutual inductance of every feed and return from the drawn bars into ``arl_parasitics``.
     - ``test_staggered_filaments_by_hand``; gain, quad, stability and cell_alone at slow, slow_cold and fast with the two-cell return
     - yes: with 15 pH and 2 pH the imbalance failed (1.015 dB, schematic). Redrawn: 11.9 and 12.0 pH a return, but -5.56 pH between the returns; the quadrature rows miss in CI and are pending
   * - C4
     - Decks that probe unlabelled inner nets fail to run under a layout fault.
     - serious
     - Text labels in the core's top cell on the twelve gate and joined nodes of each bank and the sixteen emitters. The decks probe those labelled names.
     - fault_layout (a DC block drawn too small, so the input is open), caught by s21_low
     - yes, CI: caught on the redrawn core, s21_low_db -23.81 dB at slow against 6.96 dB without the fault. On the first drawing a run by hand at slow and fast resolved every probe under the fault
   * - C5
     - Magic writes rppd without EXTBlock, so the kit deck and LVS do not see the resistors.
     - serious
     - ``make layout`` adds EXTBlock around every rppd in a KLayout step (``layout/extblock.py``).
     - drc and lvs of ``signoff/arl_core.toml``
     - yes, CI: DRC clean, LVS matches 131 devices with all 64 rppd
   * - C6
     - The two hybrid stretch rows came from one netlist with two copies of one bank.
     - moderate
     - The hybrid bench takes each hybrid's bank from the extracted core.
     - hybrid bench
     - yes, CI. The two banks are drawn by one procedure, mirrored, and their extractions give the same loss (1.10 dB at slow), so the rows still read alike
   * - W1
     - The fingers' feeds were ideal in the benches and long and narrow in the drawing: 0.5 um Metal2 base buses up to 270 um long and TopMetal2 collector buses up to 238 um. The resistances alone took S21 at typical from 9.49 to 8.73 dB (28.5 GHz) and 9.57 to 8.57 dB (32.5 GHz).
     - serious
     - One row of sixteen devices at 10.5 um pitch (bypass MIMs 18.75 um by 48 um). Each cell's base and collector reach their eight fingers through binary trees rooted at the cell's port, the base on Metal2 and Metal3, the collector on TopMetal2. ``make returns`` computes every feed's R and L from the drawn bars and writes ``spice/arl_parasitics.spice``, which sits outside the core in arl_driver and in every bench that holds it.
     - ``make returns`` (port R, finger spread, L against the matching inductor); ``tests/test_returns.py`` against hand figures; every row rerun with the model
     - yes: ``make returns`` gives 0.82 to 0.96 ohm at each port and at most 10.0 % finger spread, all met. CI with the model: every row met except the four quadrature rows, which stay pending after three retunes (doc/failures.md)
   * - W2
     - Half of each cell's collector current ran through a 1 um Metal4 riser: about 10.6 ohm and 4.5 to 5.2 mA per um of width.
     - serious
     - The collector tree on TopMetal2, 2.4 um at the leaves to 12 um at the trunk, each finger's riser stacked to TopMetal2.
     - current density of ``make returns`` at the fast corner's cell current
     - yes: 0.88 mA per um at 10.53 mA a cell (the power bench at fast), against 1 mA per um
   * - W3
     - The ground beyond the return pins was ideal, and the pins sat at the array centre. 20 pH common to both returns took S21 at typical from 9.49 to 7.44 dB.
     - serious
     - Each cell's emitters return through a Metal5 sheet straight from its MIMs to its own edge of the core (gnd_a at the top, gnd_b at the bottom); the wiring model runs to that landing.
     - the return L of ``make returns``; the datasheet's sweep of a common inductance (``make common-return``, typical)
     - yes: 11.9 and 12.0 pH a return, against 15 pH. The sweep is in the datasheet's integration rules
   * - W4
     - The iref pin read 1.135 V at slow_cold on a 1.14 V supply, and every bench fed it from an ideal source.
     - serious
     - A loop drives the base line: Q1's collector is the iref pin, a PMOS senses it against vdd and a PMOS feeds the base line (arl_bias). Every bench feeds iref from a kit PMOS mirror off vdd (``benches/iref_source.spice``).
     - project rows ``iref_headroom`` and ``bias_current_error`` in the power bench at every corner
     - yes, CI on the extracted core: headroom 0.424 V at worst (slow_cold), current error 0.85 % at worst
   * - D1
     - The two cells' emitter currents run 90 deg apart, so an inductance common to both returns adds +w Lc to one cell's emitter and -w Lc to the other's: about 0.11 dB of imbalance per pH.
     - serious
     - No path common to both returns: the two sheets land on opposite edges. Any term between the cells counts against a 0.5 pH mutual budget. The datasheet sweeps a common inductance and shows imbalance as well as S21.
     - quad rows at every corner with the wiring model; the datasheet sweep; the mutual table of ``make returns``
     - yes: no common path. The partial mutuals between the cells reach 5.56 pH (between the returns), over the budget, though weighted by equal collector and return currents the other cell adds -0.04 pH on an emitter. The quadrature rows miss in CI and are pending
   * - D2
     - The drawn return pins could not reach a ground plane: the nearest was an array end about 125 um away, 68 to 91 pH of TopMetal2.
     - serious
     - Each return leaves through its own sheet to the edge next to its MIMs; the benches' node 0 is the plane that the ports, hybrids, terminations and matching shunts also reach, stated as an integration rule in the datasheet.
     - the return model and every row rerun with it
     - yes, CI with the model; the rule is in the datasheet
   * - D3
     - Feeds lumped without their mutual to the returns: an arm along the centre line between both cells' return planes gives 3 to 4 pH between the cells.
     - serious
     - One partial-inductance computation over the four feeds and two returns from one geometry (Grover's bar formulas, layers apart by their heights), written as one subcircuit with a K element for every pair above 0.05 pH.
     - the mutual table of ``make returns``; ``test_pair_of_bars_against_hand_figure``, ``test_small_tree_against_hand_figures``, ``test_netlist_holds_the_computed_figures``; the quad rows
     - yes: every mutual between the feeds, returns, shields and matching ground runs printed and netlisted; the partial-pair budget between the cells is withdrawn for the coupling row of E1
   * - D4
     - A PMOS source feeding a diode-connected HBT reference had 5 mV of headroom at slow_cold, and the cells fell from 9.3 to about 6 mA.
     - serious
     - The loop of W4, with no PMOS that must stay saturated under its saturation voltage; R2 of 21 kohm and a 3 pF MIM on M2's gate give one dominant pole; the power bench starts from a supply ramp.
     - power bench rows at every corner; ``make bias-loop`` (doc/bias_loop.md), loop broken at M1's gate
     - yes: CI as in W4; phase margin 59 deg (fast) to 112 deg (slow_cold) on the schematic of arl_bias with both cells
   * - D5
     - ``make coupler`` printed an f0 check from the values of equations (1) and (2), which always returned F0, and a capacitance the netlist did not hold; its code plan ignored F0.
     - serious
     - Equation (9) printed per mode with the netlisted L and capacitance; the calculator fails when the netlisted four-port splits equally more than 1 % from F0; the plan held as ratios of F0; the default netlist a file target, other values written beside it.
     - ``test_default_coupler_passes_its_check``, ``test_missized_capacitance_fails_the_check``, ``test_other_f0_sizes_a_coupler``, ``test_other_values_leave_the_default_netlist``
     - yes, pytest
   * - D6
     - A feed tree rooted at the array centre had a trunk of at least 125 um from the port (68 to 91 pH).
     - moderate
     - Each tree rooted at its cell's port at the row's middle gap; each feed's L budgeted against the matching inductor that absorbs it.
     - ``make returns`` prints each port's L beside its matching inductor
     - yes: 41 pH on a base under the 127 pH series inductor of the T input match and 42 pH on a collector under the 130 pH feed
   * - E1
     - Cross-cell partial mutuals weighted by equal currents hid the coupling: weighted by the simulated branch currents, cell A's return sees 5.5 and 11 pH from cell B, and removing the nine cross-cell K elements took typical from 15.3, 9.9 deg, 1.65, 3.51 dB to 9.1, 5.5 deg, 0.75, 2.34 dB.
     - serious
     - The 0.5 pH partial-pair budget is withdrawn (F3). The wiring model holds each cell's vss shield and matching ground run, and the coupling bench prints the voltage induced on each branch by the other cell's conductors over the branch's current and j w, at 1 pH.
     - project rows ``coupling_low`` and ``coupling_high`` at every corner; ``tests/test_coupling.py``; the quad rows
     - yes, CI: 3.28 to 3.91 pH (low) and 6.83 to 9.41 pH (high), missed and pending. No grouping with one port a cell net came near 1 pH (doc/failures.md, "Core in bundles")
   * - E2
     - The cells reflected 0.56 (low range) and 0.43 (high range) at their hybrid ports into hybrids of 20 and 16 dB isolation.
     - serious
     - A T input match with a shunt inductor at the cell side; each cell's abs(gamma) at most 0.25 across each range at every corner; hybrid isolation at most -23 dB.
     - project rows ``gamma_low`` and ``gamma_high`` on the cell-alone bench; the quad bench prints both cells' gamma; the hybrid's isolation rows
     - yes, CI: gamma 0.26 to 0.29 (low, pending) and 0.10 to 0.14 (high, met); isolation -18.8 to -19.7 and -15.5 to -15.9 dB, pending
   * - E3
     - The output hybrid's isolation reached the cell inputs through the cells' reverse transfer: with the output hybrid replaced by 50 ohm, typical moved from 15.3, 9.9 deg, 1.65, 3.51 dB to 10.7, 6.5 deg, 1.08, 2.33 dB.
     - serious
     - An output-path row on the product of both cells' transfer and the output hybrid's leakage, and a row on each cell's own share.
     - ``quad_loads`` bench (the quad bench's circuit with the output hybrid replaced by 50 ohm loads); project rows ``output_path_low``, ``output_path_high``, ``cell_reverse_low``, ``cell_reverse_high``
     - yes, ``signoff sim signoff/arlbalanced.toml quad quad_loads --corner typical,fast`` on the present design, phase error low and high, imbalance low and high: typical 6.43, 20.71 deg, 1.64, 1.63 dB with the hybrid and 4.20, 8.36 deg, 0.85, 0.62 dB without; fast 8.18, 29.26 deg, 2.13, 2.16 dB and 5.72, 12.01 deg, 1.11, 0.77 dB. CI: output path -31.6 to -32.2 dB (low) and -28.2 to -29.9 dB (high), pending; the cells' share -11.85 to -13.31 dB, met
   * - E4
     - No gain was left to buy a match: worst S21 6.14 dB at slow, the cell 9.13 dB at 34 GHz at typical.
     - serious
     - Emitter drop from 150 to 56 mV (50 ohm rppd), the T input match and a collector feed retuned with it (130 pH now). A shorter return gave 0.12 dB for 4 pH and was not the lever.
     - project rows ``cell_gain_typical`` and ``cell_gain_slow``; the S21 rows
     - yes, CI: 10.99 dB at typical and 9.12 dB at slow; S21 at least 6.84 dB at every corner (7 dB aim missed at slow, low range)
   * - E5
     - The bias pass device sat in triode at slow_cold (base line 10 mV under vdd), and the iref pin rose to 0.13 V under vdd under drive.
     - serious
     - The lower emitter drop with a 390 ohm reference resistor; a drive transient at each range's 1 dB point.
     - project rows ``base_headroom``, ``drive_current``, ``drive_iref_headroom``, ``drive_base_headroom``; ``make bias-loop``
     - yes, CI: base line 0.113 V under vdd at worst (slow_cold); under drive the cells' current moves -1.5 to +3.8 %, the iref pin 0.252 V under vdd at slow (2 mV inside its row); loop gain 31.5 to 35.0 dB
   * - E6
     - The two bases carried 185 fF and 162 fF in a drawing meant to mirror one cell onto the other.
     - moderate
     - The base tree's long arm narrowed to 4 um; a command bench reads both bases and collectors from the extraction.
     - project rows ``base_wiring_a``, ``base_wiring_b``, ``base_wiring_difference`` in ``signoff/arl_core.toml``
     - yes, CI: 170.0 and 146.9 fF, 23.1 fF apart, pending. ABBA gives cell A the outer pair of each group of four
   * - E7
     - The strips tune the odd mode alone: at code 101 the modal centres sat at 29.1 and 31.6 GHz, and the hybrids isolated -16 dB in the high range.
     - serious
     - Not fixed. A floating strip loads the even mode through its substrate capacitance, so the odd node holds 3.4 to 4.1 times the even node's capacitance where 7 is needed. A shared-node MIM made isolation worse and was not drawn. The calculator prints both modal centres and the even-mode floor of every code.
     - hybrid bench isolation rows at every corner; the calculator's report and ``tests/test_coupler.py``
     - yes, CI: missed and pending after three recorded attempts (doc/failures.md, "Hybrids that isolate")
   * - F1
     - The quadrature budget left out the output path.
     - serious
     - The allocation table with the output path, hybrid split, isolation, termination and base-difference shares, each a project row.
     - the rows of E2, E3 and E6; ``split_*`` and ``term_return_loss`` in the hybrid bench
     - yes, CI: split 0.27 to 2.18 deg and 0.29 to 0.44 dB (two of eight rows missed, pending), terminations 26.1 dB of return loss or more
   * - F2
     - The cell gain row left no room for the match.
     - serious
     - The cell budget held between the hybrid-side ports with its matching and wiring, 10.5 dB at typical and 8.8 dB at slow.
     - ``cell_gain_typical`` and ``cell_gain_slow``
     - yes, CI, as E4
   * - F3
     - A 0.5 pH limit on every cross-cell pair could not be met and is not the physics.
     - serious
     - The induced voltage on each branch, from a driver simulation at the edges and the centre of each range, at 1 pH; partial pairs printed for diagnosis only.
     - the coupling bench, as E1
     - yes, CI, as E1
   * - F4
     - Lowering the degeneration drop does not fix the drive case.
     - serious
     - The drive transient with its rows at every corner.
     - the rows of E5
     - yes, CI, as E5. The cells' current rises under drive with the lower drop, so no reservoir was added
   * - F5
     - Reflection and isolation were held at typical and fast only.
     - moderate
     - Every gamma, isolation, split and output-path row at all four corners, and every retune judged there.
     - the rows above
     - yes, CI, four corners; the collector-feed grid was judged at all four corners (doc/failures.md, "Quadrature on the new cell")
   * - G1
     - On a 1 nH bond wire the driver rang at 0.57 to 1.08 V p-p; vdd's real part reached -716 ohm.
     - serious
     - Feeds decoupled on their own plate, 2 ohm rppd from vdd; matching shunts grounded beside their port.
     - supply and vdd_port rows
     - yes, CI, four corners

Planted faults
--------------

Each fault is a patch that the faults check of ``signoff run signoff/arlbalanced.toml`` applies to a copy of the project, then reruns the named row at every corner. The figures are from the run of the present design.

.. list-table::
   :header-rows: 1
   :widths: 18 40 14 28

   * - Fault
     - Slip
     - Row
     - Figure under the fault
   * - fault_circuit
     - The output hybrid is wired with its through and coupled ports swapped.
     - s21_low
     - -20.56 to -11.44 dB over the four corners
   * - fault_layout
     - A DC block is drawn too small for its input strap, so the cell input is open.
     - s21_low
     - -32.43 to -28.21 dB
   * - fault_circuit_model
     - Cell B's input L-section is instantiated with its ports swapped in arl_driver. The model figure that moves is model.gain_error_db, because the model cells are fitted from cell A and its matching.
     - model_gain
     - model.gain_error_db 3.64 to 3.73 dB, against 0.06 to 0.15 dB without the patch
   * - fault_logic
     - The register resets to 101, so bit 2 is held at 1 after reset.
     - logic_bench
     - 18 failed checks
