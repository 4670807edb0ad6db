.. ----------------------------------------------------------------------------
.. datasheet.rst    llanotune calibrated biquad datasheet
.. ----------------------------------------------------------------------------

======================================================
Llanotune self-calibrating current-mode biquad, SKY130
======================================================

1 Description
=============

Llanotune is a current-mode universal biquad for the analog baseband of a
low-IF receiver. One input current gives low-pass, band-pass, high-pass, notch
and all-pass output currents at once. The pole frequency is 10 MHz and is set
at every reset release by an on-chip calibration, so no part is trimmed at
test.

The core is a two-integrator loop of four single-ended OTAs on two grounded
MIM capacitors. OTA1, OTA3, the lp and hp outputs and the two replica OTAs
are one matched cell, a degenerated lvt NMOS pair folded into PMOS sources.
lp and hp are twins of OTA3 on v2, so both sides of a pair reach every
output. The follower OTA_in and
the damping OTA2 are a small fast cell whose output legs copy the currents to
the pins. Q is set by q_sel through the diode units of OTA2. A phase lead in
series with each capacitor (a PMOS device in triode, gated from a diode at vcm
that follows the calibrated current) takes up the OTAs' delays. Every OTA takes
vcmi as its reference, which reaches vcm through a PMOS in triode onto 3.8 pF
and carries gate current alone, so the load current that returns into the vcm
pin stays outside the filter's loop.

The calibration integrates a differential reference onto two replica
capacitors for 16 clocks, with the input and the copies swapped at the half,
so the OTA offset and the copies' static currents cancel. A StrongARM
comparator judges the two ramps against the bench's start levels, and a
6-bit successive-approximation search (cal_ctrl) sets the DAC code that scales
the tail and fold currents of every OTA. The logic then raises the code it
found by one for every six codes above 18, because OTA2's delay lifts the
core's pole above the replica's reading most at low codes, and a half-LSB leg
turns on with cal_done.

The block diagram below shows the signal path and the calibration loop.

::

   iin ─► OTA_in ──(+Iin copies)──► v1 ──► OTA1 ──► v2        C1 + lead1 on v1, C2 + lead2 on v2
            │  (follower)            ▲ ▲              │
            │                        │ └── OTA3 ◄─────┘  (−gm·v2 into v1; twins give lp, −lp into hp)
            │                        └──── OTA2 ◄── v1   (damping k·gm = gm/Q, bp copy)
            └─► copies summed at pins: lp bp hp bs ap

   vcm ─► triode PMOS ─► vcmi (48 MIM units, 3.8 pF) ─► reference input of every OTA

   ibias (PTAT) ─► bias_dac (6 bit + half-LSB leg) ─► tails and fold sources of every OTA

   vcalp/vcaln ─► swap ─► OTA_rp ─► copy+ ─┐ swap ┌─► Cr  (from vrst, rises 0.6 V) ─┐ sample
                      └─► OTA_rn ─► copy− ─┘      └─► Cr2 (from vthr, falls 0.6 V) ─┴► StrongARM ─► cal_ctrl ─► code

With node deviations written as primes, sC·v1' = Iin − k·gm·v1' − gm·v2' and
sC·v2' = gm·v1'. The outputs are lp = gm·v2', bp = k·gm·v1',
hp = Iin − bp − lp, bs = Iin − bp and ap = Iin − 2·bp, so ω0 = gm/C and
Q = 1/k.

2 Ports
=======

The top level (cells/llanotune.spice) has the ports in the following table.

