# gm span missed with a degenerated pair

The first OTA core used an lvt pair at W=5 L=1 with 3.3 kohm of poly degeneration per side. The span bench gave gm(63)/gm(32) = 1.19 against the specification's 1.35, because degeneration divides the pair's own current exponent: d ln Gm / d ln I = alpha_gm / (1 + gm Rs).

The pair was moved to gm/ID near 22 (W=10 L=1 at 2.5 uA a side) with about 700 ohm per side (gm Rs near 0.05), and the DAC base leg was raised from 12 to 24 LSB to keep a step under 2% at the lowest codes in use. The span bench then gives 0.50 and 1.41 at tt, with the compression at 29.8 mV under 1%.

The tail change described in the THD note later moved the pair to W=5 L=1 (gm/ID near 15 at 5 uA a side) and the base leg to 16 LSB. The first CI run then gave gm(63)/gm(32) = 1.344 at ss_hot, so the base leg went to 14 LSB, and the span bench gives 1.356 at ss_hot and 1.381 at tt.
