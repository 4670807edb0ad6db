# Fold cascode out of saturation at the top of the replica range

With the replica swinging from 0.7 to 1.3 V, the folded output needs its fold node above 1.45 V, which leaves the fold sources 0.25 V at 1.7 V, while at ss_hot and code 63 they needed 0.4 V. The span bench, which holds the output at the top of the replica range, read gm(63)/gm(32) of 1.30 at ss_hot, and the tail had 22 mV of margin.

The replica range was moved to 0.6 to 1.2 V (vrst and vthr), with vcm kept at 1.0 V, since the NMOS half has room to spare and the comparator's weight ratio holds at 0.98 to 1.00 there. The fold sources were widened to W=24 (Vdsat near 0.23 V at ss_hot, code 63), the tails to W=12 L=4, the pair to W=6, and the vcp diode to W=1.2, which lifts the fold node at high current. The span bench then gives 1.36 at ss_hot and at least 1.36 at every corner.
