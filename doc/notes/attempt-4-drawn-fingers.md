# Attempt 4: schematic fingers as drawn, and the benches cut for CPU time

What changed against the third attempt: every schematic device states the finger count that the layout draws, and the DAC's diodes take the fingers of their copies in the core (the note on finger widths gives the cause). Before that, the DAC mirrored single wide diodes into the core's narrow fingers, and the kit's binned models gave each copy another current. The whole-circuit benches now simulate Magic's netlist with parallel fingers merged (nf kept), start from settled supplies, halt 40 ns after cal_done, and play the THD tone at the held code with the clock stopped. The calibration input moved from 32.2 to 31.9 mV.

Runs of `signoff sim signoff/llanotune.toml BENCH --corner C --samples 0 -j 1`, 25 December 2026, extracted core, nominal devices, calibration input 31.9 mV unless marked:

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| loop f0 at 32.2 mV, MHz (code) | 9.75 (25) | 9.71 (38) | 9.50 (37) | 10.31 (18) | 9.97 (17) |
| loop f0, MHz (code) | 9.95 (26) | 9.71 (38) | 9.62 (38) | 10.31 (18) | 9.97 (17) |
| loop Q | 1.043 | 0.997 | 1.016 | 1.087 | 1.161 |
| replica tracking at 32.2 mV, % | -1.97 | not run | -4.36 | +2.90 | not run |
| THD, % | 0.93 | 0.98 | 0.82 | 1.95 | 0.62 |
| dynamic range, dB | 31.1 | not run | not run | not run | not run |
| supply power, mW | 0.72 | | | | |

Six mismatch samples at tt (`--samples 6`) gave f0 of 9.80, 9.73, 9.98 and 9.89 MHz with Q of 0.99, 1.28, 1.10 and 1.02, and two samples had no usable fit, because a third root came within three times the pair (29.5 MHz against a pair at 9.92 MHz, and 31.9 MHz against 11.13 MHz). Q moves by up to 28% with mismatch. The damping is set by the ratio of OTA2's legs to its diode units, pfet_01v8_lvt fingers of 2.5 by 0.35 um, whose threshold spread is near 15 mV a finger in the kit (13.9 mV um over the root of 0.875 um2).

THD at tt fell from 2.03% (third attempt) to 0.97%: the lp tap's DC offset fell from 9.3 to about 0.5 uA once the DAC's copies carried the currents it meant. The spread of f0 over the corners widened from 9.71 to 10.13 MHz to 9.50 to 10.31 MHz, because the replica's error now runs from -4.4% (ss_hot) to +2.9% (ff_cold). On the schematic the same error spans only 3.9% (-10.6% at ss_hot, -6.7% at ff_cold, leads as drawn), so the wiring of the drawn core adds about 3.4% of corner spread, in the delays of the long gate lines to the 15 legs. A sweep of the lead widths by 0.7 and 1.4 on the schematic moved that spread by 0.7% at most and Q by up to 0.07, so the leads cannot take it up.

THD misses only at ff_cold (1.95%, code 18), where the class-A taps of OTA3 carry the least current against the 5 uA peak and their second harmonic rises; the taps see side a alone.

The bound on f0 after calibration: a corner spread of the replica error near 7%, a code step of 2 to 3% of f0 at the codes of the ff corners (17 and 18 over a base of 5), and the mismatch of the fast cell's small lvt PMOS fingers, which moves Q and brings the copies' own poles near the pair. Closing the row needs the legs' gate lines shortened in the layout (or a replica whose integrator carries the same line delays as the core), fast-cell PMOS of several times the area or of pfet_01v8, and a DAC base near 8 LSB.
