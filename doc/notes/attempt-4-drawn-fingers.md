# Attempt 4: schematic fingers as drawn, and the benches cut for CPU time

What changed against the third attempt: every schematic device states the finger count that the layout draws, and the DAC's diodes take the fingers of their copies in the core (the note on finger widths gives the cause). Before that, the DAC mirrored single wide diodes into the core's narrow fingers, and the kit's binned models gave each copy another current. The whole-circuit benches now simulate Magic's netlist with parallel fingers merged (nf kept), start from settled supplies, halt 40 ns after cal_done, and play the THD tone at the held code with the clock stopped. The calibration input moved from 32.2 to 31.9 mV.

Runs of `signoff sim signoff/llanotune.toml BENCH --corner C --samples 0 -j 1`, 25 December 2026, extracted core, nominal devices:

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| loop f0 at 32.2 mV, MHz (code) | 9.75 (25) | 9.71 (38) | 9.50 (37) | 10.31 (18) | 9.97 (17) |
| loop Q at 32.2 mV | 1.043 | 0.997 | 1.016 | 1.087 | 1.161 |
| loop f0 at 31.9 mV, MHz (code) | 9.95 (26) | not run | 9.62 (38) | 10.31 (18) | not run |
| replica tracking at 32.2 mV, % | -1.97 | not run | -4.36 | +2.90 | not run |
| THD, % (32.2 mV) | 0.97 | not run | not run | not run | not run |

THD at tt fell from 2.03% (third attempt) to 0.97%: the lp tap's DC offset fell from 9.3 to about 0.5 uA once the DAC's copies carried the currents it meant. The spread of f0 over the corners widened from 9.71 to 10.13 MHz to 9.50 to 10.31 MHz, because the replica's error now runs from -4.4% (ss_hot) to +2.9% (ff_cold). On the schematic the same error spans only 3.9% (-10.6% at ss_hot, -6.7% at ff_cold, leads as drawn), so the wiring of the drawn core adds about 3.4% of corner spread, in the delays of the long gate lines to the 15 legs. A sweep of the lead widths by 0.7 and 1.4 on the schematic moved that spread by 0.7% at most and Q by up to 0.07, so the leads cannot take it up.

The bound on f0 after calibration: a corner spread of the replica error near 7%, a code step of 2 to 3% of f0 at the codes of the ff corners (17 and 18 over a base of 5), and the mismatch of the extracted loop. Closing the row needs the legs' gate lines shortened in the layout, or a replica whose integrator carries the same line delays as the core, and a DAC base near 8 LSB.
