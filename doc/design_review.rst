.. ----------------------------------------------------------------------------
.. design_review.rst    findings against the plan and their cover
.. ----------------------------------------------------------------------------

=============================
Llanotune design review table
=============================

1 Findings of the plan review
=============================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below names its failing case, its
severity, the fix and the run in this project that covers it. Runs are named
by bench and corner as ``signoff sim`` and ``signoff run`` execute them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - Static imbalance of the two push-pull copies adds in both halves
       of the replica integration, 5 to 14% sigma in f0.
     - serious
     - Second capacitor Cr2 falling from vthr while Cr rises from vrst, both
       copies integrating all the time and swapping capacitors at the half.
     - ``replica`` bench prints the end difference at zero input
       (replica_offset_mv, stretch row replica_zero_input). It reads 36 mV at
       tt, dominated by the swap charge sharing and the copies' output
       conductance, which exist only at zero input, so the 6 mV bound of the
       plan is missed.
   * - R2
     - A linear DAC with a strong-inversion degenerated pair cannot reach
       gm(63)/gm(32) of 1.35.
     - serious
     - lvt pair at gm/ID near 15 with light degeneration, base leg of 14 LSB,
       PTAT master bias.
     - ``span`` bench at every corner (gm_low_ratio, gm_high_ratio), and the
       code printed by the ``loop`` bench.
   * - R3
     - The search truncated, and steps at low codes were 2 to 3.5%.
     - serious
     - Half-LSB leg off during trials and on after cal_done and in bypass
       (second review case 1 below), base leg of 14 LSB. Steps at the lowest
       codes reached (13 at ff_cold) are still above 2%.
     - ``logic`` bench against its model for all 64 targets, ``loop`` bench
       at ff_cold.
   * - R4
     - Leg output conductance lowers Q and raises f0, unseen by the replica.
     - serious
     - Wide-swing cascoded legs with L=1 cascodes and bias diodes sized to
       keep the mains saturated.
     - ``leg`` bench (leg_rout_mohm, stretch row leg_output_resistance) at
       every corner, Q row at every corner. The PMOS half leaves saturation
       near 1.3 V at code 63, so the worst point of the range reads about
       1 Mohm at tt. The Q row misses at ff_hot (1.14) and is listed.
   * - R5
     - The follower node and the bench source form a pole in front of every
       output, which biases peak-based f0 and Q.
     - serious
     - f0 and Q fitted from lp/(lp + bp + hp), which cancels the common pole,
       with the ratio and -3 dB figures printed beside them.
     - ``loop`` bench prints f0_mhz, q_bp, f0_ratio_mhz, q_ratio and q_3db;
       meas/acfit.py tests.
   * - R6
     - The noise budget left out the noise gain above f0 and the termination.
     - serious
     - Short-circuit lp current read through a noiseless termination.
     - ``noise`` bench at every corner, with the share of each block and of
       flicker noise printed from .noise. The row misses (36.5 dB at tt) and
       is listed.
   * - R7
     - Small mirrors mismatch by 1.5 to 2% each, 4 to 5.6% of f0 at three
       sigma.
     - serious
     - Matched cell for OTA1, OTA3 and the replica, phase-lead resistor for
       its delay.
     - f0 row with six samples at every corner. The mirrors are not yet sized
       for matching (8.88 to 10.75 MHz), so this row is listed.
   * - R8
     - Standard-threshold tail enters triode at the slow corners.
     - serious
     - lvt pair, tail Vdsat near 0.1 V.
     - ``span`` bench prints the tail Vds - Vdsat at codes 0, 32 and 63
       at every corner.
   * - R9
     - Charge sharing when a copy joins its capacitor.
     - moderate
     - Copies join one clock before the reset switches open.
     - ``logic`` bench checks the join clock; ``replica`` bench.
   * - R10
     - The NMOS half of each copy passes two mirror poles.
     - moderate
     - Q budget uses tau_P + tau_N/2; the fit of case 2 sees the real delay.
     - Q row at every corner.
   * - R11
     - AC and noise after a transient saw the sources at t = 0.
     - moderate
     - Every moving source has a dc value at its settled level.
     - ``loop`` and ``noise`` benches print the code that the AC analysis
       uses.
   * - R12
     - cal_bypass during a search corrupts the result.
     - moderate
     - cal_done stays low while cal_bypass is high; its falling edge starts a
       new search.
     - ``logic`` bench, bypass cut into a search at seven points.
   * - R13
     - Q = 0.5 doubles the f0 shift from OTA2 delay.
     - moderate
     - OTA2 uses the fast cell.
     - Not run yet at every q_sel setting; listed.
   * - R14
     - The DAC gate line cannot settle in 4 clocks.
     - moderate
     - 10 settle clocks, calibration in 165 clocks.
     - ``loop`` bench (cal_time_us) and the ``logic`` bench.
   * - R15
     - CI time.
     - moderate
     - Loop transient stops 0.2 us after cal_done.
     - Wall time of .ci/run, recorded in the closing note.

2 Cases of the second review
============================

The second review worked three cases through the plan. Each was checked by
the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - The half-LSB leg on during trials makes the search land 0.5 to 1.5
       steps low (ideal 18.4 ends at 17).
     - serious
     - Leg off during trials, on after cal_done and in bypass, through dig_if
       (half = cal_done OR cal_bypass).
     - ``logic`` bench: every target t ends at floor(t), so the running
       point floor(t) + 0.5 rounds; ``cosim_smoke`` at 23.4 and 23.6.
   * - 2
     - |lp|/|bp| at f0 cannot see OTA delay: 1 ns in each integrator gives a
       real Q of 1.14 while the ratio reads 1.00.
     - serious
     - f0 and Q fitted from the complex ratio lp/(lp + bp + hp) near f0 to a
       second-order denominator, with a numerator delay term.
     - meas/acfit.py tests with a known 1 ns delay (fit within 3% of the
       exact root, ratio more than 5% away); ``loop`` bench at tt reads the
       fitted Q beside q_ratio.
   * - 3
     - The two comparator pairs at 1.3 V and 0.7 V have unequal weights
       (about 4 to 1), so replica static current does not cancel.
     - serious
     - Equal tail currents held on and matched by a cascode on the 1.3 V
       tail, and the sampled inputs carry equal gate loads.
     - ``comp`` bench prints weight_ratio at every corner (0.97 to 1.00),
       held by the project's own row comparator_weight.