==========================  =========  ===================  ======================================================================
Port                        Direction  Level                Function
==========================  =========  ===================  ======================================================================
vdd, vss                    supply     1.7 to 1.9 V         single supply for analog and logic
iin                         input      current at vcm       signal input, follower node (0.35 pF on chip)
lp, bp, hp, bs, ap          output     current into vcm     filter outputs, each loaded by the next stage
vcm                         input      1.0 V                common mode, return of the loads, lead bias, OTA reference through vcmi
vrst, vthr                  input      0.6 V, 1.2 V         replica start levels, 0.6 V apart
vcalp, vcaln                input      vcm ± 15.8 mV        calibration input, dV = 31.6 mV
ibias                       input      10 µA at 27 °C       master bias, proportional to absolute temperature
clk                         input      50 MHz               calibration clock
rst_n                       input      logic                active low; the search starts at its release
q_sel1, q_sel0              input      logic                Q of 1 at 10, raised at 11 (2.08 at tt, section 6); 00 and 01 below
cal_bypass, code_in5..0     input      logic                hold code_in in place of the search result
cal_done, code5..0          output     logic                calibration finished, code in use
==========================  =========  ===================  ======================================================================

q_sel steers OTA2's diode units. Only the setting 10 is held to a Q, the Q of
1 of the specification. The setting 11 raises Q, while 00 and 01 do not give
the Q of 0.5 or 0.71 for which their units were sized (section 6).

3 Operating conditions
======================

The figures in this datasheet hold under the conditions in the following
table, which are also the testbench's conditions. The master bias must be
PTAT, because the pairs run in moderate to weak inversion, where gm is close to
I/(n·UT), and a constant bias would spread gm over temperature beyond the
DAC's range.

=============================  ======================================================
Condition                      Value
=============================  ======================================================
supply                         1.7 to 1.9 V (1.8 V at tt, 1.7 V at ss, 1.9 V at ff)
temperature                    −40 to 85 °C
process corners                tt, ss with high resistance and capacitance, ff with low
vcm                            1.0 V from a stiff source up to 300 Ω, with 10 pF
vrst, vthr                     0.6, 1.2 V, each through 100 Ω with 10 pF
calibration input              31.6 mV differential about vcm, through 100 Ω with 10 pF
ibias                          10 µA × T/300.15 K, with 10 MΩ in parallel
clk                            50 MHz from a smooth source through 50 Ω
input source                   current source with 1 MΩ and 0.2 pF in parallel
output loads                   10 kΩ and 0.2 pF, both to vcm, on every output
signal                         5 µA peak (3.54 µA rms) input current
=============================  ======================================================

The loads and the input source return their current into vcm, so the vcm
pin carries the signal. The OTAs take vcmi instead, which follows vcm
through a PMOS in triode (0.46 to 1.07 MΩ over the corners, from an
operating point of the device alone) onto 3.8 pF and sees the signal on vcm
only below 39 to 91 kHz. The testbench gives vcm 100 Ω with 10 pF, and CI
runs the loop bench again with 1 mΩ (rows f0_vcm_stiff and q_vcm_stiff). In
``signoff sim signoff/llanotune.toml loop`` at each corner on the circuit of
commit d5ccd28 (26 December), which runs both, the two reach the same code at
every corner, and f0 moves by 0.07 to 0.08% and Q by under 0.1% between
them. With ``--at rs_vcm=300`` the same bench reached the same codes again,
with f0 0.14 to 0.17% below its value at 100 Ω and Q within 0.1%. Larger
source impedances were not run.

vcmi settles with a time constant of R times 3.8 pF, 1.8 to 4.1 µs, so it
comes within 1 mV of vcm about 30 µs after vcm is applied, and the filter
settles with it. The calibration does not use vcmi. No bench of this revision
simulates the start from power-up, since every bench starts from its
operating point.

The five corners of the specification are tt (1.8 V, 27 °C), ss_cold (1.7 V,
−40 °C), ss_hot (1.7 V, 85 °C), ff_cold (1.9 V, −40 °C) and ff_hot (1.9 V,
85 °C). Rows with mismatch take six fixed-seed samples at each corner, and the
comparator's offset takes thirty.

