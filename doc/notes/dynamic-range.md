# Dynamic range short of 44 dB

The noise bench reads 49 nA of input-referred noise at tt (37.2 dB) against the 22.3 nA that 44 dB allows. Integrated, about 14 nA of an earlier 35 nA reading lay below 1 MHz, which is flicker of the mirror devices (W=2 L=0.5 and smaller), and the rest lay above f0, where the low-pass gain falls and the white noise of the OTA3 and OTA1 mirrors and legs is referred back to the input with a gain that rises as f squared.

Doubling the tail currents for THD raised the noise by about 3 dB. The fixes in reach (longer mirrors for flicker, lower-gm/ID mirrors for white noise) cost either mirror delay or headroom at 1.7 V, so the row stays open until the mirrors are redesigned with the matching work.
