.. ----------------------------------------------------------------------------
.. budget.rst    noise, mismatch, delay and headroom budgets of the cells
.. ----------------------------------------------------------------------------

=======================================
Llanotune budgets of the balanced cells
=======================================

1 Design point
==============

The budgets below were set before the balanced cells were simulated, from the
gm/ID tables of tools/gmid.py (``make gmid``, and ``tools/gmid.py --corner ss
--temp 85`` for the hot slow corner; nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
pfet_01v8_lvt at L of 0.5, 1, 2 and 4 um, Vds of 0.5 V). Each hand number is
followed by the measured figure once a run gives it, with the run named. A
dash means that no run has given the figure yet.

The following table gives the design point that every budget assumes.

====================================  ==============  =================================================
Quantity                              Value           Reason
====================================  ==============  =================================================
C1, C2, Cr, Cr2                       0.886 pF        11 MIM units of 6.2 um square, one array (D3)
Node capacitance of v1 and v2         0.97 pF         C plus about 0.08 pF of leads, gates and wiring
Pair transconductance G at f0         61 uS           2 pi 10 MHz times 0.97 pF
Side current, calibrated, tt          10 uA           5 uA peak steers a quarter of a side
Side current, calibrated, ss_hot      12 uA           PTAT bias and the higher code reached
Side current, lowest code reached     6 uA            5 uA peak steers at most 40% of a side
Fold source current                   1.5 side        fold branch keeps half a side
====================================  ==============  =================================================

2 Noise at ss_hot
=================

Dynamic range of 44 dB at 3.54 uA rms input allows 22.3 nA rms of
input-referred noise from 1 kHz to 20 MHz. Each device adds 4kT·γ·gm of output
noise current density, integrated over 20 MHz at 85 °C (4kT·B = 3.96e-13 A²/S),
and is referred to the input with the weight of the node where it enters
(Llanotune architecture, section 5.4): 1 at v1, 2.33 at v2 (the mean of
k² + (f/f0)² up to 2·f0 at k = 1) and 2.87 for the lp cell's own devices (the
mean of the inverse squared low-pass magnitude). The lp cell is a twin of
OTA3 with its inputs swapped, so OTA3 enters at v1 alone. γ is 0.75 for a degenerated pair and 0.85 for a
mirror device in strong inversion.

The following table gives the budget per source with every device between each
pair and lp counted. Tail and DAC line noise is common to both sides of a
balanced output and cancels at the pin, so it is left out.

=========================================  =====  =====  ======  ======  ======  ========  ========
Source                                     Count  gm/ID  I (uA)  gm      Weight  nA, hand  measured
=========================================  =====  =====  ======  ======  ======  ========  ========
OTA_in pair                                2      \      12      61 uS   1       6.0       \-
OTA_in diode lines and feeders             4      6      12      72 uS   1       9.8       \-
OTA_in feedback copy                       2      6      12      72 uS   1       7.0       \-
OTA_in copy into v1                        2      6      12      72 uS   1       7.0       \-
OTA2 pair                                  2      \      12      61 uS   1       6.0       \-
OTA2 diode lines and feeders               4      6      12      72 uS   1       9.8       \-
OTA2 copy into v1                          2      6      12      72 uS   1       7.0       \-
OTA1 pair                                  2      \      12      61 uS   2.33    9.2       \-
OTA1 fold sources                          2      5      18      90 uS   2.33    11.9      \-
OTA1 output mirror                         2      6      6       36 uS   2.33    7.5       \-
OTA3 pair                                  2      \      12      61 uS   1       6.0       \-
OTA3 fold sources                          2      5      18      90 uS   1       7.8       \-
OTA3 output mirror                         2      6      6       36 uS   1       4.9       \-
lp cell pair                               2      \      12      61 uS   2.87    10.2      \-
lp cell fold sources                       2      5      18      90 uS   2.87    13.2      \-
lp cell output mirror                      2      6      6       36 uS   2.87    8.3       \-
Total                                                                            34.0      \-
=========================================  =====  =====  ======  ======  ======  ========  ========

The pairs alone add to 17.3 nA (46.2 dB). The mirrors that D1 keeps bring the
total to 34.0 nA, a dynamic range of 40.3 dB at ss_hot, 3.7 dB short of the
row. That is the floor of this topology at the side currents that THD needs,
and it is above 22.3 nA. The sources that weigh most are the fold sources of
the lp cell and OTA1 and the diode lines of the fast cells. The levers that
remain are fold sources at a lower gm/ID (each step of gm/ID from 5 to 4 takes
about 1 nA off the total), fewer devices between each pair and the pin, and a
side current at ss_hot closer to the 6 uA that THD allows, which a DAC whose
ss corners calibrate lower in code would give. Parasitic poles raise every
weight, and so the measured total is expected above the hand number.

