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

## With the OTAs on vcmi

When the OTAs moved to vcmi and dV to 31.6 mV (commit d5ccd28), the model bench read f0 0.75 to 4.16% above the loop, and 10.644 MHz at ff_cold, outside the model's f0 row. The earlier agreement had rested on the loop's coupling through the vcm source (note on the OTAs' reference inside the loop), which the model never held. A scratch cut of the extracted core alone, with the testbench's loads on its pins and its responses fitted by the loop's own code, met the loop's f0 within 0.01% at every corner, so each term below was taken against that cut at the loop's code. The model now has the following terms, with their sizes at the model's code at tt (model bench):

| Term | Measured by | f0 at tt |
|---|---|---|
| Gates of the pairs and drains of the outputs on v1 and v2, 58.3 and 65.4 fF | node deck, each node split into gates, drains and the rest, at the working bias | -3.14% |
| Pickup of v1 and v2 into vcmi, 0.0074 and 0.0114 with the scale 1/(1 - p_iin) for iin (p_iin 0.0035) | node deck, real part of vcmi at 10 MHz | -0.96% |
| Second-order factor completed (the loop delay's square had the wrong sign) | expansion of the exact root | -0.61% |
| Lead time against the whole node, R Cb (Cb/C) in place of R Cb | lead deck and node deck | +0.18% |
| Couplings of v1 and v2 to the lead's nodes, counted in the lead deck and again in the wiring | extracted netlist | +0.25% |
| Reading of f0 through the loaded pins, about 30 fF and 0.6 uS drawn by 2bs - ap | node deck with the pins swung as the band-pass current swings them, and the testbench's load | +0.96% |

At the loop's code the model then reads -0.18 to -0.42% from the loop at every corner, and its pole lies 0 to 0.3% below the fitted pair of the cut with its pins held. The series and the exact root of the same equations now agree within 0.09%. The remaining part was not traced. The output conductance of the sources on v1 and v2 (0.8 and 0.16 uS at tt in scratch runs of the node deck) and the follower's share of the pickup on C1 (about 4 fF) are left out, and each moves f0 by under 0.1%.

The model bench at the five corners gave the following (`signoff sim signoff/llanotune.toml model --corner C --samples 0 -j 1`, 26 December, extracted core).

| Corner | Model code, f0 | Exact root | Loop code, f0 | f0_error_signed_pct | f0 at the loop's code |
|---|---|---|---|---|---|
| tt | 27, 9.729 MHz | 9.641 | 27, 9.768 MHz | -0.40 | -0.40% |
| ss_cold | 40, 9.556 MHz | 9.468 | 41, 9.724 MHz | -1.73 | -0.37% |
| ss_hot | 41, 9.584 MHz | 9.492 | 42, 9.710 MHz | -1.30 | -0.18% |
| ff_cold | 19, 10.176 MHz | 10.085 | 19, 10.219 MHz | -0.43 | -0.43% |
| ff_hot | 18, 9.927 MHz | 9.848 | 19, 10.214 MHz | -2.81 | -0.27% |

The exact root is the core's pole, without the pins' reading. model_agreement holds at four corners and is missed at ff_hot, and model_f0 holds at tt and the ff corners and is missed at ss_cold (9.556 MHz) and ss_hot (9.584 MHz). Each miss comes from the model's code, one below the loop's, where a code step is 1.1 to 1.4% of f0 at the ss corners and 2.6% at ff_hot.

The model's replica reads 9.7 to 12.5 mV above a scratch run of the replica bench's trial on the extracted core at ss_cold, ss_hot, ff_cold and ff_hot, and 0.1 to 2.1 mV above it at tt (at the codes next to each threshold, dV of 31.6 mV). At ss_hot and ff_hot that trial itself reads +0.48 and +0.44 mV at the loop's code, which drops the bit, so the loop's code at those corners rests on less than 1 mV of its decision. The trial's ramps also start 3 to 12 mV above vrst and 16 to 29 mV below vthr, because the copies' current flows through the reset switches in the clock where reset and join overlap, and each ramp loses 7 to 14 ns at the swap against the 3.6 to 4.6 ns that the model takes from OTA1's delay. Taken into the model's ramps, these two alone moved its decision further from the trial's at five of seven points, so they were not taken in.

## With the replica's switches in the ramps

The replica nodes of one loop run per corner (the loop deck with v(xdut.xcore.cr), cr2, the copy nodes and the control lines saved, 26 December) showed four terms that the model's ramps missed. Each is now in the model, measured from the extracted netlist, the lead deck or the new switch deck, and printed by the model bench as its share of the decision at the model's code (decision_*_mv):

| Term | Measured by | Share of the decision |
|---|---|---|
| Couplings between the rising and the falling side count twice and those inside one side not at all, 19 to 21 fF more on each capacitor, mostly cp to cn | extracted netlist | -9.8 to -12.9 mV |
| Start levels left by the copies' current through the reset switches in the clock where reset and join overlap (0.9 to 2.6 kohm at vrst, 4.5 to 10.3 kohm at vthr), within 1.3 mV of the loop's except in the first trial at ss_cold | switch deck | +15.1 to +31.3 mV |
| Copies read at their output level, 8 to 97 mV in the loop from the capacitor across the join and steering switches | switch deck, pair deck | -2.4 to -28.3 mV |
| Charge of the copy nodes (85 to 96 fF) as they move between the two capacitors' levels at the swap | extracted netlist, lead deck | -3.4 to -26.0 mV |

At the codes next to each threshold the model's decision now lies +0.1 to +1.2 mV from the loop's at ss_cold and +6.5 to +12.2 mV above it at the other corners. The model bench at the five corners (`signoff sim signoff/llanotune.toml model --corner C --samples 0 -j 1`, 26 December) gave:

| Corner | Model code, f0 | Loop code, f0 | f0_error_signed_pct |
|---|---|---|---|
| tt | 27, 9.729 MHz | 27, 9.768 MHz | -0.40 |
| ss_cold | 41, 9.688 MHz | 41, 9.724 MHz | -0.37 |
| ss_hot | 41, 9.584 MHz | 42, 9.710 MHz | -1.30 |
| ff_cold | 19, 10.176 MHz | 19, 10.219 MHz | -0.43 |
| ff_hot | 18, 9.927 MHz | 19, 10.214 MHz | -2.81 |

model_agreement is missed at ff_hot and model_f0 at ss_hot. The loop's ramps still lose 7 to 14 ns each at the swap, by estimate 2 to 4 ns more than the model's twice OTA1's delay and its copy-node charge. A scratch deck of one replica OTA (schematic) behind the input swap with its output held gave a lag 0.1 to 0.2 ns above OTA1's delay, so the rest was not traced. At ss_hot and ff_hot the loop keeps the bit at margins of +1.29 and -1.15 mV (+1.77 and +0.51 mV on the sampled inputs), while it drops it at +4.60 mV at tt. The comparator therefore decides at a few mV above zero in the loop's sampled arrangement, which the model, with no nominal offset, does not hold.

## dV and the two remaining corners

A change of dV by 1% moves every decision by about 12 mV. At ss_hot the loop keeps code 42 on a sampled decision of +1.8 mV, and at ff_hot code 19 on +0.5 mV, while the model's replica reads 6.5 to 12.2 mV above the loop's there. For the model to reach the loop's codes at both corners, dV would have to fall by about 0.7%, to near 31.37 mV. There the loop's trial at code 20 at ff_cold, which reads +9.8 mV at 31.6 mV, comes within 2 mV of the threshold, and the loop found code 20 and 10.51 MHz at ff_cold with 31.3 mV (note on the OTAs' reference inside the loop), outside main_corners. No dV therefore holds main_corners and both model rows on this revision, and dV stays at 31.6 mV, where main_corners holds. The figures are the decision margins above and the loop runs of that note.

## The replica's reading from a ramps deck, and the comparator's threshold

Three scratch loop runs (the loop deck at tt, ss_hot and ff_hot with the replica's capacitors, the sampled nodes, the control lines and the comparator saved, 26 December, extracted core) gave each trial's sum (Cr − vthr) + (vrst − Cr2) as join opens, and the same sum on the comparator's sampled inputs as the strobe rises:

| Corner | Code | On the capacitors | Sampled | Decision |
|---|---|---|---|---|
| tt | 28 | +5.28 mV | +4.98 mV | high, bit dropped |
| ss_hot | 42 | +0.51 mV | +1.14 mV | low, bit kept |
| ss_hot | 43 | +12.05 mV | +11.25 mV | high |
| ff_hot | 19 | −0.50 mV | −0.07 mV | low, bit kept |

The loop therefore keeps code 42 at ss_hot on a positive sum. Within 0.5 ns of the strobe the comparator's kick pulls both sampled inputs down, by 5.3 mV on the one at vthr and 3.7 mV on the one at vrst, and the two enter the decision with opposite signs, so the comparator judges the sum against a threshold of a few mV, not zero. The comparator bench, whose inputs are held through 100 ohm and 1 pF, reads a systematic offset of 0.05 to 0.1 mV and a kick of about 1 mV.

The replica bench's trial (the same replica alone, ideal control edges, read at 520 ns) read +0.48 mV at code 42 at ss_hot and +0.44 mV at code 19 at ff_hot, within 1 mV of the loop, while the model's ramps read 8.2 and 8.1 mV above the loop there. Against the loop, the model's error lay almost wholly on Cr: at code 28 at tt each ramp loses about 17.5 mV at the swap in the loop, of which the copy-node charge and twice OTA1's delay account for 11.5 mV, and after the swap the ramp takes about 8 ns to regain 90% of its slope (slope profile of the same run).

The model now takes the two figures from block decks at its corner:

* the ramps deck (benches/model/ramps.sp) runs the replica bench's trial at codes 4 to 60 in steps of 4, with the control lines driven through the kit's buf_2 and inv_2 as the logic interface drives them and join opening at the end of the window, and the model reads the sum at a trial code by a cubic through the four deck codes around it,
* the sampled deck (benches/model/sampled.sp) holds Cr and Cr2 at levels whose sum steps by 0.2 mV per trial, samples them onto the comparator through the replica's transmission gates for one decide clock, with the logic interface's drivers and strobe gate, and gives the sum at which the comparator first reads high.

The model's own ramps still give the sum's slopes against each copy's gain error for the mismatch draws, and their sum is printed beside the deck's (decision_ramps_mv). In scratch runs of both decks on the extracted core (26 December), the ramps deck read 0.6 to 0.9 mV above the loop's sums at the seven codes of those runs next to each threshold (tt 27 and 28, ss_hot 42 and 43, ff_hot 18 to 20), and the thresholds were:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Threshold | 3.3 mV | 5.3 mV | 2.9 mV | 2.9 mV | 0.3 mV |
| Deck's sum at the loop's code | −16.48 mV | −7.69 mV | +1.16 mV | −21.22 mV | +0.16 mV |
| Deck's sum one code above | +5.87 mV | +8.58 mV | +12.70 mV | +12.68 mV | +30.79 mV |

With both, the model's search reaches the loop's code at every corner (27, 41, 42, 19 and 19). At ff_hot the deck's sum at code 19 lies 0.14 mV below the threshold's lower step, so the model's code there, like the loop's, rests on a fraction of a millivolt, well inside the comparator's mismatch sigma of 1.16 mV. The model bench at ff_hot with both decks (`signoff sim signoff/llanotune.toml model --corner ff_hot --samples 0 -j 1`, 26 December, extracted core) gave code 19 and 10.187 MHz against the loop's code 19 and 10.214 MHz, an error of −0.27%, and 100% of its 1000 draws within ±4%.
