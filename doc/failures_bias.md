# Failures met on the bias reference

- **Reference in saturation.** The first loop sensed iref with an NMOS whose gate sat at its own VGS (0.23 V to 0.39 V), so Q1 ran at a VCE of 0.05 V to 0.4 V and its collector node lost most of its impedance. Fix: M1 is a PMOS that senses iref against vdd, which puts the pin 0.36 V to 0.52 V under vdd and Q1's VCE near 0.5 V at every corner.
- **Sense device on the emitter.** Returning the NMOS sense device's source to Q1's emitter lifted the pin, but it formed a second loop through the emitter that bypassed the break and cut the stage gain to 0.23. Fix: the PMOS sense device above.
- **No phase margin with the feeding mirror short.** A 20 um by 2 um PMOS feed had only 4.7 kohm of output resistance at 0.65 V, and with it the loop crossed at 20 to 70 MHz with 0 to 35 deg of margin. A long feed (400 um by 4 um) raised the gain by 30 dB but left the three poles (iref node, M2's gate, the base line with the cells' 2.4 pF decoupling behind 330 ohm) within a decade, with negative margin. Miller capacitors across Q1 or a capacitor at any one node needed hundreds of pF. Fix: R2 (21 kohm) from the base line to the collector lowers the iref node to about 8 kohm, and the 3 pF MIM on M2's gate is then the dominant pole, giving 59 deg at fast and more elsewhere (doc/bias_loop.md). R2's 15 uA adds to Q1's current and is part of R1's sizing.
- **Loop at its end stop at slow_cold.** With R1 set for 9 mA cells at typical, slow_cold asked for the base line at 1.143 V on a 1.14 V supply, so the loop saturated and the ideal 0.3 mA drove iref to 2.4 V. Fix: R1 at 690 ohm, which gives 8.9 mA at typical and 9.1 mA at slow_cold with the base line 10 mV under vdd, and M2 at 40 um so its gate stays 0.43 V up.
- **Slow start at slow_cold.** There M2's gate settles through M3 at tens of nA, and a 3 us transient read the cells at 8.5 mA against 9.1 mA settled. Fix: the power bench runs 8 us and averages from 7.5 us.
- **The drawn core still holds the old bias.** Until layout/arl_bias.tcl is drawn, LVS of arl_core fails against the new schematic, and every bench run on the extracted core sees the old diode-connected reference. Fed by the PMOS mirror it reads 0.094 V of headroom, 0.203 mA delivered and 6.1 mA a cell at slow_cold (`signoff sim signoff/arlbalanced.toml power --corner slow_cold`), which the two new rows catch.
