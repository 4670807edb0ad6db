# The calibrated pole pair with slow transistors at 1.9 V

With slow transistors and high passives, the loop bench at −40 °C and 1.9 V calibrated to code 39 and 9.487 MHz as a pole pair, below the 9.6 MHz limit, on the circuit of commit e2fb136 (extracted core, `signoff sim signoff/llanotune.toml loop --corner ss_cold --at vdd=1.9`, 26 December). The bench's own fit of bp/(2bs − ap) read 9.586 MHz there. The five locked corners run slow transistors only at 1.7 V, so no row saw it.

## Causes

The fit of bp/(2bs − ap) read about 1% above the pole pair that lp, bp and hp share against the current into iin, because 2bs − ap carries what the loaded pins draw back through vcmi. dV had been centred on that reading (note on the OTAs' reference), so the slow corners had no margin left as pole pairs.

The replica's error against the core, at the code it reaches, was measured with the replica bench at 17 crossings of transistors, supply and temperature (`signoff sim signoff/llanotune.toml replica` with `--at vdd` and `--at temp`, commit e2fb136, core f0 read as the pole pair). It is −3.7 to −5.1% with slow transistors (codes 39 to 42), −2.0 to −3.0% with typical ones (codes 27 and 28) and −0.5 to +1.7% with fast ones (codes 19 and 20). Two terms move it:

| Term | Measured |
|---|---|
| OTA2's delay, which lifts f0 by k·ω0·(τ2 − τz1)/2 and which the replica has no path to see | model bench: +0.78% at ss_cold (code 41) and +5.95% at ff_cold (code 19); τ2 is 3.1 to 3.3 ns at code 16 and 1.6 to 1.7 ns at code 48 at both corners, and the C1 lead's R·Cb²/C is about 1.5 ns at ss_cold, code 41, and 1.0 ns at ff_cold, code 19 (OTA and lead decks of those runs) |
| the copies' lag at the swap | 2.1 to 3.8% of the ramps; at ss_cold 3.84% at 1.7 V and 2.46% at 1.9 V, which is the whole of the move from code 41 to code 39 |

At one corner the error follows the code: with dV set so that the replica bench lands on other codes at tt, the core's pole against the replica's reading is −1.2% at code 20, −2.7% at code 27 and −3.9% at code 41. With fast transistors it lies about 2.5% higher again at the same code.

## Attempts

1. dV alone, not run. The code thresholds of the note on the OTAs' reference put ff_cold at code 20 (10.40 MHz as a pole pair) below 31.45 mV, and slow transistors at −40 °C and 1.9 V need code 41 (dV near 31.1 mV) to pass 9.6 MHz, so no dV holds both.
2. A one-clock dump of the copies at the swap, as review finding R54 proposed, judged from the same replica bench runs, which also ramp with the dump at the code each crossing reaches (swap_lag_pct, `dump_at = 360n`, read at 540 ns). Against the dumped reading the error is −7.1 to −7.9% with slow transistors, so their spread over supply and temperature falls from 1.4 to 0.75 points, but −0.4 to −3.0% with fast ones, and the spread over all crossings grows from 6.7 to 7.5 points. These are taken at the codes reached without the dump, which would land lower. It would widen replica_tracking, a listed miss, so it was left out and not built.
3. Taken: the calibration logic adds one code for every six above code 18 to the code that the search finds, before the half-LSB leg turns on. The law was chosen from the replica bench's codes and core pole pairs at the 17 crossings, where it predicted 9.84 to 10.19 MHz. The model's search applies the same raise. The trial codes and the search are unchanged.

## Result

Loop bench on the circuit of commit 7aec497 (`signoff sim`, 26 December, extracted core, pole pair):

| Transistors, temperature, supply | Code | f0 (MHz) | Q |
|---|---|---|---|
| ss, −40 °C, 1.9 V | 42 | 9.881 | 0.923 |
| ss, 85 °C, 1.9 V | 43 | 9.851 | 0.941 |
| ss, 27 °C, 1.7 V | 44 | 9.930 | 0.949 |
| ss_hot | 46 | 9.997 | 0.955 |
| tt | 28 | 9.847 | 0.980 |
| ff_cold | 19 | 10.110 | 1.008 |

The ss, −40 °C, 1.9 V row ran with vcm through 1 mΩ. With the raise, the loop at all 27 crossings of typical, slow and fast transistors with 1.7, 1.8 and 1.9 V and −40, 27 and 85 °C gave 9.788 to 10.190 MHz and Q of 0.923 to 1.060 (`signoff run crossings/loop.toml`, document on the crossings). The six mismatch samples at each of the five corners gave 9.661 (ff_cold, sample 2) to 10.174 MHz (ss_cold, sample 1), all within the limits, where 2 of 30 had been below 9.6 MHz by the old fit (`signoff sim signoff/llanotune.toml loop --samples 6 --at rs_vcm=100` on the circuit of commit 7aec497). With the lead fault planted, the loop at tt reaches code 28 and a pole pair at 9.44 MHz, so main_typical still catches it. The CI run of commit 986fcbd gave the same codes and figures at the five corners, the three crossing rows and the 30 samples, and the model's search with the raise reached the loop's code at every corner, within 0.30% of its f0 (datasheet, sections 4, 5 and 9).
