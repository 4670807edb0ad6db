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
     - ``|lp|/|bp|`` at f0 cannot see OTA delay: 1 ns in each integrator gives a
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

3 Findings of the review of first light and of the revised plan
================================================================

The landed first light was run at held-back cases, and the revised plan was
reviewed once more. Each finding below names its failing case, its severity,
the fix in the design and the run that covers it. Figures of the covers are
those of the CI run named in the README, and the rows still missed are listed
in signoff/pending with their best figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R16
     - One poly Rz left excess phase: f0 9.87 MHz at the Q setting of 1 and
       9.53 MHz at the setting of 2 (tt, code 27), Q 1.17 at ff_hot.
     - serious
     - Separate leads for C1 and C2, each a pfet_01v8_lvt in triode gated
       from a diode at vcm at a quarter of a side current, so the lead
       follows the mirror delays over code and corner; OTA2's unselected
       diode units keep their gates on the line and steer their current to
       vss, so the line load does not move with q_sel.
     - ``qspread`` bench (project row f0_q_spread, codes 16 and 48, every
       setting and corner), ``ota`` bench (tau2 at every setting), Q and f0
       rows.
   * - R17
     - The replica's reading moved with the corner (+0.3% at tt to +8.6% at
       ff_hot at code 32), and a Cr trim centres one corner only.
     - serious
     - Cr and Cr2 equal C1 in units, the replica OTAs are twins of OTA1 and
       OTA3, the switches are lvt, the replica range sits at 0.6 to 1.2 V,
       and the fixed part of the error is taken up by the calibration input.
     - ``replica`` bench: the core's fitted f0 against the replica's reading
       at the code reached, both in one run (project row replica_tracking,
       every corner).
   * - R18
     - Mirror mismatch: 8.70 to 10.67 MHz over 30 samples, pfet_01v8_lvt
       mirrors of W*L near 1 um2.
     - serious
     - Matched OTA folded onto one nfet_01v8 mirror with no PMOS ratio in
       its gain; tails of W*L 48 um2 a unit.
     - f0_calibrated with six samples at every corner; ``replica`` bench
       with samples.
   * - R19
     - Noise 2.4 to 2.9 times the limit, one OTA3 pair device 18 nA of 53 nA.
     - serious
     - Per-source table kept; the fold sources and the class-A taps add to
       it, which the order of priority accepts (f0 first).
     - ``noise`` bench with the per-source table; dynamic_range row, listed.
   * - R20
     - THD 2.45% at ff_cold, code 17, 3.4 uA a side.
     - serious
     - Base leg of 5 LSB with a larger LSB, so the lowest code reached
       carries near 6 uA a side.
     - ``thd`` bench at every corner.
   * - R21
     - The f0 and Q fit fails at Q = 0.5 (rms residual 2.04%).
     - serious
     - 1/H fitted as the pair times a correction factor in one linear step,
       f0 and Q from the two roots nearest the origin, with checks that
       reject a lone real root below the pair and any root within three
       times it.
     - tests/test_acfit.py at Q = 0.5 and 2 with known delays and three
       cases that must fail; ``qspread`` bench at every setting.
   * - R22
     - Project rows for R1 and R4 gated nothing.
     - moderate
     - replica_tracking and leg_output_resistance are binding; the zero-input
       figure stays printed with its reason (charge sharing at the swap).
     - ``replica`` and ``leg`` benches.
   * - R23
     - Notch 22 dB deep and ``|ap|`` of 1.10 at f0.
     - moderate
     - Follows R16 and the tap fix, under which lp and hp match in gain and
       delay.
     - ``loop`` bench (allpass_phase); filter responses in the datasheet.
   * - R24
     - Run time: one loop run 306 s, CI 36 to 40 minutes.
     - moderate
     - Targets of the plan; figures in the closing note.
     - Wall and CPU time of .ci/run.
   * - R25
     - Crossings not run.
     - moderate
     - ``make crossings`` with its own configuration.
     - Crossings document, with every block's figures.
   * - R26
     - Matching, speed and noise cannot all be bought by sizing.
     - serious
     - Matched devices are nfet_01v8, the cell that sets f0 has two gates on
       its mirror line, and the fast cell that sets only Q is small.
     - ``ota`` bench (tau1, tau3), f0_calibrated with samples.
   * - R27
     - The noise target is below the floor of the first plan.
     - serious
     - Order of priority: f0, then Q and THD, then dynamic range.
     - dynamic_range row, listed with its best figure and attempts.
   * - R28
     - The steering rule broke the span at a base of 18 LSB.
     - serious
     - Base of 5 LSB, pair at gm/ID near 14.
     - ``span`` bench at every corner.
   * - R29
     - vcm at 1.0 V starves the PMOS half of the legs at 1.7 V.
     - serious
     - vcm kept at 1.0 V with the replica range at 0.6 to 1.2 V, fold
       sources and vcp sized for 1.7 V at ss_hot and code 63, comparator
       weight checked at the new levels.
     - ``leg`` bench (vcm +- 0.15 V and the replica range), ``span`` bench,
       comparator_weight row.
   * - R30
     - The Q formula lacked its denominator.
     - moderate
     - Full first-order form used in the design notes.
     - Q row at every corner.
   * - R31
     - A triode lead gated from the mirror line is off.
     - moderate
     - The leads have their own diode referred to vcm.
     - Q and f0 rows; ``replica`` bench.
   * - R32
     - Compression nearly filled the replica budget.
     - moderate
     - The compression enters the replica's reading, which is compared with
       the core's fitted f0 at the code reached.
     - ``replica`` bench.
   * - R33
     - The f0 budget had no room for the other Q settings.
     - moderate
     - f0 and Q rows at the setting of 1, the others held by f0_q_spread.
     - ``qspread`` bench.
   * - R34
     - The Q-spread bench ran at one code.
     - moderate
     - Codes 16 and 48.
     - ``qspread`` bench.
   * - R35
     - Ten settle clocks are shorter than the DAC line's 243 ns.
     - moderate
     - Ten kept while the loop converges; up to 15 fit within 4 us.
     - ``loop`` bench (cal_time_us and the code reached at every corner).

