# CPU time of the calibration benches

One loop run at tt took 506 s of CPU time on one thread once the core was drawn, against 172 s on the schematic and a target of 3 minutes, and the whole CI took 457 minutes of CPU time against 200. The loop bench runs 35 times in CI (five corners and six mismatch samples at each), so its run time sets CI's.

Causes, each found by a profile of the transient (ngspice `rusage`, time points against the clock phase):
- Magic gives every finger and every dummy as a transistor of its own, 668 in the core against 330 devices, and device evaluation was two thirds of the run.
- Most time points sat in the first half nanosecond after each clock edge. A pulse source puts breakpoints at both ends of every edge, ngspice restarts its step small after each, and the kit inverter that drove the pin sharpened the edge again.
- The bench ramped the supplies for 0.5 us and released rst_n at 1 us, and ran on for about 0.2 us after cal_done.
- The THD bench played its tone for 6 us with the clock running.

Fixes, with the loop at tt reaching code 26 and 9.953 MHz in every case:
- The benches simulate Magic's netlist with its parallel fingers merged (nf kept) and its dummies dropped: 506 to 273 s, the same code and f0 to four digits.
- Supplies start settled, rst_n is released at 0.3 us and the transient halts 40 ns after cal_done.
- The clock pin is driven through 50 ohm by a smooth source with 1.2 ns edges and no breakpoints: 291 to 166 s.
- The THD tone runs at the held code with the clock stopped.

Tried and dropped: ngspice's device bypass cut the loop by a fifth but gave a wrong operating point for the AC after the transient (the fitted lp read 0.49 at 1 MHz), and it moved THD by 0.16 points at tt; a larger maximum step and a looser trtol or reltol moved nothing. Runs of 25 December with `signoff sim signoff/llanotune.toml loop --corner tt --samples 0 -j 1` and scratch copies of the deck.
