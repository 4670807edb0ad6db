# Replica read low under the comparator load

The first whole-circuit run at tt ended at code 51 and f0 = 12.55 MHz. The comparator input pairs (W=40 L=1, sized for the offset limit) hung about 0.25 pF of gate capacitance on each 0.9 pF replica capacitor, so the replica integrated about 20% less than the core for the same gm.

The comparator inputs now wait at the level they are judged against (vthr for the Cr pair, vrst for the Cr2 pair) and join the capacitors only in the decide clock, through transmission gates in the replica. The charge sharing then scales the ramp error without changing its sign. The copies leave the capacitors at the start of the decide clock, which holds the integration at exactly 16 clocks, and the comparator fires in the low half of that clock.
