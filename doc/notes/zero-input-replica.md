# Replica end difference at zero input

The replica bench at dV = 0 prints an end difference of 33 to 35 mV against the 6 mV that the plan set for it. Traced in time, 14.6 mV of it appears at the swap, where each copy moves between a capacitor at 0.7 V and one at 1.3 V and shares the charge of its output node (about 11 fF). The rest follows the copies' output conductance, because at zero input Cr stays near 0.7 V and Cr2 near 1.3 V for the whole trial, so the two halves do not see the same voltages.

Neither term is present near the target, where both capacitors pass 1.0 V at the swap and each copy sees the same range on both capacitors. The zero-input figure is therefore no measure of the copies' static imbalance in this circuit. The figure stays printed, and the comparison that matters (the replica's reading against the core's fitted f0 at one code) is in the replica bench and in the loop bench.