3 Mismatch per gain-setting device
==================================

After calibration f0 follows the core's gm over the replica's, so an error
enters through the gm of OTA1 and OTA3 (half each) and of the two replica
OTAs (half each). With four cells of equal spread σ(f0) equals the sigma of
one cell's gm. The random budget of 1.9% at three sigma for gm and C, with the
comparator's 0.24% sigma in quadrature, leaves 0.58% sigma for a cell. The
comparator's kick on its sampled inputs adds a systematic threshold on the
replica's sum of 0.3 to 5.3 mV over the corners (model's sampled deck, scratch
runs on the extracted core, 26 December), about 0.1% of f0 per millivolt,
which the random budget leaves out. OTA2's delay adds a systematic term that
the replica cannot see, k·ω0·(τ2 − τz1)/2, which the model bench puts at
+0.8% of f0 at ss_cold (code 41) and +6.0% at ff_cold (code 19) on the
circuit of commit e2fb136 (``signoff sim`` at those corners, 26 December),
before the logic's raise of the code (datasheet, section 5). After it the
loop's calibrated f0 spans 9.79 to 10.19 MHz over the 27 crossings of
supply, temperature and transistors without mismatch (loop crossings run
named in the document on the crossings, extracted core).

The following table gives the budget per gain-setting device of the matched
cell. σ(I) is (gm/ID)·AVT/√(W·L), and a device's share of the cell's gm follows
from where it sits.

===================================  ==============  =====  ======  ==========  ========  ========
Device                               Device          gm/ID  W·L     σ(I)        σ(gm),    measured
                                                            (um2)   per device  hand
===================================  ==============  =====  ======  ==========  ========  ========
Tail, two units                      nfet_01v8       9      96      0.31%       0.18%     \-
Output mirror, diode and copy        nfet_01v8       6      28      0.39%       0.28%     \-
Pair                                 nfet_01v8_lvt   10     12      offset      0.1%      \-
Degeneration, two resistors          res_high_po     \      \       \           0.2%      \-
Cell                                                                            0.40%     \-
===================================  ==============  =====  ======  ==========  ========  ========

The output mirror carries side a's signal alone, so its ratio error moves the
cell's gm by half of it. A pair offset moves the side currents, not the
differential gm, to first order. The kit's mismatch model gives the MIM
capacitor no spread, so C1 against Cr is not in the samples and is held by
drawing both from one array.

Q follows k times the ratio of OTA2's gm to OTA1's and OTA3's. The damping
copy of OTA2 into v1 sets k, so its gain at a sigma near 2% and OTA2's tail
at the matched cell's 0.2% give σ(Q) near 2.1%, within the 3% that a ±10% row
at three sigma allows. The other pin copies match to about 3%, because their
gains move the sums and the all-pass depth, not f0 or Q.

4 Delay per copy
================

Each pin copy's own pole must sit at or above 5·f0 (50 MHz) at the lowest
code reached at every corner (D4). A line of N equal gates at the diode's
current density has its pole near fT/N, less the share of junctions and
wiring. The following table gives the hand numbers at the lowest code
reached (6 uA a side at the ff corners, 85 °C).

=============================  ==========  =====  ========  ======  ==========  ========
Line                           Device      gm/ID  fT        Gates   Pole, hand  measured
=============================  ==========  =====  ========  ======  ==========  ========
OTA_in side lines              pfet_01v8   12     700 MHz   6       60 MHz      \-
OTA2 side lines                pfet_01v8   12     700 MHz   7       50 MHz      \-
NMOS copy lines                nfet_01v8   12     1.0 GHz   6       85 MHz      \-
Matched output mirror          nfet_01v8   6      140 MHz   2       35 MHz      \-
=============================  ==========  =====  ========  ======  ==========  ========

The matched cell's mirror is held by the delay limits of the architecture's
section 5.1 rather than by the 50 MHz bar, because its matching needs the
area: a pole near 35 MHz gives about 1.5 ns of effective delay for side a,
whose half of the signal counts, so τ1 + τ3 stays near 3 ns.

5 Headroom at 1.7 V
===================

Every stacked branch is checked at 1.7 V at ss_cold (thresholds highest) and
ss_hot (the highest code reached). The following table gives the stacks with
the levels from the gm/ID tables at ss_cold.

