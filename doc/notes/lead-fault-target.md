# The lead-sink fault left without a catch

The CI run of commit ed3593a failed on its planted fault lead_sink_minimum, which was aimed at model_agreement. With the lead-gate sink at 0.42 um the model left the loop by 2.27% at ss_hot, which fails the row there, but at tt the loop's own fit found no settled pair (f0 still moving after eight passes), the model bench stopped, and the row had no value at tt. signoff counts a row with a missing value as an error, not as a fail, so the fault was not caught. With the class-A taps of the earlier revision the loop at tt still fitted under the fault.

The model bench now prints its own figures before it runs the loop, and a loop without a fitted pair leaves only the comparison without a figure, which fails model_agreement at that corner. The fault is aimed at model_f0, which the model gives at every corner: under the fault it reads 9.41 MHz at tt, 9.14 MHz at ss_cold and 8.84 MHz at ss_hot against 9.6 MHz, and 9.63 to 10.22 MHz without it (`signoff run` of a configuration holding this fault alone, 26 December, and the CI run of commit ed3593a). The model bench still holds a loop run, so the fault is not yet aimed at a short bench.

With the OTAs on vcmi (note on the OTAs' reference inside the loop), model_f0 misses at ss_hot without the fault, because the model's search ends one code below the loop's there, so that row can no longer take the catch. The fault is aimed at main_typical instead: on the patched copy the loop bench reads 9.37 MHz and Q 0.80 at tt, and 9.29 and 9.12 MHz at ss_cold and ss_hot (`signoff sim` of the loop bench on a patched worktree, 26 December), and the CI run of commit 194a2fd caught it there. The fault now reruns one loop at tt in place of the model bench at five corners. The model still reads the fault, since its leads come from the extracted core, but no model row shows that while model_f0 misses; the pending list says so.

With the replica's sum and the comparator's threshold taken from block decks (note on the model's agreement), model_f0 holds at every corner again, so it could take the catch. The fault stays on main_typical, because a catch on a model row reruns the model bench at five corners, about 25 minutes each here, and CI is already over its time aim.
