# Fitted f0 that moved with OTA3's output copies

In the CI-configuration run of 25 December on the folded cells, six mismatch samples at tt gave a fitted f0 of 8.90 to 10.35 MHz, and the low sample had a Q of 0.78. The fit divided lp by lp + bp + hp to cancel the common input pole. That sum holds OTA3's lp and hp copies, and with their gains g_lp and g_hp it equals the input plus (g_lp - g_hp) gm v2, which lands on the constant term of the fitted denominator and moves f0 by half the gain difference. The small devices of the copy stages mismatch by several percent, so the figure followed the copies rather than the filter's poles.

The fit now divides lp by 2 bs - ap, which is 2 Iin - Iin from the follower's own copies, with OTA2's band-pass terms cancelling to a residue that moves only the s term (Q). On the same AC data the six tt samples read 9.88 to 10.03 MHz. A test holds a 5% gain error between the lp and hp copies to within 0.1% of f0. The old ratio is still printed as f0_sum_mhz and q_sum.

On the extracted core the lp copy itself carries a real pole near 25 MHz at tt (from OTA3's side-a line and the tap stages with their wiring), which the fit of lp took for a third root within three times f0 and refused. The fit now reads bp, which comes from OTA2's fast legs (their extra pole sits near 130 MHz at tt), divided by 2 bs - ap and by s, which has the same denominator in low-pass form. A test holds a 25 MHz pole in the lp copy alone to within 0.1% of f0, and the cases of a second resonance and of a real pole in the filter still fail. The lp-based ratio was dropped from the printed figures, since it cannot be fitted on the drawn core.
