# Schematic and drawn core differ by their finger widths

The core at code 32, Q setting 1, tt, bench core: the schematic (cells/core.spice) gave f0 11.41 MHz and Q 1.096, Magic's extraction of the drawn core 9.93 MHz and 1.018. Most of the 13% is not wiring. The same extraction with its parallel fingers merged into single wide devices gave 11.06 MHz, and merged with the finger count kept as nf gave 9.94 MHz, all on 25 December with `signoff sim` on scratch copies of signoff/core.toml.

The cause is the kit's binned models, which are fitted by finger width. The layout cuts every device into fingers of at most 4 um (the input pair W = 6 into two of 3, the fold sources W = 24 into six of 4, the tails W = 12 into three of 4, the leads W = 26 and 34 into fingers of 3.25 and 3.4), while the schematic simulated one finger of the whole width. A finger of 4 um and one of 12 um are different devices in the kit. The worst effect was between blocks: the DAC, which is not drawn, mirrored its tail, fold and cascode lines from single wide diodes into the core's narrow fingers, so every copy in the core carried another current than the DAC meant. The lp output of the extracted core carried 9.3 uA of DC offset at tt, against 0.5 uA on the schematic, and its second harmonic rose from 1.5 to 2.1%.

Fixes:
- Every schematic device states the finger count that the layout draws (nf), in the hand-written cells and in the generators, and the layout refuses a netlist whose nf differs from what it draws. The DAC's diodes take the same fingers as their copies in the core. After the change the core at code 32 gave 11.13 MHz on the schematic and 10.66 MHz extracted, the rest being wiring.
- The whole-circuit benches simulate Magic's netlist reduced by tools/reduce_extracted.py, which merges parallel fingers into one device with nf equal to their count, so the model bin is unchanged (9.94 against 9.93 MHz before the change). A merge without nf was 11% off.
