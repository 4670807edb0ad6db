# Replica capacitor trim

With the comparator decoupled, the replica bench at code 36 still read 9.97 MHz where the core's fitted f0 was 10.6 MHz. The gap was split as follows: the core runs 1.3% above gm/C1 (its phase-lead resistor), the pair compresses by 0.6% at 29.8 mV, the copies lose about 1% reversing at the swap, and the switch junctions on Cr and Cr2 add about 3% of capacitance.

Cr and Cr2 were drawn 6% under C1. After the tail change the same comparison was repeated with C1 at 1.30 pF, and Cr and Cr2 are now 24.45 um squares against 25.35 um (7% under). The replica bench then reads 11.31 MHz at code 36 where the core's fitted f0 is 11.33 MHz, and the loop bench at tt ends at code 27 with f0 = 9.95 MHz. The trim is a ratio of like capacitors, so only its junction and delay parts move with the corner.
