# Comparator tails off during the search

After the comparator tails were gated by the replica enable, a loop run at tt ended at code 60. A trace of the first trials showed the tail gate line at 0.24 V and both latch nodes held at vdd through the strobe, so every decision read low. The NMOS half of the enable gate had its gate and source pins exchanged (d g s b written as vbn vbg en), which left the tail line to the PMOS half alone.

The device was rewritten as drain vbn, gate en, source vbg. The next trace decided every trial on the sign of the sampled ramps, and the loop bench returned to code 32 at tt with that netlist.