The input iin is the follower node of OTA_in, with 0.35 pF on chip. Its
impedance, which the source works into, is given in the following table
(zin bench at tt with code 26 held through cal_bypass, extracted core, the
testbench's own 1 MΩ and 0.2 pF taken off; ``signoff sim signoff/llanotune.toml
zin --corner tt --samples 0 -j 1`` on 26 December on the circuit of the CI
run of commit 294de70, whose analog blocks this revision keeps). A source of
1 MΩ in parallel with 0.2 pF, as the benches assume, takes under 1% of the
input current up to 100 kHz and 1.4% at 1 MHz.
A source of 100 kΩ in parallel with 1 pF takes about 9% at 1 MHz, and the
outputs fall by as much.

===============  ================  ============
Frequency        Magnitude (kΩ)    Phase (deg)
===============  ================  ============
10 kHz to 1 MHz  8.61 to 8.54      −0.1 to −0.6
3 MHz            8.55              −1.8
10 MHz           8.51              −6.2
30 MHz           8.80              −18.3
100 MHz          5.64              −77.8
===============  ================  ============

4 Results
=========

The table below gives every row at every corner, with its limit, its smallest
margin over the corners and samples (negative where missed), and the source of
its figures. It is typed out by tools/datasheet_tables.py from the CI run of
commit 986fcbd (``bash .ci/run`` on a clean clone with an empty HOME, 26
December 2026, exit 0, SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN
for signoff/llanotune.toml with every planted fault caught, 55.9 minutes of
wall time and 406 minutes of CPU time on 8 cores). The comparator's offset is
the sigma of 30 samples at tt. Extracted means the drawn core extracted with capacitance only,
its parallel fingers merged with their count kept, with the DAC, comparator,
logic interface and kit cells as schematics. Schematic means a block bench on
the cells' schematics with estimated wire loads. Model means the Python model
of section 9. Where a row has mismatch samples, a cell gives the range and the
count of samples that gave a value. A row with fewer values than samples lost
the others to a failed fit, which counts as a miss.

.. include:: results.rst

f0 and Q are those of the pole pair that lp, bp and hp share against the
current into the iin pin. meas/acfit.py fits one common denominator to the
three ratios over 1 to 50 MHz by vector fitting, at the lowest even order that
leaves under 0.01% rms and that the next order confirms within 0.1% in f0 and
1% in Q, and takes the complex pole nearest the frequency where hp and lp are
equal in magnitude. A real pole in the band below the pair whose fraction
peaks at over a tenth of the pair's leaves no value. The rows
f0_slow_cold_1v9, f0_slow_hot_1v9 and f0_slow_room_1v7 run the loop bench with
slow transistors and high passives at −40 °C and 1.9 V, 85 °C and 1.9 V, and
27 °C and 1.7 V, crossings of supply and temperature that the five corners
leave out.

The logic rows are judged once. The flow rows come from the stock OpenROAD
flow of section 10, whose slow and fast corners are Liberty views of the kit.

5 Calibration
=============

Calibration takes 165 clocks from reset release, six trials of 27 clocks and
three clocks of start and finish, which is 3.3 µs at 50 MHz. The whole-circuit
loop bench measures 3.29 µs from release to cal_done at every corner.

The search ends at the largest code whose trial the replica reads low. In the
same clock the logic raises that code by one for every six codes above 18,
and cal_done then turns the half-LSB leg on. The raise takes up the part of
the core's pole that the replica cannot see. OTA2's delay lifts the pole above
gm/C by k·ω0·(τ2 − τz1)/2, and τ2 falls from about 3.2 ns at code 16 to
1.6 ns at code 48, so the term is 6.0% at ff_cold (code 19) and 0.8% at
ss_cold (code 41) in the model bench on the circuit before the raise (note on
the calibrated pole pair), while the replica integrator has no damping path.
The following table gives the code in use for codes that the search reaches.

===================  ==  ==  ==  ==  ==  ==  ==  ==  ==
Code found           18  19  24  27  30  39  41  42  57
Code in use          18  19  25  28  32  42  44  46  63
===================  ==  ==  ==  ==  ==  ==  ==  ==  ==

The following table gives the codes in use after calibration and the pole
frequency and Q after it, with the pole frequency at code 32 before it, from
the loop bench of the CI run of commit 986fcbd (extracted core, no mismatch).

