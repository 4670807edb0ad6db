# Model's calibrated f0 against the transistor loop

The model's first cut put f0 4.97% below the loop at tt (model 9.46 MHz at code 25, loop 9.953 MHz at code 26), against the specification's 2%. Two causes, each found by taking one term of the model against the transistors at tt:
- The OTA deck simulates the cells' schematics with 3 fF wire estimates, while the drawn core carries 6 to 35 fF on the OTA2 leg lines and 10 to 25 fF on the fold and mirror nodes. Its delays were therefore 0.3 to 0.55 ns short at code 32 (tau2 1.49 against 2.04 ns), which the first-order term k w0 (tau2 - tauz1)/2 turns into about 1.7% of f0.
- The replica's ramps counted the wiring of Cr, Cr2 and the copy nodes but not their devices (switch junctions, the copies' output drains, about 16 fF in all). The model's replica read 0.9% high at code 26 (a swing of 1.206 V where the search bench reads 1.195 V), so its search ended one code lower, a step of 2.1% of f0.

Fixes: the model's OTA deck takes every net that the extracted core holds inside OTA1, OTA2 with its legs, and OTA3 with its tap, under the core's instance names, in place of the estimates; and a deck cut from the extracted core measures the device capacitance of each replica node with the other nets at mid-ramp. Record at tt (model bench, extracted core):

| Attempt | Model code, f0 | Loop code, f0 | f0_error_pct |
|---|---|---|---|
| 1, schematic wire estimates | 25, 9.459 MHz | 26, 9.953 MHz | -4.97 |
| 2, extracted wiring inside the OTAs | 25, 9.661 MHz | 26, 9.953 MHz | -2.94 |
| 3, and the replica nodes' devices | 26, 9.861 MHz | 26, 9.953 MHz | -0.92 |

The device capacitance of v1 and v2 is left out. With it the model would fall a further 1 to 2%, while the core's own ratio of v2 to v1 at 10 MHz (extracted core, code 26 with the half-LSB leg, tt) gave |v2/v1|·w = 5.93e7 /s against the model's gm1/C2 of 5.93e7 /s without it. The exact root of the model's delayed denominator sits 1.9% below its first-order f0 (9.674 against 9.861 MHz at tt), so part of the agreement rests on the first-order formulas that the plan prescribes; the model prints both.

At the other corners (model bench by `signoff sim` at each corner, after the third attempt):

| Corner | Model code, f0 | Loop code, f0 | f0_error_pct (signed) |
|---|---|---|---|
| ss_cold | 38, 9.525 MHz | 38, 9.708 MHz | -1.89 |
| ss_hot | 38, 9.495 MHz | 38, 9.623 MHz | -1.33 |
| ff_cold | 18, 10.340 MHz | 18, 10.312 MHz | +0.26 |
| ff_hot | 17, 10.089 MHz | 17, 9.967 MHz | +1.23 |

The model's own f0 row (9.6 to 10.4 MHz) is therefore missed at both ss corners, where the loop itself sits 0.2 to 1.1% above the lower limit. The model reads low at tt and the ss corners and high at the ff corners; the cause of that slope over the corners was not traced.

The loop's fitted f0 is not the centre of its band-pass. In the loop run of the model bench at tt (code 26), the fit gave 9.953 MHz, the band-pass ratio bp/(2 bs - ap) had its -3 dB centre at 9.772 MHz, and the raw bp at 9.591 MHz (the follower's input pole near 47 MHz tilts the latter). The model's own responses, fitted by the same code, give its root within 0.1%, so the difference lies in the transistors' responses, not in the fit. The model is compared with the fitted f0, which is the figure of the specification's rows.
