# Static output offsets from the fast core

After the tail change THD at tt was still 5.2%, with HD2 at 4.9%, and an operating point at code 27 showed -1.97 uA on lp, -2.57 uA on ap and v2 26 mV below vcm. A bench with one ota_core_fast and two legs gave -0.65 uA of static current on each leg (13%). The fast core's cascodes had been shortened to L=0.5 for its loop speed, which moved the Vds of its diode mains 40 to 60 mV away from the legs' mains, and the L=0.5 mains turned that into a 13% mirror error. The follower's copies carried it into v1, and OTA3 balanced it with a 26 mV offset that put every lp peak off-centre.

The fast core's cascodes were made equal to the legs' (L=1), which brought the static leg current to -22 nA, and the follower node capacitor was raised to 0.35 pF to recover the phase margin (63 degrees at ff_hot). THD at tt is then 0.90%.
