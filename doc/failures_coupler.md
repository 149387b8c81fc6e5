# Coupler calculator failures

Figures here come from the calculator's lumped four-port (`make coupler`) unless a bench is named. Bench figures are from `signoff sim signoff/arlbalanced.toml hybrid --corner typical` on the extracted core (`make all extract` first).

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
