# Schematic and drawn core differ by their finger widths

The core at code 32, Q setting 1, tt, bench core: the schematic (cells/core.spice) gave f0 11.41 MHz and Q 1.096, Magic's extraction of the drawn core 9.93 MHz and 1.018. Most of the 13% is not wiring. The same extraction with its parallel fingers merged into single wide devices gave 11.06 MHz, and merged with the finger count kept as nf gave 9.94 MHz, all on 25 December with `signoff sim` on scratch copies of signoff/core.toml.

The cause is the kit's binned models. They are fitted by finger width, and the layout cuts every device into fingers of at most 4 um (the input pair W = 6 into two of 3, the fold sources W = 24 into six of 4, the leads W = 26 and 34 into fingers of 3.25 and 3.4), while the schematic simulates one finger of the whole width. A finger of 3 um and one of 6 um are different devices in the kit, in threshold, mobility and mismatch slope, so the schematic's figures do not carry over to the drawn core, and the mismatch spread and THD seen only on the extracted core may share this cause.

Fixes. The whole-circuit benches simulate Magic's netlist reduced by tools/reduce_extracted.py, which merges parallel fingers into one device with nf equal to their count, so the model bin is unchanged (9.94 against 9.93 MHz); a merge without nf was 11% off and is refused by the script's design. The schematic cells should state the finger count that the layout draws (nf on every device that the layout cuts), so that schematic runs predict the drawn core; layout/floorplan.py still refuses nf other than 1 and has to take the count from the netlist first. That second step is not done yet.
