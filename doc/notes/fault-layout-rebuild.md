# Planted fault not caught once the core was drawn

In the CI run of commit 096c73d the fault copies_unswapped patched cells/core.spice but the whole-circuit benches ran the extracted layout, which was drawn before the patch, so main_typical stayed at 9.80 MHz and the fault was reported as not caught.

The fault now has `build = "python3 layout/core.py"`, which draws the core again from the patched netlist, so LVS still matches and the extraction carries the slip. A faults-only run on commit e0cc133 then gave 14.74 MHz at tt under the fault, against 9.6 to 10.4 MHz.

In the CI run of commit 004c31b, on the cells with drawn fingers, the patched search railed at code 63 and the loop's f0 fit gave no value (a third root at 46.92 MHz within three times the pair at 15.66 MHz). signoff counts a row with no value as an error, not as a row that went from pass to fail, so the fault was reported as not caught. The CI run of commit c725efd aimed it at the replica bench's code, and there the core fit of the same bench gave no value at two ff corners under the fault, which again voided the row. The fault now fails a project row on a bench of its own, search (benches/search.sp), which runs the replica's trial search alone and fits nothing: the row replica_search_code asks the search to end off both rails (codes 1 to 62). Clean, the search reached code 26 at tt (and the replica bench 18 to 38 over the corners); on a copy with the patch applied and the core drawn again it reached code 63 at tt and at ff_cold, with a replica swing of 0.075 and 0.059 V against about 1.19 V.
