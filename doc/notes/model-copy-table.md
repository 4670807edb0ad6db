# Replica copy table too short at the fast corners

The model bench stopped at ff_cold and ff_hot with "ramp at 1.402 V leaves the copy table". The pair deck swept the copy's output from 0.4 to 1.4 V, which covers the ramps near the target, but the first trial at code 32 runs the fast corners' replica about 30% past its target, so Cr rose beyond 1.4 V.

Fix: the pair deck sweeps the output from 0 to 1.7 V, the lowest supply, in 25 mV steps. A ramp that still leaves the table stops the model with that message, because the copy's current beyond the sweep is not known. Runs: `signoff sim signoff/llanotune.toml model --corner ff_cold,ff_hot --samples 0 -j 2`, 25 Dec, before and after the change.
