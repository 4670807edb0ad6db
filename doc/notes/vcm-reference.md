# The OTAs' reference inside the loop

Every OTA of the core took vcm as its reference input, and vcm is also the pin into which the five output loads and the input source return their current. The summed load current, about three times the input at low frequency, flowed through the source impedance of vcm, so vcm carried a signal that every OTA amplified and the impedance of the vcm source sat inside the biquad's loop. The replica carries no load current and could not see it, and dV had been set on benches that all give vcm exactly 100 Ω, so the coupling had become part of the trim. The benches also returned the 0.2 pF of each load to ground, where the operating conditions return the whole load to vcm.

## Measured before the change

AC of the testbench at the codes of the previous loop runs (tt 26, ss 39, ff 18), q_sel 10, extracted core of commit 8413c16, with the loads returned to vcm (`signoff sim` of a scratch deck, 26 December):

| Corner | f0, vcm through 100 Ω (MHz) | Q | f0, vcm through 1 mΩ (MHz) | Q |
|---|---|---|---|---|
| tt | 9.781 | 0.979 | 9.504 | 1.030 |
| ss_cold | 9.658 | 0.949 | 9.384 | 1.003 |
| ss_hot | 9.572 | 0.962 | 9.307 | 1.017 |
| ff_cold | 10.154 | 1.005 | 9.852 | 1.052 |
| ff_hot | 10.125 | 1.068 | 9.855 | 1.115 |

At 300 Ω the fit found a second root near 30 MHz at every corner and gave no value.

## Fix

The OTAs now take vcmi, which reaches vcm through a long lvt PMOS in triode (W 0.42 um, L 6 um, 0.46 to 1.07 Mohm over the corners) onto MIM units, and carries gate current alone. vcmi equals vcm at dc. The lead-gate diode, whose current would drop across the PMOS, and the replica's dump stay on vcm; the diode's gate line still couples about 0.1% per 100 Ω into f0 through the leads' gate capacitance.

The pairs' gate capacitance couples the integrating nodes into vcmi, which lowers f0. AC at tt and the previous codes gave f0 2.9, 1.5 and 0.95% below the stiff-source figure with 12, 24 and 48 units on vcmi, and a schematic run with 24 units gave 1.3%, so the coupling is mostly the devices' and not the wiring's. 48 units (3.8 pF) fit in the passive bay without growing the core, and more units widened it.

With the coupling through vcm gone, Q rose by about 4% and reached 1.11 at ff_hot. Narrowing lead2 from 34 to 18 um raises its time constant and lowers Q over the corners to 0.946 to 1.060 (28, 24, 18 and 14 um were tried at codes near the target). It also raises f0 by about 2%.

dV was then re-centred. The code thresholds in the loop bench gave:

| dV (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 31.3 | 28, 9.952 | 42, 9.854 | 42, 9.710 | 20, 10.51 | 19, 10.21 |
| 31.45 | | | 42, 9.710 | 19, 10.22 | |
| 31.6 | 27, 9.768 | 41, 9.724 | 42, 9.710 | 19, 10.22 | 19, 10.21 |
| 31.8 | | | 41, 9.605 | | |
| 32.0 | 27, 9.768 | 40, 9.592 | 40, 9.497 | 19, 10.22 | 18, 9.941 |

Each cell gives the code and f0 in MHz (loop bench by `signoff sim` at each corner, 26 December, extracted core with lead2 at 18 um; the 31.3 mV row still had the loads' 0.2 pF returned to ground). ff_cold leaves code 20 between 31.3 and 31.45 mV, and ss_hot leaves code 42 between 31.6 and 31.8 mV, so dV is 31.6 mV. A code step is about 3% of f0 at the ff corners and about 1.1% at the ss corners. A flip at ss_hot to code 41 still gives 9.605 MHz, while one at ff_cold to code 20 gives 10.51 MHz, so dV sits on the ss_hot side of the window. The loop keeps code 42 at ss_hot on a decision 1.3 mV from its threshold (note on the model's agreement).

## Result

With dV of 31.6 mV the loop bench at the five corners gives the same code with vcm through 1 mohm, 100 ohm and 300 ohm, and the following f0 (same runs, and `--at rs_vcm=300`):

| Corner | Code | f0, 1 mohm (MHz) | f0, 100 ohm | f0, 300 ohm | Q, 100 ohm |
|---|---|---|---|---|---|
| tt | 27 | 9.776 | 9.768 | 9.752 | 0.983 |
| ss_cold | 41 | 9.731 | 9.724 | 9.710 | 0.946 |
| ss_hot | 42 | 9.718 | 9.710 | 9.694 | 0.962 |
| ff_cold | 19 | 10.228 | 10.219 | 10.202 | 1.015 |
| ff_hot | 19 | 10.221 | 10.214 | 10.200 | 1.060 |

Before the change, 300 ohm left no fitted pair at any corner. The model's agreement with the loop had rested on the same coupling, because the model never held it; the note on the model's agreement gives the terms that were added to the model afterwards and the two corners where its search still ends one code below the loop's.
