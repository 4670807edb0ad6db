# The model's replica without the copies' lag at the swap

With the lp and hp outputs as balanced cells, the model bench at ff_hot read code 17 and 9.95 MHz where the loop reached code 18 and 10.17 MHz, an error of 2.16% against the 2% row (`signoff sim signoff/llanotune.toml model --corner ff_hot --samples 0 -j 1`, 25 December, extracted core). The model read 0.8 to 1.5% low at the other corners too.

The model's ramps reversed the copies' current at the swap at once. The transistors' copies reach their new capacitor still carrying the old sign and reverse with their own delay, so each ramp loses about twice that delay at full current. The replica bench measures it as swap_lag_pct: a one-clock dump of the copies at the swap lengthens the 16-clock ramps by 1.45% at tt, and a scratch run of the same dump on the core with class-A taps gave 1.47% at tt, 1.64% at ss_hot and 1.60% at ff_hot. The search then decides a trial high in the model that the transistors decide low, and a code step at the ff corners is 2 to 3% of f0.

The model now shortens the second half of each ramp by twice the replica OTA's delay, which it takes from OTA1's effective delay in the OTA deck at the trial code (the replica OTAs are its twins). Recomputed from the same corner runs' block decks, the model's codes are 27, 40, 40, 18 and 18 against the loop's 26, 39, 39, 18 and 18, and its error is +1.17% (tt), -0.13% (ss_cold), -0.03% (ss_hot), -0.01% (ff_cold) and +0.48% (ff_hot). Near the ss corners' trial at code 40 the model's decision sits within 1 to 3 mV of the threshold, so agreement there rests on the code step, not on the decision.
