# Attempt 2: tracking phase leads on the schematic

What changed against the first attempt: the poly leads became pfet_01v8_lvt devices in triode, gated from a diode at vcm that carries a quarter of a side current (W1 = 31, W2 = 16.8, L = 0.35), with the gate line held by four MIM units. The fast cell's units went to W=2.5 so that their legs stay saturated at ss_hot, the fold sources to W=24, the vcp diode to W=1.2, the DAC's LSB to 0.54 uA and the capacitors to 21 units, the last two to keep the codes of the drawn core inside the range.

The replica bench at the five corners (`signoff sim signoff/llanotune.toml replica --corner C --samples 0`, schematic, 25 December 2026, cells of that step) gave the following. Each figure is the core's fitted f0 against the replica's reading at the code reached, then the fitted Q.

| Leads | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| poly, 23 units | -1.50%, 0.95 | -1.78%, 0.86 | -1.25%, 0.86 | +0.05%, 1.02 | +0.93%, 1.06 |
| PMOS in triode, 23 units | -5.78%, 0.99 | -5.22%, 0.92 | -5.01%, 0.93 | -4.76%, 1.04 | -4.54%, 1.06 |

The tracking leads cut the spread of the replica error over the corners from 2.7% to 1.3% and the spread of Q from 0.20 to 0.14, and the offset of about -5% is taken up by the calibration input. With the smaller capacitors and the larger LSB the schematic ran at codes 21 (tt) and 32 (ss), and at the ff corners the lp copy's own pole put a third root within three times f0, so the fit of lp stopped. That led to the fit of bp, as the note on the fitted f0 sets out. The rows of the whole circuit were not rerun at this step; the third attempt ran them on the drawn core.
