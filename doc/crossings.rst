.. ----------------------------------------------------------------------------
.. crossings.rst    block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

=============================================
Block benches at the crossings of the ranges
=============================================

1 Crossings
===========

The locked corners pair slow devices with high passives and fast devices
with low passives, and put fast devices at 1.9 V only. The crossings
configuration runs the shortest bench of each block at the four corners in
the following table, which pair the other ends of the specification's ranges
(supply 1.7 to 1.9 V, -40 to 85 C).

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 14 32

   * - Corner
     - Devices
     - vdd
     - temp
     - res, cap
     - Crossing
   * - ss_cold_rc_typ
     - ss
     - 1.7 V
     - -40 C
     - typical
     - slow and cold at low supply, with typical passives
   * - ff_hot_1v7
     - ff
     - 1.7 V
     - 85 C
     - low
     - fast and hot at low supply
   * - ss_hot_rc_low
     - ss
     - 1.7 V
     - 85 C
     - low
     - slowest mirrors against the shortest Rz*C lead, least leg headroom
   * - ff_cold_rc_high
     - ff
     - 1.9 V
     - -40 C
     - high
     - fastest mirrors and lowest codes against the longest Rz*C lead

The benches are span, leg, stability, comp (with no mismatch samples), replica
and ota. The rows restate the specification's limits that these benches carry
and the project's own rows, and reported rows give the OTA delays at code 32.
The comparator offset has no samples here, so the
row holds the systematic offset to the specification's 2 mV on either side.
``make crossings`` runs the configuration. It is not part of CI.

2 Whole loop at every crossing
==============================

crossings/loop.toml runs the loop bench on the extracted core with typical,
slow and fast transistors, each with the passives that the locked corners give
it, at every crossing of 1.7, 1.8 and 1.9 V with −40, 27 and 85 °C, and holds
the calibrated f0 and Q to the specification's limits. ``make loop-crossings``
runs it outside CI. The results below come from one run on 26 December 2026,

``signoff run crossings/loop.toml -j 6``

on the circuit of commit 7aec497, which took 1493 s of spec time and ended in
SIGNOFF PASS. f0 and Q are the pole pair, read again from each run's AC file
by meas/loop.py of commit 7f4a63a, which gives the values that the run
printed. Each run simulates the core as the netlist of ``make extracted``
(its cells.spice names it "core, extracted by the project"), though the run's
table labels the rows as met on the schematic. The DAC, comparator, logic
interface and kit cells are schematics.

The following table gives the code in use, f0 in MHz and Q at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 16 14 23 23 23

   * - Transistors
     - Temperature
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - typical
     - -40 °C
     - 30, 10.043, 0.992
     - 29, 10.001, 0.987
     - 29, 10.128, 0.980
   * - typical
     - 27 °C
     - 29, 9.936, 0.985
     - 28, 9.847, 0.980
     - 28, 9.920, 0.976
   * - typical
     - 85 °C
     - 29, 9.912, 0.989
     - 28, 9.820, 0.985
     - 28, 9.883, 0.981
   * - slow, high passives
     - -40 °C
     - 44, 9.997, 0.940
     - 43, 9.940, 0.931
     - 42, 9.876, 0.923
   * - slow, high passives
     - 27 °C
     - 44, 9.930, 0.949
     - 43, 9.883, 0.943
     - 42, 9.832, 0.936
   * - slow, high passives
     - 85 °C
     - 46, 9.997, 0.955
     - 43, 9.788, 0.948
     - 43, 9.851, 0.941
   * - fast, low passives
     - -40 °C
     - 20, 10.190, 1.020
     - 19, 10.016, 1.014
     - 19, 10.110, 1.008
   * - fast, low passives
     - 27 °C
     - 19, 9.964, 1.013
     - 19, 10.042, 1.009
     - 19, 10.114, 1.005
   * - fast, low passives
     - 85 °C
     - 19, 9.981, 1.060
     - 19, 10.052, 1.056
     - 19, 10.115, 1.053

