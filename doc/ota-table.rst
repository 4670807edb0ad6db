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

Every figure below comes from the schematic (transistor netlists with junction
areas). The OTAs are not drawn as separate cells, so no figure here is
extracted. Each run is one corner of

``signoff sim signoff/llanotune.toml ota --corner C --samples 0 -j 1 --out build/ota/C``

with C in tt, ss_cold, ss_hot, ff_cold and ff_hot, about 10 s on one thread.
The first-light figures were run on 25 December 2026 on the cells of commit
bed7360, with the testbench wired to their ports. The present figures were run
on 25 December 2026 at 07:40 UTC on the cells of commit f13827e, whose ota_core
is the folded cell with one NMOS mirror, ota_core_fast has steered diode units,
and OTA3 carries its lp and hp taps.

OTA3 reads the same gm as OTA1 at every point of both sets, so it is not
repeated. tau1 and tau3 differ because OTA3's side-a line also feeds its taps.

4 First light
=============

The following table gives gm at first light.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gm1, code 0 (uS)
     - 35.0
     - 30.6
     - 32.0
     - 38.1
     - 37.8
   * - gm1, code 16 (uS)
     - 62.5
     - 56.5
     - 57.3
     - 68.6
     - 66.4
   * - gm1, code 32 (uS)
     - 84.2
     - 77.9
     - 77.0
     - 93.6
     - 88.7
   * - gm1, code 48 (uS)
     - 102.2
     - 96.0
     - 93.0
     - 114.6
     - 107.0
   * - gm1, code 63 (uS)
     - 116.6
     - 110.7
     - 105.6
     - 131.7
     - 121.5
   * - gm2 at Q of 1, code 0 (uS)
     - 31.8
     - 28.3
     - 29.2
     - 34.7
     - 33.9
   * - gm2 at Q of 1, code 32 (uS)
     - 80.8
     - 74.2
     - 73.8
     - 89.6
     - 85.9
   * - gm2 at Q of 1, code 63 (uS)
     - 113.1
     - 105.8
     - 102.5
     - 126.9
     - 120.0

The following table gives the effective delays at first light.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - tau1, code 16 (ns)
     - 1.45
     - 1.36
     - 1.50
     - 1.38
     - 1.74
   * - tau1, code 32 (ns)
     - 1.11
     - 1.03
     - 1.17
     - 1.03
     - 1.42
   * - tau1, code 48 (ns)
     - 0.93
     - 0.86
     - 1.00
     - 0.86
     - 1.27
   * - tau3, code 16 (ns)
     - 1.81
     - 1.68
     - 1.86
     - 1.73
     - 2.14
   * - tau3, code 32 (ns)
     - 1.39
     - 1.27
     - 1.45
     - 1.30
     - 1.73
   * - tau3, code 48 (ns)
     - 1.17
     - 1.07
     - 1.24
     - 1.09
     - 1.53
   * - tau2, q_sel 00, code 32 (ns)
     - 3.52
     - 2.84
     - 3.38
     - 3.69
     - 4.85
   * - tau2, q_sel 01, code 32 (ns)
     - 2.43
     - 1.37
     - 2.65
     - 2.35
     - 3.87
   * - tau2, q_sel 10, code 32 (ns)
     - 1.96
     - 0.69
     - 2.26
     - 1.80
     - 3.27
   * - tau2, q_sel 11, code 32 (ns)
     - 1.72
     - 0.88
     - 1.99
     - 1.50
     - 3.24

5 Present cells
===============

The following table gives gm of the present cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gm1, code 0 (uS)
     - 28.8
     - 23.9
     - 26.9
     - 30.0
     - 32.3
   * - gm1, code 16 (uS)
     - 89.4
     - 78.2
     - 83.6
     - 95.8
     - 97.8
   * - gm1, code 32 (uS)
     - 130.0
     - 118.0
     - 120.1
     - 142.6
     - 139.5
   * - gm1, code 48 (uS)
     - 160.1
     - 149.0
     - 146.2
     - 178.5
     - 169.3
   * - gm1, code 63 (uS)
     - 182.3
     - 172.5
     - 163.3
     - 205.7
     - 190.2
   * - gm2 at Q of 1, code 0 (uS)
     - 27.1
     - 21.7
     - 24.9
     - 28.8
     - 28.0
   * - gm2 at Q of 1, code 32 (uS)
     - 129.8
     - 117.4
     - 117.9
     - 146.4
     - 131.5
   * - gm2 at Q of 1, code 63 (uS)
     - 182.9
     - 172.2
     - 163.1
     - 210.9
     - 182.0

The following table gives the effective delays of the present cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - tau1, code 16 (ns)
     - 2.25
     - 2.61
     - 2.37
     - 2.14
     - 2.15
   * - tau1, code 32 (ns)
     - 1.61
     - 1.76
     - 1.77
     - 1.47
     - 1.59
   * - tau1, code 48 (ns)
     - 1.34
     - 1.40
     - 1.54
     - 1.19
     - 1.35
   * - tau3, code 16 (ns)
     - 2.82
     - 3.18
     - 2.98
     - 2.69
     - 2.76
   * - tau3, code 32 (ns)
     - 2.07
     - 2.21
     - 2.28
     - 1.89
     - 2.07
   * - tau3, code 48 (ns)
     - 1.73
     - 1.78
     - 1.99
     - 1.53
     - 1.77
   * - tau2, q_sel 00, code 32 (ns)
     - 5.75
     - 6.15
     - 4.97
     - 7.05
     - 5.46
   * - tau2, q_sel 01, code 32 (ns)
     - 2.54
     - 2.51
     - 2.34
     - 2.91
     - 2.55
   * - tau2, q_sel 10, code 32 (ns)
     - 1.54
     - 1.30
     - 1.46
     - 1.66
     - 1.79
   * - tau2, q_sel 11, code 32 (ns)
     - 0.99
     - 0.87
     - 1.10
     - 0.93
     - 2.04

6 Against the budgets
=====================

At code 32 the present cells give tau1 + tau3 of 3.7 ns at tt and 3.4 to
4.1 ns over the corners, against the plan's 3 ns or less, because the matched
mirror was sized for 0.8% per device. tau2 at the Q setting of 1 spans 1.3 to
1.8 ns over the corners and is taken up by the tracking phase lead on C1.
tau2 still moves with q_sel by 4 to 5 ns between the settings of 0.5 and 2,
against the plan's 0.12 ns: at the setting of 0.5 one diode unit carries the
whole side current and the legs carry twice it. This is listed with the
f0_q_spread row.
