Design review
=============

The plan was reviewed before design work by working concrete cases through it, and again later with three more cases. The table keeps each finding with its failing case, severity, fix and the test or run that covers it. "Run" says whether that test or run has been carried out on the present design, and where. "CI" is ``signoff run signoff/arlbalanced.toml`` as ``.ci/run`` runs it, on the schematic with estimated wire loads; no figure here is from an extracted layout.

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
     - yes, CI: 9.03 mA typical, 7.40 to 10.31 mA over corners
   * - R5
     - The slow corner cuts cell gain to about 8.5 dB and S21 to about 5.4 dB.
     - serious
     - Cell gain budget 12.5 dB typical and 10 dB slow at 34 GHz.
     - gain bench s21_high_db at slow; cell-alone S21 at every corner
     - yes, CI: 8.73 dB at slow. The cell gives 11.95 dB at 34 GHz typical, 0.55 dB under its budget (doc/failures.md)
   * - R6
     - An operating point can't clock a flip-flop, so S-parameter benches can't hold a code through the register.
     - serious
     - Static code through kit inverters in arl_driver; arl_ctrl only in arl_top. Every S-parameter deck prints its six gate levels and writes an error line when one is more than 10 % of vdd off its rail.
     - gain, stability, quad and hybrid benches; function bench compares with s21_high_db
     - yes, CI: function 10.51 dB against s21_high_db 10.58 dB at typical
   * - R7
     - The device's own slope makes the current spread 0.43 of the area spread, for a gain-difference sigma up to 0.42 dB.
     - moderate
     - 150 mV of degeneration, one resistor per device.
     - match bench, 30 samples, each cell's current
     - yes, CI: 0.044 and 0.089 dB. The 300-sample run is not run yet
   * - R8
     - The MIM-bypassed emitter gives a negative base resistance below the band, and a cell's S11 exceeds 1 at 3 and 12 GHz.
     - moderate
     - About 200 ohm resistive base feed, series base resistors and an RC feedback.
     - cell-alone bench, with project rows on K and delta at every corner
     - yes, CI: K at least 1.09
   * - R9
     - The function bench never loads the low range, so a register that can't load a 0 into bit 2 passes.
     - moderate
     - Reset, load 101 and measure 32.5 GHz, then load 001 and measure 28.5 GHz, in whole 2 ns windows. The bench also checks the gate levels in each window, because the other range still gives gain at either tone.
     - function bench at every corner; the planted logic fault
     - bench yes, CI. The planted fault is not written yet (pending)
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
     - yes, CI: 1.135 V at slow_cold
   * - S1
     - Grounding strips only adds ground capacitance. With k = 0.75 the even mode has a seventh of the odd mode's capacitance, so 001 to 101 moves the equal split by well under 1 GHz.
     - serious
     - The two same-bit strips at one coupler end are joined through their switches at a shared node, which switches line-to-line capacitance. Sized in the calculator's four-port from both modes.
     - hybrid bench crossovers; calculator crossover tests
     - yes, CI: 28.63 to 32.41 GHz for 001 to 101 at typical
   * - S2
     - Capacitance-only extraction leaves the emitter return ideal, while 10 pH would cost about 2.5 dB of gain.
     - serious
     - ``arl_return`` (10 pH and 0.1 ohm, from about 20 um of 10 um wide metal and the via stack) sits in every cell's return in arl_core and in the cell-alone bench.
     - every bench that holds a cell
     - yes, CI. The estimate is to be replaced by one from the drawn lengths
   * - S3
     - Far below the band the hybrids hardly couple, so the driver's K stays large whatever the cells do, and the cell-alone deck gated nothing.
     - serious
     - Project rows ``cell_rollett_k`` and ``cell_rollett_delta`` on the cell-alone bench at every corner.
     - cell-alone bench in CI
     - yes, CI, on the schematic. On the extracted core once it is drawn (pending)
