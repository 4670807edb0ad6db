.. ----------------------------------------------------------------------------
.. ota-table.rst    OTA gm and effective delay at the five corners
.. ----------------------------------------------------------------------------

==============================
OTA transconductance and delay
==============================

1 Testbench
===========

The ota testbench builds the DAC from a PTAT master bias of 10 uA at 27 C and
places OTA1, OTA2 and OTA3 as they are wired in the core, each with every
output that it drives there. Every output is held at vcm (1.0 V) through a
zero-volt sense source. Each OTA in turn is driven differentially about vcm,
and the current of the path that sets the filter is read against the voltage
between its two inputs. That path is OTA1 into v2, OTA2 into v1 (the damping)
and OTA3 into v1.

gm is the real part of that transfer at 10 kHz. The effective delay tau is
the phase lag at 10 MHz over omega, with the sign of a negative path removed,
so it is the delay that the excess-phase budget uses (Llanotune architecture,
section 5.1). The half-LSB leg of the DAC is off, as during a trial of
the search, and ``--at half_on=1`` turns it on. An OTA whose gm is not
positive, whose phase at 10 kHz is not near zero, or whose AC analysis does
not end at 10 MHz stops the run with an error, so that no figure is printed
for it.

2 Figures
=========

The testbench prints the following figures. Their names and units are fixed,
because the model of errors and noise calls the testbench as it is.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Name
     - Unit
     - Meaning
   * - gm1_codeC_us, gm3_codeC_us
     - uS
     - gm of OTA1 into v2 and of OTA3 into v1 at code C (0, 16, 32, 48, 63)
   * - gm2_qS_codeC_us
     - uS
     - gm of OTA2 into v1 at q_sel setting S (0 to 3) and code C, which is
       k times the gm of its pair
   * - tau1_codeC_ns, tau3_codeC_ns
     - ns
     - effective delay of OTA1 and OTA3 at code C (16, 32, 48)
   * - tau2_qS_codeC_ns
     - ns
     - effective delay of OTA2 at q_sel setting S and code C (16, 32, 48)

The q_sel settings 0 to 3 (q_sel1 q_sel0 of 00, 01, 10 and 11) select a Q of
0.5, 0.71, 1 and 2. The unit lines of OTA2 are set as the logic interface
decodes them (sb = q_sel1, sc = not q_sel1 and q_sel0, sd = q_sel1 and
q_sel0, each with its complement).

3 Runs
======

