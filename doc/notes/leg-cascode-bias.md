# Leg main devices in triode

The leg bench first read 1.2 Mohm at tt and 0.4 Mohm at ss_hot. The operating point showed both main devices of the leg below Vdsat (PMOS 0.21 V against 0.24 V, NMOS 0.18 V against 0.28 V), so the cascodes had nothing to multiply.

The cascodes were lengthened to L=1 (PMOS W=4, NMOS W=1), the core's own cascodes were made equal to them so that every mirror sees the same Vds on both sides, and the bias diodes in bias_dac were made weaker (NMOS W=0.42 L=1.6, PMOS W=0.5 L=0.6). The middle of the range now reads about 12 Mohm at tt. The PMOS side still leaves saturation near 1.3 V at 1.7 V and code 63, which is what the leg bench reports at ss_hot.