.. include:: results_calibration.rst

The code sets f0 for the supply and temperature at the reset. Held at its
code, f0 moves when the temperature or the supply moves afterwards: at code
32 it is 1.1% lower at ss_cold than at ss_hot, and 2.7% higher at ff_cold than
at ff_hot (table above, each pair at one supply). A code found at ss_hot
(10.00 MHz) would therefore give about 9.9 MHz at −40 °C, and one found at
ff_hot (10.12 MHz) about 10.4 MHz at −40 °C, at the edge of the ±4% window. A
move of the supply adds to this, so the chip is reset after such a change.

Before calibration the code is 32. Across the corners the pole frequency at
code 32 spreads over 8.38 to 13.42 MHz (a ratio of 1.60), and after
calibration over 9.85 to 10.12 MHz (2.7%). With mismatch, six samples at each
corner gave 9.66 to 10.17 MHz, all 30 within the limits (results table, row
f0_calibrated). With slow transistors at −40 °C and 1.9 V, at 85 °C and 1.9 V
and at 27 °C and 1.7 V the loop reaches codes 42, 43 and 44 and 9.88, 9.85 and
9.93 MHz (rows f0_slow_cold_1v9, f0_slow_hot_1v9 and f0_slow_room_1v7). Over
all 27 crossings of 1.7, 1.8 and 1.9 V with −40, 27 and 85 °C for typical,
slow and fast transistors, f0 lies between 9.79 and 10.19 MHz and Q between
0.92 and 1.06 (``make loop-crossings``, document on the crossings, section 2).
With vcm from 1 mΩ in place of 100 Ω the calibration reaches
the same code at every corner (rows f0_vcm_stiff and q_vcm_stiff). The span of
the DAC (gm at codes 0 and 63 against code 32) is in the results table. A code
step is 2 to 3% of f0 at the fast corners, where the code reached is lowest,
so half a step is the largest systematic term of the f0 budget.

6 Filter responses
==================

The figure below shows the five output currents against the input current at
each Q setting, and the all-pass phase, after calibration at tt with the code
held.

.. figure:: plots/responses.png
   :width: 100%

   Output currents and all-pass phase at tt for the four Q settings, from the
   loop bench with ``--at q_set=N --at rs_vcm=100 --at vdd=1.8 --at temp=27``
   on the extracted core (runs of tools/plot_responses.py named in
   plots/responses.txt, code 28 in every run).

The following table gives the loop bench's pole pair at each setting of q_sel
in these runs.

=================  ============  ============  ===================================================
q_sel (sized for)  f0 (MHz)      Q             Pole pair
=================  ============  ============  ===================================================
00 (0.5)           \-            \-            not settled: orders 10 and 12 give 19.7 and 7.29 MHz
01 (0.71)          \-            \-            not settled: orders 10 and 12 give 11.0 and 10.6 MHz
10 (1)             9.85          0.980         fitted
11 (2)             9.58          2.08          fitted
=================  ============  ============  ===================================================

At 00 and 01 the response is not a clean second-order shape, and the pole
pair that one order of the fit finds moves at the next, so the loop bench
gives no value. At 01 the fit of order 10 finds a pair at 11.0 MHz with a Q of
0.64, so neither of the two lower settings gives the Q for which its diode
units were sized. OTA2's delay at those settings is 3.5 to 7.5 ns at
code 16 (the diode units that q_sel switches load its lines), which the C1
lead does not follow. This is the pending row f0_q_spread; the fast cell with
Q-selected copy fingers on fixed lines, in the note on the attempt with lines
faster than their copies, held that delay within 0.01 ns and was not taken in.

7 Noise
=======

The noise is taken by ``.noise`` at the calibrated code, with the code held
through cal_bypass and the clock stopped. ngspice has no periodic noise
analysis and its devices are silent in a transient, so the noise of the
clocked circuit is an estimate from ``.noise`` of the held circuit. In use the
clock may run on after calibration while the logic is idle; its coupling is
not in these figures.