The tables below come from the schematic (transistor netlists with junction
areas and the core's estimated wire loads on the gate lines). Nothing is
drawn or extracted. The runs were made on 25 December 2026 at 06:27 UTC, one
for each corner, by

``signoff sim CONFIG ota --corner C --samples 0 -j 1 --out build/ota/C``

with C in tt, ss_cold, ss_hot, ff_cold and ff_hot. CONFIG was a copy of the
sign-off configuration with the ota testbench added as a bench, and the
cells were the working schematic of that time, with the folded ota_core and
the ota_tap copies of OTA3, before they were committed. All five runs read
the same netlist (cells.spice of MD5 sum ceec0785). Each run took about 10 s
on one thread.

4 Transconductance
==================

The following table gives gm in uS at each corner. OTA1 and OTA3 are the same
cell on the same tail line, so their gm is equal.

   ================  =======  =======  =======  =======  =======
   Figure                 tt  ss_cold   ss_hot  ff_cold   ff_hot
   ================  =======  =======  =======  =======  =======
   gm1_code0_us         25.2     22.0     23.4     26.7     27.6
   gm1_code16_us        79.4     71.7     73.8     85.7     85.5
   gm1_code32_us       116.9    108.6    107.6    128.9    124.2
   gm1_code48_us       145.4    137.6    132.1    162.6    152.6
   gm1_code63_us       166.6    160.0    148.7    188.6    172.9
   gm3_code0_us         25.2     22.0     23.4     26.7     27.6
   gm3_code16_us        79.4     71.7     73.8     85.7     85.5
   gm3_code32_us       116.9    108.6    107.6    128.9    124.2
   gm3_code48_us       145.4    137.6    132.1    162.6    152.6
   gm3_code63_us       166.6    160.0    148.7    188.6    172.9
   gm2_q0_code0_us      43.3     38.5     42.8     40.9     43.2
   gm2_q0_code16_us    145.2    135.8    137.6    153.7    143.7
   gm2_q0_code32_us    216.7    208.1    201.2    236.1    211.7
   gm2_q0_code48_us    270.9    264.8    246.6    300.9    262.1
   gm2_q0_code63_us    311.2    308.2    276.5    351.0    298.6
   gm2_q1_code0_us      30.7     26.7     30.1     31.2     30.8
   gm2_q1_code16_us    104.4     95.7     98.9    112.5    105.6
   gm2_q1_code32_us    156.5    148.0    145.7    172.7    157.3
   gm2_q1_code48_us    196.1    189.3    179.7    219.8    196.1
   gm2_q1_code63_us    225.7    221.2    203.6    256.1    224.9
   gm2_q2_code0_us      23.8     20.6     22.7     24.5     23.8
   gm2_q2_code16_us     77.4     70.7     72.3     83.4     80.2
   gm2_q2_code32_us    114.6    107.7    105.6    126.5    119.2
   gm2_q2_code48_us    142.7    136.6    129.8    160.1    148.5
   gm2_q2_code63_us    163.7    158.9    147.3    185.9    170.3
   gm2_q3_code0_us      12.3     10.6     11.5     12.9     12.8
   gm2_q3_code16_us     39.2     35.8     36.3     42.6     43.5
   gm2_q3_code32_us     57.6     54.4     52.8     64.2     64.3
   gm2_q3_code48_us     71.5     68.9     65.2     80.9     79.7
   gm2_q3_code63_us     81.9     80.1     74.4     93.6     90.9
   ================  =======  =======  =======  =======  =======

5 Effective delay
=================

The following table gives tau in ns at each corner.

   =================  =======  =======  =======  =======  =======
   Figure                  tt  ss_cold   ss_hot  ff_cold   ff_hot
   =================  =======  =======  =======  =======  =======
   tau1_code16_ns        1.97     1.99     2.10     1.82     2.03
   tau1_code32_ns        1.47     1.44     1.64     1.31     1.53
   tau1_code48_ns        1.25     1.20     1.48     1.08     1.31
   tau3_code16_ns        3.76     3.75     3.95     3.53     3.91
   tau3_code32_ns        2.91     2.83     3.18     2.63     3.03
   tau3_code48_ns        2.49     2.39     2.84     2.19     2.61
   tau2_q0_code16_ns     3.39     2.94     2.95     4.20     3.83
   tau2_q0_code32_ns     2.33     2.06     2.11     2.68     2.58
   tau2_q0_code48_ns     1.84     1.65     1.71     2.04     2.03
   tau2_q1_code16_ns     2.09     1.89     2.01     2.25     2.48
   tau2_q1_code32_ns     1.50     1.36     1.49     1.56     1.81
   tau2_q1_code48_ns     1.24     1.11     1.25     1.26     1.50
   tau2_q2_code16_ns     1.64     1.53     1.68     1.66     2.21
   tau2_q2_code32_ns     1.20     1.09     1.28     1.17     1.71
   tau2_q2_code48_ns     1.02     0.90     1.11     0.96     1.47
   tau2_q3_code16_ns     1.46     1.36     1.76     1.28     2.84
   tau2_q3_code32_ns     1.13     0.92     1.51     0.90     2.19
   tau2_q3_code48_ns     1.04     0.73     1.46     0.76     1.88
   =================  =======  =======  =======  =======  =======

6 Against the budgets
=====================

The excess-phase budget (Llanotune architecture, section 5.1) asks for
tau1 + tau3 near 3 ns or less. At code 32 the sum is 4.38 ns at tt and spans
3.94 ns (ff_cold) to 4.81 ns (ss_hot). The same budget holds tau2 to within
0.06 ns of the lead of Rz1 at every Q setting, so tau2 may move by no more
than 0.12 ns with q_sel. At code 32 it moves by 1.20 ns at tt and by 0.83 to
1.78 ns over the corners. The ratio gm2/gm1 at a Q of 1, which sets 1/Q,
reads 0.94 at code 0 and 0.98 at code 63 at tt, and 0.86 to 0.99 over the
corners and codes, lowest at ff_hot and code 0.

Against its gm at q_sel 10, OTA2 reads 1.89, 1.37 and 0.50 at q_sel 00, 01
and 11 (tt, code 32), where the mirror ratio k gives 2, 1.41 and 0.5. Over
the corners and codes these ratios read 1.67 to 1.94, 1.27 to 1.39 and 0.50
to 0.54.
