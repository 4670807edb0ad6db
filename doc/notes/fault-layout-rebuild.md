# Planted fault not caught once the core was drawn

In the CI run of commit 096c73d the fault copies_unswapped patched cells/core.spice but the whole-circuit benches ran the extracted layout, which was drawn before the patch, so main_typical stayed at 9.80 MHz and the fault was reported as not caught.

The fault now has `build = "python3 layout/core.py"`, which draws the core again from the patched netlist, so LVS still matches and the extraction carries the slip. A faults-only run on commit e0cc133 then gave 14.74 MHz at tt under the fault, against 9.6 to 10.4 MHz.
