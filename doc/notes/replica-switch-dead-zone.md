# Replica reading 6% low at ss_cold

At ss, -40 C and 1.7 V the replica bench read 6% below gm/C at the code reached, while the other corners read within 3%. The copies pass the join and the steering transmission gates in series, and with standard-threshold devices both halves of a gate are nearly off for levels near 0.9 V: the NMOS sees 0.8 V of Vgs against a threshold near 0.95 V with body effect, and the PMOS 0.9 V against 1.0 V. The copy current dropped 0.36 V across the two gates, which drove the copies' output out of their range.

Every tgate now uses nfet_01v8_lvt and pfet_01v8_lvt at minimum length. The drop is under 40 mV at every corner, and the ss_cold reading moved back in line with the other corners.