f0 lies between 9.788 MHz (slow, 85 °C, 1.8 V) and 10.190 MHz (fast, −40 °C,
1.7 V), 0.19 and 0.21 MHz inside the limits, and Q between 0.923 and 1.060. With
slow transistors the code in use falls by one or two from 1.7 to 1.9 V, and
at 85 °C it is 43 at 1.8 V where 1.7 V gives 46, which puts that crossing
lowest. The fast transistors stay at code 19 except at −40 °C and 1.7 V.

3 Block benches on the present cells
====================================

The results below come from one run on 25 December 2026 at 07:41 UTC on the
cells of commit f13827e (the folded matched OTA, the steered fast cell, the
tracking phase leads and the core of 21 MIM units a capacitor),

``signoff run crossings/crossings.toml -j 3``

which took 124 s of spec time and ended in SIGNOFF FAIL on gm_span_high and
on replica_tracking. The core was simulated as its schematic (transistor
netlists with junction areas, no wire loads), since the crossings
configuration gives it no layout key. Nothing here is extracted.

4 Rows on the present cells
===========================

The following table gives each row at each crossing. A row is met unless it
is marked missed.

.. list-table::
   :header-rows: 1
   :widths: 24 16 15 15 15 15

   * - Row
     - Limit
     - ss_cold_rc_typ
     - ff_hot_1v7
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - gm_span_low
     - at most 0.65
     - 0.198
     - 0.229
     - 0.218
     - 0.214
   * - gm_span_high
     - at least 1.35
     - 1.472
     - 1.336 (missed)
     - 1.374
     - 1.424
   * - loop_stability (deg)
     - at least 60
     - 76.3
     - 69.6
     - 74.5
     - 74.1
   * - comparator_offset (mV)
     - -2 to 2
     - 0.00
     - 0.10
     - 0.05
     - 0.05
   * - comparator_weight
     - 0.95 to 1.05
     - 1.00
     - 0.98
     - 0.99
     - 0.98
   * - leg_output_resistance (Mohm)
     - at least 5
     - 1.37 (missed)
     - 0.17 (missed)
     - 0.37 (missed)
     - 1.51 (missed)
   * - replica_tracking (%)
     - -0.4 to 0.4
     - -4.26 (missed)
     - no fit (missed)
     - -4.20 (missed)
     - -0.95 (missed)
   * - code reached by the replica bench
     - reported
     - 26
     - 14
     - 18
     - 25
   * - tau1, code 32 (ns)
     - reported
     - 1.76
     - 1.65
     - 1.77
     - 1.48
   * - tau3, code 32 (ns)
     - reported
     - 2.20
     - 2.15
     - 2.27
     - 1.89
   * - tau2 at Q of 1, code 32 (ns)
     - reported
     - 1.30
     - 1.81
     - 1.45
     - 1.66

At ff_hot_1v7 the replica bench reaches code 14, where the mirror lines are
slow enough to put another root of the low-pass ratio at 27.8 MHz, within
three times the pair at 9.6 MHz, so the fit stops. The same crossing leaves
gm(63)/gm(32) at 1.336, because the fold cascode of the folded output has the
least room at 1.7 V with the fast devices' high current at code 63. Both are
listed under corner_crossings in signoff/pending. The tracking offset of
about -4% at the slow crossings is the fixed part that the calibration input
takes up at the locked corners; its spread (-0.95 to -4.26%) is larger than
at the locked corners because these crossings pair slow devices with typical
or low passives.

5 First light
=============

The results below come from one run on 25 December 2026 at 06:13 UTC,

``signoff run CONFIG -j 2 --out build/ota/crossings_head``

which took 153 s on 2 processes and ended in SIGNOFF FAIL on gm_span_high.
The cells were being redesigned at the time of the run, so CONFIG was the
crossings configuration with its cells, cell list and benches taken from the
committed tree at bed7360 (the first-light schematic, with the biquad and
replica cells), and with the ota testbench's instance lines written for those
cells. That tree's replica bench has no core, so the replica_tracking row was
left out and was not run. Every figure comes from the schematic (transistor
netlists with junction areas and estimated wire loads). Nothing is drawn or
extracted.

5.1 Rows
--------

