# Attempt 1: folded matched OTA on the schematic

What changed against first light: the matched OTA folded onto one nfet_01v8 mirror, two replica OTAs as twins of OTA1 and OTA3, OTA3's lp and hp from class-A taps, fast-cell diode units steered instead of switched, C1, C2, Cr and Cr2 of 23 equal MIM units, tails and fold sources sized for ss_hot at 1.7 V, lvt switches, the replica range at 0.6 to 1.2 V, poly leads (Rz1 w=2 l=2.5, Rz2 w=1 l=3.4).

`signoff run signoff/llanotune.toml` on commit bb82e5f (schematic, 25 December 2026, 48 minutes on 6 processes) gave the following rows:

| Row | Figure |
|---|---|
| main_typical, main_corners | met: 9.86 MHz at tt, 9.85 to 10.03 MHz over the corners |
| f0_calibrated | 8.66 to 10.60 MHz over 30 samples, 8 outside, with the fit of that commit |
| q_bandpass | 0.859 (ss_hot) to 1.056 (ff_hot), 2 corners outside |
| thd_lowpass | met: 0.28% (tt) to 0.98% (ff_hot) |
| dynamic_range | 29.1 (ss_hot) to 33.0 dB |
| replica_tracking | -1.78% (ss_cold) to +0.93% (ff_hot) |
| leg_output_resistance | 0.17 (ss_hot) to 2.37 Mohm |
| f0_q_spread | not measured, no clean biquad at q_sel 00 and code 48 |
| supply_power | met: 0.68 mW |
| loop_stability | met: 70 deg at ff_hot |
| gm_span_low, gm_span_high | met: 0.20 to 0.22, 1.38 (ss_hot) to 1.47 |

The low f0 samples came with a low Q and followed the mismatch of OTA3's lp and hp copies, as the note on the fitted f0 and the output copies sets out. The same AC data refitted against 2 bs - ap (the fit of commit f13827e) gives 9.88 to 10.38 MHz over the 30 samples, none outside, with Q from 0.87 at ss_cold to 1.09 at ff_hot. Dynamic range fell against first light (36.5 dB at tt) because the class-A taps see side a alone, so the tail, fold-source and bias-line noise that cancels in a push-pull output reaches lp. The largest single sources at tt were the two NMOS sinks of the fold-source bias (30 nA each of 102 nA) and OTA3's side-a diode (24 nA).
