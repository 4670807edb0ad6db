# Damping ratio k 23% low in the fast cell

The OTA2 check at code 31 gave gm2/gm1 of 0.77 at the Q setting of 1 against 1.0. The short (L=0.35) PMOS mains of the diode units and the legs saw 0.25 V and 0.20 V across them, because each leg cascode carried two units' current at the width of one unit's cascode. At that length the channel-length modulation made the leg copy 10% less than a unit, and the feeder did the same again.

The leg and feeder cascodes were widened to twice the unit cascode, so that every cascode runs at one current density and every main sees the same Vds. k then reads 0.98 at tt and 0.96 at ff_hot.