=================================  ==============================================  ==========  ========
Branch                             Stack                                           Room, hand  measured
=================================  ==============================================  ==========  ========
Pair and tail                      vcm − Vgs lvt (0.74 V) − I·Rs (0.06 V) − tail   0.20 V      \-
Fold source and cascode            vdd − out − Vdsat source − Vdsat cascode        0.25 V      \-
Output mirror at 0.6 V             out − Vdsat cascode − Vdsat mirror              0.20 V      \-
Leg PMOS half at vcm + 0.15 V      vdd − out − Vdsat copy − Vdsat cascode          0.15 V      \-
pfet_01v8 diode line               vdd − Vsg (1.43 V at gm/ID 6)                   0.27 V      \-
=================================  ==============================================  ==========  ========

The last row rules out a pfet_01v8 diode line straight on the drain of an
NMOS pair whose gates sit at vcm: at ss_cold the line sits 0.27 V above
ground. A fast cell with pfet_01v8 copies therefore folds its pair, or feeds
its PMOS lines from NMOS diodes. vcm stays at 1.0 V, because the lvt pair's
tail has about 0.2 V at ss_cold there and would have none at 0.85 V.

6 Measured on this revision
===========================

This revision keeps C at 1.69 pF and the fast cells with lvt diode lines, and
takes in only the balanced lp and hp cells of D1, so the design point of
section 1 is not yet built and the hand numbers above stand without a
measured figure. The noise bench of the CI run of commit ed3593a (extracted
core, .noise at the calibrated code) gives the following shares of the input
noise power by block. Each device of the extracted core was assigned to its
block by the nets of its line in the reduced netlist.

======================================  ===========  ===========
Block                                   tt, code 26  ss_hot, 39
======================================  ===========  ===========
lp cell (twin of OTA3 on v2)            25.6%        26.4%
OTA1                                    17.9%        17.8%
OTA_in with its diode lines             14.3%        13.9%
OTA_in's legs                           13.6%        13.4%
OTA2 with its diode lines               11.2%        11.1%
OTA3                                    7.7%         7.3%
OTA2's legs                             6.9%         6.8%
DAC, leads and the rest                 under 1.5%   under 1.5%
Total input noise                       67.9 nA      83.9 nA
Flicker share                           29.8%        29.0%
======================================  ===========  ===========

Six nfet_01v8 mirror devices of W = 2 and L = 0.5 um in the fast cells carry
6.3 to 6.7% each at tt, 39% together, of which 28 points are flicker, nearly
all of the flicker share. D6 and the fast cell of D2 are meant to remove them. The lp cell's share against OTA3's (25.6 against
7.7%) follows the weights of section 2 (2.87 against 1).

7 OTA reference
===============

The OTAs take vcmi, which reaches vcm through a pfet_01v8_lvt of W = 0.42 um
and L = 6 um in triode onto 48 MIM units (3.8 pF). The following table gives
the hand numbers set before the reference was simulated, with the measured
figure beside each. The 100 Ω row is the loop bench with vcm through 1 mΩ
and 100 Ω at the five corners, and the gate row is f0 at a held code against
the same circuit with vcmi tied to vcm inside the core at tt, ss_hot and
ff_cold (AC with the code held through cal_bypass, extracted core, 26
December).

=====================================  ==================================  =================  =========================
Quantity                               Hand reasoning                      Hand number        Measured
=====================================  ==================================  =================  =========================
PMOS resistance                        L/(W·µCox·Vov), Vov near 0.5 V      about 0.8 Mohm     0.46 to 1.07 Mohm
Corner of vcm into vcmi                1/(2π·R·3.8 pF)                     about 50 kHz       39 to 91 kHz, by R
f0 moved by 100 Ω on vcm               2π·fcorner·C1·3·100 Ω               under 0.05%        0.07 to 0.08%, loop
f0 lowered by the pairs' gates         six gates of 25 fF at half swing    about 1%           0.75 to 1.1%, AC
Noise of the PMOS at the input         2π·fcorner·C1·√(4kTR), to 20 MHz    about 0.9 nA       0.85 nA tt, 0.84 ss_hot
=====================================  ==================================  =================  =========================

The resistance was read from an operating point of the device alone at each
corner, with 1 mV across it at 1.0 V. The noise is the PMOS's entry in the
.noise table of the noise bench at the calibrated code (runs of
tools/plot_noise.py named in doc/plots/noise.txt), under 0.02% of the input
noise power. The 100 Ω row leaves over a part that
the array does not filter, the lead-gate diode on vcm, whose gate line reaches
the leads' channels.