The following table gives each row at each crossing. A row is met unless it is
marked missed. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 24 16 15 15 15 15

   * - Row
     - Limit
     - ss_cold_rc_typ
     - ff_hot_1v7
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - gm_span_low
     - at most 0.65
     - 0.391
     - 0.427
     - 0.413
     - 0.413
   * - gm_span_high
     - at least 1.35
     - 1.424
     - 1.347 (missed)
     - 1.365
     - 1.396
   * - loop_stability (deg)
     - at least 60
     - 89.9
     - 63.8
     - 75.1
     - 79.8
   * - comparator_offset (mV)
     - -2 to 2
     - 0.05
     - 0.15
     - 0.05
     - 0.05
   * - comparator_weight
     - 0.95 to 1.05
     - 1.00
     - 0.98
     - 0.99
     - 0.97
   * - replica_tracking (%)
     - -0.4 to 0.4
     - not run
     - not run
     - not run
     - not run
   * - leg_output_resistance (Mohm, stretch)
     - at least 5
     - 1.13 (missed)
     - 0.135 (missed)
     - 0.201 (missed)
     - 3.64 (missed)
   * - replica_zero_input (mV, stretch)
     - -6 to 6
     - 34.0 (missed)
     - 85.2 (missed)
     - 61.4 (missed)
     - 33.3 (missed)

The reported rows give the effective delays of the ota testbench at code 32 in
the following table, in ns.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_cold_rc_typ
     - ff_hot_1v7
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - tau1_code32_ns
     - 1.03
     - 1.44
     - 1.16
     - 1.04
   * - tau3_code32_ns
     - 1.27
     - 1.75
     - 1.45
     - 1.31
   * - tau2_q0_code32_ns
     - 2.84
     - 4.90
     - 3.38
     - 3.69
   * - tau2_q1_code32_ns
     - 1.37
     - 3.90
     - 2.65
     - 2.35
   * - tau2_q2_code32_ns
     - 0.69
     - 3.28
     - 2.25
     - 1.80
   * - tau2_q3_code32_ns
     - 0.88
     - 3.23
     - 1.99
     - 1.50

5.2 Other figures
-----------------

The benches print more figures than their rows judge. The following table
gives those that show how far each block is from its limits.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_cold_rc_typ
     - ff_hot_1v7
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - span tail margin at code 63 (V)
     - 0.231
     - 0.227
     - 0.204
     - 0.256
   * - span gm at code 32 (uS)
     - 78.4
     - 86.3
     - 77.8
     - 91.6
   * - follower phase margin (deg)
     - 89.9
     - 63.8
     - 75.1
     - 79.8
   * - damping phase margin (deg)
     - 98.0
     - 78.9
     - 84.4
     - 88.2
   * - comparator tail Vds (mV)
     - 148
     - 228
     - 194
     - 183
   * - comparator delay (ns)
     - 5.55
     - 2.61
     - 3.63
     - 3.98
   * - replica reading at code 36 (MHz)
     - 10.19
     - 12.56
     - 11.62
     - 10.94

5.3 Findings
------------

gm_span_high misses at ff_hot_1v7 by 0.003. At code 63 the positive leg of
the span bench, held at 1.3 V, reads 113 uS against 119 uS for the negative
leg, while the two agree within 0.5% in a span run at the locked ff_hot
(1.9 V, 1.366) on the same tree. The tail margin is 0.227 V at both
supplies, so the loss is in the PMOS half of the leg, whose headroom the leg
row also shows. The crossing stays a row of this configuration, and the miss
must be mended or listed. The follower loop keeps 3.8 deg of phase margin
above its limit at the same crossing. Both stretch rows miss at every
crossing, as they do at the locked corners, and are worst at ff_hot_1v7
(0.135 Mohm, 85.2 mV).

The OTA2 delay at code 32 moves with q_sel by 1.4 to 2.2 ns over the
crossings, far beyond the 0.12 ns that the excess-phase budget allows
(Llanotune architecture, section 5.1), so one Rz1 cannot match every Q
setting. These figures belong to the first-light cells; the present cells
are in sections 2 and 3.
