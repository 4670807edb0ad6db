# lp and hp copies that distort the fitted f0

OTA3's first output taps hung three matched-size devices on its side-a line, which slowed OTA3 to an effective delay of 2.9 ns against 1.5 ns for OTA1, and a smaller version with short devices gave an lp gain of 0.71 to 0.80. In both, lp and hp no longer had equal gain and delay, so lp + bp + hp carried part of v2 and the fitted f0 moved by up to 4% from the loop's own poles.

The taps now load the line with one feeder. A fast PMOS diode after it gives lp through two copies, and a third copy feeds a small NMOS diode that gives hp. The lp gain is 0.96 to 0.99 at 1 MHz, and a fit of v2 against lp + bp + hp agrees with the fit of lp within 0.1% at tt, ss_cold and ff_hot.
