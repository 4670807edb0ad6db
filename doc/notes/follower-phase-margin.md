# Follower loop phase margin at ff_hot

The stability bench gave 53 degrees for the follower loop at ff_hot with code 63, because the follower node carried only the 0.2 pF source and the crossover sat near 55 MHz, close to the mirror poles.

A 0.2 pF MIM capacitor was added on the follower node, which puts the crossover and the common input pole near 30 MHz, and the cascodes of ota_core_fast were shortened to L=0.5 with the legs' W/L, which moved its diode poles up. The margin is then 75 degrees at tt and 67 degrees at ff_hot.
