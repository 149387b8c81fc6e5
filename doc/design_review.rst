Design review
=============

The plan was reviewed before design work by working concrete cases through it, again with three more cases, and once more before the core was drawn (C1 to C6). The table keeps each finding with its failing case, severity, fix and the test or run that covers it. "Run" says whether that test or run has been carried out on the present design, and where. "CI" is ``signoff run signoff/arl_core.toml`` and ``signoff run signoff/arlbalanced.toml`` as ``.ci/run`` runs them. Their figures are from the extracted core, with arl_term and the kit gate inverters from their netlists. Figures marked "schematic" are from the runs before drawing.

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
     - yes, CI on the extracted core: 9.02 mA typical, 7.40 to 10.31 mA over corners
   * - R5
     - The slow corner cuts cell gain to about 8.5 dB and S21 to about 5.4 dB.
     - serious
     - Cell gain budget 12.5 dB typical and 10 dB slow at 34 GHz.
     - gain bench s21_high_db at slow; cell-alone S21 at every corner
     - yes, CI on the extracted core: 7.58 dB (28.5 GHz) and 7.78 dB (32.5 GHz) at slow. The cell alone gives 10.73 dB at 34 GHz typical, under its 12.5 dB budget (doc/failures.md)
   * - R6
     - An operating point can't clock a flip-flop, so S-parameter benches can't hold a code through the register.
     - serious
     - Static code through kit inverters in arl_driver; arl_ctrl only in arl_top. Every S-parameter deck prints its six gate levels and writes an error line when one is more than 10 % of vdd off its rail.
     - gain, stability, quad and hybrid benches; function bench compares with s21_high_db
     - yes, CI on the extracted core: function 9.44 dB (its lesser tone) against S21 of 9.49 and 9.57 dB at typical
   * - R7
     - The device's own slope makes the current spread 0.43 of the area spread, for a gain-difference sigma up to 0.42 dB.
     - moderate
     - 150 mV of degeneration, one resistor per device.
     - match bench, 30 samples, each cell's current
     - yes, CI on the extracted core: 0.029 and 0.051 dB. The 300-sample run is not run yet
   * - R8
     - The MIM-bypassed emitter gives a negative base resistance below the band, and a cell's S11 exceeds 1 at 3 and 12 GHz.
     - moderate
     - About 200 ohm resistive base feed, series base resistors and an RC feedback.
     - cell-alone bench, with project rows on K and delta at every corner
     - yes, CI on the extracted core: K at least 1.196 (fast)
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
     - No beta helper; the iref voltage is printed and stated.
     - cell-alone bench prints v_iref at every corner; power bench at typical
     - yes, CI on the extracted core: 1.135 V at slow_cold
   * - S1
     - Grounding strips only adds ground capacitance. With k = 0.75 the even mode has a seventh of the odd mode's capacitance, so 001 to 101 moves the equal split by well under 1 GHz.
     - serious
     - The two same-bit strips at one coupler end are joined through their switches at a shared node, which switches line-to-line capacitance. Sized in the calculator's four-port from both modes.
     - hybrid bench crossovers; calculator crossover tests
     - yes, CI on the extracted core: 28.46 to 32.51 GHz for 001 to 101 at typical
   * - S2
     - Capacitance-only extraction leaves the emitter return ideal, while 10 pH would cost about 2.5 dB of gain.
     - serious
     - ``arl_return`` sits between the core's gnd_a and gnd_b pins and vss in arl_driver and in every bench that holds the core. It now holds 8.34 pH and 8.49 pH with 0.17 pH mutual, from the drawn planes (``make returns``).
     - every bench that holds a cell
     - yes, CI
   * - S3
     - Far below the band the hybrids hardly couple, so the driver's K stays large whatever the cells do, and the cell-alone deck gated nothing.
     - serious
     - Project rows ``cell_rollett_k`` and ``cell_rollett_delta`` on the cell-alone bench at every corner, now the locked rows ``cell_k`` and ``cell_delta`` of ``signoff/arl_core.toml``.
     - cell-alone bench in CI
     - yes, CI on the extracted core: K 1.196, delta 0.861 (fast)
   * - C1
     - The cell alone read K = 1.09 at fast, and 2 fF more of base-to-collector wiring would take it below 1.
     - serious
     - Couplings estimated before drawing and put in as cparasitic at their budget (1 fF base to collector). No base and collector on adjacent layers, vss shields where they pass. Drawn: 0.82 and 0.85 fF.
     - cell_alone at fast with the estimates, then the locked cell_k and cell_delta rows on the extracted core
     - yes: schematic with estimates K 1.139 (fast); CI on the extracted core K 1.196 (fast)
   * - C2
     - Capacitance between the two cells' bases turns into cell-input imbalance, and 2 to 4 fF would use up the 0.2 dB margin at slow_cold.
     - serious
     - Common centroid AABBBBAA over BBAAAABB, each cell's buses on its own side with vss shields between the cells. Drawn: 0.000 fF between the base sides, 0.055 fF from a collector to the other base.
     - quad at slow_cold with the estimates, then the imbalance rows on the extracted core
     - yes: schematic with estimates 1.015 dB at slow_cold, which traced to the return mutual (C3, doc/failures.md); CI on the extracted core 0.51 and 0.66 dB worst
   * - C3
     - Interleaved emitter returns exceed 10 pH and couple, and no bench sees it.
     - serious
     - Wide TopMetal2 return planes with the pins at the array centre, necks across the centre line where the two cells' currents run opposite. Self and mutual from the drawn planes by ``make returns`` (bar self inductance and the staggered-filament mutual of the coupler calculator) into one two-cell arl_return with a K element in arl_driver.
     - ``test_staggered_filaments_by_hand``; gain, quad, stability and cell_alone at slow, slow_cold and fast with the two-cell return
     - yes: with 15 pH and 2 pH the imbalance failed (1.015 dB, schematic); with the drawn 8.34/8.49 pH and 0.17 pH every row is met in CI
   * - C4
     - Decks that probe unlabelled inner nets fail to run under a layout fault.
     - serious
     - Text labels in the core's top cell on the twelve gate and joined nodes of each bank and the sixteen emitters. The decks probe those labelled names.
     - fault_layout (a DC block drawn too small, so the input is open), caught by s21_low
     - yes, CI: caught. Tried once by hand at slow and fast: s21_low_db moved from 7.58 to -39.8 dB (slow) and every probe resolved
   * - C5
     - Magic writes rppd without EXTBlock, so the kit deck and LVS do not see the resistors.
     - serious
     - ``make layout`` adds EXTBlock around every rppd in a KLayout step (``layout/extblock.py``).
     - drc and lvs of ``signoff/arl_core.toml``
     - yes, CI: DRC clean, LVS matches 127 devices with all 63 rppd
   * - C6
     - The two hybrid stretch rows came from one netlist with two copies of one bank.
     - moderate
     - The hybrid bench takes each hybrid's bank from the extracted core.
     - hybrid bench
     - yes, CI. The two banks are drawn by one procedure, mirrored, and their extractions give the same loss (1.10 dB at slow), so the rows still read alike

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
     - -14.74 to -11.73 dB over the four corners
   * - fault_layout
     - A DC block is drawn too small for its input strap, so the cell input is open.
     - s21_low
     - -39.83 to -35.45 dB
   * - fault_circuit_model
     - Cell B's input L-section is instantiated with its ports swapped in arl_driver. The model figure that moves is model.gain_error_db, because the model cells are fitted from cell A and its matching.
     - model_gain
     - model.gain_error_db 1.33 to 1.48 dB, against 0.26 to 0.44 dB without the patch
   * - fault_logic
     - The register resets to 101, so bit 2 is held at 1 after reset.
     - logic_bench
     - 18 failed checks