4 Findings of the review of the drawn core and of decisions D1 to D8
=====================================================================

The drawn core of commit 14cb8ad was measured on its extraction, and the plan's
decisions D1 to D8 were reviewed once more by reading. The findings below give
the state of this revision. A fix that is still open names the row of
signoff/pending that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R36
     - Dynamic range 29 to 34 dB; OTA3 with its class-A taps held about 40%
       of the noise power, the DAC lines 21% and the fast cells' NMOS
       mirrors 18% as flicker.
     - serious
     - The taps are replaced by balanced twin cells (D1): 34.3 dB at tt and
       32.5 dB at ss_hot. C of 0.886 pF (D3), flicker under 10% (D6) and the
       per-source budget remain open; the budget's floor is 40.3 dB at
       ss_hot, above the 22.3 nA that the row allows.
     - ``noise`` bench at tt and ss_hot with its block table;
       dynamic_range in signoff/pending.
   * - R37
     - Gain-setting pfet_01v8_lvt fingers of 0.875 um2 in every leg and
       fast-cell diode.
     - serious
     - Open. Two folded fast cells with pfet_01v8 and nfet_01v8 gain
       devices were built and measured, and neither was taken in: the first
       had an OTA2 delay of 3.6 ns (note on the attempt for C of 0.886 pF);
       the second, with lines one and a half copies wide, held the delay at
       1.47 ns, flat within 0.01 ns over the Q settings, and put every copy's
       own pole at 97 MHz or above, but on the drawn core the loop's fit
       found a root near 22 MHz at every corner, which the schematic does
       not show (note on the attempt on the fast cell with lines faster
       than their copies).
     - f0_calibrated on every sample, in signoff/pending.
   * - R38
     - Slow output copies: the lp copy's own pole near 25 MHz.
     - serious
     - The lp and hp taps are gone; lp is a matched cell's folded output.
       The fast cells' own copies are unchanged, and D4 with its copy_pole
       row waits for the fast cell that meets D2.
     - ``loop`` bench (Q 0.95 to 1.07, all-pass phase); copy bench of the
       next fast cell.
   * - R39
     - 11 of 30 samples and the Q setting of 0.71 gave no fitted pair.
     - serious
     - The fit is unchanged. The circuit's fix follows R37 and R38.
     - f0_calibrated with a value on every sample.
   * - R40
     - The replica does not track the drawn core: -3.6 to +3.8%.
     - serious
     - Open until the core is drawn by a short placement script with the
       replica beside its twins.
     - ``replica`` bench; replica_tracking in signoff/pending.
   * - R41
     - The layout is a general placer and router of 1,728 lines.
     - moderate
     - Open, with R40.
     - DRC, LVS and replica_tracking on the new drawing.
   * - R42
     - CI took 46 minutes and 266 CPU-minutes.
     - moderate
     - Open. The lead-sink fault still reruns the model bench at every
       corner.
     - ci_time in signoff/pending.
   * - R43
     - Bench conditions typed in nine files, qspread.sp at 29.8 mV.
     - moderate
     - One include, benches/include/conditions.inc, read by every deck and
       by the model.
     - Every bench; the model's test of the include.
   * - R44
     - Input impedance near 9.4 kOhm, not stated.
     - moderate
     - ``zin`` bench: 8.6 kOhm up to 1 MHz and 8.4 kOhm at 10 MHz at tt
       (code 26 held).
     - ``zin`` bench.
   * - R45
     - make picture fails.
     - moderate
     - Open, with the new drawing.
     - ``make picture``.
   * - R46
     - vcm stayed at 1.0 V and the legs miss 5 MOhm at ss_hot.
     - moderate
     - vcm stays at 1.0 V: the lvt pair of the matched cell at ss_hot and
       code 63 needs 0.85 V of Vgs, which leaves its tail no room at a vcm
       of 0.85 V, and the fold output gained nothing there (2.05 against
       2.09 MOhm). The legs' output resistance stays open.
     - ``leg`` and ``span`` benches; leg_output_resistance in
       signoff/pending.
   * - R47
     - The noise floor left out the mirrors that D1 keeps.
     - serious
     - The budget counts every device between each pair and lp: 34.0 nA at
       ss_hot, 40.3 dB, against 22.3 nA. The dynamic range row stays
       pending with its best figure.
     - Budget's noise table against the ``noise`` bench.
   * - R48
     - D1 against the folded cell of OTA3.
     - serious
     - lp and hp are matched cells of their own on v2, with their inputs
       swapped for hp.
     - ``thd`` bench: 0.13 to 0.65% at the five corners.
   * - R49
     - D2, D4 and D6 together at the lowest code.
     - serious
     - Matching and speed by role, as the budget sets them. Open with R37.
     - f0_calibrated, copy bench of the next fast cell.
   * - R50
     - The plan's fit text was stale.
     - serious
     - f0 and Q are the pole pair that lp, bp and hp share against the
       current into iin, by vector fitting at the lowest order that fits.
     - meas/acfit.py and its tests.
   * - R51
     - OTA2's Q setting moves f0 through the diode's width.
     - serious
     - Open. The second folded fast cell held tau2 within 0.01 ns over the
       settings at codes 16 to 48 at every corner, and was not taken in
       (R37).
     - ``qspread`` bench; f0_q_spread in signoff/pending.
   * - R52
     - Twenty integration clocks do not fit with 13 settle clocks.
     - moderate
     - 16 integration clocks stay.
     - ``loop`` bench, calibration_time.
   * - R53
     - A smaller C raises the legs' share of 1/Q.
     - moderate
     - The leg output resistance row stays binding; C stays at 1.69 pF in
       this revision.
     - leg_output_resistance in signoff/pending.
   * - R54
     - The replica's copies lag at the swap.
     - moderate
     - Measured and not dumped: the lag takes 2.1 to 3.8% off the ramps over
       the crossings, most at 1.7 V with slow transistors, and without it
       the spread of the replica's error over the crossings grows.
     - ``replica`` bench, swap_lag_pct; replica_tracking in signoff/pending.
   * - R55
     - OTAs referenced vcm, into which the loads return their current, so
       its source impedance sat inside the loop (f0 +3.5% at 100 Ω).
     - serious
     - OTAs take vcmi, fed from vcm through a triode PMOS onto 3.8 pF.
     - Rows f0_vcm_stiff, q_vcm_stiff, f0_loads_to_vcm, q_loads_to_vcm.
   * - R56
     - The port tables promised Q of 0.5, 0.71, 1 and 2 from q_sel; only 10
       is held to a Q, and 00 and 01 miss theirs.
     - moderate
     - Port tables narrowed to what the runs show.
     - Datasheet section 6 fits; f0_q_spread in signoff/pending.
   * - R57
     - The comparator's kick on its sampled inputs sets a threshold of 0.3
       to 5.3 mV on the replica's sum, so codes at ss_hot and ff_hot rest
       on under 1 mV.
     - moderate
     - Measured and taken into the model; the circuit is unchanged.
     - Model decks ramps and sampled; f0_calibrated in signoff/pending.
   * - R58
     - Slow transistors at 1.9 V calibrated to 9.49 MHz: the fit read 1%
       high, and OTA2's delay lifts f0 at low codes.
     - moderate
     - Pole-pair reading; found code raised by one per six above 18.
     - Rows f0_slow_*; loop crossings.
