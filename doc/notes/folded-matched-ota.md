# Mirror mismatch of the matched OTA

With six mismatch samples at tt, the replica bench of the first-light cells gave a core f0 against the replica's reading of -2.4 to +5.7%, with a sigma of 3.2%. In every path of that cell a pfet_01v8_lvt mirror of W*L near 1 um2 set the gain, and that device has the kit's worst threshold slope (13.9 mV um). At ss, -40 C and 1.7 V only the lvt PMOS leaves the pair room below its diode, and sizing it for 0.5% would have made each mirror pole slower than 10 MHz.

The matched cell was folded. The pair drains into two PMOS fold sources, side b reaches the output through its fold cascode alone, and side a through one nfet_01v8 mirror (3.4 mV um) with two gates on its line. No PMOS ratio is left in the gain, whose error is half the NMOS mirror's. The replica has two such OTAs, the second with its inputs swapped, which give the two copies of opposite polarity. The input swap still cancels both offsets in the decision. The same bench then gave a sigma of 0.87% (range -8.9 to -6.8% before the trim), with the effective delay of the cell near 1.5 ns at code 32.

The fold sources cost current and noise, and OTA3's lp and hp currents now come from class-A copies of its side-a line (ota_tap), because the folded output cannot be copied.
