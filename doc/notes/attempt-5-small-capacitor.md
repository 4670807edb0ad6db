# Attempt on the cells for C of 0.886 pF: matched cell, folded fast cell, and the loop

The budget (doc/budget.rst) puts C1 and C2 at 11 MIM units (0.886 pF), a matched cell at about 62 uS at the calibrated code, and fast cells with pfet_01v8 or nfet_01v8 gain devices (decisions D2, D3, D4 and D8). Both cells were redesigned to it on 25 December in separate checkouts of commit 14cb8ad, and then wired into the drawn and extracted core with the lp and hp outputs as twins of OTA3. Neither cell set was taken into the design, because the loop then lost its fitted pair at corners where it has one today. The balanced lp and hp cells were taken in on the present cells (note on the balanced lp and hp outputs).

## Matched cell and DAC

The pair became nfet_01v8_lvt 4/3 um without degeneration (a source resistor divides the span exponent), the tail two units of nfet_01v8 32/2 um, the fold sources pfet_01v8 10/1 um at one side current each, and the output mirror nfet_01v8 2/2.5 um. The DAC's base leg fell to 1 LSB of 0.40 uA at 27 °C. The following table gives the block figures on the schematic (benches span and matched_ota of that checkout, vcm 1.0 V).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gm at code 32 (uS) | 62.7 | 63.4 | 56.0 | 73.3 | 62.6 |
| gm(63)/gm(32) | 1.401 | 1.444 | 1.375 | 1.427 | 1.369 |
| code where gm meets the corner's target | 31 | 39 | 52 | 18.5 | 23 |
| side current there (uA) | 6.4 | 5.9 | 10.9 | 3.6 | 6.1 |
| tau there (ns) | 1.43 | 1.29 | 1.26 | 1.75 | 1.62 |
| fold output resistance, code 63 (MOhm) | 4.9 | 4.5 | 2.1 | 5.8 | 4.6 |

The sigma of one cell's gm was 0.56% (30 samples at tt, code 32), against 0.58% in the budget. The cell's output noise was 15.9 nA at tt and 19.5 nA at ss_hot, 32% of it in the output mirror and 29% in the pair, with flicker at 9.5% of the power at tt. 62 uS at 10 uA a side needs a gm/ID of 6.2, which the span row does not allow with this pair at vcm of 1.0 V, so ff_cold runs at 3.6 uA a side.

## Folded fast cell

A pfet_01v8 diode on the pair's drain leaves the pair no room at 1.7 V (Vsg near 1.43 V at ss_cold), so each side was folded into an nfet_01v8 diode line, copied by nfet_01v8 feeders into a pfet_01v8 line, with OTA2's k set in Q-selected leg fingers on fixed lines (D8). On the schematic with the matched cell's pair and tail, at tt:

| Figure | code 16 | code 32 |
|---|---|---|
| own pole of the OTA_in copies (MHz) | 92.6 | |
| own pole of the OTA2 copies (MHz) | 43.4 | |
| tau2, effective delay of OTA2 (ns) | 5.67 | 3.56 |
| tau1 and tau3 (ns) | 2.10 | 1.46 |

tau2 spread over the Q settings by 0.03 to 0.05 ns at code 32 and at most 0.09 ns at code 16, which meets D8 but for ss_cold at code 16. Its size is the fault: the PMOS half passes the fold node, the NMOS line and the PMOS line, and each OTA2 leg hangs two diode widths of fingers on its lines, so the lines carry about 14 diode widths. The copies' gains matched to 1.7 to 2.5% one sigma. The leg output resistance was 0.74 MOhm at ss_hot, and the two fast cells with their legs drew 0.59 mW at tt.

## Loop on the extracted core

With both new cells and C of 0.886 pF (ngspice loop bench, `signoff sim signoff/llanotune.toml loop --corner C --samples 0 -j 1` in that checkout, extracted core):

| Leads, W of Rz1 and Rz2 (um) | Lead gate sink | Result |
|---|---|---|
| 6 and 60 | 3/4 um, near 1/43 of the tail | tt: code 34, f0 9.69 MHz, Q 0.74, all-pass phase -211 deg |
| 6 and 60 | 8/2 um, 1/8 of the tail | no fitted pair at tt (a root at 15.4 MHz against the pair at 11.3 MHz), ss_hot or ff_hot |
| 0.8 and 60 | 8/2 um | no fitted pair at any corner, pairs at 12.8 to 26.8 MHz, since C1 is nearly cut off |

First order, the lead must equal tau2 (Llanotune architecture, section 5.1), about 3.6 ns at code 32 and 5.7 ns at code 16, and tau1 + tau3 - tau2 is negative, so Rz2 has nothing to do. A lead of 4 ns must follow a delay that moves by 2 ns with the code, and the copies' own poles near 43 MHz give the fit a second root within three times the pair.

With the new matched cell, C of 0.886 pF and the present lvt fast cell, the loop fitted at four corners: tt 10.02 MHz (code 35, Q 0.904), ss_cold 9.80 (Q 0.899), ss_hot 9.62 (Q 0.913) and ff_hot 10.36 (Q 0.967), and not at ff_cold, where the pair sat at 11.15 MHz with a root at 25.2 MHz (code 22). Wider leads (18 and 24 um) lost both ff corners. That set gave a dynamic range of 34.2 dB at tt and 31.9 dB at ss_hot, with flicker at 26% of the noise power, THD of 1.16% at ff_cold and 0.655 mW at tt.

## Cause and next step

The fast cells set the excess phase, and at a third less current per side and half the capacitance they are too slow for 10 MHz in either form. The lever that the budget had not counted is the ratio of line to copy: a fast cell with twice the pair and tail, whose lines carry twice the current and whose copies are half the line's width, keeps the copy gain and roughly doubles the line pole where the copies load it, at the cost of the lines' current alone. The next attempt takes that lever in the folded fast cell, so that tau2 falls to near 1.5 ns, before C falls.