.. figure:: plots/noise.png
   :width: 70%

   Input-referred current noise density at the low-pass output, tt and ss_hot,
   from the noise bench on the extracted core (runs of tools/plot_noise.py
   named in plots/noise.txt).

The input-referred noise integrated from 1 kHz to 20 MHz is 68.7 nA at tt,
84.9 nA at ss_hot and 53.3 nA at ff_cold (noise bench of the CI run named in
section 4, codes 28, 46 and 19), against 68.6, 84.6 and 53.3 nA at codes 27,
42 and 19 before the raise of the code, 67.9, 83.9 and 52.7 nA before the OTAs
took vcmi and 98.6, 124.6 and 74.5 nA with the class-A lp and hp taps of an
earlier revision. The PMOS that feeds vcmi adds 0.85 nA at tt (its entry in
the .noise table, budget document section 7). The dynamic range is the 3.54 µA rms
input over it. ngspice integrates each frequency step with the gain at its
upper end, so its total runs about 9% above the integral of its own density
where the gain falls, and the dynamic range reads about 0.7 dB low.

The following table gives the shares of the integrated input noise power by
block at tt in the noise bench of the CI run of commit 0e3000e, before the
OTAs took vcmi, with each device of the extracted core assigned to its block
by the nets of its line in the reduced netlist. The shares were not computed
again on this revision. Flicker noise is 31.2% of the total at tt in the CI
run named in section 4, against 29.8% in that run.

==============================================  =====
Block                                           Share
==============================================  =====
lp cell (twin of OTA3 on v2)                    25.6%
OTA1                                            17.9%
OTA_in with its diode lines                     14.3%
OTA_in's legs                                   13.6%
OTA2 with its diode lines                       11.2%
OTA3                                            7.7%
OTA2's legs                                     6.9%
DAC, leads and the rest                         1.5%
==============================================  =====

Six nfet_01v8 mirror devices of the fast cells (W = 2, L = 0.5 um) carry 39%
of the noise power, 28 points of it flicker. The lp cell weighs most among the
matched cells, because its noise reaches lp without the filter's gain in
front of it. The dynamic-range row is missed by 7.6 to 11.6 dB; the budget
document gives the floor of the balanced topology (40.3 dB at ss_hot), and the
attempts are in the notes on attempts 1 to 5 and on the dynamic range.

8 Linearity
===========

The THD row of the specification (1 MHz, 5 µA peak) reads 0.20% at tt, 0.17%
at ss_cold, 0.17% at ss_hot, 0.58% at ff_cold and 0.24% at ff_hot in the CI
run named in section 4, with lp and hp from balanced twins of OTA3.

The following table is the record of THD (harmonics 2 to 10) against the
tone's peak amplitude of the previous revision, whose lp and hp came from
class-A taps of OTA3. It was recorded by ``make linearity`` outside CI
(doc/linearity.csv, commit 787d0a6 with the THD bench's amplitude parameter,
extracted core, no mismatch) and has not been run again on this revision.

=========  ============  =================  ===============
Peak (µA)  tt (code 26)  ff_cold (code 18)  At the 1% limit
=========  ============  =================  ===============
1.0        0.18%         0.34%
2.5        0.45%         0.87%
5.0        0.93%         1.96%              ff_cold missed
7.5        1.50%         3.68%
=========  ============  =================  ===============

.. figure:: plots/linearity.png
   :width: 60%

   Low-pass THD against peak input at tt and ff_cold (tools/linearity.py, the
   runs named in plots/linearity.txt).

In that revision the code reached at ff_cold was 18, where the class-A taps
carried the least current and their second harmonic rose; the balanced twins
cancel it.

9 Model
=======

The Python model (model/) predicts the calibrated f0 from the blocks, runs the
same search as cal_ctrl over mismatch draws, and is compared with the
transistors at each corner. The model bench simulates its blocks through the
corner's header and netlist and, in the same run, the whole-circuit loop once.

Its inputs are the following, each from a deck run at the same corner:

