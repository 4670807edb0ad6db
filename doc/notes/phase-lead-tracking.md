# Poly phase leads against mirror delays

With res_high_po leads, the replica bench gave the core's f0 against the replica's reading from -1.8% (ss_cold) to +0.9% (ff_hot), and Q from 0.86 at ss to 1.06 at ff. After calibration the slow corners run the mirrors at more current, so their delays shrink while Rz*C grows with the high res and cap corners, and the fast corners do the reverse.

Each lead is now a pfet_01v8_lvt in triode, gated from a diode whose source is vcm and which carries a quarter of a side current, so the lead's resistance follows 1/gm of a mirror at the calibrated current. The gate line is held by four MIM units against the signal that the leads couple in. The same bench gave -5.8 to -4.5% (a spread of 1.3%, the offset being trimmed by the calibration input) and Q from 0.92 to 1.06. Note that a lead adds its gate-channel capacitance to the integrating node: doubling W1 lowered f0 by 0.6% instead of raising it.
