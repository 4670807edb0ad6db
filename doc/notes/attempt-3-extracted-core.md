# Attempt 3: the drawn core, extracted, in the whole circuit

What changed against the second attempt: the core is drawn (layout/), extracted with capacitance only and simulated in every bench that uses it. The wiring was cut from 7.9 pF to 4.2 pF in all and balanced so that v1 plus c1top and cr differ by under 5 fF; the leads were retrimmed to W1 = 26 and W2 = 34 (L = 0.35) and the calibration input to 32.2 mV on the replica bench at the five corners; f0 and Q are fitted from bp.

The CI run of commit 096c73d (`bash .ci/run` on a clean clone with an empty HOME, 25 December 2026, extracted core) gave the following f0 after calibration with six mismatch samples, in MHz:

| Corner | Nominal | Samples 1 to 6 |
|---|---|---|
| tt | 9.80 | 9.96, 9.72, 9.60, 9.87, 9.80, 9.85 |
| ss_cold | 9.72 | 9.94, 9.57, 9.49, 9.90, 9.53, 9.80 |
| ss_hot | 9.71 | 9.78, 9.66, 9.45, 9.82, 9.69, 9.81 |
| ff_cold | 10.13 | 10.32, 10.03, 9.86, 10.14, 10.14, 10.48 |
| ff_hot | 10.08 | 10.20, 9.86, 9.67, 10.10, 9.97, no fit |

main_typical and main_corners hold at every corner (9.71 to 10.13 MHz). f0_calibrated misses: 4 samples below 9.6 MHz at the ss corners, one at 10.48 MHz at ff_cold, and at ff_hot sample 6 the fit did not settle. The systematic part runs from -2.9% (ss) to +1.3% (ff) and the mismatch spread at one corner reaches 4.5%, about three times the schematic's of the first attempt, so no trim of the calibration input brings all 30 samples inside. A loop run with the input at 31.6 mV gave 9.98 MHz at tt and 9.88 MHz at ss_hot, which would move the ss misses above 9.6 MHz and push ff_cold sample 6 further out. Q is 0.91 to 1.00 at four corners and 1.14 at ff_hot, where the lead that follows the PMOS gm falls behind the slow fast-cell lines at code 19.

The analysis that bounds f0 on the drawn core: the replica reads the core within +-3% over the corners after the leads track the mirrors, half a step at codes near 20 is 1%, and the mismatch sigma of the extracted core near 1.3% takes three times that out of a 4% window. Closing the row needs the ss-to-ff spread of the replica error cut to about 1% (the second-order delay term of OTA1 and OTA3, whose sum is 3.7 ns at code 32 against 3 ns in the plan) and the mismatch of the extracted loop traced, which was 0.5% on the schematic.