* gm and effective delay at 10 MHz of OTA1, OTA2 (at each Q setting) and OTA3
  at codes 0, 16, 32, 48 and 63 (benches/ota.sp), with every net inside them
  given the capacitance that the drawn core extracts,
* the copy current of the matched cell against its output level for both
  signs of the calibration input (benches/model/pair.sp), which carries the
  pair's compression at dV and the copy's output conductance,
* the resistance of each lead and the capacitance behind it, cut from the
  extracted core with the lead-gate bias (a deck typed out by model/bench.py),
  and the MIM arrays of Cr and Cr2,
* from the whole extracted core biased as after calibration, with v1, v2, iin
  and the pins held (the node deck, typed out by model/bench.py): the
  capacitance of the gates and of the drains on v1 and v2, and the pickups
  p1 = vcmi/v1 and p2 = vcmi/v2 at 10 MHz and that of iin,
* the wiring capacitance of v1, v2, Cr, Cr2 and the copy nodes, read from the
  extracted netlist, less the couplings of v1 and v2 to the lead's nodes,
  which the lead deck counts,
* the on-resistance of the replica's reset switches through their pins at
  vrst and vthr, and of the join and steering switches in series against
  level (benches/model/switch.sp),
* the sum (Cr − vthr) + (vrst − Cr2) that the replica leaves as join opens,
  from the trial of the replica bench at codes 4 to 60 in steps of 4, with the
  control lines driven through the logic interface's kit cells
  (benches/model/ramps.sp),
* the sum at which the comparator reads high when Cr and Cr2 are sampled
  onto it for one decide clock, stepped by 0.2 mV (benches/model/sampled.sp),
* the gm spread of 16 matched and 8 fast cells and the offset spread of 12
  comparators under the kit's mismatch (benches/model/spread_gm.sp and
  spread_comparator.sp, typed out by model/gen_spread.py),
* the input-referred noise from ``.noise`` at the model's code
  (benches/model/noise.sp).

Every OTA sees its input node less vcmi, and vcmi follows v1 and v2 by the
pickups, each scaled by 1/(1 − p_iin) because iin follows vcmi through the
follower. The node equations then give ω0 and k, and the pole frequency and
Q follow the first-order formulas with the second-order factor::

    ω0²   = gm1·gm3·(1 − p1 − p2)/(C1·C2)
    k·ω0  = [gm2·(1 − p1) − gm3·p1]/C1 + gm1·p2/C2
    f0    = (ω0/2π) · (1 + k·ω0·(τ2 − τz1)/2)
            · (1 + ω0²·[(τz1 + τz2)·T/2 − T²/4 − τz1·τz2/2 + k²·(3τz1² − 10τz1·τ2 + 5τ2²)/8])
    1/Q   = [k − ω0·(T − τz1 − τz2)] / √(1 + k·ω0·(τz1 − τ2))

where T = τ1 + τ3, C1 and C2 hold the branch, the wiring and the devices of
each node, and τz = R_lead·Cb²/C with Cb the branch behind the lead. The
product of the two factors follows the exact root of the delayed denominator
to third order in the delays, and the model's f0 is this pole, as the loop
bench reads it.

The search judges the replica's sum at each trial code, read from the ramps
deck by a cubic through the four deck codes around it, against the
comparator's threshold from the sampled deck. The comparator's kick on its
sampled inputs sets that threshold at 0.3 to 5.3 mV over the corners, well
above its own offset, because the input at vthr falls further than the one at
vrst and the two enter the decision with opposite signs (note on the model's
agreement). The model also integrates the two ramps through the copy tables
with their capacitances, which gives the sum's slopes against each copy's gain
error for the draws and the size of each term below. While Cr rises, Cr2 and
the copy on it fall at the same rate, so the wiring couplings between the two
sides count twice in each capacitance and those inside one side not at all.
Each ramp starts where the copy's current through the reset switch leaves it
in the clock where reset and join overlap, settled with the switch's R·C. Each
copy's table is read at its own output level, which lies I·R away from its
capacitor across the join and steering switches. At the swap the copy nodes
move from one capacitor's level to the other's, and that charge is taken from
the capacitor that they join. The copies also reach their new capacitor still
carrying the old sign, so the second half of each ramp is shortened by twice
the replica OTA's delay, taken as OTA1's effective delay at the trial code. At
the code found these ramps read 1.4 (ss_cold) to 10.1 mV (ff_cold) above the
ramps deck in the CI run of commit 294de70, mostly because after the swap the
transistors' ramps take about 8 ns to regain 90% of their slope (a scratch
loop run at tt), longer than twice OTA1's delay. The search ends with the
logic's raise of the code (section 5). The model bench prints the code found
before the raise (code_found), each of these terms as its share of the
decision there, the deck's sum (decision_mv), the ramps' sum
(decision_ramps_mv) and the threshold. Each of 1000 draws
(seed 20261225) gives the replica copies, OTA1 and OTA3 a gm error and the
comparator an offset, runs the six-trial search and the raise, and takes f0 at
the code reached plus the half-LSB leg. The model also prints the exact root
of the delayed denominator, which the first-order formulas expand.

The following table gives the model against the transistors at each corner
in the CI run named in section 4 (model bench).

.. include:: results_model.rst

The model's search and raise reach the loop's code at every corner, and its
f0 lies between 0.30% below (ff_cold) and 0.11% above (ss_hot) the loop's.
Over 1000 draws its three-sigma f0 spread is 0.81 to 3.90%, and every draw
lies within ±4% at every corner. At ff_hot the ramps deck's sum at code 19 is
0.16 mV against a threshold of 0.3 mV, so the model's code there, like the
loop's, rests on a fraction of a millivolt (design review R57). Before the replica's sum and the
comparator's threshold came from their decks, the model's ramps read 8.0 to
8.2 mV above the loop's sums at tt, ss_hot and ff_hot, and its search ended
one code low at ss_hot and ff_hot. The attempts on the model's agreement are
in the notes on the model's agreement and on its swap lag.

10 Logic and flow
=================

cal_ctrl passes its self-checking search bench (every target code against the
bench's own model of the search and the raise) and the reset test in Icarus,
which fails on any unknown output. ``make flow`` takes it through the kit's stock
OpenROAD-flow-scripts on sky130hd at 50 MHz with the kit's slow
(ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty as its two corners and a 5%
derate. The flow's own LVS step is not run, because its deck cannot read a
resistor of the standard cells' CDL. The flow's violation count and its worst
setup slack (slow corner) and hold slack (fast corner) are the rows
flow_violations, flow_setup_slack and flow_hold_slack of the results table.
The routed block holds 264 standard cells, 25 of them flip-flops (final
metrics of the flow in the CI run named in section 4), against 169 before the
raise of the code. Hold at the fast corner is the thin side, 0.12 ns in the
CI run named in section 4 against the 0.1 ns margin to which the flow repairs
it.

11 Layout
=========

The core (biquad and replica with their capacitors) is drawn by
layout/core.py in gdstk from its netlist. Input pairs are common-centroid,
mirror diodes and their legs are interdigitated with dummies, and C1, C2, Cr
and Cr2 are columns of one array of equal MIM units, with the replica's columns
beside the core's. The drawn core passes DRC with zero errors and matches its
schematic in LVS, and its area is 89,808 µm² (signoff/core.toml in the CI run
named in section 4), against 89,406 µm² before the 48 units of vcmi were
placed in the passive bay and 77,179 µm² with the class-A taps.

.. figure:: layout-core.png
   :width: 80%

   The drawn core of this revision, with the lp and hp twins and the vcmi
   array in the lower tier (layout/picture.py run on build/layout/core.gds with $PYTHON_EXE,
   since ``make picture`` calls an undefined variable).

12 Rows still open
==================

The following table gives every row that is still missed, with its best
figure and the reason. signoff/pending holds the same list, which CI prints.

.. include:: results_pending.rst
